Furlo bias filter leakage in the awake operating point
.include ../spice/furlo.spice
.param vdd=1.8 vddl=1.2

* Analog blocks with the sequencer's outputs held high, as after ready
* The operating point has no oscillation, so the leakage is that of the
* tank nodes at vcore.
xdut vin vddl 0 vcore iref vddl vddl 0 0 vtune outp outn det vddl vddl vddl vddl furlo_analog
vvin vin 0 {vdd}
vvddl vddl 0 {vddl}
iiref 0 iref 20u
vtune tune_src 0 0.6
rtune tune_src vtune 1k
rloadp outp vcore 50
rloadn outn vcore 50

.control
* Print the drop that each filter's DC current leaves across its resistor
* The varactor gates leak with the voltage across them, so the tap is
* shown at both ends of the tune range as well.
foreach tune 0.2 1.0
  alter vtune dc = $tune
  op
  let tap_drop_mv = 1e3 * (v(vddl) - v(xdut.xrf.xcore.var_bias))
  echo tap drop at $tune V of tune: $&tap_drop_mv mV
end
alter vtune dc = 0.6
op
let leak_line_mv = 1e3 * (v(xdut.xrf.xbias.line_raw) - v(xdut.xrf.xbias.line))
let leak_tap_mv = 1e3 * (v(vddl) - v(xdut.xrf.xcore.var_bias))
print leak_line_mv leak_tap_mv
.endc
.end
