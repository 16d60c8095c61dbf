// ---------------------------------------------------------------------------
// sequencer_tb.sv : self-checking sequencer testbench around the column model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    // -----------------------------------------------------------------------
    // Conversion constants
    // -----------------------------------------------------------------------
    localparam real PERIOD          = 125.0;
    localparam real FULL_SCALE      = 0.5;
    localparam real LSB             = FULL_SCALE / 1024.0;
    localparam int  RESET_CYCLES    = 8;
    localparam int  MODEL_TOLERANCE = 0;

    // switch groups that the checks read
    localparam int NUL = 0;
    localparam int AZO = 1;
    localparam int UG  = 3;
    localparam int STP = 8;
    localparam int SBS = 9;
    localparam int TSH = 11;
    localparam int ATP = 13;
    localparam int ATC = 14;
    localparam int ABT = 15;
    localparam int ABV = 16;
    localparam int SHR = 18;
    localparam int DAD = 19;
    localparam int DSB = 20;
    localparam int BCL = 21;

    // -----------------------------------------------------------------------
    // Stimulus and devices under test
    // -----------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trim_mode = 1'b0;
    logic [5:0] trim = 6'd32;
    logic       decision = 1'b0;
    real        vin = 0.0;
    real        comparator_offset = 0.0;

    logic [22:0] enable_p1;
    logic [22:0] enable_p2;
    logic [22:0] closed;
    logic [9:0]  code;
    logic        valid;
    logic [9:0]  model_code;
    logic        model_valid;

    always #(PERIOD / 2.0) clk = !clk;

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
    // Failure count
    // -----------------------------------------------------------------------
    int checks   = 0;
    int failures = 0;

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            if (failures <= 40) $display("FAIL %0t: %s", $time, what);
        end
    endtask

    // -----------------------------------------------------------------------
    // Reference column on the sequencer's own enables
    // -----------------------------------------------------------------------
    // An ideal integrator, halving pair and comparator, so every code of a
    // ramp is known exactly. The comparator is strobed on every rising edge,
    // including cycles 1 and 2, whose decisions the sequencer must ignore.
    real residue  = 0.0;
    real charge_a = 0.0;
    real charge_b = 0.0;
    real sample   = 0.0;

    assign closed = clk ? enable_p1 : enable_p2;

    always @(posedge clk) decision <= (residue + comparator_offset) > 0.0;

    always @(clk) begin
        #1;
        if (closed[UG])                      residue  = 0.0;
        if (!clk && closed[STP] && closed[SBS]) sample = vin;
        if (closed[TSH])                     residue  = residue + sample;
        if (closed[ATP] && closed[ABT])      charge_a = FULL_SCALE;
        if (closed[ATC] && closed[ABV])      charge_a = 0.0;
        if (closed[BCL])                     charge_b = 0.0;
        if (closed[SHR]) begin
            charge_a = 0.5 * (charge_a + charge_b);
            charge_b = charge_a;
        end
        if (closed[DAD] && !closed[DSB])     residue  = residue + charge_b;
        if (closed[DSB] && !closed[DAD])     residue  = residue - charge_b;
        if (closed[DAD] || closed[DSB])      charge_b = 0.0;
    end

    // -----------------------------------------------------------------------
    // Cycle count, kept apart from the sequencer's own
    // -----------------------------------------------------------------------
    int         cycle = 0;
    logic [9:0] strobe_bits = '0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= 0;
        end else begin
            cycle <= (cycle == 11) ? 0 : cycle + 1;
        end
    end

    // The decision that the strobe at the start of each cycle sets, kept as
    // the expected code bit.
    always @(negedge clk) begin
        if (rst_n && (cycle >= 3 || cycle == 0)) begin
            strobe_bits[(cycle == 0) ? 0 : 12 - cycle] = decision;
        end
    end

    // -----------------------------------------------------------------------
    // Sign of each dump
    // -----------------------------------------------------------------------
    // The sign is read 2 ns into phase 2 and must hold until phase 1. The
    // first dump subtracts whatever the latch holds; both latch values must
    // be seen there, or the check proves nothing.
    logic       sign_add;
    logic       sign_subtract;
    logic       reset_this_cycle = 1'b0;
    int         forced_with_high = 0;
    int         forced_with_low  = 0;

    always @(negedge rst_n) reset_this_cycle = 1'b1;
    always @(posedge clk) reset_this_cycle = !rst_n;

    always @(negedge clk) begin
        #2;
        if (rst_n && !reset_this_cycle) begin
            sign_add      = enable_p2[DAD];
            sign_subtract = enable_p2[DSB];
            check(!(sign_add && sign_subtract), "B dumped adding and subtracting at once");
            if (cycle == 2) begin
                check(sign_subtract && !sign_add, "first dump not forced to subtract");
                if (decision) forced_with_high++;
                else          forced_with_low++;
            end else if (cycle >= 3) begin
                check(sign_subtract == decision && sign_add == !decision,
                      $sformatf("dump sign in cycle %0d does not follow the strobe", cycle));
            end else begin
                check(!sign_add && !sign_subtract, $sformatf("dump in cycle %0d", cycle));
            end
        end
    end

    always @(enable_p2[DAD] or enable_p2[DSB]) begin
        if (!clk && rst_n && !reset_this_cycle && $time > 0) begin
            check(1'b0, $sformatf("dump sign moved in phase 2 of cycle %0d", cycle));
        end
    end

    // -----------------------------------------------------------------------
    // Codes against the ideal transfer and the strobes
    // -----------------------------------------------------------------------
    int  expected_code;
    bit  in_flight = 1'b0;
    bit  judged    = 1'b1;
    int  codes_seen [0:1023];
    int  valids = 0;

    function automatic int ideal_code(input real input_volts, input logic trimming, input real offset);
        int k;
        if (trimming) return (offset > 0.0) ? 1023 : 0;
        k = $floor(input_volts / LSB);
        if (k < 0) k = 0;
        if (k > 1023) k = 1023;
        return k;
    endfunction

    // the column's input is taken when CSS opens at the end of cycle 1
    always @(posedge clk) begin
        if (rst_n && cycle == 1) begin
            check(!in_flight, "a conversion ended with no valid");
            expected_code = ideal_code(vin, trim_mode, comparator_offset);
            in_flight     = 1'b1;
        end
    end

    always @(negedge rst_n) in_flight = 1'b0;

    always @(negedge clk) begin
        #2;
        check(valid === (rst_n && cycle == 0 && in_flight), $sformatf("valid is %b in cycle %0d", valid, cycle));
        if (valid === 1'b1 && in_flight) begin
            valids++;
            if (judged) begin
                check(code == expected_code, $sformatf("code %0d for an expected %0d", code, expected_code));
                check(code == strobe_bits, $sformatf("code %0d against strobes %0d", code, strobe_bits));
                if (!trim_mode) codes_seen[code]++;
            end
            in_flight = 1'b0;
        end
    end

    // -----------------------------------------------------------------------
    // Sequence helpers
    // -----------------------------------------------------------------------
    task automatic wait_valids(input int count);
        repeat (count) begin
            @(negedge clk);
            #3;
            while (!(valid === 1'b1)) begin
                @(negedge clk);
                #3;
            end
        end
    endtask

    // Asserts RST_N at an arbitrary point of the given cycle and releases it
    // in phase 1, as the input register does.
    task automatic reset_at(input int at_cycle, input real delay);
        while (cycle != at_cycle) @(posedge clk);
        #(delay);
        rst_n = 1'b0;
        #1;
        check(valid === 1'b0, "valid held through reset");
        check(enable_p2[DAD] === 1'b0 && enable_p2[DSB] === 1'b0, "dump during reset");
        check(enable_p1[NUL] === 1'b1 && enable_p1[AZO] === 1'b1, "null loop open during reset");
        repeat (RESET_CYCLES) @(posedge clk);
        #20;
        rst_n = 1'b1;
    endtask

    task automatic model_agrees(input string what);
        int difference;
        difference = int'(model_code) - int'(code);
        check(difference <= MODEL_TOLERANCE && difference >= -MODEL_TOLERANCE,
              $sformatf("model reads %0d where the sequencer reads %0d (%s)", model_code, code, what));
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    int  missing;
    int  low_end_code;
    real comparator_offset_steps [0:3] = '{1.0e-3, -1.0e-3, 0.2e-3, -0.2e-3};

    initial begin
        $timeformat(-9, 0, " ns", 0);
        foreach (codes_seen[k]) codes_seen[k] = 0;
        #(PERIOD * 3.3);
        rst_n = 1'b1;

        // every code of a ramp, at its centre, two conversions each
        for (int k = 0; k < 1024; k++) begin
            vin = (k + 0.5) * LSB;
            if (k == 300) begin
                wait_valids(1);
                reset_at(6, 37.0);
            end
            if (k == 701) begin
                wait_valids(1);
                reset_at(9, 91.0);
            end
            wait_valids(2);
            #(PERIOD / 2.0);
            model_agrees($sformatf("ramp code %0d", k));
        end

        missing = 0;
        foreach (codes_seen[k]) if (codes_seen[k] == 0) missing++;
        check(missing == 0, $sformatf("%0d codes of the ramp never read", missing));

        // trim mode: equal levels, the code follows the offset's sign
        vin = 0.0;
        trim_mode = 1'b1;
        foreach (comparator_offset_steps[i]) begin
            comparator_offset = comparator_offset_steps[i];
            judged = 1'b0;
            wait_valids(1);
            judged = 1'b1;
            wait_valids(2);
        end

        // trim mode on the model at both ends of the trim range (-31, +31)
        trim = 6'd31;
        wait_valids(3);
        #(PERIOD / 2.0);
        low_end_code = model_code;
        trim = 6'd63;
        wait_valids(3);
        #(PERIOD / 2.0);
        check((low_end_code == 0 && model_code == 1023) || (low_end_code == 1023 && model_code == 0),
              $sformatf("model trim ends read %0d and %0d", low_end_code, model_code));
        trim_mode = 1'b0;
        trim = 6'd32;
        wait_valids(2);

        check(forced_with_high > 0 && forced_with_low > 0, "first dump seen with one latch value only");
        check(valids > 2048, $sformatf("only %0d valid codes", valids));

        $display("logic_summary bench=sequencer checks=%0d failures=%0d", checks, failures);
        $finish;
    end

    initial begin
        #(PERIOD * 12 * 2400);
        $display("FAIL %0t: the bench timed out", $time);
        $display("logic_summary bench=sequencer checks=%0d failures=%0d", checks, failures + 1);
        $finish;
    end

endmodule
