import argparse
import ast
import json
import operator
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from drisa import loopbench, measure, model, ringbench
from drisa.loopbench import F_REF, TAIL, TEN, cycle_phase, loop_figures
from drisa.spice import Corner, SpiceError, kit_cells

ROOT = Path(__file__).resolve().parents[1]
N = 24
TOP = "drisa"
SIGMA_TWO_FINS = 12e-3
FIRST_CYCLE_HZ = 1e6
RESULT = "result.json"
FIGURES = ("overlap_pct", "spur_dbc", "dj_pp_ps")


class MismatchError(RuntimeError):
    pass


# netlist

def definitions(text):
    """subcircuits of a netlist as {lower-case name: (header words, body lines)} in file
    order, continuation lines joined, and the lines outside every subcircuit"""
    subckts, outside, current = {}, [], None
    for number, line in enumerate(re.sub(r"\n\+", " ", text).splitlines(), 1):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise MismatchError(f"line {number}: garbled or nested .subckt: {line!r}")
            current = (words, [])
        elif head == ".ends":
            if current is None:
                raise MismatchError(f"line {number}: .ends outside a subcircuit")
            name = current[0][1].lower()
            if name in subckts:
                raise MismatchError(f"subcircuit {current[0][1]} is defined twice")
            subckts[name] = current
            current = None
        elif current is not None:
            current[1].append(line)
        else:
            outside.append(line)
    if current is not None:
        raise MismatchError(f"subcircuit {current[0][1]} has no .ends")
    return subckts, outside


def split_comment(line):
    """a netlist line as its code and its inline comment (from a $ after a blank)"""
    found = re.search(r"\s\$", line)
    return (line, "") if not found else (line[:found.start()], line[found.start():])


def assignments(words):
    """name=value words as {lower-case name: value}; a lone = is garbled"""
    out = {}
    for word in words:
        if "=" not in word:
            continue
        name, _, value = word.partition("=")
        if not name or not value:
            raise MismatchError(f"garbled parameter {word!r}")
        out[name.lower()] = value
    return out


def positional(words):
    return [w for w in words if "=" not in w and w.lower() != "params:"]


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, scope):
    """a parameter value (a number, or {expression} of numbers and names in scope)"""
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in scope:
            return scope[node.id.lower()]()
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise MismatchError(f"cannot evaluate {text!r}")

    try:
        return value(ast.parse(expression, mode="eval").body)
    except (SyntaxError, ZeroDivisionError, RecursionError):
        raise MismatchError(f"cannot evaluate {text!r}") from None


def bound(text, scope):
    """a parameter to be evaluated in scope when a device asks for it"""
    return lambda: evaluate(text, scope)


def sigma(nfin):
    """threshold offset sigma of a device of nfin fins, in volts"""
    if not np.isfinite(nfin) or nfin <= 0 or nfin != round(nfin):
        raise MismatchError(f"nfin {nfin} is not a whole number of fins")
    return SIGMA_TWO_FINS * np.sqrt(2 / nfin)


def is_device(words):
    return bool(words) and words[0][0] in "Nn"


def is_instance(words):
    return bool(words) and words[0][0] in "Xx"


