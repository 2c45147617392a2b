# Ring bench read two points from runs unlike the others

The ring bench's frequency depends on its time step. Band 12 at 0.20 V at tt, run for 8 ns from cold, read 7.02611 GHz at 52 steps a period, 7.03160 GHz at 73 and 7.03459 GHz at 104. The bank's points all run at about 52 steps a period of their expected frequency, so this bias is nearly the same on every point and the overlap and band steps hardly see it. Two points of the earlier bench did not share it. Band 12 at 0.20 V was the start-up probe, run in a wide window at 73 steps a period, and its result entered the tuning table 780 ppm above its neighbours. Bands 1 and 2 at every voltage passed the drift test while their band decoder was still charging from the cold start, and read 100 to 350 ppm fast against 12 ns cold runs.

In the present bench the seed is the only run in a wide window, and its result only sizes the bank's windows. Every point in the table runs in a near window from a state whose decoder is already at its levels. Against the same 12 ns cold runs, bands 1, 2 and 12 read within 20 ppm.

The runs were made by hand at tt on the schematic, on the uncommitted working tree.
