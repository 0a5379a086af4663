v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Furlo core: amplitude detector} -100 -720 0 0 0.6 0.6 {}
T {The rectified tank peak (rect_lo) is compared with a replica level (ref) on every det_clk low phase. The set-reset latch holds the decision and bias_en low clears it.} -100 -650 0 0 0.3 0.3 {}
T {Peak rectifier and replica} 100 -580 0 0 0.45 0.45 {}
T {Rectifier} 100 -510 0 0 0.3 0.3 {}
T {Bias mirror} 880 -510 0 0 0.3 0.3 {}
T {Replica} 1440 -510 0 0 0.3 0.3 {}
T {StrongARM latch comparator} 2200 -580 0 0 0.45 0.45 {}
T {Set-reset latch and output} -100 580 0 0 0.45 0.45 {}
T {Enable inverter} -100 680 0 0 0.3 0.3 {}
T {Set NOR} 340 680 0 0 0.3 0.3 {}
T {Reset NOR} 1200 680 0 0 0.3 0.3 {}
T {Output buffer} 1780 680 0 0 0.3 0.3 {}
C {iopin.sym} -100 -450 0 1 {name=p1 lab=vcore}
C {iopin.sym} -100 480 0 1 {name=p2 lab=vss}
C {ipin.sym} 100 -120 0 0 {name=p3 lab=tp}
C {ipin.sym} 460 -120 0 0 {name=p4 lab=tn}
C {iopin.sym} 100 0 0 1 {name=p5 lab=rect}
C {iopin.sym} 960 -230 0 1 {name=p6 lab=ibias_det}
C {iopin.sym} 1840 90 0 0 {name=p7 lab=ref}
C {ipin.sym} 2680 -380 0 0 {name=p8 lab=det_clk}
C {ipin.sym} -20 940 0 0 {name=p9 lab=bias_en}
C {opin.sym} 2240 980 0 0 {name=p10 lab=det}
N -100 -450 3450 -450 {}
N -100 480 3450 480 {}
N -100 750 2300 750 {}
N -100 1330 2300 1330 {}
C {lab_pin.sym} -100 750 0 0 {name=l1 lab=vcore}
C {lab_pin.sym} -100 1330 0 0 {name=l2 lab=vss}

