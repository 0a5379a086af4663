# Sleep bench run time

The sleep bench gave no figure in the first corner sweep (60-minute time-out at tt and ss_cold) nor in the first sign-off run of CI, where all three runs ended with exit code -9 after 105 minutes.

Two causes were found by hand runs of the tt deck with the time vector written out.

1. The trrandom current source across the tank stayed in the circuit to the end of the run. Once the core rail had discharged in sleep (about 1.1 us into the run), the time step fell to 0.64 ps and stayed there, so the 2 us of sleep would have taken hours. A pure-sleep run with the same source switched on at 100 ns slowed down in the same way, and one without it ran at about 3.4 time points per ns. That source injected no current in the first place (see `start-noise-source.md`), and the sleep bench times nothing, so it was removed from the top and sleep decks.
2. The deck saved every node of the whole macro, some 3,000 vectors. A run to 1.16 us wrote a 3 GB raw file, and the first sleep run held 4.7 GB after 50 minutes, so three sleep and three top runs side by side can exhaust the machine's memory. The top and sleep decks now save only the vectors that they write.

The wake in both decks was also shortened. en falls at 945 ns instead of 990 ns, 22 ns after ready rose in the first sweep (ready came 49.9 to 50.0 ns after bias_en at every corner, and bias_en rises at 872.7 ns). The top bench measures frequency and power from ready plus 10 ns to bias_en falling, 39 ns at tt. A hand run of the top deck at tt with en falling at 945 ns and the run ending at 990 ns took 26.5 minutes on one core.
