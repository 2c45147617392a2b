import dataclasses
import math
import re

import numpy as np
from types import SimpleNamespace
import pytest

from drisa import loopbench as lb
from drisa import trim
from drisa.loopbench import BenchError
from drisa.spice import SpiceError

PS = 1e-12
T = 1 / 6e9


def sampled(t, coefficients):
    return lb.waveform(coefficients, t / T)


def test_harmonics_recover_a_known_waveform():
    known = np.array([0.35, 0.30, -0.05, 0.0, 0.02, 0.01, 0.0, 0.0, 0.0, 0.0, 0.0])
    t = np.linspace(0, 5 * T, 1501)
    edges = np.arange(6) * T
    fits, residual = lb.harmonics(t, sampled(t, known), edges)
    np.testing.assert_allclose(fits, known, atol=1e-6)
    assert residual < 1e-6


def test_harmonics_follow_a_moving_period():
    # edges 1% apart in period, phase zero at each edge
    edges = np.cumsum(np.r_[0, T, 1.01 * T, 0.99 * T])
    t = np.linspace(edges[0], edges[-1], 3000)
    phase = lb.cycle_phase(t, edges)
    v = 0.3 * np.sin(2 * np.pi * phase)
    fits, _ = lb.harmonics(t, v, edges, 3)
    assert fits[2] == pytest.approx(0.3, abs=1e-4)
    assert abs(fits[1]) < 1e-4


def test_harmonics_refuse_too_few_samples():
    with pytest.raises(BenchError):
        lb.harmonics(np.linspace(0, T, 10), np.zeros(10), np.array([0, T]))


def test_cycle_phase_needs_ordered_edges():
    with pytest.raises(BenchError):
        lb.cycle_phase(np.array([0.5]), np.array([2.0, 1.0]))


def test_expression_matches_waveform():
    coefficients = np.array([0.1, 0.2, -0.3, 0.05, 0.04])
    text = lb.expression(coefficients, "x")
    for x in (0.0, 0.13, 0.5, 0.77):
        value = eval(text.replace("pi", "math.pi").replace("cos(", "math.cos(")
                     .replace("sin(", "math.sin(").replace("(x)", f"({x})"))
        assert value == pytest.approx(float(lb.waveform(coefficients, x)), abs=1e-9)


def test_quadratic_lock_on_a_known_curve():
    volts = [0.30, 0.35, 0.40]
    freqs = [5.8e9 + 3e9 * (v - 0.30) + 2e9 * (v - 0.30) ** 2 for v in volts]
    fit, vctrl, kvco = lb.quadratic_lock(volts, freqs, 6.0e9)
    expected = 0.30 + (-3 + math.sqrt(9 + 4 * 2 * 0.2)) / (2 * 2)
    assert vctrl == pytest.approx(expected, abs=1e-9)
    assert kvco == pytest.approx(3e9 + 4e9 * (expected - 0.30), rel=1e-6)


def test_quadratic_lock_refuses_a_falling_curve():
    with pytest.raises(BenchError):
        lb.quadratic_lock([0.3, 0.4], [6.2e9, 5.8e9], 6.0e9)
    with pytest.raises(BenchError):
        lb.quadratic_lock([0.3, 0.3], [5.8e9, 6.2e9], 6.0e9)


def test_trim_code_from_two_codes():
    k = dataclasses.replace(trim.load(), target=375, width_origin_ps=46)
    widths = {4: 100 * PS, 12: 212 * PS}
    code, width, want = lb.trim_code(3e9, widths, k)
    assert want / PS == pytest.approx(125, abs=1e-9)
    # 14 ps a code: (125 - 46) / 14 - 1/2 = 5.14
    assert code == 5
    assert width / PS == pytest.approx(114, abs=1e-9)
    # the order the two codes come in does not matter
    assert lb.trim_code(3e9, dict(reversed(list(widths.items()))), k) == (code, width, want)
    # doubling Kvco halves the wanted width, (62.5 - 46) / 14 - 1/2 = 0.68
    assert lb.trim_code(6e9, widths, k)[0] == 0
    assert lb.trim_code(6e9, widths, k)[2] / PS == pytest.approx(62.5, abs=1e-9)
    # the same code as drisa.trim's rule on a width line of 14 ps a code through 46 ps
    for kvco in (2e9, 2.5e9, 3.5e9, 4.5e9):
        c = lb.trim_code(kvco, {0: 46 * PS, 16: (46 + 16 * 14) * PS}, k)[0]
        assert (14 * (c + 0.5) + 46) * kvco / 1e9 <= 375 < (14 * (c + 1.5) + 46) * kvco / 1e9


