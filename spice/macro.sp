* esphal macro
*-----------------------------------------------------------------------
* macro.sp : bias, reference buffers and one column with its row load
*-----------------------------------------------------------------------

.subckt macro vdd vss ibias vrefp_in vrefn_in vcm_in clk clk_d sample_d rst_n trim_mode
+ pd vpix vpix_row t0 t1 t2 t3 t4 t5 code0 code1 code2 code3 code4 code5
+ code6 code7 code8 code9 valid

* pd is reserved for integrator power gating and is not connected yet.
* clk_d and sample_d are digital copies of CLK for the cosimulated sequencer.

*-- bias and reference buffers -----------------------------------------
xbias vdd vss ibias ib_int ib_cmp ib_bp ib_bn ib_bc bias
xbufp vdd vss ib_bp vrefp_in vrefp reference_buffer
xbufn vdd vss ib_bn vrefn_in vrefn reference_buffer
xbufc vdd vss ib_bc vcm_in vcm reference_buffer

*-- reference bus ------------------------------------------------------
* 32 columns at the drawn integrator's 350 um pitch: 11.2 mm of bus on
* each reference, at 0.21 fF/um.
xwp vrefp vss cparasitic C=2.4p
xwn vrefn vss cparasitic C=2.4p
xwc vcm vss cparasitic C=2.4p

*-- the column ---------------------------------------------------------
xcol vdd vss vcm vrefp vrefn vpix ib_int ib_cmp clk clk_d sample_d rst_n trim_mode
+ t0 t1 t2 t3 t4 t5 code0 code1 code2 code3 code4 code5 code6 code7
+ code8 code9 valid atp atp_b atc atc_b abt abt_b abv abv_b rtp rtp_b
+ stp stp_b bcr bcr_b bcs bcs_b dis dis_b column

*-- the other 31 columns -----------------------------------------------
* Each group of 31 capacitors is one instance, switched by the column's
* own phases through local drivers. Only what the references see is kept:
* the A pairs, charged from VREFP and VREFN and then moved to VCM, and the
* CSR and CSS groups, tracking the row's pixels against VCM.
xrow vdd vss vcm vrefp vrefn vpix_row atp atc abt abv rtp stp bcr bcs dis
+ row_load

.ends macro

*-----------------------------------------------------------------------
* row_load : 31 columns lumped, as the references see them
*-----------------------------------------------------------------------
.subckt row_load vdd vss vcm vrefp vrefn vpix atp atc abt abv rtp stp bcr bcs dis

*-- local gate drivers -------------------------------------------------
xdatp  atp_b  atp  vdd vss sg13g2_inv_4
xdatp2 atp_h  atp_b vdd vss sg13g2_inv_4
xdatc  atc_b  atc  vdd vss sg13g2_inv_4
xdatc2 atc_h  atc_b vdd vss sg13g2_inv_4
xdabt  abt_b  abt  vdd vss sg13g2_inv_4
xdabt2 abt_h  abt_b vdd vss sg13g2_inv_4
xdabv  abv_b  abv  vdd vss sg13g2_inv_4
xdabv2 abv_h  abv_b vdd vss sg13g2_inv_4
xdrtp  rtp_b  rtp  vdd vss sg13g2_inv_4
xdrtp2 rtp_h  rtp_b vdd vss sg13g2_inv_4
xdstp  stp_b  stp  vdd vss sg13g2_inv_4
xdstp2 stp_h  stp_b vdd vss sg13g2_inv_4
xdbcr  bcr_b  bcr  vdd vss sg13g2_inv_4
xdbcr2 bcr_h  bcr_b vdd vss sg13g2_inv_4
xdbcs  bcs_b  bcs  vdd vss sg13g2_inv_4
xdbcs2 bcs_h  bcs_b vdd vss sg13g2_inv_4
xddis  dis_b  dis  vdd vss sg13g2_inv_4
xddis2 dis_h  dis_b vdd vss sg13g2_inv_4

