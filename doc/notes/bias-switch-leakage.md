# Bypass switch leakage through the line filter

## Problem
With thick-oxide legs the line carries no gate current from them, but the awake DC solution of the top deck at tt still put the line 0.25 mV below line_raw with R1 at 4.8 Mohm, 52 pA through R1. At the line gain of about 0.5 GHz/V that is 0.13 MHz of drift after ready, most of the 0.2 MHz allowed.

## Cause
The bypass had been widened to a 40 um transmission gate with its two dummies so that it settles the line fast enough (see the release note). Every one of these thin-oxide devices has a terminal on the line. A DC run of the bias cell alone with one device left out at a time (hand run, legs' drains at 0.3 V) gives the line_raw − line drop with 4.8 Mohm:

| Left out | tt | ff_hot |
|---|---|---|
| none | 0.249 mV | −0.037 mV |
| M36, PMOS dummy | −0.013 mV | −0.412 mV |
| M33, NMOS dummy | 0.256 mV | 0.158 mV |
| M35, PMOS switch | 0.284 mV | 0.274 mV |
| M9, NMOS switch | 0.219 mV | −0.119 mV |

The PMOS dummy M36 is on while the bypass is open, with 0.63 to 0.80 V between its channel and its gate, and its gate tunnelling draws about 50 pA from the line at tt. The NMOS dummy and the off switches push current the other way, by amounts that change with the corner.

## Fix
R1 is one fold of rhigh, 1.2 Mohm (0.82 to 1.6 Mohm over the corners), so the same currents leave a quarter of the drop: the top deck's awake solution at tt gives line_raw − line = 0.062 mV. With C1 the filter corner moves from 0.3 kHz to 1.2 kHz. The thermal noise of R1 at 100 kHz grows as the square root of the corner frequency ratio, from 0.9 to about 1.8 nV/sqrt(Hz), while the line gain has halved, so the bias-line route stays near its old level (see the phase-noise figures in the release note).
