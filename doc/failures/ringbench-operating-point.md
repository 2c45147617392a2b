# Ring bench points did not start from an operating point

The first ring bench started every point from a DC operating point with the ring held by an .ic kick. Direct Newton failed on every point, because the internal nodes of the band and bias capacitors (BSIM-CMG devices with drain tied to source) have no conductance at the first iterate. ngspice then fell back to gmin stepping, whose singular-matrix warnings drisa/spice.py rejects as errors. For band 9 at vctrl 0.20 V at tt, gmin stepping, source stepping and the transient operating point all failed, so that point could not be simulated at all. Each point now starts with `uic` from the kick on the six ring nodes and the filter's charge (vctrl and vc1 at the point's voltage), so no operating point is solved. The cost is a start-up from cold, which the bench waits out before it measures (see the note on the ring bench start-up).
