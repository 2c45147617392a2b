# Bandwidth spread over corners with one trim target

The trim first set pulse width times the logic's Kvco to one target at every corner. In the CI run on a clean clone of 930d86e, with the target at 340 ps GHz/V, the model bench gave 9.5 to 13.8 MHz at tt, 6.8 to 10.0 MHz at ss and 13.9 to 17.1 MHz at ff against the specification's 8 to 15 MHz. Targets of 200 to 600 ps GHz/V tried on the saved model inputs of earlier runs left the same spread, about 2.5 to 1 against the limits' 1.9 to 1. The trim removes the spread of Kvco and of the pulser's delay, but the sampler's gain and the pump's gm are left, and both rise with the devices' speed (0.29 V/rad and 19.9 uS at ss, 0.37 V/rad and 33.5 uS at ff).

The band that the logic keeps at a given N already measures that speed, since a slow ring needs a higher band to reach N times the reference. The target is now 33 ps GHz/V times ten, plus one unit for each band that the kept band lies above the band N keeps at tt and minus one for each below, within -4 to +5 units. On the same saved inputs of the 930d86e run (modelbench.centre's arithmetic, by hand, outside CI), the best step and its band rule put all 27 bandwidths between 8.9 and 13.7 MHz, a margin of about 10% to both limits, while the best single target cleared them by at most 0.96. The rule's typical bands are those of the model bench at tt in that run.
