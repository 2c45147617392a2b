import numpy as np
import pytest

from drisa import model
from drisa.loopbench import waveform
from drisa.noise import (NoiseError, conducting, crossing_times, cyclostationary, dbc,
                         still_loads,
                         devices_of, flatten, gated_density, isf_fit, kick_phases,
                         kick_schedule, kick_sources, lean_name, log_interp, nonlinearity,
                         phase_shifts,
                         power_law_area, resistor_transfer, rms, sampled_density, shift,
                         shifted, transfers_from_log, unblur)

PS = 1e-12
T = 1 / 6e9


def staircase(kicks, steps, count=400):
    """crossings every sixth of a period, and the same delayed by each step after its kick"""
    reference = 0.1e-9 + np.arange(count) * T / 6
    kicked = reference.copy()
    for time, step in zip(kicks, steps):
        kicked[reference > time + 0.2 * T] += step
    return reference, kicked


# sensitivity from kicks

def test_phase_shifts_read_known_steps_of_either_sign():
    kicks = 1e-9 + np.arange(5) * 2.3 * T
    steps = np.array([0.30, -0.12, 0.05, 0.0, -0.41]) * PS
    reference, kicked = staircase(kicks, steps)
    found = phase_shifts(reference, kicked, kicks, T)
    assert found / PS == pytest.approx(steps / PS, abs=1e-9)


def test_phase_shifts_ignore_a_drift_common_to_both_runs():
    kicks = 1e-9 + np.arange(3) * 3 * T
    reference, kicked = staircase(kicks, np.array([0.2, 0.1, -0.3]) * PS)
    drift = 1e-3 * (reference - reference[0])
    found = phase_shifts(reference + drift, kicked + drift, kicks, T)
    assert found / PS == pytest.approx([0.2, 0.1, -0.3], abs=1e-9)


def test_phase_shifts_leave_out_crossings_inside_the_guard():
    kicks = 1e-9 + np.arange(3) * 3 * T
    reference, kicked = staircase(kicks, np.array([0.2, 0.1, -0.3]) * PS)
    # a crossing just before the second kick, already moved by its leading edge
    near = np.flatnonzero(reference < kicks[1])[-1]
    kicked[near] += 0.5 * PS
    spoiled = phase_shifts(reference, kicked, kicks, T)
    guarded = phase_shifts(reference, kicked, kicks, T, guard=reference[near + 1] - reference[near])
    assert abs(spoiled[0] / PS - 0.2) > 0.01
    assert guarded / PS == pytest.approx([0.2, 0.1, -0.3], abs=1e-9)


def test_phase_shifts_refuse_garbled_runs():
    kicks = 1e-9 + np.arange(3) * 3 * T
    reference, kicked = staircase(kicks, np.array([0.2, 0.1, -0.3]) * PS)
    with pytest.raises(NoiseError):
        phase_shifts(reference, kicked[:-1], kicks, T)
    with pytest.raises(NoiseError):
        phase_shifts(reference, kicked + 0.3 * T, kicks, T)
    with pytest.raises(NoiseError):
        phase_shifts(reference, kicked, kicks[::-1], T)


def test_kick_schedule_keeps_phases_and_gaps():
    phases = np.array([0.0, 0.25, 0.9, 0.1])
    times = kick_schedule(1e-9, T, phases, gap=2)
    assert np.mod((times - 1e-9) / T, 1.0) == pytest.approx(phases, abs=1e-9)
    assert np.diff(times) / T == pytest.approx([2.25, 2.65, 2.2], abs=1e-9)


def test_kick_phases_from_falling_crossings():
    falls = 0.5e-9 + np.arange(20) * T
    kicks = falls[[3, 7]] + np.array([0.25, 0.75]) * T
    assert kick_phases(kicks, falls) == pytest.approx([0.25, 0.75], abs=1e-9)
    with pytest.raises(NoiseError):
        kick_phases([falls[0] - T], falls)


def test_kick_sources_deliver_their_charge():
    lines = kick_sources("p1", [1e-9, 2e-9], [1e-15, -2e-15], rise=2e-12, capacitance=0.5e-15)
    assert lines[0] == "Bkick_p1 kick_p1 0 V = 0"
    assert lines[-1] == "Ckick_p1 kick_p1 p1 5e-16"
    steps = [float(line.split()[1].split("*")[0]) for line in lines[1:-1]]
    assert np.array(steps) * 0.5e-15 / 1e-15 == pytest.approx([1.0, -2.0], rel=1e-9)
    centres = [float(line.split("(time-")[1].split(")")[0]) for line in lines[1:-1]]
    assert centres == pytest.approx([1e-9, 2e-9], rel=1e-12)
    with pytest.raises(NoiseError):
        kick_sources("p1", [1e-9, 1.01e-9], [1e-15, 1e-15], rise=2e-12)


