v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Furlo LDO} -600 -400 0 0 0.6 0.6 {}
C {iopin.sym} -600 -280 0 0 {name=p1 lab=vin}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=vddl}
C {iopin.sym} -600 -240 0 0 {name=p3 lab=vss}
C {iopin.sym} -600 -220 0 0 {name=p4 lab=vcore}
C {ipin.sym} -600 -200 0 0 {name=p5 lab=sense}
C {ipin.sym} -600 -180 0 0 {name=p6 lab=ldo_en}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=rst_n}
C {iopin.sym} -600 -140 0 0 {name=p8 lab=ibias}
T {Enable level shifter} 40 -40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 100 0 1 {name=M5 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak latch load} 210 140 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 100 0 0 {name=M6 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak latch load} 570 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 260 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {beats M5 at 1.14 V drive} 230 296 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 260 0 1 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {beats M6 at 1.14 V drive} 550 296 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 440 0 0 {name=M1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L, sleep leakage} 230 476 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 560 0 0 {name=M2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long L, sleep leakage} 230 596 0 0 0.2 0.2 {}
N 160 40 560 40 {lab=vin}
C {lab_pin.sym} 160 40 0 0 {name=l1 lab=vin}
N 220 70 220 40 {lab=vin}
N 560 70 560 40 {lab=vin}
N 220 100 220 70 {lab=vin}
N 560 100 560 70 {lab=vin}
N 220 130 220 160 {lab=en_hv_n}
N 220 160 220 200 {lab=en_hv_n}
N 220 200 220 230 {lab=en_hv_n}
N 520 100 520 160 {lab=en_hv_n}
N 220 160 520 160 {lab=en_hv_n}
N 220 200 140 200 {lab=en_hv_n}
C {lab_pin.sym} 140 200 0 0 {name=l2 lab=en_hv_n}
N 560 130 560 190 {lab=en_hv}
N 560 190 560 230 {lab=en_hv}
N 260 100 260 190 {lab=en_hv}
N 260 190 560 190 {lab=en_hv}
N 560 190 680 190 {lab=en_hv}
C {lab_pin.sym} 680 190 0 1 {name=l3 lab=en_hv}
N 220 260 220 290 {lab=vss}
N 560 260 560 290 {lab=vss}
N 220 290 220 320 {lab=vss}
N 560 290 560 320 {lab=vss}
N 160 320 560 320 {lab=vss}
C {lab_pin.sym} 160 320 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 40 260 0 0 {name=l5 lab=ldo_en}
N 40 260 180 260 {lab=ldo_en}
N 100 260 100 500 {lab=ldo_en}
N 100 500 160 500 {lab=ldo_en}
N 180 440 160 440 {lab=ldo_en}
N 160 440 160 560 {lab=ldo_en}
N 160 560 180 560 {lab=ldo_en}
N 220 470 220 500 {lab=ldo_en_n}
N 220 500 220 530 {lab=ldo_en_n}
N 220 500 640 500 {lab=ldo_en_n}
N 640 500 640 260 {lab=ldo_en_n}
N 640 260 600 260 {lab=ldo_en_n}
C {lab_wire.sym} 440 500 0 0 {name=l6 lab=ldo_en_n}
N 220 440 220 410 {lab=vddl}
N 220 410 220 380 {lab=vddl}
N 160 380 220 380 {lab=vddl}
C {lab_pin.sym} 160 380 0 0 {name=l7 lab=vddl}
N 220 560 220 590 {lab=vss}
N 220 590 220 620 {lab=vss}
N 160 620 220 620 {lab=vss}
C {lab_pin.sym} 160 620 0 0 {name=l8 lab=vss}
T {Reference filter, bypassed in reset} 40 740 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 200 900 0 1 {name=R1 w=1e-6 l=150e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {200 k, 10 kHz with C1} 185 945 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 900 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {settles C1 within reset} 390 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1020 0 0 {name=C1 model=cap_cmim w=73e-6 l=73e-6 m=10 spiceprefix=X}
T {80 pF, filter pole} 215 1050 0 0 0.2 0.2 {}
N 160 840 380 840 {lab=vddl}
C {lab_pin.sym} 160 840 0 0 {name=l9 lab=vddl}
N 200 870 200 840 {lab=vddl}
N 380 870 380 840 {lab=vddl}
N 380 900 380 870 {lab=vddl}
N 340 900 300 900 {lab=rst_n}
C {lab_pin.sym} 300 900 0 0 {name=l10 lab=rst_n}
N 200 930 200 960 {lab=ref_filt}
N 380 930 380 960 {lab=ref_filt}
N 200 960 380 960 {lab=ref_filt}
N 200 960 200 990 {lab=ref_filt}
N 380 960 480 960 {lab=ref_filt}
C {lab_pin.sym} 480 960 0 1 {name=l11 lab=ref_filt}
N 200 1050 200 1080 {lab=vss}
N 160 1080 200 1080 {lab=vss}
C {lab_pin.sym} 160 1080 0 0 {name=l12 lab=vss}
T {Error amplifier} 840 660 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 800 0 1 {name=M12 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {low Vsg at ss cold} 870 840 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 800 0 0 {name=M13 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {low Vsg at ss cold} 1130 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 1000 0 0 {name=M10 l=4u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {low gm for phase margin, 80 um2} 850 1015 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1000 0 1 {name=M11 l=4u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {low gm for phase margin, 80 um2} 1150 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1130 0 0 {name=M19 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {opens the leg path in sleep} 1030 1170 0 0 0.2 0.2 {}
N 840 740 1920 740 {lab=vin}
C {lab_pin.sym} 840 740 0 0 {name=l13 lab=vin}
N 880 800 880 770 {lab=vin}
N 880 770 880 740 {lab=vin}
N 1120 800 1120 770 {lab=vin}
N 1120 770 1120 740 {lab=vin}
N 920 800 1080 800 {lab=mirror}
N 1000 800 1000 860 {lab=mirror}
N 880 860 1000 860 {lab=mirror}
N 880 830 880 860 {lab=mirror}
N 880 860 880 970 {lab=mirror}
C {lab_wire.sym} 880 920 0 0 {name=l14 lab=mirror}
N 1120 830 1120 900 {lab=gate}
N 1120 900 1120 970 {lab=gate}
N 1120 900 1880 900 {lab=gate}
C {lab_wire.sym} 1260 900 0 0 {name=l15 lab=gate}
N 880 1000 1120 1000 {lab=vss}
C {lab_wire.sym} 1000 1000 0 0 {name=l16 lab=vss}
N 880 1030 880 1070 {lab=tail}
N 1120 1030 1120 1070 {lab=tail}
N 880 1070 1120 1070 {lab=tail}
N 1000 1070 1000 1100 {lab=tail}
C {lab_wire.sym} 940 1070 0 0 {name=l17 lab=tail}
N 840 1000 780 1000 {lab=sense}
C {lab_pin.sym} 780 1000 0 0 {name=l18 lab=sense}
N 1160 1000 1220 1000 {lab=ref_filt}
C {lab_pin.sym} 1220 1000 0 1 {name=l19 lab=ref_filt}
N 960 1130 900 1130 {lab=en_hv}
C {lab_pin.sym} 900 1130 0 0 {name=l20 lab=en_hv}
N 1000 1160 1000 1200 {lab=ibias}
C {lab_pin.sym} 1000 1200 0 0 {name=l21 lab=ibias}
N 1000 1130 1100 1130 {lab=vss}
C {lab_pin.sym} 1100 1130 0 1 {name=l22 lab=vss}
T {Pass device, park and start-up pull-down} 1380 660 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 800 0 1 {name=M15 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds pass gate at vin} 1410 840 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 900 0 0 {name=M14 l=0.4u w=6000u ng=600 m=1 model=sg13_hv_pmos spiceprefix=X}
T {15 mA at 0.36 V dropout, ss -10 C} 1930 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1030 0 0 {name=M18 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.3 mA, off once vcore
nears vddl - Vth} 1730 1070 0 0 0.2 0.2 {}
N 1420 800 1420 770 {lab=vin}
N 1420 770 1420 740 {lab=vin}
N 1420 830 1420 900 {lab=gate}
N 1460 800 1500 800 {lab=en_hv}
C {lab_pin.sym} 1500 800 0 1 {name=l23 lab=en_hv}
N 1920 900 1920 870 {lab=vin}
N 1920 870 1920 740 {lab=vin}
N 1920 930 1920 1300 {lab=vcore}
N 1720 900 1720 1000 {lab=gate}
N 1720 1060 1720 1300 {lab=vcore}
N 1680 1030 1640 1030 {lab=ldo_en}
C {lab_pin.sym} 1640 1030 0 0 {name=l24 lab=ldo_en}
N 1720 1030 1820 1030 {lab=vss}
C {lab_pin.sym} 1820 1030 0 1 {name=l25 lab=vss}
T {Compensation and output capacitor} 1540 1320 0 1 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1130 0 0 {name=C3 model=cap_cmim w=45.5e-6 l=45.5e-6 m=1 spiceprefix=X}
T {3.1 pF, margin against slew rate} 1515 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1230 0 1 {name=R4 w=2e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 k, zero near the output pole} 1535 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1370 0 0 {name=C4 model=cap_cmim w=73e-6 l=73e-6 m=5 spiceprefix=X}
T {40 pF, takes fast kicks,
10 MHz pole at no load} 1575 1410 0 0 0.2 0.2 {}
N 1500 900 1500 1100 {lab=gate}
N 1500 1160 1500 1200 {lab=cc_mid}
C {lab_wire.sym} 1500 1185 0 0 {name=l26 lab=cc_mid}
N 1500 1260 1500 1300 {lab=vcore}
N 1500 1300 2460 1300 {lab=vcore}
C {lab_pin.sym} 2460 1300 0 1 {name=l27 lab=vcore}
N 1560 1300 1560 1340 {lab=vcore}
N 1560 1400 1560 1540 {lab=vss}
T {Bleeder and discharge} 2000 1240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 1420 0 0 {name=M17 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {discharges vcore in 100 ns} 2070 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 1420 0 0 {name=R3 w=2e-6 l=88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {100 uA at 1.2 V} 2265 1420 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 1520 0 0 {name=M16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bleeder off in sleep} 2310 1560 0 0 0.2 0.2 {}
N 2060 1300 2060 1390 {lab=vcore}
N 2020 1420 1980 1420 {lab=en_hv_n}
C {lab_pin.sym} 1980 1420 0 0 {name=l28 lab=en_hv_n}
N 2060 1420 2060 1450 {lab=vss}
N 2060 1450 2060 1600 {lab=vss}
N 2300 1300 2300 1390 {lab=vcore}
N 2300 1450 2300 1490 {lab=bleed}
C {lab_wire.sym} 2300 1475 0 0 {name=l29 lab=bleed}
N 2260 1520 2220 1520 {lab=en_hv}
C {lab_pin.sym} 2220 1520 0 0 {name=l30 lab=en_hv}
N 2300 1520 2300 1550 {lab=vss}
N 2300 1550 2300 1600 {lab=vss}
N 1560 1540 1560 1600 {lab=vss}
N 1520 1600 2300 1600 {lab=vss}
C {lab_pin.sym} 1520 1600 0 0 {name=l31 lab=vss}
T {Wire load} 840 1400 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 900 1500 0 0 {name=C5 model=cparasitic C=100f spiceprefix=X}
T {vcore routing} 915 1535 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 1500 0 0 {name=C6 model=cparasitic C=30f spiceprefix=X}
T {pass gate routing} 1115 1535 0 0 0.2 0.2 {}
N 900 1470 900 1440 {lab=vcore}
C {lab_pin.sym} 900 1440 0 0 {name=l32 lab=vcore}
N 1100 1470 1100 1440 {lab=gate}
C {lab_pin.sym} 1100 1440 0 0 {name=l33 lab=gate}
N 900 1530 900 1560 {lab=vss}
N 1100 1530 1100 1560 {lab=vss}
N 860 1560 1100 1560 {lab=vss}
C {lab_pin.sym} 860 1560 0 0 {name=l34 lab=vss}
