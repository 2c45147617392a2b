import math
import tomllib
from pathlib import Path

import pytest

from drisa.crossings import (BENCHES, CONFIG, CROSSINGS, FIGURES, Garbled, Outcome, bench_figures,
                             cell, condition_fault, conditions, corners_of, document,
                             expected_conditions, judge, judge_counter, judge_deadzone,
                             judge_div2, judge_divider, judge_fllpump, judge_gmpump,
                             judge_outbuf, judge_pfd, judge_preset, judge_pulser, judge_sampler,
                             judge_slipdet, own_config, printed, read_crossing, read_summary,
                             rows_of_benches, run_label, summary_fault)

SLOW_COLD = next(c for c in CROSSINGS if c.name == "slow_cold")
PASSIVES = next(c for c in CROSSINGS if c.name == "ff_passives_high")
ROWS = {"ring": ["range_low", "range_high", "band_overlap"],
        "deadzone": ["dead_zone_up", "dead_zone_dn"], "pulser": ["pulse_reach"]}

# figures near the tt runs, one list a name
GOOD = {
    "ring": {"f_low_ghz": [2.9], "f_high_ghz": [9.9], "overlap_pct": [57.9],
             "step_min_pct": [7.1], "step_max_pct": [8.6], "f_preset_lo_ghz": [5.7],
             "f_preset_mid_ghz": [6.0], "f_preset_hi_ghz": [6.3], "power_mw": [2.16],
             "kvco_ghz_per_v": [1.7, 2.9, 3.1], "kvco_ratio_min": [0.33],
             "kvco_ratio_max": [1.25]},
    "fllpump": {"up_ua_020": [49.0], "up_ua_035": [48.4], "up_ua_050": [47.0],
                "dn_ua_020": [47.5], "dn_ua_035": [48.4], "dn_ua_050": [49.2],
                "mismatch_pct": [3.5], "leak_na": [2.0], "off_leak_na": [1.0],
                "off_supply_ua": [0.1], "q_up_fc": [14.5], "q_dn_fc": [14.4],
                "pulse_mismatch_pct": [0.7], "q_both_fc": [0.2]},
    "outbuf": {"rise_ps": [18.0], "fall_ps": [13.0], "duty_pct": [50.0], "period_ps": [166.7],
               "min_high_ps": [80.0], "min_low_ps": [82.0], "pulses": [20.0],
               "power_uw": [24.0], "quiet_mv": [0.5]},
    "gmpump": {"gm_us_20": [27.0], "gm_us_35": [26.0], "gm_us_50": [24.9],
               "offset_ac_20": [148.0], "offset_ac_35": [60.0], "offset_ac_50": [-20.0],
               "width_ps": [125.0], "gm_min_us": [24.9], "gm_max_us": [27.0],
               "offset_ac_max": [148.0], "leak_na": [0.2], "ripple_mv": [1.0],
               "power_uw": [3.0]},
    "div2": {"fmax_ghz": [20.0], "power_mw_6ghz": [0.1], "power_mw_12ghz": [0.2]},
    "slipdet": {"threshold_mv": [124.0, 118.0], "threshold_lowcm_mv": [96.0],
                "threshold_highcm_mv": [152.0], "quiet_after_strobe": [0.999],
                "set_by_upz": [0.998], "set_by_dnz": [0.998], "cleared_by_clr": [0.999]},
    "preset": {"vlo_v": [0.25], "v6_v": [0.30], "vmid_v": [0.35], "v8_v": [0.40], "vhi_v": [0.45],
               "level_err_mv": [0.4], "settle_ns": [110.0], "step_settle_ns": [58.6], "drift_uv": [30.0], "drift_020_uv": [20.0],
               "drift_050_uv": [30.0], "power_on_uw": [168.0], "power_off_uw": [6.8]},
    "deadzone": {"reset_ps": [24.4, 24.6], "whole_up_pct": [100.1], "dz_up_ps": [279.4],
                 "whole_dn_pct": [99.8], "dz_dn_ps": [280.2], "open_up_pct": [100.1],
                 "open_dn_reset_ps": [24.4]},
    "pulser": {"pulse_code0_ps": [44.0], "pulse_code8_ps": [154.0], "pulse_code16_ps": [270.0],
               "pulse_code24_ps": [381.0], "pulse_code31_ps": [473.0], "pulse_min_ps": [44.0],
               "pulse_max_ps": [473.0], "step_ps": [13.9], "lin_err_codes": [0.4],
               "lin_err_pct": [1.2], "pulse_start_ps": [30.0], "en_off_peak_v": [0.001],
               "posc_code8_ps": [400.0], "posc_code24_ps": [850.0], "power_uw": [5.0]},
    "sampler": {"kpd_v_per_rad": [0.325], "peak_v": [0.30], "clks_delay_ps": [40.0],
                "vcm_v": [0.16], "pedestal_mv": [5.0], "pedestal_diff_mv": [0.2],
                "hold_droop_mv": [0.3], "droop_mv": [0.5], "power_uw": [200.0],
                "track_bw_ghz": [26.0], "gain_peak": [0.9], "err6_pct": [3.0]},
    "pfd": {"held_mv": [0.29], "gain_up": [1.016], "reset_ps": [26.9, 26.1], "power_uw": [1.65],
            "gain_dn": [1.020], "ref2_period_ns": [8.0], "slow_div_up_duty": [0.372],
            "slow_div_dn_duty": [0.0017]},
    "divider": {**{f"ratio_{n}": [float(n)] for n in range(16, 25)}, "reset_cycles": [3.0],
                "power_mw_6ghz": [0.02], "power_mw_3ghz": [0.01], "ratio_16_slow": [16.0],
                "div_ok": [1.0]},
    "counter": {"ring_count": [56.0], "osc_count": [24.0], "count_error": [0.0],
                "power_gated_mw": [0.001], "power_counting_mw": [0.05], "fmax_ghz": [16.0]},
}

