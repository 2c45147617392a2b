Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. They worked concrete cases by hand and reported the faults below, each with a failing case. A second review of the plan added S1 to S3. The table gives each fault's severity, the fix that the design carries, and the test or run that covers it. A run marked pending comes with the mismatch bench or a later part, and stands in signoff/pending until it does.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - no.
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - With the crossover at 11 MHz the closed-loop -3 dB bandwidth is near 18 MHz at tt, above the 15 MHz limit before any spread.
     - high
     - Crossover 7 MHz with C1 12 pF, C2 0.4 pF and a 3% pulse duty. The bandwidth row bounds the closed-loop -3 dB frequency, which stays inside 8 to 15 MHz for loop gain from 0.77 to 1.27 times target. The sampler's gain and the pump's gm follow the devices' speed, so the trim target rises a tenth for each band the kept band lies above the band N keeps at tt and falls a tenth for each below.
     - model bench prints bw_mhz at the -3 dB point after the logic's trim at each N, and the same at loop gain x0.77 and x1.27 at every N and corner
   * - R2
     - A binary search keeps the highest band below target, which can leave the target a whole step above that band's vmid while only 7.5% of tuning lies above vmid. At N = 24 and ss the loop would need about 0.59 V.
     - high
     - A fifth search step counts the neighbouring band and keeps the band whose count is nearer 16N.
     - logic bench cases with the target 0.3 and 0.7 of a step above a band at both ends of the bank
   * - R3
     - Counting ring/2 edges through the pulses is coherent with the reference near N x 250 MHz, so the count and the trim are arbitrary.
     - high
     - During calibration the pulser's delay cell runs as an oscillator (osc, posc) that the counter counts at two codes.
     - logic bench cases with the ring at 5.50, 6.00 and 6.17 GHz; the model bench's pulser probe gives the oscillator period at three codes
   * - R4
     - Kvco from 32-cycle windows of ring/2 differs by 26 to 38 counts, so one count moves Kvco by 5 to 8% at N = 16.
     - high
     - The counter counts ring edges in a 12-bit ripple counter over 48-cycle windows.
     - counter bench counts at the top band at every corner; the model bench prints the logic's Kvco against the measured curve's local slope at every N
   * - R5
     - A trim on the chord from vlo to vhi misses the local slope, which can be 0.5 to 1.5 times the chord, giving 5.4 to 16.6 MHz.
     - high
     - Counts at vlo, vmid and vhi, and the slope of the quadratic at the target count. The ring keeps its local slope within 0.6 to 1.6 times the chord.
     - ring bench prints the local Kvco from 0.20 to 0.50 V and its ratio to the chord; model bench bandwidth at every N and corner after the logic's trim
   * - R6
     - With helper and sampling loop both on, the two pumps balance 12 to 27 ps outside the dead zone, the helper fires every cycle and slip never clears.
     - high
     - The helper acquires alone with the dead zone off, then the dead zone and the sampling pump are enabled. A pulse longer than the dead zone passes whole.
     - deadzone bench shows a long pulse passing whole; model bench cold starts at N = 16 and 24 with the lock-point offset stepped over a ring period in eight steps
   * - R7
     - The PFD reset pulse lengthens every up pulse, so a 170 ps dead zone hides only 130 ps of phase error at N = 16.
     - medium
     - The dead zone less the reset pulse lies within its window at every corner (200 to 400 ps after S1).
     - deadzone bench prints dz_up_ps and dz_dn_ps at every corner, judged by the project's rows; model bench runs 50 us at N = 16 with 1.5 ps rms of reference jitter from the logic's lock with the divider half a ring period off, and prints jitter_run_slips, judged by the project's row
   * - R8
     - Without an output enable the spine sees up to 7.3 GHz during band search and runt cycles during acquisition and relock.
     - medium
     - outbuf has a glitch-free enable retimed on the ring clock, opened by locked and closed by the first slip.
     - outbuf bench prints the shortest high time around enable changes; logic bench relock and lost cases
   * - R9
     - A one-cycle slip moves the PFD error by one ring period, still inside the dead zone, so lost is never set.
     - medium
     - slipdet flags a held sampler difference above half its peak, which every slip passes.
     - slipdet bench threshold; logic bench relock case after a 20 fC kick into vctrl (the ten-cycle transistor run with a kick is pending)
   * - R10
     - A mismatch seed moves the ring by about 0.9% sigma, so ten cycles started in lock slip, and settling ten seeds costs hours.
     - high
     - Each seed's lock voltage comes from two open-loop probes in its own run before the loop is preset there.
     - covered by the mismatch bench: four seeds' overlap in CI, ten whole seeds with their lock voltage probes and ten cycles in make mismatch
   * - R11
     - Kit flip-flops carry about 800 parasitic elements each and would dominate the closed loop's run time.
     - medium
     - Divider and counter use the design's own transistor flip-flops. The first closed-loop run is timed before the CI plan is fixed.
     - loop bench prints cpu_minutes at every corner, recorded in the README
   * - S1
     - At ss and N = 16 the helper's 512 ns step can end with about 74 ps of phase error left. If the sampling lock point lies 180 ps from the PFD's zero, the sampling loop holds the phase outside a 170 ps dead zone and the two pumps trade pulses, so lock is never declared.
     - high
     - The dead zone's minimum is raised to 200 ps. The helper step is lengthened to 256 cycles, and the model sweeps the lock-point offset over one ring period. That sweep showed the sampling loop's pull-in from half a ring period setting slip for about 40 cycles, so the sampling step now ends at 64 clean cycles and fails only after 288, which puts the cold start at 752 to 972 cycles (3.0 to 3.9 us).
     - deadzone rows at every corner; the logic's 256-cycle helper step; the model bench's offset sweep
   * - S2
     - At N = 17 a local Kvco of 1.3 GHz/V needs a 294 ps pulse for the trim target while the pulser stopped at 250 ps, leaving loop gain at 0.72 of target with a low Kpd. The model ran only N = 16, 20 and 24.
     - high
     - The pulser spans 50 ps to at least 330 ps at every corner. trim_fail is set when the required code lies outside the range, and the model runs all nine N and reports the bandwidth worst against either limit.
     - pulser row on the longest pulse at every corner; logic bench trim_fail case; model bench bandwidth at all nine N
   * - S3
     - Writing NDIV while locked would change the divider at once, drive vctrl through the helper and then relock on a stale band and trim, reporting lock outside the bandwidth window.
     - medium
     - NDIV, BAND and TRIM writes are held in shadow registers until start, which closes the output before applying them and runs the full calibration unless manual is set.
     - logic bench case with an NDIV write while locked

