# Core layout: tuning bench past its time limit

## Problem
`signoff sim signoff/furlo.toml tuning --corner tt` on the extracted core stopped at the bench's 30-minute limit. The sixteen runs over the codes and tune ends had finished, and the two cold peak-Vce runs had not, so the bench printed no figure.

## Cause
Magic extracts every finger as its own instance and signoff does not merge them, so the core netlist holds 238 devices (182 MOS, with 64 varactor and 56 bank-switch fingers) and 594 wiring capacitors, against about 80 devices in the schematic. Each tuning run took about 2.5 minutes at tt, while three other workers shared the machine (load average 14 on 8 cores).

## Fix
Open. Every bench that holds furlo_core slows down by the same factor, so their `minutes` in `signoff/furlo.toml` need raising (about 60 for tuning), or the finger counts of the DC-only devices (the 20-finger hv PMOS m70) could drop. The RF devices keep their fingers for gate resistance.
