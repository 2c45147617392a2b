# Control logic

drisa_ctrl (rtl/drisa_ctrl.sv) brings DRISA from power-up to lock. It presets the loop filter, finds the ring's band by counting ring edges, measures the ring's gain at three preset voltages and the pulser's delay as an oscillator, trims the pulse width, lets the helper acquire alone, then enables the sampling loop and opens the output once 64 reference cycles have passed without a slip. After lock it watches the slip flag, closes the output on the first slip and, if asked, relocks. It runs on clks, the sharpened 250 MHz reference. Reset is asserted asynchronously and released through two flip-flops on clks. Every output to the analog blocks comes straight from a flip-flop, so no decode glitch reaches them.

## Ports

| port | direction | width | function |
| --- | --- | --- | --- |
| clks | in | 1 | clock, 250 MHz |
| rst_n | in | 1 | reset, low active |
| addr | in | 3 | register address |
| wdata | in | 8 | write data |
| we | in | 1 | write strobe, sampled on clks |
| re | in | 1 | read strobe, rdata follows on the next clks edge |
| rdata | out | 8 | read data, held between reads |
| cnt | in | 12 | counter value, read only while cnt_gate is low |
| slip | in | 1 | sticky slip flag, through a two-flop synchroniser |
| n | out | 5 | division ratio to the divider (ndiv0 to ndiv4) |
| band | out | 4 | ring band (b0 to b3) |
| trim | out | 5 | pulser trim (t0 to t4) |
| preset | out | 2 | s1 s0: 01 vlo, 10 vmid, 11 vhi, 00 released |
| fll_en, dz_en, sspd_en | out | 1 each | helper pump, dead zone, sampling pump |
| osc, cnt_gate, cnt_sel, cnt_clr | out | 1 each | pulser oscillator and counter control |
| slip_clr | out | 1 | clears the slip flag |
| oe | out | 1 | output enable to the spine buffer |
| bias_en | out | 1 | replica and bias enable, high from the first start |
| div_rstn | out | 1 | divider and PFD reset (rstn of the top level), low active |

## Registers

| address | register | bits | access | reset |
| --- | --- | --- | --- | --- |
| 0 | CTRL | 0 start, 1 relock, 2 manual | start is a write strobe and reads 0, relock and manual are stored | 0 |
| 1 | NDIV | 4:0 N | read and write, a write outside 16 to 24 is refused | 24 |
| 2 | BAND | 3:0 band | writes go to a shadow, reads give the band in use | 8 |
| 3 | TRIM | 4:0 trim | writes go to a shadow, reads give the trim in use | 16 |
| 4 | STATUS | see below | read, write 1 to clear lost and bad_n | 0 |
| 5 | GAIN | 7:0 | read only, count at vhi less count at vlo, held at 255 | 0 |

| STATUS bit | name | set by | cleared by |
| --- | --- | --- | --- |
| 0 | busy | a running sequence or relock | lock, a failure |
| 1 | locked | 64 slip-free cycles at the end of the sampling step | a slip, start |
| 2 | lost | the first slip after lock | writing 1 |
| 3 | band_fail | the kept band's count more than N off 16N | start |
| 4 | trim_fail | a count outside its range, or a trim code outside 0 to 31 | start |
| 5 | bad_n | an NDIV write outside 16 to 24 | writing 1, or a good NDIV write |

NDIV, BAND and TRIM are written into shadow registers, and a refused NDIV write keeps the old value. The value in use changes only when start is written. Start closes oe at once and holds every other output for one cycle, then applies the shadow N (and in manual mode the shadow band and trim) and runs the sequence. A write while locked therefore never disturbs the running clock. NDIV reads back the shadow, so software can check a write before it starts.

## Sequence

| step | cycles | outputs | work |
| --- | --- | --- | --- |
| settle | 32 | preset vmid, band 8, bias on, counter cleared | oe closed in the first cycle, shadows applied after it |
| band search | 120 | preset vmid, 5 windows of 8 settling and 16 counting cycles | binary search on band bits 3 to 0, then the neighbour of the last trial |
| gain | 192 | preset vlo, vmid, vhi, 16 settling and 48 counting cycles each | ring edges at the three levels |
| delay | 80 | osc and cnt_sel high, trim 8 then 24, 8 settling and 32 counting cycles each | pulser oscillator periods, and the gain slope's square root |
| trim | 4 | preset vmid | products for the trim search |
| helper | 256 | preset released, fll_en, divider released after the first cycle | the trim search ends in the first 6 cycles |
| sampling loop | 68 to 288 | fll_en, dz_en, sspd_en | locked as soon as 64 consecutive cycles have seen no slip, failed after 288 |
| total | 752 to 972 | | 3.008 to 3.888 us from the start write to locked |

