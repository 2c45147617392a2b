# Pulser width origin moved with junctions in

With junction areas and perimeters on every device and the sizes unchanged, the pulser bench at tt gave 54.6, 163.8, 279.2, 389.8 and 480.3 ps at codes 0, 8, 16, 24 and 31, against 44.0, 153.9, 269.8, 381.0 and 473.0 ps without junctions. The slope stayed at 13.8 ps a code, but the line's origin moved from -3.19 to -3.99 codes, so the logic's width estimate of slope x (code + 3) fell about 8% short of the pulse at the trim point.

The cause is extra fixed capacitance on the ramp node. A reduced copy of the bench (codes 0, 16 and 31 only, at tt) with the junctions of one group of devices set to zero showed that at code 0 the precharge device added 4.1 ps, the drains of the five trim switches 4.5 ps, the threshold inverter and the logic 1.6 ps, and the discharge device and current source 0.4 ps.

Removing that capacitance by sizing did not reach the old origin. A 4-fin precharge device brought code 0 to 48.6 ps, but the oscillator's slope then fell to 1.01 times the width's slope (1.03 before), most likely because the ramp node was no longer fully precharged at code 24 (see Pulser oscillator period did not follow the trim). With that device, halving the two largest trim switches cut the width at code 16 by 14 ps, because each capacitor then lagged the ramp. The trim unit was raised instead, with a 5-fin current source to keep the slope, so that the same fixed capacitance counts for fewer codes (see Pulser linearity lost to trim switch lag for the final sizes).
