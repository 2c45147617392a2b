import json
import stat

import pytest

from drisa import wireload as wl
from drisa.wireload import Limit, WireloadError

HEADER = "row,where,value,unit,netlist\n"
RANGE_HIGH = Limit("range_high", "GHz", ("tt", "ss", "ff"), low=6.0, bench="ring")
SPUR = Limit("spur", "dBc", ("tt", "ss", "ff"), high=-32.0, bench="loop")
DJ = Limit("dj", "ps", ("tt", "ss", "ff"), high=3.0)
BANDWIDTH = Limit("bandwidth", "MHz", ("tt", "ss", "ff"), low=8.0, high=15.0, bench="model")
POWER = Limit("power", "mW", ("tt",), high=13.0, bench="loop")
ROWS = {limit.name: limit for limit in (RANGE_HIGH, SPUR, BANDWIDTH, POWER)}


def values(tmp_path, lines, name="values.csv"):
    path = tmp_path / name
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def table(scale, bandwidth_ff=(14.0, 12.0)):
    where = "" if scale == 1 else f" wscale={scale:.1f}"
    lines = []
    for corner, high, spur in (("tt", 7.9, -60.0), ("ss", 6.4, -55.0), ("ff", 9.1, -50.0)):
        lines.append(f"range_high,{corner}{where},{high},GHz,schematic")
        lines += [f"spur,{corner}{where},{spur},dBc,schematic", f"spur,{corner}{where},{spur - 10},dBc,schematic"]
        numbers = bandwidth_ff if corner == "ff" else (10.0, 11.0)
        lines += [f"bandwidth,{corner}{where},{number},MHz,schematic" for number in numbers]
        lines.append(f"power,{corner}{where},2.4,mW,schematic")
    return lines


# margins

def test_min_row_margin_is_distance_above_the_bar():
    assert RANGE_HIGH.margin(7.892)[0] == pytest.approx(1.892, abs=1e-9)
    assert RANGE_HIGH.share(7.892) == pytest.approx(1.892 / 6, abs=1e-9)
    assert RANGE_HIGH.margin(5.5)[0] == pytest.approx(-0.5, abs=1e-9)
    assert RANGE_HIGH.share(5.5) == pytest.approx(-0.5 / 6, abs=1e-9)


def test_max_row_margin_is_distance_below_the_bar():
    assert SPUR.margin(-54.88)[0] == pytest.approx(22.88, abs=1e-9)
    assert SPUR.share(-54.88) == pytest.approx(22.88 / 32, abs=1e-9)
    assert SPUR.margin(-30.0)[0] == pytest.approx(-2.0, abs=1e-9)
    assert DJ.margin(1.278)[0] == pytest.approx(1.722, abs=1e-9)
    assert DJ.share(3.6) == pytest.approx(-0.2, abs=1e-9)


def test_two_sided_row_takes_the_nearer_bar():
    assert BANDWIDTH.margin(9.0) == (pytest.approx(1.0, abs=1e-9), 8.0)
    assert BANDWIDTH.share(9.0) == pytest.approx(1 / 8, abs=1e-9)
    assert BANDWIDTH.margin(14.0) == (pytest.approx(1.0, abs=1e-9), 15.0)
    assert BANDWIDTH.share(14.0) == pytest.approx(1 / 15, abs=1e-9)
    assert BANDWIDTH.margin(17.088) == (pytest.approx(-2.088, abs=1e-9), 15.0)
    assert BANDWIDTH.margin(6.842) == (pytest.approx(-1.158, abs=1e-9), 8.0)


def test_limit_text():
    assert BANDWIDTH.text == "8 to 15 MHz"
    assert SPUR.text == "at most -32 dBc"
    assert Limit("locked", "", ("tt",), low=1).text == "at least 1"


# worst of several, both orders

@pytest.mark.parametrize("limit, numbers, worst", [
    (BANDWIDTH, [17.088, 6.842], 17.088),
    (BANDWIDTH, [11.0, 9.0], 9.0),
    (RANGE_HIGH, [7.892, 6.5], 6.5),
    (DJ, [0.468, 1.278], 1.278),
    (SPUR, [-71.49, -54.88], -54.88),
])
def test_worst_is_least_margin_in_either_order(limit, numbers, worst):
    assert limit.worst(numbers) == worst
    assert limit.worst(numbers[::-1]) == worst


