# Core base bias from vddl

The base divider of the HBT pair (R1, R2 in the pair sheet) is fed from vddl through an hv PMOS switch (M70), no longer from vcore. M70 is gated by an inverter (M71, M72) whose input is vcore and whose supply is vddl. The switch is therefore off whenever vcore is down, and on from the LDO state onwards, 640 ns before bias_en. The divider is a plain resistor divider, so it adds no feedback loop and needs no stability or start-up row of its own.

| Device | Size | Reason |
|---|---|---|
| M70 | sg13_hv_pmos, 200 um by 0.4 um, 20 fingers | 72 ohm on at tt, and about 1 nA of leakage when off at ff_hot |
| M71 | sg13_lv_pmos, 1 um by 0.13 um | inverter pull-up, holds M70 off while vcore is low |
| M72 | sg13_hv_nmos, 0.5 um by 0.45 um | inverter pull-down, pA of leakage in sleep, trips near 0.75 V of vcore |
| R1 | rppd, 2 um by 1.4 um, 216 ohm | 288 ohm with M70, wide to keep its 1/f noise low |
| R2 | rppd, 0.5 um by 38 um, 19.4 kohm | base at 0.98 of vddl |

The divider takes 66 uA from vddl while awake, and its Thevenin resistance is 284 ohm (588 ohm before). At tt the base sits at 1.1807 V, 4.2 mV above the vcore-fed divider, which raises the frequency by about 1.2 MHz.

## Why vcore gates the switch

In sleep vcore is discharged to 0 V while vddl stays up. A base held near vddl would then forward-bias both base-collector junctions through the tank (about 1 mA through R1). Gating from vcore removes that case directly, in every state where vcore is down, and the base has settled well before bias_en. Gating from bias_en would close the switch only at bias_en.

## Figures

Runs are at tt unless a corner is named, on the schematic, with the netlists built by `make all` on a copy of the tree. The runs marked as hand runs are ngspice decks that are not kept in the tree. Every run used the bias block as it was before its line filter moved to 290 Hz, so the bias-line share of the base-node noise below (3.5 nV/sqrt(Hz) at 1 kHz) is that of the older line.

| Figure | vcore-fed divider | Now | Run |
|---|---|---|---|
| kpush_mhz_per_v (vcore stepped, vtune held) | 272 to 275 | 0.049 | `signoff sim signoff/furlo.toml pushing --corner tt` |
| push_mhz (vin 1.62 to 1.98 V) | 0.11 | 0.060 | same |
| Base-node noise at 100 kHz | 4.10 nV/sqrt(Hz) | 2.48 nV/sqrt(Hz) | `.noise` at vbase, awake, core rail and vddl from sources (hand run) |
| Base-node noise at 1 kHz | 27.6 nV/sqrt(Hz) | 12.0 nV/sqrt(Hz) | same |
| Base-to-frequency gain | | 281.9 MHz/V | two settled transients (hand run, below) |
| Frequency noise K v at 100 kHz | | 0.70 Hz/sqrt(Hz), about -106 dBc/Hz | product of the two |
| Frequency noise K v at 1 kHz | | 3.4 Hz/sqrt(Hz), about -52 dBc/Hz | same |

At 100 kHz the base-node noise comes from R1 (1.9 nV/sqrt(Hz)), the channel of M70 (1.1 nV/sqrt(Hz)) and the base-current 1/f noise of each HBT through the divider (0.8 nV/sqrt(Hz) each). At 1 kHz the HBT base-current 1/f noise (7.2 nV/sqrt(Hz) each) and the bias-line resistor (3.5 nV/sqrt(Hz)) lead. The base-current noise scales with the Thevenin resistance, which is why the divider current was doubled.

The gain was taken from furlo_rf fed as the tuning testbench feeds it, at code 4 and 0.6 V tune, with a bench current of -10 uA and then +10 uA into the base node. The base moved from 1.17706 V to 1.18273 V (mean over 15 to 30 ns) and the output frequency from 4.610341 GHz to 4.611941 GHz.

Start-up and tuning were run again on the changed core (both changes of this note and of the tap bypass in place):

| Figure | First landing | Now | Run |
|---|---|---|---|
| t_start_ns, tt | 16.1 | 15.67 (13.27 at -10 C) | `signoff sim signoff/furlo.toml startup --corner tt` |
| t_start_ns, ss_cold | 23.5 | 23.07 (18.28 at -10 C) | `signoff sim signoff/furlo.toml startup --corner ss_cold` |
| spare_pct, tt | 35.8 (code 4) | 35.0 (code 4) | `signoff sim signoff/furlo.toml tuning --corner tt` |
| pout_min_dbm, tt | 0.40 | 0.408 | same |
| vce_peak_v, tt | 0.99 | 0.988 | same |

The spare at code 4 falls by 0.8 points because the higher base moves every code about 1.5 MHz up.

## Cost: vddl noise reaches the base

vddl reaches the base with a gain of 0.99 at 100 kHz, because the divider has no filter below its 190 MHz corner. The divider's own noise takes 0.70 Hz/sqrt(Hz) of the base-node route's 1.26 Hz/sqrt(Hz) budget, so the route stays within budget only if vddl carries 3.75 nV/sqrt(Hz) or less at 100 kHz. That is a requirement on the bench rail. If vddl cannot meet it, the base needs a filter of 10 kHz or lower, which must then be bypassed while rst_n is low and charged again before bias_en at every wake.

## Power-up and sleep

Hand power-up runs of the LDO and furlo_rf (rails up in 100 ns, rst_n held 2 us, ref_en, ldo_en and bias_en as the sequencer drives them) gave these results:

| Item | tt | ss_cold |
|---|---|---|
| Base with vddl up and vcore at 0 V | 4.9 mV while vddl rises, under 0.3 mV after | 5.7 mV while vddl rises, under 0.6 mV after |
| vcore at which M70 turns on | 0.84 V | 0.87 V |
| Largest base-collector forward bias before bias_en | 0.29 V | 0.19 V |
| Base within 1 mV of its final value | 459 ns before bias_en | 373 ns before bias_en |

In sleep M71 holds the gate of M70 at vddl. DC runs of the pair and varactor sheets at ff_hot, 70 C, with their sleep voltages give 1.1 nA through M70 and the divider, and 0.37 nA more into the varactor tap (now held at vddl, see the note on the tap bypass). An operating-point run of the whole macro in reset at ff_hot gives 0.9434 uA against 0.9420 uA with the vcore-fed divider.

| Run | Corner | i_pd_ua |
|---|---|---|
| `signoff sim signoff/furlo.toml sleep --corner ff_hot`, first landing | ff_hot | 0.96 |
| same, with this change | ff_hot | 0.9526 |

The sleep row is met (2 uA), but the macro stays over its 0.8 uA design budget at ff_hot, as before this change.

## Correction
The 282 MHz/V base gain came from a bench whose vcore was held by a source. With the LDO carrying the step, a working copy of the top testbench measured 179 MHz/V at tt and 198 MHz/V at ff_hot (note on the release offsets).
