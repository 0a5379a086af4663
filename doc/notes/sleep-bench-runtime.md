# Sleep bench run time

The sleep bench gave no figure in the first corner sweep (60-minute time-out at tt and ss_cold) nor in the first sign-off run of CI, where all three runs ended with exit code -9 after 105 minutes.

Two causes were found by hand runs of the tt deck with the time vector written out.

1. The trrandom current source across the tank stayed in the circuit to the end of the run. Once the core rail had discharged in sleep (about 1.1 us into the run), the time step fell to 0.64 ps and stayed there, so the 2 us of sleep would have taken hours. A pure-sleep run with the same source switched on at 100 ns slowed down in the same way, and one without it ran at about 3.4 time points per ns. That source injected no current in the first place (see `start-noise-source.md`), and the sleep bench times nothing, so it was removed from the top and sleep decks.
2. The deck saved every node of the whole macro, some 3,000 vectors. A run to 1.16 us wrote a 3 GB raw file, and the first sleep run held 4.7 GB after 50 minutes, so three sleep and three top runs side by side can exhaust the machine's memory. The top and sleep decks now save only the vectors that they write.

The wake in both decks was also shortened. en falls at 945 ns instead of 990 ns, 22 ns after ready rose in the first sweep (ready came 49.9 to 50.0 ns after bias_en at every corner, and bias_en rises at 872.7 ns). The top bench measures frequency and power from ready plus 10 ns to bias_en falling, 39 ns at tt. A hand run of the top deck at tt with en falling at 945 ns and the run ending at 990 ns took 26.5 minutes on one core.

## The transistor sequencer in a run of its own

Even so, the sleep bench stayed the longest of the sign-off run, 38 to 41 minutes a corner in the clean-clone run of bdebfe7, because the transistor netlist of the sequencer's cells cost nine tenths of every time point through the oscillation (see `top-sequencer-runtime.md`).

The bench is now a script, `benches/sleep.py`, that makes two runs a corner. The first wakes and sleeps the analog blocks with the sequencer as its gate-level netlist in Icarus, as in the top bench, with that netlist's kit buffers on a rail of their own so that their current stays out of the figure. Zero-volt sources between the sequencer and the analog blocks sense what each output sources into them. The second run takes the transistor sequencer alone through the same clock, reset and wake request, with det replayed edge for edge from the first run. The figure adds the second run's logic-rail current to both rails of the first, plus the current sourced by the outputs held high. The post fails the bench if either run misses ready, raises fault or sleeps for less than 1 us, if the transistor sequencer's bias_en or ready lands more than one clk period away from the first run's, or if a rail's mean current is negative or differs by more than 0.1 uA between the two halves of the last microsecond. Read back over the runs below, the halves differed by at most 40 nA (vddl at tt, 117 then 77 nA).

At ff_hot, `signoff sim signoff/furlo.toml sleep --corner ff_hot` on commit e6ad6d8 gave 0.917 uA (0.574 uA from the analog blocks, 0.343 uA from the transistor sequencer, 0.0004 uA sourced by its outputs) in 10.1 minutes, 4.4 for the first run and 5.7 for the second, with three other simulations on the machine. The single transistor run of bdebfe7 gave 0.92 uA there. The transistor sequencer no longer drives the analog blocks, so a runt or late edge of its own would no longer reach them in this bench. Its edges are held to the first run's within one clk period instead.
