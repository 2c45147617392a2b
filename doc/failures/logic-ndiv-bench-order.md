# NDIV case moved the plant's target before the start took effect

In the first ndiv_locked run the bench set the plant's target to N = 20 in the same cycle as it wrote start, while oe was still high and the ring still correct at N = 24, so the output check counted one cycle 17% off frequency. The bench now moves the target after the start write has closed oe. The logic was not changed.
