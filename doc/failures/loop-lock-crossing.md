# Transistor loop locks on the rising crossing of p3 - n3

The behavioural blocks were written so that the sampling loop locks where p3 - n3 falls. With the transistor sampler and gmpump the lock probe at tt gave pump steps of -0.19 mV with the ring 11 ps late and +0.08 mV with it 7 ps early, which is positive feedback at that crossing. The sign of the sampled difference through the transistor sampler and gmpump is the opposite of the behavioural one. Either crossing is a valid lock point, since the loop settles on whichever gives negative feedback. The loop bench now probes the falling crossing first and moves to the rising one when the pump's steps show the wrong sign, and reports the crossing it used.
