# Ring curve at ff falls at the bottom of the band table

The plant read each band as the not-a-knot cubic spline through the band table's seven levels, as the model bench's ring curve did, and refuses a curve that does not rise over 0 V to vdd. The ff table from the saved model inputs of a CI signoff run, converted into a plant file for the logic bench, was refused. Every band's spline falls from 0.200 V to about 0.2025 V, by 38 kHz in band 0 up to 113 kHz in band 15, with a slope of -0.03 to -0.09 GHz/V at 0.20 V, and the line below 0.20 V keeps that slope. The measured levels themselves rise (band 0 runs at 3.349 GHz at 0.20 V and 3.367 GHz at 0.25 V), but the ring bends sharply there, and the spline's not-a-knot ends overshoot. The tt and ss tables rise everywhere, with slopes of at least 0.06 and 0.35 GHz/V.

A computation on the same saved inputs shows that natural ends rise at all three corners, by at least 0.14 GHz/V at ff, and move the slope between 0.27 and 0.43 V by at most 1.9%, while a monotone cubic moves it by up to 14%. The interpolation is shared with the model bench, so the two changed together. Both now take natural ends (bc_type natural in modelbench.ring_curve and plant.RingCurve).
