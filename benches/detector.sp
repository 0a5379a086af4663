Furlo detector trip amplitude against a tank drive staircase
.param vdd=1.8 vddl=1.2 fdrive=4.596g
.csparam vddl={vddl}

* Give every node 1 Tohm to ground
* While ibias_det is off, the rectifier and replica nodes are held only by
* leakage, and without this the operating point failed at ff_hot sample 3
* (HBT self-heating at zero current). It draws about 1 pA a node.
.option rshunt=1e12

* Supplies
vvin vin_src 0 {vdd}
rvin vin_src vin 0.2
vvddl vddl_src 0 {vddl}
rvddl vddl_src vddl 0.5

* Core rail from the LDO, already up
* The OTA tail is the bias block's 40 uA ildo leg, which runs from ref_en.
vrst rst_src 0 {vddl}
rrst rst_src rst_n 50
vldo ldo_src 0 {vddl}
rldo ldo_src ldo_en 50
iildo ildo 0 40u
rildo ildo 0 1meg
xldo vin vddl 0 vcore vcore ldo_en rst_n ildo furlo_ldo
xwildo ildo 0 cparasitic C=10f

* Core and buffer legs, 10 mA that the bias block draws from vcore through
* their dummies or the blocks from ref_en on, so the LDO runs at the macro's load
rlegs vcore 0 120

* Detector bias dummy on vcore, which the enable steers onto ibias_det
* as the bias leg does, so the LDO sees no load step
idummy vcore 0 pwl(0 0.2m 2.5n 0.2m 2.7n 0)

.include detector_drive.inc
.end
