# Kit cells made the divider bench run 20 times slower

The first divider bench fed n0 to n4 and rstn through kit BUFx2_ASAP7_75t_L cells and loaded div with a kit DFFHQNx1_ASAP7_75t_L. One nanosecond of it took 64 s without the flip-flop and 104 s with it, and the first full run was stopped after 20 minutes without finishing its first N. The rusage counts showed 18 to 25 Newton iterations a time point, against 3 with the kit cells taken out (1 ns in 4 s).

The cause is in the kit netlists, not in the divider. Their extracted parasitics hold resistors of a few ohms and attofarad capacitors on internal nodes. In a small test, five BUFx2 with static inputs next to a switching inverter took 21 iterations a point with the default SPARSE solver and 3 with `.option klu`, but the divider bench with the buffers still took 12 a point under KLU.

The benches now drive codes, reset and controls through transistor inverters of the kit buffers' 3 fins, and load div with the 2-fin inverter that a kit flip-flop presents at its clock pin. Any transistor run that includes kit cells (the pfd's flip-flops, the reference buffer) should be timed with and without `.option klu`.
