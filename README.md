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
| lowest band at 0.20 V | at most 4.0 GHz | 2.858 GHz | 2.352 GHz | 3.347 GHz | ring bench, .ci/run on a clean clone of f30617e | schematic |
| highest band at 0.50 V | at least 6.0 GHz | 9.179 GHz | 7.151 GHz | 11.438 GHz | same | schematic |
| least overlap of adjacent bands | at least 20% of a step | 66.3% | 54.5% | 77.0% | same | schematic |
| closed loop locks from a phase step | locked | 1 | 1 | 1 | loop bench (settling run and ten transistor cycles in the chip's lock state), same run | schematic |
| helper pulses through the dead zone in lock (project row) | 0 | 0 | 0 | 0 | loop bench, settling, ten-cycle and five-cycle runs, same run | schematic |
| slip flags after the clear in lock (project row) | 0 | 0 | 0 | 0 | same | schematic |
| reference spur at 6 GHz | at most -32 dBc | -65.12 dBc | -65.98 dBc | -73.84 dBc | loop bench, ten transistor cycles from 3 ps above the lock phase, same run | schematic |
| deterministic jitter at 6 GHz | at most 3 ps peak to peak | 0.49 ps | 0.71 ps | 0.25 ps | same | schematic |
| power of the analog blocks at 6 GHz | at most 13 mW at tt | 2.57 mW | 1.68 mW | 3.72 mW | same | schematic |
| model against transistors on a phase step, settling run and ten-cycle gap | at most 20% of the step | 9.4%, 10.6% | 8.9%, 3.0% | 6.0%, 15.8% | loop bench against drisa/model.py, same run | schematic and model |
| closed-loop bandwidth after trim, nine N, missed at ss and -40 C (rows below) | 8 to 15 MHz | 11.64 to 14.05 MHz | 10.25 to 11.86 MHz | 9.75 to 13.92 MHz | model bench, same run | model |
| phase margin after trim, nine N | at least 55 deg | 67.74 to 68.47 deg | 66.99 to 67.99 deg | 65.92 to 67.53 deg | same | model |
| cold-start lock time, N = 16, 20, 24 and the offset sweep | at most 4 us | 3.24 to 3.41 us | 3.24 to 3.47 us | 3.24 to 3.42 us | model bench with the logic's RTL, same run | model |
| integrated random jitter, 1 to 100 MHz | at most 5 ps rms | 0.99 ps | 1.34 ps | 1.16 ps | model bench, ISF and .noise estimate, same run | model estimate |
| slip flags in 50 us with 1.5 ps rms of reference jitter (project row) | 0 | 0 | 0 | 0 | model bench's jitter run, same run | model |
| logic bench failures and cases passed | 0, at least 8 | 0 and 87 over the tt, ss and ff plants | | | logic bench, same run | RTL in Icarus |
| cold starts that do not lock on the six crossing plants, N = 16 to 24 (project row) | 0 | 0 of 54 | | | logic bench by hand on 130a50b | RTL and model |
| bandwidth and phase margin after those cold starts at ss, -40 C (0.665 and 0.735 V) and ff, 125 C (0.735 and 0.665 V) (project rows) | 8 to 15 MHz, at least 55 deg | 9.44 to 16.47 MHz, 63.9 deg least (bandwidth not met, signoff/pending) | | | same | model |
| the same at ss with R and C x0.8 and ff with R and C x1.2 (project rows) | 8 to 15 MHz, at least 55 deg | 7.43 to 14.63 MHz, 62.7 deg least (bandwidth not met, signoff/pending) | | | same | model |
| unknown outputs after reset | 0 | 0 | | | logic bench's reset test, same run | RTL in Icarus |
| least overlap over four mismatch seeds | at least 20% | 65.1% | | | mismatch bench, same run | schematic |
| spur and jitter over four mismatch seeds, ten cycles in lock | as above | -60.7 dBc, 0.33 ps | | | same | schematic |
| slip flags after the clear over four mismatch seeds (project row) | 0 in every seed | 1 in seed 3, 0 in the others (not met, signoff/pending) | | | same | schematic |
| logic setup slack, slow and fast Liberty, 5% derate | at least 0 | 1.710 and 2.790 ns | | | flow bench, same run | routed logic |
| logic hold slack, slow and fast Liberty, 5% derate | at least 0 | 75.0 and 36.9 ps | | | same | routed logic |
| violations after detailed routing | 0 | 0 | | | same | routed logic |

The rows above come from .ci/run on a clean clone of f30617e, the design with the pulser's delay cell on a resistor and MOS gate capacitors (failure note Pulser shortened by the constant-gm bias when hot). Its signoff run ended SIGNOFF FAIL on two items that signoff/pending did not yet carry: mismatch seed 3 set the slip flag once without a slip (now mismatch_slip_flags), and offset_sweep_slip_flags no longer failed, so its row is removed. Every row of the specification was met at the tt, ss and ff corners, and the four faults were caught. The crossing rows come from the logic bench run by hand on 130a50b, which first gave the bandwidth at the crossings. It misses 15 MHz at ss and -40 C, where Kpd x gm x R, which the trim does not hold, is highest, and 8 MHz at ss with R and C x0.8; three recorded attempts to mend the first were left out (failure note Bandwidth above 15 MHz at ss and -40 C).

The slip detector compares the held difference with its own slow average, as the review of the slip threshold chose (doc/design_review.rst), so that the gmpump's input offset, which the loop holds at sp - sn in lock and whose random part is 51 to 56 mV sigma under the specification's mismatch, drops out once the average has settled. A static preamplifier with 8-fin inputs drives four switched-capacitor averages, each moving by about a 37th of the difference each hold and shifted up or down by a replica of the preamplifier on a ladder difference, and the strongarm comparators decide on each pulse's falling edge against them. The averages are seeded, and the comparators first decide, only inside a hold after slip_clr (failure note Slip flag set at the end of a clear, from a decision on the tracking sampler). It landed after two attempts that missed (recorded on branch m7-slipavg and on signoff/pending). In the run above, seed 3 set the flag once in its eighth cycle with 24 ring cycles in every reference cycle (mismatch_slip_flags on signoff/pending). In the ten-cycle runs the averages keep the state they start with, since ten cycles are a quarter of their time constant, so the seeds' clear flags there show the new threshold of 148 to 171 mV and not the average's tracking (slip_average_tracking on signoff/pending).

The bandwidth row is met with one trim target at every band, read on the local Kvco from the three preset taps nearest the lock (failure note Trim target that followed the band). Its least margin is at ff, N = 24 (9.75 MHz, on trim code 1), and its highest figure at tt, N = 17 (14.05 MHz). The sampler's gain and the pump's gm x R are neither measured nor held (loop_gain_hold on signoff/pending), and they set most of the spread between the corners. The model bench's runs at loop gain x0.77 and x1.27 are printed beside the rows and judged by none.

| other figure | tt | ss | ff | run | source |
| --- | --- | --- | --- | --- | --- |
| band step at 0.35 V | 6.05 to 8.10% | 5.67 to 7.83% | 6.48 to 8.43% | ring bench, signoff run in CI on commit 9986146 | schematic |
| ring and replica power, band nearest 6 GHz at vmid | 2.23 mW | 1.44 mW | 3.45 mW | same | schematic |
| local Kvco against the 0.25 to 0.45 V chord, band nearest 6 GHz | 0.33 to 1.25 | 0.55 to 1.19 | 0.16 to 1.27 | same | schematic |
| band, trim and pulse at N = 24 in the loop bench | 9, 7, 155.1 ps | 13, 6, 139.2 ps | 7, 1, 51.9 ps | loop bench, .ci/run on a clean clone of f30617e | schematic |
| analog area estimate | 1910 um2 | 2238 um2 | 1593 um2 | model bench, same run (fins at the kit inverter's density, capacitors as MOS gates at the corner) | model estimate |
| dead zone less PFD reset, up / down | 287 / 286 ps | 347 / 347 ps | 247 / 247 ps | deadzone bench, same run | schematic |
| longest trimmed pulse | 539 ps | 525 ps | 546 ps | pulser bench, .ci/run on a clean clone of f30617e | schematic |
| trimmed pulse at codes 0, 8, 16, 24, 31 | 39, 172, 298, 424, 539 ps | 45, 172, 292, 413, 525 ps | 33, 169, 299, 428, 546 ps | same | schematic |
| sampler gain and tracking bandwidth | 0.324 V/rad, 26.1 GHz | 0.274 V/rad, 19.7 GHz | 0.348 V/rad, 33.6 GHz | sampler bench: make blocks at tt on 4ff9583, and its command at ss and ff, each with its own --out, on the same tree | schematic |
| gmpump transconductance at 0.20, 0.35, 0.50 V | 27.3, 26.0, 25.0 uS | 21.4, 20.4, 18.5 uS | 34.9, 33.5, 32.4 uS | gmpump bench, same runs | schematic |
| helper pump up and down at 0.35 V | 48.4 and 48.4 uA | 49.4 and 49.6 uA | 47.4 and 47.3 uA | fllpump bench, same runs | schematic |
| slip threshold against the held average, at zero offset | 167.0 mV | 148.2 mV | 170.5 mV | slipdet bench by hand on ff2b0a8 (signoff sim at each corner) | schematic |
| slip threshold of each sign with a held offset of 60 mV | 134.8 and 200.4 mV | 109.0 and 188.7 mV | 158.2 and 193.4 mV | same runs | schematic |
| divider ratios, N = 16 to 24 | exact | exact | exact | divider bench, same runs | schematic |
| divide-by-2 and counter, highest input | 18 GHz, 14 GHz | 12 GHz, 10 GHz | 27 GHz, 16 GHz or more | div2 and counter benches, same runs | schematic |
| output buffer edges and power at 6 GHz | 18.9 / 13.8 ps, 25.6 uW | 28.0 / 19.1 ps, 22.5 uW | 13.5 / 10.5 ps, 30.1 uW | outbuf bench, same runs | schematic |
| preset levels, 5/14 to 9/14 of vdd | 0.250, 0.300, 0.350, 0.400, 0.450 V | 0.237, 0.284, 0.332, 0.379, 0.426 V | 0.262, 0.315, 0.368, 0.421, 0.474 V | preset bench, `signoff sim signoff/drisa.toml preset --corner` at each corner by hand on ec46925 | schematic |
| preset settling to 2 mV, start to 7/14 and slowest step of the gain step | 65.8 and 39.9 ns | 99.0 and 58.6 ns | 40.5 and 25.3 ns | same runs | schematic |
| preset power, held and released | 168.2 and 6.8 uW | 125.5 and 5.5 uW | 232.5 and 9.3 uW | same runs | schematic |
| current into the filter from the released preset at 0.2 and 0.5 V | -0.01 and -0.82 nA | +2.31 and -4.67 nA | -0.03 and -1.10 nA | same runs | schematic |

The block benches' figures at ss and ff in these runs are those of the plain ss and ff runs of make crossings on 26c2d39 to the digits printed. The preset's rows come from its own runs on ec46925.

The preset holds the filter at five taps of a 3 kOhm ladder, 5/14 to 9/14 of vdd, on the code s2 s1 s0 (001 to 101 in rising order, 000, 110 and 111 released). The ladder's head and foot follow the OR of the five level decodes, so no code turns the ladder on with no tap or with two. Each tap reaches vc1 and vctrl through its own transmission gates. An off pmos leaks 10 to 20 times an nmos's current a fin with vc1 at 0.5 V and 125 C, so the gates take their conductance from the nmos wherever it serves, and the gates at 6/14 and 8/14, where the gain step's 100 mV steps land, are the strongest. The bench starts one preset from vdd and one from 0 V at 7/14, then holds each level for 320 ns, a gain window of 16 settling and 64 counting cycles. The first preset steps 7/14 to 6/14, 6/14 to 8/14 and 8/14 to 9/14, and the second 7/14 to 8/14, 8/14 to 6/14 and 6/14 to 5/14, which are all the steps the gain step takes. settle_ns is the start's settling of vc1 and vctrl to 2 mV, against the 128 ns of the sequence's settle step, and step_settle_ns the slowest step's, against the 16 settling cycles (64 ns) of a window. The leak figures are the currents into vc1 and vctrl with the preset released and both nodes held at 0.2, 0.3, 0.4 and 0.5 V, positive into the filter.

| preset bench | tt | ss | ff |
| --- | --- | --- | --- |
| worst level error, vc1 and vctrl | 0.40 mV | 1.40 mV | 1.02 mV |
| start from a rail to 7/14 (settle_ns) | 65.8 ns | 99.0 ns | 40.5 ns |
| 7/14 to 6/14 and to 8/14 | 32.6 and 32.1 ns | 47.7 and 46.7 ns | 20.8 and 20.5 ns |
| 6/14 to 8/14 and 8/14 to 6/14 | 38.8 and 39.9 ns | 56.5 and 58.6 ns | 24.7 and 25.3 ns |
| 8/14 to 9/14 and 6/14 to 5/14 | 35.9 and 34.3 ns | 52.9 and 51.2 ns | 22.4 and 21.6 ns |
| worst error 64 ns after a step (step_err_mv) | 0.18 mV | 1.40 mV | 0.005 mV |
| worst mean error of vctrl over the 64 counting cycles (window_err_mv) | 0.007 mV | 0.078 mV | 0.0002 mV |
| power held (power_on_uw) and released (power_off_uw) | 168.2 and 6.8 uW | 125.5 and 5.5 uW | 232.5 and 9.3 uW |
| current into vc1 and vctrl released, at 0.2, 0.3, 0.4 and 0.5 V | -0.01, -0.11, -0.35, -0.82 nA | +2.31, +0.005, -0.52, -4.67 nA | -0.03, -0.14, -0.47, -1.10 nA |
| released drift of the free filter in 1 us, worst (at 0.5 V) and at 0.2 V | 65.5 and 0.4 uV | 309.9 and 154.6 uV | 110.5 and 2.6 uV |

All figures in this table come from `signoff sim signoff/drisa.toml preset --corner tt` (then ss and ff) by hand on ec46925, on the schematic. Against the three-tap preset in the runs behind the earlier rows (make blocks at tt on 4ff9583, the plain ss and ff runs of make crossings on 26c2d39, and 338.3 uV of drift at ss after the supply ramp) the hold power and the levels at 5/14, 7/14 and 9/14 are the same to the digits printed there, and the power released is within 1.1%. The released drift at 0.5 V fell at ss from 338.3 to 309.9 uV in 1 us and rose at tt from 14.6 to 65.5 uV and at ff from 23.9 to 110.5 uV, because the nmos gates' drain leakage with the gate at 0 V stays at every temperature (about 2 pA a fin at 0.5 V, most of it into the bulk, in a single device by hand at tt), while the pmos gates' leakage that they replace appears only when hot. settle_ns now ends at 7/14, where the start-up sequence presets the filter, rather than at 5/14 and 9/14. The plan asks for 2 mV at the end of the 16 settling cycles at every corner, and the worst step, 8/14 to 6/14 at ss, leaves 1.40 mV there. The plan's 0.1 mW for the replica and preset is a budget in lock, where the preset is released. The held power flows only while the logic holds a level in calibration, about 480 reference cycles (0.3 nJ at tt), and the review of the slip threshold, the pump's offset and the preset's hold power ruled that it needs no design change, so preset_hold_power left signoff/pending with these figures. The bench now holds each filter's start level through a conductance released before the first code edge, since at ss, 0.665 V and -40 C the operating point dropped the .ic (failure note Preset bench started its filters at the wrong level at slow and cold). By hand at tt after that change it gave the same level error, settle_ns, step settling and power to the digits above (0.40 mV, 65.8 ns, 39.9 ns, 168.2 and 6.8 uW).

## Closed loop

The loop bench runs at N = 24 (6 GHz) at each corner, from one command under signoff. The whole transistor top level costs 14 CPU s a nanosecond at tt, so a closed loop long enough to settle would take about an hour a corner. The bench therefore uses the two runs that the specification allows in its place, and each prints its own cpu_minutes.

1. Probes on a lean deck find the preset. The lean deck holds the ring, its replica, the whole sampler with the pump, slip detector and pulser behind it, the filter and preset, and the first stages of the divide-by-2, counter and output buffer. Short runs find the band nearest 6 GHz at vmid, the lock voltage from a quadratic through three points and again through the three nearest a fourth run at that first estimate (failure note Mismatch seeds locked low started slow), and the ring's six output waveforms as five harmonics of its phase. Two more runs count the ring at the preset taps that the logic's gain step asks for after the band's vmid probe, and drisa/trim.py gives the Kvco the logic reads from them. Two pump probes with the real pulser at trim codes 4 and 12 give the pulse width and the pump's charge per held volt, and the trim code follows the logic's rule, the largest code whose modelled width w_step (c + 1/2) + 42 ps times that Kvco stays within the target of 420 ps GHz/V, with w_step from the two probes' widths in place of the logic's oscillator counts. Two runs with one sampling edge at each of twelve phases over a ring period, with the pump at that code behind the sampler, give the held difference and the charge a cycle against phase.
2. The model (drisa/model.py) takes those figures and the filter at the corner's scale, finds the lock phase, and gives the number of reference cycles after a 10 ps step for which its own trajectory meets the lock test with the drift bound halved. Four cycles are added, since at tt the settling run needed about three more than the model with 20% to spare, and the run is held to at most 60 cycles. At ff the model asks for 53, and the 36 that the run was held to before left it unsettled (failure note Settling run cut short at ff).
3. The settling run has a behavioural ring (ring_fit, written by the bench from the probes), behavioural dividers and a behavioural counter. The dividers are one divide-by-48 of the fitted ring's cycle count, a smooth B-source with 20 ps edges whose first edge after release is placed on the transistor divider's, which the bench times in a short run of the fitted ring, divide-by-2, divider and the pfd's first stage. The pfd, dead zone, helper pump and slip detector run in transistors, as do the sampler, pulser, gmpump, filter, preset and replica. The code buffers, whose codes never change in these runs, are resistors of 1 kOhm from the code sources, and the output buffer is its input stage alone, since the run reads no output and the buffer's fast edges into no load cut the time step at every cycle. Its decks, like the probes', put 10 aF from every node to ground (cshunt), because at ff the kit buffers' parasitic nodes stopped the run with a time step too small (failure note Settling run stopped at ff on the reference buffer). It starts from the preset voltages with the biases warm, holds vc1 and vctrl at the lock voltage through 10 Ohm until 0.3 ns before the first sampling edge, since the blocks' cold start kicked vc1 by 0.15 mV at ff (failure note Settling run kicked at its start), releases the divider so that its first edge meets the first sampling edge, and places that edge 10 ps after the model's lock phase, counted from the ring's own falling crossing. The run lasts the model's number of cycles and takes 40 time steps a ring cycle, since it reads phase and lock rather than jitter. slip_clr is high from the start and falls, on a smooth edge that sets no breakpoint, 0.5 ns before the first sampling edge of the last 20 cycles, as the logic clears the flag when the sampling step starts and again at each slip it sees until the loop has run clean. The 10 ps step is above the slip threshold (13.8 mV/ps at tt against about 125 mV), so the step's first decision may set the flag before that clear, which the bench prints.
4. Ten reference cycles of the top level in transistors start from the settling run's end state, in the chip's lock state. The counter, idle in lock, keeps only its input stages on p1 and posc, and the code buffers are static drivers as above. Since the transistors' internal nodes take no initial condition and start from zero, the ring is held back by hundreds of picoseconds at the start and charge is pushed into vctrl, so vctrl is held at its settled level for the first 2 ns and the inner nodes of the ring's open bank switches are brought to vdd over the first nanosecond (failure note Open bank nodes drifted with junctions). A 4.5 ns pre-roll from the same state, with no reference and the divider released at 3.5 ns, finds the transistor ring's phase and period from its crossings after 2.1 ns and the divider's first edge. A ring more than 100 ppm off 6 GHz there starts again with vctrl and vc1 moved by the error over the local Kvco, as the lean deck's lock voltage and the fitted ring's settled one miss the transistors' by up to 800 ppm. The reference then places the first sampling edge 3 ps after the settled phase for ten cycles and 3 ps before it for five, and the divider's release is moved by whole divide-by-2 periods so that its first edge lies within a ring period of that sampling edge, inside the dead zone, as after the helper's acquisition. The pfd, dead zone and helper pump run throughout, and slip_clr falls 0.5 ns before the first sampling edge.

The bench prints two counts that project rows hold at 0 at every corner. helper_pulses counts the rising edges of upz and dnz, the pulses that pass the dead zone to the helper pump, after the divider's release in the settling run and both transistor runs. slip_flags counts the slip flags set after the clear in the same runs, with a flag still high as the clear ends counted too.

locked is 1 when the settling run is locked and both transistor runs hold exactly 24 ring cycles in every reference cycle with a correction of the right sign. There the ring cycles are counted between the ring edges nearest successive sampling edges, so a lock phase that passes the ring's crossing keeps its count. A run counts as locked when, over its last 20 reference cycles, every reference cycle holds exactly N ring cycles, the ring's phase at the sampling edges moves by less than 1 ps between the mean of the first five and of the last five of those cycles, and its spread over them stays under a quarter of a ring period. The correction is of the right sign when the gap between the two trajectories over the cycles both ran, 6 ps at the start, ends under 0.8 of it and falls on a fitted line. In CI on 321b2d5 the gap over ten cycles of both runs fell to 0.36 to 0.52 of its start by the fifth cycle, so the run below the lock phase now stops there. spur_dbc and dj_pp_ps come from the output's rising edges over the last six reference cycles of the ten-cycle run, at 50 time steps a ring cycle, and power_mw is the mean supply power of the analog blocks over the same cycles. They are deterministic, and the runs give no random jitter. step_error_pct is printed twice, each under a comment naming its run, and signoff judges both. The first is the largest difference between the settling run's phase trajectory and the model's from the same start, as a share of the measured step. That run's ring is fitted to the same probes as the model's, so an error in Kvco reaches both sides of it (failure note Model agreement read against its own ring). The second comes from the two transistor runs. The model predicts each from its own first sampling edge, with the ring's phase there, vctrl averaged over the ring period before it and vc1, and the figure is the largest difference between the model's gap between the two runs and the measured gap over the cycles both ran, as a share of the first measured gap. The gap cancels the drift that the two runs share. By hand at tt on 4a74b8b the two figures were 10.90% and 3.39%. The same code on the kept raw files of the CI run on fdcc9fe, read without running ngspice, gives 9.29% and 9.91% at ss and 7.19% and 8.36% at ff.

| loop bench | tt | ss | ff |
| --- | --- | --- | --- |
| band, lock voltage, local Kvco | 9, 0.416 V, 2.48 GHz/V | 13, 0.343 V, 2.88 GHz/V | 7, 0.341 V, 5.05 GHz/V |
| trim code and pulse for 420 ps GHz/V on the logic's Kvco | 8, 152.6 ps | 7, 142.5 ps | 3, 73.4 ps |
| settling run's cycles, measured step and settled phase | 34, 12.7 ps, 9.8 ps | 35, 9.8 ps, 16.9 ps | 53, 12.2 ps, 7.3 ps |
| drift and spread over the last 20 cycles | 0.30 ps, 0.51 ps | 0.08 ps, 0.37 ps | 0.59 ps, 0.75 ps |
| pre-roll: ring off 6 GHz, and vctrl moved | -21 ppm | -4 ppm after -1.03 mV | +8 ppm |
| phase over the ten cycles from 3 ps above | 13.9 to 8.2 ps | 21.1 to 12.3 ps | 11.4 to 5.4 ps |
| divider's first edge after the first sampling edge | 90 ps | 110 ps | 74 ps |
| gap of the two runs, first to sixth cycle, measured and model | 6.1 to 2.3 ps, 6.1 to 1.7 ps | 6.0 to 2.7 ps, 6.0 to 2.3 ps | 6.2 to 1.8 ps, 6.2 to 1.2 ps |
| helper pulses and slip flags in any run after release and clear | 0, 0 | 0, 0 | 0, 0 |
| CPU minutes: probes, settling run, ten cycles, five cycles | 2.7, 3.9, 3.8, 2.1 | 3.0, 3.9, 3.8, 2.1 | 2.9, 6.2, 4.4, 2.3 |

All figures in this table come from the CI run on commit 905533e. The whole top level holds 1,226 of the design's own transistors, 622 capacitors and the ring's 66 keepers, with the kit BUFx4 on the reference and the kit BUFx12f spine load. The deck of the runs in lock leaves out 112 code buffer transistors and 216 of the counter's, and the settling deck holds the pfd, dead zone, helper pump and slip detector with the sampler, pulser, gmpump, preset and replica in transistors. Against the CI run on 5d25eda, where the runs in lock held the divider and pfd in reset on the whole top level, the settling run fell from 6.2 to 3.9 CPU minutes at tt, the ten cycles from 5.4 to 3.8 and the five cycles from 2.9 to 2.1. An event-driven (XSPICE) divider and 32 steps a ring cycle were tried first and each stopped the ff run with a time step too small (failure note Behavioural divider stalled the settling deck).

The transistor runs take 50 time steps a ring cycle, fewer than the 200 that notes on jitter ask for. The loop bench with --steps 200 on the runs in transistors, by hand at tt, ss and ff on 30a4ccb, gave spur -66.0, -65.3 and -67.0 dBc and deterministic jitter 0.48, 0.73 and 0.39 ps, against -65.6, -66.1 and -67.8 dBc and 0.50, 0.73 and 0.64 ps at 50 steps in CI. At 50 steps the jitter is at or above the figure at 200 steps and the spur within 0.8 dB of it, so the rows are read at 50 steps, which the budget holds. The ten cycles took 11.4, 11.2 and 11.6 CPU minutes at 200 steps. The ring runs about 0.1% faster at 50 steps than at 200, which the pre-roll's move of vctrl takes up (3.7 mV at tt), so a run at more steps must repeat the pre-roll at its own step.

`make loop-full` runs the whole closed loop in transistors at tt from the lock state of the ten-cycle runs (the pre-roll, the divider released into the dead zone and slip_clr falling before the lock window), with the settling run's 10 ps step on its first sampling edge. On 430bb3b it ran 34 cycles, and on 30a4ccb 46 (the model's count and 12 more), in 16.8 and 21.5 CPU minutes. Neither passed the lock test. Over the last 20 cycles the phase drifted 1.02 and 1.08 ps against the 1 ps bound, rising 0.05 to 0.08 ps a cycle on the slow tail of the filter's zero, with every reference cycle at 24 ring cycles, no helper pulse and no slip flag (spur -66.7 dBc, deterministic jitter 0.23 ps, 2.54 mW and step_error_pct 7.2 on the longer run). A run long enough for the tail would pass 30 CPU minutes, so `make loop-full` now chains two segments of 46 cycles, the second starting from the first's end state (every node that .ic takes, vctrl averaged over the last ring period) at the first's last phase, after a pre-roll of its own that may not move its start. On 7c2904e (`make loop-full`, by hand) the first segment repeated the earlier figures, 24 ring cycles in every reference cycle, phase from 22.31 ps down to 8.13 ps in cycle 17 and up to 10.00 ps at cycle 46, drift 1.133 ps over its last 20 cycles, not locked. Its rise slowed from 0.10 to 0.04 ps a cycle over cycles 30 to 46. That segment, which saves every node for the next, took about 31.5 CPU minutes, over the 30 allowed. The second segment had not ended when this was written.

`make kick` runs ten cycles in lock from the lean ring's state for each charge in KICKS (default -40, -10, 10 and 40 fC) at CORNER, pushed into vctrl over 100 ps in the middle of the third cycle (review row R9). The kicks share one pre-roll and then run side by side, WORKERS at a time (at most 3), each in a folder of its own. Each prints the ring cycles it gained or lost against 24 a reference cycle (kick_ring_slips) and the slip flags set after the clear (kick_slip_flags). A kick that slips a ring cycle must set the flag, and one that does not should leave it clear. The 10 fC kick moves the phase by 35 to 50 ps and the 40 fC kick slips one cycle, so the pair shows both sides of a slip. The runs below are by hand on 7c2904e with `make kick CORNER=... WORKERS=2`, all from the schematic.

| Corner | Kick (fC) | Ring slips | Slip flag | Phase after the kick (ps) | CPU minutes |
| --- | --- | --- | --- | --- | --- |
| ss | -40 | 1 | set in cycle 4 | 15.8 to -47.1, then -74.8 at the end | 4.71 |
| ss | -10 | 0 | set in cycle 4 | 15.8 to -36.5 | 4.67 |
| ss | +10 | 0 | set in cycle 5 | 15.8 to 59.0 | 4.92 |
| ss | +40 | 1 | set in cycle 4 | 15.8 to 63.5, then 67.8 at the end | 4.94 |
| ff | -40 | 1 | set in cycle 5 | 8.6 to 80.3, then -2.1 at the end, one helper pulse up | 6.36 |
| ff | -10 | 0 | set in cycle 4 | 8.6 to -52.4 | 6.34 |
| ff | +10 | 0 | set in cycle 4 | 8.6 to 69.0 | 6.18 |
| ff | +40 | 2 | set in cycle 4 | 8.6 to -53.7, a second slip in cycle 5, -69.7 at the end, one helper pulse down | 6.19 |

At ss and ff every slip set the flag, and the 10 fC kicks of both signs set it with no slip, as the comparators sit at about half the held difference's peak, some 12 ps from the lock phase, and the kick's charge on the filter's integrating capacitor holds the phase 35 to 45 ps off for the rest of the run. No kick small enough to leave the flag clear was run. The ss process took 23.1 CPU minutes and 12.5 minutes of wall time with its probes, and the ff process 29.7 and 15.9, on the 8-core machine shared with other runs. tt was not run. An earlier run of 20 fC at tt, by hand on the working tree after 5d25eda, kept 24 ring cycles in every reference cycle, moved the phase from 10.7 to 33.3 and 60.6 ps over the next two cycles, and set the slip flag in the fourth cycle with no helper pulse (3.7 CPU minutes).

## Model and logic

The model bench (drisa/modelbench.py) runs once a corner under signoff. Its probes run on the same lean deck as the loop bench's: every band at vmid, seven levels from 0.20 to 0.50 V in the two bands nearest N = 16 and N = 24 (the other bands take that shape, scaled to their own vmid), the pulser alone at six width codes and three oscillator codes, the loop bench's lock wave, pump and held probes, and the fllpump, deadzone and slipdet decks. From these it writes the plant parameter set, the analog loop as the logic sees it. At each N from 16 to 24 a cold start of the logic's RTL against that plant, in Icarus through cocotb, gives the band and trim, and drisa/model.py gives bw_mhz and pm_deg from the exact discrete loop with the ring's local slope at the lock voltage. The same loop at loop gain x0.77 and x1.27 is printed under names no row judges. Cold starts at N = 16, 20 and 24, and at N = 16 and 24 with the lock point stepped over one ring period in eight steps, give lock_time_us. A jitter run for review row R7 takes the plant's state at the end of the sweep's cold start at N = 16 with the divider's edge half a ring period from the reference's, moves every clks edge by Gaussian jitter of 1.5 ps rms from a fixed seed, independent from cycle to cycle, for 12,500 reference cycles (50 us), and prints jitter_run_slips, the slip flags set after the clear, with the rms measured on the run's edges and the least margins against the slip threshold and the dead zone. analog_area_um2 counts fins at the kit inverter's density and the explicit capacitors as MOS gates. rj_rms_ps is an estimate (drisa/noise.py): the ring's sensitivity from 40 small charge kicks in one transient, device noise from .noise at 16 points of the cycle, the sampler's and gmpump's noise from .noise and the resistor's from 4kTR, each taken to the output through the model's loop gain and integrated from 1 to 100 MHz. The kit's model cards set no flicker parameters, so BSIM-CMG's default flicker stands in them.

The control logic drisa_ctrl (rtl/drisa_ctrl.sv) presets the filter and searches the band by counting ring edges. It then counts the ring at three of five preset taps (5/14 to 9/14 of vdd), the side and third taps chosen towards the target count, and the pulser's delay as an oscillator at two codes. From these it sets the trim so that the modelled pulse width times the local Kvco at the target count meets one target at every band, 420 ps GHz/V, set with modelbench.centre on the model bench's saved inputs at wscale 1 and 2 (failure note Trim target that followed the band). drisa/trim.py holds the same rule bit for bit, with its constants read from the RTL. The logic lets the helper acquire alone for 256 cycles, then enables the sampling loop and opens the output after 64 clean cycles, within 1000 cycles (4 us) of the start. The document Control logic gives its ports, registers, sequence and rules. The logic bench (drisa/logicbench.py) closes the logic's loops around the plant in cocotb on Icarus with 29 cases on each corner plant, one of which drives counts straight into the logic and compares its trim with drisa/trim.py's, and runs the reset test. It uses the committed plant files in tests/cases, which `make plants` writes from the model bench's own probes at tt, ss and ff and, from its probes alone, at the six crossings (ss at -40 C at 0.665 and at 0.735 V, ss with R and C x0.8, ff at 125 C at 0.735 and 0.665 V, and ff with R and C x1.2), each file naming its command and commit. On each crossing plant the bench runs a cold start at every N from 16 to 24, and the project's row crossing_calibration holds the number that do not lock at 0. At the band and trim that each of these starts keeps, it gives the bandwidth and phase margin of drisa/model.py's exact sampled loop, which the rows crossing_bandwidth and crossing_phase_margin hold at the supply and temperature crossings and passives_bandwidth and passives_phase_margin at the crossings of the passives. make plants last wrote the corner plants and five crossing plants on 53d13b8 and the plant of ss at 0.735 V and -40 C on 85e4ba1's circuits. In .ci/run on a clean clone of f30617e the logic bench passed 87 cases of 87 on the corner plants, locked all 45 crossing cold starts and gave no unknown output, and by hand on 130a50b it locked all 54. When DRISA_PLANTS names a folder, the logic bench and the unit tests read the plant files from it instead.

## Bring-up library

The C library in bringup/ brings a part up from software. It programs N, band and trim through drisa_ctrl's registers and reads STATUS and GAIN, and it reaches the registers only through a read and a write function that the caller passes in a struct drisa_bus with a context pointer, each returning 0 when the access is done. `make bringup` builds it with gcc into build/bringup/libdrisa.so. Every call returns a code that drisa_error_name names, and a call refused for its arguments touches no register. The wait for lock takes a count of STATUS reads, never a time, and reports a failed band search, trim or sampling loop as band_fail, trim_fail or lock_fail, never as a lock. The logic bench loads the library through ctypes (drisa/bringup.py) and drives it against the plant, and the document Control logic gives its return codes and cases.

| function | arguments | returns | what it does |
| --- | --- | --- | --- |
| drisa_set_n | bus, n | ok, bad_n, n_refused, readback, register, bus, argument | refuses n outside 16 to 24, else writes NDIV, then reads STATUS, whose bad_n must be clear, and NDIV, which must read n |
| drisa_get_n | bus, &n | ok, register, bus, argument | reads NDIV, the N that the next start applies |
| drisa_start | bus, relock | ok, bus, argument | writes start (and relock) to CTRL, which runs the whole calibration |
| drisa_start_manual | bus, band, trim, relock | ok, bus, argument | refuses a band above 15 or a trim above 31, else writes BAND and TRIM and then start and manual (and relock) to CTRL |
| drisa_wait_lock | bus, reads, &status | ok, band_fail, trim_fail, lost, idle, timeout, register, bus, argument | reads STATUS at most reads times, returning at the first read that shows locked, a failure or no running sequence; status (may be null) gets the last read |
| drisa_lock | bus, n, relock, reads, &status | any code of drisa_set_n or drisa_wait_lock | drisa_set_n, drisa_start and drisa_wait_lock |
| drisa_read_status | bus, &status | ok, register, bus, argument | reads STATUS |
| drisa_read_band_trim | bus, &band, &trim | ok, register, bus, argument | reads the band and trim in use |
| drisa_read_gain | bus, &gain | ok, bus, argument | reads GAIN |
| drisa_clear_lost | bus | ok, bus, argument | writes 1 to lost in STATUS |
| drisa_error_name | code | string | the code's name, "unknown" for any other value |

## Logic layout

drisa_ctrl goes through the kit's stock OpenROAD-flow-scripts flow on asap7, run by flow/run.sh with flow/config.mk and flow/constraint.sdc and nothing more. It uses the LVT cells, synthesises at the slow corner, repairs at the slow and fast Liberty corners and places at 50% utilisation. The flow bench (drisa/flowbench.py, `make flow`) runs it in its own run folder, then times the routed layout with its extracted parasitics at the slow Liberty (SS, 0.63 V, 100 C) and the fast Liberty (FF, 0.77 V, 25 C) with a derate of 0.95 early and 1.05 late. It prints each corner's worst setup and hold slack, the detailed router's violations and the core area. The document Control logic, section Layout, gives the constraints. The kit's Liberty stops at those two corners, so no view covers -40 C.

| routed logic, `signoff sim signoff/drisa.toml flow` on 5782dde | limit | slow | fast |
| --- | --- | --- | --- |
| worst setup slack | at least 0 | 1.800 ns | 2.696 ns |
| worst hold slack | at least 0 | 72.7 ps | 35.4 ps |
| violations after detailed routing | 0 | 0 | |
| core area (reported, not bound) | | 1581.7 um2, 862 um2 of cells | |

That run took 24.4 CPU minutes and 9.2 minutes of wall time on four threads of the 8-core machine with other benches beside it.

## Faults

Four [[fault]] entries in signoff/drisa.toml each plant a slip that a designer could make. signoff applies each patch in tests/faults to a copy of the project and reruns the row that must then fail at every corner it names. Each was run by hand on a patched copy of the tree before it was entered.

| fault | slip | caught by | run on the patched copy |
| --- | --- | --- | --- |
| gmpump_degeneration | the gmpump's degeneration resistor at 130 kOhm, twice its 65 kOhm, so the pump's gm falls by about a third, which the trim does not see | bandwidth (model) | model bench on 7791d98: pump gm 12.78 against 19.92 uS at ss, bandwidth 5.92 to 7.02 MHz at ss, 6.84 to 8.12 MHz at tt and 7.97 to 8.76 MHz at ff |
| deadzone_stage_pull_down | the dead zone's delay stages pull down through four fins, not two | dead_zone_up (schematic) | deadzone bench on 7791d98: 178.7 ps at tt, 222.2 ps at ss and 150.3 ps at ff, against at least 200 ps |
| ndiv_least_refused | the NDIV range check compares with 16 strictly, so N = 16 is refused | logic_bench (RTL) | logic bench on 7791d98 before the bring-up cases: four failures, cold_n16, band_low_0.3, band_low_0.7 and trim_grid |
| flow_period_unit | the clock period written as 4 in constraints that count ps | logic_setup (routed logic) | flow bench on 5782dde: setup slack -2.057 ns (slow) and -1.073 ns (fast), 0 routing violations, 33.5 CPU minutes and 13.0 minutes |

A first dead-zone fault, one fin in place of two, made the dead zone longer than the bench's 450 ps probe pulse, so the bench gave no figure there (failure note Dead-zone fault gave no figure for its bench), and a first layout fault, the fast corner given the slow Liberty, left every row met, so neither is entered.

## Margins

Nothing analog is drawn on ASAP7, so doubled wire loads stand in for layout. `make wireload` reruns the ring, model and loop benches at every corner with wscale = 2 and writes doc/wireload.md, which sets each binding row's worst figure and margin against the same benches at wscale = 1. Its run on 883dfbc, set against the CI run on 863b249 (the tree between them changed only in documents and the pending list), met every row with a figure at every corner at wscale 2. The bandwidth at wscale 2 was 12.98 to 14.45 MHz at tt, 8.48 to 9.28 MHz at ss and 12.90 to 14.49 MHz at ff (model), with 0.48 MHz of margin at ss and 0.51 MHz at ff. The loop locked at every corner with spur at most -56.19 dBc and deterministic jitter at most 1.23 ps, and the top band at ss was 6.93 GHz. An earlier run on 4ff9583, under the band-following trim, had printed 15.87 MHz at tt.

`make crossings` runs each block's shortest bench and the ring bench at the crossings that the specification's ranges allow (ss at 0.665 V and -40 C, ff at 0.665 V and 125 C, ss with passives x0.8 and ff with passives x1.2) and at plain ss and ff, and writes doc/crossings.md. Its run on f30617e, the design with the pulser's present delay cell, found every block working at every crossing, with every project row and ring row met, in 183.6 CPU minutes. It judges the preset's five levels and its gain-step settling within the 64 ns before each count. The three ss runs ran a second time with `--only`, as their ring benches had passed the 20-minute time-out while .ci/run shared the cores, and the generator names that tree as having uncommitted changes, which were doc/crossings.md as the first run wrote it. The pulser bench takes vbn from the replica as the top level wires it. The pulser's longest pulse was 364.2 ps at ss with passives x0.8 and 472.8 ps at ff, 0.665 V and 125 C, against the project's 330 ps. The tightest figures otherwise are the preset's gain-step settling, 58.6 ns at ss and 58.1 ns at ss, 0.665 V and -40 C against 64 ns, and the ring's least local Kvco ratio, 0.121 at slow and cold, which stays on signoff/pending under ring_kvco_ends. signoff sim refuses rscale, cscale and wscale as --at for decks that use them only in their cells, so the passive crossings run as corners of their own (crossings_passives on signoff/pending).

The mismatch bench (drisa/mismatchbench.py) runs at tt, each seed in its own run folder. Each device gets a threshold offset (delvtrand) of 12 mV times the square root of 2 over its fins, drawn from a fixed seed. Each seed's overlap comes from the lean ring deck, its lock voltage, trim and lock phase from the loop bench's probes in its own run, and its spur, jitter and slip flags from ten reference cycles of the top level in transistors started in lock at N = 24, in the same lock state as the loop bench's ten cycles (divider released into the dead zone, pfd and helper running, slip_clr falling 0.5 ns before the first sampling edge) after the same pre-roll. A seed whose first cycle runs 1 MHz or more off fails. CI runs seeds 1 to 4 whole, four at once, in 8.8 to 9.2 CPU minutes a seed (ring 2.2, probes 2.2, pre-roll 0.4 to 0.8, ten cycles 3.8 to 3.9 on 905533e). `make mismatch` runs seeds 1 to 10 the same way.

| seeds 1 to 4, tt, CI on 905533e | least | most | limit |
| --- | --- | --- | --- |
| overlap of adjacent bands | 64.9% | 68.1% | at least 20% |
| reference spur at 6 GHz | -67.8 dBc | -62.3 dBc | at most -32 dBc |
| deterministic jitter | 0.22 ps | 0.30 ps | at most 3 ps |
| slip flags after the clear | 0 (seeds 1 and 3) | 1 (seeds 2 and 4) | 0 in every seed (project row) |
| first cycle off 6 GHz | -0.67 MHz | -0.40 MHz | within 1 MHz |

`make mismatch` on ac78bfd ran seeds 1 to 10 in 97.5 CPU minutes and 31 minutes of wall time, four at a time. Every seed kept 24 ring cycles in each reference cycle, and five of the ten set the slip flag in lock, which is the mismatch slip row's miss (review row M7).

| seeds 1 to 10, tt, make mismatch on ac78bfd | least | most | limit |
| --- | --- | --- | --- |
| overlap of adjacent bands | 64.1% | 68.1% | at least 20% |
| reference spur at 6 GHz | -68.7 dBc | -62.3 dBc | at most -32 dBc |
| deterministic jitter | 0.22 ps | 0.35 ps | at most 3 ps |
| slip flags after the clear | 0 (seeds 1, 3, 6, 9, 10) | 1 (seeds 2, 4, 5, 7, 8) | 0 in every seed (project row) |
| first cycle off 6 GHz | -0.73 MHz | -0.40 MHz | within 1 MHz |

## CI time

.ci/run prints its own CPU time at the end of its log, the user and system time of the shell and of everything it ran. signoff runs the benches side by side, one core token each, in the order of the rows that read them (the specification's rows first, then the project's), and then the four faults side by side with two tokens each, each rerunning its row's bench at every corner the row names.

.ci/run on a clean clone of f30617e, with an empty HOME on the same 8-core machine, took 58.4 minutes of wall time and 347.1 CPU minutes, the checks 41.5 minutes and the faults 16.5, with make crossings running beside it at nice 19 on the same cores, so neither figure is a time of CI alone. .ci/run on a clean clone of c0d923f, with the same circuits and logic and the crossing bandwidth rows, took 45.1 minutes and 289.7 CPU minutes with nothing else running, the checks 33.6 minutes and the faults 11.2, and ended SIGNOFF OPEN with every failure on signoff/pending and 810 unit tests passed. .ci/run on a clean clone of 405ac8b, whose circuits are those of f30617e, took 50.0 minutes and 326.6 CPU minutes with nothing else running, the checks 37.6 minutes and the faults 12.0, and ended SIGNOFF OPEN with every failure on signoff/pending and 802 unit tests passed. .ci/run on a clean clone of 1f3c6ed, with an empty HOME on the 8-core machine of these sessions and nothing else running, took 37.6 minutes of wall time and 216.1 CPU minutes: the checks 21.4 minutes and the faults 15.9. signoff run --release on 263b2c2 took 43.5 minutes and 248.1 CPU minutes on the same machine. The table gives the parts of the run on 1f3c6ed that bear on the schedule, and the benches print their own CPU time.

| part of the run on 1f3c6ed | CPU minutes | ended after, minutes of wall time |
| --- | --- | --- |
| loop bench at tt, ss, ff | about 17 to 21 a corner | 12.3, 12.6, 15.9 |
| mismatch bench, four seeds | 39.6 | 13.8 |
| model bench at tt, ss, ff, one worker at nice 10 | 7.4, 7.8, 7.4 | 17.8, 18.2, 20.4 |
| flow bench, every core at nice 10 | 29.2 | 21.4 |
| logic bench, tt plant | 0.7 | 5.9 |
| faults, of which the gmpump fault's model bench ran its three corners two at a time | | 15.9 |

Since that run, the model bench runs its probes on three workers at full priority, and a corner took 3.4 minutes of wall time and 6.6 CPU minutes on its own (signoff sim model at tt on ecf466d's configuration), so its corners end early in the checks and in the gmpump fault. Three parts were added. The logic bench runs on three plants (169 CPU seconds), the slip model runs at each corner (about 0.8 CPU minutes a corner), and the slip clear bench runs 42 transient cases a corner in one ngspice run each. The slip clear bench at eight clear cycles is the longest single-threaded run added, and its row comes first of the project's rows so that it starts soon after the flow. CI is over its 30-minute aim (ci_time on signoff/pending).

Machines differ by over 2 times. Each bench's time-out holds its wall time in the run on 1f3c6ed, or its own run where it is new, times 2.5: loop 50 minutes (15.9 measured), mismatch 60 (10.8), flow 60 (15.4), model 40 (3.4 alone, up to 9 with benches beside it), ring 20 (3.0), logic 20 (2.9 for one plant, 3 for three on one core), slip model 10 and the slip clear bench 60 (21.0 minutes for its three corners side by side on 8faea77, 61.7 CPU minutes, with other runs on the machine).

## Devices

Every device of circuits/ and of the benches carries junction areas and perimeters (asej, adej, psej and pdej) from one rule, which drisa/junctions.py writes into the device lines and which a unit test checks on every line. Kit cells keep the kit's netlists, which carry none. The rule takes the fin pitch (27 nm), the gate pitch (54 nm) and gate width (20 nm), and the active extension past the last gate (25 nm) from the ASAP7 design rule manual, sections 3.3 FIN design rules, 3.4 GATE design rules and 3.5 ACTIVE design rules. A device of up to 16 fins is one finger, and a wider one is folded into an even number of fingers of at most 16 fins with the drains inside, as a wide device is drawn.

| diffusion | length | area | perimeter |
| --- | --- | --- | --- |
| between two gates | 34 nm | 34 nm x W | 2 x 34 nm |
| at an end of the row | 25 nm | 25 nm x W | 2 x 25 nm + W |

W is the fins of a finger times 27 nm. A folded device's drain takes its n/2 inner diffusions, and its source the rest with both ends. The rule departs from the planar convention of the first trial, which gave every diffusion one edge across all of a device's fins and drew no device folded, because a diffusion between two gates has gates on both of its sides. The design leans on that. On the ring as sized now, the ring bench by hand at ss gives the top band at 0.50 V as 7.15 GHz with the rule and 4.38 GHz with the planar convention (`make junction-trial` by hand on the tree of d01bc07, whose ring, replica, sampler, filter and preset are those of 9986146).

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
| s0, s1, s2 | in | preset, s2 s1 s0: 001 5/14 (vlo), 010 6/14, 011 7/14 (vmid), 100 8/14, 101 9/14 (vhi) of vdd; 000, 110 and 111 released |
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
| make bringup | the C bring-up library, build/bringup/libdrisa.so |
| make flow | the stock OpenROAD flow of drisa_ctrl and its timing at the slow and fast corners, into build/flow |
| make test | unit tests beside signoff on every configuration |
| make blocks | every block bench at CORNER |
| make deadzone | dead-zone bench |
| make loop-full | the whole transistor closed loop at tt from the lock state, outside CI |
| make kick | ten cycles in lock at CORNER for each kick in KICKS into vctrl (review row R9), outside CI |
| make mismatch | mismatch bench, ten seeds at tt, four at a time |
| make wireload | ring, model and loop at wscale = 2, doc/wireload.md |
| make crossings | block benches at the crossings, doc/crossings.md |
| make plots | the flow, then the committed plots, each from its own run |
| make plants | model bench at tt, ss and ff, and its probes alone at the six crossings, writing the logic bench's plant files |
| make junction-trial | ring bench at ss with the planar junction convention |

The project needs `signoff`, the sign-off tool installed on this machine, together with ngspice, Icarus Verilog, gcc, the ASAP7 kit under PDK_ROOT and OpenROAD-flow-scripts under FLOW_HOME with OpenROAD, Yosys and KLayout. Only the last line SIGNOFF PASS of `signoff run` counts as signed off. SIGNOFF OPEN means every failure stands in signoff/pending, which lists every row that is not met and every part of the specification not built yet.

The plots in doc/plots are written only by `make plots`. tuning_tt.png is written by drisa/ringbench.py from the ring bench at tt, lock_tt.png by drisa/loopbench.py from the settling run at tt, with the model's trajectory from the same start, phase_noise_tt.png by drisa/noise.py from the random-jitter estimate at tt, and logic_routed_asap7.png by KLayout (drisa/routedplot.py) from the flow's routed GDS. The committed ones come from make plots' own commands, each run by hand on a tree whose circuits and RTL are those of the design as it stands: the lock transient on 7791d98, the phase noise on ee30ae2, the tuning curves on 12bc3d4 and the routed logic from `signoff sim signoff/drisa.toml flow` on 5782dde.

## Files

| folder | contents |
| --- | --- |
| circuits | one subcircuit a block, and the top level drisa.sp |
| benches | block benches, and behavioural views of the blocks |
| drisa | bench scripts, measurements, the loop model, the plant and the noise estimate (Python) |
| rtl | the control logic drisa_ctrl (SystemVerilog) |
| bringup | the C bring-up library |
| flow | the logic's flow configuration, constraints and the script that runs the stock flow |
| signoff | configuration, the locked limits and the pending list |
| doc | datasheet, design review, control logic rules, failure notes and plots |
| tests | unit tests of the measurements, model, bench arithmetic, flow reports and bring-up library, the logic's cocotb cases and reset test, the plant files and the faults that signoff plants |
