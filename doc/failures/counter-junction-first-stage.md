# Counter's first stage lost speed at ss once the devices carried junctions

With junction areas and perimeters on every device (1d1cf0f) and the sizes of b8fec5e, the counter bench still counted exactly (count_error = 0 at tt, ss and ff), but its first stage reached only fmax_ghz = 9.5 at ss, against 11 before junctions, and 14 at tt, against 16. At ss that is 1.38 times the ring's top of 6.9 GHz, close to the 1.3 the design aims for.

A copy of the bench's speed run at ss and 10 GHz, with the first stage's nodes written out, counted 14 edges of 20. The gated clock's complement c0b swung rail to rail and c0 from 0 to 0.55 V, but q0 took about 80 ps to rise. Its 1-fin driver carries the 1 fF wire to the logic and the clock gates of stage 1, and q0 is also the master's input, so that slow edge sits inside the stage's own toggle loop.

Stage 0 now has a 2-fin q driver (qf = 2 on the counter_tff instance x0), and the other eleven stages keep 1 fin. The input inverters on the ring node and on posc are unchanged, so the ring sees the same gate load as before. The same copy of the bench then counted 20 of 20 at 10 GHz at ss and failed at 10.5 and 11 GHz with a count of 1. At 11 GHz the gated clock c0 swung only 0 to 0.38 V. The bench's ring-like source swung 0.05 to 0.52 V there, and the input inverter, select and gate could not restore it. A 2-fin clock gate, a 2-fin complement inverter, a 2-fin select, and the select and gate together were each tried beside the new q driver at 11 GHz at ss, and each counted 1. At 11 GHz at ss the limit is the input swing, and a wider input inverter would load the ring node, so the input stays at 1 fin. At tt the same copy failed at 15 GHz with both sizes, counting 19 of 30 with the old and 1 with the new. There c0 swung 0 to 0.55 V and the slave node of stage 0 reached only 0.5 V. A 2-fin slave inverter in stage 0 as well counted 1 at 15 and 16 GHz at tt and changed nothing at ss, so it was not kept, and fmax_ghz stays 14 at tt, 1.57 times the ring's top of 8.9 GHz.

| counter bench | fmax_ghz at tt | at ss | at ff |
| --- | --- | --- | --- |
| b8fec5e, no junctions | 16 | 11 | 16 |
| 1d1cf0f, junctions, old sizes | 14 | 9.5 | 16 |
| 2-fin q on stage 0 | 14 | 10 | 16 |

The bench's sweep stops at 16 GHz, so 16 at ff is its ceiling. The gated-off power is 3.7 to 4.5 uW across the corners, the same as with junctions and the old sizes, against 2.7 to 3.2 uW before junctions.
