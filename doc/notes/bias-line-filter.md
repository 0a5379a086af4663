# Bias line filter

The leg gates (net line) are fed from the mirror diode M7 (line_raw) through R1, a 4.8 Mohm rhigh drawn as four folds of 370 um, and held by C1, 96 pF of cap_cmim. With about 20 pF of leg gates the pole sits near 290 Hz, so at 100 kHz the line carries little more than the thermal noise of R1.

During a wake the bypass M9 shorts R1 and the line charges from the diode through the REF and LDO states. The bypass gate is a NOR of ref_en_b and bias_en (M11P, M12P, M11N, M12N), so it closes with ref_en, opens with bias_en and stays open in sleep, where M10 grounds the line. M33 is half of M9 with its drain and source on the line, driven by the complement (M13P, M13N), and takes back the channel charge that M9 leaves on the line when it opens. The RC timer of the first landing (M11, M12, R2, its 2 pF capacitor and two inverters) is gone, and no new device conducts in sleep.

## Results

All figures are from hand runs of ngspice 45 on the schematic netlist, one thread, not kept in the tree. The settling runs simulate furlo_bias with the LDO, core, inductor and buffer connected as in the startup testbench, code 4 and 0.6 V tune, from sleep with ref_en at 0, ldo_en at 160 ns and bias_en at 800 ns (50 ohm sources, 200 ps edges), and the start-up noise source across the tank from bias_en.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| R1 | 4.80 Mohm | 6.53 Mohm | 3.26 Mohm |
| Line within 0.19 mV of line_raw after ref_en | 561 ns | 687 ns | 498 ns |
| Bypass opens after bias_en | 0.22 ns | 0.24 ns | 0.20 ns |
| line − line_raw, 20 to 40 ns after bias_en | +0.80 mV | +0.55 mV | +1.03 mV |
| line_raw − line, awake operating point | 3.41 mV | 1.86 mV | 7.90 mV |
| Offset from the settled line, 20 to 40 ns after bias_en | 4.2 mV | 2.4 mV | 8.9 mV |
| Release step of the bias block alone, with M33 | +0.005 mV | +0.017 mV | −0.018 mV |
| Release step of the bias block alone, M33 at 0.15 um | −0.149 mV | −0.105 mV | −0.210 mV |

The settled line is not line_raw, because R1 carries the legs' gate current (see the note on the leg gate current). The offset from the settled line is the kick of the release plus that drop. The kick comes from the leg drains as the oscillation grows (see the note on the release kick).

Noise and gain at tt:

| Figure | Value |
|---|---|
| Line noise at 100 kHz | 0.90 nV/sqrt(Hz) (14.6 in the same testbench with the 1.1 Mohm filter) |
| Line noise at 1 kHz | 92 nV/sqrt(Hz) (187 before) |
| R1's share at 100 kHz | 0.86 nV/sqrt(Hz) |
| Line-to-frequency gain | 0.94 GHz/V |
| Gain times noise at 100 kHz | 0.85 Hz/sqrt(Hz), -104.4 dBc/Hz |

The noise comes from `.noise` on furlo_rf with the vcore rail held, both enables high, code 4 and 0.6 V tune, with the default sparse solver. In a `.noise` run of one rhigh the kit gives 282.1 nV/sqrt(Hz) at 1 kHz for 4.80 Mohm, which is sqrt(4kTR). The gain comes from three steady-state transients of furlo_rf, fed as the tuning testbench feeds it, with 0 and ±0.5 nA into the line: the line moves 4.61 mV and the frequency of tp − tn between 40 and 60 ns moves 4.35 MHz (0.92 and 0.97 GHz/V on the two half steps).

The startup testbench through the sign-off tool at tt, on a copy of the committed tree with this schematic, gives t_start_ns of 12.84 at -10 C and 15.45 at 70 C (13.71 and 16.10 with the first-landing filter). The sleep testbench the same way at ff_hot gives i_pd_ua of 0.9588, against the 0.96 that the design review records for the first landing, so the new logic adds no sleep current and the macro stays over its 0.8 uA design budget by the amount it was before.

The filter meets the 1.4 Hz/sqrt(Hz) budget of the bias-line route with 4 dB to spare. It does not meet the settling rule of R4 in the design review: the offset at bias_en from the settled line is 12 to 47 times the 0.19 mV that 0.2 MHz allows.

## Changes for the release rule

The filter above kept the legs' gate current and the release kick on the line. It has since changed in four ways, each with its own note: the legs and the diode are thick oxide, the bypass is a 40 um transmission gate that opens on a copy of bias_en delayed by 97 to 141 ns, and R1 is one fold of 1.2 Mohm (1.2 kHz with C1), so that the leakage of the bypass switches leaves under 0.1 mV.