def test_unblur_restores_harmonics():
    f0, rise = 6e9, 2e-12
    fit = np.array([5.0, 300.0, -40.0, 20.0, 10.0])
    blurred = fit.copy()
    for h in (1, 2):
        # the spectrum of a sech^2 pulse of unit area
        w = 2 * np.pi * h * f0
        t = np.linspace(-60e-12, 60e-12, 20001)
        pulse = 0.5 / rise / np.cosh(t / rise) ** 2
        blurred[2 * h - 1:2 * h + 1] *= np.trapezoid(pulse * np.cos(w * t), t)
    assert unblur(blurred, rise, f0) == pytest.approx(fit, rel=1e-6)


def test_crossing_times_of_three_pairs():
    t = np.linspace(0, 2 * T, 4001)
    w = {"time": t}
    for k, (a, b) in enumerate((("p1", "n1"), ("p2", "n2"), ("p3", "n3"))):
        w[f"v({a})"] = np.sin(2 * np.pi * (t / T - k / 3 + 0.01))
        w[f"v({b})"] = -w[f"v({a})"]
    found = crossing_times(w)
    assert found.size == 12
    assert np.diff(found) / PS == pytest.approx(np.full(11, T / 6 / PS), abs=0.01)


def test_isf_fit_and_shift():
    x = np.arange(20) / 20
    h = 300 * np.cos(2 * np.pi * (x - 0.1)) + 40 * np.sin(4 * np.pi * x)
    fit, residual = isf_fit(x, h)
    assert residual == pytest.approx(0, abs=1e-9)
    moved = shifted(fit, 1 / 3)
    assert waveform(moved, 0.5) == pytest.approx(waveform(fit, 0.5 - 1 / 3), rel=1e-12)
    assert shift(fit, moved) == pytest.approx(1 / 3, abs=1e-12)
    assert shift(moved, fit) == pytest.approx(2 / 3, abs=1e-12)
    with pytest.raises(NoiseError):
        isf_fit(x, h[:-1])
    with pytest.raises(NoiseError):
        isf_fit(x, np.where(x > 0.5, np.nan, h))


# spectra

def test_rms_of_known_spectra():
    f = np.geomspace(1e6, 100e6, 2001)
    # a / f^2 integrates to a (1/f1 - 1/f2)
    a = 1e-12
    assert rms(f, a / f ** 2) == pytest.approx(np.sqrt(a * (1e-6 - 1e-8)), rel=1e-5)
    assert rms(f, np.full(f.size, 4e-30)) == pytest.approx(np.sqrt(4e-30 * 99e6), rel=1e-5)


def test_rms_refuses_a_short_or_garbled_spectrum():
    f = np.geomspace(2e6, 100e6, 100)
    with pytest.raises(NoiseError):
        rms(f, np.ones(f.size))
    f = np.geomspace(1e6, 100e6, 100)
    with pytest.raises(NoiseError):
        rms(f, -np.ones(f.size))
    with pytest.raises(NoiseError):
        rms(f[::-1], np.ones(f.size))
    with pytest.raises(NoiseError):
        rms(f, np.ones(f.size - 1))


def test_dbc_of_a_known_timing_spectrum():
    f0 = 6e9
    # L = (2 pi f0)^2 S / 2 = 1e-10
    s = 2e-10 / (2 * np.pi * f0) ** 2
    assert float(dbc(s, f0)) == pytest.approx(-100.0, abs=1e-9)


def test_log_interp_of_a_power_law():
    grid = np.geomspace(1e6, 1e8, 5)
    f = np.array([3e6, 2e7])
    assert log_interp(f, grid, 1 / grid ** 2) == pytest.approx(1 / f ** 2, rel=1e-9)
    with pytest.raises(NoiseError):
        log_interp(f, grid, np.zeros(5))


# transfers

def plan():
    f_ref, n, kvco, v_lock, kpd = 250e6, 24, 3e9, 0.35, 0.3
    period = 1 / (n * f_ref)
    phase = np.linspace(-period / 2, period / 2, 721)
    return model.Params(f_ref=f_ref, n=n, ring_poly=[kvco, n * f_ref - kvco * v_lock],
                        held_phase_s=phase, held_v=-kpd * np.sin(2 * np.pi * phase / period),
                        q_per_v=25e-6 * 125e-12, q_offset=0.0, pulse_delay=60e-12,
                        pulse_width=125e-12, r=10e3, c1=12e-12, c2=0.4e-12)


