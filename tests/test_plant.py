import json
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import CubicSpline

from drisa import plant

F_REF = 250e6
T_REF = 1 / F_REF
MID = plant.PRESET_MID
LEVELS = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]


@pytest.fixture(scope="module")
def tt():
    return plant.load(plant.case_file("tt"))


def flat(params, frequency):
    """every band at one frequency, 1 Hz/V of tuning so the ring's rate never moves, and
    a held difference of 0.325 V/rad whose falling crossing lies at the ring's, with no
    pump offset, so the lock point sits on the crossing"""
    table = np.array([[frequency + band + v for v in params.levels] for band in range(plant.BANDS)])
    fraction = np.linspace(-0.5, 0.5, 65)
    return plant.replace(params, band_table=table, held_fraction=fraction,
                         held_v=-0.325 * np.sin(2 * np.pi * fraction), pump_offset_a=0.0)


def quadratic(v, band=0):
    """a rising quadratic, which the natural spline follows within 0.05% over the levels"""
    return (1e9 + 0.1e9 * band) + 2e9 * v + 3e9 * v * v


def quadratic_plant(params):
    table = [[quadratic(v, band) for v in LEVELS] for band in range(plant.BANDS)]
    return plant.replace(params, levels=LEVELS, band_table=table)


def outputs(**values):
    out = dict.fromkeys(plant.OUTPUTS, 0)
    out.update(n=24, band=0, trim=8, bias_en=1)
    out.update(values)
    return out


def filter_charge(loop):
    return loop.params.c2 * loop.vctrl + loop.params.c1 * loop.vc1


GENERATORS = ("python -m drisa.modelbench",)


def from_generator(params):
    return params.generated_by.startswith(GENERATORS)


@pytest.mark.parametrize("corner", plant.CORNERS + plant.CROSSINGS)
def test_case_files_load(corner):
    params = plant.load(plant.case_file(corner))
    assert params.corner == corner
    assert from_generator(params)


@pytest.mark.parametrize("generated_by, known", [
    ("python -m drisa.plantcases (from build/ringbench/tt/tuning.csv)", False),
    ("python -m drisa.modelbench --corner tt --write-plant tests/cases/plant_tt.json", True),
    ("python -m nokit", False),
])
def test_generator_named(tmp_path, generated_by, known):
    params = plant.load(garbled(tmp_path, lambda d: d.update(generated_by=generated_by)))
    assert from_generator(params) is known


def test_missing_generator_refused(tmp_path):
    with pytest.raises(plant.PlantError, match="generated_by"):
        plant.load(garbled(tmp_path, lambda d: d.pop("generated_by")))


def test_case_file_folder(monkeypatch, tmp_path):
    monkeypatch.delenv("DRISA_PLANTS", raising=False)
    assert plant.case_file("ss") == plant.CASES / "plant_ss.json"
    monkeypatch.setenv("DRISA_PLANTS", str(tmp_path))
    assert plant.case_file("ss") == tmp_path / "plant_ss.json"


def natural(band=0):
    return CubicSpline(LEVELS, [quadratic(v, band) for v in LEVELS], bc_type="natural")


def test_ring_curve_inside_and_beyond_the_levels(tt):
    p = quadratic_plant(tt)
    curve = p.curves[0]
    inside = np.linspace(0.2, 0.5, 31)
    np.testing.assert_allclose(curve(inside), natural()(inside), rtol=1e-12, atol=0)
    np.testing.assert_allclose(curve(inside), quadratic(inside), rtol=1e-3, atol=0)
    # beyond the levels, straight on with the end slopes, near the quadratic's 3.2 and 5.0 GHz/V
    low, high = float(natural()(0.2, 1)), float(natural()(0.5, 1))
    assert low / 1e9 == pytest.approx(3.2, rel=0.05) and high / 1e9 == pytest.approx(5.0, rel=0.05)
    assert float(curve(0.0)) == pytest.approx(quadratic(0.2) - 0.2 * low, rel=1e-12, abs=0)
    assert float(curve(0.7)) == pytest.approx(quadratic(0.5) + 0.2 * high, rel=1e-12, abs=0)
    assert float(curve(0.1, 1)) == pytest.approx(low, rel=1e-12, abs=0)
    assert float(curve(0.6, 1)) == pytest.approx(high, rel=1e-12, abs=0)
    assert float(curve(0.6, 2)) == 0.0 and float(curve(0.35, 2)) / 1e9 == pytest.approx(6.0, rel=0.05)
    # natural ends
    assert abs(float(curve(0.2, 2))) < 1e-3 and abs(float(curve(0.5, 2))) < 1e-3
    assert curve.least_slope() == pytest.approx(low, rel=1e-9, abs=0)


