import argparse
import csv
import queue
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from drisa import measure
from drisa.lean import CIRCUITS, LeanDeck
from drisa.spice import Corner, SpiceError, read_raw, run

ROOT = Path(__file__).resolve().parents[1]

CORNERS = {
    "tt": dict(vdd=0.70, temp=25, rscale=1.0, cscale=1.0),
    "ss": dict(vdd=0.665, temp=125, rscale=1.2, cscale=1.2),
    "ff": dict(vdd=0.735, temp=-40, rscale=0.8, cscale=0.8),
}

BANDS = 16
VLO, VMID, VHI = 0.20, 0.35, 0.50
SWEEP = (VLO, VMID, VHI)
KVCO_VOLTS = (0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50)
CHORD = (0.25, 0.45)
PRESETS = ("lo", "mid", "hi")
# ratiometric taps of the preset ladder, the filter's starting charge only
PRESET_TAPS = {"lo": 5 / 14, "mid": 7 / 14, "hi": 9 / 14}
TARGET_GHZ = 6.0

# at ff the lean deck stopped on a time step too small only at 27 steps a ring period
# or fewer, and a stopped run is an error, so keep this well above that
STEPS_PER_CYCLE = 50
PERIODS = 4
SPARE_PERIODS = 1.0
# Only the seed starts cold, from the kick with uic, and runs until it has settled. Every
# other point starts from the seed's last state with its own band decoder, bank switches,
# filter and replica, through an operating point that holds every node at that state.
# The ring's first cycle from a state of another band or vctrl kicks vbp and vctrl, which
# settle only with the replica's time constant and that of the filter's source, so a
# conductance holds each at its level for the first period and is then ramped off before
# the window opens. A point whose window still drifts is run again with SETTLE_EXTEND
# times the start-up.
SEED_BAND = 15
SEED_SETTLE = 4e-9
STARTUP_PERIODS = 1
HOLD_PERIODS = 1
HOLD_SIEMENS = 0.01
HOLD_RAMP = 20e-12
HOLD = ("vbp", "vctrl")
# At ff and -40 C the switched-out bank nodes barely leak, and a point started from its
# operating point took three times the Newton iterations of a cold start and read
# 200 ppm off. 1 GOhm from every node to ground mends both and moves tt by 7 ppm.
SHUNT = ".option rshunt=1e9"
SETTLE_EXTEND = 2.5
SETTLED = 2e-4
DRIFT = 3e-4
POINTS_PER_JOB = 5
# a decoder node that ends further than this from its forced level was forced wrong
HELD = 0.1
# replica staircase, a level held long enough to settle at ss
REPLICA_FIRST = 6e-9
REPLICA_HOLD = 3e-9
REPLICA_RAMP = 20e-12
REPLICA_STEP = 5e-12
REPLICA_QUIET = 0.5e-9
REPLICA_MOVED = 1e-4

# the ends of the bank are found first inside wide windows around these, the other bands
# on a geometric line between the ends, and every other point around its band's vmid
# frequency moved along SLOPE; a point outside its window is run again in a wide one
GUESS_LOW_GHZ, GUESS_HIGH_GHZ = 2.8, 8.0
WIDE = (1.4, 0.6)
NEAR = (1.05, 0.95)
SLOPE = 0.45


class BenchError(RuntimeError):
    pass


# figure arithmetic

def tuning_table(points, bands=BANDS, volts=SWEEP):
    """frequencies in GHz as an array [band, vlo vmid vhi] from {(band, vctrl): ghz}

    Every band must be there at every voltage, positive and finite, and the bands
    must rise with their code at vmid."""
    table = np.full((bands, len(volts)), np.nan)
    for band in range(bands):
        for k, volt in enumerate(volts):
            key = (band, round(volt, 3))
            if key not in points:
                raise BenchError(f"band {band} at {volt:.2f} V is missing")
            try:
                value = float(points[key])
            except (TypeError, ValueError):
                raise BenchError(f"band {band} at {volt:.2f} V is garbled: {points[key]!r}") from None
            if not np.isfinite(value) or value <= 0:
                raise BenchError(f"band {band} at {volt:.2f} V is not a frequency: {value}")
            table[band, k] = value
    fall = np.flatnonzero(np.diff(table[:, 1]) <= 0)
    if fall.size:
        b = int(fall[0])
        raise BenchError(f"band {b + 1} is not above band {b} at {volts[1]:.2f} V "
                         f"({table[b + 1, 1]:.4f} against {table[b, 1]:.4f} GHz)")
    return table


