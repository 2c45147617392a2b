import json
import re

import numpy as np
import pytest

from drisa import logicbench
from drisa import modelbench as mb
from drisa import plant
from drisa.modelbench import BenchError
from drisa.spice import run

PS = 1e-12
LEVELS = np.array(mb.LEVELS)


def curve(v, f_mid=6e9, kvco=3e9, bend=-2e9):
    return f_mid + kvco * (v - 0.35) + bend * (v - 0.35) ** 2


# levels of the band table


def test_level_frequencies_read_each_window():
    # 5 GHz up to 2 ns, then 6 GHz
    falls = np.concatenate([np.arange(1, 11) * 200 * PS, 2e-9 + np.arange(1, 13) / 6e9])
    found = mb.level_frequencies(falls, [2e-9, 4e-9], 1.5e-9)
    assert found[0][0] / 1e9 == pytest.approx(5.0, abs=1e-9)
    assert found[1][0] / 1e9 == pytest.approx(6.0, abs=1e-9)
    assert abs(found[0][1]) < 1e-12


def test_level_frequencies_see_a_moving_period():
    periods = 200 * PS * (1 + 0.002 * np.arange(12))
    falls = np.cumsum(periods)
    (_, moved), = mb.level_frequencies(falls, [falls[-1]], falls[-1])
    assert moved > 0.005
    falls = np.cumsum(periods[::-1])
    (_, moved), = mb.level_frequencies(falls, [falls[-1]], falls[-1])
    assert moved < -0.005


def test_level_frequencies_need_enough_crossings():
    with pytest.raises(BenchError, match="ring crossings"):
        mb.level_frequencies(np.arange(1, 5) * 200 * PS, [1e-9], 1e-9)


class Points(mb.ModelBench):
    """a model bench whose runs give set frequencies and drifts, in call order"""

    def __init__(self, drifts):
        self.drifts = list(drifts)
        self.calls = []
        self.retried = []
        self.lock = __import__("threading").Lock()

    def point_run(self, band, level, slow, fast, title, start, warm=None):
        self.calls.append((title, start))
        return 5e9 + len(self.calls), self.drifts.pop(0), {}


@pytest.mark.parametrize("drift", [2e-3, -2e-3])
def test_band_point_runs_a_drifting_point_again_longer(drift):
    b = Points([drift, 1e-4])
    f, _ = b.band_point(3, 0.35, 4e9, 5e9, "mid03", warm=({}, {}))
    assert f == 5e9 + 2
    assert b.calls == [("mid03", pytest.approx(mb.WARM_PERIODS / 4e9, abs=0)),
                       ("mid03_longer", pytest.approx(mb.WARM_PERIODS / 4e9 * mb.LONGER, abs=0))]
    assert b.retried == [f"mid03 ({drift * 100:.3f}% drift)"]


def test_band_point_starts_the_seed_cold_and_keeps_a_settled_figure():
    b = Points([5e-4])
    f, _ = b.band_point(15, 0.35, 4e9, 5e9, "mid15")
    assert (f, b.calls, b.retried) == (5e9 + 1, [("mid15", mb.START)], [])


def test_band_point_that_still_drifts_is_an_error():
    with pytest.raises(BenchError, match="still moves by -0.150%"):
        Points([2e-3, -1.5e-3]).band_point(3, 0.35, 4e9, 5e9, "mid03", warm=({}, {}))


class Table:
    """a band table's runs: band b at level v gives 4 GHz x 1.08^b x (1 + (v - 0.35) / 2)"""

    def __init__(self, raw):
        self.pool = __import__("concurrent.futures").futures.ThreadPoolExecutor(1)
        self.raw = raw
        self.warm = {}

    def replica_levels(self, levels, title):
        return {round(v, 6): {"vbp": v / 2} for v in levels}

    def band_point(self, band, level, slow, fast, title, warm=None):
        self.warm[title] = warm
        f = 4e9 * 1.08 ** band * (1 + (level - 0.35) / 2)
        assert slow < f < fast
        return f, self.raw


def test_band_table_starts_every_point_but_the_seed_warm():
    b = Table({"time": np.arange(2.0), "v(p1)": np.array([0.0, 0.3]), "v(xring.b0n)": np.ones(2)})
    mid, measured, table = mb.band_table(b)
    np.testing.assert_allclose(mid, 4e9 * 1.08 ** np.arange(16), rtol=1e-12)
    # 16 and 24 times 250 MHz are nearest bands 0 and 5
    assert sorted(measured) == [0, 5]
    np.testing.assert_allclose(measured[5], 4e9 * 1.08 ** 5 * (1 + (LEVELS - 0.35) / 2), rtol=1e-12)
    np.testing.assert_allclose(table[10], mid[10] * (1 + (LEVELS - 0.35) / 2), rtol=1e-12)
    assert b.warm["mid15"] is None
    assert b.warm["mid03"] == ({"p1": 0.3, "xring.b0n": 1.0}, {"vbp": 0.175})
    assert b.warm["levels05_200"][1] == {"vbp": 0.1}


