# Sharp behavioural thresholds snapped edges to the time grid

The first behavioural sampler gave clks delays of 29.3 and 27.1 ps on two reference edges of the same probe. Its thresholds switched within a fraction of a picosecond, so each output edge was placed on the time step in which the input crossed (3.3 ps at 50 steps a ring cycle), not at the crossing itself. Such snapping adds jitter and a reference spur that belong to the simulator. Every behavioural gate now switches over 0.3 to 0.7 of vdd and drives its output through about 5 ps of RC, so an edge spans several time steps and its timing follows the input continuously. In the top-level probe the two delays then agreed within 0.3 ps at 50 steps a ring cycle (31.21 and 30.99 ps).