def band_steps_pct(table):
    """adjacent band steps at vmid as a percentage of the lower band"""
    mid = table[:, 1]
    return 100 * np.diff(mid) / mid[:-1]


def band_overlaps_pct(table):
    """overlap of each adjacent pair as a percentage of its step at vmid"""
    step = np.diff(table[:, 1])
    return 100 * (table[:-1, 2] - table[1:, 0]) / step


def least_overlap(table):
    """least overlap over adjacent pairs, as (pct, lower band of the pair)"""
    value, band = measure.worst(band_overlaps_pct(table), "min")
    return value, band


def nearest_band(mid_ghz, target_ghz=TARGET_GHZ):
    """band whose vmid frequency is nearest the target, the lower one on a tie"""
    return int(np.argmin(np.abs(np.asarray(mid_ghz, dtype=float) - target_ghz)))


def local_kvco(volts, ghz):
    """slopes between neighbouring points in GHz/V, and their ratios to the chord"""
    volts = np.asarray(volts, dtype=float)
    ghz = np.asarray(ghz, dtype=float)
    if volts.ndim != 1 or volts.shape != ghz.shape or volts.size < 2:
        raise BenchError(f"need matching voltage and frequency lists, got {volts.shape} and {ghz.shape}")
    if not (np.all(np.isfinite(ghz)) and np.all(ghz > 0)):
        raise BenchError(f"frequencies must be positive and finite: {ghz}")
    if np.any(np.diff(volts) <= 0):
        raise BenchError(f"voltages must rise: {volts}")
    ends = [np.flatnonzero(np.isclose(volts, v)) for v in CHORD]
    if any(e.size != 1 for e in ends):
        raise BenchError(f"the chord needs points at {CHORD[0]} and {CHORD[1]} V")
    a, b = ends[0][0], ends[1][0]
    chord = (ghz[b] - ghz[a]) / (volts[b] - volts[a])
    if chord <= 0:
        raise BenchError(f"frequency does not rise over the chord ({chord:.3f} GHz/V)")
    slopes = np.diff(ghz) / np.diff(volts)
    return slopes, slopes / chord


class Unsettled(measure.MeasureError):
    pass


def ring_frequency(t, p, n, settle, periods=PERIODS, swing=0.5, drift=DRIFT):
    """frequency and window of the rising zero crossings of p - n after settle

    The last periods + 1 crossings are used, none before settle. The differential swing
    over them must reach swing (in volts), no period may stray 2% from their mean, and
    the mean periods of the two halves of the window must agree within drift (None
    leaves that test out)."""
    t = np.asarray(t, dtype=float)
    d = np.asarray(p, dtype=float) - np.asarray(n, dtype=float)
    edges = measure.crossings(t, d, 0.0, "rise")
    edges = edges[edges >= settle]
    if edges.size < periods + 1:
        raise measure.MeasureError(f"{edges.size} rising crossings after {settle * 1e9:.2f} ns, "
                                   f"need {periods + 1}")
    edges = edges[-(periods + 1):]
    span = (t >= edges[0]) & (t <= edges[-1])
    if np.ptp(d[span]) < swing:
        raise measure.MeasureError(f"differential swing {np.ptp(d[span]):.3f} V is under {swing:.3f} V")
    period = np.diff(edges)
    if np.max(np.abs(period / period.mean() - 1)) > 0.02:
        raise measure.MeasureError("ring periods differ by more than 2% of their mean")
    half = periods // 2
    moved = np.mean(period[half:]) / np.mean(period[:half]) - 1
    if drift is not None and abs(moved) > drift:
        raise Unsettled(f"period drifts by {100 * moved:.3f}% over the window, not settled")
    return periods / (edges[-1] - edges[0]), edges[0], edges[-1]


def settling_time(t, p, n, periods=PERIODS, within=SETTLED):
    """time after which every period's frequency stays within a fraction of the mean
    frequency of the last periods"""
    t = np.asarray(t, dtype=float)
    d = np.asarray(p, dtype=float) - np.asarray(n, dtype=float)
    edges = measure.crossings(t, d, 0.0, "rise")
    if edges.size < 2 * periods + 1:
        raise measure.MeasureError(f"{edges.size} rising crossings, need {2 * periods + 1}")
    period = np.diff(edges)
    final = np.mean(period[-periods:])
    away = np.flatnonzero(np.abs(final / period - 1) > within)
    if away.size and away[-1] >= period.size - periods:
        raise Unsettled(f"still {100 * (final / period[away[-1]] - 1):.3f}% off in the last "
                        f"{periods} periods")
    return float(edges[away[-1] + 1]) if away.size else float(edges[0])


