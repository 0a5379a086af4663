Furlo tank noise current, the size of the start-up noise source
.include ../spice/furlo.spice
.param vdd=1.8 vddl=1.2

* Core rail held, tails steered to their dummies so only the tank is seen
vvcore vcore_src 0 {vddl}
rvcore vcore_src vcore 0.2
vvddl vddl_src 0 {vddl}
rvddl vddl_src vddl 0.5
vvin vin_src 0 {vdd}
rvin vin_src vin 0.2
iiref 0 iref 20u
riref iref 0 10meg
vota ota_src 0 0.3
rota ota_src ildo 1k
vref ref_src 0 {vddl}
rref ref_src ref_en 50
vbias bias_src 0 0
rbias bias_src bias_en 50
vdetclk detclk_src 0 0
rdetclk detclk_src det_clk 50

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

xdut vcore vddl vin 0 iref ref_en bias_en det_clk code2 code1 code0 vtune outp outn det ildo furlo_rf

* Test current across the tank
iin xdut.tp xdut.tn dc 0 ac 1

.control
noise v(xdut.tp, xdut.tn) iin lin 3 4.496g 4.696g
setplot noise1
let inoise_pa = 1e12 * inoise_spectrum[1]
print inoise_pa
.endc
.end
