Furlo power-down current after a full wake, transistor sequencer
.include @header@
.include @netlist@
.param t_en=50n t_off=945n
vvddl vddl_src 0 {vddl}
rvddl vddl_src vddl 0.5
.include @root@/benches/wake_inputs.inc

* Detector output of the analog run, replayed edge for edge
vdet det_src 0 pwl(@det_pwl@)
rdet det_src det 50

* Sequencer as transistors, with the routing estimates of the top cell on its outputs
xseq clk rst_n en det ref_en ldo_en bias_en det_clk ready fault vddl 0 furlo_seq
xwdet det 0 cparasitic C=5f
xwdetclk det_clk 0 cparasitic C=5f
xwbias bias_en 0 cparasitic C=10f
xwref ref_en 0 cparasitic C=5f
xwldo ldo_en 0 cparasitic C=5f

.control
set num_threads=1
set vectors = ( @vectors@ )
save $vectors
tran 1n 3000n
wrdata sleep_seq.dat $vectors
.endc
.end
