# Preset bench stalled at tt with junctions

With junction areas and perimeters on the preset's devices, the preset bench at tt was still running after 15 CPU minutes, where it had taken 57 CPU s before, and the run was stopped. A copy of its deck interrupted after 40 s had reached 23 ps, with the time step cycling between 0.24 and 2 fs while no node moved by more than 0.2 uV. Setting chgtol to 1e-15 or 1e-17 stalled at the same place. With junctions on the decoder gates alone, on the ladder's header and footer alone or on the vctrl gates alone, a copy reached less than 40 ps in 25 s, and with them on the vc1 gates alone it reached 537 ns, so no one device causes it. The bench used ngspice's default sparse solver, and with klu the same deck reached 557 ns in 25 s, as it also ran on with method=gear or with a shunt of 100 GOhm.

The bench now selects klu. At ss and ff, where the bench ran without it, klu gives the same figures to the digits printed, and on the tree before junctions it gives the same figures at tt.

| figure (preset bench) | tt | ss | ff |
| --- | --- | --- | --- |
| level_err_mv | 0.4034 | 1.398 | 1.018 |
| settle_ns | 62.28 | 94.09 | 38.49 |
| drift_uv | 14.6 | 340.6 | 23.9 |
| power_on_uw | 168.2 | 125.5 | 232.5 |
| power_off_uw | 6.794 | 5.413 | 9.349 |
