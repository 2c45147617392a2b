# Slip threshold rose and low common mode stopped tripping with junctions

With junction areas and perimeters on every device and the reference pair 0.2 V apart, the slipdet bench gave higher thresholds at a common mode of 0.25 V, and at 0.15 V its search found no trip at tt and ss. The search ends at 297.66 mV, the top of its range, when no step trips.

| figure (slipdet bench) | tt | ss | ff |
| --- | --- | --- | --- |
| threshold_mv, without junctions | 123.6 | 151.8 | 95.5 |
| threshold_mv, with junctions | 136.5 | 171.7 and 177.5 | 107.2 |
| threshold_lowcm_mv, without junctions | 152.3 | 194.5 | 105.5 |
| threshold_lowcm_mv, with junctions | 297.66 | 297.66 | 119.5 |

Single cases of the bench's deck at a common mode of 0.15 V set the flag only at differences of 0.18 and 0.20 V at tt, and at none from 0.08 to 0.40 V at ss. The differences here and below are those set at the bench's sources, which the hold nodes reach to about 88% when the latch decides. Copies of the deck with the junctions taken off groups of devices showed that the load on the latch moves the threshold. Without junctions on the cross-coupled pairs and the reset devices, which load the inner nodes and the outputs, the threshold at tt returned to 123.6 mV, while taking them off the tails or the input pairs left it at 134 to 139 mV. The heavier latch regenerates later, so the inner nodes rise further towards their tail nodes before it decides. Each tail node sits a source-gate voltage above the lower gate of its pair, so at a low common mode the signal tail sits below the reference tail and the reference side is favoured.

Two sizings were tried on such copies at tt and ss and missed. Latch PMOS devices of 2 fins gave 137.7 mV at tt and set the flag at ss and 0.15 V only from 0.24 to 0.28 V. Tails of 6 and 8 fins (6 and 8 uA) set the flag at ss and 0.15 V from 0.22 V to at least 0.35 V but raised the threshold at tt to 143.6 and 149.4 mV.

The reference pair is now 0.15 V apart (R1 160 kOhm, R2 60 kOhm, R3 60 kOhm, the same 280 kOhm in all), and no transistor changed. The slipdet bench then gives the following.

| figure (slipdet bench) | tt | ss | ff |
| --- | --- | --- | --- |
| threshold_mv | 124.8 | 136.5 and 140.0 | 104.9 |
| threshold_lowcm_mv | 147.7 | 161.7 | 114.8 |
| threshold_highcm_mv | 128.9 | 143.0 | 105.5 |

At a common mode of 0.15 V the flag is now set from 0.16 to 0.26 V at tt, from 0.18 to 0.40 V at ss and from 0.12 to 0.22 V at ff, against 0.16 to 0.24 V, 0.20 to 0.30 V and 0.12 to 0.24 V without junctions. At 0.12 V it is set from 0.18 to 0.20 V at tt and from 0.20 to 0.30 V at ss, where it was set at none without junctions. Above those windows at tt and ff the lower input lies within 20 to 40 mV of ground and the flag stays clear, as it did without junctions, because the signal tail node follows that input down.
