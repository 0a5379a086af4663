Furlo whole macro from sleep through ready and back to sleep
.include ../spice/furlo.spice
.param vdd=1.8 vddl=1.2
.param t_en=50n t_off=945n t_pace=860n pace_freq=12g t_pace_end=975n
.include macro.inc

* KLU solves this large netlist faster than the default sparse solver
.options klu

.tran 1n 1000n
.control
* Keep only the written vectors, since every node of the whole macro
* over some 50,000 time points fills several GB
set vectors = ( v(outp) v(outn) v(vcore) v(vin) v(vddl) i(vvin) i(vvddl) v(xdut.bias_en) v(ready) v(xdut.ldo_en) v(fault) v(xdut.xrf.tp) v(xdut.xrf.tn) v(xdut.xrf.tail_p) v(xdut.xrf.tail_n) v(xdut.xrf.tail_buf) v(xdut.xrf.xcore.rect) v(xdut.xrf.xcore.ref) v(xdut.xrf.xbias.tail_p_dummy) v(xdut.xrf.xbias.tail_n_dummy) v(xdut.xrf.xbias.tail_buf_dummy) v(xdut.xrf.xbias.ibias_det_dummy) )
save $vectors
run
wrdata top.dat $vectors
.endc
.end
