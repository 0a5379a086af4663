Furlo core start-up from the bias enable edge
.include ../spice/furlo.spice
.param vdd=1.8 vddl=1.2 t_bias=5n
.csparam vddl={vddl}

* Supplies
vvin vin_src 0 {vdd}
rvin vin_src vin 0.2
vvddl vddl_src 0 {vddl}
rvddl vddl_src vddl 0.5

* Reference current
iiref 0 iref 20u
riref iref 0 10meg

* Reference and LDO up, bias enable rising at t_bias
vrst rst_src 0 {vddl}
rrst rst_src rst_n 50
vref ref_src 0 {vddl}
rref ref_src ref_en 50
vldo ldo_src 0 {vddl}
rldo ldo_src ldo_en 50
vbias bias_src 0 pwl(0 0 {t_bias} 0 {t_bias+0.2n} {vddl})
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

xldo vin vddl 0 vcore vcore ldo_en rst_n ildo furlo_ldo
xdut vcore vddl vin 0 iref ref_en bias_en det_clk code2 code1 code0 vtune outp outn det ildo furlo_rf
xwildo ildo 0 cparasitic C=10f

* Start-up noise across the tank
* The tank_noise bench (tails steered off, tt) gives 5.7 pA/sqrt(Hz) of
* differential noise current at 4.6 GHz, the thermal noise of the tank's
* parallel loss. A Gaussian value held for 20 ps has a density of
* sigma*sqrt(2*20 ps), so sigma = 0.9 uA.
* ngspice's trrandom current source injects nothing (1e-21 A rms in a test
* deck), so a trrandom voltage source drives a behavioural current instead.
* Each new value is a breakpoint, which is why it is held for 20 ps, and
* the values start 1.7 ps after the bias_en edge, because a breakpoint that
* falls on a source edge or the stop time stops the run (time step too small).
vnoise noise 0 dc 0 trrandom(2 20p {t_bias + 1.7p} 0.9u 0)
rnoise noise 0 1meg
bnoise xdut.tp xdut.tn i = v(noise)

.control
save v(bias_en) v(xdut.tp) v(xdut.tn) v(vcore)
foreach code 0 7
  foreach tune 0.2 1.0
    reset
    let level = floor($code / 4) * vddl
    alter vcode0 dc = level
    alter vcode1 dc = level
    alter vcode2 dc = level
    alter vtune dc = $tune
    tran 4p 100n
    wrdata startup_{$code}_{$tune}.dat v(bias_en) v(xdut.tp) v(xdut.tn) v(vcore)
  end
end
.endc
.end
