import argparse
import csv
import queue
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from drisa import measure
from drisa.spice import Corner, SpiceError, read_wrdata, run

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
PLOT = ROOT / "doc" / "plots" / "tuning_tt.png"

CORNERS = {
    "tt": dict(vdd=0.70, temp=25, rscale=1.0, cscale=1.0),
    "ss": dict(vdd=0.665, temp=125, rscale=1.2, cscale=1.2),
    "ff": dict(vdd=0.735, temp=-40, rscale=0.8, cscale=0.8),
}

BLOCKS = ("ring", "replica", "sampler", "div2", "counter", "outbuf", "preset", "filter")
KIT = ("BUFx4_ASAP7_75t_L", "BUFx12f_ASAP7_75t_L")
STAND_INS = ("counter", "outbuf")

BANDS = 16
VLO, VMID, VHI = 0.20, 0.35, 0.50
SWEEP = (VLO, VMID, VHI)
KVCO_VOLTS = (0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50)
CHORD = (0.25, 0.45)
PRESETS = {"lo": (0, 1), "mid": (1, 0), "hi": (1, 1)}
# ratiometric taps of the preset ladder, the filter's starting charge only
PRESET_TAPS = {"lo": 5 / 14, "mid": 7 / 14, "hi": 9 / 14}
TARGET_GHZ = 6.0

STEPS_PER_CYCLE = 50
PERIODS = 6
SPARE_PERIODS = 1.0
# From the cold start vbp settles with the replica's time constant, which is longest at
# ss and low vctrl, so a probe of the top band at vlo, run long, sets the start-up time
# of a corner. The band decoder can take longer still on the lowest bands, which the
# drift test catches; such a point is run again with a longer start-up. The preset's
# vctrl gates are weaker than the sweep's 1 kOhm source and get PRESET_EXTRA more.
SETTLE_MIN = 1.5e-9
SETTLE_PROBE = 6e-9
SETTLE_MARGIN = 1.2
SETTLE_EXTEND = 2.5
PRESET_EXTRA = 1e-9
SETTLED = 2e-4
DRIFT = 3e-4
SOURCE_OHMS = 1e3
CODE_OHMS = 1e3
SPINE_LOAD = 20e-15
POINTS_PER_JOB = 5
STALL_STEPS = (0.95, 0.9)

# the ends of the bank are found first inside wide windows around these, the other bands
# on a geometric line between the ends, and every other point around its band's vmid
# frequency moved along SLOPE; a point outside its window is run again in a wide one
GUESS_LOW_GHZ, GUESS_HIGH_GHZ = 3.0, 9.6
PROBE_BAND = 12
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

class Point:
    """one transient: band, drive (vctrl or a preset), the frequency window it is sized
    for and the start-up time before its measurement"""

    def __init__(self, band, kind, volt, guess_ghz, window, settle, probe=False, guide=False):
        self.band = band
        self.kind = kind
        self.volt = volt
        self.guess_ghz = guess_ghz
        self.window = window
        self.fast_ghz = guess_ghz * window[0]
        self.slow_ghz = guess_ghz * window[1]
        self.settle = settle
        self.probe = probe
        self.guide = guide
        self.step_scale = 1.0
        self.name = f"b{band:02d}_{kind}" + (f"_{round(volt * 1000):03d}" if kind == "vctrl" else "")

    def key(self):
        return self.band, self.kind, round(self.volt, 3)

    def widened(self):
        return Point(self.band, self.kind, self.volt, self.guess_ghz, WIDE, self.settle,
                     self.probe, self.guide)

    def extended(self):
        return Point(self.band, self.kind, self.volt, self.guess_ghz, self.window,
                     self.settle * SETTLE_EXTEND, self.probe, self.guide)

    def times(self):
        step = self.step_scale * 1e-9 / (self.fast_ghz * STEPS_PER_CYCLE)
        stop = self.settle + (PERIODS + SPARE_PERIODS) * 1e-9 / self.slow_ghz
        return step, stop