# decks

def band_levels(band):
    """logic levels of the ring's band decoder nodes for a band code, as in the ring's
    decoder: segment selects from b3 b2, m3 in below segment 3, and each segment's two
    units in while their bit is low"""
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
        raise BenchError(f"no band {band!r}")
    bit = [(int(band) >> k) & 1 for k in range(4)]
    low3, low2 = 1 - bit[3], 1 - bit[2]
    seg = [low3 * low2, low3 * bit[2], bit[3] * low2, bit[3] * bit[2]]
    levels = {f"b{k}n": 1 - bit[k] for k in range(4)}
    levels.update({f"seg{k}": seg[k] for k in range(4)})
    levels["on_m3"] = 1 - bit[3] * bit[2]
    for k in range(4):
        levels[f"on_l{k}0"] = (1 - bit[0]) * seg[k]
        levels[f"on_l{k}1"] = (1 - bit[1]) * seg[k]
    return levels


BANK_NODE = re.compile(r"^xring\.c(m[123]|l[0-3][01])[pn][123]$")
SWITCHES = {"m1": "seg0", "m2": "b3n", "m3": "on_m3"}
UNITS = ("m1", "m2", "m3", "l00", "l01", "l10", "l11", "l20", "l21", "l30", "l31")
RING_NODES = ("p1", "n1", "p2", "n2", "p3", "n3")
# A run started with uic takes no charge into the devices, so the inner node of an open
# bank switch starts near the level of zero charge, and its keeper needs about 3.5 ns to
# bring it back to vdd, which held the ring 0.3% slow 3 ns into a run. A conductance that
# falls linearly from BANK_SIEMENS to zero at BANK_RELEASE brings those nodes to vdd
# first and leaves them to their keepers after.
BANK_SIEMENS = 1e-3
BANK_RELEASE = 1e-9


def bank_switch(node):
    """decoder node gating the switch of a bank capacitor's inner node, or None"""
    found = BANK_NODE.match(node)
    if not found:
        return None
    unit = found.group(1)
    return SWITCHES.get(unit, f"on_{unit}")


def bank_holds(band, vdd, prefix="xring.", siemens=BANK_SIEMENS, release=BANK_RELEASE):
    """lines that bring the inner node of every open bank switch of a band to vdd over
    the first release seconds of a run started with uic"""
    if not (siemens > 0 and release > 0 and 0 < vdd < 1):
        raise BenchError(f"no bank hold of {siemens} S to {vdd} V until {release} s")
    levels = band_levels(band)
    lines = []
    for unit in UNITS:
        for node in RING_NODES:
            name = f"c{unit}{node}"
            if levels[bank_switch(f"xring.{name}")]:
                continue
            net = prefix + name
            lines.append(f"Bbank_{net.replace('.', '_')} {net} 0 I=(v({net})-{vdd:.6g})*{siemens:g}"
                         f"*max(0,({release:.6g}-time)/{release:.6g})")
    return lines


# nodes a source holds, codes the decks set, and the filter, which each point sets
DRIVEN = {"vdd", "vcore", "vddl", "b0", "b1", "b2", "b3", "s0", "s1", "s2", "en", "oe", "vctrl",
          "vc1"}
REPLICA = re.compile(r"^(vbp|vbn|xreplica\..*)$")


def node_state(raw):
    """last value of every node of a rawfile by node name, devices' inner nodes left out"""
    state = {}
    for name, values in raw.items():
        found = re.fullmatch(r"v\((.+)\)", name)
        if found and "#" not in found.group(1):
            state[found.group(1)] = float(values[-1])
    if not state:
        raise BenchError("the rawfile holds no node voltages")
    return state


