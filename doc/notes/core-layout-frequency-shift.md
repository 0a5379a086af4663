# Core layout: tank frequency low on the extracted core

## Problem
With furlo_core simulated from its extraction, the tuning bench at tt puts every coarse code about 4.5% lower than the schematic did. Code 4 covers 4.321 to 4.456 GHz over the fine range (the schematic centred it on 4.603 GHz at 0.6 V), and only code 0 (4.506 to 4.659 GHz) still spans 4.596 GHz, with 41.2% spare. Code 1 keeps 7.9%, and every higher code misses. The core bench on its own gives 36.7% at tt, also from code 0.

## Cause
Routing adds about 140 fF on tp and 156 fF on tn (27 fF of it between them), against the 20 fF of the schematic's wire-load estimate. The varactor gate nodes carry 75 to 93 fF, which adds straight to the varactor side of c40 and c41, and the interdigitated Metal1 stripes of the bank switches add up to 105 fF across the 640 um switch, which raises the off-state capacitance of every bank bit. Together the tank gains roughly 9% of its capacitance.

A first floorplan, with the pull-down resistors at the bottom of the detector block and the bank at the top of the tank, was worse: the long risers put 100 to 218 fF on the bank nodes and 111 fF on the varactor nodes, and code 0 reached only 4.574 GHz. Moving the resistor row to the top of the block, the bank next to it, and the detector inputs onto the foot of the spines, and doubling the riser pitch, gave the figures above.

## Fix
Open. The committed design keeps c4 at 12 um and no wire loads in the core's sheets, and the macro's benches simulate that schematic. The second and third attempts below, made in a working copy and not landed, drew the extracted routing into the sheets of furlo_core as cparasitic wire loads and shrank the tp-tn capacitor c4 in both views (9.2 um a side, 128 fF, down from 218 fF at 12 um), so that the macro's benches would see the tank of the drawn core.

Every net whose extracted capacitance reaches 30 fF has a load, except the rails and one floating piece of metal. Couplings that join the two halves of the tank are drawn between their nets, because they count twice in the differential mode. The rest of each net's capacitance, its couplings to other nets included, goes to vss. The values come from the extraction that `signoff sim signoff/furlo_core.toml tank_wiring` writes.

| Sheet | Net | To vss (fF) | Between the halves (fF) |
|---|---|---|---|
| pair | tp, tn | 111, 128 | 27 |
| pair | tail_p, tail_n | 46, 50 | |
| pair | vbase, M70 drain, M70 gate (vcore_b) | 83, 108, 98 | |
| var | var_p, var_n | 74, 57 | 19 |
| var | var_bias, bias_en | 189, 82 | |
| bank | bit 0 switch nodes | 37, 16 | 28 |
| bank | bit 1 switch nodes | 48, 25 | 54 |
| bank | bit 2 switch nodes | 60, 34 | 105 |
| det | rect_lo, ref | 124, 112 | |
| det | sa_o1, sa_o2, sr_q, sr_qb | 110, 109, 79, 82 | |
| det | en_b, buffer node, det | 77, 72, 57 | |
| det | ibias_det, det_clk | 75, 70 | |
| det | comparator input drains, sink mirror gate | 56 and 63, 52 | |

Signoff's LVS refuses the cparasitic parts as ideal elements, so the working copy wrote a second netlist of the core without them for LVS.

With the loads, no c4 puts 4.596 GHz on code 4 at 0.6 V, as the unloaded schematic did, and also keeps the core bench's spare at every corner. The extraction in the core bench runs 1.0 to 1.4% above the loaded schematic in the macro's tuning bench at tt, and from tt its codes move 2.8 to 3.5% down at ss_cold and 3.2 to 4.0% up at ff_hot. With code 4 centred in the tuning bench, the core bench at ff_hot has every code above 4.596 GHz. c4 is therefore sized between the limits that the core bench at ff_hot and the tuning bench at ss_cold set, which puts 4.596 GHz near code 3 at tt.

Note that cparasitic follows the kit's capacitor corner (0.9 at bcs, 1.1 at wcs) and the extracted wiring does not. The loads add about 12% to the tank capacitance, so against the extraction the schematic runs roughly 0.6% lower at ss_cold and 0.6% higher at ff_hot than at tt (an estimate from that share, not a run).

## Attempt
c4 was redrawn at 8.2 um a side in both views, which estimates the removed capacitance from the low frequency (1.31 pF of differential tank against the 1.20 pF that 4.596 GHz needs with the 1 nH coil model, so about 0.1 pF less across the tank). DRC and LVS passed through signoff. Its tuning run on the extraction at tt was stopped unfinished to free the cores for the sign-off run, and c4 went back to 12 um, because the macro's benches still simulate the schematic, where 8.2 um would put code 4 about 4.5% high.

