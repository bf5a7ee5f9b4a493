// Tuning-code decode and two-ramp corner measurement for anntune.

`timescale 1ns / 1ps

module anntune_ctrl #(
    parameter int HOLD_CYCLES = 500          // 5 ms at 100 kHz, against 3.1 ms to settle after a code step
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        TEST,
    input  logic        START,
    input  logic [9:0]  CODE,
    input  logic        DIV4,                 // range select, high divides every cell's output by 4
    input  logic        COMP,                 // comparator, from level_down
    input  logic        READY,                // bias settled, from level_down
    output logic [14:0] T,
    output logic [5:0]  B,
    output logic        DIV4_OUT,
    output logic        HOLD,
    output logic        PH,
    output logic        TM,
    output logic        CEN,
    output logic [13:0] COUNT,
    output logic        DONE,
    output logic        OVF,
    output logic        ERR
);

    // DAC SELECTS AND RANGE
    // Combinational, so the filter tunes with CLK stopped.
    for (genvar k = 0; k < 15; k++) begin : g_thermometer
        assign T[k] = (CODE[9:6] > k);
    end
    assign B = CODE[5:0];
    assign DIV4_OUT = DIV4;

    // SYNCHRONISERS
    logic comp_meta, comp_sync;
    logic start_meta, start_sync, start_last;
    logic test_meta, test_sync;
    logic ready_meta, ready_sync;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            comp_meta  <= 1'b0;
            comp_sync  <= 1'b0;
            start_meta <= 1'b0;
            start_sync <= 1'b0;
            start_last <= 1'b0;
            test_meta  <= 1'b0;
            test_sync  <= 1'b0;
            ready_meta <= 1'b0;
            ready_sync <= 1'b0;
        end else begin
            comp_meta  <= COMP;
            comp_sync  <= comp_meta;
            start_meta <= START;
            start_sync <= start_meta;
            start_last <= start_sync;
            test_meta  <= TEST;
            test_sync  <= test_meta;
            ready_meta <= READY;
            ready_sync <= ready_meta;
        end
    end

    // SEQUENCER
    // Each ramp runs one or two cycles past its trip through the synchroniser,
    // 1.5 on average, so three cycles come off the sum of both ramps, which
    // leaves the count unbiased against (t1 + t2) f_clk.
    localparam int LATENCY   = 3;
    localparam int COUNT_MAX = 16383;
    localparam int HOLD_BITS = (HOLD_CYCLES > 1) ? $clog2(HOLD_CYCLES) : 1;

    typedef enum logic [1:0] {IDLE, HOLDING, RAMPING, FINISHED} state_t;

    state_t              state;
    logic                hold_q, phase_q, first_q;
    logic [HOLD_BITS-1:0] hold_count;
    logic [14:0]         ticks;
    logic                tripped;

    // Ramp 1 trips on a rising comparator, ramp 2 on a falling one.
    assign tripped = comp_sync ^ phase_q;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state      <= IDLE;
            hold_q     <= 1'b1;
            phase_q    <= 1'b0;
            first_q    <= 1'b0;
            hold_count <= '0;
            ticks      <= '0;
            COUNT      <= '0;
            DONE       <= 1'b0;
            OVF        <= 1'b0;
            ERR        <= 1'b0;
        end else if (!test_sync) begin
            state   <= IDLE;
            hold_q  <= 1'b1;
            phase_q <= 1'b0;
        end else begin
            case (state)
                IDLE, FINISHED: begin
                    if (start_sync && !start_last && !ready_sync) begin
                        // X and Y are still preset, so no ramp would mean anything
                        state      <= FINISHED;
                        hold_q     <= 1'b1;
                        phase_q    <= 1'b0;
                        COUNT      <= '0;
                        DONE       <= 1'b1;
                        OVF        <= 1'b0;
                        ERR        <= 1'b1;
                    end else if (start_sync && !start_last) begin
                        state      <= HOLDING;
                        hold_q     <= 1'b1;
                        phase_q    <= 1'b0;
                        hold_count <= '0;
                        ticks      <= '0;
                        COUNT      <= '0;
                        DONE       <= 1'b0;
                        OVF        <= 1'b0;
                        ERR        <= 1'b0;
                    end
                end

                HOLDING: begin
                    if (hold_count == HOLD_BITS'(HOLD_CYCLES - 1)) begin
                        if (tripped) begin
                            state   <= FINISHED;
                            phase_q <= 1'b0;
                            ERR     <= 1'b1;
                            DONE    <= 1'b1;
                        end else begin
                            state   <= RAMPING;
                            hold_q  <= 1'b0;
                            first_q <= 1'b1;
                        end
                    end else begin
                        hold_count <= hold_count + 1'b1;
                    end
                end

                RAMPING: begin
                    first_q <= 1'b0;
                    if (tripped && first_q) begin
                        // tripped between the HOLD check and the release
                        state   <= FINISHED;
                        hold_q  <= 1'b1;
                        phase_q <= 1'b0;
                        ERR     <= 1'b1;
                        DONE    <= 1'b1;
                    end else if (tripped && !phase_q) begin
                        state      <= HOLDING;
                        hold_q     <= 1'b1;
                        phase_q    <= 1'b1;
                        hold_count <= '0;
                    end else if (tripped) begin
                        state   <= FINISHED;
                        hold_q  <= 1'b1;
                        phase_q <= 1'b0;
                        COUNT   <= 14'(ticks - LATENCY);
                        DONE    <= 1'b1;
                    end else if (ticks == 15'(COUNT_MAX + LATENCY - 1)) begin
                        state   <= FINISHED;
                        hold_q  <= 1'b1;
                        phase_q <= 1'b0;
                        COUNT   <= 14'(COUNT_MAX);
                        OVF     <= 1'b1;
                        DONE    <= 1'b1;
                    end else begin
                        ticks <= ticks + 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // ANALOG CONTROLS
    // Gated by TEST itself, so the filter path returns with CLK stopped.
    assign HOLD = TEST & hold_q;
    assign PH   = TEST & phase_q;
    assign TM   = TEST & test_sync;
    assign CEN  = TEST & test_sync;

endmodule
