# Replica stage starved by its own PMOS copy

The first replica stage copied a whole half stage of the ring under the diode-connected header, including the inverter PMOS with its gate at vss. The diode holds that PMOS's source near 0.35 V, so the PMOS had only about 0.35 V of gate drive and throttled the branch. In a DC sweep at tt, vbp stayed near 0.35 V for every vctrl above 0.4 V and the ring's frequency hardly moved. The PMOS copy was removed, and the header diode now feeds the copy of the inverter NMOS and the two footer copies directly.