class Design:
    """a netlist made flat in name only: every subcircuit holding devices gets its own
    copy at each place it is instantiated, so that a device line written in a copy is
    one transistor, while node names stay those of the hierarchy"""

    def __init__(self, text, top=TOP):
        self.subckts, self.outside = definitions(text)
        if top.lower() not in self.subckts:
            raise MismatchError(f"no subcircuit {top} in the netlist")
        loose = [line for line in self.outside if is_device(split_comment(line)[0].split())]
        if loose:
            raise MismatchError(f"device outside every subcircuit: {loose[0]!r}")
        self.holds = {}
        used = set()
        for words, body in self.subckts.values():
            for line in body:
                code = split_comment(line)[0].split()
                if is_instance(code):
                    used.add(self.child(code).lower())
        roots = [top.lower()] + [name for name in self.subckts
                                 if name not in used and name != top.lower()]
        self.copies = {}
        self.devices = []
        for name in roots:
            self.copy(name, {})

    def child(self, words):
        names = positional(words)
        if len(names) < 2:
            raise MismatchError(f"garbled instance line: {' '.join(words)}")
        name = names[-1]
        if name.lower() not in self.subckts:
            raise MismatchError(f"instance {names[0]} names no known subcircuit {name}")
        return name

    def holds_devices(self, name, path=()):
        if name in path:
            raise MismatchError(f"subcircuit {name} instantiates itself")
        if name not in self.holds:
            found = False
            for line in self.subckts[name][1]:
                code = split_comment(line)[0].split()
                if is_device(code):
                    found = True
                elif is_instance(code):
                    found |= self.holds_devices(self.child(code).lower(), path + (name,))
            self.holds[name] = found
        return self.holds[name]

    def copy(self, name, given):
        """the copy of subcircuit name for one instance, with the instance's parameters
        given as {name: callable}; returns the copy's name"""
        words, body = self.subckts[name]
        own = words[1]
        if own.lower() in self.copies:
            count = 2
            taken = self.copies.keys() | self.subckts.keys()
            while f"{own}_{count}".lower() in taken:
                count += 1
            own = f"{own}_{count}"
        self.copies[own.lower()] = None
        scope = {}
        for key, value in assignments(words[2:]).items():
            scope[key] = bound(value, scope)
        scope.update(given)
        lines, names = [], set()
        for line in body:
            code, comment = split_comment(line)
            tokens = code.split()
            if is_instance(tokens) and self.holds_devices(self.child(tokens).lower()):
                child = self.child(tokens)
                params = {k: bound(v, scope) for k, v in assignments(tokens[1:]).items()}
                renamed = self.copy(child.lower(), params)
                index = max(k for k, w in enumerate(tokens) if w == child)
                tokens[index] = renamed
                line = " ".join(tokens) + comment
            elif is_device(tokens):
                if tokens[0].lower() in names:
                    raise MismatchError(f"device {tokens[0]} appears twice in {words[1]}")
                names.add(tokens[0].lower())
                self.devices.append((own, tokens[0], device_fins(tokens, scope), len(lines)))
            lines.append(line)
        self.copies[own.lower()] = ([".subckt", own] + words[2:], lines)
        return own

    def text(self, offsets=None):
        """the netlist with every copy, and delvtrand written on each device in offsets,
        by (copy, device) in volts"""
        offsets = offsets or {}
        edits = {}
        for own, device, _, index in self.devices:
            if (own, device) in offsets:
                edits.setdefault(own.lower(), {})[index] = offsets[(own, device)]
        out = list(self.outside)
        # subcircuits without devices stay as they are, shared by every instance
        for key, (words, body) in self.subckts.items():
            if key not in self.copies:
                out += [" ".join(words), *body, f".ends {words[1]}"]
        for key, (words, body) in self.copies.items():
            lines = list(body)
            for index, volts in edits.get(key, {}).items():
                code, comment = split_comment(lines[index])
                lines[index] = f"{code.rstrip()} delvtrand={volts:.6e}{comment}"
            out += [" ".join(words), *lines, f".ends {words[1]}"]
        return "\n".join(out) + "\n"

    def draw(self, seed):
        """threshold offsets of every device from default_rng(seed), drawn in order of copy
        and device name, as {(copy, device): volts} and the unit draws"""
        order = sorted(self.devices, key=lambda d: (d[0].lower(), d[1].lower()))
        units = np.random.default_rng(seed).standard_normal(len(order))
        offsets = {(own, device): float(unit * sigma(fins))
                   for (own, device, fins, _), unit in zip(order, units)}
        return offsets, units


def device_fins(tokens, scope):
    """nfin of a device line: name, drain, gate, source, bulk, model and parameters"""
    names = positional(tokens)
    params = assignments(tokens[1:])
    if len(names) != 6:
        raise MismatchError(f"garbled device line: {' '.join(tokens)}")
    if "delvtrand" in params:
        raise MismatchError(f"device {tokens[0]} already carries delvtrand")
    if "nfin" not in params:
        raise MismatchError(f"device {tokens[0]} has no nfin")
    fins = evaluate(params["nfin"], scope)
    sigma(fins)
    return fins


