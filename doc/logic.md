# Control logic

drisa_ctrl (rtl/drisa_ctrl.sv) brings DRISA from power-up to lock. It presets the loop filter, finds the ring's band by counting ring edges, measures the ring's gain at three of five preset taps and the pulser's delay as an oscillator, trims the pulse width, lets the helper acquire alone, then enables the sampling loop and opens the output once 64 reference cycles have passed without a slip. After lock it watches the slip flag, closes the output on the first slip and, unless software turned relock off, relocks. It runs on clks, the sharpened 250 MHz reference. Reset is asserted asynchronously and released through two flip-flops on clks. Every output to the analog blocks comes straight from a flip-flop, so no decode glitch reaches them.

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
| preset | out | 3 | s2 s1 s0: 001, 010, 011 (vmid), 100 and 101 hold 5/14, 6/14, 7/14, 8/14 and 9/14 of vdd, 000, 110 and 111 release |
| fll_en, dz_en, sspd_en | out | 1 each | helper pump, dead zone, sampling pump |
| osc, cnt_gate, cnt_sel, cnt_clr | out | 1 each | pulser oscillator and counter control |
| slip_clr | out | 1 | clears the slip flag |
| oe | out | 1 | output enable to the spine buffer |
| bias_en | out | 1 | replica and bias enable, high from the first start |
| div_rstn | out | 1 | divider and PFD reset (rstn of the top level), low active |

## Registers

| address | register | bits | access | reset |
| --- | --- | --- | --- | --- |
| 0 | CTRL | 0 start, 1 relock, 2 manual | start is a write strobe and reads 0, relock is stored by a write with start clear, manual by a write with start set | 0x02 |
| 1 | NDIV | 4:0 N | read and write, a write outside 16 to 24 is refused | 24 |
| 2 | BAND | 3:0 band | writes go to a shadow, reads give the band in use | 8 |
| 3 | TRIM | 4:0 trim | writes go to a shadow, reads give the trim in use | 16 |
| 4 | STATUS | see below | read, write 1 to clear lost and bad_n | 0 |
| 5 | GAIN | 7:0 | read only, the gain step's H less L, ring edges over 100 mV in 64 cycles, held at 255 | 0 |

| STATUS bit | name | set by | cleared by |
| --- | --- | --- | --- |
| 0 | busy | a running sequence or relock | lock, a failure, lock_fail |
| 1 | locked | 64 slip-free cycles at the end of the sampling step | a slip, start |
| 2 | lost | the first slip after lock | writing 1 |
| 3 | band_fail | the kept band's count more than N off 16N, or the target count beyond the outer tap's count | start |
| 4 | trim_fail | a count outside its range, or a trim code outside 0 to 31 | start |
| 5 | bad_n | an NDIV write outside 16 to 24 | writing 1, or a good NDIV write |
| 6 | lock_fail | the second failed sampling step after a calibration, or in manual mode | start |

Relock is on from reset, so a part that software only gives N and start relocks after a slip. A start write leaves relock as it is, and software turns relock off by writing CTRL with bit 1 and bit 0 clear. NDIV, BAND and TRIM are written into shadow registers, and a refused NDIV write keeps the old value. The value in use changes only when start is written. Start closes oe at once and holds every other output for one cycle, then applies the shadow N (and in manual mode the shadow band and trim) and runs the sequence. A write while locked therefore never disturbs the running clock. NDIV reads back the shadow, so software can check a write before it starts.

## Sequence

| step | cycles | outputs | work |
| --- | --- | --- | --- |
| settle | 32 | preset 7/14, band 8, bias on, counter cleared | oe closed in the first cycle, shadows applied after it |
| band search | 120 | preset 7/14, 5 windows of 8 settling and 16 counting cycles | binary search on band bits 3 to 0, then the neighbour of the last trial |
| gain | 243 | preset 7/14, then the side tap, then the third tap, 3 windows of 1 choosing, 16 settling and 64 counting cycles | ring edges at the three taps of the triple |
| delay | 80 | preset 7/14, osc and cnt_sel high, trim 8 then 24, 8 settling and 32 counting cycles each | pulser oscillator periods, and the gain slope's square root |
| trim | 5 | preset 7/14 | products for the trim search |
| helper | 256 | preset released, fll_en, divider released after the first cycle | the trim search ends in the first 6 cycles |
| sampling loop | 68 to 264 | fll_en, dz_en, sspd_en | locked as soon as 64 consecutive cycles have seen no slip after the slip clear's blank, failed after 264 |
| total | 811 to 1000 | | 3.244 to 4.000 us from the start write to locked |

Each count is read in the first cycle after its window, while the gate is low, and the counter is cleared in the settling cycles that follow. A gain window also chooses its tap in that first cycle, from the count just read, so its level moves one cycle after the window opens and still settles for 16 cycles before the gate. A band or trim failure ends the sequence with the preset at vmid and every loop control off. In manual mode the sequence skips the band search, gain, delay and trim steps and locks 356 cycles after start when no slip is seen.

