v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {esphal reference buffer} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -160 0 0 {name=p3 lab=ibias}
C {ipin.sym} 0 -140 0 0 {name=p4 lab=inp}
C {opin.sym} 0 -120 0 0 {name=p5 lab=out}
C {symbols/lv_nmos.sym} 0 100 0 0 {name=MNC w=4u l=1u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=nb}
C {lab_pin.sym} 40 100 0 0 {name=l4 lab=vss}
T {stacked diode: lifts ibias to about 0.6 V for the bias mirror} 50 136 0 0 0.12 0.12 {layer=8}
C {symbols/lv_nmos.sym} 400 100 0 0 {name=MNB w=20u l=2u ng=4 as=5.1e-12 ad=3.4e-12 ps=32.04u pd=21.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l5 lab=nb}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 420 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 100 0 0 {name=l8 lab=vss}
T {weak inversion so the tail needs under 0.1 V} 450 136 0 0 0.12 0.12 {layer=8}
C {symbols/lv_nmos.sym} 800 100 0 0 {name=MNT w=80u l=2u ng=16 as=1.53e-11 ad=1.36e-11 ps=96.12u pd=85.44u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 780 100 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 820 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 840 100 0 0 {name=l12 lab=vss}
T {tail 20 uA, still saturated near 0.08 V with the 0.40 V input} 850 136 0 0 0.12 0.12 {layer=8}
C {symbols/lv_nmos.sym} 1200 100 0 0 {name=MNR1 w=2u l=2u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l13 lab=bp}
C {lab_pin.sym} 1180 100 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 1220 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1240 100 0 0 {name=l16 lab=vss}
C {symbols/lv_pmos.sym} 1600 100 0 0 {name=MPR w=2.5u l=200n ng=1 as=8.5e-13 ad=8.5e-13 ps=5.68u pd=5.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 130 0 0 {name=l17 lab=bp}
C {lab_pin.sym} 1580 100 0 0 {name=l18 lab=bp}
C {lab_pin.sym} 1620 70 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1640 100 0 0 {name=l20 lab=vdd}
T {MPO replica at 1/16} 1650 136 0 0 0.12 0.12 {layer=8}
C {symbols/lv_pmos.sym} 2000 100 0 0 {name=MPS w=2.5u l=200n ng=1 as=8.5e-13 ad=8.5e-13 ps=5.68u pd=5.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 130 0 0 {name=l21 lab=bn}
C {lab_pin.sym} 1980 100 0 0 {name=l22 lab=bp}
C {lab_pin.sym} 2020 70 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2040 100 0 0 {name=l24 lab=vdd}
C {symbols/lv_nmos.sym} 2400 100 0 0 {name=MNR w=1u l=200n ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l25 lab=bn}
C {lab_pin.sym} 2380 100 0 0 {name=l26 lab=bn}
C {lab_pin.sym} 2420 130 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2440 100 0 0 {name=l28 lab=vss}
T {MNO replica at 1/16} 2450 136 0 0 0.12 0.12 {layer=8}
C {symbols/lv_nmos.sym} 2800 100 0 0 {name=MN1 w=20u l=500n ng=4 as=5.1e-12 ad=3.4e-12 ps=32.04u pd=21.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 70 0 0 {name=l29 lab=da}
C {lab_pin.sym} 2780 100 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 2820 130 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 2840 100 0 0 {name=l32 lab=vss}
T {NMOS pair in weak inversion: Vgs near 0.33 V at ss -20 C keeps the tail saturated at 0.40 V} 2850 136 0 0 0.12 0.12 {layer=8}
C {symbols/lv_nmos.sym} 0 260 0 0 {name=MN2 w=20u l=500n ng=4 as=5.1e-12 ad=3.4e-12 ps=32.04u pd=21.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=db}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=out}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 40 260 0 0 {name=l36 lab=vss}
C {symbols/lv_pmos.sym} 400 260 0 0 {name=MPA w=8u l=1u ng=2 as=2.72e-12 ad=1.36e-12 ps=17.36u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l37 lab=da}
C {lab_pin.sym} 380 260 0 0 {name=l38 lab=da}
C {lab_pin.sym} 420 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 440 260 0 0 {name=l40 lab=vdd}
C {symbols/lv_pmos.sym} 800 260 0 0 {name=MPB w=8u l=1u ng=2 as=2.72e-12 ad=1.36e-12 ps=17.36u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l41 lab=db}
C {lab_pin.sym} 780 260 0 0 {name=l42 lab=db}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 840 260 0 0 {name=l44 lab=vdd}
C {symbols/lv_pmos.sym} 1200 260 0 0 {name=MPX w=8u l=1u ng=2 as=2.72e-12 ad=1.36e-12 ps=17.36u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l45 lab=gp}
C {lab_pin.sym} 1180 260 0 0 {name=l46 lab=db}
C {lab_pin.sym} 1220 230 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1240 260 0 0 {name=l48 lab=vdd}
C {symbols/lv_pmos.sym} 1600 260 0 0 {name=MPY w=8u l=1u ng=2 as=2.72e-12 ad=1.36e-12 ps=17.36u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l49 lab=gn}
C {lab_pin.sym} 1580 260 0 0 {name=l50 lab=db}
C {lab_pin.sym} 1620 230 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1640 260 0 0 {name=l52 lab=vdd}
C {symbols/lv_pmos.sym} 2000 260 0 0 {name=MPC w=8u l=1u ng=2 as=2.72e-12 ad=1.36e-12 ps=17.36u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l53 lab=dc}
C {lab_pin.sym} 1980 260 0 0 {name=l54 lab=da}
C {lab_pin.sym} 2020 230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2040 260 0 0 {name=l56 lab=vdd}
C {symbols/lv_nmos.sym} 2400 260 0 0 {name=MND w=16u l=4u ng=4 as=4.08e-12 ad=2.72e-12 ps=26.04u pd=17.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 0 {name=l57 lab=dc}
C {lab_pin.sym} 2380 260 0 0 {name=l58 lab=dc}
C {lab_pin.sym} 2420 290 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2440 260 0 0 {name=l60 lab=vss}
C {symbols/lv_nmos.sym} 2800 260 0 0 {name=MNX w=16u l=4u ng=4 as=4.08e-12 ad=2.72e-12 ps=26.04u pd=17.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 230 0 0 {name=l61 lab=gp}
C {lab_pin.sym} 2780 260 0 0 {name=l62 lab=dc}
C {lab_pin.sym} 2820 290 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2840 260 0 0 {name=l64 lab=vss}
C {symbols/lv_nmos.sym} 0 420 0 0 {name=MNY w=16u l=4u ng=4 as=4.08e-12 ad=2.72e-12 ps=26.04u pd=17.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l65 lab=gn}
C {lab_pin.sym} -20 420 0 0 {name=l66 lab=dc}
C {lab_pin.sym} 20 450 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 40 420 0 0 {name=l68 lab=vss}
C {sg13g2_pr/rppd.sym} 400 420 0 0 {name=RP w=500n l=17u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 390 0 0 {name=l69 lab=gp}
C {lab_pin.sym} 400 450 0 0 {name=l70 lab=bp}
T {9 kOhm: 45 deg at 5 pF and ff -20 C, gate swing near 0.18 V for class-AB slewing} 450 456 0 0 0.12 0.12 {layer=8}
C {sg13g2_pr/rppd.sym} 800 420 0 0 {name=RN w=500n l=17u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 390 0 0 {name=l71 lab=gn}
C {lab_pin.sym} 800 450 0 0 {name=l72 lab=bn}
C {symbols/lv_pmos.sym} 1200 420 0 0 {name=MPO w=40u l=200n ng=8 as=8.5e-12 ad=6.8e-12 ps=53.4u pd=42.72u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l73 lab=out}
C {lab_pin.sym} 1180 420 0 0 {name=l74 lab=gp}
C {lab_pin.sym} 1220 390 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1240 420 0 0 {name=l76 lab=vdd}
T {about 50 uA quiescent, near 1 mA at full gate swing} 1250 456 0 0 0.12 0.12 {layer=8}
C {symbols/lv_nmos.sym} 1600 420 0 0 {name=MNO w=16u l=200n ng=4 as=4.08e-12 ad=2.72e-12 ps=26.04u pd=17.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 390 0 0 {name=l77 lab=out}
C {lab_pin.sym} 1580 420 0 0 {name=l78 lab=gn}
C {lab_pin.sym} 1620 450 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1640 420 0 0 {name=l80 lab=vss}
T {about 50 uA quiescent, near 1 mA at full gate swing} 1650 456 0 0 0.12 0.12 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2000 420 0 0 {name=CO model=cap_cmim w=182.5u l=182.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 390 0 0 {name=l81 lab=out}
C {lab_pin.sym} 2000 450 0 0 {name=l82 lab=vss}
T {50 pF: the output pole stays dominant with a bare 5 pF bus} 2050 456 0 0 0.12 0.12 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 2400 420 0 0 {name=CWO model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2400 390 0 0 {name=l83 lab=out}
C {lab_pin.sym} 2400 450 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 420 0 0 {name=CWI model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 390 0 0 {name=l85 lab=inp}
C {lab_pin.sym} 2800 450 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 580 0 0 {name=CWP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 550 0 0 {name=l87 lab=gp}
C {lab_pin.sym} 0 610 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 580 0 0 {name=CWN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 550 0 0 {name=l89 lab=gn}
C {lab_pin.sym} 400 610 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 580 0 0 {name=CWB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 550 0 0 {name=l91 lab=nb}
C {lab_pin.sym} 800 610 0 0 {name=l92 lab=vss}
