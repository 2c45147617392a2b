# Behavioural divider stalled the settling deck

The first settling deck swapped the ring, divide-by-2, divider and counter for their behavioural views. At tt it took 13 Newton iterations a time step, and 3 ns cost over 140 CPU s, three times the whole transistor top level. Swapping each behavioural block back for its transistors one at a time showed the cause. With the transistor divider the same nanosecond took 3.7 iterations a step, while the ring, divide-by-2 and counter made no difference. The behavioural divider counts in volts through floor() and comparisons, and inside the loop deck its latches kept Newton from converging, although the same block alone with a behavioural ring converged in 2.3 iterations a step. The settling run keeps the transistor divide-by-2 and divider, with only the ring and the counter behavioural, at near 10 CPU s a nanosecond.

A later attempt to cut that time left the settling run as it was. The transistor dividers take about a quarter of its device evaluations. A divider written as a B-source of the fitted ring's phase node doubled the Newton iterations a step (11,365 against 5,644 over 6 ns at tt). XSPICE's event-driven adc_bridge, d_fdiv and dac_bridge added none and cut a 6 ns run at tt from 54.7 to 38.5 CPU s, and the bench locked at tt with it in 13.1 CPU minutes for 34 cycles. At ff the same run stopped with a time step too small, at 3.2 ns with 0.1 ps event delays and at 3.6 ns with 10 ps delays, and the option minbreak did not help. With the transistor dividers, 32 steps a ring cycle in place of 40 stopped at ff too, 55 to 75 ps after the divider and PFD leave reset, under trap and gear alike, while 40 steps ran through at each of three release times. The settling run therefore keeps the transistor dividers and 40 steps a ring cycle.

Once the decks carried cshunt, the event-driven divider was tried again at ff. Under trap it still stopped, 80 ps after the reference fell (3.38 ns), and xtrtol=7 did not help. Under gear it ran through 6 ns, but the whole settling run then stopped at 43.4 ns, again 30 ps after a falling reference edge, after singular-matrix warnings at the slip detector's output. XSPICE sets trtol to 1 for the whole deck, which is the likeliest cause, though this was not isolated. The settling run now takes the divider as a smooth function of the fitted ring's cycle count: the ring model exports its phase node, and a B-source rises through tanh of a sine of that count over 2N, with 20 ps edges like the reference's, behind 1 kOhm. Its first edge is placed on the transistor divider's from the divider timing run, and the run fails if the edge after release lies more than 5 ps away. Over 12 ns at ff under trap it took 74 CPU s and 11,300 Newton iterations against 99 s and 12,966 with the transistor dividers, and 48 ns ran through the reference edge that stopped the event-driven deck. The earlier B-source divider that doubled the iterations was not kept, so how it differed was not checked.
