import argparse
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from drisa import measure, model, ringbench
from drisa import trim as trimrule
from drisa.lean import LeanDeck, first_stage, ic_lines, reference, subckt
from drisa.spice import Corner, SpiceError, read_raw, run_timed

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
BEHAVIOURAL = ROOT / "benches" / "behavioural"
TOP = CIRCUITS / "drisa.sp"

BLOCKS = ("ring", "replica", "sampler", "pulser", "gmpump", "filter", "div2", "divider",
          "pfd", "deadzone", "slipdet", "fllpump", "counter", "preset", "outbuf", "codebuf")
KIT = ("BUFx4_ASAP7_75t_L", "BUFx12f_ASAP7_75t_L")

CORNERS = {
    "tt": dict(vdd=0.70, temp=25, rscale=1.0, cscale=1.0),
    "ss": dict(vdd=0.665, temp=125, rscale=1.2, cscale=1.2),
    "ff": dict(vdd=0.735, temp=-40, rscale=0.8, cscale=0.8),
}
# the crossings that the specification's ranges allow beside the corners, and the fast
# corner hot at its own supply; the model bench writes a plant at each for the logic bench
CROSSINGS = {
    "slow_cold": dict(process="ss", vdd=0.665, temp=-40, rscale=1.2, cscale=1.2),
    "slow_cold_high": dict(process="ss", vdd=0.735, temp=-40, rscale=1.2, cscale=1.2),
    "ss_passives_low": dict(process="ss", vdd=0.665, temp=125, rscale=0.8, cscale=0.8),
    "fast_hot": dict(process="ff", vdd=0.735, temp=125, rscale=0.8, cscale=0.8),
    "fast_hot_low": dict(process="ff", vdd=0.665, temp=125, rscale=0.8, cscale=0.8),
    "ff_passives_high": dict(process="ff", vdd=0.735, temp=-40, rscale=1.2, cscale=1.2),
}

F_REF = 250e6
T_REF = 1 / F_REF
WINDOW = 20
STEPS = 50
# the settling run reads phase and lock, not jitter, and takes fewer steps to fit its budget
SETTLE_STEPS = 40
REF_EDGE = 20e-12
# 10 aF on every node: at ff the kit buffers' parasitic nodes, a few aF each, stopped
# runs with a time step too small under trap and gear alike
OPTIONS = ".option method=trap klu cshunt=1e-17"
# the fitted divider's output resistance
DIVIDER_OHMS = 1000
# a twentieth of the dead zone, which is all the helper's edge is held to
DIVIDER_SLIP = 5e-12
VMID = 0.5
KVCO_GUESS = 3e9
BAND_RATIO_GUESS = 1.09

TRIM_CODES = (4, 12)

# lean probes
PROBE_STOP = 3.5e-9
# the lock wave runs longer, as its end is the warm state of every later run
WARM_STOP = 6e-9
PROBE_SETTLE = 1.5e-9
HARMONICS = 5
HELD_PHASES = 12
HELD_PERIOD = 1e-9
HELD_READ = 150e-12
PUMP_PERIOD = 2e-9
PUMP_SWING = 0.04
PUMP_SEQUENCE = (0.0, 0.0, 0.0, -1.0, 0.0, 1.0, -1.0, 1.0)
PUMP_WARM = 3
# blocks whose state the probes and the settling run start from
WARM = ("xreplica.", "xsampler.", "xpulser.", "xgmpump.", "xslipdet.")

# settling run: the biases settle with the reference held low before the first
# edge; the least step the plan allows keeps the run short, and the model sets its length
RELEASE = 0.2e-9
BIAS_SETTLE = 1.0e-9
STEP = 10e-12
# at tt the settling run needed about three cycles more than the model with 20% to spare
# on its drift, so the model's bound is halved and four cycles are added
SPARE = 1.0
MARGIN = 4
# the lean settling deck takes about 11 CPU s a cycle at ff, so 60 cycles stay well
# within 30 CPU minutes; 36 left the ff run unsettled (failure note Settling run cut short at ff)
MOST_CYCLES = 60
# ten cycles on transistors alone, the first sampling edge at either side of the lock
# point, after a pre-roll that finds the ring's phase; the run below the lock point only
# shows the gap closing, which five cycles do to half (0.36 to 0.52 in CI at 321b2d5)
OFFSET = 3e-12
TEN = 10
COMPANION = 5
TAIL = 6
PREROLL = 4.5e-9
# a ring further off its frequency than this in the pre-roll starts again
PREROLL_PPM = 100
# vctrl held at its settled level while the internal nodes start, and read after
HOLD_RELEASE = 2e-9
# the settling run's start hold ends this long before the first sampling edge
START_HOLD_LEAD = 0.3e-9
READ_AFTER = 0.1e-9
# the divider's release in the pre-roll, and how long after its first edge the ring is
# read, as the helper acts only a dead zone after an edge with no reference
DIV_RELEASE = 3.5e-9
DIV_READ = 0.2e-9
# cycles the whole transistor loop runs past the model's count
FULL_EXTRA = 12
# the kick of review row R9 lands in the middle of this reference cycle
KICK_CYCLE = 2
# slip_clr falls this long before the first sampling edge, as the logic clears the flag
# when the sampling step starts
CLEAR_LEAD = 0.5e-9
# a static code line's driver in runs in lock, near the code buffer's output resistance
STATIC_OHMS = 1000
# transistor runs whose CPU time is printed
TIMED = ("settle", "ten+", "companion-")

# held through the code buffers for every run, as in lock
LOCK_CODES = dict(fll_en=1, dz_en=1, sspd_en=1, oe=1, osc=0, cnt_gate=0, cnt_sel=0,
                  cnt_clr=0, slip_clr=0, s0=0, s1=0, s2=0, bias_en=1)
PORTS = ("vdd vddl 0 ref rstn ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 b0 b1 b2 b3 t0 t1 t2 t3 t4 s0 s1 s2 "
         "fll_en dz_en sspd_en osc cnt_gate cnt_sel cnt_clr slip_clr oe bias_en out slip "
         "q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11")
TRACE = ("v(x1.p3)", "v(x1.n3)", "v(x1.clks)", "v(x1.vctrl)", "v(x1.vc1)", "v(x1.upz)",
         "v(x1.dnz)", "v(slip)", "v(out)", "v(x1.div)", "i(vdd)")


class BenchError(RuntimeError):
    pass


# arithmetic of the probes

def cycle_phase(t, edges):
    """ring cycles since edges[0] at times t, linear between successive edges"""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise BenchError("need two or more rising edge times in order")
    k = np.clip(np.searchsorted(edges, t, side="right") - 1, 0, edges.size - 2)
    return k + (t - edges[k]) / (edges[k + 1] - edges[k])


def harmonics(t, v, edges, count=HARMONICS):
    """Fourier coefficients [a0, a1, b1, ... ] of v over whole cycles between edges,
    with phase zero at each edge; the fit's rms residual is returned with them"""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    inside = (t >= edges[0]) & (t <= edges[-1])
    if np.count_nonzero(inside) < 4 * count + 2:
        raise BenchError(f"{np.count_nonzero(inside)} samples over the fitted cycles, too few "
                         f"for {count} harmonics")
    return periodic_fit(cycle_phase(t[inside], edges), v[inside], count)


def periodic_fit(phase, value, count):
    """Fourier coefficients of values at phases in cycles, and the rms residual"""
    phase, value = np.asarray(phase, dtype=float), np.asarray(value, dtype=float)
    if phase.size < 2 * count + 2:
        raise BenchError(f"{phase.size} points are too few for {count} harmonics")
    x = 2 * np.pi * phase
    basis = [np.ones_like(x)]
    for h in range(1, count + 1):
        basis += [np.cos(h * x), np.sin(h * x)]
    basis = np.column_stack(basis)
    coefficients, *_ = np.linalg.lstsq(basis, value, rcond=None)
    return coefficients, float(np.sqrt(np.mean((basis @ coefficients - value) ** 2)))


def passive(text, corner):
    """value of a netlist's resistor or capacitor, as {10k*rscale} or 2f, at a corner"""
    found = re.fullmatch(r"\{?([\d.]+(?:e[-+]?\d+)?)(meg|[afpnumkgt]?)(?:\*(rscale|cscale))?\}?",
                         text.strip().lower())
    if not found:
        raise BenchError(f"cannot read the value {text!r}")
    unit = {"": 1, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}[found.group(2)]
    scale = getattr(corner, found.group(3)) if found.group(3) else 1.0
    return float(found.group(1)) * unit * scale


def waveform(coefficients, phase):
    """a fitted waveform at phases in cycles"""
    phase = 2 * np.pi * np.asarray(phase, dtype=float)
    value = np.full_like(phase, coefficients[0])
    for h in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * h - 1] * np.cos(h * phase) + coefficients[2 * h] * np.sin(h * phase)
    return value


