# Operating points after a transient in the startup loop

With the replica loop removed, the startup deck still lost runs. At tt and 70 C the code 7, tune 0.2 V run stopped on "timestep too small" at the dummy xdut.xbias.xq1, and at -10 C the code 0, tune 1.0 V operating point fell back to a transient op.
Every run after the first started from a state that is no DC solution (tp near -1.8 V with vcore near 2.4 V, across an inductor), with the old bias cell as well as the new one.
The .control loop alters the sources and calls tran again, and ngspice starts that operating point from the end of the previous transient, with the HBT thermal nodes hundreds of kelvin away from ambient.

Putting `reset` at the top of the inner loop, ahead of every alter, makes each run start from a fresh operating point.
With it, all four runs of the startup deck at tt, -10 C, run by hand with the reset added, started at vcore = tp = tn = 1.2005 V with no gmin or source stepping failure, and so did the old cell.
The reset has to be made in the startup testbench (and in any other testbench that loops over tran), because a cell cannot protect itself from a Newton start at such a state.
