import numpy as np
import pytest

from drisa.measure import (MeasureError, crossings, cycles_between, cycles_per_reference, dj_pp, locked,
                           mean_power, ring_phase, spur_dbc, tie, worst)

F_REF = 250e6
T_REF = 1 / F_REF
N = 24
T = T_REF / N
PS = 1e-12
UW = 1e-6


def ps(seconds):
    """in picoseconds, where pytest.approx's absolute 1e-12 is negligible"""
    return np.asarray(seconds) / PS


def pm_clock(peak, periods=40, offset=0.0, theta=0.3, start=123e-9):
    """6 GHz clock edges with sinusoidal phase modulation at f_ref"""
    k = np.arange(N * periods + 1)
    ideal = k * T * (1 + offset)
    return start + ideal + peak * np.sin(2 * np.pi * F_REF * ideal + theta)


def pm_spur(peak):
    return 20 * np.log10(2 * np.pi * peak / T / 2)


@pytest.mark.parametrize("peak", [2 * PS, 0.5 * PS])
def test_spur_and_dj_of_known_modulation(peak):
    edges = pm_clock(peak)
    assert spur_dbc(edges, F_REF) == pytest.approx(pm_spur(peak), abs=0.1)
    assert ps(dj_pp(edges)) == pytest.approx(ps(2 * peak), rel=0.05)


def test_spur_tells_a_factor_two_apart():
    step = spur_dbc(pm_clock(2 * PS), F_REF) - spur_dbc(pm_clock(1 * PS), F_REF)
    assert step == pytest.approx(20 * np.log10(2), abs=0.1)
    assert dj_pp(pm_clock(2 * PS)) / dj_pp(pm_clock(1 * PS)) == pytest.approx(2, rel=0.05)


def test_frequency_offset_is_not_jitter():
    still, moved = pm_clock(2 * PS), pm_clock(2 * PS, offset=1e-3)
    assert spur_dbc(moved, F_REF) == pytest.approx(spur_dbc(still, F_REF), abs=0.05)
    assert ps(dj_pp(moved)) == pytest.approx(ps(dj_pp(still)), rel=0.01)
    assert ps(dj_pp(moved)) == pytest.approx(4.0, rel=0.05)
    assert ps(dj_pp(pm_clock(0.0, offset=1e-3))) < 1e-3
    assert ps(np.mean(tie(moved))) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("step", [3 * PS, -3 * PS])
def test_dj_of_one_late_or_early_edge(step):
    # the middle edge moves the line's mean by step / 49 and not its slope
    edges = 123e-9 + np.arange(49) * T
    edges[24] += step
    assert ps(dj_pp(edges)) == pytest.approx(3.0, rel=1e-6)
    expected = np.full(49, -step / 49)
    expected[24] += step
    np.testing.assert_allclose(ps(tie(edges)), ps(expected), rtol=0, atol=1e-6)


def test_spur_needs_four_reference_periods():
    assert spur_dbc(pm_clock(2 * PS, periods=4), F_REF) == pytest.approx(pm_spur(2 * PS), abs=0.1)
    with pytest.raises(MeasureError):
        spur_dbc(pm_clock(2 * PS, periods=3), F_REF)


def test_crossings_of_a_sampled_sine():
    rng = np.random.default_rng(1)
    f, level = 1e9, 0.2
    t = np.sort(np.concatenate([[0, 5e-9], rng.uniform(0, 5e-9, 2000)]))
    v = np.sin(2 * np.pi * f * t)
    shift = np.arcsin(level) / (2 * np.pi * f)
    rise = np.arange(5) / f + shift
    fall = (np.arange(0, 5) + 0.5) / f - shift
    np.testing.assert_allclose(ps(crossings(t, v, level, "rise")), ps(rise), rtol=0, atol=0.5)
    np.testing.assert_allclose(ps(crossings(t, v, level, "fall")), ps(fall), rtol=0, atol=0.5)
    np.testing.assert_allclose(ps(crossings(t, v, level)), ps(rise), rtol=0, atol=0.5)


