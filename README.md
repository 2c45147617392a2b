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

Each figure names the run that made it, and every figure comes from the schematic (transistors, no layout) unless its row says model. The specification's limits are in signoff/drisa.limits.toml, and signoff/pending lists every row that is not met and every part not built yet.

| acceptance row | limit | tt | ss | ff | run | source |
| --- | --- | --- | --- | --- | --- | --- |
| lowest band at 0.20 V | at most 4.0 GHz | 2.825 GHz | 2.334 GHz | 3.293 GHz | ring bench, signoff run in CI on commit a3d2bf7 | schematic |
| highest band at 0.50 V | at least 6.0 GHz | 9.904 GHz | 7.892 GHz | 11.992 GHz | same | schematic |
| least overlap of adjacent bands | at least 20% of a step | 57.9% | 44.5% | 69.9% | same | schematic |
| closed loop locks from a phase step | locked | 1 | 1 | 1 | loop bench (settling run and ten transistor cycles), same CI run | schematic |
| reference spur at 6 GHz | at most -32 dBc | -80.3 dBc | -65.4 dBc | -53.3 dBc | loop bench, ten transistor cycles from 3 ps above the lock phase, same run | schematic |
| deterministic jitter at 6 GHz | at most 3 ps peak to peak | 0.27 ps | 0.35 ps | 0.74 ps | same | schematic |
| power of the analog blocks at 6 GHz | at most 13 mW at tt | 2.36 mW | 1.56 mW | 3.52 mW | same | schematic |
| model against transistors on a phase step | at most 20% of the step | 7.3% | 9.6% | 8.8% | loop bench, settling run against drisa/model.py, same run | schematic and model |
| closed-loop bandwidth after trim, nine N | 8 to 15 MHz | 9.45 to 13.05 MHz | 8.14 to 12.05 MHz | 9.21 to 13.38 MHz | model bench, same CI run | model |
| phase margin after trim, nine N | at least 55 deg | 68.1 to 68.7 deg | 66.9 to 68.9 deg | 65.4 to 67.5 deg | same | model |
| cold-start lock time, N = 16, 20, 24 and the offset sweep | at most 4 us | 3.01 to 3.22 us | 3.01 to 3.14 us | 3.01 to 3.24 us | model bench with the logic's RTL, same run | model |
| integrated random jitter, 1 to 100 MHz | at most 5 ps rms | 1.08 ps | 1.30 ps | 1.00 ps | model bench, ISF and .noise estimate, same run | model estimate |
| logic bench failures and cases passed | 0, at least 8 | 0 and 17 | | | logic bench, same run | RTL in Icarus |
| unknown outputs after reset | 0 | 0 | | | logic bench's reset test, same run | RTL in Icarus |
| least overlap over four mismatch seeds | at least 20% | 56.2% | | | mismatch bench, overlap alone, same CI run | schematic |
| spur and jitter over ten mismatch seeds | as above | -64.7 dBc, 0.16 ps | | | mismatch bench by hand (make mismatch), not in CI | schematic |
| logic setup, hold and routing | no negative slack, no violation | not measured yet | | | the flow script is not built | routed logic |

The CI run on commit b154bda ran .ci/run on a clean clone with an empty HOME and ended SIGNOFF OPEN, every failure on signoff/pending. It took 30.2 minutes of wall time on 8 cores, against the 35 planned, and about 200 CPU minutes, against the 240 planned: the loop bench 34.1, 32.0 and 36.6 CPU minutes at tt, ss and ff (probes, settling run and the two transistor runs), the model bench 17.7, 16.8 and 17.0, the ring bench 4.7, 4.4 and 4.7, the mismatch bench's four overlaps 16.9, and about 15 for the logic bench, the deadzone and pulser decks and the unit tests, the decks taken from their run times in the CI run on 321b2d5. The benches beside the loop bench's chain run at a lower priority (nice 10), because in the CI run on a3d2bf7, without it, the settling runs waited for cores and the run took 35.9 minutes and about 237 CPU minutes. The loop bench's chain of probes, settling run and ten-cycle run is the longest path, about 30 minutes at ff. The figures in the tables come from the CI run on a3d2bf7, whose benches are the same as b154bda's but for the priorities and the mended deadzone search, and the CI run on b154bda printed the same figures for every row. The settling runs took 33 (tt), 32 (ss) and 36 (ff) reference cycles, the ff run cut from the model's 60 by the bench's limit, and met the lock test with a drift of 0.25, 0.11 and 0.51 ps.

