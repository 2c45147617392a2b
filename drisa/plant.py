import heapq
import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from drisa import model

BANDS = 16
CODES = 32
LEVELS = 7
CORNERS = ("tt", "ss", "ff")
# plants of the crossings, which only the logic bench's calibration at the crossings reads
CROSSINGS = ("slow_cold", "slow_cold_high", "ss_passives_low", "fast_hot", "fast_hot_low", "ff_passives_high")
FIELDS = ("generated_by", "corner", "vdd", "f_ref", "levels", "band_table", "preset_v",
          "held_fraction", "held_v", "pump_gm", "pump_offset_a", "pulse_delay_s", "pulse_width_s",
          "osc_hz", "r", "c1", "c2", "fll_current_a", "dead_zone_s", "slip_threshold_v")
# preset code s2 s1 s0 to its level in preset_v, 5/14 to 9/14 of vdd; other codes release
PRESET_LEVELS = {1: 0, 2: 1, 3: 2, 4: 3, 5: 4}
PRESET_MID = 3
CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"
OUTPUTS = ("n", "band", "trim", "preset", "fll_en", "dz_en", "sspd_en", "osc", "cnt_gate",
           "cnt_sel", "cnt_clr", "slip_clr", "oe", "bias_en", "div_rstn")
COUNTER_BITS = 12
# the divider's first edge comes two divide-by-2 cycles after its reset is released
DIVIDER_START = 4
LOCK_WINDOW = 16
LOCK_DRIFT = 1e-12
EDGE_TOLERANCE = 1e-17
# of a reference period, far beyond a real clock's, so that jitter given in ps is refused
MOST_JITTER = 0.1
# the slip detector compares each held difference with its own average, which moves by a
# 37th of the difference a hold (slipdet bench settle_cycles at tt, cs with its switches'
# junctions against ca)
SLIP_AVERAGE_CYCLES = 37
# Each pulse under slip_clr seeds the average a share of the way to the held difference,
# as (pulse width in s, share) points read linearly in the width and held beyond the ends.
# The slipdet clear bench at tt measured 7% at code 4 (94.7 ps) and 16% at code 10
# (178.4 ps), an average started 100 mV off ending 93.3 and 84.3 mV off; ss, ff and the
# crossings are not measured, and tt's shares stand in for them.
SEED_SHARE = {corner: ((94.7e-12, 0.067), (178.4e-12, 0.157)) for corner in CORNERS + CROSSINGS}
# the average before the first clear, with every averaging node at 0 V from power-up
START_AVERAGE = 0.0
# the plant's state between two clks cycles
STATE_NUMBERS = ("time", "nominal", "vctrl", "vc1", "phase", "osc_phase", "next_divide",
                 "pulse_start", "pump", "held_average")
STATE_COUNTS = ("count", "slips", "band", "pfd", "pulse_id", "helper", "sequence", "helper_passed")
STATE_FLAGS = ("osc_running", "slip", "divider_running", "reference_high", "pulse_delayed")
STATE_LISTS = ("phases", "edges", "pulses")
STATE = STATE_NUMBERS + STATE_COUNTS + STATE_FLAGS + STATE_LISTS + (
    "outputs", "events", "held", "helper_id")
EVENTS = ("pump_on", "pump_off", "strobe", "dead_zone", "helper_off", "glitch")


class PlantError(ValueError):
    pass


def case_file(corner):
    """the committed plant file of a corner in tests/cases, or the one in the folder
    that DRISA_PLANTS names when it is set"""
    folder = os.environ.get("DRISA_PLANTS")
    return (Path(folder) if folder else CASES) / f"plant_{corner}.json"


