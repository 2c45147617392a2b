import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "drisa_ctrl.sv"

# preset taps at k/14 of vdd
TAPS = (5, 6, 7, 8, 9)
TAP_DIVISOR = 14
CENTRE = 7
CODES = 32
COUNTER_BITS = 12
GAIN_HELD = 255

NUMBERS = {
    "TRIM_TARGET": "target",
    "WIDTH_ORIGIN_PS": "width_origin_ps",
    "REF_PERIOD_PS": "ref_period_ps",
    "PRESET_STEP_MV": "preset_step_mv",
    "GAIN_SETTLE": "gain_settle",
    "GAIN_WINDOW": "gain_window",
    "DELAY_WINDOW": "delay_window",
    "DELAY_CODE_LOW": "code_low",
    "DELAY_CODE_HIGH": "code_high",
    "ROOT_FRACTION": "root_fraction",
    "OSC_LEAST": "osc_least",
    "OSC_MOST": "osc_most",
    "OSC_SPREAD_LEAST": "osc_spread_least",
    "GAIN_SPAN_LEAST": "gain_span_least",
    "GAIN_MOST": "gain_most",
    "SQUARE_BITS": "square_bits",
}
LOCALPARAM = re.compile(r"^\s*localparam\s+(int|longint|logic\s*\[2:0\])\s+(\w+)\s*=\s*(.*?);\s*(//.*)?$")
INTEGER = re.compile(r"[0-9]+")
TAP_CODE = re.compile(r"3'b([01]{3})")


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Constants:
    """the trim constants of drisa_ctrl, as its localparams give them

    target is in ps GHz/V, width_origin_ps and ref_period_ps in ps,
    preset_step_mv in mV, windows in clks cycles; taps maps each preset tap
    (fourteenths of vdd) to its 3-bit code."""
    target: int
    width_origin_ps: int
    ref_period_ps: int
    preset_step_mv: int
    gain_settle: int
    gain_window: int
    delay_window: int
    code_low: int
    code_high: int
    root_fraction: int
    osc_least: int
    osc_most: int
    osc_spread_least: int
    gain_span_least: int
    gain_most: int
    square_bits: int
    taps: tuple

    def factors(self):
        """(width, origin, top), reduced by their common divisor as the RTL reduces them:
        the code c fits when (2c + 1) width (a - b) R + origin a b R <= top a b"""
        width = self.delay_window * self.ref_period_ps * 10 ** 6
        origin = 2 * (self.code_high - self.code_low) * self.width_origin_ps * 10 ** 6
        top = (self.target * self.preset_step_mv * self.ref_period_ps
               * 2 ** (self.root_fraction + 2) * (self.code_high - self.code_low)
               * self.gain_window)
        common = math.gcd(width, origin, top)
        return width // common, origin // common, top // common

    def code(self, tap):
        return dict(self.taps)[tap]


def localparams(text, source="drisa_ctrl"):
    """the one-line localparams of an RTL text, name to value as written"""
    found = {}
    for line in text.splitlines():
        match = LOCALPARAM.match(line)
        if match:
            name, value = match.group(2), match.group(3).strip()
            if name in found:
                raise TrimError(f"{source}: localparam {name} given twice")
            found[name] = value
    return found


def integers(text, names, source="drisa_ctrl"):
    """the named localparams, each a plain whole number; raises TrimError on a
    missing, repeated or garbled one"""
    found = localparams(text, source)
    values = {}
    for name in names:
        if name not in found:
            raise TrimError(f"{source}: localparam {name} missing")
        if not INTEGER.fullmatch(found[name]):
            raise TrimError(f"{source}: localparam {name} is not a whole number: {found[name]!r}")
        values[name] = int(found[name])
    return values


