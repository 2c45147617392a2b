# Model agreement read against its own ring

The loop bench's step_error_pct compared the model with the settling run alone. That run's ring is ring_fit, whose frequency against vctrl is the polynomial through the same three lean probes that the model takes as ring_poly, so an error in that polynomial, or in Kvco from it, moved the model and the run together and model_agreement could not fail on it. The two ten-cycle runs have the transistor ring, but the model's prediction of either run alone, from that run's own start, ends 3.4, 9.9 and 8.0 ps from it after ten cycles at tt, ss and ff, as little as a 0.025% offset between the transistor ring's frequency and the lean ring's would do, so the runs' own phases do not test the loop.

The model now also predicts each transistor run from its own first sampling edge, and the bench compares the gap between the two runs with the model's gap, which cancels the drift they share. On the kept CI runs on fdcc9fe, read offline, the figure was 3.4%, 9.9% and 8.4% at tt, ss and ff with the model as the bench builds it, and 22 to 39% with the model's Kvco halved about the lock voltage and 30 to 48% with it doubled. The start's vctrl is averaged over the ring period before the first edge, since the ring's ripple read at the edge itself moved the figure at ff from 8.4 to 11.7%.
