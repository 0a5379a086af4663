# Tap pushed by the core rail ramp

## Problem
With the first tap bypass (M14 at 1 um by 0.13 um), a power-up run at tt left the varactor tap 0.39 mV above vddl at bias_en, although the tap had reached vddl within 1 us of the rails rising.

## Cause
When vcore rises in the LDO state, the tank nodes rise with it through the inductor's centre tap. C40 and C41 (1.45 pF each) couple that step into var_p and var_n, and through R20 and R21 into the tap. The tap rose to 28 mV above vddl as vcore came up, and the bypass at about 2 kohm brought it back with a time constant near 100 ns while vcore was still settling.

## Fix
M14 was widened to 4 um. The peak falls to 14 mV and the tap is 0.007 mV from vddl at bias_en. The release step grows from 0.016 mV to 0.071 mV, which is still about 20 kHz at the tap's gain of 283 MHz/V.
