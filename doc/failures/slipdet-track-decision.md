# Slip flag set at the end of a clear, from a decision on the tracking sampler

The second averaging slip detector set its flag in the first reference cycle of the loop bench's R9 kick run at tt, before the kick, and in mismatch seeds 1, 3 and 4. In those runs slip_clr falls 0.5 ns before the first sampling edge, while the sampler tracks the ring. Two paths in the detector took that tracking value. The averages were tied to qp and qn for as long as clr was high, so their seed was whatever the tracking sampler gave as clr fell. The comparators were clocked by pulse or a delayed copy of clr, so they were released as clr fell and decided there and then, on the tracking difference against the averages, and held that decision until the next pulse.

A scratch copy of the slipdet bench at tt shows the second path. Its sources add a square of 0.3 V to sp - sn from 0.35 to 0.95 ns of each 1 ns cycle, outside the pulses, and clr falls at 4.7 ns, 0.5 ns before a pulse. With the seed taken only in pulses and the comparators still released by clr, the averages ended within 1 mV of the held qp and qn, yet the flag rose at 4.91 ns, the comparators having decided at 4.9 ns on a qp - qn of 0.27 V. The same scratch run of the second detector stayed clear, because its averages had followed the square, so the bench does not reproduce the system runs' failure itself.

The fix has two parts. The seed switches now close only while clr and the sampling pulse are both high, so a seed is always a held value. A latch h, set by clr and cleared by the first pulse after clr falls, replaces the delayed clr in the comparators' clock, so they stay in reset until the end of that pulse and first decide inside a hold. The figures after the fix are in the attempt's commit.
