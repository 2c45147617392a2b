import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
# the specification's on-chip variation, applied to every delay at both corners
DERATE = 0.05
OPENROAD = "openroad"
# the flow's own limit is its steps' time-outs; these only stop a hung tool
FLOW_TIMEOUT = 3 * 3600
TIMING_TIMEOUT = 600
TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
# the platform's slow and fast NLDM lists for the flow's threshold voltage
FLOW_VARIABLES = ("WC_NLDM_LIB_FILES", "BC_NLDM_LIB_FILES", "RESULTS_DIR", "LOG_DIR")

# slow and fast Liberty in one session, the routed layout's extracted parasitics
CORNER_TIMING = """\
define_corners {corners}
foreach f $::env(DRISA_SLOW_LIBS) {{ read_liberty -corner slow $f }}
foreach f $::env(DRISA_FAST_LIBS) {{ read_liberty -corner fast $f }}
read_db $::env(DRISA_RESULTS)/6_final.odb
read_sdc $::env(DRISA_RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(DRISA_RESULTS)/6_final.spef
set_timing_derate -early {early}
set_timing_derate -late {late}
with_output_to_variable units {{ report_units }}
set out [open units.rpt w]
puts $out $units
close $out
foreach corner {{{corners}}} {{
  report_checks -path_delay max -scenes $corner -format slack_only > ${{corner}}_setup.rpt
  report_checks -path_delay min -scenes $corner -format slack_only > ${{corner}}_hold.rpt
}}
"""


class FlowBenchError(RuntimeError):
    pass


def _tail(path, lines=20):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return f"({path} not written)"


def _read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowBenchError(f"no {what}: {error}") from None


def time_unit_ns(text):
    """nanoseconds in OpenSTA's time unit, from report_units"""
    found = re.findall(r"^\s*time\s+1([a-z]+)\s*$", text, re.MULTILINE)
    if len(found) != 1 or found[0] not in TIME_UNITS:
        raise FlowBenchError(f"report_units gives no time unit: {text.strip()[:200]!r}")
    return TIME_UNITS[found[0]]


def worst_slack_ns(text, unit_ns):
    """worst slack over the path groups of a report_checks -format slack_only report, in ns;
    the clock clks must be among them"""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or set(lines[1]) != {"-"}:
        raise FlowBenchError(f"not a slack report: {text.strip()[:200]!r}")
    groups = {}
    for line in lines[2:]:
        fields = line.split()
        if len(fields) != 2 or fields[0] in groups:
            raise FlowBenchError(f"unparsed slack line {line!r}")
        try:
            groups[fields[0]] = float(fields[1])
        except ValueError:
            raise FlowBenchError(f"unparsed slack line {line!r}") from None
    if "clks" not in groups:
        raise FlowBenchError(f"no path of the clock clks in the slack report: {sorted(groups)}")
    return min(groups.values()) * unit_ns


def metric(path, key, kind):
    """one figure of the flow's metrics file (logs/*.json), which must be a kind"""
    try:
        data = json.loads(_read(path, f"metrics file {Path(path).name}"))
    except json.JSONDecodeError as error:
        raise FlowBenchError(f"{Path(path).name} is not JSON: {error}") from None
    value = data.get(key) if isinstance(data, dict) else None
    if kind is int:
        good = isinstance(value, int) and not isinstance(value, bool) and value >= 0
    else:
        good = isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0
    if not good:
        raise FlowBenchError(f"{Path(path).name} gives no {key} ({value!r})")
    return value


def flow_variables(text):
    """the flow's variables from its print-NAME targets"""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in FLOW_VARIABLES:
            found[name] = value.split()
    missing = [name for name in FLOW_VARIABLES if not found.get(name)]
    if missing:
        raise FlowBenchError(f"the flow gives no {', '.join(missing)}")
    return found


def figures(work):
    """setup and hold slack (ns) at each corner, DRC errors after detailed routing and core area"""
    work = Path(work)
    unit = time_unit_ns(_read(work / "units.rpt", "units report"))
    result = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            report = work / f"{corner}_{check}.rpt"
            try:
                slack = worst_slack_ns(_read(report, f"{check} report at {corner}"), unit)
            except FlowBenchError as error:
                raise FlowBenchError(f"{report.name}: {error}") from None
            result[f"{check}_slack_ns", corner] = slack
    variables = flow_variables(_read(work / "variables.txt", "flow variables"))
    logs = Path(variables["LOG_DIR"][0])
    result["drc_errors"] = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors", int)
    result["core_area_um2"] = metric(logs / "6_report.json", "finish__design__core__area", float)
    return result


def _run(command, log, timeout, what, env=None, cwd=None):
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, timeout=timeout,
                                  env=env, cwd=cwd)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise FlowBenchError(f"{what} did not run: {error}") from None
    if done.returncode != 0:
        raise FlowBenchError(f"{what} failed (exit {done.returncode}):\n{_tail(log)}")


def run(work):
    """the stock flow into work, then the corner timing of its routed result"""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    # the flow's make would keep results that a changed config.mk does not date
    shutil.rmtree(work / "orfs", ignore_errors=True)
    for stale in [*work.glob("*.rpt"), work / "variables.txt"]:
        stale.unlink(missing_ok=True)
    _run([str(FLOW), str(work / "orfs"), "finish"], work / "flow.log", FLOW_TIMEOUT, "the flow")
    return timing(work)


def timing(work):
    """the corner timing of the routed result in work/orfs, and the figures"""
    work = Path(work).resolve()
    _run([str(FLOW), str(work / "orfs")] + [f"print-{name}" for name in FLOW_VARIABLES],
         work / "variables.txt", 60, "the flow's variables")
    variables = flow_variables((work / "variables.txt").read_text())
    script = work / "corners.tcl"
    script.write_text(CORNER_TIMING.format(corners=" ".join(CORNERS), early=f"{1 - DERATE:.2f}",
                                           late=f"{1 + DERATE:.2f}"))
    env = dict(os.environ, DRISA_RESULTS=variables["RESULTS_DIR"][0],
               DRISA_SLOW_LIBS=" ".join(variables["WC_NLDM_LIB_FILES"]),
               DRISA_FAST_LIBS=" ".join(variables["BC_NLDM_LIB_FILES"]))
    _run([OPENROAD, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
         work / "corners.log", TIMING_TIMEOUT, "the corner timing", env=env, cwd=work)
    return figures(work)


def main(argv=None):
    parser = argparse.ArgumentParser(description="stock OpenROAD flow of drisa_ctrl and its corner timing")
    parser.add_argument("--workdir", type=Path, default=None,
                        help="run folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--timing", action="store_true",
                        help="time the routed result of a finished flow in workdir, without running it")
    args = parser.parse_args(argv)
    work = args.workdir or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))

    started = time.time()
    try:
        result = timing(work) if args.timing else run(work)
    except FlowBenchError as error:
        print(f"flowbench: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        print(f"# {corner} corner, derate {DERATE:.0%}")
        print(f"setup_slack_ns = {result['setup_slack_ns', corner]:.4f}")
        print(f"hold_slack_ns = {result['hold_slack_ns', corner]:.4f}")
    print(f"drc_errors = {result['drc_errors']}")
    print(f"core_area_um2 = {result['core_area_um2']:.2f}")
    children = os.times()
    print(f"cpu_minutes = {(children.children_user + children.children_system) / 60:.1f}")
    print(f"# wall time {(time.time() - started) / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