Each count is read in the first cycle after its window, while the gate is low, and the counter is cleared in the settling cycles that follow. A band or trim failure ends the sequence with the preset at vmid and every loop control off. In manual mode the sequence skips the band search, gain, delay and trim steps and locks 356 cycles after start when no slip is seen.

If 288 sampling cycles pass without 64 consecutive slip-free cycles, the helper and sampling steps run again with the same band and trim. A second failure reruns the whole calibration, except in manual mode.

## Band search

The search target is 16N ring edges in a 16-cycle window. A trial band whose count exceeds the target clears its bit. After bit 0 the fifth window counts the neighbour of the last trial (the band below if it was refused, the band above if it was kept), and the band whose count lies nearer 16N is kept. band_fail is set when that count misses 16N by more than N, a sixteenth of the target, which is about the fine range on either side of vmid.

## Gain, delay and trim

The gain step counts C_lo, C_mid and C_hi ring edges at vlo, vmid and vhi in 48-cycle windows. The quadratic through them has, at the target count C_t = 48N, the slope s counts per preset step, with

S^2 = (2s)^2 = (C_hi - C_lo)^2 + 8 (C_hi - 2 C_mid + C_lo) (C_t - C_mid).

A shared 14 by 14 bit multiplier forms the two products, and S is found two radicand bits a cycle during the delay step. The local Kvco is s / (48 T_ref dv) with dv the preset step, taken as 100 mV.

The delay step counts a and b cycles of the pulser's oscillator in 32-cycle windows at trim codes 8 and 24. The pulse width is taken as w(c) = w_step (c + 3), where w_step is the oscillator period's slope per code, 2 T_ref (a - b) / (a b). At tt the pulser bench gives a width of 44 ps at code 0, and both the width and the oscillator period move by about 14 ps a code, which puts the width's zero at code -3.

The trim target is 33 ps GHz/V times u units, with u = 10 + (band - typical(N)) and the band offset held to -4 to +5. u therefore runs from 6 to 15 and the target from 198 to 495 ps GHz/V, with 330 ps GHz/V when the kept band is the one that N keeps at tt.

| N | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typical(N), the band kept at tt | 4 | 4 | 5 | 6 | 7 | 7 | 8 | 8 | 9 |

A single target of 340 ps GHz/V left the loop bandwidth outside the specification's 8 to 15 MHz at ss and ff, because the sampler's gain and the pump's gm fall on a slow ring and rise on a fast one. The kept band senses the ring's speed. At a given N a slow ring keeps a higher band than at tt and a fast ring a lower one, so the target, and with it the pulse width, rises where the rest of the loop gain falls. The step of 33 ps GHz/V, the ten units and the clamp come from a search by hand, outside CI, over the target and its step on the model bench's saved inputs of the CI run on a clean clone of 930d86e at tt, ss and ff. That search put all 27 bandwidths (nine N at three corners) between 8.9 and 13.7 MHz. The rule's Python form is trim_target in drisa.loopbench, which the logic bench's ideal trim also uses.

The code is the largest c with

(2c + 5) (a - b) S x 625 <= a b x 198 u,

which rounds w(c) Kvco to the target. The factors 198 and 625 are reduced at elaboration from the 33 ps GHz/V step, the windows, the two codes and the preset step. u comes from a nine-entry table on N and the band register after the band search. The trim step's second cycle forms a b x 198, and its third multiplies that by u with four shifted adds while the shared multiplier forms (a - b) S. The search subtracts one shifted multiple a cycle, from code bit 4 down, so it needs no divider.

| check | trim_fail when |
| --- | --- |
| gain counts | not C_lo < C_mid < C_hi, C_hi above 2047, or C_hi - C_lo below 16 |
| slope | S^2 not positive, or 2^24 or more |
| oscillator counts | a or b outside 64 to 1023, or a - b below 8 |
| code | the search needs a code below 0 or above 31 |

## Lock and loss of lock

The sampling step opens with a slip_clr pulse. The synchroniser shows the old flag for two more edges, so every slip_clr is followed by three cycles in which slip is ignored. A slip seen in the sampling step restarts the count of clean cycles and clears the flag again. The step ends in the cycle in which the count reaches 64, the loop is then locked, and oe opens in the next cycle. A step without a lock ends after 288 cycles. The step has no fixed length because a start far from the sampling lock point pulls in through the held waveform's peak and is flagged as slipping on the way, and a fixed 96-cycle step left such a start too few clean cycles.

