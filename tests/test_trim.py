import ast
import dataclasses
from pathlib import Path

import numpy as np
import pytest

from drisa import trim

ROOT = Path(__file__).resolve().parents[1]
LOOPBENCH = ROOT / "drisa" / "loopbench.py"
OWN_CONSTANTS = ("TRIM_STEP", "TRIM_UNITS", "BAND_TYPICAL")


@pytest.fixture(scope="module")
def k():
    # the hand-worked cases take a target of 370 ps GHz/V and an origin of 46 ps
    return dataclasses.replace(trim.load(), target=370, width_origin_ps=46)


def test_constants_of_the_rtl():
    k = trim.load()
    assert (k.target, k.width_origin_ps, k.ref_period_ps, k.preset_step_mv) == (420, 42, 4000, 50)
    assert (k.gain_settle, k.gain_window, k.delay_window) == (16, 64, 32)
    assert (k.code_low, k.code_high, k.root_fraction) == (8, 24, 2)
    assert dict(k.taps) == {5: 0b001, 6: 0b010, 7: 0b011, 8: 0b100, 9: 0b101}


def test_factors_reduced(k):
    # 32 x 4000 ps x 1e6, 2 x 16 x 46 ps x 1e6 and 370 x 50 x 4000 x 16 x 16 x 64 over 64e6
    assert k.factors() == (2000, 23, 18944)


def test_hand_worked_case(k):
    # N = 20, target 1280: C7 1270 lies below it, C8 1310 is further, so (6, 7, 8)
    counts = {6: 1232, 7: 1270, 8: 1310}
    choice = trim.choose(counts, 400, 250, 20, k)
    g = choice.gain
    assert (g.side, g.third, g.centre) == (8, 6, 7)
    assert (g.low, g.middle, g.high, g.gain) == (1232, 1270, 1310, 78)
    # 78^2 + 8 x 2 x 10
    assert g.square == 6244
    # floor(sqrt(16 x 6244)) = 316, s = 39.5 counts a 50 mV step
    assert g.root == 316
    assert trim.kvco(g.root, k) == pytest.approx(39.5 / (64 * 4e-9 * 0.05), rel=1e-12, abs=0)
    # w_step = 32 x 4 ns x 150 / (400 x 250 x 16) = 12 ps
    assert trim.width_s(0, 400, 250, k) == pytest.approx(46e-12, rel=1e-12, abs=0)
    assert trim.width_s(5, 400, 250, k) == pytest.approx(106e-12, rel=1e-12, abs=0)
    # (12 (c + 1/2) + 46) x 3.086 <= 370 holds to c = 5.66
    assert choice.code == 5 and not choice.trim_fail and not choice.band_fail
    kvco = trim.kvco(g.root, k)
    for code, fits in ((5, True), (6, False)):
        product = (trim.width_s(code + 0.5, 400, 250, k) * 1e12) * kvco / 1e9
        assert (product <= k.target) is fits


@pytest.mark.parametrize("counts, n, side, third, centre", [
    ({6: 1232, 7: 1270, 8: 1310}, 20, 8, 6, 7),
    ({7: 1250, 8: 1290, 9: 1330}, 20, 8, 9, 8),
    ({6: 1250, 7: 1290, 8: 1330}, 20, 6, 8, 7),
    ({5: 1230, 6: 1270, 7: 1310}, 20, 6, 5, 6),
])
def test_both_sides_and_centres(k, counts, n, side, third, centre):
    g = trim.gain_step(counts, n, k)
    assert (g.side, g.third, g.centre) == (side, third, centre)
    assert (g.low, g.middle, g.high) == tuple(counts[t] for t in (centre - 1, centre, centre + 1))
    assert not g.gain_bad and not g.band_fail


def test_target_on_the_centre_tap_looks_down(k):
    g = trim.gain_step({6: 1230, 7: 1280, 8: 1330}, 20, k)
    assert (g.side, g.centre) == (6, 7)


def test_tie_goes_to_the_outer_tap(k):
    # the target 1280 lies 20 counts from C7 and from C8
    g = trim.gain_step({7: 1260, 8: 1300, 9: 1338}, 20, k)
    assert (g.side, g.third, g.centre) == (8, 9, 8)


