# Reset pulse near its limit at ss with junctions

With junction areas and perimeters on every device, the pfd reset pulse grew from 26 to 27 ps to 29 to 31 ps at tt, from 31 to 33 ps to 36 to 39 ps at ss, and from 22 ps to 24 to 25 ps at ff (pfd and deadzone benches). That left 1.3 ps below the 40 ps limit at ss. The drain junctions on rst, rstb and the latches' qb nodes add to the loads that the reset path was sized against. The gate load on rstb was first cut from 44 to 36 fins, which gave 32 to 35 ps at ss and 21.6 to 22.1 ps at ff (pfd bench), so the thin margin moved to the fast end. At 38 fins the pulse is 27 to 28 ps at tt, 33 to 36 ps at ss and 22 to 23 ps at ff, about 10% inside each limit. The dead zone less the reset pulse is then 286 to 287 ps at tt, 347 ps at ss and 247 ps at ff (deadzone bench), with the delay line unchanged.
