import json

import numpy as np
import pytest

from drisa import bringup, logicbench, plant, trim

PLANT = logicbench.PLANT_TT
FIFTH_STEP = "band <= band_keep_other ? band : band_known;"
OE_RESET = "            oe <= 1'b0;\n            bias_en <= 1'b0;"
SAMPLE_END = "last_cycle = clean >= 7'(CLEAN_CYCLES) || timer == 9'(SAMPLE_MOST - 1);"
# the sampling step as it was, a fixed 96 cycles
SAMPLE_FIXED = "last_cycle = timer == 9'(96 - 1);"
CENTRED = "? centre_distance < side_distance : centred;"
CYCLE_US = 4e-3


@pytest.fixture(scope="module")
def tt():
    return plant.load(PLANT)


@pytest.fixture(scope="module")
def k():
    return trim.load()


def planted(tmp_path, old, new):
    source = logicbench.RTL.read_text()
    assert source.count(old) == 1
    path = tmp_path / "drisa_ctrl.sv"
    path.write_text(source.replace(old, new))
    return path


def middle(params, scale):
    return np.array([float(c(params.preset_v[2])) for c in params.curves]) * scale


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


def test_tap_frequencies(tt, k):
    ring = logicbench.tap_frequencies(tt, 9, k)
    assert sorted(ring) == list(trim.TAPS)
    for tap, level in zip(trim.TAPS, tt.preset_v):
        assert ring[tap] == float(tt.curves[9](level))
    assert tt.preset_v[2] == pytest.approx(0.35, abs=1e-12)


def test_ideal_trim_is_the_logic_rule_on_the_ring(tt, k):
    choice, kvco = logicbench.ideal_trim(tt, 24, 9, k)
    assert choice == trim.on_ring(logicbench.tap_frequencies(tt, 9, k), tt.osc_hz, 24, tt.f_ref, k)
    assert choice.code is not None
    v = plant.lock_voltage(tt, 24, 9)
    assert kvco == pytest.approx(float(tt.curves[9](v, 1)), rel=1e-12, abs=0)
    # the logic's own estimate lies within a fifth of the ring's slope at lock
    assert trim.kvco(choice.gain.root, k) / kvco == pytest.approx(1.0, abs=0.2)


def test_trim_grid_covers_the_rule(k):
    points = logicbench.trim_grid(k)
    choices = [trim.choose(p["counts"], p["a"], p["b"], p["n"], k) for p in points]
    sides = {(c.gain.side, c.gain.centre) for c in choices if not c.band_fail}
    assert sides == {(6, 6), (6, 7), (8, 7), (8, 8)}
    codes = {c.code for c in choices}
    assert {0, trim.CODES - 1} <= codes and len(codes) > 10
    assert len({p["n"] for p in points}) >= 5
    failed = [c for c in choices if c.band_fail]
    assert {c.gain.side for c in failed} == {6, 8}
    assert any(c.trim_fail and c.gain.gain_bad for c in choices)
    assert any(c.trim_fail and not c.gain.gain_bad and trim.osc_bad(c.a, c.b, k) for c in choices)
    labels = {p["label"]: c for p, c in zip(points, choices)}
    assert labels["past code 31"].trim_fail and labels["below code 0"].trim_fail
    assert labels["code 31"].code == 31 and labels["code 0"].code == 0
    assert len(points) == len({p["label"] for p in points})


def test_sequence_length():
    shortest, longest = logicbench.sequence_cycles()
    assert (shortest, longest) == (811, 1000)
    assert longest * CYCLE_US <= 4.0
    assert logicbench.relock_cycles() == (691, 880)
    assert logicbench.lock_fail_cycles() == (1520, 1072)


def test_sequence_length_follows_the_slip_clear(tmp_path):
    rtl = planted(tmp_path, "localparam int SLIP_CLEAR_CYCLES = 8;",
                  "localparam int SLIP_CLEAR_CYCLES = 4;")
    assert logicbench.sequence_cycles(rtl) == (807, 1000)
    assert logicbench.relock_cycles(rtl) == (687, 880)


def test_sequence_length_refuses_a_garbled_rtl(tmp_path):
    rtl = planted(tmp_path, "localparam int SAMPLE_MOST = 264;", "localparam int SAMPLE_MOST = 2x64;")
    with pytest.raises(trim.TrimError, match="SAMPLE_MOST"):
        logicbench.sequence_cycles(rtl)


def test_case_table(tt):
    table = logicbench.cases(PLANT)
    names = [c["name"] for c in table]
    assert len(names) == len(set(names)) == 29
    band_fail = next(c for c in table if c["kind"] == "band_fail")
    assert float(tt.curves[-1](0.5)) * band_fail["scale"] == pytest.approx(0.8 * 6e9, rel=1e-9, abs=0)
    library = [c for c in table if c["name"].startswith("bringup")]
    assert len(library) == 7 and all(c["library"] == str(bringup.LIBRARY) for c in library)
    assert next(c for c in library if c.get("expect") == "band_fail")["scale"] == band_fail["scale"]
    grid = next(c for c in table if c["kind"] == "trim_grid")
    assert grid["points"] == logicbench.trim_grid(trim.load())
    assert all(c["rtl"] == str(logicbench.RTL) for c in table)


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


