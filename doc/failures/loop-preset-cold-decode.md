# Settling run kicked by the preset's cold decode

With the five-tap preset the settling run at ff ended with a drift of 1.44 and 1.48 ps over its last 20 cycles in CI on e9fcb14 and adb494e, above the lock test's 1 ps, where it had been 0.57 ps with the same trim code on 9986146. At tt the drift rose from 0.06 to 0.69 ps. The settling deck started the preset's internal nodes from zero, as the uic start gives every node without an initial condition. Until the decode settles the transmission gates' pmos halves see their gates low and conduct, so each start joined vc1 and vctrl to taps still near 0 V for tens of picoseconds. vc1 fell 0.10 mV within 0.2 ns at ff, where the three-tap preset had moved it by +0.05 mV, and the loop spent the run taking that charge back through the filter's slow zero.

The lean deck's lock-wave run ends with the released preset settled, so the bench now keeps the preset's node voltages from that run and gives them to the settling run, and to the mismatch bench's top level, as initial conditions. In the chip the preset is released hundreds of cycles before the sampling loop runs, so no such kick happens there.
