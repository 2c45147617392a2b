# Transistor loop found no lock point

The behavioural blocks were written so that the sampling loop locks where p3 - n3 falls. With the transistor sampler and gmpump, the lock probe at tt gave pump steps of -0.19 mV with the ring 11 ps late and +0.08 mV with it 7 ps early, which is positive feedback at that crossing. The bench was changed to try the rising crossing as well, since the loop settles on whichever crossing gives negative feedback, and it found the wrong sign there too, at tt, ss and ff. A probe that saved sp and sn showed why: the held difference was only 9 to 40 mV, because the sampler's follower gates, AC-coupled and biased through 200 kOhm, had not settled from the cold start 4 to 9 ns earlier, so the followers sat near cut-off. The steps the probe saw were then set by ring ripple on vctrl rather than by the pump. The sampler's gate bias has since been made faster (sampler-bias-start.md), and the bench now starts its probes from a state saved after the biases settle. The lock probe has not been rerun on transistors since these two changes.
