# Whole transistor loop kicked by its own helper

`make loop-full` ran the whole transistor closed loop once at tt, started from the lean ring's state at a falling crossing with the preset voltages and a 10 ps step. It did not lock in its 35 reference cycles. The divider's first edge came at 2.937 ns, 322 ps before the 3.259 ns that the divider probe had measured on the same deck with the helper's pump off, so it led the first sampling edge by 261 ps. The PFD's down pulse then passed the dead zone, the helper's pump pulled vctrl from 360.7 to 345.3 mV, the ring fell 63 ps behind, lost a cycle, and was still recovering at the end (phase back to 1.9 ps, one cycle gained in the last reference cycle). The cause is the same start as in the ten-cycle runs: the transistors' internal nodes start from zero and the kick they give the ring differs between the probe and the run, so a divider edge timed in one is not timed in the other. The fix, not made yet, is to hold the divider and PFD in reset through a pre-roll of the run itself and time the release from the ring's phase after it, as the ten-cycle runs do.
