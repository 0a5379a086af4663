v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xvar"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -100 {}
L 4 0 -140 0 -100 {}
L 4 0 140 0 180 {}
L 4 120 -60 160 -60 {}
L 4 120 -20 160 -20 {}
L 4 120 20 160 20 {}
L 4 120 60 160 60 {}
L 4 120 100 160 100 {}
L 4 -160 -20 -120 -20 {}
L 4 -160 20 -120 20 {}
B 5 157.5 -62.5 162.5 -57.5 {name=tp dir=inout}
B 5 157.5 -22.5 162.5 -17.5 {name=tn dir=inout}
B 5 -162.5 -22.5 -157.5 -17.5 {name=vtune dir=in}
B 5 -162.5 17.5 -157.5 22.5 {name=bias_en dir=in}
B 5 157.5 17.5 162.5 22.5 {name=var_p dir=inout}
B 5 157.5 57.5 162.5 62.5 {name=var_n dir=inout}
B 5 157.5 97.5 162.5 102.5 {name=var_bias dir=inout}
B 5 -2.5 -142.5 2.5 -137.5 {name=vddl dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
T {@symname} 0 20 0 0 0.25 0.25 {hcenter=true}
T {varactors and bias tap} 0 50 0 0 0.2 0.2 {hcenter=true}
T {@name} 125 -125 0 0 0.25 0.25 {}
T {vddl} 5 -95 0 0 0.25 0.25 {}
T {vss} 5 118 0 0 0.25 0.25 {}
T {tp} 115 -68 0 1 0.25 0.25 {}
T {tn} 115 -28 0 1 0.25 0.25 {}
T {var_p} 115 12 0 1 0.25 0.25 {}
T {var_n} 115 52 0 1 0.25 0.25 {}
T {var_bias} 115 92 0 1 0.25 0.25 {}
T {vtune} -115 -28 0 0 0.25 0.25 {}
T {bias_en} -115 12 0 0 0.25 0.25 {}
