v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator : preamplifier, StrongARM latch, SR latch, trim} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -160 0 0 {name=p3 lab=ibias}
C {ipin.sym} 0 -140 0 0 {name=p4 lab=inp}
C {ipin.sym} 0 -120 0 0 {name=p5 lab=inn}
C {ipin.sym} 0 -100 0 0 {name=p6 lab=clk}
C {ipin.sym} 160 -200 0 0 {name=p7 lab=t0}
C {ipin.sym} 160 -180 0 0 {name=p8 lab=t1}
C {ipin.sym} 160 -160 0 0 {name=p9 lab=t2}
C {ipin.sym} 160 -140 0 0 {name=p10 lab=t3}
C {ipin.sym} 160 -120 0 0 {name=p11 lab=t4}
C {ipin.sym} 160 -100 0 0 {name=p12 lab=t5}
C {opin.sym} 320 -200 0 0 {name=p13 lab=q}
C {symbols/lv_nmos.sym} 0 100 0 0 {name=MNB0 w=3.2u l=16u ng=1 as=1.088e-12 ad=1.088e-12 ps=7.08u pd=7.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 40 100 0 0 {name=l4 lab=vss}
T {bias diode: ibias port near 0.57 V, long L for the bleed match} 50 136 0 0 0.12 0.12 {layer=8}
C {symbols/lv_nmos.sym} 400 100 0 0 {name=MNB1 w=3.2u l=16u ng=1 as=1.088e-12 ad=1.088e-12 ps=7.08u pd=7.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 420 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 100 0 0 {name=l8 lab=vss}
C {symbols/lv_pmos.sym} 800 100 0 0 {name=MPB0 w=10u l=1u ng=2 as=3.4e-12 ad=1.7e-12 ps=21.36u pd=10.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 780 100 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 820 70 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 840 100 0 0 {name=l12 lab=vdd}
T {weak inversion to keep the tail out of triode at 1.08 V} 850 136 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 1200 100 0 0 {name=MPT w=60u l=1u ng=12 as=11.9e-12 ad=10.2e-12 ps=74.76u pd=64.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 1180 100 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 1220 70 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1240 100 0 0 {name=l16 lab=vdd}
T {tail: 30 uA, 6x the reference, for gm1 against the noise bandwidth} 1250 136 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 1600 100 0 0 {name=MP1 w=64u l=750n ng=16 as=12.24e-12 ad=10.88e-12 ps=78.12u pd=69.44u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 130 0 0 {name=l17 lab=pre_n}
C {lab_pin.sym} 1580 100 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 1620 70 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 1640 100 0 0 {name=l20 lab=vdd}
T {input pair: 48 um2 for sigma(Vos) near 0.45 mV, 0.29 pF on each OTA output} 1650 136 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 2000 100 0 0 {name=MP2 w=64u l=750n ng=16 as=12.24e-12 ad=10.88e-12 ps=78.12u pd=69.44u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 130 0 0 {name=l21 lab=pre_p}
C {lab_pin.sym} 1980 100 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 2020 70 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 2040 100 0 0 {name=l24 lab=vdd}
T {input pair: 48 um2 for sigma(Vos) near 0.45 mV, 0.29 pF on each OTA output} 2050 136 0 0 0.12 0.12 {layer=8}
C {symbols/lv_nmos.sym} 2400 100 0 0 {name=MND1 w=2.25u l=3u ng=1 as=7.65e-13 ad=7.65e-13 ps=5.18u pd=5.18u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l25 lab=pre_n}
C {lab_pin.sym} 2380 100 0 0 {name=l26 lab=pre_n}
C {lab_pin.sym} 2420 130 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2440 100 0 0 {name=l28 lab=vss}
T {load diode: 4.5 uA, gm near gm1/8, small so the output settles in about 3 ns} 2450 136 0 0 0.12 0.12 {layer=8}
C {symbols/lv_nmos.sym} 2800 100 0 0 {name=MND2 w=2.25u l=3u ng=1 as=7.65e-13 ad=7.65e-13 ps=5.18u pd=5.18u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 70 0 0 {name=l29 lab=pre_p}
C {lab_pin.sym} 2780 100 0 0 {name=l30 lab=pre_p}
C {lab_pin.sym} 2820 130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2840 100 0 0 {name=l32 lab=vss}
T {load diode: 4.5 uA, gm near gm1/8, small so the output settles in about 3 ns} 2850 136 0 0 0.12 0.12 {layer=8}
C {symbols/lv_nmos.sym} 0 260 0 0 {name=MNL1 w=6.72u l=16u ng=1 as=2.285e-12 ad=2.285e-12 ps=14.12u pd=14.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=pre_n}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 40 260 0 0 {name=l36 lab=vss}
T {bleed: 10.5 uA, long L as its mismatch is seen at gm_b/gm1} 50 296 0 0 0.12 0.12 {layer=8}
C {symbols/lv_nmos.sym} 400 260 0 0 {name=MNL2 w=6.72u l=16u ng=1 as=2.285e-12 ad=2.285e-12 ps=14.12u pd=14.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l37 lab=pre_p}
C {lab_pin.sym} 380 260 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 420 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 440 260 0 0 {name=l40 lab=vss}
T {bleed: 10.5 uA, long L as its mismatch is seen at gm_b/gm1} 450 296 0 0 0.12 0.12 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 800 260 0 0 {name=CP model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l41 lab=pre_p}
C {lab_pin.sym} 800 290 0 0 {name=l42 lab=vss}
T {74 fF: sets the noise bandwidth with the diode gm} 850 296 0 0 0.12 0.12 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1200 260 0 0 {name=CN model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 230 0 0 {name=l43 lab=pre_n}
C {lab_pin.sym} 1200 290 0 0 {name=l44 lab=vss}
T {74 fF: sets the noise bandwidth with the diode gm} 1250 296 0 0 0.12 0.12 {layer=8}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 260 0 0 {name=XT0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1640 260 0 0 {name=l45 lab=t0_b}
C {lab_pin.sym} 1560 260 0 0 {name=l46 lab=t0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 260 0 0 {name=XT1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2040 260 0 0 {name=l47 lab=t1_b}
C {lab_pin.sym} 1960 260 0 0 {name=l48 lab=t1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 260 0 0 {name=XT2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2440 260 0 0 {name=l49 lab=t2_b}
C {lab_pin.sym} 2360 260 0 0 {name=l50 lab=t2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2800 260 0 0 {name=XT3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2840 260 0 0 {name=l51 lab=t3_b}
C {lab_pin.sym} 2760 260 0 0 {name=l52 lab=t3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 420 0 0 {name=XT4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 420 0 0 {name=l53 lab=t4_b}
C {lab_pin.sym} -40 420 0 0 {name=l54 lab=t4}
C {symbols/lv_pmos.sym} 400 420 0 0 {name=MPF0 w=570n l=8u ng=1 as=1.938e-13 ad=1.938e-13 ps=1.82u pd=1.82u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 0 {name=l55 lab=fine0}
C {lab_pin.sym} 380 420 0 0 {name=l56 lab=ptrim}
C {lab_pin.sym} 420 390 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 440 420 0 0 {name=l58 lab=vdd}
T {fine trim: 1 unit} 450 456 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 800 420 0 0 {name=MPFS0 w=500n l=130n ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l59 lab=trim}
C {lab_pin.sym} 780 420 0 0 {name=l60 lab=t0_b}
C {lab_pin.sym} 820 390 0 0 {name=l61 lab=fine0}
C {lab_pin.sym} 840 420 0 0 {name=l62 lab=vdd}
C {symbols/lv_pmos.sym} 1200 420 0 0 {name=MPC0 w=1.824u l=8u ng=3 as=4.134e-13 ad=4.134e-13 ps=3.792u pd=3.792u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l63 lab=coarse0}
C {lab_pin.sym} 1180 420 0 0 {name=l64 lab=ptrim}
C {lab_pin.sym} 1220 390 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1240 420 0 0 {name=l66 lab=vdd}
T {coarse trim: 3.2 unit, so setting 31 reaches 16 mV at every corner} 1250 456 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 1600 420 0 0 {name=MPCS0 w=500n l=130n ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 0 {name=l67 lab=coarse}
C {lab_pin.sym} 1580 420 0 0 {name=l68 lab=t0_b}
C {lab_pin.sym} 1620 390 0 0 {name=l69 lab=coarse0}
C {lab_pin.sym} 1640 420 0 0 {name=l70 lab=vdd}
C {symbols/lv_pmos.sym} 2000 420 0 0 {name=MPF1 w=1.14u l=8u ng=2 as=3.876e-13 ad=1.938e-13 ps=3.64u pd=1.82u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 450 0 0 {name=l71 lab=fine1}
C {lab_pin.sym} 1980 420 0 0 {name=l72 lab=ptrim}
C {lab_pin.sym} 2020 390 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 2040 420 0 0 {name=l74 lab=vdd}
T {fine trim: 2 unit} 2050 456 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 2400 420 0 0 {name=MPFS1 w=500n l=130n ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 450 0 0 {name=l75 lab=trim}
C {lab_pin.sym} 2380 420 0 0 {name=l76 lab=t1_b}
C {lab_pin.sym} 2420 390 0 0 {name=l77 lab=fine1}
C {lab_pin.sym} 2440 420 0 0 {name=l78 lab=vdd}
C {symbols/lv_pmos.sym} 2800 420 0 0 {name=MPC1 w=3.648u l=8u ng=5 as=7.442e-13 ad=7.442e-13 ps=6.4176u pd=6.4176u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 450 0 0 {name=l79 lab=coarse1}
C {lab_pin.sym} 2780 420 0 0 {name=l80 lab=ptrim}
C {lab_pin.sym} 2820 390 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2840 420 0 0 {name=l82 lab=vdd}
T {coarse trim: 6.4 unit} 2850 456 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 0 580 0 0 {name=MPCS1 w=500n l=130n ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l83 lab=coarse}
C {lab_pin.sym} -20 580 0 0 {name=l84 lab=t1_b}
C {lab_pin.sym} 20 550 0 0 {name=l85 lab=coarse1}
C {lab_pin.sym} 40 580 0 0 {name=l86 lab=vdd}
C {symbols/lv_pmos.sym} 400 580 0 0 {name=MPF2 w=2.28u l=8u ng=4 as=5.814e-13 ad=3.876e-13 ps=5.46u pd=3.64u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 610 0 0 {name=l87 lab=fine2}
C {lab_pin.sym} 380 580 0 0 {name=l88 lab=ptrim}
C {lab_pin.sym} 420 550 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 440 580 0 0 {name=l90 lab=vdd}
T {fine trim: 4 unit} 450 616 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 800 580 0 0 {name=MPFS2 w=500n l=130n ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 610 0 0 {name=l91 lab=trim}
C {lab_pin.sym} 780 580 0 0 {name=l92 lab=t2_b}
C {lab_pin.sym} 820 550 0 0 {name=l93 lab=fine2}
C {lab_pin.sym} 840 580 0 0 {name=l94 lab=vdd}
C {symbols/lv_pmos.sym} 1200 580 0 0 {name=MPC2 w=7.296u l=8u ng=11 as=1.353e-12 ad=1.353e-12 ps=12.0393u pd=12.0393u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 0 {name=l95 lab=coarse2}
C {lab_pin.sym} 1180 580 0 0 {name=l96 lab=ptrim}
C {lab_pin.sym} 1220 550 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1240 580 0 0 {name=l98 lab=vdd}
T {coarse trim: 12.8 unit} 1250 616 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 1600 580 0 0 {name=MPCS2 w=500n l=130n ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 610 0 0 {name=l99 lab=coarse}
C {lab_pin.sym} 1580 580 0 0 {name=l100 lab=t2_b}
C {lab_pin.sym} 1620 550 0 0 {name=l101 lab=coarse2}
C {lab_pin.sym} 1640 580 0 0 {name=l102 lab=vdd}
C {symbols/lv_pmos.sym} 2000 580 0 0 {name=MPF3 w=4.56u l=8u ng=8 as=9.69e-13 ad=7.752e-13 ps=9.1u pd=7.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 610 0 0 {name=l103 lab=fine3}
C {lab_pin.sym} 1980 580 0 0 {name=l104 lab=ptrim}
C {lab_pin.sym} 2020 550 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2040 580 0 0 {name=l106 lab=vdd}
T {fine trim: 8 unit} 2050 616 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 2400 580 0 0 {name=MPFS3 w=500n l=130n ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 610 0 0 {name=l107 lab=trim}
C {lab_pin.sym} 2380 580 0 0 {name=l108 lab=t3_b}
C {lab_pin.sym} 2420 550 0 0 {name=l109 lab=fine3}
C {lab_pin.sym} 2440 580 0 0 {name=l110 lab=vdd}
C {symbols/lv_pmos.sym} 2800 580 0 0 {name=MPC3 w=14.592u l=8u ng=21 as=2.599e-12 ad=2.599e-12 ps=22.7669u pd=22.7669u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 610 0 0 {name=l111 lab=coarse3}
C {lab_pin.sym} 2780 580 0 0 {name=l112 lab=ptrim}
C {lab_pin.sym} 2820 550 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2840 580 0 0 {name=l114 lab=vdd}
T {coarse trim: 25.6 unit} 2850 616 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 0 740 0 0 {name=MPCS3 w=500n l=130n ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l115 lab=coarse}
C {lab_pin.sym} -20 740 0 0 {name=l116 lab=t3_b}
C {lab_pin.sym} 20 710 0 0 {name=l117 lab=coarse3}
C {lab_pin.sym} 40 740 0 0 {name=l118 lab=vdd}
C {symbols/lv_pmos.sym} 400 740 0 0 {name=MPM w=9.12u l=8u ng=16 as=1.744e-12 ad=1.55e-12 ps=16.38u pd=14.56u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l119 lab=coarse}
C {lab_pin.sym} 380 740 0 0 {name=l120 lab=ptrim}
C {lab_pin.sym} 420 710 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 440 740 0 0 {name=l122 lab=vdd}
T {trim MSB: 16 unit} 450 776 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 800 740 0 0 {name=MPMS w=1u l=130n ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l123 lab=trim}
C {lab_pin.sym} 780 740 0 0 {name=l124 lab=t4_b}
C {lab_pin.sym} 820 710 0 0 {name=l125 lab=coarse}
C {lab_pin.sym} 840 740 0 0 {name=l126 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 740 0 0 {name=XI1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1640 740 0 0 {name=l131 lab=t5_b}
C {lab_pin.sym} 1560 740 0 0 {name=l132 lab=t5}
C {symbols/lv_pmos.sym} 2000 740 0 0 {name=MPS1 w=1u l=300n ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l133 lab=pre_p}
C {lab_pin.sym} 1980 740 0 0 {name=l134 lab=t5_b}
C {lab_pin.sym} 2020 710 0 0 {name=l135 lab=trim}
C {lab_pin.sym} 2040 740 0 0 {name=l136 lab=vdd}
T {steering: cascode when on} 2050 776 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 2400 740 0 0 {name=MPS2 w=1u l=300n ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l137 lab=pre_n}
C {lab_pin.sym} 2380 740 0 0 {name=l138 lab=t5}
C {lab_pin.sym} 2420 710 0 0 {name=l139 lab=trim}
C {lab_pin.sym} 2440 740 0 0 {name=l140 lab=vdd}
T {steering: cascode when on} 2450 776 0 0 0.12 0.12 {layer=8}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2800 740 0 0 {name=XI2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2840 740 0 0 {name=l141 lab=clk_b}
C {lab_pin.sym} 2760 740 0 0 {name=l142 lab=clk}
C {symbols/lv_pmos.sym} 0 900 0 0 {name=MPLT w=8u l=130n ng=2 as=2.72e-12 ad=1.36e-12 ps=17.36u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l143 lab=latch_tail}
C {lab_pin.sym} -20 900 0 0 {name=l144 lab=clk_b}
C {lab_pin.sym} 20 870 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 40 900 0 0 {name=l146 lab=vdd}
C {symbols/lv_pmos.sym} 400 900 0 0 {name=MPL1 w=8u l=250n ng=2 as=2.72e-12 ad=1.36e-12 ps=17.36u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l147 lab=side_a}
C {lab_pin.sym} 380 900 0 0 {name=l148 lab=pre_n}
C {lab_pin.sym} 420 870 0 0 {name=l149 lab=latch_tail}
C {lab_pin.sym} 440 900 0 0 {name=l150 lab=vdd}
T {latch input: its offset is divided by the preamplifier gain} 450 936 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 800 900 0 0 {name=MPL2 w=8u l=250n ng=2 as=2.72e-12 ad=1.36e-12 ps=17.36u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l151 lab=side_b}
C {lab_pin.sym} 780 900 0 0 {name=l152 lab=pre_p}
C {lab_pin.sym} 820 870 0 0 {name=l153 lab=latch_tail}
C {lab_pin.sym} 840 900 0 0 {name=l154 lab=vdd}
T {latch input: its offset is divided by the preamplifier gain} 850 936 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 1200 900 0 0 {name=MPL3 w=2u l=130n ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l155 lab=out_a}
C {lab_pin.sym} 1180 900 0 0 {name=l156 lab=out_b}
C {lab_pin.sym} 1220 870 0 0 {name=l157 lab=side_a}
C {lab_pin.sym} 1240 900 0 0 {name=l158 lab=vdd}
C {symbols/lv_pmos.sym} 1600 900 0 0 {name=MPL4 w=2u l=130n ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l159 lab=out_b}
C {lab_pin.sym} 1580 900 0 0 {name=l160 lab=out_a}
C {lab_pin.sym} 1620 870 0 0 {name=l161 lab=side_b}
C {lab_pin.sym} 1640 900 0 0 {name=l162 lab=vdd}
C {symbols/lv_nmos.sym} 2000 900 0 0 {name=MNL3 w=1u l=130n ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l163 lab=out_a}
C {lab_pin.sym} 1980 900 0 0 {name=l164 lab=out_b}
C {lab_pin.sym} 2020 930 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 2040 900 0 0 {name=l166 lab=vss}
C {symbols/lv_nmos.sym} 2400 900 0 0 {name=MNL4 w=1u l=130n ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l167 lab=out_b}
C {lab_pin.sym} 2380 900 0 0 {name=l168 lab=out_a}
C {lab_pin.sym} 2420 930 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 2440 900 0 0 {name=l170 lab=vss}
C {symbols/lv_nmos.sym} 2800 900 0 0 {name=MNR1 w=500n l=130n ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l171 lab=out_a}
C {lab_pin.sym} 2780 900 0 0 {name=l172 lab=clk_b}
C {lab_pin.sym} 2820 930 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 2840 900 0 0 {name=l174 lab=vss}
C {symbols/lv_nmos.sym} 0 1060 0 0 {name=MNR2 w=500n l=130n ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l175 lab=out_b}
C {lab_pin.sym} -20 1060 0 0 {name=l176 lab=clk_b}
C {lab_pin.sym} 20 1090 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 40 1060 0 0 {name=l178 lab=vss}
C {symbols/lv_nmos.sym} 400 1060 0 0 {name=MNR3 w=500n l=130n ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l179 lab=side_a}
C {lab_pin.sym} 380 1060 0 0 {name=l180 lab=clk_b}
C {lab_pin.sym} 420 1090 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 440 1060 0 0 {name=l182 lab=vss}
C {symbols/lv_nmos.sym} 800 1060 0 0 {name=MNR4 w=500n l=130n ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l183 lab=side_b}
C {lab_pin.sym} 780 1060 0 0 {name=l184 lab=clk_b}
C {lab_pin.sym} 820 1090 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 840 1060 0 0 {name=l186 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 1060 0 0 {name=XB1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1240 1060 0 0 {name=l187 lab=set_b}
C {lab_pin.sym} 1160 1060 0 0 {name=l188 lab=out_a}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 1060 0 0 {name=XB2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1640 1060 0 0 {name=l189 lab=reset_b}
C {lab_pin.sym} 1560 1060 0 0 {name=l190 lab=out_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2000 1060 0 0 {name=XN1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2060 1060 0 0 {name=l191 lab=q}
C {lab_pin.sym} 1940 1040 0 0 {name=l192 lab=set_b}
C {lab_pin.sym} 1940 1080 0 0 {name=l193 lab=q_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2400 1060 0 0 {name=XN2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2460 1060 0 0 {name=l194 lab=q_b}
C {lab_pin.sym} 2340 1040 0 0 {name=l195 lab=reset_b}
C {lab_pin.sym} 2340 1080 0 0 {name=l196 lab=q}
C {sg13g2_pr/cap_cpara.sym} 2800 1060 0 0 {name=CW_pre_p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2800 1030 0 0 {name=l197 lab=pre_p}
C {lab_pin.sym} 2800 1090 0 0 {name=l198 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1220 0 0 {name=CW_pre_n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1190 0 0 {name=l199 lab=pre_n}
C {lab_pin.sym} 0 1250 0 0 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1220 0 0 {name=CW_pbias model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 1190 0 0 {name=l201 lab=pbias}
C {lab_pin.sym} 400 1250 0 0 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1220 0 0 {name=CW_ibias model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 1190 0 0 {name=l203 lab=ibias}
C {lab_pin.sym} 800 1250 0 0 {name=l204 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1220 0 0 {name=CW_tail model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1190 0 0 {name=l205 lab=tail}
C {lab_pin.sym} 1200 1250 0 0 {name=l206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1220 0 0 {name=CW_out_a model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 1190 0 0 {name=l207 lab=out_a}
C {lab_pin.sym} 1600 1250 0 0 {name=l208 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 1220 0 0 {name=CW_out_b model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 1190 0 0 {name=l209 lab=out_b}
C {lab_pin.sym} 2000 1250 0 0 {name=l210 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1220 0 0 {name=CW_q model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 1190 0 0 {name=l211 lab=q}
C {lab_pin.sym} 2400 1250 0 0 {name=l212 lab=vss}
C {symbols/lv_pmos.sym} 0 1380 0 0 {name=MPRT w=15u l=1u ng=3 as=3.4e-12 ad=3.4e-12 ps=21.36u pd=21.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l213 lab=rep_tail}
C {lab_pin.sym} -20 1380 0 0 {name=l214 lab=pbias}
C {lab_pin.sym} 20 1350 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 40 1380 0 0 {name=l216 lab=vdd}
T {replica tail: a quarter of MPT} 50 1416 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 400 1380 0 0 {name=MPR1 w=16u l=750n ng=4 as=4.08e-12 ad=2.72e-12 ps=26.04u pd=17.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1410 0 0 {name=l217 lab=rep_a}
C {lab_pin.sym} 380 1380 0 0 {name=l218 lab=ref_lo}
C {lab_pin.sym} 420 1350 0 0 {name=l219 lab=rep_tail}
C {lab_pin.sym} 440 1380 0 0 {name=l220 lab=vdd}
T {replica pair: a quarter of MP1 at its current density, so gm tracks gm1/4} 450 1416 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 800 1380 0 0 {name=MPR2 w=16u l=750n ng=4 as=4.08e-12 ad=2.72e-12 ps=26.04u pd=17.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1410 0 0 {name=l221 lab=rep_b}
C {lab_pin.sym} 780 1380 0 0 {name=l222 lab=ref_hi}
C {lab_pin.sym} 820 1350 0 0 {name=l223 lab=rep_tail}
C {lab_pin.sym} 840 1380 0 0 {name=l224 lab=vdd}
T {replica pair: a quarter of MP1 at its current density, so gm tracks gm1/4} 850 1416 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 1200 1380 0 0 {name=MPV w=10u l=1u ng=2 as=3.4e-12 ad=1.7e-12 ps=21.36u pd=10.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 0 {name=l225 lab=ref_hi}
C {lab_pin.sym} 1180 1380 0 0 {name=l226 lab=pbias}
C {lab_pin.sym} 1220 1350 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 1240 1380 0 0 {name=l228 lab=vdd}
T {5 uA, feeds the sink and MNV, so its own supply dependence drops out} 1250 1416 0 0 0.12 0.12 {layer=8}
C {sg13g2_pr/rppd.sym} 1600 1380 0 0 {name=R0 w=0.5e-6 l=8.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1350 0 0 {name=l229 lab=ref_hi}
C {lab_pin.sym} 1600 1410 0 0 {name=l230 lab=ref_lo}
T {4.3 kOhm: 11 mV across the replica pair, rppd at 170 ppm/K} 1650 1416 0 0 0.12 0.12 {layer=8}
C {symbols/lv_nmos.sym} 2000 1380 0 0 {name=MNV w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1350 0 0 {name=l231 lab=ref_hi}
C {lab_pin.sym} 1980 1380 0 0 {name=l232 lab=ref_hi}
C {lab_pin.sym} 2020 1410 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 2040 1380 0 0 {name=l234 lab=vss}
T {takes the rest of MPV, sets the replica gates near VCM} 2050 1416 0 0 0.12 0.12 {layer=8}
C {symbols/lv_nmos.sym} 2400 1380 0 0 {name=MNRB w=4u l=8u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1350 0 0 {name=l235 lab=rep_b}
C {lab_pin.sym} 2380 1380 0 0 {name=l236 lab=rep_b}
C {lab_pin.sym} 2420 1410 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 2440 1380 0 0 {name=l238 lab=vss}
T {subtracts the lighter side: long L, 32 um2, as its error scales the step} 2450 1416 0 0 0.12 0.12 {layer=8}
C {symbols/lv_nmos.sym} 2800 1380 0 0 {name=MNRA w=4u l=8u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1350 0 0 {name=l239 lab=rep_a}
C {lab_pin.sym} 2780 1380 0 0 {name=l240 lab=rep_b}
C {lab_pin.sym} 2820 1410 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 2840 1380 0 0 {name=l242 lab=vss}
C {symbols/lv_nmos.sym} 0 1540 0 0 {name=MNU w=0.8u l=8u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28u pd=2.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l243 lab=rep_a}
C {lab_pin.sym} -20 1540 0 0 {name=l244 lab=rep_a}
C {lab_pin.sym} 20 1570 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 40 1540 0 0 {name=l246 lab=vss}
T {takes gm_rep x V0 at the current density of MNRB, so rep_a tracks rep_b over temperature} 50 1576 0 0 0.12 0.12 {layer=8}
C {symbols/lv_nmos.sym} 400 1540 0 0 {name=MNU2 w=0.8u l=8u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28u pd=2.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1510 0 0 {name=l247 lab=ptrim}
C {lab_pin.sym} 380 1540 0 0 {name=l248 lab=rep_a}
C {lab_pin.sym} 420 1570 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 440 1540 0 0 {name=l250 lab=vss}
C {symbols/lv_pmos.sym} 800 1540 0 0 {name=MPU w=6.27u l=8u ng=11 as=1.163e-12 ad=1.163e-12 ps=10.92u pd=10.92u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l251 lab=ptrim}
C {lab_pin.sym} 780 1540 0 0 {name=l252 lab=ptrim}
C {lab_pin.sym} 820 1510 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 840 1540 0 0 {name=l254 lab=vdd}
T {trim reference: 11 units, unit fingers of 0.57 um, unit 0.24 mV at 27 C} 850 1576 0 0 0.12 0.12 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1200 1540 0 0 {name=CW_ptrim model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 1510 0 0 {name=l255 lab=ptrim}
C {lab_pin.sym} 1200 1570 0 0 {name=l256 lab=vss}
C {symbols/lv_nmos.sym} 1600 1540 0 0 {name=MNS w=1.6u l=16u ng=1 as=5.44e-13 ad=5.44e-13 ps=3.88u pd=3.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1510 0 0 {name=l257 lab=ref_lo}
C {lab_pin.sym} 1580 1540 0 0 {name=l258 lab=ibias}
C {lab_pin.sym} 1620 1570 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1640 1540 0 0 {name=l260 lab=vss}
T {R0 current: 2.5 uA from the bench current, long L against the supply} 1650 1576 0 0 0.12 0.12 {layer=8}
