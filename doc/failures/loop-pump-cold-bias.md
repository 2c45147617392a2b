# Pump probe started with a cold pulser bias

The first pump probe started every node from zero. The pulser's current source sits behind a 50 kOhm and 20 fF filter on vbn, so its first pulses at code 8 were 1000, 291, 176 and 158 ps wide before settling near 153 ps, and the widths still moved by 4 ps at code 24 after five reference cycles. The lean ring's lock-voltage run now carries the pump, slip detector and pulser on its sampler outputs and runs 6 ns, and its last state starts the pump probes and the settling run. The probe judges the widths after three warm-up pulses and allows them to spread by 1.5%. Two were too few at ss, where the widths at code 4 still ran 96.4, 95.5, 95.1, 95.0 and 94.9 ps.
