# Preset bench stopped on the code edges

With a time step limit of 10 ps or more, the preset bench stopped with "timestep too small" at 10.03 ns, just after the first code edge, in the first stage of the kit buffer and, with transistor inverters in its place, in their first stage. With a 5 ps limit it ran but took 8.5 minutes for 1.63 us. Setting chgtol to 1e-16 (the default 1e-14 is large against the charges of these devices) let it run with 100 ps steps in 40 s, with the same levels and drift and a settling time within 2 ps. The sampler, pulser and gmpump benches carry the same option.