Review of the first loop as built
---------------------------------

The transistor blocks, the top level and the loop bench were reviewed after the first landing, before the closed loop had locked. The review read the netlists and benches, ran the sampling chain at tt, ss and ff, profiled the top level's CPU time, and tried the project from a fresh clone. It found the circuits sound where the loop's sign and gain are set, and the faults in the loop bench, its CPU plan and the project's frame.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - no.
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - On the whole top level a nanosecond costs 18 to 22 CPU s at tt, so a 240 ns closed loop takes 60 to 80 CPU minutes, and the bench's probes alone ran out of the 30 minutes in CI.
     - high
     - Every corner uses two runs. The settling run has a behavioural ring fitted at the corner and a behavioural counter, with every other block in transistors, the dividers too. Ten reference cycles of the whole transistor top level follow from its end state, after a pre-roll that finds the transistor ring's phase. Probes run on a lean deck. Codes pass through the design's own code buffers.
     - loop bench at tt, ss and ff in CI, printing cpu_minutes for each run
   * - L2
     - The lock-point probe read the pump's step as two vctrl samples inside the ring's 0.5 mV of ripple, and found the wrong sign at both crossings.
     - high
     - No lock-point probe. The first sampling edge is placed at the model's lock phase plus a step, counted from the ring's own falling crossing, and the lock point and the step are read from the run's phase trajectory. The charge against phase is measured with the pump behind the sampler and an ideal source on its output, and the filter's charge in a run is read from vc1 and vctrl averaged over a ring period.
     - settling run at every corner, compared with the model (step_error_pct)
   * - L3
     - A 20 ps step leaves a slow tail, so a 130 ns run calls a sound loop unlocked and a 480 ns run wastes an hour a corner.
     - medium
     - The model, with parameters from the same bench's probes, gives the number of cycles after a 10 ps step for which its drift meets the lock test with the bound halved, and four cycles are added, since with 20% to spare the run at tt fell 0.07 ps short.
     - loop bench prints the model's step and cycles; tests of the model's settle_cycles
   * - L4
     - A fresh clone could not run make, and the benches rewrote committed plots as a side effect.
     - medium
     - make and make test build the venv they need. Plots are written only by make plots, each naming its run.
     - make and make test on a fresh clone with an empty HOME
   * - L5
     - pytest.approx in seconds passed almost any time, and nothing tested the loop bench.
     - medium
     - Times are compared in picoseconds or with abs = 0, and the loop bench's arithmetic has tests with known answers and garbled inputs.
     - unit tests, checked against planted bugs
   * - L6
     - At ff one ring point stopped and was rerun at a finer step, which voided the ff ring run, and a corner took 24 to 29 minutes.
     - medium
     - The ring is loaded by the real first stages of the blocks it drives, and a stopped run is an error.
     - ring bench at ff in CI
   * - L7
     - The README cited block figures that no run in CI or make produced.
     - low
     - Every block bench is a signoff bench, and every README figure names its bench, corner and commit.
     - signoff run in CI

