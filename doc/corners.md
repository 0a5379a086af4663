# Crossed corners and power-up

The locked corners put slow transistors with slow passives at the cold, low-supply end and fast with fast at the hot, high-supply end. The crossed corners below pair the ends the other ways. They are defined in `corners/crossed_corners.toml`, which `corners/crossed.toml` adds to the sign-off configuration and `corners/crossed_core.toml` to the drawn core's. `make crossed` runs the shortest bench of each block at all of them outside CI: ldo_loop for the LDO, startup for the bias, core and LDO together, tuning for the bank, varactors and buffer, the nominal detector (no mismatch samples), and sleep for the power-down current with the transistor sequencer. On the drawn core's extraction it runs the detector and the core's fine-tune spare.

| Corner | MOS | res, cap, hbt | vin | vddl | Temperature |
|---|---|---|---|---|---|
| ss_hot | ss | wcs | 1.62 V | 1.14 V | 70 C |
| ff_cold_low | ff | bcs | 1.62 V | 1.14 V | -10 C |
| ff_hot_low | ff | bcs | 1.62 V | 1.14 V | 70 C |
| ss_bcs | ss | bcs | 1.62 V | 1.14 V | -10 C |
| ff_wcs | ff | wcs | 1.98 V | 1.26 V | 70 C |

The ldo_loop and startup benches sweep temperature themselves, so their figures at a crossed corner cover both temperature ends with that corner's process and supplies. That is why ff_cold_low and ff_hot_low give the same figures there.

## Results

Every figure below comes from the `signoff sim` commands that `make crossed` runs, run by hand on commit 3e01bc3 (sleep and core_spare two corners at a time), except where the text names another run. The limits are those of the specification's rows: 45 degrees or more, 50 ns or less, 20% or more, -5 dBm or more, 1.5 V or less, 100 to 300 mV and 2 uA or less.

| Corner | LDO phase margin, worst of 8 points | Start-up at -10 C | Start-up at 70 C | Detector trip, nominal | Power-down current | Ready after bias_en, transistor sequencer |
|---|---|---|---|---|---|---|
| ss_hot | 58.0 deg | 18.7 ns | 26.1 ns | 224.2 mV | 0.072 uA | 49.9 ns |
| ff_cold_low | 57.0 deg | 10.7 ns | 12.4 ns | 162.3 mV | 0.113 uA | 50.0 ns |
| ff_hot_low | 57.0 deg | 10.7 ns | 12.4 ns | 189.1 mV | 0.822 uA | 50.0 ns |
| ss_bcs | 59.5 deg | 12.0 ns | 14.6 ns | 167.6 mV | 0.083 uA | 50.0 ns |
| ff_wcs | 54.3 deg | 14.8 ns | 18.1 ns | 227.3 mV | 0.937 uA (see below) | 50.0 ns (see below) |

At ff_wcs the sleep bench found no operating point on commit 3e01bc3 and gave no figure. Leakage alone sets a few idle nodes of the sleeping bias legs, and Newton found no way there from zero. The deck now starts those nodes near their settled values with a nodeset, which moves the operating point at the other corners by under 0.1 mV (see `doc/notes/sleep-op-convergence.md`), and the ff_wcs figures come from `signoff sim corners/crossed.toml sleep --corner ff_wcs` on commit da5e82d, which added it. There the analog blocks draw 0.594 uA and the transistor sequencer 0.343 uA. The whole macro also ran the top bench at ff_wcs (`signoff sim corners/crossed.toml top --corner ff_wcs`, commit 3e01bc3): ready 49.9 ns after bias_en, 4.411 GHz at code 4 and 0.6 V, 24.4 mW, peak Vce 0.97 V and vcore from 1.242 to 1.295 V.

The fine-tune spare is measured twice. The tuning bench runs the macro's schematics, whose core carries none of its drawn wiring. The core_spare bench runs the drawn core's extraction alone, which is what the specification's first row names.

| Corner | Fine-tune spare, schematic (best code) | Fine-tune spare, extraction (best code) | Output power, worst code and tune | Peak Vce, tuning |
|---|---|---|---|---|
| ss_hot | 41.6% (code 2) | -40.6% (code 0) | -3.09 dBm | 0.98 V |
| ff_cold_low | 18.2% (code 7) | 47.5% (code 4) | -0.08 dBm | 0.98 V |
| ff_hot_low | 19.8% (code 7) | 49.3% (code 4) | -0.18 dBm | 0.98 V |
| ss_bcs | 6.5% (code 7) | 35.3% (code 4) | -1.45 dBm | 0.96 V |
| ff_wcs | 38.6% (code 2) | -62.9% (code 0) | -0.42 dBm | 1.00 V |

