import dataclasses
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from drisa import measure

NODES, WEIGHTS = np.polynomial.legendre.leggauss(8)
EDGE_TOLERANCE = 1e-21
MOST_SUBSTEPS = 100_000


class ModelError(ValueError):
    pass


def _number(value, name, positive=False, nonzero=False, least=None):
    if isinstance(value, (str, bytes)):
        raise ModelError(f"{name}: not a number ({value!r})")
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: not a number ({value!r})") from None
    if isinstance(value, bool) or not np.isfinite(x):
        raise ModelError(f"{name}: must be a finite number, got {value!r}")
    if positive and x <= 0:
        raise ModelError(f"{name}: must be positive, got {x:g}")
    if nonzero and x == 0:
        raise ModelError(f"{name}: must not be zero")
    if least is not None and x < least:
        raise ModelError(f"{name}: must be at least {least:g}, got {x:g}")
    return x


def _count(value, name, least=1):
    if isinstance(value, bool):
        raise ModelError(f"{name}: must be a whole number, got {value!r}")
    x = _number(value, name)
    if x != int(x) or x < least:
        raise ModelError(f"{name}: must be a whole number of at least {least}, got {value!r}")
    return int(x)


def _array(value, name, least):
    x = np.asarray(value)
    if x.dtype.kind not in "iuf":
        raise ModelError(f"{name}: not an array of numbers")
    x = x.astype(float)
    if x.ndim != 1 or x.size < least:
        raise ModelError(f"{name}: need a 1-D array of at least {least} values, "
                         f"got shape {x.shape}")
    if not np.all(np.isfinite(x)):
        raise ModelError(f"{name}: holds non-finite values")
    x.flags.writeable = False
    return x


@dataclass(frozen=True, eq=False)
class Params:
    """loop parameters at one corner, in SI units

    held_phase_s is the clks edge time less the time of the ring's nearest
    falling crossing of p3 - n3, so a positive phase means the ring crossed
    first. The held table must span at least one ring period at lock, 1/(n f_ref).
    q_per_v and q_offset are the charge a pulse delivers into vctrl."""

    f_ref: float = None
    n: int = None
    ring_poly: np.ndarray = None
    held_phase_s: np.ndarray = None
    held_v: np.ndarray = None
    q_per_v: float = None
    q_offset: float = None
    pulse_delay: float = None
    pulse_width: float = None
    r: float = None
    c1: float = None
    c2: float = None

    def __post_init__(self):
        missing = [f.name for f in dataclasses.fields(self) if getattr(self, f.name) is None]
        if missing:
            raise ModelError(f"missing parameters: {', '.join(missing)}")

        def store(name, value):
            object.__setattr__(self, name, value)

        for name in ("f_ref", "pulse_width", "r", "c1", "c2"):
            store(name, _number(getattr(self, name), name, positive=True))
        store("n", _count(self.n, "n"))
        store("q_per_v", _number(self.q_per_v, "q_per_v", nonzero=True))
        store("q_offset", _number(self.q_offset, "q_offset"))
        store("pulse_delay", _number(self.pulse_delay, "pulse_delay", least=0))
        if self.pulse_delay + self.pulse_width >= self.reference_period:
            raise ModelError("pulse_delay + pulse_width must end inside the reference period")

        poly = _array(self.ring_poly, "ring_poly", 2)
        if not np.any(poly[:-1] != 0):
            raise ModelError("ring_poly: ring frequency does not depend on vctrl")
        store("ring_poly", poly)

        phase = _array(self.held_phase_s, "held_phase_s", 4)
        held = _array(self.held_v, "held_v", 4)
        if phase.size != held.size:
            raise ModelError(f"held_phase_s has {phase.size} values, held_v {held.size}")
        if np.any(np.diff(phase) <= 0):
            raise ModelError("held_phase_s: phases do not increase")
        if phase[-1] - phase[0] < self.ring_period * (1 - 1e-9):
            raise ModelError(f"held table spans {(phase[-1] - phase[0]) * 1e12:.3f} ps, "
                             f"less than one ring period ({self.ring_period * 1e12:.3f} ps)")
        store("held_phase_s", phase)
        store("held_v", held)

    @property
    def reference_period(self):
        return 1 / self.f_ref

    @property
    def ring_period(self):
        return 1 / (self.n * self.f_ref)


def ring_frequency(p, vctrl):
    return np.polyval(p.ring_poly, vctrl)


def ring_gain(p, vctrl):
    return np.polyval(np.polyder(p.ring_poly), vctrl)


