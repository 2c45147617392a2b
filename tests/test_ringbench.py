import re

import numpy as np
import pytest

from drisa.measure import MeasureError
from drisa.ringbench import (NEAR, PERIODS, STARTUP_PERIODS, WIDE, BenchError, Deck, Point,
                             Unsettled, WindowError, band_levels, band_overlaps_pct,
                             band_steps_pct, bank_switch, check_held, hold_line, least_overlap,
                             local_kvco,
                             nearest_band, node_state, plot_title, point_figures, replica_states,
                             ring_frequency, settling_time, split, staircase, start_state,
                             tuning_table, without_uic)
from drisa.spice import Corner
from drisa import ringbench as rb

VOLTS = (0.20, 0.35, 0.50)


def geometric(bands=16, low=3.0, ratio=1.08, spread=0.14):
    """bands a fixed ratio apart, each spanning spread of its vmid frequency"""
    points = {}
    for band in range(bands):
        mid = low * ratio ** band
        for volt, share in zip(VOLTS, (-spread / 2, 0.0, spread / 2)):
            points[(band, volt)] = mid * (1 + share)
    return points


def test_geometric_bank_has_the_known_steps_and_overlap():
    table = tuning_table(geometric())
    np.testing.assert_allclose(band_steps_pct(table), 8.0, rtol=1e-12)
    # (1.07 f - 0.93 x 1.08 f) / (0.08 f)
    np.testing.assert_allclose(band_overlaps_pct(table), 100 * (1.07 - 0.93 * 1.08) / 0.08,
                               rtol=1e-12)


def test_three_band_table_by_hand():
    points = {(0, 0.2): 4.0, (0, 0.35): 4.5, (0, 0.5): 5.0,
              (1, 0.2): 4.6, (1, 0.35): 5.0, (1, 0.5): 5.5,
              (2, 0.2): 5.0, (2, 0.35): 5.5, (2, 0.5): 6.0}
    table = tuning_table(points, bands=3)
    np.testing.assert_allclose(band_steps_pct(table), [100 * 0.5 / 4.5, 10.0])
    np.testing.assert_allclose(band_overlaps_pct(table), [80.0, 100.0])
    assert least_overlap(table) == pytest.approx((80.0, 0))
    assert nearest_band(table[:, 1], 5.4) == 2
    assert nearest_band(table[:, 1], 4.7) == 0
    assert nearest_band(table[:, 1], 4.76) == 1


def test_a_factor_of_two_in_the_step_is_seen():
    wide = tuning_table(geometric(ratio=1.16))
    np.testing.assert_allclose(band_steps_pct(wide), 16.0, rtol=1e-12)
    assert least_overlap(wide)[0] < 0


@pytest.mark.parametrize("pair", [3, 11])
def test_least_overlap_picks_the_worst_pair_in_either_place(pair):
    points = geometric()
    points[(pair + 1, 0.2)] *= 1.02
    points[(14 - pair, 0.5)] *= 0.995
    table = tuning_table(points)
    value, band = least_overlap(table)
    assert band == pair
    assert value == pytest.approx(band_overlaps_pct(table)[pair])
    assert value < np.delete(band_overlaps_pct(table), pair).min()


def test_swapped_bands_fail():
    points = geometric()
    for volt in VOLTS:
        points[(6, volt)], points[(7, volt)] = points[(7, volt)], points[(6, volt)]
    with pytest.raises(BenchError, match="band 7 is not above band 6"):
        tuning_table(points)


@pytest.mark.parametrize("key, value", [
    ((5, 0.35), None),
    ((5, 0.2), float("nan")),
    ((5, 0.5), -6.0),
    ((5, 0.5), "6.1 GHz"),
    ((5, 0.5), 0.0),
])
def test_missing_or_garbled_point_fails(key, value):
    points = geometric()
    if value is None:
        del points[key]
    else:
        points[key] = value
    with pytest.raises(BenchError):
        tuning_table(points)


KVCO_VOLTS = (0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50)


def test_kvco_of_a_straight_line():
    ghz = [5.0 + 3.0 * (v - 0.2) for v in KVCO_VOLTS]
    slopes, ratios = local_kvco(KVCO_VOLTS, ghz)
    np.testing.assert_allclose(slopes, 3.0, rtol=1e-9)
    np.testing.assert_allclose(ratios, 1.0, rtol=1e-9)


