# DRISA datasheet

DRISA is a sub-sampling ring PLL on ASAP7 that multiplies a 250 MHz reference by N = 16 to 24 and clocks an accelerator's core clock spine at 4.0 to 6.0 GHz in steps of 250 MHz. A three-stage pseudo-differential current-starved ring with a 16-band switched MOS-capacitor bank is locked by sampling its anti-phase outputs on each rising reference edge. The held difference drives a transconductance pump through a short trimmed pulse into a series RC filter with a shunt capacitor, so no divider sits in the locked path. A frequency-locked helper (divide-by-2, programmable divider, tri-state PFD, dead zone and a plain pump) pulls the ring to N times the reference and falls silent inside its dead zone, while the divider and PFD keep running to watch for a loss of lock. The control logic drisa_ctrl finds the band, measures the ring's local gain and the pulser's delay, trims the pulse width, lets the helper acquire alone, and opens the output to the spine once the sampling loop has run 64 reference cycles without a slip.

The analog blocks are hand-written SPICE on the kit's low-threshold FinFETs, simulated with junction areas and perimeters on every device and a wire load on every net. The logic is SystemVerilog, placed and routed by the kit's stock OpenROAD flow. Nothing analog is drawn, so every analog figure comes from the schematic or from the loop model fitted to it.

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

## Operating conditions

| quantity | value |
| --- | --- |
| supply vdd and vddl | 0.70 V, 5% either way |
| junction temperature | -40 to 125 C |
| reference | 250 MHz, through the reference buffer (a kit BUFx4 with 20 ps edges at its input) |
| output | N x 250 MHz for N = 16 to 24, 4.0 to 6.0 GHz |
| output load | clock spine input, a kit BUFx12f with 3 fF of wire |
| logic clock | clks, the sharpened reference at 250 MHz |
| process corners signed off | tt (0.70 V, 25 C), ss (0.665 V, 125 C, R and C x1.2), ff (0.735 V, -40 C, R and C x0.8) |

The calibration sets band and trim at the temperature and supply of its start. A later move of temperature or supply can take N x 250 MHz beyond the band's reach within the loop's control range of 0.20 to 0.50 V, for example a part calibrated at 25 C and heated to 125 C at some N, and the loop then loses lock, closes oe and relocks. No project run has measured the drift of temperature or supply that one calibration holds, so none is given.

## Ports

The analog top level is the subcircuit drisa (circuits/drisa.sp). Codes reach the blocks through buffers, and the reference enters through the kit BUFx4 on vddl.

| port | direction | function |
| --- | --- | --- |
| vdd, vddl, vss | supply | analog blocks, reference and code buffers, ground |
| ref | in | 250 MHz reference |
| rstn | in | divider and PFD reset, low active |
| ndiv0 to ndiv4 | in | division ratio N, 16 to 24 |
| b0 to b3 | in | ring band, a higher code for a higher frequency |
| t0 to t4 | in | pulser trim, a wider pulse for a higher code |
| s0, s1, s2 | in | preset: 001, 010, 011, 100 and 101 hold vctrl and vc1 at 5/14 to 9/14 of vdd, other codes release them |
| fll_en, dz_en, sspd_en | in | helper pump, dead zone and sampling pump enables |
| osc | in | the pulser's delay cell as an oscillator for the counter |
| cnt_gate, cnt_sel, cnt_clr | in | counter gate, source (ring or pulser oscillator) and clear |
| slip_clr | in | clears the slip flag |
| oe | in | output enable, retimed on the ring clock |
| bias_en | in | replica and bias enable |
| out | out | clock to the spine |
| slip | out | sticky slip flag |
| q0 to q11 | out | counter value, read while cnt_gate is low |

drisa_ctrl (rtl/drisa_ctrl.sv) drives every code input above from a flip-flop and reads slip through a two-flop synchroniser. Its register bus is synchronous to clks.

| port | direction | width | function |
| --- | --- | --- | --- |
| clks | in | 1 | clock, 250 MHz |
| rst_n | in | 1 | reset, low active, asserted asynchronously and released on clks |
| addr | in | 3 | register address |
| wdata | in | 8 | write data |
| we | in | 1 | write strobe, sampled on clks |
| re | in | 1 | read strobe, rdata follows on the next clks edge |
| rdata | out | 8 | read data, held between reads |

## Registers

