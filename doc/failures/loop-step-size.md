# Time step of the closed loop

A time step of 200 steps a ring cycle over the whole closed loop would cost about four times the run at 50 steps, near two hours at tt, because each step of the 1,300-device top level costs about 50 ms (3.8 Newton iterations at 12 ms of device evaluation each). ngspice cannot change the maximum step partway through a run, and dense breakpoints added about five time points each. The loop therefore runs at 50 steps a ring cycle throughout. On the free-running transistor top level at tt (band 9, 4 ns), the output's peak-to-peak deterministic jitter was 0.28 ps at 50 steps a cycle and 0.21 ps at 200, and the frequency differed by 0.16%, which the probes and the closed loop share because they run at the same step. Measuring the locked window at 200 steps a ring cycle stays on the pending list.
