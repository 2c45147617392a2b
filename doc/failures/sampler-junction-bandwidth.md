# Sampler tracking bandwidth fell with junctions

With junction areas and perimeters on every device, the sampler bench gave a tracking bandwidth of 22.9, 17.4 and 29.5 GHz at tt, ss and ff, against 26.1, 19.7 and 33.8 GHz without them, and its gain at ss fell from 0.272 to 0.264 V/rad. The bench's ac analysis, run alone with ngspice on a copy of its tracking instance, placed the loss at the followers' outputs, where the bandwidth of fp less fn fell from 29.1 to 25.3 GHz at tt.

Two sizings tried in that ac run missed. Track switches of 14 and 16 fins instead of 12 gave 23.0 and 22.9 GHz at tt and 17.6 and 17.7 GHz at ss, because the switches were not the limit. Tails of 20 fins under the 16-fin followers gave 25.1 GHz at tt, but the larger current raised the followers' gate-source voltage, so the hold common mode fell from 0.141 to 0.126 V at ss and the passband gain there from 0.444 to 0.413.

The followers and their tails now have 20 fins each. The current density is the one the sampler had before, so the hold common mode stays at 0.164 V at tt, and the bench gives 26.1, 19.7 and 33.6 GHz and 0.324, 0.274 and 0.348 V/rad at tt, ss and ff. The load on the ring's p3 and n3 at 6 GHz grew from 1.84 to 1.86 fF at tt, as the coupling divider in front of the gates sets most of it.
