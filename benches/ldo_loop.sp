LDO loop gain, broken at the amplifier's sense input
.param vdd=1.8 vddl=1.2 iload=0

* Supplies and controls
vvin vin 0 {vdd}
vvddl vddl 0 {vddl}
ven ldo_en 0 {vddl}
vrst rst_n 0 {vddl}

* Bias block for the amplifier tail
* Its legs run into their dummies on a rail of their own, so the LDO carries
* only the load under test.
iiref 0 iref 20u
riref iref 0 10meg
vlegs legs 0 {vddl}
vrefen ref_en 0 {vddl}
vbiasen bias_en 0 0
xbias iref legs vddl vin 0 ref_en bias_en tail_p tail_n tail_buf ibias_det ibias furlo_bias
rtailp tail_p 0 1meg
rtailn tail_n 0 1meg
rtailb tail_buf 0 1meg
rdet ibias_det 0 1meg

* Regulator under test
xldo vin vddl 0 vcore sense ldo_en rst_n ibias furlo_ldo

* Load
iload vcore 0 {iload}
rload vcore 0 1meg

* Break the loop at sense
lbreak vcore sense 1e6
cbreak sense inject 1
vinject inject 0 dc 0 ac 1

.control
ac dec 40 10 1g
let loop = -v(vcore)/v(sense)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac gain_low find loop_db at=10
meas ac f_unity when loop_db=0 fall=1
meas ac ph_unity find loop_ph at=f_unity
let pm_deg = 180 + ph_unity
let dc_gain_db = gain_low
print dc_gain_db
print pm_deg
.endc

.end
