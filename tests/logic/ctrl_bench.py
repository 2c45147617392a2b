import json
import os
import traceback
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.task import bridge, resume
from cocotb.triggers import FallingEdge, Timer
from cocotb.types import LogicArray

from drisa import bringup, model, plant, trim
from drisa.logicbench import ideal_trim, scaled_osc_hz

CTRL, NDIV, BAND, TRIM, STATUS, GAIN = range(6)
START, RELOCK, MANUAL = 1, 2, 4
BUSY, LOCKED, LOST, BAND_FAIL, TRIM_FAIL, BAD_N, LOCK_FAIL = (1 << k for k in range(7))
CLOCK_NS = 4
COLD_CYCLES = 1000
AFTER_LOCK = 100
OFF_FREQUENCY = 0.01
# a kick reaches oe after the next strobe, the flag's edge, two synchroniser flops and oe's
# own flop; cycles inside that latency are reported apart
KICK_LATENCY = 4
UNKNOWN_COUNT = LogicArray("X" * plant.COUNTER_BITS)
# the trim grid's sequence reaches the trim search's end within this many cycles
GRID_CYCLES = 1000
# cycles with the helper on, or with the sequence stopped, after which the trim is read
GRID_SETTLED = 8
# the specification's 4 us at two clks cycles a STATUS read
LOCK_READS = 500
# N values that the library refuses beyond a byte, where the register would see them cut
WIDE_N = (272, 0xffffffff)


class CaseFailure(Exception):
    pass


def case_params(spec):
    """the plant's parameters for a case: the file, its bank scaled, its pulser's
    code-dependent part scaled"""
    params = plant.load(spec["plant"])
    changes = {}
    if spec.get("scale", 1.0) != 1.0:
        changes["band_table"] = params.band_table * spec["scale"]
    if spec.get("pulser_scale", 1.0) != 1.0:
        k = spec["pulser_scale"]
        width = params.pulse_width_s
        changes["pulse_width_s"] = width[0] + k * (width - width[0])
        changes["osc_hz"] = scaled_osc_hz(params, k)
    return plant.replace(params, **changes) if changes else params


