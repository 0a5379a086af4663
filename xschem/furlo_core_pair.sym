v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xpair"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 0 -140 0 -100 {}
L 4 -60 -140 -60 -100 {}
L 4 0 100 0 140 {}
L 4 120 -60 160 -60 {}
L 4 120 -20 160 -20 {}
L 4 120 20 160 20 {}
L 4 120 60 160 60 {}
L 4 -160 20 -120 20 {}
B 5 157.5 -62.5 162.5 -57.5 {name=tp dir=inout}
B 5 157.5 -22.5 162.5 -17.5 {name=tn dir=inout}
B 5 157.5 17.5 162.5 22.5 {name=tail_p dir=inout}
B 5 157.5 57.5 162.5 62.5 {name=tail_n dir=inout}
B 5 -162.5 17.5 -157.5 22.5 {name=vbase dir=inout}
B 5 -2.5 -142.5 2.5 -137.5 {name=vcore dir=inout}
B 5 -62.5 -142.5 -57.5 -137.5 {name=vddl dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {HBT pair and feedback} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} 125 -125 0 0 0.25 0.25 {}
T {vcore} 5 -95 0 0 0.25 0.25 {}
T {vddl} -55 -95 0 0 0.25 0.25 {}
T {vss} 5 78 0 0 0.25 0.25 {}
T {tp} 115 -68 0 1 0.25 0.25 {}
T {tn} 115 -28 0 1 0.25 0.25 {}
T {tail_p} 115 12 0 1 0.25 0.25 {}
T {tail_n} 115 52 0 1 0.25 0.25 {}
T {vbase} -115 12 0 0 0.25 0.25 {}
