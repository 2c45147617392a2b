import subprocess

import pytest

from drisa import bringup

CTRL, NDIV, BAND, TRIM, STATUS, GAIN = range(6)
BUSY, LOCKED, LOST, BAND_FAIL, TRIM_FAIL, BAD_N, LOCK_FAIL = (1 << k for k in range(7))
CODES = ("ok", "argument", "bus", "bad_n", "n_refused", "readback", "band_fail", "trim_fail",
         "timeout", "lost", "idle", "register", "lock_fail")


class Registers:
    """drisa_ctrl's register block as the library sees it, with a sequence that ends after
    a set number of STATUS reads in lock or in a failure"""

    def __init__(self, outcome="lock", reads=5, n_least=16, n_most=24):
        self.outcome = outcome
        self.reads_to_end = reads
        self.n_least, self.n_most = n_least, n_most
        self.ndiv, self.band, self.trim, self.gain = 24, 8, 16, 0
        self.band_shadow, self.trim_shadow = 8, 16
        self.status = 0
        self.manual = False
        self.relock = True
        self.left = None
        self.log = []
        self.override = {}

    def read(self, address):
        self.log.append(("read", address))
        if address in self.override:
            return self.override[address]
        if address == STATUS:
            if self.status & BUSY and self.left is not None:
                self.left -= 1
                if self.left == 0:
                    self.finish()
            return self.status
        return {CTRL: 0, NDIV: self.ndiv, BAND: self.band, TRIM: self.trim,
                GAIN: self.gain}.get(address, 0)

    def finish(self):
        self.status &= ~BUSY
        if self.outcome == "lock":
            self.status |= LOCKED
            if not self.manual:
                self.band, self.trim, self.gain = 9, 6, 71
        elif self.outcome == "band_fail":
            self.status |= BAND_FAIL
        elif self.outcome == "trim_fail":
            self.status |= TRIM_FAIL
        elif self.outcome == "lock_fail":
            self.status |= LOCK_FAIL
        elif self.outcome == "lost":
            self.status |= LOST
        else:
            self.status |= BUSY

    def write(self, address, value):
        self.log.append(("write", address, value))
        if address == NDIV:
            if self.n_least <= value <= self.n_most:
                self.ndiv = value
                self.status &= ~BAD_N
            else:
                self.status |= BAD_N
        elif address == BAND:
            self.band_shadow = value
        elif address == TRIM:
            self.trim_shadow = value
        elif address == STATUS:
            self.status &= ~(value & (LOST | BAD_N))
        elif address == CTRL and not value & 1:
            self.relock = bool(value & 2)
        elif address == CTRL and value & 1:
            self.status = (self.status & (LOST | BAD_N)) | BUSY
            self.left = self.reads_to_end
            self.manual = bool(value & 4)
            if self.manual:
                self.band, self.trim = self.band_shadow, self.trim_shadow


@pytest.fixture(scope="module")
def library():
    return bringup.Library(bringup.build())


def device(library, registers):
    return bringup.Device(library, registers.read, registers.write)


def test_codes_are_named(library):
    assert library.codes == {name: code for code, name in enumerate(CODES)}
    assert library.error_name(-1) == "unknown"
    assert library.error_name(len(CODES)) == "unknown"


def test_lock_writes_n_then_starts(library):
    registers = Registers(reads=5)
    dut = device(library, registers)
    assert dut.lock(16, 5) == ("ok", LOCKED)
    assert registers.ndiv == 16
    assert registers.log == [("write", NDIV, 16), ("read", STATUS), ("read", NDIV),
                             ("write", CTRL, 0), ("write", CTRL, 1)] + [("read", STATUS)] * 5
    assert dut.band_trim() == ("ok", 9, 6)
    assert dut.gain() == ("ok", 71)


def test_relock_bit(library):
    registers = Registers()
    assert device(library, registers).lock(20, 10, relock=True) == ("ok", LOCKED)
    assert registers.log[3:5] == [("write", CTRL, 2), ("write", CTRL, 1)]
    assert registers.relock
    assert device(library, registers).start() == "ok"
    assert not registers.relock


