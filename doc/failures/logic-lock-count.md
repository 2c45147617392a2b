# True-lock test counted edges at the lock point

The plant's first true-lock test counted the ring's whole cycles between clks edges with the ring's phase taken at the edges themselves. At lock the sampling edge sits on a falling crossing, so the count of the relock case read 24, 25 and 23 in turn while the phase moved by less than 0.001 ps. The edges are now counted half a ring period from the lock point, where no ring edge lies near a clks edge, and the relock case reads 24 in every cycle.
