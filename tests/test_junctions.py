from pathlib import Path

import pytest

from drisa import junctions
from drisa.junctions import JunctionError, apply, fingers, planar, rule

ROOT = Path(__file__).resolve().parents[1]
NM = 1e-9


def test_one_finger_has_two_end_diffusions():
    area_s, area_d, edge_s, edge_d = rule(4)
    assert area_s == area_d == pytest.approx(4 * 27 * 25 * NM * NM, rel=1e-12, abs=0)
    assert edge_s == edge_d == pytest.approx((2 * 25 + 4 * 27) * NM, rel=1e-12, abs=0)


def test_folded_device_keeps_its_drains_inside():
    # 64 fins: four fingers of 16, two inner drains, one inner source and two end sources
    assert fingers(64) == 4
    area_s, area_d, edge_s, edge_d = rule(64)
    width = 16 * 27 * NM
    assert area_d == pytest.approx(2 * width * 34 * NM, rel=1e-12, abs=0)
    assert edge_d == pytest.approx(2 * 2 * 34 * NM, rel=1e-12, abs=0)
    assert area_s == pytest.approx(width * 34 * NM + 2 * width * 25 * NM, rel=1e-12, abs=0)
    assert edge_s == pytest.approx(2 * 34 * NM + 2 * (50 * NM + width), rel=1e-12, abs=0)


def test_fingers_are_even_past_one():
    assert [fingers(n) for n in (1, 16, 17, 32, 33, 720)] == [1, 1, 2, 2, 4, 46]


def test_rule_lies_well_under_the_planar_trial_for_a_wide_device():
    ours = rule(720)[3]
    trial = planar(720)[3]
    assert trial == pytest.approx((68 + 720 * 27) * NM, rel=1e-12, abs=0)
    assert 10 < trial / ours < 20


def test_bad_fin_counts_are_refused():
    for nfin in (0, -3, float("nan"), "8"):
        with pytest.raises(JunctionError):
            rule(nfin)


def test_apply_replaces_old_values_and_keeps_the_comment():
    text = "Nx d g s b nmos_lvt l=20n nfin=2 asej=1 pdej=9 $ the reason\n"
    line = apply(text)
    assert line.endswith("$ the reason\n")
    assert "asej=1 " not in line and "pdej=9 " not in line
    assert "asej=1.35e-15" in line and "psej=1.04e-07" in line


def test_parameter_fins_take_the_one_finger_expression():
    text = (".subckt inv a y vdd vss params: n=1\nNn y a vss vss nmos_lvt l=20n nfin={n}\n.ends inv\n"
            "X1 a y vdd 0 inv n=4\n")
    assert "asej={6.75e-16*n}" in apply(text)


def test_parameter_fins_over_one_finger_are_refused():
    text = (".subckt inv a y vdd vss params: n=1\nNn y a vss vss nmos_lvt l=20n nfin={n}\n.ends inv\n"
            "X1 a y vdd 0 inv n=40\n")
    with pytest.raises(JunctionError):
        apply(text)


def test_device_without_fins_is_refused():
    with pytest.raises(JunctionError):
        apply("Nx d g s b nmos_lvt l=20n\n")


def test_every_device_of_the_design_carries_the_rule():
    files = sorted((ROOT / "circuits").glob("*.sp")) + sorted((ROOT / "benches").rglob("*.sp"))
    assert junctions.main(["--check", *map(str, files)]) == 0


def test_planar_copies_take_the_trial_convention(tmp_path):
    source = tmp_path / "inv.sp"
    source.write_text(".subckt inv a y vdd vss\nNn y a vss vss nmos_lvt l=20n nfin=100\n.ends inv\n")
    assert junctions.main(["--planar", str(tmp_path / "out"), str(source)]) == 0
    line = (tmp_path / "out" / "inv.sp").read_text().splitlines()[1]
    assert f"psej={(68 + 100 * 27) * NM:.4g}" in line
    assert source.read_text().count("asej") == 0
