// ---------------------------------------------------------------------------
// column.sv : real-number model of one esphal column
// ---------------------------------------------------------------------------
// Parameters come from a plain text file named by +params=FILE: one
// "name value" pair a line, "#" starting a comment. Voltages are
// differential, in volts, at the integrator output (outp - outn), where
// the comparator reads them. A name left out keeps the ideal value below.
//
//   cds_gain, cds_offset        output step of the CDS transfer, per volt of
//                               VRST - VSIG, and its offset
//   reference, trim_reference   charge on A before the first share, normal
//                               and trim mode
//   ratio_K, dump_gain_K        share K (A after over A before), and dump
//                               K's output step per volt on B (K = 1 to 10)
//   node_error_K, node_slope    summing-node error at the end of dump K,
//                               and its part that follows the output
//                               (1/A of the OTA, with its sign)
//   release_K                   output step as dump K's switches open
//   release_add, release_subtract
//                               the same, added for every dump of that sign
//   comparator_offset           comparator offset at trim setting 0
//   trim_pN, trim_mN            offset added by trim setting +N or -N
//   noise_cds, noise_reference, noise_clear, noise_share,
//   noise_first_dump, noise_dump, noise_null, noise_comparator
//                               rms of each event where it is frozen
//   noise_scale, seed           0 for a noiseless model, and the seed

