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

Every figure below comes from the schematics, simulated in ngspice at each corner by the sign-off run of `.ci/run` on a clean clone of commit fc8e695, which took 1,537 s in all with both configurations run side by side. Its spec check ended OPEN after 1,270 s, with 14 of 20 items passed and the other six in the pending list, and its faults check passed in 218 s: the planted start-up fault leaves the core dead at every corner, and the startup row fails on it. The top bench runs the sequencer as its gate-level netlist in Icarus between kit buffers (see `doc/notes/top-sequencer-runtime.md`). The sleep bench wakes the analog blocks the same way, then runs the transistor sequencer alone with det replayed from that run and adds its current (see `doc/notes/sleep-bench-runtime.md`). The drawn core is signed off on its own (see Drawn core below), but the macro's benches do not simulate its extraction yet. Three rows come from the drawn core's extraction instead and name their runs: ready at ss_cold with the whole macro on it, and the drawn detector's trip. The sign-off run draws the detector's mismatch samples at tt only, so its ss_cold and ff_hot figures come from `signoff sim signoff/furlo.toml detector --samples 20` at those corners, run before the core's wire-load estimates were removed from its schematic. The phase-noise figures are estimates: ngspice has no periodic noise analysis, so the pnoise bench combines impulse-sensitivity transients with `.noise` densities sampled along the cycle. Rows that still stand open are listed in `signoff/pending`.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Output frequency, code 4, 0.6 V | 4.527 to 4.665 GHz at tt, 4.2 to 5.0 GHz elsewhere | 4.622 GHz | 4.470 GHz | 4.801 GHz | top |
| Ready after bias_en, core seeded by tank noise | 100 ns or less | 49.9 ns | 49.9 ns | 49.9 ns | top |
| Ready after bias_en, transistor sequencer | none (printed) | 50.0 ns | 49.9 ns | 50.0 ns | sleep |
| Ready after bias_en, drawn core's extraction | 100 ns or less |  | 49.6 ns |  | top, `corners/extracted_core.toml` |
| Peak Vce through wake and sleep | 1.5 V or less | 0.99 V | 1.01 V | 0.95 V | top |
| Total power after ready | 30 mW or less at tt | 20.4 mW | 15.3 mW | 25.3 mW | top |
| vcore, lowest from bias_en to ldo_en low | within 10% of vddl | 1.174 V | 1.075 V | 1.235 V | top |
| vcore, highest over the run | within 10% of vddl | 1.258 V | 1.193 V | 1.310 V | top |
| Power-down current, last 1 us of 2 us asleep | 2 uA or less | 0.11 uA | 0.06 uA | 0.92 uA | sleep |
| Fine-tune spare each side of 4.596 GHz, best code | 20% or more | 35.4% (code 5) | 41.2% (code 2) | 26.2% (code 7) | tuning |
| Output power into 100 ohm, worst code and tune | -5 dBm or more | -0.61 dBm | -2.62 dBm | 0.62 dBm | tuning |
| Peak Vce, every code and tune, and cold at 1.26 V | 1.5 V or less | 0.98 V | 0.98 V | 0.98 V | tuning |
| Core start-up from tank noise, slowest of codes 0 and 7 at both tune ends, -10 and 70 C | 50 ns or less | 16.3 ns | 26.1 ns | 11.5 ns | startup |
| LDO phase margin, worst of 8 points | 45 degrees or more | 57.9 | 58.0 | 57.6 | ldo_loop |
| Phase noise at 100 kHz (estimate) | -88 dBc/Hz or less | -91.1 dBc/Hz | -90.7 dBc/Hz | -91.3 dBc/Hz | pnoise |
| Phase noise at 1 kHz (estimate, stretch) | -50 dBc/Hz or less | -23.1 dBc/Hz | -26.7 dBc/Hz | -22.9 dBc/Hz | pnoise |
| Figure of merit at 100 kHz (estimate) |  | -171.3 dB | -171.8 dB | -171.0 dB | pnoise |
| Detector trip, differential tank peak, 20 mismatch samples | 100 to 300 mV | 180 to 229 mV, sigma 14.2 mV | 182 to 230 mV, sigma 13.7 mV (signoff sim) | 172 to 226 mV, sigma 15.1 mV (signoff sim) | detector |
| Detector trip on the drawn core's extraction, nominal, and 20 mismatch samples | 100 to 300 mV | 196.0 mV; 179.6 to 225.3 mV, sigma 12.4 mV | 194.9 mV; 179.5 to 218.4 mV, sigma 11.2 mV | 198.3 mV; 178.8 to 234.1 mV, sigma 14.6 mV | detector, `corners/core_mismatch.toml` |
| Detector trip on the drawn core's extraction, vcore 70 mV below vddl | 100 to 300 mV |  | 189.7 mV |  | detector, `signoff/furlo_core.toml` |
| Pushing over vin 1.62 to 1.98 V | 1 MHz or less at tt | 0.05 MHz |  |  | pushing |
| Core-rail pushing, vtune held | budget 20 MHz/V | 1.23 MHz/V |  |  | pushing |

