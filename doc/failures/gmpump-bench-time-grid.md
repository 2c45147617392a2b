# Gmpump bench stopped on its time grid

The gmpump bench stopped with "timestep too small" at 18.1 ns, its stop time, at ss on the circuits before junctions and at tt on the circuits with them, each time with a step of 2.5e-24 s and a control source named. The time points showed that the steps stayed at the 2 ps maximum from the last pulse on, on a grid that reached 18.09999999999995 ns, 5e-22 s short of the stop time. A step across so short a gap cannot converge, since a capacitor's current over it is all rounding. The same run also stopped at 18.05 and 18.2 ns, but not at 20 ns, nor with a maximum step of 1.9 or 1 ps. The failure note Gmpump bench stopped on its last time point put the failure at 18 ns down to the windows ending with the run, but the cause was the same.

The transient now stops at 18.101 ns, 1 ps off that grid, and the bench ran at tt, ss and ff on the circuits before junctions, with junctions, and after resizing. With junctions its figures at tt are those that the stopped run had printed. Before junctions the gm at tt moved by at most 0.4% and offset_ac_max from 112.7 to 114.6 aC, since the stop time also sets the first time steps.