CONTEXT = {"vdd": 0.665, "f_high_ghz": 9.9, "peak_v": 0.30}


def figures(bench, **changes):
    found = {name: list(values) for name, values in GOOD[bench].items()}
    found.update({name: value if isinstance(value, list) else [value]
                  for name, value in changes.items()})
    return found


def log_text(values):
    lines = ["Circuit: bench", "vhi                 =  7.000000e-01 at=  1.000000e-10"]
    for name, numbers in values.items():
        lines += [f"{name} = {number:.10e}" for number in numbers]
    return "\n".join(lines) + "\n"


def header(crossing):
    setting = expected_conditions(crossing, corners_of(CONFIG))
    return (f"* run\n.include /opt/pdk/asap7/models/ngspice/7nm_{setting['process'].upper()}.pm\n"
            f".option seed=1\n.temp {setting['temp']:g}\n.param vdd={setting['vdd']:g}\n"
            f".param rscale={setting['rscale']:g}\n.param cscale={setting['cscale']:g}\n"
            f".param wscale={setting['wscale']:g}\n")


def summary_line(bench, values):
    words = [f"{name}={min(numbers):.5g}" if len(set(numbers)) == 1
             else f"{name}={min(numbers):.5g}..{max(numbers):.5g}"
             for name, numbers in values.items()]
    return ", ".join(words[:30]) + (f" and {len(words) - 30} more" if len(words) > 30 else "")


def signoff_text(crossing, faults=None, rows=None):
    faults = faults or {}
    changes = "".join(f" {name}={float(value)}" for name, value in sorted(crossing.changes)
                      if not crossing.own_corner)
    lines = [f"{bench} {crossing.label}{changes}: "
             + faults.get(bench, summary_line(bench, GOOD[bench])) for bench in BENCHES]
    rows = rows or {row: "met" for names in ROWS.values() for row in names}
    lines += [f"row {row}, {status} on the schematic: 1 (at least 0) at {crossing.label}"
              for row, status in rows.items()]
    lines.append("Not a sign-off. Configured netlists; runs in build/crossings/x/spec")
    return "\n".join(lines) + "\n"


def run_folder(tmp_path, crossing, logs=None, settings=None):
    folder = tmp_path / crossing.name
    for bench in BENCHES:
        run = folder / "spec" / bench / "point"
        run.mkdir(parents=True)
        setting = (settings or {}).get(bench, header(crossing))
        text = (logs or {}).get(bench, log_text(GOOD[bench]))
        if bench == "ring":
            (run / "header.spice").write_text(setting)
            (run / "command.log").write_text(text)
        else:
            (run / "run.sp").write_text(setting + ".include cells.spice\n")
            (run / "run.log").write_text(text)
    return folder


# commands and conditions