def parse(text, source="drisa_ctrl"):
    """Constants from the text of drisa_ctrl.sv; raises TrimError on a missing,
    repeated or garbled localparam"""
    found = localparams(text, source)
    values = {NUMBERS[name]: value for name, value in integers(text, NUMBERS, source).items()}
    taps = []
    for tap in TAPS:
        name = f"PRESET_TAP{tap}"
        if name not in found:
            raise TrimError(f"{source}: localparam {name} missing")
        match = TAP_CODE.fullmatch(found[name])
        if not match:
            raise TrimError(f"{source}: localparam {name} is not a 3-bit code: {found[name]!r}")
        taps.append((tap, int(match.group(1), 2)))
    codes = [code for _, code in taps]
    if 0 in codes or len(set(codes)) != len(codes):
        raise TrimError(f"{source}: preset taps need distinct nonzero codes, got {codes}")
    k = Constants(taps=tuple(taps), **values)
    positive = ("target", "ref_period_ps", "preset_step_mv", "gain_window", "delay_window",
                "osc_least", "osc_spread_least", "gain_span_least", "square_bits")
    for field in positive:
        if getattr(k, field) <= 0:
            raise TrimError(f"{source}: {field} must be positive")
    if not 0 <= k.code_low < k.code_high < CODES:
        raise TrimError(f"{source}: delay codes {k.code_low} and {k.code_high} out of order")
    if k.osc_most <= k.osc_least:
        raise TrimError(f"{source}: OSC_MOST must exceed OSC_LEAST")
    return k


def load(path=RTL):
    """Constants from an RTL file, by default rtl/drisa_ctrl.sv"""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TrimError(f"{path}: cannot read ({error.strerror})") from None
    return parse(text, str(path))


def _whole(value):
    return not isinstance(value, bool) and isinstance(value, numbers.Integral)


def _count(value, name):
    if not _whole(value) or not 0 <= value < 2 ** COUNTER_BITS:
        raise TrimError(f"{name} must be a whole count from 0 to {2 ** COUNTER_BITS - 1}, "
                        f"got {value!r}")
    return int(value)


def _n(n):
    if not _whole(n) or not 16 <= n <= 24:
        raise TrimError(f"n must be a whole number from 16 to 24, got {n!r}")
    return int(n)


@dataclass(frozen=True)
class Gain:
    """the gain step's choice: the side and third taps, the triple's centre tap and
    counts (low, middle, high), S^2 (square), the root 2^root_fraction S (None when
    gain_bad), the GAIN register, gain_bad and the outer tap's band_fail"""
    target: int
    side: int
    third: int
    centre: int
    low: int
    middle: int
    high: int
    square: int
    root: object
    gain: int
    gain_bad: bool
    band_fail: bool


def side_tap(c7, n, k):
    """tap counted second: above the centre when the target count lies above C7"""
    return CENTRE + 1 if k.gain_window * n > c7 else CENTRE - 1


def third_tap(c7, cs, side, n, k):
    """the other neighbour when the target count lies nearer C7 than Cs, else the outer tap"""
    target = k.gain_window * n
    if abs(target - c7) < abs(target - cs):
        return 2 * CENTRE - side
    return side + (side - CENTRE)


def gain_step(counts, n, k):
    """the gain step on counts, a mapping from tap to the count of its 64-cycle window;
    only the taps the logic asks for are read"""
    n = _n(n)
    target = k.gain_window * n

    def count(tap):
        try:
            value = counts[tap]
        except (KeyError, IndexError, TypeError):
            raise TrimError(f"no count at tap {tap}") from None
        return _count(value, f"count at tap {tap}")

    c7 = count(CENTRE)
    side = side_tap(c7, n, k)
    cs = count(side)
    third = third_tap(c7, cs, side, n, k)
    c3 = count(third)
    centre = CENTRE if abs(third - side) == 2 else side
    seen = {CENTRE: c7, side: cs, third: c3}
    low, middle, high = seen[centre - 1], seen[centre], seen[centre + 1]

    band_fail = centre != CENTRE and (target > high if side > CENTRE else target < low)
    span = (high - low) % 2 ** COUNTER_BITS
    gain = min(span, GAIN_HELD)
    square = (high - low) ** 2 + 8 * (high - 2 * middle + low) * (target - middle)
    gain_bad = (not low < middle < high or high > k.gain_most or span < k.gain_span_least
                or square <= 0 or square >= 2 ** k.square_bits)
    root = None if gain_bad else math.isqrt(square << (2 * k.root_fraction))
    return Gain(target=target, side=side, third=third, centre=centre, low=low, middle=middle,
                high=high, square=square, root=root, gain=gain, gain_bad=gain_bad,
                band_fail=band_fail)