class Deck:
    """one ring with its real neighbours; each kind holds its own vctrl drive"""

    def __init__(self, corner, stand_ins):
        self.corner = corner
        self.stand_ins = stand_ins
        # by hand, the blocks are copied once, so that every point of a run sees the
        # same files while they are being edited
        cells = corner.workdir / "cells"
        files = []
        if not corner.netlist:
            shutil.rmtree(cells, ignore_errors=True)
            cells.mkdir(parents=True)
            for block in BLOCKS:
                if block not in stand_ins:
                    files.append(cells / f"{block}.sp")
                    shutil.copyfile(CIRCUITS / f"{block}.sp", files[-1])
        self.preamble = corner.preamble(files, kit=KIT)

    def text(self, point):
        vdd = self.corner.vdd
        s1, s0 = PRESETS.get(point.kind, (0, 0))
        bits = " ".join(f"b{k}={(point.band >> k) & 1}" for k in range(4))
        vset = point.volt if point.kind == "vctrl" else PRESET_TAPS[point.kind] * vdd
        lines = [f"ring bench, {point.name}", self.preamble,
                 f".param {bits} s1={s1} s0={s0} vset={vset:.6g}", self.loads(),
                 "Vcore vcore 0 {vdd}", "Vsup vdd 0 {vdd}", "Vbuf vddl 0 {vdd}", ""]

        lines.append("* codes and enables, about a kit buffer's output resistance")
        for net, level in (("b0", "{vdd*b0}"), ("b1", "{vdd*b1}"), ("b2", "{vdd*b2}"),
                           ("b3", "{vdd*b3}"), ("s0", "{vdd*s0}"), ("s1", "{vdd*s1}"),
                           ("en", "{vdd}"), ("oe", "{vdd}"), ("lo", "0")):
            lines.append(f"V{net} {net}_src 0 {level}")
            lines.append(f"R{net} {net}_src {net} {CODE_OHMS:g}")
        lines.append("")

        lines.append("* reference held low through its kit buffer, so the sampler tracks")
        lines.append("Vref ref_src 0 0")
        lines.append("Xbref 0 vddl ref_src ref BUFx4_ASAP7_75t_L")
        lines.append("")

        if point.kind == "vctrl":
            lines.append("* control voltage onto the filter's vctrl node")
            lines.append("Vctl vctl_src 0 {vset}")
            lines.append(f"Rctl vctl_src vctrl {SOURCE_OHMS:g}")
            lines.append("")

        # no dummies on n1 and n2, as the gates added to p1 and p2 are under 1% of a node
        lines += [
            "Xring vcore 0 vctrl vbp b0 b1 b2 b3 p1 n1 p2 n2 p3 n3 ring",
            "Xreplica vcore 0 vctrl en vbp vbn replica",
            "Xfilter vctrl vc1 0 filter",
            "Xpreset vdd 0 s0 s1 vctrl vc1 preset",
            "Xsampler vdd 0 ref p3 n3 vbn clks sp sn sampler",
            "Xdiv2 vdd 0 p1 half half_b div2",
        ]
        if "counter" in self.stand_ins:
            lines.append("Xcounter vdd 0 p1 standin_counter")
        else:
            lines.append("Xcounter vdd 0 p1 lo lo lo lo " + " ".join(f"q{k}" for k in range(12))
                         + " counter")
        if "outbuf" in self.stand_ins:
            lines.append("Xoutbuf vdd 0 p2 out standin_outbuf")
        else:
            lines.append("Xoutbuf vdd 0 p2 oe out outbuf")
        # the spine buffer's output left open is a node of a few aF behind a 12x driver,
        # and its edges stopped trap at ff and -40 C; the spine it drives is put there
        lines += ["Xspine 0 vdd out spine BUFx12f_ASAP7_75t_L",
                  "Cspine out 0 {3f*wscale}", f"Cspine_load spine 0 {SPINE_LOAD:g}", ""]

        # the run starts from these with uic and no operating point, because the
        # operating point of the ring with its kick is found only by homotopy, if at all
        lines.append("* kick, and the filter charged to its point")
        lines.append(f".ic v(p1)=0 v(n1)={vdd:g} v(p2)={vdd:g} v(n2)=0 v(p3)=0 v(n3)={vdd:g} "
                     "v(vctrl)={vset} v(vc1)={vset}")
        # the sparse solver can stall on the 10 uOhm straps inside the kit cells, taking
        # twenty iterations a step for the rest of a run; klu does not
        lines.append(".option method=trap klu")
        step, stop = point.times()
        lines += [".control", f"tran {step:.4g} {stop:.4g} 0 {step:.4g} uic",
                  f"wrdata {point.name}.txt v(p1) v(n1) v(vctrl) i(vcore)", ".endc", ".end", ""]
        return "\n".join(lines)

    def loads(self):
        nets = ["b0", "b1", "b2", "b3", "s0", "s1", "en", "oe", "lo", "ref", "vctrl", "vc1",
                "vbp", "vbn", "p1", "n1", "p2", "n2", "p3", "n3", "clks", "sp", "sn",
                "half", "half_b"]
        if "counter" not in self.stand_ins:
            nets += [f"q{k}" for k in range(12)]
        lines = ["* wire loads between blocks"]
        lines += [f"Cw_{net} {net} 0 {{1f*wscale}}" for net in nets]
        lines.append("")
        for block in self.stand_ins:
            lines.append(STAND_IN_TEXT[block])
        return "\n".join(lines)


