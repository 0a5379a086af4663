# Furlo

Furlo is a 4.596 GHz local-oscillator hard macro on IHP SG13G2 for the RF chain of a cesium CPT chip-scale atomic clock. A differential Colpitts core on npn13G2 HBTs sets the close-in phase noise. An LDO on sg13_hv devices makes the 1.2 V core rail from a 1.62 to 1.98 V input, a switchable mirror biases the core, the buffer and the detector from a bench reference current, an open-collector HBT pair drives the 100 ohm load, and a rectifier detector with a latch comparator raises ready once the oscillation is good. A SystemVerilog sequencer, synthesised onto the kit's standard cells, wakes the macro from sleep in a fixed order.

```
 vin ──► furlo_ldo ──► vcore ───────────────┬──────────────┬──────────► vcore pin (load return)
 vddl ─► (reference)     ▲ ldo_en           │              │
                         │           furlo_ind (tank L)    │
 iref ─► furlo_bias ── legs ─► furlo_core ──┴── tank ─► furlo_buf ──► outp, outn
            ▲ ref_en, bias_en    (HBT pair, bank, varactors, detector)
            │                      ▲ code[2:0], vtune       │ det
 clk, rst_n, en ─► furlo_seq ──────┴── det_clk ◄────────────┘ ──► ready, fault
```

## Results

Every figure below comes from the schematics (no layout is drawn yet), simulated in ngspice at each corner by the sign-off run of `.ci/run` on a clean clone of commit d21f7b1, which ended SIGNOFF OPEN after 5,289 s. The phase-noise figures are estimates: ngspice has no periodic noise analysis, so the pnoise bench combines impulse-sensitivity transients with `.noise` densities sampled along the cycle. Rows that still stand open are listed in `signoff/pending`.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Output frequency, code 4, 0.6 V | 4.527 to 4.665 GHz at tt, 4.2 to 5.0 GHz elsewhere | 4.603 GHz | 4.450 GHz | 4.782 GHz | top |
| Ready after bias_en, core seeded by tank noise | 100 ns or less | 49.9 ns | 49.9 ns | 49.9 ns | top |
| Peak Vce through wake and sleep | 1.5 V or less | 1.00 V | 1.03 V | 0.97 V | top |
| Total power after ready | 30 mW or less at tt | 21.0 mW | 15.4 mW | 27.4 mW | top |
| vcore, lowest from bias_en to ldo_en low | within 10% of vddl | 1.167 V | 1.116 V | 1.222 V | top |
| vcore, highest over the run | within 10% of vddl | 1.262 V | 1.207 V | 1.316 V | top |
| Power-down current, last 1 us of 2 us asleep | 2 uA or less | 0.061 uA | -0.002 uA | 0.951 uA | sleep |
| Fine-tune spare each side of 4.596 GHz, best code | 20% or more | 37.6% (code 4) | 50.0% (code 2) | 35.4% (code 7) | tuning |
| Output power into 100 ohm, worst code and tune | -5 dBm or more | -0.52 dBm | -2.69 dBm | 0.74 dBm | tuning |
| Peak Vce, every code and tune, and cold at 1.26 V | 1.5 V or less | 0.98 V | 0.98 V | 0.98 V | tuning |
| Core start-up from tank noise, slowest of codes 0 and 7 at both tune ends, -10 and 70 C | 50 ns or less | 15.4 ns | 23.3 ns | 11.1 ns | startup |
| LDO phase margin, worst of 8 points | 45 degrees or more | 57.1 | 57.6 | 56.9 | ldo_loop |
| Phase noise at 100 kHz (estimate) | -88 dBc/Hz or less | -91.1 dBc/Hz | -90.7 dBc/Hz | -91.5 dBc/Hz | pnoise |
| Phase noise at 1 kHz (estimate, stretch) | -50 dBc/Hz or less | -23.0 dBc/Hz | -26.5 dBc/Hz | -21.6 dBc/Hz | pnoise |
| Figure of merit at 100 kHz (estimate) |  | -171.4 dB | -172.0 dB | -171.1 dB | pnoise |
| Pushing over vin 1.62 to 1.98 V | 1 MHz or less at tt | 0.07 MHz |  |  | pushing |
| Core-rail pushing, vtune held | budget 20 MHz/V | 0.19 MHz/V |  |  | pushing |

Both the top bench, which times ready, and the startup bench seed the core with noise sized from the tank's noise density (0.9 uA held 20 ps across the tank, 5.7 pA/sqrt(Hz) at 4.6 GHz) from the bias_en edge, never with a kick. The detector bench runs its 20 fixed-seed mismatch samples at each corner in the sign-off run. The behavioural model and the sequencer's own benches and flow are not built yet.

The phase-noise estimate at 100 kHz adds these terms, each in dBc/Hz, against the budgets of the plan:

| Term at 100 kHz | Budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Core devices and tank, by impulse sensitivity | -96 | -94.7 | -94.2 | -95.3 |
| LDO on vcore through the core-rail gain | -101 | -141.4 | -130.6 | -128.7 |
| Bias line into both tails | -100 | -103.7 | -108.6 | -101.7 |
| Tune line (1 kohm source and varactor bias resistors) | -98 | -94.2 | -93.6 | -94.8 |
| Core base node | -101 | -107.2 | -108.1 | -106.6 |
| Sum | -92.4 | -91.1 | -90.7 | -91.5 |

The gains behind the low-frequency terms were measured in the same runs, from the frequency shift of settled transients for a small step:

| Gain | tt | ss_cold | ff_hot |
|---|---|---|---|
| Bias line to frequency (MHz/V) | 1023.3 | 801.8 | 871.7 |
| Core base node to frequency (MHz/V) | 254.5 | 219.0 | 282.2 |
| Tune to frequency at 0.6 V (MHz/V) | 292.0 | 360.4 | 220.5 |
| Core rail to frequency, tune held (MHz/V) | -0.4 | -1.5 | 1.6 |

