v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vcore}
T {6 mA peak, tail 0.15 V at ss} 45 35 0 0 0.2 0.2 {}
T {6 mA peak, tail 0.15 V at ss} 245 35 0 0 0.2 0.2 {}
T {54 fF, 25 fF tank load} -155 -165 0 0 0.2 0.2 {}
T {54 fF, 25 fF tank load} -55 -165 0 0 0.2 0.2 {}
T {4 kohm, 20 mV base drop} -155 235 0 0 0.2 0.2 {}
T {4 kohm, 20 mV base drop} -55 235 0 0 0.2 0.2 {}
T {ratio 0.974 of vcore} 445 -165 0 0 0.2 0.2 {}
T {28 uA divider} 445 235 0 0 0.2 0.2 {}
T {1.3 pF tap decoupling} 545 235 0 0 0.2 0.2 {}
T {Switching pair} 0 -120 0 0 0.3 0.3 {}
T {Input coupling} -240 -300 0 0 0.3 0.3 {}
T {Base bias} -240 120 0 0 0.3 0.3 {}
T {Wire load} 900 -100 0 0 0.3 0.3 {}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -540 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -520 0 0 {name=p5 lab=outp}
C {opin.sym} -600 -500 0 0 {name=p6 lab=outn}
C {iopin.sym} -600 -480 0 0 {name=p7 lab=tail}
T {Open-collector output pair} -600 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=base_p}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 220 -30 0 1 {name=l12 lab=outp}
C {lab_pin.sym} 180 0 0 0 {name=l13 lab=base_n}
C {lab_pin.sym} 220 30 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l15 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 -200 0 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -230 0 0 {name=l16 lab=inp}
C {lab_pin.sym} -200 -170 0 0 {name=l17 lab=base_p}
C {sg13g2_pr/cap_cmim.sym} -100 -200 0 0 {name=C2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -230 0 0 {name=l18 lab=inn}
C {lab_pin.sym} -100 -170 0 0 {name=l19 lab=base_n}
C {sg13g2_pr/rppd.sym} -200 200 0 0 {name=R1 w=0.5e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 170 0 0 {name=l20 lab=bias}
C {lab_pin.sym} -200 230 0 0 {name=l21 lab=base_p}
C {sg13g2_pr/rppd.sym} -100 200 0 0 {name=R2 w=0.5e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 170 0 0 {name=l22 lab=bias}
C {lab_pin.sym} -100 230 0 0 {name=l23 lab=base_n}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R3 w=1e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l24 lab=vcore}
C {lab_pin.sym} 400 -170 0 0 {name=l25 lab=bias}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R4 w=1e-6 l=160e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l26 lab=bias}
C {lab_pin.sym} 400 230 0 0 {name=l27 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=C3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l28 lab=bias}
C {lab_pin.sym} 500 230 0 0 {name=l29 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 1000 30 0 0 {name=l31 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l32 lab=inn}
C {lab_pin.sym} 1100 30 0 0 {name=l33 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l34 lab=base_p}
C {lab_pin.sym} 1200 30 0 0 {name=l35 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l36 lab=base_n}
C {lab_pin.sym} 1300 30 0 0 {name=l37 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l38 lab=tail}
C {lab_pin.sym} 1400 30 0 0 {name=l39 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l40 lab=outp}
C {lab_pin.sym} 1500 30 0 0 {name=l41 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l42 lab=outn}
C {lab_pin.sym} 1600 30 0 0 {name=l43 lab=vss}
