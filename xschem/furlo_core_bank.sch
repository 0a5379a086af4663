v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Furlo core: coarse bank} -260 -500 0 0 0.6 0.6 {}
T {Each bit switches a series capacitor pair across the tank. The resistors hold the switch nodes at vss when the switch is off.} -260 -440 0 0 0.3 0.3 {}
T {Bit 0, one unit} -120 -370 0 0 0.35 0.35 {}
T {Bit 1, two units} 330 -370 0 0 0.35 0.35 {}
T {Bit 2, four units} 780 -370 0 0 0.35 0.35 {}
C {iopin.sym} -220 -300 0 1 {name=p1 lab=tp}
C {iopin.sym} -220 300 0 1 {name=p2 lab=tn}
C {ipin.sym} -100 0 0 0 {name=p3 lab=code0}
C {ipin.sym} 350 0 0 0 {name=p4 lab=code1}
C {ipin.sym} 800 0 0 0 {name=p5 lab=code2}
C {iopin.sym} 1080 0 0 0 {name=p6 lab=vss}
C {lab_pin.sym} 180 0 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 630 0 0 1 {name=l2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C20 model=cap_cmim w=9.2e-6 l=9.2e-6 m=1 spiceprefix=X}
T {1.5% step unit} -170 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 2 1 {name=C21 model=cap_cmim w=9.2e-6 l=9.2e-6 m=1 spiceprefix=X}
T {1.5% step unit} -170 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=M1 l=0.13u w=160u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Q over 100 when on} -170 25 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 120 -50 0 0 {name=R10 w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 text_size_3=0}
T {100k keeps off-state Q} 240 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 120 50 2 1 {name=R11 w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 text_size_3=0}
T {100k keeps off-state Q} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 -200 0 0 {name=C24 model=cap_cmim w=9.2e-6 l=9.2e-6 m=2 spiceprefix=X}
T {two units} 300 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 200 2 1 {name=C25 model=cap_cmim w=9.2e-6 l=9.2e-6 m=2 spiceprefix=X}
T {two units} 300 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 0 0 0 {name=M2 l=0.13u w=320u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twice M1} 280 25 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 570 -50 0 0 {name=R12 w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 text_size_3=0}
T {100k keeps off-state Q} 690 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 570 50 2 1 {name=R13 w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 text_size_3=0}
T {100k keeps off-state Q} 690 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -200 0 0 {name=C28 model=cap_cmim w=9.2e-6 l=9.2e-6 m=4 spiceprefix=X}
T {four units} 750 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 200 2 1 {name=C29 model=cap_cmim w=9.2e-6 l=9.2e-6 m=4 spiceprefix=X}
T {four units} 750 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=M3 l=0.13u w=640u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
T {four times M1} 730 25 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1020 -50 0 0 {name=R14 w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 text_size_3=0}
T {100k keeps off-state Q} 1140 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1020 50 2 1 {name=R15 w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 text_size_3=0}
T {100k keeps off-state Q} 1140 60 0 0 0.2 0.2 {}
N -220 -300 0 -300 {}
N 0 -300 450 -300 {}
N 450 -300 900 -300 {}
N -220 300 0 300 {}
N 0 300 450 300 {}
N 450 300 900 300 {}
N 0 -300 0 -230 {}
N 0 -170 0 -110 {}
N 0 -110 0 -30 {}
N 0 -110 120 -110 {}
N 120 -110 120 -80 {}
N 120 -20 120 0 {}
N 120 0 120 20 {}
N 0 0 120 0 {}
N 120 0 180 0 {}
N 0 30 0 110 {}
N 0 110 0 170 {}
N 0 110 120 110 {}
N 120 110 120 80 {}
N 0 230 0 300 {}
N -100 0 -40 0 {}
N 450 -300 450 -230 {}
N 450 -170 450 -110 {}
N 450 -110 450 -30 {}
N 450 -110 570 -110 {}
N 570 -110 570 -80 {}
N 570 -20 570 0 {}
N 570 0 570 20 {}
N 450 0 570 0 {}
N 570 0 630 0 {}
N 450 30 450 110 {}
N 450 110 450 170 {}
N 450 110 570 110 {}
N 570 110 570 80 {}
N 450 230 450 300 {}
N 350 0 410 0 {}
N 900 -300 900 -230 {}
N 900 -170 900 -110 {}
N 900 -110 900 -30 {}
N 900 -110 1020 -110 {}
N 1020 -110 1020 -80 {}
N 1020 -20 1020 0 {}
N 1020 0 1020 20 {}
N 900 0 1020 0 {}
N 1020 0 1080 0 {}
N 900 30 900 110 {}
N 900 110 900 170 {}
N 900 110 1020 110 {}
N 1020 110 1020 80 {}
N 900 230 900 300 {}
N 800 0 860 0 {}
