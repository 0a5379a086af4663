# Top bench ready pin over- and undershoot

## Problem
In the typical top run of the sign-off run of commit bdebfe7, ready overshoots to 1.34 V at its falling edge (972.3 ns) and undershoots to -0.13 V at its rising edge (922.3 ns), against a 1.2 V rail. The wake plot shows the spikes.

## Cause
In the top bench, ready is driven by the kit buffer at the output of the co-simulated sequencer, and the bench puts no load on the pin. The fast edge at the buffer's inner node couples through the output stage's gate-drain capacitance into an output with almost no capacitance, so the output first moves against its edge. The figures read ready at half of vddl, so no figure moved.

## Fix
Not made yet. The bench should load ready and fault with the input of the logic that takes them, as it loads the RF outputs with their pads.