The longest path that the logic accepts as a lock is 32 + 120 + 243 + 80 + 5 + 256 + 264 = 1000 cycles, the specification's 4 us. The shortest is 811 cycles, whose sampling step is the slip clear's blank of SLIP_CLEAR_CYCLES + 2 cycles, 64 clean cycles and the cycle that sees the count full, 75 cycles with the clear at eight cycles. The clear's length moves only the shortest path, which was 804 cycles with a one-cycle clear. tests/test_logicbench.py takes both sums from the RTL's step lengths.

If 264 sampling cycles pass without 64 consecutive slip-free cycles, the helper and sampling steps run again with the same band and trim. A second failure ends the sequence in IDLE with lock_fail set, busy clear, the preset at vmid and every loop control off, and oe never opens. That comes 1520 cycles (6.08 us) after start when no sampling step locks, and 1072 cycles (4.29 us) in manual mode. A lock after the retry comes later than 1000 cycles and misses the specification's lock time.

| path | cycles | time |
| --- | --- | --- |
| start to lock, shortest | 811 | 3.244 us |
| start to lock, longest without a retry | 1000 | 4.000 us |
| start to lock after one retry, longest | 1520 | 6.080 us |
| start to lock_fail | 1520 | 6.080 us |
| manual start to lock, shortest and longest | 363 to 552 | 1.452 to 2.208 us |
| manual start to lock_fail | 1072 | 4.288 us |
| slip seen to relocked, shortest and longest without a fall back | 691 to 880 | 2.764 to 3.520 us |
| slip seen to lock_fail through a relock that falls back | 2400 | 9.600 us |

## Band search

The search target is 16N ring edges in a 16-cycle window. A trial band whose count exceeds the target clears its bit. After bit 0 the fifth window counts the neighbour of the last trial (the band below if it was refused, the band above if it was kept), and the band whose count lies nearer 16N is kept. band_fail is set when that count misses 16N by more than N, a sixteenth of the target, which is about the fine range on either side of vmid.

## Gain, delay and trim

The gain step counts ring edges in three 64-cycle windows. The first counts C7 at 7/14 of vdd. The side tap is 8/14 when the target count C_t = 64N lies above C7, else 6/14, and the second window counts Cs there. When C_t lies strictly nearer C7 than Cs, the third window counts the other neighbour and the triple is centred on 7/14. Otherwise it counts the outer tap, 9/14 or 5/14, and the triple is centred on the side tap, so a tie goes to the outer tap. No step between the windows exceeds 100 mV. The triple's counts L, M and H lie a tap apart, 50 mV at 0.7 V, and the quadratic through them has, at C_t, the slope s counts per tap, with

S^2 = (2s)^2 = (H - L)^2 + 8 (H - 2M + L) (C_t - M).

A shared multiplier forms the two products in the delay step's first cycles, and the root R of 16 S^2, which is 4S with two fractional bits, is found two radicand bits a cycle. The local Kvco is s / (64 T_ref dv), with dv taken as 50 mV. The taps are ratiometric, so at ss the true step is 47.5 mV and the estimate reads 5% low, which raises the width where the rest of the loop gain is low.

band_fail is set and the sequence ends when the triple is centred on 6/14 and C_t lies below C5, or centred on 8/14 and C_t lies above C9. A lock beyond the taps is thus refused rather than trimmed on an extrapolated slope. GAIN holds H - L of the triple.

The delay step counts a and b cycles of the pulser's oscillator in 32-cycle windows at trim codes 8 and 24. The pulse width is taken as w(c) = w_step c + W0, where w_step = 2 T_ref (a - b) / (a b) is the oscillator period's slope per code and W0 = 42 ps is a fixed time, between the pulser's origin at wscale 1 and at wscale 2, not measured at the corner. One target of 420 ps GHz/V holds at every band, the RTL's TRIM_TARGET, set with modelbench.centre on the model bench's saved inputs at wscale 1 and 2 (failure note Trim target that followed the band). The code is the largest c with

(w_step (c + 1/2) + W0) Kvco <= target,

which rounds w(c) Kvco to the target. In the counts this reads

(2c + 1) x 2000 (a - b) R + 23 a b R <= 18944 a b.

The three factors are 32 T_ref x 10^6, 2 (24 - 8) W0 x 10^6 and target x dv x T_ref x 16 (24 - 8) x 64, in ps, mV and ps GHz/V, reduced at elaboration by their common divisor, 64 x 10^6. The trim step forms a b, then (a - b) R and a b R on the shared multiplier, each times its factor, and the search subtracts one shifted multiple of 2 x 2000 (a - b) R a cycle, from code bit 4 down, so it needs no divider. Every register width elaborates from the checked ranges below, which at these constants gives a 21 by 15 bit multiplier and sums of 42 bits. drisa.trim holds the same rule in Python, with the constants read from the RTL, and the logic bench's trim grid case compares the two.

