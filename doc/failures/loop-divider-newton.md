# Behavioural divider stalled the settling deck

The first settling deck swapped the ring, divide-by-2, divider and counter for their behavioural views. At tt it took 13 Newton iterations a time step, and 3 ns cost over 140 CPU s, three times the whole transistor top level. Swapping each behavioural block back for its transistors one at a time showed the cause. With the transistor divider the same nanosecond took 3.7 iterations a step, while the ring, divide-by-2 and counter made no difference. The behavioural divider counts in volts through floor() and comparisons, and inside the loop deck its latches kept Newton from converging, although the same block alone with a behavioural ring converged in 2.3 iterations a step. The settling run now keeps the transistor divide-by-2 and divider, and only the ring and the counter are behavioural. The dividers then need no fit at the corner, and the cost stays near 10 CPU s a nanosecond.