class Sized(Table):
    """a band table that keeps each point's window"""

    def __init__(self, raw):
        super().__init__(raw)
        self.sizes = []

    def band_point(self, band, level, slow, fast, title, warm=None):
        self.sizes.append((title, slow, fast))
        return super().band_point(band, level, slow, fast, title, warm)


def test_band_table_sizes_each_vmid_window_from_the_band_above():
    b = Sized({"time": np.arange(2.0), "v(p1)": np.array([0.0, 0.3]), "v(xring.b0n)": np.ones(2)})
    mid, measured, _ = mb.band_table(b)
    sizes = {title: (slow, fast) for title, slow, fast in b.sizes}
    assert [title for title, _, _ in b.sizes][:16] == [f"mid{band:02d}" for band in range(15, -1, -1)]
    # the window from the band above, the step as the seed's guess gives it
    assert sizes["mid03"] == (mb.MID_SLOW * mb.BAND_FALL * mid[4], mb.guess(3)[1])
    assert sizes["levels05_200"] == (0.85 * mid[5], 1.15 * mid[5])
    assert "levels05_350" in sizes and len(b.sizes) == 16 + 2 * len(mb.LEVELS)


def test_band_table_needs_the_seeds_node_voltages():
    with pytest.raises(BenchError, match="the seed: the rawfile holds no node voltages"):
        mb.band_table(Table({"time": np.arange(2.0)}))


# shapes and fits


def test_shape_table_scales_the_anchors_shape():
    mid = 5e9 * 1.08 ** np.arange(16)
    low = curve(LEVELS, mid[2]) * (1 + 0.01 * (LEVELS - 0.35))
    high = curve(LEVELS, mid[10]) * mid[10] / curve(0.35, mid[10])
    high = high * (1 + 0.03 * (LEVELS - 0.35))
    table = mb.shape_table(mid, {2: low, 10: high})
    np.testing.assert_allclose(table[2], low, rtol=0)
    np.testing.assert_allclose(table[10], high, rtol=0)
    # band 6 is half-way, band 0 and 15 take the end anchors' shapes
    expected = mid[6] * (low / low[3] + high / high[3]) / 2
    np.testing.assert_allclose(table[6], expected, rtol=1e-12)
    np.testing.assert_allclose(table[0], mid[0] * low / low[3], rtol=1e-12)
    np.testing.assert_allclose(table[15], mid[15] * high / high[3], rtol=1e-12)


@pytest.mark.parametrize("mid, anchors, message", [
    (np.linspace(6e9, 5e9, 16), {3: curve(LEVELS)}, "do not rise"),
    (np.linspace(5e9, 6e9, 16), {}, "anchor"),
    (np.linspace(5e9, 6e9, 16), {3: curve(LEVELS)[:5]}, "anchor band 3"),
    (np.linspace(5e9, 6e9, 16), {3: np.full(7, np.nan)}, "anchor band 3"),
    (np.r_[np.nan, np.linspace(5e9, 6e9, 15)], {3: curve(LEVELS)}, "positive and finite"),
])
def test_shape_table_refuses_garbled_input(mid, anchors, message):
    with pytest.raises(BenchError, match=message):
        mb.shape_table(mid, anchors)


def test_lock_voltage_and_local_slope_of_a_cubic():
    # lock at 0.40 V, slope 3 + 2*(-2)*0.05 + 3*20*0.0025 GHz/V; the natural spline meets the
    # levels exactly and the cubic's slope inside them within 2%
    cubic = lambda v: curve(v) + 20e9 * (v - 0.35) ** 3
    spline = mb.ring_curve(cubic(LEVELS))
    np.testing.assert_allclose(spline(LEVELS), cubic(LEVELS), rtol=1e-12)
    assert abs(spline(LEVELS[0], 2)) < 1e-3 and abs(spline(LEVELS[-1], 2)) < 1e-3
    target = cubic(0.40)
    v = mb.lock_voltage(spline, target)
    assert v == pytest.approx(0.40, abs=1e-9)
    poly = mb.local_poly(spline, v)
    assert np.polyval(poly, v) / 1e9 == pytest.approx(target / 1e9, abs=1e-9)
    assert np.polyval(np.polyder(poly), v) == pytest.approx(float(spline(v, 1)), rel=1e-9)
    assert float(spline(v, 1)) / 1e9 == pytest.approx(3.0 - 0.2 + 0.15, rel=0.02)


def test_lock_voltage_outside_the_table_is_none():
    spline = mb.ring_curve(curve(LEVELS))
    assert mb.lock_voltage(spline, curve(0.55)) is None
    assert mb.lock_voltage(spline, curve(0.15)) is None


