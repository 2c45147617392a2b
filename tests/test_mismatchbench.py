import json
import re

import numpy as np
import pytest

from drisa import loopbench
from drisa import mismatchbench as mb
from drisa.mismatchbench import MismatchError
from drisa.spice import Corner

MHZ = 1e6
F = 6e9


def top(*lines, extra=""):
    return "\n".join([".subckt drisa a b", *lines, ".ends drisa", extra]) + "\n"


def offsets_by_fins(text):
    found = re.findall(r"nfin=(\d+) delvtrand=(\S+)", text)
    out = {}
    for fins, volts in found:
        out.setdefault(int(fins), []).append(float(volts))
    return {fins: np.array(values) for fins, values in out.items()}


def many_devices(count=3000):
    lines = [f"Nt{k} a b 0 0 nmos_lvt l=20n nfin=2" for k in range(count)]
    lines += [f"Ne{k} a b 0 0 pmos_lvt l=20n nfin=8" for k in range(count)]
    return top(*lines)


def test_sigma_follows_the_fin_count():
    assert mb.sigma(2) * 1e3 == pytest.approx(12, abs=1e-12)
    assert mb.sigma(8) * 1e3 == pytest.approx(6, abs=1e-12)
    assert mb.sigma(1) * 1e3 == pytest.approx(12 * np.sqrt(2), abs=1e-12)
    for fins in (0, -2, 2.5, np.nan):
        with pytest.raises(MismatchError):
            mb.sigma(fins)


def test_drawn_offsets_have_the_known_sigma():
    design = mb.Design(many_devices())
    offsets, units = design.draw(7)
    drawn = offsets_by_fins(design.text(offsets))
    assert drawn[2].size == drawn[8].size == 3000
    # 3000 draws give the spread within about 1.3%, so 5% still tells sqrt(2) apart
    assert np.std(drawn[2]) * 1e3 == pytest.approx(12, rel=0.05)
    assert np.std(drawn[8]) * 1e3 == pytest.approx(6, rel=0.05)
    assert abs(np.mean(drawn[2])) < 3 * 12e-3 / np.sqrt(3000)
    assert np.sqrt(np.mean(units ** 2)) == pytest.approx(1, rel=0.05)


def test_same_seed_same_netlist_other_seed_another():
    text = many_devices(50)
    first = mb.Design(text)
    again = mb.Design(text)
    one = first.text(first.draw(1)[0])
    assert one == again.text(again.draw(1)[0])
    assert one != first.text(first.draw(2)[0])
    assert one.count("delvtrand=") == 100


def test_every_instance_gets_its_own_devices():
    text = top("X1 a b inv", "X2 a b inv n=8", "X3 a b wire",
               extra=".subckt inv a b params: n=2\nNn b a 0 0 nmos_lvt l=20n nfin={n}\n"
                     "Np b a 1 1 pmos_lvt l=20n nfin={2*n} $ twice the nmos\n.ends inv\n"
                     ".subckt wire a b\nR1 a b 1\n.ends wire\n")
    design = mb.Design(text)
    fins = {(own, device): n for own, device, n, _ in design.devices}
    assert fins == {("inv", "Nn"): 2, ("inv", "Np"): 4, ("inv_2", "Nn"): 8, ("inv_2", "Np"): 16}
    offsets, _ = design.draw(3)
    out = design.text(offsets)
    assert "X1 a b inv" in out and "X2 a b inv_2 n=8" in out
    # a subcircuit without devices is not copied
    assert "X3 a b wire" in out and "wire_2" not in out
    assert re.search(r"^Np b a 1 1 pmos_lvt l=20n nfin=\{2\*n\} delvtrand=\S+ \$ twice the nmos$",
                     out, re.M)
    values = [float(v) for v in re.findall(r"delvtrand=(\S+)", out)]
    assert len(set(values)) == 4


def test_kit_lines_keep_their_comments():
    design = mb.Design(top("X1 vss vdd a y BUFx", extra=".subckt BUFx VSS VDD A Y\n"
                           "NM0 VSS A Y VSS nmos_lvt l=2e-08 nfin=2 $x=0.071 $y=0.027\n.ends BUFx\n"))
    out = design.text(design.draw(1)[0])
    assert re.search(r"^NM0 VSS A Y VSS nmos_lvt l=2e-08 nfin=2 delvtrand=\S+ \$x=0.071 \$y=0.027$",
                     out, re.M)


def test_continued_lines_are_joined():
    design = mb.Design(top("Nn a b 0 0 nmos_lvt l=20n", "+ nfin=4"))
    assert [fins for *_, fins, _ in design.devices] == [4]