Review of the loop, model and margins as built
----------------------------------------------

The design was reviewed after the loop had been signed at three corners with the model, the logic, the doubled wire loads, the crossings and the mismatch overlap. The review read the circuits, the benches, the model, the logic's trim rule and the pending list, and ran the lean ring deck with and without junction areas. The rows below are those that later work has answered so far.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - no.
     - failing case
     - severity
     - fix
     - test or run
   * - M1
     - No device of the design's own circuits carried junction areas or perimeters, which BSIM-CMG then takes as zero. With the planar convention on every device the top band at 0.50 V fell from 9.90 to 5.09 GHz at tt and from 7.98 to 3.46 GHz at ss, so range_high failed at both.
     - high
     - One junction rule from the kit's fin pitch, gate pitch and active extension, in drisa/junctions.py, puts areas and perimeters on every device of circuits/ and of the benches, and a unit test fails on any device line that does not carry it. The rule folds every device of more than 16 fins into an even number of fingers with the drains inside. The ring's fixed capacitors were cut from 950 to 800 fins, the inner node of every open bank switch got a 100 kOhm keeper to vdd, and the pfd, pulser, sampler, gmpump, divider, counter and slip detector were resized.
     - ring bench at tt, ss and ff in CI on 9986146; the top band at 0.50 V at ss with the rule and with the planar convention (make junction-trial by hand on d01bc07, 7.15 and 4.38 GHz); the ring bench at ss with doubled wire loads by hand on 4cdf02c (6.93 GHz); the unit test of the rule on every device line
   * - M3
     - step_error_pct compared the model only with the settling run, whose ring is fitted to the same tuning probes as the model's, so an error in Kvco of any size reached both sides and model_agreement passed.
     - high
     - The model also predicts the two transistor runs, each from its own first sampling edge, phase, vctrl and vc1, and compares the gap between them cycle by cycle. The loop bench prints step_error_pct for the settling run and for the gap, and the row judges both.
     - loop bench at tt by hand on 4a74b8b (10.90% and 3.39%); the kept CI runs on fdcc9fe at ss and ff, read offline with that code (9.29% and 9.91%, 7.19% and 8.36%); unit tests of gap_error
   * - M4
     - The trim target rose a tenth for each band above the one N keeps at tt, a stand-in for the sampler's gain and the pump's gm, so anything that slowed only the ring raised it, and the logic read Kvco from the quadratic through 0.25, 0.35 and 0.45 V, 0.77 to 1.13 times the local slope at the lock voltage. With doubled wire loads the bandwidth reached 15.87 MHz at tt.
     - high
     - The preset has five taps 50 mV apart. The logic counts the middle tap, then the neighbour on the target's side, then the tap that centres the triple on the tap nearest the target, and reads Kvco from that triple in 64-cycle windows. The width is modelled as w_step c + 42 ps, and one target of 420 ps GHz/V holds at every band. drisa/trim.py holds the rule bit for bit with its constants read from the RTL, and the logic bench compares the two. The change was reviewed first (Review of the trim on the local Kvco). Kpd x gm x R is neither measured nor held and stays on signoff/pending.
     - model bench at tt, ss and ff by hand on 3a6e334 (make plants): 10.85 to 13.13, 9.36 to 11.30 and 10.93 to 13.88 MHz; signoff run in CI on 863b249: 10.85 to 13.13, 9.36 to 11.30 and 12.29 to 13.72 MHz, lock within 3.40 us; make wireload on 883dfbc against that run: 8.48 to 14.49 MHz at wscale 2 over the three corners, every row with a figure met; the logic bench, 18 cases of 18 on the plants of 3a6e334
   * - M5
     - The logic bench's plant files came from the ring bench's tables and the tt block figures, so ss and ff carried tt's sampler gain, pump gm and pulse widths, an assumed pulse delay and no pump offset.
     - medium
     - `make plants` runs the model bench at tt, ss and ff and writes each plant file from that run's own probes, naming the command and commit in the file.
     - make plants on 7557574, which wrote the three plant files; the logic bench, 17 cases of 17 on the plant of tt, in CI on 9986146
   * - M2
     - The ten-cycle runs held the divider and pfd in reset, so the helper was silent by reset rather than by its dead zone, and in the settling run the slip flag rose at 1.8 ns and stayed set, since nothing cleared it.
     - high
     - The runs in lock release the transistor divider after a pre-roll, by whole divide-by-2 periods, so that its first edge lies within a ring period of the first sampling edge, with the pfd, dead zone and helper pump running. slip_clr falls 0.5 ns before the first sampling edge of the ten-cycle runs and of the settling run's last 20 cycles. Two project rows hold at 0 the pulses through the dead zone after the release and the slip flags after the clear. The whole transistor loop (make loop-full) and the R9 kick (make kick) start from the same lock state.
     - loop bench at tt, ss and ff in CI on 905533e, 0 helper pulses and 0 slip flags at every corner, the divider's first edge 74 to 110 ps after the first sampling edge; make kick at tt by hand after 5d25eda, the flag set in the fourth cycle; make loop-full at tt on 430bb3b and 30a4ccb (not locked, 1.02 and 1.08 ps of drift, loop_full on signoff/pending)
   * - M6
     - CI cost more than the README said, and on 2 cores its benches' time-outs would bind first.
     - high
     - The runs in lock leave out the code buffers and the counter past its input stages, the settling deck also the output buffer past its input stage and the spine, and the model bench runs its probes once each. .ci/run prints its own CPU time at the end of its log, and the README gives each bench's share with an estimate for the flow and the four faults.
     - .ci/run on a clean clone of 905533e, 108.2 CPU minutes and 25.4 minutes of wall time on 8 cores with four mismatch seeds whole (README section CI time); the 2-core case shown from those CPU figures, not run under taskset
   * - M7
     - The gmpump's offset holds a static held difference in lock against slip comparators that trip at 91 to 140 mV, whose inputs add about 24 mV sigma under mismatch, so a part a sigma or two out flags slips in lock.
     - medium
     - Reviewed first (Review of the slip threshold, the pump's offset and the preset's hold power): the pump's random offset, not its systematic part, sets the margin, so the replica is not built and the slip threshold is referred to the held difference's slow average. The third attempt at that comparator landed (bd3e5e5). Its threshold is 148 to 171 mV at zero offset, and the average's tracking through the sampling step is not shown on transistors (slip_average_tracking on signoff/pending).
     - mismatch bench in CI on 905533e with the old comparator, slip flags in seeds 2 and 4, and make mismatch on ac78bfd, in five of ten; attempt 3's four seeds by hand on bd3e5e5, no flag, and its kick run at tt, the flag set in the fourth cycle; the slipdet bench at tt, ss and ff by hand on ff2b0a8; the CI run on the final commit (closing note of the issue)