def source_netlist(corner):
    """the cells the bench simulates with the top level: signoff's netlist, or by hand the
    blocks and the kit cells converted as signoff converts them"""
    if corner.netlist:
        cells = Path(corner.netlist).read_text()
    else:
        cells = "".join((loopbench.CIRCUITS / f"{b}.sp").read_text() for b in loopbench.BLOCKS)
        cells += kit_cells(loopbench.KIT)
    return cells + "\n" + loopbench.TOP.read_text()


# figures

def cycle_frequency(falls, start, stop):
    """mean ring frequency from start to stop, from the crossings around them"""
    falls = np.asarray(falls, dtype=float)
    if not stop > start:
        raise MismatchError(f"the cycle ends at {stop} s, not after its start at {start} s")
    if falls.size < 2 or falls[0] > start or falls[-1] < stop:
        raise MismatchError("the ring's crossings do not cover the measured cycle")
    cycles = cycle_phase(np.array([start, stop]), falls)
    return float((cycles[1] - cycles[0]) / (stop - start))


def check_first_cycle(seed, hz, target=N * F_REF, bound=FIRST_CYCLE_HZ):
    off = hz - target
    if not np.isfinite(off) or abs(off) >= bound:
        raise MismatchError(f"seed {seed}: the first reference cycle runs {off / 1e6:+.3f} MHz "
                            f"off {target / 1e9:g} GHz, {bound / 1e6:g} MHz or more, so the "
                            "ten cycles did not start in lock")


RING_NUMBERS = ("seed", "devices", "unit_rms", "largest_mv", "overlap_pct", "overlap_band",
                "ring_minutes", "cpu_minutes")
LOOP_NUMBERS = ("spur_dbc", "dj_pp_ps", "band", "band_ghz", "v_lock", "trim", "width_ps",
                "wanted_ps", "vbn", "lock_phase_ps", "preroll_ghz", "first_phase_ps",
                "first_cycle_hz", "div_lead_ps", "helper_pulses", "slip_flags", "probe_minutes",
                "preroll_minutes", "ten_minutes")


def read_result(path):
    """a seed's figures as its run wrote them"""
    path = Path(path)
    if not path.exists():
        raise MismatchError(f"{path}: no result written")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise MismatchError(f"{path}: garbled result ({err})") from None
    if not isinstance(result, dict):
        raise MismatchError(f"{path}: garbled result")
    ring_only = result.get("ring_only", False)
    if not isinstance(ring_only, bool):
        raise MismatchError(f"{path}: ring_only is not true or false: {ring_only!r}")
    numbers = RING_NUMBERS + (() if ring_only else LOOP_NUMBERS)
    lists = ("retried",) + (() if ring_only else ("counts",))
    missing = [name for name in numbers + lists if name not in result]
    if missing:
        raise MismatchError(f"{path}: result lacks {', '.join(missing)}")
    for name in numbers:
        value = result[name]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not np.isfinite(value):
            raise MismatchError(f"{path}: {name} is not a number: {value!r}")
    for name in lists:
        if not isinstance(result[name], list):
            raise MismatchError(f"{path}: {name} is not a list: {result[name]!r}")
    return result


# runs

class Loop(loopbench.Bench):
    """the loop bench's decks on a seed's netlist, which holds the top level too"""

    def top_text(self):
        found = re.search(r"^\.subckt\s+drisa\s.*?^\.ends\s+drisa\b[^\n]*\n", self.cells,
                          flags=re.M | re.S | re.I)
        if not found:
            raise MismatchError("the seed's netlist holds no top level")
        return found.group(0)

    def top_deck(self, title, **options):
        text = super().top_deck(title, **options)
        if options.get("kind") != "full":
            return text
        include = f".include {loopbench.TOP}\n"
        if text.count(include) != 1:
            raise MismatchError(f"the {title} deck does not include the top level once")
        return text.replace(include, "")