def test_each_crossing_runs_every_bench_in_its_own_folder_on_two_cores():
    words = SLOW_COLD.command(Path("build/crossings"))
    assert words[:3] == ["signoff", "sim", "signoff/drisa.toml"]
    assert words[3:3 + len(BENCHES)] == BENCHES
    assert words[3 + len(BENCHES):] == ["--corner", "ss", "--at", "vdd=0.665", "--at", "temp=-40",
                                        "--out", "build/crossings/slow_cold", "-j", "2"]
    words = PASSIVES.command(Path("build/crossings"))
    assert words[:3] == ["signoff", "sim", "build/crossings/crossings.toml"]
    assert words[3 + len(BENCHES):] == ["--corner", "ff_passives_high",
                                        "--out", "build/crossings/ff_passives_high", "-j", "2"]
    assert len({c.name for c in CROSSINGS}) == 6
    for crossing in CROSSINGS:
        out = crossing.command(Path("build/crossings"))
        assert out[out.index("--out") + 1] == f"build/crossings/{crossing.name}"


def test_own_config_adds_the_passive_corners():
    text = own_config(corners_of(CONFIG))
    data = tomllib.loads(text)
    assert data["include"] == "signoff/drisa.toml"
    assert {c["name"]: c for c in data["corner"]} == {
        "ss_passives_low": {"name": "ss_passives_low", "process": "ss", "vdd": 0.665,
                            "temp": 125, "params": {"rscale": 0.8, "cscale": 0.8, "wscale": 1}},
        "ff_passives_high": {"name": "ff_passives_high", "process": "ff", "vdd": 0.735,
                             "temp": -40, "params": {"rscale": 1.2, "cscale": 1.2, "wscale": 1}}}


def test_crossings_keep_the_rest_of_their_corner():
    corners = corners_of(CONFIG)
    cold = expected_conditions(SLOW_COLD, corners)
    assert cold == {"process": "ss", "temp": -40.0, "vdd": 0.665, "rscale": 1.2, "cscale": 1.2,
                    "wscale": 1.0}
    hot = expected_conditions(next(c for c in CROSSINGS if c.name == "fast_hot_low"), corners)
    assert (hot["process"], hot["temp"], hot["vdd"], hot["rscale"]) == ("ff", 125.0, 0.665, 0.8)
    high = expected_conditions(PASSIVES, corners)
    assert (high["temp"], high["vdd"], high["rscale"], high["cscale"]) == (-40.0, 0.735, 1.2, 1.2)
    low = expected_conditions(next(c for c in CROSSINGS if c.name == "ss_passives_low"), corners)
    assert (low["temp"], low["vdd"], low["rscale"], low["cscale"]) == (125.0, 0.665, 0.8, 0.8)


def test_conditions_take_the_last_param():
    text = header(SLOW_COLD) + ".param vdd=0.7\n"
    found = conditions(text)
    assert found["vdd"] == 0.7 and found["temp"] == -40 and found["process"] == "ss"
    wanted = expected_conditions(SLOW_COLD, corners_of(CONFIG))
    assert condition_fault(conditions(header(SLOW_COLD)), wanted) == ""
    assert condition_fault(found, wanted) == "vdd is 0.7, not 0.665"
    hot = header(SLOW_COLD).replace(".temp -40", ".temp 125")
    assert condition_fault(conditions(hot), wanted) == "temp is 125, not -40"
    assert "rscale is not set" in condition_fault(
        conditions(header(SLOW_COLD).replace(".param rscale=1.2\n", "")), wanted)


def test_rows_come_from_the_configuration():
    rows = rows_of_benches(CONFIG)
    assert {bench: sorted(names) for bench, names in rows.items()} == {
        bench: sorted(names) for bench, names in ROWS.items()}


# signoff's lines

def test_summary_of_figures_is_no_fault():
    assert summary_fault("dz_up_ps=279.36, reset_ps=24.4..24.6, x=none") == ""
    assert summary_fault("a=1, b=-2.5e-05 and 3 more") == ""
    assert summary_fault("ngspice: Timestep too small; see build/x/run.log") == \
        "ngspice: Timestep too small; see build/x/run.log"
    assert summary_fault("no line 'name = number' was printed") != ""
    assert summary_fault("dz_up_ps=2x9") == "dz_up_ps=2x9"


