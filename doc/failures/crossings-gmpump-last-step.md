# Gmpump bench stopped on its last time point

At ss with passives x0.8 the gmpump bench stopped with "timestep too small" at 18 ns, the stop time of its transient, with a step of 2.5e-24 s and the 0.50 V instance's control source named. The last charge window, the ripple window and the power average all ended at that same instant, so the run's final step held the end of the measures. The transient now runs to 18.1 ns, so every window ends inside the run. At tt every figure is the same to the digits ngspice prints. At the crossing the bench then gave gm from 23.1 to 27.2 uS.

These runs were made with `signoff sim`, on the schematic and the uncommitted working tree.