The nominal trips on the drawn core come from `signoff sim signoff/furlo_core.toml detector` on commit e676f18, and its mismatch samples from `signoff sim --samples 20 corners/core_mismatch.toml detector` (the command of `make core-mismatch`) on commit 86b4810, whose nominal trips agree with those of e676f18 within 0.05 mV. The two commits differ only in the wiring of ref and rect_lo beside the tank's tracks. The ready row on the drawn core comes from `signoff sim corners/extracted_core.toml top --corner ss_cold` on commit 86b4810, with the rest of the macro as transistors and the sequencer co-simulated as in the sign-off run. The output ran at 4.234 GHz there, 5.3% below the schematic, because the tank is not yet re-centred for its wiring (see Drawn core), and the total power was 15.3 mW.

Both the top bench, which times ready, and the startup bench seed the core with noise sized from the tank's noise density (0.9 uA held 20 ps across the tank, 5.7 pA/sqrt(Hz) at 4.6 GHz) from the bias_en edge, never with a kick. The behavioural model and the sequencer's own benches and flow are not built yet.

The phase-noise estimate at 100 kHz adds these terms, each in dBc/Hz, against the budgets of the plan:

| Term at 100 kHz | Budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Core devices and tank, by impulse sensitivity | -96 | -94.6 | -94.1 | -94.9 |
| LDO on vcore through the core-rail gain | -101 | -131.5 | -133.2 | -123.0 |
| Bias line into both tails | -100 | -104.3 | -109.9 | -101.9 |
| Tune line (1 kohm source and varactor bias resistors) | -98 | -94.2 | -93.5 | -94.7 |
| Core base node | -101 | -110.3 | -110.5 | -110.0 |
| Sum | -92.4 | -91.1 | -90.7 | -91.3 |

The gains behind the low-frequency terms were measured in the same runs, from the frequency shift of settled transients for a small step:

| Gain | tt | ss_cold | ff_hot |
|---|---|---|---|
| Bias line to frequency (MHz/V) | 452.2 | 326.3 | 412.8 |
| Core base node to frequency (MHz/V) | 175.9 | 164.5 | 188.5 |
| Tune to frequency at 0.6 V (MHz/V) | 294.7 | 365.0 | 221.7 |
| Core rail to frequency, tune held (MHz/V) | 1.3 | -1.1 | 3.1 |

The core's base divider runs from vddl, so the noise of your vddl rail reaches the base with a gain of 0.99 and no filter. With the divider's own noise, the base-node route stays within its budget only if vddl carries 3.75 nV/sqrt(Hz) or less at 100 kHz. The bias line's legs are thick oxide, so no gate current flows through its filter, and its bypass opens about 100 ns after bias_en, once the diode has taken back the steering kick. The offsets that the filters keep at the release are not yet printed with gains measured in the same run, so that rule of the design review stands open. A working copy of the top bench measured them at tt and ff_hot, and the varactor tap misses at ff_hot, where its thin-oxide gates leak through the tap resistor (`doc/notes/bias-release-offsets.md`).

![Wake-up at typical](doc/plots/wake_tt.png)

The plot is drawn by `doc/plots/plot_wake.py` from the typical top run of the sign-off run of bdebfe7, whose top figures at tt are those of the run above.

The time of each bench at each corner in that run is below. `.ci/run` gives the macro's configuration six cores and the drawn core's two, so that no simulation waits for a core. In the run of bdebfe7 each configuration took all eight, and with up to eleven simulations on the cores each ran about three times slower (the top bench took 11 minutes a corner there). The sleep bench, then one transistor run of 38 to 41 minutes a corner, now makes two shorter runs (see `doc/notes/sleep-bench-runtime.md`).

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| top | 3.8 min | 3.7 min | 4.1 min |
| sleep, both runs | 9.6 min | 9.6 min | 9.3 min |
| tuning | 5.4 min | 5.4 min | 5.9 min |
| pnoise | 6.0 min | 6.2 min | 6.5 min |
| startup, each temperature | 4.7 min | 4.7 min | 5.5 min |
| detector, one sample | 0.5 to 1.1 min |  |  |
| ldo_loop, each point | under 1 min | under 1 min | under 1 min |
| pushing | 3.0 min |  |  |
| core_spare (drawn core) | 9.6 min | 9.8 min | 8.2 min |
| detector (drawn core), one run | 2.0 min | 2.3 min | 2.3 min |

