// ---------------------------------------------------------------------------
// ramp.sv : drives the column model through a list of inputs
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module column_ramp;

    localparam real PERIOD = 125.0;
    localparam int  RESET_CYCLES = 16;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trim_mode = 1'b0;
    logic [5:0] trim = '0;
    real        vin = 0.0;
    logic [9:0] code;
    logic       valid;

    column_model column (.*);

    always #(PERIOD / 2) clk = ~clk;

    // -----------------------------------------------------------------------
    // Inputs in, codes out
    // -----------------------------------------------------------------------
    // +inputs=FILE holds one VRST - VSIG a line; +codes=FILE gets one code a
    // line in the same order. +trim=N is the signed trim setting.
    initial begin
        string  inputs_path;
        string  codes_path;
        integer inputs;
        integer codes;
        integer setting;
        integer count;
        real    level;

        if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "column_ramp: no +inputs=FILE");
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "column_ramp: no +codes=FILE");
        if ($value$plusargs("trim=%d", setting)) begin
            if (setting < -31 || setting > 31) $fatal(1, "column_ramp: trim %0d out of range", setting);
            trim = {setting > 0, 5'(setting < 0 ? -setting : setting)};
        end
        trim_mode = $test$plusargs("trim_mode");

        inputs = $fopen(inputs_path, "r");
        if (inputs == 0) $fatal(1, "column_ramp: cannot open %s", inputs_path);
        codes = $fopen(codes_path, "w");
        if (codes == 0) $fatal(1, "column_ramp: cannot open %s", codes_path);

        // reset released in phase 1 of cycle 0, as on the transistor benches
        if ($fscanf(inputs, "%f", level) != 1) $fatal(1, "column_ramp: no input in %s", inputs_path);
        vin = level;
        #(RESET_CYCLES * PERIOD + PERIOD / 10) rst_n = 1'b1;

        // the code of one conversion comes out in cycle 0 of the next, before
        // the next input is sampled at the end of its cycle 1
        count = 0;
        forever begin
            @(posedge valid);
            $fdisplay(codes, "%0d", code);
            count = count + 1;
            if ($fscanf(inputs, "%f", level) != 1) break;
            vin = level;
        end
        $fclose(codes);
        $fclose(inputs);
        $display("column_ramp: %0d conversions", count);
        $finish;
    end

endmodule