| address | register | bits | access | reset |
| --- | --- | --- | --- | --- |
| 0 | CTRL | 0 start, 1 relock, 2 manual | start is a write strobe and reads 0, manual is stored at every write, relock only at a write without start | 0x02, relock on |
| 1 | NDIV | 4:0 N | read and write, a write outside 16 to 24 is refused and keeps the old N | 24 |
| 2 | BAND | 3:0 band | writes go to a shadow, reads give the band in use | 8 |
| 3 | TRIM | 4:0 trim | writes go to a shadow, reads give the trim in use | 16 |
| 4 | STATUS | 0 busy, 1 locked, 2 lost, 3 band_fail, 4 trim_fail, 5 bad_n, 6 lock_fail | read, write 1 to clear lost and bad_n | 0 |
| 5 | GAIN | 7:0 | read only, the ring edges over 100 mV of preset in 64 reference cycles, held at 255 | 0 |

A written N, band or trim takes effect only when start is written, so a write while locked never disturbs the running clock. Start closes oe at once and runs the sequence. The sequence locks 811 to 1000 reference cycles (3.24 to 4.0 us) after the start write, and in manual mode, which skips the band search, gain, delay and trim steps, 363 cycles after it. A band or trim failure ends the sequence with busy clear, the failure bit set, oe closed and every loop control off. A second failed sampling step after a calibration ends it the same way with lock_fail, 1520 cycles after start when no sampling step locks. A slip while locked closes oe and sets lost. Relock is on from reset: it keeps the band, measures the gain and the pulser again, sets a new trim and runs the helper and sampling steps, 691 to 880 cycles from the slip to the lock, and runs the whole calibration if that fails. The slip clear lasts eight cycles, so that the slip detector's averages are seeded. The document Control logic gives the sequence and its rules.

The C bring-up library (bringup/) programs N, band and trim through these registers and reads STATUS and GAIN through a read and a write function that the caller provides. The README's section Bring-up library lists its calls.

## Results

Each figure names its run, and its source is the schematic (transistors, no layout), the loop model fitted to block benches at the same corner, the RTL, or the routed logic. The specification's limits are in signoff/drisa.limits.toml.

The tables give the figures of .ci/run on a clean clone of f30617e, whose circuits and logic are those of this datasheet. A range is over the values that a bench prints at that corner (nine N for the model's rows, both transistor runs for the model agreement, the cold starts and the offset sweep for the lock time, four seeds for mismatch, and the slow and fast Liberty for the logic's slack). The transistor runs are noiseless, so their jitter is deterministic jitter, and the random jitter is an estimate.

| row | limit | tt | ss | ff | bench | source |
| --- | --- | --- | --- | --- | --- | --- |
| lowest band at 0.20 V | at most 4.0 GHz | 2.858 GHz | 2.352 GHz | 3.347 GHz | ring | schematic |
| highest band at 0.50 V | at least 6.0 GHz | 9.179 GHz | 7.151 GHz | 11.438 GHz | ring | schematic |
| least overlap of adjacent bands | at least 20% of a step | 66.3% | 54.5% | 77.0% | ring | schematic |
| closed loop locks from a phase step | locked | yes | yes | yes | loop, settling run and ten transistor cycles in lock | schematic |
| reference spur at 6 GHz | at most -32 dBc | -65.12 dBc | -65.98 dBc | -73.84 dBc | loop, ten transistor cycles | schematic |
| deterministic jitter at 6 GHz | at most 3 ps peak to peak | 0.49 ps | 0.71 ps | 0.25 ps | loop, ten transistor cycles | schematic |
| power of the analog blocks at 6 GHz | at most 13 mW at tt | 2.57 mW | | | loop, ten transistor cycles | schematic |
| model against transistors on a phase step | at most 20% of the step | 9.4 to 10.6% | 3.0 to 8.9% | 6.0 to 15.8% | loop against the model | schematic and model |
| closed-loop bandwidth after trim, N = 16 to 24, missed at ss and -40 C (project rows below) | 8 to 15 MHz | 11.64 to 14.05 MHz | 10.25 to 11.86 MHz | 9.75 to 13.92 MHz | model | model |
| phase margin after trim, N = 16 to 24 | at least 55 deg | 67.74 to 68.47 deg | 66.99 to 67.99 deg | 65.92 to 67.53 deg | model | model |
| cold-start lock with band search and trim | at most 4 us | 3.24 to 3.41 us | 3.24 to 3.47 us | 3.24 to 3.42 us | model, with the RTL | model |
| random jitter, 1 to 100 MHz | at most 5 ps rms | 0.99 ps | 1.34 ps | 1.16 ps | model, ISF and .noise | model estimate |
| band overlap over four mismatch seeds | at least 20% | 65.1 to 67.6% | | | mismatch | schematic |
| spur over four mismatch seeds | at most -32 dBc | -68.6 to -60.7 dBc | | | mismatch | schematic |
| deterministic jitter over four mismatch seeds | at most 3 ps | 0.17 to 0.33 ps | | | mismatch | schematic |
| logic bench failures and cases passed | 0, at least 8 | 0 and 87 over the tt, ss and ff plants | | | logic | RTL and model |
| unknown outputs after reset | 0 | 0 | | | logic, reset test | RTL |
| worst setup slack, slow and fast Liberty, 5% derate | at least 0 | 1.710 and 2.790 ns | | | flow | routed logic |
| worst hold slack, slow and fast Liberty, 5% derate | at least 0 | 75.0 and 36.9 ps | | | flow | routed logic |
| violations after detailed routing | 0 | 0 | | | flow | routed logic |