C {sg13g2_pr/npn13G2.sym} 200 -120 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
T {50 uA follower} 230 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 -120 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
T {50 uA follower} 590 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 290 -120 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 650 -120 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 60 0 0 {name=C50 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
T {peak hold} 415 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 30 0 0 {name=R30 w=0.5e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
T {threshold offset} 575 25 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 150 0 0 {name=C51 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {settles before ref} 715 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 330 0 1 {name=M23 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {50 uA sink} 735 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 90 0 1 {name=l5 lab=rect_lo}
N 100 -120 180 -120 {}
N 220 -150 220 -450 {}
N 220 -120 290 -120 {}
N 220 -90 220 0 {}
N 460 -120 540 -120 {}
N 580 -150 580 -450 {}
N 580 -120 650 -120 {}
N 580 -90 580 0 {}
N 100 0 220 0 {}
N 220 0 400 0 {}
N 400 0 580 0 {}
N 580 0 700 0 {}
N 400 0 400 30 {}
N 400 90 400 480 {}
N 700 60 700 90 {}
N 700 90 700 120 {}
N 700 90 820 90 {}
N 820 90 920 90 {}
N 820 90 820 300 {}
N 700 180 700 480 {}
N 820 330 820 360 {}
N 820 360 820 480 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -300 0 1 {name=M20 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.2 mA, leaves the leg 0.25 V} 880 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M21 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1:4 to 50 uA} 1240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 420 0 0 {name=M22 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink mirror} 1060 440 0 0 0.2 0.2 {}
N 1040 -300 1040 -330 {}
N 1040 -330 1040 -450 {}
N 1040 -270 1040 -230 {}
N 1040 -230 1100 -230 {}
N 1100 -230 1100 -300 {}
N 1080 -300 1100 -300 {}
N 1100 -300 1180 -300 {}
N 1040 -230 960 -230 {}
N 1220 -300 1220 -330 {}
N 1220 -330 1220 -450 {}
N 1220 -270 1220 330 {}
N 860 330 1140 330 {}
N 1140 330 1220 330 {}
N 1220 330 1400 330 {}
N 1220 390 1220 330 {}
N 1220 420 1220 450 {}
N 1220 450 1220 480 {}
N 1180 420 1140 420 {}
N 1140 420 1140 330 {}

C {sg13g2_pr/npn13G2.sym} 1460 -120 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
T {replica of Q10} 1490 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1700 -120 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
T {replica of Q11} 1730 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 -120 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 1800 -120 0 1 {name=l7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 150 0 0 {name=C52 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {slower than rect side} 1615 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 330 0 0 {name=M24 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {50 uA sink} 1451 380 0 0 0.2 0.2 {}
N 1440 -120 1440 -180 {}
N 1440 -180 1480 -180 {}
N 1480 -150 1480 -180 {}
N 1480 -180 1480 -450 {}
N 1480 -120 1560 -120 {}
N 1480 -90 1480 90 {}
N 1680 -120 1680 -180 {}
N 1680 -180 1720 -180 {}
N 1720 -150 1720 -180 {}
N 1720 -180 1720 -450 {}
N 1720 -120 1800 -120 {}
N 1720 -90 1720 90 {}
N 1440 90 1480 90 {}
N 1480 90 1600 90 {}
N 1600 90 1720 90 {}
N 1720 90 1840 90 {}
N 1600 90 1600 120 {}
N 1600 180 1600 480 {}
N 1440 330 1440 360 {}
N 1440 360 1440 480 {}
N 1440 300 1440 90 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2780 -380 0 0 {name=M30 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clocked tail} 2900 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -250 0 0 {name=M31 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched input pair} 2420 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 -250 0 1 {name=M32 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched input pair} 3050 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 -100 0 1 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch, minimum length} 2440 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 -100 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch, minimum length} 3020 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 120 0 1 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch, minimum length} 2620 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 120 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch, minimum length} 2870 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -10 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset, small} 2380 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 50 0 1 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset, small} 3180 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -140 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset, small} 2180 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 -140 0 1 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset, small} 3380 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 -250 0 0 {name=l8 lab=ref}
C {lab_pin.sym} 3100 -250 0 1 {name=l9 lab=rect_lo}
C {lab_pin.sym} 2700 -250 0 1 {name=l10 lab=vcore}
C {lab_pin.sym} 2900 -250 0 0 {name=l11 lab=vcore}
C {lab_pin.sym} 2500 -100 0 0 {name=l12 lab=vcore}
C {lab_pin.sym} 3100 -100 0 1 {name=l13 lab=vcore}
C {lab_pin.sym} 2420 -10 0 0 {name=l14 lab=det_clk}
C {lab_pin.sym} 3180 50 0 1 {name=l15 lab=det_clk}
C {lab_pin.sym} 2220 -140 0 0 {name=l16 lab=det_clk}
C {lab_pin.sym} 3380 -140 0 1 {name=l17 lab=det_clk}
C {lab_wire.sym} 2560 -40 0 0 {name=l18 lab=sa_o1}
C {lab_wire.sym} 3060 20 0 0 {name=l19 lab=sa_o2}
N 2800 -380 2800 -410 {}
N 2800 -410 2800 -450 {}
N 2680 -380 2760 -380 {}
N 2800 -350 2800 -310 {}
N 2600 -310 2800 -310 {}
N 2800 -310 3000 -310 {}
N 2600 -310 2600 -280 {}
N 2560 -250 2500 -250 {}
N 2600 -250 2700 -250 {}
N 3000 -310 3000 -280 {}
N 3040 -250 3100 -250 {}
N 3000 -250 2900 -250 {}
N 2600 -220 2600 -170 {}
N 2600 -170 2600 -130 {}
N 2600 -100 2500 -100 {}
N 3000 -100 3100 -100 {}
N 3000 -220 3000 -170 {}
N 3000 -170 3000 -130 {}
N 2600 -70 2600 -40 {}
N 2600 -40 2600 90 {}
N 3000 -70 3000 20 {}
N 3000 20 3000 90 {}
N 2600 120 2600 150 {}
N 2600 150 2600 480 {}
N 3000 120 3000 150 {}
N 3000 150 3000 480 {}
N 2640 -100 2640 20 {}
N 2640 20 2640 120 {}
N 2960 -100 2960 -40 {}
N 2960 -40 2960 120 {}
N 2600 -40 2960 -40 {}
N 3000 20 2640 20 {}
N 2500 -40 2560 -40 {}
N 2560 -40 2600 -40 {}
N 2500 -10 2500 20 {}
N 2500 20 2500 480 {}
N 2460 -10 2420 -10 {}
N 3000 20 3060 20 {}
N 3060 20 3100 20 {}
N 3100 50 3100 80 {}
N 3100 80 3100 480 {}
N 3140 50 3180 50 {}
N 2300 -170 2600 -170 {}
N 2300 -140 2300 -110 {}
N 2300 -110 2300 480 {}
N 2260 -140 2220 -140 {}
N 3000 -170 3300 -170 {}
N 3300 -140 3300 -110 {}
N 3300 -110 3300 480 {}
N 3340 -140 3380 -140 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 880 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable inverter} -80 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1000 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable inverter} -80 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 940 0 1 {name=l20 lab=en_b}
N 120 880 120 850 {}
N 120 850 120 750 {}
N 120 1000 120 1030 {}
N 120 1030 120 1330 {}
N 120 910 120 940 {}
N 120 940 120 970 {}
N 120 940 200 940 {}
N 80 880 40 880 {}
N 40 880 40 940 {}
N 40 940 40 1000 {}
N 40 1000 80 1000 {}
N -20 940 40 940 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 880 820 0 0 {name=M52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {set NOR, stacked PMOS} 1000 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 920 0 0 {name=M53 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {set NOR, stacked PMOS} 1000 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1020 0 0 {name=M54 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {set NOR, stacked PMOS} 1000 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1220 0 0 {name=M55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {set NOR} 430 1265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1220 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {set NOR} 630 1265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1220 0 0 {name=M57 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {set NOR} 830 1265 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 820 0 0 {name=l21 lab=sa_o2}
C {lab_pin.sym} 540 920 0 0 {name=l22 lab=en_b}
C {lab_pin.sym} 740 1020 0 0 {name=l23 lab=sr_qb}
C {lab_pin.sym} 960 1110 0 1 {name=l24 lab=sr_q}
C {lab_pin.sym} 1000 920 0 1 {name=l25 lab=vcore}
C {lab_pin.sym} 1000 1020 0 1 {name=l26 lab=vcore}
N 900 820 900 790 {}
N 900 790 900 750 {}
N 900 850 900 890 {}
N 900 950 900 990 {}
N 900 1050 900 1110 {}
N 900 920 1000 920 {}
N 900 1020 1000 1020 {}
N 340 820 860 820 {}
N 340 820 340 1220 {}
N 340 1220 380 1220 {}
N 540 920 860 920 {}
N 540 920 540 1220 {}
N 540 1220 580 1220 {}
N 740 1020 860 1020 {}
N 740 1020 740 1220 {}
N 740 1220 780 1220 {}
N 420 1190 420 1110 {}
N 620 1190 620 1110 {}
N 820 1190 820 1110 {}
N 420 1110 620 1110 {}
N 620 1110 820 1110 {}
N 820 1110 900 1110 {}
N 900 1110 960 1110 {}
N 420 1220 420 1250 {}
N 420 1250 420 1330 {}
N 620 1220 620 1250 {}
N 620 1250 620 1330 {}
N 820 1220 820 1250 {}
N 820 1250 820 1330 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1580 820 0 0 {name=M58 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset NOR, stacked PMOS} 1700 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 920 0 0 {name=M59 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset NOR, stacked PMOS} 1700 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1220 0 0 {name=M60 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset NOR} 1330 1265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1220 0 0 {name=M61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset NOR} 1530 1265 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 820 0 0 {name=l27 lab=sa_o1}
C {lab_pin.sym} 1440 920 0 0 {name=l28 lab=sr_q}
C {lab_pin.sym} 1660 1110 0 1 {name=l29 lab=sr_qb}
C {lab_pin.sym} 1700 920 0 1 {name=l30 lab=vcore}
N 1600 820 1600 790 {}
N 1600 790 1600 750 {}
N 1600 850 1600 890 {}
N 1600 950 1600 1110 {}
N 1600 920 1700 920 {}
N 1240 820 1560 820 {}
N 1240 820 1240 1220 {}
N 1240 1220 1280 1220 {}
N 1440 920 1560 920 {}
N 1440 920 1440 1220 {}
N 1440 1220 1480 1220 {}
N 1320 1190 1320 1110 {}
N 1520 1190 1520 1110 {}
N 1320 1110 1520 1110 {}
N 1520 1110 1600 1110 {}
N 1600 1110 1660 1110 {}
N 1320 1220 1320 1250 {}
N 1320 1250 1320 1330 {}
N 1520 1220 1520 1250 {}
N 1520 1250 1520 1330 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1900 900 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output buffer} 1935 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1060 0 0 {name=M63 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output buffer} 1935 1105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=M64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output buffer} 2135 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1060 0 0 {name=M65 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output buffer} 2135 1105 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 980 0 0 {name=l31 lab=sr_q}
N 1920 900 1920 870 {}
N 1920 870 1920 750 {}
N 1920 1060 1920 1090 {}
N 1920 1090 1920 1330 {}
N 1920 930 1920 980 {}
N 1920 980 1920 1030 {}
N 1880 900 1840 900 {}
N 1840 900 1840 980 {}
N 1840 980 1840 1060 {}
N 1840 1060 1880 1060 {}
N 1780 980 1840 980 {}
N 1920 980 2040 980 {}
N 2120 900 2120 870 {}
N 2120 870 2120 750 {}
N 2120 1060 2120 1090 {}
N 2120 1090 2120 1330 {}
N 2120 930 2120 980 {}
N 2120 980 2120 1030 {}
N 2080 900 2040 900 {}
N 2040 900 2040 980 {}
N 2040 980 2040 1060 {}
N 2040 1060 2080 1060 {}
N 2120 980 2240 980 {}