# pulser table


def test_code_table_is_linear_between_codes():
    table = mb.code_table([0, 16, 31], [40e-12, 280e-12, 430e-12])
    assert table.size == 32
    assert table[8] / PS == pytest.approx(160.0, abs=1e-9)
    assert table[31] / PS == pytest.approx(430.0, abs=1e-9)


@pytest.mark.parametrize("codes, values", [
    ([0, 16], [40e-12, 280e-12]),
    ([4, 16, 31], [40e-12, 280e-12, 430e-12]),
    ([0, 31, 16], [40e-12, 430e-12, 280e-12]),
    ([0, 31], [40e-12, np.nan]),
    ([0, 31], [40e-12]),
])
def test_code_table_refuses_garbled_input(codes, values):
    with pytest.raises(BenchError):
        mb.code_table(codes, values)


def pulser_wave(widths, periods, delay=35 * PS, vdd=0.7, step=1 * PS):
    t = np.arange(0, 4.4e-9, step)
    ref = [mb.PULSER_FIRST + k * mb.PULSER_PERIOD for k in range(mb.PULSER_EDGES)]
    clks = np.zeros_like(t)
    for edge in ref:
        clks[(t >= edge) & (t < edge + 0.5 * mb.PULSER_PERIOD)] = vdd
    w = {"time": t, "v(clks)": clks}
    for code, width in zip(mb.WIDTH_CODES, widths):
        pulse = np.zeros_like(t)
        for edge in ref:
            pulse[(t >= edge + delay) & (t < edge + delay + width)] = vdd
        w[f"v(pulse{code})"] = pulse
    for code, period in zip(mb.OSC_CODES, periods):
        w[f"v(posc{code})"] = vdd * (np.mod(t, period) < period / 2)
    return w, ref


def known_widths():
    # 13 ps a code below 4 and 14 ps above
    return [(44 + 13 * c if c <= 4 else 96 + 14 * (c - 4)) * PS for c in mb.WIDTH_CODES]


def test_pulser_figures_on_known_pulses():
    periods = [312 * PS, 547 * PS, 755 * PS]
    w, ref = pulser_wave(known_widths(), periods)
    r = mb.pulser_figures(w, 0.7, ref)
    assert r["measured"][16] / PS == pytest.approx(264.0, abs=1.0)
    assert r["delays"][8] / PS == pytest.approx(35.0, abs=1.0)
    assert r["periods"][31] / PS == pytest.approx(755.0, abs=0.5)
    assert r["widths"][2] / PS == pytest.approx(70.0, abs=1.0)
    assert r["widths"][6] / PS == pytest.approx(124.0, abs=1.0)
    assert 1 / r["osc"][8] / PS == pytest.approx((312 + 547) / 2, abs=1.0)


def test_pulser_figures_refuse_a_missing_pulse():
    w, ref = pulser_wave(known_widths(), [312 * PS, 547 * PS, 755 * PS])
    w["v(pulse12)"] = np.zeros_like(w["time"])
    with pytest.raises(Exception, match="code 12|signal|crossing"):
        mb.pulser_figures(w, 0.7, ref)


WARM = {"xpulser.vbl": 0.3, "xreplica.hr": 0.6, "vbn": 0.3, "p3": 0.1, "xgmpump.o": 0.2,
        "xsampler.h": 0.5}


def test_warm_state_reaches_every_pulser():
    state = mb.warm_state(WARM, ["w16", "w4", "w12"])
    assert state["xw16.vbl"] == 0.3 and "xo31.vbl" not in state
    assert state["xreplica.hr"] == state["xrw4.hr"] == 0.6
    assert state["vbn"] == state["vbnw12"] == 0.3 and state["xsampler.h"] == 0.5
    assert "p3" not in state and not any(name.startswith("xg") for name in state)


def test_warm_state_of_a_run_without_the_sampler():
    state = mb.warm_state(WARM, ["o0", "o31"], main=False)
    assert state == {"xo0.vbl": 0.3, "xo31.vbl": 0.3, "xro0.hr": 0.6, "xro31.hr": 0.6,
                     "vbno0": 0.3, "vbno31": 0.3}


def test_pulser_figures_take_the_oscillators_from_their_own_run():
    w, ref = pulser_wave(known_widths(), [312 * PS, 547 * PS, 755 * PS])
    osc, _ = pulser_wave(known_widths(), [300 * PS, 500 * PS, 700 * PS])
    r = mb.pulser_figures(w, 0.7, ref, osc)
    assert r["periods"][31] / PS == pytest.approx(700.0, abs=0.5)
    assert r["measured"][16] / PS == pytest.approx(264.0, abs=1.0)
    del osc["v(posc16)"]
    with pytest.raises(KeyError):
        mb.pulser_figures(w, 0.7, ref, osc)