@pytest.mark.parametrize("line", [
    "Nn a b 0 0 nmos_lvt l=20n",
    "Nn a b 0 nmos_lvt l=20n nfin=2",
    "Nn a b 0 0 nmos_lvt l=20n nfin=",
    "Nn a b 0 0 nmos_lvt l=20n nfin=0",
    "Nn a b 0 0 nmos_lvt l=20n nfin=2.5",
    "Nn a b 0 0 nmos_lvt l=20n nfin={q}",
    "Nn a b 0 0 nmos_lvt l=20n nfin=two",
    "Nn a b 0 0 nmos_lvt l=20n nfin=2 delvtrand=0.01",
    "X1 a b nosuch",
])
def test_garbled_lines_fail(line):
    with pytest.raises(MismatchError):
        mb.Design(top(line))


def test_garbled_netlists_fail():
    with pytest.raises(MismatchError):
        mb.Design(".subckt other a\nNn a a 0 0 nmos_lvt nfin=2\n.ends other\n")
    with pytest.raises(MismatchError):
        mb.Design(".subckt drisa a\nNn a a 0 0 nmos_lvt nfin=2\n")
    with pytest.raises(MismatchError):
        mb.Design(top() + top())
    with pytest.raises(MismatchError):
        mb.Design(top("Nn a b 0 0 nmos_lvt nfin=2", "NN a b 0 0 nmos_lvt nfin=2"))
    with pytest.raises(MismatchError):
        mb.Design(top() + "Nn a b 0 0 nmos_lvt nfin=2\n")


def test_the_project_netlist_gets_every_device(tmp_path):
    design = mb.Design(mb.source_netlist(Corner("tt", workdir=tmp_path)))
    names = {own for own, *_ in design.devices}
    # the code buffers are one subcircuit instantiated many times, each now a copy
    count = len(re.findall(r" codebuf$", loopbench.TOP.read_text(), re.M))
    assert count > 20
    assert len({n for n in names if re.fullmatch(r"codebuf(_\d+)?", n)}) == count
    assert {"ring", "BUFx4_ASAP7_75t_L", "BUFx12f_ASAP7_75t_L"} <= names
    text = design.text(design.draw(1)[0])
    devices = [line for line in text.splitlines() if re.match(r"^[Nn]\S* ", line)]
    assert devices and all("delvtrand=" in line for line in devices)


def test_cycle_frequency_reads_a_known_ring():
    for hz in (F + 0.5 * MHZ, F - 2 * MHZ, F / 2):
        falls = 3.7e-12 + np.arange(60) / hz
        assert mb.cycle_frequency(falls, 1e-9, 5e-9) / MHZ == pytest.approx(hz / MHZ, abs=1e-6)


def test_cycle_frequency_refuses_bad_spans():
    falls = np.arange(60) / F
    with pytest.raises(MismatchError):
        mb.cycle_frequency(falls, 5e-9, 1e-9)
    with pytest.raises(MismatchError):
        mb.cycle_frequency(falls, 1e-9, 20e-9)
    with pytest.raises(MismatchError):
        mb.cycle_frequency(falls[:1], 0.0, 1e-12)


def test_first_cycle_check_both_signs_and_the_bound():
    mb.check_first_cycle(1, F + 0.999 * MHZ)
    mb.check_first_cycle(1, F - 0.999 * MHZ)
    for hz in (F + MHZ, F - MHZ, F + 3 * MHZ, F - 3 * MHZ, np.nan):
        with pytest.raises(MismatchError, match="seed 5"):
            mb.check_first_cycle(5, hz)


def result(**changes):
    out = dict(seed=1, devices=1268, unit_rms=1.0, largest_mv=50.0, overlap_pct=31.5,
               overlap_band=3, band=9, band_ghz=5.98, v_lock=0.36, trim=5, width_ps=110.0,
               wanted_ps=108.0, vbn=0.336, lock_phase_ps=11.0, preroll_ghz=6.0,
               first_phase_ps=9.5, first_cycle_hz=F + 0.2 * MHZ, ring_minutes=3.2,
               probe_minutes=4.0, preroll_minutes=0.7, ten_minutes=10.5,
               cpu_minutes=14.0, spur_dbc=-40.0, dj_pp_ps=1.2, counts=[24] * 10, retried=[],
               div_lead_ps=40.0, helper_pulses=0, slip_flags=0)
    out.update(changes)
    return out


def test_read_result(tmp_path):
    path = tmp_path / "result.json"
    path.write_text(json.dumps(result()))
    assert mb.read_result(path)["spur_dbc"] == -40.0
    with pytest.raises(MismatchError):
        mb.read_result(tmp_path / "none.json")
    path.write_text("{\"seed\": 1, ")
    with pytest.raises(MismatchError):
        mb.read_result(path)
    bad = result()
    del bad["dj_pp_ps"]
    for changed in (bad, result(spur_dbc="low"), result(trim=True), result(counts=24), [1, 2],
                    result(slip_flags=None)):
        path.write_text(json.dumps(changed))
        with pytest.raises(MismatchError):
            mb.read_result(path)


