# Sleep bench time-out

In the first corner sweep (`signoff sim` of all six benches), the sleep bench was stopped by its 60-minute time-out at tt and ss_cold, with no figure. The top bench, which ends 40 ns after shutdown, took 31 minutes, so most of the cost is in the 4 ps steps while the core runs, and the rest in the 2 us of sleep that follow.

The step pacer of the first sweep was a decaying sine, which kept the steps short for several hundred ns after the wake. It is now a behavioural source that stops at a set time, 40 ns after en falls, and the sleep bench paces at 5 GHz, since it times nothing. Its time-out is 105 minutes. The CI run on a clean clone then ran the three sleep corners for more than 58 minutes each, so this bench sets the CI wall time, and it stays the first to shorten when the sleep phase is profiled.
