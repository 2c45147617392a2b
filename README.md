# DRISA

DRISA is a sub-sampling ring PLL on ASAP7 that clocks an accelerator's cores at 4.0 to 6.0 GHz from a 250 MHz reference, in steps of 250 MHz (N = 16 to 24). A three-stage pseudo-differential current-starved ring with a 16-band switched MOS-capacitor bank is locked by sampling its anti-phase outputs on each reference edge. The held difference drives a transconductance pump through a short trimmed pulse into a series RC filter, so no divider sits in the locked path. A frequency-locked helper (divide-by-2, programmable divider, PFD, dead zone and a plain pump) pulls the ring to N times the reference and falls silent inside its dead zone. The circuits are hand-written SPICE on the kit's low-threshold FinFETs at 0.7 V.

```
ref ─► sampler ─sp,sn─► gmpump ────────┐ vctrl            preset ─► vctrl, vc1
         ▲ p3,n3  │         ▲ pulse     ▼
         │        │       pulser      filter (R, C1, C2)
         │        └─► slipdet ─► slip   │
        ring ◄── vctrl, vbp ◄── replica ◄┘
         │ p1 ─► div2 ─► divider ─► pfd ─► deadzone ─► fllpump ─► vctrl
         │ p1 ─► counter                ▲ clks
         │ p2 ─► outbuf (oe) ─► clock spine
```

## Results

Each figure names the bench and corner that made it. Every figure here comes from the schematic (transistors, no layout) unless its row says otherwise. At ff one ring point (band 0 at 0.20 V) stopped on a time-step failure and was rerun at a finer step, so signoff voids that corner's ring run, and its figures are given for information. The specification's limits are in signoff/drisa.limits.toml, and signoff/pending lists every row that is not met or not built.

| figure | value | limit | run | source |
| --- | --- | --- | --- | --- |
| ring, band 0 at 0.20 V | 2.82 GHz (tt), 2.33 GHz (ss), 3.29 GHz (ff, voided run) | at most 4.0 GHz | ring bench with its loads, signoff run in CI on commit 43c6f93 | schematic |
| ring, band 15 at 0.50 V | 9.90 GHz (tt), 7.89 GHz (ss), 11.99 GHz (ff, voided run) | at least 6.0 GHz | same run | schematic |
| least band overlap | 58% (tt), 45% (ss), 70% (ff, voided run) | at least 20% | same run | schematic |
| band step at 0.35 V | 7.1 to 8.6% (tt), 6.9 to 8.5% (ss), 7.3 to 8.8% (ff) | 6 to 12% (plan) | same run | schematic |
| ring and replica power, band nearest 6 GHz at vmid | 2.16 mW (tt) | 2.0 mW (plan) | same run | schematic |
| local Kvco against the 0.25 to 0.45 V chord, band nearest 6 GHz | 0.33 to 1.25 (tt) | 0.6 to 1.6 (plan) | same run | schematic |
| dead zone less PFD reset, up / down | 279 / 280 ps (tt), 338 / 339 ps (ss), 242 / 242 ps (ff) | 200 to 400 ps (project row) | deadzone bench, signoff run in CI on commit 43c6f93 | schematic |
| trimmed pulse, code 0 / code 31 | 44 / 473 ps (tt), 46 / 538 ps (ss), 43 / 395 ps (ff) | at least 330 ps at code 31 (project row) | pulser bench, signoff run in CI on commit 43c6f93 | schematic |
| PFD reset pulse | 26 to 27 ps (tt), 31 to 33 ps (ss), 22 ps (ff) | 20 to 40 ps (plan) | same deadzone run | schematic |
| div2 highest input frequency | 20 GHz (tt), 14 GHz (ss), 30 GHz or more (ff) | top band at each corner | div2 bench at each corner | schematic |
| divider ratio, N = 16 to 24 | exact at every N | exact | divider bench at each corner | schematic |
| closed loop at N = 24 | not locked yet; in CI the bench ran out of its 30 minutes in its probes at every corner | locked at every corner | loop bench at tt, ss and ff | schematic |
| closed loop at N = 24 and 16, behavioural blocks | locked at both, spur -99 and -103 dBc, deterministic jitter 0.01 ps, 107 and 69 CPU minutes at 200 steps a ring cycle | none (proves the deck and the measurements) | loop bench with --behavioural at tt, by hand | behavioural blocks with kit buffers |
| closed loop CPU time | about 15 s of CPU a nanosecond of closed loop, so about 33 minutes for the 130 ns run (estimate) | 25 minutes a corner (plan) | 6 ns of the transistor top level at tt, timed by hand | schematic |

The loop bench runs at N = 24 (6 GHz) on the whole top level with every block in transistors, codes held through kit buffers and no logic acting. It finds its own preset from short probes of the same deck (band, control voltage for 6 GHz, pulser trim, the divider's first edge and the sampling lock point), then places the reference 20 ps off the lock point and runs the closed loop until settled. It refuses a value of N outside 16 to 24. It has not locked yet. In CI it runs out of its 30 minutes in the probes, which run several times slower with signoff's kit cells than by hand. By hand, with an earlier sampler whose gate bias started from zero, the lock-point probe found the pump's charge with the sign of positive feedback at both crossings of p3 - n3 (see doc/failures/loop-lock-crossing.md and sampler-bias-start.md). The bench now starts every probe from a warm state, saved after the biases settle with the reference held low. The same bench with behavioural blocks (`make behavioural`) locks at tt, and doc/plots/lock_tt.png, written by drisa/loopbench.py, shows that behavioural run.

A run counts as locked when, over its last 20 reference cycles, every reference cycle holds exactly N ring cycles, the ring's phase at the reference edges moves by less than 1 ps between the first five and the last five of those cycles, and its spread over them stays under a quarter of a ring period. Spur and deterministic jitter come from the output's rising edges in that noiseless window. They are deterministic, and the run gives no random jitter.

The transistor top level with its spine load holds 1,118 transistors of the project's own, 204 more in 29 kit cells, and about 1,400 capacitors. A 6 ns run of it at tt took 89 s of CPU at 50 time steps a ring cycle, about 3.8 Newton iterations a step at 12 ms each, so the planned 130 ns closed loop is estimated at 33 minutes a corner against the plan's 25.

The tuning-curve plot doc/plots/tuning_tt.png is written by drisa/ringbench.py at tt.

## Use

`make` runs the ring bench and the closed loop at the typical corner and prints their figures. `make test` runs the unit tests and then `signoff run` on every configuration in signoff/.

| target | what it runs |
| --- | --- |
| make | ring and loop benches at tt (CORNER=ss or ff for another corner) |
| make test | unit tests, then signoff on every configuration |
| make deadzone | dead-zone bench |
| make behavioural | closed loop with behavioural blocks |

The project needs `signoff`, the sign-off tool installed on this machine, together with ngspice and the ASAP7 kit under PDK_ROOT. Only the last line SIGNOFF PASS of `signoff run` counts as signed off. SIGNOFF OPEN means every failure stands in signoff/pending.

## Files

| folder | contents |
| --- | --- |
| circuits | one subcircuit a block, and the top level drisa.sp |
| benches | block benches, and behavioural blocks for the closed loop |
| drisa | bench scripts and measurements (Python) |
| signoff | configuration, the locked limits and the pending list |
| doc | design review, control logic rules, failure notes and plots |
| tests | unit tests of the measurements and bench arithmetic |
