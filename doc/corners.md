# Crossed corners

The locked corners put slow transistors with slow passives at the cold, low-supply end and fast with fast at the hot, high-supply end. The crossed corners below pair the ends the other ways. They are defined in `corners/crossed.toml`, which includes the sign-off configuration, and `make crossed` runs the shortest bench of each block at all of them outside CI: ldo_loop for the LDO, startup for the bias, core and LDO together, tuning for the bank, varactors and buffer, and detector (its nominal run, with no mismatch samples) for the detector. The sequencer is logic, so it is not run here.

| Corner | MOS | res, cap, hbt | vin | vddl | Temperature |
|---|---|---|---|---|---|
| ss_hot | ss | wcs | 1.62 V | 1.14 V | 70 C |
| ff_cold_low | ff | bcs | 1.62 V | 1.14 V | -10 C |
| ff_hot_low | ff | bcs | 1.62 V | 1.14 V | 70 C |
| ss_bcs | ss | bcs | 1.62 V | 1.14 V | -10 C |
| ff_wcs | ff | wcs | 1.98 V | 1.26 V | 70 C |

The ldo_loop and startup rows sweep temperature themselves, so their figures at a crossed corner cover both temperature ends with that corner's process and supplies.

## Results

The LDO figures come from `signoff sim -j 2 corners/crossed.toml ldo_loop` on the schematics of commit 9409135 (the LDO has not changed since). The startup and tuning figures come from `signoff sim -j 3 corners/crossed.toml startup tuning` on the schematics of commit 54111cf, with the new bias line filter, base bias and tap bypass.

| Corner | LDO phase margin, worst of 8 points | Start-up at -10 C | Start-up at 70 C | Fine-tune spare, best code | Output power, worst code and tune | Peak Vce |
|---|---|---|---|---|---|---|
| ss_hot | 57.7 deg | 17.8 ns | 23.3 ns | 48.2% (code 2) | -2.64 dBm | 0.98 V |
| ff_cold_low | 56.7 deg | 10.2 ns | 11.8 ns | 30.9% | -0.25 dBm | 0.98 V |
| ff_hot_low | 56.7 deg | 10.7 ns | 12.4 ns | 30.9% | -0.29 dBm | 0.98 V |
| ss_bcs | 58.8 deg | 12.0 ns | 14.6 ns | 16.9% (code 7) | -1.18 dBm | 0.96 V |
| ff_wcs | 54.6 deg | 14.8 ns | 18.1 ns | 30.3% (code 2) | -1.16 dBm | 0.99 V |

The limits are those of the specification's rows: 45 degrees or more, 50 ns or less, 20% or more, -5 dBm or more and 1.5 V or less. The start-up figures at ff_hot_low, ss_bcs and ff_wcs come from `signoff sim -j 3 corners/crossed.toml startup --corner ff_hot_low,ss_bcs,ff_wcs` on the schematics of commit ac350da. Those already hold the bias line on thick-oxide legs with its delayed release, which the start-up figures of the other two crossings predate.

The detector figures come from `signoff sim -j 2 --samples 0 corners/crossed.toml detector` on the schematics of commit 64fb846 (the detector clock held high while bias_en is low, the bench fed from the LDO on vin), before the core was drawn. The row's window is 100 to 300 mV.

| Corner | Detector trip, nominal |
|---|---|
| ss_hot | 223.2 mV |
| ff_cold_low | 162.0 mV |
| ff_hot_low | 187.7 mV |
| ss_bcs | 167.6 mV |
| ff_wcs | 226.0 mV |

## Failures

The fine-tune spare misses at ss_bcs. Slow transistors with the smallest capacitors, at -10 C, put every code above the corners that the bank was centred for: code 7, the lowest, covers 4.566 to 4.744 GHz, so 4.596 GHz sits only 16.9% of the range from its low end. The bank reaches down far enough at every locked corner (31.8% at ff_hot), but not with the fast capacitors at the cold end, where the HBT and MOS capacitances are smallest too. It is listed in `signoff/pending` as `crossed_ss_bcs_tuning_spare`. A lower centre would mend it at the cost of the slow side (code 2 keeps 48% at ss_hot), or an eighth step at the slow end of the bank.
