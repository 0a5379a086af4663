v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Furlo Colpitts core, bank, varactors and detector} -640 -1320 0 0 0.6 0.6 {}
T {The tank (tp, tn) runs down the two buses on the right. Routing loads come from the extracted layout.} -640 -1260 0 0 0.3 0.3 {}
C {iopin.sym} -600 -1180 0 1 {name=p1 lab=vcore}
C {iopin.sym} -600 -1140 0 1 {name=p2 lab=vddl}
C {iopin.sym} -600 -1100 0 1 {name=p3 lab=vss}
C {iopin.sym} 1000 -960 0 0 {name=p4 lab=tp}
C {iopin.sym} 760 -920 0 0 {name=p5 lab=tn}
C {iopin.sym} 1000 350 0 0 {name=p6 lab=tail_p}
C {iopin.sym} 760 390 0 0 {name=p7 lab=tail_n}
C {iopin.sym} -600 -960 0 1 {name=p8 lab=ibias_det}
C {ipin.sym} -600 -70 0 0 {name=p9 lab=code0}
C {ipin.sym} -600 -30 0 0 {name=p10 lab=code1}
C {ipin.sym} -600 10 0 0 {name=p11 lab=code2}
C {ipin.sym} -600 -470 0 0 {name=p12 lab=vtune}
C {ipin.sym} -600 -920 0 0 {name=p13 lab=bias_en}
C {ipin.sym} -600 -880 0 0 {name=p14 lab=det_clk}
C {opin.sym} 1000 -1000 0 0 {name=p15 lab=det}

C {furlo_core_det.sym} 0 -900 0 0 {name=xdet}
C {furlo_core_var.sym} 0 -450 0 0 {name=xvar}
C {furlo_core_bank.sym} 0 -50 0 0 {name=xbank}
C {furlo_core_pair.sym} 0 330 0 0 {name=xpair}

C {lab_pin.sym} 0 -1100 0 0 {name=l1 lab=vcore}
C {lab_pin.sym} 0 -700 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 0 -610 0 0 {name=l3 lab=vddl}
C {lab_pin.sym} 0 -250 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 0 110 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 0 170 0 1 {name=l6 lab=vcore}
C {lab_pin.sym} -60 170 0 0 {name=l19 lab=vddl}
C {lab_pin.sym} -240 -430 0 0 {name=l20 lab=bias_en}
C {lab_pin.sym} 0 490 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 240 -880 0 1 {name=l8 lab=rect}
C {lab_pin.sym} 240 -840 0 1 {name=l9 lab=ref}
C {lab_pin.sym} 240 -430 0 1 {name=l10 lab=var_p}
C {lab_pin.sym} 240 -390 0 1 {name=l11 lab=var_n}
C {lab_pin.sym} 240 -350 0 1 {name=l12 lab=var_bias}
C {lab_pin.sym} -360 350 0 0 {name=l13 lab=vbase}
N 0 -1080 0 -1100 {}
N 0 -720 0 -700 {}
N 0 -590 0 -610 {}
N 0 -270 0 -250 {}
N 0 90 0 110 {}
N 0 190 0 170 {}
N -60 190 -60 170 {}
N -240 -430 -160 -430 {}
N 0 470 0 490 {}
N 160 -880 240 -880 {}
N 160 -840 240 -840 {}
N 160 -430 240 -430 {}
N 160 -390 240 -390 {}
N 160 -350 240 -350 {}

N -600 -960 -160 -960 {}
N -600 -920 -160 -920 {}
N -600 -880 -160 -880 {}
N -600 -470 -160 -470 {}
N -600 -70 -160 -70 {}
N -600 -30 -160 -30 {}
N -600 10 -160 10 {}

N 160 -1000 1000 -1000 {}
N 160 -960 400 -960 {}
N 400 -960 880 -960 {}
N 880 -960 1000 -960 {}
N 160 -920 460 -920 {}
N 460 -920 640 -920 {}
N 640 -920 760 -920 {}
N 400 -960 400 -510 {}
N 400 -510 400 -110 {}
N 400 -110 400 270 {}
N 460 -920 460 -470 {}
N 460 -470 460 -70 {}
N 460 -70 460 310 {}
N 160 -510 400 -510 {}
N 160 -470 460 -470 {}
N 160 -110 400 -110 {}
N 160 -70 460 -70 {}
N 160 270 400 270 {}
N 160 310 460 310 {}
N 160 350 880 350 {}
N 880 350 1000 350 {}
N 160 390 640 390 {}
N 640 390 760 390 {}
N -160 350 -300 350 {}
N -300 350 -360 350 {}

