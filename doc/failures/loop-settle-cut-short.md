# Settling run cut short at ff

The settling run was held to 36 reference cycles, so that it stayed within 30 CPU minutes on the whole settling deck. At ff the model asks for 53 to 56 cycles after the 10 ps step, as the loop's zero sits low there. With the lock voltage from four lean probes in place of three (the fourth at the first estimate), the ff run's phase still crept up 1.0 ps over its last 20 cycles and missed the lock test's 1 ps bound (loop bench at ff by hand on the working tree after 5d25eda, build/m2/ff2).

The settling deck now leaves out the code buffers, the counter past its input stages and the output buffer past its input stage, and costs 5 to 7 CPU minutes for 36 cycles. The run is therefore held to 60 cycles instead, and takes the model's count at every corner.