| check | trim_fail when |
| --- | --- |
| gain counts | not L < M < H, H above 2047, or H - L below 16 |
| slope | S^2 not positive, or 2^24 or more |
| oscillator counts | a or b outside 64 to 1023, or a - b below 8 |
| code | the search needs a code below 0 or above 31 |

The gain checks keep their counts from the 48-cycle windows. In 64 cycles H above 2047 is a ring above 8.0 GHz at a tap, against 6.0 GHz at N = 24, and H - L below 16 is a slope below 0.63 GHz/V over the triple, where one count is 6% of the span.

## Lock and loss of lock

The sampling step opens with slip_clr held high for SLIP_CLEAR_CYCLES cycles, eight in the RTL as committed. The slip detector seeds its averages only in pulses under clr, each taking an average 7% (code 4) to 16% (code 10) of the way at tt (slipdet clear bench), so one cycle left the averages where power-up put them (failure note Slip clear of one cycle does not seed). The synchroniser shows the old flag for two more edges, so each clear blanks slip for SLIP_BLANK = SLIP_CLEAR_CYCLES + 2 cycles. The benches, their tests and the sums above follow the localparam, and the slipdet clear bench's clear length must equal it (tests/test_slipdet_clear.py). A slip seen in the sampling step restarts the count of clean cycles and clears the flag again. The step ends in the cycle in which the count reaches 64, the loop is then locked, and oe opens in the next cycle. A step without a lock ends after 264 cycles. The step has no fixed length because a start far from the sampling lock point pulls in through the held waveform's peak and is flagged as slipping on the way, and a fixed 96-cycle step left such a start too few clean cycles.

A slip while locked clears locked and oe and sets lost. With relock set, the loop opens at once. The relock runs the settle step with the preset at 7/14 and the band kept, then the gain, delay and trim steps, which measure the ring's gain and the pulser afresh on the kept band and write a new trim, then the helper and sampling steps. The band search is skipped, and so is its band_fail check. If the relock's gain, delay or trim step would fail, or its sampling step ends without a lock, the whole calibration runs from the settle step, and the lock_fail rule applies from there. A slip during the relock's calibration steps is not watched, since the sampling step clears the flag when it opens. A slip in the relock's sampling step restarts the clean count as in a cold start. The relock therefore always ends in a lock, in a failure flag or in lock_fail, never in a wait. In manual mode the relock runs the helper and sampling steps on the written band and trim. Without relock the loop keeps running with oe closed until start is written. A disturbance of the ring reaches oe in four cycles, through the next pulse's strobe, the flag's edge, two synchroniser flops and oe's own flip-flop.

The calibration sets band and trim at the temperature and supply of its start. A later move of temperature or supply can take N x 250 MHz beyond the band's reach within the loop's control range of 0.20 to 0.50 V, for example a part calibrated at 25 C and heated to 125 C at some N, and the loop then loses lock, closes oe and relocks. A relock keeps the band, so when the kept band no longer reaches the target the relock fails and the whole calibration, band search included, runs from the settle step. No project run has measured the drift that one calibration holds.

## Bring-up library

The bring-up library (bringup/drisa.c and bringup/drisa.h, C11) programs N, band and trim through the register block and reads STATUS and GAIN. `make bringup` builds it with gcc into build/bringup/libdrisa.so (-O2 -fPIC -Wall -Wextra -Werror). It reaches the registers only through a struct drisa_bus that the caller fills with two callbacks and a context pointer: read(context, address, &value) and write(context, address, value), each returning 0 when done and anything else as a bus error. A write must take effect before the next access returns. Every call returns one of the codes below. A call that is refused for its arguments touches no register.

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
| drisa_error_name | code | string | the code's name as in the table below, "unknown" for any other value |

| code | name | meaning |
| --- | --- | --- |
| 0 | ok | done; from a wait, locked is set |
| 1 | argument | a null bus, callback or result pointer, a band or trim outside its field, or a count of zero reads |
| 2 | bus | a callback returned an error, and the call stopped there |
| 3 | bad_n | N outside 16 to 24, refused by the library before any write, so the old N is kept |
| 4 | n_refused | the register set bad_n on an N that the library accepted |
| 5 | readback | NDIV read back another value than the one written |
| 6 | band_fail | the sequence ended with band_fail |
| 7 | trim_fail | the sequence ended with trim_fail |
| 8 | timeout | the given count of STATUS reads passed with the sequence still busy |
| 9 | lost | no sequence running, lock lost with relock clear |
| 10 | idle | no sequence running and no flag set, so nothing was started |
| 11 | register | a read that the logic cannot give: STATUS with bit 7 set, locked beside busy or a failure, busy beside a failure, two of band_fail, trim_fail and lock_fail, or a field above its width |
| 12 | lock_fail | the sequence ended with lock_fail, two failed sampling steps |

