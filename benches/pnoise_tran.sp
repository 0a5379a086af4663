Furlo phase noise: copies of the oscillator in one transient
.include @header@
.include @netlist@
.include @root@/spice/furlo.spice

@copies@

* Stimuli of the copies
@stimuli@

* KLU solves the copies faster than the default sparse solver
.options klu

.control
set num_threads=1
set numdgt=12
save @vectors@
tran @step@ @stop@ 0 @step@
wrdata @output@ @vectors@
.endc
.end
