Furlo power-down current after a full wake, analog blocks
.include @header@
.include @netlist@
.include @root@/spice/furlo.spice
.param t_en=50n t_off=945n t_pace=860n pace_freq=12g t_pace_end=975n
.include @root@/benches/macro.inc

* Analog blocks as transistors, and the sequencer as its gate-level netlist
* on a rail of its own, so that the current of its kit buffers stays out of
* the figure. The transistor sequencer's current comes from the second run.
xdut vin vddl 0 vcore iref rst_n code2 code1 code0 vtune outp outn det ref_en ldo_en bias_en det_clk furlo_analog
vvlogic vlogic 0 {vddl}
xseq clk rst_n en det ref_logic ldo_logic bias_logic det_clk_logic ready fault vlogic 0 furlo_seq_logic

* Sense what each sequencer output sources into the analog blocks, because
* a high output draws that current from vddl in the macro
vpin_ref ref_logic ref_en 0
vpin_ldo ldo_logic ldo_en 0
vpin_bias bias_logic bias_en 0
vpin_det_clk det_clk_logic det_clk 0

* KLU solves this large netlist faster than the default sparse solver
.options klu

* Leakage alone sets the idle bias legs and dummy emitters while asleep, and
* Newton found no operating point from zero at ff_wcs, so it starts them near
* their settled 0.2 to 0.6 V
.nodeset v(xdut.xrf.xbias.tail_p_leg)=0.5 v(xdut.xrf.xbias.tail_p_dummy)=0.5
.nodeset v(xdut.xrf.xbias.tail_n_leg)=0.5 v(xdut.xrf.xbias.tail_n_dummy)=0.5
.nodeset v(xdut.xrf.xbias.tail_buf_leg)=0.5 v(xdut.xrf.xbias.tail_buf_dummy)=0.5
.nodeset v(xdut.xrf.xbias.ibias_det_leg)=0.5 v(xdut.xrf.xbias.ibias_det_dummy)=0.5

.control
set num_threads=1
set vectors = ( @vectors@ )
save $vectors
tran 1n 3000n
wrdata sleep_macro.dat $vectors
.endc
.end
