# Sleep leakage through the amplifier

Once M11 took ref_filt instead of the discharged soft-start node, its gate sat at vddl in sleep. The amplifier then passed the ildo leg's leakage from vin through M15 and M11. With an lv stand-in leg that leaks 156 nA at ff, 70 C, the sleep current from vin after a wake rose from 35 nA to 192 nA.

M19 now sits between the pair's tail and the ibias pin, driven by en_hv, so the path is open in sleep. The sleep current after a wake is back to 35 nA from vin and 3 nA from vddl at ff, 70 C, which is the pass device's own leakage. The switch drops less than 10 mV at 33 uA.
