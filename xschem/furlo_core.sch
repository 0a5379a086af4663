v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Furlo Colpitts core} -400 -700 0 0 0.6 0.6 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vcore}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vddl}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=vss}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=tp}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=tn}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=tail_p}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=tail_n}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=ibias_det}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=code0}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=code1}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=code2}
C {ipin.sym} -400 -380 0 0 {name=p12 lab=vtune}
C {ipin.sym} -400 -360 0 0 {name=p13 lab=bias_en}
C {ipin.sym} -400 -340 0 0 {name=p14 lab=det_clk}
C {opin.sym} -400 -320 0 0 {name=p15 lab=det}
T {HBT pair and feedback} -100 -290 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
T {2 mA pulses, Nx=4} -60 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=tp}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=vbase}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=tail_p}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 -200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
T {2 mA pulses, Nx=4} 200 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -230 0 1 {name=l5 lab=tn}
C {lab_pin.sym} 240 -200 0 0 {name=l6 lab=vbase}
C {lab_pin.sym} 280 -170 0 1 {name=l7 lab=tail_n}
C {lab_pin.sym} 280 -200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 -200 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {feedback, n near 0.5} 460 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -230 0 0 {name=l9 lab=tp}
C {lab_pin.sym} 520 -170 0 0 {name=l10 lab=tail_p}
C {sg13g2_pr/cap_cmim.sym} 780 -200 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {feedback, n near 0.5} 720 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -230 0 0 {name=l11 lab=tn}
C {lab_pin.sym} 780 -170 0 0 {name=l12 lab=tail_n}
C {sg13g2_pr/cap_cmim.sym} 1040 -200 0 0 {name=C3 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
T {emitter to emitter, no CM feedback} 980 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -230 0 0 {name=l13 lab=tail_p}
C {lab_pin.sym} 1040 -170 0 0 {name=l14 lab=tail_n}
C {sg13g2_pr/cap_cmim.sym} 1300 -200 0 0 {name=C4 model=cap_cmim w=18.7e-6 l=18.7e-6 m=1 spiceprefix=X}
T {centres code 4 at 4.56 GHz} 1240 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -230 0 0 {name=l15 lab=tp}
C {lab_pin.sym} 1300 -170 0 0 {name=l16 lab=tn}
C {sg13g2_pr/rppd.sym} 1560 -200 0 0 {name=R1 w=0.5e-6 l=0.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {base 0.98 of vcore} 1500 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 -230 0 0 {name=l17 lab=vcore}
C {lab_pin.sym} 1560 -170 0 0 {name=l18 lab=vbase}
C {sg13g2_pr/rppd.sym} 1820 -200 0 0 {name=R2 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -230 0 0 {name=l19 lab=vbase}
C {lab_pin.sym} 1820 -170 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 20 0 0 {name=C5 model=cap_cmim w=30e-6 l=30e-6 m=2 spiceprefix=X}
T {base AC ground} -60 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -10 0 0 {name=l21 lab=vbase}
C {lab_pin.sym} 0 50 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 20 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
T {tank routing} 200 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -10 0 0 {name=l23 lab=tp}
C {lab_pin.sym} 260 50 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 20 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
T {tank routing} 460 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -10 0 0 {name=l25 lab=tn}
C {lab_pin.sym} 520 50 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 20 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 780 -10 0 0 {name=l27 lab=tail_p}
C {lab_pin.sym} 780 50 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 20 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 -10 0 0 {name=l29 lab=tail_n}
C {lab_pin.sym} 1040 50 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 20 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 -10 0 0 {name=l31 lab=vbase}
C {lab_pin.sym} 1300 50 0 0 {name=l32 lab=vss}
T {Coarse bank} -100 310 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C20 model=cap_cmim w=9.2e-6 l=9.2e-6 m=1 spiceprefix=X}
T {1.3% step} -60 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 370 0 0 {name=l33 lab=tp}
C {lab_pin.sym} 0 430 0 0 {name=l34 lab=bank0_p}
C {sg13g2_pr/cap_cmim.sym} 260 400 0 0 {name=C21 model=cap_cmim w=9.2e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l35 lab=tn}
C {lab_pin.sym} 260 430 0 0 {name=l36 lab=bank0_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=M1 l=0.13u w=160u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Q over 100 at 4.6 GHz} 460 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 370 0 1 {name=l37 lab=bank0_p}
C {lab_pin.sym} 500 400 0 0 {name=l38 lab=code0}
C {lab_pin.sym} 540 430 0 1 {name=l39 lab=bank0_n}
C {lab_pin.sym} 540 400 0 1 {name=l40 lab=vss}
C {sg13g2_pr/rhigh.sym} 780 400 0 0 {name=R10 w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {100k keeps off-state Q} 720 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 370 0 0 {name=l41 lab=bank0_p}
C {lab_pin.sym} 780 430 0 0 {name=l42 lab=vss}
C {sg13g2_pr/rhigh.sym} 1040 400 0 0 {name=R11 w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 370 0 0 {name=l43 lab=bank0_n}
C {lab_pin.sym} 1040 430 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 400 0 0 {name=C24 model=cap_cmim w=9.2e-6 l=9.2e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l45 lab=tp}
C {lab_pin.sym} 1300 430 0 0 {name=l46 lab=bank1_p}
C {sg13g2_pr/cap_cmim.sym} 1560 400 0 0 {name=C25 model=cap_cmim w=9.2e-6 l=9.2e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1560 370 0 0 {name=l47 lab=tn}
C {lab_pin.sym} 1560 430 0 0 {name=l48 lab=bank1_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 400 0 0 {name=M2 l=0.13u w=320u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Q over 100 at 4.6 GHz} 1760 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 370 0 1 {name=l49 lab=bank1_p}
C {lab_pin.sym} 1800 400 0 0 {name=l50 lab=code1}
C {lab_pin.sym} 1840 430 0 1 {name=l51 lab=bank1_n}
C {lab_pin.sym} 1840 400 0 1 {name=l52 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 620 0 0 {name=R12 w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 590 0 0 {name=l53 lab=bank1_p}
C {lab_pin.sym} 0 650 0 0 {name=l54 lab=vss}
C {sg13g2_pr/rhigh.sym} 260 620 0 0 {name=R13 w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 590 0 0 {name=l55 lab=bank1_n}
C {lab_pin.sym} 260 650 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 620 0 0 {name=C28 model=cap_cmim w=9.2e-6 l=9.2e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 520 590 0 0 {name=l57 lab=tp}
C {lab_pin.sym} 520 650 0 0 {name=l58 lab=bank2_p}
C {sg13g2_pr/cap_cmim.sym} 780 620 0 0 {name=C29 model=cap_cmim w=9.2e-6 l=9.2e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 780 590 0 0 {name=l59 lab=tn}
C {lab_pin.sym} 780 650 0 0 {name=l60 lab=bank2_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 620 0 0 {name=M3 l=0.13u w=640u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Q over 100 at 4.6 GHz} 980 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 590 0 1 {name=l61 lab=bank2_p}
C {lab_pin.sym} 1020 620 0 0 {name=l62 lab=code2}
C {lab_pin.sym} 1060 650 0 1 {name=l63 lab=bank2_n}
C {lab_pin.sym} 1060 620 0 1 {name=l64 lab=vss}
C {sg13g2_pr/rhigh.sym} 1300 620 0 0 {name=R14 w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 590 0 0 {name=l65 lab=bank2_p}
C {lab_pin.sym} 1300 650 0 0 {name=l66 lab=vss}
C {sg13g2_pr/rhigh.sym} 1560 620 0 0 {name=R15 w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 590 0 0 {name=l67 lab=bank2_n}
C {lab_pin.sym} 1560 650 0 0 {name=l68 lab=vss}
T {Varactors and bias tap} -100 910 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=C40 model=cap_cmim w=31e-6 l=31e-6 m=1 spiceprefix=X}
T {couples 3.7% range} -60 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 970 0 0 {name=l69 lab=tp}
C {lab_pin.sym} 0 1030 0 0 {name=l70 lab=var_p}
C {sg13g2_pr/cap_cmim.sym} 260 1000 0 0 {name=C41 model=cap_cmim w=31e-6 l=31e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 970 0 0 {name=l71 lab=tn}
C {lab_pin.sym} 260 1030 0 0 {name=l72 lab=var_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=M10 l=0.3u w=70u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inversion, steep near 0.7 V} 460 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 970 0 1 {name=l73 lab=vtune}
C {lab_pin.sym} 500 1000 0 0 {name=l74 lab=var_p}
C {lab_pin.sym} 540 1030 0 1 {name=l75 lab=vtune}
C {lab_pin.sym} 540 1000 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1000 0 0 {name=M11 l=0.3u w=70u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l77 lab=vtune}
C {lab_pin.sym} 760 1000 0 0 {name=l78 lab=var_n}
C {lab_pin.sym} 800 1030 0 1 {name=l79 lab=vtune}
C {lab_pin.sym} 800 1000 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1000 0 0 {name=M12 l=0.3u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
T {accumulation, steep near 0.35 V} 980 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 970 0 1 {name=l81 lab=vtune}
C {lab_pin.sym} 1020 1000 0 0 {name=l82 lab=var_p}
C {lab_pin.sym} 1060 1030 0 1 {name=l83 lab=vtune}
C {lab_pin.sym} 1060 1000 0 1 {name=l84 lab=vtune}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1000 0 0 {name=M13 l=0.3u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l85 lab=vtune}
C {lab_pin.sym} 1280 1000 0 0 {name=l86 lab=var_n}
C {lab_pin.sym} 1320 1030 0 1 {name=l87 lab=vtune}
C {lab_pin.sym} 1320 1000 0 1 {name=l88 lab=vtune}
C {sg13g2_pr/rppd.sym} 1560 1000 0 0 {name=R20 w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {low noise bias feed} 1500 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 970 0 0 {name=l89 lab=var_bias}
C {lab_pin.sym} 1560 1030 0 0 {name=l90 lab=var_p}
C {sg13g2_pr/rppd.sym} 1820 1000 0 0 {name=R21 w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 970 0 0 {name=l91 lab=var_bias}
C {lab_pin.sym} 1820 1030 0 0 {name=l92 lab=var_n}
C {sg13g2_pr/rhigh.sym} 0 1220 0 0 {name=R22 w=0.5e-6 l=170e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {filter corner 8 kHz} -60 1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1190 0 0 {name=l93 lab=vddl}
C {lab_pin.sym} 0 1250 0 0 {name=l94 lab=var_bias}
C {sg13g2_pr/cap_cmim.sym} 260 1220 0 0 {name=C42 model=cap_cmim w=50e-6 l=50e-6 m=11 spiceprefix=X}
T {40 pF filter} 200 1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1190 0 0 {name=l95 lab=var_bias}
C {lab_pin.sym} 260 1250 0 0 {name=l96 lab=vss}
T {Peak rectifier and replica} -100 1510 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 1600 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
T {50 uA follower} -60 1650 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 1 {name=l97 lab=vcore}
C {lab_pin.sym} -20 1600 0 0 {name=l98 lab=tp}
C {lab_pin.sym} 20 1630 0 1 {name=l99 lab=rect}
C {lab_pin.sym} 20 1600 0 1 {name=l100 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 1600 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 1570 0 1 {name=l101 lab=vcore}
C {lab_pin.sym} 240 1600 0 0 {name=l102 lab=tn}
C {lab_pin.sym} 280 1630 0 1 {name=l103 lab=rect}
C {lab_pin.sym} 280 1600 0 1 {name=l104 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 1600 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
T {replica of Q10} 460 1650 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 1570 0 1 {name=l105 lab=vcore}
C {lab_pin.sym} 500 1600 0 0 {name=l106 lab=vcore}
C {lab_pin.sym} 540 1630 0 1 {name=l107 lab=ref}
C {lab_pin.sym} 540 1600 0 1 {name=l108 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 1600 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 1570 0 1 {name=l109 lab=vcore}
C {lab_pin.sym} 760 1600 0 0 {name=l110 lab=vcore}
C {lab_pin.sym} 800 1630 0 1 {name=l111 lab=ref}
C {lab_pin.sym} 800 1600 0 1 {name=l112 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 1600 0 0 {name=C50 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1570 0 0 {name=l113 lab=rect}
C {lab_pin.sym} 1040 1630 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 1600 0 0 {name=C51 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1570 0 0 {name=l115 lab=rect_lo}
C {lab_pin.sym} 1300 1630 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 1600 0 0 {name=C52 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {slower than rect side} 1500 1650 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 1570 0 0 {name=l117 lab=ref}
C {lab_pin.sym} 1560 1630 0 0 {name=l118 lab=vss}
C {sg13g2_pr/rppd.sym} 1820 1600 0 0 {name=R30 w=0.5e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {threshold offset} 1760 1650 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1570 0 0 {name=l119 lab=rect}
C {lab_pin.sym} 1820 1630 0 0 {name=l120 lab=rect_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=M20 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.2 mA from the bias block} -60 1870 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1790 0 1 {name=l121 lab=vcore}
C {lab_pin.sym} -20 1820 0 0 {name=l122 lab=ibias_det}
C {lab_pin.sym} 20 1850 0 1 {name=l123 lab=ibias_det}
C {lab_pin.sym} 20 1820 0 1 {name=l124 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1820 0 0 {name=M21 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1:4 to 50 uA} 200 1870 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1790 0 1 {name=l125 lab=vcore}
C {lab_pin.sym} 240 1820 0 0 {name=l126 lab=ibias_det}
C {lab_pin.sym} 280 1850 0 1 {name=l127 lab=det_nbias}
C {lab_pin.sym} 280 1820 0 1 {name=l128 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1820 0 0 {name=M22 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1790 0 1 {name=l129 lab=det_nbias}
C {lab_pin.sym} 500 1820 0 0 {name=l130 lab=det_nbias}
C {lab_pin.sym} 540 1850 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 540 1820 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1820 0 0 {name=M23 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1790 0 1 {name=l133 lab=rect_lo}
C {lab_pin.sym} 760 1820 0 0 {name=l134 lab=det_nbias}
C {lab_pin.sym} 800 1850 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 800 1820 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1820 0 0 {name=M24 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1790 0 1 {name=l137 lab=ref}
C {lab_pin.sym} 1020 1820 0 0 {name=l138 lab=det_nbias}
C {lab_pin.sym} 1060 1850 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1060 1820 0 1 {name=l140 lab=vss}
T {Latch comparator} -100 2110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=M30 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l141 lab=vcore}
C {lab_pin.sym} -20 2200 0 0 {name=l142 lab=det_clk}
C {lab_pin.sym} 20 2230 0 1 {name=l143 lab=sa_tail}
C {lab_pin.sym} 20 2200 0 1 {name=l144 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2200 0 0 {name=M31 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched input pair} 200 2250 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 2170 0 1 {name=l145 lab=sa_tail}
C {lab_pin.sym} 240 2200 0 0 {name=l146 lab=ref}
C {lab_pin.sym} 280 2230 0 1 {name=l147 lab=sa_x1}
C {lab_pin.sym} 280 2200 0 1 {name=l148 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2200 0 0 {name=M32 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched input pair} 460 2250 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 2170 0 1 {name=l149 lab=sa_tail}
C {lab_pin.sym} 500 2200 0 0 {name=l150 lab=rect_lo}
C {lab_pin.sym} 540 2230 0 1 {name=l151 lab=sa_x2}
C {lab_pin.sym} 540 2200 0 1 {name=l152 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2200 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2170 0 1 {name=l153 lab=sa_x1}
C {lab_pin.sym} 760 2200 0 0 {name=l154 lab=sa_o2}
C {lab_pin.sym} 800 2230 0 1 {name=l155 lab=sa_o1}
C {lab_pin.sym} 800 2200 0 1 {name=l156 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2200 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 1 {name=l157 lab=sa_x2}
C {lab_pin.sym} 1020 2200 0 0 {name=l158 lab=sa_o1}
C {lab_pin.sym} 1060 2230 0 1 {name=l159 lab=sa_o2}
C {lab_pin.sym} 1060 2200 0 1 {name=l160 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2200 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 1 {name=l161 lab=sa_o1}
C {lab_pin.sym} 1280 2200 0 0 {name=l162 lab=sa_o2}
C {lab_pin.sym} 1320 2230 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1320 2200 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2200 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2170 0 1 {name=l165 lab=sa_o2}
C {lab_pin.sym} 1540 2200 0 0 {name=l166 lab=sa_o1}
C {lab_pin.sym} 1580 2230 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1580 2200 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2200 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2170 0 1 {name=l169 lab=sa_o1}
C {lab_pin.sym} 1800 2200 0 0 {name=l170 lab=det_clk}
C {lab_pin.sym} 1840 2230 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1840 2200 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2420 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2390 0 1 {name=l173 lab=sa_o2}
C {lab_pin.sym} -20 2420 0 0 {name=l174 lab=det_clk}
C {lab_pin.sym} 20 2450 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 20 2420 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2420 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2390 0 1 {name=l177 lab=sa_x1}
C {lab_pin.sym} 240 2420 0 0 {name=l178 lab=det_clk}
C {lab_pin.sym} 280 2450 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 280 2420 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2420 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2390 0 1 {name=l181 lab=sa_x2}
C {lab_pin.sym} 500 2420 0 0 {name=l182 lab=det_clk}
C {lab_pin.sym} 540 2450 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 540 2420 0 1 {name=l184 lab=vss}
T {Set-reset latch and output} -100 2710 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l185 lab=vcore}
C {lab_pin.sym} -20 2800 0 0 {name=l186 lab=bias_en}
C {lab_pin.sym} 20 2830 0 1 {name=l187 lab=en_b}
C {lab_pin.sym} 20 2800 0 1 {name=l188 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2800 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2770 0 1 {name=l189 lab=en_b}
C {lab_pin.sym} 240 2800 0 0 {name=l190 lab=bias_en}
C {lab_pin.sym} 280 2830 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 280 2800 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2800 0 0 {name=M52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2770 0 1 {name=l193 lab=vcore}
C {lab_pin.sym} 500 2800 0 0 {name=l194 lab=sa_o2}
C {lab_pin.sym} 540 2830 0 1 {name=l195 lab=sr_a}
C {lab_pin.sym} 540 2800 0 1 {name=l196 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2800 0 0 {name=M53 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2770 0 1 {name=l197 lab=sr_a}
C {lab_pin.sym} 760 2800 0 0 {name=l198 lab=en_b}
C {lab_pin.sym} 800 2830 0 1 {name=l199 lab=sr_b}
C {lab_pin.sym} 800 2800 0 1 {name=l200 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2800 0 0 {name=M54 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2770 0 1 {name=l201 lab=sr_b}
C {lab_pin.sym} 1020 2800 0 0 {name=l202 lab=sr_qb}
C {lab_pin.sym} 1060 2830 0 1 {name=l203 lab=sr_q}
C {lab_pin.sym} 1060 2800 0 1 {name=l204 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2800 0 0 {name=M55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2770 0 1 {name=l205 lab=sr_q}
C {lab_pin.sym} 1280 2800 0 0 {name=l206 lab=sa_o2}
C {lab_pin.sym} 1320 2830 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1320 2800 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2800 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2770 0 1 {name=l209 lab=sr_q}
C {lab_pin.sym} 1540 2800 0 0 {name=l210 lab=en_b}
C {lab_pin.sym} 1580 2830 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1580 2800 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2800 0 0 {name=M57 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2770 0 1 {name=l213 lab=sr_q}
C {lab_pin.sym} 1800 2800 0 0 {name=l214 lab=sr_qb}
C {lab_pin.sym} 1840 2830 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1840 2800 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3020 0 0 {name=M58 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2990 0 1 {name=l217 lab=vcore}
C {lab_pin.sym} -20 3020 0 0 {name=l218 lab=sa_o1}
C {lab_pin.sym} 20 3050 0 1 {name=l219 lab=sr_c}
C {lab_pin.sym} 20 3020 0 1 {name=l220 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3020 0 0 {name=M59 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2990 0 1 {name=l221 lab=sr_c}
C {lab_pin.sym} 240 3020 0 0 {name=l222 lab=sr_q}
C {lab_pin.sym} 280 3050 0 1 {name=l223 lab=sr_qb}
C {lab_pin.sym} 280 3020 0 1 {name=l224 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3020 0 0 {name=M60 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2990 0 1 {name=l225 lab=sr_qb}
C {lab_pin.sym} 500 3020 0 0 {name=l226 lab=sa_o1}
C {lab_pin.sym} 540 3050 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 540 3020 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3020 0 0 {name=M61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2990 0 1 {name=l229 lab=sr_qb}
C {lab_pin.sym} 760 3020 0 0 {name=l230 lab=sr_q}
C {lab_pin.sym} 800 3050 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 800 3020 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3020 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2990 0 1 {name=l233 lab=vcore}
C {lab_pin.sym} 1020 3020 0 0 {name=l234 lab=sr_q}
C {lab_pin.sym} 1060 3050 0 1 {name=l235 lab=det_b}
C {lab_pin.sym} 1060 3020 0 1 {name=l236 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3020 0 0 {name=M63 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2990 0 1 {name=l237 lab=det_b}
C {lab_pin.sym} 1280 3020 0 0 {name=l238 lab=sr_q}
C {lab_pin.sym} 1320 3050 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1320 3020 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3020 0 0 {name=M64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2990 0 1 {name=l241 lab=vcore}
C {lab_pin.sym} 1540 3020 0 0 {name=l242 lab=det_b}
C {lab_pin.sym} 1580 3050 0 1 {name=l243 lab=det}
C {lab_pin.sym} 1580 3020 0 1 {name=l244 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 3020 0 0 {name=M65 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2990 0 1 {name=l245 lab=det}
C {lab_pin.sym} 1800 3020 0 0 {name=l246 lab=det_b}
C {lab_pin.sym} 1840 3050 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 1840 3020 0 1 {name=l248 lab=vss}