The drawn detector's figures come from `signoff sim --samples 0 --at vcore_drop=0 corners/crossed_core.toml detector` on the extraction of commit e676f18, whose layout is unchanged since, with the core rail held at vddl. They lie within 3.7 mV of the schematic figures above. The row at ss_hot with vddl at 1.26 V adds `--at vddl=1.26`.

| Corner | Drawn detector trip, nominal |
|---|---|
| ss_hot | 223.7 mV |
| ss_hot, vddl 1.26 V | 233.0 mV |
| ff_cold_low | 158.6 mV |
| ff_hot_low | 187.7 mV |
| ss_bcs | 169.1 mV |
| ff_wcs | 226.8 mV |

## Failures

The fine-tune spare misses on both views, at different corners.

On the extraction it misses at every corner with wcs capacitors: ss_hot and ff_wcs here, and the locked ss_cold (-40.8% in the sign-off run). The routing, the varactor gate nodes and the bank switches' fingers lower every code (see Drawn core in the README), so with the largest capacitors even code 0, the highest, tops out below 4.596 GHz, at 4.538 GHz at ss_hot and 4.509 GHz at ff_wcs. It is the `furlo_core:spec:core_spare` row of `signoff/pending`, and the note on the core layout frequency shift records the three attempts to re-centre the tank. The bank needs more range before that can work.

On the schematic it misses at the three crossings with bcs capacitors: ss_bcs, ff_cold_low and ff_hot_low. Without its drawn wiring the tank runs high, so with the smallest capacitors even code 7, the lowest, starts at 4.584 GHz at ss_bcs, 4.564 GHz at ff_cold_low and 4.561 GHz at ff_hot_low, and 4.596 GHz sits only 6.5%, 18.2% and 19.8% of the range above its low end. The extraction holds 35.3 to 49.3% there. These misses are listed as `crossed_tuning_spare` and stay listed until the macro's benches run on the extraction. The note `doc/notes/crossed-tuning-spare.md` covers both views.

## Power-up runs

The top testbench starts from a converged operating point, so the first power-up from rails at zero has a testbench of its own. `make power-up` runs it at tt, ss_cold and ff_hot outside CI, through `corners/power_up.toml`, which includes the sign-off configuration. vin and vddl rise together from zero in 500 ns, and the reference current and the clock, reset, enable, code and tune sources scale with the rail, as logic on vddl would. rst_n is held low until 2 us, the shortest hold that the rst_n row of the README's ports table allows, and en rises 30 ns after it. The analog blocks are transistors and the sequencer runs as its gate-level netlist in Icarus between kit buffers on vddl, as in the top testbench. The start-up noise source is that of the top testbench, and the step pacer holds the step from just before bias_en to the end of the run, so that both frequency windows are integrated with the same step. Code 4 and 0.6 V of tune are used.

The run stops 400 ns after ready. A run at that length took 31 minutes at tt, 29 at ss_cold and 34 at ff_hot, two at a time on a machine shared with other runs, so an awake time of 1 us would have taken over an hour a corner. The line's delayed release (about 100 to 140 ns after bias_en) falls inside the run.

### What the run prints

| Figure | Meaning |
|---|---|
| rst_n_up_ns, en_up_ns, ldo_en_up_ns, bias_en_up_ns, ready_up_ns | Rising edges at half of vddl |
| t_ready_ns | ready after bias_en. A run without ready fails. |
| vcore_max_v | Highest vcore over the whole run, ramp included |
| vce_peak_v | Highest Vce of every HBT, as in the top testbench |
| offset_line_mv, offset_tap_mv, offset_base_mv | Filtered node at the bias_en edge minus its final value |
| offset_NAME_ready_mv | The same, averaged over 2 ns around ready |
| offset_line_end_mv, offset_tap_end_mv | The same over the last 20 ns, which is what is still to come after the run |
| f_ready_ghz, f_end_ghz, f_error_mhz | Frequency over 20 ns from 10 ns after ready and over the last 20 ns, and the first minus the second |

Each frequency window first checks that the tank's differential peak is above the 0.3 V floor. The bias line (line, in furlo_bias), the varactor tap (tap, var_bias in furlo_core_var) and the core base (base, vbase in furlo_core_pair) are named as the frequency gains that the top testbench is to print, so that offsets and gains can be joined. The base divider draws DC current and settles within nanoseconds, so its final value is its own mean over the last 20 ns. The line and the tap filter much more slowly than the run lasts (about 115 us and 20.7 us), so the run takes their driver sides over the last 20 ns (line_raw and vddl) as their final values. That holds only if they draw no DC current, and the awake operating point shows that both leak (`power_up_leak` testbench, in the same configuration). Their true final values lie lower by the drops below, which are added to the run's offsets in the results.

