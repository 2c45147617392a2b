import dataclasses

import numpy as np
import pytest

from drisa import measure
from drisa.model import (ModelError, Params, filter_state, linear, linear_step, lock_point,
                         settle_cycles, simulate, step_error_pct)

PS = 1e-12
F_REF = 250e6
N = 24
T_RING = 1 / (N * F_REF)
V_LOCK = 0.35
KPD = 0.3
Q_PER_V = 25e-6 * 125e-12


def sine_table(kpd=KPD, shift=0.0, harmonic=1):
    """held p3 - n3 of a sinusoidal ring, falling through zero at phase shift"""
    phase = np.linspace(-T_RING / 2, T_RING / 2, 721)
    return phase, -kpd * np.sin(2 * np.pi * harmonic * (phase - shift) / T_RING)


def plan(**change):
    """the plan's tt loop: Kpd 0.3 V/rad, gm 25 uS, 125 ps pulse, Kvco 3 GHz/V at 6 GHz"""
    phase, held = sine_table()
    values = dict(f_ref=F_REF, n=N, ring_poly=[3e9, N * F_REF - 3e9 * V_LOCK],
                  held_phase_s=phase, held_v=held, q_per_v=Q_PER_V, q_offset=0.0,
                  pulse_delay=60 * PS, pulse_width=125 * PS, r=10e3, c1=12e-12, c2=0.4e-12)
    values.update(change)
    return Params(**values)


def from_lock(params, step, cycles, start=None):
    vctrl, phase = lock_point(params if start is None else start)
    return simulate(params, vctrl, vctrl, phase + step, cycles)


# linear loop, figures worked by hand: crossover Kpd gm D R Kvco = 7.03 MHz before
# the zero's and pole's corrections, zero 1.33 MHz, pole 41.1 MHz, exp(-s T/2)


def test_plan_figures_continuous():
    figures = linear(plan())
    assert figures.crossover / 1e6 == pytest.approx(6.84, rel=0.03)
    assert figures.bandwidth / 1e6 == pytest.approx(10.64, rel=0.03)
    assert figures.phase_margin == pytest.approx(64.66, abs=1.0)
    assert figures.kpd == pytest.approx(KPD, rel=1e-3)
    assert figures.kvco == pytest.approx(3e9, rel=1e-9)


def test_plan_figures_sampled_agree_near_crossover():
    continuous, sampled = linear(plan()), linear(plan(), sampled=True)
    assert sampled.sampled and not continuous.sampled
    assert sampled.crossover / 1e6 == pytest.approx(continuous.crossover / 1e6, rel=0.02)
    assert sampled.bandwidth / 1e6 == pytest.approx(9.77, rel=0.03)
    assert sampled.phase_margin == pytest.approx(68.6, abs=1.0)


def test_doubled_pump_doubles_the_crossover():
    base = linear(plan()).crossover
    doubled = linear(plan(q_per_v=2 * Q_PER_V)).crossover
    assert doubled / base == pytest.approx(1.91, abs=0.1)


def test_crossover_follows_kpd_and_ring_gain():
    phase, held = sine_table(kpd=2 * KPD)
    base = linear(plan()).crossover
    assert linear(plan(held_v=held)).crossover / base == pytest.approx(1.91, abs=0.1)
    steep = plan(ring_poly=[6e9, N * F_REF - 6e9 * V_LOCK])
    assert linear(steep).crossover / base == pytest.approx(1.91, abs=0.1)


# lock point


def test_lock_point_of_the_plan():
    vctrl, phase = lock_point(plan())
    assert vctrl == pytest.approx(V_LOCK, abs=1e-12)
    assert phase / PS == pytest.approx(0, abs=1e-6)


def test_offset_moves_the_lock_to_a_negative_held_value():
    # q_offset = half the peak charge, so sin(2 pi phase / T) = 1/2 at lock
    vctrl, phase = lock_point(plan(q_offset=0.5 * KPD * Q_PER_V))
    assert phase / PS == pytest.approx(T_RING / 12 / PS, abs=0.01)
    vctrl, phase = lock_point(plan(q_offset=-0.5 * KPD * Q_PER_V))
    assert phase / PS == pytest.approx(-T_RING / 12 / PS, abs=0.01)


@pytest.mark.parametrize("shift", [10 * PS, -10 * PS])
def test_lock_picks_the_stable_zero_nearest_zero_phase(shift):
    phase, held = sine_table(shift=shift, harmonic=2)
    assert lock_point(plan(held_v=held))[1] / PS == pytest.approx(shift / PS, abs=0.01)


