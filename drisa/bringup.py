import ctypes
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "bringup"
LIBRARY = ROOT / "build" / "bringup" / "libdrisa.so"
COMPILER = "gcc"
BUILD_TIMEOUT = 300
# the library's codes are read from drisa_error_name, up to the first unknown one
MOST_CODES = 64

READ = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint, ctypes.POINTER(ctypes.c_uint8))
WRITE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint, ctypes.c_uint8)


class BringupError(RuntimeError):
    pass


class BusError(BringupError):
    """a bus callback raised; code is the library's return code"""

    def __init__(self, message, code):
        super().__init__(message)
        self.code = code


class Bus(ctypes.Structure):
    _fields_ = [("read", READ), ("write", WRITE), ("context", ctypes.c_void_p)]


UINT = ctypes.c_uint
UINT_OUT = ctypes.POINTER(ctypes.c_uint)
BYTE_OUT = ctypes.POINTER(ctypes.c_uint8)
BUS = ctypes.POINTER(Bus)
SIGNATURES = {
    "drisa_set_n": (BUS, UINT),
    "drisa_get_n": (BUS, UINT_OUT),
    "drisa_start": (BUS, ctypes.c_int),
    "drisa_start_manual": (BUS, UINT, UINT, ctypes.c_int),
    "drisa_wait_lock": (BUS, UINT, BYTE_OUT),
    "drisa_lock": (BUS, UINT, ctypes.c_int, UINT, BYTE_OUT),
    "drisa_read_status": (BUS, BYTE_OUT),
    "drisa_read_band_trim": (BUS, UINT_OUT, UINT_OUT),
    "drisa_read_gain": (BUS, UINT_OUT),
    "drisa_clear_lost": (BUS,),
}


def build(library=None, source=None, compiler=None):
    """the library through make bringup; returns its path, raises BringupError with the
    compiler's output when it cannot be built"""
    library = Path(library or LIBRARY).resolve()
    source = Path(source or SOURCE).resolve()
    command = ["make", "--no-print-directory", "-C", str(ROOT), "bringup",
               f"BRINGUP_LIB={library}", f"BRINGUP_SOURCE={source}",
               f"BRINGUP_CC={compiler or COMPILER}"]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=BUILD_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BringupError(f"make bringup did not run: {error}") from None
    if run.returncode != 0:
        raise BringupError(f"make bringup failed (exit {run.returncode}):\n"
                           f"{(run.stdout + run.stderr).strip()}")
    if not library.is_file():
        raise BringupError(f"make bringup wrote no {library}")
    return library


class Library:
    """the bring-up library loaded through ctypes"""

    def __init__(self, path=LIBRARY):
        path = Path(path)
        if not path.is_file():
            raise BringupError(f"no bring-up library at {path}")
        try:
            self.dll = ctypes.CDLL(str(path.resolve()))
            self.functions = {}
            for name, arguments in SIGNATURES.items():
                function = getattr(self.dll, name)
                function.argtypes = arguments
                function.restype = ctypes.c_int
                self.functions[name] = function
            self.dll.drisa_error_name.argtypes = (ctypes.c_int,)
            self.dll.drisa_error_name.restype = ctypes.c_char_p
        except (OSError, AttributeError) as error:
            raise BringupError(f"{path} is not the bring-up library: {error}") from None
        self.names = {}
        for code in range(MOST_CODES):
            name = self.error_name(code)
            if name == "unknown":
                break
            self.names[code] = name
        if self.names.get(0) != "ok" or len(set(self.names.values())) != len(self.names):
            raise BringupError(f"{path} names its codes {self.names}")
        self.codes = {name: code for code, name in self.names.items()}

    def error_name(self, code):
        return self.dll.drisa_error_name(code).decode()


class Device:
    """one drisa_ctrl reached through read(address) -> value and write(address, value);
    every call returns the library's code by name, with any values after it"""

    def __init__(self, library, read, write):
        self.library = library
        self.read_register = read
        self.write_register = write
        self.failure = None
        self.bus = Bus(READ(self._read), WRITE(self._write), None)

    # an exception cannot cross the C frames, so it is kept and raised after the call
    def _read(self, context, address, value):
        try:
            data = int(self.read_register(address))
            if not 0 <= data <= 0xff:
                raise BringupError(f"register {address} read {data}, not a byte")
            value[0] = data
            return 0
        except BaseException as error:
            self.failure = error
            return 1

    def _write(self, context, address, value):
        try:
            self.write_register(address, value)
            return 0
        except BaseException as error:
            self.failure = error
            return 1

    def _call(self, name, *arguments):
        # ctypes would wrap a negative or oversized value into a good one
        for value in arguments:
            if isinstance(value, int) and not 0 <= value <= 0xffffffff:
                raise BringupError(f"{name}: {value} does not fit an unsigned int")
        self.failure = None
        code = self.library.functions[name](ctypes.byref(self.bus), *arguments)
        failure, self.failure = self.failure, None
        name_of_code = self.library.names.get(code, f"unknown code {code}")
        if failure is not None:
            raise BusError(f"{name} returned {name_of_code} after its bus callback raised "
                           f"{type(failure).__name__}: {failure}", name_of_code) from failure
        return name_of_code

    def set_n(self, n):
        return self._call("drisa_set_n", n)

    def get_n(self):
        n = ctypes.c_uint(0)
        return self._call("drisa_get_n", ctypes.byref(n)), n.value

    def start(self, relock=False):
        return self._call("drisa_start", int(relock))

    def start_manual(self, band, trim, relock=False):
        return self._call("drisa_start_manual", band, trim, int(relock))

    def wait_lock(self, reads):
        status = ctypes.c_uint8(0)
        return self._call("drisa_wait_lock", reads, ctypes.byref(status)), status.value

    def lock(self, n, reads, relock=False):
        status = ctypes.c_uint8(0)
        return self._call("drisa_lock", n, int(relock), reads, ctypes.byref(status)), status.value

    def status(self):
        status = ctypes.c_uint8(0)
        return self._call("drisa_read_status", ctypes.byref(status)), status.value

    def band_trim(self):
        band, trim = ctypes.c_uint(0), ctypes.c_uint(0)
        return self._call("drisa_read_band_trim", ctypes.byref(band), ctypes.byref(trim)), \
            band.value, trim.value

    def gain(self):
        gain = ctypes.c_uint(0)
        return self._call("drisa_read_gain", ctypes.byref(gain)), gain.value

    def clear_lost(self):
        return self._call("drisa_clear_lost")
