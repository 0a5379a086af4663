Furlo phase noise: noise currents into the core nodes at phases of the settled cycle
.include @header@
.include @netlist@
.include @root@/spice/furlo.spice

@copy@

* Core rail held without series resistance, because the inductor carries
* the DC difference between the forced tank nodes and the rail
vforce_vcore vcore_f 0 {vddl}

* Forced nodes, each an ammeter for the noise current into it
vforce_tp xdut_f.tp 0 dc 0
vforce_tn xdut_f.tn 0 dc 0
vforce_tail_p xdut_f.tail_p 0 dc 0
vforce_tail_n xdut_f.tail_n 0 dc 0
vforce_vbase xdut_f.xcore.vbase 0 dc 0

* Bias line held quiet, since its noise is counted in its own route
vforce_line xdut_f.xbias.line 0 dc @line@

* HBT temperatures held at their cycle average
@thermal@

* Noise outputs
@outputs@

vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k

* KLU breaks .noise
.options sparse

.control
set num_threads=1
set numdgt=12
@runs@
.endc
.end