class RingCurve:
    """a band's ring frequency (Hz) against vctrl (V): the natural cubic spline through the
    levels, as drisa.modelbench.ring_curve takes it, extended linearly beyond them with
    the end slopes"""

    def __init__(self, levels, row):
        self.levels = np.asarray(levels, dtype=float)
        self.spline = CubicSpline(self.levels, np.asarray(row, dtype=float), bc_type="natural")
        self.ends = (float(self.levels[0]), float(self.levels[-1]))
        self.values = (float(row[0]), float(row[-1]))
        self.slopes = tuple(float(self.spline(v, 1)) for v in self.ends)

    def __call__(self, v, nu=0):
        v = np.asarray(v, dtype=float)
        inside = self.spline(np.clip(v, *self.ends), nu)
        below, above = v < self.ends[0], v > self.ends[1]
        if nu == 0:
            low = self.values[0] + self.slopes[0] * (v - self.ends[0])
            high = self.values[1] + self.slopes[1] * (v - self.ends[1])
        elif nu == 1:
            low, high = self.slopes[0], self.slopes[1]
        else:
            low = high = 0.0
        return np.where(below, low, np.where(above, high, inside))

    def least_slope(self):
        """the least slope anywhere, the spline's from its pieces' derivatives"""
        c = self.spline.c
        widths = np.diff(self.levels)
        slopes = [c[2], 3 * c[0] * widths ** 2 + 2 * c[1] * widths + c[2]]
        with np.errstate(divide="ignore", invalid="ignore"):
            vertex = -c[1] / (3 * c[0])
        inner = np.isfinite(vertex) & (vertex > 0) & (vertex < widths)
        vertex = np.where(inner, vertex, 0.0)
        at_vertex = 3 * c[0] * vertex ** 2 + 2 * c[1] * vertex + c[2]
        slopes.append(np.where(inner, at_vertex, np.inf))
        return float(min(np.min(s) for s in slopes))

    def solve(self, frequency):
        """vctrl at which the curve meets frequency; it rises everywhere"""
        if frequency <= self.values[0]:
            return self.ends[0] + (frequency - self.values[0]) / self.slopes[0]
        if frequency >= self.values[1]:
            return self.ends[1] + (frequency - self.values[1]) / self.slopes[1]
        return brentq(lambda v: float(self.spline(v)) - frequency, *self.ends, xtol=1e-15)


