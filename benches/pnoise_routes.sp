Furlo phase noise: low-frequency noise on the core rail, bias line, base node and tune line
.include @header@
.include @netlist@
.include @root@/spice/furlo.spice

* Oscillator fed by its LDO, as in the top cell
vvin_l vin_l_src 0 {vdd}
rvin_l vin_l_src vin_l 0.2
vvddl_l vddl_l_src 0 {vddl}
rvddl_l vddl_l_src vddl_l 0.5
iiref_l 0 iref_l 20u
riref_l iref_l 0 10meg
von_l on_l_src 0 {vddl}
ron_l on_l_src on_l 50
voff_l off_l_src 0 0
roff_l off_l_src off_l 50
vtune_l tune_l_src 0 0.6
rtune_l tune_l_src vtune_l 1k
rloadp_l outp_l vcore_l 50
cpadp_l outp_l 0 150f
rloadn_l outn_l vcore_l 50
cpadn_l outn_l 0 150f
xldo_l vin_l vddl_l 0 vcore_l vcore_l on_l on_l ildo_l furlo_ldo
xdut_l vcore_l vddl_l vin_l 0 iref_l on_l on_l off_l on_l off_l off_l vtune_l outp_l outn_l det_l ildo_l furlo_rf
xwildo_l ildo_l 0 cparasitic C=10f

@copy@

* Varactor control of the stiff copy: the tune net less the mean of the varactor gates
btune_control tune_control 0 v = @tune_control@

vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k

* KLU breaks .noise
.options sparse

.control
set num_threads=1
set numdgt=12
destroy all
noise v(vcore_l) vnoise_in dec 3 1k 4.65g
setplot noise1
wrdata routes_ldo.dat onoise_spectrum
destroy all
noise v(xdut_s.xbias.line) vnoise_in dec 3 1k 4.65g
setplot noise1
wrdata routes_line.dat onoise_spectrum
destroy all
noise v(xdut_s.xcore.vbase) vnoise_in dec 3 1k 4.65g
setplot noise1
wrdata routes_base.dat onoise_spectrum
destroy all
noise v(tune_control) vnoise_in dec 3 1k 4.65g
setplot noise1
wrdata routes_tune.dat onoise_spectrum
.endc
.end
