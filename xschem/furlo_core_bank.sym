v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xbank"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 0 100 0 140 {}
L 4 120 -60 160 -60 {}
L 4 120 -20 160 -20 {}
L 4 -160 -20 -120 -20 {}
L 4 -160 20 -120 20 {}
L 4 -160 60 -120 60 {}
B 5 157.5 -62.5 162.5 -57.5 {name=tp dir=inout}
B 5 157.5 -22.5 162.5 -17.5 {name=tn dir=inout}
B 5 -162.5 -22.5 -157.5 -17.5 {name=code0 dir=in}
B 5 -162.5 17.5 -157.5 22.5 {name=code1 dir=in}
B 5 -162.5 57.5 -157.5 62.5 {name=code2 dir=in}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {@symname} 0 -80 0 0 0.25 0.25 {hcenter=true}
T {coarse bank} 0 -50 0 0 0.2 0.2 {hcenter=true}
T {@name} 125 -125 0 0 0.25 0.25 {}
T {vss} 5 78 0 0 0.25 0.25 {}
T {tp} 115 -68 0 1 0.25 0.25 {}
T {tn} 115 -28 0 1 0.25 0.25 {}
T {code0} -115 -28 0 0 0.25 0.25 {}
T {code1} -115 12 0 0 0.25 0.25 {}
T {code2} -115 52 0 0 0.25 0.25 {}