@pytest.mark.parametrize("voltage", [0.3, -0.1, 0.7])
def test_lock_voltage(tt, voltage):
    p = quadratic_plant(tt)
    frequency = float(p.curves[0](voltage))
    assert p.curves[0].solve(frequency) == pytest.approx(voltage, abs=1e-12)


def test_lock_voltage_of_a_known_frequency(tt):
    # 1.87 GHz is the quadratic's at 0.3 V, which the spline meets within 0.1 mV
    assert quadratic_plant(tt).curves[0].solve(1.87e9) == pytest.approx(0.3, abs=1e-4)


def test_model_gets_the_local_quadratic(tt):
    p = quadratic_plant(tt)
    # band 4 beyond 0.5 V runs on the line with the natural end slope, near 5 GHz/V
    f = float(p.curves[4](0.87))
    params = plant.replace(p, f_ref=f / 20)
    loop = plant.model_params(params, 20, 4, 8)
    slope = float(natural(4)(0.5, 1))
    np.testing.assert_allclose(loop.ring_poly, [0.0, slope, quadratic(0.5, 4) - 0.5 * slope],
                               rtol=1e-9, atol=1e-3)
    # band 0 inside: value, slope and curvature of the spline at 0.3 V, near 1 + 2 v + 3 v^2 GHz
    f = float(p.curves[0](0.3))
    params = plant.replace(p, f_ref=f / 16)
    inside = plant.model_params(params, 16, 0, 8)
    np.testing.assert_allclose(inside.ring_poly, [3e9, 2e9, 1e9], rtol=0.1, atol=0)
    assert np.polyval(inside.ring_poly, 0.3) == pytest.approx(f, rel=1e-9)
    assert np.polyval(np.polyder(inside.ring_poly), 0.3) == pytest.approx(float(natural()(0.3, 1)), rel=1e-9)
    assert plant.lock_voltage(params, 16, 0) == pytest.approx(0.3, abs=1e-12)


def test_ring_count_in_window(tt):
    loop = plant.Plant(tt, 24)
    f = float(tt.curves[9](tt.preset_v[2]))
    loop.step(outputs(band=9, preset=MID, cnt_clr=1))
    for _ in range(16):
        count, _ = loop.step(outputs(band=9, preset=MID, cnt_gate=1))
    count, _ = loop.step(outputs(band=9, preset=MID))
    assert abs(count - f * 16 * T_REF) <= 1
    assert 370 < count < 390


def test_oscillator_count_and_clear(tt):
    loop = plant.Plant(tt, 24)
    loop.step(outputs(osc=1, cnt_sel=1, cnt_clr=1, trim=24))
    for _ in range(32):
        loop.step(outputs(osc=1, cnt_sel=1, cnt_gate=1, trim=24))
    count, _ = loop.step(outputs(osc=1, cnt_sel=1, trim=24))
    assert abs(count - tt.osc_hz[24] * 32 * T_REF) <= 1
    count, _ = loop.step(outputs(osc=1, cnt_sel=1, cnt_clr=1))
    assert count == 0
    # the gate open with osc low counts nothing
    for _ in range(8):
        count, _ = loop.step(outputs(osc=0, cnt_sel=1, cnt_gate=1))
    assert count == 0


def test_counter_wraps_at_twelve_bits(tt):
    # 10 Hz over 6 GHz, so that the spline's rounding leaves 4800 whole cycles
    loop = plant.Plant(flat(tt, 6.0e9 + 10), 24)
    for _ in range(200):
        count, _ = loop.step(outputs(cnt_gate=1))
    assert count == 4800 % 4096


