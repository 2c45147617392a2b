import re
import time
from pathlib import Path

import numpy as np
import pytest

from drisa.spice import (FATAL, MODELS, Corner, SpiceError, failure, kit_cells, measures,
                         read_wrdata, run, run_timed)

CASES = Path(__file__).parent / "cases"
SINGULAR_LINE = "Warning: singular matrix:  check node c"
PS = 1e-12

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
    assert wave["time"].size == 8 and wave["time"][1] / PS == pytest.approx(0.1)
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


# targ is a word inside the tdelay line, not a measure of its own
@pytest.mark.parametrize("name", ["bad", "v", "missing", "targ"])
def test_measures_missing_or_failed(name):
    with pytest.raises(SpiceError):
        measures(LOG, [name])


def test_run_two_resistors(tmp_path):
    log = run(DIVIDER, tmp_path, "divider")
    values = measures(log, ["vb", "ia"])
    assert values["vb"] == pytest.approx(0.75, rel=1e-6)
    # a supply delivering power has a negative current in ngspice
    assert values["ia"] * 1e3 == pytest.approx(-0.25, rel=1e-6)
    wave = read_wrdata(tmp_path / "divider.wrdata", ["a", "b"])
    np.testing.assert_allclose(wave["b"], 0.75 * wave["a"], atol=1e-12)
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


@pytest.mark.parametrize("deck", [
    "garbled\nr1 a b\nv1 a 0 dc zz\n.tran 1n 10n\n.end\n",
    DIVIDER.replace("at=1n\n.meas tran ia", "at=5n\n.meas tran ia"),
    DIVIDER.replace("wrdata divider.wrdata v(a) v(b)", "print v(zz)"),
    DIVIDER.replace("wrdata divider.wrdata v(a) v(b)", "quit 3"),
])
def test_run_fails_on_error(tmp_path, deck):
    with pytest.raises(SpiceError):
        run(deck, tmp_path, "bad")


def test_run_timed_gives_the_log_and_its_own_cpu_seconds(tmp_path):
    start = time.perf_counter()
    log, cpu = run_timed(DIVIDER, tmp_path, "divider")
    wall = time.perf_counter() - start
    assert measures(log, ["vb"]) == {"vb": 0.75}
    # one thread of one run, so no more than its wall time
    assert 0 < cpu <= wall
    with pytest.raises(SpiceError):
        run_timed(DIVIDER.replace("wrdata divider.wrdata v(a) v(b)", "quit 3"), tmp_path, "bad")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut a b nokit_cell",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node v(p3)",
    "Warning: singular matrix:  check nodes n1 and n1",
    "Error: no such vector zz",
    "Warning: v(zz) is not available or has zero length",
    "ERROR: (internal)  This operation cannot compute",
    "simulation aborted",
])
def test_fatal_lines(line):
    assert failure(f"Circuit: two resistors\n{line}\nTotal elapsed time: 0.1 seconds\n")
    # each also fails a log whose analysis wrote its rows before it
    assert failure(f"Circuit: two resistors\nNo. of Data Rows : 59\n{line}\n")


def test_clean_log_is_not_fatal(tmp_path):
    log = run(DIVIDER, tmp_path, "divider")
    assert "vb" in log and not FATAL.search(log) and failure(log) is None


RECOVERED = """Circuit: lean ring deck, b12_hi
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
Using KLU as Direct Linear Solver
Warning: singular matrix:  check node vctrl
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Initial Transient Solution
vctrl                                   0.4275
No. of Data Rows : 340
binary raw file "b12_hi.raw"
Note: Simulation executed from .control section
"""

# a second analysis met the singular matrix after the first wrote its rows, and never finished
UNFINISHED = RECOVERED.replace("Note: Simulation executed", "Warning: singular matrix:  "
                               "check node vctrl\nNote: Starting dynamic gmin stepping\nNote: "
                               "Simulation executed")


def test_singular_matrix_recovered_before_the_data_is_not_fatal():
    assert failure(RECOVERED) is None


@pytest.mark.parametrize("text, why", [
    (UNFINISHED, "singular matrix"),
    (RECOVERED.replace("No. of Data Rows : 340", "No. of Data Rows : 0"), "no analysis wrote data"),
    (RECOVERED.split("Note: Dynamic")[0], "no analysis wrote data"),
    (RECOVERED.replace("Note: Dynamic gmin stepping completed", "Warning: Dynamic gmin stepping "
                       "failed\nError: The operating point could not be simulated successfully."),
     "Error"),
    (RECOVERED + "tran simulation(s) aborted\n", "aborted"),
    ("", "no analysis wrote data"),
    ("\x00\x17\ufffd\ufffdNo. of Dat\ufffd Rows 3\n", "no analysis wrote data"),
])
def test_singular_matrix_unfinished_or_garbled_log_fails(text, why):
    assert failure(text) == why


def test_recovered_log_with_a_bad_exit_code_fails():
    assert failure(RECOVERED, 1) == "exit code 1"
    assert failure(RECOVERED, -9) == "exit code -9"