The crossed corners (slow and hot, fast and cold at low supply, fast and hot at low supply, and passives against transistors) are run outside CI by `make crossed`, for the macro's schematics and for the drawn core's extraction, and the first power-up from rails at zero by `make power-up`. Their results, failures included, are in `doc/corners.md`. On the extraction the fine-tune spare misses at every corner with wcs capacitors (-40.6% at ss_hot and -62.9% at ff_wcs in the run of 3e01bc3, besides the locked ss_cold), and on the schematic at the three crossings with bcs capacitors (6.5% at ss_bcs, 18.2% at ff_cold_low, 19.8% at ff_hot_low), where the extraction holds 35.3 to 49.3%. Every other row run there holds at every crossing, the power-down current with 0.94 uA at most (ff_wcs). In the power-up runs the varactor tap settles too far from its value at bias_en at ff_hot and ss_cold.

The power-down current is the mean over the last microsecond of sleep, and the bench fails if a rail's current is negative there or moves by more than 0.1 uA between its two halves. Of the 0.92 uA at ff_hot, the analog blocks draw 0.57 uA and the transistor sequencer 0.34 uA.

## Drawn core

furlo_core is drawn in Magic by `layout/furlo_core.tcl`: the HBT pair in a common-centroid row with dummies (A B B A A B B A), the varactors and coarse-bank units mirrored about the differential axis with their switches on it, the tank on TopMetal1 spines, and the detector's small devices in rows below the tank, whose nets run on tracks in the channels between the rows. The latch comparator and the set-reset inputs it drives share the bottom row, NMOS at both ends and PMOS in a well in the middle, mirrored about the risers of its two outputs. The outputs and the comparator inputs run between vss shield tracks there, and the inputs to equal lengths, so that each half of a pair sees the same neighbours (see `doc/notes/detector-layout-coupling.md`). The tap filter stays in the core. `signoff/furlo_core.toml` signs it off on its own at the three locked corners, with its fine-tune spare and its detector trip on the extraction. The figures below come from `signoff run signoff/furlo_core.toml --only drc,lvs,pex,faults` and from `signoff sim signoff/furlo_core.toml` runs of the bench named in the table, on commit e676f18:

| Check or row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| DRC, the kit's KLayout deck | no violation | passed |  |  | signoff run |
| LVS, Netgen against the schematic | match | passed |  |  | signoff run |
| Core fine-tune spare on the extraction, best code | 20% or more | 39.2% | -40.8% (open) | 40.7% | core_spare |
| Extracted wiring on tp, tn | 200 fF or less | 138.1 fF, 155.7 fF |  |  | tank_wiring |
| Detector trip on the extraction, nominal | 100 to 300 mV | 196.0 mV | 194.9 mV | 198.3 mV | detector |
| Detector trip on the extraction, vcore 70 mV below vddl | 100 to 300 mV |  | 189.7 mV |  | detector |
| Planted layout fault (a missing TopVia1 under c3) | caught by LVS | caught |  |  | signoff run |

The bounding box is 207 by 614 um (0.127 mm²). The sign-off run checks the drawn detector at nominal only, because its 20 mismatch samples on the extraction take about 45 minutes of one core a corner (2.0 to 2.3 minutes a run in the sign-off run of fc8e695), and they have not been added to CI. `make core-mismatch` draws them at the three corners outside CI, and their spread is in the results table above. The ss_cold spare stands in the pending list. `.ci/run` on a clean clone of commit fc8e695 gave the same figures for this configuration, which ended SIGNOFF OPEN with only that row open, its spec check taking 1,104 s on two cores. That whole run took 1,537 s, with the macro's configuration run beside this one.

![furlo_core layout](doc/plots/furlo_core_layout.png)

The plot is drawn by `doc/plots/plot_core_layout.py` from `build/layout/furlo_core.gds`.