The wait takes a count of reads and never a time, so its length is the caller's bus time a read. A lock that will never come ends in lock_fail (design review, row N3). A failure is returned as band_fail, trim_fail or lock_fail at the first read that shows it, never as a lock or a time-out. drisa_start and drisa_start_manual write relock to CTRL without start, then start, since a start leaves relock as it is. drisa.bringup loads the library through ctypes for the logic bench and the unit tests. Its Device class takes Python read and write functions, returns each code by name, and raises BusError when a callback raised, since an exception cannot cross the C frames. Before its cases the logic bench runs `make bringup`, so a missing gcc or a compile error stops the bench with the compiler's output and exit code 1.

tests/test_bringup.py builds the library and drives it against a Python model of the register block: the exact bus accesses of a lock, a time-out after exactly the count of reads and a lock on the next read, six bad N refused without a bus access, a register that refuses what the library accepts, both failures returned at the read that shows them, lost and idle, the manual start, every impossible STATUS, a failing callback, and a missing, garbled or foreign library and a failed build, each of which must raise. tests/test_logicbench.py builds two deliberately wrong copies of the library and runs the bench on them. A wait that returns ok on band_fail is a miss of bringup_band_fail, and a library that passes N = 15 and 25 to the register is a miss of bringup_bad_n.

## Plant

drisa/plant.py is the analog loop as the logic sees it, stepped once a clks cycle. Plant(params, n, offset) takes the logic's outputs after a rising edge, runs to the next edge and returns cnt and slip. It uses the model's exact filter update (model.filter_state) between events and its held table (model.held). Each band's ring frequency is the cubic spline through its seven levels, as the model bench's ring curve takes it, and the straight line of the end slope beyond them. The ring's phase is the integral of that curve in vctrl, with whole cycles at the falling crossings of p3 - n3. The model's edge-by-edge loop is not used, since it stops at every ring edge and holds one band. plant.model_params gives drisa.model the band's local quadratic at the lock voltage, with the curve's value, slope and curvature there.

| part | plant |
| --- | --- |
| counter | ring cycles while cnt_gate is high and cnt_sel low, oscillator cycles at osc_hz[trim] while cnt_sel and osc are high, 12 bits, held at zero while cnt_clr is high |
| oscillator | restarts from zero phase when osc rises |
| preset | holds vctrl and vc1 at the level while preset is 001 to 101, and releases them at 000, 110 and 111 |
| divider | first edge 4 ring cycles after div_rstn rises, moved by the lock fraction and offset, then one edge every 2N ring cycles at the N on n |
| PFD | tri-state, with ref/2 rising on the first clks edge after the release |
| dead zone | a PFD pulse longer than dead_zone_s passes whole, delayed by dead_zone_s, while dz_en is high, and every pulse passes at once while it is low |
| helper pump | fll_current_a into vctrl while fll_en and a passed pulse are high |
| sampling pump | with sspd_en, pump_gm x held + pump_offset_a for pulse_width_s[trim], starting pulse_delay_s after the clks edge, held read at the ring's phase at the edge |
| slip | sticky, set when the held value departs from its slow average by more than slip_threshold_v at the pulse's end (the detector has a comparator for each sign), or when a pulse passes the dead zone with dz_en high, and cleared by slip_clr, which wins over a set; the average moves by a 37th of the difference a hold, and each pulse under slip_clr moves it a share of the way (SEED_SHARE in drisa/plant.py, the clear bench's shares at tt) |
| start | vctrl and vc1 at 0 V, phase 0 |

offset places the divider's edge, at the sampling lock point, that many ring periods after the reference's, so the helper's zero and the sampling lock point are offset by that much. The plant's true-lock test asks for exactly N ring edges in each of the last 16 reference cycles, counted half a ring period from the lock point, and less than 1 ps between the mean sampling phase of the first and last five of them.

The plant reads one JSON file a corner, with SI units, through drisa.plant.load, which refuses a missing, extra or garbled field by name.

| field | meaning |
| --- | --- |
| generated_by | the command that wrote the file |
| corner | tt, ss or ff |
| vdd, f_ref | supply (V) and reference (Hz) |
| levels | 7 rising voltages (V) below vdd, 0.20 to 0.50 V in the model bench's files |
| band_table | 16 rows of 7 ring frequencies (Hz) at the levels, one a band, each rising over 0 V to vdd as interpolated and extended, and rising with band code at vmid |
| preset_v | the five tap levels (V), 5/14 to 9/14 of vdd, inside the levels |
| held_fraction, held_v | held difference sp - sn (V) against the clks edge less the ring's nearest falling crossing, as a fraction of the ring period, spanning at least one period |
| pump_gm, pump_offset_a | current into vctrl during the pulse is pump_gm x held + pump_offset_a |
| pulse_delay_s | clks rising edge to the pulse's start |
| pulse_width_s | 32 widths, trim codes 0 to 31 |
| osc_hz | 32 frequencies of the pulser's oscillator as the counter sees it |
| r, c1, c2 | filter at the corner's scale |
| fll_current_a | helper pump current, up and down alike |
| dead_zone_s | dead zone less the PFD reset pulse |
| slip_threshold_v | held difference above which the slip detector flags |