@pytest.mark.parametrize("curve", [2e9, -5e9])
def test_lock_voltage_takes_the_root_with_positive_gain(curve):
    poly = np.polyadd(curve * np.poly([V_LOCK, V_LOCK]), [3e9, N * F_REF - 3e9 * V_LOCK])
    assert lock_point(plan(ring_poly=poly))[0] == pytest.approx(V_LOCK, abs=1e-9)


def test_no_lock_point_fails():
    with pytest.raises(ModelError, match="no stable lock point"):
        lock_point(plan(q_offset=2 * KPD * Q_PER_V))
    with pytest.raises(ModelError, match="never runs"):
        lock_point(plan(ring_poly=[1e9, 0.0, 7e9]))


# filter


def test_filter_charge_sharing():
    # 1 fC in 1 ps lands on C2, then shares over C1 + C2
    vctrl, vc1 = filter_state(plan(), 0.3, 0.3, 1e-3, 1 * PS)
    assert (vctrl - 0.3) * 1e3 == pytest.approx(1e-15 / 0.4e-12 * 1e3, rel=0.01)
    assert (vctrl - 0.3) * (0.4e-12) + (vc1 - 0.3) * 12e-12 == pytest.approx(1e-15, rel=1e-9)
    vctrl, vc1 = filter_state(plan(), vctrl, vc1, 0.0, 100e-9)
    assert (vctrl - 0.3) * 1e6 == pytest.approx(1e-15 / 12.4e-12 * 1e6, rel=1e-6)
    assert (vc1 - 0.3) * 1e6 == pytest.approx(1e-15 / 12.4e-12 * 1e6, rel=1e-6)


# edge-by-edge run


def test_zero_step_stays_put():
    params = plan(q_offset=0.5 * KPD * Q_PER_V)
    vctrl, phase = lock_point(params)
    run = simulate(params, vctrl, vctrl, phase, 60)
    assert np.max(np.abs(run.phase - phase)) / PS < 0.01
    assert np.max(np.abs(run.vctrl - vctrl)) < 1e-9
    assert measure.locked(run.ring_edges, run.clks_edges, N, drift=0.01 * PS)[0]


def test_phase_convention_and_ring_gain():
    # 10 mV above lock with no charge on the first edge: 30 MHz fast, so the ring
    # gains 0.12 of a cycle by the next clks edge, 19.90 ps at 6.03 GHz
    run = simulate(plan(), V_LOCK + 0.01, V_LOCK + 0.01, 0.0, 1)
    assert run.phase[0] / PS == pytest.approx(0.0, abs=1e-6)
    assert run.phase[1] / PS == pytest.approx(0.12 / 6.03e9 / PS, abs=0.01)
    run = simulate(plan(), V_LOCK, V_LOCK, 5 * PS, 1)
    assert run.ring_edges[0] / PS == pytest.approx(-5.0, abs=1e-6)
    assert run.phase[0] / PS == pytest.approx(5.0, abs=1e-6)


def test_run_shape():
    run = simulate(plan(), V_LOCK, V_LOCK, 0.0, 30)
    assert run.clks_edges.size == run.phase.size == run.vctrl.size == 31
    assert np.all(np.diff(run.clks_edges) / PS == pytest.approx(4000.0, abs=1e-6))
    assert run.ring_edges[-1] > run.clks_edges[-1]
    assert np.all(measure.cycles_per_reference(run.ring_edges, run.clks_edges) == N)


def test_tiny_step_follows_the_linear_discrete_loop():
    step = 0.5 * PS
    run = from_lock(plan(), step, 120)
    lock = lock_point(plan())[1]
    assert step_error_pct(run.phase - lock, linear_step(plan(), step, 120), step) < 1.0


def test_tiny_step_with_offset_follows_the_linear_discrete_loop():
    params = plan(q_offset=0.5 * KPD * Q_PER_V)
    step = -0.5 * PS
    run = from_lock(params, step, 120)
    lock = lock_point(params)[1]
    assert step_error_pct(run.phase - lock, linear_step(params, step, 120), step) < 1.0


@pytest.mark.parametrize("step", [10 * PS, -10 * PS])
def test_step_decays_toward_lock(step):
    run = from_lock(plan(), step, 100)
    error = run.phase - lock_point(plan())[1]
    assert error[0] / PS == pytest.approx(step / PS, abs=1e-6)
    assert np.sign(error[3]) == np.sign(step) and abs(error[3]) < abs(step)
    assert np.max(np.abs(error[-10:])) < 0.05 * abs(step)


def test_flipped_pump_sign_grows():
    flipped = plan(q_per_v=-Q_PER_V)
    run = from_lock(flipped, 2 * PS, 12, start=plan())
    error = run.phase - lock_point(plan())[1]
    assert np.all(np.diff(error) > 0)
    assert error[-1] > 5 * error[0]


# settling


