import argparse
import csv
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/drisa.toml"
LIMITS = ROOT / "signoff" / "drisa.limits.toml"
BENCHES = ("ring", "model", "loop")
CORNERS = ("tt", "ss", "ff")
SCALE = 2.0
HEADER = ["row", "where", "value", "unit", "netlist"]
DOC = ROOT / "doc" / "wireload.md"
OUT = ROOT / "build" / "wireload" / "w2"


# why a row that misses at wscale 2 is not mended, by row
WHY_NOT = {
    "bandwidth": (
        "The bandwidth is not mended for wscale 2. The logic sets the trim target from the band that "
        "each N keeps, against a table of the band it keeps at tt (Control logic, Gain, delay and trim), "
        "so that the target "
        "follows the devices' speed, which the sampler's gain and the pump's gm follow too. The heavier "
        "wire loads slow the ring alone, so each N keeps a higher band, and the target rises without a "
        "rise in the gain it stands for. Taking the table from the wscale 2 ring would lower the wscale 1 "
        "figures by as much, and their least margin is already on the low side, at ss. The table is a "
        "constant of the RTL, to be taken again from the extracted layout once the ring is drawn."),
}


class WireloadError(RuntimeError):
    pass


@dataclass(frozen=True)
class Limit:
    name: str
    unit: str
    corners: tuple
    low: float = None
    high: float = None
    bench: str = ""

    def margin(self, value):
        """(distance, bar) to the nearest bar, the distance negative outside"""
        sides = []
        if self.low is not None:
            sides.append((value - self.low, self.low))
        if self.high is not None:
            sides.append((self.high - value, self.high))
        return min(sides, key=lambda side: side[0])

    def share(self, value):
        """margin as a share of its bar, None for a bar of zero"""
        distance, bar = self.margin(value)
        return distance / abs(bar) if bar else None

    def worst(self, values):
        if not values:
            raise WireloadError(f"{self.name} has no value")
        return min(values, key=lambda value: self.margin(value)[0])

    @property
    def text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"at least {self.low:g}{unit}"
        return f"at most {self.high:g}{unit}"


def limits(path=LIMITS, benches=BENCHES):
    """the binding rows of these benches, by name, in the file's order"""
    try:
        settings = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WireloadError(f"can't read the limits in {path}: {error}") from None
    every = tuple(corner["name"] for corner in settings.get("corner", []))
    if not every:
        raise WireloadError(f"{path} names no corner")
    found = {}
    for entry in settings.get("spec", []):
        bench = entry.get("figure", "").split(".")[0]
        if bench not in benches or entry.get("stretch"):
            continue
        if "min" not in entry and "max" not in entry:
            raise WireloadError(f"the row {entry.get('name')} of {path} is binding and has no limit")
        found[entry["name"]] = Limit(entry["name"], entry.get("unit", ""), tuple(entry.get("corners", every)),
                                     entry.get("min"), entry.get("max"), bench)
    if not found:
        raise WireloadError(f"{path} has no binding row of {', '.join(benches)}")
    return found


def read_values(path, scale, rows):
    """{(row, corner): [values]} of the named rows, from a values.csv of signoff at this wscale

    A line that can't be read fails the whole file, as a figure quietly dropped
    could be the worst one."""
    path = Path(path)
    if not path.is_file():
        raise WireloadError(f"{path} is missing")
    found, netlists = {}, set()
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise WireloadError(f"{path} does not start with the line {','.join(HEADER)}")
    for number, line in enumerate(lines[1:], 2):
        where = f"{path}, line {number}"
        if len(line) != len(HEADER):
            raise WireloadError(f"{where} has {len(line)} fields, not {len(HEADER)}: {','.join(line)}")
        name, place, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise WireloadError(f"{where}: {name} has the value {text!r}, not a number") from None
        if not math.isfinite(value):
            raise WireloadError(f"{where}: {name} is {text}")
        if name not in rows:
            continue
        corner, conditions = placed(place, where)
        if conditions.get("wscale", 1.0) != scale:
            raise WireloadError(f"{where} was run at wscale {conditions.get('wscale', 1.0):g}, not {scale:g}")
        if unit != rows[name].unit:
            raise WireloadError(f"{where}: {name} is in {unit!r}, and its limit in {rows[name].unit!r}")
        found.setdefault((name, corner), []).append(value)
        netlists.add(netlist)
    return found, netlists