def test_worst_of_nothing_fails():
    with pytest.raises(WireloadError):
        SPUR.worst([])


# limits file

def test_limits_are_the_binding_rows_of_the_three_benches():
    rows = wl.limits()
    assert set(rows) == {"range_low", "range_high", "band_overlap", "lock_typical", "lock_corners", "spur", "dj",
                         "power", "model_agreement", "bandwidth", "phase_margin", "lock_time", "random_jitter"}
    assert (rows["bandwidth"].low, rows["bandwidth"].high) == (8, 15)
    assert (rows["spur"].low, rows["spur"].high) == (None, -32)
    assert (rows["range_high"].low, rows["range_high"].high) == (6.0, None)
    assert rows["power"].corners == ("tt",)
    assert rows["dj"].corners == ("tt", "ss", "ff")
    assert (rows["range_low"].bench, rows["lock_time"].bench, rows["dj"].bench) == ("ring", "model", "loop")


def test_limits_file_missing_fails(tmp_path):
    with pytest.raises(WireloadError, match="can't read"):
        wl.limits(tmp_path / "none.toml")


# values files

def test_values_are_read_by_row_and_corner(tmp_path):
    found, netlists = wl.read_values(values(tmp_path, table(2)), 2.0, ROWS)
    assert found[("spur", "ff")] == [-50.0, -60.0]
    assert found[("bandwidth", "ff")] == [14.0, 12.0]
    assert netlists == {"schematic"}


def test_values_of_other_rows_are_left_alone(tmp_path):
    path = values(tmp_path, table(1) + ["logic_bench,tt sample 3,0.0,,configured"])
    found, _ = wl.read_values(path, 1.0, ROWS)
    assert ("logic_bench", "tt") not in found


def test_values_at_another_scale_fail(tmp_path):
    with pytest.raises(WireloadError, match="wscale 2, not 1"):
        wl.read_values(values(tmp_path, table(2)), 1.0, ROWS)
    with pytest.raises(WireloadError, match="wscale 1, not 2"):
        wl.read_values(values(tmp_path, table(1)), 2.0, ROWS)


@pytest.mark.parametrize("line, words", [
    ("spur,tt,abc,dBc,schematic", "not a number"),
    ("spur,tt,-40,dBc", "4 fields"),
    ("spur,tt,nan,dBc,schematic", "is nan"),
    ("spur,tt,-40,dB,schematic", "its limit in 'dBc'"),
    ("spur,corner9,-40,dBc,schematic", "names no corner"),
    ("spur,tt wscale,-40,dBc,schematic", "condition"),
])
def test_garbled_line_fails(tmp_path, line, words):
    with pytest.raises(WireloadError, match=words):
        wl.read_values(values(tmp_path, table(1) + [line]), 1.0, ROWS)


def test_missing_or_headless_file_fails(tmp_path):
    with pytest.raises(WireloadError, match="missing"):
        wl.read_values(tmp_path / "values.csv", 1.0, ROWS)
    path = tmp_path / "values.csv"
    path.write_text("spur,tt,-40,dBc,schematic\n")
    with pytest.raises(WireloadError, match="does not start"):
        wl.read_values(path, 1.0, ROWS)
    path.write_text("")
    with pytest.raises(WireloadError, match="does not start"):
        wl.read_values(path, 1.0, ROWS)


# comparison

def test_compare_takes_the_worst_at_each_scale(tmp_path):
    single, _ = wl.read_values(values(tmp_path, table(1), "one.csv"), 1.0, ROWS)
    double, _ = wl.read_values(values(tmp_path, table(2, (16.0, 9.0)), "two.csv"), 2.0, ROWS)
    lines = {(line.limit.name, line.corner): line for line in wl.compare(ROWS, single, double)}
    assert (lines[("bandwidth", "ff")].single, lines[("bandwidth", "ff")].double) == (14.0, 16.0)
    assert lines[("bandwidth", "ff")].change == pytest.approx(-2.0, abs=1e-9)
    assert lines[("spur", "ss")].double == -55.0
    assert ("power", "ss") not in lines
    assert len(lines) == 10


