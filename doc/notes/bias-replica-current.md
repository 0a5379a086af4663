# Replica loop current taken as a difference

The first replica loop fed the helper node with a PMOS current and pulled the level-shift current back out of the line with an NMOS sink mirrored straight from iref.
The replica current was the difference of two mirrors built from different device types at different drain voltages, so their corner errors were magnified, and the 6 mA leg still spread from 4.8 mA (ss_cold) to 8.2 mA (ff_hot).

The level-shift sink is now mirrored from the same PMOS gate (M44 into M45), the shift current is kept at 10 uA against 46 uA of replica current, and the iref chain (M1, M3, M4, M5) uses L = 2 um to remove its own Vds error.

This loop no longer exists, because the replica was removed to make the operating point converge.