def deck_lines(name):
    return [line for line in (mb.BENCHES / f"{name}.sp").read_text().splitlines() if line]


def test_pulser_decks_hold_the_codes_and_edges_the_bench_reads():
    def code(words):
        return sum(1 << k for k, bit in enumerate(words[7:12]) if bit == "hi")

    widths, osc = deck_lines("pulser_widths"), deck_lines("pulser_osc")
    found = {int(w[0][2:]): code(w) for w in map(str.split, widths) if w[0].startswith("Xw")}
    assert found == {c: c for c in mb.WIDTH_CODES}
    found = {int(w[0][2:]): (code(w), w[6]) for w in map(str.split, osc) if w[0].startswith("Xo")}
    assert found == {c: (c, "hi") for c in mb.OSC_CODES}
    pwl = next(line for line in widths if line.startswith("Vref")).split("PWL(")[1].rstrip(")").split()
    times = [float(t.rstrip("n")) * 1e-9 for t in pwl[::2]]
    rises = [(a + b) / 2 for a, b, v in zip(times, times[1:], pwl[3::2]) if v == "{vdd}"][::2]
    ref = [mb.PULSER_FIRST + k * mb.PULSER_PERIOD for k in range(mb.PULSER_EDGES)]
    np.testing.assert_allclose(rises, ref, atol=1e-15)


def test_filled_deck_takes_its_lines_in_place():
    deck = "title\nV1 a 0 {x}\n.control\ntran 1p 1n\n.endc\n.end\n"
    text = mb.filled(deck, [".param x=1"], [".ic v(a)=1"])
    assert text == "title\n.param x=1\nV1 a 0 {x}\n.ic v(a)=1\n.control\ntran 1p 1n\n.endc\n.end\n"
    with pytest.raises(BenchError, match="one control block"):
        mb.filled("title\nV1 a 0 1\n.end\n", [], [])


def test_gmpump_first_needs_its_inverter():
    text = ".subckt gmpump vdd vss sp sn pulse vbn vctrl\nXp1 vdd vss pulse pn gmpump_inv n=1 p=1\n.ends\n"
    assert "Xp1 vdd vss pulse pn gmpump_inv n=1 p=1" in mb.gmpump_first(text)
    with pytest.raises(BenchError):
        mb.gmpump_first(text.replace("Xp1", "Xq1"))


# pump and logic rules


def test_pump_figures_in_both_orders():
    pumps = {4: dict(q_per_v=2.5e-15, q_offset=1e-18, width=100 * PS),
             12: dict(q_per_v=5.5e-15, q_offset=2e-18, width=200 * PS)}
    gm, offset, spread = mb.pump_figures(pumps)
    assert gm * 1e6 == pytest.approx(26.25, abs=1e-9)
    assert offset * 1e6 == pytest.approx(0.01, abs=1e-12)
    assert spread == pytest.approx(2.5 / 26.25, abs=1e-12)
    assert mb.pump_figures(dict(reversed(pumps.items())))[0] == gm


def test_logic_choice_picks_the_nearest_band_and_trim():
    # straight bands of 3 GHz/V, band 9 at 6.0 GHz at vmid; taps 50 mV apart at 0.7 V
    mids = 6e9 * 1.08 ** (np.arange(16) - 9)
    curves = [mb.ring_curve(f + 3e9 * (np.array(LEVELS) - 0.35)) for f in mids]
    # oscillator periods 330 ps plus 14 ps a code
    osc = 1 / (330e-12 + 14e-12 * np.arange(32))
    band, code, kvco = mb.logic_choice(curves, 0.7, 24, osc, 430)
    assert band == 9
    assert kvco / 1e9 == pytest.approx(3.0, rel=0.02)
    # 430 / 3 = 143.3 ps, less the 42 ps origin, over about 14.2 ps a code, less half a code
    assert code == 6
    assert mb.logic_choice(curves, 0.7, 24, osc, 860)[1] == 16
    assert mb.logic_choice(curves, 0.7, 16, osc, 430)[0] == 4
    # a ring of twice the gain halves the width above the origin
    steep = [mb.ring_curve(f + 6e9 * (np.array(LEVELS) - 0.35)) for f in mids]
    assert mb.logic_choice(steep, 0.7, 24, osc, 430)[1] == 1
    # a target the widths cannot reach gives no trim
    assert mb.logic_choice(curves, 0.7, 24, osc, 4000)[1] is None


def test_margin_in_both_orders():
    assert mb.margin([10e6, 12e6]) == pytest.approx(1.25, abs=1e-12)
    assert mb.margin([12e6, 10e6]) == pytest.approx(1.25, abs=1e-12)
    assert mb.margin([7e6, 14e6]) == pytest.approx(7 / 8, abs=1e-12)
    assert mb.margin([16e6, 9e6]) == pytest.approx(15 / 16, abs=1e-12)
    with pytest.raises(BenchError):
        mb.margin([])


