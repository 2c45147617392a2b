# Pulser table measured with an unsettled bias

The model bench's first run of the pulser alone started every node from zero with no operating point, because the operating point stopped on a singular matrix in the kit's reference buffer. The replica's constant-gm bias and each pulser's 50 kOhm and 20 fF bias filter were still rising through the run, so at tt the pulse at code 0 measured 160 ps on the third reference edge against 45 ps settled, and the oscillator's period at code 16 was still shortening after 5 ns. Every pulser and replica now starts from the lean ring's warm state at the lock voltage, the state that the loop bench's pump probes start from.

At ss the widths then still came out 13% wider than the pump probes' at codes 4 and 12 (107.9 and 249.4 ps against 95.1 and 219.3 ps). Part of it was the kickback of nine pulsers on one replica's vbn, and each pulser now has a replica of its own, which brought code 4 to 97.8 ps on the third pulse. The rest is the pulse-to-pulse settling that the pump probes wait out over eight pulses (111.7, 101.9 and 97.8 ps on the first three at code 4). It is alike at every code, so the width table is read on the third pulse and scaled by least squares to the pump probes' two widths, and the bench prints the scale and the residual.