The bandwidth row is met with the trim target that follows the kept band (failure note Bandwidth spread over corners with one trim target, in doc/failures). Its least margin is at ss, N = 20 (8.14 MHz), where the lock voltage sits high on the band's S-shaped curve and the logic's three-point Kvco reads the local slope high, so the trim comes out a code short. The model bench's runs at loop gain x0.77 and x1.27 give 7.3 to 9.9 and 12.2 to 17.1 MHz at tt, 6.2 to 9.0 and 10.6 to 15.7 MHz at ss, and 7.3 to 10.3 and 11.5 to 17.3 MHz at ff.

| other figure | tt | ss | ff | run | source |
| --- | --- | --- | --- | --- | --- |
| band step at 0.35 V | 7.09 to 8.61% | 6.87 to 8.46% | 7.29 to 8.80% | ring bench, signoff run in CI on commit a3d2bf7 | schematic |
| ring and replica power, band nearest 6 GHz at vmid | 2.16 mW | 1.41 mW | 3.34 mW | same | schematic |
| local Kvco against the 0.25 to 0.45 V chord, band nearest 6 GHz | 0.33 to 1.25 | 0.55 to 1.19 | 0.16 to 1.26 | same | schematic |
| band, trim and pulse at N = 24 in the loop bench | 9, 5, 110 ps | 12, 8, 159 ps | 7, 2, 63 ps | loop bench, same CI run | schematic |
| analog area estimate | 1889 um2 | 2214 um2 | 1575 um2 | model bench, same run (fins at the kit inverter's density, capacitors as MOS gates at the corner) | model estimate |
| dead zone less PFD reset, up / down | 279 / 280 ps | 338 / 339 ps | 242 / 242 ps | deadzone bench, same CI run | schematic |
| longest trimmed pulse | 473 ps | 538 ps | 395 ps | pulser bench, same CI run | schematic |
| trimmed pulse at codes 0, 8, 16, 24, 31 | 44, 154, 270, 381, 473 ps | | | pulser bench, signoff sim at tt on the circuits of commit e741568 | schematic |
| sampler gain and tracking bandwidth | 0.325 V/rad, 26 GHz | | | sampler bench, same | schematic |
| gmpump transconductance at 0.20, 0.35, 0.50 V | 27.0, 26.0, 24.9 uS | | | gmpump bench, same | schematic |
| helper pump up and down at 0.35 V | 48.4 and 48.4 uA | | | fllpump bench, same | schematic |
| slip threshold | 124 mV | | | slipdet bench, same | schematic |
| divider ratios, N = 16 to 24 | exact | | | divider bench, same | schematic |
| divide-by-2 and counter, highest input | 20 GHz, 16 GHz or more | | | div2 and counter benches, same | schematic |
| output buffer edges and power at 6 GHz | 18 / 13 ps, 24 uW | | | outbuf bench, same | schematic |
| preset levels | 0.250, 0.350, 0.450 V | | | preset bench, same | schematic |

## Closed loop

The loop bench runs at N = 24 (6 GHz) at each corner, from one command under signoff. The whole transistor top level costs 14 CPU s a nanosecond at tt, so a closed loop long enough to settle would take about an hour a corner. The bench therefore uses the two runs that the specification allows in its place, and each prints its own cpu_minutes.

1. Probes on a lean deck find the preset. The lean deck holds the ring, its replica, the whole sampler with the pump, slip detector and pulser behind it, the filter and preset, and the first stages of the divide-by-2, counter and output buffer. Short runs find the band nearest 6 GHz at vmid, the lock voltage from a quadratic through three points, and the ring's six output waveforms as five harmonics of its phase. Two more runs count the ring at the preset's vlo and vhi, as the logic's gain step does. Two pump probes with the real pulser at trim codes 4 and 12 give the pulse width and the pump's charge per held volt, and the trim code sets width times the Kvco of the quadratic through the preset's three levels to the logic's target, 330 ps GHz/V at the band that N = 24 keeps at tt and 33 ps GHz/V more or less for each band above or below it. Two runs with one sampling edge at each of twelve phases over a ring period, with the pump at that code behind the sampler, give the held difference and the charge a cycle against phase.
2. The model (drisa/model.py) takes those figures and the filter at the corner's scale, finds the lock phase, and gives the number of reference cycles after a 10 ps step for which its own trajectory meets the lock test with the drift bound halved. Four cycles are added, since at tt the settling run needed about three more than the model with 20% to spare, and the run is held to at most 36 cycles, which keep it within 30 CPU minutes.
3. The settling run has a behavioural ring (ring_fit, written by the bench from the probes), behavioural dividers and a behavioural counter. The dividers are one divide-by-48 of the fitted ring's cycle count, a smooth B-source with 20 ps edges whose first edge after release is placed on the transistor divider's, which the bench times in a short run of the fitted ring, divide-by-2, divider and the pfd's first stage. Every other block is in transistors. Its decks, like the probes', put 10 aF from every node to ground (cshunt), because at ff the kit buffers' parasitic nodes stopped the run with a time step too small (failure note Settling run stopped at ff on the reference buffer). It starts from the preset voltages with the biases warm, releases the divider so that its first edge meets the first sampling edge, and places that edge 10 ps after the model's lock phase, counted from the ring's own falling crossing. The run lasts the model's number of cycles and takes 40 time steps a ring cycle, since it reads phase and lock rather than jitter.
4. Ten reference cycles of the whole transistor top level start from the settling run's end state. Since the transistors' internal nodes take no initial condition and start from zero, the ring is held back by hundreds of picoseconds at the start and charge is pushed into vctrl, so vctrl is held at its settled level for the first 2 ns, the inner nodes of the ring's open bank switches are brought to vdd over the first nanosecond (failure note Open bank nodes drifted with junctions), and a 3 ns pre-roll from the same state finds the transistor ring's phase (failure note Ten transistor cycles slipped from their start). The reference then places the first sampling edge 3 ps after the settled phase for ten cycles and 3 ps before it for five. The divider and PFD stay in reset during these runs, so the helper is silent as it is in lock, and the divider's own power (0.02 mW at 6 GHz in the divider bench) is missing from power_mw.

locked is 1 when the settling run is locked and both transistor runs hold exactly 24 ring cycles in every reference cycle with a correction of the right sign. There the ring cycles are counted between the ring edges nearest successive sampling edges, so a lock phase that passes the ring's crossing keeps its count. A run counts as locked when, over its last 20 reference cycles, every reference cycle holds exactly N ring cycles, the ring's phase at the sampling edges moves by less than 1 ps between the mean of the first five and of the last five of those cycles, and its spread over them stays under a quarter of a ring period. The correction is of the right sign when the gap between the two trajectories over the cycles both ran, 6 ps at the start, ends under 0.8 of it and falls on a fitted line. In CI on 321b2d5 the gap over ten cycles of both runs fell to 0.36 to 0.52 of its start by the fifth cycle, so the run below the lock phase now stops there. spur_dbc and dj_pp_ps come from the output's rising edges over the last six reference cycles of the ten-cycle run, at 50 time steps a ring cycle, and power_mw is the mean supply power of the analog blocks over the same cycles. They are deterministic, and the runs give no random jitter. step_error_pct is the largest difference between the settling run's phase trajectory and the model's from the same start, as a share of the measured step.

| loop bench | tt | ss | ff |
| --- | --- | --- | --- |
| band, lock voltage, local Kvco | 9, 0.361 V, 3.67 GHz/V | 12, 0.325 V, 3.14 GHz/V | 7, 0.335 V, 4.65 GHz/V |
| the logic's Kvco, target, trim code and pulse | 3.08 GHz/V, 330 ps GHz/V, 5, 110 ps | 2.75 GHz/V, 429 ps GHz/V, 8, 159 ps | 3.98 GHz/V, 264 ps GHz/V, 2, 63 ps |
| measured step and settled phase | 12.7 ps, 9.5 ps | 12.0 ps, 15.4 ps | 11.8 ps, 6.5 ps |
| drift and spread over the last 20 cycles | 0.25 ps, 0.45 ps | 0.11 ps, 0.57 ps | 0.51 ps, 0.69 ps |
| phase over the ten cycles from 3 ps above | 13.5 to 10.8 ps | 19.8 to 24.1 ps | 10.3 to -0.2 ps |
| gap of the two runs, first to fifth cycle | 5.9 to 1.3 ps | 6.1 to 2.2 ps | 5.9 to 1.3 ps |
| helper pulses in any run | 0 | 0 | 0 |
| CPU minutes in CI: probes, settling run, ten cycles, five cycles | 6.5, 16.3, 9.7, 6.1 | 6.6, 15.7, 9.1, 5.7 | 6.5, 18.0, 9.3, 5.8 |

All figures in this table come from the CI run on commit a3d2bf7. The loop bench took 38 to 41 CPU minutes a corner there, no run of it over 30. The whole top level holds 1,226 of the design's own transistors and 622 capacitors, with the kit BUFx4 on the reference and the kit BUFx12f spine load, and the settling deck holds 575 of those transistors with the ring, dividers and counter behavioural. The fitted dividers cut the settling run from 22 to 25 CPU minutes a corner in the CI run on 930d86e to 14 to 17 in that on 321b2d5. An event-driven (XSPICE) divider and 32 steps a ring cycle were tried first and each stopped the ff run with a time step too small (failure note Behavioural divider stalled the settling deck).

`make loop-full` runs the whole closed loop in transistors at tt from the same probes, preset and 10 ps step. It was run once by hand on the code of commit 9b0681b, before the devices carried junctions, and took 33.0 CPU minutes, and it has not been run since. It did not lock: the divider's first edge came 261 ps before the first sampling edge, the helper's down pulse passed the dead zone and pulled vctrl down by 15 mV, and the ring lost a cycle and was still recovering after 35 reference cycles (drift 50.5 ps, spur -51.3 dBc, deterministic jitter 9.6 ps, 2.37 mW, step_error_pct 280). The failure note Whole transistor loop kicked by its own helper gives the cause. The two-run path above does not depend on it.

## Model and logic

The model bench (drisa/modelbench.py) runs once a corner under signoff. Its probes run on the same lean deck as the loop bench's: every band at vmid, seven levels from 0.20 to 0.50 V in the two bands nearest N = 16 and N = 24 (the other bands take that shape, scaled to their own vmid), the pulser alone at six width codes and three oscillator codes, the loop bench's lock wave, pump and held probes, and the fllpump, deadzone and slipdet decks. From these it writes the plant parameter set, the analog loop as the logic sees it. At each N from 16 to 24 a cold start of the logic's RTL against that plant, in Icarus through cocotb, gives the band and trim, and drisa/model.py gives bw_mhz and pm_deg from the exact discrete loop with the ring's local slope at the lock voltage. The same loop at loop gain x0.77 and x1.27 is printed under names no row judges. Cold starts at N = 16, 20 and 24, and at N = 16 and 24 with the lock point stepped over one ring period in eight steps, give lock_time_us. analog_area_um2 counts fins at the kit inverter's density and the explicit capacitors as MOS gates. rj_rms_ps is an estimate (drisa/noise.py): the ring's sensitivity from 40 small charge kicks in one transient, device noise from .noise at 16 points of the cycle, the sampler's and gmpump's noise from .noise and the resistor's from 4kTR, each taken to the output through the model's loop gain and integrated from 1 to 100 MHz. The kit's model cards set no flicker parameters, so BSIM-CMG's default flicker stands in them.

The control logic drisa_ctrl (rtl/drisa_ctrl.sv) presets the filter, searches the band by counting ring edges, measures the ring's gain at the preset's three levels and the pulser's delay as an oscillator at two codes, sets the trim so that pulse width times the local Kvco meets a target that follows the kept band (330 ps GHz/V at the band N keeps at tt, a tenth more for each band above it and a tenth less for each below, because the sampler's gain and the pump's gm follow the devices' speed; the bands N keeps at tt, 4, 5, 5, 6, 7, 7, 8, 9 and 9 for N = 16 to 24, come from the model bench by hand at tt on 93e0b05, and `python -m drisa.modelbench --centre` on that run and the runs by hand at ss and ff on d01bc07 found 320 ps GHz/V, which clears the bandwidth limits by x1.09 as 330 does there, so the target stayed), lets the helper acquire alone for 256 cycles, then enables the sampling loop and opens the output after 64 clean cycles. The document Control logic gives its ports, registers, sequence and rules. The logic bench (drisa/logicbench.py) closes the logic's loops around the plant in cocotb on Icarus with 17 cases and runs the reset test. It uses the committed plant files in tests/cases, which `make plants` writes from the model bench's own probes at tt, ss and ff, each file naming its command and commit.

