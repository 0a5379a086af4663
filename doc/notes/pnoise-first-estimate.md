# Phase noise at the first estimate

## Problem
The first run of the pnoise bench misses the phase_noise_100k row at every corner. The estimate is -78.1 dBc/Hz at 100 kHz at tt against the specification's -88 dBc/Hz, and -16.6 dBc/Hz at 1 kHz against the -50 dBc/Hz stretch row. All three corners were run with `signoff sim signoff/furlo.toml pnoise --corner CORNER`, at code 4 and 0.6 V tune, on the schematic netlists.

| Term at 100 kHz (dBc/Hz) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Core and tank, white | -97.4 | -95.9 | -97.9 |
| Core and tank, flicker | -97.7 | -100.9 | -99.2 |
| LDO through the core-rail gain | -84.9 | -86.8 | -83.5 |
| Bias line into both tails | -79.4 | -84.3 | -78.5 |
| Tune line | -93.9 | -94.0 | -94.2 |
| Base node | -101.8 | -103.2 | -101.5 |
| Sum | -78.1 | -81.8 | -77.1 |

| Gain or density | tt | ss_cold | ff_hot |
|---|---|---|---|
| Frequency at code 4, 0.6 V (GHz) | 4.609 | 4.455 | 4.788 |
| Core rail, vtune held (MHz/V) | 272 | 227 | 299 |
| Bias line (MHz/V) | 1036 | 739 | 884 |
| Tune (MHz/V) | 303 | 343 | 241 |
| Base node (MHz/V) | 279 | 235 | 302 |
| LDO noise on vcore at 100 kHz (nV/sqrt(Hz)) | 29.8 | 28.5 | 31.8 |
| Bias line noise at 100 kHz (nV/sqrt(Hz)) | 14.6 | 11.7 | 19.0 |
| Macro power (mW) | 22.3 | 16.0 | 28.4 |
| FoM at 100 kHz (dB) | -157.9 | -162.7 | -156.2 |

## Cause
Two low-frequency routes set the figure, as the design review found for the first landing (R1 and R2). The bias line carries the thermal noise of its 1.1 Mohm filter resistor, filtered only by the leg gates, and moves the frequency by about 1 GHz/V through both tails at once. The base divider makes the core follow vcore at 272 MHz/V, so the LDO's 30 nV/sqrt(Hz) reaches the frequency. Together they give -78 dBc/Hz. The core and tank alone come to -94.5 dBc/Hz at tt, 1.5 dB over their -96 budget, and about half of that is the flicker noise of the tail legs, which reaches the frequency through the DC value of the emitter nodes' sensitivity (-101 dBc/Hz for each tail). The tune line is at -94 dBc/Hz against its -98 budget, because the varactor slope at 0.6 V is 303 MHz/V rather than the 170 MHz/V of the plan.

At 1 kHz every route gives more than a radian of phase deviation, so the small-angle relation between L and the phase spectrum no longer holds there. The bench still prints the phase-modulation density of the model and says so, and the stretch row stays unmet by far.

## How the estimate is made
The bench runs five copies of furlo_rf in one transient (a stiff rail, the tune stepped, the rail stepped, a current into the bias line, a current into the base node) for the frequency gains. A second transient holds a reference copy and six copies that take 2 fC impulses at tp, tn, tail_p, tail_n and vbase, and 5 fC at tp for linearity, at 16 phases of the cycle, each read 3.5 ns later against the reference. The noise currents into those five nodes are then taken from .noise with each node forced to its voltage at each of 16 phases, the bias line held quiet and every HBT held at its average temperature. The white term weights those currents with the sensitivities at 4.64 GHz. The flicker term takes the density above the 10 MHz floor at the offset through the DC value of each node's sensitivity. Each route is a .noise density of its net times its measured gain.

The approximations are these:
- The noise of each phase is that of the circuit frozen at that phase (quasi-static), and the white density near f0 stands for every harmonic.
- For flicker noise, each node is one source whose amplitude follows its density along the cycle, and the nodes are independent.
- Low-frequency noise at vbase is counted once, in the base-node route, so only the AC part of the vbase sensitivity enters the white term.
- The routes and the core terms are uncorrelated, and the bench's vddl and reference current are noiseless.
- The vbase impulses are read before the base node has fully recovered (14 % drift at tt), because its divider time constant is about 1.6 ns. The sensitivity of vbase is nearly constant over the cycle, so each step still carries the remainder of the one before.
- Pdc for the figure of merit is the macro's power with the core-rail current drawn from vin through the LDO (22.3 mW at tt), without the LDO's own quiescent current.

## State
Open. The design fixes are those of R1 and R2 in the design review: a bias line quieter by about 20 dB at 100 kHz, and a base bias that does not follow vcore, with the core-rail gain at 20 MHz/V or less. The tail legs' own flicker noise and the tune slope need a few dB more before the core line meets its budget.
