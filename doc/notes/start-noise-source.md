# Start-up noise source

The top, sleep and startup decks of the first cut seeded the core with `inoise tp tn dc 0 trrandom(2 4p td 2.0u 0)`, a Gaussian current sized from the tank's noise density. A test deck with that source into 1 ohm gave 1e-21 A rms, against 2.0 uA from the same trrandom on a voltage source, so ngspice 45's trrandom current source injects nothing. The start-up times of the first sweep (18.1 ns at tt, 28.7 ns at ss_cold) and the ready times of the top bench were therefore seeded by the bias_en edge and the circuit's own asymmetry, not by noise.

Noise that works comes from a trrandom voltage source driving a behavioural current across the tank. Every new value of that source is a breakpoint, after which ngspice restarts at a tenth of the step with first-order integration. With 4 ps values a test deck took 99,657 time points for 90 ns against 108 without the source.

The startup bench now uses that form with values held for 20 ps (0.9 uA, the same density at 4.6 GHz). The top and sleep decks carry no noise source. In the top deck the breakpoints would cost roughly 60% more time points over the 140 ns that the core runs (an estimate from the restart after each breakpoint, about 8 steps in every 20 ps instead of 5, not a run), and a first try with 4 ps values stopped at ff_hot with a time step too small in the buffer HBT at the first det_clk edge (882.2 ns). The sleep bench times nothing, so it needs no seed. The ready time of the top bench is still seeded by the bias_en edge, and that stays open in `signoff/pending`.

The first startup run with the new source stopped at ss_cold 70 C with a time step too small in the buffer HBT at exactly 100 ns, the stop time. Values held 20 ps from the 5 ns bias_en edge put a breakpoint on the stop time and on the end of the bias_en ramp. The values now start 1.7 ps after the edge, off every source edge, and the startup bench then ran at ss_cold, tt and ff_hot (start-up at most 23.5 ns, `signoff sim` of the startup bench at each corner).

## Top bench seeded by noise

The top deck now carries the same source as the startup deck, started 1.7 ps after the clock edge at 872 ns that raises bias_en (bias_en crosses half of vddl 0.55 to 0.92 ns later at the three corners) and windowed to 40 ns by a behavioural source, and the post checks that the noise is on at bias_en with its expected size. The trrandom source still breaks the time step every 20 ps after the window closes, to the end of the run. At tt the run took 56,853 time points against about 42,000 without the source (390 points per ns from 872 ns on, against 250 set by the step pacer alone), and about 50 minutes of one core against 26.5 (`signoff sim signoff/furlo.toml top --corner tt`, with other simulations sharing the machine). The ready times came out at 49.9 ns at all three corners in the clean-clone sign-off run, the same five clock cycles as with the kick, and the sleep deck still has no source.