def test_row_missing_at_one_scale_is_a_gap_not_a_zero(tmp_path):
    single, _ = wl.read_values(values(tmp_path, table(1), "one.csv"), 1.0, ROWS)
    kept = [line for line in table(2) if not line.startswith("bandwidth,ss")]
    double, _ = wl.read_values(values(tmp_path, kept, "two.csv"), 2.0, ROWS)
    lines = wl.compare(ROWS, single, double)
    gaps = wl.missing(lines)
    assert [(line.limit.name, line.corner) for line in gaps[2.0]] == [("bandwidth", "ss")]
    assert 1.0 not in gaps
    assert [(line.limit.name, line.corner) for line in wl.missing(wl.compare(ROWS, double, single))[1.0]] == \
        [("bandwidth", "ss")]
    text = wl.document(lines, ("ci", "abc1234", "one.csv"), ("sim", "abc1234", "two.csv"), {"schematic"},
                       {(2.0, "model", "ss"): "its log ends with 'stopped'"})
    assert "| bandwidth | model | ss | 8 to 15 MHz | 10 MHz | 2 MHz (+25.0%) | no figure |  |  |" in text
    assert "At wscale 2 the model bench gave no figure at ss for bandwidth, and its log ends with 'stopped'." in text


def test_stopped_quotes_the_last_line_of_the_log(tmp_path):
    folder = tmp_path / "loop" / "ff_wscale_2.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("# probes\nloopbench: the ring runs at 6.0077 GHz\n\n# CPU minutes 3\n")
    assert wl.stopped(tmp_path, "loop", "ff") == "its log ends with 'loopbench: the ring runs at 6.0077 GHz'"
    assert wl.stopped(tmp_path, "loop", "tt") == "its log was not found"


# document

def test_document_gives_margins_and_names_misses(tmp_path):
    single, _ = wl.read_values(values(tmp_path, table(1), "one.csv"), 1.0, ROWS)
    double, _ = wl.read_values(values(tmp_path, table(2, (16.0, 9.0)), "two.csv"), 2.0, ROWS)
    text = wl.document(wl.compare(ROWS, single, double), ("signoff run (CI)", "abc1234", "one.csv"),
                       ("signoff sim", "abc1234", "two.csv"), {"schematic"})
    assert text.startswith("Written by drisa.wireload from signoff sim at wscale 2 (abc1234, two.csv)")
    assert "| spur | loop | ff | at most -32 dBc | -50 dBc | 18 dB (+56.2%) | -50 dBc | 18 dB (+56.2%) | +0 dB |" in text
    assert "| bandwidth | model | ff | 8 to 15 MHz | 14 MHz | 1 MHz (+6.7%) | 16 MHz | -1 MHz (-6.7%) | -2 MHz |" in text
    assert "| power | loop | tt |" in text and "| power | loop | ss |" not in text
    assert "At wscale 2 these rows miss the specification's limits: bandwidth at ff (16 MHz against 8 to 15 MHz)." in text
    assert "Every row with a figure is met at wscale 1." in text
    assert "The bandwidth is not mended for wscale 2." in text


def test_document_says_when_no_reason_is_recorded(tmp_path):
    single, _ = wl.read_values(values(tmp_path, table(1), "one.csv"), 1.0, ROWS)
    double, _ = wl.read_values(values(tmp_path, table(2, (14.0, 9.0)), "two.csv"), 2.0, ROWS)
    text = wl.document(wl.compare(ROWS, single, double), ("signoff run (CI)", "abc1234", "one.csv"),
                       ("signoff sim", "abc1234", "two.csv"), {"schematic"})
    assert "not mended" not in text and "No reason is recorded" not in text


# the simulation run

