# Preset bench lost its operating point at slow and cold on klu

The crossings run on 26c2d39 stopped the preset bench at ss, 0.665 V and -40 C, where the operating point failed with the time step too small at a kit buffer's gate node (xbs0a.n_m0_g). The bench had moved to klu for its stall at tt with junctions (failure note Preset bench stalled at tt with junctions), and klu did not find the kit buffers' operating point at that crossing, with or without noopiter. The supplies now ramp from 0 V over the first 0.1 ns, as in the dead-zone and other block benches, which gives an operating point with every node at zero. At that crossing the bench then ran through, and at tt and ff under `signoff sim` it gave the same figures as before to the digits printed (settle_ns 62.278 and 38.491, drift_uv 14.6 and 23.9, power_on_uw 168.19 and 232.53). At ss the same benches with the ramp gave a drift of 338.3 uV against 340.6 uV and a settling of 94.083 ns against 94.089 ns, with the levels unchanged (make blocks' command at ss on 4ff9583 against the plain ss run of make crossings on 26c2d39).