The plant files tests/cases/plant_tt.json, plant_ss.json and plant_ff.json are written by `make plants`, which runs the model bench at each corner on the committed design with `--write-plant`, and each names that command and its commit in generated_by. A file holds what that run's own probes gave at its corner: the band table, the held difference as the pump sees it and the pump's gain and offset from the pump probes, the pulse widths and the oscillator from the pulser alone, the pulse's delay after clks, and the helper pump, dead zone and slip threshold from those blocks' benches. The committed files hold levels and band_table, written by the model bench on ff2b0a8 as their generated_by says, and drisa.plant reads all three. make plants also writes a plant at each of six crossings, from the model bench's probes alone (`--plant-only`): ss at -40 C with R and C x1.2 at 0.665 V (slow_cold) and at 0.735 V (slow_cold_high), ss at 125 C with R and C x0.8 (ss_passives_low), ff at 125 C at 0.735 V and at 0.665 V with R and C x0.8 (fast_hot, fast_hot_low), and ff at -40 C with R and C x1.2 (ff_passives_high). DRISA_PLANTS can name a folder of plant files that the logic bench and the unit tests read instead.

## Bench

`python -m drisa.logicbench` compiles drisa_ctrl in Icarus, runs every case below with cocotb around each of the three committed plants, tt, ss and ff (--plants chooses among them, and DRISA_PLANTS may name another folder of them), each plant a case set of its own in build/logic/CORNER, and then runs the reset test. The bring-up cases run each library call in a thread through cocotb.task.bridge, and the library's callbacks wait on the bench's bus coroutines through cocotb.task.resume, so the simulation moves only while the library waits for the bus. A read or a write takes two clks cycles, so their count of 500 STATUS reads is the specification's 4 us. The bench drives the bus, cnt and slip on the falling clks edge, and drives cnt to X while the counter's gate is high. It then runs a cold start at every N from 16 to 24 on each crossing plant (--crossings chooses among them), a case of kind cold_nN that passes as cold_n16 does and also needs vctrl within 0.20 to 0.50 V and the trim as in the trim cases. It prints one line a case with its plant, then `failures` and `cases_passed` summed over the corner plants, `failures_tt`, `failures_ss` and `failures_ff`, and `unknown_outputs`, and last `crossing_misses`, the crossing cold starts that failed, with one `crossing_misses_NAME` a crossing. The crossing cold starts count in no case set, and the project's row crossing_calibration holds their sum at 0. At the band and trim that each crossing start keeps, the bench gives the bandwidth and phase margin of drisa/model.py's exact sampled loop on that plant, as `crossing_bw_mhz` and `crossing_pm_deg` at the supply and temperature crossings and `passives_bw_mhz` and `passives_pm_deg` at ss with R and C x0.8 and ff with R and C x1.2, with 0 for a start that did not lock. A case that fails is a figure, and the command exits non-zero only when a build of the logic or the bring-up library or a simulation cannot run, or an output is unknown after reset. Every case also checks that oe is never high while locked is low, and that oe is never high in a reference cycle whose mean ring frequency is more than 1% from N f_ref, apart from the four cycles after a kick that the logic cannot yet see.