def ring_overlap(corner):
    """every band at vlo, vmid and vhi on the ring bench's lean deck, from its warm start"""
    rb = ringbench
    bench = rb.Bench(corner, 1)
    seed = rb.Point(rb.SEED_BAND, "vctrl", rb.VMID, bench.guess(rb.SEED_BAND, rb.VMID), rb.WIDE,
                    rb.SEED_SETTLE, guide=True, cold=True)
    bench.sweep([[seed]], levels=list(rb.SWEEP))
    bottom = rb.Point(0, "vctrl", rb.VMID, bench.guess(0, rb.VMID), rb.WIDE, guide=True)
    bench.sweep([[bottom]])
    low, high = bench.guides[bottom.key()]["ghz"], bench.guides[seed.key()]["ghz"]
    bank = [bench.point(b, "vctrl", rb.VMID, low * (high / low) ** (b / (rb.BANDS - 1)))
            for b in range(rb.BANDS)]
    bench.sweep([bank])
    mid = {b: bench.ghz(b, "vctrl", rb.VMID) for b in range(rb.BANDS)}
    ends = [bench.point(b, "vctrl", v, mid[b] * (1 + rb.SLOPE * (v - rb.VMID)))
            for b in range(rb.BANDS) for v in (rb.VLO, rb.VHI)]
    bench.sweep([ends])
    table = rb.tuning_table({(b, round(v, 3)): bench.ghz(b, "vctrl", v)
                             for b in range(rb.BANDS) for v in rb.SWEEP})
    return table, bench.retried


def ten_cycles(b, point):
    """the top level in transistors started in lock from the lean ring's warm state, a
    pre-roll that finds the ring's phase and the divider's first edge, then ten reference
    cycles with the divider released into the dead zone and the slip flag cleared; the
    first sampling edge lands at the seed's lock phase from its held and pump probes"""
    run = loopbench.from_lock(b, point, "lock", "ten", point["linear"].phase, TEN)
    w, first = run["wave"], run["first"]
    falls, clks, theta = loop_figures(b, w, first)
    if clks.size != TEN + 1:
        raise MismatchError(f"the ten-cycle run gave {clks.size} clks edges, expected {TEN + 1}")
    t = w["time"]
    edges = measure.crossings(t, w["v(out)"], b.vdd / 2, "rise")
    edges = edges[(edges >= clks[-(TAIL + 1)]) & (edges <= clks[-1])]
    counts = loopbench.lock_counts(b, w, run["release"], run["clear"])
    pre = run["pre"]
    return dict(preroll_hz=1 / pre["period"], moved=pre["moved"], first_phase=float(theta[0]),
                first_cycle_hz=cycle_frequency(falls, clks[0], clks[1]),
                counts=measure.cycles_between(falls, clks).tolist(), div_lead=run["div_lead"],
                helper=counts["upz"] + counts["dnz"], slips=counts["slip"],
                spur=measure.spur_dbc(edges, F_REF), dj=measure.dj_pp(edges))


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime


def corner_at(base, netlist, workdir):
    return Corner(base.name, process=base.process, vdd=base.vdd, temp=base.temp,
                  rscale=base.rscale, cscale=base.cscale, wscale=base.wscale, header=base.header,
                  netlist=netlist, workdir=workdir)


