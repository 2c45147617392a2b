# Sampler gate bias was slow from a cold start

The followers' gates were first biased from a 1 MOhm divider with 20 fF on its output, through 200 kOhm to each gate. Started from zero (uic), as the loop bench's probes are, the gates took over 20 ns to settle, with time constants near 4 ns and 1.5 ns. With anti-phase 6 GHz sines at the inputs at tt, the held difference was 34 mV on the first reference edge, 107 mV on the second and 273 mV after 21 ns, against 286 mV settled. This fits the 9 to 40 mV that the loop's lock probe saw. The divider is now 200 kOhm with no capacitor and the gate resistors 50 kOhm, which moves the coupling corner from about 100 MHz to 400 MHz. The held difference is then 217 mV on the first edge and settled from the second.