def test_gain_step_asks_the_taps_the_logic_asks():
    k = trim.load()
    # a straight ring of 3 GHz/V through 6 GHz at 0.35 V; N = 24 wants exactly 6 GHz
    ring = lambda tap: 6e9 + 3e9 * (tap / 14 * 0.7 - 0.35)
    asked, kvco = lb.gain_step(ring, 24, k)
    # 64 x 6 GHz / 250 MHz = 1536 = 64 N, not above C7, so the side is 6/14 and
    # the target is nearer C7, so the third is 8/14
    assert sorted(asked) == [6, 7, 8]
    assert kvco / 1e9 == pytest.approx(3.0, rel=0.02)
    # a ring 2% fast puts the target below C7 and past C6, so the triple centres on 6/14
    fast = lambda tap: 1.02 * ring(tap)
    asked, kvco = lb.gain_step(fast, 24, k)
    assert sorted(asked) == [5, 6, 7]
    assert kvco / 1e9 == pytest.approx(3.06, rel=0.02)


def test_gain_step_refuses_a_flat_ring():
    with pytest.raises(BenchError, match="gain step fails"):
        lb.gain_step(lambda tap: 6e9, 24, trim.load())


def test_trim_code_refuses_bad_widths():
    with pytest.raises(BenchError):
        lb.trim_code(3e9, {4: 200 * PS, 12: 100 * PS}, trim.load())
    with pytest.raises(BenchError):
        lb.trim_code(-3e9, {4: 100 * PS, 12: 200 * PS}, trim.load())


def test_charge_fit_slope_and_sign():
    deltas = np.array([-0.04, 0.0, 0.04, -0.04])
    charges = 3.9e-15 * deltas + 38e-18
    slope, offset = lb.charge_fit(deltas, charges)
    assert slope == pytest.approx(3.9e-15, rel=1e-9)
    assert offset == pytest.approx(38e-18, rel=1e-9)
    assert lb.charge_fit(deltas, -charges)[0] < 0
    with pytest.raises(BenchError):
        lb.charge_fit([0.0, 0.0], [1e-15, 2e-15])


def test_phases_sign_follows_the_ring():
    falls = np.arange(100) * T
    clks = np.array([10 * T + 5 * PS, 30 * T - 7 * PS])
    theta = lb.phases(falls, clks)
    # positive when the ring crossed first
    np.testing.assert_allclose(theta / PS, [5, -7], atol=1e-6)


def test_filter_charge_drops_the_ripple():
    t = np.linspace(0, 8e-9, 80001)
    vctrl = 0.35 + 0.5e-3 * np.sin(2 * np.pi * t / T) + 1e-3 * (t > 4e-9)
    vc1 = np.full_like(t, 0.35)
    charge = lb.filter_charge(t, vctrl, vc1, [3e-9, 7e-9], T, 12e-12, 0.4e-12)
    assert (charge[1] - charge[0]) / 1e-15 == pytest.approx(0.4, abs=0.01)
    with pytest.raises(BenchError):
        lb.filter_charge(t[:3], vctrl[:3], vc1[:3], [1e-9], T, 12e-12, 0.4e-12)


def test_ripple_free_averages_the_period_before():
    t = np.linspace(0, 8e-9, 80001)
    v = 0.35 + 1e-3 * np.sin(2 * np.pi * t / T) + 2e-3 * t / T
    # the ramp over the period before 5 T averages to its value at 4.5 T
    assert lb.ripple_free(t, v, 5 * T, T) == pytest.approx(0.35 + 9e-3, abs=1e-6)
    with pytest.raises(BenchError):
        lb.ripple_free(t[:3], v[:3], 1e-9, T)


def loop_params(kvco=3e9):
    """the plan's tt loop: a sine held table of 0.3 V/rad falling through zero at zero
    phase, 6 GHz at 0.35 V"""
    from drisa import model
    phase = np.linspace(-T / 2, T / 2, 721)
    return model.Params(f_ref=250e6, n=24, ring_poly=[kvco, 6e9 - kvco * 0.35],
                        held_phase_s=phase, held_v=-0.3 * np.sin(2 * np.pi * phase / T),
                        q_per_v=25e-6 * 125e-12, q_offset=0.0, pulse_delay=60 * PS,
                        pulse_width=125 * PS, r=10e3, c1=12e-12, c2=0.4e-12)