def test_preset_holds_vctrl_and_vc1(tt):
    loop = plant.Plant(tt, 24)
    for preset, level in zip((1, 2, 3, 4, 5), tt.preset_v):
        for _ in range(3):
            loop.step(outputs(preset=preset, sspd_en=1, fll_en=1, div_rstn=1, trim=31))
        assert loop.vctrl == level and loop.vc1 == level
    assert list(tt.preset_v) == pytest.approx([k / 14 * 0.7 for k in range(5, 10)], abs=1e-12)


@pytest.mark.parametrize("code", [0, 6, 7])
def test_preset_released(tt, code):
    loop = plant.Plant(tt, 24)
    loop.step(outputs(preset=2))
    loop.step(outputs(preset=code))
    loop.step(outputs(preset=code))
    assert loop.vctrl == pytest.approx(tt.preset_v[1], abs=0, rel=1e-12)
    assert plant._outputs(outputs(preset=code))["preset"] == code


def test_preset_code_out_of_range(tt):
    with pytest.raises(plant.PlantError, match="out of range"):
        plant.Plant(tt, 24).step(outputs(preset=8))


def test_helper_pulse_charge(tt):
    # 4.5 ring cycles after the release the divider's first edge comes 0.75 ns in, and
    # ref/2 rises on the next clks edge at 4 ns: one down pulse of 3.25 ns
    loop = plant.Plant(flat(tt, 6.0e9), 24, offset=0.5)
    start = filter_charge(loop)
    loop.step(outputs(fll_en=1, div_rstn=1))
    loop.step(outputs(fll_en=1, div_rstn=1))
    charge = filter_charge(loop) - start
    assert charge == pytest.approx(-tt.fll_current_a * 3.25e-9, rel=1e-6, abs=0)
    assert len(loop.pulses) == 1 and loop.pulses[0] * 1e12 == pytest.approx(-3250.0, abs=1e-3)


def test_helper_needs_fll_en(tt):
    loop = plant.Plant(flat(tt, 6.0e9), 24, offset=0.5)
    start = filter_charge(loop)
    loop.step(outputs(div_rstn=1))
    loop.step(outputs(div_rstn=1))
    assert filter_charge(loop) == start


@pytest.mark.parametrize("width, passes", [(0.1e-9, False), (1.0e-9, True)])
def test_dead_zone(tt, width, passes):
    # the first divider edge 4.5 ring cycles after the release, width before ref/2
    frequency = 4.5 / (T_REF - width)
    loop = plant.Plant(flat(tt, frequency), 24, offset=0.5)
    start = filter_charge(loop)
    loop.step(outputs(fll_en=1, dz_en=1, div_rstn=1))
    loop.step(outputs(fll_en=1, dz_en=1, div_rstn=1))
    _, slip = loop.step(outputs(fll_en=1, dz_en=1, div_rstn=1))
    charge = filter_charge(loop) - start
    expected = -tt.fll_current_a * width if passes else 0.0
    assert charge == pytest.approx(expected, rel=1e-6, abs=0)
    assert slip is passes
    assert loop.slips == int(passes)
    assert loop.pulses[0] * 1e12 == pytest.approx(-width * 1e12, abs=1e-3)


def test_sampling_pump_charge_and_slip(tt):
    # 24.125 ring cycles a reference period put the second clks edge 1/8 period past a crossing
    loop = plant.Plant(flat(tt, 24.125 * F_REF), 24)
    loop.step(outputs(trim=8))
    start = filter_charge(loop)
    _, slip = loop.step(outputs(trim=8, sspd_en=1))
    held = -0.325 * np.sin(2 * np.pi * 0.125)
    expected = tt.pump_gm * held * tt.pulse_width_s[8]
    assert filter_charge(loop) - start == pytest.approx(expected, rel=1e-3, abs=0)
    assert expected < 0
    assert slip is True
    assert loop.held == pytest.approx(held, rel=1e-3, abs=0)
    _, slip = loop.step(outputs(trim=8, slip_clr=1))
    assert slip is False
    assert loop.slips == 1


