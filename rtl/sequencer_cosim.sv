// ---------------------------------------------------------------------------
// sequencer_cosim.sv : sequencer with one port a bit for d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// ivlng stalled at the first time point when bits 8 to 31 of a wide output
// vector toggled, and dropped the bits above, so every signal is a 1-bit port.
// d_cosim takes the ports in the order declared here.
module sequencer_cosim (
    input  wire clk,
    input  wire rst_n,
    input  wire trim_mode,
    input  wire decision,
    output wire e1_nul,
    output wire e1_azo,
    output wire e1_upd,
    output wire e1_ug,
    output wire e1_ck1,
    output wire e1_ck2,
    output wire e1_rtp,
    output wire e1_bcr,
    output wire e1_stp,
    output wire e1_sbs,
    output wire e1_rxf,
    output wire e1_tsh,
    output wire e1_dis,
    output wire e1_atp,
    output wire e1_atc,
    output wire e1_abt,
    output wire e1_abv,
    output wire e1_bbv,
    output wire e1_shr,
    output wire e1_dad,
    output wire e1_dsb,
    output wire e1_bcl,
    output wire e1_bcs,
    output wire e2_nul,
    output wire e2_azo,
    output wire e2_upd,
    output wire e2_ug,
    output wire e2_ck1,
    output wire e2_ck2,
    output wire e2_rtp,
    output wire e2_bcr,
    output wire e2_stp,
    output wire e2_sbs,
    output wire e2_rxf,
    output wire e2_tsh,
    output wire e2_dis,
    output wire e2_atp,
    output wire e2_atc,
    output wire e2_abt,
    output wire e2_abv,
    output wire e2_bbv,
    output wire e2_shr,
    output wire e2_dad,
    output wire e2_dsb,
    output wire e2_bcl,
    output wire e2_bcs,
    output wire code0,
    output wire code1,
    output wire code2,
    output wire code3,
    output wire code4,
    output wire code5,
    output wire code6,
    output wire code7,
    output wire code8,
    output wire code9,
    output wire valid
);

    wire [22:0] enable_p1;
    wire [22:0] enable_p2;
    wire [9:0]  code;

    sequencer core (
        .clk       (clk),
        .rst_n     (rst_n),
        .trim_mode (trim_mode),
        .decision  (decision),
        .enable_p1 (enable_p1),
        .enable_p2 (enable_p2),
        .code      (code),
        .valid     (valid)
    );

    assign e1_nul   = enable_p1[0];
    assign e1_azo   = enable_p1[1];
    assign e1_upd   = enable_p1[2];
    assign e1_ug    = enable_p1[3];
    assign e1_ck1   = enable_p1[4];
    assign e1_ck2   = enable_p1[5];
    assign e1_rtp   = enable_p1[6];
    assign e1_bcr   = enable_p1[7];
    assign e1_stp   = enable_p1[8];
    assign e1_sbs   = enable_p1[9];
    assign e1_rxf   = enable_p1[10];
    assign e1_tsh   = enable_p1[11];
    assign e1_dis   = enable_p1[12];
    assign e1_atp   = enable_p1[13];
    assign e1_atc   = enable_p1[14];
    assign e1_abt   = enable_p1[15];
    assign e1_abv   = enable_p1[16];
    assign e1_bbv   = enable_p1[17];
    assign e1_shr   = enable_p1[18];
    assign e1_dad   = enable_p1[19];
    assign e1_dsb   = enable_p1[20];
    assign e1_bcl   = enable_p1[21];
    assign e1_bcs   = enable_p1[22];
    assign e2_nul   = enable_p2[0];
    assign e2_azo   = enable_p2[1];
    assign e2_upd   = enable_p2[2];
    assign e2_ug    = enable_p2[3];
    assign e2_ck1   = enable_p2[4];
    assign e2_ck2   = enable_p2[5];
    assign e2_rtp   = enable_p2[6];
    assign e2_bcr   = enable_p2[7];
    assign e2_stp   = enable_p2[8];
    assign e2_sbs   = enable_p2[9];
    assign e2_rxf   = enable_p2[10];
    assign e2_tsh   = enable_p2[11];
    assign e2_dis   = enable_p2[12];
    assign e2_atp   = enable_p2[13];
    assign e2_atc   = enable_p2[14];
    assign e2_abt   = enable_p2[15];
    assign e2_abv   = enable_p2[16];
    assign e2_bbv   = enable_p2[17];
    assign e2_shr   = enable_p2[18];
    assign e2_dad   = enable_p2[19];
    assign e2_dsb   = enable_p2[20];
    assign e2_bcl   = enable_p2[21];
    assign e2_bcs   = enable_p2[22];
    assign code0    = code[0];
    assign code1    = code[1];
    assign code2    = code[2];
    assign code3    = code[3];
    assign code4    = code[4];
    assign code5    = code[5];
    assign code6    = code[6];
    assign code7    = code[7];
    assign code8    = code[8];
    assign code9    = code[9];

endmodule