def placed(text, where):
    """corner and conditions of a signoff 'where', such as 'tt wscale=2.0'"""
    words = text.split()
    if not words or words[0] not in CORNERS:
        raise WireloadError(f"{where}: {text!r} names no corner of {', '.join(CORNERS)}")
    conditions = {}
    for word in words[1:]:
        match = re.fullmatch(r"(\w+)=(\S+)", word)
        try:
            conditions[match[1]] = float(match[2])
        except (TypeError, ValueError):
            raise WireloadError(f"{where}: can't read the condition {word!r} in {text!r}") from None
    return words[0], conditions


@dataclass
class Line:
    """worst figures of a row at a corner, None where a scale gave none"""

    limit: Limit
    corner: str
    single: float = None
    double: float = None

    @property
    def change(self):
        return self.limit.margin(self.double)[0] - self.limit.margin(self.single)[0]


def compare(rows, single, double):
    """a Line for each row and corner of the limits"""
    lines = []
    for limit in rows.values():
        for corner in limit.corners:
            key = (limit.name, corner)
            worst = [limit.worst(values[key]) if values.get(key) else None for values in (single, double)]
            lines.append(Line(limit, corner, *worst))
    return lines


def missing(lines):
    """rows and corners without a figure, by scale"""
    gaps = {}
    for line in lines:
        for scale, value in ((1.0, line.single), (SCALE, line.double)):
            if value is None:
                gaps.setdefault(scale, []).append(line)
    return gaps


def stopped(spec, bench, corner):
    """last line of a bench run's log that is no comment, which is its error where it failed"""
    logs = sorted(Path(spec).glob(f"{bench}/{corner}*/command.log"))
    if len(logs) != 1:
        return "its log was not found"
    text = [line.strip() for line in logs[0].read_text(errors="replace").splitlines()
            if line.strip() and not line.startswith("#")]
    return f"its log ends with '{text[-1]}'" if text else "its log is empty or holds only comments"


def revision(tree=ROOT):
    """short commit of the tree, and whether git lists tracked files changed"""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tree, capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=tree,
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise WireloadError(f"git can't name the commit of {tree}: {error}") from None
    return head, [line[3:] for line in status.splitlines() if line.strip()]


