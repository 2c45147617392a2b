# Band capacitors tied to the band line switched too little

A bank capacitor whose source and drain are driven by the band line keeps its gate overlap when the channel is off. A 10-fin NMOS capacitor swept from 0 to 0.7 V at tt gave 0.046 fF a fin on and 0.023 fF a fin off, a ratio of 2.0. The bank needs about 3.2 between band 0 and band 15 on top of the ring's own capacitance, which such units cannot reach. Each unit is now a capacitor in series with a switch to vss, and an open switch leaves about 0.2 fF on the ring node.