A slip while locked clears locked and oe and sets lost. With relock set, the divider is reset for one cycle and the helper and sampling steps run again with the stored band and trim, and the whole calibration runs only if that fails. Without relock the loop keeps running with oe closed until start is written. A disturbance of the ring reaches oe in four cycles, through the next pulse's strobe, the flag's edge, two synchroniser flops and oe's own flip-flop.

## Plant

drisa/plant.py is the analog loop as the logic sees it, stepped once a clks cycle. Plant(params, n, offset) takes the logic's outputs after a rising edge, runs to the next edge and returns cnt and slip. It uses the model's exact filter update (model.filter_state) between events and its held table (model.held). The ring's phase is the integral of the band's quadratic in vctrl, with whole cycles at the falling crossings of p3 - n3. The model's edge-by-edge loop is not used, since it stops at every ring edge and holds one band.

| part | plant |
| --- | --- |
| counter | ring cycles while cnt_gate is high and cnt_sel low, oscillator cycles at osc_hz[trim] while cnt_sel and osc are high, 12 bits, held at zero while cnt_clr is high |
| oscillator | restarts from zero phase when osc rises |
| preset | holds vctrl and vc1 at the level while preset is not 00 |
| divider | first edge 4 ring cycles after div_rstn rises, moved by the lock fraction and offset, then one edge every 2N ring cycles at the N on n |
| PFD | tri-state, with ref/2 rising on the first clks edge after the release |
| dead zone | a PFD pulse longer than dead_zone_s passes whole, delayed by dead_zone_s, while dz_en is high, and every pulse passes at once while it is low |
| helper pump | fll_current_a into vctrl while fll_en and a passed pulse are high |
| sampling pump | with sspd_en, pump_gm x held + pump_offset_a for pulse_width_s[trim], starting pulse_delay_s after the clks edge, held read at the ring's phase at the edge |
| slip | sticky, set when the held value's magnitude exceeds slip_threshold_v at the pulse's end (the detector has a comparator for each sign), or when a pulse passes the dead zone with dz_en high, and cleared by slip_clr, which wins over a set |
| start | vctrl and vc1 at 0 V, phase 0 |

offset places the divider's edge, at the sampling lock point, that many ring periods after the reference's, so the helper's zero and the sampling lock point are offset by that much. The plant's true-lock test asks for exactly N ring edges in each of the last 16 reference cycles, counted half a ring period from the lock point, and less than 1 ps between the mean sampling phase of the first and last five of them.

The plant reads one JSON file a corner, with SI units, through drisa.plant.load, which refuses a missing, extra or garbled field by name.

| field | meaning |
| --- | --- |
| generated_by | the command that wrote the file |
| corner | tt, ss or ff |
| vdd, f_ref | supply (V) and reference (Hz) |
| band_poly | 16 lists [c2, c1, c0] of ring frequency (Hz) against vctrl (V), fitted over 0.20 to 0.50 V, rising with band code |
| preset_v | vlo, vmid and vhi (V) |
| held_fraction, held_v | held difference sp - sn (V) against the clks edge less the ring's nearest falling crossing, as a fraction of the ring period, spanning at least one period |
| pump_gm, pump_offset_a | current into vctrl during the pulse is pump_gm x held + pump_offset_a |
| pulse_delay_s | clks rising edge to the pulse's start |
| pulse_width_s | 32 widths, trim codes 0 to 31 |
| osc_hz | 32 frequencies of the pulser's oscillator as the counter sees it |
| r, c1, c2 | filter at the corner's scale |
| fll_current_a | helper pump current, up and down alike |
| dead_zone_s | dead zone less the PFD reset pulse |
| slip_threshold_v | held difference above which the slip detector flags |

The plant files tests/cases/plant_tt.json, plant_ss.json and plant_ff.json are written by `make plants`, which runs the model bench at each corner on the committed design with `--write-plant`, and each names that command and its commit in generated_by. A file holds what that run's own probes gave at its corner: the bands' quadratics from the band table, the held difference as the pump sees it and the pump's gain and offset from the pump probes, the pulse widths and the oscillator from the pulser alone, the pulse's delay after clks, and the helper pump, dead zone and slip threshold from those blocks' benches.

## Bench

`python -m drisa.logicbench` compiles drisa_ctrl in Icarus, runs every case below with cocotb around the plant of tests/cases/plant_tt.json, each in its own folder under build/logic, and then runs the reset test. The bench drives the bus, cnt and slip on the falling clks edge, and drives cnt to X while the counter's gate is high. It prints one line a case, then `failures`, `cases_passed` and `unknown_outputs`. A case that fails is a figure, and the command exits non-zero only when a build or simulation cannot run or an output is unknown after reset. Every case also checks that oe is never high while locked is low, and that oe is never high in a reference cycle whose mean ring frequency is more than 1% from N f_ref, apart from the four cycles after a kick that the logic cannot yet see.