Review of the trim on the local Kvco
------------------------------------

Review row M4 asked the logic to calibrate on what sets the loop gain, with one target at every band. The first plan added two preset taps at 6/14 and 8/14 of vdd, counted a fourth window on the target's side, read Kvco from the quadratic through the three taps 50 mV apart, took the pulse width's origin as a fixed time, and dropped the band-following target. Two reviewers who had no part in the change read it with the specification before design work. They read the plan, the architecture, the earlier reviews and the circuits, logic and benches named in each row, ran no simulation, and checked the plan's trial with their own Python on the model bench's saved inputs. The table merges their findings (A from the review of the rule and the logic, B from the review of the circuits and the sequence) with what the built plan does about each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - no.
     - failing case
     - severity
     - fix taken
     - test or run
   * - A1, B1
     - Kpd x gm x R is neither measured nor held. It spreads 1.34 at wscale 1 and 1.58 with doubled wire loads, mostly in Kpd, so ss with doubled wires fell to 7.5 MHz in the plan's own trial.
     - high
     - Not in this change. The centred triple below brought ss with doubled wires to 8.26 MHz in the trial, but a circuit or calibration that holds the product (taking the inter-block wire off the hold nodes, or a peak-detector trim of the pump current) is left for later and stays on signoff/pending as loop_gain_hold.
     - make wireload on 883dfbc against CI on 863b249: bandwidth 8.48 to 14.49 MHz at wscale 2, every row with a figure met
   * - A2, B2
     - With the triple on the target's side the slope is read at the end of its span when the lock lies near the middle tap, 1.24 times the local slope at ff, and a wrong side gives up to 1.94.
     - high
     - The logic counts 7/14, then the neighbour on the target's side, then the other neighbour or the outer tap, so the triple is centred on the tap nearest the target with three windows, as before.
     - drisa/trim.py's unit tests of both sides and both centres, and the logic bench's trim_grid case; the model bench at nine N (make plants on 3a6e334)
   * - A3
     - A 50 mV step gives only 15 counts at ss with doubled wires at N = 16 in a 48-cycle window, 4.7% rms on the slope, and the integer root truncates by 1.3 to 3.3%.
     - high
     - Gain windows of 64 counting cycles, and two fractional bits on the root.
     - drisa/trim.py's unit tests and the logic bench's trim_grid case, 66 points where the RTL's code, GAIN and flags equal drisa/trim.py's
   * - A4, B3
     - A fourth window would take the longest accepted lock from 972 to 1036 cycles, past 4 us.
     - medium
     - No fourth window. The longer windows add 48 cycles and SAMPLE_MOST is cut so that the longest accepted path stays at 1000 cycles.
     - doc/logic.md's sum of the steps, 1000 cycles; cold starts at 3.216 us and the offset sweep's slowest at 3.43 us (make plants on 3a6e334)
   * - A5
     - Near the bank's ends the band search admits locks at 0.22 and 0.50 V, where the extrapolated slope is 0.41 to 1.94 of the local one.
     - medium
     - band_fail is also set when the target count lies beyond the outer tap's count.
     - drisa/trim.py's unit tests of the refusal at both ends
   * - A6, B5
     - A fixed 42 ps origin misses the pulser's origin with doubled wires (49 to 53 ps) by up to 13% at short pulses, and the oscillator's slope is 5 to 8% steeper than the pulse's at ss.
     - medium
     - W0 = 42 ps, near the origins at wscale 1 (36 to 40 ps) and short of those at wscale 2 (49 to 53 ps); 46 ps put the trim at ff and N = 24 on code 2, 25% under the width wanted, and the settling run at ff did not settle within its 36 cycles (CI on e9fcb14). Measuring the origin at the corner needs an oscillator mode through the pulse path and is left for later (trim_width_origin on signoff/pending).
     - model bench at wscale 1 and 2
   * - A7
     - At ff the trim lands on codes 2 to 4, where half a code is 6 to 8%.
     - medium
     - Not in this change (a lower pump gm or a finer low code range); trim_low_codes stays on signoff/pending.
     - model bench prints the trims
   * - A8, B10
     - The W0 term needs products of about 2^32 that the 14-bit multiplier and 32-bit sums cannot hold, and the float trial did not see the RTL's fixed 50 mV step.
     - medium
     - The datapath is sized for every product, and drisa/trim.py holds a bit-exact model of the RTL's arithmetic, which the benches use and the logic bench compares with the RTL.
     - logic bench's bit-exact case
   * - A9
     - The logic bench's plant held each band as a quadratic through three taps, which folds below 0.2 V and hides the slope error at ff.
     - medium
     - The plant holds each band's seven measured levels as the model bench's spline, extended linearly, and refuses a curve that does not rise.
     - plant unit tests; logic bench on the three plants
   * - A10
     - The ring's local Kvco bends far more than the architecture allows (0.33 of the chord at 0.25 V at tt, 0.15 at ff), so the loop gain moves two to three times if vctrl drifts after calibration.
     - medium
     - Not in this change; ring_kvco_ends stays on signoff/pending, and review row M8 is not answered yet.
     - ring bench
   * - A11, B9
     - A 150 mV preset step leaves about 9 mV on vc1 at ss after 64 ns, the new gates add leakage at 125 C, and codes 110 and 111 were undefined.
     - low
     - No step in the sequence exceeds 100 mV, the new taps split the existing resistors, the unused codes release the ladder, and the bench prints settling for each step and the released leakage.
     - preset bench at tt, ss and ff on ec46925: every step settled within 58.6 ns, at most 1.4 mV left at 64 ns, released leakage at most 4.7 nA (ss)
   * - B4
     - Relock keeps the stored trim, which after a temperature drift can be up to twice the right value.
     - medium
     - Not in this change; it stays on signoff/pending as relock_trim, beside review row M8.
     - a model run calibrated cold and relocked hot, not built (relock_trim on signoff/pending)
   * - B6
     - The new gates raise the off devices on vc1 from 200 to 360 fins, about 29 mV of held offset at ff, 0.665 V, 125 C.
     - medium
     - The new gates' weak halves are small, and the preset bench prints the released leakage.
     - preset bench at tt, ss and ff on ec46925: at most 4.1 nA into vc1 and 0.55 nA into vctrl (ss, 0.5 V); the crossing at ff, 0.665 V, 125 C was not run
   * - B7, B8
     - Unused codes were undefined, and the new port s2 needs a code buffer, a wire load and every deck's instance line.
     - low
     - The ladder is enabled by the OR of the five level decodes, and s2 has its own code buffer and wire load.
     - a DC check of all eight codes at tt by hand on ec46925, one level for each valid code and the ladder off for the rest; unit tests of the lean deck's codes and of the loop bench's port list against the top level