def start_state(seed, replica, band, vctrl, vdd, preset=False):
    """every node of the lean deck at the start of a point, from the seed's last state:
    the band's decoder levels, its switched-in capacitors' inner nodes at vss, the filter
    at vctrl and the replica settled at vctrl; a preset's decoder and ladder are left
    to the operating point"""
    state = {}
    for name, value in seed.items():
        if name in DRIVEN or name.endswith("_src") or REPLICA.match(name):
            continue
        if preset and name.startswith("xpreset."):
            continue
        state[name] = value
    if not any(REPLICA.match(name) for name in replica):
        raise BenchError("the replica state holds no replica node")
    state.update(replica)
    levels = band_levels(band)
    for name in seed:
        switch = bank_switch(name)
        if switch is None:
            continue
        if switch not in levels:
            raise BenchError(f"no decoder level for {switch}")
        if levels[switch]:
            state[name] = 0.0
    missing = [f"xring.{name}" for name in levels if f"xring.{name}" not in seed]
    if missing:
        raise BenchError(f"the seed has no node {', '.join(missing)}")
    state.update({f"xring.{name}": level * vdd for name, level in levels.items()})
    state.update(vctrl=vctrl, vc1=vctrl)
    return state


def check_held(raw, band, vdd, within=HELD):
    """every decoder node must end within a fraction of vdd of its level"""
    for name, level in band_levels(band).items():
        vector = f"v(xring.{name})"
        if vector not in raw:
            raise BenchError(f"band {band}: vector {vector} is not in the rawfile")
        moved = abs(float(raw[vector][-1]) - level * vdd)
        if moved > within * vdd:
            raise BenchError(f"band {band}: decoder node {name} ends {moved * 1e3:.0f} mV from "
                             f"the level it started at, so its start was wrong")


def staircase(levels, first=REPLICA_FIRST, hold=REPLICA_HOLD, ramp=REPLICA_RAMP):
    """PWL points of a vctrl staircase through levels, and the end time of each level"""
    levels = [float(v) for v in levels]
    if not levels or any(b <= a for a, b in zip(levels, levels[1:])):
        raise BenchError(f"staircase levels must rise: {levels}")
    points, ends, t = [(0.0, levels[0])], [first], first
    for before, level in zip(levels, levels[1:]):
        points += [(t, before), (t + ramp, level)]
        t += hold
        ends.append(t)
    return points, ends


def replica_states(raw, levels, ends, quiet=REPLICA_QUIET, moved=REPLICA_MOVED):
    """replica nodes at the end of each level of the staircase, by level; each must have
    moved less than moved (V) over the last quiet seconds of its level"""
    t = raw.get("time")
    if t is None:
        raise BenchError("the replica rawfile has no time")
    if t[-1] < ends[-1] * (1 - 1e-9):
        raise BenchError(f"the replica run stopped at {t[-1] * 1e9:.3f} ns "
                         f"of {ends[-1] * 1e9:.3f} ns")
    names = [n for n in raw if re.fullmatch(r"v\((.+)\)", n) and REPLICA.match(n[2:-1])
             and "#" not in n]
    if "v(vbp)" not in names:
        raise BenchError("the replica rawfile has no vbp")
    states = {}
    for level, end in zip(levels, ends):
        state = {}
        for name in names:
            now = float(np.interp(end, t, raw[name]))
            if abs(now - float(np.interp(end - quiet, t, raw[name]))) > moved:
                raise BenchError(f"replica node {name} still moves at vctrl {level:.3f} V")
            state[name[2:-1]] = now
        states[round(level, 6)] = state
    return states


class Point:
    """one transient: band, drive (vctrl or a preset), the frequency window it is sized
    for and the start-up time before its measurement; a cold point starts from the kick"""

    def __init__(self, band, kind, volt, guess_ghz, window, settle=None, probe=False,
                 guide=False, cold=False):
        self.band = band
        self.kind = kind
        self.volt = volt
        self.guess_ghz = guess_ghz
        self.window = window
        self.fast_ghz = guess_ghz * window[0]
        self.slow_ghz = guess_ghz * window[1]
        if settle is None:
            settle = STARTUP_PERIODS * 1e-9 / self.slow_ghz
        self.settle = settle
        self.release = HOLD_PERIODS * 1e-9 / self.slow_ghz
        self.probe = probe
        self.guide = guide
        self.cold = cold
        self.name = (("seed_" if cold else "") + f"b{band:02d}_{kind}"
                     + (f"_{round(volt * 1000):03d}" if kind == "vctrl" else ""))

    def key(self):
        return self.band, self.kind, round(self.volt, 3)

    def widened(self):
        # a warm point's start-up follows its window, the seed's is fixed
        return Point(self.band, self.kind, self.volt, self.guess_ghz, WIDE,
                     self.settle if self.cold else None, self.probe, self.guide, self.cold)

    def extended(self):
        return Point(self.band, self.kind, self.volt, self.guess_ghz, self.window,
                     self.settle * SETTLE_EXTEND, self.probe, self.guide, self.cold)

    def times(self):
        step = 1e-9 / (self.fast_ghz * STEPS_PER_CYCLE)
        stop = self.settle + (PERIODS + SPARE_PERIODS) * 1e-9 / self.slow_ghz
        return step, stop


