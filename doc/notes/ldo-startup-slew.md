# LDO start-up is slew limited

With a 10 uA tail the amplifier slewed the pass gate down from vin for about 0.6 us before the pass device conducted, and vcore then rose at about 1.6 V/us. Start-up to within 10% of vddl took 1.2 us at tt and 2.1 us at ss_cold, far beyond the 64-cycle LDO state. Raising the tail to 40 uA alone still gave 1.1 us at tt to within 3%, because the gate still had to slew 0.5 V across about 20 pF and the soft-start RC then set a slow final approach.

Three changes fix it. The tail is 40 uA from the ildo leg. The soft-start RC is gone, so the Miller slew rate (tail current over the 3.1 pF capacitor, 10 to 15 V/us) sets the ramp. M18 pulls the pass gate down from ldo_en until vcore comes within an hv threshold of vddl, which removes the dead time before the pass device conducts. vcore now settles within 3% of vddl in 250 to 440 ns after the ldo_en edge, and it never rises more than 1 mV above its final value.

| Corner | Load | Settled within 3% |
|---|---|---|
| tt | 10.2 mA dummy legs | 317 ns |
| ss, -10 C, vddl 1.14 V | 9.3 mA dummy legs | 437 ns |
| ss, -10 C, vddl 1.26 V | 9.3 mA dummy legs | 382 ns |
| ff, 70 C, vddl 1.26 V | 11.7 mA dummy legs | 248 ns |
| ss, -10 C, vddl 1.14 V | 120 ohm | 403 ns |

A wider M18 (6 um) gave no gain, because the remaining time is spent moving the gate by another 0.2 V as the dummy legs turn on near 0.9 V.
