import argparse
import dataclasses
import importlib
import json
import os
import re
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from drisa import loopbench as lb
from drisa import measure, model, plant
from drisa import trim as trimrule
from drisa import ringbench as rb
from drisa.lean import first_stage, ic_lines, reference, subckt
from drisa.spice import Corner, SpiceError, kit_cells, read_raw, run_timed

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
TOP = ROOT / "circuits" / "drisa.sp"

F_REF = lb.F_REF
RANGE_N = tuple(range(16, 25))
PROBE_N = 24
COLD_N = (16, 20, 24)
SWEEP_N = (16, 24)
OFFSETS = 8
GAIN_LOW, GAIN_HIGH = 0.77, 1.27
# held difference at lock: 55 mV of systematic pump offset less and plus 3 sigma of 55 mV
HELD_LOW, HELD_HIGH = -0.110, 0.220
# a part at 4 sigma of static offset either side, 50 us with the held difference's noise
NOISE_HELD = (0.055 + 4 * 0.055, 0.055 - 4 * 0.055)
BANDS = plant.BANDS
CODES = plant.CODES

# band table: every band at VMID, the bands nearest 16 and 24 times the reference at
# every level, and the others' shape between those, which moves the shape of the band
# of N = 20 by 0.013% at tt
LEVELS = (0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50)
VMID = 0.35
STEPS = 50
# Only the seed starts cold, from the kick, START before its window. Every other point
# starts from the seed's last state with its own band decoder, switched-in capacitors and
# the replica at its level from the staircase, through an operating point, with vbp held
# for HOLD_PERIODS and its window WARM_PERIODS ring periods in, as the ring bench does.
SEED_BAND = 15
START = 2e-9
WARM_PERIODS = 1
HOLD_PERIODS = 1
WINDOW_CYCLES = 5
# 0.1% is 6 MHz at 6 GHz, 2 mV of lock voltage, and the equal steps between levels move
# every level alike, which the slope does not see
DRIFT = 1e-3
LONGER = 2.5
STIFF_OHMS = 10
# bounds of every corner's band frequencies, for sizing the runs only
SLOW_GUESS, SLOW_RATIO = 2.2e9, 1.065
FAST_GUESS, FAST_RATIO = 4.0e9, 1.08
# A vmid point's window comes from the band above times a band's mean fall, 0.922 to
# 0.946 at every corner, and its step from the fast bound as before, since a step sized
# like the levels' moved the bands by 0.05% and the trim at N = 22 by a code
BAND_FALL = 0.934
MID_SLOW = 0.9

# pulser alone, as its decks run it: pulse widths on the last pulse and oscillator at a
# few codes, read linearly in between; the
# width bends most below code 8, where the trim sits at tt and ff, so the codes are close there
WIDTH_CODES = (0, 4, 8, 12, 16, 31)
OSC_CODES = (0, 16, 31)
PULSER_FIRST = 0.5e-9
PULSER_PERIOD = 1.5e-9
# widths on the second pulse: read on the third they differed after the scale to the
# pump probes by 0.16% at most at tt
PULSER_EDGES = 2
OSC_SETTLE = 0.8e-9
# two periods, inside the oscillator run's 6 ns at every corner and crossing
OSC_EDGES = 3

# decks of the blocks whose figures the plant takes: the dead zone bench as committed,
# and the slipdet and fllpump benches cut to the figures the plant takes
BLOCK_DECKS = {"fllpump": "fllpump_plant", "deadzone": "deadzone", "slipdet": "slipdet_plant"}
KIT = ("BUFx2_ASAP7_75t_L", "INVx1_ASAP7_75t_L", "BUFx4_ASAP7_75t_L", "BUFx12f_ASAP7_75t_L")

# area: fins at the kit inverter's density, INVx1 being three 0.054 um sites of the
# 0.270 um row for 3 + 3 fins; capacitors at the density of a gate of that area
SITE_UM = (0.054, 0.270)
INVERTER_SITES = 3
INVERTER_FINS = 6
MOS_CAP_FINS = 100
MOS_CAP_HZ = 1e9


# jitter run of review row R7: each clks edge moves from its nominal time, independently
# from cycle to cycle, and takes the sampling edge, the PFD's reference edge and the pump
# pulse with it
JITTER_N = 16
# the offset sweep's start with the divider's edge furthest from the reference's
JITTER_OFFSET = OFFSETS // 2
JITTER_CYCLES = 12_500
JITTER_RMS = 1.5e-12
JITTER_SEED = 20261220
# the run's edges must sit on the offsets asked for, within float rounding
EDGE_MATCH = 1e-15
# trim targets tried, in ps GHz/V
CENTRE_TARGETS = np.arange(200, 601, 5)


class BenchError(RuntimeError):
    pass


# arithmetic

def guess(band, volt=VMID):
    """slowest and fastest frequency a band can have at any corner, for run sizing"""
    slow = SLOW_GUESS * SLOW_RATIO ** band * (0.9 if volt < VMID else 1.0)
    fast = FAST_GUESS * FAST_RATIO ** band * (1.0 if volt < VMID else 1.1)
    return slow, fast


def level_frequencies(falls, ends, window, drift=DRIFT):
    """frequency over the last window of each level, and the fractional change of the
    mean period between the window's halves"""
    falls = np.asarray(falls, dtype=float)
    out = []
    for end in ends:
        inside = falls[(falls > end - window) & (falls <= end)]
        if inside.size < WINDOW_CYCLES + 1:
            raise BenchError(f"{inside.size} ring crossings in the {window * 1e9:.2f} ns "
                             f"before {end * 1e9:.3f} ns, need {WINDOW_CYCLES + 1}")
        periods = np.diff(inside)
        half = periods.size // 2
        moved = float(np.mean(periods[-half:]) / np.mean(periods[:half]) - 1)
        out.append((float((inside.size - 1) / (inside[-1] - inside[0])), moved))
    return out


def shape_table(mid, anchors, levels=LEVELS, vmid=VMID):
    """frequencies of every band at every level: an anchor band as measured, another
    band's vmid frequency times the shape f(v) / f(vmid) of the anchors either side,
    interpolated linearly in the band code and held beyond the end anchors"""
    mid = np.asarray(mid, dtype=float)
    if mid.ndim != 1 or mid.size < 2 or not np.all(np.isfinite(mid)) or np.any(mid <= 0):
        raise BenchError("vmid frequencies must be positive and finite, one a band")
    if np.any(np.diff(mid) <= 0):
        raise BenchError("vmid frequencies do not rise with the band code")
    if not anchors:
        raise BenchError("need one or more anchor bands")
    k = levels.index(vmid)
    bands = sorted(anchors)
    shapes = []
    for band in bands:
        row = np.asarray(anchors[band], dtype=float)
        if row.shape != (len(levels),) or not np.all(np.isfinite(row)) or np.any(row <= 0):
            raise BenchError(f"anchor band {band} needs {len(levels)} positive frequencies")
        shapes.append(row / row[k])
    shapes = np.array(shapes)
    table = np.empty((mid.size, len(levels)))
    for band in range(mid.size):
        if band in anchors:
            table[band] = anchors[band]
            continue
        shape = [np.interp(band, bands, shapes[:, j]) for j in range(len(levels))]
        table[band] = mid[band] * np.array(shape)
    return table


def ring_curve(row, levels=LEVELS):
    """the ring's frequency through the levels; natural ends, since the not-a-knot ends
    overshoot where the ring bends sharply at 0.20 V (ff) and the curve then falls"""
    return CubicSpline(levels, np.asarray(row, dtype=float), bc_type="natural")