def run_seed(seed, base, folder, ring_only=False):
    """one seed in its own run folder: its netlist, the ring's overlap, the lock point and
    ten cycles, written to the folder's result file; the same draw with ring_only stops
    after the overlap"""
    cpu = cpu_seconds()
    folder = Path(folder).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    design = Design(source_netlist(base))
    offsets, units = design.draw(seed)
    netlist = folder / "netlist.sp"
    netlist.write_text(design.text(offsets))

    table, retried = ring_overlap(corner_at(base, netlist, folder / "ring"))
    overlap, pair = ringbench.least_overlap(table)
    ring_cpu = cpu_seconds() - cpu
    result = dict(seed=seed, ring_only=ring_only, devices=len(offsets),
                  unit_rms=float(np.sqrt(np.mean(units ** 2))),
                  largest_mv=1e3 * max(abs(v) for v in offsets.values()),
                  overlap_pct=overlap, overlap_band=pair, retried=retried,
                  ring_minutes=ring_cpu / 60)
    if ring_only:
        result["cpu_minutes"] = (cpu_seconds() - cpu) / 60
        (folder / RESULT).write_text(json.dumps(result, indent=1) + "\n")
        return result
    b = Loop(corner_at(base, netlist, folder / "loop"), N, workers=1)
    point = loopbench.probes(b)
    ten = ten_cycles(b, point)
    probe_cpu = sum(value for title, value in b.cpu.items()
                    if title not in ("preroll", "preroll2", "ten"))
    result.update(band=point["band"],
                  band_ghz=point["known"][point["band"]] / 1e9, v_lock=point["v_lock"],
                  trim=point["trim"], width_ps=point["width"] * 1e12,
                  wanted_ps=point["width_wanted"] * 1e12,
                  lock_phase_ps=point["linear"].phase * 1e12,
                  vbn=point["lock"]["vbn"],
                  preroll_ghz=ten["preroll_hz"] / 1e9, first_phase_ps=ten["first_phase"] * 1e12,
                  first_cycle_hz=ten["first_cycle_hz"], counts=ten["counts"],
                  div_lead_ps=ten["div_lead"] * 1e12, helper_pulses=ten["helper"],
                  preroll_moved=ten["moved"],
                  slip_flags=ten["slips"],
                  spur_dbc=ten["spur"], dj_pp_ps=ten["dj"] * 1e12, probe_minutes=probe_cpu / 60,
                  preroll_minutes=(b.cpu["preroll"] + b.cpu.get("preroll2", 0.0)) / 60,
                  ten_minutes=b.cpu["ten"] / 60,
                  cpu_minutes=(cpu_seconds() - cpu) / 60,
                  run_minutes={title: value / 60 for title, value in b.cpu.items()})
    (folder / RESULT).write_text(json.dumps(result, indent=1) + "\n")
    return result