def test_cold_start(tt, k, tmp_path):
    result = logicbench.cold_start(PLANT, 20, workdir=tmp_path)
    assert result["locked"] is True
    assert result["lock_time_us"] == pytest.approx(811 * CYCLE_US, rel=1e-9, abs=0)
    assert not result["band_fail"] and not result["trim_fail"]
    f = middle(tt, 1.0)
    assert result["band"] == int(np.argmin(np.abs(f - 5e9)))
    choice, _ = logicbench.ideal_trim(tt, 20, result["band"], k)
    assert abs(result["trim"] - choice.code) <= 1


def test_cold_start_from_half_a_period(tmp_path):
    result = logicbench.cold_start(PLANT, 16, offset=0.5, workdir=tmp_path)
    assert result["locked"] is True
    assert 811 * CYCLE_US < result["lock_time_us"] <= 1000 * CYCLE_US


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
                            "--rtl", str(rtl), "--plants", "tt"])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    assert "case tt band_high_0.7 = miss: kept band 14, expected 15" in lines
    assert "failures = 1" in lines and "cases_passed = 0" in lines
    assert "unknown_outputs = 0" in lines


def test_planted_tie_break_is_a_listed_miss(tmp_path, capsys):
    # a target midway from C7 to C8 taken as nearer C7
    rtl = planted(tmp_path, CENTRED, "? centre_distance <= side_distance : centred;")
    code = logicbench.main(["--case", "trim_grid", "--workdir", str(tmp_path / "run"),
                            "--rtl", str(rtl), "--plants", "tt"])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    miss = next(line for line in lines if line.startswith("case tt trim_grid = miss: "))
    assert miss.count("drisa.trim") == 1 and "target count midway from C7 to C8" in miss
    assert "failures = 1" in lines and "cases_passed = 0" in lines


def test_main_prints_figures(tmp_path, capsys):
    code = logicbench.main(["--case", "bad_n", "--workdir", str(tmp_path), "--plants", "tt", "ff"])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    assert lines[:7] == ["case tt bad_n = pass", "case ff bad_n = pass", "failures = 0",
                         "cases_passed = 2", "failures_tt = 0", "failures_ff = 0",
                         "unknown_outputs = 0"]


def test_crossing_cases_start_cold_at_every_n(tt):
    specs = logicbench.crossing_cases(PLANT)
    assert [spec["n"] for spec in specs] == list(range(16, 25))
    assert len({spec["name"] for spec in specs}) == 9
    for spec in specs:
        assert spec["kind"] == "cold" and spec["check_trim"]
        assert spec["vctrl_range"] == [0.20, 0.50]
        assert spec["plant"] == str(PLANT.resolve())


def test_crossing_cases_refuse_garbled_plant(tmp_path):
    data = json.loads(PLANT.read_text())
    data["corner"] = "nokit"
    path = tmp_path / "plant_fast_hot.json"
    path.write_text(json.dumps(data))
    with pytest.raises(plant.PlantError, match="corner"):
        logicbench.crossing_cases(path)


def short_pulser(data, scale=0.2):
    """the plant's pulser with the code-dependent part of its widths and oscillator periods
    scaled, so that code 31 falls short of the trim target"""
    width = np.array(data["pulse_width_s"])
    period = 1 / np.array(data["osc_hz"])
    return dict(data, pulse_width_s=(width[0] + scale * (width - width[0])).tolist(),
                osc_hz=(1 / (period[0] + scale * (period - period[0]))).tolist())


@pytest.mark.parametrize("short", ["fast_hot", "fast_hot_low"])
def test_crossing_misses_count_each_plant(tmp_path, monkeypatch, capsys, short):
    data = json.loads(PLANT.read_text())
    (tmp_path / "plant_tt.json").write_text(json.dumps(data))
    for name in ("fast_hot", "fast_hot_low"):
        own = short_pulser(data) if name == short else data
        (tmp_path / f"plant_{name}.json").write_text(json.dumps(dict(own, corner=name)))
    monkeypatch.setenv("DRISA_PLANTS", str(tmp_path))
    code = logicbench.main(["--case", "cold_n24", "--plants", "tt", "--crossings", "fast_hot",
                            "fast_hot_low", "--workdir", str(tmp_path / "run")])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    assert "failures = 0" in lines and "cases_passed = 1" in lines
    miss = next(line for line in lines if line.startswith(f"case {short} cold_n24 = "))
    assert "not locked" in miss and "drisa.trim on the ring None" in miss
    other = "fast_hot_low" if short == "fast_hot" else "fast_hot"
    assert f"case {other} cold_n24 = pass" in lines
    assert "crossing_misses = 1" in lines
    assert f"crossing_misses_{short} = 1" in lines and f"crossing_misses_{other} = 0" in lines


