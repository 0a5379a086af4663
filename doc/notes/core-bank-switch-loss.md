# Coarse bank switch loss

## Problem
With 32 um switches per unit and 20 kohm pull-downs, amplitude fell from 0.43 V at code 0 to 0.21 V at code 7 at typical.

## Cause
A unit bank cell (two 8 um cap_cmim and the switch) has a Q of only 36 when on. The off state had a Q of 18 because the 20 kohm pull-down resistors shunt the bottom plates.

## Fix
The unit switch was widened to 160 um (a unit Q above 100 when on) and the pull-downs raised to 100 kohm of rhigh. The extra off-state capacitance was made up with larger units (9.2 um), which keeps the step near 1.3%. Amplitude at code 7, vtune 0.2 V rose to 0.30 V at typical.