## Margins

Nothing analog is drawn on ASAP7, so doubled wire loads stand in for layout. `make wireload` reruns the ring, model and loop benches at every corner with wscale = 2 and writes doc/wireload.md, which sets each binding row's worst figure and margin against the same benches at wscale = 1. Its run on 04d0e30, set against the CI run on a3d2bf7, whose benches are the same, found every row met at wscale 2 except the bandwidth, which rose to 10.20 to 15.46 MHz at tt and 11.08 to 15.84 MHz at ff, over the specification's 15 MHz at three of nine N at each. The slower ring keeps a higher band at each N, and the trim target follows the band, as it is meant to follow the devices' speed, so the loop gain rises with no rise in the sampler's gain or the pump's gm that the target stands for. Taking the logic's band table from the wscale 2 ring would lower every wscale 1 figure by as much, and their least margin is already on the low side, 8.14 MHz at ss, so the table waits for the extracted layout and the miss stays on signoff/pending. The ring lost 0.31 to 0.36 GHz at its top and gained 3 to 3.7 points of overlap, the loop locked at every corner with spur at most -67.2 dBc and deterministic jitter at most 0.45 ps, and power at tt rose from 2.36 to 2.43 mW. The loop bench's transistor runs needed vctrl held while their internal nodes start, without which the ff run started 0.13% fast (failure note Ten transistor cycles slipped from their start), and the deadzone deck's search needed a wider second bracket at ss (failure note Dead-zone search missed its edge with doubled wire loads).

