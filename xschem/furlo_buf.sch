v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Furlo open-collector output pair} -600 -400 0 0 0.6 0.6 {}
C {iopin.sym} -600 -280 0 0 {name=p1 lab=vcore}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -220 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -200 0 0 {name=p5 lab=outp}
C {opin.sym} -600 -180 0 0 {name=p6 lab=outn}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=tail}
T {Switching pair} 520 120 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
T {6 mA fully switched,
1.5 mA per emitter} 430 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 300 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
T {6 mA fully switched,
1.5 mA per emitter} 770 340 0 1 0.2 0.2 {}
N 420 270 420 180 {lab=outn}
C {lab_pin.sym} 420 180 0 0 {name=l1 lab=outn}
N 780 270 780 180 {lab=outp}
C {lab_pin.sym} 780 180 0 1 {name=l2 lab=outp}
N 420 300 500 300 {lab=vss}
C {lab_pin.sym} 500 300 0 1 {name=l3 lab=vss}
N 780 300 700 300 {lab=vss}
C {lab_pin.sym} 700 300 0 0 {name=l4 lab=vss}
N 420 330 420 400 {lab=tail}
N 780 330 780 400 {lab=tail}
N 420 400 780 400 {lab=tail}
N 600 400 600 440 {lab=tail}
C {lab_pin.sym} 600 440 0 0 {name=l5 lab=tail}
T {Input coupling} 60 120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 200 240 0 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {54 fF, 25 fF of load on the tank} 185 270 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 240 0 1 {name=C2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {54 fF, 25 fF of load on the tank} 1015 270 0 0 0.2 0.2 {}
N 200 210 200 180 {lab=inp}
C {lab_pin.sym} 200 180 0 0 {name=l6 lab=inp}
N 200 270 200 300 {lab=base_p}
N 200 300 200 340 {lab=base_p}
N 200 300 380 300 {lab=base_p}
C {lab_wire.sym} 330 300 0 0 {name=l7 lab=base_p}
N 1000 210 1000 180 {lab=inn}
C {lab_pin.sym} 1000 180 0 1 {name=l8 lab=inn}
N 1000 270 1000 300 {lab=base_n}
N 1000 300 1000 340 {lab=base_n}
N 1000 300 820 300 {lab=base_n}
C {lab_wire.sym} 930 300 0 0 {name=l9 lab=base_n}
T {Base bias} 860 480 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 200 370 2 0 {name=R1 w=0.5e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {4 k, keeps the base
off the bias cap} 230 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 370 2 1 {name=R2 w=0.5e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {4 k, keeps the base
off the bias cap} 965 345 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 530 0 0 {name=R3 w=1e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {bias at 0.974 of vcore} 1215 575 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 630 0 0 {name=R4 w=1e-6 l=160e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {bias at 0.974 of vcore, 28 uA} 1215 675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 630 0 0 {name=C3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {1.3 pF, AC ground for both bases} 1065 600 0 1 0.2 0.2 {}
N 200 400 200 560 {lab=bias}
N 1000 400 1000 560 {lab=bias}
N 200 560 1200 560 {lab=bias}
C {lab_wire.sym} 400 560 0 0 {name=l10 lab=bias}
N 1200 500 1200 460 {lab=vcore}
C {lab_pin.sym} 1200 460 0 0 {name=l11 lab=vcore}
N 1200 560 1200 600 {lab=bias}
N 1080 560 1080 600 {lab=bias}
N 1080 660 1080 700 {lab=vss}
N 1200 660 1200 700 {lab=vss}
N 1040 700 1200 700 {lab=vss}
C {lab_pin.sym} 1040 700 0 0 {name=l12 lab=vss}
T {Wire load} 0 760 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 80 880 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
T {tank tap} 95 915 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 880 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
T {tank tap} 255 915 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 880 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
T {base run} 415 915 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 880 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
T {base run} 575 915 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 880 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
T {emitter node} 735 915 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 880 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
T {run to the pad} 895 915 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 880 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
T {run to the pad} 1055 915 0 0 0.2 0.2 {}
N 80 850 80 820 {lab=inp}
C {lab_pin.sym} 80 820 0 0 {name=l13 lab=inp}
N 240 850 240 820 {lab=inn}
C {lab_pin.sym} 240 820 0 0 {name=l14 lab=inn}
N 400 850 400 820 {lab=base_p}
C {lab_pin.sym} 400 820 0 0 {name=l15 lab=base_p}
N 560 850 560 820 {lab=base_n}
C {lab_pin.sym} 560 820 0 0 {name=l16 lab=base_n}
N 720 850 720 820 {lab=tail}
C {lab_pin.sym} 720 820 0 0 {name=l17 lab=tail}
N 880 850 880 820 {lab=outp}
C {lab_pin.sym} 880 820 0 0 {name=l18 lab=outp}
N 1040 850 1040 820 {lab=outn}
C {lab_pin.sym} 1040 820 0 0 {name=l19 lab=outn}
N 80 910 80 940 {lab=vss}
N 240 910 240 940 {lab=vss}
N 400 910 400 940 {lab=vss}
N 560 910 560 940 {lab=vss}
N 720 910 720 940 {lab=vss}
N 880 910 880 940 {lab=vss}
N 1040 910 1040 940 {lab=vss}
N 40 940 1040 940 {lab=vss}
C {lab_pin.sym} 40 940 0 0 {name=l20 lab=vss}
