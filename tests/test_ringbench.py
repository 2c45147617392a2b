import numpy as np
import pytest

from drisa.measure import MeasureError
from drisa.ringbench import (NEAR, PERIODS, BenchError, Point, Unsettled, WindowError,
                             band_overlaps_pct, band_steps_pct, least_overlap, local_kvco,
                             nearest_band, plot_title, point_figures, ring_frequency,
                             settling_time, split, tuning_table)
from drisa.spice import Corner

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
    t, p, n = ring(1.5e9, stop=5e-9)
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
    assert stop * 1e12 == pytest.approx(2000 + 7e3 / 3.8, rel=1e-12)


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