The core's base divider runs from vddl, so the noise of your vddl rail reaches the base with a gain of 0.99 and no filter. With the divider's own noise, the base-node route stays within its budget only if vddl carries 3.75 nV/sqrt(Hz) or less at 100 kHz. The bias line's legs are thick oxide, so no gate current flows through its filter, and its bypass opens about 100 ns after bias_en, once the diode has taken back the steering kick. The offsets that the filters keep at the release are not yet printed with gains measured in the same run, so that rule of the design review stands open.

![Wake-up at typical](doc/plots/wake_tt.png)

The plot is drawn by `doc/plots/plot_wake.py` from the typical top run of the same sign-off run.

The longest single simulation of each bench at each corner in that run is below. The eight cores were shared by every bench of the run and by other simulations (load average 10 to 13 for its first hour), so these times are longer than on an idle machine. The top bench costs about 50 minutes of one core, about twice its cost before it was seeded by noise, because every new noise value is a breakpoint.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| top | 72 min | 70 min | 74 min |
| sleep | 56 min | 56 min | 55 min |
| tuning | 26 min | 25 min | 27 min |
| pnoise | 28 min | 27 min | 21 min |
| startup | 19 min | 15 min | 17 min |
| ldo_loop | under 1 min | under 1 min | under 1 min |
| pushing | 10 min |  |  |

The crossed corners (slow and hot, fast and cold at low supply, fast and hot at low supply, and passives against transistors) are run outside CI by `make crossed`, and their results, failures included, are in `doc/corners.md`. The fine-tune spare misses there at ss_bcs (16.9%, code 7).

The power-down current at ss_cold is the mean over the last microsecond of sleep, where the leakage is smaller than the charge still flowing back from the capacitors, so it comes out slightly negative.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vin | supply | 1.62 to 1.98 V | LDO input |
| vddl | supply | 1.14 to 1.26 V | Always-on logic rail, the LDO reference and the core's base bias; 3.75 nV/sqrt(Hz) or less at 100 kHz |
| vss | ground | 0 V | |
| vcore | supply output | follows vddl | Core rail, the return of the output load |
| iref | input | 20 uA into the pin | Reference current, shunted to vss in sleep |
| clk | input | vddl | 100 MHz clock, running in sleep too |
| rst_n | input | vddl | Asynchronous reset, active low |
| en | input | vddl | Wake request, asynchronous |
| code2, code1, code0 | input | vddl | Coarse code, code 0 is the highest frequency |
| vtune | input | 0.2 to 1.0 V | Fine tune, from a 1 kohm source |
| outp, outn | output | open collector | Drive 2 x 50 ohm to vcore, with 150 fF of pad each |
| ready | output | vddl | High while the detector sees oscillation |
| fault | output | vddl | High when the detector timed out, until en falls |

## Wake-up

After en rises, the sequencer raises ref_en for 16 cycles, so the bias line and the leg gates settle, then ldo_en for 64 cycles while vcore ramps into the constant dummy load of the legs. bias_en then steers the leg currents into the core, the buffer and the detector. The detector's first two decisions are blanked, and ready rises after two decisions in a row see oscillation. If none do within 32 cycles, fault rises instead. When en falls, bias_en, ldo_en and ref_en fall in that order, one cycle apart, and the clock gate closes.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Yosys (with read_slang built in), Icarus Verilog, Magic, Netgen, KLayout with its Python module, Python 3 with pip, and `signoff`, the project's sign-off command. Both commands below install the Python packages of `requirements.txt` (numpy, scipy, pytest and matplotlib) first. Every figure is judged only by `signoff`. Its last line reads SIGNOFF PASS, OPEN, PARTIAL or FAIL, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason.

Run the whole macro at typical, from sleep through ready and back (about 50 minutes of one core, with a progress line each minute):

    make sim-top

Run the tests of the measurement code:

    make test

The leaf schematics are drawn in xschem, with each device's size and the reason for it beside the device. furlo_core is drawn as four sheets (the HBT pair and feedback, the coarse bank, the varactors and their bias, and the detector), and its layout follows them. `layout/furlo_core.tcl` draws it in Magic with the kit's device generators and the kit's npn13G2 cells, and `signoff/furlo_core.toml` holds it to the kit's KLayout DRC, an LVS match in Netgen and the core's fine-tune spare on its extraction. MOS junction areas are left to the kit's models, which compute them from w and ng for a schematic. `make` alone netlists the xschem leaf cells into `build/netlist/`, synthesises the sequencer into `build/seq/furlo_seq.spice` and draws the core into `build/layout/furlo_core.gds`. `make signoff` runs `signoff run signoff/furlo.toml`, which took 87 minutes on 8 cores in the run above, while other simulations shared the machine. `make crossed` runs the crossed corners. `sim/ngsim` runs a deck by hand with the kit's OSDI models.

Every package named here was served.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem | Leaf cells and the four sheets of furlo_core as xschem schematics |
| layout | The Magic script that draws furlo_core, and the step that adds the resistor layers Magic leaves out |
| spice | The tank inductor model and the top cell `furlo` |
| rtl | The sequencer and its synthesis script |
| benches | ngspice decks of the sign-off benches |
| furlo | Measurement code the benches use |
| signoff | Sign-off configurations of the macro and of the drawn core, the locked limits and the open items |
| corners | The crossed corners, run outside CI |
| doc | Design review, crossed-corner results, notes on design failures, and plots with the script that draws them |
| tests | Tests of the measurement and phase-noise code |
