Furlo first power-up with the rails ramped from zero
.include ../spice/furlo.spice
.param vdd=1.8 vddl=1.2
.param t_ramp=500n t_rst=2000n t_en=2030n
.param t_pace=2840n pace_freq=12g t_stop=3300n

* Analog blocks as transistors and the sequencer as its gate-level netlist,
* as in the top deck
xdut vin vddl 0 vcore iref rst_n code2 code1 code0 vtune outp outn det ref_en ldo_en bias_en det_clk furlo_analog
xseq clk rst_n en det ref_en ldo_en bias_en det_clk ready fault vddl 0 furlo_seq_logic

* Ramp both supplies from zero together
vvin vin_src 0 pwl(0 0 {t_ramp} {vdd})
rvin vin_src vin 0.2
vvddl vddl_src 0 pwl(0 0 {t_ramp} {vddl})
rvddl vddl_src vddl 0.5

* Scale the reference current with the rails
iiref 0 iref pwl(0 0 {t_ramp} 20u)
riref iref 0 10meg

* Drive clock, reset, enable and code from logic on the ramping vddl
vrail rail 0 pwl(0 0 {t_ramp} 1)
vclk clk_raw 0 pulse(0 1 2n 200p 200p 4.8n 10n)
bclk clk_src 0 v = {vddl} * v(clk_raw) * v(rail)
rclk clk_src clk 50
vrst rst_raw 0 pwl(0 0 {t_rst} 0 {t_rst + 0.2n} 1)
brst rst_src 0 v = {vddl} * v(rst_raw) * v(rail)
rrst rst_src rst_n 50
ven en_raw 0 pwl(0 0 {t_en} 0 {t_en + 0.2n} 1)
ben en_src 0 v = {vddl} * v(en_raw) * v(rail)
ren en_src en 50
bcode2 code2_src 0 v = {vddl} * v(rail)
rcode2 code2_src code2 50
vcode1 code1_src 0 0
rcode1 code1_src code1 50
vcode0 code0_src 0 0
rcode0 code0_src code0 50
btune tune_src 0 v = 0.6 * v(rail)
rtune tune_src vtune 1k

* Load and pads
rloadp outp vcore 50
cpadp outp 0 150f
rloadn outn vcore 50
cpadn outn 0 150f

* Step pacer from just before bias_en to the end, as in the top deck
* The step must stay the same from ready to the end, because Gear
* integration lengthens the period with the square of the step and the
* frequency error at ready compares two windows of one run.
bpace pace 0 v = u(time - {t_pace}) * sin(2 * 3.14159265 * {pace_freq} * (time - {t_pace}))
rpace pace pace_rc 1k
cpace pace_rc 0 10f

* Start-up noise across the tank
* bias_en rises after the clock edge at 2852 ns, the top deck's edge at
* 872 ns moved by the 1980 ns of the later reset release and en.
.param t_noise={2852n + 1.7p}
.include start_noise.inc
bnoise xdut.xrf.tp xdut.xrf.tn i = v(noise_win)

.options klu

.tran 1n {t_stop}
.control
set vectors = ( v(outp) v(outn) v(vcore) v(vin) v(vddl) v(rst_n) v(en) v(ldo_en) v(bias_en) v(ready) v(fault) v(xdut.xrf.tp) v(xdut.xrf.tn) v(xdut.xrf.tail_p) v(xdut.xrf.tail_n) v(xdut.xrf.tail_buf) v(xdut.xrf.xcore.rect) v(xdut.xrf.xcore.ref) v(xdut.xrf.xbias.tail_p_dummy) v(xdut.xrf.xbias.tail_n_dummy) v(xdut.xrf.xbias.tail_buf_dummy) v(xdut.xrf.xbias.ibias_det_dummy) v(noise_win) v(xdut.xrf.xbias.line) v(xdut.xrf.xbias.line_raw) v(xdut.xrf.xcore.var_bias) v(xdut.xrf.xcore.vbase) v(xdut.xrf.xcore.xpair.net1) )
save $vectors
run
wrdata power_up.dat $vectors
.endc
.end