def test_time_out_counts_reads(library):
    registers = Registers(reads=5)
    dut = device(library, registers)
    assert dut.set_n(20) == "ok"
    assert dut.start() == "ok"
    del registers.log[:]
    assert dut.wait_lock(4) == ("timeout", BUSY)
    assert registers.log == [("read", STATUS)] * 4
    assert dut.wait_lock(1) == ("ok", LOCKED)


def test_never_locks_times_out(library):
    registers = Registers(outcome="never", reads=1)
    assert device(library, registers).lock(24, 300) == ("timeout", BUSY)
    assert registers.log.count(("read", STATUS)) == 301


def test_zero_reads_refused(library):
    registers = Registers()
    dut = device(library, registers)
    assert dut.wait_lock(0)[0] == "argument"
    assert dut.lock(20, 0)[0] == "argument"
    assert registers.log == []


@pytest.mark.parametrize("n", [15, 25, 0, 255, 272, 0xffffffff])
def test_bad_n_refused_and_old_n_kept(library, n):
    registers = Registers()
    dut = device(library, registers)
    assert dut.set_n(20) == "ok"
    del registers.log[:]
    assert dut.set_n(n) == "bad_n"
    assert dut.lock(n, 10)[0] == "bad_n"
    assert registers.log == []
    assert dut.get_n() == ("ok", 20)


@pytest.mark.parametrize("n", [16, 24])
def test_range_ends_accepted(library, n):
    registers = Registers()
    assert device(library, registers).set_n(n) == "ok"
    assert registers.ndiv == n


def test_value_that_does_not_fit_is_refused_in_python(library):
    registers = Registers()
    dut = device(library, registers)
    for n in (-1, 2 ** 32 + 16):
        with pytest.raises(bringup.BringupError, match="unsigned"):
            dut.set_n(n)
    assert registers.log == []


def test_register_refusal_reported(library):
    # a register narrower than the library's range
    registers = Registers(n_most=20)
    dut = device(library, registers)
    assert dut.set_n(22) == "n_refused"
    assert registers.ndiv == 24
    assert dut.status() == ("ok", BAD_N)
    assert dut.set_n(18) == "ok"
    assert dut.status() == ("ok", 0)


def test_readback_reported(library):
    registers = Registers()
    registers.override[NDIV] = 19
    assert device(library, registers).set_n(20) == "readback"


@pytest.mark.parametrize("outcome, flag", [("band_fail", BAND_FAIL), ("trim_fail", TRIM_FAIL),
                                           ("lock_fail", LOCK_FAIL)])
def test_failure_is_an_error(library, outcome, flag):
    registers = Registers(outcome=outcome, reads=3)
    dut = device(library, registers)
    assert dut.lock(24, 100) == (outcome, flag)
    # returned on the read that showed the flag
    assert registers.log.count(("read", STATUS)) == 1 + 3
    assert dut.wait_lock(5) == (outcome, flag)


def test_lost_and_idle(library):
    registers = Registers()
    dut = device(library, registers)
    assert dut.wait_lock(10) == ("idle", 0)
    assert registers.log == [("read", STATUS)]
    registers = Registers(outcome="lost", reads=2)
    dut = device(library, registers)
    assert dut.lock(20, 10) == ("lost", LOST)
    assert dut.clear_lost() == "ok"
    assert registers.log[-1] == ("write", STATUS, LOST)
    assert dut.status() == ("ok", 0)


def test_manual_start(library):
    registers = Registers(reads=2)
    dut = device(library, registers)
    assert dut.start_manual(16, 5) == "argument"
    assert dut.start_manual(5, 32) == "argument"
    assert registers.log == []
    assert dut.start_manual(13, 5, relock=True) == "ok"
    assert registers.log == [("write", BAND, 13), ("write", TRIM, 5), ("write", CTRL, 2),
                             ("write", CTRL, 5)]
    assert dut.wait_lock(5) == ("ok", LOCKED)
    assert dut.band_trim() == ("ok", 13, 5)