def lock_voltage(curve, target, levels=LEVELS):
    """vctrl inside the table's span where a band's curve meets target with a positive slope"""
    roots = [float(v) for v in np.atleast_1d(curve.solve(target, extrapolate=False))
             if levels[0] <= v <= levels[-1] and curve(v, 1) > 0]
    if not roots:
        return None
    if len(roots) > 1:
        raise BenchError(f"the band reaches {target / 1e9:g} GHz at several vctrl: {roots}")
    return roots[0]


def local_poly(curve, v):
    """quadratic with the curve's value, slope and curvature at v"""
    value, slope, bend = float(curve(v)), float(curve(v, 1)), float(curve(v, 2)) / 2
    return np.array([bend, slope - 2 * bend * v, value - slope * v + bend * v * v])


def code_table(codes, values, count=CODES):
    """a value at every code, linear between the measured codes"""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.size < 2 or codes.size != values.size or np.any(np.diff(codes) <= 0):
        raise BenchError("need two or more codes in order with one value each")
    if codes[0] != 0 or codes[-1] != count - 1:
        raise BenchError(f"the measured codes must include 0 and {count - 1}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchError(f"values must be positive and finite: {values}")
    return np.interp(np.arange(count), codes, values)


def pump_figures(pumps):
    """transconductance and offset current of the pump, from each probe's charge per held
    volt and charge at zero over its own pulse width"""
    gm = [p["q_per_v"] / p["width"] for p in pumps.values()]
    offset = [p["q_offset"] / p["width"] for p in pumps.values()]
    if not pumps or min(p["width"] for p in pumps.values()) <= 0:
        raise BenchError("pump probes need positive pulse widths")
    return float(np.mean(gm)), float(np.mean(offset)), float(np.ptp(gm) / np.mean(gm))


def block_figure(figures, name, scale):
    if name not in figures:
        raise BenchError(f"block bench figure {name} is missing")
    return figures[name] * scale


def logic_choice(curves, vdd, n, osc_hz, target=None):
    """band and trim that the logic's rules give on the measured ring: the band whose
    frequency at vmid is nearest n f_ref, and drisa.trim's bit-exact gain step and trim on
    the counts that its windows would see of that band and of the pulser's oscillator;
    target (ps GHz/V) stands in for the RTL's when given. Returns band, trim (None when the
    logic would fail) and the Kvco the logic takes"""
    k = trimrule.load()
    if target is not None:
        k = dataclasses.replace(k, target=int(round(target)))
    taps = trimrule.tap_voltages(vdd)
    f = n * F_REF
    mids = [float(c(taps[trimrule.CENTRE])) for c in curves]
    band = int(np.argmin(np.abs(np.array(mids) - f)))
    ring = {tap: float(curves[band](v)) for tap, v in taps.items()}
    choice = trimrule.on_ring(ring, osc_hz, n, F_REF, k)
    kvco = trimrule.kvco(choice.gain.root, k) if choice.gain.root is not None else None
    return band, choice.code, kvco


def loop_params(plant_params, curves, n, band, trim):
    """model parameters at one N: the plant's, with the ring as the measured curve's local
    quadratic at the lock voltage, so the loop sees the ring's own slope there"""
    v = lock_voltage(curves[band], n * F_REF)
    if v is None:
        return None, None
    base = plant.model_params(plant_params, n, band, trim)
    return dataclasses.replace(base, ring_poly=local_poly(curves[band], v)), v


def scaled(params, gain):
    return dataclasses.replace(params, q_per_v=gain * params.q_per_v,
                               q_offset=gain * params.q_offset)


def offset_held(params, held):
    """model parameters with the pump's offset charge set so that the loop locks where
    the held difference, as the pump sees it, is held (V); Kpd and the pump's gm are then
    the held table's slope there"""
    return dataclasses.replace(params, q_offset=-params.q_per_v * float(held))


def margin(bandwidths, low=8e6, high=15e6):
    """least ratio by which bandwidths clear the limits, below 1 when one misses"""
    x = np.asarray(bandwidths, dtype=float)
    if x.size == 0 or not np.all(np.isfinite(x)) or np.any(x <= 0):
        raise BenchError("bandwidths must be positive and finite")
    return float(min(np.min(x) / low, high / np.max(x)))


# area

def _value(text, params):
    """a device parameter: a number with an optional unit, or {name} or {number*name}"""
    text = text.strip().strip("{}'")
    units = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}
    product = 1.0
    for factor in text.lower().split("*"):
        if factor in params:
            product *= params[factor]
            continue
        found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[afpnumkg]?)", factor)
        if not found:
            raise BenchError(f"cannot read the value {text!r}")
        product *= float(found.group(1)) * units.get(found.group(2), 1.0)
    return product


def _subckts(text):
    """subcircuits of a netlist as {name: (ports, defaults, body lines)}"""
    out = {}
    text = re.sub(r"\n\+", " ", text)
    for found in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b", text, re.S | re.M | re.I):
        head = found.group(2).split()
        ports = [w for w in head if "=" not in w and w.lower() != "params:"]
        defaults = {w.split("=")[0].lower(): w.split("=")[1] for w in head if "=" in w}
        out[found.group(1)] = (ports, defaults, found.group(3).splitlines())
    return out


def device_count(cells, top, params=None, scales=None):
    """fins and explicit capacitance (F) under subcircuit top, wire loads left out"""
    scales = scales or {"rscale": 1.0, "cscale": 1.0, "wscale": 1.0}
    if top not in cells:
        raise BenchError(f"no subcircuit {top} in the netlist")
    _, defaults, body = cells[top]
    values = dict(scales)
    for name, text in defaults.items():
        values[name] = _value(text, scales)
    values.update(params or {})
    fins, capacitance = 0.0, 0.0
    for line in body:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind in "nm" and len(words) >= 6:
            sizes = {w.split("=")[0].lower(): w.split("=", 1)[1] for w in words[6:] if "=" in w}
            if "nfin" not in sizes:
                raise BenchError(f"{top}: device {words[0]} has no nfin")
            multiple = _value(sizes.get("m", "1"), values)
            fins += _value(sizes["nfin"], values) * multiple
        elif kind == "c" and len(words) >= 4:
            # wire loads and the kit cells' extracted parasitics are not capacitors to build
            if "wscale" in words[3].lower() or top.endswith("_ASAP7_75t_L") or top.startswith("PM_"):
                continue
            capacitance += _value(words[3], values)
        elif kind == "x" and top.endswith("_ASAP7_75t_L"):
            # a kit cell's subcircuits are its extracted parasitics, with no devices
            continue
        elif kind == "x":
            assigned = {w.split("=")[0].lower(): _value(w.split("=", 1)[1], values)
                        for w in words[1:] if "=" in w}
            plain = [w for w in words[1:] if "=" not in w and w.lower() != "params:"]
            f, c = device_count(cells, plain[-1], assigned, scales)
            fins += f
            capacitance += c
    return fins, capacitance


def area_um2(fins, capacitance, cap_per_fin):
    """silicon of the devices and of the capacitors built as gates of the same density"""
    if fins <= 0 or capacitance < 0 or cap_per_fin <= 0:
        raise BenchError("area needs positive fins and gate capacitance a fin")
    per_fin = SITE_UM[0] * INVERTER_SITES * SITE_UM[1] / INVERTER_FINS
    return fins * per_fin + capacitance / cap_per_fin * per_fin, per_fin


