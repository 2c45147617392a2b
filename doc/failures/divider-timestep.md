# Divider bench aborted at ff with "timestep too small"

At ff the divider bench aborted runs with "Timestep too small ... trouble with node clk" and a time step of about 1e-24 s, each time with 1414 Newton iterations on the last time point, while tt and ss ran through. The maximum step was 2 ps. A 1 GHz run with a 10 ps step failed the same way at tt, and so did a bare inverter driving another inverter with a 10 ps step.

Each change was tried on a failing run at ff. `xmu=0.4` removed the failure at N = 16 but not at N = 23, and `abstol=1e-10` and `vntol=1e-5` did not help at N = 23. `.option rshunt=1e9` removed the N = 23 failure, which points at floating nodes (the TSPC stages' dynamic nodes and the BSIM-CMG devices' internal nodes), but the full bench then failed at N = 19 and N = 18. In the N = 18 run, the bench's load inverter on div had no wire load and its output swung 0.54 V in one 2 ps step on almost no capacitance. A 0.15 fF wire load on that net removed the failure. `method=gear` also passed at N = 23.

The benches now carry a wire load on every net, set `.option method=trap noopiter xmu=0.4 rshunt=1e9`, keep the maximum step at 2 ps (1 ps in the div2 bench) and feed their sines 2% short of the rails. The 1 GOhm shunts draw under 1 nA a node. With all of these, the divider bench completed at tt, ss and ff. The closed-loop deck, with the same devices at 50 steps a 6 GHz period (3.3 ps), is likely to meet the same failure and should set the same options.
