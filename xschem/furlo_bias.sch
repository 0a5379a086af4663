v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1600 -1200 0 0 {name=p1 lab=iref}
T {20 uA, long for Vds match} -1155 -765 0 0 0.2 0.2 {}
T {40 uA, long for Vds match} -955 -765 0 0 0.2 0.2 {}
T {40 uA diode} -955 -965 0 0 0.2 0.2 {}
T {56 uA, replica plus shift} -855 -965 0 0 0.2 0.2 {}
T {10 uA shift current} -1055 -965 0 0 0.2 0.2 {}
T {46 uA replica leg} -855 -765 0 0 0.2 0.2 {}
T {emitter replica} -755 -665 0 0 0.2 0.2 {}
T {0.45 V shift at 10 uA} -655 -1065 0 0 0.2 0.2 {}
T {wake charge, off at rest} -555 -1065 0 0 0.2 0.2 {}
T {6 pF, loop phase margin} -355 -1165 0 0 0.2 0.2 {}
T {replica base at 0.91 of vddl} -155 -1165 0 0 0.2 0.2 {}
T {1.1 Mohm, about 7 kHz with leg gates} -655 -865 0 0 0.2 0.2 {}
T {wake bypass} -555 -865 0 0 0.2 0.2 {}
T {bypass held about 2 us} -355 -965 0 0 0.2 0.2 {}
T {2 pF timer} -255 -965 0 0 0.2 0.2 {}
T {steering gates, 2 pF} 245 -965 0 0 0.2 0.2 {}
T {steering gates, 2 pF} 345 -965 0 0 0.2 0.2 {}
T {ratio 0.974, as the buffer} 445 -865 0 0 0.2 0.2 {}
T {28 uA divider} 545 -865 0 0 0.2 0.2 {}
T {2 mA at 0.13 V Vds} -1155 335 0 0 0.2 0.2 {}
T {25 mV at 2 mA, ss} -1155 135 0 0 0.2 0.2 {}
T {2 mA like a core tail} -1055 -65 0 0 0.2 0.2 {}
T {2 mA at 0.13 V Vds} -855 335 0 0 0.2 0.2 {}
T {6 mA at 0.13 V Vds} -555 335 0 0 0.2 0.2 {}
T {25 mV at 6 mA, ss} -555 135 0 0 0.2 0.2 {}
T {6 mA, two buffer halves} -455 -65 0 0 0.2 0.2 {}
T {0.2 mA} -255 335 0 0 0.2 0.2 {}
T {10 uA OTA tail} 145 335 0 0 0.2 0.2 {}
T {stands off vin} 145 135 0 0 0.2 0.2 {}
T {Reference and sleep shunt} -1240 -700 0 0 0.3 0.3 {}
T {Current gain on vddl} -1240 -1320 0 0 0.3 0.3 {}
T {Replica leg} -940 -680 0 0 0.3 0.3 {}
T {Level shift} -740 -1260 0 0 0.3 0.3 {}
T {Replica base bias} -340 -1340 0 0 0.3 0.3 {}
T {Line filter and bypass} -740 -1000 0 0 0.3 0.3 {}
T {Bypass timer} -440 -1180 0 0 0.3 0.3 {}
T {Enable logic} 0 -1180 0 0 0.3 0.3 {}
T {Dummy base bias} 380 -1000 0 0 0.3 0.3 {}
T {Steered legs} -1240 -200 0 0 0.3 0.3 {}
T {OTA tail leg} 80 0 0 0 0.3 0.3 {}
T {Wire load} 380 200 0 0 0.3 0.3 {}
C {iopin.sym} -1600 -1180 0 0 {name=p2 lab=vcore}
C {iopin.sym} -1600 -1160 0 0 {name=p3 lab=vddl}
C {iopin.sym} -1600 -1140 0 0 {name=p4 lab=vin}
C {iopin.sym} -1600 -1120 0 0 {name=p5 lab=vss}
C {ipin.sym} -1600 -1100 0 0 {name=p6 lab=ref_en}
C {ipin.sym} -1600 -1080 0 0 {name=p7 lab=bias_en}
C {iopin.sym} -1600 -1060 0 0 {name=p8 lab=tail_p}
C {iopin.sym} -1600 -1040 0 0 {name=p9 lab=tail_n}
C {iopin.sym} -1600 -1020 0 0 {name=p10 lab=tail_buf}
C {iopin.sym} -1600 -1000 0 0 {name=p11 lab=ibias_det}
C {iopin.sym} -1600 -980 0 0 {name=p12 lab=ildo}
T {Switchable bias mirror} -1600 -1300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -800 0 0 {name=M1 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 -830 0 1 {name=l13 lab=iref}
C {lab_pin.sym} -1220 -800 0 0 {name=l14 lab=iref}
C {lab_pin.sym} -1180 -770 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -1180 -800 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -800 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 -830 0 1 {name=l17 lab=iref}
C {lab_pin.sym} -1120 -800 0 0 {name=l18 lab=ref_en_b}
C {lab_pin.sym} -1080 -770 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -1080 -800 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -800 0 0 {name=M3 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -830 0 1 {name=l21 lab=mirror_p}
C {lab_pin.sym} -1020 -800 0 0 {name=l22 lab=iref}
C {lab_pin.sym} -980 -770 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -980 -800 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -1000 0 0 {name=M4 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -970 0 1 {name=l25 lab=mirror_p}
C {lab_pin.sym} -1020 -1000 0 0 {name=l26 lab=mirror_p}
C {lab_pin.sym} -980 -1030 0 1 {name=l27 lab=vddl}
C {lab_pin.sym} -980 -1000 0 1 {name=l28 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -1000 0 0 {name=M5 l=2u w=21.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -970 0 1 {name=l29 lab=helper}
C {lab_pin.sym} -920 -1000 0 0 {name=l30 lab=mirror_p}
C {lab_pin.sym} -880 -1030 0 1 {name=l31 lab=vddl}
C {lab_pin.sym} -880 -1000 0 1 {name=l32 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -1000 0 0 {name=M44 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 -970 0 1 {name=l33 lab=shift_ref}
C {lab_pin.sym} -1120 -1000 0 0 {name=l34 lab=mirror_p}
C {lab_pin.sym} -1080 -1030 0 1 {name=l35 lab=vddl}
C {lab_pin.sym} -1080 -1000 0 1 {name=l36 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -1200 0 0 {name=M45 l=0.5u w=3.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 -1230 0 1 {name=l37 lab=shift_ref}
C {lab_pin.sym} -1120 -1200 0 0 {name=l38 lab=shift_ref}
C {lab_pin.sym} -1080 -1170 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -1080 -1200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -1000 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -970 0 1 {name=l41 lab=mirror_p}
C {lab_pin.sym} -820 -1000 0 0 {name=l42 lab=ref_en}
C {lab_pin.sym} -780 -1030 0 1 {name=l43 lab=vddl}
C {lab_pin.sym} -780 -1000 0 1 {name=l44 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -800 0 0 {name=M7 l=0.5u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -830 0 1 {name=l45 lab=replica}
C {lab_pin.sym} -920 -800 0 0 {name=l46 lab=line_raw}
C {lab_pin.sym} -880 -770 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -880 -800 0 1 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} -800 -700 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -780 -730 0 1 {name=l49 lab=helper}
C {lab_pin.sym} -820 -700 0 0 {name=l50 lab=replica_bias}
C {lab_pin.sym} -780 -670 0 1 {name=l51 lab=replica}
C {lab_pin.sym} -780 -700 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -800 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -830 0 1 {name=l53 lab=line_raw}
C {lab_pin.sym} -820 -800 0 0 {name=l54 lab=ref_en_b}
C {lab_pin.sym} -780 -770 0 1 {name=l55 lab=vss}
C {lab_pin.sym} -780 -800 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -800 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -830 0 1 {name=l57 lab=helper}
C {lab_pin.sym} -720 -800 0 0 {name=l58 lab=ref_en_b}
C {lab_pin.sym} -680 -770 0 1 {name=l59 lab=vss}
C {lab_pin.sym} -680 -800 0 1 {name=l60 lab=vss}
C {sg13g2_pr/rppd.sym} -700 -1100 0 0 {name=R5 w=0.5e-6 l=87.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -1130 0 0 {name=l61 lab=helper}
C {lab_pin.sym} -700 -1070 0 0 {name=l62 lab=line_raw}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -1100 0 0 {name=M41 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -1130 0 1 {name=l63 lab=vddl}
C {lab_pin.sym} -620 -1100 0 0 {name=l64 lab=helper}
C {lab_pin.sym} -580 -1070 0 1 {name=l65 lab=line_raw}
C {lab_pin.sym} -580 -1100 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -1100 0 0 {name=M42 l=0.5u w=3.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -1130 0 1 {name=l67 lab=line_raw}
C {lab_pin.sym} -520 -1100 0 0 {name=l68 lab=shift_ref}
C {lab_pin.sym} -480 -1070 0 1 {name=l69 lab=vss}
C {lab_pin.sym} -480 -1100 0 1 {name=l70 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 -1200 0 0 {name=C14 model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -1230 0 0 {name=l71 lab=line_raw}
C {lab_pin.sym} -400 -1170 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -1200 0 0 {name=M43 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -1170 0 1 {name=l73 lab=replica_top}
C {lab_pin.sym} -320 -1200 0 0 {name=l74 lab=ref_en_b}
C {lab_pin.sym} -280 -1230 0 1 {name=l75 lab=vddl}
C {lab_pin.sym} -280 -1200 0 1 {name=l76 lab=vddl}
C {sg13g2_pr/rppd.sym} -200 -1200 0 0 {name=R6 w=1e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -1230 0 0 {name=l77 lab=replica_top}
C {lab_pin.sym} -200 -1170 0 0 {name=l78 lab=replica_bias}
C {sg13g2_pr/rppd.sym} -100 -1200 0 0 {name=R7 w=1e-6 l=160e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -1230 0 0 {name=l79 lab=replica_bias}
C {lab_pin.sym} -100 -1170 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -1200 0 0 {name=C15 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -1230 0 0 {name=l81 lab=replica_bias}
C {lab_pin.sym} 0 -1170 0 0 {name=l82 lab=vss}
C {sg13g2_pr/rhigh.sym} -700 -900 0 0 {name=R1 w=0.5e-6 l=370e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -930 0 0 {name=l83 lab=line_raw}
C {lab_pin.sym} -700 -870 0 0 {name=l84 lab=line}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -900 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -930 0 1 {name=l85 lab=line_raw}
C {lab_pin.sym} -620 -900 0 0 {name=l86 lab=bypass}
C {lab_pin.sym} -580 -870 0 1 {name=l87 lab=line}
C {lab_pin.sym} -580 -900 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -900 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -930 0 1 {name=l89 lab=line}
C {lab_pin.sym} -520 -900 0 0 {name=l90 lab=ref_en_b}
C {lab_pin.sym} -480 -870 0 1 {name=l91 lab=vss}
C {lab_pin.sym} -480 -900 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -1100 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -1070 0 1 {name=l93 lab=timer}
C {lab_pin.sym} -420 -1100 0 0 {name=l94 lab=ref_en}
C {lab_pin.sym} -380 -1130 0 1 {name=l95 lab=vddl}
C {lab_pin.sym} -380 -1100 0 1 {name=l96 lab=vddl}
C {sg13g2_pr/rhigh.sym} -400 -1000 0 0 {name=R2 w=0.5e-6 l=320e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -1030 0 0 {name=l97 lab=timer}
C {lab_pin.sym} -400 -970 0 0 {name=l98 lab=timer_low}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -900 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -930 0 1 {name=l99 lab=timer_low}
C {lab_pin.sym} -420 -900 0 0 {name=l100 lab=ref_en}
C {lab_pin.sym} -380 -870 0 1 {name=l101 lab=vss}
C {lab_pin.sym} -380 -900 0 1 {name=l102 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 -1000 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -1030 0 0 {name=l103 lab=timer}
C {lab_pin.sym} -300 -970 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -1000 0 0 {name=M13N l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -1030 0 1 {name=l105 lab=timer_b}
C {lab_pin.sym} -220 -1000 0 0 {name=l106 lab=timer}
C {lab_pin.sym} -180 -970 0 1 {name=l107 lab=vss}
C {lab_pin.sym} -180 -1000 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -1100 0 0 {name=M13P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -1070 0 1 {name=l109 lab=timer_b}
C {lab_pin.sym} -220 -1100 0 0 {name=l110 lab=timer}
C {lab_pin.sym} -180 -1130 0 1 {name=l111 lab=vddl}
C {lab_pin.sym} -180 -1100 0 1 {name=l112 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -1000 0 0 {name=M14N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -1030 0 1 {name=l113 lab=bypass}
C {lab_pin.sym} -120 -1000 0 0 {name=l114 lab=timer_b}
C {lab_pin.sym} -80 -970 0 1 {name=l115 lab=vss}
C {lab_pin.sym} -80 -1000 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -1100 0 0 {name=M14P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -1070 0 1 {name=l117 lab=bypass}
C {lab_pin.sym} -120 -1100 0 0 {name=l118 lab=timer_b}
C {lab_pin.sym} -80 -1130 0 1 {name=l119 lab=vddl}
C {lab_pin.sym} -80 -1100 0 1 {name=l120 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1000 0 0 {name=M15N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 1 {name=l121 lab=ref_en_b}
C {lab_pin.sym} -20 -1000 0 0 {name=l122 lab=ref_en}
C {lab_pin.sym} 20 -970 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 20 -1000 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1100 0 0 {name=M15P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1070 0 1 {name=l125 lab=ref_en_b}
C {lab_pin.sym} -20 -1100 0 0 {name=l126 lab=ref_en}
C {lab_pin.sym} 20 -1130 0 1 {name=l127 lab=vddl}
C {lab_pin.sym} 20 -1100 0 1 {name=l128 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -1000 0 0 {name=M16N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -1030 0 1 {name=l129 lab=steer_x}
C {lab_pin.sym} 80 -1000 0 0 {name=l130 lab=bias_en}
C {lab_pin.sym} 120 -970 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 120 -1000 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -1100 0 0 {name=M16P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -1070 0 1 {name=l133 lab=steer_x}
C {lab_pin.sym} 80 -1100 0 0 {name=l134 lab=bias_en}
C {lab_pin.sym} 120 -1130 0 1 {name=l135 lab=vddl}
C {lab_pin.sym} 120 -1100 0 1 {name=l136 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1000 0 0 {name=M17N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -1030 0 1 {name=l137 lab=steer}
C {lab_pin.sym} 180 -1000 0 0 {name=l138 lab=steer_x}
C {lab_pin.sym} 220 -970 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 220 -1000 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1100 0 0 {name=M17P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -1070 0 1 {name=l141 lab=steer}
C {lab_pin.sym} 180 -1100 0 0 {name=l142 lab=steer_x}
C {lab_pin.sym} 220 -1130 0 1 {name=l143 lab=vddl}
C {lab_pin.sym} 220 -1100 0 1 {name=l144 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1000 0 0 {name=M18N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -1030 0 1 {name=l145 lab=steer_b}
C {lab_pin.sym} 280 -1000 0 0 {name=l146 lab=steer}
C {lab_pin.sym} 320 -970 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 320 -1000 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1100 0 0 {name=M18P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -1070 0 1 {name=l149 lab=steer_b}
C {lab_pin.sym} 280 -1100 0 0 {name=l150 lab=steer}
C {lab_pin.sym} 320 -1130 0 1 {name=l151 lab=vddl}
C {lab_pin.sym} 320 -1100 0 1 {name=l152 lab=vddl}
C {sg13g2_pr/rppd.sym} 400 -900 0 0 {name=R3 w=1e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -930 0 0 {name=l153 lab=vcore}
C {lab_pin.sym} 400 -870 0 0 {name=l154 lab=dummy_bias}
C {sg13g2_pr/rppd.sym} 500 -900 0 0 {name=R4 w=1e-6 l=160e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -930 0 0 {name=l155 lab=dummy_bias}
C {lab_pin.sym} 500 -870 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -900 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -930 0 0 {name=l157 lab=dummy_bias}
C {lab_pin.sym} 600 -870 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 300 0 0 {name=M19 l=0.5u w=650u ng=130 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 270 0 1 {name=l159 lab=tail_p_leg}
C {lab_pin.sym} -1220 300 0 0 {name=l160 lab=line}
C {lab_pin.sym} -1180 330 0 1 {name=l161 lab=vss}
C {lab_pin.sym} -1180 300 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 100 0 0 {name=M20 l=0.13u w=140u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 70 0 1 {name=l163 lab=tail_p}
C {lab_pin.sym} -1220 100 0 0 {name=l164 lab=steer}
C {lab_pin.sym} -1180 130 0 1 {name=l165 lab=tail_p_leg}
C {lab_pin.sym} -1180 100 0 1 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 100 0 0 {name=M21 l=0.13u w=140u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 70 0 1 {name=l167 lab=tail_p_dummy}
C {lab_pin.sym} -1120 100 0 0 {name=l168 lab=steer_b}
C {lab_pin.sym} -1080 130 0 1 {name=l169 lab=tail_p_leg}
C {lab_pin.sym} -1080 100 0 1 {name=l170 lab=vss}
C {sg13g2_pr/npn13G2.sym} -1100 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} -1080 -130 0 1 {name=l171 lab=vcore}
C {lab_pin.sym} -1120 -100 0 0 {name=l172 lab=dummy_bias}
C {lab_pin.sym} -1080 -70 0 1 {name=l173 lab=tail_p_dummy}
C {lab_pin.sym} -1080 -100 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 300 0 0 {name=M22 l=0.5u w=650u ng=130 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 270 0 1 {name=l175 lab=tail_n_leg}
C {lab_pin.sym} -920 300 0 0 {name=l176 lab=line}
C {lab_pin.sym} -880 330 0 1 {name=l177 lab=vss}
C {lab_pin.sym} -880 300 0 1 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 100 0 0 {name=M23 l=0.13u w=140u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 70 0 1 {name=l179 lab=tail_n}
C {lab_pin.sym} -920 100 0 0 {name=l180 lab=steer}
C {lab_pin.sym} -880 130 0 1 {name=l181 lab=tail_n_leg}
C {lab_pin.sym} -880 100 0 1 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 100 0 0 {name=M24 l=0.13u w=140u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 70 0 1 {name=l183 lab=tail_n_dummy}
C {lab_pin.sym} -820 100 0 0 {name=l184 lab=steer_b}
C {lab_pin.sym} -780 130 0 1 {name=l185 lab=tail_n_leg}
C {lab_pin.sym} -780 100 0 1 {name=l186 lab=vss}
C {sg13g2_pr/npn13G2.sym} -800 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} -780 -130 0 1 {name=l187 lab=vcore}
C {lab_pin.sym} -820 -100 0 0 {name=l188 lab=dummy_bias}
C {lab_pin.sym} -780 -70 0 1 {name=l189 lab=tail_n_dummy}
C {lab_pin.sym} -780 -100 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 300 0 0 {name=M25 l=0.5u w=1950u ng=390 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 270 0 1 {name=l191 lab=tail_buf_leg}
C {lab_pin.sym} -620 300 0 0 {name=l192 lab=line}
C {lab_pin.sym} -580 330 0 1 {name=l193 lab=vss}
C {lab_pin.sym} -580 300 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 100 0 0 {name=M26 l=0.13u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 70 0 1 {name=l195 lab=tail_buf}
C {lab_pin.sym} -620 100 0 0 {name=l196 lab=steer}
C {lab_pin.sym} -580 130 0 1 {name=l197 lab=tail_buf_leg}
C {lab_pin.sym} -580 100 0 1 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 100 0 0 {name=M27 l=0.13u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 70 0 1 {name=l199 lab=tail_buf_dummy}
C {lab_pin.sym} -520 100 0 0 {name=l200 lab=steer_b}
C {lab_pin.sym} -480 130 0 1 {name=l201 lab=tail_buf_leg}
C {lab_pin.sym} -480 100 0 1 {name=l202 lab=vss}
C {sg13g2_pr/npn13G2.sym} -500 -100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} -480 -130 0 1 {name=l203 lab=vcore}
C {lab_pin.sym} -520 -100 0 0 {name=l204 lab=dummy_bias}
C {lab_pin.sym} -480 -70 0 1 {name=l205 lab=tail_buf_dummy}
C {lab_pin.sym} -480 -100 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 300 0 0 {name=M28 l=0.5u w=65u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 270 0 1 {name=l207 lab=ibias_det_leg}
C {lab_pin.sym} -320 300 0 0 {name=l208 lab=line}
C {lab_pin.sym} -280 330 0 1 {name=l209 lab=vss}
C {lab_pin.sym} -280 300 0 1 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=M29 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=l211 lab=ibias_det}
C {lab_pin.sym} -320 100 0 0 {name=l212 lab=steer}
C {lab_pin.sym} -280 130 0 1 {name=l213 lab=ibias_det_leg}
C {lab_pin.sym} -280 100 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=M30 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l215 lab=ibias_det_dummy}
C {lab_pin.sym} -220 100 0 0 {name=l216 lab=steer_b}
C {lab_pin.sym} -180 130 0 1 {name=l217 lab=ibias_det_leg}
C {lab_pin.sym} -180 100 0 1 {name=l218 lab=vss}
C {sg13g2_pr/npn13G2.sym} -200 -100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -180 -130 0 1 {name=l219 lab=vcore}
C {lab_pin.sym} -220 -100 0 0 {name=l220 lab=dummy_bias}
C {lab_pin.sym} -180 -70 0 1 {name=l221 lab=ibias_det_dummy}
C {lab_pin.sym} -180 -100 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=M31 l=0.5u w=12.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l223 lab=ildo_leg}
C {lab_pin.sym} 80 300 0 0 {name=l224 lab=line}
C {lab_pin.sym} 120 330 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 120 300 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=M32 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l227 lab=ildo}
C {lab_pin.sym} 80 100 0 0 {name=l228 lab=ref_en}
C {lab_pin.sym} 120 130 0 1 {name=l229 lab=ildo_leg}
C {lab_pin.sym} 120 100 0 1 {name=l230 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 300 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l231 lab=iref}
C {lab_pin.sym} 400 330 0 0 {name=l232 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 300 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l233 lab=line_raw}
C {lab_pin.sym} 500 330 0 0 {name=l234 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=C5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l235 lab=line}
C {lab_pin.sym} 600 330 0 0 {name=l236 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 300 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l237 lab=steer}
C {lab_pin.sym} 700 330 0 0 {name=l238 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 300 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l239 lab=steer_b}
C {lab_pin.sym} 800 330 0 0 {name=l240 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 300 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l241 lab=tail_p}
C {lab_pin.sym} 900 330 0 0 {name=l242 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l243 lab=tail_n}
C {lab_pin.sym} 1000 330 0 0 {name=l244 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 300 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 270 0 0 {name=l245 lab=tail_buf}
C {lab_pin.sym} 1100 330 0 0 {name=l246 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l247 lab=ibias_det}
C {lab_pin.sym} 1200 330 0 0 {name=l248 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 300 0 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 270 0 0 {name=l249 lab=ildo}
C {lab_pin.sym} 1300 330 0 0 {name=l250 lab=vss}
