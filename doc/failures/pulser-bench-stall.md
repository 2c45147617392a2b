# Pulser bench stalled at ff

The first pulser bench drove clks from a kit BUFx4_ASAP7_75t_L and osc from a kit BUFx2_ASAP7_75t_L. At ff the operating point failed (gmin and source stepping both failed, every node NaN), and without the operating point the transient stopped with "timestep too small" a few nanoseconds after the oscillator instances started, with a time step limit of 2 ps. A single oscillator instance fed by transistor inverters reproduced the stop at 0.525 ns, so the kit cells were not the only cause. The bench now drives clks and osc through transistor inverters sized like the sampler's output stage, so the operating point converges, and limits the time step to 1 ps, with which the same single instance ran and gave a 516 ps period at code 24. All three corners then ran, in about 2.5 minutes each.