def test_ring_phase_sign_and_wrap():
    ref = np.arange(5) * T_REF
    ring = np.arange(5 * N) * T
    assert ps(ring_phase(ring + 10 * PS, ref, T)) == pytest.approx(np.full(5, 10.0))
    assert ps(ring_phase(ring - 10 * PS, ref, T)) == pytest.approx(np.full(5, -10.0))
    assert ps(ring_phase([70 * PS], [0.0], 100 * PS)[0]) == pytest.approx(-30.0)
    assert ps(ring_phase([50 * PS], [0.0], 100 * PS)[0]) == pytest.approx(50.0)
    assert ps(ring_phase([-50 * PS], [0.0], 100 * PS)[0]) == pytest.approx(50.0)


def test_ring_phase_takes_the_nearer_edge_in_either_order():
    assert ps(ring_phase([-30 * PS, 70 * PS], [0.0], 1e-9)[0]) == pytest.approx(-30.0)
    assert ps(ring_phase([-70 * PS, 30 * PS], [0.0], 1e-9)[0]) == pytest.approx(30.0)


def test_cycles_between_keeps_its_count_as_the_phase_passes_an_edge():
    ref = np.arange(6) * 24 * T
    # the ring runs 0.1% slow, so its edges pass from before each reference edge to after
    ring = (np.arange(-3, 24 * 5 + 4) - 0.05) * T * 1.001
    assert list(cycles_per_reference(ring, ref)).count(23) == 1
    assert list(cycles_between(ring, ref)) == [24] * 5
    # a slip of one ring cycle shows, early or late
    for index, extra in ((1, 1), (3, -1)):
        slipped = ring.copy()
        slipped[ring > ref[index] + 3 * T] += extra * T
        slipped = np.sort(np.unique(slipped))
        counts = cycles_between(slipped, ref)
        assert counts[index] == 24 - extra and np.count_nonzero(counts != 24) == 1


def test_cycles_between_needs_edges_around_the_references():
    ref = np.arange(3) * 24 * T
    ring = np.arange(0, 50) * T + 0.1 * T
    with pytest.raises(MeasureError):
        cycles_between(ring, ref)
    with pytest.raises(MeasureError):
        cycles_between(ring[:1] - T, ref)
    with pytest.raises(MeasureError):
        cycles_between(np.arange(-2, 60) * T, ref[:1])


def test_cycles_per_reference_is_half_open():
    assert list(cycles_per_reference([0, 0.5, 1, 1.5, 1.9], [0, 1, 2])) == [2, 3]
    assert list(cycles_per_reference([0.1, 0.5, 1.5, 2], [0, 1, 2])) == [2, 1]


def ring_in_lock(cycles=30, phase=30 * PS, drift=0.0):
    """ring edges at N per reference cycle; drift is the phase moved over 20 cycles"""
    period = T + drift / (20 * N)
    return phase + np.arange(cycles * N + 2) * period


REF = np.arange(31) * T_REF


def test_locked_clean_clock():
    flag, details = locked(ring_in_lock(), REF, N)
    assert flag
    assert np.all(details["counts"] == N)
    assert ps(details["drift"]) < 1e-3 and ps(details["spread"]) < 1e-3
    assert ps(details["period"]) == pytest.approx(ps(T))


def test_locked_near_half_period_does_not_wrap():
    ring = ring_in_lock(phase=T / 2 - 0.1 * PS)
    ring += 0.3 * PS * (np.floor(ring / T_REF) % 2)
    assert np.ptp(ring_phase(ring, REF, T)) > 0.9 * T
    flag, details = locked(ring, REF, N)
    assert flag
    assert ps(details["spread"]) == pytest.approx(0.3)


