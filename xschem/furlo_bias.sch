v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Furlo switchable bias mirror} -600 -400 0 0 0.6 0.6 {}
C {ipin.sym} -600 -280 0 0 {name=p1 lab=iref}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=vcore}
C {iopin.sym} -600 -240 0 0 {name=p3 lab=vddl}
C {iopin.sym} -600 -220 0 0 {name=p4 lab=vin}
C {iopin.sym} -600 -200 0 0 {name=p5 lab=vss}
C {ipin.sym} -600 -180 0 0 {name=p6 lab=ref_en}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=bias_en}
C {iopin.sym} -600 -140 0 0 {name=p8 lab=tail_p}
C {iopin.sym} -600 -120 0 0 {name=p9 lab=tail_n}
C {iopin.sym} -600 -100 0 0 {name=p10 lab=tail_buf}
C {iopin.sym} -600 -80 0 0 {name=p11 lab=ibias_det}
C {iopin.sym} -600 -60 0 0 {name=p12 lab=ildo}
T {Reference} -160 60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 1 {name=M1 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 uA, long against Vds error} 230 440 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 400 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shunts iref in sleep} -70 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=M3 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {40 uA, twice M1} 450 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 200 0 1 {name=M4 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {40 uA diode} 430 240 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 200 0 0 {name=M5 l=2u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {200 uA, five times M4} 670 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off in sleep} 250 240 0 0 0.2 0.2 {}
N 160 120 660 120 {lab=vddl}
C {lab_pin.sym} 160 120 0 0 {name=l1 lab=vddl}
N 240 170 240 120 {lab=vddl}
N 440 170 440 120 {lab=vddl}
N 660 170 660 120 {lab=vddl}
N 240 200 240 170 {lab=vddl}
N 440 200 440 170 {lab=vddl}
N 660 200 660 170 {lab=vddl}
C {lab_pin.sym} 200 200 0 0 {name=l2 lab=ref_en}
N 480 200 620 200 {lab=mirror_p}
N 560 200 560 260 {lab=mirror_p}
N 240 230 240 260 {lab=mirror_p}
N 240 260 560 260 {lab=mirror_p}
N 440 230 440 260 {lab=mirror_p}
N 440 260 440 370 {lab=mirror_p}
C {lab_wire.sym} 440 320 0 0 {name=l3 lab=mirror_p}
N -160 340 340 340 {lab=iref}
C {lab_pin.sym} -160 340 0 0 {name=l4 lab=iref}
N -80 370 -80 340 {lab=iref}
N 240 370 240 340 {lab=iref}
N 340 400 340 340 {lab=iref}
N 280 400 400 400 {lab=iref}
C {lab_pin.sym} -120 400 0 0 {name=l5 lab=ref_en_b}
N -80 400 -80 430 {lab=vss}
N 240 400 240 430 {lab=vss}
N 440 400 440 430 {lab=vss}
N -80 430 -80 480 {lab=vss}
N 240 430 240 480 {lab=vss}
N 440 430 440 480 {lab=vss}
N -140 480 860 480 {lab=vss}
C {lab_pin.sym} -140 480 0 0 {name=l6 lab=vss}
T {Line driver} 720 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 400 0 0 {name=M7 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {200 uA, thick oxide as the legs,
one det leg} 670 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 300 0 0 {name=M34 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds M7 drain near the leg
drains, 0.33 to 0.38 V} 680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {grounds line in sleep} 870 440 0 0 0.2 0.2 {}
N 660 230 660 270 {lab=line_raw}
N 660 330 660 370 {lab=diode_x}
C {lab_wire.sym} 660 350 0 0 {name=l90 lab=diode_x}
N 660 300 700 300 {lab=vss}
C {lab_pin.sym} 700 300 0 1 {name=l91 lab=vss}
N 620 300 600 300 {lab=line_raw}
N 620 400 600 400 {lab=line_raw}
N 600 400 600 250 {lab=line_raw}
N 600 250 660 250 {lab=line_raw}
N 660 250 760 250 {lab=line_raw}
N 760 250 760 340 {lab=line_raw}
N 760 340 1260 340 {lab=line_raw}
C {lab_wire.sym} 780 340 0 0 {name=l7 lab=line_raw}
N 860 370 860 340 {lab=line_raw}
C {lab_pin.sym} 820 400 0 0 {name=l8 lab=ref_en_b}
N 660 400 660 430 {lab=vss}
N 860 400 860 430 {lab=vss}
N 660 430 660 480 {lab=vss}
N 860 430 860 480 {lab=vss}
T {Line filter} 1000 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=M9 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wake bypass, NMOS half, 40 um
to drain the kick before release} 1070 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 250 0 0 {name=M35 l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half: at ss_cold the line
sits at 0.8 V and M9 alone is off} 1110 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 220 0 1 {name=l92 lab=line}
C {lab_pin.sym} 1020 250 0 0 {name=l93 lab=bypass_b}
N 1060 250 1100 250 {lab=vddl}
C {lab_pin.sym} 1100 250 0 1 {name=l94 lab=vddl}
N 1060 280 1060 340 {lab=line_raw}
C {sg13g2_pr/rhigh.sym} 1260 400 0 0 {name=R1 w=0.5e-6 l=370e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {1.2 Mohm, 1.2 kHz with C1: low enough that
the bypass switches' pA leave under 0.1 mV} 1275 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 560 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {grounds line in sleep, thick
oxide for pA of leakage awake} 1170 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 560 0 0 {name=M33 l=0.13u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {a third of M9, takes back its charge,
which goes mostly to the line_raw side} 1490 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 530 0 0 {name=C1 model=cap_cmim w=73e-6 l=73e-6 m=12 spiceprefix=X}
T {96 pF, 1.7 nV at 100 kHz with R1} 1695 575 0 0 0.2 0.2 {}
N 1060 370 1060 340 {lab=line_raw}
N 1260 370 1260 340 {lab=line_raw}
C {lab_pin.sym} 1020 400 0 0 {name=l9 lab=bypass}
N 1060 400 1160 400 {lab=vss}
C {lab_pin.sym} 1160 400 0 1 {name=l10 lab=vss}
N 1060 430 1060 470 {lab=line}
N 1260 430 1260 470 {lab=line}
N 1060 470 1800 470 {lab=line}
C {lab_pin.sym} 1800 470 0 1 {name=l11 lab=line}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 560 0 0 {name=M36 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half of M35, takes back
its charge at release} 1840 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 560 0 0 {name=l95 lab=bypass}
N 1780 530 1780 470 {lab=line}
N 1780 590 1820 590 {lab=line}
N 1820 590 1820 470 {lab=line}
N 1820 470 1800 470 {lab=line}
C {lab_pin.sym} 1780 560 0 1 {name=l96 lab=vddl}
N 1160 470 1160 530 {lab=line}
C {lab_pin.sym} 1120 560 0 0 {name=l12 lab=ref_en_b}
N 1160 560 1160 590 {lab=vss}
N 1160 590 1160 620 {lab=vss}
N 1480 470 1480 530 {lab=line}
N 1480 590 1480 600 {lab=line}
N 1480 600 1600 600 {lab=line}
N 1600 600 1600 470 {lab=line}
C {lab_pin.sym} 1440 560 0 0 {name=l13 lab=bypass_b}
N 1480 560 1540 560 {lab=vss}
C {lab_pin.sym} 1540 560 0 1 {name=l14 lab=vss}
N 1680 470 1680 500 {lab=line}
N 1680 560 1680 620 {lab=vss}
N 1160 620 1680 620 {lab=vss}
C {lab_pin.sym} 1160 620 0 0 {name=l15 lab=vss}
T {Bypass control} 100 860 0 0 0.4 0.4 {}
T {The bypass opens on release, 97 to 141 ns after bias_en. The leg drains move
while the oscillation grows, 8 to 50 ns after bias_en, and the diode takes that
kick back off the line before the bypass opens.} 100 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=M11P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} 230 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=M12P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} 230 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1220 0 0 {name=M11N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 230 1258 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1220 0 0 {name=M12N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 430 1258 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=M13P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} 630 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1220 0 0 {name=M13N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 630 1258 0 0 0.2 0.2 {}
N 160 940 620 940 {lab=vddl}
C {lab_pin.sym} 160 940 0 0 {name=l16 lab=vddl}
N 220 970 220 940 {lab=vddl}
N 220 1000 220 970 {lab=vddl}
C {lab_pin.sym} 180 1000 0 0 {name=l17 lab=ref_en_b}
N 220 1030 220 1070 {lab=nor_mid}
C {lab_wire.sym} 220 1060 0 0 {name=l18 lab=nor_mid}
C {lab_pin.sym} 180 1100 0 0 {name=l19 lab=release}
N 220 1100 330 1100 {lab=vddl}
N 330 1100 330 940 {lab=vddl}
N 220 1130 220 1190 {lab=bypass}
N 220 1160 560 1160 {lab=bypass}
N 420 1160 420 1190 {lab=bypass}
C {lab_wire.sym} 500 1160 0 0 {name=l20 lab=bypass}
C {lab_pin.sym} 180 1220 0 0 {name=l21 lab=ref_en_b}
C {lab_pin.sym} 380 1220 0 0 {name=l22 lab=release}
N 620 1070 620 940 {lab=vddl}
N 620 1100 620 1070 {lab=vddl}
N 580 1100 560 1100 {lab=bypass}
N 560 1100 560 1220 {lab=bypass}
N 560 1220 580 1220 {lab=bypass}
N 620 1130 620 1190 {lab=bypass_b}
N 620 1160 760 1160 {lab=bypass_b}
C {lab_pin.sym} 760 1160 0 1 {name=l23 lab=bypass_b}
N 220 1220 220 1250 {lab=vss}
N 420 1220 420 1250 {lab=vss}
N 620 1220 620 1250 {lab=vss}
N 220 1250 220 1280 {lab=vss}
N 420 1250 420 1280 {lab=vss}
N 620 1250 620 1280 {lab=vss}
N 160 1280 620 1280 {lab=vss}
C {lab_pin.sym} 160 1280 0 0 {name=l24 lab=vss}
T {Enables} 1160 860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M15P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} 1230 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1140 0 0 {name=M15N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 1230 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1000 0 0 {name=M16P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} 1670 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1140 0 0 {name=M16N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 1670 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 1000 0 0 {name=M17P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the NMOS, even edges} 1890 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1140 0 0 {name=M17N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {steering gates, 2 pF} 1890 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 1000 0 0 {name=M18P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the NMOS, even edges} 2170 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 1140 0 0 {name=M18N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {steering gates, 2 pF} 2170 1180 0 0 0.2 0.2 {}
N 1200 940 2160 940 {lab=vddl}
C {lab_pin.sym} 1200 940 0 0 {name=l25 lab=vddl}
N 1220 970 1220 940 {lab=vddl}
N 1660 970 1660 940 {lab=vddl}
N 1880 970 1880 940 {lab=vddl}
N 2160 970 2160 940 {lab=vddl}
N 1220 1000 1220 970 {lab=vddl}
N 1660 1000 1660 970 {lab=vddl}
N 1880 1000 1880 970 {lab=vddl}
N 2160 1000 2160 970 {lab=vddl}
N 1180 1000 1160 1000 {lab=ref_en}
N 1160 1000 1160 1140 {lab=ref_en}
N 1160 1140 1180 1140 {lab=ref_en}
N 1160 1070 1100 1070 {lab=ref_en}
C {lab_pin.sym} 1100 1070 0 0 {name=l26 lab=ref_en}
N 1220 1030 1220 1070 {lab=ref_en_b}
N 1220 1070 1220 1110 {lab=ref_en_b}
N 1220 1070 1320 1070 {lab=ref_en_b}
C {lab_pin.sym} 1320 1070 0 1 {name=l27 lab=ref_en_b}
N 1620 1000 1600 1000 {lab=bias_en}
N 1600 1000 1600 1140 {lab=bias_en}
N 1600 1140 1620 1140 {lab=bias_en}
N 1600 1070 1540 1070 {lab=bias_en}
C {lab_pin.sym} 1540 1070 0 0 {name=l28 lab=bias_en}
N 1660 1030 1660 1070 {lab=steer_x}
N 1660 1070 1660 1110 {lab=steer_x}
N 1660 1070 1820 1070 {lab=steer_x}
C {lab_wire.sym} 1780 1070 0 0 {name=l29 lab=steer_x}
N 1840 1000 1820 1000 {lab=steer_x}
N 1820 1000 1820 1140 {lab=steer_x}
N 1820 1140 1840 1140 {lab=steer_x}
N 1880 1030 1880 1070 {lab=steer}
N 1880 1070 1880 1110 {lab=steer}
N 1880 1070 2100 1070 {lab=steer}
C {lab_wire.sym} 2060 1070 0 0 {name=l30 lab=steer}
N 2120 1000 2100 1000 {lab=steer}
N 2100 1000 2100 1140 {lab=steer}
N 2100 1140 2120 1140 {lab=steer}
N 2160 1030 2160 1070 {lab=steer_b}
N 2160 1070 2160 1110 {lab=steer_b}
N 2160 1070 2260 1070 {lab=steer_b}
C {lab_pin.sym} 2260 1070 0 1 {name=l31 lab=steer_b}
N 1220 1140 1220 1170 {lab=vss}
N 1660 1140 1660 1170 {lab=vss}
N 1880 1140 1880 1170 {lab=vss}
N 2160 1140 2160 1170 {lab=vss}
N 1220 1170 1220 1280 {lab=vss}
N 1660 1170 1660 1280 {lab=vss}
N 1880 1170 1880 1280 {lab=vss}
N 2160 1170 2160 1280 {lab=vss}
N 1200 1280 2160 1280 {lab=vss}
C {lab_pin.sym} 1200 1280 0 0 {name=l32 lab=vss}
T {Dummy base bias} 2500 860 0 0 0.4 0.4 {}
T {Release delay} 2900 860 0 0 0.4 0.4 {}
C {lab_pin.sym} 2960 980 0 0 {name=l97 lab=bias_en}
N 2960 980 2960 1000 {lab=bias_en}
C {sg13g2_pr/rppd.sym} 2960 1030 0 0 {name=R5 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
T {120 kohm in four folds, rppd
for a steadier delay than rhigh} 2945 1010 0 1 0.2 0.2 {}
N 2960 1060 2960 1150 {lab=release_rc}
C {lab_wire.sym} 2960 1120 0 0 {name=l98 lab=release_rc}
C {sg13g2_pr/cap_cmim.sym} 2960 1180 0 0 {name=C13 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
T {0.9 pF, release 97 to 141 ns
after bias_en} 2945 1170 0 1 0.2 0.2 {}
N 2960 1210 2960 1260 {lab=vss}
N 2960 1100 3040 1100 {lab=release_rc}
C {sg13g2_pr/sg13_lv_pmos.sym} 3060 1040 0 0 {name=M37P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} 3090 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3060 1160 0 0 {name=M37N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {thick oxide, off in sleep} 3090 1200 0 0 0.2 0.2 {}
N 3040 1040 3040 1160 {lab=release_rc}
N 3080 1070 3080 1130 {lab=release_x}
N 3080 1100 3160 1100 {lab=release_x}
C {lab_wire.sym} 3120 1100 0 0 {name=l99 lab=release_x}
C {sg13g2_pr/sg13_hv_pmos.sym} 3180 1040 0 0 {name=M38P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {thick oxide, off in sleep} 3210 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 1160 0 0 {name=M38N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 3210 1200 0 0 0.2 0.2 {}
N 3160 1040 3160 1160 {lab=release_x}
N 3200 1070 3200 1130 {lab=release}
N 3200 1100 3300 1100 {lab=release}
C {lab_pin.sym} 3300 1100 0 1 {name=l100 lab=release}
N 3080 980 3300 980 {lab=vddl}
C {lab_pin.sym} 3300 980 0 1 {name=l101 lab=vddl}
N 3080 1010 3080 980 {lab=vddl}
N 3080 1040 3110 1040 {lab=vddl}
N 3110 1040 3110 980 {lab=vddl}
N 3200 1010 3200 980 {lab=vddl}
N 3200 1040 3230 1040 {lab=vddl}
N 3230 1040 3230 980 {lab=vddl}
N 2960 1260 3300 1260 {lab=vss}
C {lab_pin.sym} 3300 1260 0 1 {name=l102 lab=vss}
N 3080 1190 3080 1260 {lab=vss}
N 3080 1160 3110 1160 {lab=vss}
N 3110 1160 3110 1260 {lab=vss}
N 3200 1190 3200 1260 {lab=vss}
N 3200 1160 3230 1160 {lab=vss}
N 3230 1160 3230 1260 {lab=vss}
C {sg13g2_pr/rppd.sym} 2700 1030 0 0 {name=R3 w=1e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {ratio 0.976, as the buffer} 2670 1010 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 1150 0 0 {name=R4 w=1e-6 l=160e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {28 uA divider} 2715 1195 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2580 1150 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {1.3 pF tap decoupling} 2570 1130 0 1 0.2 0.2 {}
N 2700 1000 2700 970 {lab=vcore}
C {lab_pin.sym} 2700 970 0 0 {name=l33 lab=vcore}
N 2700 1060 2700 1120 {lab=dummy_bias}
N 2580 1090 2700 1090 {lab=dummy_bias}
N 2580 1090 2580 1120 {lab=dummy_bias}
N 2580 1090 2520 1090 {lab=dummy_bias}
C {lab_pin.sym} 2520 1090 0 0 {name=l34 lab=dummy_bias}
N 2580 1180 2580 1220 {lab=vss}
N 2700 1180 2700 1220 {lab=vss}
N 2540 1220 2700 1220 {lab=vss}
C {lab_pin.sym} 2540 1220 0 0 {name=l35 lab=vss}
T {Steered legs} 40 1420 0 0 0.4 0.4 {}
N 340 1500 2000 1500 {lab=vcore}
C {lab_pin.sym} 340 1500 0 0 {name=l36 lab=vcore}
N 40 1950 2220 1950 {lab=line}
C {lab_pin.sym} 40 1950 0 0 {name=l37 lab=line}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1700 0 0 {name=M20 l=0.13u w=140u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
T {25 mV at 2 mA, ss} 130 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1700 0 1 {name=M21 l=0.13u w=140u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as the main switch} 370 1740 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 230 1850 0 0 {name=M19 l=0.45u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2 mA, thick oxide: no gate current
through R1; 5 uA/um, since a wider
leg loads the emitter with more loss} 260 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 1580 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
T {dummy emitter like the load} 390 1615 0 0 0.2 0.2 {}
N 120 1670 120 1540 {lab=tail_p}
C {lab_pin.sym} 120 1540 0 0 {name=l38 lab=tail_p}
C {sg13g2_pr/cap_cmim.sym} 60 1600 0 0 {name=C14 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
T {0.17 pF: with the leg, the 0.69 pF
the emitter divider was sized for} 45 1590 0 1 0.2 0.2 {}
N 60 1570 60 1560 {lab=tail_p}
N 60 1560 120 1560 {lab=tail_p}
N 60 1630 60 1650 {lab=vss}
C {lab_pin.sym} 60 1650 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 80 1700 0 0 {name=l39 lab=steer}
C {lab_pin.sym} 420 1700 0 1 {name=l40 lab=steer_b}
N 120 1700 380 1700 {lab=vss}
C {lab_wire.sym} 250 1700 0 0 {name=l41 lab=vss}
N 120 1730 120 1760 {lab=tail_p_leg}
N 380 1730 380 1760 {lab=tail_p_leg}
N 120 1760 380 1760 {lab=tail_p_leg}
N 250 1760 250 1820 {lab=tail_p_leg}
C {lab_wire.sym} 250 1800 0 0 {name=l42 lab=tail_p_leg}
N 250 1850 250 1880 {lab=vss}
N 250 1880 250 1910 {lab=vss}
C {lab_pin.sym} 250 1910 0 0 {name=l43 lab=vss}
N 190 1950 190 1850 {lab=line}
N 190 1850 210 1850 {lab=line}
N 380 1610 380 1670 {lab=tail_p_dummy}
C {lab_wire.sym} 380 1650 0 0 {name=l44 lab=tail_p_dummy}
C {lab_pin.sym} 340 1580 0 0 {name=l45 lab=dummy_bias}
N 380 1580 460 1580 {lab=vss}
C {lab_pin.sym} 460 1580 0 1 {name=l46 lab=vss}
N 380 1550 380 1500 {lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1700 0 0 {name=M23 l=0.13u w=140u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
T {25 mV at 2 mA, ss} 670 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1700 0 1 {name=M24 l=0.13u w=140u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as the main switch} 910 1740 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 770 1850 0 0 {name=M22 l=0.45u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2 mA, thick oxide: no gate current
through R1; 5 uA/um, since a wider
leg loads the emitter with more loss} 800 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 1580 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
T {dummy emitter like the load} 930 1615 0 0 0.2 0.2 {}
N 660 1670 660 1540 {lab=tail_n}
C {lab_pin.sym} 660 1540 0 0 {name=l47 lab=tail_n}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=C15 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
T {as C14} 585 1590 0 1 0.2 0.2 {}
N 600 1570 600 1560 {lab=tail_n}
N 600 1560 660 1560 {lab=tail_n}
N 600 1630 600 1650 {lab=vss}
C {lab_pin.sym} 600 1650 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 620 1700 0 0 {name=l48 lab=steer}
C {lab_pin.sym} 960 1700 0 1 {name=l49 lab=steer_b}
N 660 1700 920 1700 {lab=vss}
C {lab_wire.sym} 790 1700 0 0 {name=l50 lab=vss}
N 660 1730 660 1760 {lab=tail_n_leg}
N 920 1730 920 1760 {lab=tail_n_leg}
N 660 1760 920 1760 {lab=tail_n_leg}
N 790 1760 790 1820 {lab=tail_n_leg}
C {lab_wire.sym} 790 1800 0 0 {name=l51 lab=tail_n_leg}
N 790 1850 790 1880 {lab=vss}
N 790 1880 790 1910 {lab=vss}
C {lab_pin.sym} 790 1910 0 0 {name=l52 lab=vss}
N 730 1950 730 1850 {lab=line}
N 730 1850 750 1850 {lab=line}
N 920 1610 920 1670 {lab=tail_n_dummy}
C {lab_wire.sym} 920 1650 0 0 {name=l53 lab=tail_n_dummy}
C {lab_pin.sym} 880 1580 0 0 {name=l54 lab=dummy_bias}
N 920 1580 1000 1580 {lab=vss}
C {lab_pin.sym} 1000 1580 0 1 {name=l55 lab=vss}
N 920 1550 920 1500 {lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1700 0 0 {name=M26 l=0.13u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {25 mV at 6 mA, ss} 1210 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1700 0 1 {name=M27 l=0.13u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as the main switch} 1450 1740 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1310 1850 0 0 {name=M25 l=0.45u w=1200u ng=120 m=1 model=sg13_hv_nmos spiceprefix=X}
T {6 mA, thick oxide} 1340 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 1580 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=8}
T {dummy emitter like the load} 1470 1615 0 0 0.2 0.2 {}
N 1200 1670 1200 1540 {lab=tail_buf}
C {lab_pin.sym} 1200 1540 0 0 {name=l56 lab=tail_buf}
C {lab_pin.sym} 1160 1700 0 0 {name=l57 lab=steer}
C {lab_pin.sym} 1500 1700 0 1 {name=l58 lab=steer_b}
N 1200 1700 1460 1700 {lab=vss}
C {lab_wire.sym} 1330 1700 0 0 {name=l59 lab=vss}
N 1200 1730 1200 1760 {lab=tail_buf_leg}
N 1460 1730 1460 1760 {lab=tail_buf_leg}
N 1200 1760 1460 1760 {lab=tail_buf_leg}
N 1330 1760 1330 1820 {lab=tail_buf_leg}
C {lab_wire.sym} 1330 1800 0 0 {name=l60 lab=tail_buf_leg}
N 1330 1850 1330 1880 {lab=vss}
N 1330 1880 1330 1910 {lab=vss}
C {lab_pin.sym} 1330 1910 0 0 {name=l61 lab=vss}
N 1270 1950 1270 1850 {lab=line}
N 1270 1850 1290 1850 {lab=line}
N 1460 1610 1460 1670 {lab=tail_buf_dummy}
C {lab_wire.sym} 1460 1650 0 0 {name=l62 lab=tail_buf_dummy}
C {lab_pin.sym} 1420 1580 0 0 {name=l63 lab=dummy_bias}
N 1460 1580 1540 1580 {lab=vss}
C {lab_pin.sym} 1540 1580 0 1 {name=l64 lab=vss}
N 1460 1550 1460 1500 {lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 1700 0 0 {name=M29 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small drop at 0.2 mA} 1750 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1700 0 1 {name=M30 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as the main switch} 1990 1740 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1850 1850 0 0 {name=M28 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.2 mA, thick oxide} 1880 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1980 1580 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
T {dummy emitter like the load} 2010 1615 0 0 0.2 0.2 {}
N 1740 1670 1740 1540 {lab=ibias_det}
C {lab_pin.sym} 1740 1540 0 0 {name=l65 lab=ibias_det}
C {lab_pin.sym} 1700 1700 0 0 {name=l66 lab=steer}
C {lab_pin.sym} 2040 1700 0 1 {name=l67 lab=steer_b}
N 1740 1700 2000 1700 {lab=vss}
C {lab_wire.sym} 1870 1700 0 0 {name=l68 lab=vss}
N 1740 1730 1740 1760 {lab=ibias_det_leg}
N 2000 1730 2000 1760 {lab=ibias_det_leg}
N 1740 1760 2000 1760 {lab=ibias_det_leg}
N 1870 1760 1870 1820 {lab=ibias_det_leg}
C {lab_wire.sym} 1870 1800 0 0 {name=l69 lab=ibias_det_leg}
N 1870 1850 1870 1880 {lab=vss}
N 1870 1880 1870 1910 {lab=vss}
C {lab_pin.sym} 1870 1910 0 0 {name=l70 lab=vss}
N 1810 1950 1810 1850 {lab=line}
N 1810 1850 1830 1850 {lab=line}
N 2000 1610 2000 1670 {lab=ibias_det_dummy}
C {lab_wire.sym} 2000 1650 0 0 {name=l71 lab=ibias_det_dummy}
C {lab_pin.sym} 1960 1580 0 0 {name=l72 lab=dummy_bias}
N 2000 1580 2080 1580 {lab=vss}
C {lab_pin.sym} 2080 1580 0 1 {name=l73 lab=vss}
N 2000 1550 2000 1500 {lab=vcore}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 1700 0 0 {name=M32 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {low drop at 0.17 V} 2290 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 1850 0 0 {name=M31 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {40 uA OTA tail, thick oxide} 2290 1890 0 0 0.2 0.2 {}
N 2280 1670 2280 1540 {lab=ildo}
C {lab_pin.sym} 2280 1540 0 0 {name=l74 lab=ildo}
C {lab_pin.sym} 2240 1700 0 0 {name=l75 lab=ref_en}
N 2280 1700 2380 1700 {lab=vss}
C {lab_pin.sym} 2380 1700 0 1 {name=l76 lab=vss}
N 2280 1730 2280 1820 {lab=ildo_leg}
C {lab_wire.sym} 2280 1790 0 0 {name=l77 lab=ildo_leg}
N 2280 1850 2280 1880 {lab=vss}
N 2280 1880 2280 1910 {lab=vss}
C {lab_pin.sym} 2280 1910 0 0 {name=l78 lab=vss}
N 2220 1950 2220 1850 {lab=line}
N 2220 1850 2240 1850 {lab=line}
T {Wire load} 40 2030 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 100 2150 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
T {pin run} 115 2185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 280 2150 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
T {driver node} 295 2185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 2150 0 0 {name=C5 model=cparasitic C=30f spiceprefix=X}
T {gate line across the legs} 475 2185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 2150 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
T {steering run} 655 2185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 820 2150 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
T {steering run} 835 2185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2150 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
T {tail run} 1015 2185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1180 2150 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
T {tail run} 1195 2185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 2150 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
T {tail run} 1375 2185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1540 2150 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
T {detector run} 1555 2185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 2150 0 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
T {run to the LDO} 1735 2185 0 0 0.2 0.2 {}
N 100 2120 100 2090 {lab=iref}
C {lab_pin.sym} 100 2090 0 0 {name=l79 lab=iref}
N 280 2120 280 2090 {lab=line_raw}
C {lab_pin.sym} 280 2090 0 0 {name=l80 lab=line_raw}
N 460 2120 460 2090 {lab=line}
C {lab_pin.sym} 460 2090 0 0 {name=l81 lab=line}
N 640 2120 640 2090 {lab=steer}
C {lab_pin.sym} 640 2090 0 0 {name=l82 lab=steer}
N 820 2120 820 2090 {lab=steer_b}
C {lab_pin.sym} 820 2090 0 0 {name=l83 lab=steer_b}
N 1000 2120 1000 2090 {lab=tail_p}
C {lab_pin.sym} 1000 2090 0 0 {name=l84 lab=tail_p}
N 1180 2120 1180 2090 {lab=tail_n}
C {lab_pin.sym} 1180 2090 0 0 {name=l85 lab=tail_n}
N 1360 2120 1360 2090 {lab=tail_buf}
C {lab_pin.sym} 1360 2090 0 0 {name=l86 lab=tail_buf}
N 1540 2120 1540 2090 {lab=ibias_det}
C {lab_pin.sym} 1540 2090 0 0 {name=l87 lab=ibias_det}
N 1720 2120 1720 2090 {lab=ildo}
C {lab_pin.sym} 1720 2090 0 0 {name=l88 lab=ildo}
N 100 2180 100 2210 {lab=vss}
N 280 2180 280 2210 {lab=vss}
N 460 2180 460 2210 {lab=vss}
N 640 2180 640 2210 {lab=vss}
N 820 2180 820 2210 {lab=vss}
N 1000 2180 1000 2210 {lab=vss}
N 1180 2180 1180 2210 {lab=vss}
N 1360 2180 1360 2210 {lab=vss}
N 1540 2180 1540 2210 {lab=vss}
N 1720 2180 1720 2210 {lab=vss}
N 40 2210 1720 2210 {lab=vss}
C {lab_pin.sym} 40 2210 0 0 {name=l89 lab=vss}
