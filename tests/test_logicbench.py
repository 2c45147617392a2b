import json

import numpy as np
import pytest

from drisa import logicbench, loopbench, model, plant

PLANT = logicbench.PLANT_TT
FIFTH_STEP = "band <= band_keep_other ? band : band_known;"
OE_RESET = "            oe <= 1'b0;\n            bias_en <= 1'b0;"
SAMPLE_END = "last_cycle = clean >= 7'(CLEAN_CYCLES) || timer == 9'(SAMPLE_MOST - 1);"
# the sampling step as it was, a fixed 96 cycles
SAMPLE_FIXED = "last_cycle = timer == 9'(96 - 1);"
UNITS_CLAMP = "else trim_units = band_units[3:0];"


@pytest.fixture(scope="module")
def tt():
    return plant.load(PLANT)


def planted(tmp_path, old, new):
    source = logicbench.RTL.read_text()
    assert source.count(old) == 1
    path = tmp_path / "drisa_ctrl.sv"
    path.write_text(source.replace(old, new))
    return path


def middle(params, scale):
    return np.array([np.polyval(p, params.preset_v[1]) for p in params.band_poly]) * scale


@pytest.mark.parametrize("fraction, kept", [(0.3, 0), (0.7, 1)])
@pytest.mark.parametrize("band, n", [(0, 16), (14, 24)])
def test_band_step_case(tt, band, n, fraction, kept):
    spec = logicbench.band_step_case(tt, "x", n, band, fraction)
    f = middle(tt, spec["scale"])
    target = n * tt.f_ref
    assert (target / f[band] - 1) / (f[band + 1] / f[band] - 1) == pytest.approx(fraction, rel=1e-9, abs=0)
    assert spec["expect_band"] == band + kept
    assert spec["check_trim"]
    nearer = band if abs(f[band] - target) < abs(f[band + 1] - target) else band + 1
    assert nearer == band + kept


@pytest.mark.parametrize("n, frequency", [(22, 5.50e9), (24, 6.17e9)])
def test_ring_case(tt, n, frequency):
    spec = logicbench.ring_case(tt, "x", n, frequency)
    f = middle(tt, spec["scale"])
    assert np.min(np.abs(f - frequency)) / frequency < 1e-12
    assert spec["check_trim"]


@pytest.mark.parametrize("n, band, target", [(24, 9, 0.330), (24, 7, 0.264), (24, 12, 0.429),
                                              (24, 0, 0.198), (16, 9, 0.495), (16, 15, 0.495),
                                              (20, 7, 0.330), (18, 3, 0.264)])
def test_trim_target_follows_the_kept_band(n, band, target):
    assert loopbench.trim_target(n, band) == pytest.approx(target, rel=1e-12, abs=0)


@pytest.mark.parametrize("n, band", [(25, 9), (15, 4), (24, 16), (24, -1)])
def test_trim_target_refuses_unknown_n_and_band(n, band):
    with pytest.raises(loopbench.BenchError):
        loopbench.trim_target(n, band)


def test_ideal_trim_uses_the_band_rule(tt):
    # a lower band at the same n asks for a smaller width
    low, kvco_low = logicbench.ideal_trim(tt, 24, 7)
    high, kvco_high = logicbench.ideal_trim(tt, 24, 12)
    assert low == int(np.argmin(np.abs(tt.pulse_width_s * kvco_low - 0.264)))
    assert high == int(np.argmin(np.abs(tt.pulse_width_s * kvco_high - 0.429)))
    with pytest.raises(loopbench.BenchError):
        logicbench.ideal_trim(tt, 25, 9)


def test_case_table(tt):
    table = logicbench.cases(PLANT)
    names = [c["name"] for c in table]
    assert len(names) == len(set(names)) == 17
    band_fail = next(c for c in table if c["kind"] == "band_fail")
    assert np.polyval(tt.band_poly[-1], 0.5) * band_fail["scale"] == pytest.approx(0.8 * 6e9, rel=1e-9, abs=0)


def test_cases_refuse_garbled_plant(tmp_path):
    data = json.loads(PLANT.read_text())
    del data["osc_hz"]
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(data))
    with pytest.raises(plant.PlantError, match="osc_hz"):
        logicbench.cases(path)
    with pytest.raises(plant.PlantError, match="osc_hz"):
        logicbench.cold_start(path, 20, workdir=tmp_path / "cold")