class Harness:
    def __init__(self, dut, loop):
        self.dut = dut
        self.plant = loop
        self.cycles = 0
        self.bus = None
        self.read_value = None
        self.oe_cycles = 0
        self.oe_off_frequency = 0
        self.oe_before_lock = 0
        self.first_lock = None
        self.helper_at_lock = None
        self.lost_seen = None
        self.kicked = None
        self.oe_in_latency = 0
        self.n_values = set()
        # counting windows by kind, sampling steps, and those that ended without a lock
        self.windows = {}
        self.gate_run = 0
        self.gate_source = None
        self.delay_codes = []
        self.sampling = 0
        self.sampling_failed = 0
        self.locked_in_step = False
        self.sspd = 0
        self.trims = []
        # a function of the outputs that forces slip high
        self.force = None

    def outputs(self):
        values = {}
        for name in plant.OUTPUTS:
            signal = getattr(self.dut, name).value
            if not signal.is_resolvable:
                raise CaseFailure(f"output {name} is {signal} at cycle {self.cycles}")
            values[name] = int(signal)
        return values

    def status(self):
        return int(self.dut.locked.value), int(self.dut.lost.value)

    async def cycle(self, count=1):
        for _ in range(count):
            await FallingEdge(self.dut.clks)
            if self.bus is not None and self.bus[0] == "read":
                self.read_value = int(self.dut.rdata.value)
            out = self.outputs()
            self.n_values.add(out["n"])
            locked, lost = self.status()
            if locked and self.first_lock is None:
                self.first_lock = self.cycles
                self.helper_at_lock = self.plant.helper_passed
            if lost and self.lost_seen is None:
                self.lost_seen = self.cycles
            if out["oe"]:
                self.oe_cycles += 1
                if not locked:
                    self.oe_before_lock += 1
            before = self.plant.phase
            self.watch(out, locked)
            count_value, slip = self.plant.step(out)
            if self.force is not None and self.force(out):
                slip = True
            # mean ring frequency over the cycle against n f_ref
            if out["oe"] and abs((self.plant.phase - before) / self.plant.n - 1) > OFF_FREQUENCY:
                if self.kicked is not None and self.cycles - self.kicked < KICK_LATENCY:
                    self.oe_in_latency += 1
                else:
                    self.oe_off_frequency += 1
            self.dut.cnt.value = UNKNOWN_COUNT if out["cnt_gate"] else count_value
            self.dut.slip.value = int(slip)
            self.drive_bus()
            self.cycles += 1

    def watch(self, out, locked):
        if out["cnt_gate"]:
            self.gate_run += 1
            self.gate_source = out["cnt_sel"], out["trim"]
        elif self.gate_run:
            key = (self.gate_run, self.gate_source[0])
            self.windows[key] = self.windows.get(key, 0) + 1
            if self.gate_source[0]:
                self.delay_codes.append(self.gate_source[1])
            self.gate_run = 0
        if out["sspd_en"] and not self.sspd:
            self.sampling += 1
            self.locked_in_step = False
        if out["sspd_en"] and locked:
            self.locked_in_step = True
        if self.sspd and not out["sspd_en"] and not self.locked_in_step:
            self.sampling_failed += 1
        self.sspd = out["sspd_en"]
        if not self.trims or self.trims[-1] != out["trim"]:
            self.trims.append(out["trim"])

    def window_count(self, spec, kind):
        length = spec["windows"][kind]
        return self.windows.get((length, 1 if kind == "delay" else 0), 0)

    def drive_bus(self):
        kind = None
        if self.bus is not None and self.bus[0] == "pending":
            _, kind, address, data = self.bus
            self.bus = (kind, address, data)
        else:
            self.bus = None
        self.dut.we.value = int(kind == "write")
        self.dut.re.value = int(kind == "read")
        self.dut.addr.value = self.bus[1] if self.bus else 0
        self.dut.wdata.value = self.bus[2] if self.bus and kind == "write" else 0

    async def write(self, address, data):
        self.bus = ("pending", "write", address, data)
        await self.cycle()
        await self.cycle()

    async def read(self, address):
        self.bus = ("pending", "read", address, 0)
        await self.cycle()
        await self.cycle()
        return self.read_value

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.we.value = 0
        dut.re.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.cnt.value = 0
        dut.slip.value = 0
        Clock(dut.clks, CLOCK_NS, unit="ns").start()
        await Timer(3 * CLOCK_NS, unit="ns")
        dut.rst_n.value = 1
        await self.cycle(4)

    async def run_until_lock(self, most):
        start = self.cycles
        while self.cycles - start < most:
            await self.cycle()
            if self.status()[0]:
                return self.cycles - start
        return None


def true_lock(loop):
    flag, details = loop.true_lock()
    return flag, details


async def cold(h, n, relock=None, most=COLD_CYCLES):
    """a start, with relock written first unless relock is None"""
    await h.write(NDIV, n)
    if relock is not None:
        await h.write(CTRL, RELOCK if relock else 0)
    await h.write(CTRL, START)
    return await h.run_until_lock(most)


def lock_checks(h, lock, reasons, cycles=COLD_CYCLES):
    if lock is None:
        reasons.append(f"not locked within {cycles * CLOCK_NS / 1000:g} us")
        return
    flag, details = true_lock(h.plant)
    if not flag:
        reasons.append(f"no true lock in the plant: counts {details.get('counts')}, "
                       f"drift {details.get('drift_ps', float('nan')):.3f} ps")
    if not int(h.dut.oe.value):
        reasons.append("oe low after lock")


def common_checks(h, reasons):
    if h.oe_off_frequency:
        reasons.append(f"oe high for {h.oe_off_frequency} cycles with the ring over 1% off")
    if h.oe_before_lock:
        reasons.append(f"oe high for {h.oe_before_lock} cycles while not locked")