# area

NETLIST = """.subckt inv vdd vss a y params: n=2 p=3
Nn y a vss vss nmos_lvt l=20n nfin={n}
Np y a vdd vdd pmos_lvt l=20n nfin={p}
Cw y vss {0.15f*wscale}
.ends inv
.subckt top vdd vss a y
X1 vdd vss a b inv
X2 vdd vss b y inv n=4
Chold b vss {2f*cscale}
Cbig y vss 1p
.ends top
"""


def test_device_count_follows_parameters_and_skips_wire_loads():
    cells = mb._subckts(NETLIST)
    fins, capacitance = mb.device_count(cells, "top", scales={"rscale": 1, "cscale": 1.2, "wscale": 1})
    assert fins == 2 + 3 + 4 + 3
    assert capacitance * 1e15 == pytest.approx(2.4 + 1000, abs=1e-9)


def test_device_count_refuses_garbled_netlists():
    cells = mb._subckts(NETLIST.replace("nfin={n}", "nfin={oops}"))
    with pytest.raises(BenchError, match="cannot read"):
        mb.device_count(cells, "top")
    with pytest.raises(BenchError, match="no subcircuit"):
        mb.device_count(mb._subckts(NETLIST), "missing")
    cells = mb._subckts(NETLIST.replace(" nfin={p}", ""))
    with pytest.raises(BenchError, match="no nfin"):
        mb.device_count(cells, "top")


def test_area_of_fins_and_capacitors():
    per_fin = 0.054 * 3 * 0.270 / 6
    area, fin_area = mb.area_um2(1000, 1e-12, 0.05e-15)
    assert fin_area == pytest.approx(per_fin, abs=0)
    assert area == pytest.approx(1000 * per_fin + 20000 * per_fin, rel=1e-12)
    with pytest.raises(BenchError):
        mb.area_um2(1000, 1e-12, 0.0)


# plant file


class Corner:
    name = "tt"
    vdd = 0.7


def plant_inputs():
    mid = 3e9 * 1.08 ** np.arange(16)
    table = np.array([curve(LEVELS, f) for f in mid])
    grid = np.linspace(-0.501, 0.501, 361) / 6e9
    held = dict(grid=grid, period=1 / 6e9, table=-0.3 * np.sin(2 * np.pi * grid * 6e9),
                charges=(26e-6 * -0.3 * np.sin(2 * np.pi * grid * 6e9) + 0.1e-6) * 100 * PS)
    pumps = {4: dict(q_per_v=2.6e-15, q_offset=1e-17, width=100 * PS, delay=35 * PS),
             12: dict(q_per_v=5.2e-15, q_offset=2e-17, width=200 * PS, delay=37 * PS)}
    widths = np.linspace(50, 500, 32) * PS
    widths[7] = 100 * PS
    pulser = dict(widths=widths, osc=np.linspace(3e9, 1.3e9, 32))
    blocks = {"fllpump": {"up_ua_035": 48.0, "dn_ua_035": 50.0},
              "deadzone": {"dz_up_ps": 279.0, "dz_dn_ps": 280.0},
              "slipdet": {"threshold_mv": 124.0}}
    return ["python -m drisa.modelbench --corner tt", Corner(), table, held, pumps, pulser,
            blocks, (10e3, 12e-12, 0.4e-12), 7]


def test_plant_data_writes_a_file_that_plant_loads(tmp_path):
    data = mb.plant_data(*plant_inputs())
    path = tmp_path / "plant_tt.json"
    mb.write_json(path, data)
    p = plant.load(path)
    assert p.pump_gm * 1e6 == pytest.approx(26.0, abs=1e-9)
    assert p.pump_offset_a * 1e6 == pytest.approx(0.1, abs=1e-9)
    # the pump's view of the held table gives back the sine the charges came from
    np.testing.assert_allclose(p.held_v, -0.3 * np.sin(2 * np.pi * p.held_fraction), atol=1e-9)
    assert p.held_fraction[-1] - p.held_fraction[0] == pytest.approx(1.002, abs=1e-9)
    assert p.fll_current_a * 1e6 == pytest.approx(49.0, abs=1e-9)
    assert p.dead_zone_s / PS == pytest.approx(279.0, abs=1e-9)
    assert p.slip_threshold_v == pytest.approx(0.124, abs=1e-12)
    assert p.pulse_delay_s / PS == pytest.approx(36.0, abs=1e-9)
    np.testing.assert_allclose(p.preset_v, [0.25, 0.30, 0.35, 0.40, 0.45], atol=1e-12)
    np.testing.assert_allclose(p.band_table, plant_inputs()[2], rtol=1e-12)
    assert float(p.curves[0](0.35)) / 1e9 == pytest.approx(3.0, abs=1e-6)
    assert json.loads(path.read_text())["generated_by"] == "python -m drisa.modelbench --corner tt"