### Results

The figures come from `signoff sim corners/power_up.toml power_up --corner X` and the same with `power_up_leak`, on the schematics of commit 93efe4b. At tt and ss_cold the post gained the ready and end offsets after the runs, so those two were read again from the same waveforms with `SIGNOFF_DIR=RUN python3 -m furlo.post power_up`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| rst_n released | 2000.1 ns | 2000.1 ns | 2000.1 ns |
| en | 2030.1 ns | 2030.1 ns | 2030.1 ns |
| ldo_en | 2212.3 ns | 2212.4 ns | 2212.3 ns |
| bias_en | 2852.4 ns | 2852.4 ns | 2852.3 ns |
| ready | 2902.3 ns | 2902.3 ns | 2902.2 ns |
| Ready after bias_en | 49.90 ns | 49.86 ns | 49.93 ns |
| vcore, highest over the run | 1.2049 V | 1.1409 V | 1.2690 V |
| vcore, highest before rst_n rises | 58 mV | 58 mV | 71 mV |
| vcore at bias_en | 1.1965 V | 1.0883 V | 1.2598 V |
| Peak Vce (core_p) | 0.949 V | 0.971 V | 0.917 V |
| Line at bias_en, against line_raw at the end | -0.020 mV | -0.328 mV | 0.002 mV |
| Line leakage drop, awake operating point | 0.114 mV | 0.052 mV | 0.163 mV |
| Line offset at bias_en from its final value | 0.094 mV | -0.276 mV | 0.165 mV |
| Line still to come after the run | 0.064 mV | 0.027 mV | 0.106 mV |
| Tap at bias_en, against vddl at the end | 0.198 mV | 1.868 mV | 0.066 mV |
| Tap leakage drop, awake operating point | 0.286 mV | 0.042 mV | 1.589 mV |
| Tap offset at bias_en from its final value | 0.484 mV | 1.910 mV | 1.655 mV |
| Tap still to come after the run | 0.437 mV | 5.386 mV | 1.193 mV |
| Base offset at bias_en | 2.051 mV | 2.383 mV | 1.549 mV |
| Base offset at ready | -0.008 mV | 0.002 mV | -0.012 mV |
| Frequency from 10 ns after ready | 4.621919 GHz | 4.469829 GHz | 4.801311 GHz |
| Frequency at the end | 4.621816 GHz | 4.469608 GHz | 4.801161 GHz |
| Frequency error at ready | 0.103 MHz | 0.221 MHz | 0.150 MHz |

The rows for the final value add the leakage drop to the run's offset, and the rows for what is still to come add it to the end offset. The vcore rows other than the highest over the run, and the vcore at bias_en, were read from the same waveforms. The base offset at bias_en is the step of the HBT base current through the divider when the tails are steered in, and the base has settled by ready, so it moves no frequency after ready.

Ready comes at the same clock edge at every corner, as in the top testbench, and vcore stays under 72 mV while the rails ramp and rst_n is low (design review DR6). vcore stays within 10% of vddl throughout, with a spike of 5 to 9 mV at the bias_en edge.

### Failures

Design review R8 allows each filter an offset at bias_en whose product with its frequency gain is 0.2 MHz or less. The gains measured by the top testbench are not yet in, so the estimates below use the tap's -283 MHz/V from the note on the tap bypass and the line's 0.5 GHz/V from the note on the bypass switch leakage, both tt figures.

- The tap misses at ff_hot. Its final value is 1.59 mV below vddl because the thin-oxide varactor gates leak through R22, so its offset at bias_en is 1.66 mV, about 0.47 MHz. At 0.2 V of tune the drop is 17.3 mV. See the note on the varactor gate leakage.
- The tap misses at ss_cold. vcore is still 52 mV low at bias_en, because the LDO's tail waits for the bias line, and the tank couples the rest of its rise into the released tap. The tap ends the run 5.39 mV above its final value, about 1.5 MHz of drift still to come over some 20 us, and the frequency already falls 0.22 MHz from ready to the end of the run. See the note on the tap pushed by a late core rail.
- At tt the tap's 0.48 mV is about 0.14 MHz and the line's 0.09 mV about 0.05 MHz, each within the rule. The line stays within it at every corner.
