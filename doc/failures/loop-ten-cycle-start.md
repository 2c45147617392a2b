# Ten transistor cycles slipped from their start

The first ten-cycle runs started the whole transistor top level from the settling run's end state, with the transistor ring's nodes taken from the lean ring at the same phase. At tt both runs slipped a cycle, the helper's pump fired five up pulses, and the output showed 43 ps of deterministic jitter and -28.7 dBc. The ring's first periods after the start were 194, 176, 170 and 168 ps, its first falling crossing came 500 ps late, vctrl jumped from 359.3 to 364.8 mV at t = 0, and the divider's edges moved by three ring cycles against the reference. The cause is that the transistors' internal nodes (the models' internal drain and thermal nodes) take no .ic in ngspice and start from zero, so every device of the ring kicks its nodes at the first step. The runs now begin with the divider and PFD in reset and the reference low, a 3 ns pre-roll from the same start finds the transistor ring's phase after the kick, and the first sampling edge is placed from that. At tt the two runs then held 24 ring cycles in every reference cycle, the gap between them fell from 6.0 to 0.4 ps, and no helper pulse fired.

The wire-load run at wscale 2 (by hand on the working tree of b15aafc, schematic) stopped at ff on the pre-roll's own check, with the transistor ring at 6.0077 GHz after the pre-roll, 0.13% fast against the check's 0.1%. The same start pushes charge through the footers into vctrl, as the mismatch bench found (Mismatch seeds started their ten cycles off frequency), and the heavier loads slow the ring's recovery. The pre-roll and both runs now hold vctrl at its settled level through 10 mS until 2 ns, and the ring's period is read after the hold.

The first run with the hold, the loop bench at ff under `signoff sim` on the uncommitted working tree after 77ce236, reported counts wrong and locked = 0. The ten-cycle run's phase moved smoothly from 10.28 to -0.18 ps, so the sampling edge passed the ring's falling crossing, and the count of ring edges inside each reference interval read 23 once although no cycle was lost. The ten-cycle counts now take the ring cycles between the ring edges nearest each reference edge, which read 24 in every cycle of that run. Only a phase move of half a ring period or more changes that count.