# node c sits between two capacitors, so gmin stepping meets a singular matrix there
# and the transient operating point gets past it
FLOATING = """floating node
v1 a 0 dc 0 pwl(0 0 0.1n 1)
r1 a b 10
c1 b c 1p
c2 c 0 1p
.tran 1p 1n
.control
run
meas tran vc find v(c) at=1n
.endc
.end
"""


def test_run_recovered_from_a_singular_matrix(tmp_path):
    log = run(FLOATING, tmp_path, "floating")
    assert SINGULAR_LINE in log
    # c1 and c2 halve the step at b
    assert measures(log, ["vc"])["vc"] == pytest.approx(0.5, rel=1e-3)


def test_run_that_never_solved_fails(tmp_path):
    deck = FLOATING.replace("r1 a b 10", "r1 a b 10\nv2 a 0 dc 1")
    with pytest.raises(SpiceError, match="ngspice failed"):
        run(deck, tmp_path, "loop")


def test_kit_cells_renamed_with_their_parasitics():
    text = kit_cells("INVx1_ASAP7_75t_L")
    assert sorted(re.findall(r"^\.subckt\s+(\S+)", text, re.M)) == \
        ["INVx1_ASAP7_75t_L", "PM_INVx1_ASAP7_75t_L%A", "PM_INVx1_ASAP7_75t_L%Y"]
    devices = re.findall(r"^[MN]\S*", text, re.M)
    assert devices == ["N0", "N1"]
    assert "N0 N_M0_d N_M0_g VSS VSS nmos_lvt L=2e-08 nfin=3" in text
    assert not re.search(r"\s[wW]=", text)
    assert kit_cells(["INVx1_ASAP7_75t_L"]) == text


def test_kit_cells_unknown_cell_fails():
    with pytest.raises(SpiceError):
        kit_cells(["INVx1_ASAP7_75t_L", "NOCELL_ASAP7_75t_L"])


def test_preamble_by_hand(tmp_path):
    corner = Corner("ss", vdd=0.665, temp=125, rscale=1.2, cscale=0.9, wscale=2, workdir=tmp_path)
    text = corner.preamble(["circuits/ring.sp"], kit=["INVx1_ASAP7_75t_L"])
    assert text.splitlines() == [
        f".include {MODELS['ss']}", ".temp 125", ".param vdd=0.665", ".param rscale=1.2",
        ".param cscale=0.9", ".param wscale=2", f".include {Path('circuits/ring.sp').resolve()}",
        f".include {(tmp_path / 'kit_cells.sp').resolve()}"]
    assert (tmp_path / "kit_cells.sp").read_text() == kit_cells("INVx1_ASAP7_75t_L")


def test_preamble_under_signoff(tmp_path):
    corner = Corner("ff", header="/run/header.sp", netlist="/run/netlist.sp", workdir=tmp_path)
    text = corner.preamble(["circuits/ring.sp"], kit=["INVx1_ASAP7_75t_L"])
    assert text == ".include /run/header.sp\n.include /run/netlist.sp\n"
    assert not (tmp_path / "kit_cells.sp").exists()


SIGNOFF_ENV = {"SIGNOFF_CORNER": "slow", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.665",
               "SIGNOFF_TEMP": "125", "SIGNOFF_RSCALE": "1.2", "SIGNOFF_CSCALE": "0.8",
               "SIGNOFF_WSCALE": "2", "SIGNOFF_HEADER": "/run/header.sp",
               "SIGNOFF_NETLIST": "/run/netlist.sp", "SIGNOFF_DIR": "/run/slow"}


def test_corner_from_signoff_environment(monkeypatch):
    for key, value in SIGNOFF_ENV.items():
        monkeypatch.setenv(key, value)
    corner = Corner.from_env()
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("slow", "ss", 0.665, 125.0)
    assert (corner.rscale, corner.cscale, corner.wscale) == (1.2, 0.8, 2.0)
    assert (corner.header, corner.netlist) == ("/run/header.sp", "/run/netlist.sp")
    assert corner.workdir == Path("/run/slow")


def test_corner_by_hand_outside_signoff(monkeypatch):
    for key in SIGNOFF_ENV:
        monkeypatch.delenv(key, raising=False)
    corner = Corner.from_env("build/here")
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("tt", "tt", 0.7, 25.0)
    assert corner.header is None and corner.workdir == Path("build/here")


@pytest.mark.parametrize("key", ["SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR"])
def test_corner_with_a_missing_variable_fails(monkeypatch, key):
    for name, value in SIGNOFF_ENV.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(key)
    with pytest.raises(KeyError):
        Corner.from_env()


def test_spiceinit_is_written_whole_and_left_alone_when_current(tmp_path):
    from drisa.spice import SPICEINIT, write_spiceinit
    path = write_spiceinit(tmp_path)
    assert path.read_text() == SPICEINIT
    stamp = path.stat().st_mtime_ns
    inode = path.stat().st_ino
    write_spiceinit(tmp_path)
    assert path.stat().st_ino == inode and path.stat().st_mtime_ns == stamp
    # a stale or truncated file is replaced by a new one, not rewritten in place
    path.write_text("set num_threads=1\n")
    old = path.stat().st_ino
    write_spiceinit(tmp_path)
    assert path.read_text() == SPICEINIT
    assert path.stat().st_ino != old
    assert sorted(p.name for p in tmp_path.iterdir()) == [".spiceinit"]
