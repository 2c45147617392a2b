# Pulser and sampler benches found no operating point at slow and cold

At ss, 0.665 V and -40 C the pulser and sampler benches stopped before their transients began. Gmin stepping, source stepping and the transient operating point all failed, every node ended as NaN, and ngspice named vbn.

In the pulser bench a 1 GOhm resistor at vbn alone did not help, so the bias stand-in is not the cause. A shunt from every node to ground did. The bench now carries `.option rshunt=1e10`, with which the crossing ran and gave 560.6 ps at code 31. With 1e11 the operating point still failed. At tt the shunt moved no figure by more than 0.1% (power_uw by 0.093%, lin_err_codes by 0.084%, pulse_code31_ps by 0.004%), where rshunt=1e9 had moved power_uw by 1%.

The sampler bench is still open. rshunt=1e9 lets it run at the crossing, but at tt it moved droop_mv from 0.395 to 1.016 mV and hold_droop_mv from 0.0008 to -0.334 mV, because the shunt drains the hold nodes. With 1e10 the transient ran but the ac run's operating point failed, and 1e11 failed at once. Whether the operating point converges follows the order of the deck's lines. 1 GOhm on the three load tails converged with the resistors written at the end of the deck and failed with them beside their current sources, and leaving out the two kit inverters on clks also converged. A start from zero (`uic`) with the shunt kept for the ac run alone ran at every corner tried, but at tt it moved peak_v by 0.3% and droop_mv by 1.5%. The held peaks on reference cycles 8 and 16 read 0.9 mV higher while every other held value agreed within 1 uV, and the cause of that was not found. A nodeset on the bias and load nodes, more gmin steps, a gmin of 1e-11 or 1e-10, direct Newton iterations and PMOS load bodies at vdd did not help.

These runs were made with `signoff sim` at tt and at the crossing, and on copies of the decks, on the schematic and the uncommitted working tree.
