# Detector false set at enable

## Problem
With the core off and no drive on the tank, det went high for one det_clk period on the first decision after bias_en rose.

## Cause
While ibias_det is off, both hold nodes float up. When the sinks turn on, the reference node (one 0.34 pF cap) fell faster than the rectifier side (0.34 pF plus 0.34 pF through the offset resistor), so the comparator saw the rectifier above the reference on its first decision.

## Fix
The reference hold cap is 0.6 pF and the rect_lo cap 0.15 pF, so the reference side always settles last. No trip was then seen at zero drive, and the trip moved to 181 mV differential peak after the offset resistor was cut from 2.2 kohm to 1.4 kohm.
