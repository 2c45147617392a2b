import argparse
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from drisa import measure, model
from drisa.lean import subckt
from drisa.loopbench import CORNERS, BenchError, harmonics, passive, periodic_fit, waveform
from drisa.ringbench import bank_holds
from drisa.spice import Corner, SpiceError, read_raw, run_timed

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
RING_NODES = ("p1", "n1", "p2", "n2", "p3", "n3")
SOURCES = ("ring", "resistor", "sampler", "gmpump")

# charge kicks: about 1% of a ring node's charge swing, two ring cycles or more apart
KICK_CHARGE = 1e-15
# kicks as smooth voltage steps through 0.5 fF, a 0.4% load on the node in both runs
KICK_RISE = 2e-12
KICK_CAPACITANCE = 0.5e-15
# subsets of one run's kicks at tt: 14 and 12 moved rj by 0.3% from 20 and 16, 10 at n1 by 2%
KICKS_P1 = 14
KICKS_N1 = 12
LINEAR_PHASES = (0.0, 0.25, 0.5, 0.75)
LINEAR_SCALE = 2.0
LINEAR_LIMIT = 0.1
# at two cycles a kick, a ring slightly slower than nominal left under one whole cycle
# to read between a kick's settling and the next kick
KICK_GAP = 3
KICK_START = 1.5e-9
# a kick's shift is read from one ring cycle after it to the next kick
KICK_SETTLE = 1.0
KICK_STEPS = 50
ISF_HARMONICS = 4
WAVE_CYCLES = 6

# .noise at bias points of the cycle, each with the ring's six outputs held
NOISE_PHASES = 16
TRANSFER_FREQUENCY = 1e6
NOISE_POINTS_PER_DECADE = 10
BAND = (1e6, 100e6)
GRID_POINTS = 801
# the sampler's held noise is integrated far past its tracking bandwidth
SAMPLER_SPAN = (1e3, 1e12)
# The .noise decks leave out klu, which breaks .noise. A gigaohm from every node to
# ground, which ngspice gives no noise source, lets their operating points converge.
SHUNT = ".option rshunt=1e9"


class NoiseError(RuntimeError):
    pass


# arithmetic

def kick_schedule(start, period, phases, gap=KICK_GAP):
    """kick times, one at each phase (in cycles) of a nominal period after start, in
    order, each gap whole cycles and the step to its phase after the one before"""
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    if phases.ndim != 1 or phases.size < 1:
        raise NoiseError("need one or more kick phases")
    steps = gap + np.mod(np.diff(phases), 1.0)
    return start + period * (phases[0] + np.concatenate([[0.0], np.cumsum(steps)]))


def kick_sources(node, times, charges, rise=KICK_RISE, capacitance=KICK_CAPACITANCE):
    """a smooth staircase of voltage steps through a small capacitor into node, each step
    delivering its charge in a pulse of sech^2 shape (time constant rise) centred on its
    time. A behavioural source sets no breakpoints, which at ff stalled the transient on
    the kit buffer's straps, and a run with zero charges has the same matrix."""
    times, charges = np.asarray(times, dtype=float), np.asarray(charges, dtype=float)
    if times.size != charges.size or times.size < 1 or np.any(np.diff(times) <= 10 * rise):
        raise NoiseError("kicks need one charge each and must not overlap")
    terms = [f"{q / capacitance:+.9g}*0.5*(1+tanh((time-{t:.12g})/{rise:.6g}))"
             for t, q in zip(times, charges)]
    return [f"Bkick_{node} kick_{node} 0 V = 0", *[f"+ {term}" for term in terms],
            f"Ckick_{node} kick_{node} {node} {capacitance:.6g}"]


