# Kick runs started from the lock wave's state

To save the noise estimate's 1.5 ns cold start, its two kick runs were started from the lock wave's last state at the same lock voltage and loads, with the first kick three ring cycles in. The run at tt stopped with no whole cycle of crossings before the first kick: the ring made two crossings and then none from 0.13 to 0.45 ns. The saved state holds the node voltages but not the devices' internal nodes, which a run with uic starts at zero, so the ring stalls for about two cycles, as the held probes' note on a start from a saved state says. Moving the first kick past the stall would save under 3% of the runs, so the kick runs start cold as before.
