Furlo whole macro from sleep through ready and back to sleep
.include ../spice/furlo.spice
.param vdd=1.8 vddl=1.2
.param t_en=50n t_off=945n t_pace=860n pace_freq=12g t_pace_end=975n
.include macro.inc

* Analog blocks as transistors and the sequencer as its gate-level netlist,
* because the transistor netlist of its cells costs nine tenths of the run
* time; the sleep bench runs the transistor sequencer on its own
xdut vin vddl 0 vcore iref rst_n code2 code1 code0 vtune outp outn det ref_en ldo_en bias_en det_clk furlo_analog
xseq clk rst_n en det ref_en ldo_en bias_en det_clk ready fault vddl 0 furlo_seq_logic

* Start-up noise across the tank, as in the startup deck
* 0.9 uA held 20 ps is the tank's 5.7 pA/sqrt(Hz) at 4.6 GHz (tank_noise
* bench). bias_en rises 0.4 to 0.7 ns after the clock edge at 872 ns, the same
* cycle at every corner, so the values start 1.7 ps after that edge, off
* every source edge. The seeded values sit in a PWL source that ends 40 ns
* later, because a trrandom source goes on breaking the time step every
* 20 ps after its window closes (31,000 time points from 912 to 1000 ns
* against 17,600 without it). The post checks that the noise covers bias_en.
.param t_noise={872n + 1.7p}
.include start_noise.inc
bnoise xdut.xrf.tp xdut.xrf.tn i = v(noise_win)

* KLU solves this large netlist faster than the default sparse solver
.options klu

.tran 1n 1000n
.control
* Keep only the written vectors, since every node of the whole macro
* over some 50,000 time points fills several GB
set vectors = ( v(outp) v(outn) v(vcore) v(vin) v(vddl) i(vvin) i(vvddl) v(bias_en) v(ready) v(ldo_en) v(fault) v(xdut.xrf.tp) v(xdut.xrf.tn) v(xdut.xrf.tail_p) v(xdut.xrf.tail_n) v(xdut.xrf.tail_buf) v(xdut.xrf.xcore.rect) v(xdut.xrf.xcore.ref) v(xdut.xrf.xbias.tail_p_dummy) v(xdut.xrf.xbias.tail_n_dummy) v(xdut.xrf.xbias.tail_buf_dummy) v(xdut.xrf.xbias.ibias_det_dummy) v(noise_win) )
save $vectors
run
wrdata top.dat $vectors
.endc
.end
