# Settling run a few cycles short of lock

At tt the settling run took its length from the model with 20% to spare on the lock test's 1 ps drift, 29 reference cycles after a 10 ps step. It held exactly 24 ring cycles in every reference cycle and settled at 9.3 ps, but its drift over the last 20 cycles was 1.07 ps, because the run's phase error still fell by about a fifth a cycle at the start of that window, more slowly than the model's. The model's gain came from the pump probe, which drives the pump's inputs from sources, and the sampler and pump together deliver about 6% less charge for a given held difference. The model now takes the charge a cycle measured with the pump behind the sampler, halves the drift bound, and the bench adds four cycles to its length.
