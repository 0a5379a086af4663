# Bias legs and drain-induced barrier lowering

A plain diode mirror (line driver diode at 200 uA, legs at L = 0.5 um and about 3 uA/um) set the 6 mA leg to 4.5 to 5.0 mA at ss_cold and 7.0 to 7.7 mA at ff_hot.
The legs run at only 0.13 to 0.45 V of drain voltage, while the diode sits at its own Vgs (0.29 to 0.41 V).
In weak inversion the kit's lv NMOS gains about 30% of current from 0.3 to 0.45 V of Vds, and the two voltages move in opposite directions over the corners (high Vth goes with high Vbe and low vcore).

The fix is a replica leg (M7) whose drain is held by an HBT (Q5) at an emitter voltage made the same way as the real ones, from a divider on vddl.
A helper node drives the line through a level shift, so the line sets M7 to the mirror current at the right Vds.
The 6 mA leg then spans 5.2 to 7.2 mA over the corners and emitter voltages that were run (0.15 to 0.48 V).

The replica loop was later removed because its operating point failed to converge in the startup testbench (see the replica convergence note).
The plain diode mirror, with the iref chain at L = 2 um and the legs loaded by real emitters, gives 4.92 to 7.09 mA on the 6 mA leg over the corners.
