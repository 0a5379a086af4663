v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Furlo core: HBT pair and feedback} -620 -440 0 0 0.6 0.6 {}
T {Tank (tp, tn) above, tail sinks (tail_p, tail_n) below} -620 -380 0 0 0.3 0.3 {}
T {Base divider} -230 -150 0 0 0.3 0.3 {}
C {iopin.sym} -620 -270 0 1 {name=p1 lab=tp}
C {iopin.sym} 620 -210 0 0 {name=p2 lab=tn}
C {iopin.sym} -620 210 0 1 {name=p3 lab=tail_p}
C {iopin.sym} 620 270 0 0 {name=p4 lab=tail_n}
C {iopin.sym} 0 -160 0 0 {name=p5 lab=vcore}
C {iopin.sym} 140 160 0 0 {name=p6 lab=vss}
C {iopin.sym} -140 50 0 1 {name=p7 lab=vbase}
C {sg13g2_pr/npn13G2.sym} -240 0 0 1 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
T {2 mA tail, Nx=4 for the pulse peaks} -450 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
T {2 mA tail, Nx=4 for the pulse peaks} 290 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -480 0 0 1 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {1.9 pF, large for start-up gain} -650 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {1.9 pF, large for start-up gain} 495 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 240 0 0 {name=C3 model=cap_cmim w=19e-6 l=19e-6 m=1 spiceprefix=X}
T {with the 0.67 pF legs, n near 0.5} 90 225 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -240 0 0 {name=C4 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
T {centres code 4 at 0.6 V} 90 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=0.5e-6 l=0.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
T {base at 0.98 of vcore} -230 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 100 0 1 {name=R2 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
T {base at 0.98 of vcore} -230 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 80 100 0 0 {name=C5 model=cap_cmim w=30e-6 l=30e-6 m=2 spiceprefix=X}
T {base AC ground} 160 125 0 0 0.2 0.2 {}
C {lab_pin.sym} -340 0 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l2 lab=vss}
N -620 -270 -480 -270 {}
N -480 -270 -260 -270 {}
N -260 -270 0 -270 {}
N -480 -270 -480 -30 {}
N -260 -270 -260 -30 {}
N 0 -210 260 -210 {}
N 260 -210 480 -210 {}
N 480 -210 620 -210 {}
N 260 -210 260 -30 {}
N 480 -210 480 -30 {}
N -620 210 -480 210 {}
N -480 210 -260 210 {}
N -260 210 0 210 {}
N -480 30 -480 210 {}
N -260 30 -260 210 {}
N 0 270 260 270 {}
N 260 270 480 270 {}
N 480 270 620 270 {}
N 260 30 260 270 {}
N 480 30 480 270 {}
N -220 0 -140 0 {}
N -140 0 -80 0 {}
N -80 0 0 0 {}
N 0 0 80 0 {}
N 80 0 220 0 {}
N -140 0 -140 50 {}
N 0 -70 0 0 {}
N -80 70 -80 0 {}
N 80 70 80 0 {}
N 0 -130 0 -160 {}
N -80 130 -80 160 {}
N 80 130 80 160 {}
N -80 160 80 160 {}
N 80 160 140 160 {}
N -260 0 -340 0 {}
N 260 0 340 0 {}