# plant file

def plant_data(command, corner, table, held, pumps, pulser, blocks, filter_rc, trim):
    """the plant parameter set of one corner as a dictionary, checked by drisa.plant"""
    gm, offset, _ = pump_figures(pumps)
    widths = pulser["widths"]
    fraction = held["grid"] / held["period"]
    # the held difference as the pump sees it: the charge a cycle at the held runs' trim
    effective = (held["charges"] / widths[trim] - offset) / gm
    data = {
        "generated_by": command,
        "corner": corner.name,
        "vdd": corner.vdd,
        "f_ref": F_REF,
        "levels": list(LEVELS),
        "band_table": np.asarray(table, dtype=float).tolist(),
        "preset_v": list(trimrule.tap_voltages(corner.vdd).values()),
        "held_fraction": fraction.tolist(),
        "held_v": effective.tolist(),
        "pump_gm": gm,
        "pump_offset_a": offset,
        "pulse_delay_s": float(np.mean([p["delay"] for p in pumps.values()])),
        "pulse_width_s": widths.tolist(),
        "osc_hz": pulser["osc"].tolist(),
        "r": filter_rc[0],
        "c1": filter_rc[1],
        "c2": filter_rc[2],
        "fll_current_a": 0.5 * (block_figure(blocks["fllpump"], "up_ua_035", 1e-6)
                                + block_figure(blocks["fllpump"], "dn_ua_035", 1e-6)),
        "dead_zone_s": min(block_figure(blocks["deadzone"], "dz_up_ps", 1e-12),
                           block_figure(blocks["deadzone"], "dz_dn_ps", 1e-12)),
        "slip_threshold_v": block_figure(blocks["slipdet"], "threshold_mv", 1e-3),
    }
    plant.parse(data)
    return data


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


# runs

