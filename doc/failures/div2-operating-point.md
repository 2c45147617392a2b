# div2 bench stopped in the operating point

The first run of benches/div2.sp at tt stopped before the transient with "Transient op failed, timestep too small". The sine that feeds the bench's source inverter started at mid-rail, so the clock inside div2 sat near the switching point. With the clock there, the TSPC toggle is three inverting stages in a loop and has no stable DC solution, and gmin and source stepping both failed.

The sine now starts at its peak (phase 90 degrees), which holds the internal clock low, and the decks use `noopiter`. The divider and counter benches, whose dynamic nodes float at DC, start with `uic`. The operating point has converged in every later run of the three benches.