def test_summary_reads_faults_and_rows():
    text = signoff_text(SLOW_COLD, faults={"pfd": "ngspice: singular matrix; see run.log"},
                        rows={"range_low": "met", "range_high": "missed", "band_overlap": "met",
                              "dead_zone_up": "met", "dead_zone_dn": "met"})
    faults, rows = read_summary(text, SLOW_COLD, ROWS)
    assert faults["pfd"] == "ngspice: singular matrix; see run.log"
    assert all(faults[bench] == "" for bench in BENCHES if bench != "pfd")
    assert rows["range_high"][0] == "missed" and rows["range_low"][0] == "met"
    assert rows["pulse_reach"] == ("not measured", "signoff printed no line for the row")


def test_a_line_at_other_conditions_is_a_fault():
    text = signoff_text(SLOW_COLD).replace("deadzone ss temp=-40.0 vdd=0.665:",
                                           "deadzone ss temp=125.0 vdd=0.665:")
    faults, _ = read_summary(text, SLOW_COLD, ROWS)
    assert faults["deadzone"].startswith("signoff ran the bench at temp=125.0")
    plain = signoff_text(SLOW_COLD).replace("ring ss temp=-40.0 vdd=0.665:", "ring ss:")
    assert read_summary(plain, SLOW_COLD, ROWS)[0]["ring"] == \
        "signoff ran the bench at the plain corner"


def test_output_cut_short_fails_every_missing_bench():
    text = "\n".join(signoff_text(SLOW_COLD).splitlines()[:3]) + "\nTraceback: boom\n"
    faults, _ = read_summary(text, SLOW_COLD, ROWS)
    assert faults["ring"] == ""
    assert faults["counter"] == "signoff stopped before it printed the bench: Traceback: boom"
    closed = "\n".join(line for line in signoff_text(SLOW_COLD).splitlines()
                       if not line.startswith("counter "))
    assert read_summary(closed, SLOW_COLD, ROWS)[0]["counter"] == \
        "signoff printed no line for the bench"


def test_garbled_row_line_fails():
    text = signoff_text(SLOW_COLD) + "row dead_zone_up met 279\n"
    with pytest.raises(Garbled):
        read_summary(text, SLOW_COLD, ROWS)


# the bench's log

def test_known_figure_table():
    text = log_text(GOOD["deadzone"]) + "tref                =  8.552737e-09\nsweep 7 GHz good 1\n"
    found = bench_figures("deadzone", text)
    assert found == GOOD["deadzone"]
    assert found["reset_ps"] == [24.4, 24.6]
    assert printed("wup = 1.3e-10 targ= 4.6e-10\n") == {}


def test_missing_figure_fails():
    values = {name: v for name, v in GOOD["deadzone"].items() if name != "dz_dn_ps"}
    with pytest.raises(Garbled, match="dz_dn_ps was not printed"):
        bench_figures("deadzone", log_text(values))


def test_failed_measure_and_garbled_value_fail():
    text = log_text(GOOD["div2"]).replace("fmax_ghz = 2.0000000000e+01", "fmax_ghz = nan")
    with pytest.raises(Garbled, match="the measure behind fmax_ghz failed"):
        bench_figures("div2", text)
    text = log_text(GOOD["div2"]).replace("fmax_ghz = 2.0000000000e+01", "fmax_ghz = 2.0e+O1")
    with pytest.raises(Garbled, match="fmax_ghz"):
        bench_figures("div2", text)


def test_figure_printed_the_wrong_number_of_times_fails():
    values = dict(GOOD["slipdet"], threshold_mv=[124.0])
    with pytest.raises(Garbled, match="threshold_mv was printed 1 times, not 2"):
        bench_figures("slipdet", log_text(values))


def test_every_bench_has_good_figures():
    assert set(GOOD) == set(FIGURES) == set(BENCHES)
    for bench in BENCHES:
        assert bench_figures(bench, log_text(GOOD[bench])) == GOOD[bench]


# one crossing end to end

def test_crossing_with_every_bench_working(tmp_path):
    folder = run_folder(tmp_path, SLOW_COLD)
    outcomes = read_crossing(SLOW_COLD, signoff_text(SLOW_COLD), folder, ROWS,
                             corners_of(CONFIG))
    assert {bench: o.verdict for bench, o in outcomes.items()} == {b: "works" for b in BENCHES}
    assert outcomes["deadzone"].figures["dz_up_ps"] == [279.4]


