# Operating point of the held ring

With the ring's six outputs held and the replica setting vbp, the operating point of the .noise deck stopped on a singular matrix at vbp, since the BSIM-CMG devices start from zero bias and ngspice fell back to gmin stepping, which the deck runner counts as an error. The deck now adds a shunt of 1 GOhm from every node to ground (`.option rshunt=1e9`). ngspice gives the shunts no noise source, which was checked by summing every device's output noise to the total at 1 and 100 MHz, and 0.3 nA through 1 GOhm is nothing against the replica's 10 uA. The sampler and gmpump decks use the same option.

After the kicks were changed the waveforms moved slightly, and at one of the sixteen bias points at tt the operating point again met a singular matrix at vbp before gmin stepping found it. The deck now also sets `.nodeset` on vbp and vbn at their mean levels in the run without kicks, and that bias point then converged directly.