| case | N | plant | passes when |
| --- | --- | --- | --- |
| cold_n16, cold_n20, cold_n24 | 16, 20, 24 | typical | locked within 4 us, true lock 100 cycles later, oe high, no helper pulse after lock |
| band_low_0.3, band_low_0.7 | 16 | bank scaled so that 4 GHz lies 0.3 or 0.7 of a step above band 0 at vmid | as cold start, band 0 or 1 kept, vctrl within 0.20 to 0.50 V, trim as in the trim cases |
| band_high_0.3, band_high_0.7 | 24 | bank scaled so that 6 GHz lies 0.3 or 0.7 of a step above band 14 | as cold start, band 14 or 15 kept, vctrl within 0.20 to 0.50 V, trim as in the trim cases |
| trim_5.50, trim_6.00, trim_6.17 | 22, 24, 24 | bank scaled so that the kept band runs at 5.50, 6.00 or 6.17 GHz at vmid | as cold start, trim within one code of drisa.trim's choice on the kept band's ring with every window opening on an edge, and equal to drisa.trim's on the counts that the logic kept |
| trim_grid | 16 to 24 | none, each count driven into cnt for the window that asks for it | at each of 66 points the trim code, GAIN, trim_fail and band_fail read over the bus equal drisa.trim's, the points covering several N, both sides and both centres, the ties, codes 0 and 31 and the first codes past them, both band-end refusals, every range check and 24 seeded random points |
| band_fail | 24 | bank scaled so that band 15 at 0.5 V runs at 4.8 GHz | band_fail set, trim_fail clear, never locked, oe never high, not busy |
| trim_fail | 24 | the code-dependent part of the pulse width and oscillator period scaled, in hundredths, until the oscillator counts at codes 8 and 24 differ by 4 or less | trim_fail set, band_fail clear, never locked, oe never high, not busy |
| bad_n | 20 | typical | after lock, NDIV writes of 25, 15, 0 and 255 each set bad_n and read back 20, n stays 20, lock holds, a good write clears bad_n |
| relock | 24 | typical, relock written on after a write off | a 20 fC kick into vctrl 100 cycles after lock sets lost, the loop relocks with the band kept, the gain and delay windows counted again, the trim through codes 8 and 24 to drisa.trim's code on the new counts, lost stays set |
| relock_default | 24 | typical, only NDIV and start written | CTRL reads relock set, then as relock |
| relock_slip | 24 | typical, slip forced high through the relock's sampling step | as relock, after one failed sampling step and one whole calibration |
| lost | 24 | typical, relock written off | the same kick sets lost, clears locked, no window counts again, and oe stays low after the four-cycle latency |
| lock_fail | 24 | slip forced high in every sampling step | STATUS 0x40 alone 1520 cycles after start, two sampling steps both failed, one calibration, never locked, oe never high, every loop control off, start clears lock_fail |
| lock_fail_manual | 24 | as lock_fail, manual start | as lock_fail at 1072 cycles, with no calibration |
| ndiv_locked | 24, then 20 | typical | NDIV written to 20 while locked leaves n at 24 and the lock held for 200 cycles, and start then locks at N = 20 |
| manual | 24 | typical | band and trim written by hand, start with manual set, locks and reads back the written band and trim |
| bringup_n16 | 16 | typical | drisa_set_n and drisa_start, then a drisa_wait_lock of 100 reads returns timeout with busy set after exactly 100 reads, and one of 400 more returns ok; then as cold start, the trim as in the trim cases, and the band, trim and GAIN that the library reads are the logic's |
| bringup_n24 | 24 | typical | drisa_lock with 500 reads returns ok, then as bringup_n16 |
| bringup_manual | 24 | typical | drisa_start_manual refuses band 16 and trim 32 with no bus write, then with the manual case's band and trim locks and reads them back |
| bringup_bad_n | 20 | typical | after drisa_lock, drisa_set_n of every byte and of 272 and 2^32 - 1: each value outside 16 to 24 is refused with bad_n and no bus write, NDIV still reads 20, and each such byte written on the bus sets bad_n; each value inside returns ok; n stays 20 and the lock holds |
| bringup_band_fail | 24 | as band_fail | drisa_lock returns band_fail with STATUS 0x08, a later drisa_wait_lock returns band_fail again, never locked, oe never high |
| bringup_trim_fail | 24 | as trim_fail | drisa_lock returns trim_fail with STATUS 0x10, then as bringup_band_fail |
| bringup_lock_fail | 24 | as lock_fail | drisa_lock returns lock_fail with STATUS 0x40, then as bringup_band_fail |

The reset test (tests/logic/reset_tb.sv) asserts rst_n between clock edges with every input unknown for 16 cycles, drives the inputs from a seeded random sequence for 16 more, releases rst_n off the clock edge and keeps the inputs random for 400 cycles. It checks all 41 output bits every cycle, prints `unknown_outputs`, and exits non-zero if any bit is X or Z.

### Results

`python -m drisa.logicbench --workdir build/logic_x` on 2106254 (RTL in Icarus against the three committed plants, a model) printed failures_tt = 0, failures_ss = 0, failures_ff = 0, failures = 0, cases_passed = 87 and unknown_outputs = 0. It took 160.1 s user and 11.4 s system CPU and 2 minutes 50 s of wall time on one core, with other runs on the machine, and printed cpu_seconds = 169.4. Every plant gave the lock times of the table above: 3.216 us for the cold starts, 1.424 us for the manual case, 685 cycles from lost to locked in relock and relock_default, 1685 in relock_slip, and lock_fail at 1520 and 1072 cycles. The same bench on a scratch copy of the RTL with SLIP_CLEAR_CYCLES = 4 also gave failures = 0 and cases_passed = 87 (166.4 CPU s), and on a copy with the NDIV fault patch it gave failures = 18, six on each plant.

The results below are from an earlier tree.


Run of `python -m drisa.logicbench --plant P` on 6d70f42, RTL in Icarus 13 against the plant (a model). No committed plant file has the new fields yet, so P was a plant file converted by hand for this run from tests/cases/plant_tt.json, plant_ss.json or plant_ff.json (written by `make plants` on 7557574), with levels and band_table taken from the saved model inputs of a CI signoff run and preset_v at the five taps. drisa.plant refuses the converted ff file, because every band's spline falls between 0.200 and 0.2025 V (failure note Ring curve at ff falls at the bottom of the band table). Its column therefore comes from a copy of the tree with that one check removed, a diagnostic and not a pass. Each corner took 128 to 133 CPU seconds. The table gives the lock time in us and the band and trim kept.