@pytest.mark.parametrize("counts, n, refused", [
    ({5: 1025, 6: 1050, 7: 1080}, 16, True),
    ({5: 1024, 6: 1050, 7: 1080}, 16, False),
    ({7: 1450, 8: 1500, 9: 1535}, 24, True),
    ({7: 1450, 8: 1500, 9: 1536}, 24, False),
])
def test_band_end_refusal(k, counts, n, refused):
    choice = trim.choose(counts, 288, 191, n, k)
    assert choice.band_fail is refused
    assert choice.gain.centre != trim.CENTRE
    if refused:
        assert choice.code is None and not choice.trim_fail


def test_gain_register_held_and_wrapped(k):
    g = trim.gain_step({6: 1000, 7: 1280, 8: 1600}, 20, k)
    assert g.gain == 255 and g.high - g.low == 600
    # a falling triple reads as the 12-bit difference, held
    g = trim.gain_step({6: 1300, 7: 1279, 8: 1290}, 20, k)
    assert g.gain == 255 and g.gain_bad


@pytest.mark.parametrize("counts, n", [
    ({6: 1250, 7: 1270, 8: 1265}, 20),
    ({5: 1270, 6: 1274, 7: 1278, 8: 1282, 9: 1286}, 20),
    ({6: 1450, 7: 1500, 8: 2048}, 24),
    ({7: 1064, 8: 1082, 9: 1088}, 17),
    ({6: 10, 7: 20, 8: 2040}, 16),
])
def test_gain_refused(k, counts, n):
    choice = trim.choose(counts, 288, 191, n, k)
    assert choice.gain.gain_bad and choice.trim_fail and choice.code is None


def test_slope_square_limit(k):
    below = trim.gain_step({6: 10, 7: 200, 8: 2040}, 16, k)
    above = trim.gain_step({6: 10, 7: 20, 8: 2040}, 16, k)
    assert below.square < 2 ** 24 <= above.square
    assert below.root == 15490 and not below.gain_bad


@pytest.mark.parametrize("a, b, bad", [(288, 191, False), (191, 288, True), (200, 193, True),
                                       (200, 192, False), (1024, 191, True), (288, 63, True),
                                       (1023, 64, False)])
def test_oscillator_ranges(k, a, b, bad):
    assert trim.osc_bad(a, b, k) is bad


def test_code_range_ends(k):
    counts = {6: 1255, 7: 1276, 8: 1295}
    codes = {a: trim.choose(counts, a, 400, 20, k).code for a in (573, 574)}
    assert codes == {573: None, 574: 31}
    steep = {6: 1169, 7: 1262, 8: 1351}
    assert trim.choose(steep, 198, 150, 20, k).code == 0
    late = trim.choose(steep, 199, 150, 20, k)
    assert late.code is None and late.trim_fail


@pytest.mark.parametrize("frequency, phase, count", [(5e9, 0.0, 1280), (4.99e9, 0.0, 1277),
                                                     (4.99e9, 0.55, 1277), (4.99e9, 0.57, 1278)])
def test_window_count(frequency, phase, count):
    assert trim.window_count(frequency, 250e6, 64, phase) == count


@pytest.mark.parametrize("phase", [-0.1, 1.0, float("nan")])
def test_window_phase_refused(phase):
    with pytest.raises(trim.TrimError, match="phase"):
        trim.window_count(5e9, 250e6, 64, phase)


def test_on_ring_counts_as_the_windows_do(k):
    ring = {tap: 5e9 + 0.6e9 * (tap - 7) / 2 for tap in trim.TAPS}
    osc = {8: 2.25e9, 24: 1.49e9}
    choice = trim.on_ring(ring, osc, 20, 250e6, k)
    counts = {tap: int(64 * f / 250e6) for tap, f in ring.items()}
    assert choice == trim.choose(counts, 288, 190, 20, k)
    late = trim.on_ring(ring, osc, 20, 250e6, k, phase=0.99)
    assert (late.a, late.b) == (288, 191)


