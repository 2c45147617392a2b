# Settling run stopped at ff on the reference buffer

With the trim from the logic's rule (code 5 in place of 4 at ff), the ff settling run stopped at 4.77 ns with a time step too small, reported at the kit BUFx4's input node N_M0_g. The same deck at 32 steps a ring cycle stopped 55 to 75 ps after the divider and PFD left reset, at whatever time that was, under trap and gear alike and with rshunt, gmin, abstol, reltol, trtol or itl4 changed. A 100 Ohm source resistance on the reference did not help either. The kit cells carry parasitic nodes of a few attofarads behind resistors of a few ohms, and those nodes are stiff enough to break the step control when a neighbouring node moves. An earlier settling run at ff had passed only because its time points fell elsewhere.

The loop bench's decks now set cshunt=1e-17, 10 aF from every node to ground, which is under a tenth of the smallest wire load a net carries (0.15 fF). Over its first 6 ns the stopped ff deck at 40 steps then ran through with 10 or 100 aF, while the deck at 32 steps still stopped, at 1.37 ns, so the settling run keeps 40 steps. The probes on the lean deck take the same option, so that the fitted ring, the settling run and the ten transistor cycles see the same loads.
