Furlo power-down current after a full wake
.include ../spice/furlo.spice
.param vdd=1.8 vddl=1.2
.param t_en=50n t_off=990n t_noise=860n pace_freq=5g t_pace_end=1030n
.include macro.inc

* KLU solves this large netlist faster than the default sparse solver
.options klu

.tran 1n 3030n
.control
run
wrdata sleep.dat v(vin) v(vddl) i(vvin) i(vvddl) v(ready) v(xdut.ref_en) v(en)
.endc
.end
