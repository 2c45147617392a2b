# Ten transistor cycles slipped from their start

The first ten-cycle runs started the whole transistor top level from the settling run's end state, with the transistor ring's nodes taken from the lean ring at the same phase. At tt both runs slipped a cycle, the helper's pump fired five up pulses, and the output showed 43 ps of deterministic jitter and -28.7 dBc. The ring's first periods after the start were 194, 176, 170 and 168 ps, its first falling crossing came 500 ps late, vctrl jumped from 359.3 to 364.8 mV at t = 0, and the divider's edges moved by three ring cycles against the reference. The cause is that the transistors' internal nodes (the models' internal drain and thermal nodes) take no .ic in ngspice and start from zero, so every device of the ring kicks its nodes at the first step. The runs now begin with the divider and PFD in reset and the reference low, a 3 ns pre-roll from the same start finds the transistor ring's phase after the kick, and the first sampling edge is placed from that. At tt the two runs then held 24 ring cycles in every reference cycle, the gap between them fell from 6.0 to 0.4 ps, and no helper pulse fired.
