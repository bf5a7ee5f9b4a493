// Directed cases for anntune_ctrl against a behavioural comparator.

`timescale 1ns / 1ps

module anntune_ctrl_tb;

    localparam real PERIOD = 10000.0;        // 100 kHz

    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n;                     // starts unknown, as at power-up
    logic        test = 1'b0;
    logic        start = 1'b0;
    logic [9:0]  code = 10'd512;
    logic        div4 = 1'b0;
    logic        comp = 1'b0;
    logic        ready = 1'b1;
    logic [14:0] t;
    logic [5:0]  b;
    logic        div4_out;
    logic        hold, ph, tm, cen, done, ovf, err;
    logic [13:0] count;

    anntune_ctrl dut (
        .CLK(clk), .RST_N(rst_n), .TEST(test), .START(start), .CODE(code), .DIV4(div4), .COMP(comp),
        .READY(ready), .T(t), .B(b), .DIV4_OUT(div4_out), .HOLD(hold), .PH(ph), .TM(tm), .CEN(cen),
        .COUNT(count), .DONE(done), .OVF(ovf), .ERR(err)
    );

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // COMPARATOR MODEL
    // Y is held at VCM (comparator low) or VIN (high), and ramps towards the
    // other level for ramp1_ns or ramp2_ns after HOLD falls. A negative length
    // never trips. stuck_high models VIN = VCM, where the held comparator already
    // reads tripped.
    real ramp1_ns = 1.0e6;
    real ramp2_ns = 1.0e6;
    logic stuck_high = 1'b0;
    int ramp_id = 0;

    always @(hold or ph or stuck_high) begin
        if (hold) begin
            ramp_id++;
            comp = ph | stuck_high;
        end
    end

    int   release_id;
    logic release_phase;
    real  release_length;

    always @(negedge hold) begin
        release_id = ramp_id;
        release_phase = ph;
        release_length = ph ? ramp2_ns : ramp1_ns;
        if (test && release_length >= 0.0) begin
            #(release_length);
            if (!hold && release_id == ramp_id) comp = ~release_phase;
        end
    end

    // HELPERS
    int failures = 0;

    task automatic check(input string what, input longint got, input longint want);
        if (got !== want) begin
            $display("FAIL %s: got %0d, want %0d", what, got, want);
            failures++;
        end
    endtask

    task automatic reset_and_clock();
        rst_n = 1'b0;
        #1000;
        rst_n = 1'b1;
        #1000;
        clock_on = 1'b1;
    endtask

    task automatic measure();
        test = 1'b1;
        repeat (4) @(posedge clk);
        start = 1'b1;
        repeat (4) @(posedge clk);
        start = 1'b0;
        fork
            wait (done);
            #400ms;
        join_any
        disable fork;
        repeat (2) @(posedge clk);
    endtask

    // Cycles counted by an ideal counter that starts on the release edge: the
    // trip is caught on the first edge after it.
    function automatic longint expected(input real first_ns, input real second_ns);
        return longint'($ceil(first_ns / PERIOD)) + longint'($ceil(second_ns / PERIOD)) - 1;
    endfunction

    function automatic logic known(input logic [42:0] value);
        return !$isunknown(value);
    endfunction

    // CASES
    string name;

    initial begin
        if (!$value$plusargs("case=%s", name)) name = "none";

        if (name == "ramps_long_short" || name == "ramps_short_long" || name == "ramps_4hz") begin
            if (name == "ramps_long_short") begin
                ramp1_ns = 2345678.0;
                ramp2_ns = 501234.0;
            end else if (name == "ramps_short_long") begin
                ramp1_ns = 501234.0;
                ramp2_ns = 2345678.0;
            end else begin
                ramp1_ns = 1.0e9 / (2.0 * 3.14159265358979 * 4.0);
                ramp2_ns = ramp1_ns;
            end
            reset_and_clock();
            measure();
            check("done", done, 1);
            check("err", err, 0);
            check("ovf", ovf, 0);
            check("count", count, expected(ramp1_ns, ramp2_ns));
            $display("count = %0d (ramps %.1f + %.1f cycles)", count,
                     ramp1_ns / PERIOD, ramp2_ns / PERIOD);
        end else if (name == "error_vin_at_vcm") begin
            stuck_high = 1'b1;
            reset_and_clock();
            measure();
            check("done", done, 1);
            check("err", err, 1);
            check("count", count, 0);
            check("ovf", ovf, 0);
        end else if (name == "overflow") begin
            ramp1_ns = -1.0;
            reset_and_clock();
            measure();
            check("done", done, 1);
            check("ovf", ovf, 1);
            check("err", err, 0);
            check("count", count, 16383);
        end else if (name == "filter_mode_no_clock") begin
            rst_n = 1'b0;
            #1000;
            rst_n = 1'b1;
            for (int c = 0; c < 1024; c += 37) begin
                code = 10'(c);
                #100;
                check("outputs known", known({t, b, div4_out, hold, ph, tm, cen, count, done, ovf, err}), 1);
                check("hold", hold, 0);
                check("ph", ph, 0);
                check("tm", tm, 0);
                check("cen", cen, 0);
                check("b", b, c % 64);
                for (int k = 0; k < 15; k++)
                    check($sformatf("t[%0d] at code %0d", k, c), t[k], (c / 64) > k);
            end
            code = 10'd1023;
            #100;
            check("t at 1023", t, 15'h7fff);
            code = 10'd63;
            #100;
            check("t at 63", t, 0);
        end else if (name == "div4_no_clock") begin
            // DIV4 reaches the cells with CLK stopped and in test mode alike, whatever the code
            rst_n = 1'b0;
            #1000;
            rst_n = 1'b1;
            for (int c = 0; c < 1024; c += 101) begin
                code = 10'(c);
                div4 = 1'b1;
                #100;
                check($sformatf("div4_out high at code %0d", c), div4_out, 1);
                check($sformatf("b with div4 high at code %0d", c), b, c % 64);
                div4 = 1'b0;
                #100;
                check($sformatf("div4_out low at code %0d", c), div4_out, 0);
            end
            ramp1_ns = 300000.0;
            ramp2_ns = 300000.0;
            reset_and_clock();
            div4 = 1'b1;
            measure();
            check("count with div4 high", count, expected(ramp1_ns, ramp2_ns));
            check("div4_out after count", div4_out, 1);
            clock_on = 1'b0;
            #20000;
            div4 = 1'b0;
            #100;
            check("div4_out falls with the clock stopped", div4_out, 0);
        end else if (name == "test_falls_clock_stopped") begin
            ramp1_ns = 300000.0;
            ramp2_ns = 300000.0;
            reset_and_clock();
            test = 1'b1;
            repeat (4) @(posedge clk);
            start = 1'b1;
            repeat (4) @(posedge clk);
            start = 1'b0;
            wait (ph && hold);
            repeat (10) @(posedge clk);
            check("hold in second hold", hold, 1);
            check("ph in second hold", ph, 1);
            check("tm in second hold", tm, 1);
            check("cen in second hold", cen, 1);
            clock_on = 1'b0;
            #20000;
            test = 1'b0;
            #100;
            check("hold after test", hold, 0);
            check("ph after test", ph, 0);
            check("tm after test", tm, 0);
            check("cen after test", cen, 0);
        end else if (name == "start_before_ready") begin
            ramp1_ns = 300000.0;
            ramp2_ns = 300000.0;
            ready = 1'b0;
            reset_and_clock();
            measure();
            check("done", done, 1);
            check("err", err, 1);
            check("count", count, 0);
            check("ovf", ovf, 0);
            check("hold after refusal", hold, 1);

            // the same part measures once READY has come up
            ready = 1'b1;
            repeat (4) @(posedge clk);
            measure();
            check("done after ready", done, 1);
            check("err after ready", err, 0);
            check("count after ready", count, expected(ramp1_ns, ramp2_ns));
        end else begin
            $display("FAIL unknown case %s", name);
            failures++;
        end

        if (failures == 0) $display("RESULT PASS %s", name);
        else $display("RESULT FAIL %s %0d", name, failures);
        $finish;
    end

endmodule