def test_plant_data_refuses_a_missing_block_figure():
    inputs = plant_inputs()
    del inputs[6]["deadzone"]["dz_dn_ps"]
    with pytest.raises(BenchError, match="dz_dn_ps"):
        mb.plant_data(*inputs)


def test_plant_data_refuses_bands_out_of_order():
    inputs = plant_inputs()
    inputs[2] = inputs[2][::-1]
    with pytest.raises(plant.PlantError, match="band_table"):
        mb.plant_data(*inputs)


# cold start figures


def test_a_start_that_does_not_lock_prints_a_failing_figure(capsys):
    assert mb.print_lock({"locked": False, "lock_time_us": None}) == 1
    out = capsys.readouterr().out
    value = float(out.strip().splitlines()[-1].split("=")[1])
    assert out.strip().splitlines()[-1].startswith("lock_time_us = ") and value > 4
    assert mb.print_lock({"locked": True, "lock_time_us": 2.5}) == 0
    assert capsys.readouterr().out.strip() == "lock_time_us = 2.5000"


def test_lock_sweep_takes_the_starts_at_offset_zero_that_have_run():
    calls = []

    def cold_start(path, n, offset, workdir):
        calls.append((n, offset))
        return {"n": n, "offset": offset}

    known = {16: {"n": 16, "offset": 0.0, "known": True}}
    sweep = mb.lock_sweep("plant.json", "build", cold_start, known)
    assert sweep[(16, 0)] is known[16]
    assert (16, 0.0) not in calls and (24, 0.0) in calls
    assert len(calls) == 2 * mb.OFFSETS - 1
    assert sweep[(24, 3)] == {"n": 24, "offset": 3 / mb.OFFSETS}


# plant decks of the blocks: each deck's control block on a stand-in circuit

SLIPDET_STAND_IN = """slipdet stand-in
.param vdd=0.7
.param cm=0.25
.param diff=0
vs vdd 0 pwl(0 0 0.1n {vdd})
vp sp 0 pwl(0 0 0.1n {cm+diff/2})
vn sn 0 pwl(0 0 0.1n {cm-diff/2})
* trips below -0.1 V and above 0.2 V
Bslip slip 0 V = v(vdd) * (time > 0.3n ? 1 : 0) * ((v(sp,sn) < {low} ? 1 : 0) + (v(sp,sn) > 0.2 ? 1 : 0))
"""

FLLPUMP_STAND_IN = """fllpump stand-in
.param vdd=0.7
.param vc=0.35
.param uon=0
.param don=0
vs vdd 0 {vdd}
vc vctrl 0 {vc}
vu us 0 {vdd*uon}
vd ds 0 {vdd*don}
* 48 uA up and 30 uA down at 0.35 V, each in proportion to vctrl
Bup vdd vctrl I = 48u * v(vctrl) / 0.35 * (v(us) > 0.35 ? 1 : 0)
Bdn vctrl 0 I = 30u * v(vctrl) / 0.35 * (v(ds) > 0.35 ? 1 : 0)
"""


def control(deck):
    return ".control\n" + (mb.BENCHES / f"{deck}.sp").read_text().split(".control\n", 1)[1]


def figures(log):
    return {k: float(v) for k, v in re.findall(r"^(\w+) = ([-+\d.e]+)\s*$", log, re.M)}


def test_slipdet_plant_deck_finds_the_negative_threshold(tmp_path):
    log = run(SLIPDET_STAND_IN.replace("{low}", "-0.1") + control("slipdet_plant"), tmp_path, "slip")
    assert figures(log)["threshold_mv"] == pytest.approx(100.0, abs=1.2)


def test_slipdet_plant_deck_prints_nothing_without_a_trip(tmp_path):
    log = run(SLIPDET_STAND_IN.replace("{low}", "-1") + control("slipdet_plant"), tmp_path, "slip")
    assert "threshold_mv" not in figures(log)
    assert "did not bracket" in log


def test_fllpump_plant_deck_reads_both_currents_at_035(tmp_path):
    found = figures(run(FLLPUMP_STAND_IN + control("fllpump_plant"), tmp_path, "fll"))
    assert found["up_ua_035"] == pytest.approx(48.0, abs=1e-3)
    assert found["dn_ua_035"] == pytest.approx(30.0, abs=1e-3)


@pytest.mark.parametrize("deck, bench", [("slipdet_plant", "slipdet"), ("fllpump_plant", "fllpump")])
def test_plant_decks_keep_their_benches_circuit(deck, bench):
    def circuit(name):
        return (mb.BENCHES / f"{name}.sp").read_text().split(".control\n")[0].split("\n", 1)[1]
    assert circuit(deck) == circuit(bench)