def test_crossings_need_their_plants(tmp_path, monkeypatch, capsys):
    (tmp_path / "plant_tt.json").write_text(PLANT.read_text())
    monkeypatch.setenv("DRISA_PLANTS", str(tmp_path))
    code = logicbench.main(["--case", "cold_n24", "--plants", "tt", "--crossings", "fast_hot",
                            "--workdir", str(tmp_path / "run")])
    assert code == 2
    assert "plant_fast_hot.json" in capsys.readouterr().err


def test_main_refuses_unknown_case(tmp_path):
    assert logicbench.main(["--case", "nokit", "--workdir", str(tmp_path)]) == 2


def planted_library(tmp_path, monkeypatch, old, new):
    source = tmp_path / "bringup"
    source.mkdir()
    (source / "drisa.h").write_text((bringup.SOURCE / "drisa.h").read_text())
    text = (bringup.SOURCE / "drisa.c").read_text()
    assert text.count(old) == 1
    (source / "drisa.c").write_text(text.replace(old, new))
    monkeypatch.setattr(bringup, "SOURCE", source)
    monkeypatch.setattr(bringup, "LIBRARY", tmp_path / "lib" / "libdrisa.so")


def test_library_reporting_band_fail_as_lock_is_a_listed_miss(tmp_path, monkeypatch, capsys):
    planted_library(tmp_path, monkeypatch, "return DRISA_ERR_BAND_FAIL;", "return DRISA_OK;")
    code = logicbench.main(["--case", "bringup_band_fail", "--workdir", str(tmp_path / "run"),
                            "--plants", "tt"])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    miss = next(line for line in lines if line.startswith("case tt bringup_band_fail = miss: "))
    assert "lock(24) returned ok, expected band_fail" in miss
    assert "failures = 1" in lines and "cases_passed = 0" in lines


def test_library_passing_a_bad_n_is_a_listed_miss(tmp_path, monkeypatch, capsys):
    planted_library(tmp_path, monkeypatch, "if (n < DRISA_N_LEAST || n > DRISA_N_MOST)",
                    "if (n > 0xffu)")
    code = logicbench.main(["--case", "bringup_bad_n", "--workdir", str(tmp_path / "run"),
                            "--plants", "tt"])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    miss = next(line for line in lines if line.startswith("case tt bringup_bad_n = miss: "))
    assert "set_n(25) returned n_refused" in miss and "set_n(15) returned n_refused" in miss
    assert "failures = 1" in lines


def test_bench_needs_the_compiler(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bringup, "LIBRARY", tmp_path / "libdrisa.so")
    monkeypatch.setattr(bringup, "COMPILER", "gcc-nokit")
    code = logicbench.main(["--case", "bringup_n24", "--workdir", str(tmp_path / "run")])
    captured = capsys.readouterr()
    assert code == 1
    assert "make bringup failed" in captured.err and "gcc-nokit" in captured.err
    assert "cases_passed" not in captured.out


def test_crossing_loop_is_the_model_at_the_kept_band_and_trim(tt):
    from drisa import model
    figures = {"lock_time_us": 3.2, "true_lock": True, "band": 9, "trim": 7}
    bandwidth, margin = logicbench.crossing_loop(PLANT, 24, figures)
    expected = model.linear(plant.model_params(tt, 24, 9, 7), sampled=True)
    assert bandwidth == expected.bandwidth and margin == expected.phase_margin
    # a trim twice as long raises the loop gain, and with it the bandwidth
    longer, _ = logicbench.crossing_loop(PLANT, 24, dict(figures, trim=15))
    assert 1.5 < longer / bandwidth < 2.5


def test_crossing_loop_needs_a_lock(tt):
    figures = {"lock_time_us": None, "true_lock": False, "band": 9, "trim": 7}
    assert logicbench.crossing_loop(PLANT, 24, figures) is None
    assert logicbench.crossing_loop(PLANT, 24, dict(figures, lock_time_us=3.0)) is None


@pytest.mark.parametrize("band, code", [(None, 7), (9, "7"), (9, True), (9, 40)])
def test_crossing_loop_refuses_garbled_figures(tt, band, code):
    figures = {"lock_time_us": 3.2, "true_lock": True, "band": band, "trim": code}
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.crossing_loop(PLANT, 24, figures)


def test_crossing_loops_print_each_group(capsys):
    loops = {"slow_cold": {16: (14e6, 65.0), 17: None},
             "ff_passives_high": {16: (9e6, 66.5)}}
    logicbench.print_crossing_loops(loops)
    lines = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("#")]
    assert lines == ["crossing_bw_mhz = 14.000", "crossing_bw_mhz = 0",
                     "crossing_pm_deg = 65.000", "crossing_pm_deg = 0",
                     "passives_bw_mhz = 9.000", "passives_pm_deg = 66.500"]
