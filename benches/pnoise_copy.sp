* Copy @copy@ of the oscillator, code 4 and 0.6 V tune, fed as in the pushing deck
vvin_@copy@ vin_@copy@_src 0 {vdd}
rvin_@copy@ vin_@copy@_src vin_@copy@ 0.2
vvddl_@copy@ vddl_@copy@_src 0 {vddl}
rvddl_@copy@ vddl_@copy@_src vddl_@copy@ 0.5
vvcore_@copy@ vcore_@copy@_src 0 {vddl + @vcore_step@}
rvcore_@copy@ vcore_@copy@_src vcore_@copy@ 0.2
iiref_@copy@ 0 iref_@copy@ 20u
riref_@copy@ iref_@copy@ 0 10meg
vota_@copy@ ota_@copy@_src 0 0.3
rota_@copy@ ota_@copy@_src ildo_@copy@ 1k
von_@copy@ on_@copy@_src 0 {vddl}
ron_@copy@ on_@copy@_src on_@copy@ 50
voff_@copy@ off_@copy@_src 0 0
roff_@copy@ off_@copy@_src off_@copy@ 50
vtune_@copy@ tune_@copy@_src 0 {0.6 + @tune_step@}
rtune_@copy@ tune_@copy@_src vtune_@copy@ 1k
rloadp_@copy@ outp_@copy@ vcore_@copy@ 50
cpadp_@copy@ outp_@copy@ 0 150f
rloadn_@copy@ outn_@copy@ vcore_@copy@ 50
cpadn_@copy@ outn_@copy@ 0 150f
xdut_@copy@ vcore_@copy@ vddl_@copy@ vin_@copy@ 0 iref_@copy@ on_@copy@ on_@copy@ off_@copy@ on_@copy@ off_@copy@ off_@copy@ vtune_@copy@ outp_@copy@ outn_@copy@ det_@copy@ ildo_@copy@ furlo_rf
ikick_@copy@ xdut_@copy@.tp xdut_@copy@.tn pulse(0 1m 0.1n 50p 50p 100p 1)
