# Line settling through the level-shift resistor

With the level shift made by R5 alone, the line approached its final value with a time constant of R5 times the line capacitance (about 45 kohm and 25 pF during the wake bypass).
At ss_cold the line needed 230 ns to come within 0.5 mV, well past the 150 ns that the REF state allows.

A source follower (M41, 2 um by 0.25 um) now charges the line from the helper node, which sits near vddl during the wake.
The line comes within 0.5 mV in 62 ns at typical, 47 ns at ff_hot and 158 ns at ss_cold (within 1 mV in 140 ns).
A wider, shorter follower charged faster but conducted in steady state and moved the final current.

The follower and R5 went with the replica loop.
The plain diode now drives the line directly through the wake bypass (M9, 20 um), and the line comes within 0.8 mV about 60 ns after ref_en at ss_cold (hand run of the bias block alone, not kept in the tree).