| case | N | plant | passes when |
| --- | --- | --- | --- |
| cold_n16, cold_n20, cold_n24 | 16, 20, 24 | typical | locked within 4 us, true lock 100 cycles later, oe high, no helper pulse after lock |
| band_low_0.3, band_low_0.7 | 16 | bank scaled so that 4 GHz lies 0.3 or 0.7 of a step above band 0 at vmid | as cold start, band 0 or 1 kept, vctrl within 0.20 to 0.50 V, trim as in the trim cases |
| band_high_0.3, band_high_0.7 | 24 | bank scaled so that 6 GHz lies 0.3 or 0.7 of a step above band 14 | as cold start, band 14 or 15 kept, vctrl within 0.20 to 0.50 V, trim as in the trim cases |
| trim_5.50, trim_6.00, trim_6.17 | 22, 24, 24 | bank scaled so that the kept band runs at 5.50, 6.00 or 6.17 GHz at vmid | as cold start, trim within one code of the code whose width times the local Kvco at lock is nearest the target for the kept band |
| band_fail | 24 | bank scaled so that band 15 at 0.5 V runs at 4.8 GHz | band_fail set, trim_fail clear, never locked, oe never high, not busy |
| trim_fail | 24 | the code-dependent part of the pulse width and oscillator period scaled by 0.15 | trim_fail set, band_fail clear, never locked, oe never high, not busy |
| bad_n | 20 | typical | after lock, NDIV writes of 25, 15, 0 and 255 each set bad_n and read back 20, n stays 20, lock holds, a good write clears bad_n |
| relock | 24 | typical, relock set | a 20 fC kick into vctrl 100 cycles after lock sets lost, the loop relocks, lost stays set |
| lost | 24 | typical, relock clear | the same kick sets lost, clears locked, and oe stays low after the four-cycle latency |
| ndiv_locked | 24, then 20 | typical | NDIV written to 20 while locked leaves n at 24 and the lock held for 200 cycles, and start then locks at N = 20 |
| manual | 24 | typical | band and trim written by hand, start with manual set, locks and reads back the written band and trim |

The reset test (tests/logic/reset_tb.sv) asserts rst_n between clock edges with every input unknown for 16 cycles, drives the inputs from a seeded random sequence for 16 more, releases rst_n off the clock edge and keeps the inputs random for 400 cycles. It checks all 40 output bits every cycle, prints `unknown_outputs`, and exits non-zero if any bit is X or Z.

### Results

Run of `python -m drisa.logicbench --workdir build/j5/logic` on the tree of 7557574 with the plant files that `make plants` wrote from it (committed in 4cdf02c), RTL in Icarus 13 against the plant (a model) of tests/cases/plant_tt.json. It took 129 CPU seconds in all, and the signoff run in CI on 9986146 gave the same three figures.

| case | result | lock time | band | trim | other |
| --- | --- | --- | --- | --- | --- |
| cold_n16 | pass | 3.008 us | 4 | 7 | vctrl 0.308 V |
| cold_n20 | pass | 3.008 us | 7 | 6 | vctrl 0.325 V |
| cold_n24 | pass | 3.008 us | 9 | 6 | vctrl 0.422 V |
| band_low_0.3 | pass | 3.008 us | 0 | 4 | ideal 4, Kvco 1.95 GHz/V, vctrl 0.391 V |
| band_low_0.7 | pass | 3.008 us | 1 | 4 | ideal 4, Kvco 2.26 GHz/V, vctrl 0.314 V |
| band_high_0.3 | pass | 3.008 us | 14 | 9 | ideal 9, Kvco 2.88 GHz/V, vctrl 0.390 V |
| band_high_0.7 | pass | 3.008 us | 15 | 8 | ideal 8, Kvco 3.32 GHz/V, vctrl 0.315 V |
| trim_5.50 | pass | 3.008 us | 8 | 5 | ideal 5, Kvco 2.86 GHz/V |
| trim_6.00 | pass | 3.008 us | 9 | 5 | ideal 5, Kvco 3.10 GHz/V |
| trim_6.17 | pass | 3.008 us | 10 | 4 | ideal 5, Kvco 3.42 GHz/V |
| band_fail | pass | | 15 | | STATUS 0x08 |
| trim_fail | pass | | 9 | | STATUS 0x10 |
| bad_n | pass | 3.008 us | | | n stayed 20 |
| relock | pass | 3.008 us | | | lost 4 cycles after the kick, relocked |
| lost | pass | 3.008 us | | | lost 4 cycles after the kick, oe high for those 4 cycles only |
| ndiv_locked | pass | 3.008 us, then 3.008 us | | | n 24 until start, then 20 |
| manual | pass | 1.424 us | 9 | 6 | |

