import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from drisa import measure
from drisa.spice import Corner, SpiceError, kit_cells, run

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "circuits" / "drisa.sp"
BEHAVIOURAL = ROOT / "benches" / "behavioural"
PLOT = ROOT / "doc" / "plots" / "lock_tt.png"

BLOCKS = ("ring", "replica", "sampler", "pulser", "gmpump", "filter", "div2", "divider",
          "pfd", "deadzone", "slipdet", "fllpump", "counter", "preset", "outbuf")

CORNERS = {
    "tt": dict(vdd=0.70, temp=25, rscale=1.0, cscale=1.0),
    "ss": dict(vdd=0.665, temp=125, rscale=1.2, cscale=1.2),
    "ff": dict(vdd=0.735, temp=-40, rscale=0.8, cscale=0.8),
}

F_REF = 250e6
T_REF = 1 / F_REF
PHASE_STEP = 20e-12
WINDOW = 20
SETTLE = 100
TRIM_TARGET = 125e-12 * 3e9
KVCO_GUESS = 3e9
BAND_RATIO_GUESS = 1.09
VMID = 0.35 / 0.7
STEPS_PER_CYCLE = 50
RELEASE = 4e-9
REF_EDGE = 20e-12
LOCK_PROBE = 10e-12

# held through the kit buffers for the whole run
LOCK_CODES = dict(fll_en=1, dz_en=1, sspd_en=1, oe=1, osc=0, cnt_gate=0, cnt_sel=0,
                  cnt_clr=0, slip_clr=0, s0=0, s1=0, bias_en=1)

PORTS = ("vdd vddl 0 ref rstn ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 b0 b1 b2 b3 t0 t1 t2 t3 t4 s0 s1 "
         "fll_en dz_en sspd_en osc cnt_gate cnt_sel cnt_clr slip_clr oe bias_en out slip "
         "q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11")


class BenchError(RuntimeError):
    pass


class WrongCrossing(BenchError):
    pass


def top_netlist(behavioural):
    """circuits/drisa.sp with the named blocks swapped for their behavioural views"""
    lines = []
    for line in TOP.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in behavioural:
            line = line.rstrip()[: -len(words[-1])] + words[-1] + "_b"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if set(behavioural) == set(BLOCKS):
        text = re.sub(r"^(\.subckt\s+)drisa\b", r"\1drisa_b", text, flags=re.M)
        text = re.sub(r"^(\.ends\s+)drisa\b", r"\1drisa_b", text, flags=re.M)
    return text


def read_raw(path):
    """binary ngspice rawfile as a dict of arrays by vector name"""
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


