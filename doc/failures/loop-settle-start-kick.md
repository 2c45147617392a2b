# Settling run kicked at its start

With the five-tap preset the settling run at ff ended with a drift of 1.44 and 1.48 ps over its last 20 cycles in CI on e9fcb14 and adb494e, above the lock test's 1 ps, where it had been 0.57 ps with the same trim code on 9986146. At tt the drift rose from 0.06 to 0.69 ps. The run starts every node without an initial condition from zero, as ngspice's uic start gives it, and the preset's decode and taps are among them. vc1 fell 0.10 to 0.15 mV within 50 ps at ff, where the three-tap preset had moved it by +0.05 mV, and the loop spent the run taking that charge back through the filter's slow zero.

Starting the preset from the lean lock run's state (f0c0f53) did not help. That run ends with the taps still charging (7/14 at 244 mV against 367 mV settled at ff), vc1 was kicked by 0.15 mV again, and the drift at ff was 2.00 ps in CI on f0c0f53. The settling run now holds vc1 and vctrl at the lock voltage through 10 Ohm until 0.3 ns before the first sampling edge, so whatever the blocks' cold start does to the filter is taken back before the loop runs. In the chip the preset is released hundreds of cycles before the sampling loop runs.