Review of the slip threshold, the pump's offset and the preset's hold power
----------------------------------------------------------------------------

Review row M7 found the slip flag at risk in lock under mismatch, and the pending list held the preset's hold power above the plan's 0.1 mW. Three plans were written before design work: a replica that balances the gmpump's output at vctrl, a slip comparator with a static preamplifier and wider inputs, and three ways to cut the preset's hold power. Two reviewers who had no part in them read the plans, the circuits, the benches, the logic's slip handling and the specification. Reviewer A ran no simulation and worked from the files and arithmetic. Reviewer B ran two scratch DC points outside the project (the preset's ladders with header and footer off, and the off current of the preset's header and footer devices). Neither read the other's review. The slip plan was not written when they started, so both reviewed the slip side from the circuit. The table merges their findings (A and B) with what the project did about each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - no.
     - finding
     - severity
     - decision
     - test or run
   * - A-G1, B-G1
     - The replica removes the pump's systematic offset (48 to 57 mV of held difference at the trimmed pulse), but the random part under mismatch (51 to 56 mV sigma, from the 4-fin tails and the mirror stacks) and the comparators' 24 mV sigma set the margin, which moves only from 1.6 to 1.9 sigma at tt and 1.3 to 1.6 at ff. It costs 55 uW and 800 fins.
     - high
     - The replica is not built. M7 is closed in the slip detector, whose threshold is referred to the held difference's slow average, so that both parts of the pump's offset drop out, since the loop drives the pump's mean charge to zero.
     - the gmpump plan's scratch decks (replica offsets 0.6 to 6.4 aC, 30 seeds a corner of the pump alone), kept under the plan's work tree and not committed
   * - A-G2, B-G2
     - A pump offset of 3 to 4 sigma (160 to 220 mV held) reaches the pump's linear range, so such a part locks where gm and Kpd have fallen, and nothing checks the bandwidth under mismatch.
     - medium
     - Not in this change. It stands on signoff/pending as mismatch_loop_gain.
     - a model bench run with held offsets of plus and minus 3 sigma, not built
   * - A-S1, B-S1
     - No fixed threshold clears 4 sigma of static mismatch with or without the replica, even before noise (390 to 475 mV would be needed against a held peak of 0.37 to 0.40 V).
     - high
     - A static preamplifier on sp and sn, its output averaged over about 37 holds and re-seeded inside a hold after slip_clr, and comparators of the output against its average shifted by a replica of the preamplifier. Attempts 1 and 2 on branch m7-slipavg missed, attempt 3 landed.
     - the attempts' slipdet benches, mismatch benches and kick runs (mismatch_slip_flags on signoff/pending)
   * - A-S2, B-S2
     - At a common mode of 0.15 V the flag sets only inside a window that ends below the held peak (slipdet_window), so a fast slip can step over it.
     - high
     - The attempts' bench sweeps the difference from 0.2 V to full swing at common modes of 0.15 and 0.35 V.
     - attempt 2's slipdet bench at tt, ss and ff on m7-slipavg (flag set over the whole sweep at every corner)
   * - A-S3, B-S3
     - No run gives the held difference's noise a sample, which with 1.0 to 1.4 ps of random jitter is 14 to 21 mV, and the threshold must clear 7 to 8.3 sigma of it on a part at 4 sigma of static offset. Transient runs cannot show it, since ngspice's devices are silent.
     - high
     - Not in this change. It stands on signoff/pending as slip_noise_margin.
     - an estimate from the noise bench, not built
   * - B-S4
     - The average's time constant must let the loop lock within 4 us, while a slip of one to three cycles must not pull it along.
     - medium
     - The attempts' averages move by a 37th to a 65th of the difference each hold and are re-seeded at slip_clr, which the logic pulses as the sampling step starts. A seed and a first decision taken while the sampler tracked set the flag as the clear ended (attempt 2), and attempt 3 takes both inside a hold.
     - attempt 2's slipdet bench (32 to 43 cycles) and its kick run at tt (flag set in cycle 0, before the kick)
   * - A-S5, B-S6
     - R9 was shown for one kick at one corner; a slip that completes within a reference cycle samples back near lock.
     - medium
     - The loop bench's kick run (make kick) is kept; kicks of both signs and sizes at every corner and the model's kicks at eight timings are not built and stand on signoff/pending as R9_kicks.
     - make kick at tt
   * - A-P1, B-P3
     - The architecture's power table is at tt and 6 GHz, in lock, where the preset is released and draws 6.8 uW. The 168 uW flows only while a code is held, about 480 cycles of a calibration (0.3 nJ), and no row of the specification sees it. Each candidate changes the preset's topology, and B and C change the logic.
     - high
     - The lead rules that the plan's 0.1 mW for replica and preset is the lock budget, which the released preset meets. preset_hold_power leaves signoff/pending, and the README prints the held figures (168 uW at tt, 233 uW at ff) as a calibration line beside the lock budget. No limit moves and no design changes.
     - preset bench at tt on 5d25eda (168.2 uW held, 6.8 uW released, 39.9 ns slowest step)
   * - B-P1, A-P2, A-P3, B-P2
     - Candidate B's keeper cannot hold a level with the main ladder's middle still across it, and the off header and footer leak up to 0.74 uA at ss and 125 C. Candidate A's handover between its input pairs carries about 8 mV sigma into the Kvco the trim reads. Candidate C brings the shortest lock to 3.73 of 4 us.
     - medium
     - None is built, after the ruling above.
     - reviewer B's scratch DC points