class Loop:
    """decks of the top level at one corner, every one identical but for its stimulus"""

    def __init__(self, corner, n, behavioural):
        self.corner = corner
        self.n = n
        self.f_target = n * F_REF
        self.behavioural = set(behavioural)
        self.workdir = Path(corner.workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.cpu = {}
        self.edge = "fall"
        self.state = {}

        real = [b for b in BLOCKS if b not in self.behavioural]
        missing = [b for b in real if not (ROOT / "circuits" / f"{b}.sp").exists()]
        if missing and not corner.netlist:
            raise BenchError(f"no transistor view of {', '.join(missing)} in circuits/; "
                             "run with --behavioural for those blocks")
        if self.behavioural == set(BLOCKS):
            top = BEHAVIOURAL / "drisa_b.sp"
            if top.read_text() != top_netlist(BLOCKS):
                raise BenchError(f"{top} is stale; rewrite it with --write-top")
        elif self.behavioural:
            top = self.workdir / "drisa_mixed.sp"
            top.write_text(top_netlist(self.behavioural))
        else:
            top = TOP
        self.top_name = "drisa_b" if self.behavioural == set(BLOCKS) else "drisa"

        cells = [ROOT / "circuits" / f"{b}.sp" for b in real]
        cells += [BEHAVIOURAL / f"{b}_b.sp" for b in BLOCKS if b in self.behavioural]
        texts = TOP.read_text() + "".join(p.read_text() for p in cells if p.exists())
        if corner.netlist:
            texts += Path(corner.netlist).read_text()
        kit = sorted(set(re.findall(r"\b(\w+_ASAP7_75t_[LRS]+)\b", texts + " BUFx12f_ASAP7_75t_L")))
        preamble = corner.preamble([] if corner.netlist else cells)
        if corner.netlist:
            # signoff's netlist holds every kit cell that the bench lists
            kit = []
            preamble += "".join(f".include {p.resolve()}\n" for p in cells
                                if p.parent == BEHAVIOURAL)
        if kit:
            (self.workdir / "kit_cells.sp").write_text(kit_cells(kit))
            preamble += f".include {(self.workdir / 'kit_cells.sp').resolve()}\n"
        self.preamble = preamble + f".include {top.resolve()}\n"
        self.vdd = corner.vdd

    # stimulus

    def deck(self, title, *, band, trim, vctrl, stop, ref=None, release=None,
             trim_after=None, save=(), steps=50):
        vdd = self.vdd
        period = 1 / self.f_target
        codes = dict(LOCK_CODES)
        for k in range(5):
            codes[f"ndiv{k}"] = (self.n >> k) & 1
        for k in range(4):
            codes[f"b{k}"] = (band >> k) & 1
        lines = [f"drisa loop {title}", ".option method=trap klu", self.preamble,
                 f".param ring_fnom={self.f_target:.6g}",
                 "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}"]
        for name, value in codes.items():
            lines.append(f"V{name} {name} 0 {'{vdd}' if value else 0}")
        for k in range(5):
            bit = (trim >> k) & 1
            if trim_after is None:
                lines.append(f"Vt{k} t{k} 0 {'{vdd}' if bit else 0}")
            else:
                t, later = trim_after
                after = (later >> k) & 1
                lines.append(f"Vt{k} t{k} 0 PWL(0 {bit * vdd:g} {t:.6g} {bit * vdd:g} "
                             f"{t + REF_EDGE:.6g} {after * vdd:g})")
        if release is None:
            lines.append("Vrstn rstn 0 0")
        else:
            lines.append(f"Vrstn rstn 0 PWL(0 0 {release - REF_EDGE / 2:.6g} 0 "
                         f"{release + REF_EDGE / 2:.6g} {vdd:g})")
        if ref is None:
            lines.append("Bref ref 0 V = 0")
        elif isinstance(ref, (list, tuple)):
            points = ["0 0"]
            for edge in ref:
                points += [f"{edge - REF_EDGE / 2:.9g} 0", f"{edge + REF_EDGE / 2:.9g} {vdd:g}",
                           f"{edge + T_REF / 2 - REF_EDGE / 2:.9g} {vdd:g}",
                           f"{edge + T_REF / 2 + REF_EDGE / 2:.9g} 0"]
            lines.append(f"Vref ref 0 PWL({' '.join(points)})")
        else:
            # smooth edges set no breakpoints, so the time step stays even from cycle to cycle
            sharp = 1.1 / (2 * np.pi * (REF_EDGE / 2) / T_REF)
            lines.append(f"Bref ref 0 V = (time < {ref - T_REF / 4:.9g}) ? 0 : "
                         f"{{vdd}}*0.5*(1 + tanh({sharp:.6g}*sin(2*pi*(time - {ref:.9g})/{T_REF:g})))")
        lines += [f"X1 {PORTS} {self.top_name}",
                  "Xspine 0 vddl out spine BUFx12f_ASAP7_75t_L",
                  "Cspine out 0 {3f*wscale}",
                  f".ic v(x1.vctrl)={vctrl:.6g} v(x1.vc1)={vctrl:.6g}"]
        if self.state:
            nodes = [f"v({name})={value:.9g}" for name, value in self.state.items()
                     if name not in ("x1.vctrl", "x1.vc1")]
            lines += [".ic " + " ".join(nodes[k:k + 8]) for k in range(0, len(nodes), 8)]
        elif self.behavioural != set(BLOCKS):
            if "ring" not in self.behavioural:
                lines.append(f".ic v(x1.p1)={vdd:g} v(x1.n1)=0 v(x1.p2)=0 v(x1.n2)={vdd:g} "
                             f"v(x1.p3)={vdd:g} v(x1.n3)=0")
            bias = self.bias()
            filtered = "" if "fllpump" in self.behavioural else f" v(x1.xfllpump.vbnz)={bias:.6g}"
            lines.append(f".ic v(x1.vbn)={bias:.6g}{filtered}")
        if save == "all":
            vectors, start = ["all"], stop - 2 * period / steps
        else:
            vectors = ["v(x1.p3)", "v(x1.n3)", "v(x1.clks)", "v(x1.vctrl)"] + list(save)
            start = 0
        lines += [".save " + " ".join(vectors),
                  # the transistor top level has no operating point that ngspice finds, and
                  # single transistor blocks stop it with a singular matrix on the way
                  f".tran {period / steps:.6g} {stop:.6g} {start:.6g} {period / steps:.6g}"
                  + ("" if self.behavioural == set(BLOCKS) else " uic"),
                  ".control", "run", f"write {title}.raw", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def bias(self):
        """vbn from the replica alone, so a cold start need not charge the bias filters"""
        if getattr(self, "_bias", None) is None:
            deck = "\n".join(["drisa loop bias", self.preamble, "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
                               "Vctrl vctrl 0 {0.35*vdd/0.7}",
                               "Xbias vdd 0 vctrl en vbp vbn "
                               + ("replica_b" if "replica" in self.behavioural else "replica"),
                               ".option klu",
                               ".tran 5p 3n 0 5p uic", ".control", "run",
                               "print v(vbn)[length(v(vbn))-1]", ".endc", ".end"]) + "\n"
            text = run(deck, self.workdir, "probe_bias")
            found = re.findall(r"^v\(vbn\)\[[^]]*\]\s*=\s*([-+0-9.eE]+)", text, re.M)
            if not found:
                raise BenchError("replica bias probe gave no vbn")
            self._bias = float(found[-1])
        return self._bias

    def warm_start(self, band, stop=8 * T_REF):
        """every node after the biases have settled with the reference held low, so that
        decks started without an operating point (uic) begin warm; the ring keeps running
        from this state in every later deck"""
        w = self.simulate("probe_settle", band=band, trim=0, vctrl=VMID * self.vdd, stop=stop,
                          save="all")
        driven = set(PORTS.split()) - {"out", "slip"} - {f"q{k}" for k in range(12)}
        self.state = {}
        for name, values in w.items():
            node = name[2:-1] if name.startswith("v(") else name
            if node != "time" and "#" not in node and "(" not in node and node not in driven:
                self.state[node] = float(values[-1])

    def simulate(self, title, **kw):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        run(self.deck(title, **kw), self.workdir, title)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[title] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        return read_raw(self.workdir / f"{title}.raw")

    # measures on waveforms

    def ring_edges(self, w):
        return measure.crossings(w["time"], w["v(x1.p3)"] - w["v(x1.n3)"], 0.0, self.edge)

    def rising(self, w, name):
        return measure.crossings(w["time"], w[name], self.vdd / 2, "rise")

    def frequency(self, w, start):
        edges = self.ring_edges(w)
        edges = edges[edges > start]
        if edges.size < 8:
            raise BenchError(f"ring gave {edges.size} edges after {start * 1e9:g} ns")
        k = np.arange(edges.size)
        period = np.polyfit(k, edges, 1)[0]
        half = edges.size // 2
        early = np.polyfit(k[:half], edges[:half], 1)[0]
        if abs(early / period - 1) > 2e-3:
            raise BenchError(f"ring period still moving ({early * 1e12:.3f} ps against "
                             f"{period * 1e12:.3f} ps)")
        return 1 / period

    # preset search

    def free_run(self, band, vctrl, tag):
        w = self.simulate(f"probe_{tag}", band=band, trim=0, vctrl=vctrl, stop=4e-9)
        return self.frequency(w, 1.5e-9)

    def find_band(self):
        vmid = VMID * self.vdd
        known = {}
        band = 8
        for _ in range(8):
            known[band] = self.free_run(band, vmid, f"band{band}")
            below = [b for b in known if known[b] <= self.f_target]
            above = [b for b in known if known[b] >= self.f_target]
            if below and above and min(above) - max(below) <= 1:
                break
            if (band == 0 and known[band] > self.f_target) or (band == 15 and known[band] < self.f_target):
                break
            bands = sorted(known)
            if len(bands) > 1:
                ratio = np.exp(np.polyfit(bands, np.log([known[b] for b in bands]), 1)[0])
            else:
                ratio = BAND_RATIO_GUESS
            jump = np.log(self.f_target / known[band]) / np.log(max(ratio, 1.01))
            step = int(np.sign(jump)) * max(1, int(round(abs(jump))))
            nxt = int(np.clip(band + step, 0, 15))
            while nxt in known and 0 < nxt < 15:
                nxt += int(np.sign(jump))
            if nxt in known:
                break
            band = nxt
        best = min(known, key=lambda b: abs(known[b] - self.f_target))
        return best, known

    def find_vctrl(self, band, f_mid):
        vmid = VMID * self.vdd
        guess = vmid + (self.f_target - f_mid) / KVCO_GUESS
        points = {vmid: f_mid}
        for tag, v in (("lo", guess - 0.025), ("hi", guess + 0.025)):
            v = float(np.clip(v, 0.15, 0.55))
            if v not in points:
                points[v] = self.free_run(band, v, f"vctrl_{tag}")
        volts = np.array(sorted(points))
        freqs = np.array([points[v] for v in volts])
        fit = np.polyfit(volts, freqs, 2 if volts.size > 2 else 1)
        roots = np.roots(fit - np.r_[np.zeros(fit.size - 1), self.f_target])
        roots = roots[np.isreal(roots)].real
        if roots.size == 0:
            raise BenchError(f"no control voltage gives {self.f_target / 1e9:g} GHz in band {band}")
        vctrl = float(roots[np.argmin(abs(roots - guess))])
        kvco = float(np.polyval(np.polyder(fit), vctrl))
        if not 0.1 < vctrl < 0.6 or kvco <= 0:
            raise BenchError(f"band {band} locks at {vctrl:.3f} V with Kvco {kvco / 1e9:.2f} GHz/V")
        return vctrl, kvco, points

    def pulser(self, band, vctrl, codes=(4, 16)):
        first, second = 1e-9, 1e-9 + T_REF
        w = self.simulate("probe_pulser", band=band, trim=codes[0], vctrl=vctrl,
                          stop=second + 0.8e-9, ref=first, trim_after=(3e-9, codes[1]),
                          save=["v(ref)", "v(x1.pulse)"])
        ref = self.rising(w, "v(ref)")
        clks = self.rising(w, "v(x1.clks)")
        rise = self.rising(w, "v(x1.pulse)")
        fall = measure.crossings(w["time"], w["v(x1.pulse)"], self.vdd / 2, "fall")
        if ref.size != 2 or clks.size != 2 or rise.size != 2 or fall.size != 2:
            raise BenchError(f"pulser probe saw {ref.size} reference, {clks.size} clks and "
                             f"{rise.size} pulse edges, expected 2 each")
        delay = clks - ref
        width = fall - rise
        if np.any(delay <= 0) or np.any(width <= 0) or abs(delay[1] - delay[0]) > 3e-12:
            raise BenchError(f"clks delays {delay * 1e12} ps, pulse widths {width * 1e12} ps")
        return float(delay.mean()), dict(zip(codes, width))

    def trim_code(self, kvco, widths):
        (c0, w0), (c1, w1) = sorted(widths.items())
        target = TRIM_TARGET / kvco
        code = int(np.clip(round(c0 + (target - w0) * (c1 - c0) / (w1 - w0)), 0, 31))
        return code, target, w0 + (code - c0) * (w1 - w0) / (c1 - c0)

    def timing(self, band, trim, vctrl, release):
        stop = release + 2 * (2 * self.n + 4) / self.f_target + 0.5e-9
        w = self.simulate("probe_timing", band=band, trim=trim, vctrl=vctrl, stop=stop,
                          release=release, save=["v(x1.div)"])
        div = self.rising(w, "v(x1.div)")
        div = div[div > release]
        if div.size == 0:
            raise BenchError("divider gave no edge after its reset was released")
        edges = self.ring_edges(w)
        return div[0], edges[(edges > 1.5e-9) & (edges < div[0])]

    def place(self, band, trim, vctrl, clks_delay):
        """ring edges of the free-running ring up to the divider's first edge, with an rstn
        release that leaves the divider's first edge well after the release"""
        period = 1 / self.f_target
        release = RELEASE
        for _ in range(3):
            first_div, edges = self.timing(band, trim, vctrl, release)
            if first_div - release > clks_delay + 150e-12 and edges.size >= 8:
                break
            release -= period
        else:
            raise BenchError("divider's first edge follows its reset release too closely")
        k = np.arange(edges.size)
        slope, offset = np.polyfit(k, edges, 1)

        def ring_edge(t):
            return offset + slope * round((t - offset) / slope)
        return ring_edge, release, first_div, 1 / slope

    def lock_point(self, band, trim, vctrl, release, ring_edge, first_div, clks_delay):
        """ring phase at which the pump's charge vanishes, from two sampling edges 10 ps
        either side of the ring's falling crossing"""
        first = ring_edge(first_div - PHASE_STEP) - LOCK_PROBE - clks_delay
        second = ring_edge(first + clks_delay + T_REF) + LOCK_PROBE - clks_delay
        w = self.simulate("probe_lock", band=band, trim=trim, vctrl=vctrl, stop=second + 1e-9,
                          ref=[first, second], release=release, save=["v(x1.pulse)"])
        t = w["time"]
        clks = self.rising(w, "v(x1.clks)")
        rise = self.rising(w, "v(x1.pulse)")
        fall = measure.crossings(t, w["v(x1.pulse)"], self.vdd / 2, "fall")
        if clks.size != 2 or rise.size != 2 or fall.size != 2:
            raise BenchError(f"lock probe saw {clks.size} clks and {rise.size} pulse edges, expected 2")
        phase = measure.ring_phase(self.ring_edges(w), clks, 1 / self.f_target)
        charge = (np.interp(fall + 30e-12, t, w["v(x1.vctrl)"])
                  - np.interp(rise - 10e-12, t, w["v(x1.vctrl)"]))
        if (charge[1] - charge[0]) / (phase[1] - phase[0]) <= 0:
            raise WrongCrossing(f"pump steps {charge * 1e3} mV at ring phases {phase * 1e12} ps: "
                                f"no negative feedback at the {self.edge} crossing of p3 - n3")
        return float(phase[0] - charge[0] * (phase[1] - phase[0]) / (charge[1] - charge[0])), phase, charge

    # closed loop

    def closed_loop(self, band, trim, vctrl, ref, release, steps=STEPS_PER_CYCLE, settle=SETTLE):
        stop = ref + (settle + WINDOW) * T_REF + T_REF / 2
        return self.simulate("loop", band=band, trim=trim, vctrl=vctrl, stop=stop, ref=ref,
                             release=release, steps=steps,
                             save=["v(out)", "i(vdd)", "v(x1.upz)", "v(x1.dnz)", "v(slip)"])


def figures(loop, w, ref_first):
    t = w["time"]
    ring = loop.ring_edges(w)
    clks = loop.rising(w, "v(x1.clks)")
    clks = clks[clks > ref_first]
    out = loop.rising(w, "v(out)")
    if clks.size < WINDOW + 2:
        raise BenchError(f"{clks.size} sampling edges in the run, need {WINDOW + 2}")
    period = 1 / loop.f_target
    phase = measure.ring_phase(ring, clks, period)
    start, end = clks[-(WINDOW + 1)], clks[-1]
    flag, details = measure.locked(ring, clks, loop.n, window=WINDOW)
    edges = out[(out >= start) & (out <= end)]
    spur = measure.spur_dbc(edges, F_REF)
    dj = measure.dj_pp(edges)
    power = measure.mean_power(t, w["i(vdd)"], loop.vdd, start, end)
    helper = {name: measure.crossings(t, w[name], loop.vdd / 2, "rise").size
              for name in ("v(x1.upz)", "v(x1.dnz)")}
    vctrl = np.interp(clks, t, w["v(x1.vctrl)"])
    return dict(locked=int(flag), spur_dbc=spur, dj_pp_ps=dj * 1e12, power_mw=power * 1e3,
                window=(start, end), clks=clks, phase=phase, vctrl=vctrl, details=details,
                helper=helper, slip=float(w["v(slip)"][-1]) > loop.vdd / 2)


def plot(path, w, result, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 3.6), sharex=True)
    top.plot(w["time"] * 1e9, w["v(x1.vctrl)"] * 1e3, lw=0.6)
    top.set_ylabel("vctrl (mV)")
    final = np.mean(result["phase"][-WINDOW:])
    bottom.plot(result["clks"] * 1e9, (result["phase"] - final) * 1e12, ".-", ms=2, lw=0.6)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (ns)")
    top.set_title(title, fontsize=8)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110)
    plt.close(fig)