def model_runs(params):
    """the two transistor runs as the model gives them, 3 ps either side of lock, from a
    vctrl 0.2 mV high so that both drift"""
    from drisa import model
    runs = {}
    for sign, cycles in ((1, 10), (-1, 5)):
        run = model.simulate(params, 0.3502, 0.3502, sign * 3 * PS, cycles)
        runs[sign] = dict(theta=run.phase.copy(), v0=0.3502, vc1_0=0.3502)
    return runs


def test_gap_error_of_the_model_itself_is_the_bump():
    runs = model_runs(loop_params())
    error, gap, (upper, lower) = lb.gap_error(loop_params(), runs[1], runs[-1])
    assert error == pytest.approx(0.0, abs=1e-6)
    np.testing.assert_allclose(gap, runs[1]["theta"][:6] - runs[-1]["theta"], atol=1e-18)
    # each prediction from its own run's start
    assert upper.phase[0] / PS == pytest.approx(3.0, abs=1e-9)
    assert lower.phase[0] / PS == pytest.approx(-3.0, abs=1e-9)
    # 0.9 ps on the run below the lock at one cycle, against a first gap of 6 ps
    runs[-1]["theta"][3] += 0.9 * PS
    assert lb.gap_error(loop_params(), runs[1], runs[-1])[0] == pytest.approx(15.0, abs=1e-6)


def test_gap_error_cancels_a_common_drift():
    runs = model_runs(loop_params())
    for sign, run in runs.items():
        run["theta"] = run["theta"] - 0.5 * PS * np.arange(run["theta"].size)
    assert lb.gap_error(loop_params(), runs[1], runs[-1])[0] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("early, late", [(0.3, 0.9), (0.9, 0.3)])
def test_gap_error_takes_the_worst_cycle_in_either_order(early, late):
    runs = model_runs(loop_params())
    runs[1]["theta"][2] += early * PS
    runs[-1]["theta"][4] += late * PS
    assert lb.gap_error(loop_params(), runs[1], runs[-1])[0] == pytest.approx(15.0, abs=1e-6)


@pytest.mark.parametrize("model_kvco, ring_kvco", [(3e9, 6e9), (6e9, 3e9)])
def test_gap_error_sees_kvco_off_by_two(model_kvco, ring_kvco):
    runs = model_runs(loop_params(ring_kvco))
    assert lb.gap_error(loop_params(model_kvco), runs[1], runs[-1])[0] > 20


def test_gap_error_needs_the_runs_in_order():
    runs = model_runs(loop_params())
    with pytest.raises(BenchError, match="not in order"):
        lb.gap_error(loop_params(), runs[-1], runs[1])


@pytest.mark.parametrize("change", [
    dict(v0=None), dict(vc1_0="x"), dict(theta="abc"), dict(theta=[3 * PS]),
    dict(theta=[3 * PS, np.nan, 2 * PS]), dict(v0=np.inf), dict(theta=np.zeros((2, 2))),
])
def test_gap_error_refuses_a_garbled_run(change):
    runs = model_runs(loop_params())
    runs[1].update(change)
    with pytest.raises(BenchError):
        lb.gap_error(loop_params(), runs[1], runs[-1])


@pytest.mark.parametrize("key", ["theta", "v0", "vc1_0"])
def test_gap_error_refuses_a_missing_start(key):
    runs = model_runs(loop_params())
    del runs[-1][key]
    with pytest.raises(BenchError, match=key):
        lb.gap_error(loop_params(), runs[1], runs[-1])


def test_gap_error_needs_three_shared_edges():
    runs = model_runs(loop_params())
    runs[-1]["theta"] = runs[-1]["theta"][:2]
    with pytest.raises(BenchError, match="too few"):
        lb.gap_error(loop_params(), runs[1], runs[-1])


def test_correction_sign():
    k = np.arange(11)
    plus = 1 * PS + 3 * PS * np.exp(-k / 4)
    minus = 1 * PS - 3 * PS * np.exp(-k / 4)
    right, gap = lb.correction(plus, minus)
    assert right
    np.testing.assert_allclose(gap / PS, 6 * np.exp(-k / 4), atol=1e-9)
    # a common drift on top changes nothing
    assert lb.correction(plus - 0.5 * PS * k, minus - 0.5 * PS * k)[0]
    # phases that run away from each other
    assert not lb.correction(1 * PS + 3 * PS * np.exp(k / 8), 1 * PS - 3 * PS * np.exp(k / 8))[0]
    # a common drift alone is no correction
    assert not lb.correction(4 * PS - 0.5 * PS * k, -2 * PS - 0.5 * PS * k)[0]
    with pytest.raises(BenchError):
        lb.correction(minus, plus)