def test_loop_gain_at_a_known_frequency():
    p = plan()
    f = 20e6
    s = 2j * np.pi * f
    # charge per second of phase: q_per_v times the held slope 2 pi Kpd f0
    gain = 25e-6 * 125e-12 * 0.3 * 2 * np.pi * 6e9
    z = (1 + s * 10e3 * 12e-12) / (s * 12.4e-12 * (1 + s * 10e3 * 12e-12 * 0.4e-12 / 12.4e-12))
    expected = gain / 4e-9 * z * 3e9 / (6e9 * s) * np.exp(-s * 2e-9)
    found = model.loop_gain(p, f)
    assert abs(found) == pytest.approx(abs(expected), rel=1e-3)
    assert np.angle(found) == pytest.approx(np.angle(expected), abs=1e-3)


def test_output_transfers_pass_and_stop():
    p = plan()
    to_reference, to_ring = model.output_transfers(p, [1e5, 100e6])
    assert abs(to_reference[0]) == pytest.approx(1, abs=0.01)
    assert abs(to_ring[0]) < 0.01
    assert abs(to_ring[1]) == pytest.approx(1, abs=0.15)
    assert to_reference + to_ring == pytest.approx(np.ones(2), abs=1e-12)
    with pytest.raises(model.ModelError):
        model.loop_gain(p, [0.0, 1e6])


def test_resistor_transfer_at_low_frequency():
    p = plan()
    f = 1e5
    expected = 3e9 / (6e9 * 2 * np.pi * f) / (1 + 0.4 / 12)
    assert abs(resistor_transfer(p, 3e9, f)) == pytest.approx(expected, rel=1e-3)


# cyclostationary sum

def test_white_counts_by_mean_square_and_flicker_by_signed_mean():
    # one device at two bias points, densities at two frequencies, white 1 and 3 at the top
    total = np.array([[[np.sqrt(5.0), 1.0], [np.sqrt(13.0), 3.0]]])
    flicker = np.array([[[2.0, 0.0], [2.0, 0.0]]])
    summed, white, slow, bias = cyclostationary(total, flicker, [[1, -1]])
    assert white == pytest.approx([5.0, 5.0], abs=0)
    assert slow == pytest.approx([0.0, 0.0], abs=0)
    summed, _, slow, _ = cyclostationary(total, flicker, [[1, 1]])
    assert slow == pytest.approx([4.0, 0.0], abs=0)
    assert summed == pytest.approx([9.0, 5.0], abs=1e-12)


def test_bias_devices_count_wholly_by_signed_mean():
    total = np.array([[[5.0], [5.0]], [[1.0], [1.0]]])
    flicker = np.array([[[4.0], [4.0]], [[0.0], [0.0]]])
    summed, white, _, bias = cyclostationary(total, flicker, [[1, 1], [1, -1]],
                                             coherent=[True, False])
    assert bias == pytest.approx([25.0], abs=0)
    assert white == pytest.approx([1.0], abs=0)
    _, _, _, bias = cyclostationary(total, flicker, [[1, -1], [1, -1]], coherent=[True, False])
    assert bias == pytest.approx([0.0], abs=0)
    with pytest.raises(NoiseError):
        cyclostationary(total, flicker[:1], [[1, 1], [1, -1]])
    with pytest.raises(NoiseError):
        cyclostationary(total, flicker * 2, [[1, 1], [1, -1]])


# decks

BLOCK = """.subckt cell vdd vss a y
* stage
Nn y a x vss nmos_lvt l=20n nfin=2 $ note
Np y a vdd vdd pmos_lvt l=20n nfin=3
Rs x vss {1k*rscale}
Cw x vss {0.15f*wscale}
.ends cell
"""


def test_flatten_renames_nodes_and_devices():
    lines = flatten(BLOCK, "cell", "c", {"vdd": "vdd", "vss": "0", "a": "in", "y": "out"})
    assert lines == ["Nc_n out in c_x 0 nmos_lvt l=20n nfin=2",
                     "Nc_p out in vdd vdd pmos_lvt l=20n nfin=3",
                     "Rc_s c_x 0 {1k*rscale}", "Cc_w c_x 0 {0.15f*wscale}"]
    assert devices_of(lines) == [("nc_n", ["out", "c_x"]), ("nc_p", ["out", "vdd"]),
                                 ("rc_s", ["c_x", "0"])]


def test_conducting_keeps_the_path_to_the_outputs_only():
    lines = ["Nhead t vbp vdd vdd pmos_lvt", "Ninv out in t vdd pmos_lvt",
             "Ncap bank out bank 0 nmos_lvt", "Nswitch bank code 0 0 nmos_lvt",
             "Ndecode code b0 0 0 nmos_lvt", "Cwt t 0 1f", "Cwbank bank 0 1f"]
    kept = conducting(lines, {"out"}, {"vdd", "0"})
    assert kept == ["Nhead t vbp vdd vdd pmos_lvt", "Ninv out in t vdd pmos_lvt", "Cwt t 0 1f"]