def test_slip_is_not_lock():
    ring = ring_in_lock()
    k = 20 * N
    ring = np.concatenate([ring[:k], ring[k] + np.arange(N - 1) * T_REF / (N - 1), ring[k + N:]])
    flag, details = locked(ring, REF, N)
    assert not flag
    assert sorted(set(details["counts"])) == [N - 1, N]


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_is_not_lock(sign):
    # 2 ps over 20 cycles moves 1.6 ps between the means of the first and last five
    flag, details = locked(ring_in_lock(drift=sign * 2 * PS), REF, N)
    assert not flag
    assert ps(details["drift"]) == pytest.approx(1.6)
    assert locked(ring_in_lock(drift=sign * 0.5 * PS), REF, N)[0]


def test_phase_spread_is_not_lock():
    ring = ring_in_lock(phase=0.3 * T)
    ring += 0.15 * T * (-1) ** np.floor(ring / T_REF)
    flag, details = locked(ring, REF, N)
    assert not flag
    assert ps(details["drift"]) < 0.1
    assert ps(details["spread"]) == pytest.approx(ps(0.3 * T))


def test_locked_needs_enough_edges():
    with pytest.raises(MeasureError):
        locked(ring_in_lock(), REF[:20], N)
    with pytest.raises(MeasureError):
        locked(ring_in_lock()[:1], REF, N)


def test_worst_in_both_orders():
    assert worst([-32.5, -33.1], "max") == (-32.5, 0)
    assert worst([-33.1, -32.5], "max") == (-32.5, 1)
    assert worst([-32.5, -33.1], "min") == (-33.1, 1)
    assert worst([-33.1, -32.5], "min") == (-33.1, 0)


def supply_current():
    """-100 uA with a 1 mA triangle from 0.2 to 0.4 ns in every 1 ns, on an uneven grid"""
    corners = (np.arange(8)[:, None] + [0.0, 0.2, 0.3, 0.4]).ravel() * 1e-9
    level = np.tile([100e-6, 100e-6, 1.1e-3, 100e-6], 8)
    t = np.union1d(corners, np.random.default_rng(2).uniform(0, 7.5e-9, 300))
    return t, -np.interp(t, corners, level)


def test_mean_power_of_known_current():
    t, i = supply_current()
    assert mean_power(t, i, 0.7, 0.05e-9, 5.05e-9) / UW == pytest.approx(140.0, rel=1e-9)
    assert mean_power(t, -i, 0.7, 0.05e-9, 5.05e-9) / UW == pytest.approx(140.0, rel=1e-9)
    assert mean_power(t, i, 0.7, 0.45e-9, 1.15e-9) / UW == pytest.approx(70.0, rel=1e-9)


def test_mean_power_window_outside_data():
    t, i = supply_current()
    for t0, t1 in [(-1e-9, 2e-9), (1e-9, 9e-9), (2e-9, 1e-9)]:
        with pytest.raises(MeasureError):
            mean_power(t, i, 0.7, t0, t1)


T4 = np.arange(4.0)
V4 = np.array([0.0, 1.0, 0.0, 1.0])


@pytest.mark.parametrize("call", [
    lambda: crossings([], [], 0.5),
    lambda: crossings(T4, V4[:3], 0.5),
    lambda: crossings(T4, [0, np.nan, 0, 1], 0.5),
    lambda: crossings([0, 1, np.inf, 3], V4, 0.5),
    lambda: crossings([0, 2, 1, 3], V4, 0.5),
    lambda: crossings([0, 1, 1, 3], V4, 0.5),
    lambda: crossings(T4, V4, 0.5, "rising"),
    lambda: tie([0.0, 1.0]),
    lambda: dj_pp([0.0, 1.0, np.nan]),
    lambda: spur_dbc(pm_clock(2 * PS), 0.0),
    lambda: spur_dbc(pm_clock(2 * PS), 4e9),
    lambda: ring_phase([], [0.0], T),
    lambda: cycles_per_reference([0.0, 1.0], [0.0]),
    lambda: mean_power(T4, [0.0, 1.0, np.nan, 1.0], 0.7, 0.5, 2.5),
    lambda: worst([], "max"),
    lambda: worst([1.0, np.nan], "max"),
    lambda: worst([1.0, 2.0], "maximum"),
])
def test_garbled_input_fails(call):
    with pytest.raises(MeasureError):
        call()