def test_correction_over_the_shorter_run():
    k = np.arange(11)
    plus = 1 * PS + 3 * PS * np.exp(-k / 4)
    minus = 1 * PS - 3 * PS * np.exp(-k / 4)
    right, gap = lb.correction(plus, minus[:6])
    assert right and gap.size == 6
    assert gap[-1] / PS == pytest.approx(6 * math.exp(-5 / 4), abs=1e-9)
    right, gap = lb.correction(plus[:6], minus)
    assert right and gap.size == 6
    # a gap that closes over ten cycles but not over the first five is no correction there
    slow = 3 * PS * (1 - 0.01 * k)
    assert not lb.correction(1 * PS + slow, (1 * PS - slow)[:6])[0]
    with pytest.raises(BenchError):
        lb.correction(plus, minus[:2])
    with pytest.raises(BenchError):
        lb.correction([], minus)


def test_hold_releases_at_its_time():
    line = lb.hold_line("x1.vctrl", 0.35, 2e-9)
    assert line.startswith("Bhold x1.vctrl 0 I=(v(x1.vctrl)-0.35)*0.01*")
    gain = re.search(r"max\(0,min\(1,\((\S+)-time\)/(\S+)\)\)$", line)
    release, ramp = float(gain.group(1)), float(gain.group(2))
    assert release / 1e-12 == pytest.approx(2000, abs=1e-9)
    assert ramp / 1e-12 == pytest.approx(20, abs=1e-9)
    for node, level, at in (("x1 vctrl", 0.35, 2e-9), ("x1.vctrl", 1.2, 2e-9), ("x1.vctrl", 0.35, 1e-12)):
        with pytest.raises(BenchError):
            lb.hold_line(node, level, at)


def test_read_raw_rejects_garbled_files(tmp_path):
    missing = tmp_path / "none.raw"
    with pytest.raises(SpiceError):
        lb.read_raw(missing)
    text = tmp_path / "text.raw"
    text.write_bytes(b"Title: x\nValues:\n0 0\n")
    with pytest.raises(SpiceError):
        lb.read_raw(text)
    short = tmp_path / "short.raw"
    short.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n"
                      b"\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n" + np.zeros(4).tobytes())
    with pytest.raises(SpiceError):
        lb.read_raw(short)


def test_read_raw_reads_a_known_file(tmp_path):
    path = tmp_path / "ok.raw"
    values = np.array([[0.0, 0.1], [1e-12, 0.2], [2e-12, 0.3]])
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n"
                     b"\t0\ttime\ttime\n\t1\tV(a)\tvoltage\nBinary:\n" + values.astype("<f8").tobytes())
    w = lb.read_raw(path)
    np.testing.assert_allclose(w["v(a)"], [0.1, 0.2, 0.3])
    np.testing.assert_allclose(w["time"] / PS, [0, 1, 2])


def test_snapshot_interpolates_named_nodes():
    w = {"time": np.array([0.0, 1e-9]), "v(x1.a)": np.array([0.0, 1.0]),
         "i(vdd)": np.array([1.0, 1.0]), "v(xspine.x%1)": np.array([0.0, 0.0])}
    state = lb.snapshot(w, 0.25e-9)
    assert state == {"x1.a": pytest.approx(0.25, abs=1e-12)}


def test_smooth_reference_rises_at_the_edge():
    text = lb.smooth_reference(10e-9, 0.7)
    sharp = float(text.split("tanh(")[1].split("*")[0])
    for time, level in ((10e-9, 0.35), (11e-9, 0.7), (12e-9 + 1e-9, 0.0)):
        value = 0.7 * 0.5 * (1 + math.tanh(sharp * math.sin(2 * math.pi * (time - 10e-9) / 4e-9)))
        assert value == pytest.approx(level, abs=1e-3)
    assert lb.smooth_reference(None, 0.7) == "Vref ref 0 0"


@pytest.mark.parametrize("n", ["15", "25"])
def test_n_outside_range_is_refused(n, capsys):
    with pytest.raises(SystemExit) as stop:
        lb.main(["--n", n])
    assert stop.value.code == 2
    assert "outside 16 to 24" in capsys.readouterr().err