def hold_line(node, level, release, siemens=HOLD_SIEMENS, ramp=HOLD_RAMP):
    """a conductance from node to level, ramped off over ramp ending at release"""
    if not (re.fullmatch(r"\w+", node) and 0 < level < 1 and release > ramp > 0 and siemens > 0):
        raise BenchError(f"no hold of {node!r} at {level} V until {release} s")
    return (f"Bhold_{node} {node} 0 I=(v({node})-{level:.9g})*{siemens:g}"
            f"*max(0,min(1,({release:.6g}-time)/{ramp:.6g}))")


def without_uic(text):
    """a lean deck that starts from the operating point its .ic lines hold"""
    lines = text.splitlines(keepends=True)
    runs = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    if len(runs) != 1 or not lines[runs[0]].rstrip().endswith(" uic"):
        raise BenchError("the lean deck has no single tran line ending in uic")
    lines[runs[0]] = lines[runs[0]].rstrip()[:-4] + "\n"
    return "".join(lines)


class Deck:
    """one point on the lean deck: vctrl through its source, or the filter left at a
    preset's tap for the preset to hold"""

    def __init__(self, corner, circuits=CIRCUITS):
        self.corner = corner
        self.lean = LeanDeck(corner, corner.workdir, circuits)
        self.seed = None
        self.replica = None

    def drive(self, point):
        if point.kind == "vctrl":
            return dict(vctrl=point.volt), point.volt
        return dict(preset=point.kind), PRESET_TAPS[point.kind] * self.corner.vdd

    def text(self, point):
        vdd = self.corner.vdd
        step, stop = point.times()
        drive, start = self.drive(point)
        if point.cold:
            # the seed starts from these with uic and no operating point, because the
            # operating point of the ring with its kick is found only by homotopy, if at all
            kick = dict(p1=0, n1=vdd, p2=vdd, n2=0, p3=0, n3=vdd, vctrl=start, vc1=start)
            return self.lean.text(point.name, band=point.band, stop=stop, step=step, ic=kick,
                                  save=(), extra=[SHUNT] + bank_holds(point.band, vdd), **drive)
        if self.seed is None or self.replica is None:
            raise BenchError(f"{point.name}: no seed state to start from")
        level = round(start, 6)
        if level not in self.replica:
            raise BenchError(f"{point.name}: no replica state at vctrl {start:.4f} V")
        state = start_state(self.seed, self.replica[level], point.band, start, vdd,
                            preset=point.kind != "vctrl")
        held = tuple(f"xring.{name}" for name in band_levels(point.band))
        hold = [hold_line(node, state[node], point.release) for node in HOLD]
        return without_uic(self.lean.text(point.name, band=point.band, stop=stop, step=step,
                                          ic=state, save=SAVED + held, extra=hold + [SHUNT],
                                          **drive))

    def replica_text(self, name, levels):
        points, ends = staircase(levels)
        pwl = " ".join(f"{t:.12g} {v:.6g}" for t, v in points)
        lines = [f"replica staircase, {name}", self.lean.preamble, ".option method=trap klu",
                 "Vcore vcore 0 {vdd}", "Ven en 0 {vdd}", f"Vctl vctrl 0 PWL({pwl})",
                 "Xreplica vcore 0 vctrl en vbp vbn replica",
                 "Cw_vbp vbp 0 {1f*wscale}", "Cw_vbn vbn 0 {1f*wscale}", SHUNT,
                 ".save all", ".control",
                 f"tran {REPLICA_STEP:.6g} {ends[-1]:.6g} 0 {REPLICA_STEP:.6g} uic",
                 f"write {name}.raw", ".endc", ".end"]
        return "\n".join(lines) + "\n", ends


# running

class WindowError(BenchError):
    pass