@pytest.mark.parametrize("status", [0x80, LOCKED | BUSY, LOCKED | BAND_FAIL,
                                    BUSY | TRIM_FAIL, BAND_FAIL | TRIM_FAIL, LOCKED | LOCK_FAIL,
                                    BUSY | LOCK_FAIL, BAND_FAIL | LOCK_FAIL,
                                    TRIM_FAIL | LOCK_FAIL])
def test_impossible_status_refused(library, status):
    registers = Registers()
    registers.override[STATUS] = status
    dut = device(library, registers)
    assert dut.status()[0] == "register"
    assert dut.wait_lock(10)[0] == "register"
    assert registers.log == [("read", STATUS)] * 2


@pytest.mark.parametrize("address, value, call", [(NDIV, 25, "get_n"), (NDIV, 15, "get_n"),
                                                  (BAND, 16, "band_trim"),
                                                  (TRIM, 32, "band_trim")])
def test_field_out_of_range_refused(library, address, value, call):
    registers = Registers()
    registers.override[address] = value
    assert getattr(device(library, registers), call)()[0] == "register"


def test_bus_error_stops_the_call(library):
    registers = Registers()

    def read(address):
        raise TimeoutError("no answer")

    dut = bringup.Device(library, read, registers.write)
    with pytest.raises(bringup.BusError, match="no answer") as caught:
        dut.lock(20, 10)
    assert caught.value.code == "bus"
    assert registers.log == [("write", NDIV, 20)]


def test_read_wider_than_a_byte(library):
    dut = bringup.Device(library, lambda address: 256, Registers().write)
    with pytest.raises(bringup.BusError, match="not a byte"):
        dut.status()


def test_missing_library(tmp_path):
    with pytest.raises(bringup.BringupError, match="no bring-up library"):
        bringup.Library(tmp_path / "libdrisa.so")


def test_garbled_library(tmp_path):
    path = tmp_path / "libdrisa.so"
    path.write_bytes(b"\x7fELF" + bytes(range(256)) * 4)
    with pytest.raises(bringup.BringupError, match="not the bring-up library"):
        bringup.Library(path)


def test_library_without_the_calls(tmp_path):
    source = tmp_path / "other.c"
    source.write_text("int other(void) { return 0; }\n")
    path = tmp_path / "libother.so"
    subprocess.run(["gcc", "-shared", "-fPIC", "-o", str(path), str(source)], check=True)
    with pytest.raises(bringup.BringupError, match="drisa_set_n"):
        bringup.Library(path)


def test_build_needs_its_compiler(tmp_path):
    with pytest.raises(bringup.BringupError, match="gcc-nokit"):
        bringup.build(tmp_path / "libdrisa.so", compiler="gcc-nokit")
    assert not (tmp_path / "libdrisa.so").exists()


def test_build_stops_on_a_warning(tmp_path):
    source = tmp_path / "bringup"
    source.mkdir()
    (source / "drisa.h").write_text((bringup.SOURCE / "drisa.h").read_text())
    text = (bringup.SOURCE / "drisa.c").read_text()
    anchor = "int drisa_clear_lost(const struct drisa_bus *bus)\n{\n"
    assert text.count(anchor) == 1
    (source / "drisa.c").write_text(text.replace(anchor, anchor + "    int unused;\n"))
    with pytest.raises(bringup.BringupError, match="unused"):
        bringup.build(tmp_path / "libdrisa.so", source=source)
    assert list(tmp_path.glob("libdrisa.so*")) == []


def test_lock_fail_beside_lost_is_an_error(library):
    registers = Registers()
    registers.override[STATUS] = LOST | LOCK_FAIL
    assert device(library, registers).wait_lock(10) == ("lock_fail", LOST | LOCK_FAIL)
