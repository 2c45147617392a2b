# Reset pulse too long and too spread over corners

The first pfd reset path (NAND of up and dn, two inverters, NAND with rstn, inverter) gave a 44 ps reset pulse at tt. Without the two inverters it gave 34 ps at tt, 46 ps at ss and 26 ps at ff, so ss broke the 40 ps limit and the ss to ff ratio of 1.77 left no room to centre it in 20 to 40 ps. Small gates driving fixed wire loads spread with the drive current, and the pmos edges spread most (2.5 to 1 in current from ss to ff). The reset now starts from the latches' qb nodes through an OAI21 with a 6-fin stacked pull-up, and the added delay sits on the nmos edge that pulls rstb down into 44 fins of gate load each side. Gate capacitance falls in the slow corner, which offsets part of the slower current, so the pulse is 26 ps at tt, 31 to 33 ps at ss and 22 ps at ff (pfd and deadzone benches).
