# Pulser oscillator period did not follow the trim

In the first pulser the oscillator closed straight from the delay cell's output to its input. When the ramp node crossed the threshold on its way up, the next ramp began before the node had reached vdd, so each ramp started lower the larger the trim capacitance. The pulser bench at tt gave a posc period of 140 ps at code 8 and 210 ps at code 24, 4.4 ps a code, while the pulse width moved 14.3 ps a code. The return path now carries about 100 ps of inverter delay and the precharge device is three times stronger, so the node is precharged before each ramp. The period then moved 14.1 ps a code (453 and 678 ps), within 2% of the width's slope.
