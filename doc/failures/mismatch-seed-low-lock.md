# Mismatch seeds locked low started slow

With the ten-cycle runs in the chip's lock state, three of the mismatch bench's four seeds at tt took band 10 and a lock voltage near 0.30 V, and their ten cycles started 3.4 to 3.6 MHz (about 600 ppm) below 6 GHz, so the bench refused them (mismatch bench by hand after 5d25eda, build/m2/mm). The lock voltage came from a quadratic through vmid and two probes 30 mV either side of a first guess, and near a band's low end the tuning curve bends harder than a quadratic over that span.

The bench now runs a fourth probe at the first estimate and solves the quadratic through the three probes nearest it. The same seeds then started within 0.7 MHz. The pre-roll of the runs in lock also moves vctrl and vc1 when the transistor ring runs more than 100 ppm off, which covers the difference between the lean deck and the top level.