def test_kvco_ratios_of_a_bent_curve():
    # slopes 1, 2, 3, 4, 5, 6 GHz/V; chord 0.25 to 0.45 V is (2+3+4+5)/4 = 3.5
    ghz = np.concatenate([[5.0], 5.0 + 0.05 * np.cumsum([1, 2, 3, 4, 5, 6])])
    slopes, ratios = local_kvco(KVCO_VOLTS, ghz)
    np.testing.assert_allclose(slopes, [1, 2, 3, 4, 5, 6], rtol=1e-9)
    assert ratios.min() == pytest.approx(1 / 3.5)
    assert ratios.max() == pytest.approx(6 / 3.5)
    # reversed order of the steps moves the extremes, not their values
    ghz = np.concatenate([[5.0], 5.0 + 0.05 * np.cumsum([6, 5, 4, 3, 2, 1])])
    slopes, ratios = local_kvco(KVCO_VOLTS, ghz)
    assert np.argmin(ratios) == 5 and np.argmax(ratios) == 0
    assert ratios.min() == pytest.approx(1 / 3.5)


def test_kvco_factor_of_two():
    ghz = [5.0 + 6.0 * (v - 0.2) for v in KVCO_VOLTS]
    slopes, ratios = local_kvco(KVCO_VOLTS, ghz)
    np.testing.assert_allclose(slopes, 6.0, rtol=1e-9)
    np.testing.assert_allclose(ratios, 1.0, rtol=1e-9)


@pytest.mark.parametrize("volts, ghz", [
    (KVCO_VOLTS, [5.0, 5.1, 5.2, float("nan"), 5.4, 5.5, 5.6]),
    (KVCO_VOLTS, [5.0, 5.1, 5.2, 5.3, 5.4, 5.5]),
    ((0.20, 0.30, 0.35, 0.40, 0.50), [5.0, 5.1, 5.2, 5.3, 5.4]),
    (KVCO_VOLTS, [5.6, 5.5, 5.4, 5.3, 5.2, 5.1, 5.0]),
    ((0.20, 0.25, 0.30, 0.30, 0.40, 0.45, 0.50), [5.0, 5.1, 5.2, 5.3, 5.4, 5.5, 5.6]),
])
def test_kvco_bad_input_fails(volts, ghz):
    with pytest.raises(BenchError):
        local_kvco(volts, ghz)


def ring(f, stop=5e-9, amplitude=0.35, points=20000):
    t = np.linspace(0, stop, points)
    phase = 2 * np.pi * f * t + 0.4
    return t, amplitude * np.sin(phase), -amplitude * np.sin(phase)


@pytest.mark.parametrize("f", [3.1e9, 6.2e9])
def test_ring_frequency_of_a_sine(f):
    t, p, n = ring(f)
    value, start, end = ring_frequency(t, p, n, settle=1.5e-9, swing=0.35)
    assert value == pytest.approx(f, rel=1e-5)
    assert start >= 1.5e-9 and end <= t[-1]
    assert (end - start) * f == pytest.approx(PERIODS, rel=1e-5)


def test_ring_frequency_swapped_outputs_still_rise_once_a_period():
    t, p, n = ring(4e9)
    assert ring_frequency(t, n, p, settle=1e-9, swing=0.35)[0] == pytest.approx(4e9, rel=1e-5)


def test_ring_frequency_needs_enough_periods():
    # 3.5 ns after start-up hold 3.5 periods at 1 GHz, under PERIODS + 1 crossings
    t, p, n = ring(1.0e9, stop=5e-9)
    with pytest.raises(MeasureError, match="crossings"):
        ring_frequency(t, p, n, settle=1.5e-9)


def test_ring_frequency_needs_swing():
    t, p, n = ring(6e9, amplitude=0.05)
    with pytest.raises(MeasureError, match="swing"):
        ring_frequency(t, p, n, settle=1e-9, swing=0.35)


def test_ring_frequency_refuses_a_drifting_ring():
    t = np.linspace(0, 5e-9, 20000)
    f = 6e9 * (1 + 0.05 * t / 5e-9)
    phase = 2 * np.pi * np.cumsum(f) * (t[1] - t[0])
    with pytest.raises(MeasureError, match="drift"):
        ring_frequency(t, 0.35 * np.sin(phase), -0.35 * np.sin(phase), settle=1e-9, swing=0.35)


