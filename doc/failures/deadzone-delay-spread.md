# Plain inverter delay line spread too much over corners

The dead zone less the reset pulse must stay within 200 to 400 ps at every corner. A chain of 1-fin inverters loaded by inverter gates, simulated alone, was 1.71 times slower at ss than at ff (crossings inside that range), which would leave under 10% margin at each end once the reset pulse is taken off. Stacked-device stages did not help (1.6) and failed to find an operating point at ff. The delay stage is now a 2-fin nmos pulling its output down into an nmos gate load of 202 fins, with a 6-fin pmos for the other edge. The load's capacitance falls in the slow corner along with the current, so the line spreads 1.37 to 1. The deadzone bench gives 280 ps at tt, 338 to 339 ps at ss and 242 ps at ff.