def expression(coefficients, phase):
    """a fitted waveform as an ngspice expression of a phase expression in cycles"""
    terms = [f"{coefficients[0]:.8g}"]
    for h in range(1, (len(coefficients) - 1) // 2 + 1):
        terms.append(f"{coefficients[2 * h - 1]:+.8g}*cos({2 * h}*pi*({phase}))")
        terms.append(f"{coefficients[2 * h]:+.8g}*sin({2 * h}*pi*({phase}))")
    return "".join(terms)


def quadratic_lock(volts, freqs, target):
    """polynomial of frequency in vctrl through the probes, the vctrl for target with
    a positive gain, and that gain"""
    volts, freqs = np.asarray(volts, dtype=float), np.asarray(freqs, dtype=float)
    if volts.size != freqs.size or volts.size < 2 or np.unique(volts).size != volts.size:
        raise BenchError(f"need distinct probe voltages, got {volts}")
    fit = np.polyfit(volts, freqs, 2 if volts.size > 2 else 1)
    shifted = fit.copy()
    shifted[-1] -= target
    roots = np.roots(shifted)
    roots = roots[np.abs(roots.imag) < 1e-9].real
    roots = roots[np.polyval(np.polyder(fit), roots) > 0]
    if roots.size == 0:
        raise BenchError(f"no control voltage gives {target / 1e9:g} GHz with a positive gain")
    vctrl = float(roots[np.argmin(np.abs(roots - np.mean(volts)))])
    return fit, vctrl, float(np.polyval(np.polyder(fit), vctrl))


def trim_code(kvco, widths, k):
    """the logic's code on Kvco, with its width model w_step c + W0 (drisa.trim's constants)
    and w_step from the line through two measured codes in place of the oscillator's; with
    the width that line gives at the code and the width the target wants"""
    if kvco <= 0:
        raise BenchError(f"Kvco {kvco:g} Hz/V is not positive")
    (c0, w0), (c1, w1) = sorted(widths.items())
    if c1 == c0 or w1 <= w0 or w0 <= 0:
        raise BenchError(f"pulse widths {widths} do not rise with code")
    want = k.target * 1e-12 * 1e9 / kvco
    slope = (w1 - w0) / (c1 - c0)
    # the largest c with (w_step (c + 1/2) + W0) Kvco <= target
    code = int(np.clip(np.floor((want - k.width_origin_ps * 1e-12) / slope - 0.5), 0, 31))
    return code, w0 + (code - c0) * slope, want


def gain_step(counts_of, n, k):
    """the logic's gain step (drisa.trim, bit for bit) on a ring whose frequency at a
    preset tap counts_of gives; the taps it asked for with their frequencies, and its Kvco"""
    asked, counts = {}, {}

    def count(tap):
        asked[tap] = counts_of(tap)
        counts[tap] = trimrule.window_count(asked[tap], F_REF, k.gain_window)
        return counts[tap]

    c7 = count(trimrule.CENTRE)
    side = trimrule.side_tap(c7, n, k)
    cs = count(side)
    count(trimrule.third_tap(c7, cs, side, n, k))
    g = trimrule.gain_step(counts, n, k)
    if g.band_fail or g.gain_bad:
        raise BenchError(f"the logic's gain step fails on taps {sorted(asked)}: "
                         f"band_fail {g.band_fail}, gain_bad {g.gain_bad}")
    return asked, trimrule.kvco(g.root, k)


def charge_fit(deltas, charges):
    """charge per held volt and at zero, by least squares"""
    deltas, charges = np.asarray(deltas, dtype=float), np.asarray(charges, dtype=float)
    if deltas.size != charges.size or np.unique(deltas).size < 2:
        raise BenchError("need charges at two or more held differences")
    slope, offset = np.polyfit(deltas, charges, 1)
    return float(slope), float(offset)


def phases(ring_falls, clks):
    """each clks edge less the ring's nearest falling crossing (positive: ring first)"""
    return -measure.ring_phase(ring_falls, clks, np.median(np.diff(ring_falls)))


def ring_cycles(times, phase, at, f_nominal):
    """the fitted ring's count of cycles at a time inside its run, from its phase node"""
    times, phase = np.asarray(times, dtype=float), np.asarray(phase, dtype=float)
    if times.size < 2 or times.size != phase.size or not times[0] <= at <= times[-1]:
        raise BenchError(f"the fitted ring's phase does not cover {at * 1e9:.4f} ns")
    return float(f_nominal * at + np.interp(at, times, phase))


def ripple_free(t, v, time, period):
    """v averaged over one ring period before a time, so the ring's ripple drops out"""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    inside = (t > time - period) & (t <= time)
    if np.count_nonzero(inside) < 4:
        raise BenchError(f"too few samples before {time * 1e9:.3f} ns")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def filter_charge(t, vctrl, vc1, times, period, c1, c2):
    """charge on the filter at given times, vctrl without the ring's ripple"""
    return np.array([c2 * ripple_free(t, vctrl, time, period) + c1 * np.interp(time, t, vc1)
                     for time in times])


def correction(plus, minus):
    """right sign of correction from runs placed either side of the lock phase, over the
    cycles both ran: the gap between the two trajectories shrinks, which a drift common
    to both cannot do"""
    plus, minus = np.asarray(plus, dtype=float), np.asarray(minus, dtype=float)
    both = min(plus.size, minus.size)
    if both < 3:
        raise BenchError(f"the two runs share {both} sampling edges, too few to tell a correction")
    gap = plus[:both] - minus[:both]
    if gap[0] <= 0:
        raise BenchError(f"the two runs start {gap[0] * 1e12:.3f} ps apart, not in order")
    shrinks = gap[-1] < 0.8 * gap[0] and np.polyfit(np.arange(gap.size), gap, 1)[0] < 0
    return bool(shrinks), gap


def predict(params, run):
    """the model from a transistor run's own first clks edge: the ring's phase there,
    vctrl without the ring's ripple and vc1, for as many cycles as the run"""
    missing = [key for key in ("theta", "v0", "vc1_0") if key not in run]
    if missing:
        raise BenchError(f"the run gives no {', '.join(missing)} for the model's start")
    try:
        theta = np.asarray(run["theta"], dtype=float)
        v0, vc1_0 = float(run["v0"]), float(run["vc1_0"])
    except (TypeError, ValueError):
        raise BenchError(f"the run's phases {run['theta']!r}, vctrl {run['v0']!r} and "
                         f"vc1 {run['vc1_0']!r} are not numbers") from None
    if theta.ndim != 1 or theta.size < 2 or not np.all(np.isfinite(theta)):
        raise BenchError(f"the run's phases {run['theta']!r} are not two or more finite values")
    if not (np.isfinite(v0) and np.isfinite(vc1_0)):
        raise BenchError(f"the run starts from vctrl {v0} V and vc1 {vc1_0} V")
    return model.simulate(params, v0, vc1_0, theta[0], theta.size - 1)


def gap_error(params, plus, minus):
    """the model against the two transistor runs, each predicted from its own start: the
    error in percent, the model's gap over the cycles both ran, and the two predictions"""
    upper, lower = predict(params, plus), predict(params, minus)
    _, measured = correction(plus["theta"], minus["theta"])
    gap = upper.phase[:measured.size] - lower.phase[:measured.size]
    # the runs share a drift that the gap cancels; the error is a share of the first
    # measured gap as the settling run's is of its step
    return model.step_error_pct(gap, measured, measured[0]), gap, (upper, lower)


def hold_line(node, level, release, siemens=ringbench.HOLD_SIEMENS, ramp=ringbench.HOLD_RAMP,
              name="Bhold"):
    """a conductance from a node of the top level to level, ramped off over ramp ending
    at release"""
    if not (re.fullmatch(r"[\w.]+", node) and 0 < level < 1 and release > ramp > 0):
        raise BenchError(f"no hold of {node!r} at {level} V until {release} s")
    return (f"{name} {node} 0 I=(v({node})-{level:.9g})*{siemens:g}"
            f"*max(0,min(1,({release:.6g}-time)/{ramp:.6g}))")


# decks

class Bench:
    def __init__(self, corner, n, workers=2):
        self.corner = corner
        self.n = n
        self.f_target = n * F_REF
        self.period = 1 / self.f_target
        self.vdd = corner.vdd
        self.workdir = Path(corner.workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.cpu = {}
        self.steps = STEPS
        self.lock = threading.Lock()
        self.pool = ThreadPoolExecutor(workers)

        # the lean deck writes its kit cells where the corner says, so it comes first
        # and the loop decks' wider set of kit cells is written over it
        self.lean = LeanDeck(corner, self.workdir / "lean")
        self.lean.options = OPTIONS
        if corner.netlist:
            self.cells = Path(corner.netlist).read_text()
            self.preamble = corner.preamble([])
        else:
            files = [CIRCUITS / f"{b}.sp" for b in BLOCKS]
            self.cells = "".join(p.read_text() for p in files)
            self.preamble = corner.preamble(files, kit=KIT)
        ports, _ = subckt(self.cells, "ring")
        self.ring_ports = ports
        values = {name: self.value(name) for name in ("Rz", "C1", "C2")}
        self.r, self.c1, self.c2 = values["Rz"], values["C1"], values["C2"]

    def value(self, device):
        """a passive of the filter at this corner's scale"""
        _, body = subckt(self.cells, "filter")
        for line in body:
            words = line.split()
            if len(words) >= 4 and words[0] == device:
                return passive(words[3], self.corner)
        raise BenchError(f"the filter has no {device}")

    def simulate(self, title, text, workdir=None):
        workdir = Path(workdir or self.workdir)
        _, cpu = run_timed(text, workdir, title)
        with self.lock:
            self.cpu[title] = cpu
        return read_raw(workdir / f"{title}.raw")

    # lean probes

    def free_run(self, band, vctrl, title, save_all=False, extra=(), stop=PROBE_STOP):
        kick = {"p1": 0, "n1": self.vdd, "p2": self.vdd, "n2": 0, "p3": 0, "n3": self.vdd,
                "vctrl": vctrl, "vc1": vctrl}
        save = () if save_all else ("v(p3)", "v(n3)", "v(p1)", "v(n1)", "v(p2)", "v(n2)", "v(vbn)")
        start = stop - 4.5 * self.period if save_all else 0.0
        text = self.lean.text(title, band=band, vctrl=vctrl, stop=stop,
                              step=self.period / STEPS, ic=kick, save=save, start=start,
                              extra=list(extra) + ringbench.bank_holds(band, self.vdd))
        w = self.simulate(title, text, self.lean_dir)
        falls = measure.crossings(w["time"], w["v(p3)"] - w["v(n3)"], 0.0, "fall")
        late = falls[falls > (start if save_all else PROBE_SETTLE)]
        if late.size < 4:
            raise BenchError(f"{title}: {late.size} ring cycles after start-up")
        period = np.polyfit(np.arange(late.size), late, 1)[0]
        if not save_all and abs(np.mean(np.diff(late[: late.size // 2])) / period - 1) > 2e-3:
            raise BenchError(f"{title}: ring period still moving")
        return 1 / period, w, late

    @property
    def lean_dir(self):
        return self.workdir / "lean"

    def find_band(self):
        vmid = VMID * self.vdd
        known = {}
        band = 8
        for _ in range(8):
            known[band] = self.free_run(band, vmid, f"band{band:02d}")[0]
            below = [b for b in known if known[b] <= self.f_target]
            above = [b for b in known if known[b] >= self.f_target]
            if below and above and min(above) - max(below) <= 1:
                break
            if (band == 0 and known[band] > self.f_target) or (band == 15 and known[band] < self.f_target):
                break
            bands = sorted(known)
            ratio = (np.exp(np.polyfit(bands, np.log([known[b] for b in bands]), 1)[0])
                     if len(bands) > 1 else BAND_RATIO_GUESS)
            jump = np.log(self.f_target / known[band]) / np.log(max(ratio, 1.01))
            step = int(np.sign(jump)) * max(1, int(round(abs(jump))))
            band = int(np.clip(band + step, 0, 15))
            while band in known and 0 < band < 15:
                band += int(np.sign(jump))
            if band in known:
                break
        best = min(known, key=lambda b: abs(known[b] - self.f_target))
        return best, known

    def find_vctrl(self, band, f_mid):
        vmid = VMID * self.vdd
        guess = vmid + (self.f_target - f_mid) / KVCO_GUESS
        volts = [float(np.clip(v, 0.15, 0.55)) for v in (guess - 0.03, guess + 0.03)]
        futures = [self.pool.submit(self.free_run, band, v, f"vctrl{k}") for k, v in enumerate(volts)]
        points = {vmid: f_mid}
        points.update({v: f.result()[0] for v, f in zip(volts, futures)})
        fit, vctrl, kvco = quadratic_lock(list(points), list(points.values()), self.f_target)
        # a fourth point at the first estimate, and the three nearest it, as the curve bends
        # hard near a band's low end: a mismatch seed locked at 0.30 V started 600 ppm slow
        if 0.15 < vctrl < 0.55 and vctrl not in points:
            points[vctrl] = self.free_run(band, vctrl, "vctrl2")[0]
            near = sorted(points, key=lambda v: abs(v - vctrl))[:3]
            fit, vctrl, kvco = quadratic_lock(near, [points[v] for v in near], self.f_target)
        if not 0.15 < vctrl < 0.55:
            raise BenchError(f"band {band} reaches {self.f_target / 1e9:g} GHz at {vctrl:.3f} V")
        return fit, vctrl, kvco, points

    def loads(self, trim=None, vctrl=None):
        """the blocks behind the sampler, whole: sp and sn carry the pump's and slip
        detector's inputs, clks the pulser's and the pfd's. With no trim, pulse and codes
        are low; with one, the pulser runs at that code and the pump's output is held at
        vctrl by its own source, vpo, whose current is the pump's charge"""
        lines = [first_stage(self.cells, "pfd", "clks"), "Vlo lo 0 0",
                 "Xslipdet vdd 0 sp sn lo lo lo vbn lo slip slipdet",
                 "Xpfd vdd 0 clks pfd_first"]
        if trim is None:
            lines += ["Xgmpump vdd 0 sp sn lo vbn vctrl gmpump",
                      "Xpulser vdd 0 clks vbn en lo lo lo lo lo lo pulse posc pulser"]
        else:
            lines += [f"Vt{k} t{k} 0 {self.vdd * ((trim >> k) & 1):g}" for k in range(5)]
            lines += [f"Vpo pumpout 0 {vctrl:.9g}", "Xgmpump vdd 0 sp sn pulse vbn pumpout gmpump",
                      "Xpulser vdd 0 clks vbn en lo t0 t1 t2 t3 t4 pulse posc pulser"]
        lines += [f"Cw_{net} {net} 0 {{1f*wscale}}" for net in ("pulse", "posc", "slip", "lo")]
        if not self.corner.netlist:
            lines += [f".include {CIRCUITS / block}.sp" for block in ("gmpump", "slipdet", "pulser")]
        return lines

    def lock_wave(self, band, vctrl):
        """the lean ring at the lock voltage: its waveforms as harmonics of the falling
        crossing of p3 - n3, and every node over its last cycles"""
        f, w, falls = self.free_run(band, vctrl, "lockwave", save_all=True, extra=self.loads(),
                                    stop=WARM_STOP)
        fits, worst = {}, 0.0
        for node in ("p1", "n1", "p2", "n2", "p3", "n3"):
            fits[node], residual = harmonics(w["time"], w[f"v({node})"], falls[-4:])
            worst = max(worst, residual / np.ptp(w[f"v({node})"]))
        if worst > 0.03:
            raise BenchError(f"ring waveform fits leave {100 * worst:.1f}% of the swing")
        warm = {name: value for name, value in snapshot(w, w["time"][-1]).items()
                if name.startswith(WARM) or name in ("vbn", "vbp")}
        # the sampler tracks here, a pedestal of about a millivolt from its held level
        common = float(np.mean(w["v(sp)"] + w["v(sn)"]) / 2)
        return dict(f=f, wave=w, falls=falls, fits=fits, residual=worst,
                    vbn=float(w["v(vbn)"][-1]), warm=warm, common=common)

    def held_table(self, lock, halves):
        """the sampler's held difference and the pump's charge against ring phase, from
        one clks edge at each of HELD_PHASES phases over a ring period in two runs"""
        phase, difference, charge = (np.concatenate(x) for x in zip(*halves))
        period = 1 / lock["f"]
        # periodic fits through the points give smooth tables over one period, a little
        # over the ring period at lock, which the model's table must span
        held_fit, residual = periodic_fit(phase / period, difference, 3)
        charge_fit, charge_residual = periodic_fit(phase / period, charge, 3)
        grid = np.linspace(-0.501, 0.501, 361) * max(period, self.period)
        return dict(phase=phase, held=difference, charge=charge, grid=grid,
                    table=waveform(held_fit, grid / period),
                    charges=waveform(charge_fit, grid / period), residual=residual,
                    charge_residual=charge_residual)

    def held_run(self, band, vctrl, lock, part, trim):
        state = snapshot(lock["wave"], lock["wave"]["time"][-1])
        period = 1 / lock["f"]
        first = lock["falls"][-1] - lock["wave"]["time"][-1]
        # sampling edges land a known share of a period after a crossing, the two runs'
        # shares interleaved; the phases are read from the run itself, since the start
        # from a saved state holds the ring back, so the edges need only spread
        count = HELD_PHASES // 2
        ref = []
        for k in range(count):
            t = 1.2e-9 + k * HELD_PERIOD
            crossing = first + period * np.ceil((t - first) / period)
            ref.append(crossing + period * ((2 * k + part) / HELD_PHASES - 0.5))
        title = f"held{part}"
        text = self.lean.text(title, band=band, vctrl=vctrl, stop=ref[-1] + HELD_PERIOD,
                              step=self.period / STEPS, ic=state, ref=ref, ref_period=HELD_PERIOD,
                              extra=self.loads(trim, vctrl),
                              save=("v(p3)", "v(n3)", "v(clks)", "v(sp)", "v(sn)", "i(vpo)"))
        w = self.simulate(title, text, self.lean_dir / title)
        t = w["time"]
        clks = measure.crossings(t, w["v(clks)"], self.vdd / 2, "rise")
        if clks.size != count:
            raise BenchError(f"held probe saw {clks.size} clks edges, expected {count}")
        falls = measure.crossings(t, w["v(p3)"] - w["v(n3)"], 0.0, "fall")
        charge = []
        for edge in clks:
            inside = (t >= edge - 0.1 * HELD_PERIOD) & (t <= edge + 0.8 * HELD_PERIOD)
            charge.append(np.trapezoid(w["i(vpo)"][inside], t[inside]))
        return (phases(falls, clks), np.interp(clks + HELD_READ, t, w["v(sp)"] - w["v(sn)"]),
                np.array(charge))

    def pump(self, code, vctrl, common, warm):
        """pulse width, delay and the pump's charge per held volt at one trim code"""
        vdd = self.vdd
        ref = [1e-9 + k * PUMP_PERIOD for k in range(len(PUMP_SEQUENCE))]
        levels = [common + s * PUMP_SWING / 2 for s in PUMP_SEQUENCE]
        # held difference steps while the pulse is off, half a period before each edge
        sp, sn = [(0.0, levels[0])], [(0.0, 2 * common - levels[0])]
        for edge, level in zip(ref[1:], levels[1:]):
            at = edge - PUMP_PERIOD / 2
            sp += [(at, sp[-1][1]), (at + REF_EDGE, level)]
            sn += [(at, sn[-1][1]), (at + REF_EDGE, 2 * common - level)]
        sp = " ".join(f"{t:.6g} {v:.6g}" for t, v in sp)
        sn = " ".join(f"{t:.6g} {v:.6g}" for t, v in sn)
        codes = {f"t{k}": (code >> k) & 1 for k in range(5)}
        stages = [first_stage(self.cells, "pfd", "clks")]
        lines = [f"pump probe, code {code}", self.preamble, OPTIONS, *stages,
                 "Vsup vdd 0 {vdd}", "Vbuf vddl 0 {vdd}", f"Vvc vctrl 0 {vctrl:.6g}",
                 "Ven en 0 {vdd}", "Vlo lo 0 0", f"Vring ring 0 {vdd / 2:g}",
                 *[f"V{k} {k} 0 {vdd * bit:g}" for k, bit in codes.items()],
                 f"Vsp spsrc 0 PWL({sp})", f"Vsn snsrc 0 PWL({sn})",
                 "Rsp spsrc sp 1k", "Rsn snsrc sn 1k",
                 reference(ref, vdd, REF_EDGE, PUMP_PERIOD),
                 "Xbref 0 vddl ref_src ref BUFx4_ASAP7_75t_L",
                 "Xreplica vdd 0 vctrl en vbp vbn replica",
                 "Xsampler vdd 0 ref ring ring vbn clks hsp hsn sampler",
                 "Xpulser vdd 0 clks vbn en lo t0 t1 t2 t3 t4 pulse posc pulser",
                 "Xgmpump vdd 0 sp sn pulse vbn vctrl gmpump",
                 "Xpfd vdd 0 clks pfd_first",
                 "Xslipdet vdd 0 sp sn pulse lo lo vbn lo slip slipdet"]
        lines += [f"Cw_{net} {net} 0 {{1f*wscale}}" for net in
                  ("ref", "clks", "pulse", "posc", "sp", "sn", "vbn", "vbp", "hsp", "hsn", "slip")]
        stop = ref[-1] + PUMP_PERIOD
        lines += ic_lines(warm)
        lines += [".save v(ref_src) v(clks) v(pulse) i(vvc)", ".control",
                  f"tran {self.period / STEPS:.6g} {stop:.6g} 0 {self.period / STEPS:.6g} uic",
                  f"write pump{code}.raw", ".endc", ".end"]
        w = self.simulate(f"pump{code}", "\n".join(lines) + "\n", self.workdir / f"pump{code}")
        t = w["time"]
        # the reference before its kit buffer, as the loop decks place it
        ref_rise = measure.crossings(t, w["v(ref_src)"], vdd / 2, "rise")
        clks = measure.crossings(t, w["v(clks)"], vdd / 2, "rise")
        rise = measure.crossings(t, w["v(pulse)"], vdd / 2, "rise")
        fall = measure.crossings(t, w["v(pulse)"], vdd / 2, "fall")
        count = len(PUMP_SEQUENCE)
        if not (ref_rise.size == clks.size == rise.size == fall.size == count):
            raise BenchError(f"pump probe at code {code} saw {ref_rise.size} reference, "
                             f"{clks.size} clks and {rise.size}/{fall.size} pulse edges, "
                             f"expected {count}")
        width = (fall - rise)[PUMP_WARM:]
        if np.any(width <= 0) or np.ptp(width) > 0.015 * np.mean(width):
            raise BenchError(f"pulse widths at code {code} are {width * 1e12} ps")
        charges = []
        for edge in clks:
            inside = (t >= edge - PUMP_PERIOD / 4) & (t <= edge + 0.7 * PUMP_PERIOD)
            charges.append(np.trapezoid(w["i(vvc)"][inside], t[inside]))
        deltas = np.array(PUMP_SEQUENCE) * PUMP_SWING
        slope, offset = charge_fit(deltas[PUMP_WARM:], np.array(charges)[PUMP_WARM:])
        return dict(width=float(np.mean(width)), delay=float(np.mean((rise - clks)[PUMP_WARM:])),
                    clks_delay=float(np.mean((clks - ref_rise)[PUMP_WARM:])), q_per_v=slope,
                    q_offset=offset,
                    charges=np.array(charges))

    # closed loop

    def ring_fit(self, lock, fit):
        """behavioural ring fitted to the lean ring: frequency against vctrl in the
        band, and its six outputs as harmonics of its phase"""
        path = self.workdir / "ring_fit.sp"
        ports = " ".join(self.ring_ports + ["ph"])
        phase = "v(ph,vss) + fnom*time"
        c = [f"{x:.10g}" for x in fit]
        poly = "+".join(f"({x})*pwr(v(vctrl,vss),{len(c) - 1 - k})" for k, x in enumerate(c))
        lines = [
            f"* written by drisa.loopbench at {self.corner.name}: the lean ring's band at the lock",
            "* voltage, its frequency against vctrl and its outputs as harmonics; code pins are unused,",
            "* and ph is its count of cycles less fnom times time",
            f".subckt ring_fit {ports} params: fnom={self.f_target:.10g}",
            f"Bfreq freq vss V = 1e-9*({poly})",
            "Bphase vss ph I = 1e-9*(1e9*v(freq,vss) - fnom)",
            "Cph ph vss 1n",
            "Rph ph vss 1e12",
        ]
        for node, coefficients in lock["fits"].items():
            lines.append(f"B{node} {node}i vss V = {expression(coefficients, phase)}")
            lines.append(f"R{node} {node}i {node} 100")
        lines += ["Bsupply vdd vss I = 0", ".ends ring_fit"]
        path.write_text("\n".join(lines) + "\n")
        return path

    def idle_cells(self):
        """the counter down to the input stages that load the ring and posc, and the code
        buffers as static drivers, for runs in lock where their codes never change"""
        ports, _ = subckt(self.cells, "counter")
        stages = [first_stage(self.cells, "counter", port).replace("counter_first", f"counter_{port}")
                  for port in ("ring", "posc")]
        outputs = [port for port in ports if re.fullmatch(r"q\d+", port)]
        lines = [*stages, f".subckt counter_idle {' '.join(ports)}",
                 "Xring vdd vss ring counter_ring", "Xposc vdd vss posc counter_posc"]
        # the count holds its cleared state in lock
        lines += [f"R{q} {q} vss 100k" for q in outputs]
        lines += [".ends counter_idle", ".subckt codebuf_static vdd vss a y",
                  f"Rdrive a y {STATIC_OHMS:g}", ".ends codebuf_static"]
        return "\n".join(lines) + "\n"

    @staticmethod
    def static_buffers(text):
        """the top level with its code buffers as static drivers; a seed's netlist names
        each copy of a block apart, as codebuf_2"""
        text, buffers = re.subn(r"^(Xbuf_\w+ .*) codebuf(_\d+)?$", r"\1 codebuf_static", text,
                                flags=re.M)
        if buffers < 20:
            raise BenchError("could not swap the code buffers in the top level")
        return text

    def swap_idle(self, text):
        text, counters = re.subn(r"^(Xcounter .*) counter(_\d+)?$", r"\1 counter_idle", text,
                                 flags=re.M)
        if counters != 1:
            raise BenchError("could not swap the counter in the top level")
        return self.idle_cells() + self.static_buffers(text)

    def settle_top(self):
        path = self.workdir / "drisa_settle.sp"
        text = TOP.read_text()
        text = re.sub(r"^(Xring .*) ring$", r"\1 ph ring_fit", text, flags=re.M)
        text = re.sub(r"^(Xcounter .*) counter$", r"\1 counter_b", text, flags=re.M)
        text = re.sub(r"^Xdiv2 (\S+) (\S+) (\S+) half half_b div2\n", "", text, flags=re.M)
        text = re.sub(r"^Xdivider (\S+) (\S+) half (\S+) .* (\S+) divider$",
                      r"Xdividers \2 ph \4 dividers_fit", text, flags=re.M)
        text = re.sub(r"^Cw_half(_b)? .*\n", "", text, flags=re.M)
        text = re.sub(r"^(\.subckt\s+)drisa\b", r"\1drisa_settle", text, flags=re.M)
        text = re.sub(r"^(\.ends\s+)drisa\b", r"\1drisa_settle", text, flags=re.M)
        if ("ring_fit" not in text or "counter_b" not in text or "dividers_fit" not in text
                or re.search(r"\bhalf\b", text)):
            raise BenchError("could not swap the ring, dividers and counter in the top level")
        text = self.static_buffers(text)
        # the output is read only in the transistor runs; its buffer's fast edges into no
        # load cut the time step at every cycle, which moves the grid against the ring
        text, outputs = re.subn(r"^Xoutbuf (\S+) (\S+) (\S+) \S+ (\S+) outbuf$",
                                r"Xoutbuf \1 \2 \3 outbuf_first\nRout_idle \4 \2 1g", text, flags=re.M)
        if outputs != 1:
            raise BenchError("could not swap the output buffer in the top level")
        path.write_text(self.idle_cells() + first_stage(self.cells, "outbuf", "in") + text)
        return path

    def top_text(self):
        return TOP.read_text()

    def lock_top(self):
        """the top level for the runs in lock, every block in transistors but the idle ones"""
        path = self.workdir / "drisa_lock.sp"
        text = self.top_text()
        text = re.sub(r"^(\.subckt\s+)drisa\b", r"\1drisa_lock", text, flags=re.M)
        text = re.sub(r"^(\.ends\s+)drisa\b", r"\1drisa_lock", text, flags=re.M)
        path.write_text(self.swap_idle(text))
        return path

    def top_deck(self, title, *, kind, band, trim, stop, ref, release, ic, save, steps=None,
                 held=None, hold=None, clear=None):
        """a run of the top level: kind settle with the fitted ring and dividers, lock with
        every block in transistors but the idle counter and code buffers, full with all;
        slip_clr is high until clear, or low throughout"""
        vdd = self.vdd
        codes = dict(LOCK_CODES, **(held or {}))
        codes.update({f"ndiv{k}": (self.n >> k) & 1 for k in range(5)})
        codes.update({f"b{k}": (band >> k) & 1 for k in range(4)})
        codes.update({f"t{k}": (trim >> k) & 1 for k in range(5)})
        if clear is not None:
            codes.pop("slip_clr")
        lines = [f"drisa loop {title}", OPTIONS, self.preamble]
        if kind == "settle":
            lines += [f".include {self.workdir / 'ring_fit.sp'}",
                      f".include {self.workdir / 'dividers_fit.sp'}",
                      f".include {BEHAVIOURAL / 'counter_b.sp'}",
                      f".include {self.workdir / 'drisa_settle.sp'}"]
            top = "drisa_settle"
        elif kind == "lock":
            lines.append(f".include {self.workdir / 'drisa_lock.sp'}")
            top = "drisa_lock"
        elif kind == "full":
            lines.append(f".include {TOP}")
            top = "drisa"
        else:
            raise BenchError(f"no deck of kind {kind!r}")
        lines += ["Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}"]
        lines += [f"V{name} {name} 0 {vdd * value:g}" for name, value in codes.items()]
        if clear is not None:
            # smooth, as a pwl corner is a breakpoint that moves the time grid against the
            # ring and shows as half a picosecond of phase at ff
            sharp = 2.2 / REF_EDGE
            lines.append(f"Bslip_clr slip_clr 0 V = {vdd:g}*0.5*(1 - tanh({sharp:.6g}*(time - {clear:.12g})))")
        if release is None:
            lines.append(f"Vrstn rstn 0 {vdd:g}")
        elif release == "held":
            lines.append("Vrstn rstn 0 0")
        else:
            lines.append(f"Vrstn rstn 0 PWL(0 0 {release - REF_EDGE / 2:.6g} 0 "
                         f"{release + REF_EDGE / 2:.6g} {vdd:g})")
        lines += [smooth_reference(ref, vdd), f"X1 {PORTS} {top}"]
        # the spine loads out only where a run reads it
        if kind != "settle":
            lines += ["Xspine 0 vddl out spine BUFx12f_ASAP7_75t_L", "Cspine out 0 {3f*wscale}"]
        lines += ic_lines(ic)
        if hold:
            lines.append(hold)
        if kind != "settle":
            lines += ringbench.bank_holds(band, vdd, prefix="x1.xring.")
        # runs in transistors take the bench's steps, which a study may raise
        step = self.period / (steps or self.steps)
        # no operating point: the ring's is found only by homotopy, if at all
        lines += [".save " + " ".join(save), ".control",
                  f"tran {step:.6g} {stop:.6g} 0 {step:.6g} uic",
                  f"write {title}.raw", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def dividers(self, first):
        """the divide-by-2 and divider as one function of the fitted ring's cycle count,
        rising at first cycles and every 2N cycles after, with edges as the reference's;
        it runs from the start, as the pfd holds the helper silent until rstn rises"""
        cycles = 2 * self.n
        # tanh(x) moves from 10% to 90% of its swing over x = -1.1 to 1.1
        sharp = 2.2 * cycles / (2 * np.pi * self.f_target * REF_EDGE)
        lines = [f"* written by drisa.loopbench at {self.corner.name}: the divide-by-2 and divider",
                 f"* as a divide-by-{cycles} of the fitted ring's cycles, its first edge on the transistors'",
                 ".subckt dividers_fit vss ph div",
                 f"Bdiv drive vss V = {self.vdd:.6g}*0.5*(1 + tanh({sharp:.6g}*sin(2*pi*"
                 f"({self.f_target:.10g}*time + v(ph,vss) - {first:.10g})/{cycles})))",
                 f"Rout drive div {DIVIDER_OHMS:g}",
                 ".ends dividers_fit"]
        path = self.workdir / "dividers_fit.sp"
        path.write_text("\n".join(lines) + "\n")
        return path

    def own_nodes(self, band, kind, ic):
        """names of a deck's own nodes, from a two-step run that saves all"""
        text = self.top_deck("names", kind=kind, band=band, trim=0,
                             stop=2 * self.period / STEPS, ref=None, release=None, ic=ic,
                             save=["all"])
        w = self.simulate("names", text)
        own = [name for name in w if re.fullmatch(r"v\(x1\.[\w.]+\)", name)
               and ".xring." not in name and ".xcounter." not in name]
        return sorted(set(own) | set(TRACE))

    def first_divide(self, band, ic, stop=RELEASE + 2.5 * T_REF):
        """the divider's rising edges after the reset's release, with no reference, on
        the fitted ring, divide-by-2, divider and the pfd's first stage"""
        vdd = self.vdd
        codes = {f"ndiv{k}": (self.n >> k) & 1 for k in range(5)}
        lines = ["divider timing on the fitted ring", OPTIONS, self.preamble,
                 f".include {self.workdir / 'ring_fit.sp'}", "Vlo lo 0 0",
                 "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}", f"Vctrl x1.vctrl 0 {ic['x1.vctrl']:.9g}",
                 f"Vrstn rstn 0 PWL(0 0 {RELEASE - REF_EDGE / 2:.6g} 0 "
                 f"{RELEASE + REF_EDGE / 2:.6g} {vdd:g})"]
        lines += [f"V{name} {name} 0 {vdd * value:g}" for name, value in codes.items()]
        lines += [f"Xbuf_{name} vddl 0 {name} {name}_in codebuf" for name in ["rstn", *codes]]
        lines += ["Xring vdd 0 x1.vctrl vbp 0 0 0 0 x1.p1 x1.n1 x1.p2 x1.n2 x1.p3 x1.n3 x1.ph ring_fit",
                  "Xdiv2 vdd 0 x1.p1 half half_b div2",
                  "Xdivider vdd 0 half rstn_in " + " ".join(f"{name}_in" for name in codes)
                  + " x1.div divider",
                  "Xpfd vdd 0 lo x1.div rstn_in up dn pfd"]
        lines += [f"Cw_{k} {net} 0 {{1f*wscale}}" for k, net in enumerate(
            ["x1.p1", "x1.n1", "x1.p2", "x1.n2", "x1.p3", "x1.n3", "half", "half_b", "x1.div",
             "up", "dn",
             "rstn_in", *(f"{name}_in" for name in codes)])]
        lines += [f".ic v(x1.ph)={ic['x1.ph']:.9g}", ".save v(x1.div) v(x1.p3) v(x1.n3) v(x1.ph)",
                  ".control",
                  f"tran {self.period / STEPS:.6g} {stop:.6g} 0 {self.period / STEPS:.6g} uic",
                  "write divide.raw", ".endc", ".end"]
        text = "\n".join(lines) + "\n"
        w = self.simulate("divide", text)
        rise = measure.crossings(w["time"], w["v(x1.div)"], self.vdd / 2, "rise")
        rise = rise[rise > RELEASE]
        if rise.size == 0:
            raise BenchError("the divider gave no edge after its reset was released")
        falls = measure.crossings(w["time"], w["v(x1.p3)"] - w["v(x1.n3)"], 0.0, "fall")
        return rise, falls, (w["time"], w["v(x1.ph)"])


def snapshot(w, time):
    """node voltages of a run at a time, by the names .ic takes"""
    state = {}
    for name, values in w.items():
        found = re.fullmatch(r"v\(([\w.]+)\)", name)
        if found:
            state[found.group(1)] = float(np.interp(time, w["time"], values))
    return state


def smooth_reference(first, vdd):
    """the reference from its first rising edge on, with 20 ps edges and no corners,
    so it sets no breakpoints and the time step stays even from cycle to cycle"""
    if first is None:
        return "Vref ref 0 0"
    sharp = 1.1 / (2 * np.pi * (REF_EDGE / 2) / T_REF)
    return (f"Bref ref 0 V = (time < {first - T_REF / 4:.12g}) ? 0 : "
            f"{vdd:g}*0.5*(1 + tanh({sharp:.6g}*sin(2*pi*(time - {first:.12g})/{T_REF:g})))")


def loop_figures(bench, w, first_clks):
    """ring crossings, clks edges after the first and their phases in a run"""
    t = w["time"]
    falls = measure.crossings(t, w["v(x1.p3)"] - w["v(x1.n3)"], 0.0, "fall")
    clks = measure.crossings(t, w["v(x1.clks)"], bench.vdd / 2, "rise")
    clks = clks[clks > first_clks - T_REF / 4]
    if clks.size < 2 or falls.size < 2:
        raise BenchError(f"run gave {clks.size} clks edges and {falls.size} ring crossings")
    return falls, clks, phases(falls, clks)


def lock_counts(bench, w, release, clear):
    """pulses through the dead zone to the helper pump after the divider's release, and
    slip flags set after the clear, with a flag still high as the clear ends counted too"""
    t, half = w["time"], bench.vdd / 2
    if not t[0] < release < t[-1] or not t[0] < clear < t[-1] - READ_AFTER:
        raise BenchError(f"release at {release * 1e9:.3f} ns or clear at {clear * 1e9:.3f} ns "
                         "lies outside the run")
    counts = {name: int(np.count_nonzero(measure.crossings(t, w[f"v(x1.{name})"], half, "rise")
                                         > release)) for name in ("upz", "dnz")}
    end = clear + REF_EDGE
    rises = measure.crossings(t, w["v(slip)"], half, "rise")
    counts["slip"] = int(np.count_nonzero(rises > end)) + int(np.interp(end, t, w["v(slip)"]) > half)
    return counts


def acquisition_flag(bench, w, clks, clear):
    """the reference cycle, counted from the first sampling edge, in which the flag was
    set before the clear, or None"""
    rises = measure.crossings(w["time"], w["v(slip)"], bench.vdd / 2, "rise")
    rises = rises[(rises > clks[0]) & (rises < clear)]
    return int(np.searchsorted(clks, rises[0])) if rises.size else None


def preroll(b, kind, band, trim, start, kvco, title="preroll", move=True):
    """the top level from a start state with vctrl held until HOLD_RELEASE, no reference
    and the divider released at DIV_RELEASE: the ring's falling crossings until the helper
    could act, its period and the divider's first edge. A ring off its frequency by more
    than PREROLL_PPM starts again with vctrl and vc1 moved by the error over kvco, as the
    lean deck's lock voltage and the fitted ring's settled one miss the transistors' by
    up to 800 ppm at ff; the start and hold that the runs after it take come with it. A
    start that continues a run is never moved"""
    hold = hold_line("x1.vctrl", start["x1.vctrl"], HOLD_RELEASE)
    text = b.top_deck(title, kind=kind, band=band, trim=trim, stop=PREROLL, ref=None,
                      release=DIV_RELEASE, ic=start, save=list(TRACE), hold=hold)
    w = b.simulate(title, text)
    t = w["time"]
    div = measure.crossings(t, w["v(x1.div)"], b.vdd / 2, "rise")
    div = div[div > DIV_RELEASE]
    if div.size == 0 or div[0] + DIV_READ > PREROLL:
        raise BenchError("the divider gave no edge in the pre-roll early enough after its release")
    ring = measure.crossings(t, w["v(x1.p3)"] - w["v(x1.n3)"], 0.0, "fall")
    ring = ring[(ring > HOLD_RELEASE + READ_AFTER) & (ring < div[0] + DIV_READ)]
    if ring.size < 6:
        raise BenchError(f"the ring gave {ring.size} crossings after its hold in the pre-roll")
    period = float(np.polyfit(np.arange(ring.size), ring, 1)[0])
    error = 1 / (period * b.f_target) - 1
    if abs(error) > PREROLL_PPM * 1e-6:
        if title == "preroll2" or not move:
            raise BenchError(f"the ring runs {error * 1e6:.0f} ppm off {b.f_target / 1e9:g} GHz "
                             f"in the pre-roll {title}, which moves no start twice and "
                             "none that continues a run")
        moved = dict(start)
        for node in ("x1.vctrl", "x1.vc1"):
            moved[node] = start[node] - error * b.f_target / kvco
        return preroll(b, kind, band, trim, moved, kvco, title="preroll2")
    return dict(ring=ring, period=period, div=float(div[0]), error=error, start=start, hold=hold,
                moved=title == "preroll2")


def place(pre, phase):
    """the first sampling edge at a phase after a ring crossing, a ring period or more
    after the pre-roll's divider edge, and the divider's release, a whole number of
    divide-by-2 periods after the pre-roll's, that puts the divider's first edge nearest
    it, as after the helper's acquisition"""
    ring, period = pre["ring"], pre["period"]
    count = np.ceil((pre["div"] + period - ring[-1] - phase) / period)
    first = float(ring[-1] + count * period + phase)
    later = int(np.round((first - pre["div"]) / (2 * period)))
    if later < 0:
        raise BenchError(f"the divider's first edge at {pre['div'] * 1e9:.3f} ns follows the "
                         f"first sampling edge at {first * 1e9:.3f} ns")
    release = DIV_RELEASE + later * 2 * period
    return first, release, pre["div"] + later * 2 * period


def ring_state(lock, share, prefix="x1."):
    """the lean ring's nodes at a share of a cycle after one of its falling crossings
    inside the saved window, named as in the top level"""
    w, falls = lock["wave"], lock["falls"]
    period = np.mean(np.diff(falls))
    share = share - np.floor(share)
    for edge in falls[::-1]:
        time = edge + share * period
        if w["time"][0] < time < w["time"][-1]:
            break
    else:
        raise BenchError("no saved cycle of the lean ring holds the wanted phase")
    ring = ("p1", "n1", "p2", "n2", "p3", "n3")
    state = snapshot(w, time)
    return {prefix + name: value for name, value in state.items()
            if name in ring or name.startswith("xring.")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drisa.loopbench",
                                     description="closed loop of the DRISA top level")
    parser.add_argument("--n", type=int, default=24, help="division ratio, 16 to 24")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS),
                        help="corner when run by hand")
    parser.add_argument("--workdir", help="run folder when run by hand")
    parser.add_argument("--plot", metavar="PATH", help="write the lock-transient plot here")
    runs = parser.add_mutually_exclusive_group()
    runs.add_argument("--full", action="store_true",
                      help="the whole closed loop in transistors, in place of the two runs")
    runs.add_argument("--kick", nargs="+", metavar="FC",
                      help="ten cycles in lock for each charge in fC pushed into vctrl, of "
                           "either sign, in place of the two runs")
    parser.add_argument("--segments", type=int, default=1,
                        help="with --full, segments of the run, each from the last one's end")
    parser.add_argument("--workers", type=int, default=2, help="runs side by side, 1 to 3")
    parser.add_argument("--steps", type=int, default=STEPS,
                        help=f"time steps a ring cycle in the runs in transistors (default {STEPS}); "
                             "a convergence study, the probes keep theirs")
    args = parser.parse_args(argv)
    if not STEPS <= args.steps <= 400:
        parser.exit(2, f"loopbench: {args.steps} steps a ring cycle is outside {STEPS} to 400\n")
    try:
        kicks = None if args.kick is None else kick_charges(args.kick)
    except BenchError as err:
        parser.exit(2, f"loopbench: {err}\n")
    if not 1 <= args.segments <= 4 or (args.segments > 1 and not args.full):
        parser.exit(2, f"loopbench: {args.segments} segments are outside 1 to 4, or given "
                       "without --full\n")
    if not 1 <= args.workers <= 3:
        parser.exit(2, f"loopbench: {args.workers} workers are outside 1 to 3\n")
    if not 16 <= args.n <= 24:
        parser.exit(2, f"loopbench: N = {args.n} is outside 16 to 24\n")

    if "SIGNOFF_CORNER" in os.environ:
        corner = Corner.from_env()
    else:
        tag = "_full" if args.full else "" if args.kick is None else "_kick"
        workdir = args.workdir or ROOT / "build" / "loop" / f"{args.corner}_n{args.n}{tag}"
        corner = Corner(args.corner, workdir=workdir, **CORNERS[args.corner])
    try:
        bench = Bench(corner, args.n, workers=args.workers)
        bench.steps = args.steps
        result = run_loop(bench, args.full, kicks, args.segments)
    except (SpiceError, BenchError, measure.MeasureError, model.ModelError) as err:
        print(f"loopbench: {err}", file=sys.stderr)
        return 1
    if args.kick is not None:
        report_kick(result)
        return 0
    report(result, args.full)
    if args.plot:
        what = ("whole transistor closed loop" if args.full else
                "settling run, ring and counter behavioural and fitted at the corner")
        plot(Path(args.plot), result, f"loop bench, N = {args.n}, {corner.name}, schematic\n{what}")
    return 0


def kick_charges(values):
    """kick charges in coulombs from values in fC, of either sign, none zero or repeated"""
    charges = []
    for value in values:
        try:
            fc = float(value)
        except (TypeError, ValueError):
            raise BenchError(f"a kick of {value!r} fC is not a number") from None
        if not (np.isfinite(fc) and 0 < abs(fc) <= 1000):
            raise BenchError(f"a kick of {value} fC is outside 0 to 1000 fC either way")
        charges.append(fc * 1e-15)
    if not charges or len(set(charges)) != len(charges):
        raise BenchError(f"kicks {values} are none or repeated")
    return charges


def run_loop(b, full=False, kicks=None, segments=1):
    out = probes(b)
    if full:
        out["settle"] = full_run(b, out, segments)
        return out
    if kicks is not None:
        out["kicks"] = kick_runs(b, out, kicks)
        return out
    out["settle"] = settle(b, out)
    out.update(ten_cycles(b, out))
    out["locked"] = bool(out["settle"]["locked"] and out["counted"] and out["right"])
    return out


def probes(b):
    """band, lock voltage, ring waveform, held table, pulse and pump at the corner, the
    trim, and the model's step and length of the settling run"""
    band, known = b.find_band()
    k = trimrule.load()
    taps = trimrule.tap_voltages(b.vdd)
    # the logic's gain step: vmid is the band search's probe, the other taps run as it asks
    gain = b.pool.submit(gain_step, lambda tap: known[band] if tap == trimrule.CENTRE else
                         b.free_run(band, taps[tap], f"preset{tap}")[0], b.n, k)
    fit, v_lock, kvco, points = b.find_vctrl(band, known[band])
    preset_f, kvco_logic = gain.result()
    lock = b.lock_wave(band, v_lock)
    pumps = dict(zip(TRIM_CODES, b.pool.map(lambda c: b.pump(c, v_lock, lock["common"], lock["warm"]),
                                            TRIM_CODES)))
    target = k.target * 1e-12 * 1e9
    trim, width, width_wanted = trim_code(kvco_logic, {c: p["width"] for c, p in pumps.items()}, k)
    (c0, p0), (c1, p1) = sorted(pumps.items())
    share = (trim - c0) / (c1 - c0)
    q_per_v = p0["q_per_v"] + share * (p1["q_per_v"] - p0["q_per_v"])
    clks_delay = float(np.mean([p["clks_delay"] for p in pumps.values()]))
    held = b.held_table(lock, b.pool.map(lambda part: b.held_run(band, v_lock, lock, part, trim),
                                         (0, 1)))
    # the model takes the charge that the sampler and pump deliver together at each phase,
    # as a held difference at the pump's gain from its own probe
    params = model.Params(f_ref=F_REF, n=b.n, ring_poly=fit, held_phase_s=held["grid"],
                          held_v=held["charges"] / q_per_v, q_per_v=q_per_v, q_offset=0.0,
                          pulse_delay=float(np.mean([p["delay"] for p in pumps.values()])),
                          pulse_width=width, r=b.r, c1=b.c1, c2=b.c2)
    wanted = model.settle_cycles(params, STEP, spare=SPARE) + MARGIN
    cycles = min(wanted, MOST_CYCLES)
    return dict(bench=b, band=band, known=known, fit=fit, v_lock=v_lock, kvco=kvco,
                kvco_logic=kvco_logic, preset_f=preset_f, wanted=wanted,
                points=points, lock=lock, held=held, pumps=pumps, trim=trim, width=width,
                width_wanted=width_wanted, target=target, clks_delay=clks_delay, params=params,
                linear=model.linear(params), step=STEP, cycles=cycles)


def settle(b, r):
    """closed loop from the preset voltages with the first sampling edge a placed step
    from the model's lock phase, the ring, dividers and counter behavioural"""
    band, trim, lock, v_lock = r["band"], r["trim"], r["lock"], r["v_lock"]
    kind = "settle"
    start = {f"x1.{name}": value for name, value in lock["warm"].items()}
    start.update({"x1.vctrl": v_lock, "x1.vc1": v_lock, "x1.xfllpump.vbnz": lock["vbn"]})
    b.ring_fit(lock, r["fit"])
    b.settle_top()
    start["x1.ph"] = 0.0
    frequency, settle_time = b.f_target, BIAS_SETTLE

    # the divider is clocked by the divide-by-2, so a release later by whole periods of it
    # moves every divider edge by as much; the first edge then meets the first clks edge
    b.dividers(0.0)
    names = b.pool.submit(b.own_nodes, band, kind, start)
    rises, falls, calibration = b.first_divide(band, start)
    names = names.result()
    # a tenth of a ring period allows for the transistor ring's start and still tells a
    # wrong count
    if rises.size < 2 or abs(rises[1] - rises[0] - 2 * b.n / frequency) > 0.1 / frequency:
        raise BenchError(f"divider edges at {rises * 1e9} ns are not {2 * b.n} ring cycles apart")
    half = 2 / frequency
    later = max(int(np.ceil((settle_time + r["clks_delay"] + 1 / frequency - rises[0]) / half)), 0)
    release = RELEASE + later * half
    first_div = rises[0] + later * half
    crossing = falls[np.argmin(np.abs(falls - first_div))]
    b.dividers(ring_cycles(*calibration, first_div, b.f_target))
    first_clks = crossing + r["linear"].phase + r["step"]
    first_ref = first_clks - r["clks_delay"]
    # the run ends just after the last hold, with the sampler tracking again
    end = first_clks + r["cycles"] * T_REF + 0.55 * T_REF
    # vc1 and vctrl held at the lock voltage until before the first sampling edge, since the
    # blocks' uic start kicks vc1 (failure note Settling run kicked at its start)
    hold = "\n".join(hold_line(node, v_lock, first_clks - START_HOLD_LEAD, siemens=0.1,
                                name=f"Bhold_{node.split('.')[-1]}")
                      for node in ("x1.vc1", "x1.vctrl"))
    # the logic clears the flag as the sampling step starts and again at each slip it sees
    # until the loop has run clean, so the flag is cleared before the lock window that
    # judges lock; the step's first cycles may set it before then
    clear = first_clks + max(r["cycles"] - WINDOW, 0) * T_REF - CLEAR_LEAD
    text = b.top_deck(kind, kind=kind, band=band, trim=trim, stop=end, ref=first_ref,
                      release=release, ic=start, save=names, hold=hold, clear=clear,
                      steps=SETTLE_STEPS)
    w = b.simulate(kind, text)
    edges = measure.crossings(w["time"], w["v(x1.div)"], b.vdd / 2, "rise")
    edges = edges[edges > release]
    if edges.size == 0 or abs(edges[0] - first_div) > DIVIDER_SLIP:
        raise BenchError(f"the fitted divider's first edge after release is not within "
                         f"{DIVIDER_SLIP * 1e12:.0f} ps of the transistors' at "
                         f"{first_div * 1e9:.4f} ns")
    result = step_response(b, r, w, first_clks, release, clear)
    result.update(first_div=first_div, first_clks=first_clks, first_ref=first_ref, end=end)
    return result


def step_response(b, r, w, first_clks, release, clear):
    """lock, the measured step and the model's prediction of a run from its first
    sampling edge, with its counts in lock"""
    falls, clks, theta = loop_figures(b, w, first_clks)
    flag, details = measure.locked(falls, clks, b.n, window=WINDOW)
    final = float(np.mean(theta[-5:]))
    measured_step = float(theta[0] - final)
    t = w["time"]
    v0 = float(np.interp(clks[0], t, w["v(x1.vctrl)"]))
    vc1_0 = float(np.interp(clks[0], t, w["v(x1.vc1)"]))
    lock_phase = r["linear"].phase
    predicted = model.simulate(r["params"], v0, vc1_0, lock_phase + measured_step, clks.size - 1)
    error = model.step_error_pct(predicted.phase - lock_phase, theta - final, measured_step)
    return dict(wave=w, falls=falls, clks=clks, theta=theta, locked=flag, details=details,
                final=final, step=measured_step, counts=lock_counts(b, w, release, clear),
                acquired=acquisition_flag(b, w, clks, clear), predicted=predicted, error=error)


def lean_start(point):
    """the lean ring's warm state at the lock voltage, named as in the top level"""
    lock, v_lock = point["lock"], point["v_lock"]
    start = {f"x1.{name}": value for name, value in lock["warm"].items()}
    start.update({"x1.vctrl": v_lock, "x1.vc1": v_lock, "x1.xfllpump.vbnz": lock["vbn"]})
    start.update(ring_state(lock, 0.0))
    return start


def from_lock(b, point, kind, title, phase, cycles, clear_after=0, extra=None, start=None,
              pre=None, workdir=None, save=TRACE):
    """a run of the top level in transistors started in lock, from the lean ring's warm
    state or a given start: a pre-roll finds the ring's phase and the divider's first edge,
    then the first sampling edge lands at phase after a ring crossing, with the divider
    released into the dead zone, for cycles reference cycles; slip_clr falls before cycle
    clear_after, and extra(first) gives more lines for the run. A pre-roll already run may
    be given, so that runs side by side share it"""
    if pre is None:
        if kind == "lock":
            b.lock_top()
        pre = preroll(b, kind, point["band"], point["trim"], start or lean_start(point),
                      point["kvco"], title="preroll" if start is None else f"preroll_{title}",
                      move=start is None)
    first, release, div = place(pre, phase)
    clear = first + clear_after * T_REF - CLEAR_LEAD
    text = b.top_deck(title, kind=kind, band=point["band"], trim=point["trim"],
                      stop=first + cycles * T_REF + 0.3e-9, ref=first - point["clks_delay"],
                      release=release, ic=pre["start"], save=list(save),
                      hold="\n".join([pre["hold"], *(extra(first) if extra else [])]), clear=clear)
    return dict(wave=b.simulate(title, text, workdir), first=first, release=release, clear=clear,
                div_lead=first - div, pre=pre)


def full_run(b, r, segments=1):
    """the whole closed loop in transistors from the lock state of the ten-cycle runs,
    with the settling run's step placed on its first sampling edge; each later segment
    starts from the last one's end state and phase, after a pre-roll of its own"""
    # the transistor ring's own start adds a slow tail that the model's count leaves out:
    # 34 cycles at tt drifted 1.02 ps over the last 20 on 430bb3b
    cycles = min(r["wanted"] + FULL_EXTRA, MOST_CYCLES)
    save = own_full_nodes(b, r) if segments > 1 else TRACE
    start, phase, joints = None, r["linear"].phase + r["step"], []
    for k in range(1, segments + 1):
        title = "full" if k == 1 else f"full{k}"
        run = from_lock(b, r, "full", title, phase, cycles, clear_after=max(cycles - WINDOW, 0),
                        start=start, save=save if k < segments else TRACE)
        w = run["wave"]
        falls, clks, theta = loop_figures(b, w, run["first"])
        if clks.size != cycles + 1:
            raise BenchError(f"segment {k} of {cycles} cycles gave {clks.size} clks edges")
        ok, details = measure.locked(falls, clks, b.n, window=WINDOW)
        joints.append(dict(first=float(theta[0]), last=float(theta[-1]), drift=details["drift"],
                           locked=ok, error=run["pre"]["error"], slips=ring_slips(
                               measure.cycles_between(falls, clks), b.n)))
        if k < segments:
            start = end_state(w, b.period)
            phase = float(theta[-1])
            # every node's wave is large, and only its end is kept
            (b.workdir / f"{title}.raw").unlink(missing_ok=True)
    result = step_response(b, r, w, run["first"], run["release"], run["clear"])
    clks, t = result["clks"], w["time"]
    t0, t1 = clks[-(WINDOW + 1)], clks[-1]
    edges = measure.crossings(t, w["v(out)"], b.vdd / 2, "rise")
    edges = edges[(edges >= t0) & (edges <= t1)]
    result.update(spur=measure.spur_dbc(edges, F_REF), dj=measure.dj_pp(edges),
                  power=measure.mean_power(t, w["i(vdd)"], b.vdd, t0, t1),
                  first_div=run["first"] - run["div_lead"], first_clks=run["first"],
                  first_ref=run["first"] - r["clks_delay"], end=t[-1], segments=segments,
                  joints=joints, cycles=cycles)
    return result


def own_full_nodes(b, r):
    """every node of the whole top level that .ic takes, with the trace"""
    text = b.top_deck("names", kind="full", band=r["band"], trim=r["trim"],
                      stop=2 * b.period / STEPS, ref=None, release=None, ic={}, save=["all"])
    w = b.simulate("names", text)
    own = [name for name in w if re.fullmatch(r"v\(x1\.[\w.]+\)", name)]
    return sorted(set(own) | set(TRACE))


def end_state(w, period):
    """a run's node voltages at its end, by the names .ic takes, with vctrl averaged over
    the last ring period so that the ring's ripple drops out"""
    if "time" not in w or "v(x1.vctrl)" not in w or "v(x1.vc1)" not in w:
        raise BenchError("the run saved no time, vctrl or vc1 for its end state")
    state = {}
    for name, values in w.items():
        found = re.fullmatch(r"v\((x1\.[\w.]+)\)", name)
        if found:
            value = float(values[-1])
            if not np.isfinite(value):
                raise BenchError(f"{name} ends at {value}")
            state[found.group(1)] = value
    state["x1.vctrl"] = ripple_free(w["time"], w["v(x1.vctrl)"], w["time"][-1], period)
    return state


def kick_runs(b, r, charges):
    """ten reference cycles in lock for each charge, pushed into vctrl over 100 ps in the
    middle of cycle KICK_CYCLE (review row R9), side by side in folders of their own after
    one shared pre-roll: a kick that slips a ring cycle should set the slip flag, and one
    that does not should leave it clear"""
    b.lock_top()
    pre = preroll(b, "lock", r["band"], r["trim"], lean_start(r), r["kvco"])

    def run(charge):
        def kick(first):
            at = first + (KICK_CYCLE + 0.5) * T_REF
            level = charge / 100e-12
            return [f"Ikick 0 x1.vctrl PWL(0 0 {at:.6g} 0 {at + 10e-12:.6g} {level:.6g} "
                    f"{at + 100e-12:.6g} {level:.6g} {at + 110e-12:.6g} 0)"]
        title = kick_title(charge)
        run = from_lock(b, r, "lock", title, r["linear"].phase, TEN, extra=kick, pre=pre,
                        workdir=b.workdir / title)
        w, first = run["wave"], run["first"]
        falls, clks, theta = loop_figures(b, w, first)
        cycles = measure.cycles_between(falls, clks)
        rises = measure.crossings(w["time"], w["v(slip)"], b.vdd / 2, "rise")
        rises = rises[rises > run["clear"] + REF_EDGE]
        return dict(theta=theta, charge=charge, title=title, cycles=cycles,
                    counts=lock_counts(b, w, run["release"], run["clear"]),
                    slips=ring_slips(cycles, b.n), div_lead=run["div_lead"],
                    flagged=int(np.searchsorted(clks, rises[0])) if rises.size else None)

    return list(b.pool.map(run, charges))


def kick_title(charge):
    return f"kick{'+' if charge > 0 else '-'}{abs(charge) * 1e15:g}"


def ring_slips(cycles, n):
    """ring cycles gained or lost against n a reference cycle, over a run"""
    cycles = np.asarray(cycles)
    if cycles.ndim != 1 or cycles.size == 0 or cycles.dtype.kind not in "iu":
        raise BenchError(f"ring cycles a reference cycle {cycles!r} are not a list of counts")
    return int(np.sum(np.abs(cycles - int(n))))


def ten_cycles(b, r):
    """ten reference cycles of the top level in transistors from the settling run's end,
    with the first sampling edge above the settled phase, and a shorter run below it"""
    s = r["settle"]
    w, end, falls = s["wave"], s["end"], s["falls"]
    start = {name[2:-1]: float(values[-1]) for name, values in w.items()
             if re.fullmatch(r"v\(x1\.[\w.]+\)", name)
             and not re.match(r"v\(x1\.(xring\.|xcounter\.|[pn][123]\)|ph\))", name)}
    start.update(ring_state(r["lock"], (end - falls[falls < end][-1]) * b.f_target))

    # The transistors' internal nodes take no .ic and start from zero. That kick holds
    # the ring back by hundreds of picoseconds and charges vctrl through the footers, which
    # set the ring 0.13% fast at ff with doubled wire loads. So vctrl is held at its settled
    # level while they start, and a pre-roll from the same start finds the ring's phase and
    # the divider's first edge after a release; the reference waits in the track phase
    # until then. The divider is then released so that its edge lies inside the dead zone,
    # as in the chip's lock, with the pfd, dead zone and helper pump running.
    b.lock_top()
    pre = preroll(b, "lock", r["band"], r["trim"], start, r["kvco"])
    start, hold = pre["start"], pre["hold"]

    def run(sign):
        title, cycles = ("ten+", TEN) if sign > 0 else ("companion-", COMPANION)
        first, release, div = place(pre, s["final"] + sign * OFFSET)
        clear = first - CLEAR_LEAD
        text = b.top_deck(title, kind="lock", band=r["band"], trim=r["trim"],
                          stop=first + cycles * T_REF + 0.3e-9, ref=first - r["clks_delay"],
                          release=release, ic=start, save=list(TRACE), hold=hold, clear=clear)
        return b.simulate(title, text), first, cycles, release, clear, div

    runs = {}
    for sign, (w10, first, cycles, release, clear, div) in zip((1, -1), b.pool.map(run, (1, -1))):
        falls10, clks10, theta10 = loop_figures(b, w10, first)
        if clks10.size != cycles + 1:
            raise BenchError(f"the run of {cycles} cycles gave {clks10.size} clks edges")
        t10 = w10["time"]
        runs[sign] = dict(wave=w10, falls=falls10, clks=clks10, theta=theta10,
                          counts=measure.cycles_between(falls10, clks10),
                          v0=ripple_free(t10, w10["v(x1.vctrl)"], clks10[0], b.period),
                          vc1_0=float(np.interp(clks10[0], t10, w10["v(x1.vc1)"])),
                          charge=filter_charge(t10, w10["v(x1.vctrl)"], w10["v(x1.vc1)"], clks10,
                                               b.period, b.c1, b.c2),
                          lock=lock_counts(b, w10, release, clear), div_lead=first - div)
    ten = runs[1]
    t10, t0, t1 = ten["wave"]["time"], ten["clks"][-(TAIL + 1)], ten["clks"][-1]
    edges = measure.crossings(t10, ten["wave"]["v(out)"], b.vdd / 2, "rise")
    edges = edges[(edges >= t0) & (edges <= t1)]
    ten.update(spur=measure.spur_dbc(edges, F_REF), dj=measure.dj_pp(edges),
               power=measure.mean_power(t10, ten["wave"]["i(vdd)"], b.vdd, t0, t1))
    right, gap = correction(runs[1]["theta"], runs[-1]["theta"])
    counted = all(np.all(run["counts"] == b.n) for run in runs.values())
    error, model_gap, predicted = gap_error(r["params"], runs[1], runs[-1])
    return dict(runs=runs, right=right, gap=gap, counted=counted, model_gap=model_gap,
                predicted=predicted, ten_error=error, pre=pre,
                moved_mv=1e3 * (start["x1.vctrl"] - s["wave"]["v(x1.vctrl)"][-1]))


def report_probes(r):
    b = r["bench"]
    print(f"# loop bench at {b.corner.name}, N {b.n}; every figure from the schematic")
    print("# band probes at vmid (GHz): " + ", ".join(f"{k}: {v / 1e9:.4f}" for k, v in sorted(r["known"].items())))
    print(f"# band {r['band']}, lock voltage {r['v_lock']:.4f} V, local Kvco {r['kvco'] / 1e9:.3f} GHz/V, "
          f"ring waveform fit within {100 * r['lock']['residual']:.2f}% of its swing")
    for code, p in sorted(r["pumps"].items()):
        print(f"# pump at code {code}: pulse {p['width'] * 1e12:.1f} ps, {p['delay'] * 1e12:.1f} ps after clks, "
              f"{p['q_per_v'] * 1e15:.3f} fC/V, {p['q_offset'] * 1e18:.1f} aC at zero")
    print("# the logic's gain step (drisa.trim): " + ", ".join(
          f"{tap}/14 {f / 1e9:.4f}" for tap, f in sorted(r["preset_f"].items()))
          + f" GHz at the taps it counts, Kvco {r['kvco_logic'] / 1e9:.3f} GHz/V at the target")
    print(f"# trim code {r['trim']}: pulse {r['width'] * 1e12:.1f} ps against {r['width_wanted'] * 1e12:.1f} ps "
          f"for {r['target'] * 1e3:.0f} ps GHz/V on the logic's Kvco, "
          f"clks {r['clks_delay'] * 1e12:.1f} ps after the reference")
    held = r["held"]
    slope = np.gradient(held["table"], held["grid"])
    gain = np.gradient(held["charges"], held["grid"])
    at = np.argmin(np.abs(held["grid"] - r["linear"].phase))
    print(f"# at the lock phase the held difference falls {-slope[at] * 1e-9:.2f} mV/ps and the "
          f"charge a cycle {-gain[at] * 1e6:.2f} aC/ps, against {-slope[at] * r['params'].q_per_v * 1e6:.2f} "
          f"aC/ps from the pump probe's gain")
    lin = r["linear"]
    print(f"# model: Kpd {lin.kpd:.3f} V/rad at the pump probe's gain, crossover {lin.crossover / 1e6:.2f} MHz, "
          f"bandwidth {lin.bandwidth / 1e6:.2f} MHz, margin {lin.phase_margin:.1f} deg, "
          f"lock phase {lin.phase * 1e12:.2f} ps")


def report_kick(r):
    report_probes(r)
    b = r["bench"]
    print(f"# ten cycles in lock from the lean ring's state, each with a charge pushed into "
          f"vctrl over 100 ps in the middle of cycle {KICK_CYCLE}, after one pre-roll")
    for k in r["kicks"]:
        flagged = "not set" if k["flagged"] is None else f"first set in cycle {k['flagged']}"
        slipped = k["slips"] > 0
        flag = k["counts"]["slip"] > 0
        verdict = ("as it should" if slipped == flag else
                   "a slip with no flag" if slipped else "a flag with no slip")
        print(f"# {k['charge'] * 1e15:+g} fC: ring cycles a reference cycle {k['cycles'].tolist()}, "
              f"phase (ps) " + " ".join(f"{p * 1e12:.1f}" for p in k["theta"]))
        print(f"# {k['charge'] * 1e15:+g} fC: divider's first edge {edge_side(k['div_lead'])} the "
              f"first sampling edge, slip flag {flagged}, {counted(k['counts'])}; {verdict}")
        print(f"kick_fc = {k['charge'] * 1e15:g}")
        print(f"kick_ring_slips = {k['slips']}")
        print(f"kick_slip_flags = {k['counts']['slip']}")
        print(f"# cpu_minutes of the {k['title']} run")
        print(f"cpu_minutes = {b.cpu[k['title']] / 60:.2f}")


def report(r, full=False):
    b = r["bench"]
    s = r["settle"]
    report_probes(r)
    run = "full run" if full else "settling run"
    cycles = s["clks"].size - 1 if full else r["cycles"]
    print(f"# {run}: {r['step'] * 1e12:.0f} ps step placed, {cycles} reference cycles "
          f"({r['wanted']} from the model and its margin, at most {MOST_CYCLES}), first divider edge {s['first_div'] * 1e9:.4f} ns, first clks edge "
          f"{s['first_clks'] * 1e9:.4f} ns")
    d = s["details"]
    print(f"# {run}: measured step {s['step'] * 1e12:.2f} ps, lock phase {s['final'] * 1e12:.2f} ps, "
          f"drift {d['drift'] * 1e12:.3f} ps, spread {d['spread'] * 1e12:.3f} ps, "
          f"{'locked' if s['locked'] else 'not locked'}")
    acquired = s.get("acquired")
    flag = "clear" if acquired is None else f"set in cycle {acquired} of the step"
    print(f"# {run}: slip flag {flag} before the clear ahead of the last {WINDOW} cycles; "
          f"after it {counted(s['counts'])}")
    if full:
        for k, joint in enumerate(s.get("joints", []), 1):
            print(f"# segment {k} of {s['segments']}, {s['cycles']} cycles: phase {joint['first'] * 1e12:.2f} "
                  f"to {joint['last'] * 1e12:.2f} ps, drift over its last {WINDOW} cycles "
                  f"{joint['drift'] * 1e12:.3f} ps, ring slips {joint['slips']}, pre-roll ring "
                  f"{joint['error'] * 1e6:+.0f} ppm off, {'locked' if joint['locked'] else 'not locked'}")
        print(f"locked = {int(s['locked'])}")
        print_counts([s["counts"]], "the full run")
        print(f"spur_dbc = {s['spur']:.2f}")
        print(f"dj_pp_ps = {s['dj'] * 1e12:.3f}")
        print(f"power_mw = {s['power'] * 1e3:.3f}")
        print(f"step_error_pct = {s['error']:.2f}")
        for title in ["full", *(f"full{k}" for k in range(2, s.get("segments", 1) + 1))]:
            print(f"# cpu_minutes of the {title} run")
            print(f"cpu_minutes = {b.cpu[title] / 60:.2f}")
        return
    pre = r.get("pre")
    if pre:
        moved = f", after vctrl and vc1 moved by {r['moved_mv']:+.2f} mV" if pre["moved"] else ""
        print(f"# pre-roll of the ten-cycle runs: ring {pre['error'] * 1e6:+.0f} ppm off "
              f"{b.f_target / 1e9:g} GHz{moved}")
    for sign, ten in sorted(r["runs"].items(), reverse=True):
        tag = f"{'+' if sign > 0 else '-'}{OFFSET * 1e12:g} ps"
        print(f"# {ten['counts'].size} cycles {tag}: ring cycles a reference cycle {ten['counts'].tolist()}, "
              f"phase {ten['theta'][0] * 1e12:.2f} to {ten['theta'][-1] * 1e12:.2f} ps, "
              f"filter charge {(ten['charge'][-1] - ten['charge'][0]) * 1e15:+.4f} fC, divider's first edge "
              f"{edge_side(ten['div_lead'])} the first sampling edge, {counted(ten['lock'])}")
    print("# gap between the two runs (ps): " + " ".join(f"{g * 1e12:.2f}" for g in r["gap"]))
    print("# the model's gap, each run from its own start (ps): "
          + " ".join(f"{g * 1e12:.2f}" for g in r["model_gap"]))
    print(f"# correction {'of the right sign' if r['right'] else 'missing or of the wrong sign'}, "
          f"counts {'exact' if r['counted'] else 'wrong'}")
    ten = r["runs"][1]
    print(f"locked = {int(r['locked'])}")
    print_counts([s["counts"]] + [run["lock"] for run in r["runs"].values()],
                 "the settling, ten-cycle and five-cycle runs")
    print(f"# spur, jitter and power over the last {TAIL} cycles of the ten +{OFFSET * 1e12:g} ps")
    print(f"spur_dbc = {ten['spur']:.2f}")
    print(f"dj_pp_ps = {ten['dj'] * 1e12:.3f}")
    print(f"power_mw = {ten['power'] * 1e3:.3f}")
    print("# step_error_pct of the settling run, on the fitted ring, as a share of its step")
    print(f"step_error_pct = {s['error']:.2f}")
    print("# step_error_pct of the gap between the ten+ and companion- runs, on the "
          "transistor ring, as a share of the first gap")
    print(f"step_error_pct = {r['ten_error']:.2f}")
    for title in TIMED:
        print(f"# cpu_minutes of the {title} run")
        print(f"cpu_minutes = {b.cpu[title] / 60:.2f}")
    probes = sum(v for k, v in b.cpu.items() if k not in TIMED)
    print(f"# probes took {probes / 60:.2f} CPU minutes: " + ", ".join(
        f"{k} {v:.0f} s" for k, v in b.cpu.items() if k not in TIMED))


def edge_side(lead):
    return f"{abs(lead) * 1e12:.1f} ps {'before' if lead >= 0 else 'after'}"


def counted(counts):
    return (f"helper pulses through the dead zone up {counts['upz']} down {counts['dnz']}, "
            f"slip flags after the clear {counts['slip']}")


def print_counts(counts, runs):
    print(f"# pulses through the dead zone to the helper pump after the divider's release, over {runs}")
    print(f"helper_pulses = {sum(c['upz'] + c['dnz'] for c in counts)}")
    print(f"# slip flags set after the clear {CLEAR_LEAD * 1e9:g} ns before the first sampling edge, "
          f"over {runs}")
    print(f"slip_flags = {sum(c['slip'] for c in counts)}")


def plot(path, r, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    s = r["settle"]
    w = s["wave"]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 3.6), sharex=True)
    top.plot(w["time"] * 1e9, w["v(x1.vctrl)"] * 1e3, lw=0.6)
    top.set_ylabel("vctrl (mV)")
    bottom.plot(s["clks"] * 1e9, (s["theta"] - s["final"]) * 1e12, ".-", ms=2, lw=0.6, label="schematic")
    bottom.plot(s["clks"] * 1e9, (s["predicted"].phase - r["linear"].phase) * 1e12, lw=0.6, label="model")
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=7)
    top.set_title(title, fontsize=7)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110)
    plt.close(fig)


if __name__ == "__main__":
    sys.exit(main())