def held(p, phase):
    """held difference at a ring phase, periodic in the ring period"""
    start = p.held_phase_s[0]
    wrapped = start + np.mod(phase - start, p.ring_period)
    return np.interp(wrapped, p.held_phase_s, p.held_v)


def charge(p, phase):
    return p.q_per_v * held(p, phase) + p.q_offset


def filter_state(p, vctrl, vc1, current, s):
    """vctrl and vc1 a time s later with a constant pump current, exact

    The total charge C2 vctrl + C1 vc1 ramps with the current, and the
    difference vctrl - vc1 relaxes with tau = R C1 C2 / (C1 + C2)."""
    total = p.c1 + p.c2
    tau = p.r * p.c1 * p.c2 / total
    stored = p.c2 * vctrl + p.c1 * vc1 + current * s
    final = current * p.r * p.c1 / total
    difference = final + (vctrl - vc1 - final) * np.exp(-s / tau)
    return (stored + p.c1 * difference) / total, (stored - p.c2 * difference) / total


def lock_voltage(p):
    """vctrl where the ring runs at n f_ref with a positive gain"""
    target = p.n * p.f_ref
    poly = p.ring_poly.copy()
    poly[-1] -= target
    roots = np.roots(poly)
    roots = roots[np.abs(roots.imag) <= 1e-9 * np.maximum(1, np.abs(roots.real))].real
    roots = roots[ring_gain(p, roots) > 0]
    if roots.size == 0:
        raise ModelError(f"the ring never runs at {target / 1e9:g} GHz with a positive gain")
    if roots.size > 1:
        raise ModelError(f"the ring reaches {target / 1e9:g} GHz at several vctrl: {roots}")
    return float(roots[0])


def lock_phase(p):
    """stable zero of the charge per cycle nearest zero phase

    Stable means the charge falls through zero as the phase grows, since a
    positive phase (ring early) must lower vctrl."""
    inside = p.held_phase_s <= p.held_phase_s[0] + p.ring_period
    phase = p.held_phase_s[inside]
    delivered = p.q_per_v * p.held_v[inside] + p.q_offset
    k = np.flatnonzero((delivered[:-1] > 0) & (delivered[1:] <= 0))
    if k.size == 0:
        raise ModelError("no stable lock point: the charge per cycle never falls through zero")
    zeros = phase[k] + (phase[k + 1] - phase[k]) * delivered[k] / (delivered[k] - delivered[k + 1])
    zeros = zeros - p.ring_period * np.round(zeros / p.ring_period)
    return float(zeros[np.argmin(np.abs(zeros))])


def lock_point(p):
    return lock_voltage(p), lock_phase(p)


class _Loop:
    """filter and ring state, stepped edge by edge"""

    def __init__(self, p, vctrl, vc1, cycles):
        self.p = p
        self.time = 0.0
        self.vctrl = vctrl
        self.vc1 = vc1
        self.cycles = cycles
        self.next_edge = int(np.floor(cycles)) + 1
        self.edges = []

    def frequency(self):
        f = float(ring_frequency(self.p, self.vctrl))
        if not f > 0:
            raise ModelError(f"ring stopped: {f:g} Hz at vctrl {self.vctrl:.4f} V, "
                             f"t {self.time * 1e9:.3f} ns")
        return f

    def turns(self, current, s):
        """ring cycles over the next s seconds"""
        nodes = s / 2 * (NODES + 1)
        vctrl, _ = filter_state(self.p, self.vctrl, self.vc1, current, nodes)
        return s / 2 * float(np.dot(WEIGHTS, ring_frequency(self.p, vctrl)))

    def move(self, s, current, cycles):
        self.vctrl, self.vc1 = filter_state(self.p, self.vctrl, self.vc1, current, s)
        self.time += s
        self.cycles = cycles

    def advance(self, end, current):
        """step to time end, stopping on every falling crossing on the way"""
        tau = self.p.r * self.p.c1 * self.p.c2 / (self.p.c1 + self.p.c2)
        for _ in range(MOST_SUBSTEPS):
            if self.time >= end:
                return
            left = (self.next_edge - self.cycles) / self.frequency()
            span = min(end - self.time, 2 * left, tau)
            reached = self.cycles + self.turns(current, span)
            if reached < self.next_edge:
                last = span == end - self.time
                self.move(span, current, reached)
                if last:
                    self.time = end
                continue
            s = brentq(lambda s: self.cycles + self.turns(current, s) - self.next_edge,
                       0.0, span, xtol=EDGE_TOLERANCE)
            self.move(s, current, float(self.next_edge))
            self.edges.append(self.time)
            self.next_edge += 1
        raise ModelError(f"no progress after {MOST_SUBSTEPS} steps at t {self.time * 1e9:.3f} ns")