def test_passive_values_at_a_corner():
    from drisa.spice import Corner
    corner = Corner("ss", rscale=1.2, cscale=0.8)
    assert lb.passive("{10k*rscale}", corner) == pytest.approx(12e3, rel=1e-12)
    assert lb.passive("{12p*cscale}", corner) / 1e-12 == pytest.approx(9.6, rel=1e-12)
    assert lb.passive("0.4p", corner) / 1e-12 == pytest.approx(0.4, rel=1e-12)
    assert lb.passive("{1meg*rscale}", corner) == pytest.approx(1.2e6, rel=1e-12)
    for garbled in ("{10k*wscale}", "ten", "{10x*rscale}", ""):
        with pytest.raises(BenchError):
            lb.passive(garbled, corner)


def test_periodic_fit_of_a_known_table():
    phase = np.arange(12) / 12
    value = 0.1 + 0.3 * np.sin(2 * np.pi * phase) - 0.05 * np.cos(4 * np.pi * phase)
    fits, residual = lb.periodic_fit(phase, value, 3)
    np.testing.assert_allclose(fits, [0.1, 0, 0.3, -0.05, 0, 0, 0], atol=1e-12)
    assert residual < 1e-12
    with pytest.raises(BenchError):
        lb.periodic_fit(phase[:7], value[:7], 3)


def fake_result():
    grid = np.linspace(0, 166e-12, 13)
    held = dict(grid=grid, table=0.3 * np.sin(2 * np.pi * grid / 166e-12),
                charges=1e-15 * np.sin(2 * np.pi * grid / 166e-12))
    bench = SimpleNamespace(corner=SimpleNamespace(name="tt"), n=24,
                            cpu={"band08": 30.0, "settle": 1200.0, "ten+": 660.0, "companion-": 300.0})
    lin = SimpleNamespace(kpd=0.34, crossover=7e6, bandwidth=11e6, phase_margin=64.0, phase=10e-12)
    details = dict(drift=0.2e-12, spread=0.4e-12)
    settle = dict(first_div=1.2e-9, first_clks=1.19e-9, details=details, step=12e-12,
                  final=9.5e-12, counts=dict(upz=0, dnz=0, slip=0), locked=True, error=8.4)
    ten = dict(counts=np.full(10, 24), theta=np.array([13e-12, 12e-12]),
               charge=np.array([0.0, -1e-15]), lock=dict(upz=1, dnz=0, slip=0), spur=-70.0,
               dj=0.4e-12, power=2.4e-3, div_lead=40e-12)
    return dict(bench=bench, settle=settle, known={8: 5.56e9, 9: 5.96e9}, band=9, v_lock=0.36,
                kvco=3.7e9, lock=dict(residual=0.004),
                pumps={4: dict(width=95e-12, delay=36e-12, q_per_v=2.5e-15, q_offset=27e-18)},
                preset_f={6: 5.79e9, 7: 5.96e9, 8: 6.11e9}, kvco_logic=3.1e9, trim=5, width=110e-12,
                width_wanted=109e-12, target=0.330, clks_delay=41e-12, held=held, linear=lin,
                params=SimpleNamespace(q_per_v=2.5e-15), step=10e-12, cycles=35, wanted=35,
                runs={1: dict(ten, spur=-71.0), -1: dict(counts=np.full(5, 24), theta=np.array([7e-12, 9e-12]),
                                                        charge=np.array([0.0, 1e-15]), div_lead=40e-12,
                                                        lock=dict(upz=0, dnz=2, slip=1))},
                gap=np.array([6e-12, 0.4e-12]), model_gap=np.array([6e-12, 0.5e-12]), ten_error=12.3,
                right=True, counted=True, locked=True)


def test_report_prints_every_figure(capsys):
    lb.report(fake_result())
    out = capsys.readouterr().out
    figures = [line for line in out.splitlines() if not line.startswith("#")]
    assert figures == ["locked = 1", "helper_pulses = 3", "slip_flags = 1",
                       "spur_dbc = -71.00", "dj_pp_ps = 0.400", "power_mw = 2.400",
                       "step_error_pct = 8.40", "step_error_pct = 12.30", "cpu_minutes = 20.00",
                       "cpu_minutes = 11.00", "cpu_minutes = 5.00"]
    assert "# 10 cycles +3 ps" in out and "# 5 cycles -3 ps" in out
    assert "6/14 5.7900, 7/14 5.9600, 8/14 6.1100 GHz at the taps it counts" in out
    assert "# the model's gap, each run from its own start (ps): 6.00 0.50" in out
    assert "# probes took 0.50 CPU minutes: band08 30 s" in out


