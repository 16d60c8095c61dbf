* esphal column
*-----------------------------------------------------------------------
* column.sp : one column with its sequencer
*-----------------------------------------------------------------------

.subckt column vdd vss vcm vrefp vrefn vpix ib_int ib_cmp clk clk_d sample_d rst_n
+ trim_mode t0 t1 t2 t3 t4 t5 code0 code1 code2 code3 code4 code5 code6
+ code7 code8 code9 valid atp atp_b atc atc_b abt abt_b abv abv_b rtp
+ rtp_b stp stp_b bcr bcr_b bcs bcs_b dis dis_b

*-- integrator ---------------------------------------------------------
* The loop-break port pairs are tied here; the ota bench opens them.
xint vdd vss vcm vrefp vrefn ib_int vpix outp outn outp outn snp snn
+ cmfb cmfb bn1 bn1 bn2 bn2 bp1 bp1 bp2 bp2
+ nul nul_b azo azo_b upd upd_b ug ug_b ck1 ck1_b ck2 ck2_b rtp rtp_b
+ bcr bcr_b stp stp_b sbs sbs_b rxf rxf_b tsh tsh_b dis dis_b atp atp_b
+ atc atc_b abt abt_b abv abv_b bbv bbv_b shr shr_b dad dad_b dsb dsb_b
+ bcl bcl_b bcs bcs_b
+ integrator

*-- comparator ---------------------------------------------------------
xcmp vdd vss ib_cmp outp outn strobe t0 t1 t2 t3 t4 t5 q comparator

*-- phase generator and gate drivers -----------------------------------
xphase vdd vss clk e1_nul e1_azo e2_azo e2_upd e1_ug e2_ug e1_ck1
+ e2_ck2 e1_rtp e2_rtp e1_bcr e2_bcr e1_stp e2_stp e1_sbs e2_sbs e2_rxf
+ e2_tsh e1_dis e2_dis e1_atp e2_atp e1_atc e2_atc e1_abt e2_abt e1_abv
+ e2_abv e1_bbv e2_bbv e1_shr e2_dad e2_dsb e1_bcl strobe nul nul_b azo
+ azo_b upd upd_b ug ug_b ck1 ck1_b ck2 ck2_b rtp rtp_b bcr bcr_b stp
+ stp_b sbs sbs_b rxf rxf_b tsh tsh_b dis dis_b atp atp_b atc atc_b abt
+ abt_b abv abv_b bbv bbv_b shr shr_b dad dad_b dsb dsb_b bcl bcl_b
+ e2_nul e1_bcs e2_bcs bcs bcs_b
+ phase_generator

*-- sequencer ----------------------------------------------------------
* clk_d is the digital copy of CLK, and sample_d the same clock 20 ns
* late: the cosimulation's stand-ins for the sequencer's clock tree and its
* input registers. Analog inputs reach Icarus only through those registers,
* at digital events, because Icarus cannot step back in time when ngspice
* rejects a time step after an analog crossing. The decision is sampled
* 20 ns after the strobe, long before the dump that it steers, and the 2 ns
* output delay keeps each enable steady until its phase has fallen.
ain [rst_n trim_mode q] [rst_a trim_a q_a] logic_in
async_rst  rst_a  sample_d null null rst_d  null sampler
async_trim trim_a sample_d null null trim_d null sampler
async_q    q_a    sample_d null null q_d    null sampler
asequencer [clk_d rst_d trim_d q_d] [e1_nul_d e1_azo_d e1_upd_d
+ e1_ug_d e1_ck1_d e1_ck2_d e1_rtp_d e1_bcr_d e1_stp_d e1_sbs_d
+ e1_rxf_d e1_tsh_d e1_dis_d e1_atp_d e1_atc_d e1_abt_d e1_abv_d
+ e1_bbv_d e1_shr_d e1_dad_d e1_dsb_d e1_bcl_d e1_bcs_d e2_nul_d
+ e2_azo_d e2_upd_d e2_ug_d e2_ck1_d e2_ck2_d e2_rtp_d e2_bcr_d
+ e2_stp_d e2_sbs_d e2_rxf_d e2_tsh_d e2_dis_d e2_atp_d e2_atc_d
+ e2_abt_d e2_abv_d e2_bbv_d e2_shr_d e2_dad_d e2_dsb_d e2_bcl_d
+ e2_bcs_d code0_d code1_d
+ code2_d code3_d code4_d code5_d code6_d code7_d code8_d code9_d
+ valid_d] null sequencer
aenable [e1_nul_d e1_azo_d e2_azo_d e2_upd_d e1_ug_d e2_ug_d e1_ck1_d
+ e2_ck2_d e1_rtp_d e2_rtp_d e1_bcr_d e2_bcr_d e1_stp_d e2_stp_d
+ e1_sbs_d e2_sbs_d e2_rxf_d e2_tsh_d e1_dis_d e2_dis_d e1_atp_d
+ e2_atp_d e1_atc_d e2_atc_d e1_abt_d e2_abt_d e1_abv_d e2_abv_d
+ e1_bbv_d e2_bbv_d e1_shr_d e2_dad_d e2_dsb_d e1_bcl_d e2_nul_d
+ e1_bcs_d e2_bcs_d] [e1_nul e1_azo e2_azo e2_upd e1_ug e2_ug e1_ck1
+ e2_ck2 e1_rtp e2_rtp e1_bcr e2_bcr e1_stp e2_stp e1_sbs e2_sbs e2_rxf
+ e2_tsh e1_dis e2_dis e1_atp e2_atp e1_atc e2_atc e1_abt e2_abt e1_abv
+ e2_abv e1_bbv e2_bbv e1_shr e2_dad e2_dsb e1_bcl e2_nul e1_bcs
+ e2_bcs] logic_out
acode [code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d
+ code8_d code9_d valid_d] [code0 code1 code2 code3 code4 code5 code6
+ code7 code8 code9 valid] logic_out

.model logic_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model sampler   d_dff(clk_delay=10p set_delay=10p reset_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=2n

.ends column
