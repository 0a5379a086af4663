# Leakage of the base-switch inverter

## Problem
With the first inverter for the base switch (M72 an lv NMOS, 0.5 um by 2 um), the pair sheet took 4.1 nA from vddl in sleep at ff_hot, where the vcore-fed divider took none. The macro is already over its 0.8 uA sleep budget at ff_hot, so every nA counts.

## Cause
A DC run of each device alone at ff_hot, 70 C, with its sleep voltages gave 3.0 nA for the off lv NMOS with 1.26 V across it, against 1.0 nA for the hv switch M70 and 0.04 nA for M71. The lv NMOS leakage does not fall with a longer channel (0.48 nA at 0.13 um, 3.0 nA at 2 um), and hardly with a narrower one (2.9 nA at 0.15 um).

## Fix
M72 is an sg13_hv_nmos of 0.5 um by 0.45 um, which leaks 3 pA in the same run, and the pair sheet now takes 1.1 nA in sleep at ff_hot. The sleep testbench at ff_hot gave i_pd_ua = 0.9556 with the lv NMOS and 0.9526 with the hv one. Its higher threshold moves the inverter's trip point from about 0.65 V to 0.75 V of vcore at tt (0.70 V at ss, 0.82 V at ff), and the inverter output is still within microvolts of vss with vcore 0.1 V below vddl. M70 now turns on with vcore at 0.84 V during the wake, which also lowers the largest base-collector forward bias from 0.38 V to 0.29 V.