def test_ring_frequency_garbled_wave_fails():
    t, p, n = ring(6e9)
    p[100] = np.nan
    with pytest.raises(MeasureError):
        ring_frequency(t, p, n, settle=1e-9)


def settling_ring(f=5e9, error=0.01, tau=0.5e-9, stop=8e-9, points=80000):
    """ring whose frequency approaches f from f (1 + error) with time constant tau"""
    t = np.linspace(0, stop, points)
    freq = f * (1 + error * np.exp(-t / tau))
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(t))])
    return t, 0.35 * np.sin(phase), -0.35 * np.sin(phase)


def test_settling_time_of_an_exponential():
    # within 2e-4 of the end once 0.01 exp(-t / tau) < 2e-4, at tau ln 50 = 1.96 ns
    t, p, n = settling_ring()
    assert settling_time(t, p, n, within=2e-4) == pytest.approx(0.5e-9 * np.log(50), abs=0.25e-9)
    slower = settling_time(*settling_ring(tau=1e-9), within=2e-4)
    assert slower == pytest.approx(1e-9 * np.log(50), abs=0.25e-9)


def test_settling_time_refuses_a_ring_still_moving():
    t, p, n = settling_ring(error=0.05, tau=10e-9)
    with pytest.raises(Unsettled):
        settling_time(t, p, n, within=2e-4)


def test_settling_time_needs_periods():
    t, p, n = settling_ring(f=1e9, stop=5e-9)
    with pytest.raises(MeasureError):
        settling_time(t, p, n)


def test_unsettled_window_is_refused():
    t, p, n = settling_ring(tau=1e-9, stop=2.5e-9, points=25000)
    with pytest.raises(Unsettled):
        ring_frequency(t, p, n, settle=1e-9, swing=0.35)
    t, p, n = settling_ring(tau=1e-9)
    assert ring_frequency(t, p, n, settle=6e-9, swing=0.35)[0] == pytest.approx(5e9, rel=1e-4)


def rawfile(f=5e9, stop=6e-9, amplitude=0.35, current=-2e-3, vctrl=0.3, points=30000):
    """vectors as drisa.loopbench.read_raw gives them, ring at f and a steady supply current"""
    t = np.linspace(0, stop, points)
    phase = 2 * np.pi * f * t + 0.4
    return {"time": t, "v(p1)": 0.35 + amplitude * np.sin(phase),
            "v(n1)": 0.35 - amplitude * np.sin(phase), "v(vctrl)": np.full(points, vctrl),
            "i(vcore)": np.full(points, current)}


def window_point(guess_ghz=5.0, settle=2e-9):
    return Point(4, "vctrl", 0.30, guess_ghz, NEAR, settle)


def test_point_figures_of_a_known_ring():
    point = window_point()
    raw = rawfile(stop=point.times()[1])
    figures = point_figures(raw, point, vdd=0.7)
    assert figures["ghz"] == pytest.approx(5.0, rel=1e-5)
    # 0.7 V x 2 mA
    assert figures["mw"] == pytest.approx(1.4, rel=1e-9)
    assert figures["vctrl"] == pytest.approx(0.3, rel=1e-12)
    assert figures["settle"] * 1e12 == pytest.approx(2000, rel=1e-12, abs=0)


def test_point_figures_power_follows_vdd_and_current():
    point = window_point()
    raw = rawfile(stop=point.times()[1], current=-3e-3)
    assert point_figures(raw, point, vdd=0.665)["mw"] == pytest.approx(0.665 * 3, rel=1e-9)


def test_point_figures_refuse_a_ring_at_twice_its_window():
    point = window_point(guess_ghz=5.0)
    with pytest.raises(WindowError, match="outside the window"):
        point_figures(rawfile(f=10e9, stop=point.times()[1]), point, vdd=0.7)
    with pytest.raises(WindowError):
        point_figures(rawfile(f=2.5e9, stop=point.times()[1]), point, vdd=0.7)


def test_point_figures_refuse_a_stopped_run():
    point = window_point()
    with pytest.raises(BenchError, match="stopped"):
        point_figures(rawfile(stop=0.8 * point.times()[1]), point, vdd=0.7)