def test_true_lock(tt):
    exact = plant.Plant(flat(tt, 24 * F_REF), 24)
    fast = plant.Plant(flat(tt, 24 * F_REF * (1 + 1e-4)), 24)
    for loop in (exact, fast):
        for _ in range(20):
            loop.step(outputs())
    assert exact.true_lock()[0] is True
    flag, details = fast.true_lock()
    assert flag is False
    assert details["drift_ps"] == pytest.approx(12 * T_REF * 1e-4 * 1e12, rel=1e-3, abs=0)


def test_true_lock_needs_edges(tt):
    loop = plant.Plant(tt, 24)
    assert loop.true_lock()[0] is False


@pytest.mark.parametrize("late", [5e-12, -5e-12])
def test_jitter_moves_the_closing_edge(tt, late):
    # 6 GHz on the edges: an edge late by 5 ps finds the ring 0.03 cycles past its crossing
    loop = plant.Plant(flat(tt, 24 * F_REF), 24)
    loop.step(outputs(), jitter=late)
    assert (loop.time - T_REF) * 1e12 == pytest.approx(late * 1e12, abs=1e-6)
    loop.step(outputs(sspd_en=1))
    assert (loop.edges[-1] - T_REF) * 1e12 == pytest.approx(late * 1e12, abs=1e-6)
    assert (loop.time - 2 * T_REF) * 1e12 == pytest.approx(0.0, abs=1e-6)
    held = -0.325 * np.sin(2 * np.pi * 24 * F_REF * late)
    assert loop.held == pytest.approx(held, rel=1e-2, abs=0)
    assert np.sign(loop.held) == -np.sign(late)


def test_zero_jitter_changes_nothing(tt):
    plain, jittered = plant.Plant(tt, 16), plant.Plant(tt, 16)
    for out in [outputs(n=16, preset=MID)] * 3 + [outputs(n=16, fll_en=1, div_rstn=1)] * 40:
        plain.step(out)
        jittered.step(out, jitter=0.0)
    assert (plain.time, plain.phase, plain.vctrl) == (jittered.time, jittered.phase, jittered.vctrl)


@pytest.mark.parametrize("jitter", [float("nan"), float("inf"), 1.5, 0.5e-9, "1e-12", True, None])
def test_garbled_jitter_refused(tt, jitter):
    with pytest.raises(plant.PlantError, match="jitter"):
        plant.Plant(tt, 24).step(outputs(), jitter=jitter)


def helper_run(params, cycles=40):
    """a plant at N = 16 preset at vmid, then the helper acquiring with the sampling loop on"""
    loop = plant.Plant(params, 16)
    for _ in range(3):
        loop.step(outputs(n=16, band=4, preset=MID))
    for _ in range(cycles):
        loop.step(outputs(n=16, band=4, trim=7, fll_en=1, dz_en=1, sspd_en=1, div_rstn=1))
    return loop


def test_state_goes_on_as_the_plant_would(tt):
    loop = helper_run(tt)
    copy = plant.Plant.resume(tt, json.loads(json.dumps(loop.state())))
    assert copy.state() == loop.state()
    for k in range(30):
        out = outputs(n=16, band=4, trim=7, fll_en=1, dz_en=1, sspd_en=1, div_rstn=1)
        assert copy.step(out, jitter=1e-12 * (-1) ** k) == loop.step(out, jitter=1e-12 * (-1) ** k)
    assert copy.state() == loop.state()
    assert loop.pulses and loop.vctrl != tt.preset_v[1]


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("vctrl"), "missing vctrl"),
    (lambda d: d.update(extra=1), "unknown extra"),
    (lambda d: d.update(vctrl=float("nan")), "vctrl"),
    (lambda d: d.update(count=1.5), "count"),
    (lambda d: d.update(slip=1), "slip"),
    (lambda d: d.update(phases="0.0"), "phases"),
    (lambda d: d.update(events=[[1e-9, 1, "kick", None]]), "event"),
    (lambda d: d.update(corner="ss"), "corner"),
    (lambda d: d["outputs"].pop("band"), "band"),
    (lambda d: d.update(n=25), "n must"),
])
def test_garbled_state_refused(tt, change, message):
    state = json.loads(json.dumps(helper_run(tt, 4).state()))
    change(state)
    with pytest.raises(plant.PlantError, match=message):
        plant.Plant.resume(tt, state)