def unblur(fit, rise, f0):
    """a fit of sensitivities measured with sech^2 kicks of time constant rise, each
    harmonic divided by the pulse's attenuation of it, x / sinh(x) with x = pi^2 h f0 rise"""
    out = np.array(fit, dtype=float)
    for h in range(1, (out.size - 1) // 2 + 1):
        x = np.pi ** 2 * h * f0 * rise
        out[2 * h - 1:2 * h + 1] /= x / np.sinh(x)
    return out


def crossing_times(w, nodes=RING_NODES):
    """every crossing of the three differential outputs, both edges, in order"""
    out = []
    for a, b in zip(nodes[::2], nodes[1::2]):
        difference = w[f"v({a})"] - w[f"v({b})"]
        for edge in ("rise", "fall"):
            out.append(measure.crossings(w["time"], difference, 0.0, edge))
    return np.sort(np.concatenate(out))


def phase_shifts(reference, kicked, kicks, period, settle=KICK_SETTLE, per_cycle=6, guard=0.0):
    """each kick's shift of the crossings (seconds, positive when they come later),
    from the crossings of a run with kicks against the same run without

    The shift of a kick is the mean delay over the last whole cycles (per_cycle
    crossings each) between settle cycles after it and guard before the next kick,
    less that before it. Whole cycles take each output pair and edge alike, so a ring still
    settling in amplitude, which moves the pairs' crossings apart, does not bias it."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if reference.size != kicked.size or reference.size < 4:
        raise NoiseError(f"runs with and without kicks give {kicked.size} and "
                         f"{reference.size} crossings")
    delay = kicked - reference
    if np.any(np.abs(delay) > period / 4):
        raise NoiseError(f"a crossing moved by {np.max(np.abs(delay)) * 1e12:.2f} ps, "
                         "over a quarter period: the kicks are not small")
    if kicks.size < 1 or np.any(np.diff(kicks) < (settle + 1) * period):
        raise NoiseError("kicks must be in order and a settling time and a cycle apart")
    ends = np.append(kicks[1:] - guard, reference[-1] + period / 2)
    starts = kicks + settle * period
    means = []
    for start, end in [(kicks[0] - 1.5 * period, kicks[0] - guard)] + list(zip(starts, ends)):
        inside = np.flatnonzero((reference >= start) & (reference < end))
        whole = inside.size // per_cycle * per_cycle
        if whole == 0:
            raise NoiseError(f"no whole cycle of crossings between {start * 1e9:.4f} and "
                             f"{end * 1e9:.4f} ns")
        means.append(float(np.mean(delay[inside[-whole:]])))
    return np.diff(means)


def kick_phases(kicks, falls):
    """phase in cycles of each kick's centre after the falling crossing before it"""
    falls = np.asarray(falls, dtype=float)
    centre = np.asarray(kicks, dtype=float)
    k = np.searchsorted(falls, centre) - 1
    if np.any(k < 0) or np.any(k >= falls.size - 1):
        raise NoiseError("a kick lies outside the crossings of its run")
    return (centre - falls[k]) / (falls[k + 1] - falls[k])


def isf_fit(phases, sensitivity, count=ISF_HARMONICS):
    """periodic fit of a node's sensitivity (s/C) against phase in cycles, and the
    rms residual"""
    phases = np.asarray(phases, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if phases.size != sensitivity.size:
        raise NoiseError(f"{phases.size} phases and {sensitivity.size} sensitivities")
    if not np.all(np.isfinite(sensitivity)):
        raise NoiseError("sensitivities hold non-finite values")
    try:
        return periodic_fit(phases, sensitivity, count)
    except BenchError as err:
        raise NoiseError(str(err)) from None


def shift(reference, other):
    """shift s in cycles with other(x) near reference(x - s), from the fundamentals of
    two fits [a0, a1, b1, ...]"""
    angle = np.arctan2(other[2], other[1]) - np.arctan2(reference[2], reference[1])
    return float(np.mod(angle / (2 * np.pi), 1.0))


def rms(f, psd, low=BAND[0], high=BAND[1]):
    """square root of a one-sided spectrum integrated from low to high, trapezoidal in
    log frequency on the given points, which must span the band"""
    f, psd = np.asarray(f, dtype=float), np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.size != psd.size or f.size < 2:
        raise NoiseError("spectrum needs matching frequency and density arrays")
    if np.any(np.diff(f) <= 0) or not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise NoiseError("spectrum needs rising frequencies and finite densities of 0 or more")
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise NoiseError(f"spectrum spans {f[0]:g} to {f[-1]:g} Hz, not {low:g} to {high:g} Hz")
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    x, y = np.log(f[inside]), psd[inside] * f[inside]
    return float(np.sqrt(np.trapezoid(y, x)))


def dbc(timing_psd, f0):
    """single-sideband phase noise in dBc/Hz of a one-sided timing spectrum (s^2/Hz)"""
    return 10 * np.log10((2 * np.pi * f0) ** 2 * np.asarray(timing_psd, dtype=float) / 2)


def log_interp(f, grid, values):
    """a spectrum on a new grid, linear in log-log"""
    values = np.asarray(values, dtype=float)
    if np.any(values <= 0):
        raise NoiseError("a spectrum to interpolate must be positive")
    return np.exp(np.interp(np.log(f), np.log(grid), np.log(values)))


def resistor_transfer(p, kvco, f):
    """output timing over the filter resistor's noise voltage (s/V), open loop: the
    resistor's voltage reaches vctrl as 1 / (1 + C2/C1 + s R C2), and Kvco/(f0 s)
    turns vctrl into timing"""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    f0 = p.n * p.f_ref
    return kvco / (f0 * s) / (1 + p.c2 / p.c1 + s * p.r * p.c2)


def power_law_area(f, density):
    """area under a density taken as a power law between its points, trapezoidal where
    a point is zero"""
    f, density = np.asarray(f, dtype=float), np.maximum(np.asarray(density, dtype=float), 0.0)
    ratio = f[1:] / f[:-1]
    low, high = density[:-1], density[1:]
    area = (low + high) / 2 * (f[1:] - f[:-1])
    positive = (low > 0) & (high > 0)
    slope = np.log(high[positive] / low[positive]) / np.log(ratio[positive])
    base = low[positive] * f[:-1][positive]
    power = slope + 1
    flat = np.abs(power) < 1e-9
    area[positive] = np.where(flat, base * np.log(ratio[positive]),
                              base * (ratio[positive] ** power - 1) / np.where(flat, 1, power))
    return float(np.sum(area))


def sampled_density(f, total, flicker, f_ref, band):
    """one-sided density (V^2/Hz) of the held samples at offsets band, from the
    track-mode density total and its flicker part on f: the white part's whole variance
    folds into the first Nyquist zone, and the flicker passes as it is"""
    f, total, flicker = (np.asarray(x, dtype=float) for x in (f, total, flicker))
    if f.size < 2 or total.shape != f.shape or flicker.shape != f.shape:
        raise NoiseError("held noise needs matching frequency and density arrays")
    if np.any(np.diff(f) <= 0) or np.any(flicker > total * (1 + 1e-9)) or np.any(flicker < 0):
        raise NoiseError("held noise needs rising frequencies and a flicker part within the total")
    variance = power_law_area(f, total - flicker)
    slow = np.interp(np.log(band), np.log(f), flicker)
    return variance / (f_ref / 2) + slow, variance


def gated_density(total, flicker, duty):
    """density of a current let through for a share duty of each cycle: its white part
    scales by duty and its flicker part, slow against the cycle, by duty squared"""
    total, flicker = np.asarray(total, dtype=float), np.asarray(flicker, dtype=float)
    if not 0 < duty <= 1 or total.shape != flicker.shape or np.any(flicker > total * (1 + 1e-9)):
        raise NoiseError("gated noise needs a duty in (0, 1] and a flicker part within the total")
    return duty * (total - flicker) + duty ** 2 * flicker


def nonlinearity(fit, phases, sensitivity):
    """largest departure of sensitivities from a fit, as a share of the fit's peak"""
    curve = waveform(fit, np.linspace(0, 1, 360, endpoint=False))
    peak = float(np.max(np.abs(curve)))
    if peak <= 0:
        raise NoiseError("the fitted sensitivity is zero")
    return float(np.max(np.abs(np.asarray(sensitivity) - waveform(fit, phases))) / peak), peak


def cyclostationary(total, flicker, signs, coherent=None):
    """density of the ring's timing rate, (s/s)^2/Hz, from per-device densities at each
    bias point of the cycle

    total[d, k, f] and flicker[d, k, f] are device d's density and its flicker part in
    the sense output at bias point k, signs[d, k] the sign of its transfer there. White
    noise folds from every harmonic, so its mean square over the cycle counts, taken at
    the last frequency; flicker lies near zero frequency, so only the mean of its signed
    amplitude over the cycle counts. Devices flagged coherent (the bias) count wholly
    by that mean. Returns the sum and the white, flicker and bias parts."""
    total = np.asarray(total, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    signs = np.sign(np.asarray(signs, dtype=float))
    if total.ndim != 3 or flicker.shape != total.shape or signs.shape != total.shape[:2]:
        raise NoiseError("total, flicker and signs must be per device and bias point")
    if np.any(flicker > total * (1 + 1e-9)) or np.any(flicker < 0):
        raise NoiseError("a flicker part exceeds its device's total")
    coherent = (np.zeros(total.shape[0], bool) if coherent is None
                else np.asarray(coherent, bool))
    if coherent.shape != (total.shape[0],):
        raise NoiseError("coherent must flag each device")
    own = ~coherent
    white = np.maximum(total[own, :, -1] ** 2 - flicker[own, :, -1] ** 2, 0.0)
    white_part = np.full(total.shape[2], np.sum(np.mean(white, axis=1)))
    flicker_part = np.sum(np.mean(signs[own, :, None] * flicker[own], axis=1) ** 2, axis=0)
    bias_part = np.sum(np.mean(signs[coherent, :, None] * total[coherent], axis=1) ** 2, axis=0)
    return white_part + flicker_part + bias_part, white_part, flicker_part, bias_part


# decks

def flatten(text, block, prefix, nets):
    """a subcircuit's devices as top-level lines, its ports on the given nets and its own
    nodes prefixed"""
    ports, body = subckt(text, block)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise NoiseError(f"{block}: no net for ports {', '.join(missing)}")
    lines = []
    for line in body:
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        kind = words[0][0].upper()
        count = {"N": 4, "M": 4, "R": 2, "C": 2}.get(kind)
        if count is None or len(words) < count + 2:
            raise NoiseError(f"{block}: cannot flatten {words[0]}")
        letter = "N" if kind == "M" else kind
        nodes = [nets.get(n, f"{prefix}_{n}") for n in words[1:count + 1]]
        lines.append(" ".join([f"{letter}{prefix}_{words[0][1:]}", *nodes, *words[count + 1:]]))
    return lines


def devices_of(lines):
    """noisy devices of flattened lines, each as its lower-case name and the two nodes
    its noise current flows between"""
    out = []
    for line in lines:
        words = line.split()
        if words[0][0] in "Nn":
            out.append((words[0].lower(), [words[1], words[3]]))
        elif words[0][0] in "Rr":
            out.append((words[0].lower(), words[1:3]))
    return out


def conducting(lines, outputs, supplies):
    """the lines whose devices conduct to the outputs: transistors and resistors joined
    to them through drains, sources and resistors short of the supplies, and the wire
    capacitors of the nets so reached. Transistors with drain and source on one net are
    capacitors and are left out, with the switches behind them."""
    edges = []
    for line in lines:
        words = line.split()
        if words[0][0] in "Nn" and words[1] != words[3]:
            edges.append((words[1], words[3]))
        elif words[0][0] in "Rr":
            edges.append((words[1], words[2]))
    reached = set(outputs)
    while True:
        more = {b for a, b in edges if a in reached and a not in supplies}
        more |= {a for a, b in edges if b in reached and b not in supplies}
        if more <= reached:
            break
        reached |= more
    inside = reached - set(supplies)
    kept = []
    for line in lines:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "N" and words[1] != words[3] and (words[1] in inside or words[3] in inside):
            kept.append(line)
        elif kind == "R" and (words[1] in inside or words[2] in inside):
            kept.append(line)
        elif kind == "C" and all(n in reached or n in supplies for n in words[1:3]):
            kept.append(line)
    return kept


def transfers_from_log(text, names):
    """transfer values echoed by a deck, one 'transfer NAME VALUE' line each"""
    found = {}
    for m in re.finditer(r"^transfer (\S+) (\S+)\s*$", text, re.M):
        try:
            found[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            raise NoiseError(f"garbled transfer {m.group(0).strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise NoiseError(f"no transfer echoed for {', '.join(missing[:4])}")
    bad = [name for name in names if not np.isfinite(found[name])]
    if bad:
        raise NoiseError(f"non-finite transfer for {', '.join(bad[:4])}")
    return found


class Estimate:
    def __init__(self, bench, params, workdir=None, band=None, workers=2):
        self.bench = bench
        self.params = params
        self.corner = bench.corner
        self.vdd = bench.vdd
        self.workdir = Path(workdir or Path(bench.workdir) / "noise")
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.v_lock = model.lock_voltage(params)
        self.f0 = params.n * params.f_ref
        self.period = 1 / self.f0
        self.band = band if band is not None else bench.find_band()[0]
        self.workers = workers
        self.cpu = {}
        self.lock = threading.Lock()

    def simulate(self, title, text):
        folder = self.workdir / title
        log, cpu = run_timed(text, folder, title)
        with self.lock:
            self.cpu[title] = cpu
        return read_raw(folder / f"{title}.raw"), log

    # ring sensitivity

    def kicks(self):
        p1 = np.arange(KICKS_P1) / KICKS_P1
        n1 = (np.arange(KICKS_N1) + 0.5) / KICKS_N1
        phases = np.concatenate([p1, n1, LINEAR_PHASES])
        times = kick_schedule(KICK_START, self.period, phases)
        nodes = ["p1"] * KICKS_P1 + ["n1"] * KICKS_N1 + ["p1"] * len(LINEAR_PHASES)
        charges = np.array([KICK_CHARGE] * (KICKS_P1 + KICKS_N1)
                           + [LINEAR_SCALE * KICK_CHARGE] * len(LINEAR_PHASES))
        # signs alternate along each node's kicks, so its staircase stays near zero
        nodes = np.array(nodes)
        for node in ("p1", "n1"):
            mine = np.flatnonzero(nodes == node)
            charges[mine] *= (-1.0) ** np.arange(mine.size)
        return times, nodes, charges

    def kick_deck(self, title, scale):
        b = self.bench
        times, nodes, charges = self.kicks()
        sources = []
        for node in ("p1", "n1"):
            mine = nodes == node
            sources += kick_sources(node, times[mine], scale * charges[mine])
        start = {"p1": 0, "n1": self.vdd, "p2": self.vdd, "n2": 0, "p3": 0, "n3": self.vdd,
                 "vctrl": self.v_lock, "vc1": self.v_lock}
        stop = times[-1] + (KICK_GAP + 1) * self.period
        inner = tuple(f"v({lean_name(n)})" for n in self.ring_lines()[2])
        save = tuple(f"v({n})" for n in RING_NODES) + ("v(vbn)", "v(vbp)", "v(sp)", "v(sn)")
        save += tuple(name for name in inner if name not in save)
        return b.lean.text(title, band=self.band, vctrl=self.v_lock, stop=stop,
                           step=self.period / KICK_STEPS, ic=start, save=save,
                           extra=still_loads(b.loads()) + sources + bank_holds(self.band, self.vdd))

    def sensitivity(self, pool):
        """the ring's sensitivity at p1 and n1 from charge kicks, with the free-running
        waveforms of the run without kicks"""
        runs = pool.map(lambda a: self.simulate(a[0], self.kick_deck(*a))[0],
                        [("isf_reference", 0.0), ("isf_kicked", 1.0)])
        reference, kicked = runs
        times, nodes, charges = self.kicks()
        # a kick's pulse starts a few rise times before its centre
        shifts = phase_shifts(crossing_times(reference), crossing_times(kicked), times,
                              self.period, guard=3 * KICK_RISE)
        t = reference["time"]
        falls = measure.crossings(t, reference["v(p3)"] - reference["v(n3)"], 0.0, "fall")
        phases = kick_phases(times, falls)
        h = shifts / charges
        linear = slice(KICKS_P1 + KICKS_N1, None)
        fits, measured, residuals = {}, {}, {}
        for node, part in (("p1", slice(0, KICKS_P1)), ("n1", slice(KICKS_P1, KICKS_P1 + KICKS_N1))):
            measured[node], residuals[node] = isf_fit(phases[part], h[part])
            fits[node] = unblur(measured[node], KICK_RISE, self.f0)
        nonlinear, peak = nonlinearity(measured["p1"], phases[linear], h[linear])
        if nonlinear > LINEAR_LIMIT:
            raise NoiseError(f"kicks of {LINEAR_SCALE:g} times the charge move the crossings by "
                             f"{100 * nonlinear:.1f}% of the sensitivity's peak from the fit: "
                             "not linear")

        last = falls[-(WAVE_CYCLES + 1):]
        waves = {}
        for node in RING_NODES:
            waves[node], _ = harmonics(t, reference[f"v({node})"], last)
        for node in RING_NODES:
            base = "p1" if node.startswith("p") else "n1"
            fits.setdefault(node, shifted(fits[base], shift(waves[base], waves[node])))
        inner = {n: harmonics(t, reference[f"v({lean_name(n)})"], last)[0]
                 for n in self.ring_lines()[2]}
        inside = t >= last[0]
        levels = {name: float(np.mean(reference[f"v({name})"][inside]))
                  for name in ("vbn", "vbp", "sp", "sn")}
        return dict(phases=phases, shifts=shifts, h=h, nodes=nodes, charges=charges,
                    fits=fits, residuals=residuals, nonlinear=nonlinear, peak=peak,
                    waves=waves, inner=inner, levels=levels, f_ring=1 / float(np.mean(np.diff(last))))

    # ring device noise

    def ring_lines(self):
        """the ring's devices that conduct to its outputs and the replica, flattened,
        with their noisy devices and the nodes that are neither held nor supplies"""
        b = self.bench
        nets = {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "vbp": "vbp", "en": "en",
                "vbn": "vbn", **{f"b{i}": f"b{i}" for i in range(4)},
                **{n: n for n in RING_NODES}}
        supplies = {"vdd", "0", "vctrl", "en"} | {f"b{i}" for i in range(4)}
        ring = conducting(flatten(b.cells, "ring", "ring", nets), RING_NODES, supplies)
        replica = [line for line in flatten(b.cells, "replica", "replica", nets)
                   if not (line[0] == "N" and line.split()[1] == line.split()[3])]
        devices = devices_of(ring + replica)
        held = set(RING_NODES) | supplies
        inner = sorted({n for _, nodes in devices for n in nodes} - held)
        return ring + replica, devices, inner

    def ring_deck(self, k, phase, isf):
        b = self.bench
        lines_of_ring, devices, inner = self.ring_lines()
        lines = [f"ring noise at phase {phase:.4f}", b.preamble, SHUNT,
                 "Vsup vdd 0 {vdd}", "Ven en 0 {vdd}",
                 f"Vctl vctrl 0 dc {self.v_lock:.9g} ac 1"]
        lines += [f"Vb{i} b{i} 0 {self.vdd * ((self.band >> i) & 1):g}" for i in range(4)]
        weights = {}
        previous = "0"
        for node in RING_NODES:
            level = float(waveform(isf["waves"][node], phase))
            weights[node] = float(waveform(isf["fits"][node], phase))
            lines.append(f"Vhold_{node} {node} 0 {level:.9g}")
            lines.append(f"Hsense_{node} sense_{node} {previous} Vhold_{node} {weights[node]:.9g}")
            previous = f"sense_{node}"
        lines += lines_of_ring
        lines += [f"Iz_{n} 0 {n} dc 0 ac 0" for n in inner]
        # the operating point starts from the lean run's nodes at this phase, since from
        # zero it met singular matrices at vbp (tt) and inside a header (ff)
        guesses = [f"v({n})={float(waveform(isf['inner'][n], phase)):.6g}" for n in inner]
        lines += [".nodeset " + " ".join(guesses[i:i + 8]) for i in range(0, len(guesses), 8)]
        sources = [f"iz_{n}" for n in inner]
        points = int(round(NOISE_POINTS_PER_DECADE * np.log10(BAND[1] / BAND[0])))
        lines += [".control", "op",
                  f"noise v({previous}) vctl dec {NOISE_POINTS_PER_DECADE} {BAND[0]:g} {BAND[1]:g} 1",
                  "setplot noise1", f"write ring{k}.raw all", "alter vctl acmag=0"]
        for start in range(0, len(sources), 12):
            lines.append("foreach src " + " ".join(sources[start:start + 12]))
            lines += ["  alter $src acmag=1",
                      f"  ac lin 1 {TRANSFER_FREQUENCY:g} {TRANSFER_FREQUENCY:g}",
                      f"  let z = real(v({previous}))", '  echo "transfer $src" $&z',
                      "  alter $src acmag=0", "end"]
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n", devices, inner, weights, points + 1

    def ring_point(self, k, phase, isf):
        text, devices, inner, weights, points = self.ring_deck(k, phase, isf)
        title = f"ring{k}"
        w, log = self.simulate(title, text)
        if w["frequency"].size != points:
            raise NoiseError(f"{title}: {w['frequency'].size} noise points, expected {points}")
        found = transfers_from_log(log, [f"iz_{n}" for n in inner])
        z = {n: found[f"iz_{n}"] for n in inner}
        z.update(weights)
        totals, flicker, signs = [], [], []
        for name, nodes in devices:
            total = w.get(f"onoise_{name}")
            if total is None:
                raise NoiseError(f"{title}: no noise given for {name}")
            totals.append(total)
            flicker.append(w.get(f"onoise_{name}_1overf", np.zeros_like(total)))
            signs.append(z.get(nodes[0], 0.0) - z.get(nodes[1], 0.0))
        return w["frequency"], np.array(totals), np.array(flicker), np.array(signs), devices

    def ring_noise(self, pool, isf):
        phases = np.arange(NOISE_PHASES) / NOISE_PHASES
        points = list(pool.map(lambda a: self.ring_point(a[0], a[1], isf), enumerate(phases)))
        f = points[0][0]
        devices = points[0][4]
        totals = np.stack([p[1] for p in points], axis=1)
        flicker = np.stack([p[2] for p in points], axis=1)
        signs = np.stack([p[3] for p in points], axis=1)
        coherent = np.array([name.startswith(("nreplica", "rreplica")) for name, _ in devices])
        total, white_part, flicker_part, bias_part = cyclostationary(totals, flicker, signs, coherent)
        omega = 2 * np.pi * f
        return dict(f=f, rate=total, timing=total / omega ** 2, white=white_part / omega ** 2,
                    flicker=flicker_part / omega ** 2, bias=bias_part / omega ** 2)

    # sampler and pump

    def sampler_deck(self, isf):
        b = self.bench
        x = model.lock_phase(self.params) / self.period
        p3 = float(waveform(isf["waves"]["p3"], x))
        n3 = float(waveform(isf["waves"]["n3"], x))
        vbn = isf["levels"]["vbn"]
        points = NOISE_POINTS_PER_DECADE
        lines = ["sampler noise in track", b.preamble, SHUNT,
                 "Vsup vdd 0 {vdd}", "Vref ref 0 0", f"Vp3 p3 0 dc {p3:.9g} ac 1",
                 f"Vn3 n3 0 {n3:.9g}", f"Vbn vbn 0 {vbn:.9g}",
                 "Xsampler vdd 0 ref p3 n3 vbn clks sp sn sampler"]
        lines += [f"Cw_{net} {net} 0 {{1f*wscale}}" for net in ("clks", "sp", "sn")]
        lines += [".control", "op",
                  f"noise v(sp,sn) vp3 dec {points} {SAMPLER_SPAN[0]:g} {SAMPLER_SPAN[1]:g} 1",
                  "setplot noise1", "write sampler.raw all", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def gmpump_deck(self, isf):
        b = self.bench
        levels = isf["levels"]
        common = (levels["sp"] + levels["sn"]) / 2
        lines = ["gmpump noise in the pulse", b.preamble, SHUNT,
                 "Vsup vdd 0 {vdd}", "Vpulse pulse 0 {vdd}",
                 f"Vsp sp 0 dc {common:.9g} ac 1", f"Vsn sn 0 {common:.9g}",
                 f"Vbn vbn 0 {levels['vbn']:.9g}", f"Vvc vctrl 0 {self.v_lock:.9g}",
                 "Hsense sense 0 Vvc 1",
                 "Xgmpump vdd 0 sp sn pulse vbn vctrl gmpump",
                 ".control", "op",
                 f"noise v(sense) vsp dec {NOISE_POINTS_PER_DECADE} {BAND[0]:g} {BAND[1]:g} 1",
                 "setplot noise1", "write gmpump.raw all", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def slope(self):
        """held difference's slope at the lock phase (V per second of phase) and the
        pump's charge per second of phase"""
        kpd = model.linear(self.params).kpd
        slope = -kpd * 2 * np.pi * self.f0
        return slope, slope * self.params.q_per_v

    def reference_side(self, pool, isf):
        """timing noise referred to the sampling edge (s^2/Hz) of the sampler's held
        difference and of the pump's output current, on the band's .noise points"""
        (sampler, _), (pump, _) = pool.map(lambda a: self.simulate(*a),
                                           [("sampler", self.sampler_deck(isf)),
                                            ("gmpump", self.gmpump_deck(isf))])
        p = self.params
        slope, gain = self.slope()
        band = pump["frequency"]
        held, variance = sampled_density(sampler["frequency"], sampler["onoise_spectrum"] ** 2,
                                         flicker_of(sampler), p.f_ref, band)
        duty = p.pulse_width / p.reference_period
        current = gated_density(pump["onoise_spectrum"] ** 2, flicker_of(pump), duty)
        # the hold capacitors' kT/C by formula, beside the figure from .noise
        capacitance = self.hold_capacitance()
        formula = np.sqrt(2 * BOLTZMANN * (self.corner.temp + 273.15) / capacitance)
        return dict(f=band, sampler=held / slope ** 2,
                    gmpump=current * (p.reference_period / gain) ** 2,
                    held_rms=float(np.sqrt(variance)), held_formula=float(formula),
                    slope=slope, current=pump["onoise_spectrum"] ** 2, duty=duty)

    def hold_capacitance(self):
        _, body = subckt(self.bench.cells, "sampler")
        for line in body:
            words = line.split()
            if words and words[0] == "Chp":
                return passive(words[3], self.corner)
        raise NoiseError("the sampler has no hold capacitor Chp")

    def run(self):
        with ThreadPoolExecutor(self.workers) as pool:
            isf = self.sensitivity(pool)
            ring = self.ring_noise(pool, isf)
            side = self.reference_side(pool, isf)
        p = self.params
        kvco = float(model.ring_gain(p, self.v_lock))
        grid = np.geomspace(BAND[0], BAND[1], GRID_POINTS)
        to_reference, to_ring = model.output_transfers(p, grid)
        temperature = self.corner.temp + 273.15
        resistor_psd = 4 * BOLTZMANN * temperature * p.r
        free_ring = log_interp(grid, ring["f"], ring["timing"])
        timing = {
            "ring": free_ring * np.abs(to_ring) ** 2,
            "resistor": resistor_psd * np.abs(resistor_transfer(p, kvco, grid) * to_ring) ** 2,
            "sampler": log_interp(grid, side["f"], side["sampler"]) * np.abs(to_reference) ** 2,
            "gmpump": log_interp(grid, side["f"], side["gmpump"]) * np.abs(to_reference) ** 2,
        }
        total = sum(timing.values())
        # the ring's parts through the loop, for the report
        parts = {part: rms(grid, log_interp(grid, ring["f"], np.maximum(ring[part], 1e-300))
                           * np.abs(to_ring) ** 2) * 1e12 for part in ("white", "flicker", "bias")}
        sources = {name: dict(dbc=dbc(psd, self.f0), rms_ps=rms(grid, psd) * 1e12, timing=psd)
                   for name, psd in timing.items()}
        return dict(rj_rms_ps=rms(grid, total) * 1e12, frequency=grid, sources=sources,
                    total_dbc=dbc(total, self.f0), free_ring_dbc=dbc(free_ring, self.f0),
                    isf=isf, ring=ring, ring_parts_ps=parts, reference_side=side, band=self.band,
                    v_lock=self.v_lock, kvco=kvco, f0=self.f0, cpu_seconds=float(sum(self.cpu.values())),
                    cpu=dict(self.cpu), corner=self.corner.name)


def still_loads(lines):
    """a loop bench's loads less the pulser and the pfd's first stage, which hang on clks
    and stay still with the reference low"""
    drop = ("Xpulser ", "Xpfd ", "Cw_pulse ", "Cw_posc ")
    kept = [line for line in lines if not line.startswith(drop)]
    if len(lines) - len(kept) != len(drop):
        raise NoiseError("the loads do not hold one pulser, one pfd stage and their nets' wires")
    return kept


def lean_name(node):
    """a node of the flattened ring or replica by its name in the lean deck"""
    for prefix in ("ring", "replica"):
        if node.startswith(prefix + "_"):
            return f"x{prefix}.{node[len(prefix) + 1:]}"
    return node


def flicker_of(w):
    """flicker density of a .noise run, the sum of every device's 1/f part"""
    parts = [w[name] ** 2 for name in w if name.endswith("_1overf")]
    if not parts:
        raise NoiseError("the .noise run gave no flicker parts")
    return np.sum(parts, axis=0)


def shifted(fit, s):
    """a fit [a0, a1, b1, ...] delayed by s cycles"""
    out = np.array(fit, dtype=float)
    for h in range(1, (out.size - 1) // 2 + 1):
        a, b = out[2 * h - 1], out[2 * h]
        c, d = np.cos(2 * np.pi * h * s), np.sin(2 * np.pi * h * s)
        out[2 * h - 1], out[2 * h] = a * c - b * d, a * d + b * c
    return out


def estimate(bench, params, workdir=None, band=None, workers=2):
    """random-jitter estimate of the locked loop at the bench's corner

    bench is a drisa.loopbench.Bench and params the model.Params of its probes at
    N = 24; band is the band the probes found (found again here if not given), and
    the lock voltage is the model's. The estimate runs at most workers ngspice
    processes at once, in workdir (the bench's folder by default).

    The ring's sensitivity comes from charge kicks at p1 and n1 on the lean deck, and
    its device noise from .noise at bias points of the cycle with the six outputs held
    (the band bank and fixed capacitors are left out). The sampler's held noise and the
    gmpump's output current noise come from .noise, the filter resistor's from 4kTR.
    Each goes to the output through the model's loop gain at the lock point.

    The dict holds rj_rms_ps (float), the rms jitter of the output from 1 to
    100 MHz; frequency, the grid (Hz) of the spectra; sources, for each of ring,
    resistor, sampler and gmpump, its output phase noise dbc (dBc/Hz on the grid),
    rms_ps (its jitter over the band) and timing (s^2/Hz); total_dbc and
    free_ring_dbc (the ring without the loop); ring_parts_ps, the ring's white, flicker
    and bias parts through the loop; and the intermediate figures isf, ring,
    reference_side, band, v_lock, kvco, f0, cpu_seconds and cpu (CPU seconds a run).
    The kit's model cards set no flicker parameters, so BSIM-CMG's defaults set the
    flicker noise of every device."""
    return Estimate(bench, params, workdir, band, workers).run()


# report

def commit_label():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "drisa", "circuits"],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "uncommitted working tree"
    return f"uncommitted working tree on {head}" if dirty else f"commit {head}"


def report(r):
    isf = r["isf"]
    print(f"# random-jitter estimate at {r['corner']}, N 24, band {r['band']}, lock voltage "
          f"{r['v_lock']:.4f} V, Kvco {r['kvco'] / 1e9:.3f} GHz/V; ring sensitivity from charge "
          "kicks on the lean deck (schematic), device noise from .noise (schematic, BSIM-CMG "
          "default flicker), transfers from the model")
    for node in ("p1", "n1"):
        fit = isf["fits"][node]
        curve = waveform(fit, np.linspace(0, 1, 200, endpoint=False))
        print(f"# sensitivity at {node}: peak {np.max(np.abs(curve)) * 1e-3:.3f} ps/fC, rms "
              f"{np.sqrt(np.mean(curve ** 2)) * 1e-3:.3f} ps/fC, mean {fit[0] * 1e-3:+.4f} ps/fC, "
              f"fit residual {isf['residuals'][node] * 1e-3:.4f} ps/fC")
    print(f"# kicks of {KICK_CHARGE * 1e15:g} fC; at {LINEAR_SCALE:g} times that the shift departs "
          f"from the fit by {100 * isf['nonlinear']:.1f}% of the peak at most")
    side = r["reference_side"]
    print(f"# sampler: held difference {side['held_rms'] * 1e3:.3f} mV rms a sample from .noise "
          f"({side['held_formula'] * 1e3:.3f} mV from kT/C of the hold capacitors alone), slope "
          f"{side['slope'] * 1e-9:.3f} mV/ps; gmpump: {np.sqrt(side['current'][-1]) * 1e12:.2f} pA/rtHz "
          f"at 100 MHz, let through for {100 * side['duty']:.2f}% of each cycle")
    ring = r["ring"]
    f0 = r["f0"]
    parts = ", ".join(f"{part} {dbc(ring[part][0], f0):.1f}" for part in ("white", "flicker", "bias")
                      if ring[part][0] > 0)
    print(f"# free-running ring at 1 MHz by part (dBc/Hz): {parts}")
    print("# ring through the loop by part (ps rms): " + ", ".join(
        f"{part} {value:.3f}" for part, value in r["ring_parts_ps"].items()))
    print(f"# free-running ring at 1 MHz {r['free_ring_dbc'][0]:.1f} dBc/Hz, "
          f"at 10 MHz {np.interp(1e7, r['frequency'], r['free_ring_dbc']):.1f} dBc/Hz")
    for name in SOURCES:
        s = r["sources"][name]
        print(f"# {name}: {s['rms_ps']:.3f} ps rms, {np.max(s['dbc']):.1f} dBc/Hz at most")
    for name in SOURCES:
        print(f"rj_{name}_ps = {r['sources'][name]['rms_ps']:.4f}")
    print(f"rj_rms_ps = {r['rj_rms_ps']:.4f}")
    print(f"# estimate took {r['cpu_seconds'] / 60:.2f} CPU minutes in ngspice")


def plot(path, r, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = r["frequency"] / 1e6
    fig, axis = plt.subplots(figsize=(5, 3.4))
    for name in SOURCES:
        s = r["sources"][name]
        axis.semilogx(f, s["dbc"], lw=0.9, label=f"{name}, {s['rms_ps']:.2f} ps")
    axis.semilogx(f, r["total_dbc"], "k", lw=1.2, label=f"total, {r['rj_rms_ps']:.2f} ps rms")
    axis.semilogx(f, r["free_ring_dbc"], "k:", lw=0.8, label="ring without the loop")
    axis.set_xlabel("offset (MHz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(caption, fontsize=6.5)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6.5)
    axis.tick_params(labelsize=7)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110)
    plt.close(fig)


def main(argv=None):
    from drisa.loopbench import Bench, probes

    parser = argparse.ArgumentParser(prog="python -m drisa.noise",
                                     description="random-jitter estimate of the locked loop")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS),
                        help="corner when run by hand")
    parser.add_argument("--workdir", help="run folder when run by hand")
    parser.add_argument("--plot", metavar="PATH", help="write the phase noise plot here")
    args = parser.parse_args(argv)

    if "SIGNOFF_CORNER" in os.environ:
        corner = Corner.from_env()
    else:
        workdir = args.workdir or ROOT / "build" / "noise" / args.corner
        corner = Corner(args.corner, workdir=workdir, **CORNERS[args.corner])
    try:
        bench = Bench(corner, 24)
        r = probes(bench)
        print(f"# probes took {sum(bench.cpu.values()) / 60:.2f} CPU minutes")
        result = estimate(bench, r["params"], band=r["band"])
    except (SpiceError, BenchError, NoiseError, measure.MeasureError, model.ModelError) as err:
        print(f"noise: {err}", file=sys.stderr)
        return 1
    report(result)
    if args.plot:
        caption = (f"phase noise by source, N = 24, {corner.name}, {commit_label()}\n"
                   "estimate from schematic kicks and .noise (BSIM-CMG default flicker) "
                   "through the model's loop")
        plot(Path(args.plot), result, caption)
    return 0


if __name__ == "__main__":
    sys.exit(main())
