# Bench runs aborted or crawled with kit cells

Three simulator problems showed up while the pfd and deadzone benches were built. With a 2 ps maximum step the pfd bench aborted with "timestep too small" at a div source breakpoint (16.877 ns with div 150 ps early), with or without the kit buffers, while 2 ps had passed at other offsets; with 1 ps every run completed, so these benches step at 1 ps. Decks with kit buffers crawled in the sparse solver (16 s for 4 ns of one BUFx2), which the kit cells' 10 uOhm straps explain; `.option klu` ran the same deck in 0.5 s, and abstol of 0.1 nA cut the Newton iterations of the pfd run from 7 to 2 a step with the same widths to 0.1 ps. The operating point failed to converge at ff (-40 C) for some decks, so the transient benches start from an all-zero operating point with a 0.1 ns supply ramp. The fllpump bench measures by operating points, which failed under KLU at ff and sc and pass in the sparse solver, so it does not set KLU.