*-- A pairs, 31 x 1.5 pF each ------------------------------------------
xap ap_top ap_bot cap_cmim w=176u l=176u m=1
xan an_top an_bot cap_cmim w=176u l=176u m=1
* switches: 31 column switches of 1 um each, in parallel
xsp1n ap_top atp_h vrefp vss sg13_lv_nmos w=31u l=0.13u ng=16 m=1 as=5.9p ad=5.3p ps=41u pd=36.5u
xsp1p ap_top atp_b vrefp vdd sg13_lv_pmos w=31u l=0.13u ng=16 m=1 as=5.9p ad=5.3p ps=41u pd=36.5u
xsp2n ap_top atc_h vcm vss sg13_lv_nmos w=31u l=0.13u ng=16 m=1 as=5.9p ad=5.3p ps=41u pd=36.5u
xsp2p ap_top atc_b vcm vdd sg13_lv_pmos w=31u l=0.13u ng=16 m=1 as=5.9p ad=5.3p ps=41u pd=36.5u
xsp3n ap_bot abt_h vrefn vss sg13_lv_nmos w=31u l=0.13u ng=16 m=1 as=5.9p ad=5.3p ps=41u pd=36.5u
xsp3p ap_bot abt_b vrefn vdd sg13_lv_pmos w=31u l=0.13u ng=16 m=1 as=5.9p ad=5.3p ps=41u pd=36.5u
xsp4n ap_bot abv_h vcm vss sg13_lv_nmos w=31u l=0.13u ng=16 m=1 as=5.9p ad=5.3p ps=41u pd=36.5u
xsp4p ap_bot abv_b vcm vdd sg13_lv_pmos w=31u l=0.13u ng=16 m=1 as=5.9p ad=5.3p ps=41u pd=36.5u
xsn1n an_top atp_h vrefn vss sg13_lv_nmos w=31u l=0.13u ng=16 m=1 as=5.9p ad=5.3p ps=41u pd=36.5u
xsn1p an_top atp_b vrefn vdd sg13_lv_pmos w=31u l=0.13u ng=16 m=1 as=5.9p ad=5.3p ps=41u pd=36.5u
xsn2n an_top atc_h vcm vss sg13_lv_nmos w=31u l=0.13u ng=16 m=1 as=5.9p ad=5.3p ps=41u pd=36.5u
xsn2p an_top atc_b vcm vdd sg13_lv_pmos w=31u l=0.13u ng=16 m=1 as=5.9p ad=5.3p ps=41u pd=36.5u
xsn3n an_bot abt_h vrefp vss sg13_lv_nmos w=31u l=0.13u ng=16 m=1 as=5.9p ad=5.3p ps=41u pd=36.5u
xsn3p an_bot abt_b vrefp vdd sg13_lv_pmos w=31u l=0.13u ng=16 m=1 as=5.9p ad=5.3p ps=41u pd=36.5u
xsn4n an_bot abv_h vcm vss sg13_lv_nmos w=31u l=0.13u ng=16 m=1 as=5.9p ad=5.3p ps=41u pd=36.5u
xsn4p an_bot abv_b vcm vdd sg13_lv_pmos w=31u l=0.13u ng=16 m=1 as=5.9p ad=5.3p ps=41u pd=36.5u

*-- CDS capacitors, 31 x 1.5 pF for CSR and for CSS ---------------------
* A bottom plate that the column moves onto its summing node is left open
* here: the other columns' own OTAs carry that charge and no reference
* sees it, so the bottoms switch only to VCM.
xcsr csr_top csr_bot cap_cmim w=176u l=176u m=1
xcss css_top css_bot cap_cmim w=176u l=176u m=1
* CSR: pixel, discharge and VCM switches, 31 columns in parallel
xsr1n csr_top rtp_h vpix vss sg13_lv_nmos w=62u l=0.13u ng=32 m=1 as=11.2p ad=10.5p ps=77.5u pd=73u
xsr1p csr_top rtp_b vpix vdd sg13_lv_pmos w=62u l=0.13u ng=32 m=1 as=11.2p ad=10.5p ps=77.5u pd=73u
xsr2n csr_top dis_h vcm vss sg13_lv_nmos w=31u l=0.13u ng=16 m=1 as=5.9p ad=5.3p ps=41u pd=36.5u
xsr2p csr_top dis_b vcm vdd sg13_lv_pmos w=31u l=0.13u ng=16 m=1 as=5.9p ad=5.3p ps=41u pd=36.5u
xsr3n csr_bot bcr_h vcm vss sg13_lv_nmos w=31u l=0.13u ng=16 m=1 as=5.9p ad=5.3p ps=41u pd=36.5u
xsr3p csr_bot bcr_b vcm vdd sg13_lv_pmos w=31u l=0.13u ng=16 m=1 as=5.9p ad=5.3p ps=41u pd=36.5u
* CSS: the same
xss1n css_top stp_h vpix vss sg13_lv_nmos w=62u l=0.13u ng=32 m=1 as=11.2p ad=10.5p ps=77.5u pd=73u
xss1p css_top stp_b vpix vdd sg13_lv_pmos w=62u l=0.13u ng=32 m=1 as=11.2p ad=10.5p ps=77.5u pd=73u
xss2n css_top dis_h vcm vss sg13_lv_nmos w=31u l=0.13u ng=16 m=1 as=5.9p ad=5.3p ps=41u pd=36.5u
xss2p css_top dis_b vcm vdd sg13_lv_pmos w=31u l=0.13u ng=16 m=1 as=5.9p ad=5.3p ps=41u pd=36.5u
xss3n css_bot bcs_h vcm vss sg13_lv_nmos w=31u l=0.13u ng=16 m=1 as=5.9p ad=5.3p ps=41u pd=36.5u
xss3p css_bot bcs_b vcm vdd sg13_lv_pmos w=31u l=0.13u ng=16 m=1 as=5.9p ad=5.3p ps=41u pd=36.5u

.ends row_load