SAVED = ("p1", "n1", "vctrl", "i(vcore)")
VECTORS = (("time", "time"), ("p1", "v(p1)"), ("n1", "v(n1)"), ("vctrl", "v(vctrl)"),
           ("icore", "i(vcore)"))


def point_figures(raw, point, vdd):
    """frequency, ring and replica power and mean vctrl of one point from its rawfile's
    vectors, over the last PERIODS ring periods"""
    try:
        wave = {name: raw[vector] for name, vector in VECTORS}
    except KeyError as err:
        raise BenchError(f"{point.name}: vector {err} is not in the rawfile") from None
    step, stop = point.times()
    if wave["time"][-1] < stop - step:
        raise BenchError(f"{point.name}: transient stopped at {wave['time'][-1] * 1e9:.3f} ns "
                         f"of {stop * 1e9:.3f} ns")
    where = f"band {point.band} {point.kind} {point.volt:.2f} V"
    try:
        edges = measure.crossings(wave["time"], wave["p1"] - wave["n1"], 0.0, "rise")
    except measure.MeasureError as err:
        raise BenchError(f"{where}: {err}") from None
    late = edges[edges >= point.settle]
    if late.size < PERIODS + 1:
        raise WindowError(f"{where}: {late.size} rising crossings after start-up, "
                          f"need {PERIODS + 1}")
    rough = (late.size - 1) / (late[-1] - late[0])
    if rough < 1e9 * point.slow_ghz or rough > 1e9 * point.fast_ghz * 1.05:
        raise WindowError(f"{where}: {rough / 1e9:.3f} GHz lies outside the window sized "
                          f"for it ({point.slow_ghz:.2f} to {point.fast_ghz:.2f} GHz)")
    try:
        freq, t0, t1 = ring_frequency(wave["time"], wave["p1"], wave["n1"], point.settle,
                                      swing=0.5 * vdd, drift=None if point.guide else DRIFT)
        power = measure.mean_power(wave["time"], wave["icore"], vdd, t0, t1)
        settled = settling_time(wave["time"], wave["p1"], wave["n1"]) if point.probe else None
    except Unsettled as err:
        raise Unsettled(f"{where}: {err}") from None
    except measure.MeasureError as err:
        raise BenchError(f"{where}: {err}") from None
    inside = (wave["time"] >= t0) & (wave["time"] <= t1)
    vctrl = float(np.mean(wave["vctrl"][inside]))
    return dict(ghz=freq / 1e9, mw=power * 1e3, vctrl=vctrl, settle=point.settle,
                settled=settled)