def test_crossing_with_a_fault_a_miss_and_wrong_conditions(tmp_path):
    logs = {"divider": log_text(dict(GOOD["divider"], ratio_20=[19.0]))}
    settings = {"pfd": header(SLOW_COLD).replace(".temp -40", ".temp 125")}
    folder = run_folder(tmp_path, SLOW_COLD, logs=logs, settings=settings)
    text = signoff_text(SLOW_COLD, faults={"sampler": "ngspice: Timestep too small; see x"},
                        rows={"range_low": "met", "range_high": "met", "band_overlap": "met",
                              "dead_zone_up": "missed", "dead_zone_dn": "met",
                              "pulse_reach": "met"})
    outcomes = read_crossing(SLOW_COLD, text, folder, ROWS, corners_of(CONFIG))
    assert outcomes["sampler"].verdict == "stopped"
    assert outcomes["sampler"].fault == "ngspice: Timestep too small; see x"
    assert outcomes["slipdet"].verdict == "not judged"
    assert "sampler bench stopped" in outcomes["slipdet"].unjudged
    assert outcomes["pfd"].verdict == "stopped"
    assert "temp is 125, not -40" in outcomes["pfd"].fault
    assert outcomes["divider"].verdict == "missed"
    assert outcomes["divider"].misses == ["the ratio is 19 for 20"]
    assert outcomes["deadzone"].verdict == "missed"
    assert outcomes["deadzone"].misses[0].startswith("the row dead_zone_up is missed at 1")
    assert outcomes["ring"].verdict == "works"


def test_garbled_output_stops_every_bench(tmp_path):
    folder = run_folder(tmp_path, SLOW_COLD)
    text = signoff_text(SLOW_COLD) + "row pulse_reach: 473\n"
    outcomes = read_crossing(SLOW_COLD, text, folder, ROWS, corners_of(CONFIG))
    assert all(o.verdict == "stopped" for o in outcomes.values())
    assert "unreadable row line" in outcomes["ring"].fault


def test_missing_run_folder_stops_the_bench(tmp_path):
    folder = run_folder(tmp_path, SLOW_COLD)
    (folder / "spec" / "counter" / "point" / "run.log").unlink()
    outcomes = read_crossing(SLOW_COLD, signoff_text(SLOW_COLD), folder, ROWS,
                             corners_of(CONFIG))
    assert outcomes["counter"].verdict == "stopped"
    assert outcomes["divider"].verdict == "works"


def test_row_not_measured_stops_the_bench():
    outcome = Outcome("pulser", figures=figures("pulser"),
                      rows={"pulse_reach": ("not measured", "no figure")})
    assert judge(outcome, CONTEXT).verdict == "stopped"


# works rules, each with a case that must miss

def misses(judge_block, bench, context=CONTEXT, **changes):
    return judge_block(figures(bench, **changes), context)


def test_fllpump_rules():
    assert misses(judge_fllpump, "fllpump") == []
    assert misses(judge_fllpump, "fllpump", dn_ua_050=-47.0)[0] == (
        "the pump's current at 0.20, 0.35 and 0.50 V is 49, 48.4, 47 uA up and "
        "47.5, 48.4, -47 uA down, not every one positive")
    assert misses(judge_fllpump, "fllpump", up_ua_020=-49.0)[0].startswith("the pump's current")
    assert misses(judge_fllpump, "fllpump", q_dn_fc=-14.4) == [
        "a 300 ps pulse gives 14.5 fC up and -14.4 fC down, not both positive"]
    # 1% of the least current, 470 nA
    assert misses(judge_fllpump, "fllpump", leak_na=469.0) == []
    assert misses(judge_fllpump, "fllpump", off_leak_na=471.0)


def test_outbuf_rules():
    assert misses(judge_outbuf, "outbuf") == []
    assert misses(judge_outbuf, "outbuf", period_ps=333.3)
    assert misses(judge_outbuf, "outbuf", period_ps=83.3)
    assert misses(judge_outbuf, "outbuf", min_high_ps=40.0)
    assert misses(judge_outbuf, "outbuf", min_low_ps=40.0)
    assert misses(judge_outbuf, "outbuf", quiet_mv=67.0)
    assert misses(judge_outbuf, "outbuf", quiet_mv=66.0) == []


def test_gmpump_rules():
    assert misses(judge_gmpump, "gmpump") == []
    assert misses(judge_gmpump, "gmpump", gm_us_50=-24.9)
    assert misses(judge_gmpump, "gmpump", width_ps=0.0)


