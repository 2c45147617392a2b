# Divider stopped dividing at ss once the devices carried junctions

With junction areas and perimeters on every device (1d1cf0f) and the sizes of b8fec5e, the divider bench at ss gave ratio 0 at every N from 16 to 24 and div_ok = 0. Its power_mw_6ghz could not be evaluated ("argument out of range for divide"), as div had too few edges to bound the window. The 1 GHz run (ratio_16_slow = 16) and the runs at tt and ff still divided exactly.

A copy of the bench at ss, N = 16 and 6 GHz, with the divider's internal nodes written out, showed where the cycle ran out. The load at the count of 1 worked, and the count of 16 stood after that edge. In the next cycle bit 4 has to fall as the borrow ripples from q0 through the three NOR gates. The mux output d4 crossed mid-rail 153 ps after the clock edge, 13 ps before the next one, and the flip-flop did not take it. Each NOR pulled up through two 1-fin PMOS in series and took 22 to 24 ps, and the q driver took 33 ps from the clock edge. The load path was slow as well, though still in time. loadb fell 73 ps after q0 rose, through the 1-fin five-high stack.

The table gives the same copy of the bench at ss and N = 16 at three clock frequencies, with the time by which d4 led the clock edge that sampled it.

| design | 6 GHz | 7 GHz | 8 GHz |
| --- | --- | --- | --- |
| b8fec5e, no junctions | divides | divides | fails |
| 1d1cf0f, junctions, old sizes | fails | not run | not run |
| 2-fin NOR pull-ups | divides | fails | not run |
| 2-fin NOR pull-ups and q drivers | not run | divides, loaded d4 22 ps and counted d4 23 ps early | not run |
| as now | divides | divides, loaded d4 55 ps and counted d4 28 ps early | fails |

Widening the NOR pull-ups alone mended 6 GHz but left less margin than the design had before junctions, and adding the q drivers left the load path 22 ps from failing at 7 GHz. The divider now has 2-fin NOR pull-ups, 2-fin q and qb drivers on the five bits, 2-fin borrow inverters, a 2-fin five-high load stack and a 2-fin PMOS that ends the load. The divider bench then divides exactly at every N at tt, ss and ff, with reset_cycles = 2 as before. At 6 GHz the power is 0.026 to 0.035 mW across the corners, against 0.019 to 0.026 mW before junctions. The clock still enters through the same 2-fin inverter, so the load on div2's output is unchanged.