@pytest.mark.parametrize("vector", ["v(p1)", "v(n1)", "i(vcore)", "time"])
def test_point_figures_need_every_vector(vector):
    point = window_point()
    raw = rawfile(stop=point.times()[1])
    del raw[vector]
    with pytest.raises(BenchError, match="not in the rawfile"):
        point_figures(raw, point, vdd=0.7)


def test_point_figures_garbled_wave_fails():
    point = window_point()
    raw = rawfile(stop=point.times()[1])
    raw["v(p1)"][500] = np.nan
    with pytest.raises(BenchError):
        point_figures(raw, point, vdd=0.7)


def test_point_figures_small_swing_fails():
    point = window_point()
    with pytest.raises(BenchError, match="swing"):
        point_figures(rawfile(stop=point.times()[1], amplitude=0.08), point, vdd=0.7)


def test_point_step_is_fifty_steps_of_the_fast_edge_of_its_window():
    point = Point(0, "vctrl", 0.2, 4.0, NEAR, 2e-9)
    step, stop = point.times()
    assert step * 1e12 == pytest.approx(1e3 / (4.2 * 50), rel=1e-12)
    # start-up, then PERIODS and a spare period at the slow edge of the window
    assert stop * 1e12 == pytest.approx(2000 + (PERIODS + 1) * 1e3 / 3.8, rel=1e-12, abs=0)
    assert PERIODS == 4


def test_split_deals_every_point_once():
    points = list(range(23))
    jobs = split(points, 3)
    assert len(jobs) % 3 == 0
    assert sorted(p for job in jobs for p in job) == points
    assert max(len(job) for job in jobs) <= 5


def test_plot_title_names_the_run():
    title = plot_title(Corner("tt"))
    assert "ring bench, tt, schematic" in title
    assert "wire loads" not in title
    assert "wire loads x2" in plot_title(Corner("ss", wscale=2))


def test_point_start_up_is_whole_periods_at_the_slow_edge():
    point = Point(3, "vctrl", 0.35, 4.0, NEAR)
    assert point.settle * 1e12 == pytest.approx(STARTUP_PERIODS * 1e3 / 3.8, rel=1e-12, abs=0)
    assert STARTUP_PERIODS == 1
    assert Point(3, "mid", 0.35, 4.0, NEAR).settle == point.settle
    fast = Point(3, "vctrl", 0.35, 8.0, NEAR)
    assert fast.settle * 1e12 == pytest.approx(1e3 / 7.6, rel=1e-12, abs=0)
    # vbp and vctrl are held for the first period at the slow edge, which the window follows
    assert point.release * 1e12 == pytest.approx(1e3 / 3.8, rel=1e-12, abs=0)
    assert point.settle >= point.release
    assert point.extended().release == point.release
    longer = point.extended().settle * 1e12
    assert longer == pytest.approx(2.5 * point.settle * 1e12, rel=1e-12, abs=0)
    # a wide window moves a warm point's start-up with its slow edge, not the seed's
    assert point.widened().settle * 1e12 == pytest.approx(1e3 / 2.4, rel=1e-12, abs=0)
    seed = Point(15, "vctrl", 0.35, 9.6, NEAR, 4e-9, cold=True)
    assert seed.widened().settle == 4e-9 and seed.name == "seed_b15_vctrl_350"


def hold_current(line, volts, t, node="vbp"):
    """current the hold line draws out of its node, evaluated as ngspice would"""
    name, plus, minus, expression = line.split(maxsplit=3)
    assert (name, plus, minus) == (f"Bhold_{node}", node, "0") and expression.startswith("I=")
    return eval(expression[2:].replace(f"v({node})", repr(volts)).replace("time", repr(t)),
                {"__builtins__": {}, "max": max, "min": min})


def test_hold_pulls_vbp_to_its_level_until_release():
    line = hold_line("vbp", 0.3264, 250e-12, siemens=0.01, ramp=20e-12)
    # 1 mV above the level, 10 uA out of vbp
    assert hold_current(line, 0.3274, 0.0) * 1e6 == pytest.approx(10.0, rel=1e-6)
    assert hold_current(line, 0.3254, 100e-12) * 1e6 == pytest.approx(-10.0, rel=1e-6)
    assert hold_current(line, 0.3274, 240e-12) * 1e6 == pytest.approx(5.0, rel=1e-6)
    assert hold_current(line, 0.3274, 250e-12) == 0
    assert hold_current(line, 0.3274, 1e-9) == 0
    line = hold_line("vctrl", 0.2, 100e-12, siemens=0.01, ramp=20e-12)
    assert hold_current(line, 0.1995, 0.0, node="vctrl") * 1e6 == pytest.approx(-5.0, rel=1e-6)


