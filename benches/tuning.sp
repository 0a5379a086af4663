Furlo tuning over every coarse code at both ends of the fine range
.include ../spice/furlo.spice
.param vdd=1.8 vddl=1.2
.csparam vddl={vddl}

* Core rail held as the LDO holds it
vvcore vcore_src 0 {vddl}
rvcore vcore_src vcore 0.2
vvddl vddl_src 0 {vddl}
rvddl vddl_src vddl 0.5
vvin vin_src 0 {vdd}
rvin vin_src vin 0.2

* Reference current and the LDO amplifier tail it feeds
iiref 0 iref 20u
riref iref 0 10meg
vota ota_src 0 0.3
rota ota_src ildo 1k

* Enables on, detector clock parked
vref ref_src 0 {vddl}
rref ref_src ref_en 50
vbias bias_src 0 {vddl}
rbias bias_src bias_en 50
vdetclk detclk_src 0 0
rdetclk detclk_src det_clk 50

* Code and tune
vcode2 code2_src 0 0
rcode2 code2_src code2 50
vcode1 code1_src 0 0
rcode1 code1_src code1 50
vcode0 code0_src 0 0
rcode0 code0_src code0 50
vtune tune_src 0 0.2
rtune tune_src vtune 1k

* Load and pads
rloadp outp vcore 50
cpadp outp 0 150f
rloadn outn vcore 50
cpadn outn 0 150f

xdut vcore vddl vin 0 iref ref_en bias_en det_clk code2 code1 code0 vtune outp outn det ildo furlo_rf

* Start from a short differential kick, since only the steady state is measured
ikick xdut.tp xdut.tn pulse(0 1m 0.1n 50p 50p 100p 1)

.control
save v(outp) v(outn) v(vcore) v(xdut.tp) v(xdut.tn) v(xdut.tail_p) v(xdut.tail_n) v(xdut.tail_buf) v(xdut.xcore.rect) v(xdut.xcore.ref) v(xdut.xbias.tail_p_dummy) v(xdut.xbias.tail_n_dummy) v(xdut.xbias.tail_buf_dummy) v(xdut.xbias.ibias_det_dummy)
foreach code 0 1 2 3 4 5 6 7
  foreach tune 0.2 1.0
    reset
    let level0 = ($code % 2) * vddl
    let level1 = (floor($code / 2) % 2) * vddl
    let level2 = floor($code / 4) * vddl
    alter vcode0 dc = level0
    alter vcode1 dc = level1
    alter vcode2 dc = level2
    alter vtune dc = $tune
    tran 3p 30n
    wrdata tuning_{$code}_{$tune}.dat v(outp) v(outn) v(vcore) v(xdut.tp) v(xdut.tn) v(xdut.tail_p) v(xdut.tail_n) v(xdut.tail_buf) v(xdut.xcore.rect) v(xdut.xcore.ref) v(xdut.xbias.tail_p_dummy) v(xdut.xbias.tail_n_dummy) v(xdut.xbias.tail_buf_dummy) v(xdut.xbias.ibias_det_dummy)
  end
end

* Peak Vce again cold with the rails high, where Vbe is largest
foreach code 0 7
  reset
  let level = floor($code / 4) * 1.26
  alter vcode0 dc = level
  alter vcode1 dc = level
  alter vcode2 dc = level
  alter vvcore dc = 1.26
  alter vvddl dc = 1.26
  alter vtune dc = 1.0
  option temp=-10
  tran 3p 30n
  wrdata tuning_cold_{$code}.dat v(outp) v(outn) v(vcore) v(xdut.tp) v(xdut.tn) v(xdut.tail_p) v(xdut.tail_n) v(xdut.tail_buf) v(xdut.xcore.rect) v(xdut.xcore.ref) v(xdut.xbias.tail_p_dummy) v(xdut.xbias.tail_n_dummy) v(xdut.xbias.tail_buf_dummy) v(xdut.xbias.ibias_det_dummy)
end
.endc
.end