def test_kick_moves_vctrl(tt):
    loop = plant.Plant(tt, 24)
    loop.kick(20e-15)
    assert loop.vctrl == pytest.approx(20e-15 / tt.c2, rel=1e-12, abs=0)


@pytest.mark.parametrize("value", [None, -1, 1.5, True])
def test_unknown_output_refused(tt, value):
    loop = plant.Plant(tt, 24)
    with pytest.raises(plant.PlantError, match="cnt_gate"):
        loop.step(outputs(cnt_gate=value))


def test_missing_output_refused(tt):
    out = outputs()
    del out["div_rstn"]
    with pytest.raises(plant.PlantError, match="div_rstn"):
        plant.Plant(tt, 24).step(out)


@pytest.mark.parametrize("n", [15, 25, 20.5])
def test_bad_n_refused(tt, n):
    with pytest.raises(plant.PlantError, match="n must"):
        plant.Plant(tt, n)


def garbled(tmp_path, change):
    data = json.loads(plant.case_file("tt").read_text())
    change(data)
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change, field", [
    (lambda d: d.pop("pump_gm"), "pump_gm"),
    (lambda d: d.update(extra=1), "extra"),
    (lambda d: d.update(band_table=d["band_table"][:15]), "band_table"),
    (lambda d: d.update(band_table=[row[:6] for row in d["band_table"]]), "band_table"),
    (lambda d: d.update(band_poly=[[0.0, 1.0, 4e9]] * 16), "unknown field: band_poly"),
    (lambda d: d.pop("levels"), "missing field: levels"),
    (lambda d: d.update(levels=d["levels"][::-1]), "levels"),
    (lambda d: d.update(levels=[0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8]), "levels"),
    (lambda d: d.update(preset_v=d["preset_v"][::2]), "preset_v"),
    (lambda d: d.update(preset_v=[0.1, 0.2, 0.3, 0.4, 0.45]), "preset_v"),
    (lambda d: d.update(osc_hz=d["osc_hz"] + [1e9]), "osc_hz"),
    (lambda d: d.update(r="10k"), "r"),
    (lambda d: d.update(c2=-1e-12), "c2"),
    (lambda d: d.update(corner="nokit"), "corner"),
    (lambda d: d.update(generated_by=""), "generated_by"),
    (lambda d: d.update(held_fraction=d["held_fraction"][::-1]), "held_fraction"),
    (lambda d: d.update(held_v=d["held_v"][:-1]), "held_v"),
    (lambda d: d.update(dead_zone_s=float("nan")), "dead_zone_s"),
    (lambda d: d.update(pulse_width_s=[5e-9] * 32), "pulse"),
    (lambda d: d.update(band_table=d["band_table"][::-1]), "band_table"),
    (lambda d: d["band_table"][3].__setitem__(4, d["band_table"][3][3] * 0.999), "band 3 does not rise"),
    (lambda d: d["band_table"][15].__setitem__(0, d["band_table"][15][1] * 1.001), "band 15 does not rise"),
])
def test_garbled_file_refused(tmp_path, change, field):
    with pytest.raises(plant.PlantError, match=field):
        plant.load(garbled(tmp_path, change))


def test_replace_checks_again(tt):
    faster = plant.replace(tt, f_ref=300e6)
    assert faster.f_ref == 300e6 and faster.r == tt.r
    with pytest.raises(plant.PlantError, match="osc_hz"):
        plant.replace(tt, osc_hz=tt.osc_hz[:31])


def test_missing_and_broken_files_refused(tmp_path):
    with pytest.raises(plant.PlantError, match="cannot read"):
        plant.load(tmp_path / "none.json")
    broken = tmp_path / "broken.json"
    broken.write_text('{"corner": "tt",')
    with pytest.raises(plant.PlantError, match="not JSON"):
        plant.load(broken)