`make crossings` runs each block's shortest bench and the ring bench at the crossings that the specification's ranges allow (ss at 0.665 V and -40 C, ff at 0.665 V and 125 C, ss with passives x0.8 and ff with passives x1.2) and at plain ss and ff, and writes doc/crossings.md. Its run on the design with junctions, on 26c2d39 for five of the six and on 3aa9d10 for ss at 0.665 V and -40 C, found every block working at every crossing, with every project row and ring row met. The first run stopped the preset bench at slow and cold on its operating point, which the bench's supply ramp mends (failure note Preset bench lost its operating point at slow and cold on klu). The tightest figures there are the pulser's longest pulse, 348.7 ps at ff, 0.665 V and 125 C against the project's 330 ps, and the ring's least local Kvco ratio, 0.121 at slow and cold, which stays on signoff/pending under ring_kvco_ends. signoff sim refuses rscale, cscale and wscale as --at for decks that use them only in their cells, so the passive crossings run as corners of their own (crossings_passives on signoff/pending).

`make mismatch` runs the mismatch bench (drisa/mismatchbench.py) on ten seeds at tt, each in its own run folder. Each device gets a threshold offset (delvtrand) of 12 mV times the square root of 2 over its fins, drawn from a fixed seed. Each seed's overlap comes from the lean ring deck, its lock voltage from open-loop probes in its own run, and its spur and jitter from ten reference cycles of the whole transistor top level started in lock at N = 24, with vctrl held at the lock voltage for the first 2 ns (failure note Mismatch seeds started their ten cycles off frequency). A seed whose first cycle runs 1 MHz or more off fails. A whole seed takes 16 to 20 CPU minutes, 8 to 12 of them in the ten cycles, so four whole seeds do not fit the CI budget beside the loop bench. CI runs the same four seeds' overlap alone (the mismatch bench with --ring-only), and spur_mismatch and dj_mismatch stay on signoff/pending with the figures of the ten seeds below.