def lock_wave(slip, upz=(), dnz=()):
    """a 10 ns run with rising edges of 50 ps on slip, upz and dnz at the given times"""
    t = np.linspace(0, 10e-9, 10001)

    def pulses(edges, width=0.3e-9):
        v = np.zeros_like(t)
        for at in edges:
            v[(t >= at) & (t < at + width)] = 0.7
        return v
    return {"time": t, "v(slip)": slip(t), "v(x1.upz)": pulses(upz), "v(x1.dnz)": pulses(dnz)}


def test_lock_counts_counts_after_release_and_clear():
    bench = SimpleNamespace(vdd=0.7)
    # the flag high from the start is cleared at 2 ns, rises again at 6 ns
    w = lock_wave(lambda t: np.where((t < 2e-9) | (t > 6e-9), 0.7, 0.0), upz=(1e-9, 4e-9), dnz=(5e-9,))
    assert lb.lock_counts(bench, w, release=3e-9, clear=2e-9) == dict(upz=1, dnz=1, slip=1)
    assert lb.lock_counts(bench, w, release=0.5e-9, clear=7e-9) == dict(upz=2, dnz=1, slip=1)
    # a flag the clear did not take down counts once
    w = lock_wave(lambda t: np.full_like(t, 0.7))
    assert lb.lock_counts(bench, w, release=3e-9, clear=2e-9)["slip"] == 1
    w = lock_wave(lambda t: np.zeros_like(t))
    assert lb.lock_counts(bench, w, release=3e-9, clear=2e-9) == dict(upz=0, dnz=0, slip=0)
    for release, clear in ((11e-9, 2e-9), (3e-9, 9.99e-9), (-1e-9, 2e-9)):
        with pytest.raises(BenchError):
            lb.lock_counts(bench, w, release=release, clear=clear)
    with pytest.raises(KeyError):
        lb.lock_counts(bench, {k: v for k, v in w.items() if k != "v(slip)"}, 3e-9, 2e-9)


def test_place_puts_the_divider_edge_nearest_the_first_sampling_edge():
    period = 1 / 6e9
    ring = 2.1e-9 + period * np.arange(5)
    for div in (2.75e-9, 2.9e-9):
        pre = dict(ring=ring, period=period, div=div)
        first, release, edge = lb.place(pre, 10e-12)
        # a sampling edge 10 ps after a ring crossing, a period or more after the divider's
        assert abs(((first - ring[0] - 10e-12) / period) - round((first - ring[0] - 10e-12) / period)) < 1e-6
        assert first >= div + period
        assert abs(edge - first) <= period + 1e-15
        later = (release - lb.DIV_RELEASE) / (2 * period)
        assert abs(later - round(later)) < 1e-9 and later >= 0
        assert edge == pytest.approx(div + (release - lb.DIV_RELEASE))


@pytest.mark.parametrize("settled, gap", [(8.4, 12.3), (12.3, 8.4)])
def test_report_prints_both_step_errors_under_their_runs(settled, gap, capsys):
    r = fake_result()
    r["settle"]["error"], r["ten_error"] = settled, gap
    lb.report(r)
    lines = capsys.readouterr().out.splitlines()
    at = [k for k, line in enumerate(lines) if line.startswith("step_error_pct = ")]
    assert [lines[k] for k in at] == [f"step_error_pct = {settled:.2f}", f"step_error_pct = {gap:.2f}"]
    assert "settling run" in lines[at[0] - 1] and "ten+ and companion-" in lines[at[1] - 1]


def test_ring_cycles_from_the_phase_node():
    times = np.array([0.0, 1e-9, 2e-9])
    # 6 GHz nominal, the fitted ring 0.5 cycle ahead by 1 ns and 0.25 behind that by 2 ns
    phase = np.array([0.0, 0.5, 0.25])
    assert lb.ring_cycles(times, phase, 1e-9, 6e9) == pytest.approx(6.5, abs=1e-12)
    assert lb.ring_cycles(times, phase, 1.5e-9, 6e9) == pytest.approx(9.375, abs=1e-12)
    # the nominal frequency counts, not only the phase
    assert lb.ring_cycles(times, phase, 1e-9, 5e9) == pytest.approx(5.5, abs=1e-12)