`timescale 1ns / 1ps

module column_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_mode,
    input  logic [5:0] trim,
    input  real        vin,
    output logic [9:0] code,
    output logic       valid
);

    // -----------------------------------------------------------------------
    // Sequencer switch groups used here
    // -----------------------------------------------------------------------
    localparam int UG  = 3;
    localparam int SBS = 9;
    localparam int TSH = 11;
    localparam int ATP = 13;
    localparam int ATC = 14;
    localparam int SHR = 18;
    localparam int DAD = 19;
    localparam int DSB = 20;
    localparam int BCL = 21;

    localparam int STEPS = 10;

    // -----------------------------------------------------------------------
    // Parameters
    // -----------------------------------------------------------------------
    real cds_gain          = 1.0;
    real cds_offset        = 0.0;
    real reference         = 0.5;
    real trim_reference    = 0.0;
    real ratio       [1:STEPS];
    real dump_gain   [1:STEPS];
    real node_error  [1:STEPS];
    real opening     [1:STEPS];
    real release_add       = 0.0;
    real release_subtract  = 0.0;
    real node_slope        = 0.0;
    real comparator_offset = 0.0;
    real trim_offset [-31:31];
    real noise_cds         = 0.0;
    real noise_reference   = 0.0;
    real noise_clear       = 0.0;
    real noise_share       = 0.0;
    real noise_first_dump  = 0.0;
    real noise_dump        = 0.0;
    real noise_null        = 0.0;
    real noise_comparator  = 0.0;
    real noise_scale       = 1.0;
    integer seed           = 1;

    function automatic real gaussian(input real sigma);
        gaussian = sigma * noise_scale * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    task automatic set_parameter(input string name, input real value);
        int k;
        if (name == "cds_gain")                 cds_gain          = value;
        else if (name == "cds_offset")          cds_offset        = value;
        else if (name == "reference")           reference         = value;
        else if (name == "trim_reference")      trim_reference    = value;
        else if (name == "node_slope")          node_slope        = value;
        else if (name == "release_add")         release_add       = value;
        else if (name == "release_subtract")    release_subtract  = value;
        else if (name == "comparator_offset")   comparator_offset = value;
        else if (name == "noise_cds")           noise_cds         = value;
        else if (name == "noise_reference")     noise_reference   = value;
        else if (name == "noise_clear")         noise_clear       = value;
        else if (name == "noise_share")         noise_share       = value;
        else if (name == "noise_first_dump")    noise_first_dump  = value;
        else if (name == "noise_dump")          noise_dump        = value;
        else if (name == "noise_null")          noise_null        = value;
        else if (name == "noise_comparator")    noise_comparator  = value;
        else if (name == "noise_scale")         noise_scale       = value;
        else if (name == "seed")                seed              = $rtoi(value);
        else if ($sscanf(name, "ratio_%d", k) == 1 && k >= 1 && k <= STEPS)
            ratio[k] = value;
        else if ($sscanf(name, "dump_gain_%d", k) == 1 && k >= 1 && k <= STEPS)
            dump_gain[k] = value;
        else if ($sscanf(name, "node_error_%d", k) == 1 && k >= 1 && k <= STEPS)
            node_error[k] = value;
        else if ($sscanf(name, "release_%d", k) == 1 && k >= 1 && k <= STEPS)
            opening[k] = value;
        else if ($sscanf(name, "trim_p%d", k) == 1 && k >= 0 && k <= 31)
            trim_offset[k] = value;
        else if ($sscanf(name, "trim_m%d", k) == 1 && k >= 0 && k <= 31)
            trim_offset[-k] = value;
        else
            $fatal(1, "column_model: unknown parameter %s", name);
    endtask

    initial begin
        string path;
        string line;
        string name;
        real   value;
        integer file;
        for (int k = 1; k <= STEPS; k++) begin
            ratio[k]      = 0.5;
            dump_gain[k]  = 1.0;
            node_error[k] = 0.0;
            opening[k]    = 0.0;
        end
        for (int k = -31; k <= 31; k++) trim_offset[k] = 0.0;

        if ($value$plusargs("params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "column_model: cannot open %s", path);
            while ($fgets(line, file)) begin
                if ($sscanf(line, "%s %f", name, value) == 2 && name.substr(0, 0) != "#")
                    set_parameter(name, value);
                else if ($sscanf(line, "%s", name) == 1 && name.substr(0, 0) != "#")
                    $fatal(1, "column_model: garbled line %s", line);
            end
            $fclose(file);
        end
    end

    // -----------------------------------------------------------------------
    // Sequencer
    // -----------------------------------------------------------------------
    logic        decision;
    logic [22:0] enable_p1;
    logic [22:0] enable_p2;

    sequencer sequencer (
        .clk       (clk),
        .rst_n     (rst_n),
        .trim_mode (trim_mode),
        .decision  (decision),
        .enable_p1 (enable_p1),
        .enable_p2 (enable_p2),
        .code      (code),
        .valid     (valid)
    );

    // -----------------------------------------------------------------------
    // Charge state
    // -----------------------------------------------------------------------
    // held_a and held_b are the differential voltages on A and on B.
    // residue_b is what B keeps of a dump's frozen noise, and null_error the
    // null's noise, frozen for one conversion.
    real held_a;
    real held_b;
    real residue_b;
    real out;
    real sample;
    real null_error;
    int  step;

    function automatic int trim_setting(input logic [5:0] pins);
        trim_setting = pins[5] ? int'(pins[4:0]) : -int'(pins[4:0]);
    endfunction

    // Dump K with sign s (+1 adding): out moves by g (s held_b + e), where
    // e = node_error + node_slope out is read after the dump, so the new
    // output solves that equation.
    function automatic real dumped(input real level, input int k, input real sign, input real frozen);
        real g;
        g = dump_gain[k];
        dumped = (level + g * (sign * held_b + node_error[k] + null_error - frozen))
                 / (1.0 - g * node_slope);
    endfunction

    // -----------------------------------------------------------------------
    // End of phase 1: A charge, share, B clear
    // -----------------------------------------------------------------------
    always @(negedge clk or negedge rst_n) begin
        real q;
        if (!rst_n) begin
            held_a    = 0.0;
            held_b    = 0.0;
            residue_b = 0.0;
            step      = 0;
        end else begin
            if (enable_p1[ATP]) begin
                held_a = reference + gaussian(noise_reference);
                step   = 0;
            end
            if (enable_p1[ATC]) begin
                held_a = trim_reference + gaussian(noise_reference);
                step   = 0;
            end
            if (enable_p1[BCL]) begin
                held_b    = gaussian(noise_clear);
                residue_b = held_b;
            end
            if (enable_p1[SHR] && step < STEPS) begin
                step   = step + 1;
                q      = gaussian(noise_share);
                held_a = ratio[step] * held_a + (1.0 - ratio[step]) * residue_b + q;
                held_b = held_a - 2.0 * q;
            end
        end
    end

    // -----------------------------------------------------------------------
    // End of phase 2: CDS samples, transfer, dumps; then the strobe
    // -----------------------------------------------------------------------
    always @(posedge clk or negedge rst_n) begin
        real sign;
        real frozen;
        real threshold;
        if (!rst_n) begin
            out        = 0.0;
            sample     = 0.0;
            null_error = 0.0;
            decision  <= 1'b0;
        end else begin
            // unity gain resets CF; the end of cycle 1 samples VSIG
            if (enable_p2[UG]) begin
                out = 0.0;
                if (enable_p2[SBS]) begin
                    sample     = vin + gaussian(noise_cds);
                    null_error = gaussian(noise_null);
                end
            end

            if (enable_p2[TSH])
                out = out + cds_gain * sample + cds_offset;

            if ((enable_p2[DAD] || enable_p2[DSB]) && step >= 1) begin
                sign      = enable_p2[DSB] ? -1.0 : 1.0;
                if (step == 1) frozen = gaussian(noise_first_dump);
                else           frozen = gaussian(noise_dump);
                out       = dumped(out, step, sign, frozen) + opening[step]
                            + (sign > 0.0 ? release_add : release_subtract);
                residue_b = sign * frozen;
            end

            // strobe on the held output at the start of the next cycle
            threshold = -(comparator_offset + trim_offset[trim_setting(trim)]);
            decision <= (out + gaussian(noise_comparator) > threshold);
        end
    end

endmodule