def test_div2_and_counter_follow_the_top_band():
    assert misses(judge_div2, "div2") == []
    assert misses(judge_div2, "div2", fmax_ghz=9.5) == \
        ["it toggles up to 9.5 GHz, below the top band's 9.9 GHz"]
    assert misses(judge_counter, "counter") == []
    assert misses(judge_counter, "counter", fmax_ghz=9.0)
    assert misses(judge_counter, "counter", count_error=1.0, ring_count=55.0)
    outcome = judge(Outcome("div2", figures=figures("div2")), {"vdd": 0.665})
    assert outcome.verdict == "not judged"


def test_slipdet_rules():
    assert misses(judge_slipdet, "slipdet") == []
    assert misses(judge_slipdet, "slipdet", threshold_mv=[124.0, 298.8])
    assert misses(judge_slipdet, "slipdet", threshold_mv=[298.8, 124.0])
    assert misses(judge_slipdet, "slipdet", threshold_mv=[0.6, 124.0])
    assert misses(judge_slipdet, "slipdet", set_by_dnz=0.0)
    assert misses(judge_slipdet, "slipdet", {"vdd": 0.665, "f_high_ghz": 9.9, "peak_v": 0.15})
    assert misses(judge_slipdet, "slipdet", {"vdd": 0.665, "f_high_ghz": 9.9, "peak_v": 0.153}) == []


def test_preset_rules():
    assert misses(judge_preset, "preset") == []
    assert misses(judge_preset, "preset", vlo_v=0.45, vhi_v=0.25)
    assert misses(judge_preset, "preset", settle_ns=220.0)
    assert misses(judge_preset, "preset", settle_ns=128.0) == []
    assert misses(judge_preset, "preset", v6_v=0.36)
    assert misses(judge_preset, "preset", v8_v=0.34)
    assert misses(judge_preset, "preset", step_settle_ns=64.0) == []
    assert misses(judge_preset, "preset", step_settle_ns=65.0)


def test_deadzone_rules():
    assert misses(judge_deadzone, "deadzone") == []
    assert misses(judge_deadzone, "deadzone", whole_up_pct=50.0)
    assert misses(judge_deadzone, "deadzone", whole_dn_pct=200.0)
    assert misses(judge_deadzone, "deadzone", open_up_pct=0.0)
    assert misses(judge_deadzone, "deadzone", open_dn_reset_ps=-1.0)


def test_pulser_rules():
    assert misses(judge_pulser, "pulser") == []
    assert misses(judge_pulser, "pulser", pulse_code24_ps=473.0, pulse_code31_ps=381.0)
    assert misses(judge_pulser, "pulser", en_off_peak_v=0.33)
    assert misses(judge_pulser, "pulser", posc_code8_ps=850.0, posc_code24_ps=400.0)


def test_sampler_rules():
    assert misses(judge_sampler, "sampler") == []
    assert misses(judge_sampler, "sampler", kpd_v_per_rad=-0.325)
    assert misses(judge_sampler, "sampler", track_bw_ghz=11.9)


def test_pfd_rules():
    assert misses(judge_pfd, "pfd") == []
    assert misses(judge_pfd, "pfd", gain_up=2.03)
    assert misses(judge_pfd, "pfd", gain_dn=0.51)
    assert misses(judge_pfd, "pfd", ref2_period_ns=4.0)
    assert misses(judge_pfd, "pfd", slow_div_up_duty=0.0017, slow_div_dn_duty=0.372)
    assert misses(judge_pfd, "pfd", held_mv=300.0)


def test_divider_rules():
    assert misses(judge_divider, "divider") == []
    assert misses(judge_divider, "divider", ratio_24=12.0) == ["the ratio is 12 for 24"]
    assert misses(judge_divider, "divider", ratio_24=23.9) == ["the ratio is 23.9 for 24"]
    assert misses(judge_divider, "divider", ratio_16=16.04) == []
    assert misses(judge_divider, "divider", ratio_16_slow=8.0)
    assert misses(judge_divider, "divider", div_ok=0.0)


# the document

def test_cells_show_pairs_and_ranges():
    outcome = Outcome("ring", figures=figures("ring"))
    assert cell(outcome, "kvco_ghz_per_v") == "1.7 to 3.1"
    assert cell(Outcome("pfd", figures=figures("pfd")), "reset_ps") == "26.9 / 26.1"
    assert cell(Outcome("pfd", fault="boom"), "reset_ps") == "stopped"
    assert math.isclose(float(cell(outcome, "f_high_ghz")), 9.9, abs_tol=0)