def test_report_judges_each_seed(capsys):
    failures = mb.report([result(seed=1, spur_dbc=-41.5),
                          result(seed=2, first_cycle_hz=F - 1.5 * MHZ, spur_dbc=-30.0),
                          result(seed=3, overlap_pct=22.25, dj_pp_ps=2.5, slip_flags=2)])
    out = capsys.readouterr().out
    assert re.findall(r"^overlap_pct = (\S+)$", out, re.M) == ["31.50", "22.25"]
    assert re.findall(r"^spur_dbc = (\S+)$", out, re.M) == ["-41.50", "-40.00"]
    assert re.findall(r"^dj_pp_ps = (\S+)$", out, re.M) == ["1.200", "2.500"]
    assert re.findall(r"^slip_flags = (\S+)$", out, re.M) == ["0", "2"]
    assert len(failures) == 1 and "seed 2" in failures[0] and "-1.500 MHz" in failures[0]


def ring_result(**changes):
    out = dict(seed=1, ring_only=True, devices=1268, unit_rms=1.0, largest_mv=50.0,
               overlap_pct=31.5, overlap_band=3, ring_minutes=3.2, cpu_minutes=3.3, retried=[])
    out.update(changes)
    return out


def test_read_ring_only_result(tmp_path):
    path = tmp_path / "result.json"
    path.write_text(json.dumps(ring_result()))
    assert mb.read_result(path)["overlap_pct"] == 31.5
    # a whole seed's result must hold its loop figures
    path.write_text(json.dumps(ring_result(ring_only=False)))
    with pytest.raises(MismatchError, match="spur_dbc"):
        mb.read_result(path)
    for changed in (ring_result(ring_only="yes"), ring_result(overlap_pct=None)):
        path.write_text(json.dumps(changed))
        with pytest.raises(MismatchError):
            mb.read_result(path)


def test_report_of_ring_only_seeds_prints_overlap_alone(capsys):
    failures = mb.report([ring_result(seed=1, overlap_pct=18.0), ring_result(seed=2, overlap_pct=44.0)])
    out = capsys.readouterr().out
    assert re.findall(r"^overlap_pct = (\S+)$", out, re.M) == ["18.00", "44.00"]
    assert not re.findall(r"^(spur_dbc|dj_pp_ps) = ", out, re.M)
    assert failures == []


def test_resume_reads_a_kept_seed_and_runs_a_missing_one(tmp_path, monkeypatch):
    (tmp_path / "seed1").mkdir()
    (tmp_path / "seed1" / mb.RESULT).write_text(json.dumps(result(seed=1)))
    calls = []

    def fake_run(command, **options):
        calls.append(command)
        folder = tmp_path / f"seed{command[command.index('--seed') + 1]}"
        folder.mkdir(exist_ok=True)
        (folder / mb.RESULT).write_text(json.dumps(ring_result(seed=int(folder.name[4:]))))
        return type("done", (), {"returncode": 0})()

    monkeypatch.setattr(mb.subprocess, "run", fake_run)
    assert mb.seed_process(1, tmp_path, resume=True)["spur_dbc"] == -40.0
    assert calls == []
    # a kept result of the other kind is run again
    assert mb.seed_process(1, tmp_path, ring_only=True, resume=True)["ring_only"]
    assert len(calls) == 1 and "--ring-only" in calls[0]
    assert mb.seed_process(2, tmp_path, ring_only=True)["seed"] == 2
    assert len(calls) == 2


def test_loop_decks_take_the_seed_top_level(tmp_path):
    design = mb.Design(mb.source_netlist(Corner("tt", workdir=tmp_path)))
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(design.text(design.draw(1)[0]))
    corner = Corner("tt", workdir=tmp_path / "loop", netlist=netlist, **loopbench.CORNERS["tt"])
    b = mb.Loop(corner, 24, workers=1)
    text = b.top_deck("ten", kind="full", band=9, trim=5, stop=1e-9, ref=None, release="held",
                      ic={}, save=["v(out)"])
    assert str(loopbench.TOP) not in text
    assert f".include {netlist}" in text
    assert "X1 " in text and " drisa\n" in text
    held = b.top_deck("ten", kind="full", band=9, trim=5, stop=1e-9, ref=None, release="held",
                      ic={}, save=["v(out)"], hold=loopbench.hold_line("x1.vctrl", 0.35, 2e-9))
    assert held.replace(loopbench.hold_line("x1.vctrl", 0.35, 2e-9) + "\n", "") == text


def test_other_corners_run_nothing(monkeypatch, capsys, tmp_path):
    for name, value in dict(SIGNOFF_CORNER="ss", SIGNOFF_PROCESS="ss", SIGNOFF_VDD="0.665",
                            SIGNOFF_TEMP="125", SIGNOFF_DIR=str(tmp_path)).items():
        monkeypatch.setenv(name, value)
    assert mb.main(["--seeds", "4"]) == 0
    out = capsys.readouterr().out
    assert out.startswith("# mismatch is drawn at tt only")
    assert "=" not in out
    assert list(tmp_path.iterdir()) == []