In the second attempt the schematic took the extracted loads, and c4 was sized on hand runs of the core bench's circuit at tt, code 4, vtune 0.6 V, where the unloaded schematic gives 4.654 GHz. With the loads typed into the netlist, the schematic gave 4.385 GHz with c4 at 12 um (the extraction 4.402 GHz), 4.598 GHz at 8 um and 4.641 GHz at 7 um, so 7 um was drawn. The core bench passed at ss_cold and tt and failed at ff_hot, where code 7 reached down to 4.629 GHz only.

In the third attempt c4 went to 9.2 um. From the 7 um runs the codes had to come down by at least 1.4% for ff_hot and by at most 4.7% for ss_cold in the core bench, and the tuning bench at ss_cold, of which three runs had finished, allowed about 3%. A 2.2% step down needs about 54 fF more across the 1.19 pF tank. Every run below was made with `--out` in a scratch folder.

| Command | Corner | c4 7 um | c4 9.2 um |
|---|---|---|---|
| `signoff sim signoff/furlo_core.toml core_spare --corner ss_cold` | ss_cold | 43.2%, code 3 | 47.0%, code 1 |
| `signoff sim signoff/furlo_core.toml core_spare --corner tt` | tt | 35.9%, code 6 | 35.8%, code 4 |
| `signoff sim signoff/furlo_core.toml core_spare --corner ff_hot` | ff_hot | -22.5%, code 7 (fails) | 41.1%, code 7 |
| `signoff sim signoff/furlo.toml tuning --corner tt` | tt | 36.5% (code 5), -0.51 dBm, peak Vce 0.983 V | 39.5% (code 3), -0.60 dBm, peak Vce 0.984 V |
| `signoff sim signoff/furlo.toml tuning --corner ss_cold` | ss_cold | stopped after 3 of 18 runs | 27.6% (code 0), -2.61 dBm, peak Vce 0.987 V |
| `signoff sim signoff/furlo.toml tuning --corner ff_hot` | ff_hot | not run | 39.3% (code 7), 0.63 dBm, peak Vce 0.983 V |
| `signoff sim signoff/furlo_core.toml tank_wiring` | none | tp 137.3 fF, tn 154.0 fF | tp 137.5 fF, tn 154.6 fF |
| `signoff run signoff/furlo_core.toml --only drc,lvs` | none | DRC clean, 78 devices and 15 ports match | DRC clean, 78 devices and 15 ports match |
| `signoff run signoff/furlo_core.toml --only faults` | none | fault_layout caught by LVS | fault_layout caught by LVS |

At tt, with c4 at 9.2 um, the extraction in the core bench runs 1.0 to 1.4% above the loaded schematic in the macro's tuning bench, code for code (both ends of the fine range):

| Code | Tuning, schematic (GHz) | core_spare, extraction (GHz) | Difference |
|---|---|---|---|
| 0 | 4.644 to 4.825 | 4.707 to 4.883 | +1.4%, +1.2% |
| 1 | 4.595 to 4.770 | 4.654 to 4.824 | +1.3%, +1.1% |
| 2 | 4.543 to 4.712 | 4.599 to 4.763 | +1.2%, +1.1% |
| 3 | 4.497 to 4.661 | 4.551 to 4.710 | +1.2%, +1.1% |
| 4 | 4.441 to 4.600 | 4.497 to 4.651 | +1.3%, +1.1% |
| 5 | 4.398 to 4.553 | 4.451 to 4.600 | +1.2%, +1.0% |
| 6 | 4.353 to 4.502 | 4.405 to 4.549 | +1.2%, +1.0% |
| 7 | 4.312 to 4.458 | 4.363 to 4.504 | +1.2%, +1.0% |

Most of it is the bench. The loaded schematic run by hand in the core bench's circuit (c4 at 7 um, all codes, tt) came out 0.5% below the extraction at vtune 0.2 V and 0.2 to 0.3% below at 1.0 V, so the macro's buffer and inter-block routing account for the other 0.8 to 0.9%.

Still open:
- The other benches of the macro (top, startup, detector, pushing, sleep, pnoise) were not run with the loads and the new c4. The loads on rect_lo and ref shift the detector.
- The planted start-up fault still applies and gives the intended netlist, but its bench was not run.
- The LVS netlist without the loads needs the new rule in the Makefile and the new schematic path in `signoff/furlo_core.toml`.
- The corners leave little room. The core bench at ff_hot keeps its 20% with the codes up to 0.65% higher, and the tuning bench at ss_cold, which has only code 0 left, keeps its 20% with the codes down to 0.27% lower. c4 near 9.0 um would split the room evenly.
- In the same bench the extraction still runs 0.2 to 0.6% above the loaded schematic, which was not traced further.

Not landed, because at 9.2 um code 4 covers 4.441 to 4.600 GHz in the tuning bench at tt, so code 4 at 0.6 V sits near 4.52 GHz, at the low edge of the function_tt row (4.527 to 4.665 GHz, code 4 at 0.6 V). The row fixes code 4 at typical, and the corners need the bank's whole range on either side of it, so the bank must reach further (a fourth bit or larger steps) before the tank can be re-centred in both views.
