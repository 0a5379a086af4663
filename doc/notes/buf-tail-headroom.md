# Buffer tail headroom at ss_cold

With the base divider at 0.947 of vcore and 8 kohm base resistors, the tail of furlo_buf dropped to 0.07 V at the zero crossings at ss_cold (0.18 V average).
Base current through the divider tap and the base resistors took about 45 mV, and Vbe at -10 C is 0.91 to 0.95 V.

The divider ratio is now 0.974 (R3 and R4) and the base resistors are 4 kohm.
With an ideal 6 mA sink the tail sits at 0.25 V average and 0.15 V minimum at ss_cold, and the bases still load the tank with only 25 to 28 fF per side.