# trim target


def test_centre_takes_the_target_with_the_widest_margin(monkeypatch):
    monkeypatch.setattr(mb, "RANGE_N", (24,))
    inputs = plant_inputs()
    inputs[5]["widths"] = np.linspace(50, 500, 32) * PS
    data = mb.plant_data(*inputs)
    saved = {"plant": data, "levels": list(mb.LEVELS), "curves": inputs[2].tolist()}
    targets = (250, 375, 500)
    score, target, where = mb.centre([saved], targets)
    params = plant.parse(data)
    curves = [mb.ring_curve(row) for row in inputs[2]]
    bandwidths = []
    for t in targets:
        band, trim, _ = mb.logic_choice(curves, params.vdd, 24, params.osc_hz, t)
        p, _ = mb.loop_params(params, curves, 24, band, trim)
        bandwidths.append(mb.model.linear(p, sampled=True).bandwidth)
    assert bandwidths[0] < bandwidths[1] < bandwidths[2]
    scores = [mb.margin([bw]) for bw in bandwidths]
    assert target == targets[int(np.argmax(scores))]
    assert score == pytest.approx(max(scores), abs=1e-12)
    assert where[0][:2] == ("tt", 24) and where[0][3] == pytest.approx(bandwidths[targets.index(target)], abs=0)


def test_optional_module_that_is_not_there():
    assert mb.optional("drisa.no_such_module") is None
    assert mb.optional("drisa.plant") is plant


def test_device_count_takes_a_kit_cells_devices_and_not_its_parasitics():
    kit = """.subckt INVx9_ASAP7_75t_L VSS VDD A Y
NM0 Y N_A VSS VSS nmos_lvt L=2e-08 nfin=3
NM1 Y N_A VDD VDD pmos_lvt L=2e-08 nfin=3
x_PM_INVx9_ASAP7_75t_L%A N_A A PM_INVx9_ASAP7_75t_L%A
c1 Y VSS 0.1f
.ends
.subckt wrap vdd vss a y
Xk vss vdd a y INVx9_ASAP7_75t_L
.ends
"""
    fins, capacitance = mb.device_count(mb._subckts(kit), "wrap")
    assert fins == 6 and capacitance == 0


def test_pulser_widths_scale_to_the_pump_probes():
    pulser = dict(widths=np.linspace(50, 500, 32) * PS, osc=np.ones(32))
    widths = pulser["widths"]
    pumps = {4: dict(width=0.9 * widths[4]), 12: dict(width=0.9 * widths[12])}
    out = mb.calibrated(pulser, pumps)
    assert out["scale"] == pytest.approx(0.9, abs=1e-12)
    assert out["widths"][20] / PS == pytest.approx(0.9 * widths[20] / PS, abs=1e-9)
    assert out["residual"] < 1e-12
    pumps = {4: dict(width=0.95 * widths[4]), 12: dict(width=0.9 * widths[12])}
    assert mb.calibrated(pulser, pumps)["residual"] > 0.02
    with pytest.raises(BenchError, match="times the pump probes"):
        mb.calibrated(pulser, {4: dict(width=0.5 * widths[4]), 12: dict(width=0.5 * widths[12])})
    with pytest.raises(BenchError, match="not positive"):
        mb.calibrated(pulser, {4: dict(width=0.0), 12: dict(width=widths[12])})


# jitter run


@pytest.fixture(scope="module")
def half_period_lock(tmp_path_factory):
    """the logic's lock at N = 16 on the tt plant with the divider's edge half a ring period,
    125 ps, from the reference's, as the model bench's jitter run starts"""
    start = logicbench.cold_start(logicbench.PLANT_TT, mb.JITTER_N,
                                  offset=mb.JITTER_OFFSET / mb.OFFSETS,
                                  workdir=tmp_path_factory.mktemp("cold"))
    assert start["locked"]
    return start, plant.load(logicbench.PLANT_TT)


def resumed(lock):
    start, params = lock
    return plant.Plant.resume(params, json.loads(start["state"].read_text()))


def test_jitter_run_starts_where_the_sweep_puts_the_divider_furthest():
    assert mb.JITTER_N in mb.SWEEP_N
    assert mb.JITTER_OFFSET / mb.OFFSETS == 0.5
    assert mb.JITTER_CYCLES / mb.F_REF * 1e6 == pytest.approx(50.0, abs=1e-9)


