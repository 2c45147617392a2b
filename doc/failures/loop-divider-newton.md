# Behavioural divider stalled the settling deck

The first settling deck swapped the ring, divide-by-2, divider and counter for their behavioural views. At tt it took 13 Newton iterations a time step, and 3 ns cost over 140 CPU s, three times the whole transistor top level. Swapping each behavioural block back for its transistors one at a time showed the cause. With the transistor divider the same nanosecond took 3.7 iterations a step, while the ring, divide-by-2 and counter made no difference. The behavioural divider counts in volts through floor() and comparisons, and inside the loop deck its latches kept Newton from converging, although the same block alone with a behavioural ring converged in 2.3 iterations a step. The settling run keeps the transistor divide-by-2 and divider, with only the ring and the counter behavioural, at near 10 CPU s a nanosecond.

A later attempt to cut that time left the settling run as it was. The transistor dividers take about a quarter of its device evaluations. A divider written as a B-source of the fitted ring's phase node doubled the Newton iterations a step (11,365 against 5,644 over 6 ns at tt). XSPICE's event-driven adc_bridge, d_fdiv and dac_bridge added none and cut a 6 ns run at tt from 54.7 to 38.5 CPU s, and the bench locked at tt with it in 13.1 CPU minutes for 34 cycles. At ff the same run stopped with a time step too small, at 3.2 ns with 0.1 ps event delays and at 3.6 ns with 10 ps delays, and the option minbreak did not help. With the transistor dividers, 32 steps a ring cycle in place of 40 stopped at ff too, 55 to 75 ps after the divider and PFD leave reset, under trap and gear alike, while 40 steps ran through at each of three release times. The settling run therefore keeps the transistor dividers and 40 steps a ring cycle.
