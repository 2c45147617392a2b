import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
OSDI = KIT / "models" / "osdi" / "bsimcmg.osdi"
CELLS = KIT / "netlist" / "asap7sc7p5t_28_L.sp"
MODELS = {p: KIT / "models" / "ngspice" / f"7nm_{p.upper()}.pm" for p in ("tt", "ss", "ff")}

SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {OSDI}
"""

# asap7 runs can abort with exit code 0, so the log is read as well
# a print of a missing vector only warns (checkvalid), so that counts as fatal too
FATAL = re.compile(r"^(error|fatal)|\berror:|aborted|timestep too small|"
                   r"simulation interrupted|no such vector|cannot compute|"
                   r"is not available or has zero length", re.I | re.M)
SINGULAR = re.compile(r"singular matrix", re.I)
ROWS = re.compile(r"^No\. of Data Rows\s*:\s*(\d+)", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(RuntimeError):
    pass


class Corner:
    """corner of one bench run, from signoff's environment or given by hand"""

    def __init__(self, name="tt", process=None, vdd=0.7, temp=25.0,
                 rscale=1.0, cscale=1.0, wscale=1.0, header=None, netlist=None, workdir=None):
        self.name = name
        self.process = process or name
        self.vdd = float(vdd)
        self.temp = float(temp)
        self.rscale = float(rscale)
        self.cscale = float(cscale)
        self.wscale = float(wscale)
        self.header = header
        self.netlist = netlist
        self.workdir = Path(workdir or f"build/{name}")

    @classmethod
    def from_env(cls, default_workdir="build/bench"):
        env = os.environ
        if "SIGNOFF_CORNER" not in env:
            return cls(workdir=default_workdir)
        return cls(name=env["SIGNOFF_CORNER"], process=env.get("SIGNOFF_PROCESS"),
                   vdd=env["SIGNOFF_VDD"], temp=env["SIGNOFF_TEMP"],
                   rscale=env.get("SIGNOFF_RSCALE", 1), cscale=env.get("SIGNOFF_CSCALE", 1),
                   wscale=env.get("SIGNOFF_WSCALE", 1), header=env.get("SIGNOFF_HEADER"),
                   netlist=env.get("SIGNOFF_NETLIST"), workdir=env["SIGNOFF_DIR"])

    def preamble(self, cells, kit=()):
        """model, corner and cell lines that open every deck of a bench

        Under signoff the cells come from its netlist; by hand they are the given
        files and the kit cells named in kit, converted as signoff converts them."""
        if self.header:
            lines = [f".include {self.header}"]
        else:
            lines = [f".include {MODELS[self.process]}", f".temp {self.temp:g}",
                     f".param vdd={self.vdd:g}", f".param rscale={self.rscale:g}",
                     f".param cscale={self.cscale:g}", f".param wscale={self.wscale:g}"]
        if self.netlist:
            lines.append(f".include {self.netlist}")
        else:
            lines += [f".include {Path(c).resolve()}" for c in cells]
            if kit:
                self.workdir.mkdir(parents=True, exist_ok=True)
                path = self.workdir / "kit_cells.sp"
                path.write_text(kit_cells(kit))
                lines.append(f".include {path.resolve()}")
        return "\n".join(lines) + "\n"


def kit_cells(names):
    """kit cells by name with their parasitic subcircuits, devices renamed for the osdi models"""
    text = CELLS.read_text()
    cells = {m.group(1): m.group(0) for m in
             re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.S | re.M | re.I)}
    if isinstance(names, str):
        names = [names]
    wanted, out = list(names), {}
    while wanted:
        name = wanted.pop()
        if name in out:
            continue
        if name not in cells:
            raise SpiceError(f"kit cell {name} is not in {CELLS}")
        out[name] = cells[name]
        wanted += [n for n in re.findall(r"\b(PM_\S+)", cells[name]) if n in cells]
    body = "\n".join(out.values())
    body = re.sub(r"^M(\S+)", r"N\1", body, flags=re.M)
    return re.sub(r"\s[wW]=\S+", "", body) + "\n"


