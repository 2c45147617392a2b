# Trim search too deep for one clock cycle

The first drisa_ctrl searched all five trim code bits in one cycle, as a chain of five 33-bit subtractions behind the shared multiplier's products. A synthesis by yosys onto the kit's SS Liberty, timed unplaced by OpenSTA, gave a 5.4 ns path through that chain against the 4 ns clock. The search now takes one code bit a cycle from a shifted multiple held in a register, and it finishes in the helper's first six cycles, since the trim matters only once the sampling pump is on. The worst path of the same check fell to about 2.2 ns, and the cell area from 510 to 486 um².
