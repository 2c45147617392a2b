# Ring bench transients stopped at ff with the spine buffer output open

Once the real counter and outbuf were in the ring bench, the first points at ff (-40 C) stopped with a time step too small, some after singular-matrix warnings at nodes of the band capacitors. Band 0 at vctrl 0.35 V stopped between 0.3 and 3.4 ns and band 1 at 2.4 ns, and the place moved with the time step, reltol, solver and integration method, without one setting that always ran. In the stopped runs the last accepted step held an edge of the spine buffer's output, which the bench had left open, so a 12x driver switched a node of a few aF. With 20 fF on that output, standing for the spine it drives, both points ran. In the full ff run that followed, band 0 at 0.20 V still stopped once, at an edge of the clock inside outbuf, and ran at 0.95 of its time step. The bench then ran a stopped point again at a finer step. That rerun was later removed, when the ring bench moved to the lean deck without the spine buffer and outbuf's internal nodes (see the note on the ring bench stopping at ff on edges inside the whole loads).