async def case_cold(h, spec, reasons, figures):
    most = spec.get("most", COLD_CYCLES)
    lock = await cold(h, spec["n"], most=most)
    if lock is not None:
        await h.cycle(AFTER_LOCK)
    lock_checks(h, lock, reasons, most)
    status = await h.read(STATUS)
    figures.update(lock_time_us=lock * CLOCK_NS / 1000 if lock is not None else None,
                   band=int(h.dut.band.value), trim=int(h.dut.trim.value), status=status,
                   true_lock=true_lock(h.plant)[0], vctrl=h.plant.vctrl,
                   phase_error_ps=h.plant.phase_error_ps(),
                   helper_pulses=h.plant.helper_passed,
                   counts={name: int(getattr(h.dut, name).value) for name in
                           ("count_low", "count_middle", "count_high", "osc_low", "osc_high",
                            "root")})
    if lock is not None and h.plant.helper_passed != h.helper_at_lock:
        reasons.append(f"{h.plant.helper_passed - h.helper_at_lock} helper pulses after lock")
    if spec.get("expect_band") is not None and figures["band"] != spec["expect_band"]:
        reasons.append(f"kept band {figures['band']}, expected {spec['expect_band']}")
    if spec.get("vctrl_range"):
        low, high = spec["vctrl_range"]
        if not low <= h.plant.vctrl <= high:
            reasons.append(f"vctrl {h.plant.vctrl:.4f} V outside {low} to {high} V")
    if spec.get("check_trim"):
        trim_checks(h, spec, reasons, figures)


def trim_checks(h, spec, reasons, figures):
    k = trim.load(spec["rtl"])
    choice, kvco = ideal_trim(h.plant.params, spec["n"], figures["band"], k)
    own = logic_choice(h.dut, spec["n"], k)
    figures.update(ideal_trim=choice.code, own_counts_trim=own.code,
                   kvco_ghz_per_v=kvco / 1e9,
                   kvco_logic_ghz_per_v=trim.kvco(own.gain.root, k) / 1e9
                   if own.gain.root else None)
    if choice.code is None or abs(figures["trim"] - choice.code) > 1:
        reasons.append(f"trim {figures['trim']}, drisa.trim on the ring {choice.code}")
    if own.code != figures["trim"]:
        reasons.append(f"trim {figures['trim']}, drisa.trim on the logic's own counts "
                       f"{own.code}")


def logic_choice(dut, n, k):
    """drisa.trim's choice on the counts that the logic kept"""
    centre = trim.CENTRE if int(dut.centred.value) else \
        trim.CENTRE + (1 if int(dut.side_up.value) else -1)
    triple = [int(getattr(dut, name).value) for name in ("count_low", "count_middle", "count_high")]
    counts = dict(zip((centre - 1, centre, centre + 1), triple))
    return trim.choose(counts, int(dut.osc_low.value), int(dut.osc_high.value), n, k)


class Counts:
    """the counter as the logic reads it, with a count set for each window: 16N for a
    16-cycle band window, the point's count at the preset's tap for a gain window, and
    a or b for an oscillator window at the low or high delay code"""

    def __init__(self, point, k):
        self.n = point["n"]
        self.k = k
        self.counts = {int(tap): count for tap, count in point["counts"].items()}
        self.osc = {k.code_low: point["a"], k.code_high: point["b"]}
        self.taps = {code: tap for tap, code in k.taps}
        self.phase = 0.0
        self.helper_passed = 0
        self.gated = 0
        self.source = None

    def value(self):
        if self.gated == 0:
            return 0
        kind, key = self.source
        if kind == "ring" and self.gated == 16 and self.taps.get(key) == trim.CENTRE:
            return 16 * self.n
        if kind == "ring" and self.gated == self.k.gain_window and key in self.taps:
            return self.counts[self.taps[key]]
        if kind == "osc" and self.gated == self.k.delay_window and key in self.osc:
            return self.osc[key]
        raise CaseFailure(f"no count for a {self.gated}-cycle window on {self.source}")

    def step(self, out):
        if out["cnt_clr"]:
            self.gated, self.source = 0, None
            return 0, False
        if out["cnt_gate"]:
            source = ("osc", out["trim"]) if out["cnt_sel"] else ("ring", out["preset"])
            if self.source not in (None, source):
                raise CaseFailure(f"window moved from {self.source} to {source}")
            self.source = source
            self.gated += 1
            return 0, False
        return self.value(), False