def simulate(out, jobs, signoff="signoff", log=None):
    """signoff sim of the benches at every corner with doubled wire loads; returns the run's record"""
    out = Path(out)
    log = Path(log or out.with_suffix(".log"))
    command = [signoff, "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS), "--at", f"wscale={SCALE:g}",
               "--out", str(out), "-j", str(jobs)]
    head, changed = revision()
    start = time.monotonic()
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise WireloadError(f"{signoff} did not start: {error}") from None
    wall = time.monotonic() - start
    log.write_text(done.stdout + done.stderr)
    sys.stdout.write(done.stdout)
    after, changed_after = revision()
    record = dict(command=command, commit=head, changed=sorted(set(changed) | set(changed_after)),
                  commit_after=after, returncode=done.returncode, wall_minutes=round(wall / 60, 1), log=str(log))
    out.with_suffix(".json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def failures(text, returncode):
    """why a signoff sim's output shows a failed run; a missed row is no failure here"""
    # sim exits 1 when a row is missed, which is what this report is for
    faults = [] if returncode in (0, 1) else [f"exit code {returncode}"]
    faults += [line for line in text.splitlines() if re.match(r"row \S+, not measured", line)]
    faults += [line for line in text.splitlines() if re.search(r"\d+ of \d+ runs failed", line)]
    if "Not a sign-off." not in text:
        faults.append("no closing line")
    return faults


def figure(value, unit, sign=""):
    return f"{value:{sign}g} {unit}".strip()


def apart(unit):
    """unit of a difference of two figures"""
    return "dB" if unit == "dBc" else unit


def margin(limit, value):
    distance, _ = limit.margin(value)
    share = limit.share(value)
    text = figure(round(distance, 6), apart(limit.unit))
    return text + (f" ({100 * share:+.1f}%)" if share is not None else "")


def misses(lines, scale):
    attribute = "single" if scale == 1 else "double"
    missed = [line for line in lines if getattr(line, attribute) is not None
              and line.limit.margin(getattr(line, attribute))[0] < 0]
    if not missed:
        return f"Every row with a figure is met at wscale {scale:g}."
    parts = [f"{line.limit.name} at {line.corner} ({figure(getattr(line, attribute), line.limit.unit)} "
             f"against {line.limit.text})" for line in missed]
    return f"At wscale {scale:g} these rows miss the specification's limits: " + ", ".join(parts) + "."


def document(lines, single, double, netlists, reasons=None):
    """text of doc/wireload.md

    single and double describe the runs as (label, commit, place), and reasons
    says why a bench gave no figure, by (scale, bench, corner)."""
    reasons = reasons or {}
    first = (f"Written by drisa.wireload from {double[0]} at wscale {SCALE:g} ({double[1]}, {double[2]}) "
             f"and {single[0]} at wscale 1 ({single[1]}, {single[2]}).")
    partial = sorted({line.limit.name for line in lines if set(line.limit.corners) != set(CORNERS)})
    text = [first, "", "# Doubled wire loads", "",
            "No analog block is drawn on ASAP7, so doubled wire loads stand in for layout. Every stated wire load "
            "in the circuits and benches is a multiple of wscale (0.15 fF on a net inside a block, 1 fF between "
            "blocks and 3 fF on the spine output). The ring, model and loop benches were run with wscale = 2 at "
            f"the tt, ss and ff corners, on the {' and '.join(sorted(netlists))} netlists, and are set against "
            "the same benches at wscale = 1. The ring and loop benches' figures are from transistors, and the "
            "model bench's from the loop model fitted to its block benches at the same corner and wscale.", "",
            "The worst figure is the one with the least margin among a bench's values at that corner. The margin "
            "is the distance from the worst figure to the nearest limit of the specification, positive inside the "
            "limit, in the row's unit and as a share of that limit. The change is the margin at wscale 2 less the "
            "margin at wscale 1, so a negative change is margin lost."
            + (f" Rows that the specification bounds at fewer corners ({', '.join(partial)}) are shown at those "
               "corners alone." if partial else ""), "",
            "| Run | wscale | Commit | Values |", "|---|---|---|---|",
            f"| {single[0]} | 1 | {single[1]} | {single[2]} |",
            f"| {double[0]} | {SCALE:g} | {double[1]} | {double[2]} |", "",
            "| Row | Bench | Corner | Limit | Worst, wscale 1 | Margin | Worst, wscale 2 | Margin | Change |",
            "|---|---|---|---|---|---|---|---|---|"]
    for line in lines:
        limit, cells = line.limit, []
        for value in (line.single, line.double):
            cells += ["no figure", ""] if value is None else [figure(value, limit.unit), margin(limit, value)]
        both = None not in (line.single, line.double)
        cells.append(figure(round(line.change, 6), apart(limit.unit), "+") if both else "")
        text.append(f"| {limit.name} | {limit.bench} | {line.corner} | {limit.text} | " + " | ".join(cells) + " |")
    text += ["", misses(lines, SCALE), "", misses(lines, 1)]
    for name in sorted({line.limit.name for line in lines if line.double is not None
                        and line.limit.margin(line.double)[0] < 0}):
        text += ["", WHY_NOT.get(name, f"No reason is recorded yet why {name} is not mended for wscale 2.")]
    for scale, gaps in sorted(missing(lines).items(), reverse=True):
        runs = {}
        for line in gaps:
            runs.setdefault((line.limit.bench, line.corner), []).append(line.limit.name)
        for (bench, corner), names in runs.items():
            reason = reasons.get((scale, bench, corner), "no reason was found")
            text += ["", f"At wscale {scale:g} the {bench} bench gave no figure at {corner} for "
                         f"{', '.join(names)}, and {reason}."]
    return "\n".join(text) + "\n"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drisa.wireload",
                                     description="margins of the binding rows with every wire load doubled")
    parser.add_argument("--reference", required=True, type=Path,
                        help="spec folder of a signoff run at wscale 1, holding values.csv")
    parser.add_argument("--reference-commit", required=True, help="commit that the reference run was made on")
    parser.add_argument("--reference-run", default="signoff run (CI)", help="what the reference run was")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the wscale 2 run, emptied by signoff")
    # the loop bench and the model's noise estimate each run two ngspice at once,
    # so one bench at a time keeps to two
    parser.add_argument("-j", "--jobs", type=int, default=1, help="bench runs at once")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--reuse", action="store_true", help="read the last wscale 2 run in --out, run nothing")
    parser.add_argument("--doc", type=Path, default=DOC)
    args = parser.parse_args(argv)
    out = args.out.resolve()

    try:
        if not re.fullmatch(r"[0-9a-f]{7,40}", args.reference_commit):
            raise WireloadError(f"--reference-commit takes a commit, not {args.reference_commit!r}")
        rows = limits()
        single, single_netlists = read_values(args.reference / "values.csv", 1.0, rows)
        if args.reuse:
            try:
                record = json.loads(out.with_suffix(".json").read_text())
                printed = Path(record["log"]).read_text()
            except (OSError, ValueError, KeyError) as error:
                raise WireloadError(f"no record of a run in {out}: {error}") from None
        else:
            record = simulate(out, args.jobs, args.signoff)
            printed = Path(record["log"]).read_text()
        double, double_netlists = read_values(out / "spec" / "values.csv", SCALE, rows)
    except WireloadError as error:
        print(f"wireload: {error}", file=sys.stderr)
        return 1

    # a partial report is still written, with every gap named, and the exit code says it failed
    lines = compare(rows, single, double)
    gaps = missing(lines)
    folders = {1.0: args.reference, SCALE: out / "spec"}
    reasons = {(scale, line.limit.bench, line.corner): stopped(folders[scale], line.limit.bench, line.corner)
               for scale, some in gaps.items() for line in some}
    commit = record["commit"] + " with uncommitted changes" * bool(record["changed"])
    if record["commit_after"] != record["commit"]:
        commit += f", {record['commit_after']} by its end"
    if record["changed"]:
        print(f"wireload: tracked files changed in the tree: {', '.join(record['changed'])}")
    text = document(lines, (args.reference_run, args.reference_commit, shown(args.reference / "values.csv")),
                    ("signoff sim", commit, shown(out / "spec" / "values.csv")),
                    single_netlists | double_netlists, reasons)
    args.doc.write_text(text)
    for log in sorted(out.glob("spec/*/*/command.log")):
        for cpu in [line for line in log.read_text(errors="replace").splitlines() if "cpu" in line.lower()]:
            print(f"{log.parent.parent.name} {log.parent.name}: {cpu}")
    print(f"wireload: wrote {shown(args.doc)} from a run of {record['wall_minutes']} minutes")
    print(misses(lines, SCALE))

    faults = failures(printed, record["returncode"])
    for scale, some in sorted(gaps.items()):
        faults.append(f"no figure at wscale {scale:g} for " + ", ".join(f"{line.limit.name} at {line.corner}" for line in some))
    if faults:
        print(f"wireload: the report is incomplete: {'; '.join(faults)}; see {record['log']}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