| seeds 1 to 10, tt, schematic before junctions | least | most | limit |
| --- | --- | --- | --- |
| overlap of adjacent bands | 56.2% | 61.0% | at least 20% |
| reference spur at 6 GHz | -96.6 dBc | -64.7 dBc | at most -32 dBc |
| deterministic jitter | 0.016 ps | 0.159 ps | at most 3 ps |
| first cycle off 6 GHz | -0.78 MHz | +0.38 MHz | within 1 MHz |

These come from `make mismatch` by hand before the devices carried junctions, seeds 1 to 6 on the working tree of 303cf36 and seeds 7 to 10 on that of 77ce236 with --resume, whose seed decks are the same, and have not been rerun on the design with junctions. Every seed kept 24 ring cycles in each reference cycle.

## Devices

Every device of circuits/ and of the benches carries junction areas and perimeters (asej, adej, psej and pdej) from one rule, which drisa/junctions.py writes into the device lines and which a unit test checks on every line. Kit cells keep the kit's netlists, which carry none. The rule takes the fin pitch (27 nm), the gate pitch (54 nm) and gate width (20 nm), and the active extension past the last gate (25 nm) from the ASAP7 design rule manual, sections 3.3 FIN design rules, 3.4 GATE design rules and 3.5 ACTIVE design rules. A device of up to 16 fins is one finger, and a wider one is folded into an even number of fingers of at most 16 fins with the drains inside, as a wide device is drawn.

