# LDO load step from no load

A 0 to 10 mA load step with 10 ns edges pulls vcore far outside 10% of vddl. With the 3.75 pF Miller capacitor vcore collapses to about 0 V at tt (-0.07 V) and overshoots to 1.79 V when the load is released. With a 15 pF Miller capacitor the dip was 0.745 V and the overshoot 1.54 V.

The cause is the gate drive. Going from the 100 uA bleeder to 10 mA, the 6000 um pass device needs its gate about 0.3 V lower. The five-transistor amplifier can move the gate only with its tail current (10 uA when this was run, 40 uA now), which takes several hundred ns, and the Miller path couples less than 1 V of gate per volt of vcore. So vcore must fall by more than the gate swing before the pass device catches up, whatever the output capacitor.

No fix was made inside the block. The macro keeps the LDO load constant (dummy legs, steered by bias_en), and a 1 mA step on a 10 mA standing load stays within 35 mV at tt, ss_cold and ff_hot. With the 40 uA tail and the 3.1 pF Miller capacitor the same step moves vcore by 33 to 34 mV. A larger step needs a faster gate driver or a much larger tail current, which changes the plan.