async def case_trim_grid(h, spec, reasons, figures):
    k = trim.load(spec["rtl"])
    rows = []
    for point in spec["points"]:
        h.plant = Counts(point, k)
        await h.write(NDIV, point["n"])
        await h.write(CTRL, START)
        helper = stopped = 0
        for _ in range(GRID_CYCLES):
            await h.cycle()
            helper = helper + 1 if int(h.dut.fll_en.value) else 0
            idle = not any(int(getattr(h.dut, name).value) for name in
                           ("cnt_gate", "cnt_clr", "osc", "fll_en"))
            stopped = stopped + 1 if idle else 0
            if helper >= GRID_SETTLED or stopped >= GRID_SETTLED:
                break
        else:
            raise CaseFailure(f"{point['label']}: no trim within {GRID_CYCLES} cycles")
        status = await h.read(STATUS)
        code = await h.read(TRIM)
        gain = await h.read(GAIN)
        want = trim.choose(h.plant.counts, point["a"], point["b"], point["n"], k)
        got = dict(code=code if not status & (TRIM_FAIL | BAND_FAIL) else None, gain=gain,
                   trim_fail=bool(status & TRIM_FAIL), band_fail=bool(status & BAND_FAIL))
        expected = dict(code=want.code, gain=want.gain.gain, trim_fail=want.trim_fail,
                        band_fail=want.band_fail)
        rows.append(dict(label=point["label"], logic=got, model=expected))
        if got != expected:
            reasons.append(f"{point['label']}: logic {got}, drisa.trim {expected}")
    figures.update(points=rows)


async def case_fail(h, spec, reasons, figures):
    lock = await cold(h, spec["n"])
    if lock is None:
        await h.cycle(AFTER_LOCK)
    status = await h.read(STATUS)
    figures.update(status=status, band=int(h.dut.band.value), trim=int(h.dut.trim.value))
    want = BAND_FAIL if spec["kind"] == "band_fail" else TRIM_FAIL
    other = (TRIM_FAIL if want == BAND_FAIL else BAND_FAIL) | LOCK_FAIL
    if not status & want:
        reasons.append(f"status {status:#04x} lacks the expected failure flag")
    if status & other:
        reasons.append(f"status {status:#04x} holds the other failure flag")
    if status & BUSY:
        reasons.append("still busy")
    if h.first_lock is not None:
        reasons.append(f"locked at cycle {h.first_lock}")
    if h.oe_cycles:
        reasons.append(f"oe high for {h.oe_cycles} cycles")


async def case_bad_n(h, spec, reasons, figures):
    lock = await cold(h, spec["n"])
    lock_checks(h, lock, reasons)
    if lock is None:
        return
    h.n_values = set()
    for value in (25, 15, 0, 255):
        await h.write(NDIV, value)
        status = await h.read(STATUS)
        kept = await h.read(NDIV)
        if not status & BAD_N:
            reasons.append(f"NDIV {value} not refused (status {status:#04x})")
        if kept != spec["n"]:
            reasons.append(f"NDIV reads {kept} after writing {value}")
    await h.cycle(AFTER_LOCK)
    if h.n_values != {spec["n"]}:
        reasons.append(f"divider saw n {sorted(h.n_values)}")
    lock_checks(h, 0, reasons)
    await h.write(NDIV, spec["n"])
    status = await h.read(STATUS)
    if status & BAD_N:
        reasons.append("bad_n stayed set after a good NDIV write")
    figures.update(n=int(h.dut.n.value))


class SampleForce:
    """slip forced high through the first sampling step that begins after the loop
    leaves the one running when armed"""

    def __init__(self):
        self.armed = False
        self.state = "waiting"

    def __call__(self, out):
        if self.armed and self.state == "waiting" and not out["sspd_en"]:
            self.state = "ready"
        if self.state == "ready" and out["sspd_en"]:
            self.state = "forcing"
        if self.state == "forcing" and not out["sspd_en"]:
            self.state = "done"
        return self.state == "forcing"


def counted(h, spec):
    return {kind: h.window_count(spec, kind) for kind in ("band", "gain", "delay")}


