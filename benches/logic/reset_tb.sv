// ---------------------------------------------------------------------------
// reset_tb.sv : no unknown output once reset is asserted
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 125.0;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n = 1'bx;
    logic       trim_mode = 1'bx;
    logic [5:0] trim = 6'bx;
    logic       decision = 1'bx;
    real        vin = 0.1;

    logic [22:0] enable_p1;
    logic [22:0] enable_p2;
    logic [9:0]  code;
    logic        valid;
    logic [9:0]  model_code;
    logic        model_valid;

    always #(PERIOD / 2.0) if (clock_on) clk = !clk;

    sequencer dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .trim_mode (trim_mode),
        .decision  (decision),
        .enable_p1 (enable_p1),
        .enable_p2 (enable_p2),
        .code      (code),
        .valid     (valid)
    );

    column_model column (
        .clk       (clk),
        .rst_n     (rst_n),
        .trim_mode (trim_mode),
        .trim      (trim),
        .vin       (vin),
        .code      (model_code),
        .valid     (model_valid)
    );

    // -----------------------------------------------------------------------
    // Unknown outputs
    // -----------------------------------------------------------------------
    int  checks   = 0;
    int  failures = 0;
    bit  armed    = 1'b0;

    task automatic check_known(input string when);
        checks++;
        if ((^{enable_p1, enable_p2, code, valid, model_code, model_valid}) === 1'bx) begin
            failures++;
            if (failures <= 20) begin
                $display("FAIL %0t: unknown output %s: p1 %b p2 %b code %b valid %b model %b %b",
                         $time, when, enable_p1, enable_p2, code, valid, model_code, model_valid);
            end
        end
    endtask

    // every output change and both clock edges, once reset has been seen
    always @(enable_p1 or enable_p2 or code or valid or model_code or model_valid) begin
        #0.1;
        if (armed) check_known("on a change");
    end

    always @(clk) begin
        #1;
        if (armed) check_known("after a clock edge");
    end

    // -- comparator latch: unknown until its first strobe in cycle 3 ---------
    int edges = 0;
    always @(posedge clk) begin
        edges++;
        if (rst_n === 1'b1 && edges > 2) decision <= $urandom_range(0, 1);
    end

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    initial begin
        $timeformat(-9, 1, " ns", 0);

        // reset with the clock stopped and every input unknown
        #10;
        rst_n = 1'b0;
        #1;
        armed = 1'b1;
        check_known("with reset asserted and no clock");

        // clock on, still in reset, then known inputs
        #50;
        clock_on = 1'b1;
        repeat (3) @(posedge clk);
        trim_mode = 1'b0;
        trim = 6'd32;
        repeat (5) @(posedge clk);

        // release in phase 1, then twenty conversions
        #20;
        rst_n = 1'b1;
        edges = 0;
        repeat (12 * 20) @(posedge clk);

        // a second reset in phase 2 with the latch unknown again
        @(negedge clk);
        #17;
        decision = 1'bx;
        rst_n = 1'b0;
        #1;
        check_known("at a reset in phase 2");
        repeat (8) @(posedge clk);
        #20;
        rst_n = 1'b1;
        edges = 0;
        repeat (12 * 5) @(posedge clk);

        check(checks > 500);
        $display("logic_summary bench=reset checks=%0d failures=%0d", checks, failures);
        $finish;
    end

    task automatic check(input bit pass);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %0t: too few checks", $time);
        end
    endtask

endmodule
