Furlo drawn detector trip amplitude against a tank drive staircase
.param vddl=1.2 vcore_drop=0 fdrive=4.596g
.csparam vddl={vddl}

* Give every node 1 Tohm to ground
* While ibias_det is off, the rectifier and replica nodes are held only by
* leakage, as in the macro's detector deck.
.option rshunt=1e12

* Rails held
* vcore_drop sets the core rail below vddl, as the LDO leaves it at bias_en
* at the slow corner.
vvcore vcore_src 0 {vddl - vcore_drop}
rvcore vcore_src vcore 0.2
vvddl vddl_src 0 {vddl}
rvddl vddl_src vddl 0.5

.include detector_drive.inc
.end