class Bench:
    def __init__(self, corner, workers, circuits=CIRCUITS, ends=(GUESS_LOW_GHZ, GUESS_HIGH_GHZ)):
        self.corner = corner
        self.workers = workers
        self.ends = ends
        self.deck = Deck(corner, circuits)
        self.folders = queue.Queue()
        for k in range(workers):
            folder = corner.workdir / f"worker{k}"
            shutil.rmtree(folder, ignore_errors=True)
            self.folders.put(folder)
        self.seed = None
        self.guides = {}
        self.results = {}
        self.retried = []
        self.extended = set()

    def job(self, points):
        folder = self.folders.get()
        try:
            folder.mkdir(parents=True, exist_ok=True)
            out = []
            for point in points:
                self.simulate(point, folder)
                try:
                    out.append((point, self.measure(point, folder)))
                except (WindowError, Unsettled) as err:
                    out.append((point, err))
            return out
        finally:
            self.folders.put(folder)

    def simulate(self, point, folder):
        (folder / f"{point.name}.raw").unlink(missing_ok=True)
        run(self.deck.text(point), folder, point.name)

    def measure(self, point, folder):
        raw = read_raw(folder / f"{point.name}.raw")
        if point.cold:
            figures = point_figures(raw, point, self.corner.vdd)
            # the seed's last state starts every other point
            self.deck.seed = node_state(raw)
            return figures
        check_held(raw, point.band, self.corner.vdd)
        return point_figures(raw, point, self.corner.vdd)

    def replica_job(self, levels):
        folder = self.folders.get()
        try:
            folder.mkdir(parents=True, exist_ok=True)
            text, ends = self.deck.replica_text("replica", levels)
            (folder / "replica.raw").unlink(missing_ok=True)
            run(text, folder, "replica")
            return replica_states(read_raw(folder / "replica.raw"), levels, ends)
        finally:
            self.folders.put(folder)

    def sweep(self, jobs, retry=True, levels=None):
        again = []
        with ThreadPoolExecutor(self.workers) as pool:
            replica = pool.submit(self.replica_job, levels) if levels else None
            futures = [pool.submit(self.job, points) for points in jobs]
            for future in futures:
                for point, value in future.result():
                    if isinstance(value, Exception):
                        if not retry:
                            raise value
                        if isinstance(value, WindowError):
                            again.append(point.widened())
                        else:
                            again.append(point.extended())
                            if not point.cold:
                                self.extended.add(point.band)
                        self.retried.append(f"{point.name} ({value})")
                    elif point.guide:
                        self.guides[point.key()] = value
                    else:
                        self.results[point.key()] = value
            if replica:
                self.deck.replica = replica.result()
        if again:
            # one more run in a wide window or with a longer start-up, then it is an error
            self.sweep(split(again, self.workers), retry=False)

    def ghz(self, band, kind, volt):
        return self.results[(band, kind, round(volt, 3))]["ghz"]

    def guess(self, b, volt):
        """first guess of band b at volt before anything is measured"""
        low, high = self.ends
        return (low * (high / low) ** (b / (BANDS - 1))
                * (1 + SLOPE * (volt - VMID)))

    def point(self, band, kind, volt, guess):
        point = Point(band, kind, volt, guess, NEAR)
        return point.extended() if band in self.extended else point

    def go(self):
        vdd = self.corner.vdd
        taps = [PRESET_TAPS[kind] * vdd for kind in PRESETS]
        levels = sorted({round(v, 6) for v in KVCO_VOLTS + tuple(taps)})
        # the seed guides the top of the bank and starts every other point; the replica
        # staircase beside it gives the replica's state at every vctrl the points use
        seed = Point(SEED_BAND, "vctrl", VMID, self.guess(SEED_BAND, VMID), WIDE, SEED_SETTLE,
                     probe=True, guide=True, cold=True)
        self.sweep([[seed]], levels=levels)
        self.seed = self.guides[seed.key()]
        # both ends only guide the sizing of the bank's points, which include them
        bottom = Point(0, "vctrl", VMID, self.guess(0, VMID), WIDE, guide=True)
        self.sweep([[bottom]])

        low = self.guides[bottom.key()]["ghz"]
        high = self.seed["ghz"]
        bank = [self.point(b, "vctrl", VMID, low * (high / low) ** (b / (BANDS - 1)))
                for b in range(BANDS)]
        self.sweep(split(bank, self.workers))

        # the band nearest the target is known from vmid alone, so its extra points
        # run beside the ends of every band; a band that needed the longer start-up at
        # vmid gets it at once
        mid = {b: self.ghz(b, "vctrl", VMID) for b in range(BANDS)}
        band = nearest_band([mid[b] for b in range(BANDS)])
        wanted = [(b, v) for b in range(BANDS) for v in (VLO, VHI)]
        wanted += [(band, v) for v in KVCO_VOLTS if v not in SWEEP]
        ends = [self.point(b, "vctrl", v, mid[b] * (1 + SLOPE * (v - VMID)))
                for b, v in wanted if (b, "vctrl", round(v, 3)) not in self.results]
        presets = [self.point(band, kind, VMID, mid[band] * (1 + SLOPE * (tap - VMID)))
                   for kind, tap in zip(PRESETS, taps)]
        self.sweep([presets] + split(ends, self.workers))

        table = tuning_table({(b, round(v, 3)): self.ghz(b, "vctrl", v)
                              for b in range(BANDS) for v in SWEEP})
        return table, band


def split(points, workers):
    """points dealt round-robin into a whole number of jobs a worker, each of about
    POINTS_PER_JOB points"""
    count = workers * -(-len(points) // (POINTS_PER_JOB * workers))
    return [points[k::count] for k in range(count) if points[k::count]]


def write_csv(path, results):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band", "drive", "vctrl_set_v", "vctrl_mean_v", "f_ghz", "power_mw",
                         "start_ns"])
        for (band, kind, volt), value in sorted(results.items()):
            writer.writerow([band, kind, f"{volt:.2f}" if kind == "vctrl" else "",
                             f"{value['vctrl']:.4f}", f"{value['ghz']:.5f}", f"{value['mw']:.4f}",
                             f"{value['settle'] * 1e9:.2f}"])


