# Ring bench measured ss before the ring had settled

With a fixed start-up of 1.5 ns before the six-period window, 34 of the 55 points at ss still drifted by more than 0.03% between the two halves of their window, up to 0.19% on band 0 at vctrl 0.50 V. A 30 ns run of band 0 at 0.35 V at ss settled at 2.4978 GHz, about 0.17% below the bench's value. Two slow nodes were found. vbp settles with the replica's time constant, about 0.45 ns at ss and 0.20 V against about 0.2 ns at tt. On the lowest bands the pass-gate band decoder charges the switch gates slowly from the cold start, so that on_l01 stood at 0.49 V at 2 ns and reached 0.66 V (vdd 0.665 V) only near 7.5 ns. The bench now sets each corner's start-up from a probe of band 12 at 0.20 V run for 6 ns, at 1.2 times the time after which its frequency stays within 0.02% of its end value (2.28 ns at tt, 2.96 ns at ss), and runs a point again with 2.5 times the start-up when its window still drifts by more than 0.03%. Bands 0 and 1 take that second run at tt and ss. At ss the change moved overlap_pct from 45.47 to 44.85 and kvco_ratio_min from 0.551 to 0.553, and it made the bench about 1.5 times slower at ss.
