# Sampler pedestal and its dummy switches

Without dummy switches the hold nodes stepped by -47 mV in common mode when the 12-fin track switches opened at tt, taking the held common mode from 0.164 to 0.117 V. Half-size dummies driven by the inverted track clock bring the step to -0.5 mV. A dummy with its drain and source on the same node made the operating point fail (gmin stepping warned of a singular matrix at the dummy's internal drain and thermal nodes, which drisa/spice.py rejects), so each dummy's drain now reaches its source through 1 Ohm. The sampler bench shows the pedestal as pedestal_mv.
