* Bench sources and loads of the whole macro
* Supplies
vvin vin_src 0 {vdd}
rvin vin_src vin 0.2
vvddl vddl_src 0 {vddl}
rvddl vddl_src vddl 0.5

* Reference current
iiref 0 iref 20u
riref iref 0 10meg

* Clock, reset and wake request
.include wake_inputs.inc

* Code 4 and 0.6 V tune
vcode2 code2_src 0 {vddl}
rcode2 code2_src code2 50
vcode1 code1_src 0 0
rcode1 code1_src code1 50
vcode0 code0_src 0 0
rcode0 code0_src code0 50
vtune tune_src 0 0.6
rtune tune_src vtune 1k

* Load and pads
rloadp outp vcore 50
cpadp outp 0 150f
rloadn outn vcore 50
cpadn outn 0 150f

* Step pacer
* ngspice has no time-dependent maximum step, and with the coarse steps of
* the sleep and LDO states Gear integration damps the tank before the
* oscillation can grow. This isolated sine holds the step to a fraction of
* its period between t_pace and t_pace_end (near 4 ps at 12 GHz).
bpace pace 0 v = u(time - {t_pace}) * u({t_pace_end} - time) * sin(2 * 3.14159265 * {pace_freq} * (time - {t_pace}))
rpace pace pace_rc 1k
cpace pace_rc 0 10f

