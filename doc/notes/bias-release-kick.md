# Leg drain kick at the bypass release

## Problem
When bias_en steers the legs from their dummies to the core and buffer, the leg drains move, and the gate-drain capacitance of the legs (about 1 pF in all) moves the line. At tt the core leg drains step from the dummy emitters (260 mV) to the idle core emitters (307 mV) within 2 ns, then rise to about 370 mV as the oscillation grows, 8 to 50 ns after bias_en. The buffer leg drain goes from 274 mV to 320 mV. With the bypass open the line keeps the charge, and with the first lv legs it rose by the amounts below.

| Corner | line − line_raw, 20 to 40 ns after bias_en | 100 to 120 ns after bias_en |
|---|---|---|
| tt | +0.80 mV | +0.90 mV |
| ss_cold | +0.55 mV | +0.66 mV |
| ff_hot | +1.03 mV | +1.12 mV |

The release was tried at three times in the settling run at tt. With the bypass opening at bias_en the line ended 0.80 mV high, with it opening 0.62 ns later (after the steering edge) 0.79 mV high, and with an ideal bench edge 60 ns after bias_en 0.29 mV high, because the bypass had taken back most of the kick but the line was still settling on the diode.

## Cause
The kick lands while the oscillation grows, so a bypass that opens at bias_en keeps all of it. A bypass that opens later gives it back to the diode, but only as fast as the diode and the bypass can drain the line capacitance. With the first 10 um transmission gate on the thick-oxide line that took a time constant of about 110 ns (hand run of the LDO and furlo_rf at tt).

## Fix
The bypass now opens on release, a copy of bias_en delayed by R5 and C13 and squared by two inverters (M37, M38). The transmission gate is 40 um a side, four times the first one, so the diode drains the kick well within the delay. R5 is rppd: with rhigh the delay spread from 70 ns (ff_hot) to 167 ns (ss_cold) after bias_en, because rhigh moves more with its corner and with temperature. The off device of each inverter in sleep is thick oxide (M37N, M38P), so the delay adds no sleep leakage.

A transient of the bias cell alone, with the leg drains ramped by 70 mV from 8 to 50 ns after bias_en as the oscillation does (hand runs, not kept in the tree), gives:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Release after bias_en | 113.5 ns | 140.6 ns | 96.9 ns |
| line − line_raw just before the release | +0.043 mV | +0.031 mV | +0.052 mV |
| line − line_raw 150 ns after the release | −0.025 mV | −0.000 mV | −0.137 mV |

A top testbench run at tt with the release inside its window (a working copy, not the committed deck, whose en falls before the release) left 0.065 mV on the line from its awake value. The committed top testbench does not print these offsets yet: its gain steps after ready read the frequency while it still drifts by about 30 kHz/ns, so the gains they gave (260, -107 and -53 MHz/V for line, tap and base) are not trusted, and the row stays open in the pending list.