async def case_relock(h, spec, reasons, figures):
    relock = spec["kind"] != "lost"
    # the default case writes no relock, the others write it after the opposite value
    mode = spec.get("mode")
    if mode is not None:
        await h.write(CTRL, 0 if mode else RELOCK)
    ctrl = await h.read(CTRL)
    want_ctrl = RELOCK if mode is None else 0 if mode else RELOCK
    if ctrl != want_ctrl:
        reasons.append(f"CTRL reads {ctrl:#04x} before the mode write, expected {want_ctrl:#04x}")
    lock = await cold(h, spec["n"], relock=mode)
    lock_checks(h, lock, reasons)
    if lock is None:
        return
    await h.cycle(AFTER_LOCK)
    force = None
    if spec.get("force_relock_sample"):
        force = h.force = SampleForce()
        force.armed = True
    before = counted(h, spec)
    band_before = int(h.dut.band.value)
    trims_before = len(h.trims)
    codes_before = len(h.delay_codes)
    kicked = h.kicked = h.cycles
    oe_before = h.oe_cycles
    h.plant.kick(spec["kick_c"])
    relocked = None
    for _ in range(spec["cycles"]):
        await h.cycle()
        if relocked is None and h.lost_seen is not None and h.status()[0]:
            relocked = h.cycles - h.lost_seen
    if relocked is not None:
        await h.cycle(AFTER_LOCK)
    status = await h.read(STATUS)
    runs = {kind: count - before[kind] for kind, count in counted(h, spec).items()}
    figures.update(status=status, lost_after_cycles=(h.lost_seen - kicked) if h.lost_seen else None,
                   oe_off_inside_latency=h.oe_in_latency, oe_cycles_after_kick=h.oe_cycles - oe_before,
                   windows_after_kick=runs, relock_cycles=relocked, band=int(h.dut.band.value),
                   trim_before=h.trims[trims_before - 1], trim=int(h.dut.trim.value),
                   trims_after_kick=h.trims[trims_before:],
                   sampling_failed=h.sampling_failed)
    if h.lost_seen is None or h.lost_seen < kicked:
        reasons.append("lost never set after the kick")
    if not status & LOST:
        reasons.append("lost not sticky")
    if relock:
        if not status & LOCKED or status & (LOCK_FAIL | BUSY):
            reasons.append(f"status {status:#04x} after the relock")
        lock_checks(h, 0, reasons)
        # a relock reruns gain, delay and trim; a fall back adds a whole calibration
        calibrations = 1 if force else 0
        want = dict(band=5 * calibrations, gain=3 * (1 + calibrations),
                    delay=2 * (1 + calibrations))
        if runs != want:
            reasons.append(f"windows after the kick {runs}, expected {want}")
        if h.sampling_failed != (1 if force else 0):
            reasons.append(f"{h.sampling_failed} sampling steps failed")
        if force is not None and force.state != "done":
            reasons.append(f"the forced sampling step is {force.state}")
        if not force and int(h.dut.band.value) != band_before:
            reasons.append(f"band moved from {band_before} to {int(h.dut.band.value)} in the relock")
        # the oscillator counted at the delay codes, then the new code
        k = trim.load(spec["rtl"])
        codes = h.delay_codes[codes_before:]
        if codes != [k.code_low, k.code_high] * (1 + calibrations):
            reasons.append(f"delay windows after the kick at codes {codes}")
        own = logic_choice(h.dut, spec["n"], k)
        if own.code != int(h.dut.trim.value):
            reasons.append(f"trim {int(h.dut.trim.value)}, drisa.trim on the relock's counts {own.code}")
        most = spec["relock_most"] + (spec["fail_back"] if force else 0)
        if relocked is None or relocked > most:
            reasons.append(f"relocked after {relocked} cycles, allowed {most}")
    else:
        if status & (LOCKED | BUSY):
            reasons.append(f"status {status:#04x} after a loss without relock")
        if h.oe_cycles - oe_before > KICK_LATENCY:
            reasons.append(f"oe high for {h.oe_cycles - oe_before} cycles after the kick")
        if any(runs.values()):
            reasons.append(f"windows after the kick {runs} without relock")


async def run_until_fail(h, most):
    start = h.cycles
    while h.cycles - start < most:
        await h.cycle()
        if int(h.dut.lock_fail.value):
            return h.cycles - start
    return None


