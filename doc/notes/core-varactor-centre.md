# Varactor tuning curve

## Problem
With lv NMOS inversion varactors alone (gate on the tank side at the vddl tap, source and drain on vtune) the tuning gain at typical was 82 MHz/V from 0.2 to 0.6 V and 340 MHz/V from 0.6 to 1.0 V. The C-V step sits near vtune 0.72 V at typical, 0.6 V at ss_cold and 0.85 V at ff_hot, and the channel length hardly moves it.

## First fix tried
Half of the width was moved to sg13_hv_nmos, whose step sits near 0.45 V. The curve became more linear, but the hv device has a Q of 6 to 30 at 4.6 GHz. Amplitude at code 7, vtune 0.2 V fell to 0.09 V single-ended.

## Fix kept
The hv devices were replaced by lv PMOS accumulation varactors with the well, source and drain on vtune. Their step sits near 0.35 V and their Q is high, so the sum tunes 147 to 265 MHz/V across the range at typical. The tank-side gate bias needs no DC current, because a divider on vddl would count against the sleep current.