def seed_process(seed, workdir, ring_only=False, resume=False):
    """a seed in a python process of its own, so that its CPU time is its own; with resume
    a seed whose whole result is already in the run folder is read and not run again"""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    done = workdir / f"seed{seed}" / RESULT
    if resume and done.exists():
        result = read_result(done)
        if result.get("ring_only", False) == ring_only:
            return result
    log = workdir / f"seed{seed}.log"
    with open(log, "w") as out:
        status = subprocess.run([sys.executable, "-m", "drisa.mismatchbench", "--seed", str(seed),
                                 "--workdir", str(workdir)] + ["--ring-only"] * ring_only,
                                cwd=ROOT, stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        lines = log.read_text(errors="replace").strip().splitlines()
        raise MismatchError(f"seed {seed} failed: {lines[-1] if lines else f'exit code {status}'}"
                            f"; see {log}")
    return read_result(workdir / f"seed{seed}" / RESULT)


def report(results):
    failures = []
    for r in results:
        seed = f"# seed {r['seed']}:"
        print(f"{seed} sigma {SIGMA_TWO_FINS * 1e3:g} mV x sqrt(2 / nfin) on {r['devices']} "
              f"devices, unit draws {r['unit_rms']:.3f} rms, largest offset "
              f"{r['largest_mv']:.1f} mV; least overlap above band {r['overlap_band']}")
        for retried in r["retried"]:
            print(f"{seed} ring point rerun in a wide window or with a longer start-up: {retried}")
        if r.get("ring_only", False):
            print(f"{seed} {r['cpu_minutes']:.2f} CPU minutes, ring only; its spur and jitter "
                  "were not run here")
            print(f"overlap_pct = {r['overlap_pct']:.2f}")
            continue
        print(f"{seed} band {r['band']} at {r['band_ghz']:.4f} GHz at vmid, lock voltage "
              f"{r['v_lock']:.4f} V, vbn {r['vbn'] * 1e3:.1f} mV, trim {r['trim']} for a pulse of "
              f"{r['width_ps']:.1f} ps against {r['wanted_ps']:.1f} ps wanted, lock phase "
              f"{r['lock_phase_ps']:.2f} ps from the model")
        moved = " after its start moved to the ring's lock voltage" if r.get("preroll_moved") else ""
        print(f"{seed} ring {r['preroll_ghz']:.4f} GHz in the pre-roll{moved}, first sampling edge "
              f"{r['first_phase_ps']:.2f} ps after the falling crossing, first cycle "
              f"{r['first_cycle_hz'] / 1e9:.6f} GHz, ring cycles a reference cycle {r['counts']}, "
              f"divider's first edge {loopbench.edge_side(r['div_lead_ps'] * 1e-12)} it, helper "
              f"pulses through the dead zone {r['helper_pulses']}")
        print(f"{seed} {r['cpu_minutes']:.2f} CPU minutes: ring {r['ring_minutes']:.2f}, probes "
              f"{r['probe_minutes']:.2f}, pre-roll {r['preroll_minutes']:.2f}, ten cycles "
              f"{r['ten_minutes']:.2f}")
        try:
            check_first_cycle(r["seed"], r["first_cycle_hz"])
        except MismatchError as err:
            failures.append(str(err))
            continue
        print(f"overlap_pct = {r['overlap_pct']:.2f}")
        print(f"spur_dbc = {r['spur_dbc']:.2f}")
        print(f"dj_pp_ps = {r['dj_pp_ps']:.3f}")
        print(f"slip_flags = {r['slip_flags']}")
        print(f"cpu_minutes = {r['cpu_minutes']:.2f}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drisa.mismatchbench",
                                     description="threshold mismatch at tt over fixed seeds")
    parser.add_argument("--seeds", type=int, default=4, help="seeds 1 to this")
    parser.add_argument("--workers", type=int, default=2, help="seeds run at once, 1 to 4")
    parser.add_argument("--workdir", help="run folder when run by hand")
    parser.add_argument("--ring-only", action="store_true",
                        help="each seed's overlap alone, without its lock point and ten cycles")
    parser.add_argument("--resume", action="store_true",
                        help="read the seeds whose result the run folder already holds")
    parser.add_argument("--seed", type=int, help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if args.seeds < 1 or not 1 <= args.workers <= 4:
        parser.error("need one seed or more and 1 to 4 workers")

    base = Corner.from_env(default_workdir=args.workdir or ROOT / "build" / "mismatch" / "tt")
    workdir = Path(args.workdir or base.workdir).resolve()
    if base.name != "tt":
        print(f"# mismatch is drawn at tt only, so nothing runs at {base.name}")
        return 0
    if base.header is None:
        base = Corner("tt", workdir=workdir, **loopbench.CORNERS["tt"])

    if args.seed is not None:
        try:
            run_seed(args.seed, base, workdir / f"seed{args.seed}", args.ring_only)
        except (SpiceError, MismatchError, loopbench.BenchError, ringbench.BenchError,
                measure.MeasureError, model.ModelError) as err:
            print(f"mismatchbench: seed {args.seed}: {err}", file=sys.stderr)
            return 1
        return 0

    start, cpu = time.monotonic(), cpu_seconds()
    seeds = list(range(1, args.seeds + 1))
    errors = []
    with ThreadPoolExecutor(args.workers) as pool:
        futures = [pool.submit(seed_process, seed, workdir, args.ring_only, args.resume)
                   for seed in seeds]
        results = []
        for future in futures:
            try:
                results.append(future.result())
            except MismatchError as err:
                errors.append(str(err))
    print("# delvtrand on every transistor from numpy's default_rng(seed), drawn in order of "
          f"subcircuit copy and device name, sigma = {SIGMA_TWO_FINS * 1e3:g} mV x sqrt(2 / nfin)")
    print(f"# seeds {seeds[0]} to {seeds[-1]} at tt, N = {N}, {args.workers} at a time; every "
          "figure from the schematic")
    if args.ring_only:
        print("# the ring's overlap alone: the lock point and ten cycles of the whole top level "
              "take about 14 CPU minutes a seed, which the CI budget cannot hold, so spur_dbc "
              "and dj_pp_ps come from make mismatch")
    errors += report(results)
    print(f"# bench {time.monotonic() - start:.0f} s, {(cpu_seconds() - cpu) / 60:.2f} CPU minutes")
    for error in errors:
        print(f"mismatchbench: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