async def case_lock_fail(h, spec, reasons, figures):
    h.force = lambda out: bool(out["sspd_en"])
    await h.write(NDIV, spec["n"])
    if spec["kind"] == "lock_fail_manual":
        await h.write(BAND, spec["band"])
        await h.write(TRIM, spec["trim"])
        await h.write(CTRL, START | MANUAL)
    else:
        await h.write(CTRL, START)
    ended = await run_until_fail(h, 2 * spec["expect_cycles"])
    # nothing more may start
    await h.cycle(AFTER_LOCK)
    sampling = h.sampling
    windows = counted(h, spec)
    status = await h.read(STATUS)
    figures.update(status=status, lock_fail_cycles=ended, sampling_steps=sampling,
                   sampling_failed=h.sampling_failed, windows=windows)
    calibrations = 0 if spec["kind"] == "lock_fail_manual" else 1
    if ended != spec["expect_cycles"]:
        reasons.append(f"lock_fail after {ended} cycles, expected {spec['expect_cycles']}")
    if status != LOCK_FAIL:
        reasons.append(f"status {status:#04x}, expected lock_fail alone")
    if (sampling, h.sampling_failed) != (2, 2):
        reasons.append(f"{sampling} sampling steps, {h.sampling_failed} failed, expected 2 and 2")
    want = dict(band=5 * calibrations, gain=3 * calibrations, delay=2 * calibrations)
    if windows != want:
        reasons.append(f"windows {windows}, expected {want}")
    if h.first_lock is not None:
        reasons.append(f"locked at cycle {h.first_lock}")
    if h.oe_cycles:
        reasons.append(f"oe high for {h.oe_cycles} cycles")
    if any(int(getattr(h.dut, name).value) for name in ("fll_en", "sspd_en", "dz_en", "div_rstn")):
        reasons.append("a loop control is on after lock_fail")
    await h.write(CTRL, START)
    await h.cycle()
    if int(h.dut.lock_fail.value):
        reasons.append("start left lock_fail set")


async def case_ndiv_locked(h, spec, reasons, figures):
    lock = await cold(h, spec["n"])
    lock_checks(h, lock, reasons)
    if lock is None:
        return
    h.n_values = set()
    await h.write(NDIV, spec["new_n"])
    await h.cycle(spec["cycles"])
    if h.n_values != {spec["n"]}:
        reasons.append(f"divider saw n {sorted(h.n_values)} before start")
    reasons_before = len(reasons)
    lock_checks(h, 0, reasons)
    if len(reasons) > reasons_before:
        reasons[-1] = "before start: " + reasons[-1]
    await h.write(CTRL, START)
    h.plant.n = spec["new_n"]
    lock = await h.run_until_lock(COLD_CYCLES)
    if lock is not None:
        await h.cycle(AFTER_LOCK)
    lock_checks(h, lock, reasons)
    figures.update(n=int(h.dut.n.value), relock_time_us=lock * CLOCK_NS / 1000 if lock else None)
    if int(h.dut.n.value) != spec["new_n"]:
        reasons.append(f"n is {int(h.dut.n.value)} after start")


async def case_manual(h, spec, reasons, figures):
    await h.write(NDIV, spec["n"])
    await h.write(BAND, spec["band"])
    await h.write(TRIM, spec["trim"])
    await h.write(CTRL, START | MANUAL)
    lock = await h.run_until_lock(COLD_CYCLES)
    if lock is not None:
        await h.cycle(AFTER_LOCK)
    lock_checks(h, lock, reasons)
    band, trim = await h.read(BAND), await h.read(TRIM)
    figures.update(lock_time_us=lock * CLOCK_NS / 1000 if lock is not None else None,
                   band=band, trim=trim)
    if (band, trim) != (spec["band"], spec["trim"]):
        reasons.append(f"band and trim read {band} and {trim}, written {spec['band']} and {spec['trim']}")


class LibraryBus:
    """the C bring-up library on the bench's bus: its blocking calls run in a thread, and
    its bus callbacks wait for the bus coroutines"""

    def __init__(self, h, path):
        self.h = h
        self.reads = 0
        self.writes = 0
        self.started = None
        self.device = bringup.Device(bringup.Library(path), resume(self.read), resume(self.write))

    async def read(self, address):
        self.reads += 1
        return await self.h.read(address)

    async def write(self, address, value):
        self.writes += 1
        await self.h.write(address, value)
        if address == CTRL and value & START:
            self.started = self.h.cycles

    async def call(self, name, *arguments):
        return await bridge(getattr(self.device, name))(*arguments)

    def lock_cycles(self):
        """cycles from the start write to locked, as run_until_lock counts them"""
        if self.h.first_lock is None or self.started is None:
            return None
        return self.h.first_lock + 1 - self.started


def expect(reasons, call, got, want):
    if got != want:
        reasons.append(f"{call} returned {got}, expected {want}")