def test_ring_cycles_refuses_times_outside_the_run():
    times = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(BenchError):
        lb.ring_cycles(times, np.zeros(3), 2.5e-9, 6e9)
    with pytest.raises(BenchError):
        lb.ring_cycles(times, np.zeros(2), 1e-9, 6e9)
    with pytest.raises(BenchError):
        lb.ring_cycles([], [], 0.0, 6e9)


def test_top_deck_ports_follow_the_top_level():
    from drisa.lean import subckt
    ports, _ = subckt(lb.TOP.read_text(), "drisa")
    assert lb.PORTS.split() == ["0" if port == "vss" else port for port in ports]


def test_lock_codes_release_the_preset():
    assert {name: lb.LOCK_CODES[name] for name in ("s0", "s1", "s2")} == {"s0": 0, "s1": 0, "s2": 0}


def test_acquisition_flag_names_the_cycle_before_the_clear():
    bench = SimpleNamespace(vdd=0.7)
    clks = 1e-9 + 4e-9 * np.arange(3)
    # set in the first cycle's decision at 1.9 ns, cleared at 8 ns
    w = lock_wave(lambda t: np.where((t > 1.9e-9) & (t < 8e-9), 0.7, 0.0))
    assert lb.acquisition_flag(bench, w, clks, clear=8e-9) == 1
    w = lock_wave(lambda t: np.where((t > 5.9e-9) & (t < 8e-9), 0.7, 0.0))
    assert lb.acquisition_flag(bench, w, clks, clear=8e-9) == 2
    # a flag set after the clear is not the step's
    assert lb.acquisition_flag(bench, w, clks, clear=5e-9) is None


class PrerollBench:
    """a stand-in whose ring runs at 6 GHz x (1 + 4 GHz/V x (vctrl - 0.4 V) / 6 GHz), read
    from the .ic line, with the divider's first edge 0.7 ns after its release"""
    vdd = 0.7
    f_target = 6e9

    def __init__(self):
        self.decks = []

    def top_deck(self, title, **options):
        self.decks.append((title, options["ic"]["x1.vctrl"]))
        return title

    def simulate(self, title, text):
        vctrl = self.decks[-1][1]
        f = 6e9 + 4e9 * (vctrl - 0.4)
        t = np.linspace(0, lb.PREROLL, 45001)
        ring = np.sin(2 * np.pi * f * t)
        div = np.where(t > lb.DIV_RELEASE + 0.7e-9, 0.7, 0.0)
        return {"time": t, "v(x1.p3)": -ring / 2, "v(x1.n3)": ring / 2, "v(x1.div)": div}


@pytest.mark.parametrize("vctrl, moved", [(0.4, False), (0.4 + 6e9 * 500e-6 / 4e9, True),
                                           (0.4 - 6e9 * 500e-6 / 4e9, True)])
def test_preroll_moves_a_start_off_frequency(vctrl, moved):
    b = PrerollBench()
    start = {"x1.vctrl": vctrl, "x1.vc1": vctrl}
    pre = lb.preroll(b, "lock", 9, 8, start, 4e9)
    assert pre["moved"] == moved and len(b.decks) == 1 + moved
    assert abs(pre["error"]) < 20e-6
    assert pre["start"]["x1.vctrl"] == pytest.approx(0.4, abs=1e-5)
    assert pre["start"]["x1.vc1"] == pytest.approx(0.4, abs=1e-5)
    assert pre["div"] == pytest.approx(lb.DIV_RELEASE + 0.7e-9, abs=1e-12)
    assert "x1.vctrl" in pre["hold"] and f"{pre['start']['x1.vctrl']:.9g}" in pre["hold"]


def test_preroll_fails_when_the_moved_start_is_still_off():
    b = PrerollBench()
    # kvco given ten times too high moves vctrl a tenth of the way
    with pytest.raises(BenchError):
        lb.preroll(b, "lock", 9, 8, {"x1.vctrl": 0.45, "x1.vc1": 0.45}, 40e9)


def test_kick_charges_take_either_sign():
    assert lb.kick_charges(["-40", "10", "0.5"]) == pytest.approx([-40e-15, 10e-15, 0.5e-15])


@pytest.mark.parametrize("values", [["0"], ["ten"], ["1e4"], ["nan"], ["10", "10"], []])
def test_kick_charges_refuse_bad_values(values):
    with pytest.raises(BenchError):
        lb.kick_charges(values)


