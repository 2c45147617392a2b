# Pulser and sampler benches found no operating point at slow and cold

At ss, 0.665 V and -40 C the pulser and sampler benches stopped before their transients began. Gmin stepping, source stepping and the transient operating point all failed, every node ended as NaN, and ngspice named vbn.

In the pulser bench a 1 GOhm resistor at vbn alone did not help, so the bias stand-in is not the cause. A shunt from every node to ground did. The bench now carries `.option rshunt=1e10`, with which the crossing ran and gave 560.6 ps at code 31. With 1e11 the operating point still failed. At tt the shunt moved no figure by more than 0.1% (power_uw by 0.093%, lin_err_codes by 0.084%, pulse_code31_ps by 0.004%), where rshunt=1e9 had moved power_uw by 1%.

In the sampler bench the transient's operating point converged at the crossing and the ac run's did not. Gmin stepping fails in this bench at -40 C and 25 C and completes only at 125 C, and whether source stepping then converges turns on small changes. rshunt=1e9 lets it run at the crossing, but at tt it moved droop_mv from 0.395 to 1.016 mV and hold_droop_mv from 0.0008 to -0.334 mV, because the shunt drains the hold nodes. 1 GOhm on the load tails and leaving out the kit inverters on clks let it converge in one order of the deck's lines and not in another, and `itl2=200` let it converge with the load bodies at 0 but not at vdd. When source stepping failed, ngspice fell back on its transient operating point, whose default steps of 100 ns are far too coarse for this bench, and stopped with "timestep too small".

The bench now begins its control block with `optran 0 1 1 10p 20n 0`. It keeps the order of attempts (no direct iteration, gmin stepping, source stepping) and, only when all of them fail, runs 20 ns from zero in steps of at most 10 ps with the sources held at their values at time zero. The last argument, a supply ramp, must stay 0. With a 5 ns ramp the run ended with vbn at 0.224 V against 0.368 V. At the crossing both operating points now come from this run. Its node voltages agree within 5 uV on the sampler and load nodes with an operating point that source stepping found on a scratch copy with `itl2=200`, and within 65 uV on the reference buffer's inner nodes. At tt, ss, ff, the other three crossings and tt with wscale=2, gmin or source stepping converges, so the fallback is not used and the transient is unchanged. Forced at tt on a copy of the deck (`optran 0 0 0 10p 20n 0`), the fallback moved droop_mv by -0.18% (0.7 uV), hold_droop_mv by 0.3 uV and every other figure by less than 0.03%.

The load pairs that stand in for the slip detector's inputs had their bodies at 0, where the slip detector's comparators have them at vdd. This was a bench fault, and they are now at vdd. It did not bear on the operating point, which failed with either body connection. At tt it moved track_bw_ghz by +0.006%, err6_pct by -0.02% and no transient figure. pedestal_diff_mv stays below 3 nV in every run and changes with any change to the deck.

| figure at tt | before | after |
| --- | --- | --- |
| kpd_v_per_rad | 0.324555 | 0.324555 |
| peak_v | 0.297547 | 0.297547 |
| droop_mv | 0.395 | 0.395 |
| hold_droop_mv | 0.0008 | 0.0008 |
| power_uw | 92.3322 | 92.3322 |
| track_bw_ghz | 26.1160 | 26.1176 |
| err6_pct | 1.2118 | 1.21155 |

At ss, 0.665 V and -40 C the bench gave kpd_v_per_rad 0.290864, peak_v 0.255949, droop_mv 0.178, power_uw 74.69 and track_bw_ghz 24.625. The sampler bench ran at tt, ss, ff, the four crossings and tt with wscale=2, in 85 to 105 CPU seconds each. The held values on cycles 8 and 16 that read 0.9 mV higher with a start from zero were not pursued, since the transient no longer starts from zero.

These runs were made with `signoff sim` and on copies of its decks, on the schematic and the uncommitted working tree after commit 9946bb3.
