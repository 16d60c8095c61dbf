// ---------------------------------------------------------------------------
// column_stub.sv : ideal real-number column around the sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// Stands in for the column model until model/column.sv lands: the sequencer
// with an ideal integrator, halving pair and comparator.
module column_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_mode,
    input  logic [5:0] trim,
    input  real        vin,
    output logic [9:0] code,
    output logic       valid
);

    localparam real FULL_SCALE = 0.5;
    localparam real TRIM_STEP  = 0.5e-3;
    localparam real OFFSET     = 0.3e-3;

    logic        decision;
    logic [22:0] enable_p1;
    logic [22:0] enable_p2;
    logic [22:0] closed;

    real residue;
    real charge_a;
    real charge_b;
    real sample;

    sequencer sequencer_unit (
        .clk       (clk),
        .rst_n     (rst_n),
        .trim_mode (trim_mode),
        .decision  (decision),
        .enable_p1 (enable_p1),
        .enable_p2 (enable_p2),
        .code      (code),
        .valid     (valid)
    );

    assign closed = clk ? enable_p1 : enable_p2;

    // -- comparator, strobed on every rising edge ----------------------------
    initial decision = 1'b0;
    always @(posedge clk) begin
        decision <= (residue + OFFSET + (real'(trim) - 32.0) * TRIM_STEP) > 0.0;
    end

    // -- charge moves, once per phase ----------------------------------------
    initial begin
        residue  = 0.0;
        charge_a = 0.0;
        charge_b = 0.0;
        sample   = 0.0;
    end

    always @(clk) begin
        #1;
        if (closed[3])                 residue  = 0.0;
        if (!clk && closed[8] && closed[9]) sample = vin;
        if (closed[11])                residue  = residue + sample;
        if (closed[13] && closed[15])  charge_a = FULL_SCALE;
        if (closed[14] && closed[16])  charge_a = 0.0;
        if (closed[21])                charge_b = 0.0;
        if (closed[18]) begin
            charge_a = 0.5 * (charge_a + charge_b);
            charge_b = charge_a;
        end
        if (closed[19] && !closed[20]) residue = residue + charge_b;
        if (closed[20] && !closed[19]) residue = residue - charge_b;
        if (closed[19] || closed[20])  charge_b = 0.0;
    end

endmodule
