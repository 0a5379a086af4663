LDO loop gain, broken at the error amplifier sense input
.param vdd=1.8 vddl=1.2 iload=0

* supplies and controls
Vin vin 0 {vdd}
Vddl vddl 0 {vddl}
Ven ldo_en 0 {vddl}
Vrst rst_n 0 {vddl}

* furlo_bias stand-in, ildo leg 40 uA at tt
* Replace this group with xbias once furlo_bias exists. The leg spreads
* from 33 uA (ss) to 48 uA (ff), so the stand-in reads the corner from vin.
.param itail={vdd < 1.7 ? 33u : (vdd > 1.9 ? 48u : 40u)}
Iref vddl tail_gate {itail}
Xtail_diode tail_gate tail_gate 0 0 sg13_lv_nmos w=20u l=4u ng=1 m=1
Xtail_leg ibias tail_gate 0 0 sg13_lv_nmos w=20u l=4u ng=1 m=1

* regulator under test
Xldo vin vddl 0 vcore sense ldo_en rst_n ibias furlo_ldo

* load sink
Iload vcore 0 {iload}
Rload vcore 0 1meg

* break the loop at sense
Lbreak vcore sense 1e6
Cbreak sense inject 1
Vinject inject 0 dc 0 ac 1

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
