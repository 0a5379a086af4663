# Thick-oxide legs loading the emitters

## Problem
The first thick-oxide legs were drawn at 1.4 uA/um (M19 and M22 at 1400 um, L = 0.45 um) to keep them in weak inversion. The pnoise bench at tt then gave a tank amplitude of 410 mV differential against 638 mV with the lv legs, the core's own white-noise term rose from −96.7 to −91.9 dBc/Hz, and the estimate at 100 kHz fell to −89.8 dBc/Hz (−91.1 before).

## Cause
Each core leg hangs on an emitter through its steering switch, and the loss it adds there at the oscillation frequency scales with the hv device's width. An AC run into tail_p of the bias cell alone at 4.5 GHz, 0.3 V (hand run, as in the note on the leg loading):

| Leg | Loss at the emitter | Capacitance |
|---|---|---|
| lv, 650 um, L = 0.5 um | 3.95 mS | 0.69 pF |
| hv, 1400 um | 11.5 mS | 0.69 pF |
| hv, 500 um | 6.0 mS | 0.55 pF |
| hv, 400 um | 5.1 mS | 0.52 pF |

An hv device alone at 2 mA gives 3.3 mS at 400 um and 9.4 mS at 1400 um, nearly independent of its current, so the loss goes with the width and not with the bias.

The narrower legs then gave 586 mV of tank amplitude in the pnoise bench at tt, but moved the frequency from 4.6031 to 4.6434 GHz, because they hang 0.17 pF less on each emitter than the lv legs that the emitter divider of the core was sized with (see the note on the leg loading). A shift of 0.9% would cost the fine-tune spare at ff_hot, where code 7 keeps only 35% of the range below 4.596 GHz.

## Fix
The legs run at 5 uA/um: M19 and M22 at 400 um, M25 at 1200 um, M28 and the diode M7 at 40 um, M31 at 8 um. At 0.15 V of drain they still carry more than the lv legs did at every corner (see the note on the leg gate current). The loss stays about 30% above that of the lv legs.

C14 and C15, 0.17 pF of cap_cmim from each core tail to vss, restore the emitter capacitance: the same AC run gives 0.708, 0.693 and 0.671 pF at 0.25, 0.3 and 0.37 V, against 0.709, 0.692 and 0.662 pF with the lv legs.