def test_failures_in_sim_output():
    good = "loop tt wscale=2.0: locked=1\nrow bandwidth, missed on the schematic: 16 MHz\nNot a sign-off. Schematic of ring\n"
    assert wl.failures(good, 1) == []
    assert wl.failures(good, 2) == ["exit code 2"]
    assert wl.failures(good.replace("missed on the schematic", "not measured"), 1)
    assert wl.failures("loop ff wscale=2.0: 1 of 2 runs failed: crash\n" + good, 0)
    assert wl.failures("row spur, met on the schematic: -50 dBc\n", 0) == ["no closing line"]


def fake_signoff(tmp_path, lines, printed):
    """a stand-in for signoff sim that writes this values file and prints these lines"""
    rows = tmp_path / "rows.csv"
    rows.write_text(HEADER + "".join(line + "\n" for line in lines))
    script = tmp_path / "signoff"
    script.write_text(f"""#!/bin/sh
while [ "$1" != --out ]; do shift; done
mkdir -p "$2/spec" && cp {rows} "$2/spec/values.csv"
printf '{printed}'
""")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script


def run_main(tmp_path, monkeypatch, double, printed):
    monkeypatch.setattr(wl, "limits", lambda: ROWS)
    reference = tmp_path / "ci"
    reference.mkdir()
    values(reference, table(1))
    script = fake_signoff(tmp_path, double, printed)
    doc = tmp_path / "wireload.md"
    code = wl.main(["--reference", str(reference), "--reference-commit", "abc1234", "--out", str(tmp_path / "w2"),
                    "--signoff", str(script), "--doc", str(doc)])
    return code, doc


def test_main_writes_the_document(tmp_path, monkeypatch):
    code, doc = run_main(tmp_path, monkeypatch, table(2), r"row spur, met: -50 dBc\nNot a sign-off.\n")
    assert code == 0
    assert "| range_high | ring | ss | at least 6 GHz | 6.4 GHz | 0.4 GHz (+6.7%) | 6.4 GHz |" in doc.read_text()
    record = json.loads((tmp_path / "w2.json").read_text())
    assert record["command"][-2:] == ["-j", "1"]
    assert "wscale=2" in record["command"]


def test_main_fails_on_a_failed_run(tmp_path, monkeypatch, capsys):
    code, doc = run_main(tmp_path, monkeypatch, table(2), r"row spur, not measured: crash\nNot a sign-off.\n")
    assert code == 1
    assert "row spur, not measured: crash" in capsys.readouterr().err


def test_main_fails_on_a_row_missing_from_the_run(tmp_path, monkeypatch, capsys):
    kept = [line for line in table(2) if not line.startswith("power")]
    code, doc = run_main(tmp_path, monkeypatch, kept, r"Not a sign-off.\n")
    assert code == 1
    assert "no figure at wscale 2 for power at tt" in capsys.readouterr().err
    text = doc.read_text()
    assert "| power | loop | tt | at most 13 mW | 2.4 mW | 10.6 mW (+81.5%) | no figure |  |  |" in text
    assert "At wscale 2 the loop bench gave no figure at tt for power, and its log was not found." in text


def test_main_fails_on_a_missing_values_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(wl, "limits", lambda: ROWS)
    code = wl.main(["--reference", str(tmp_path), "--reference-commit", "abc1234", "--reuse",
                    "--doc", str(tmp_path / "wireload.md")])
    assert code == 1
    assert "values.csv is missing" in capsys.readouterr().err
    assert not (tmp_path / "wireload.md").exists()


def test_reuse_reads_the_last_run_and_its_log(tmp_path, monkeypatch):
    code, doc = run_main(tmp_path, monkeypatch, table(2), r"Not a sign-off.\n")
    assert code == 0
    doc.unlink()
    again = ["--reference", str(tmp_path / "ci"), "--reference-commit", "abc1234", "--out", str(tmp_path / "w2"),
             "--reuse", "--doc", str(doc)]
    assert wl.main(again) == 0
    assert "| spur | loop | tt |" in doc.read_text()
    (tmp_path / "w2.log").write_text("row spur, not measured: crash\nNot a sign-off.\n")
    assert wl.main(again) == 1
