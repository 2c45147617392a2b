# Sampling step too short for a pull-in from half a ring period

With the sampling step fixed at 96 cycles, cold starts whose sampling lock point lay half a ring period from the PFD's zero never locked in the model bench's offset sweep (offset 4/8 at every corner, 5/8 also at ff). At that offset the helper's zero puts the clks edge half a ring period from the sampling lock point, next to the sampling loop's unstable point. At tt and N = 16 the first sample read 7 mV, about 0.003 of a ring period (under 1 ps) from that point, which is enough to leave it. The loop then pulls in over about 40 cycles, passes the held waveform's peak on the way, and the slip detector flags it for about 30 of them. At tt and N = 16 the last slip came 43 cycles into the step, so only about 50 clean cycles were left, and the retry repeated the same pull-in from the same start. The sampling step now ends, locked, as soon as 64 consecutive cycles have passed without a slip, and fails only after 288 cycles, which keeps the whole sequence within 972 cycles (3.888 us). The same start then locks at 3.216 us.