failures = 0, cases_passed = 17 and unknown_outputs = 0. The band cases reach the table's offsets from -4 (band_low_0.3) to +6, held to +5 (band_high_0.7), and trim_6.17 keeps the band above the one N = 24 keeps at tt. The cases ran against the plant of tt only, not against tests/cases/plant_ss.json and plant_ff.json.

Each of the following deliberate bugs, applied to a copy of the RTL, was caught by the bench in a run by hand on the tree before the sampling step and the target changed (fixed 96-cycle sampling step, target 375 ps GHz/V). They are the fifth band step removed (band_low_0.7 and band_high_0.7 keep the lower band), the trim target doubled (trim_6.00 gave code 16 against 6), oe left open after a slip (lost), NDIV applied at the write (ndiv_locked), lost never set (relock), a bad N accepted (bad_n), a gain count read while the gate is high (cold_n24), and oe without a reset (the reset test gave 35 unknown output bits). tests/test_logicbench.py keeps the first and the last of these as tests, and they run on the current tree. It also plants u held at 10, the single target of before, which band_low_0.3 and band_high_0.7 report as trim misses.

## Cold start for the model bench

`drisa.logicbench.cold_start(plant_path, n, offset=0.0, workdir=None, rtl=RTL)` runs one cold start of the RTL in rtl against the plant in plant_path at ratio n, with the sampling lock point offset from the PFD's zero by offset ring periods. It returns locked, lock_time_us, band, trim, trim_fail, band_fail and cycles, and raises on a failed build or simulation. It stops at lock plus 100 cycles or after 2000 cycles, and takes about 3 s of wall time and 3.7 CPU seconds.

The offset sweep below ran cold_start on the working tree of the 340 ps GHz/V target, before the target followed the kept band, against the plants that the model bench wrote from its schematic probes (build/model/tt3/plant_tt.json, build/model/ss4/plant_ss.json and build/model/ff4/plant_ff.json), at offsets of k/8 of a ring period. It took about 180 CPU seconds for the 48 starts. The table gives the lock time in us. Every start locked, the plant was truly locked 100 cycles later, and no start set band_fail or trim_fail. The last column gives the offsets that did not lock within 2000 cycles when the same tree was run with the sampling step fixed at 96 cycles, as it was before.

| corner | N | band | trim | 0/8 | 1/8 | 2/8 | 3/8 | 4/8 | 5/8 | 6/8 | 7/8 | missed with the fixed step |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 16 | 4 | 9 | 3.008 | 3.040 | 3.056 | 3.072 | 3.216 | 3.072 | 3.040 | 3.024 | 4/8 |
| tt | 24 | 9 | 6 | 3.008 | 3.024 | 3.056 | 3.072 | 3.196 | 3.056 | 3.040 | 3.024 | 4/8 |
| ss | 16 | 6 | 12 | 3.008 | 3.024 | 3.056 | 3.088 | 3.152 | 3.072 | 3.040 | 3.024 | 4/8 |
| ss | 24 | 12 | 6 | 3.008 | 3.024 | 3.056 | 3.088 | 3.148 | 3.072 | 3.040 | 3.024 | 4/8 |
| ff | 16 | 2 | 11 | 3.008 | 3.040 | 3.056 | 3.120 | 3.212 | 3.152 | 3.104 | 3.024 | 4/8, 5/8 |
| ff | 24 | 7 | 6 | 3.008 | 3.040 | 3.056 | 3.120 | 3.212 | 3.152 | 3.104 | 3.024 | 4/8, 5/8 |

The starts at 4/8 are the slowest, 3.148 to 3.216 us, since they begin next to the sampling loop's unstable point and pull in through the held waveform's peak. They use at most 120 of the sampling step's 288 cycles.

## Synthesis check

A synthesis by yosys (read_slang, abc) onto the kit's SS Liberty, unplaced and timed by OpenSTA without buffering, gave 545 um² of cells and a worst setup path of about 2.4 ns against the 4 ns clock, on the uncommitted working tree with the trim target at 340 ps GHz/V. The tree before the two changes gave 486 um² and 2.2 ns, and the current tree with the target set back to 375 ps GHz/V gives 492 um², so most of the growth comes from the trim search's constant factors 408 and 125 in place of 18 and 5. Verilator's lint (-Wall) reports nothing. This is a check made while designing (same tree, by hand), not the stock flow's result.
