# Core layout: DRC errors inside the generated MOS cells

## Problem
Magic's own DRC flagged errors inside the kit's generated MOS cells before any wiring was added: Metal2 below minimum area on the gate pads and on the source and drain stripes of 0.5 um devices, Metal2 spacing between the gate bar and the stripes of the 4 x 4 um, 1 um long PMOS, and Metal1 spacing between the separate gate pads of multi-finger 0.13 um devices.

## Cause
The generator puts Via1 and a Metal2 pad on every contact by default, sized for wide devices. At small widths the pads fall under the minimum area, and with separate gate contacts at 0.51 um finger pitch the Metal1 pads come within 0.1 um of each other.

## Fix
Every MOS is drawn with `viasrc 0 viadrn 0 viagate 0`, so the cell stops at Metal1, and every multi-finger device with `conn_gates 1`, which joins the gates in one poly and Metal1 bar. Gates are contacted on top only (`topc 1 botc 0`). The layout script places its own 0.2 um Via1 cuts on the stripes and the gate bar, with Metal1 pads 0.22 um wide so that they cover the cut and leave no notch.