@pytest.mark.parametrize("node, level, release", [
    ("vbp", 0.0, 250e-12), ("vbp", 1.2, 250e-12), ("vbp", 0.33, 10e-12), ("vbp", 0.33, -1.0),
    ("v(vbp)", 0.33, 250e-12), ("", 0.33, 250e-12)])
def test_hold_refuses_a_node_level_or_release_out_of_range(node, level, release):
    with pytest.raises(BenchError):
        hold_line(node, level, release, ramp=20e-12)


# bands each unit of the bank is in for, from the comments of the ring's bank
UNITS = {"m1": range(0, 4), "m2": range(0, 8), "m3": range(0, 12), "l00": (0, 2), "l01": (0, 1),
         "l10": (4, 6), "l11": (4, 5), "l20": (8, 10), "l21": (8, 9), "l30": (12, 14),
         "l31": (12, 13)}


@pytest.mark.parametrize("unit", sorted(UNITS))
def test_each_bank_unit_is_in_for_its_bands(unit):
    switch = bank_switch(f"xring.c{unit}p2")
    assert switch == bank_switch(f"xring.c{unit}n3")
    assert [b for b in range(16) if band_levels(b)[switch]] == list(UNITS[unit])


def test_band_levels_by_hand():
    zero = band_levels(0)
    assert {k for k, v in zero.items() if v} == {"b0n", "b1n", "b2n", "b3n", "seg0", "on_m3",
                                                 "on_l00", "on_l01"}
    assert {k for k, v in band_levels(15).items() if v} == {"seg3"}
    # 6 is b1 and b2: segment 1, its unit of b0 in
    assert {k for k, v in band_levels(6).items() if v} == {"b0n", "b3n", "seg1", "on_m3", "on_l10"}
    assert len(zero) == 17 and set(zero.values()) == {0, 1}


@pytest.mark.parametrize("band", [16, -1, 2.0, True, "3", None])
def test_band_levels_refuse_a_band_outside_the_bank(band):
    with pytest.raises(BenchError):
        band_levels(band)


@pytest.mark.parametrize("node", ["xring.cm4p1", "xring.cl40p1", "xring.cl02p1", "xring.cm1q1",
                                  "xring.cm1p4", "cm1p1", "xring.cwm1p1", "xsampler.cm1p1"])
def test_bank_switch_of_other_nodes_is_none(node):
    assert bank_switch(node) is None


def seed_state():
    seed = {"vdd": 0.7, "vcore": 0.7, "b0": 0.7, "b0_src": 0.7, "s0": 0.0, "s1": 0.7, "s2": 0.0,
            "s2_src": 0.0, "vctrl": 0.35,
            "vc1": 0.35, "vctl_src": 0.35, "p1": 0.12, "n1": 0.58, "vbp": 0.31, "vbn": 0.33,
            "xreplica.hr": 0.64, "xsampler.gp": 0.49, "xpreset.lob": 0.7, "xring.t1": 0.63,
            "xring.cm1p1": 0.21, "xring.cl31n2": 0.33, "xring.cl10p3": 0.19}
    seed.update({f"xring.{name}": 0.0 for name in band_levels(15)})
    seed["xring.seg3"] = 0.7
    return seed


