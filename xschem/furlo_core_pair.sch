v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Furlo core: HBT pair and feedback} -620 -860 0 0 0.6 0.6 {}
T {Tank (tp, tn) above, tail sinks (tail_p, tail_n) below} -620 -800 0 0 0.3 0.3 {}
T {The base divider runs from vddl, not vcore, so the base does not follow the core rail.
M70 is gated from vcore itself: it is off whenever vcore is down, where a base at vddl
would forward-bias both base-collector junctions, and it is on, with the base settled,
from the LDO state onwards, 640 ns before bias_en.} -620 -750 0 0 0.25 0.25 {}
C {iopin.sym} -620 -570 0 1 {name=p1 lab=tp}
C {iopin.sym} 620 -510 0 0 {name=p2 lab=tn}
C {iopin.sym} -620 210 0 1 {name=p3 lab=tail_p}
C {iopin.sym} 620 270 0 0 {name=p4 lab=tail_n}
C {iopin.sym} -220 -450 0 0 {name=p5 lab=vcore}
C {iopin.sym} 140 160 0 0 {name=p6 lab=vss}
C {iopin.sym} -140 50 0 1 {name=p7 lab=vbase}
C {iopin.sym} 60 -400 0 0 {name=p8 lab=vddl}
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
C {sg13g2_pr/cap_cmim.sym} 0 -540 0 0 {name=C4 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
T {centres code 4 at 0.6 V} 90 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -260 0 0 {name=M70 l=0.4u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hv: 1 nA off at ff_hot, 70 ohm on} 20 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -330 0 0 {name=M71 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {vcore inverter} -200 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 -220 0 0 {name=M72 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv: pA in sleep, trips near 0.75 V} -240 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=2e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
T {290 ohm with M70, wide for low 1/f} -240 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 100 0 1 {name=R2 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
T {base at 0.98 of vddl} -230 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 80 100 0 0 {name=C5 model=cap_cmim w=30e-6 l=30e-6 m=2 spiceprefix=X}
T {base AC ground} 160 125 0 0 0.2 0.2 {}
C {lab_pin.sym} -340 0 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -140 -160 0 1 {name=l3 lab=vss}
N -620 -570 -480 -570 {}
N -480 -570 -260 -570 {}
N -260 -570 0 -570 {}
N -480 -570 -480 -30 {}
N -260 -570 -260 -30 {}
N 0 -510 260 -510 {}
N 260 -510 480 -510 {}
N 480 -510 620 -510 {}
N 260 -510 260 -30 {}
N 480 -510 480 -30 {}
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
N -80 130 -80 160 {}
N 80 130 80 160 {}
N -80 160 80 160 {}
N 80 160 140 160 {}
N -260 0 -340 0 {}
N 260 0 340 0 {}
N -140 -400 0 -400 {}
N 0 -400 60 -400 {}
N 0 -400 0 -290 {}
N 0 -260 0 -290 {}
N 0 -230 0 -130 {}
N -140 -400 -140 -360 {}
N -140 -330 -140 -360 {}
N -140 -300 -140 -260 {}
N -140 -260 -140 -250 {}
N -140 -260 -40 -260 {}
N -140 -220 -140 -190 {}
N -140 -190 -140 -160 {}
N -220 -450 -220 -330 {}
N -220 -330 -180 -330 {}
N -220 -330 -220 -220 {}
N -220 -220 -180 -220 {}