def run_label():
    """the commit that a plot shows, or that the tree held changes not yet committed"""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, check=True,
                                 capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "commit unknown"
    return "uncommitted working tree" if changes else f"commit {commit}"


def plot_title(corner):
    loads = "" if corner.wscale == 1 else f", wire loads x{corner.wscale:g}"
    return f"ring tuning, 16 bands\nring bench, {corner.name}, schematic{loads}, {run_label()}"


def plot(path, table, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(5, 3.8), dpi=100)
    for band in range(table.shape[0]):
        ax.plot(SWEEP, table[band], marker=".", lw=1)
    for line in (4.0, 6.0):
        ax.axhline(line, color="k", lw=0.8, ls="--")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("ring frequency (GHz)")
    ax.set_title(plot_title(corner), fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def cpu_seconds():
    """CPU time of this process and of the finished ngspice runs it started"""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="drisa.ringbench")
    parser.add_argument("--corner", choices=sorted(CORNERS))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--plot", type=Path, metavar="PATH",
                        help="write the tuning curves of this run to PATH")
    parser.add_argument("--circuits", type=Path, metavar="DIR",
                        help="by hand, take the blocks from DIR instead of circuits/")
    parser.add_argument("--guess-ghz", type=float, nargs=2, metavar=("LOW", "HIGH"),
                        default=(GUESS_LOW_GHZ, GUESS_HIGH_GHZ),
                        help="first guess of the bottom and top bands at vmid")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be 1 or more")

    corner = Corner.from_env(default_workdir="build/ringbench/tt")
    if args.corner and corner.header is None:
        corner = Corner(args.corner, workdir=f"build/ringbench/{args.corner}", **CORNERS[args.corner])
    corner.workdir.mkdir(parents=True, exist_ok=True)

    start, cpu = time.monotonic(), cpu_seconds()
    try:
        if args.circuits and corner.netlist:
            raise BenchError("--circuits is for runs by hand; signoff hands the bench its netlist")
        bench = Bench(corner, args.workers, args.circuits or CIRCUITS, tuple(args.guess_ghz))
        table, band = bench.go()
        mid_row = bench.results[(band, "vctrl", VMID)]
        kvco_ghz = [bench.ghz(band, "vctrl", v) for v in KVCO_VOLTS]
        slopes, ratios = local_kvco(KVCO_VOLTS, kvco_ghz)
        overlap, _ = least_overlap(table)
        steps = band_steps_pct(table)
        presets = {kind: bench.ghz(band, kind, VMID) for kind in PRESETS}
    except (SpiceError, BenchError, measure.MeasureError) as err:
        print(f"ring bench failed at {corner.name}: {err}", file=sys.stderr)
        return 1

    write_csv(corner.workdir / "tuning.csv", bench.results)
    if args.plot:
        plot(args.plot, table, corner)

    print(f"# ring bench at {corner.name} on the lean deck, band {band} nearest {TARGET_GHZ:g} GHz")
    print(f"f_low_ghz = {table[0, 0]:.4f}")
    print(f"f_high_ghz = {table[-1, 2]:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"step_min_pct = {steps.min():.2f}")
    print(f"step_max_pct = {steps.max():.2f}")
    print(f"f_preset_lo_ghz = {presets['lo']:.4f}")
    print(f"f_preset_mid_ghz = {presets['mid']:.4f}")
    print(f"f_preset_hi_ghz = {presets['hi']:.4f}")
    print(f"power_mw = {mid_row['mw']:.4f}")
    for slope in slopes:
        print(f"kvco_ghz_per_v = {slope:.4f}")
    print(f"kvco_ratio_min = {ratios.min():.4f}")
    print(f"kvco_ratio_max = {ratios.max():.4f}")
    print(f"# points start from band {SEED_BAND} at {VMID:.2f} V {SEED_SETTLE * 1e9:.1f} ns "
          f"from cold, settled within {100 * SETTLED:.2f}% after "
          f"{bench.seed['settled'] * 1e9:.2f} ns, with vbp and vctrl held for {HOLD_PERIODS} "
          f"and the window after {STARTUP_PERIODS} ring period")
    for retried in bench.retried:
        print(f"# rerun in a wide window or with a longer start-up: {retried}")
    print(f"# run time {time.monotonic() - start:.0f} s on {args.workers} workers, "
          f"{cpu_seconds() - cpu:.0f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