def test_start_state_of_band_four():
    replica = {"vbp": 0.3264, "vbn": 0.3379, "xreplica.hr": 0.6427}
    state = start_state(seed_state(), replica, 4, 0.2, 0.7)
    for gone in ("vdd", "vcore", "b0", "b0_src", "s0", "s1", "s2", "s2_src", "vctl_src"):
        assert gone not in state
    assert state["vctrl"] == 0.2 and state["vc1"] == 0.2
    assert state["vbp"] == 0.3264 and state["xreplica.hr"] == 0.6427
    assert state["p1"] == 0.12 and state["xsampler.gp"] == 0.49 and state["xpreset.lob"] == 0.7
    # band 4: m2 and m3 in, l10 in, m1 and l31 out
    assert state["xring.cl10p3"] == 0.0
    assert state["xring.cm1p1"] == 0.21 and state["xring.cl31n2"] == 0.33
    assert state["xring.seg1"] == pytest.approx(0.7) and state["xring.seg3"] == 0.0
    assert state["xring.on_l10"] == pytest.approx(0.7)
    assert state["xring.on_l11"] == pytest.approx(0.7)
    assert state["xring.on_l20"] == 0.0
    assert state["xring.b3n"] == pytest.approx(0.7) and state["xring.b2n"] == 0.0


def test_start_state_of_a_preset_leaves_the_preset_to_the_operating_point():
    replica = {"vbp": 0.3, "vbn": 0.33}
    state = start_state(seed_state(), replica, 15, 0.25, 0.7, preset=True)
    assert "xpreset.lob" not in state and state["vctrl"] == 0.25
    assert state["xring.cm1p1"] == 0.21 and state["xring.seg3"] == pytest.approx(0.7)


def test_start_state_needs_the_decoder_and_the_replica():
    seed = seed_state()
    del seed["xring.on_l21"]
    with pytest.raises(BenchError, match="on_l21"):
        start_state(seed, {"vbp": 0.3}, 4, 0.2, 0.7)
    with pytest.raises(BenchError, match="replica"):
        start_state(seed_state(), {"xsampler.gp": 0.49}, 4, 0.2, 0.7)


def held_raw(band, vdd=0.7):
    return {f"v(xring.{name})": np.array([0.3, level * vdd])
            for name, level in band_levels(band).items()}


def test_check_held_passes_the_levels_and_catches_a_wrong_start():
    check_held(held_raw(9), 9, 0.7)
    raw = held_raw(9)
    raw["v(xring.on_l21)"][-1] += 0.2 * 0.7
    with pytest.raises(BenchError, match="on_l21"):
        check_held(raw, 9, 0.7)
    # levels of band 6 are not those of band 9
    with pytest.raises(BenchError):
        check_held(held_raw(6), 9, 0.7)
    raw = held_raw(9)
    del raw["v(xring.seg2)"]
    with pytest.raises(BenchError, match="not in the rawfile"):
        check_held(raw, 9, 0.7)


def test_node_state_takes_the_last_value_of_each_node():
    raw = {"time": np.array([0, 1e-9]), "v(p1)": np.array([0.1, 0.2]),
           "v(xring.seg0)": np.array([0.0, 0.7]), "v(n.xring.nh1a#di)": np.array([0.3, 0.4]),
           "i(vcore)": np.array([-1e-3, -2e-3])}
    assert node_state(raw) == {"p1": 0.2, "xring.seg0": 0.7}
    with pytest.raises(BenchError):
        node_state({"time": np.array([0, 1e-9]), "i(vcore)": np.array([0, 1.0])})


def test_staircase_by_hand():
    points, ends = staircase([0.2, 0.3, 0.5], first=6e-9, hold=3e-9, ramp=20e-12)
    assert [round(t * 1e12, 6) for t in ends] == [6000, 9000, 12000]
    assert [(round(t * 1e12, 6), v) for t, v in points] == [(0, 0.2), (6000, 0.2), (6020, 0.3),
                                                             (9000, 0.3), (9020, 0.5)]
    for bad in ([0.3, 0.2], [0.2, 0.2], []):
        with pytest.raises(BenchError):
            staircase(bad)


def replica_raw(ends, settled=True, stop=None):
    t = np.linspace(0, stop or ends[-1], 20001)
    vbp = np.full(t.size, 0.33)
    level = 0.33
    for k, end in enumerate(ends[:-1]):
        # each level 10 mV lower, a 0.2 ns settling, or 2 ns when not settled
        tau = 0.2e-9 if settled else 2e-9
        after = t > end
        vbp[after] = level - 0.01 + 0.01 * np.exp(-(t[after] - end) / tau)
        level -= 0.01
    return {"time": t, "v(vbp)": vbp, "v(vbn)": np.full(t.size, 0.338),
            "v(xsampler.gp)": np.full(t.size, 0.49), "v(n.xreplica.nha#di)": vbp}


