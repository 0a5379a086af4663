# Leg drain kick at the bypass release

When bias_en steers the legs from their dummies to the core and buffer, the leg drains move, and the gate-drain capacitance of the legs (about 1 pF in all) moves the line. At tt the core leg drains step from the dummy emitters (260 mV) to the idle core emitters (307 mV) within 2 ns, then rise to about 370 mV as the oscillation grows, 8 to 50 ns after bias_en. The buffer leg drain goes from 274 mV to 320 mV. With the bypass open the line keeps the charge, and it rises by the amounts below.

| Corner | line − line_raw, 20 to 40 ns after bias_en | 100 to 120 ns after bias_en |
|---|---|---|
| tt | +0.80 mV | +0.90 mV |
| ss_cold | +0.55 mV | +0.66 mV |
| ff_hot | +1.03 mV | +1.12 mV |

The release was tried at three times in the settling run at tt. With the NOR input on bias_en (release 0.22 ns after bias_en, before the steering edge) the line ends 0.80 mV high. With the NOR input on steer (release 0.62 ns after bias_en, after the steering edge) it ends 0.79 mV high. With an ideal bench edge 60 ns after bias_en it ends 0.29 mV high, because the bypass takes back most of the kick and the line is still settling on the diode (about 20 ns with C1) when the bypass opens. The drawn release is at bias_en, because a few ns later gain nothing.

This is not fixed in furlo_bias. A release about 100 ns after bias_en, once the oscillation has settled, would take back the kick. No signal that late reaches the cell, so it needs a sequencer state on a new port (the top cell instantiates the cell by position) or a short delay cell. Dummy emitters at the oscillating emitter level would shrink the kick as well, but that level changes with code, amplitude and corner.