@dataclass(frozen=True, eq=False)
class Trajectory:
    clks_edges: np.ndarray
    phase: np.ndarray
    vctrl: np.ndarray
    vc1: np.ndarray
    ring_edges: np.ndarray


def simulate(p, v_start, vc1_start, phase_start, cycles):
    """run the loop for a number of reference cycles from a given state

    The first clks edge is at t = 0, where the ring's phase is phase_start; the
    ring ran at its starting frequency before that. On each clks edge the held
    value is read at the ring's fraction of a cycle times the ring period at
    lock, and the pump delivers its charge as a
    constant current over the pulse. The phase returned for each clks edge is
    the edge less the nearest falling crossing, unwrapped along the run."""
    v_start = _number(v_start, "v_start")
    vc1_start = _number(vc1_start, "vc1_start")
    phase_start = _number(phase_start, "phase_start")
    cycles = _count(cycles, "cycles")

    loop = _Loop(p, v_start, vc1_start, phase_start * float(ring_frequency(p, v_start)))
    previous = np.floor(loop.cycles)
    loop.edges.append(-(loop.cycles - previous) / loop.frequency())

    clks, vctrl, vc1 = [], [], []
    for k in range(cycles + 1):
        start = k * p.reference_period
        loop.advance(start, 0.0)
        clks.append(start)
        vctrl.append(loop.vctrl)
        vc1.append(loop.vc1)
        if k == cycles:
            break
        turn = loop.cycles - np.round(loop.cycles)
        delivered = float(charge(p, turn * p.ring_period))
        loop.advance(start + p.pulse_delay, 0.0)
        loop.advance(start + p.pulse_delay + p.pulse_width, delivered / p.pulse_width)

    # one crossing past the last clks edge, so its nearest crossing is known
    for _ in range(64):
        if loop.edges[-1] > clks[-1]:
            break
        loop.advance(loop.time + p.ring_period, 0.0)
    else:
        raise ModelError("the ring made no crossing after the last clks edge")

    ring_edges = np.array(loop.edges)
    clks = np.array(clks)
    phase = -measure.ring_phase(ring_edges, clks, p.ring_period)
    phase = np.unwrap(phase, period=p.ring_period)
    return Trajectory(clks, phase, np.array(vctrl), np.array(vc1), ring_edges)


def settle_cycles(p, step, window=20, drift=1e-12, spare=0.2, most=400):
    """fewest reference cycles after a phase step from lock for which the lock
    test, with drift / (1 + spare), holds at that run length and every longer one"""
    step = _number(step, "step")
    window = _count(window, "window", 10)
    drift = _number(drift, "drift", positive=True)
    spare = _number(spare, "spare", least=0)
    most = _count(most, "most", window)

    vctrl, phase = lock_point(p)
    run = simulate(p, vctrl, vctrl, phase + step, most)
    bound = drift / (1 + spare)
    flags = [measure.locked(run.ring_edges, run.clks_edges[:length + 1], p.n, window, bound)[0]
             for length in range(window, most + 1)]
    if not flags[-1]:
        raise ModelError(f"not locked within {most} reference cycles "
                         f"after a {step * 1e12:g} ps step")
    unlocked = [i for i, flag in enumerate(flags) if not flag]
    return window + (unlocked[-1] + 1 if unlocked else 0)


def _small_signal(p):
    """lock point, phase detector gain (C per second of phase) and ring gain"""
    vctrl, phase = lock_point(p)
    start = p.held_phase_s[0]
    wrapped = start + np.mod(phase - start, p.ring_period)
    slope = float(np.interp(wrapped, p.held_phase_s, np.gradient(p.held_v, p.held_phase_s)))
    return vctrl, phase, p.q_per_v * slope, float(ring_gain(p, vctrl))


def _period_map(p):
    """state (vctrl, vc1, phase) one reference period on, and the state a unit
    charge leaves, both as deviations from lock"""
    vctrl, _, gain, kvco = _small_signal(p)
    f0 = p.n * p.f_ref
    a = np.array([[-1 / (p.r * p.c2), 1 / (p.r * p.c2), 0],
                  [1 / (p.r * p.c1), -1 / (p.r * p.c1), 0],
                  [kvco / f0, 0, 0]])
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = a
    augmented[0, 3] = 1 / p.c2
    pulse = expm(augmented * p.pulse_width)[:3, 3] / p.pulse_width
    after = p.reference_period - p.pulse_delay - p.pulse_width
    return expm(a * p.reference_period), expm(a * after) @ pulse, gain


