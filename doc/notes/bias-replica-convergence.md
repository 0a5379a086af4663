# Replica loop removed from the bias cell

In the startup testbench at tt and -10 C, the operating point of the code 7, tune 0.2 V run failed with the replica loop in place (dynamic gmin, true gmin and source stepping all failed, then the transient op stopped on "timestep too small" at xdut.xbias.xq5 with every node at NaN).
Q5 sat inside a loop with its collector on a high-impedance node (helper) that drove the line through a level shift, so the cell carried a feedback loop with a saturated state of its own.

The replica loop (Q5, M7, M41, M44, M45, R5, R6, R7, C14, C15) was removed.
The line is now a plain diode (M7, 13 fingers of the leg unit at 200 uA) fed by the PMOS mirror M5, so no loop is left in the cell.
The 6 mA leg spans 4.92 mA (ss, -10 C) to 7.09 mA (ff, 70 C) into real emitters, against 5.2 to 7.2 mA with the replica.

Removing the loop did not cure the startup testbench alone, because its later runs start from the end of the previous transient (see the startup loop note).
With a reset before each run, the old cell converged too, so the replica was the device that tripped and not the cause.
Every operating point of hand runs of the block alone and of the startup circuit (not kept in the tree) converged at tt, ss and ff, at -10 and 70 C, in every enable state and with vcore at 0 V or vddl.