async def library_lock_checks(h, library, spec, code, status, reasons, figures):
    lock = library.lock_cycles()
    figures.update(code=code, status=status, reads=library.reads,
                   lock_time_us=lock * CLOCK_NS / 1000 if lock is not None else None)
    expect(reasons, "wait for lock", code, "ok")
    if code == "ok" and not status & LOCKED:
        reasons.append(f"ok with status {status:#04x}")
    if code == "ok" and not int(h.dut.locked.value):
        reasons.append("ok while the logic is not locked")
    if lock is not None and lock > COLD_CYCLES:
        reasons.append(f"locked {lock} cycles after start")
    if lock is not None:
        await h.cycle(AFTER_LOCK)
    lock_checks(h, lock, reasons)
    if lock is not None and h.plant.helper_passed != h.helper_at_lock:
        reasons.append(f"{h.plant.helper_passed - h.helper_at_lock} helper pulses after lock")
    code, band, trim_code = await library.call("band_trim")
    expect(reasons, "band_trim", code, "ok")
    if (band, trim_code) != (int(h.dut.band.value), int(h.dut.trim.value)):
        reasons.append(f"library read band {band} and trim {trim_code}, the logic drives "
                       f"{int(h.dut.band.value)} and {int(h.dut.trim.value)}")
    code, gain = await library.call("gain")
    expect(reasons, "gain", code, "ok")
    if gain != int(h.dut.gain_count.value):
        reasons.append(f"library read GAIN {gain}, the logic holds {int(h.dut.gain_count.value)}")
    figures.update(band=band, trim=trim_code, gain=gain)


async def case_bringup_cold(h, spec, reasons, figures):
    library = LibraryBus(h, spec["library"])
    early = spec.get("early_reads")
    if early:
        expect(reasons, f"set_n({spec['n']})", await library.call("set_n", spec["n"]), "ok")
        expect(reasons, "start", await library.call("start"), "ok")
        # a wait far shorter than the sequence times out with the logic still busy
        code, status = await library.call("wait_lock", early)
        expect(reasons, f"wait_lock({early})", code, "timeout")
        if not status & BUSY or status & LOCKED:
            reasons.append(f"status {status:#04x} at the time-out")
        if library.reads != early + 2:
            reasons.append(f"{library.reads} reads for a wait of {early}")
        code, status = await library.call("wait_lock", LOCK_READS - early)
    else:
        code, status = await library.call("lock", spec["n"], LOCK_READS)
    await library_lock_checks(h, library, spec, code, status, reasons, figures)
    if code == "ok":
        trim_checks(h, spec, reasons, figures)


async def case_bringup_manual(h, spec, reasons, figures):
    library = LibraryBus(h, spec["library"])
    expect(reasons, f"set_n({spec['n']})", await library.call("set_n", spec["n"]), "ok")
    writes = library.writes
    for band, trim_code in ((16, spec["trim"]), (spec["band"], 32)):
        code = await library.call("start_manual", band, trim_code)
        expect(reasons, f"start_manual({band}, {trim_code})", code, "argument")
    if library.writes != writes:
        reasons.append("a refused manual start wrote the bus")
    code = await library.call("start_manual", spec["band"], spec["trim"])
    expect(reasons, "start_manual", code, "ok")
    code, status = await library.call("wait_lock", LOCK_READS)
    await library_lock_checks(h, library, spec, code, status, reasons, figures)
    if (figures["band"], figures["trim"]) != (spec["band"], spec["trim"]):
        reasons.append(f"band and trim read {figures['band']} and {figures['trim']}, "
                       f"written {spec['band']} and {spec['trim']}")


