# Frequency read from a dead tank

In the first tuning run at typical with the real bias legs, codes 5 to 7 gave frequencies near 4.45 to 4.6 GHz and output powers of -37 to -104 dBm. The tank had rung down to nothing after the start-up kick, and the zero crossings of the residue still gave a plausible frequency.

The tuning figures now check the tank's fundamental first. A code whose differential amplitude stays under 20 mV is reported as not oscillating, is left out of the fine-range search, and keeps its measured output power, so pout_min_dbm shows the dead code. Peak Vce is taken over the settled window only, since the kick itself is no operating condition.
