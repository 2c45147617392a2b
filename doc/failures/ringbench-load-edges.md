# Ring bench stopped at ff on edges inside the whole loads

The ring bench sizes its time step as 50 steps of the ring period, which is 5.8 ps for band 0 at vctrl 0.20 V at ff. With the whole div2, counter and outbuf and the kit spine buffer on the ring, that point stopped with a time step too small in 6 of 11 runs with the step set between 0.9 and 1.1 of the bench's. In each stopped run the last accepted step held an edge of an internal node of the loads (outbuf's squared clock and retimed enable, div2's clock buffer, the counter's source select) that moved 0.3 to 0.45 V in one step. Those nodes switch in a few picoseconds on every band, so a step sized from the ring period is too coarse for them on the lowest bands. The place of the stop moved with the step, which is why the rerun at 0.95 of the step got past it.

The ring bench now runs on the lean deck, in which the ring drives the real first stages of div2, counter and outbuf and the whole sampler. The first stages follow the ring's own edges. The rerun at a finer step was removed, so a stopped run fails the bench. On the lean deck at ff, 33 of 33 runs of bands 0, 7 and 15 with the step between 0.9 and 1.1 of the bench's completed, and the whole ff run completed at the first attempt. The lean deck still stopped at 27 steps or fewer a ring period (bands 5, 10 and 15 with steps of 4.8 to 8.1 ps), with singular-matrix warnings at internal nodes of the MOS capacitors. That is why the bench keeps 50 steps a period. These runs were made by hand on the uncommitted working tree, on the schematic.
