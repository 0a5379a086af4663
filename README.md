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

Every figure below comes from the schematics (no layout is drawn yet), simulated in ngspice at each corner by the sign-off run of `.ci/run` on a clean clone, which ended SIGNOFF OPEN after 1,914 s. Rows that still stand open are listed in `signoff/pending`.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Output frequency, code 4, 0.6 V | 4.527 to 4.665 GHz at tt, 4.2 to 5.0 GHz elsewhere | 4.573 GHz | 4.419 GHz | 4.754 GHz | top |
| Ready after bias_en | 100 ns or less | 49.9 ns | 49.9 ns | 50.0 ns | top |
| Peak Vce through wake and sleep | 1.5 V or less | 0.98 V | 1.01 V | 0.95 V | top |
| Total power after ready | 30 mW or less at tt | 20.8 mW | 15.2 mW | 27.0 mW | top |
| vcore, lowest from bias_en to ldo_en low | within 10% of vddl | 1.161 V | 1.114 V | 1.214 V | top |
| vcore, highest over the run | within 10% of vddl | 1.265 V | 1.209 V | 1.324 V | top |
| Power-down current, last 1 us of 2 us asleep | 2 uA or less | 0.14 uA | 0.002 uA | 0.96 uA | sleep |
| Fine-tune spare each side of 4.596 GHz, best code | 20% or more | 35.8% (code 4) | 49.0% (code 2) | 31.8% (code 7) | tuning |
| Output power into 100 ohm, worst code and tune | -5 dBm or more | 0.40 dBm | -2.03 dBm | 1.75 dBm | tuning |
| Peak Vce, every code and tune, and cold at 1.26 V | 1.5 V or less | 0.99 V | 0.99 V | 1.00 V | tuning |
| Core start-up from tank noise, slowest of codes 0 and 7 at both tune ends, -10 and 70 C | 50 ns or less | 16.1 ns | 23.5 ns | 14.6 ns | startup |
| LDO phase margin, worst of 8 points | 45 degrees or more | 57.3 | 57.6 | 57.3 | ldo_loop |
| Pushing over vin 1.62 to 1.98 V | 1 MHz or less at tt | 0.11 MHz | | | pushing |
| Core-rail pushing, vtune held | budget 20 MHz/V | 275 MHz/V | | | pushing |

The top bench's ready time is seeded by the bias_en edge and the circuit's own asymmetry, not by tank noise, because ngspice's trrandom current source injects nothing and a trrandom voltage source makes the whole-macro run too slow (see `doc/notes/start-noise-source.md`). The startup bench, which holds the start-up row, is seeded by noise sized from the tank's noise density. Phase noise, the detector mismatch run, the behavioural model and the sequencer's own benches and flow are not built yet. The core-rail pushing misses its budget, which matters for the phase-noise estimate and is open (see `doc/notes/core-rail-pushing.md`).

![Wake-up at typical](doc/plots/wake_tt.png)

The plot is drawn by `doc/plots/plot_wake.py` from the typical top run of the same sign-off run.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vin | supply | 1.62 to 1.98 V | LDO input |
| vddl | supply | 1.14 to 1.26 V | Always-on logic rail and the LDO reference |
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

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Yosys (with read_slang built in), Icarus Verilog, Python 3 with numpy, scipy and pytest, and `signoff`, the project's sign-off command. Every figure is judged only by `signoff`. Its last line reads SIGNOFF PASS, OPEN, PARTIAL or FAIL, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason.

Run the whole macro at typical, from sleep through ready and back:

    make sim-top

Run the tests of the measurement code:

    make test

The leaf schematics are written from device tables by `make schematics` (the tables in `xschem/gen/` hold each device's size and the reason for it, which the schematic shows beside the device), so edit a table and not the `.sch` file. MOS junction areas are left to the kit's models, which compute them from w and ng for a schematic. `make` alone netlists the xschem leaf cells into `build/netlist/` and synthesises the sequencer into `build/seq/furlo_seq.spice`. `make signoff` runs `signoff run signoff/furlo.toml`, which took 32 minutes on 8 cores in the run above. `sim/ngsim` runs a deck by hand with the kit's OSDI models.

Every package named here was served.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem | Leaf cells as xschem schematics, and in `gen/` the device tables that write them |
| spice | The tank inductor model and the top cell `furlo` |
| rtl | The sequencer and its synthesis script |
| benches | ngspice decks of the sign-off benches |
| furlo | Measurement code the benches use |
| signoff | Sign-off configuration, the locked limits and the open items |
| doc | Design review, notes on design failures, and plots with the script that draws them |
| tests | Tests of the measurement code |