| diffusion | length | area | perimeter |
| --- | --- | --- | --- |
| between two gates | 34 nm | 34 nm x W | 2 x 34 nm |
| at an end of the row | 25 nm | 25 nm x W | 2 x 25 nm + W |

W is the fins of a finger times 27 nm. A folded device's drain takes its n/2 inner diffusions, and its source the rest with both ends. The rule departs from the planar convention of the first trial, which gave every diffusion one edge across all of a device's fins and drew no device folded, because a diffusion between two gates has gates on both of its sides. The design leans on that. On the ring as sized now, the ring bench by hand at ss gives the top band at 0.50 V as 7.15 GHz with the rule and 4.38 GHz with the planar convention (`make junction-trial`, on commit 7557574).

The inner node of every bank capacitor whose switch is open has a keeper of 100 kOhm to vdd. With junctions in series with the capacitor, that node's level sets the ring's frequency, and without a keeper it drifted over microseconds (failure note Open bank nodes drifted with junctions). A run started with uic holds those nodes at vdd through a conductance that falls to zero over its first nanosecond, since such a run starts every device with no charge.

## Top level

The top level circuits/drisa.sp is the subcircuit drisa. The reference enters through a kit BUFx4_ASAP7_75t_L on vddl, and every code through codebuf, two inverters of the kit BUFx2's sizes. The output drives the clock spine, whose input is a kit BUFx12f_ASAP7_75t_L with 3 fF of wire.

