v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {esphal bias} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -160 0 0 {name=p3 lab=iref}
C {opin.sym} 0 -140 0 0 {name=p4 lab=ib_int}
C {opin.sym} 0 -120 0 0 {name=p5 lab=ib_cmp}
C {opin.sym} 0 -100 0 0 {name=p6 lab=ib_bp}
C {opin.sym} 160 -200 0 0 {name=p7 lab=ib_bn}
C {opin.sym} 160 -180 0 0 {name=p8 lab=ib_bc}
C {symbols/lv_nmos.sym} 0 100 0 0 {name=MNI1 w=16u l=2u ng=4 as=4.08e-12 ad=2.72e-12 ps=26.04u pd=17.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=ni}
C {lab_pin.sym} 40 100 0 0 {name=l4 lab=vss}
T {cascode half of the 10 uA input diode} 50 136 0 0 0.12 0.12 {layer=8}
C {symbols/lv_nmos.sym} 400 100 0 0 {name=MNI0 w=2u l=4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l5 lab=ni}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 420 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 100 0 0 {name=l8 lab=vss}
T {long L: keeps iref near 0.6 V} 450 136 0 0 0.12 0.12 {layer=8}
C {symbols/lv_nmos.sym} 800 100 0 0 {name=MNM1 w=8u l=2u ng=2 as=2.72e-12 ad=1.36e-12 ps=17.36u pd=8.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l9 lab=pg}
C {lab_pin.sym} 780 100 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 820 130 0 0 {name=l11 lab=nm}
C {lab_pin.sym} 840 100 0 0 {name=l12 lab=vss}
C {symbols/lv_nmos.sym} 1200 100 0 0 {name=MNM0 w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l13 lab=nm}
C {lab_pin.sym} 1180 100 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 1220 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1240 100 0 0 {name=l16 lab=vss}
T {half of iref into the PMOS reference} 1250 136 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 1600 100 0 0 {name=MPR1 w=48u l=1u ng=8 as=1.02e-11 ad=8.16e-12 ps=63.4u pd=50.72u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 130 0 0 {name=l17 lab=pg}
C {lab_pin.sym} 1580 100 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 1620 70 0 0 {name=l19 lab=pr}
C {lab_pin.sym} 1640 100 0 0 {name=l20 lab=vdd}
T {cascode half: four times the W/L of MPR0} 1650 136 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 2000 100 0 0 {name=MPR0 w=12u l=1u ng=2 as=4.08e-12 ad=2.04e-12 ps=25.36u pd=12.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 130 0 0 {name=l21 lab=pr}
C {lab_pin.sym} 1980 100 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 2020 70 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2040 100 0 0 {name=l24 lab=vdd}
T {weak inversion so each output needs about 0.15 V} 2050 136 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 2400 100 0 0 {name=MPINT0 w=24u l=1u ng=4 as=6.12e-12 ad=4.08e-12 ps=38.04u pd=25.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 130 0 0 {name=l25 lab=s_ib_int}
C {lab_pin.sym} 2380 100 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 2420 70 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2440 100 0 0 {name=l28 lab=vdd}
T {10 uA} 2450 136 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 2800 100 0 0 {name=MPINT1 w=96u l=1u ng=16 as=1.836e-11 ad=1.632e-11 ps=114.12u pd=101.44u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 130 0 0 {name=l29 lab=ib_int}
C {lab_pin.sym} 2780 100 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 2820 70 0 0 {name=l31 lab=s_ib_int}
C {lab_pin.sym} 2840 100 0 0 {name=l32 lab=vdd}
C {symbols/lv_pmos.sym} 0 260 0 0 {name=MPCMP0 w=12u l=1u ng=2 as=4.08e-12 ad=2.04e-12 ps=25.36u pd=12.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=s_ib_cmp}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=pg}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 40 260 0 0 {name=l36 lab=vdd}
T {5 uA} 50 296 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 400 260 0 0 {name=MPCMP1 w=48u l=1u ng=8 as=1.02e-11 ad=8.16e-12 ps=63.4u pd=50.72u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l37 lab=ib_cmp}
C {lab_pin.sym} 380 260 0 0 {name=l38 lab=pg}
C {lab_pin.sym} 420 230 0 0 {name=l39 lab=s_ib_cmp}
C {lab_pin.sym} 440 260 0 0 {name=l40 lab=vdd}
C {symbols/lv_pmos.sym} 800 260 0 0 {name=MPBP0 w=12u l=1u ng=2 as=4.08e-12 ad=2.04e-12 ps=25.36u pd=12.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l41 lab=s_ib_bp}
C {lab_pin.sym} 780 260 0 0 {name=l42 lab=pg}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 840 260 0 0 {name=l44 lab=vdd}
T {5 uA} 850 296 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 1200 260 0 0 {name=MPBP1 w=48u l=1u ng=8 as=1.02e-11 ad=8.16e-12 ps=63.4u pd=50.72u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l45 lab=ib_bp}
C {lab_pin.sym} 1180 260 0 0 {name=l46 lab=pg}
C {lab_pin.sym} 1220 230 0 0 {name=l47 lab=s_ib_bp}
C {lab_pin.sym} 1240 260 0 0 {name=l48 lab=vdd}
C {symbols/lv_pmos.sym} 1600 260 0 0 {name=MPBN0 w=12u l=1u ng=2 as=4.08e-12 ad=2.04e-12 ps=25.36u pd=12.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l49 lab=s_ib_bn}
C {lab_pin.sym} 1580 260 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 1620 230 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1640 260 0 0 {name=l52 lab=vdd}
T {5 uA} 1650 296 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 2000 260 0 0 {name=MPBN1 w=48u l=1u ng=8 as=1.02e-11 ad=8.16e-12 ps=63.4u pd=50.72u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l53 lab=ib_bn}
C {lab_pin.sym} 1980 260 0 0 {name=l54 lab=pg}
C {lab_pin.sym} 2020 230 0 0 {name=l55 lab=s_ib_bn}
C {lab_pin.sym} 2040 260 0 0 {name=l56 lab=vdd}
C {symbols/lv_pmos.sym} 2400 260 0 0 {name=MPBC0 w=12u l=1u ng=2 as=4.08e-12 ad=2.04e-12 ps=25.36u pd=12.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 290 0 0 {name=l57 lab=s_ib_bc}
C {lab_pin.sym} 2380 260 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 2420 230 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2440 260 0 0 {name=l60 lab=vdd}
T {5 uA} 2450 296 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 2800 260 0 0 {name=MPBC1 w=48u l=1u ng=8 as=1.02e-11 ad=8.16e-12 ps=63.4u pd=50.72u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 290 0 0 {name=l61 lab=ib_bc}
C {lab_pin.sym} 2780 260 0 0 {name=l62 lab=pg}
C {lab_pin.sym} 2820 230 0 0 {name=l63 lab=s_ib_bc}
C {lab_pin.sym} 2840 260 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 420 0 0 {name=CWG model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 390 0 0 {name=l65 lab=pg}
C {lab_pin.sym} 0 450 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 420 0 0 {name=CWR model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 390 0 0 {name=l67 lab=iref}
C {lab_pin.sym} 400 450 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 420 0 0 {name=CWINT model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 800 390 0 0 {name=l69 lab=ib_int}
C {lab_pin.sym} 800 450 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 420 0 0 {name=CWCMP model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 390 0 0 {name=l71 lab=ib_cmp}
C {lab_pin.sym} 1200 450 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 420 0 0 {name=CWBP model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1600 390 0 0 {name=l73 lab=ib_bp}
C {lab_pin.sym} 1600 450 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 420 0 0 {name=CWBN model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2000 390 0 0 {name=l75 lab=ib_bn}
C {lab_pin.sym} 2000 450 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 420 0 0 {name=CWBC model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2400 390 0 0 {name=l77 lab=ib_bc}
C {lab_pin.sym} 2400 450 0 0 {name=l78 lab=vss}