def run(deck, workdir, name):
    """run one deck in batch mode on one thread, return the log text"""
    return run_timed(deck, workdir, name)[0]


def write_spiceinit(workdir):
    """the folder's .spiceinit, replaced in one step when it differs

    Runs share a folder and start side by side, and an ngspice that read the file while
    another run rewrote it in place loaded no models (loop bench at ss in CI on 3aa9d10)."""
    path = Path(workdir) / ".spiceinit"
    try:
        if path.read_text() == SPICEINIT:
            return path
    except OSError:
        pass
    spare = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    spare.write_text(SPICEINIT)
    os.replace(spare, path)
    return path


def run_timed(deck, workdir, name):
    """run one deck as run does, return the log text and the run's own CPU seconds"""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    log = workdir / f"{name}.log"
    with open(log, "w") as out:
        # line-buffered output keeps warnings and results in the order they happened
        proc = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=workdir,
                                stdout=out, stderr=subprocess.STDOUT)
        # wait4 reaps the child itself, so its usage is its own even with runs in parallel
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    why = failure(text, proc.returncode)
    if why:
        raise SpiceError(f"{path}: ngspice failed ({why}); see {log}")
    return text, usage.ru_utime + usage.ru_stime


def failure(text, returncode=0):
    """why a run's log shows it failed, or None

    gmin or source stepping can get past a singular matrix at the operating point, so
    the warning is fatal only when no analysis wrote its data after it. A transient
    that stops early says so (aborted, timestep too small), which stays fatal."""
    bad = FATAL.search(text)
    if bad:
        return bad.group(0)
    if returncode != 0:
        return f"exit code {returncode}"
    rows = [m.start() for m in ROWS.finditer(text) if int(m.group(1)) > 0]
    if not rows:
        return "no analysis wrote data"
    singular = [m.start() for m in SINGULAR.finditer(text)]
    if singular and singular[-1] > rows[-1]:
        return "singular matrix"
    return None


def read_wrdata(path, names):
    """columns of a wrdata file as arrays: time and one array per name"""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path}: no waveform written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise SpiceError(f"{path}: garbled waveform ({err})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise SpiceError(f"{path}: expected {2 * len(names)} columns and some rows, "
                         f"found {data.shape[1]} columns and {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: waveform holds non-finite values")
    out = {"time": data[:, 0]}
    for k, name in enumerate(names):
        out[name] = data[:, 2 * k + 1]
    return out


def measures(text, names):
    """values of .meas results in a log; a missing or failed one raises"""
    values = {}
    for name in names:
        # ngspice prints measure names in lower case
        found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})(?![\w.])", text, re.M | re.I)
        if not found:
            raise SpiceError(f"measure {name} failed or is missing")
        values[name] = float(found[-1])
    return values


def read_raw(path):
    """binary ngspice rawfile as a dict of arrays by lower-case vector name"""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path}: no waveform written")
    data = path.read_bytes()
    head, sep, body = data.partition(b"Binary:\n")
    if not sep:
        raise SpiceError(f"{path}: not a binary rawfile")
    text = head.decode(errors="replace")
    try:
        count = int(re.search(r"No\. Variables:\s*(\d+)", text).group(1))
        points = int(re.search(r"No\. Points:\s*(\d+)", text).group(1))
    except AttributeError:
        raise SpiceError(f"{path}: garbled rawfile header") from None
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", text.split("\nVariables:")[-1], re.M)
    if len(names) != count or len(body) < 8 * count * points or points < 2:
        raise SpiceError(f"{path}: rawfile holds {len(body)} bytes for {count} vectors "
                         f"of {points} points")
    values = np.frombuffer(body[: 8 * count * points], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise SpiceError(f"{path}: waveform holds non-finite values")
    return {name.lower(): values[:, k] for k, name in enumerate(names)}
