v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Furlo core: varactors and bias tap} -480 -440 0 0 0.6 0.6 {}
T {Gates on the coupled tank side, channels on vtune. The bias tap holds var_p and var_n at var_bias for DC.} -480 -380 0 0 0.3 0.3 {}
T {Bias filter} 440 60 0 0 0.3 0.3 {}
C {iopin.sym} -300 -270 0 1 {name=p1 lab=tp}
C {iopin.sym} 300 -270 0 0 {name=p2 lab=tn}
C {ipin.sym} -60 -270 0 0 {name=p3 lab=vtune}
C {iopin.sym} -380 0 0 1 {name=p4 lab=var_p}
C {iopin.sym} 380 0 0 0 {name=p5 lab=var_n}
C {iopin.sym} 880 260 0 0 {name=p6 lab=var_bias}
C {iopin.sym} 460 100 0 0 {name=p7 lab=vddl}
C {ipin.sym} 880 180 0 1 {name=p9 lab=bias_en}
C {iopin.sym} 560 360 0 0 {name=p8 lab=vss}
C {lab_pin.sym} -80 80 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 80 80 0 0 {name=l2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 -200 0 0 {name=C40 model=cap_cmim w=31e-6 l=31e-6 m=1 spiceprefix=X}
T {couples about 4% fine range} -480 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=C41 model=cap_cmim w=31e-6 l=31e-6 m=1 spiceprefix=X}
T {couples about 4% fine range} 390 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -80 0 0 {name=M12 l=0.3u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
T {accumulation, steep near 0.35 V} -170 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -80 0 1 {name=M13 l=0.3u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
T {accumulation, steep near 0.35 V} 30 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 80 0 0 {name=M10 l=0.3u w=70u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inversion, steep near 0.7 V} -170 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 1 {name=M11 l=0.3u w=70u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inversion, steep near 0.7 V} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 180 2 1 {name=R20 w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
T {low-noise bias feed} -440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 180 2 1 {name=R21 w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
T {low-noise bias feed} 170 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 460 200 0 0 {name=R22 w=0.5e-6 l=170e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 text_size_3=0}
T {filter corner 8 kHz} 590 185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 290 0 0 {name=C42 model=cap_cmim w=50e-6 l=50e-6 m=11 spiceprefix=X}
T {40 pF filter} 470 322 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 180 0 1 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bypass, charges 41 pF in 0.2 us} 830 200 0 0 0.2 0.2 {}
T {M14 holds the tap at vddl while bias_en is low (reset, sleep,
every wake), so the tap is settled at first power-up as well.
It is kept small, so the charge it injects at release moves
the tap by only about 0.07 mV.} 440 390 0 0 0.2 0.2 {}
N -300 -230 -300 -270 {}
N -300 -170 -300 -80 {}
N -300 -80 -300 0 {}
N -300 0 -300 80 {}
N -300 80 -300 150 {}
N -300 -80 -220 -80 {}
N -180 -110 -180 -80 {}
N -180 -80 -180 -50 {}
N -180 -110 -180 -140 {}
N -180 -140 0 -140 {}
N -300 80 -220 80 {}
N -180 50 -180 20 {}
N -180 20 0 20 {}
N -180 110 -180 140 {}
N -180 140 0 140 {}
N -180 80 -80 80 {}
N -300 0 -380 0 {}
N 300 -230 300 -270 {}
N 300 -170 300 -80 {}
N 300 -80 300 0 {}
N 300 0 300 80 {}
N 300 80 300 150 {}
N 300 -80 220 -80 {}
N 180 -110 180 -80 {}
N 180 -80 180 -50 {}
N 180 -110 180 -140 {}
N 180 -140 0 -140 {}
N 300 80 220 80 {}
N 180 50 180 20 {}
N 180 20 0 20 {}
N 180 110 180 140 {}
N 180 140 0 140 {}
N 180 80 80 80 {}
N 300 0 380 0 {}
N -60 -270 0 -270 {}
N 0 -270 0 -140 {}
N 0 -140 0 20 {}
N 0 20 0 140 {}
N -300 210 -300 260 {}
N 300 210 300 260 {}
N -300 260 300 260 {}
N 300 260 460 260 {}
N 460 260 560 260 {}
N 560 260 780 260 {}
N 780 260 880 260 {}
N 460 230 460 260 {}
N 460 170 460 130 {}
N 460 130 460 100 {}
N 460 130 780 130 {}
N 780 130 780 150 {}
N 780 180 780 150 {}
N 780 210 780 260 {}
N 820 180 880 180 {}
N 560 320 560 360 {}