def parse(argv):
    parser = argparse.ArgumentParser(prog="python -m drisa.loopbench",
                                     description="closed loop of the DRISA top level")
    parser.add_argument("--n", type=int, default=24, help="division ratio, 16 to 24")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS),
                        help="corner when run by hand")
    parser.add_argument("--behavioural", nargs="?", const="all", default=None,
                        metavar="BLOCKS", help="behavioural views, for all blocks or a "
                        "comma-separated list")
    parser.add_argument("--steps", type=int, default=STEPS_PER_CYCLE,
                        help="time steps a ring cycle in the closed loop")
    parser.add_argument("--settle", type=int, default=SETTLE,
                        help="reference cycles before the measured window")
    parser.add_argument("--workdir", help="run folder when run by hand")
    parser.add_argument("--write-top", action="store_true",
                        help="write benches/behavioural/drisa_b.sp from circuits/drisa.sp and stop")
    args = parser.parse_args(argv)
    if args.write_top:
        (BEHAVIOURAL / "drisa_b.sp").write_text(top_netlist(BLOCKS))
        parser.exit(0)
    if not 16 <= args.n <= 24:
        parser.exit(2, f"loopbench: N = {args.n} is outside 16 to 24\n")
    if args.behavioural in (None, "none"):
        args.blocks = set()
    elif args.behavioural == "all":
        args.blocks = set(BLOCKS)
    else:
        args.blocks = {b.strip() for b in args.behavioural.split(",") if b.strip()}
        unknown = args.blocks - set(BLOCKS)
        if unknown:
            parser.exit(2, f"loopbench: unknown blocks {', '.join(sorted(unknown))}\n")
    return args