async def case_bringup_bad_n(h, spec, reasons, figures):
    library = LibraryBus(h, spec["library"])
    n = spec["n"]
    code, status = await library.call("lock", n, LOCK_READS)
    expect(reasons, f"lock({n})", code, "ok")
    if code != "ok":
        return
    h.n_values = set()
    refused, disagree = [], []
    # every byte through the library, and each value it refuses written on the bus, so
    # that the register's own refusal is seen beside the library's
    for value in list(range(256)) + list(WIDE_N):
        writes = library.writes
        code = await library.call("set_n", value)
        if code == "bad_n":
            refused.append(value)
            if library.writes != writes:
                reasons.append(f"set_n({value}) refused after writing the bus")
            code, kept = await library.call("get_n")
            if (code, kept) != ("ok", n):
                reasons.append(f"get_n after set_n({value}) gave {code}, {kept}")
            if value <= 0xff:
                await h.write(NDIV, value)
                code, status = await library.call("status")
                if code != "ok" or not status & BAD_N:
                    disagree.append(value)
                code = await library.call("set_n", n)
                expect(reasons, f"set_n({n}) after {value}", code, "ok")
        elif code == "ok":
            code = await library.call("set_n", n)
            expect(reasons, f"set_n({n}) after {value}", code, "ok")
        else:
            reasons.append(f"set_n({value}) returned {code}")
    want = [v for v in range(256) if not 16 <= v <= 24] + list(WIDE_N)
    if refused != want:
        reasons.append(f"library refused {len(refused)} values, {sorted(set(refused) ^ set(want))[:8]} "
                       f"differ from outside 16 to 24")
    if disagree:
        reasons.append(f"the register accepted {disagree[:8]} that the library refused")
    code, status = await library.call("status")
    if code != "ok" or status & BAD_N or not status & LOCKED:
        reasons.append(f"status {code}, {status:#04x} at the end")
    await h.cycle(AFTER_LOCK)
    if h.n_values != {n}:
        reasons.append(f"divider saw n {sorted(h.n_values)}")
    lock_checks(h, 0, reasons)
    figures.update(refused=len(refused), register_disagrees=len(disagree), n=int(h.dut.n.value),
                   reads=library.reads, writes=library.writes)


async def case_bringup_fail(h, spec, reasons, figures):
    library = LibraryBus(h, spec["library"])
    if spec["expect"] == "lock_fail":
        h.force = lambda out: bool(out["sspd_en"])
    code, status = await library.call("lock", spec["n"], spec.get("reads", LOCK_READS))
    figures.update(code=code, status=status, reads=library.reads)
    expect(reasons, f"lock({spec['n']})", code, spec["expect"])
    flag = {"band_fail": BAND_FAIL, "trim_fail": TRIM_FAIL, "lock_fail": LOCK_FAIL}[spec["expect"]]
    if status != flag:
        reasons.append(f"status {status:#04x} with {code}")
    await h.cycle(AFTER_LOCK)
    code, later = await library.call("wait_lock", 1)
    expect(reasons, "wait_lock after the failure", code, spec["expect"])
    if h.first_lock is not None:
        reasons.append(f"locked at cycle {h.first_lock}")
    if h.oe_cycles:
        reasons.append(f"oe high for {h.oe_cycles} cycles")


KINDS = {"manual": case_manual, "cold": case_cold, "band_fail": case_fail, "trim_fail": case_fail,
         "trim_grid": case_trim_grid, "bad_n": case_bad_n, "relock": case_relock, "lost": case_relock,
         "relock_default": case_relock, "relock_slip": case_relock, "lock_fail": case_lock_fail,
         "lock_fail_manual": case_lock_fail, "ndiv_locked": case_ndiv_locked,
         "bringup_cold": case_bringup_cold, "bringup_manual": case_bringup_manual,
         "bringup_bad_n": case_bringup_bad_n, "bringup_fail": case_bringup_fail}


@cocotb.test()
async def run_case(dut):
    """one case of the logic bench, read from and reported to JSON files"""
    spec = json.loads(Path(os.environ["DRISA_CASE"]).read_text())
    result_path = Path(os.environ["DRISA_RESULT"])
    reasons, figures = [], {}
    h = None
    try:
        params = case_params(spec)
        loop = plant.Plant(params, spec["n"], spec.get("offset", 0.0))
        trim.load(spec["rtl"])
        h = Harness(dut, loop)
        await h.reset()
        await KINDS[spec["kind"]](h, spec, reasons, figures)
        common_checks(h, reasons)
        if spec.get("state"):
            Path(spec["state"]).write_text(json.dumps(h.plant.state()) + "\n")
    except (CaseFailure, plant.PlantError, model.ModelError, trim.TrimError,
            bringup.BringupError) as error:
        reasons.append(f"error: {error}")
    except Exception as error:
        reasons.append(f"error: {type(error).__name__}: {error}")
        traceback.print_exc()
    figures.update(cycles=h.cycles if h else 0, first_lock=h.first_lock if h else None,
                   windows_seen={f"{length} {sel}": count for (length, sel), count in
                                 (h.windows.items() if h else ())})
    result = {"name": spec["name"], "passed": not reasons, "reasons": reasons,
              "figures": figures}
    result_path.write_text(json.dumps(result, indent=1, default=float) + "\n")