| case | tt | ss | ff, check removed |
| --- | --- | --- | --- |
| cold_n16 | pass, 3.216, 4, 6 | pass, 3.216, 7, 8 | pass, 3.216, 1, 9 |
| cold_n20 | pass, 3.216, 7, 4 | pass, 3.216, 10, 7 | pass, 3.216, 4, 5 |
| cold_n24 | pass, 3.216, 9, 6 | pass, 3.216, 13, 5 | pass, 3.216, 7, 1 |
| band_low_0.3 | pass, 3.216, 0, 8 | pass, 3.216, 0, 11 | pass, 3.216, 0, 8 |
| band_low_0.7 | pass, 3.216, 1, 5 | pass, 3.216, 1, 8 | pass, 3.216, 1, 4 |
| band_high_0.3 | pass, 3.216, 14, 4 | pass, 3.216, 14, 6 | pass, 3.216, 14, 3 |
| band_high_0.7 | pass, 3.216, 15, 2 | pass, 3.216, 15, 4 | pass, 3.216, 15, 1 |
| trim_5.50 | pass, 3.216, 8, 4 | pass, 3.216, 12, 5 | pass, 3.216, 6, 3 |
| trim_6.00 | pass, 3.216, 9, 3 | pass, 3.216, 13, 5 | pass, 3.216, 7, 2 |
| trim_6.17 | pass, 3.216, 10, 3 | pass, 3.216, 13, 5 | pass, 3.216, 7, 2 |
| trim_grid | pass | pass | pass |
| band_fail | pass, STATUS 0x08 | pass, STATUS 0x08 | pass, STATUS 0x08 |
| trim_fail | pass, STATUS 0x10 | pass, STATUS 0x10 | pass, STATUS 0x10 |
| bad_n | pass | pass | pass |
| relock | pass, lost 4 cycles after the kick | pass, the same | pass, the same |
| lost | pass, oe high for 4 cycles after the kick | pass, the same | pass, the same |
| ndiv_locked | pass, 3.216, then 3.216 | pass, the same | pass, the same |
| manual | pass, 1.424, 9, 6 | pass, 1.424, 13, 5 | pass, 1.424, 7, 1 |

failures = 0, cases_passed = 18 and unknown_outputs = 0 at each corner. In every trim case the logic's code equalled drisa.trim's on the ring, except band_low_0.3 at ss, where it was one code above, and it equalled drisa.trim's on the logic's own counts in all of them. The logic's Kvco estimate lay from 0.904 (ss, band_high_0.7) to 1.044 (ff, band_high_0.3) times the plant curve's slope at lock.

tests/test_logicbench.py keeps three deliberate bugs in a copy of the RTL as tests. The fifth band step removed is a miss of band_high_0.7, a tie between C7 and Cs taken as nearer C7 is a miss of one trim grid point, and oe without a reset gives unknown outputs in the reset test. An earlier tree's bench also caught, in runs by hand, a doubled trim target, oe left open after a slip, NDIV applied at the write, lost never set, a bad N accepted and a gain count read while the gate is high.

### Bring-up cases

`make logic` on 3309e55 (`signoff sim signoff/drisa.toml logic`, RTL in Icarus against the plant of tests/cases/plant_tt.json, a model) printed failures = 0, cases_passed = 24 and unknown_outputs = 0. The bench gave cpu_seconds = 43.3 for its 24 cases and the reset test, and make logic took 41.5 s user and 3.6 s system CPU and 46.5 s of wall time on one core, with other runs on the machine. The six bring-up cases spent 6.2 s in simulation, 4.7 s of it in bringup_bad_n. The lock time counts from the start write.

| case | result | library's code | STATUS | lock time | band, trim, GAIN | STATUS reads |
| --- | --- | --- | --- | --- | --- | --- |
| bringup_n16 | pass | timeout after 100 reads, then ok | 0x02 | 3.216 us | 4, 8, 59 | 405 |
| bringup_n24 | pass | ok | 0x02 | 3.216 us | 9, 8, 71 | 405 |
| bringup_manual | pass | argument twice, then ok | 0x02 | 1.424 us | 9, 8, 0 | 181 |
| bringup_bad_n | pass | bad_n for all 249 values outside 16 to 24, ok for the 9 inside | | | | 1432 |
| bringup_band_fail | pass | band_fail | 0x08 | | | 79 |
| bringup_trim_fail | pass | trim_fail | 0x10 | | | 246 |

In bringup_bad_n the register set bad_n for each of the 247 bytes that the library refused, so the two refusals agree on every byte. The trim of bringup_n16 is 8 where cold_n16 in the same run kept 7. Both lie within one code of drisa.trim's choice on the ring (7), and 8 is drisa.trim's choice on the counts that the logic kept in bringup_n16. The library's start write comes two reads later than the cold case's, so its counting windows open at another ring phase.

## Cold start for the model bench

`drisa.logicbench.cold_start(plant_path, n, offset=0.0, workdir=None, rtl=RTL)` runs one cold start of the RTL in rtl against the plant in plant_path at ratio n, with the sampling lock point offset from the PFD's zero by offset ring periods. It returns locked, lock_time_us, band, trim, trim_fail, band_fail and cycles, and raises on a failed build or simulation. It stops at lock plus 100 cycles or after 2000 cycles. One start at tt and N = 20 on 6d70f42, with its build, took 5.4 s of wall time and 8.5 CPU seconds.

