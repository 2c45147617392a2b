from pathlib import Path

import numpy as np
import pytest

from drisa.spice import SpiceError, measures, read_wrdata, run

CASES = Path(__file__).parent / "cases"

DIVIDER = """two resistors
v1 a 0 dc 0 pwl(0 0 1n 1)
r1 a b 1k
r2 b 0 3k
.tran 0.1n 1n
.meas tran vb find v(b) at=1n
.meas tran ia find i(v1) at=1n
.control
run
wrdata divider.wrdata v(a) v(b)
.endc
.end
"""


def test_read_wrdata_columns():
    wave = read_wrdata(CASES / "divider.wrdata", ["a", "b"])
    assert list(wave) == ["time", "a", "b"]
    assert wave["time"].size == 8 and wave["time"][1] == pytest.approx(1e-13)
    np.testing.assert_allclose(wave["a"], wave["time"] * 1e9)
    np.testing.assert_allclose(wave["b"], 0.75 * wave["a"])


@pytest.mark.parametrize("case, names", [
    ("missing.wrdata", ["a", "b"]),
    ("wrong_columns.wrdata", ["a", "b"]),
    ("divider.wrdata", ["a"]),
    ("garbled.wrdata", ["a", "b"]),
])
def test_read_wrdata_bad_file(case, names):
    with pytest.raises(SpiceError):
        read_wrdata(CASES / case, names)


def test_read_wrdata_rejects_nan_and_one_row(tmp_path):
    (tmp_path / "nan.wrdata").write_text("0 0 0 0\n1e-13 nan 1e-13 0\n")
    (tmp_path / "one.wrdata").write_text("0 0 0 0\n")
    for name in ("nan.wrdata", "one.wrdata"):
        with pytest.raises(SpiceError):
            read_wrdata(tmp_path / name, ["a", "b"])


LOG = """Measurements for Transient Analysis

tdelay              =  1.250000e-10 targ=  2.1e-09 trig=  2.0e-09
vb                  =  7.500000e-01
vb2                 =  -3.0e-01
vb                  =  7.000000e-01
bad                 =  failed
"""


def test_measures_reads_last_value():
    assert measures(LOG, ["tdelay", "vb", "vb2"]) == {"tdelay": 1.25e-10, "vb": 0.7, "vb2": -0.3}
    assert measures(LOG, ["TDelay"]) == {"TDelay": 1.25e-10}


@pytest.mark.parametrize("name", ["bad", "v", "missing"])
def test_measures_missing_or_failed(name):
    with pytest.raises(SpiceError):
        measures(LOG, [name])


def test_run_two_resistors(tmp_path):
    log = run(DIVIDER, tmp_path, "divider")
    values = measures(log, ["vb", "ia"])
    assert values["vb"] == pytest.approx(0.75)
    # a supply delivering power has a negative current in ngspice
    assert values["ia"] == pytest.approx(-0.25e-3)
    wave = read_wrdata(tmp_path / "divider.wrdata", ["a", "b"])
    np.testing.assert_allclose(wave["b"], 0.75 * wave["a"], atol=1e-12)
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


@pytest.mark.parametrize("deck", [
    "garbled\nr1 a b\nv1 a 0 dc zz\n.tran 1n 10n\n.end\n",
    DIVIDER.replace("at=1n\n.meas tran ia", "at=5n\n.meas tran ia"),
    DIVIDER.replace("wrdata divider.wrdata v(a) v(b)", "print v(zz)"),
])
def test_run_fails_on_error(tmp_path, deck):
    with pytest.raises(SpiceError):
        run(deck, tmp_path, "bad")