On its extraction every coarse code runs about 4.5% below the schematic, because the routing, the varactor gate nodes and the bank switches' fingers add about 9% to the tank capacitance. The macro's benches therefore still simulate the schematic, and the core is to be re-centred in both views before they move onto the extraction. Three attempts with a smaller tp-tn capacitor showed that the coarse bank needs more range first, because function_tt holds code 4 at the centre while the corners need the whole bank on either side of it (see `doc/notes/core-layout-frequency-shift.md`). On the extracted core the fine-tune spare also fails at the crossed corners with wcs capacitors, ss_hot and ff_wcs (see `doc/corners.md`).

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vin | supply | 1.62 to 1.98 V | LDO input |
| vddl | supply | 1.14 to 1.26 V | Always-on logic rail, the LDO reference and the core's base bias; 3.75 nV/sqrt(Hz) or less at 100 kHz |
| vss | ground | 0 V | |
| vcore | supply output | follows vddl | Core rail, the return of the output load. Connect nothing to vcore but the output load. A decoupling capacitor there takes the LDO's phase margin below the specification's 45 degrees. |
| iref | input | 20 uA into the pin | Reference current, shunted to vss in sleep |
| clk | input | vddl | 100 MHz clock, running in sleep too |
| rst_n | input | vddl | Asynchronous reset, active low. Hold it low for at least 2 us after vin and vddl are up, because the reset also charges the LDO's reference filter. |
| en | input | vddl | Wake request, asynchronous |
| code2, code1, code0 | input | vddl | Coarse code, code 0 is the highest frequency |
| vtune | input | 0.2 to 1.0 V | Fine tune, from a 1 kohm source |
| outp, outn | output | open collector | Drive 2 x 50 ohm to vcore, with 150 fF of pad each |
| ready | output | vddl | High while the detector sees oscillation |
| fault | output | vddl | High when the detector timed out, until en falls |

## Wake-up

After en rises, the sequencer raises ref_en for 16 cycles, so the bias line and the leg gates settle, then ldo_en for 64 cycles while vcore ramps into the constant dummy load of the legs. bias_en then steers the leg currents into the core, the buffer and the detector. The detector's first two decisions are blanked, and ready rises after two decisions in a row see oscillation. If none do within 32 cycles, fault rises instead. When en falls, bias_en, ldo_en and ref_en fall in that order, one cycle apart, and the clock gate closes.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice with its Icarus co-simulation library (ivlng.so, which needs an Icarus built with libvvp), xschem, Yosys (with read_slang built in), Icarus Verilog, Magic, Netgen, KLayout with its Python module, Python 3 with pip, and `signoff`, the project's sign-off command. Both commands below install the Python packages of `requirements.txt` (numpy, scipy, pytest and matplotlib) first. Every figure is judged only by `signoff`. Its last line reads SIGNOFF PASS, OPEN, PARTIAL or FAIL, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason.

Run the whole macro at typical, from sleep through ready and back (about 10 minutes of one core, with a progress line each minute):

    make sim-top

Run the tests of the measurement code:

    make test

The leaf schematics are drawn in xschem, with each device's size and the reason for it beside the device. furlo_core is drawn as four sheets (the HBT pair and feedback, the coarse bank, the varactors and their bias, and the detector), and its layout follows them. `layout/furlo_core.tcl` draws it in Magic with the kit's device generators and the kit's npn13G2 cells, and `signoff/furlo_core.toml` holds it to the kit's KLayout DRC, an LVS match in Netgen, and the core's fine-tune spare and detector trip on its extraction. MOS junction areas are left to the kit's models, which compute them from w and ng for a schematic. `make` alone netlists the xschem leaf cells into `build/netlist/`, synthesises the sequencer into `build/seq/furlo_seq.spice`, compiles its gate-level netlist for co-simulation into `build/seq/furlo_seq.vvp` and draws the core into `build/layout/furlo_core.gds`. `make signoff` runs `signoff run signoff/furlo.toml`, whose spec check took 21 minutes on six cores in the run above, followed by 4 minutes for the planted fault. `make crossed` runs the crossed corners, `make core-mismatch` the drawn detector's 20 mismatch samples at the three locked corners, and `make power-up` the first power-up from rails at zero at three corners (doc/corners.md). `corners/extracted_core.toml` runs any bench of the macro on the drawn core's extraction by hand, for example `signoff sim corners/extracted_core.toml top --corner ss_cold`. `sim/ngsim` runs a deck by hand with the kit's OSDI models.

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
| corners | The crossed corners, the drawn detector's mismatch samples, the power-up runs and the macro on the drawn core, run outside CI |
| doc | Design review, crossed-corner results, notes on design failures, and plots with the script that draws them |
| tests | Tests of the measurement and phase-noise code |
