// Vector ports around anntune_ctrl for ngspice d_cosim.

`timescale 1ns / 1ps

// The Icarus bridge of d_cosim hangs on a port wider than 32 bits, so the
// outputs are split into the analog controls and the status word.
module anntune_ctrl_cosim #(
    parameter int HOLD_CYCLES = 500
) (
    input  wire [16:0] din,      // CODE[9:0], COMP, START, TEST, RST_N, READY, CLK, DIV4 from bit 0 up
    output wire [25:0] dout,     // T[14:0], B[5:0], HOLD, PH, TM, CEN, DIV4 from bit 0 up
    output wire [16:0] status    // COUNT[13:0], DONE, OVF, ERR from bit 0 up
);

    anntune_ctrl #(.HOLD_CYCLES(HOLD_CYCLES)) ctrl (
        .CODE  (din[9:0]),
        .COMP  (din[10]),
        .START (din[11]),
        .TEST  (din[12]),
        .RST_N (din[13]),
        .READY (din[14]),
        .CLK   (din[15]),
        .DIV4  (din[16]),
        .T     (dout[14:0]),
        .B     (dout[20:15]),
        .HOLD  (dout[21]),
        .PH    (dout[22]),
        .TM    (dout[23]),
        .CEN   (dout[24]),
        .DIV4_OUT (dout[25]),
        .COUNT (status[13:0]),
        .DONE  (status[14]),
        .OVF   (status[15]),
        .ERR   (status[16])
    );

endmodule