def osc_bad(a, b, k):
    return (not k.osc_least <= a <= k.osc_most or not k.osc_least <= b <= k.osc_most
            or a < b + k.osc_spread_least)


@dataclass(frozen=True)
class Choice:
    """what drisa_ctrl sets from its counts: the gain step (gain), the oscillator
    counts a and b at the low and high delay codes, the trim code (None when either
    flag is set), trim_fail and band_fail (the outer tap's, not the band search's)"""
    gain: Gain
    a: int
    b: int
    code: object
    trim_fail: bool
    band_fail: bool


def choose(counts, a, b, n, k):
    """the logic's gain step and trim on counts (tap to count), a and b (oscillator
    counts at k.code_low and k.code_high) and n, bit for bit"""
    g = gain_step(counts, n, k)
    a, b = _count(a, "a"), _count(b, "b")
    if g.band_fail:
        return Choice(gain=g, a=a, b=b, code=None, trim_fail=False, band_fail=True)
    if g.gain_bad or osc_bad(a, b, k):
        return Choice(gain=g, a=a, b=b, code=None, trim_fail=True, band_fail=False)
    width, origin, top = k.factors()
    rest = top * a * b - origin * a * b * g.root - width * (a - b) * g.root
    if rest < 0:
        return Choice(gain=g, a=a, b=b, code=None, trim_fail=True, band_fail=False)
    code = rest // (2 * width * (a - b) * g.root)
    if code >= CODES:
        return Choice(gain=g, a=a, b=b, code=None, trim_fail=True, band_fail=False)
    return Choice(gain=g, a=a, b=b, code=code, trim_fail=False, band_fail=False)


def kvco(root, k):
    """the local Kvco (Hz/V) that a root stands for, with the nominal preset step"""
    s = root / 2 ** (k.root_fraction + 1)
    return s / (k.gain_window * k.ref_period_ps * 1e-12 * k.preset_step_mv * 1e-3)


def width_s(code, a, b, k):
    """the logic's model of the pulse width at a code (s), w_step code + W0"""
    step = k.delay_window * k.ref_period_ps * (a - b) / (a * b * (k.code_high - k.code_low))
    return (step * code + k.width_origin_ps) * 1e-12


def tap_voltages(vdd):
    return {tap: tap / TAP_DIVISOR * vdd for tap in TAPS}


def window_count(frequency, f_ref, window, phase=0.0):
    """ring edges counted in a window of clks cycles, the ring phase cycles (0 to 1)
    past an edge as the window opens"""
    if not 0 <= phase < 1:
        raise TrimError(f"window phase must lie in [0, 1), got {phase!r}")
    if not frequency > 0 or not f_ref > 0 or not math.isfinite(frequency):
        raise TrimError(f"frequencies must be positive and finite, got {frequency!r}, {f_ref!r}")
    return math.floor(phase + window * frequency / f_ref)


def on_ring(ring_hz, osc_hz, n, f_ref, k, phase=0.0):
    """what the logic would choose on a ring running at ring_hz[tap] Hz at each preset
    tap and a pulser oscillator at osc_hz[code] Hz, every window starting phase
    cycles before an edge"""
    counts = {}
    for tap in TAPS:
        if tap in ring_hz:
            counts[tap] = window_count(ring_hz[tap], f_ref, k.gain_window, phase)
    a = window_count(osc_hz[k.code_low], f_ref, k.delay_window, phase)
    b = window_count(osc_hz[k.code_high], f_ref, k.delay_window, phase)
    return choose(counts, a, b, n, k)