def test_reset_test_clean(tmp_path):
    assert logicbench.reset_test(tmp_path) == 0


def test_reset_test_catches_unreset_output(tmp_path):
    rtl = planted(tmp_path, OE_RESET, "            bias_en <= 1'b0;")
    assert logicbench.reset_test(tmp_path / "run", rtl) > 0


def test_reset_test_needs_its_tools(tmp_path, monkeypatch):
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.reset_test(tmp_path, tmp_path / "missing.sv")
    monkeypatch.setattr(logicbench, "IVERILOG", "iverilog-nokit")
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.reset_test(tmp_path)


def test_cold_start(tt, tmp_path):
    result = logicbench.cold_start(PLANT, 20, workdir=tmp_path)
    assert result["locked"] is True
    assert result["lock_time_us"] == pytest.approx(752 * 4e-3, rel=1e-9, abs=0)
    assert not result["band_fail"] and not result["trim_fail"]
    f = middle(tt, 1.0)
    assert result["band"] == int(np.argmin(np.abs(f - 5e9)))
    loop = plant.model_params(tt, 20, result["band"], 0)
    kvco = float(model.ring_gain(loop, model.lock_voltage(loop)))
    ideal = int(np.argmin(np.abs(tt.pulse_width_s * kvco - 0.033 * (10 + result["band"] - 7))))
    assert abs(result["trim"] - ideal) <= 1


def test_cold_start_from_half_a_period(tmp_path):
    result = logicbench.cold_start(PLANT, 16, offset=0.5, workdir=tmp_path)
    assert result["locked"] is True
    assert 752 * 4e-3 < result["lock_time_us"] <= 972 * 4e-3


def test_fixed_sampling_step_misses_half_a_period(tmp_path):
    rtl = planted(tmp_path, SAMPLE_END, SAMPLE_FIXED)
    result = logicbench.cold_start(PLANT, 16, offset=0.5, workdir=tmp_path / "run", rtl=rtl)
    assert result["locked"] is False and result["lock_time_us"] is None
    assert result["cycles"] > logicbench.COLD_START_CYCLES


def test_simulation_without_result_raises(tmp_path, monkeypatch):
    runner = logicbench.build(tmp_path)
    monkeypatch.setattr(logicbench, "MODULE", "nokit_bench")
    spec = dict(name="cold_n20", kind="cold", n=20, plant=str(PLANT))
    with pytest.raises(logicbench.LogicBenchError, match="cold_n20"):
        logicbench.simulate(spec, runner, tmp_path / "case")


def test_planted_band_search_is_a_listed_miss(tmp_path, capsys):
    rtl = planted(tmp_path, FIFTH_STEP, "band <= count_known > band_target ? band : band_known;")
    code = logicbench.main(["--case", "band_high_0.7", "--workdir", str(tmp_path / "run"),
                            "--rtl", str(rtl)])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    assert "case band_high_0.7 = miss: kept band 14, expected 15" in lines
    assert "failures = 1" in lines and "cases_passed = 0" in lines
    assert "unknown_outputs = 0" in lines


def test_planted_fixed_target_is_a_listed_miss(tmp_path, capsys):
    # units held at 10 whatever the band, the one target of before
    rtl = planted(tmp_path, UNITS_CLAMP, "else trim_units = band_units[3:0];\n        trim_units = 4'd10;")
    code = logicbench.main(["--case", "band_high_0.7", "--case", "band_low_0.3",
                            "--workdir", str(tmp_path / "run"), "--rtl", str(rtl)])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    misses = [line for line in lines if line.startswith("case ") and "= miss: trim " in line]
    assert len(misses) == 2
    assert "failures = 2" in lines and "cases_passed = 0" in lines


def test_main_prints_figures(tmp_path, capsys):
    code = logicbench.main(["--case", "bad_n", "--workdir", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    assert lines[:4] == ["case bad_n = pass", "failures = 0", "cases_passed = 1",
                         "unknown_outputs = 0"]


def test_main_refuses_unknown_case(tmp_path):
    assert logicbench.main(["--case", "nokit", "--workdir", str(tmp_path)]) == 2