def test_replica_states_at_the_end_of_each_level():
    levels, ends = [0.2, 0.3, 0.4], [6e-9, 9e-9, 12e-9]
    states = replica_states(replica_raw(ends), levels, ends)
    assert sorted(states) == [0.2, 0.3, 0.4]
    assert states[0.2]["vbp"] == pytest.approx(0.33, abs=1e-6)
    assert states[0.4]["vbp"] == pytest.approx(0.31, abs=1e-6)
    assert set(states[0.3]) == {"vbp", "vbn"}


def test_replica_states_refuse_an_unsettled_or_short_run():
    levels, ends = [0.2, 0.3, 0.4], [6e-9, 9e-9, 12e-9]
    with pytest.raises(BenchError, match="moves"):
        replica_states(replica_raw(ends, settled=False), levels, ends)
    with pytest.raises(BenchError, match="stopped"):
        replica_states(replica_raw(ends, stop=10e-9), levels, ends)
    raw = replica_raw(ends)
    del raw["v(vbp)"]
    with pytest.raises(BenchError, match="vbp"):
        replica_states(raw, levels, ends)


def test_without_uic_drops_only_the_tran_flag():
    deck = "title\n.ic v(p1)=0\n.control\ntran 1e-12 4e-09 0 1e-12 uic\nwrite x.raw\n.endc\n"
    assert without_uic(deck) == deck.replace(" uic\n", "\n")
    for bad in (deck.replace(" uic", ""), deck + "tran 1e-12 4e-09 0 1e-12 uic\n"):
        with pytest.raises(BenchError):
            without_uic(bad)


def test_decks_start_cold_or_from_the_seed(tmp_path):
    deck = Deck(Corner("tt", workdir=tmp_path))
    seed = Point(15, "vctrl", 0.35, 9.6, WIDE, 4e-9, cold=True)
    text = deck.text(seed)
    assert text.count(" uic\n") == 1 and ".option rshunt=1e9" in text and "Bhold" not in text
    point = Point(4, "vctrl", 0.2, 4.0, NEAR)
    with pytest.raises(BenchError, match="no seed"):
        deck.text(point)
    deck.seed = seed_state()
    deck.replica = {0.35: {"vbp": 0.319, "vbn": 0.338}}
    with pytest.raises(BenchError, match="no replica state"):
        deck.text(point)
    deck.replica[0.2] = {"vbp": 0.3264, "vbn": 0.338}
    text = deck.text(point)
    assert " uic" not in text and ".option rshunt=1e9" in text
    assert "Bhold_vbp vbp 0 I=(v(vbp)-0.3264)" in text
    assert "Bhold_vctrl vctrl 0 I=(v(vctrl)-0.2)" in text
    assert "v(xring.on_l10)=0.7" in text and "v(xring.cl10p3)=0" in text
    assert re.search(r"v\(vctrl\)=0\.2(\s|$)", text, re.M)
    assert re.search(r"v\(vc1\)=0\.2(\s|$)", text, re.M)
    assert ".save p1 n1 vctrl i(vcore) xring.b0n" in text


def test_bank_holds_cover_the_open_switches_only():
    every = rb.bank_holds(15, 0.7)
    assert len(every) == 66
    # band 0 keeps segment 0, m2 and m3 in, so only the units of segments 1 to 3 are open
    opened = rb.bank_holds(0, 0.7)
    assert len(opened) == 36
    assert not any("cm1" in line or "cl00" in line for line in opened)
    assert any(line.startswith("Bbank_xring_cl31n3 xring.cl31n3 0 ") for line in opened)


def test_bank_hold_pulls_to_vdd_and_falls_to_zero_at_release():
    line = rb.bank_holds(15, 0.665, prefix="x1.xring.", siemens=2e-3, release=0.5e-9)[0]
    assert line.startswith("Bbank_x1_xring_cm1p1 x1.xring.cm1p1 0 ")
    assert "I=(v(x1.xring.cm1p1)-0.665)*0.002*max(0,(5e-10-time)/5e-10)" in line


def test_bank_holds_refuse_bad_input():
    for args in ((16, 0.7), (15, 0.0), (15, 0.7, "xring.", 0.0)):
        with pytest.raises(rb.BenchError):
            rb.bank_holds(*args)