def main(argv=None):
    args = parse(argv)
    kind = ("behavioural" if args.blocks == set(BLOCKS) else
            "mixed" if args.blocks else "transistor")
    if "SIGNOFF_CORNER" in os.environ:
        corner = Corner.from_env()
    else:
        tag = {"behavioural": "_b", "mixed": "_mix", "transistor": ""}[kind]
        workdir = args.workdir or ROOT / "build" / "loop" / f"{args.corner}_n{args.n}{tag}"
        corner = Corner(args.corner, workdir=workdir, **CORNERS[args.corner])
    try:
        loop = Loop(corner, args.n, args.blocks)
        if args.blocks != set(BLOCKS):
            loop.warm_start(8)
        band, bands = loop.find_band()
        vctrl, kvco, points = loop.find_vctrl(band, bands[band])
        clks_delay, widths = loop.pulser(band, vctrl)
        trim, width_target, width = loop.trim_code(kvco, widths)
        # the loop locks on whichever crossing of p3 - n3 gives negative feedback
        for edge in ("fall", "rise"):
            loop.edge = edge
            ring_edge, release, first_div, f_free = loop.place(band, trim, vctrl, clks_delay)
            try:
                lock, phases, steps = loop.lock_point(band, trim, vctrl, release, ring_edge,
                                                      first_div, clks_delay)
                break
            except WrongCrossing as err:
                if edge == "rise":
                    raise
                print(f"lock probe: {err}; trying the other crossing")
        # the ring leads the sampling edge by the phase step
        sample = ring_edge(first_div - PHASE_STEP) - lock + PHASE_STEP
        ref = sample - clks_delay
        print(f"deck: {kind} at {corner.name}, N {args.n}, behavioural blocks: "
              f"{', '.join(sorted(args.blocks)) or 'none'}")
        print("band probes (GHz at vmid): " + ", ".join(f"{b}: {bands[b] / 1e9:.4f}" for b in sorted(bands)))
        print(f"preset: band {band}, vctrl {vctrl:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V, "
              f"free run {f_free / 1e9:.5f} GHz")
        print(f"trim: code {trim}, width {width * 1e12:.1f} ps against {width_target * 1e12:.1f} ps, "
              f"clks delay {clks_delay * 1e12:.1f} ps")
        print(f"lock point: ring phase {lock * 1e12:.2f} ps, from pump steps "
              f"{steps[0] * 1e3:.3f} and {steps[1] * 1e3:.3f} mV at {phases[0] * 1e12:.2f} "
              f"and {phases[1] * 1e12:.2f} ps")
        print(f"start: rstn released at {release * 1e9:.4f} ns, first divider edge "
              f"{first_div * 1e9:.4f} ns, first sampling edge {sample * 1e9:.4f} ns, "
              f"first reference edge {ref * 1e9:.4f} ns")
        w = loop.closed_loop(band, trim, vctrl, ref, release, args.steps, args.settle)
        result = figures(loop, w, ref - T_REF / 4)
    except (SpiceError, BenchError, measure.MeasureError) as err:
        print(f"loopbench: {err}", file=sys.stderr)
        return 1

    table = loop.workdir / "step_response.csv"
    np.savetxt(table, np.column_stack([result["clks"] * 1e9, result["phase"] * 1e12,
                                       result["vctrl"]]),
               fmt="%.6f", delimiter=",", header="time_ns,ring_phase_ps,vctrl_v", comments="")
    details = result["details"]
    print(f"window: {result['window'][0] * 1e9:.2f} to {result['window'][1] * 1e9:.2f} ns, "
          f"phase drift {details['drift'] * 1e12:.3f} ps, spread {details['spread'] * 1e12:.3f} ps, "
          f"helper pulses up {result['helper']['v(x1.upz)']} dn {result['helper']['v(x1.dnz)']}, "
          f"slip flag {'set' if result['slip'] else 'clear'}")
    print(f"step response: {table}")
    print(f"probe cpu: {sum(v for k, v in loop.cpu.items() if k != 'loop') / 60:.2f} min")
    if corner.name == "tt":
        plot(PLOT, w, result, f"{kind} loop, N = {args.n}, tt")
    print(f"locked = {result['locked']}")
    print(f"spur_dbc = {result['spur_dbc']:.2f}")
    print(f"dj_pp_ps = {result['dj_pp_ps']:.3f}")
    print(f"power_mw = {result['power_mw']:.3f}")
    print(f"cpu_minutes = {loop.cpu['loop'] / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
