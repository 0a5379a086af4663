v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {furlo LDO} -400 -900 0 0 0.5 0.5 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 -780 0 0 {name=p2 lab=vddl}
C {iopin.sym} -400 -760 0 0 {name=p3 lab=vss}
C {iopin.sym} -400 -740 0 0 {name=p4 lab=vcore}
C {ipin.sym} -400 -720 0 0 {name=p5 lab=sense}
C {ipin.sym} -400 -700 0 0 {name=p6 lab=ldo_en}
C {ipin.sym} -400 -680 0 0 {name=p7 lab=rst_n}
C {iopin.sym} -400 -660 0 0 {name=p8 lab=ibias}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L, sleep leakage} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ldo_en_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ldo_en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vddl}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long L, sleep leakage} 240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=ldo_en_n}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ldo_en}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {beats M5 at 1.14 V drive} 440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=en_hv_n}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ldo_en}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {beats M6 at 1.14 V drive} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=en_hv}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=ldo_en_n}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M5 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak latch load} 840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=vin}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=en_hv}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=en_hv_n}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M6 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak latch load} 1040 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=vin}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=en_hv_n}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=en_hv}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vin}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=R1 w=1e-6 l=150e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {200 k, 10 kHz with C1} 1240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 1 {name=l25 lab=vddl}
C {lab_pin.sym} 1200 30 0 1 {name=l26 lab=ref_filt}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C1 model=cap_cmim w=73e-6 l=73e-6 m=10 spiceprefix=X}
T {80 pF, filter pole} 1440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -30 0 1 {name=l27 lab=ref_filt}
C {lab_pin.sym} 1400 30 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {settles C1 within reset} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l29 lab=vddl}
C {lab_pin.sym} -20 200 0 0 {name=l30 lab=rst_n}
C {lab_pin.sym} 20 230 0 1 {name=l31 lab=ref_filt}
C {lab_pin.sym} 20 200 0 1 {name=l32 lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M10 l=4u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {low gm for phase margin, 80 um2} 240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 170 0 1 {name=l33 lab=mirror}
C {lab_pin.sym} 180 200 0 0 {name=l34 lab=sense}
C {lab_pin.sym} 220 230 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 220 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M11 l=4u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {low gm for phase margin, 80 um2} 440 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 1 {name=l37 lab=gate}
C {lab_pin.sym} 380 200 0 0 {name=l38 lab=ref_filt}
C {lab_pin.sym} 420 230 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 420 200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M19 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {opens the leg path in sleep} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 170 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=en_hv}
C {lab_pin.sym} 620 230 0 1 {name=l43 lab=ibias}
C {lab_pin.sym} 620 200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=M12 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {low Vsg at ss cold} 840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 170 0 1 {name=l45 lab=vin}
C {lab_pin.sym} 780 200 0 0 {name=l46 lab=mirror}
C {lab_pin.sym} 820 230 0 1 {name=l47 lab=mirror}
C {lab_pin.sym} 820 200 0 1 {name=l48 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=M13 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {low Vsg at ss cold} 1040 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 170 0 1 {name=l49 lab=vin}
C {lab_pin.sym} 980 200 0 0 {name=l50 lab=mirror}
C {lab_pin.sym} 1020 230 0 1 {name=l51 lab=gate}
C {lab_pin.sym} 1020 200 0 1 {name=l52 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=M14 l=0.4u w=6000u ng=600 m=1 model=sg13_hv_pmos spiceprefix=X}
T {15 mA at 0.36 V dropout, ss -10 C} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 170 0 1 {name=l53 lab=vin}
C {lab_pin.sym} 1180 200 0 0 {name=l54 lab=gate}
C {lab_pin.sym} 1220 230 0 1 {name=l55 lab=vcore}
C {lab_pin.sym} 1220 200 0 1 {name=l56 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=M15 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds pass gate at vin} 1440 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 170 0 1 {name=l57 lab=vin}
C {lab_pin.sym} 1380 200 0 0 {name=l58 lab=en_hv}
C {lab_pin.sym} 1420 230 0 1 {name=l59 lab=gate}
C {lab_pin.sym} 1420 200 0 1 {name=l60 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M18 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.3 mA, off once vcore nears vddl - Vth} 40 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l61 lab=gate}
C {lab_pin.sym} -20 400 0 0 {name=l62 lab=ldo_en}
C {lab_pin.sym} 20 430 0 1 {name=l63 lab=vcore}
C {lab_pin.sym} 20 400 0 1 {name=l64 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=C3 model=cap_cmim w=45.5e-6 l=45.5e-6 m=1 spiceprefix=X}
T {3.1 pF, margin against slew rate} 240 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 370 0 1 {name=l65 lab=gate}
C {lab_pin.sym} 200 430 0 1 {name=l66 lab=cc_mid}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C4 model=cap_cmim w=73e-6 l=73e-6 m=5 spiceprefix=X}
T {40 pF, takes fast kicks, 10 MHz pole at no load} 440 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 370 0 1 {name=l67 lab=vcore}
C {lab_pin.sym} 400 430 0 1 {name=l68 lab=vss}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=R3 w=2e-6 l=88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {100 uA at 1.2 V} 640 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 370 0 1 {name=l69 lab=vcore}
C {lab_pin.sym} 600 430 0 1 {name=l70 lab=bleed}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=M16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bleeder off in sleep} 840 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 370 0 1 {name=l71 lab=bleed}
C {lab_pin.sym} 780 400 0 0 {name=l72 lab=en_hv}
C {lab_pin.sym} 820 430 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=M17 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {discharges vcore in 100 ns} 1040 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 370 0 1 {name=l75 lab=vcore}
C {lab_pin.sym} 980 400 0 0 {name=l76 lab=en_hv_n}
C {lab_pin.sym} 1020 430 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=C5 model=cparasitic C=100f spiceprefix=X}
T {vcore routing} 1240 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 370 0 1 {name=l79 lab=vcore}
C {lab_pin.sym} 1200 430 0 1 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 400 0 0 {name=C6 model=cparasitic C=30f spiceprefix=X}
T {pass gate routing} 1440 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 370 0 1 {name=l81 lab=gate}
C {lab_pin.sym} 1400 430 0 1 {name=l82 lab=vss}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R4 w=2e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 k, zero near the output pole} 40 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 1 {name=l83 lab=cc_mid}
C {lab_pin.sym} 0 630 0 1 {name=l84 lab=vcore}