STAND_IN_TEXT = {
    "counter": """* stand-in for the counter, the input of a 2-fin gate
.subckt standin_counter vdd vss in
Nn x in vss vss nmos_lvt l=20n nfin=2
Np x in vdd vdd pmos_lvt l=20n nfin=2
Cw x vss {0.15f*wscale}
.ends standin_counter
""",
    "outbuf": """* stand-in for outbuf, a 2-fin inverter into a 6-fin one that drives the spine
.subckt standin_outbuf vdd vss in out
Nn1 x in vss vss nmos_lvt l=20n nfin=2
Np1 x in vdd vdd pmos_lvt l=20n nfin=2
Nn2 out x vss vss nmos_lvt l=20n nfin=6
Np2 out x vdd vdd pmos_lvt l=20n nfin=6
Cw x vss {0.15f*wscale}
.ends standin_outbuf
""",
}


def missing_blocks(corner):
    """blocks of the stand-in list that have no subcircuit yet"""
    def defines(path, block):
        text = path.read_text(errors="replace") if path.exists() else ""
        return re.search(rf"^\.subckt\s+{block}\s", text, re.M | re.I) is not None

    if corner.netlist:
        return tuple(b for b in STAND_INS if not defines(Path(corner.netlist), b))
    return tuple(b for b in STAND_INS if not defines(CIRCUITS / f"{b}.sp", b))


# running

class WindowError(BenchError):
    pass