The project adds rows of its own from the design reviews. The rows marked open are not met and stand on signoff/pending.

| project row | limit | tt | ss | ff | bench | source |
| --- | --- | --- | --- | --- | --- | --- |
| dead zone less the PFD reset pulse, up and down | 200 to 400 ps | 286.7 and 286.3 ps | 347.4 and 347.1 ps | 247.0 and 246.7 ps | deadzone | schematic |
| longest trimmed pulse | at least 330 ps | 539.5 ps | 524.8 ps | 545.9 ps | pulser | schematic |
| cold starts that do not lock on the six crossing plants, N = 16 to 24 | 0 | 0 of 54, by hand on 130a50b | | | logic | RTL and model |
| bandwidth after the cold starts at ss, -40 C (0.665 and 0.735 V) and ff, 125 C (0.735 and 0.665 V) | 8 to 15 MHz | 9.44 to 16.47 MHz, 16.47 MHz at ss, 0.735 V, -40 C, N = 20, by hand on 130a50b (open) | | | logic | model |
| phase margin at the same crossings | at least 55 deg | 63.9 to 66.8 deg, by hand on 130a50b | | | logic | model |
| bandwidth after the cold starts at ss with R and C x0.8 and ff with R and C x1.2 | 8 to 15 MHz | 7.43 to 14.63 MHz, 7.43 MHz at ss with R and C x0.8, N = 19, by hand on 130a50b (open) | | | logic | model |
| phase margin at the same crossings | at least 55 deg | 62.7 to 67.1 deg, by hand on 130a50b | | | logic | model |
| helper pulses through the dead zone in lock | 0 | 0 | 0 | 0 | loop | schematic |
| slip flags after the clear in lock | 0 | 0 | 0 | 0 | loop | schematic |
| slip flags over four mismatch seeds in lock | 0 | 1, in seed 3 (open) | | | mismatch | schematic |
| slip flags in 50 us with 1.5 ps rms of reference jitter | 0 | 0 | 0 | 0 | model, jitter run | model |
| slip flags in the first two decisions after the logic's clear | 0 | 0 | 0 | 2, 7 of 42 cases (open) | slipdet clear | schematic |
| slip flags after the clear, held offsets -110 to +220 mV | 0 | 0 over the tt, ss and ff plants | | | slip model | model |
| model kicks of 10 to 40 fC slipping without a flag | 0 | 0 | | | slip model | model |
| model kicks of 10 to 40 fC flagging without a slip | 0 | 120 (40 on tt's plant, 32 on ss's, 48 on ff's, open) | | | slip model | model |
| model kicks unsettled after 300 cycles | 0 | 13, all on ff's plant (open) | | | slip model | model |
| flags in 50 us at 4 sigma of offset | 0 | 0 | 1, no lock point (open) | 0 | model | model |

The slip model runs once on the three plants, so its rows give one figure, the sum over the plants.

The logic's slack is timed at the kit's own Liberty corners, SS at 0.63 V and 100 C and FF at 0.77 V and 25 C, as no Liberty view covers -40 C.

## Stretch rows

| stretch row | goal | tt | ss | ff | source |
| --- | --- | --- | --- | --- | --- |
| reference spur at 6 GHz | at most -35 dBc | -65.12 dBc | -65.98 dBc | -73.84 dBc | schematic |
| random jitter, 1 to 100 MHz | at most 4 ps rms | 0.99 ps | 1.34 ps | 1.16 ps | model estimate |
| analog area, reported | | 1910 um2 | 2238 um2 | 1593 um2 | model estimate (fins at the kit inverter's density, capacitors as MOS gates at the corner) |
| logic core area, reported | | 1588.2 um2 | | | routed logic |

Both goals are met at every corner, in the run of the table above.

## Wire-load margins

No analog block is drawn on ASAP7, so doubled wire loads stand in for layout. `make wireload` reruns the ring, model and loop benches at every corner with wscale = 2. Its run on 883dfbc, against the CI run on 863b249, met every row with a figure at every corner (doc/wireload.md). They have the present trim rule and five-tap preset, but predate the transistor runs in the chip's lock state, the slip detector on the held average and the pulser's present delay cell, so the table gives the margins of that design and has not been rerun on the design as it stands.

| row | worst at wscale 1 | worst at wscale 2 | least margin at wscale 2 |
| --- | --- | --- | --- |
| highest band at 0.50 V, ss | 7.151 GHz | 6.931 GHz | 0.93 GHz above 6.0 GHz |
| reference spur, tt | -63.7 dBc | -56.2 dBc | 24.2 dB below -32 dBc |
| deterministic jitter, tt | 0.70 ps | 1.15 ps | 1.85 ps below 3 ps |
| bandwidth, tt and ff | 13.13 and 13.72 MHz | 14.45 and 14.49 MHz | 0.51 MHz below 15 MHz (ff) |
| bandwidth, ss | 9.36 MHz | 8.48 MHz | 0.48 MHz above 8 MHz |
| phase margin | 67.2 deg | 67.4 deg | 12.4 deg above 55 deg |
| lock time | 3.40 us | 3.38 us | 0.62 us below 4 us |
| random jitter (estimate) | 1.36 ps | 1.32 ps | 3.68 ps below 5 ps |

## Crossings

`make crossings` ran each block's shortest bench and the ring bench once on f30617e, the design as it stands, at the crossings that the specification's ranges allow: ss at 0.665 V and -40 C, ff at 0.665 V and 125 C, ss with passives x0.8 and ff with passives x1.2, beside the plain ss and ff corners (doc/crossings.md, schematic). The pulser bench takes vbn from the replica as the top level wires it, and the pulser's delay cell draws no current from it. Every block worked at every crossing, with every project row and ring row met. The pulser's longest pulse was 364.2 ps at ss with passives x0.8, the least of all, and 472.8 ps at ff, 0.665 V and 125 C, against the project's 330 ps. The tightest figures otherwise were the preset's gain-step settling, 58.6 ns at ss against the 64 ns of a window, and the ring's least local Kvco ratio, 0.121 of the chord at slow and cold, which stays open (ring_kvco_ends). On the plants of the five crossings, ff at 0.735 V and 125 C among them, the logic's cold start locked at every N from 16 to 24 (logic bench, row crossing_calibration, .ci/run on f30617e).

## Plots

Each plot is written only by `make plots`, whose commands made these on a tree whose circuits and RTL are the design as it stands.

![Ring tuning, 16 bands at tt](plots/tuning_tt.png)

The ring's 16 bands at tt from 0.20 to 0.50 V of vctrl, from the ring bench at tt on 12bc3d4 (schematic). The dashed lines mark 4.0 and 6.0 GHz.

![Lock transient at tt](plots/lock_tt.png)

The settling run of the loop bench at tt and N = 24 on 7791d98, with vctrl above and the phase error after a step below, beside the model's trajectory from the same start. The run has a behavioural ring and dividers fitted at the corner and every other block in transistors (schematic and model).

![Phase noise by source at tt](plots/phase_noise_tt.png)

The random-jitter estimate at tt and N = 24 on ee30ae2: each source's phase noise through the model's loop, from the ring's impulse sensitivity (40 charge kicks in one transient) and .noise on the ring, sampler and gmpump, with the resistor's 4kTR. The kit's model cards set no flicker parameters, so BSIM-CMG's default flicker stands in. It is an estimate, as ngspice's devices are silent in transient.

![Routed drisa_ctrl](plots/logic_routed_asap7.png)

drisa_ctrl as routed by the stock flow, drawn by KLayout from the flow's 6_final.gds of `signoff sim signoff/drisa.toml flow` on 5782dde, with the platform's layer properties (routed layout).

## Open items

Every row of the specification is met at the tt, ss and ff corners (section Results). The bandwidth is missed at ss and -40 C, where Kpd x gm x R, which the trim does not hold, is highest, and at ss with R and C x0.8, and three recorded attempts to mend the first were left out (failure note Bandwidth above 15 MHz at ss and -40 C). The items below stand open on signoff/pending with their figures.

| item | figure | why it is open |
| --- | --- | --- |
| bandwidth at ss and -40 C (crossing_bandwidth) | 16.47 MHz at 0.735 V and 15.72 MHz at 0.665 V, both at N = 20, logic bench by hand on 130a50b, model | the trim holds pulse width times Kvco, and Kpd x gm x R there is 1.00 to 1.16 times tt's; three recorded attempts were left out |
| bandwidth with the passives against the transistors (passives_bandwidth) | 7.43 to 8.07 MHz at ss with R and C x0.8, logic bench by hand on 130a50b, model | Kpd x gm x R falls to 0.053 there against 0.072 at ss |
| full transistor closed loop (loop_full) | phase drift over the last 20 cycles 1.02 ps (34 cycles, 430bb3b), 1.08 ps (46 cycles, 30a4ccb) and 1.133 ps (first of two chained 46-cycle segments, 7c2904e) against the lock test's 1 ps, schematic | three attempts missed on the filter zero's slow tail, and the chained run's second segment did not end |
| ring's local Kvco at the ends (ring_kvco_ends) | 0.33 (tt), 0.55 (ss) and 0.16 (ff) of the 0.25 to 0.45 V chord from 0.20 to 0.25 V, ring bench in CI on 9986146, schematic | the plan asks for 0.6 to 1.6, and the trim reads the slope at the lock voltage, so only a lock near an end sees it |
| loop gain held (loop_gain_hold) | Kpd x gm x R of 0.087 (tt), 0.074 (ss) and 0.099 (ff), model bench on fdcc9fe, and 0.053 to 0.110 over the corner and crossing plants of 130a50b, model | the sampler's gain and the pump's gm x R are neither measured nor held, and they set most of the bandwidth's spread between corners |
| pulse width origin (trim_width_origin) | fixed at 42 ps against 32.7 to 44.7 ps at the corners and 31.0 to 47.6 ps at the crossings, plants of make plants on 53d13b8, schematic | the origin is not measured at the corner |
| low trim codes at ff (trim_low_codes) | code 1 (50.1 ps) at N = 24, where half a code is 16% of the width and the bandwidth 9.75 MHz, model bench at ff, make plants on 53d13b8, model | a finer step at low codes is not built |
| gmpump offset (gmpump_offset) | a held offset of 48 to 57 mV systematic and about 55 mV sigma; at +220 mV the ss plant's bandwidth is 2.09 to 2.30 MHz, and at +275 mV ss has no lock point, model bench in .ci/run on f30617e, model | the pump's linear range ends inside 4 sigma of its offset |
| loop gain under offset (mismatch_loop_gain) | bandwidth 7.34 to 8.68 MHz (tt), 2.09 to 2.30 MHz (ss) and 6.66 to 9.08 MHz (ff) at +220 mV held, model bench of make plants on 53d13b8, model | below the specification's 8 MHz on a part at 3 sigma, which no row of the specification names |
| slip average tracking (slip_average_tracking) | thresholds of 134.8 and 200.4 mV at tt with a held offset of 60 mV against 167.0 mV at zero offset, slipdet bench on ff2b0a8, schematic | the bench that steps the held difference to a mismatch seed's offset through the sampling step is not built |
| kicks without a slip (kick_flags_unslipped) | flags without a slip for 40 (tt), 32 (ss) and 48 (ff) of 128 model kicks, every 10 fC kick among them, slip model on 8faea77, model; the same at ss and ff on transistors, make kick on 7c2904e | the comparators sit about 12 ps from the lock phase, so a 10 fC kick starts a relock |
| kicks unsettled (kick_unsettled) | 13 kicks at ff and N = 16 end in a limit cycle between the helper and the sampling loop, slip model in .ci/run on f30617e, model | the dead zone at ff (247.0 ps) is shorter than the 250 ps ring cycle at N = 16 |
| parts at 4 sigma of offset (offset_noise_slips) | no flag in 50 us at tt and ff and at -165 mV, no lock point at +275 mV at ss, model bench in .ci/run on f30617e, model | as gmpump offset |
| slip clear at ff's shortest code (clear_slip_flags) | 7 of 42 cases set the flag at code 1 (52.1 ps) with the averages started 0.2 V low, slipdet clear bench in .ci/run on f30617e, schematic | a longer clear or a wider seed switch is not built |
| slip flag in a mismatch seed (mismatch_slip_flags) | seed 3 of 4 set the flag once in ten cycles in lock with no slip, vbn 252.9 mV, mismatch bench in .ci/run on f30617e, schematic | the seeds are new draws since the pulser's devices changed, and the flag without a slip is not mended |
| CI time (ci_time) | 45.1 minutes and 289.7 CPU minutes for .ci/run on c0d923f alone, 50.0 minutes and 326.6 CPU minutes on 405ac8b, 37.6 minutes and 216.1 CPU minutes on 1f3c6ed | over the 30 minutes that CI aims at |
| passive crossings (crossings_passives) | the passive crossings run as corners of their own (section Crossings) | signoff sim refuses the passive scales as --at for these decks |