| port | direction | function |
| --- | --- | --- |
| vdd | supply | analog blocks, 0.7 V |
| vddl | supply | reference and code buffers |
| vss | supply | ground |
| ref | in | 250 MHz reference |
| rstn | in | divider and PFD reset, low active |
| ndiv0 to ndiv4 | in | division ratio N, 16 to 24 |
| b0 to b3 | in | ring band, higher code for a higher frequency |
| t0 to t4 | in | pulser trim, wider pulse for a higher code |
| s0, s1 | in | preset: 01 vlo, 10 vmid, 11 vhi, 00 released |
| fll_en | in | helper pump enable |
| dz_en | in | dead zone enable; with dz_en low every PFD pulse passes |
| sspd_en | in | pulser enable, so the sampling pump acts |
| osc | in | pulser's delay cell as an oscillator for the counter |
| cnt_gate, cnt_sel, cnt_clr | in | counter gate, source (ring or pulser oscillator) and clear |
| slip_clr | in | clears the slip flag |
| oe | in | output enable, retimed on the ring clock |
| bias_en | in | replica and bias enable |
| out | out | clock to the spine |
| slip | out | sticky slip flag |
| q0 to q11 | out | counter value, read while cnt_gate is low |

## Use

`make` runs the ring, loop, model and logic benches at the typical corner and prints their figures. `make test` builds the Python environment, prints signoff/pending and runs `signoff run` on every configuration in signoff/, with the unit tests running beside it and their log printed after it. Each target builds the venv it needs, so both work on a fresh clone.

| target | what it runs |
| --- | --- |
| make | ring, loop, model and logic benches at tt (CORNER=ss or ff for another corner) |
| make model | model bench at CORNER |
| make logic | logic bench and reset test |
| make test | unit tests beside signoff on every configuration |
| make blocks | every block bench at CORNER |
| make deadzone | dead-zone bench |
| make loop-full | the whole transistor closed loop at tt, outside CI |
| make mismatch | mismatch bench, ten seeds at tt |
| make wireload | ring, model and loop at wscale = 2, doc/wireload.md |
| make crossings | block benches at the crossings, doc/crossings.md |
| make plots | the committed plots, each from its own run |
| make plants | model bench at tt, ss and ff, writing the logic bench's plant files |
| make junction-trial | ring bench at ss with the planar junction convention |

The project needs `signoff`, the sign-off tool installed on this machine, together with ngspice and the ASAP7 kit under PDK_ROOT. Only the last line SIGNOFF PASS of `signoff run` counts as signed off. SIGNOFF OPEN means every failure stands in signoff/pending, which lists every row that is not met and every part of the specification not built yet.

The plots in doc/plots are written only by `make plots`. tuning_tt.png is written by drisa/ringbench.py from the ring bench at tt, lock_tt.png by drisa/loopbench.py from the settling run at tt, with the model's trajectory from the same start, and phase_noise_tt.png by drisa/noise.py from the random-jitter estimate at tt.

## Files

| folder | contents |
| --- | --- |
| circuits | one subcircuit a block, and the top level drisa.sp |
| benches | block benches, and behavioural views of the blocks |
| drisa | bench scripts, measurements, the loop model, the plant and the noise estimate (Python) |
| rtl | the control logic drisa_ctrl (SystemVerilog) |
| signoff | configuration, the locked limits and the pending list |
| doc | design review, control logic rules, failure notes and plots |
| tests | unit tests of the measurements, model and bench arithmetic, the logic's cocotb cases and reset test, and the plant files |