def linear_step(p, step, cycles):
    """phase deviation from lock at each clks edge after a step, linear discrete loop"""
    step = _number(step, "step")
    cycles = _count(cycles, "cycles")
    transition, kick, gain = _period_map(p)
    state = np.array([0.0, 0.0, step])
    phase = []
    for _ in range(cycles + 1):
        phase.append(state[2])
        state = transition @ state + kick * gain * state[2]
    return np.array(phase)


@dataclass(frozen=True)
class Figures:
    crossover: float
    bandwidth: float
    phase_margin: float
    kpd: float
    kvco: float
    vctrl: float
    phase: float
    sampled: bool


def _first_below(function, level, top):
    grid = np.geomspace(1e3, top, 3000)
    values = np.array([function(f) for f in grid])
    k = np.flatnonzero(values < level)
    if k.size == 0 or k[0] == 0:
        raise ModelError(f"no crossing of {level:.3f} between 1 kHz and {top / 1e6:g} MHz")
    return brentq(lambda f: function(f) - level, grid[k[0] - 1], grid[k[0]], xtol=1e-3)


def loop_gain(p, f, sampled=False):
    """loop gain L at the lock point at frequencies f (Hz), complex

    By default it is the continuous-time approximation: the pump's mean current
    Kpd q_per_v / T_ref per radian into
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))),
    times 2 pi Kvco / s and the sampling delay exp(-s T_ref / 2). With sampled
    set it is the exact discrete loop, L(z) on z = exp(j w T_ref), which holds up
    to half the reference frequency."""
    f = np.asarray(f, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ModelError("loop gain: frequencies must be positive and finite")
    one = _loop_gain(p, sampled)
    values = np.array([one(x) for x in f.ravel()]).reshape(f.shape)
    return values[()] if values.ndim == 0 else values


def _loop_gain(p, sampled):
    """loop gain at one frequency, as a function, with the lock point found once"""
    _, _, gain, kvco = _small_signal(p)
    f0 = p.n * p.f_ref
    period = p.reference_period

    if sampled:
        transition, kick, _ = _period_map(p)

        def one(f):
            z = np.exp(2j * np.pi * f * period)
            return -gain * np.linalg.solve(z * np.eye(3) - transition, kick)[2]
    else:
        series = p.c1 * p.c2 / (p.c1 + p.c2)

        def one(f):
            s = 2j * np.pi * f
            impedance = (1 + s * p.r * p.c1) / (s * (p.c1 + p.c2) * (1 + s * p.r * series))
            return -gain / period * impedance * kvco / (f0 * s) * np.exp(-s * period / 2)
    return one


def output_transfers(p, f, sampled=False):
    """closed-loop transfers to the output phase at frequencies f: reference L / (1 + L),
    which low-passes the reference-side sources, and ring 1 / (1 + L), which high-passes
    the ring's own noise"""
    gain = loop_gain(p, f, sampled)
    return gain / (1 + gain), 1 / (1 + gain)


def linear(p, sampled=False):
    """linearised loop at its lock point

    The figures come from loop_gain, continuous by default and the exact discrete
    loop with sampled set, up to half the reference frequency. The bandwidth is the
    -3 dB frequency of output phase over reference phase, L / (1 + L)."""
    vctrl, phase, gain, kvco = _small_signal(p)
    f0 = p.n * p.f_ref

    gain_at = _loop_gain(p, sampled)
    top = p.f_ref / 2
    crossover = _first_below(lambda f: abs(gain_at(f)), 1.0, top)
    margin = np.mod(np.degrees(np.angle(gain_at(crossover))) + 360, 360) - 180
    bandwidth = _first_below(lambda f: abs(gain_at(f) / (1 + gain_at(f))), 2 ** -0.5, top)
    slope = gain / p.q_per_v
    return Figures(crossover, bandwidth, float(margin), -slope / (2 * np.pi * f0), kvco,
                   vctrl, phase, sampled)


def step_error_pct(model_phase, measured_phase, step):
    """largest difference of two phase trajectories as a percentage of the step"""
    model = _array(model_phase, "model phase", 1)
    measured = _array(measured_phase, "measured phase", 1)
    if model.size != measured.size:
        raise ModelError(f"model phase has {model.size} cycles, measured {measured.size}")
    step = _number(step, "step", nonzero=True)
    return float(100 * np.max(np.abs(model - measured)) / abs(step))
