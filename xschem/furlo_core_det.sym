v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xdet"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
L 4 0 -180 0 -140 {}
L 4 0 140 0 180 {}
L 4 120 -100 160 -100 {}
L 4 120 -60 160 -60 {}
L 4 120 -20 160 -20 {}
L 4 120 20 160 20 {}
L 4 120 60 160 60 {}
L 4 -160 -60 -120 -60 {}
L 4 -160 -20 -120 -20 {}
L 4 -160 20 -120 20 {}
B 5 157.5 -62.5 162.5 -57.5 {name=tp dir=in}
B 5 157.5 -22.5 162.5 -17.5 {name=tn dir=in}
B 5 -162.5 -62.5 -157.5 -57.5 {name=ibias_det dir=inout}
B 5 -162.5 -22.5 -157.5 -17.5 {name=bias_en dir=in}
B 5 -162.5 17.5 -157.5 22.5 {name=det_clk dir=in}
B 5 157.5 -102.5 162.5 -97.5 {name=det dir=out}
B 5 157.5 17.5 162.5 22.5 {name=rect dir=inout}
B 5 157.5 57.5 162.5 62.5 {name=ref dir=inout}
B 5 -2.5 -182.5 2.5 -177.5 {name=vcore dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
T {@symname} 0 70 0 0 0.25 0.25 {hcenter=true}
T {amplitude detector} 0 100 0 0 0.2 0.2 {hcenter=true}
T {@name} 125 -165 0 0 0.25 0.25 {}
T {vcore} 5 -135 0 0 0.25 0.25 {}
T {vss} 5 118 0 0 0.25 0.25 {}
T {det} 115 -108 0 1 0.25 0.25 {}
T {tp} 115 -68 0 1 0.25 0.25 {}
T {tn} 115 -28 0 1 0.25 0.25 {}
T {rect} 115 12 0 1 0.25 0.25 {}
T {ref} 115 52 0 1 0.25 0.25 {}
T {ibias_det} -115 -68 0 0 0.25 0.25 {}
T {bias_en} -115 -28 0 0 0.25 0.25 {}
T {det_clk} -115 12 0 0 0.25 0.25 {}