class ModelBench:
    def __init__(self, corner, workers=2):
        self.corner = corner
        self.vdd = corner.vdd
        self.workdir = Path(corner.workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.loop = lb.Bench(corner, PROBE_N, workers=1)
        self.lean = self.loop.lean
        # every lean run here drives vctrl, the band points, the lock wave, the held
        # probes and the noise estimate's kicks; without the released preset band 9 at
        # vmid moved by 3e-7 at tt, and the runs took 16 to 23% less CPU
        self.lean.no_preset = True
        self.cells = self.loop.cells
        self.pool = ThreadPoolExecutor(workers)
        self.cpu = {}
        self.lock = threading.Lock()
        self.retried = []

    def simulate(self, title, text, folder):
        _, cpu = run_timed(text, folder, title)
        with self.lock:
            self.cpu[title] = cpu
        return read_raw(Path(folder) / f"{title}.raw")

    # band table

    def point_run(self, band, level, slow, fast, title, start, warm=None):
        """one lean run of a band with vctrl held at level through a stiff source on both
        filter nodes, so vc1 follows and no current flows in R: from the kick with every
        node saved, or from warm, the seed's state and the replica's at the level; the
        frequency over a window of WINDOW_CYCLES + 1 slowest periods after start, the
        window's drift, and the rawfile"""
        window = (WINDOW_CYCLES + 1) / slow
        stop = start + window
        step = 1 / (STEPS * fast)
        # the source node ends in _src, so that a warm start leaves it to its source; the
        # ring bench's rshunt beside cshunt, without which its warm starts read 200 ppm off
        extra = [f"Vlevel level_src 0 {level:.6g}", f"Rlevel level_src vctrl {STIFF_OHMS}",
                 f"Rlevel1 level_src vc1 {STIFF_OHMS}", rb.SHUNT]
        if warm is None:
            kick = {"p1": 0, "n1": self.vdd, "p2": self.vdd, "n2": 0, "p3": 0, "n3": self.vdd,
                    "vctrl": level, "vc1": level}
            text = self.lean.text(title, band=band, stop=stop, step=step, ic=kick, save=(),
                                  extra=extra + rb.bank_holds(band, self.vdd))
        else:
            seed, replica = warm
            try:
                state = rb.start_state(seed, replica, band, level, self.vdd)
                hold = [rb.hold_line(node, state[node], HOLD_PERIODS / slow) for node in rb.HOLD]
            except rb.BenchError as err:
                raise BenchError(f"{title}: {err}") from None
            held = tuple(f"xring.{name}" for name in rb.band_levels(band))
            text = rb.without_uic(self.lean.text(title, band=band, stop=stop, step=step, ic=state,
                                                 save=("v(p3)", "v(n3)") + held,
                                                 extra=extra + hold))
        w = self.simulate(title, text, self.workdir / "bands" / title)
        if warm is not None:
            try:
                rb.check_held(w, band, self.vdd)
            except rb.BenchError as err:
                raise BenchError(f"{title}: {err}") from None
        falls = measure.crossings(w["time"], w["v(p3)"] - w["v(n3)"], 0.0, "fall")
        (f, moved), = level_frequencies(falls, [stop], window)
        return f, moved, w

    def band_point(self, band, level, slow, fast, title, warm=None):
        """frequency of a band at a level, run again once with LONGER start if the
        window drifts; a run that still drifts is an error"""
        start = START if warm is None else WARM_PERIODS / slow
        f, moved, w = self.point_run(band, level, slow, fast, title, start, warm)
        if abs(moved) > DRIFT:
            with self.lock:
                self.retried.append(f"{title} ({moved * 100:.3f}% drift)")
            f, moved, w = self.point_run(band, level, slow, fast, title + "_longer",
                                         start * LONGER, warm)
            if abs(moved) > DRIFT:
                raise BenchError(f"band {band} at {level:.2f} V: the ring period still moves "
                                 f"by {moved * 100:.3f}% after the longer start")
        return f, w

    def replica_levels(self, levels, title):
        """replica nodes settled at each level, from the ring bench's staircase on the
        corner's preamble"""
        text, ends = rb.Deck(self.corner).replica_text(title, levels)
        w = self.simulate(title, text, self.workdir / "bands" / title)
        try:
            return rb.replica_states(w, levels, ends)
        except rb.BenchError as err:
            raise BenchError(f"{title}: {err}") from None

    # pulser alone

    def pulser_run(self, vctrl, warm):
        """pulse width and delay at WIDTH_CODES from benches/pulser_widths.sp and the
        oscillator at OSC_CODES from benches/pulser_osc.sp, each block started from the
        lean ring's warm state, as the bias takes many nanoseconds from zero"""
        ref = [PULSER_FIRST + k * PULSER_PERIOD for k in range(PULSER_EDGES)]
        loads = {"pulser_widths": gmpump_first(self.cells),
                 "pulser_osc": first_stage(self.cells, "counter", "posc")}
        states = {"pulser_widths": warm_state(warm, [f"w{c}" for c in WIDTH_CODES]),
                  "pulser_osc": warm_state(warm, [f"o{c}" for c in OSC_CODES], main=False)}
        raws = {}
        for deck in ("pulser_widths", "pulser_osc"):
            head = [self.loop.preamble + loads[deck], f".param vlock={vctrl:.6g}"]
            text = filled((BENCHES / f"{deck}.sp").read_text(), head, ic_lines(states[deck]))
            title = "pulser" if deck == "pulser_widths" else deck
            raws[deck] = self.simulate(title, text, self.workdir / "pulser")
        return pulser_figures(raws["pulser_widths"], self.vdd, ref, raws["pulser_osc"])

    # block benches

    def block_deck(self, name):
        title, body = (BENCHES / f"{BLOCK_DECKS[name]}.sp").read_text().split("\n", 1)
        if self.corner.netlist:
            preamble = self.corner.preamble([])
        else:
            files = [ROOT / "circuits" / f"{b}.sp" for b in lb.BLOCKS]
            preamble = self.corner.preamble(files, kit=KIT)
        folder = self.workdir / "blocks" / name
        text, cpu = run_timed(f"{title}\n{preamble}{body}", folder, name)
        with self.lock:
            self.cpu[name] = cpu
        found = {}
        for line in text.splitlines():
            hit = re.match(r"^(\w+) = ([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$", line)
            if hit:
                found[hit.group(1)] = float(hit.group(2))
        if not found:
            raise BenchError(f"the {name} bench printed no figure; see {folder}")
        return found

    # area

    def area(self):
        """devices and capacitors of the top level, and the gate capacitance a fin of a
        MOS capacitor from the corner's models"""
        cells = _subckts(self.cells + TOP.read_text())
        used = {line.split()[-1] for _, _, body in cells.values() for line in body
                if line.split() and line[0] in "Xx" and line.split()[-1].endswith("_ASAP7_75t_L")}
        missing = sorted(used - set(cells))
        if missing:
            cells.update(_subckts(kit_cells(missing)))
        # drawn sizes, so the passives at their nominal values
        fins, capacitance = device_count(cells, "drisa")
        lines = ["gate capacitance of a fin", self.loop.preamble, f"Vg g 0 DC {self.vdd:g} AC 1",
                 f"Nc 0 g 0 0 nmos_lvt l=20n nfin={MOS_CAP_FINS}", ".control",
                 f"ac lin 1 {MOS_CAP_HZ:g} {MOS_CAP_HZ:g}", "print imag(i(vg))", ".endc", ".end"]
        log, cpu = run_timed("\n".join(lines) + "\n", self.workdir / "area", "gate")
        with self.lock:
            self.cpu["gate"] = cpu
        found = re.findall(r"^imag\(i\(vg\)\)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", log, re.M | re.I)
        if not found:
            raise BenchError("the gate capacitance run printed no current")
        per_fin = abs(float(found[-1])) / (2 * np.pi * MOS_CAP_HZ * MOS_CAP_FINS)
        area, fin_area = area_um2(fins, capacitance, per_fin)
        return dict(area=area, fins=fins, capacitance=capacitance, cap_per_fin=per_fin,
                    fin_area=fin_area)


def gmpump_first(cells):
    """the gmpump's pulse inverter alone, the load that the pulse drives"""
    _, body = subckt(cells, "gmpump")
    stage = [line for line in body if line.split()[:1] and line.split()[0].lower() == "xp1"]
    if len(stage) != 1 or stage[0].split()[3] != "pulse":
        raise BenchError("the gmpump has no inverter Xp1 on its pulse input")
    words = stage[0].split("$")[0].split()
    return "\n".join([".subckt gmpump_first vdd vss pulse",
                      " ".join(["Xp1", "vdd", "vss", "pulse", words[4]] + words[5:]),
                      f"Cw_{words[4]} {words[4]} vss {{0.15f*wscale}}", ".ends gmpump_first"]) + "\n"


def filled(deck, head, ic):
    """a deck under benches/ with head after its title and ic before its control block"""
    title, body = deck.split("\n", 1)
    if body.count("\n.control\n") != 1:
        raise BenchError(f"the deck {title!r} needs one control block")
    circuit, control = body.split("\n.control\n")
    return "\n".join([title, *head, circuit, *ic, ".control", control])


def warm_state(warm, tags, main=True):
    """the lock wave's end state of the bias, sampler and pulser, given to the pulser and
    replica of each tag, and with main to the run's own replica and sampler"""
    state = {}
    for name, value in warm.items():
        if name.startswith("xpulser."):
            state.update({f"x{tag}.{name[len('xpulser.'):]}": value for tag in tags})
        elif name.startswith("xreplica."):
            state.update({f"xr{tag}.{name[len('xreplica.'):]}": value for tag in tags})
            if main:
                state[name] = value
        elif name in ("vbn", "vbp"):
            state.update({f"{name}{tag}": value for tag in tags})
            if main:
                state[name] = value
        elif name.startswith("xsampler.") and main:
            state[name] = value
    return state


def calibrated(pulser, pumps, spread=0.15):
    """the pulser's width table scaled to the pump probes' widths at their codes

    The pump probes run one pulser on its own bias for eight pulses, as in the loop. The
    pulser run's widths still narrow from pulse to pulse after its three, by about 4% a
    pulse at ss, alike at every code, so one scale by least squares carries them over."""
    table = np.asarray(pulser["widths"], dtype=float)
    ours = np.array([table[c] for c in sorted(pumps)])
    theirs = np.array([pumps[c]["width"] for c in sorted(pumps)])
    if not np.all(np.isfinite(theirs)) or np.any(theirs <= 0):
        raise BenchError(f"pump probe widths {theirs} are not positive")
    scale = float(np.dot(ours, theirs) / np.dot(ours, ours))
    if abs(scale - 1) > spread:
        raise BenchError(f"the pulser run's widths are {1 / scale:.3f} times the pump probes'")
    return dict(pulser, widths=table * scale, scale=scale,
                residual=float(np.max(np.abs(ours * scale / theirs - 1))))


def pulser_figures(w, vdd, ref, osc=None):
    """widths and delays from run w, and the oscillators' periods from run osc, or from
    w when it holds them too"""
    osc = w if osc is None else osc
    t = w["time"]
    clks = measure.crossings(t, w["v(clks)"], vdd / 2, "rise")
    if clks.size != len(ref):
        raise BenchError(f"the pulser run saw {clks.size} clks edges, expected {len(ref)}")
    widths, delays = [], []
    for code in WIDTH_CODES:
        rise = measure.crossings(t, w[f"v(pulse{code})"], vdd / 2, "rise")
        fall = measure.crossings(t, w[f"v(pulse{code})"], vdd / 2, "fall")
        if rise.size != clks.size or fall.size != clks.size or np.any(fall <= rise):
            raise BenchError(f"code {code} gave {rise.size} pulses for {clks.size} clks edges")
        widths.append(float((fall - rise)[-1]))
        delays.append(float((rise - clks)[-1]))
    periods = []
    for code in OSC_CODES:
        rise = measure.crossings(osc["time"], osc[f"v(posc{code})"], vdd / 2, "rise")
        rise = rise[rise > OSC_SETTLE]
        if rise.size < OSC_EDGES:
            raise BenchError(f"the oscillator at code {code} gave {rise.size} edges after "
                             f"{OSC_SETTLE * 1e9:g} ns")
        periods.append(float(np.polyfit(np.arange(rise.size), rise, 1)[0]))
    return dict(measured=dict(zip(WIDTH_CODES, widths)), delays=dict(zip(WIDTH_CODES, delays)),
                periods=dict(zip(OSC_CODES, periods)),
                widths=code_table(WIDTH_CODES, widths),
                osc=1 / code_table(OSC_CODES, periods))


def band_table(b):
    """vmid frequency of every band, and every level at the bands nearest 16 and 24 times
    the reference; the seed cold beside the replica staircase, then the warm points, the
    vmid points down from the seed and the levels two runs at a time"""
    seed = b.pool.submit(b.band_point, SEED_BAND, VMID, *guess(SEED_BAND), f"mid{SEED_BAND:02d}")
    replica = b.pool.submit(b.replica_levels, LEVELS, "levels_replica")
    f_seed, raw = seed.result()
    replica = replica.result()
    try:
        state = rb.node_state(raw)
    except rb.BenchError as err:
        raise BenchError(f"the seed: {err}") from None
    del raw
    warm = {level: (state, replica[round(level, 6)]) for level in LEVELS}
    found = {SEED_BAND: f_seed}
    for band in range(SEED_BAND - 1, -1, -1):
        slow = MID_SLOW * BAND_FALL * found[band + 1]
        found[band], _ = b.band_point(band, VMID, slow, guess(band)[1], f"mid{band:02d}",
                                      warm[VMID])
    mid = np.array([found[band] for band in range(BANDS)])
    anchors = sorted({int(np.argmin(np.abs(mid - n * F_REF))) for n in SWEEP_N})
    jobs = {(band, level): b.pool.submit(b.band_point, band, level, 0.85 * mid[band],
                                         1.15 * mid[band],
                                         f"levels{band:02d}_{round(level * 1000):03d}",
                                         warm[level])
            for band in anchors for level in LEVELS}
    measured = {band: np.array([jobs[(band, level)].result()[0] for level in LEVELS])
                for band in anchors}
    table = shape_table(mid, measured)
    return mid, measured, table


def probes(b, command):
    """every probe of the corner, and the plant parameter set"""
    area = b.area()
    blocks = {name: b.pool.submit(b.block_deck, name) for name in BLOCK_DECKS}
    mid, measured, table = band_table(b)
    curves = [ring_curve(row) for row in table]

    # the band is the logic's at N = 24, which needs no trim
    vmid = trimrule.tap_voltages(b.vdd)[trimrule.CENTRE]
    mids = [float(c(vmid)) for c in curves]
    band = int(np.argmin(np.abs(np.array(mids) - PROBE_N * F_REF)))
    v_lock = lock_voltage(curves[band], PROBE_N * F_REF)
    if v_lock is None:
        raise BenchError(f"band {band} does not reach {PROBE_N * F_REF / 1e9:g} GHz "
                         f"inside {LEVELS[0]} to {LEVELS[-1]} V")
    loop = b.loop
    lock = loop.lock_wave(band, v_lock)
    pulser = b.pool.submit(b.pulser_run, v_lock, lock["warm"])
    pumps = dict(zip(lb.TRIM_CODES, b.pool.map(
        lambda c: loop.pump(c, v_lock, lock["common"], lock["warm"]), lb.TRIM_CODES)))
    pulser = calibrated(pulser.result(), pumps)
    checked, trim, kvco = logic_choice(curves, b.vdd, PROBE_N, pulser["osc"])
    if trim is None:
        raise BenchError(f"the logic's rules give no trim at N = {PROBE_N} on the measured ring")
    if checked != band:
        raise BenchError(f"the logic's band at N = {PROBE_N} moved from {band} to {checked}")
    halves = list(b.pool.map(lambda part: loop.held_run(band, v_lock, lock, part, trim), (0, 1)))
    held = loop.held_table(lock, halves)
    held["period"] = 1 / lock["f"]
    blocks = {name: job.result() for name, job in blocks.items()}
    data = plant_data(command, b.corner, table, held, pumps, pulser, blocks,
                      (loop.r, loop.c1, loop.c2), trim)
    return dict(mid=mid, measured=measured, table=table, curves=curves, pulser=pulser,
                blocks=blocks, band=band, trim=trim, kvco=kvco, v_lock=v_lock, lock=lock,
                pumps=pumps, held=held, data=data, params=plant.parse(data), area=area)


# loop figures

def optional(name):
    """a module of the project that may not be there yet, or None"""
    try:
        return importlib.import_module(name)
    except ModuleNotFoundError as err:
        if err.name != name:
            raise
        return None


def loop_figures(r, plant_path, workdir, target=None, cold_start=None):
    """band, trim, figures at loop gain x1, x0.77 and x1.27 at every N, from the logic's
    cold start where it runs and from its rules on the measured ring otherwise"""
    params, curves = r["params"], r["curves"]
    rows = {}
    for n in RANGE_N:
        row = dict(n=n)
        # the logic's rules on the measured ring, beside the RTL's cold start on the plant
        band, trim, row["kvco_logic"] = logic_choice(curves, params.vdd, n, params.osc_hz,
                                                     target)
        row.update(band_ring=band, trim_ring=trim)
        if cold_start:
            start = cold_start(plant_path, n, offset=0.0, workdir=Path(workdir) / f"cold{n}")
            row["start"] = start
            band, trim = int(start["band"]), int(start["trim"])
        row.update(band=band, trim=trim)
        if trim is None:
            row["v_lock"] = None
            rows[n] = row
            continue
        p, v = loop_params(params, curves, n, band, trim)
        row["v_lock"] = v
        if p is not None:
            row["params"] = p
            row["kvco"] = float(curves[band](v, 1))
            row["linear"] = {gain: model.linear(scaled(p, gain), sampled=True)
                             for gain in (1.0, GAIN_LOW, GAIN_HIGH)}
            row["offset_linear"] = {}
            for held in (HELD_LOW, HELD_HIGH):
                try:
                    row["offset_linear"][held] = model.linear(offset_held(p, held), sampled=True)
                except model.ModelError:
                    row["offset_linear"][held] = None
            try:
                row["plant_linear"] = model.linear(plant.model_params(params, n, band, trim))
            except model.ModelError:
                row["plant_linear"] = None
        rows[n] = row
    return rows


def lock_sweep(plant_path, workdir, cold_start, known=None):
    """cold starts with the divider's lock-point offset stepped over one ring period;
    known holds starts at offset 0 by N that have run already"""
    out = {}
    for n in SWEEP_N:
        for k in range(OFFSETS):
            if k == 0 and known and n in known:
                out[(n, k)] = known[n]
                continue
            out[(n, k)] = cold_start(plant_path, n, offset=k / OFFSETS,
                                     workdir=Path(workdir) / f"sweep{n}_{k}")
    return out


def jitter_run(loop, offsets):
    """a locked plant run one clks cycle for each offset (s) by which the cycle's closing
    edge moves, holding the logic's outputs with the slip flag cleared in the first cycle;
    slip flags set after the clear, the offsets' rms as measured on the run's edges, the
    spread of the ring's phase at the sampling edge, the largest held difference and the
    widest PFD pulse"""
    try:
        offsets = np.asarray(offsets, dtype=float)
    except (TypeError, ValueError):
        offsets = None
    if offsets is None or offsets.ndim != 1 or offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise BenchError("jitter offsets must be two or more finite numbers in a row")
    outputs = dict(loop.outputs)
    if not (outputs["sspd_en"] and outputs["dz_en"] and outputs["div_rstn"]):
        raise BenchError(f"the plant is not in the logic's lock state: outputs {outputs}")
    locked, details = loop.true_lock()
    if not locked:
        raise BenchError(f"the plant is not locked at the jitter run's start: {details}")
    first, pulses, slips = len(loop.edges), len(loop.pulses), loop.slips
    most_held = 0.0
    for k, late in enumerate(offsets):
        outputs["slip_clr"] = int(k == 0)
        loop.step(outputs, jitter=float(late))
        most_held = max(most_held, abs(loop.held))
    edges = np.array(loop.edges[first:] + [loop.time])
    moved = edges[1:] - edges[0] - np.arange(1, edges.size) * loop.reference_period
    if np.max(np.abs(moved - offsets)) > EDGE_MATCH:
        raise BenchError(f"the run's clks edges moved by {np.sqrt(np.mean(moved ** 2)) * 1e12:.3f}"
                         f" ps rms, not by the offsets' {np.sqrt(np.mean(offsets ** 2)) * 1e12:.3f}")
    widths = np.abs(loop.pulses[pulses:])
    if widths.size < offsets.size // 2:
        raise BenchError(f"{widths.size} PFD comparisons in {offsets.size} cycles")
    phases = np.array(loop.phases[first + 1:] + [loop.phase])
    sampled = (phases - np.round(phases)) / (loop.n * loop.params.f_ref)
    return dict(slips=loop.slips - slips, cycles=offsets.size,
                rms=float(np.sqrt(np.mean(moved ** 2))), sampled_rms=float(np.std(sampled)),
                held=most_held, pulse=float(np.max(widths)), comparisons=widths.size)


def jitter_from_lock(start, params, cycles=JITTER_CYCLES, rms=JITTER_RMS, seed=JITTER_SEED):
    """the jitter run from the plant's state at a cold start's end, with its CPU seconds"""
    if not start["locked"]:
        raise BenchError("the cold start did not lock, so the jitter run has no lock to start from")
    try:
        state = json.loads(Path(start["state"]).read_text())
    except (OSError, json.JSONDecodeError) as err:
        raise BenchError(f"the cold start's plant state {start['state']}: {err}") from None
    loop = plant.Plant.resume(params, state)
    offsets = np.random.default_rng(seed).normal(0.0, rms, cycles)
    began = time.process_time()
    run = jitter_run(loop, offsets)
    return dict(run, n=loop.n, offset=loop.offset, band=start["band"], trim=start["trim"],
                asked=rms, seed=seed, threshold=params.slip_threshold_v,
                dead_zone=params.dead_zone_s, cpu=time.process_time() - began)


def print_jitter(run):
    print(f"# jitter run at N = {run['n']} from the logic's lock in its cold start with the "
          f"divider's edge {run['offset']:g} ring period from the reference's (band "
          f"{run['band']}, trim {run['trim']}): {run['cycles']} reference cycles "
          f"({run['cycles'] / F_REF * 1e6:.0f} us), each clks edge moved by Gaussian jitter of "
          f"{run['asked'] * 1e12:g} ps rms from seed {run['seed']}, "
          f"{run['rms'] * 1e12:.3f} ps rms on the run's edges; the ring's phase at the sampling "
          f"edge spreads {run['sampled_rms'] * 1e12:.3f} ps rms; {run['cpu']:.1f} CPU s")
    print(f"# least margins: held difference up to {run['held'] * 1e3:.1f} mV against the slip "
          f"threshold of {run['threshold'] * 1e3:.1f} mV, divider edge up to "
          f"{run['pulse'] * 1e12:.2f} ps from the reference's against the dead zone of "
          f"{run['dead_zone'] * 1e12:.1f} ps ({run['comparisons']} PFD comparisons)")
    print(f"jitter_run_slips = {run['slips']}")


def centre(inputs, targets=CENTRE_TARGETS):
    """trim target that leaves the bandwidth furthest inside its limits at every corner and
    N, with the worst bandwidths and margin there; inputs are saved model inputs. The logic's
    rules (drisa.trim, bit for bit) see the measured ring and the pulser's oscillator, and
    the loop runs on the measured ring"""
    cache, best = {}, None
    loaded = []
    for data in inputs:
        params = plant.parse(data["plant"])
        curves = [ring_curve(row, tuple(data["levels"])) for row in data["curves"]]
        loaded.append((params, curves))
    for target in targets:
        fits, bandwidths, where = True, [], []
        for index, (params, curves) in enumerate(loaded):
            for n in RANGE_N:
                band, trim, _ = logic_choice(curves, params.vdd, n, params.osc_hz, target)
                if trim is None:
                    fits = False
                    continue
                key = (index, n, band, trim)
                if key not in cache:
                    p, _ = loop_params(params, curves, n, band, trim)
                    cache[key] = (model.linear(p, sampled=True) if p is not None else None)
                figures = cache[key]
                if figures is None:
                    fits = False
                    continue
                bandwidths.append(figures.bandwidth)
                where.append((params.corner, n, trim, figures.bandwidth, figures.phase_margin))
        if not fits or not bandwidths:
            continue
        score = margin(bandwidths)
        if best is None or score > best[0]:
            best = (score, target, where)
    if best is None:
        raise BenchError("no trim target gives a trim and a lock voltage at every corner and N")
    return best


# report

def report(b, r, rows, cold, sweep, command):
    c = b.corner
    p = r["params"]
    print(f"# model bench at {c.name}: plant probes on the schematic (lean deck, pulser alone, "
          f"block benches), loop figures from drisa/model.py")
    print(f"# command: {command}")
    print("# ring at vmid (GHz) by band: " + " ".join(f"{f / 1e9:.4f}" for f in r["mid"]))
    for band, row in sorted(r["measured"].items()):
        print(f"# band {band} at {', '.join(f'{v:.2f}' for v in LEVELS)} V (GHz): "
              + " ".join(f"{f / 1e9:.4f}" for f in row))
    print("# other bands take the anchors' shape f(v)/f(vmid), interpolated in the band code; "
          "the plant holds the whole table")
    widths = r["pulser"]["measured"]
    print("# pulser alone, width at code (ps): " + ", ".join(f"{k}: {v * 1e12:.1f}" for k, v in widths.items())
          + "; oscillator period at code (ps): "
          + ", ".join(f"{k}: {v * 1e12:.1f}" for k, v in r["pulser"]["periods"].items())
          + f"; codes in between read linearly, widths scaled by {r['pulser']['scale']:.3f} to the "
          f"pump probes, which they then meet within {r['pulser']['residual'] * 100:.1f}%")
    gm, offset, spread = pump_figures(r["pumps"])
    for code, pump in sorted(r["pumps"].items()):
        print(f"# pump probe at code {code}: pulse {pump['width'] * 1e12:.1f} ps "
              f"(pulser alone {r['pulser']['widths'][code] * 1e12:.1f} ps), {pump['q_per_v'] * 1e15:.3f} fC/V, "
              f"{pump['q_offset'] * 1e18:.1f} aC at zero")
    print(f"# pump_gm {gm * 1e6:.2f} uS (codes differ by {spread * 100:.1f}%), offset "
          f"{offset * 1e6:.3f} uA, pulse {p.pulse_delay_s * 1e12:.1f} ps after clks")
    held = r["held"]
    direct = held["table"]
    print(f"# held table at N = {PROBE_N}, band {r['band']}, {r['v_lock']:.4f} V, trim {r['trim']}: "
          f"the pump's view of it differs from sp - sn read {lb.HELD_READ * 1e12:.0f} ps after clks "
          f"by {np.sqrt(np.mean((np.array(p.held_v) - direct) ** 2)) * 1e3:.2f} mV rms")
    print(f"# helper pump {p.fll_current_a * 1e6:.2f} uA, dead zone {p.dead_zone_s * 1e12:.1f} ps, "
          f"slip threshold {p.slip_threshold_v * 1e3:.1f} mV, filter {p.r / 1e3:.2f} kOhm "
          f"{p.c1 * 1e12:.2f} pF {p.c2 * 1e12:.3f} pF")

    how = ("the logic's cold start (drisa.logicbench)" if cold else
           "the logic's rules applied to the measured ring (drisa.logicbench is not there yet)")
    k = trimrule.load()
    print(f"# band and trim at each N from {how}; one target of {k.target} ps GHz/V at every "
          f"band, width origin {k.width_origin_ps} ps")
    print("# bw_mhz and pm_deg: exact discrete loop (model.linear, sampled) with the ring's "
          "local slope at the lock voltage")
    failed = 0
    for n, row in rows.items():
        if row["trim"] is None:
            failed += 1
            print(f"# FAIL N = {n}: the logic's rules give no trim on band {row['band']}")
            continue
        if row["v_lock"] is None:
            failed += 1
            print(f"# FAIL N = {n}: band {row['band']} does not reach {n * F_REF / 1e9:g} GHz "
                  f"inside {LEVELS[0]} to {LEVELS[-1]} V")
            continue
        lin, plain = row["linear"][1.0], row["plant_linear"]
        continuous = (f"{plain.bandwidth / 1e6:.2f} MHz, {plain.phase_margin:.1f} deg" if plain
                     else "no lock point")
        print(f"# N = {n}: band {row['band']}, lock at {row['v_lock']:.4f} V, Kvco {row['kvco'] / 1e9:.3f} GHz/V, "
              f"trim {row['trim']} ({p.pulse_width_s[row['trim']] * 1e12:.1f} ps), crossover "
              f"{lin.crossover / 1e6:.2f} MHz, Kpd {lin.kpd:.3f} V/rad; the logic's rules on the "
              f"measured ring give band {row['band_ring']} trim {row['trim_ring']}; on the plant, "
              f"continuous form, {continuous}")
    for n, row in rows.items():
        print(f"bw_mhz = {row['linear'][1.0].bandwidth / 1e6:.3f}" if row["v_lock"] is not None
              else "bw_mhz = 0")
    for n, row in rows.items():
        print(f"pm_deg = {row['linear'][1.0].phase_margin:.2f}" if row["v_lock"] is not None
              else "pm_deg = 0")
    print(f"# loop gain x{GAIN_LOW} and x{GAIN_HIGH} at each N, information only: no "
          "specification row judges these names")
    for name, gain, field in (("bw_gain_low_mhz", GAIN_LOW, "bandwidth"),
                              ("bw_gain_high_mhz", GAIN_HIGH, "bandwidth"),
                              ("pm_gain_low_deg", GAIN_LOW, "phase_margin"),
                              ("pm_gain_high_deg", GAIN_HIGH, "phase_margin")):
        for n, row in rows.items():
            if row["v_lock"] is not None:
                value = getattr(row["linear"][gain], field)
                print(f"{name} = {value / 1e6 if field == 'bandwidth' else value:.3f}")

    failed += print_offset_bandwidths(rows)

    if cold:
        for n in COLD_N:
            start = rows[n]["start"]
            print(f"# cold start at N = {n}: {shown(start)}")
            failed += print_lock(start)
        worst = None
        for (n, k), start in sorted(sweep.items()):
            print(f"# cold start at N = {n}, offset {k}/{OFFSETS} of a ring period: {shown(start)}")
            if not start["locked"]:
                failed += print_lock(start)
            elif worst is None or start["lock_time_us"] > worst["lock_time_us"]:
                worst = start
        if worst is not None:
            print("# worst lock time of the offset sweep")
            print(f"lock_time_us = {worst['lock_time_us']:.4f}")
    else:
        print("# lock_time_us is not printed: drisa.logicbench's cold start is not there yet, "
              "so no cold start and no offset sweep ran")

    a = r["area"]
    print(f"# area basis: {a['fins']:.0f} fins at {a['fin_area']:.5f} um2 a fin (kit INVx1, "
          f"3 x 0.054 um sites of the 0.270 um row for 6 fins), and {a['capacitance'] * 1e12:.2f} pF "
          f"of explicit capacitors, wire loads left out, as MOS capacitors at "
          f"{a['cap_per_fin'] * 1e15:.4f} fF a fin ({a['cap_per_fin'] / a['fin_area'] * 1e15:.2f} fF/um2) "
          f"from an ac run of the corner's model at vdd; resistors and routing are left out")
    print(f"analog_area_um2 = {a['area']:.1f}")

    if rows[PROBE_N]["v_lock"] is not None:
        settle = model.settle_cycles(rows[PROBE_N]["params"], lb.STEP)
        print(f"# reference cycles after a {lb.STEP * 1e12:g} ps step at N = {PROBE_N} until the "
              "lock test holds with 20% spare on its drift (no row; the loop bench sizes its run "
              "itself)")
        print(f"settle_cycles = {settle}")

    runs = dict(b.cpu, **b.loop.cpu)
    groups = {"band table": ("mid", "levels"), "block benches": tuple(BLOCK_DECKS),
              "pulser": ("pulser",), "lock wave, pump and held probes": ("lockwave", "pump", "held"),
              "gate capacitance": ("gate",)}
    spent = {name: sum(v for k, v in runs.items() if k.startswith(prefixes))
             for name, prefixes in groups.items()}
    print("# CPU minutes of the probes: "
          + ", ".join(f"{name} {value / 60:.2f}" for name, value in spent.items()))
    for retried in b.retried:
        print(f"# run again with longer settling: {retried}")
    return failed


def print_offset_bandwidths(rows):
    """bandwidth and phase margin at each N with the held offsets of a part 3 sigma out"""
    print(f"# held offset {HELD_LOW * 1e3:+.0f} and {HELD_HIGH * 1e3:+.0f} mV at lock at each N, "
          "the pump's offset charge moved and Kpd and gm from the held table's slope there")
    failed = 0
    for name, held in (("offset_low", HELD_LOW), ("offset_high", HELD_HIGH)):
        for field, unit in (("bandwidth", "bw_mhz"), ("phase_margin", "pm_deg")):
            for n, row in rows.items():
                if row["v_lock"] is None:
                    continue
                figures = row["offset_linear"][held]
                if figures is None:
                    failed += 1
                    print(f"# FAIL N = {n}: no lock point with a held offset of {held * 1e3:+.0f} mV")
                    print(f"{unit}_{name} = 0")
                    continue
                value = getattr(figures, field)
                print(f"{unit}_{name} = {value / 1e6 if field == 'bandwidth' else value:.3f}")
    return failed


def noise_run(loop, rms, cycles=JITTER_CYCLES, seed=JITTER_SEED):
    """a locked plant run with a Gaussian sample of rms (V) added to each held difference,
    the logic's outputs held with the slip flag cleared in the first cycle; slip flags set
    after the clear"""
    outputs = dict(loop.outputs)
    if not (outputs["sspd_en"] and outputs["dz_en"] and outputs["div_rstn"]):
        raise BenchError(f"the plant is not in the logic's lock state: outputs {outputs}")
    noise = np.random.default_rng(seed).normal(0.0, rms, cycles)
    before = loop.slips
    for k, sample in enumerate(noise):
        outputs["slip_clr"] = int(k == 0)
        loop.step(outputs, noise=float(sample))
    return loop.slips - before


def held_noise(params, rj):
    """the held difference's noise a sample: the steepest slope of the held table, at its
    zero crossing, times the output's random jitter rj (s) at the ring's period of N = 24"""
    period = 1 / (PROBE_N * params.f_ref)
    phase = params.held_fraction * period
    return float(np.max(np.abs(np.gradient(params.held_v, phase)))) * rj


def offset_noise_runs(plant_path, params, rj, workdir, cold_start, held_offsets=NOISE_HELD):
    """the logic's cold start at N = 16 on the plant with each held offset, then 50 us
    from its lock with the held difference's noise; flags, or None where it did not lock"""
    rms = held_noise(params, rj)
    out = {}
    for held in held_offsets:
        changed = plant.replace(params, pump_offset_a=-params.pump_gm * held)
        try:
            model.lock_phase(plant.model_params(changed, JITTER_N, 0, 0))
        except model.ModelError:
            out[held] = None
            continue
        path = Path(workdir) / f"noise_offset{held * 1e3:+.0f}" / Path(plant_path).name
        write_json(path, {name: (value.tolist() if isinstance(value, np.ndarray) else value)
                          for name, value in ((f, getattr(changed, f)) for f in plant.FIELDS)})
        try:
            start = cold_start(path, JITTER_N, offset=0.0, workdir=path.parent / "cold")
        except RuntimeError as err:
            # a build or run failure lands here too, and fails the row all the same
            print(f"# held offset {held * 1e3:+.0f} mV: the cold start stopped: {err}")
            out[held] = None
            continue
        if not start["locked"]:
            out[held] = None
            continue
        loop = plant.Plant.resume(changed, json.loads(Path(start["state"]).read_text()))
        out[held] = noise_run(loop, rms)
    return rms, out


def print_noise_runs(rms, rj, runs):
    print(f"# parts at 4 sigma of static offset, 50 us at N = {JITTER_N} from the logic's lock: "
          f"held noise {rms * 1e3:.1f} mV a sample, the held table's steepest slope times the "
          f"estimate's {rj * 1e12:.3f} ps rms (seed {JITTER_SEED})")
    for held, flags in runs.items():
        if flags is None:
            print(f"# FAIL held offset {held * 1e3:+.0f} mV: no lock point on the held table "
                  "or no lock in the cold start, so the part cannot hold lock")
            print("offset_noise_slips = 1")
        else:
            print(f"# held offset {held * 1e3:+.0f} mV: {flags} flags")
            print(f"offset_noise_slips = {flags}")


def shown(start):
    return {name: value for name, value in start.items() if name != "state"}


def print_lock(start):
    if start["locked"]:
        print(f"lock_time_us = {start['lock_time_us']:.4f}")
        return 0
    print("# FAIL: this cold start did not lock; the figure below is the run's end, over the limit")
    print(f"lock_time_us = {max(float(start.get('lock_time_us') or 0.0), 99.0):.4f}")
    return 1


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime


def inputs_data(r):
    return {"plant": r["data"], "levels": list(LEVELS), "curves": r["table"].tolist()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m drisa.modelbench",
                                     description="plant probes and loop figures of the model")
    parser.add_argument("--corner", default="tt", choices=sorted(lb.CORNERS) + sorted(lb.CROSSINGS),
                        help="corner, or crossing, when run by hand")
    parser.add_argument("--workdir", help="run folder when run by hand")
    parser.add_argument("--write-plant", metavar="PATH", help="write the plant parameters here too")
    parser.add_argument("--plant-only", action="store_true",
                        help="stop once the plant is written, with no loop figures")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--centre", nargs="+", metavar="INPUTS",
                        help="find the trim target from saved model inputs of several corners")
    args = parser.parse_args(argv)

    if args.centre:
        try:
            inputs = [json.loads(Path(path).read_text()) for path in args.centre]
            score, target, where = centre(inputs)
        except (OSError, json.JSONDecodeError, KeyError, plant.PlantError, BenchError,
                model.ModelError, trimrule.TrimError) as err:
            print(f"modelbench: {err}", file=sys.stderr)
            return 1
        print(f"# the logic's rules on the measured ring: trim target {target:.0f} ps GHz/V "
              f"clears the bandwidth limits by x{score:.3f}")
        for corner, n, trim, bw, pm in where:
            print(f"# {corner} N = {n}: trim {trim}, {bw / 1e6:.2f} MHz, {pm:.1f} deg")
        print(f"trim_target_ps_ghz_per_v = {target:.0f}")
        return 0

    if "SIGNOFF_CORNER" in os.environ:
        corner = Corner.from_env()
        command = f"signoff sim signoff/drisa.toml model --corner {corner.name}"
    else:
        workdir = args.workdir or ROOT / "build" / "model" / args.corner
        corner = Corner(args.corner, workdir=workdir,
                        **(lb.CORNERS | lb.CROSSINGS)[args.corner])
        command = "python -m drisa.modelbench " + " ".join(argv)
    # taken before the run, as the plant files it writes change the tree
    label = rb.run_label()
    logic, jitter = optional("drisa.logicbench"), optional("drisa.noise")
    failures = (SpiceError, BenchError, lb.BenchError, measure.MeasureError, model.ModelError,
                plant.PlantError, trimrule.TrimError)
    failures += tuple(getattr(m, e) for m, e in ((logic, "LogicBenchError"), (jitter, "NoiseError"))
                      if m is not None and hasattr(m, e))
    try:
        if args.workers < 1:
            raise BenchError(f"--workers must be 1 or more, got {args.workers}")
        b = ModelBench(corner, workers=args.workers)
        r = probes(b, command)
        plant_path = Path(corner.workdir) / f"plant_{corner.name}.json"
        write_json(plant_path, r["data"])
        write_json(Path(corner.workdir) / f"model_inputs_{corner.name}.json", inputs_data(r))
        if args.write_plant:
            write_json(args.write_plant, dict(r["data"], generated_by=f"{command} on the {label}"))
        if args.plant_only:
            print(f"# plant of {corner.name} written to {args.write_plant or plant_path}")
            return 0
        rows = loop_figures(r, plant_path, corner.workdir,
                            cold_start=logic.cold_start if logic else None)
        known = {n: row["start"] for n, row in rows.items() if "start" in row}
        sweep = lock_sweep(plant_path, corner.workdir, logic.cold_start, known) if logic else {}
        report(b, r, rows, logic, sweep, command)
        if logic:
            print_jitter(jitter_from_lock(sweep[(JITTER_N, JITTER_OFFSET)], r["params"]))
        else:
            print("# jitter_run_slips is not printed: drisa.logicbench's cold start is not there")
        # last, so that a failed estimate leaves the other figures in the log
        if not jitter:
            print("# rj_rms_ps is not printed: drisa.noise is not there")
        elif rows[PROBE_N]["v_lock"] is None:
            print(f"# rj_rms_ps is not printed: no lock voltage at N = {PROBE_N}")
        else:
            noise = jitter.estimate(b.loop, rows[PROBE_N]["params"],
                                    workdir=Path(corner.workdir) / "noise",
                                    band=rows[PROBE_N]["band"], workers=args.workers)
            print("# random jitter: an estimate from the ring's ISF and .noise, with BSIM-CMG's "
                  "default flicker (the kit's cards set none)")
            print(f"rj_rms_ps = {noise['rj_rms_ps']:.3f}")
            if logic:
                rms, runs = offset_noise_runs(plant_path, r["params"], noise["rj_rms_ps"] * 1e-12,
                                              corner.workdir, logic.cold_start)
                print_noise_runs(rms, noise["rj_rms_ps"] * 1e-12, runs)
            print(f"# CPU minutes of the noise estimate {noise.get('cpu_seconds', 0.0) / 60:.2f}")
    except failures as err:
        print(f"# stopped: {err}")
        print(f"modelbench: {err}", file=sys.stderr)
        return 1
    finally:
        print(f"# CPU minutes in all {cpu_seconds() / 60:.2f}, with the logic's cold starts and "
              "the model")
    return 0


if __name__ == "__main__":
    sys.exit(main())