The offset sweep below ran cold_start on 6d70f42 against the converted plant files of the results above, ff again on the copy with the curve check removed, at offsets of k/8 of a ring period. The table gives the lock time in us. Every start locked, the plant was truly locked 100 cycles later, and no start set band_fail or trim_fail.

| corner | N | band | trim | 0/8 | 1/8 | 2/8 | 3/8 | 4/8 | 5/8 | 6/8 | 7/8 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 16 | 4 | 6 | 3.216 | 3.232 | 3.264 | 3.280 | 3.384 | 3.280 | 3.248 | 3.232 |
| tt | 24 | 9 | 6 | 3.216 | 3.232 | 3.264 | 3.280 | 3.480 | 3.280 | 3.264 | 3.232 |
| ss | 16 | 7 | 8 | 3.216 | 3.232 | 3.264 | 3.280 | 3.388 | 3.280 | 3.264 | 3.232 |
| ss | 24 | 13 | 5 | 3.216 | 3.232 | 3.264 | 3.280 | 3.392 | 3.296 | 3.264 | 3.232 |
| ff, check removed | 16 | 1 | 9 | 3.216 | 3.248 | 3.264 | 3.336 | 3.428 | 3.352 | 3.248 | 3.232 |
| ff, check removed | 24 | 7 | 1 | 3.216 | 3.248 | 3.264 | 3.376 | 3.464 | 3.396 | 3.332 | 3.248 |

The starts at 4/8 are the slowest, 3.384 to 3.480 us, since they begin next to the sampling loop's unstable point and pull in through the held waveform's peak. They use at most 134 of the sampling step's 264 cycles.

## Synthesis check

`yosys -p "read_slang rtl/drisa_ctrl.sv; synth -top drisa_ctrl"` on 6d70f42 ends without errors or warnings and leaves no latch. A synthesis by yosys (read_slang, synth, dfflibmap and abc onto the kit's RVT SS Liberty), unplaced and timed by OpenSTA without buffering, gave 704 um² of cells and a worst setup path of 2.33 ns against the 4 ns clock. The same flow gave 627 um² and 3.57 ns on the tree before (41214ea). Before the multiplier's operand choice came from flip-flops, its decode drove an unbuffered net of 106 loads and the worst path reached 4.15 ns. Verilator's lint (-Wall) reports nothing. This is a check made while designing, by hand, not the stock flow's result.

## Layout

drisa_ctrl goes through the kit's stock OpenROAD-flow-scripts flow on asap7, run by flow/run.sh with flow/config.mk and flow/constraint.sdc and nothing more. The flow reads the RTL through slang, synthesises onto the LVT cells at the slow corner, places at 50% utilisation on a core of 39.8 by 39.8 um, and repairs setup and hold with the slow Liberty (SS, 0.63 V, 100 C) and the fast Liberty (FF, 0.77 V, 25 C) loaded as two corners, to 40 ps of hold margin beyond the derate. The constraints count ps and fF, as the kit's Liberty does.

| constraint | value | reason |
| --- | --- | --- |
| clks | 4000 ps, 20 ps of setup uncertainty | the 250 MHz reference, sharpened; its jitter moves one edge against the next |
| addr, wdata, we, re, cnt | input delay 800 ps, driven by a BUFx2 | the register bus is synchronous to clks, and cnt holds while the gate is low |
| every output | output delay 800 ps, 2 fF | a kit buffer and its wire in the analog blocks |
| rst_n, slip | false path | each enters through a two-flop synchroniser |
| derate | 0.95 early, 1.05 late | the specification's 5% |

The flow bench (drisa/flowbench.py) runs the flow in its run folder, then loads the routed layout (6_final.odb with its extracted 6_final.spef and 6_final.sdc) into OpenROAD with both corners' Liberty, sets the derate itself and reads the worst slack over every path group at each corner, the recovery and removal checks of the reset flip-flops among them. It prints setup_slack_ns and hold_slack_ns once for each corner, drc_errors from the detailed router's metrics and core_area_um2 from the flow's final report. A failed step, a missing report or a line it cannot read ends it with an error. `make flow` runs it into build/flow.

| routed logic, `signoff sim signoff/drisa.toml flow` on 5782dde | slow | fast |
| --- | --- | --- |
| worst setup slack | 1.800 ns | 2.696 ns |
| worst hold slack | 72.7 ps | 35.4 ps |
| violations after detailed routing | 0 | |
| core area | 1581.7 um2 | |
| area of the cells, of it 468 repair buffers (323 for hold) | 862 um2, 35 um2 | |

The run took 24.4 CPU minutes and 9.2 minutes of wall time on the 8-core machine with other benches running beside it, 4.8 minutes of it in detailed routing. doc/plots/logic_routed_asap7.png shows its routed layout, drawn by KLayout from 6_final.gds with the platform's layer properties (M2 blue, M3 red, M4 green, M5 orange, M6 violet, M7 cyan; the power straps are M5 and M6).
