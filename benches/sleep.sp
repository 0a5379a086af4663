Furlo power-down current after a full wake
.include ../spice/furlo.spice
.param vdd=1.8 vddl=1.2
.param t_en=50n t_off=945n t_pace=860n pace_freq=12g t_pace_end=975n
.include macro.inc

* Whole macro, the sequencer as transistors, whose leakage counts in sleep
xdut vin vddl 0 vcore iref clk rst_n en code2 code1 code0 vtune outp outn ready fault furlo

* KLU solves this large netlist faster than the default sparse solver
.options klu

.tran 1n 3000n
.control
* Keep only the written vectors, since every node of the whole macro
* over some 50,000 time points fills several GB
set vectors = ( v(vin) v(vddl) i(vvin) i(vvddl) v(ready) v(xdut.ref_en) v(en) v(xdut.bias_en) )
save $vectors
run
wrdata sleep.dat $vectors
.endc
.end