@pytest.mark.parametrize("kick, reason", [("0", "a kick of 0 fC is outside 0 to 1000 fC"),
                                          ("-2000", "a kick of -2000 fC is outside 0 to 1000 fC"),
                                          ("x", "a kick of 'x' fC is not a number")])
def test_bad_kick_is_refused_with_its_reason(kick, reason, capsys):
    with pytest.raises(SystemExit) as stop:
        lb.main(["--kick", "10", kick])
    assert stop.value.code == 2
    assert reason in capsys.readouterr().err


def test_segments_need_the_full_run(capsys):
    with pytest.raises(SystemExit) as stop:
        lb.main(["--kick", "10", "--segments", "2"])
    assert stop.value.code == 2


def test_kick_titles_name_the_sign():
    assert lb.kick_title(-40e-15) == "kick-40" and lb.kick_title(10e-15) == "kick+10"


def test_ring_slips_count_gained_and_lost_cycles():
    assert lb.ring_slips(np.array([24, 24, 24]), 24) == 0
    assert lb.ring_slips(np.array([24, 25, 24]), 24) == 1
    assert lb.ring_slips(np.array([23, 24, 25, 24]), 24) == 2
    for garbled in (np.array([]), np.array([24.0, 24.5]), np.array([[24, 24]])):
        with pytest.raises(BenchError):
            lb.ring_slips(garbled, 24)


def test_end_state_reads_the_last_values_and_drops_the_ripple():
    t = np.linspace(0, 10 * T, 5001)
    w = {"time": t, "v(x1.vctrl)": 0.4 + 0.5e-3 * np.sin(2 * np.pi * t / T) + 1e-3 * t / t[-1],
         "v(x1.vc1)": np.full_like(t, 0.399), "v(x1.xslipdet.avg)": np.linspace(0.1, 0.2, t.size),
         "v(out)": np.zeros_like(t), "i(vdd)": np.ones_like(t)}
    state = lb.end_state(w, T)
    assert set(state) == {"x1.vctrl", "x1.vc1", "x1.xslipdet.avg"}
    # the ramp's mean over the last period, not the ripple's peak
    assert state["x1.vctrl"] == pytest.approx(0.4 + 1e-3 * 9.5 / 10, abs=2e-6)
    assert state["x1.vc1"] == 0.399 and state["x1.xslipdet.avg"] == pytest.approx(0.2)


def test_end_state_refuses_a_garbled_run():
    t = np.linspace(0, 10 * T, 501)
    w = {"time": t, "v(x1.vctrl)": np.full_like(t, 0.4), "v(x1.vc1)": np.full_like(t, 0.4)}
    with pytest.raises(BenchError):
        lb.end_state({k: v for k, v in w.items() if k != "v(x1.vc1)"}, T)
    w["v(x1.vc1)"] = np.r_[np.full(500, 0.4), np.nan]
    with pytest.raises(BenchError):
        lb.end_state(w, T)


def kick(charge, cycles, slip):
    return dict(charge=charge, title=lb.kick_title(charge), cycles=np.array(cycles),
                slips=lb.ring_slips(np.array(cycles), 24), theta=np.array([10e-12, 60e-12]),
                div_lead=90e-12, flagged=3 if slip else None, counts=dict(upz=0, dnz=0, slip=slip))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_report_kick_names_each_kick_and_its_verdict(order, capsys, monkeypatch):
    monkeypatch.setattr(lb, "report_probes", lambda r: None)
    kicks = [kick(-40e-15, [24, 24, 23, 24], 1), kick(10e-15, [24] * 4, 1)]
    kicks = [kicks[k] for k in order]
    bench = SimpleNamespace(cpu={"kick-40": 300.0, "kick+10": 240.0})
    lb.report_kick(dict(bench=bench, kicks=kicks))
    out = capsys.readouterr().out
    figures = [line for line in out.splitlines() if not line.startswith("#")]
    blocks = {-40: ["kick_fc = -40", "kick_ring_slips = 1", "kick_slip_flags = 1", "cpu_minutes = 5.00"],
              10: ["kick_fc = 10", "kick_ring_slips = 0", "kick_slip_flags = 1", "cpu_minutes = 4.00"]}
    assert figures == sum((blocks[round(k["charge"] * 1e15)] for k in kicks), [])
    assert "# -40 fC: divider's first edge 90.0 ps before the first sampling edge, slip flag first set in cycle 3" in out
    assert "; as it should" in out and "; a flag with no slip" in out
