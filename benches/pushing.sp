Furlo frequency pushing by the input rail and by the core rail
.include ../spice/furlo.spice
.param vdd=1.8 vddl=1.2
.csparam vddl={vddl}

* Copy a: fed by its LDO from vin, which is swept
vvin vin_src 0 {vdd}
rvin vin_src vin 0.2
vvddl vddl_src 0 {vddl}
rvddl vddl_src vddl 0.5
iirefa 0 irefa 20u
rirefa irefa 0 10meg
vcona con_a_src 0 {vddl}
rcona con_a_src con_a 50
vbiasa bias_a_src 0 {vddl}
rbiasa bias_a_src bias_a 50
vzeroa zero_a_src 0 0
rzeroa zero_a_src zero_a 50
vtunea tune_a_src 0 0.6
rtunea tune_a_src vtune_a 1k
rloadpa outp_a vcore_a 50
cpadpa outp_a 0 150f
rloadna outn_a vcore_a 50
cpadna outn_a 0 150f
xldoa vin vddl 0 vcore_a vcore_a con_a con_a ildo_a furlo_ldo
xa vcore_a vddl vin 0 irefa con_a bias_a zero_a con_a zero_a zero_a vtune_a outp_a outn_a det_a ildo_a furlo_rf
xwildoa ildo_a 0 cparasitic C=10f
ikicka xa.tp xa.tn pulse(0 1m 0.1n 50p 50p 100p 1)

* Copy b: core rail from a source, stepped with the tune held
vvcoreb vcore_b_src 0 {vddl}
rvcoreb vcore_b_src vcore_b 0.2
iirefb 0 irefb 20u
rirefb irefb 0 10meg
vconb con_b_src 0 {vddl}
rconb con_b_src con_b 50
vbiasb bias_b_src 0 0
rbiasb bias_b_src bias_b 50
vzerob zero_b_src 0 0
rzerob zero_b_src zero_b 50
vtuneb tune_b_src 0 0.6
rtuneb tune_b_src vtune_b 1k
vota ota_b_src 0 0.3
rota ota_b_src ildo_b 1k
rloadpb outp_b vcore_b 50
cpadpb outp_b 0 150f
rloadnb outn_b vcore_b 50
cpadnb outn_b 0 150f
xb vcore_b vddl vin 0 irefb con_b bias_b zero_b con_b zero_b zero_b vtune_b outp_b outn_b det_b ildo_b furlo_rf
ikickb xb.tp xb.tn pulse(0 1m 0.1n 50p 50p 100p 1)

.control
save v(outp_a) v(outn_a) v(vcore_a) v(xa.tp) v(xa.tn) v(outp_b) v(outn_b) v(vcore_b) v(xb.tp) v(xb.tn)

* Sweep the input rail, copy b idle
foreach supply 1.62 1.8 1.98
  reset
  alter vvin dc = $supply
  tran 3p 30n
  wrdata pushing_vin_{$supply}.dat v(outp_a) v(outn_a) v(vcore_a) v(xa.tp) v(xa.tn)
end

* Step the core rail, copy a idle
foreach rail 1.15 1.25
  reset
  alter vbiasa dc = 0
  alter vbiasb dc = vddl
  alter vvcoreb dc = $rail
  tran 3p 30n
  wrdata pushing_vcore_{$rail}.dat v(outp_b) v(outn_b) v(vcore_b) v(xb.tp) v(xb.tn)
end
.endc
.end
