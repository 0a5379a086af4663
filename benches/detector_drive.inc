* Detector drive and trip search
* Enable at 2.5 ns, which releases the latch
* The sequencer holds det_clk high while bias_en is low. bias_en rises just
* after a rising clock edge, so det_clk first falls at the next falling edge,
* 4.8 to 4.9 ns after bias_en in the kit's cells. The bench allows 4.5 ns.
vbias bias_src 0 pwl(0 0 2.5n 0 2.7n {vddl})
rbias bias_src bias_en 50
vdetclk detclk_src 0 pulse({vddl} 0 7n 200p 200p 4.8n 10n)
rdetclk detclk_src det_clk 50

* Detector bias, on from the enable
iibias ibias_det 0 pwl(0 0 2.5n 0 2.7n 0.2m)
ribias ibias_det 0 1meg

* Code 4 and 0.6 V tune
vcode2 code2_src 0 {vddl}
rcode2 code2_src code2 50
vcode1 code1_src 0 0
rcode1 code1_src code1 50
vcode0 code0_src 0 0
rcode0 code0_src code0 50
vtune tune_src 0 0.6
rtune tune_src vtune 1k

* Core with its tails open, so the pair and bank only load the tank
xdut vcore vddl 0 tp tn tail_p tail_n ibias_det code0 code1 code2 vtune bias_en det_clk det furlo_core
xind tp tn vcore furlo_ind

* Routing estimates and the sequencer's three gate inputs on det
xwtp tp 0 cparasitic C=8f
xwtn tn 0 cparasitic C=8f
xwtailp tail_p 0 cparasitic C=10f
xwtailn tail_n 0 cparasitic C=10f
xwdet det 0 cparasitic C=5f
cseq det 0 6f

* Drive staircases, in steps of the source amplitude
* Every step lasts 20 ns with a 1 ns ramp, and its two decisions fall 7 and
* 17 ns after it starts. Both staircases hold no drive in step 0, so a latch
* set at the enable edge or by the first decisions fails the run instead of
* passing for a trip. The coarse staircase skips its first two steps.
vbase base 0 0
vbase_on base_on 0 pwl(0 0 20n 0 21n 1)
vcoarse coarse 0 0
vfine fine 0 0
vcoarse_step coarse_step 0 pwl(0 0 20n 0 21n 3 40n 3 41n 4 60n 4 61n 5 80n 5 81n 6
+ 100n 6 101n 7 120n 7 121n 8 140n 8 141n 9 160n 9 161n 10 180n 10 181n 11 200n 11
+ 201n 12 220n 12 221n 13 240n 13 241n 14 260n 14 261n 15 280n 15 281n 16 300n 16
+ 301n 17 320n 17 321n 18 340n 18 341n 19 360n 19 361n 20)
vfine_step fine_step 0 pwl(0 0 20n 0 21n 1 40n 1 41n 2 60n 2 61n 3 80n 3 81n 4
+ 100n 4 101n 5 120n 5 121n 6 140n 6 141n 7 160n 7 161n 8 180n 8 181n 9 200n 9 201n 10)
bdrive drive 0 v = v(base) * v(base_on) + v(coarse) * v(coarse_step) + v(fine) * v(fine_step)

* Tank drive, AC-coupled through 250 ohm on each side
bsrcp srcp 0 v = v(drive) * sin(2 * pi * {fdrive} * time)
bsrcn srcn 0 v = -v(drive) * sin(2 * pi * {fdrive} * time)
rsrcp srcp coupp 250
ccoupp coupp tp 10p
rsrcn srcn coupn 250
ccoupn coupn tn 10p

.control
set num_threads=1
save v(det) v(tp) v(tn) v(drive) v(vcore)
let half = vddl / 2
let high = 0.9 * vddl

* Run the coarse staircase, 30 mV a step
* Each run stops once det is high, so a sample costs only the steps up to its trip.
alter vcoarse dc = 0.03
stop when v(det) > $&high
tran 2p 380n 0 5p
wrdata detector_coarse.dat v(det) v(tp) v(tn) v(drive) v(vcore)

* Bracket the trip between the step before det rose and the step it rose on
let t_det = 0
let upper = 0
let lower = 0
meas tran t_det when v(det)=$&half rise=1
meas tran upper find v(drive) at=$&t_det

* Climb the bracket again in nine fine steps, and one past it
if upper > 0
  let t_before = t_det - 20n
  meas tran lower find v(drive) at=$&t_before
  let fine_step_size = (upper - lower) / 9
  delete all
  reset
  alter vcoarse dc = 0
  alter vbase dc = lower
  alter vfine dc = fine_step_size
  stop when v(det) > $&high
  tran 2p 220n 0 5p
  wrdata detector_fine.dat v(det) v(tp) v(tn) v(drive) v(vcore)
else
  echo "det did not rise on a driven step, so the fine staircase is not run"
end
.endc
