# Bandwidth above 15 MHz at ss and -40 C

The trim holds the pulse width times the logic's Kvco at one target, 420 ps GHz/V, with the width's origin fixed at 42 ps. The rest of the loop gain, Kpd x gm x R, is not held. On the crossing plants it is 1.00 times tt's at ss, 0.665 V, -40 C and 1.16 times at ss, 0.735 V, -40 C, and the pulser's origin there is 47.6 and 45.1 ps. The logic bench's cold starts on the plants of 130a50b, with the model's exact sampled loop at the kept band and trim, gave 16.47 MHz at ss, 0.735 V, -40 C and 15.72 MHz at ss, 0.665 V, -40 C, both at N = 20, against the specification's 15 MHz. The least was 9.44 MHz at ff, 0.665 V, 125 C.

The model bench gives the bandwidth on the tt, ss and ff plants alone, and the crossing plants served only the logic bench's cold starts, so no run had given the bandwidth at a crossing. The same runs also show ss with R and C x0.8 at 7.43 to 8.07 MHz, below 8 MHz.

With a perfect trim, at exactly the target on the local Kvco, the bandwidth at 420 ps GHz/V would span 10.3 MHz (ff, 0.665 V, 125 C) to 16.4 MHz (ff, and ss at 0.735 V and -40 C) over the corners and the supply and temperature crossings, a ratio of 1.6 against the limits' 1.875. Little is left for the trim's own errors, and one code is 11 to 34% of the width at the codes 1 to 7 that ff takes. Three changes to the logic were tried on a copy of the RTL, each judged by drisa.logicbench's cold start at every N and corner in Icarus against the plants, by hand.

| attempt | corners and supply and temperature crossings | why it was left out |
| --- | --- | --- |
| target 390 ps GHz/V, origin fixed at 42 ps, plants of 130a50b | 8.61 to 15.02 MHz (ss, 0.665 V, -40 C, N = 21 stayed on code 4) | ff at N = 16 fell from code 7 to 6, and the slip model left 15 kicks unsettled at ff against 13 |
| origin (33 P24 - 10 P8) / 512 of the oscillator's periods at codes 24 and 8, target 384 ps GHz/V, plants written again by make plants | 9.04 to 13.92 MHz, phase margin 65.2 deg or more | ff with R and C x1.2 fell to code 0 at N = 24, 7.41 MHz, where it gave 11.95 MHz or more |
| the same with the trim held at code 1 or above | 9.04 to 13.92 MHz, and 8.91 MHz at least with R and C x1.2 | at tt a part with +220 mV held gave 6.55 MHz against 7.34 MHz, a listed miss (mismatch_loop_gain) worse by over a tenth |

The origin's mix is a least-squares fit to the pulser's width at code 0 on the nine plants of 130a50b. It lies within 5.3 ps of it there, where the fixed 42 ps misses by up to 11 ps, and it left ff's codes as they were. In the third attempt about half of the loss at tt came from the rule's shorter codes, 5.2% on the same plant, and the rest from the tt plant's held table, which make plants measured again at trim 6 instead of 7.

The row stays unmet with its best figure, 16.47 MHz, on signoff/pending. Holding Kpd x gm x R over temperature in the sampler or the pump, or a finer trim step at short pulses, is what is left (loop_gain_hold and trim_low_codes on signoff/pending).