def _number(data, name, positive=False, least=None):
    value = data[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlantError(f"{name}: not a finite number ({value!r})")
    value = float(value)
    if positive and value <= 0:
        raise PlantError(f"{name}: must be positive, got {value:g}")
    if least is not None and value < least:
        raise PlantError(f"{name}: must be at least {least:g}, got {value:g}")
    return value


def _table(data, name, shape, positive=False):
    value = data[name]
    flat = np.asarray(value, dtype=object).ravel() if isinstance(value, list) else None
    if flat is None or any(isinstance(x, bool) or not isinstance(x, (int, float)) for x in flat):
        raise PlantError(f"{name}: not a list of numbers")
    table = np.asarray(value, dtype=float)
    if shape is not None and table.shape != shape:
        raise PlantError(f"{name}: shape {table.shape}, expected {shape}")
    if not np.all(np.isfinite(table)):
        raise PlantError(f"{name}: holds non-finite values")
    if positive and np.any(table <= 0):
        raise PlantError(f"{name}: values must be positive")
    table.flags.writeable = False
    return table


@dataclass(frozen=True, eq=False)
class Params:
    generated_by: str
    corner: str
    vdd: float
    f_ref: float
    levels: np.ndarray
    band_table: np.ndarray
    preset_v: np.ndarray
    held_fraction: np.ndarray
    held_v: np.ndarray
    pump_gm: float
    pump_offset_a: float
    pulse_delay_s: float
    pulse_width_s: np.ndarray
    osc_hz: np.ndarray
    r: float
    c1: float
    c2: float
    fll_current_a: float
    dead_zone_s: float
    slip_threshold_v: float
    curves: tuple = field(init=False, repr=False)

    def __post_init__(self):
        curves = tuple(RingCurve(self.levels, row) for row in self.band_table)
        object.__setattr__(self, "curves", curves)


def parse(data):
    """plant parameters from a dictionary, every field checked"""
    if not isinstance(data, dict):
        raise PlantError("plant parameters must be a JSON object")
    missing = [f for f in FIELDS if f not in data]
    extra = sorted(set(data) - set(FIELDS))
    if missing:
        raise PlantError(f"missing field: {', '.join(missing)}")
    if extra:
        raise PlantError(f"unknown field: {', '.join(extra)}")

    if not isinstance(data["generated_by"], str) or not data["generated_by"].strip():
        raise PlantError("generated_by: must name the command that wrote the file")
    if data["corner"] not in CORNERS + CROSSINGS:
        raise PlantError(f"corner: must be one of {', '.join(CORNERS + CROSSINGS)}, "
                         f"got {data['corner']!r}")

    values = dict(generated_by=data["generated_by"], corner=data["corner"])
    for name in ("vdd", "f_ref", "pump_gm", "r", "c1", "c2", "fll_current_a", "dead_zone_s",
                 "slip_threshold_v"):
        values[name] = _number(data, name, positive=True)
    values["pump_offset_a"] = _number(data, "pump_offset_a")
    values["pulse_delay_s"] = _number(data, "pulse_delay_s", least=0)

    values["levels"] = _table(data, "levels", (LEVELS,), positive=True)
    values["band_table"] = _table(data, "band_table", (BANDS, LEVELS), positive=True)
    values["preset_v"] = _table(data, "preset_v", (len(PRESET_LEVELS),), positive=True)
    values["pulse_width_s"] = _table(data, "pulse_width_s", (CODES,), positive=True)
    values["osc_hz"] = _table(data, "osc_hz", (CODES,), positive=True)
    fraction = _table(data, "held_fraction", None)
    held = _table(data, "held_v", None)
    if fraction.ndim != 1 or fraction.size < 4:
        raise PlantError("held_fraction: need a list of at least 4 values")
    if held.shape != fraction.shape:
        raise PlantError(f"held_v has {held.size} values, held_fraction {fraction.size}")
    if np.any(np.diff(fraction) <= 0):
        raise PlantError("held_fraction: fractions do not increase")
    if fraction[-1] - fraction[0] < 1 - 1e-9:
        raise PlantError("held_fraction: spans less than one ring period")
    values["held_fraction"], values["held_v"] = fraction, held

    levels, vdd = values["levels"], values["vdd"]
    if np.any(np.diff(levels) <= 0) or levels[-1] >= vdd:
        raise PlantError("levels: voltages must rise and stay below vdd")
    preset = values["preset_v"]
    if np.any(np.diff(preset) <= 0):
        raise PlantError("preset_v: levels must rise from 5/14 to 9/14 of vdd")
    if preset[0] < levels[0] or preset[-1] > levels[-1]:
        raise PlantError("preset_v: the preset's levels must lie inside the band table's levels")
    for band, row in enumerate(values["band_table"]):
        least = RingCurve(levels, row).least_slope()
        if least <= 0:
            raise PlantError(f"band_table: band {band} does not rise over 0 V to vdd "
                             f"(least slope {least / 1e9:.3g} GHz/V)")
    middle = [RingCurve(levels, row)(preset[PRESET_LEVELS[PRESET_MID]])
              for row in values["band_table"]]
    if np.any(np.diff(middle) <= 0):
        raise PlantError("band_table: the ring frequency at vmid must rise with the band code")
    if values["pulse_delay_s"] + values["pulse_width_s"].max() >= 1 / values["f_ref"]:
        raise PlantError("pulse_delay_s + pulse_width_s must end inside the reference period")
    return Params(**values)


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PlantError(f"{path}: cannot read ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise PlantError(f"{path}: not JSON ({error})") from None
    try:
        return parse(data)
    except PlantError as error:
        raise PlantError(f"{path}: {error}") from None


def replace(params, **changes):
    """params with some fields changed, checked again as a file would be"""
    data = {name: getattr(params, name) for name in FIELDS}
    data.update(changes)
    return parse({name: value.tolist() if isinstance(value, np.ndarray) else value
                  for name, value in data.items()})


def seed_share(corner, width, shares=None):
    """share of the way to the held difference that one pulse of width (s) under
    slip_clr takes the slip detector's average"""
    points = (shares or SEED_SHARE)[corner]
    widths = np.array([w for w, _ in points])
    values = np.array([v for _, v in points])
    if np.any(np.diff(widths) <= 0) or np.any(values <= 0) or np.any(values > 1):
        raise PlantError(f"seed shares of {corner}: widths must rise and shares lie in (0, 1]")
    return float(np.interp(width, widths, values))


def clear_cycles(rtl):
    """SLIP_CLEAR_CYCLES of drisa_ctrl, the clks cycles that slip_clr lasts, and whether
    the RTL gives it; the logic held slip_clr one cycle before it had the localparam"""
    from drisa import trim
    text = Path(rtl).read_text()
    if "SLIP_CLEAR_CYCLES" not in trim.localparams(text, str(rtl)):
        if "SLIP_CLEAR_CYCLES" in text:
            raise PlantError(f"{rtl}: SLIP_CLEAR_CYCLES is not a one-line localparam")
        return 1, False
    cycles = trim.integers(text, ("SLIP_CLEAR_CYCLES",), str(rtl))["SLIP_CLEAR_CYCLES"]
    if cycles < 1:
        raise PlantError(f"{rtl}: SLIP_CLEAR_CYCLES must be 1 or more, got {cycles}")
    return cycles, True


def lock_voltage(params, n, band):
    """vctrl at which the band's ring runs at n f_ref"""
    return float(params.curves[band].solve(n * params.f_ref))


def local_poly(curve, v):
    """quadratic with the curve's value, slope and curvature at v"""
    value, slope, bend = float(curve(v)), float(curve(v, 1)), float(curve(v, 2)) / 2
    return np.array([bend, slope - 2 * bend * v, value - slope * v + bend * v * v])


def model_params(params, n, band, trim):
    """drisa.model parameters of the sampling loop at one band and trim, the ring as the
    band's local quadratic at the lock voltage"""
    period = 1 / (n * params.f_ref)
    width = float(params.pulse_width_s[trim])
    ring = local_poly(params.curves[band], lock_voltage(params, n, band))
    return model.Params(f_ref=params.f_ref, n=n, ring_poly=ring,
                        held_phase_s=params.held_fraction * period, held_v=params.held_v,
                        q_per_v=params.pump_gm * width, q_offset=params.pump_offset_a * width,
                        pulse_delay=params.pulse_delay_s, pulse_width=width, r=params.r,
                        c1=params.c1, c2=params.c2)


def _outputs(outputs):
    """the logic's outputs, checked, as whole numbers"""
    if not isinstance(outputs, dict):
        raise PlantError("logic outputs must be a dictionary")
    missing = [name for name in OUTPUTS if name not in outputs]
    if missing:
        raise PlantError(f"missing logic outputs: {', '.join(missing)}")
    values = {}
    for name in OUTPUTS:
        value = outputs[name]
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
            raise PlantError(f"logic output {name} is not a known value: {value!r}")
        values[name] = int(value)
    if values["band"] >= BANDS or values["trim"] >= CODES or values["preset"] > 7:
        raise PlantError(f"logic outputs out of range: {values}")
    return values


def _state_number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlantError(f"plant state: {name} holds {value!r}, not a finite number")
    return float(value)


class Plant:
    """the analog loop seen by drisa_ctrl, stepped once a clks cycle

    step() takes the logic's outputs as they stand after one rising clks edge,
    runs the loop to the next edge and returns cnt and slip for that edge. The
    ring's phase is counted in cycles with whole numbers at the falling
    crossings of p3 - n3. offset places the divider's edge, at the sampling
    lock point, that many ring periods after the reference's.

    slips counts the slip flag's settings by the strobe or the dead zone, held
    is the held difference sampled at the last clks edge (None with sspd_en
    low), held_average the slip detector's slow average of it, and pulses holds
    each PFD pulse's width, positive for up."""

    def __init__(self, params, n, offset=0.0):
        if not isinstance(params, Params):
            raise PlantError("params must come from drisa.plant.load or parse")
        if isinstance(n, bool) or int(n) != n or not 16 <= n <= 24:
            raise PlantError(f"n must be a whole number from 16 to 24, got {n!r}")
        if not math.isfinite(offset):
            raise PlantError(f"offset must be finite, got {offset!r}")
        self.params = params
        self.n = int(n)
        self.offset = float(offset)
        self.filter = SimpleNamespace(r=params.r, c1=params.c1, c2=params.c2)
        self.reference_period = 1 / params.f_ref
        lock = model.lock_phase(model_params(params, self.n, 0, 0))
        self.lock_fraction = lock * self.n * params.f_ref

        self.time = 0.0
        self.nominal = 0.0
        self.vctrl = 0.0
        self.vc1 = 0.0
        self.phase = 0.0
        self.osc_phase = 0.0
        self.osc_running = False
        self.count = 0
        self.slip = False
        self.slips = 0
        self.band = 0
        self.outputs = {name: 0 for name in OUTPUTS}

        self.divider_running = False
        self.next_divide = 0.0
        self.reference_high = False
        self.pfd = 0
        self.pulse_id = 0
        self.pulse_delayed = False
        self.pulse_start = 0.0
        self.helper = 0
        self.helper_id = None
        self.pump = 0.0
        self.events = []
        self.sequence = 0
        self.helper_passed = 0

        self.held = None
        self.held_average = START_AVERAGE
        self.phases = []
        self.edges = []
        self.pulses = []

    # ring and filter

    def frequency(self, vctrl=None):
        v = self.vctrl if vctrl is None else vctrl
        return np.maximum(self.params.curves[self.band](v), 0.0)

    def _held_level(self):
        level = PRESET_LEVELS.get(self.outputs["preset"])
        return None if level is None else float(self.params.preset_v[level])

    def _segment(self, s, current):
        """ring cycles, vctrl and vc1 after s seconds at a constant pump current"""
        level = self._held_level()
        if level is not None:
            return float(self.frequency(level)) * s, level, level
        times = np.append(s / 2 * (model.NODES + 1), s)
        vctrl, vc1 = model.filter_state(self.filter, self.vctrl, self.vc1, current, times)
        turns = s / 2 * float(np.dot(model.WEIGHTS, self.frequency(vctrl[:-1])))
        return turns, float(vctrl[-1]), float(vc1[-1])

    def _current(self):
        helper = self.helper * self.params.fll_current_a if self.outputs["fll_en"] else 0.0
        return self.pump + helper

    def _move(self, s, current, segment=None):
        turns, vctrl, vc1 = self._segment(s, current) if segment is None else segment
        self.vctrl, self.vc1 = vctrl, vc1
        self._count(s, turns)
        self.phase += turns
        self.time += s

    def _count(self, s, turns):
        if self.outputs["cnt_clr"]:
            self.count = 0
            return
        if self.osc_running:
            before = self.osc_phase
            self.osc_phase += float(self.params.osc_hz[self.outputs["trim"]]) * s
            if self.outputs["cnt_gate"] and self.outputs["cnt_sel"]:
                self.count += math.floor(self.osc_phase) - math.floor(before)
        if self.outputs["cnt_gate"] and not self.outputs["cnt_sel"]:
            self.count += math.floor(self.phase + turns) - math.floor(self.phase)

    # events inside a cycle

    def _schedule(self, time, kind, data=None):
        self.sequence += 1
        heapq.heappush(self.events, (time, self.sequence, kind, data))

    def _pfd_edge(self, reference):
        """tri-state PFD: +1 up (reference first), -1 down (divider first)"""
        sign = 1 if reference else -1
        if self.pfd == -sign:
            self._pulse_end()
        elif self.pfd == 0:
            self.pfd = sign
            self.pulse_start = self.time
            self.pulse_id += 1
            self.pulse_delayed = bool(self.outputs["dz_en"])
            if self.pulse_delayed:
                self._schedule(self.time + self.params.dead_zone_s, "dead_zone", self.pulse_id)
            else:
                self._helper_on(self.pulse_id, sign)

    def _pulse_end(self):
        if self.pulse_delayed:
            # the dead zone passes a delayed copy, so a pulse that has passed ends late
            self._schedule(self.time + self.params.dead_zone_s, "helper_off", self.pulse_id)
        elif self.helper_id == self.pulse_id:
            self.helper = 0
        self.pulses.append(self.pfd * (self.time - self.pulse_start))
        self.pfd = 0

    def _helper_on(self, pulse, sign):
        self.helper = sign
        self.helper_id = pulse

    def _event(self, kind, data):
        if kind == "pump_on":
            self.pump = data
        elif kind == "pump_off":
            self.pump = 0.0
        elif kind == "strobe":
            if data and not self.outputs["slip_clr"]:
                self.slip = True
                self.slips += 1
        elif kind == "dead_zone":
            if self.pfd != 0 and self.pulse_id == data:
                self._helper_on(data, self.pfd)
                self.helper_passed += 1
                if not self.outputs["slip_clr"]:
                    self.slip = True
                    self.slips += 1
        elif kind == "helper_off":
            if self.helper_id == data:
                self.helper = 0
        elif kind == "glitch":
            self.kick(data)
        else:
            raise PlantError(f"unknown event {kind}")

    def _crossing(self, needed, most, current):
        """time in (0, most] at which the ring has turned by needed cycles"""
        x = min(needed / max(float(self.frequency()), 1.0), most)
        for _ in range(8):
            turns, vctrl, _ = self._segment(x, current)
            step = (turns - needed) / max(float(self.frequency(vctrl)), 1.0)
            x = min(max(x - step, 0.0), most)
            if abs(step) < EDGE_TOLERANCE:
                return x
        return brentq(lambda t: self._segment(t, current)[0] - needed, 0.0, most,
                      xtol=EDGE_TOLERANCE)

    def _run_to(self, end):
        for _ in range(10_000):
            if self.time >= end:
                return
            upcoming = self.events[0][0] if self.events else math.inf
            stop = min(upcoming, end)
            current = self._current()
            if stop > self.time:
                s = stop - self.time
                segment = self._segment(s, current)
                if self.divider_running and self.phase + segment[0] >= self.next_divide:
                    at = self._crossing(self.next_divide - self.phase, s, current)
                    self._move(at, current)
                    self.phase = max(self.phase, self.next_divide)
                    self.next_divide += 2 * max(self.outputs["n"], 1)
                    self._pfd_edge(reference=False)
                    continue
                self._move(s, current, segment)
            self.time = stop
            while self.events and self.events[0][0] <= self.time:
                _, _, kind, data = heapq.heappop(self.events)
                self._event(kind, data)
        raise PlantError(f"no progress at {self.time * 1e9:.3f} ns")

    # one clks cycle

    def step(self, outputs, jitter=0.0, noise=0.0, kick=None):
        """run one clks cycle with the logic's outputs; returns (cnt, slip)

        jitter (s) moves the clks edge that ends the cycle from its nominal
        time, a whole number of reference periods from the start. noise (V) is
        added to this cycle's held difference. kick, as (time after the clks
        edge in s, charge in C), puts a charge onto vctrl inside the cycle."""
        values = _outputs(outputs)
        if isinstance(jitter, bool) or not isinstance(jitter, (int, float)) \
                or not abs(jitter) <= MOST_JITTER * self.reference_period:
            raise PlantError(f"jitter must be a number within {MOST_JITTER:g} of the "
                             f"reference period, got {jitter!r}")
        if isinstance(noise, bool) or not isinstance(noise, (int, float)) or not math.isfinite(noise):
            raise PlantError(f"held noise must be a finite number of volts, got {noise!r}")
        if kick is not None:
            if (not isinstance(kick, (tuple, list)) or len(kick) != 2
                    or not all(isinstance(x, (int, float)) and not isinstance(x, bool)
                               and math.isfinite(x) for x in kick)
                    or not 0 <= kick[0] < self.reference_period):
                raise PlantError(f"kick must be (time inside the reference period, charge), "
                                 f"got {kick!r}")

        previous = self.outputs
        self.outputs = values
        self.band = values["band"]
        edge = self.time
        self.phases.append(self.phase)
        self.edges.append(edge)
        self.held = None

        if values["slip_clr"]:
            self.slip = False
        level = self._held_level()
        if level is not None:
            self.vctrl = self.vc1 = level
        if values["osc"] and not previous["osc"]:
            self.osc_phase = 0.0
        self.osc_running = bool(values["osc"])

        if not values["div_rstn"]:
            self.divider_running = False
            self.reference_high = False
            self.pfd = 0
            self.helper = 0
            self.helper_id = None
            self.events = [e for e in self.events if e[2] not in ("dead_zone", "helper_off")]
            heapq.heapify(self.events)
        elif not self.divider_running:
            self.divider_running = True
            start = math.floor(self.phase) + DIVIDER_START
            self.next_divide = start + (self.lock_fraction + self.offset) % 1.0
        else:
            self.reference_high = not self.reference_high
            if self.reference_high:
                self._pfd_edge(reference=True)

        if values["sspd_en"]:
            fraction = self.phase - round(self.phase)
            held = float(model.held(self._held_table(), fraction / (self.n * self.params.f_ref)))
            held += float(noise)
            self.held = held
            current = self.params.pump_gm * held + self.params.pump_offset_a
            start = edge + self.params.pulse_delay_s
            stop = start + float(self.params.pulse_width_s[values["trim"]])
            self._schedule(start, "pump_on", current)
            self._schedule(stop, "pump_off")
            self._schedule(stop, "strobe",
                           abs(held - self.held_average) > self.params.slip_threshold_v)
            if values["slip_clr"]:
                share = seed_share(self.params.corner, float(self.params.pulse_width_s[values["trim"]]))
                self.held_average += share * (held - self.held_average)
            else:
                self.held_average += (held - self.held_average) / SLIP_AVERAGE_CYCLES
        if kick is not None:
            self._schedule(edge + float(kick[0]), "glitch", float(kick[1]))

        self.nominal += self.reference_period
        self._run_to(self.nominal + float(jitter))
        return self.count % (1 << COUNTER_BITS), self.slip

    def _held_table(self):
        period = 1 / (self.n * self.params.f_ref)
        return SimpleNamespace(held_phase_s=self.params.held_fraction * period,
                               held_v=self.params.held_v, ring_period=period)

    # saved state

    def state(self):
        """the loop's state between two clks cycles, as JSON values"""
        out = {name: getattr(self, name) for name in STATE}
        out["outputs"] = dict(self.outputs)
        out["events"] = [list(event) for event in sorted(self.events)]
        for name in STATE_LISTS:
            out[name] = list(out[name])
        return dict(out, n=self.n, offset=self.offset, corner=self.params.corner)

    @classmethod
    def resume(cls, params, state):
        """a plant that goes on from a state() of one on the same parameters"""
        if not isinstance(state, dict):
            raise PlantError("plant state must be a JSON object")
        fields = set(STATE) | {"n", "offset", "corner"}
        missing = sorted(fields - set(state))
        extra = sorted(set(state) - fields)
        if missing or extra:
            raise PlantError(f"plant state: missing {', '.join(missing) or 'nothing'}, "
                             f"unknown {', '.join(extra) or 'nothing'}")
        if not isinstance(params, Params) or state["corner"] != params.corner:
            raise PlantError(f"plant state of corner {state['corner']!r} on other parameters")
        loop = cls(params, state["n"], state["offset"])
        for name in STATE_NUMBERS:
            setattr(loop, name, _state_number(name, state[name]))
        kinds = [(name, int) for name in STATE_COUNTS] + [(name, bool) for name in STATE_FLAGS]
        for name, kind in kinds:
            if type(state[name]) is not kind:
                raise PlantError(f"plant state: {name} is not a {kind.__name__}: {state[name]!r}")
            setattr(loop, name, state[name])
        for name in STATE_LISTS:
            if not isinstance(state[name], list):
                raise PlantError(f"plant state: {name} is not a list")
            setattr(loop, name, [_state_number(name, x) for x in state[name]])
        if state["held"] is not None:
            loop.held = _state_number("held", state["held"])
        if state["helper_id"] is not None and type(state["helper_id"]) is not int:
            raise PlantError(f"plant state: helper_id is not a whole number or null: "
                             f"{state['helper_id']!r}")
        loop.helper_id = state["helper_id"]
        loop.outputs = _outputs(state["outputs"])
        if not isinstance(state["events"], list):
            raise PlantError("plant state: events is not a list")
        for event in state["events"]:
            if not isinstance(event, list) or len(event) != 4 or event[2] not in EVENTS:
                raise PlantError(f"plant state: unknown event {event!r}")
            loop.events.append((_state_number("events", event[0]), event[1], event[2], event[3]))
        heapq.heapify(loop.events)
        return loop

    # for the bench

    def kick(self, charge):
        """charge (C) put straight onto vctrl, as a glitch into the filter's C2"""
        self.vctrl += charge / self.params.c2

    def ring_frequency(self):
        return float(self.frequency())

    def phase_error_ps(self):
        """last clks edge less the ring's nearest falling crossing, less the lock phase"""
        if not self.phases:
            raise PlantError("no clks edge yet")
        fraction = self.phases[-1] - round(self.phases[-1])
        drift = (fraction - self.lock_fraction + 0.5) % 1.0 - 0.5
        return drift / (self.n * self.params.f_ref) * 1e12

    def true_lock(self, window=LOCK_WINDOW, drift=LOCK_DRIFT):
        """exactly n ring cycles in each of the last window reference cycles, and a
        sampling phase that moves by less than drift over them, as (flag, details)"""
        if len(self.phases) < window + 1:
            return False, {"reason": f"{len(self.phases)} clks edges, need {window + 1}"}
        phases = np.array(self.phases[-(window + 1):])
        # edges counted half a period from the lock point, where no edge sits near a clks edge
        counts = np.diff(np.floor(phases - self.lock_fraction + 0.5)).astype(int)
        period = 1 / (self.n * self.params.f_ref)
        fraction = np.unwrap((phases - np.round(phases)) * 2 * np.pi) / (2 * np.pi) * period
        moved = abs(float(np.mean(fraction[-5:]) - np.mean(fraction[:5])))
        flag = bool(np.all(counts == self.n) and moved < drift)
        return flag, {"counts": counts.tolist(), "drift_ps": moved * 1e12}