class Bench:
    def __init__(self, corner, workers):
        self.corner = corner
        self.workers = workers
        self.stand_ins = missing_blocks(corner)
        self.deck = Deck(corner, self.stand_ins)
        self.folders = queue.Queue()
        for k in range(workers):
            folder = corner.workdir / f"worker{k}"
            shutil.rmtree(folder, ignore_errors=True)
            self.folders.put(folder)
        self.settle = SETTLE_MIN
        self.guides = {}
        self.results = {}
        self.retried = []
        self.stalled = []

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
        # at ff and -40 C a run now and then stops on a singular matrix and a time step
        # too small, at a place that moves with the step; a slightly finer step gets past it
        for scale in (1.0,) + STALL_STEPS:
            point.step_scale = scale
            (folder / f"{point.name}.txt").unlink(missing_ok=True)
            try:
                run(self.deck.text(point), folder, point.name)
                return
            except SpiceError as err:
                if scale == STALL_STEPS[-1]:
                    raise
                self.stalled.append(f"{point.name} at step x{scale:g} ({err})")

    def measure(self, point, folder):
        wave = read_wrdata(folder / f"{point.name}.txt", ["p1", "n1", "vctrl", "icore"])
        step, stop = point.times()
        if wave["time"][-1] < stop - step:
            raise BenchError(f"{point.name}: transient stopped at {wave['time'][-1] * 1e9:.3f} ns "
                             f"of {stop * 1e9:.3f} ns")
        where = f"band {point.band} {point.kind} {point.volt:.2f} V"
        edges = measure.crossings(wave["time"], wave["p1"] - wave["n1"], 0.0, "rise")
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
                                          swing=0.5 * self.corner.vdd,
                                          drift=None if point.guide else DRIFT)
            power = measure.mean_power(wave["time"], wave["icore"], self.corner.vdd, t0, t1)
            settled = settling_time(wave["time"], wave["p1"], wave["n1"]) if point.probe else None
        except Unsettled as err:
            raise Unsettled(f"{where}: {err}") from None
        except measure.MeasureError as err:
            raise BenchError(f"{where}: {err}") from None
        inside = (wave["time"] >= t0) & (wave["time"] <= t1)
        vctrl = float(np.mean(wave["vctrl"][inside]))
        return dict(ghz=freq / 1e9, mw=power * 1e3, vctrl=vctrl, settle=point.settle,
                    settled=settled)

    def sweep(self, jobs, retry=True):
        again = []
        with ThreadPoolExecutor(self.workers) as pool:
            futures = [pool.submit(self.job, points) for points in jobs]
            for future in futures:
                for point, value in future.result():
                    if isinstance(value, Exception):
                        if not retry:
                            raise value
                        again.append(point.widened() if isinstance(value, WindowError)
                                     else point.extended())
                        self.retried.append(f"{point.name} ({value})")
                    elif point.guide:
                        self.guides[point.key()] = value
                    else:
                        self.results[point.key()] = value
        if again:
            # one more run in a wide window or with a longer start-up, then it is an error
            self.sweep(split(again, self.workers), retry=False)

    def ghz(self, band, kind, volt):
        return self.results[(band, kind, round(volt, 3))]["ghz"]

    def guess(self, b, volt):
        """first guess of band b at volt before anything is measured"""
        return (GUESS_LOW_GHZ * (GUESS_HIGH_GHZ / GUESS_LOW_GHZ) ** (b / (BANDS - 1))
                * (1 + SLOPE * (volt - VMID)))

    def go(self):
        probe = Point(PROBE_BAND, "vctrl", VLO, self.guess(PROBE_BAND, VLO), WIDE,
                      SETTLE_PROBE, probe=True)
        # the two ends only guide the sizing of the bank's points, which include them
        ends = [Point(b, "vctrl", VMID, self.guess(b, VMID), WIDE, SETTLE_MIN, guide=True)
                for b in (0, BANDS - 1)]
        self.sweep([[probe], ends])
        settled = self.results[probe.key()]["settled"]
        self.settle = min(max(SETTLE_MARGIN * settled, SETTLE_MIN), SETTLE_PROBE)

        low = self.guides[(0, "vctrl", VMID)]["ghz"]
        high = self.guides[(BANDS - 1, "vctrl", VMID)]["ghz"]
        bank = [Point(b, "vctrl", VMID, low * (high / low) ** (b / (BANDS - 1)), NEAR, self.settle)
                for b in range(BANDS)]
        self.sweep(split(bank, self.workers))

        # the band nearest the target is known from vmid alone, so its extra points
        # run beside the ends of every band
        mid = {b: self.ghz(b, "vctrl", VMID) for b in range(BANDS)}
        band = nearest_band([mid[b] for b in range(BANDS)])
        vdd = self.corner.vdd
        wanted = [(b, v) for b in range(BANDS) for v in (VLO, VHI)]
        wanted += [(band, v) for v in KVCO_VOLTS if v not in SWEEP]
        ends = [Point(b, "vctrl", v, mid[b] * (1 + SLOPE * (v - VMID)), NEAR, self.settle)
                for b, v in wanted if (b, "vctrl", round(v, 3)) not in self.results]
        presets = [Point(band, kind, VMID, mid[band] * (1 + SLOPE * (PRESET_TAPS[kind] * vdd - VMID)),
                         NEAR, self.settle + PRESET_EXTRA) for kind in PRESETS]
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


def plot(path, table):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(5, 3.6), dpi=100)
    for band in range(table.shape[0]):
        ax.plot(SWEEP, table[band], marker=".", lw=1)
    for line in (4.0, 6.0):
        ax.axhline(line, color="k", lw=0.8, ls="--")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("ring frequency (GHz)")
    ax.set_title("ring tuning, 16 bands, tt")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="drisa.ringbench")
    parser.add_argument("--corner", choices=sorted(CORNERS))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be 1 or more")

    corner = Corner.from_env(default_workdir="build/ringbench/tt")
    if args.corner and corner.header is None:
        corner = Corner(args.corner, workdir=f"build/ringbench/{args.corner}", **CORNERS[args.corner])
    corner.workdir.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    try:
        bench = Bench(corner, args.workers)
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
    if corner.name == "tt" and corner.wscale == 1:
        plot(PLOT, table)

    print(f"# ring bench at {corner.name}, band {band} nearest {TARGET_GHZ:g} GHz, "
          f"stand-ins: {', '.join(bench.stand_ins) or 'none'}")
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
    print(f"# start-up before each measurement {bench.settle * 1e9:.2f} ns, from a probe of "
          f"band {PROBE_BAND} at {VLO:.2f} V")
    for retried in bench.retried:
        print(f"# rerun in a wide window or with a longer start-up: {retried}")
    for stall in bench.stalled:
        print(f"# rerun with a finer step: {stall}")
    print(f"# run time {time.monotonic() - start:.0f} s on {args.workers} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
