# Held table shorter than the model's ring period

The held table was laid over one period of the lean ring at the lock voltage, 166.665 ps at tt, while the model asks for a table spanning at least the ring period at lock, 1/(24 x 250 MHz) = 166.667 ps. The model refused it and the bench stopped after its probes. The table is now evaluated from the periodic fit over a little more than the longer of the two periods.
