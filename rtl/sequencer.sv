// ---------------------------------------------------------------------------
// sequencer.sv : conversion sequencer of one esphal column
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        trim_mode,
    input  logic        decision,
    output logic [22:0] enable_p1,
    output logic [22:0] enable_p2,
    output logic [9:0]  code,
    output logic        valid
);

    // -----------------------------------------------------------------------
    // Switch groups, one bit each in enable_p1 and enable_p2
    // -----------------------------------------------------------------------
    localparam int NUL = 0;   // OTA null, aux loop closed
    localparam int AZO = 1;   // CAZ on the aux gates
    localparam int UPD = 2;   // null sample shared into CAZ
    localparam int UG  = 3;   // OTA in unity gain, CF reset
    localparam int CK1 = 4;   // CMFB phase 1
    localparam int CK2 = 5;   // CMFB phase 2
    localparam int RTP = 6;   // CSR top on the pixel
    localparam int BCR = 7;   // CSR bottom on VCM
    localparam int STP = 8;   // CSS top on the pixel
    localparam int SBS = 9;   // CSS bottom on the summing node
    localparam int RXF = 10;  // CSR bottom on the summing node
    localparam int TSH = 11;  // CSR and CSS tops shorted
    localparam int DIS = 12;  // CSR and CSS discharged
    localparam int ATP = 13;  // A top on its reference
    localparam int ATC = 14;  // A top on VCM, trim mode
    localparam int ABT = 15;  // A bottom on its reference
    localparam int ABV = 16;  // A bottom on VCM
    localparam int BBV = 17;  // B bottom on VCM
    localparam int SHR = 18;  // A shares with B
    localparam int DAD = 19;  // B dumped, adding
    localparam int DSB = 20;  // B dumped, subtracting
    localparam int BCL = 21;  // B cleared
    localparam int BCS = 22;  // CSS bottom on VCM

    localparam int LAST_CYCLE = 11;

    logic [3:0] cycle;
    logic [3:0] next_cycle;
    logic       started;
    logic [9:0] result;

    assign next_cycle = (cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;

    // -----------------------------------------------------------------------
    // Cycle counter, rising edge
    // -----------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= 4'd0;
        end else begin
            cycle <= next_cycle;
        end
    end

    // -----------------------------------------------------------------------
    // Phase 1 enables, falling edge, for the cycle about to start
    // -----------------------------------------------------------------------
    function automatic logic [22:0] phase1_groups(input logic [3:0] c, input logic trim);
        logic [22:0] g;
        logic        bit_cycle;
        bit_cycle = (c >= 4'd2);
        g = '0;
        g[NUL] = (c == 4'd0);
        g[AZO] = (c != 4'd0);
        g[UG]  = (c == 4'd1);
        g[CK1] = 1'b1;
        g[RTP] = (c >= 4'd4) || (c == 4'd0);
        g[BCR] = (c >= 4'd3) || (c == 4'd0);
        g[STP] = (c >= 4'd4) || (c <= 4'd1);
        g[BCS] = (c >= 4'd3) || (c == 4'd0);
        g[SBS] = (c == 4'd1);
        g[DIS] = (c == 4'd3);
        g[ATP] = (c <= 4'd1) && !trim;
        g[ATC] = (c <= 4'd1) && trim;
        g[ABT] = (c <= 4'd1) && !trim;
        g[ABV] = bit_cycle || ((c <= 4'd1) && trim);
        g[BBV] = bit_cycle || (c == 4'd0);
        g[SHR] = bit_cycle;
        g[BCL] = (c == 4'd0);
        return g;
    endfunction

    // -----------------------------------------------------------------------
    // Phase 2 enables, rising edge, for the cycle just started
    // -----------------------------------------------------------------------
    // In cycle 0 the OTA goes to unity gain and CSR samples VRST on its own
    // summing node, while CSS's top leaves the pixel line until cycle 1.
    function automatic logic [22:0] phase2_groups(input logic [3:0] c, input logic trim);
        logic [22:0] g;
        logic        bit_cycle;
        bit_cycle = (c >= 4'd2);
        g = '0;
        g[AZO] = 1'b1;
        g[UPD] = (c == 4'd0);
        g[UG]  = (c <= 4'd1);
        g[CK2] = 1'b1;
        g[RTP] = (c >= 4'd4) || (c == 4'd0);
        g[BCR] = (c >= 4'd3);
        g[STP] = (c >= 4'd4) || (c == 4'd1);
        g[BCS] = (c >= 4'd3) || (c == 4'd0);
        g[SBS] = (c == 4'd1) || (c == 4'd2);
        g[RXF] = (c == 4'd0) || (c == 4'd2);
        g[TSH] = (c == 4'd2);
        g[DIS] = (c == 4'd3);
        g[ATP] = (c == 4'd0) && !trim;
        g[ATC] = (c == 4'd0) && trim;
        g[ABT] = (c == 4'd0) && !trim;
        g[ABV] = (c >= 4'd1) || trim;
        g[BBV] = bit_cycle || (c == 4'd0);
        return g;
    endfunction

    // -----------------------------------------------------------------------
    // Reset enables, both phases
    // -----------------------------------------------------------------------
    // While RST_N is low the null loop stays closed through both phases with
    // CAZ and Cu together on the auxiliary gates (the full first update).
    // The rest holds cycle 0's phase 1.
    function automatic logic [22:0] reset_groups(input logic phase2);
        logic [22:0] g;
        g = phase1_groups(4'd0, 1'b0);
        g[AZO] = 1'b1;
        g[CK1] = !phase2;
        g[CK2] = phase2;
        return g;
    endfunction

    logic [22:0] registered_p1;
    logic [22:0] registered_p2;
    logic        dump_cycle;
    logic        forced_subtract;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            registered_p1 <= reset_groups(1'b0);
        end else begin
            registered_p1 <= phase1_groups(next_cycle, trim_mode);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            registered_p2 <= phase2_groups(4'd0, 1'b0);
        end else begin
            registered_p2 <= phase2_groups(next_cycle, trim_mode);
        end
    end

    // The dump sign follows the comparator's SR latch directly. The latch is
    // set at the strobe, half a cycle before phase 2, and holds through it.
    assign dump_cycle      = (cycle >= 4'd3);
    assign forced_subtract = (cycle == 4'd2);

    // RST_N reaches the sequencer through an input register and is released
    // in phase 1 of cycle 0, so the reset's phase 2 enables give way to cycle
    // 0's own before the next phase 2 starts.
    always_comb begin
        enable_p1      = registered_p1;
        enable_p2      = rst_n ? registered_p2 : reset_groups(1'b1);
        enable_p2[DAD] = dump_cycle && !decision;
        enable_p2[DSB] = forced_subtract || (dump_cycle && decision);
    end

    // -----------------------------------------------------------------------
    // Result, falling edge, half a cycle after each strobe
    // -----------------------------------------------------------------------
    // Strobes at the start of cycles 3 to 11 give bits 9 to 1, and the one
    // at the start of the next conversion's cycle 0 gives bit 0.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            result  <= '0;
            code    <= '0;
            valid   <= 1'b0;
            started <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (cycle >= 4'd3) begin
                result <= {result[8:0], decision};
            end
            if (cycle == LAST_CYCLE) begin
                started <= 1'b1;
            end
            if (cycle == 4'd0 && started) begin
                code  <= {result[8:0], decision};
                valid <= 1'b1;
            end
        end
    end

endmodule
