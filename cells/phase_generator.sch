v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_generator: non-overlapping phases and switch gate drivers} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -160 0 0 {name=p3 lab=clk}
C {ipin.sym} 0 -140 0 0 {name=p4 lab=e1_nul}
C {ipin.sym} 0 -120 0 0 {name=p5 lab=e1_azo}
C {ipin.sym} 0 -100 0 0 {name=p6 lab=e2_azo}
C {ipin.sym} 160 -200 0 0 {name=p7 lab=e2_upd}
C {ipin.sym} 160 -180 0 0 {name=p8 lab=e1_ug}
C {ipin.sym} 160 -160 0 0 {name=p9 lab=e2_ug}
C {ipin.sym} 160 -140 0 0 {name=p10 lab=e1_ck1}
C {ipin.sym} 160 -120 0 0 {name=p11 lab=e2_ck2}
C {ipin.sym} 160 -100 0 0 {name=p12 lab=e1_rtp}
C {ipin.sym} 320 -200 0 0 {name=p13 lab=e2_rtp}
C {ipin.sym} 320 -180 0 0 {name=p14 lab=e1_bcr}
C {ipin.sym} 320 -160 0 0 {name=p15 lab=e2_bcr}
C {ipin.sym} 320 -140 0 0 {name=p16 lab=e1_stp}
C {ipin.sym} 320 -120 0 0 {name=p17 lab=e2_stp}
C {ipin.sym} 320 -100 0 0 {name=p18 lab=e1_sbs}
C {ipin.sym} 480 -200 0 0 {name=p19 lab=e2_sbs}
C {ipin.sym} 480 -180 0 0 {name=p20 lab=e2_rxf}
C {ipin.sym} 480 -160 0 0 {name=p21 lab=e2_tsh}
C {ipin.sym} 480 -140 0 0 {name=p22 lab=e1_dis}
C {ipin.sym} 480 -120 0 0 {name=p23 lab=e2_dis}
C {ipin.sym} 480 -100 0 0 {name=p24 lab=e1_atp}
C {ipin.sym} 640 -200 0 0 {name=p25 lab=e2_atp}
C {ipin.sym} 640 -180 0 0 {name=p26 lab=e1_atc}
C {ipin.sym} 640 -160 0 0 {name=p27 lab=e2_atc}
C {ipin.sym} 640 -140 0 0 {name=p28 lab=e1_abt}
C {ipin.sym} 640 -120 0 0 {name=p29 lab=e2_abt}
C {ipin.sym} 640 -100 0 0 {name=p30 lab=e1_abv}
C {ipin.sym} 800 -200 0 0 {name=p31 lab=e2_abv}
C {ipin.sym} 800 -180 0 0 {name=p32 lab=e1_bbv}
C {ipin.sym} 800 -160 0 0 {name=p33 lab=e2_bbv}
C {ipin.sym} 800 -140 0 0 {name=p34 lab=e1_shr}
C {ipin.sym} 800 -120 0 0 {name=p35 lab=e2_dad}
C {ipin.sym} 800 -100 0 0 {name=p36 lab=e2_dsb}
C {ipin.sym} 960 -200 0 0 {name=p37 lab=e1_bcl}
C {opin.sym} 960 -180 0 0 {name=p38 lab=strobe}
C {opin.sym} 960 -160 0 0 {name=p39 lab=nul}
C {opin.sym} 960 -140 0 0 {name=p40 lab=nul_b}
C {opin.sym} 960 -120 0 0 {name=p41 lab=azo}
C {opin.sym} 960 -100 0 0 {name=p42 lab=azo_b}
C {opin.sym} 1120 -200 0 0 {name=p43 lab=upd}
C {opin.sym} 1120 -180 0 0 {name=p44 lab=upd_b}
C {opin.sym} 1120 -160 0 0 {name=p45 lab=ug}
C {opin.sym} 1120 -140 0 0 {name=p46 lab=ug_b}
C {opin.sym} 1120 -120 0 0 {name=p47 lab=ck1}
C {opin.sym} 1120 -100 0 0 {name=p48 lab=ck1_b}
C {opin.sym} 1280 -200 0 0 {name=p49 lab=ck2}
C {opin.sym} 1280 -180 0 0 {name=p50 lab=ck2_b}
C {opin.sym} 1280 -160 0 0 {name=p51 lab=rtp}
C {opin.sym} 1280 -140 0 0 {name=p52 lab=rtp_b}
C {opin.sym} 1280 -120 0 0 {name=p53 lab=bcr}
C {opin.sym} 1280 -100 0 0 {name=p54 lab=bcr_b}
C {opin.sym} 1440 -200 0 0 {name=p55 lab=stp}
C {opin.sym} 1440 -180 0 0 {name=p56 lab=stp_b}
C {opin.sym} 1440 -160 0 0 {name=p57 lab=sbs}
C {opin.sym} 1440 -140 0 0 {name=p58 lab=sbs_b}
C {opin.sym} 1440 -120 0 0 {name=p59 lab=rxf}
C {opin.sym} 1440 -100 0 0 {name=p60 lab=rxf_b}
C {opin.sym} 1600 -200 0 0 {name=p61 lab=tsh}
C {opin.sym} 1600 -180 0 0 {name=p62 lab=tsh_b}
C {opin.sym} 1600 -160 0 0 {name=p63 lab=dis}
C {opin.sym} 1600 -140 0 0 {name=p64 lab=dis_b}
C {opin.sym} 1600 -120 0 0 {name=p65 lab=atp}
C {opin.sym} 1600 -100 0 0 {name=p66 lab=atp_b}
C {opin.sym} 1760 -200 0 0 {name=p67 lab=atc}
C {opin.sym} 1760 -180 0 0 {name=p68 lab=atc_b}
C {opin.sym} 1760 -160 0 0 {name=p69 lab=abt}
C {opin.sym} 1760 -140 0 0 {name=p70 lab=abt_b}
C {opin.sym} 1760 -120 0 0 {name=p71 lab=abv}
C {opin.sym} 1760 -100 0 0 {name=p72 lab=abv_b}
C {opin.sym} 1920 -200 0 0 {name=p73 lab=bbv}
C {opin.sym} 1920 -180 0 0 {name=p74 lab=bbv_b}
C {opin.sym} 1920 -160 0 0 {name=p75 lab=shr}
C {opin.sym} 1920 -140 0 0 {name=p76 lab=shr_b}
C {opin.sym} 1920 -120 0 0 {name=p77 lab=dad}
C {opin.sym} 1920 -100 0 0 {name=p78 lab=dad_b}
C {opin.sym} 2080 -200 0 0 {name=p79 lab=dsb}
C {opin.sym} 2080 -180 0 0 {name=p80 lab=dsb_b}
C {opin.sym} 2080 -160 0 0 {name=p81 lab=bcl}
C {opin.sym} 2080 -140 0 0 {name=p82 lab=bcl_b}
C {ipin.sym} 2080 -120 0 0 {name=p83 lab=e2_nul}
C {ipin.sym} 2080 -100 0 0 {name=p84 lab=e1_bcs}
C {ipin.sym} 2240 -200 0 0 {name=p85 lab=e2_bcs}
C {opin.sym} 2240 -180 0 0 {name=p86 lab=bcs}
C {opin.sym} 2240 -160 0 0 {name=p87 lab=bcs_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 100 0 0 {name=xclkb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 100 0 0 {name=l1 lab=clk_b}
C {lab_pin.sym} -40 100 0 0 {name=l2 lab=clk}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 400 100 0 0 {name=xnor1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 100 0 0 {name=l3 lab=strobe}
C {lab_pin.sym} 340 80 0 0 {name=l4 lab=clk_b}
C {lab_pin.sym} 340 120 0 0 {name=l5 lab=p2_late}
T {phase 1 waits for phase 2's late copy. The x2 gate drives the early phase 1 line, which is also the strobe, so no buffer delay comes off the skew} 450 136 0 0 0.12 0.12 {layer=8}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 800 100 0 0 {name=xnor2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 100 0 0 {name=l6 lab=p2e}
C {lab_pin.sym} 740 80 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 740 120 0 0 {name=l8 lab=p1_late}
T {phase 2 waits for phase 1's late copy, and drives the early phase 2 line} 850 136 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 1200 100 0 0 {name=ms1p w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 1180 100 0 0 {name=l201 lab=strobe}
C {lab_pin.sym} 1220 130 0 0 {name=l202 lab=n1_slow}
C {lab_pin.sym} 1240 100 0 0 {name=l203 lab=vdd}
C {symbols/lv_nmos.sym} 1400 100 0 0 {name=ms1n w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l204 lab=n1_slow}
C {lab_pin.sym} 1380 100 0 0 {name=l205 lab=strobe}
C {lab_pin.sym} 1420 130 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 1440 100 0 0 {name=l207 lab=vss}
T {early-to-normal skew: a weak long-channel inverter into the inv_4 gives at least the delay of the kit's dlygate4sd3 at every corner, with two devices in place of its eight. The PMOS sets how far the bottom plates open ahead of the share switch (0.2 ns left A 0.24 % over half), the NMOS how far the normal switches close after the early ones} 1250 166 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 1600 100 0 0 {name=ms2p w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l208 lab=vdd}
C {lab_pin.sym} 1580 100 0 0 {name=l209 lab=p2e}
C {lab_pin.sym} 1620 130 0 0 {name=l210 lab=n2_slow}
C {lab_pin.sym} 1640 100 0 0 {name=l211 lab=vdd}
C {symbols/lv_nmos.sym} 1800 100 0 0 {name=ms2n w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l212 lab=n2_slow}
C {lab_pin.sym} 1780 100 0 0 {name=l213 lab=p2e}
C {lab_pin.sym} 1820 130 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1840 100 0 0 {name=l215 lab=vss}
T {early-to-normal skew, as phase 1} 1650 166 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 2000 100 0 0 {name=mg1p w=0.15u l=1.1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 1980 100 0 0 {name=l217 lab=n1_slow}
C {lab_pin.sym} 2020 130 0 0 {name=l218 lab=p1_late}
C {lab_pin.sym} 2040 100 0 0 {name=l219 lab=vdd}
C {symbols/lv_nmos.sym} 2200 100 0 0 {name=mg1n w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 0 {name=l220 lab=p1_late}
C {lab_pin.sym} 2180 100 0 0 {name=l221 lab=n1_slow}
C {lab_pin.sym} 2220 130 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 2240 100 0 0 {name=l223 lab=vss}
T {non-overlap gap: the NMOS holds phase 2 off until the share switch is off, no shorter than a dlygate4sd3. The slow edge of the 1.1 um PMOS delays the null} 2050 166 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 2400 100 0 0 {name=mg2p w=0.15u l=1.1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l224 lab=vdd}
C {lab_pin.sym} 2380 100 0 0 {name=l225 lab=n2_slow}
C {lab_pin.sym} 2420 130 0 0 {name=l226 lab=p2_late}
C {lab_pin.sym} 2440 100 0 0 {name=l227 lab=vdd}
C {symbols/lv_nmos.sym} 2600 100 0 0 {name=mg2n w=0.15u l=1.05u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 70 0 0 {name=l228 lab=p2_late}
C {lab_pin.sym} 2580 100 0 0 {name=l229 lab=n2_slow}
C {lab_pin.sym} 2620 130 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 2640 100 0 0 {name=l231 lab=vss}
T {non-overlap gap, as phase 1. The NMOS is longer because p2_late drives one gate and p1_late two} 2450 166 0 0 0.12 0.12 {layer=8}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 400 260 0 0 {name=xp1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 440 260 0 0 {name=l232 lab=p1}
C {lab_pin.sym} 360 260 0 0 {name=l233 lab=n1_slow}
T {sharpens the slow edge and drives the normal phase 1 line} 450 296 0 0 0.12 0.12 {layer=8}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 800 260 0 0 {name=xp2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 260 0 0 {name=l234 lab=p2}
C {lab_pin.sym} 760 260 0 0 {name=l235 lab=n2_slow}
T {sharpens the slow edge and drives the normal phase 2 line} 850 296 0 0 0.12 0.12 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1600 260 0 0 {name=cw_p1e model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 230 0 0 {name=l27 lab=strobe}
C {lab_pin.sym} 1600 290 0 0 {name=l28 lab=vss}
T {phase line across the drivers} 1650 296 0 0 0.12 0.12 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 2000 260 0 0 {name=cw_p2e model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2000 230 0 0 {name=l29 lab=p2e}
C {lab_pin.sym} 2000 290 0 0 {name=l30 lab=vss}
T {phase line across the drivers} 2050 296 0 0 0.12 0.12 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 2400 260 0 0 {name=cw_p1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 230 0 0 {name=l31 lab=p1}
C {lab_pin.sym} 2400 290 0 0 {name=l32 lab=vss}
T {phase line across the drivers} 2450 296 0 0 0.12 0.12 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 2800 260 0 0 {name=cw_p2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2800 230 0 0 {name=l33 lab=p2}
C {lab_pin.sym} 2800 290 0 0 {name=l34 lab=vss}
T {phase line across the drivers} 2850 296 0 0 0.12 0.12 {layer=8}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 0 420 0 0 {name=xg_nul VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 80 420 0 0 {name=l35 lab=nul_b}
C {lab_pin.sym} -80 360 0 0 {name=l36 lab=e1_nul}
C {lab_pin.sym} -80 400 0 0 {name=l37 lab=p1n}
C {lab_pin.sym} -80 440 0 0 {name=l169 lab=e2_nul}
C {lab_pin.sym} -80 480 0 0 {name=l170 lab=p2}
T {phase 2 term closes the null through the reset} 50 456 0 0 0.12 0.12 {layer=8}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 420 0 0 {name=xi_nul VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 440 420 0 0 {name=l38 lab=nul}
C {lab_pin.sym} 360 420 0 0 {name=l39 lab=nul_b}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 800 420 0 0 {name=xg_azo VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 880 420 0 0 {name=l40 lab=azo_b}
C {lab_pin.sym} 720 360 0 0 {name=l41 lab=e1_azo}
C {lab_pin.sym} 720 400 0 0 {name=l42 lab=p1}
C {lab_pin.sym} 720 440 0 0 {name=l43 lab=e2_azo}
C {lab_pin.sym} 720 480 0 0 {name=l44 lab=p2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 420 0 0 {name=xi_azo VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1240 420 0 0 {name=l45 lab=azo}
C {lab_pin.sym} 1160 420 0 0 {name=l46 lab=azo_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 420 0 0 {name=xg_upd VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1660 420 0 0 {name=l47 lab=upd_b}
C {lab_pin.sym} 1540 400 0 0 {name=l48 lab=e2_upd}
C {lab_pin.sym} 1540 440 0 0 {name=l49 lab=p2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 420 0 0 {name=xi_upd VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2040 420 0 0 {name=l50 lab=upd}
C {lab_pin.sym} 1960 420 0 0 {name=l51 lab=upd_b}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 2400 420 0 0 {name=xg_ug VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2480 420 0 0 {name=l52 lab=ug_b}
C {lab_pin.sym} 2320 360 0 0 {name=l53 lab=e1_ug}
C {lab_pin.sym} 2320 400 0 0 {name=l54 lab=p1}
C {lab_pin.sym} 2320 440 0 0 {name=l55 lab=e2_ug}
C {lab_pin.sym} 2320 480 0 0 {name=l56 lab=p2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2800 420 0 0 {name=xi_ug VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2840 420 0 0 {name=l57 lab=ug}
C {lab_pin.sym} 2760 420 0 0 {name=l58 lab=ug_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 580 0 0 {name=xg_ck1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 60 580 0 0 {name=l59 lab=ck1_b}
C {lab_pin.sym} -60 560 0 0 {name=l60 lab=e1_ck1}
C {lab_pin.sym} -60 600 0 0 {name=l61 lab=p1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 580 0 0 {name=xi_ck1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 440 580 0 0 {name=l62 lab=ck1}
C {lab_pin.sym} 360 580 0 0 {name=l63 lab=ck1_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 580 0 0 {name=xg_ck2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 580 0 0 {name=l64 lab=ck2_b}
C {lab_pin.sym} 740 560 0 0 {name=l65 lab=e2_ck2}
C {lab_pin.sym} 740 600 0 0 {name=l66 lab=p2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 580 0 0 {name=xi_ck2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1240 580 0 0 {name=l67 lab=ck2}
C {lab_pin.sym} 1160 580 0 0 {name=l68 lab=ck2_b}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 1600 580 0 0 {name=xg_rtp VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1680 580 0 0 {name=l69 lab=rtp_b}
C {lab_pin.sym} 1520 520 0 0 {name=l70 lab=e1_rtp}
C {lab_pin.sym} 1520 560 0 0 {name=l71 lab=p1}
C {lab_pin.sym} 1520 600 0 0 {name=l72 lab=e2_rtp}
C {lab_pin.sym} 1520 640 0 0 {name=l73 lab=p2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 580 0 0 {name=xi_rtp VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2040 580 0 0 {name=l74 lab=rtp}
C {lab_pin.sym} 1960 580 0 0 {name=l75 lab=rtp_b}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 2400 580 0 0 {name=xg_bcr VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2480 580 0 0 {name=l76 lab=bcr_b}
C {lab_pin.sym} 2320 520 0 0 {name=l77 lab=e1_bcr}
C {lab_pin.sym} 2320 560 0 0 {name=l78 lab=strobe}
C {lab_pin.sym} 2320 600 0 0 {name=l79 lab=e2_bcr}
C {lab_pin.sym} 2320 640 0 0 {name=l80 lab=p2e}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2800 580 0 0 {name=xi_bcr VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2840 580 0 0 {name=l81 lab=bcr}
C {lab_pin.sym} 2760 580 0 0 {name=l82 lab=bcr_b}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 0 740 0 0 {name=xg_stp VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 80 740 0 0 {name=l83 lab=stp_b}
C {lab_pin.sym} -80 680 0 0 {name=l84 lab=e1_stp}
C {lab_pin.sym} -80 720 0 0 {name=l85 lab=p1}
C {lab_pin.sym} -80 760 0 0 {name=l86 lab=e2_stp}
C {lab_pin.sym} -80 800 0 0 {name=l87 lab=p2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 740 0 0 {name=xi_stp VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 440 740 0 0 {name=l88 lab=stp}
C {lab_pin.sym} 360 740 0 0 {name=l89 lab=stp_b}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 800 740 0 0 {name=xg_sbs VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 880 740 0 0 {name=l90 lab=sbs_b}
C {lab_pin.sym} 720 680 0 0 {name=l91 lab=e1_sbs}
C {lab_pin.sym} 720 720 0 0 {name=l92 lab=strobe}
C {lab_pin.sym} 720 760 0 0 {name=l93 lab=e2_sbs}
C {lab_pin.sym} 720 800 0 0 {name=l94 lab=p2e}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 740 0 0 {name=xi_sbs VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1240 740 0 0 {name=l95 lab=sbs}
C {lab_pin.sym} 1160 740 0 0 {name=l96 lab=sbs_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 740 0 0 {name=xg_rxf VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1660 740 0 0 {name=l97 lab=rxf_b}
C {lab_pin.sym} 1540 720 0 0 {name=l98 lab=e2_rxf}
C {lab_pin.sym} 1540 760 0 0 {name=l99 lab=p2e}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 740 0 0 {name=xi_rxf VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2040 740 0 0 {name=l100 lab=rxf}
C {lab_pin.sym} 1960 740 0 0 {name=l101 lab=rxf_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2400 740 0 0 {name=xg_tsh VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2460 740 0 0 {name=l102 lab=tsh_b}
C {lab_pin.sym} 2340 720 0 0 {name=l103 lab=e2_tsh}
C {lab_pin.sym} 2340 760 0 0 {name=l104 lab=p2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2800 740 0 0 {name=xi_tsh VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2840 740 0 0 {name=l105 lab=tsh}
C {lab_pin.sym} 2760 740 0 0 {name=l106 lab=tsh_b}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 0 900 0 0 {name=xg_dis VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 80 900 0 0 {name=l107 lab=dis_b}
C {lab_pin.sym} -80 840 0 0 {name=l108 lab=e1_dis}
C {lab_pin.sym} -80 880 0 0 {name=l109 lab=p1}
C {lab_pin.sym} -80 920 0 0 {name=l110 lab=e2_dis}
C {lab_pin.sym} -80 960 0 0 {name=l111 lab=p2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 900 0 0 {name=xi_dis VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 440 900 0 0 {name=l112 lab=dis}
C {lab_pin.sym} 360 900 0 0 {name=l113 lab=dis_b}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 800 900 0 0 {name=xg_atp VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 880 900 0 0 {name=l114 lab=atp_b}
C {lab_pin.sym} 720 840 0 0 {name=l115 lab=e1_atp}
C {lab_pin.sym} 720 880 0 0 {name=l116 lab=strobe}
C {lab_pin.sym} 720 920 0 0 {name=l117 lab=e2_atp}
C {lab_pin.sym} 720 960 0 0 {name=l118 lab=p2e}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 900 0 0 {name=xi_atp VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1240 900 0 0 {name=l119 lab=atp}
C {lab_pin.sym} 1160 900 0 0 {name=l120 lab=atp_b}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 1600 900 0 0 {name=xg_atc VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1680 900 0 0 {name=l121 lab=atc_b}
C {lab_pin.sym} 1520 840 0 0 {name=l122 lab=e1_atc}
C {lab_pin.sym} 1520 880 0 0 {name=l123 lab=strobe}
C {lab_pin.sym} 1520 920 0 0 {name=l124 lab=e2_atc}
C {lab_pin.sym} 1520 960 0 0 {name=l125 lab=p2e}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 900 0 0 {name=xi_atc VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2040 900 0 0 {name=l126 lab=atc}
C {lab_pin.sym} 1960 900 0 0 {name=l127 lab=atc_b}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 2400 900 0 0 {name=xg_abt VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2480 900 0 0 {name=l128 lab=abt_b}
C {lab_pin.sym} 2320 840 0 0 {name=l129 lab=e1_abt}
C {lab_pin.sym} 2320 880 0 0 {name=l130 lab=p1}
C {lab_pin.sym} 2320 920 0 0 {name=l131 lab=e2_abt}
C {lab_pin.sym} 2320 960 0 0 {name=l132 lab=p2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2800 900 0 0 {name=xi_abt VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2840 900 0 0 {name=l133 lab=abt}
C {lab_pin.sym} 2760 900 0 0 {name=l134 lab=abt_b}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 0 1060 0 0 {name=xg_abv VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 80 1060 0 0 {name=l135 lab=abv_b}
C {lab_pin.sym} -80 1000 0 0 {name=l136 lab=e1_abv}
C {lab_pin.sym} -80 1040 0 0 {name=l137 lab=strobe}
C {lab_pin.sym} -80 1080 0 0 {name=l138 lab=e2_abv}
C {lab_pin.sym} -80 1120 0 0 {name=l139 lab=p2e}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 1060 0 0 {name=xi_abv VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 440 1060 0 0 {name=l140 lab=abv}
C {lab_pin.sym} 360 1060 0 0 {name=l141 lab=abv_b}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 800 1060 0 0 {name=xg_bbv VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 880 1060 0 0 {name=l142 lab=bbv_b}
C {lab_pin.sym} 720 1000 0 0 {name=l143 lab=e1_bbv}
C {lab_pin.sym} 720 1040 0 0 {name=l144 lab=strobe}
C {lab_pin.sym} 720 1080 0 0 {name=l145 lab=e2_bbv}
C {lab_pin.sym} 720 1120 0 0 {name=l146 lab=p2e}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 1060 0 0 {name=xi_bbv VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1240 1060 0 0 {name=l147 lab=bbv}
C {lab_pin.sym} 1160 1060 0 0 {name=l148 lab=bbv_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 1060 0 0 {name=xg_shr VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1660 1060 0 0 {name=l149 lab=shr_b}
C {lab_pin.sym} 1540 1040 0 0 {name=l150 lab=e1_shr}
C {lab_pin.sym} 1540 1080 0 0 {name=l151 lab=p1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 1060 0 0 {name=xi_shr VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2040 1060 0 0 {name=l152 lab=shr}
C {lab_pin.sym} 1960 1060 0 0 {name=l153 lab=shr_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2400 1060 0 0 {name=xg_dad VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2460 1060 0 0 {name=l154 lab=dad_b}
C {lab_pin.sym} 2340 1040 0 0 {name=l155 lab=e2_dad}
C {lab_pin.sym} 2340 1080 0 0 {name=l156 lab=p2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2800 1060 0 0 {name=xi_dad VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2840 1060 0 0 {name=l157 lab=dad}
C {lab_pin.sym} 2760 1060 0 0 {name=l158 lab=dad_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 1220 0 0 {name=xg_dsb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 60 1220 0 0 {name=l159 lab=dsb_b}
C {lab_pin.sym} -60 1200 0 0 {name=l160 lab=e2_dsb}
C {lab_pin.sym} -60 1240 0 0 {name=l161 lab=p2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 1220 0 0 {name=xi_dsb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 440 1220 0 0 {name=l162 lab=dsb}
C {lab_pin.sym} 360 1220 0 0 {name=l163 lab=dsb_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 1220 0 0 {name=xg_bcl VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 1220 0 0 {name=l164 lab=bcl_b}
C {lab_pin.sym} 740 1200 0 0 {name=l165 lab=e1_bcl}
C {lab_pin.sym} 740 1240 0 0 {name=l166 lab=p1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 1220 0 0 {name=xi_bcl VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1240 1220 0 0 {name=l167 lab=bcl}
C {lab_pin.sym} 1160 1220 0 0 {name=l168 lab=bcl_b}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 1600 1220 0 0 {name=xg_bcs VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1680 1220 0 0 {name=l171 lab=bcs_b}
C {lab_pin.sym} 1520 1160 0 0 {name=l172 lab=e1_bcs}
C {lab_pin.sym} 1520 1200 0 0 {name=l173 lab=strobe}
C {lab_pin.sym} 1520 1240 0 0 {name=l174 lab=e2_bcs}
C {lab_pin.sym} 1520 1280 0 0 {name=l175 lab=p2e}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 1220 0 0 {name=xi_bcs VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2040 1220 0 0 {name=l176 lab=bcs}
C {lab_pin.sym} 1960 1220 0 0 {name=l177 lab=bcs_b}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 800 1420 0 0 {name=xpn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 1420 0 0 {name=l182 lab=p1n}
C {lab_pin.sym} 740 1400 0 0 {name=l183 lab=p1_late}
C {lab_pin.sym} 740 1440 0 0 {name=l184 lab=p1}
T {delayed phase 1 for the null, ends with phase 1. It rises on the gap stage's slow PMOS edge, 2.8 ns after the strobe at ss_cold against 1.3 ns for the LSB latch} 850 1456 0 0 0.12 0.12 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1200 1420 0 0 {name=cw_p1n model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1390 0 0 {name=l185 lab=p1n}
C {lab_pin.sym} 1200 1450 0 0 {name=l186 lab=vss}