def test_settling_grows_with_the_step():
    small = settle_cycles(plan(), 10 * PS, most=120)
    large = settle_cycles(plan(), 20 * PS, most=120)
    assert 20 < small < large < 120


def test_settling_shrinks_with_more_loop_gain():
    base = settle_cycles(plan(), 20 * PS, most=120)
    assert settle_cycles(plan(q_per_v=1.27 * Q_PER_V), 20 * PS, most=120) < base
    assert settle_cycles(plan(q_per_v=0.77 * Q_PER_V), 20 * PS, most=120) > base


def test_settle_cycles_is_the_first_locked_length():
    cycles = settle_cycles(plan(), 20 * PS, most=120)
    run = from_lock(plan(), 20 * PS, 120)
    bound = 1 * PS / 1.2
    assert measure.locked(run.ring_edges, run.clks_edges[:cycles + 1], N, drift=bound)[0]
    assert not measure.locked(run.ring_edges, run.clks_edges[:cycles], N, drift=bound)[0]


def test_no_settling_fails():
    with pytest.raises(ModelError, match="not locked"):
        settle_cycles(plan(), 20 * PS, most=20)


# step error


def test_step_error_picks_the_largest_difference_in_both_orders():
    model = np.array([10.0, 5.0, 1.0, 0.0]) * PS
    measured = np.array([10.0, 4.0, 3.0, 0.0]) * PS
    assert step_error_pct(model, measured, 10 * PS) == pytest.approx(20.0, abs=1e-9)
    assert step_error_pct(measured, model, 10 * PS) == pytest.approx(20.0, abs=1e-9)
    assert step_error_pct(model[::-1], measured[::-1], -10 * PS) == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("model, measured, step", [
    ([1.0, 2.0], [1.0], 1.0),
    ([], [], 1.0),
    ([1.0, np.nan], [1.0, 2.0], 1.0),
    ([1.0, 2.0], [1.0, 2.0], 0.0),
    (["a", "b"], [1.0, 2.0], 1.0),
    ([1.0, 2.0], [1.0, 2.0], "step"),
])
def test_step_error_garbled_input_fails(model, measured, step):
    with pytest.raises(ModelError):
        step_error_pct(model, measured, step)


# parameters


def test_missing_parameter_fails():
    values = dataclasses.asdict(plan())
    del values["c2"]
    with pytest.raises(ModelError, match="missing parameters: c2"):
        Params(**values)


@pytest.mark.parametrize("change, message", [
    (dict(r=-10e3), "r: must be positive"),
    (dict(c1=0.0), "c1: must be positive"),
    (dict(f_ref=np.inf), "f_ref: must be a finite"),
    (dict(c2="0.4p"), "c2: not a number"),
    (dict(n=0), "n: must be a whole number"),
    (dict(n=24.5), "n: must be a whole number"),
    (dict(n=True), "n: must be a whole number"),
    (dict(q_per_v=0.0), "q_per_v: must not be zero"),
    (dict(q_offset=np.nan), "q_offset: must be a finite"),
    (dict(pulse_width=0.0), "pulse_width: must be positive"),
    (dict(pulse_delay=-1 * PS), "pulse_delay: must be at least"),
    (dict(pulse_delay=3.9e-9), "must end inside the reference period"),
    (dict(ring_poly=[6e9]), "ring_poly: need a 1-D array"),
    (dict(ring_poly=[0.0, 6e9]), "does not depend on vctrl"),
    (dict(ring_poly=[[3e9, 5e9]]), "ring_poly: need a 1-D array"),
    (dict(held_v=np.zeros(720)), "held_phase_s has 721 values, held_v 720"),
    (dict(held_phase_s=np.linspace(-T_RING / 2, T_RING / 2, 721)[::-1]), "do not increase"),
    (dict(held_phase_s=np.linspace(-T_RING / 3, T_RING / 3, 721)), "less than one ring period"),
    (dict(held_v=np.full(721, np.nan)), "held_v: holds non-finite"),
    (dict(held_v=[None] * 721), "held_v: not an array"),
])
def test_garbled_parameter_fails(change, message):
    with pytest.raises(ModelError, match=message):
        plan(**change)


@pytest.mark.parametrize("args", [
    (np.nan, V_LOCK, 0.0, 10),
    (V_LOCK, "0.35", 0.0, 10),
    (V_LOCK, V_LOCK, 0.0, 0),
    (V_LOCK, V_LOCK, 0.0, 2.5),
])
def test_garbled_start_fails(args):
    with pytest.raises(ModelError):
        simulate(plan(), *args)


def test_stopped_ring_fails():
    with pytest.raises(ModelError, match="ring stopped"):
        simulate(plan(), -2.0, -2.0, 0.0, 5)