def test_jitter_run_without_jitter(half_period_lock):
    _, tt = half_period_lock
    run = mb.jitter_run(resumed(half_period_lock), np.zeros(400))
    assert run["slips"] == 0 and run["cycles"] == 400 and run["comparisons"] == 200
    assert run["rms"] / PS == pytest.approx(0.0, abs=1e-6)
    # the held difference that balances the pump's offset, and the divider's edge half a
    # ring period from the reference's
    assert run["held"] * 1e3 == pytest.approx(abs(tt.pump_offset_a / tt.pump_gm) * 1e3, abs=0.3)
    assert run["pulse"] / PS == pytest.approx(0.5 / (16 * tt.f_ref) / PS, abs=0.1)


@pytest.mark.parametrize("late, slips", [(10 * PS, 0), (26 * PS, 2)])
def test_jitter_run_two_late_edges(half_period_lock, late, slips):
    # two edges in a row late by the same time, the first of them the PFD's; the held
    # difference reaches the tt plant's slip threshold of 165 mV at about 21 ps
    offsets = np.zeros(300)
    offsets[101:103] = late
    # widened against the same run without the late edges, as the lock state's tail
    # leaves the divider's edge about a picosecond from half a ring period; the sampling
    # loop takes back about a tenth of the late time before the PFD compares
    steady = resumed(half_period_lock)
    calm = mb.jitter_run(steady, np.zeros(300))
    loop = resumed(half_period_lock)
    run = mb.jitter_run(loop, offsets)
    assert run["slips"] == slips
    assert calm["pulse"] / PS == pytest.approx(125.0, abs=2.0)
    widened = np.abs(loop.pulses) - np.abs(steady.pulses)
    assert np.max(widened) / PS == pytest.approx(late / PS, rel=0.15)
    assert run["rms"] / PS == pytest.approx(np.sqrt(2 / 300) * late / PS, abs=1e-6)


@pytest.mark.parametrize("rms, least, most", [(3 * PS, 0, 0), (8 * PS, 5, 50)])
def test_jitter_run_slips_with_gaussian_jitter(half_period_lock, rms, least, most):
    offsets = np.random.default_rng(1).normal(0.0, rms, 1000)
    run = mb.jitter_run(resumed(half_period_lock), offsets)
    assert least <= run["slips"] <= most
    assert run["rms"] / PS == pytest.approx(np.sqrt(np.mean(offsets ** 2)) / PS, abs=1e-6)
    assert run["sampled_rms"] / PS == pytest.approx(rms / PS, rel=0.15)


def test_jitter_from_lock_draws_from_its_seed(half_period_lock, capsys):
    start, tt = half_period_lock
    run = mb.jitter_from_lock(start, tt, cycles=300)
    offsets = np.random.default_rng(mb.JITTER_SEED).normal(0.0, mb.JITTER_RMS, 300)
    assert run["rms"] / PS == pytest.approx(np.sqrt(np.mean(offsets ** 2)) / PS, abs=1e-6)
    assert (run["n"], run["offset"], run["slips"]) == (16, 0.5, 0)
    mb.print_jitter(run)
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines[-1] == "jitter_run_slips = 0"
    assert all(line.startswith("# ") for line in lines[:-1])


def test_jitter_run_refuses_garbled_offsets(half_period_lock):
    for offsets in ([0.0], np.zeros((2, 5)), [0.0, float("nan")], ["1e-12", "x"], None):
        with pytest.raises(BenchError, match="offsets"):
            mb.jitter_run(resumed(half_period_lock), offsets)
    with pytest.raises(plant.PlantError, match="jitter"):
        mb.jitter_run(resumed(half_period_lock), [0.0, 1.5])


def test_jitter_run_needs_the_lock(half_period_lock):
    _, tt = half_period_lock
    with pytest.raises(BenchError, match="lock state"):
        mb.jitter_run(plant.Plant(tt, 16), np.zeros(10))
    loop = resumed(half_period_lock)
    loop.kick(50e-15)
    for _ in range(20):
        loop.step(loop.outputs)
    with pytest.raises(BenchError, match="not locked"):
        mb.jitter_run(loop, np.zeros(10))


def test_jitter_from_lock_refuses_a_missing_or_garbled_state(half_period_lock, tmp_path):
    start, tt = half_period_lock
    with pytest.raises(BenchError, match="did not lock"):
        mb.jitter_from_lock(dict(start, locked=False), tt, cycles=10)
    with pytest.raises(BenchError, match="plant state"):
        mb.jitter_from_lock(dict(start, state=tmp_path / "none.json"), tt, cycles=10)
    broken = tmp_path / "broken.json"
    broken.write_text(start["state"].read_text()[:-200])
    with pytest.raises(BenchError, match="plant state"):
        mb.jitter_from_lock(dict(start, state=broken), tt, cycles=10)
    garbled = json.loads(start["state"].read_text())
    garbled["vctrl"] = "0.3"
    broken.write_text(json.dumps(garbled))
    with pytest.raises(plant.PlantError, match="vctrl"):
        mb.jitter_from_lock(dict(start, state=broken), tt, cycles=10)
