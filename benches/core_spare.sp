Furlo core fine-tune spare on the tank inductor
.param vddl=1.2
.csparam vddl={vddl}

* Core rail and low rail held
vvcore vcore_src 0 {vddl}
rvcore vcore_src vcore 0.2
vvddl vddl_src 0 {vddl}
rvddl vddl_src vddl 0.5

* Tail legs as the bias block draws them: steering switch on, 0.2 mA into
* the thick-oxide diode with its drain held near the leg drains, mirrored
* 1:10 into each 400 um leg, and the 0.17 pF that restores each emitter
itref vcore line 0.2m
xmcas line line diode 0 sg13_lv_nmos w=20u l=0.5u ng=2 m=1
xmref diode line 0 0 sg13_hv_nmos w=40u l=0.45u ng=4 m=1
xmlegp legp line 0 0 sg13_hv_nmos w=400u l=0.45u ng=40 m=1
xmlegn legn line 0 0 sg13_hv_nmos w=400u l=0.45u ng=40 m=1
xmsteerp tail_p vddl legp 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
xmsteern tail_n vddl legn 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
xctailp tail_p 0 cap_cmim w=10.6e-6 l=10.6e-6 m=1
xctailn tail_n 0 cap_cmim w=10.6e-6 l=10.6e-6 m=1

* Detector biased, clock parked
iibias ibias_det 0 0.2m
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

xdut vcore vddl 0 tp tn tail_p tail_n ibias_det code0 code1 code2 vtune bias_en det_clk det furlo_core
xind tp tn vcore furlo_ind

* Input half of the output buffer, which loads the tank: coupling MIMs, base
* bias and the HBT pair with its 6 mA tail and the 50 ohm loads
xcbufp tp basep cap_cmim w=6e-6 l=6e-6 m=1
xcbufn tn basen cap_cmim w=6e-6 l=6e-6 m=1
xrbufp biasb basep 0 rppd w=0.5e-6 l=7.5e-6 m=1 b=0
xrbufn biasb basen 0 rppd w=0.5e-6 l=7.5e-6 m=1 b=0
xrtop vcore biasb 0 rppd w=1e-6 l=4e-6 m=1 b=0
xrbot biasb 0 0 rppd w=1e-6 l=160e-6 m=1 b=0
xcbias biasb 0 cap_cmim w=30e-6 l=30e-6 m=1
xqbufp outn basep tailb 0 npn13G2 Nx=4
xqbufn outp basen tailb 0 npn13G2 Nx=4
itailb tailb 0 6m
rloadp outp vcore 50
rloadn outn vcore 50
cpadp outp 0 150f
cpadn outn 0 150f

* Start from a short differential kick, since only the steady state is measured
ikick tp tn pulse(0 1m 0.1n 50p 50p 100p 1)

.control
save v(tp) v(tn)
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
    wrdata core_spare_{$code}_{$tune}.dat v(tp) v(tn)
  end
end
.endc
.end