def test_flatten_refuses_a_missing_port_or_an_instance():
    with pytest.raises(NoiseError):
        flatten(BLOCK, "cell", "c", {"vdd": "vdd", "vss": "0", "a": "in"})
    nested = BLOCK.replace("Rs x vss", "Xs x vss inner")
    with pytest.raises(NoiseError):
        flatten(nested, "cell", "c", {"vdd": "vdd", "vss": "0", "a": "in", "y": "out"})


def test_transfers_from_log():
    log = "noise\ntransfer iz_a 0.25\ntransfer iz_b -1.5e-3\nother line\n"
    assert transfers_from_log(log, ["iz_a", "iz_b"]) == {"iz_a": 0.25, "iz_b": -1.5e-3}
    with pytest.raises(NoiseError):
        transfers_from_log(log, ["iz_a", "iz_c"])
    with pytest.raises(NoiseError):
        transfers_from_log("transfer iz_a nan\n", ["iz_a"])
    with pytest.raises(NoiseError):
        transfers_from_log("transfer iz_a 0.2x\n", ["iz_a"])


# sampler, pump and linearity

def test_sampled_density_folds_white_and_passes_flicker():
    f = np.geomspace(1e3, 1e12, 181)
    white = np.full(f.size, 1e-20)
    flicker = 1e-11 / f
    band = np.array([1e6, 1e7])
    held, variance = sampled_density(f, white + flicker, flicker, 250e6, band)
    assert variance == pytest.approx(1e-20 * (1e12 - 1e3), rel=1e-3)
    assert held == pytest.approx(1e-8 / 125e6 + 1e-11 / band, rel=1e-3)
    with pytest.raises(NoiseError):
        sampled_density(f, white, white * 2, 250e6, band)
    with pytest.raises(NoiseError):
        sampled_density(f[::-1], white, white, 250e6, band)


def test_gated_density_scales_white_by_duty_and_flicker_by_its_square():
    assert gated_density([4.0], [0.0], 0.25) == pytest.approx([1.0], abs=0)
    assert gated_density([4.0], [4.0], 0.25) == pytest.approx([0.25], abs=0)
    with pytest.raises(NoiseError):
        gated_density([4.0], [1.0], 0.0)
    with pytest.raises(NoiseError):
        gated_density([1.0], [4.0], 0.5)


def test_nonlinearity_against_the_fit():
    fit = np.array([0.0, 300.0, 0.0])
    x = np.array([0.0, 0.5])
    share, peak = nonlinearity(fit, x, [330.0, -300.0])
    assert peak == pytest.approx(300.0, rel=1e-9)
    assert share == pytest.approx(0.1, rel=1e-9)
    with pytest.raises(NoiseError):
        nonlinearity(np.zeros(3), x, [0.0, 0.0])


def test_power_law_area_is_exact_on_power_laws():
    f = np.geomspace(1e6, 1e8, 5)
    assert power_law_area(f, 1 / f ** 2) == pytest.approx(1e-6 - 1e-8, rel=1e-12)
    assert power_law_area(f, 1 / f) == pytest.approx(np.log(100), rel=1e-12)
    assert power_law_area([1.0, 3.0], [0.0, 2.0]) == pytest.approx(2.0, abs=0)


def test_lean_name_of_flattened_nodes():
    assert lean_name("ring_t1") == "xring.t1"
    assert lean_name("replica_hr") == "xreplica.hr"
    assert lean_name("vbp") == "vbp"


LOADS = [".subckt pfd_first vdd vss clks\n.ends pfd_first\n", "Vlo lo 0 0",
         "Xslipdet vdd 0 sp sn lo lo lo vbn lo slip slipdet", "Xpfd vdd 0 clks pfd_first",
         "Xgmpump vdd 0 sp sn lo vbn vctrl gmpump",
         "Xpulser vdd 0 clks vbn en lo lo lo lo lo lo pulse posc pulser",
         "Cw_pulse pulse 0 {1f*wscale}", "Cw_posc posc 0 {1f*wscale}",
         "Cw_slip slip 0 {1f*wscale}", "Cw_lo lo 0 {1f*wscale}"]


def test_still_loads_keep_the_sampler_outputs_loads():
    kept = still_loads(LOADS)
    assert "Xslipdet vdd 0 sp sn lo lo lo vbn lo slip slipdet" in kept
    assert "Xgmpump vdd 0 sp sn lo vbn vctrl gmpump" in kept and "Cw_slip slip 0 {1f*wscale}" in kept
    assert not [line for line in kept if line.startswith(("Xpulser", "Xpfd", "Cw_pulse", "Cw_posc"))]


def test_still_loads_refuse_loads_without_the_pulser():
    with pytest.raises(NoiseError, match="one pulser"):
        still_loads([line for line in LOADS if not line.startswith("Xpulser")])