def test_numpy_counts_taken(k):
    counts = {6: np.int64(1232), 7: np.int32(1270), 8: np.uint16(1310)}
    assert trim.choose(counts, np.int64(400), 250, np.int64(20), k).code == 5


@pytest.mark.parametrize("counts, n, message", [
    ({6: 1232, 7: 1270}, 20, "tap 8"),
    ({6: 1232, 7: 1270.0, 8: 1310}, 20, "tap 7"),
    ({6: 1232, 7: 4096, 8: 1310}, 20, "tap 7"),
    ({6: 1232, 7: 1270, 8: 1310}, 25, "n must"),
])
def test_garbled_counts_refused(k, counts, n, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.choose(counts, 288, 191, n, k)


def text_with(old, new):
    source = trim.RTL.read_text()
    assert source.count(old) == 1
    return source.replace(old, new)


@pytest.mark.parametrize("old, new, message", [
    ("    localparam int TRIM_TARGET = 420;\n", "", "TRIM_TARGET missing"),
    ("localparam int TRIM_TARGET = 420;", "localparam int TRIM_TARGET = 43O;", "TRIM_TARGET"),
    ("localparam int WIDTH_ORIGIN_PS = 42;", "localparam int WIDTH_ORIGIN_PS = 42 + 0;",
     "WIDTH_ORIGIN_PS"),
    ("localparam int GAIN_WINDOW = 64;", "localparam int GAIN_WINDOW 64;", "GAIN_WINDOW missing"),
    ("localparam int DELAY_CODE_LOW = 8;", "localparam int DELAY_CODE_LOW = 8;\n"
     "    localparam int DELAY_CODE_LOW = 9;", "twice"),
    ("localparam logic [2:0] PRESET_TAP8 = 3'b100;", "localparam logic [2:0] PRESET_TAP8 = 3'b011;",
     "distinct"),
    ("localparam logic [2:0] PRESET_TAP5 = 3'b001;", "localparam logic [2:0] PRESET_TAP5 = 3'd1;",
     "PRESET_TAP5"),
    ("localparam int DELAY_CODE_HIGH = 24;", "localparam int DELAY_CODE_HIGH = 4;", "order"),
])
def test_garbled_constant_refused(tmp_path, old, new, message):
    path = tmp_path / "drisa_ctrl.sv"
    path.write_text(text_with(old, new))
    with pytest.raises(trim.TrimError, match=message):
        trim.load(path)


def test_another_target_follows_the_text():
    k = trim.parse(text_with("localparam int TRIM_TARGET = 420;", "localparam int TRIM_TARGET = 371;"))
    width, origin, top = k.factors()
    assert k.target == 371
    # the ratios stay those of the unreduced products
    assert top / width == pytest.approx(371 * 50 * 16 * 16 * 64 / (32 * 1e6), rel=1e-12, abs=0)
    assert origin / width == pytest.approx(2 * 16 * 42 / (32 * 4000), rel=1e-12, abs=0)


def test_missing_rtl_refused(tmp_path):
    with pytest.raises(trim.TrimError, match="cannot read"):
        trim.load(tmp_path / "none.sv")


def own_constants(source):
    """module-level trim constants of a bench not taken from drisa.trim"""
    found = []
    for node in ast.parse(source).body:
        if not isinstance(node, (ast.Assign, ast.AnnAssign)):
            continue
        targets = node.targets if isinstance(node, ast.Assign) else [node.target]
        names = {t.id for t in targets if isinstance(t, ast.Name)}
        from_trim = any(isinstance(n, ast.Attribute) and isinstance(n.value, ast.Name)
                        and n.value.id == "trim" for n in ast.walk(node.value))
        found += sorted(names & set(OWN_CONSTANTS)) if not from_trim else []
    return found


def test_own_constants_found():
    assert own_constants("TRIM_STEP = 33e-12 * 1e9\nBAND_TYPICAL = {}\n") == ["TRIM_STEP",
                                                                             "BAND_TYPICAL"]
    assert own_constants("TRIM_UNITS = trim.load().target\nOTHER = 3\n") == []


def test_loopbench_holds_no_trim_constants():
    assert own_constants(LOOPBENCH.read_text()) == []