def test_document_names_its_run_and_every_finding(tmp_path):
    results = {}
    for crossing in CROSSINGS:
        folder = run_folder(tmp_path, crossing)
        results[crossing.name] = read_crossing(crossing, signoff_text(crossing), folder, ROWS,
                                               corners_of(CONFIG))
    results["slow_cold"]["pfd"] = judge(Outcome("pfd", fault="ngspice: singular matrix"), CONTEXT)
    timing = {c.name: {"cpu": 600.0, "wall": 300.0,
                       "conditions": expected_conditions(c, corners_of(CONFIG))}
              for c in CROSSINGS}
    for entry in timing.values():
        entry["label"] = "commit 1234567 with uncommitted changes"
    text = document(results, timing)
    first = text.splitlines()[0]
    assert "drisa/crossings.py" in first and "commit 1234567 with uncommitted changes" in first
    assert "The pfd bench stopped at ss, 0.665 V, -40 C: ngspice: singular matrix." in text
    assert "| pfd | works | stopped | works |" in text
    assert "| ss, 0.665 V, -40 C | ss | 0.665 V | -40 C | R x1.2, C x1.2 | 10.0 | 5.0 |" in text
    assert "The six runs took 60.0 CPU minutes and 30.0 minutes of wall time" in text


def test_runs_on_other_commits_are_named_each():
    timing = {c.name: {"label": "commit aaaaaaa"} for c in CROSSINGS}
    assert run_label(timing) == "its runs on commit aaaaaaa"
    timing["ff_passives_high"]["label"] = "commit bbbbbbb"
    assert run_label(timing) == (
        "its runs on commit aaaaaaa (ss; ss, 0.665 V, -40 C; ss, passives x0.8; ff; "
        "ff, 0.665 V, 125 C) and commit bbbbbbb (ff, passives x1.2)")


def test_passive_crossing_reads_its_own_corner(tmp_path):
    folder = run_folder(tmp_path, PASSIVES)
    outcomes = read_crossing(PASSIVES, signoff_text(PASSIVES), folder, ROWS, corners_of(CONFIG))
    assert all(o.verdict == "works" for o in outcomes.values())
    text = signoff_text(PASSIVES).replace("pfd ff_passives_high:", "pfd ff:")
    assert read_summary(text, PASSIVES, ROWS)[0]["pfd"] == "signoff printed no line for the bench"


def test_passive_scales_that_did_not_take_stop_the_bench(tmp_path):
    plain = header(PASSIVES).replace("rscale=1.2", "rscale=0.8").replace("cscale=1.2", "cscale=0.8")
    folder = run_folder(tmp_path, PASSIVES, settings={"preset": plain})
    outcomes = read_crossing(PASSIVES, signoff_text(PASSIVES), folder, ROWS, corners_of(CONFIG))
    assert outcomes["preset"].fault == ("the run's conditions did not take: rscale is 0.8, not 1.2; "
                                        "cscale is 0.8, not 1.2")
    assert outcomes["ring"].verdict == "works"


def test_findings_name_paths_from_the_project():
    from drisa.crossings import ROOT, finding
    outcome = Outcome("gmpump", fault=f"ngspice: timestep too small; see {ROOT}/build/x/run.log")
    assert finding("gmpump", PASSIVES, outcome) == (
        "The gmpump bench stopped at ff, passives x1.2: ngspice: timestep too small; "
        "see build/x/run.log.")
    missed = Outcome("divider", misses=["the ratio is 19 for 20"])
    assert finding("divider", SLOW_COLD, missed) == (
        "The divider bench missed at ss, 0.665 V, -40 C: the ratio is 19 for 20.")
    assert finding("divider", SLOW_COLD, Outcome("divider")) == ""



def test_model_bench_crossings_are_these_crossings():
    from drisa.loopbench import CROSSINGS as MODEL_CROSSINGS
    corners = corners_of(CONFIG)
    for crossing in CROSSINGS:
        if crossing.name == crossing.corner:
            continue
        wanted = expected_conditions(crossing, corners)
        del wanted["wscale"]
        assert MODEL_CROSSINGS[crossing.name] == wanted, crossing.name
    # the fast corner hot at its own supply, which the calibration row adds
    ff = expected_conditions(next(c for c in CROSSINGS if c.name == "ff"), corners)
    del ff["wscale"]
    assert MODEL_CROSSINGS["fast_hot"] == dict(ff, temp=125.0)