Review of the junctions, the calibration and the lock state as built
--------------------------------------------------------------------

The shared design review's section of this title found the loop's lock state sound and listed five faults in what the chip does when lock fails or is lost, and in CI's schedule. The table gives what the project built for each and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - no.
     - finding
     - severity
     - decision
     - test or run
   * - N1
     - CI on 7791d98 took 38.0 minutes and 256 CPU minutes on a second 8-core machine, and the model bench at nice 10 with one worker took up to 31 minutes of its 40-minute time-out.
     - high
     - The model bench runs its probes on three workers at full priority, so each corner takes about 3.4 minutes of wall time when the machine has room. Each bench's time-out is checked against its wall time in CI times 2.5, and the logic bench's is raised to 20 minutes for its three plants. The README gives CI's time with the machine. CI stays over its 30-minute aim (ci_time on signoff/pending), now with the slip clear bench's three long runs inside it.
     - .ci/run on the final commit, its own CPU and wall time (README, section CI time)
   * - N2
     - The logic bench in CI closed its loops on the tt plant alone.
     - medium
     - The logic bench runs its 29 cases on each of the tt, ss and ff plants, each a case set of its own, and prints failures for each plant beside their sum.
     - logic bench in CI, and python -m drisa.logicbench on 8faea77's RTL: failures 0 on each plant, 87 cases
   * - N3
     - A part that never reaches 64 clean sampling cycles retried for ever with busy high, and STATUS had no bit for it.
     - medium
     - After the second sampling failure that follows a full calibration, and the second in manual mode, the sequence stops in IDLE with lock_fail (STATUS bit 6), busy clear and oe closed. The bring-up library returns lock_fail (code 12), never a lock or a time-out.
     - logic bench cases lock_fail, lock_fail_manual and bringup_lock_fail on each plant
   * - N4
     - slip_clr was one reference cycle long and the slip detector seeds its averages only in pulses under clr, so the chip gave its averages about one seed pulse.
     - medium
     - The slipdet clear bench drives clr and sspd_en as the logic does, through code buffers with the routed logic's delays, and the trimmed pulser at the shortest and longest code the logic picks. It measured 7 to 16% a seed pulse at tt, and the one-cycle clear set flags in the first two decisions at every corner (failure note Slip clear of one cycle does not seed). The clear is now eight cycles, SLIP_BLANK follows it, and the plant seeds its average by the measured share. With it the bench set no flag at tt and ss and set it in 3 of 42 cases at ff, all at code 3 with the averages started 0.2 V low, which stands on signoff/pending. The average's tracking through the sampling step on transistors is not built (slip_average_tracking).
     - slipdet clear bench (row clear_slip_flags) and the slip model's offset sweep (row offset_sweep_slip_flags) at every corner
   * - N5
     - relock_mode reset to 0, so a single slip closed oe until software wrote start.
     - medium
     - Relock is on at reset. A slip in lock keeps the band and reruns the settle, gain, delay and trim steps before the helper and sampling steps, and runs the whole calibration only if that fails.
     - logic bench cases relock_default, relock and relock_slip on each plant
   * - P1
     - At ff and 125 C the constant-gm bias cut the longest pulse to 217 ps and trim failed at three N.
     - high
     - The delay cell ramps through Rd onto MOS gate capacitors.
     - logic bench, row crossing_calibration
   * - P2
     - At ss and -40 C the trimmed loop reaches 16.47 MHz at 0.735 V.
     - medium
     - None yet. Three trim changes were left out (failure note Bandwidth above 15 MHz at ss and -40 C).
     - logic bench, row crossing_bandwidth
