import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from drisa import model, plant
from drisa.loopbench import trim_target

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "drisa_ctrl.sv"
BENCH = ROOT / "tests" / "logic"
RESET_BENCH = BENCH / "reset_tb.sv"
BUILD = ROOT / "build" / "logic"
PLANT_TT = ROOT / "tests" / "cases" / "plant_tt.json"
TOP = "drisa_ctrl"
MODULE = "ctrl_bench"
SEED = 20261220
IVERILOG = "iverilog"
VVP = "vvp"
# a cold start that has not locked by then has failed, whatever the logic still tries
COLD_START_CYCLES = 2000
SIMULATION_TIMEOUT = 600


class LogicBenchError(RuntimeError):
    pass


def _tail(path, lines=20):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return f"({path} not written)"


def build(workdir, rtl=RTL):
    """compile drisa_ctrl for cocotb on Icarus into workdir/sim; returns the runner"""
    from cocotb_tools.runner import get_runner
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    log = workdir / "build.log"
    runner = get_runner("icarus")
    try:
        runner.build(sources=[rtl], hdl_toplevel=TOP, build_dir=workdir / "sim",
                     timescale=("1ns", "1ps"), always=True, log_file=log)
    # the runner exits when the simulator ends abnormally
    except (Exception, SystemExit) as error:
        raise LogicBenchError(f"build of {Path(rtl).name} failed: {error}\n{_tail(log)}") from None
    return runner


def simulate(spec, runner, case_dir):
    """run one case; returns the bench's result dictionary"""
    case_dir = Path(case_dir).resolve()
    case_dir.mkdir(parents=True, exist_ok=True)
    spec_path = case_dir / "case.json"
    result_path = case_dir / "result.json"
    spec_path.write_text(json.dumps(spec, indent=1) + "\n")
    result_path.unlink(missing_ok=True)
    log = case_dir / "sim.log"
    # the runner hands this process's sys.path to the simulator's Python
    for folder in (str(ROOT), str(BENCH)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    try:
        runner.test(test_module=MODULE, hdl_toplevel=TOP, test_dir=case_dir, seed=SEED,
                    log_file=log, results_xml=str(case_dir / "results.xml"),
                    extra_env={"DRISA_CASE": str(spec_path), "DRISA_RESULT": str(result_path)})
    # the runner exits when the simulator ends abnormally
    except (Exception, SystemExit) as error:
        raise LogicBenchError(f"case {spec['name']} did not run: {error}\n{_tail(log)}") from None
    try:
        result = json.loads(result_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise LogicBenchError(f"case {spec['name']} wrote no result ({error})\n{_tail(log)}") from None
    if result.get("name") != spec["name"] or not isinstance(result.get("passed"), bool):
        raise LogicBenchError(f"case {spec['name']}: garbled result {result}")
    return result


# cases

def _middle(params):
    return np.array([np.polyval(p, params.preset_v[1]) for p in params.band_poly])


def band_step_case(params, name, n, band, fraction):
    """target fraction of a band step above band at vmid, by scaling the bank"""
    middle = _middle(params)
    step = middle[band + 1] / middle[band] - 1
    scale = n * params.f_ref / (middle[band] * (1 + fraction * step))
    return dict(name=name, kind="cold", n=n, scale=scale,
                expect_band=band if fraction < 0.5 else band + 1, vctrl_range=[0.20, 0.50],
                check_trim=True)


def ring_case(params, name, n, frequency):
    """the band nearest frequency at vmid moved onto it, for the trim"""
    middle = _middle(params)
    band = int(np.argmin(np.abs(middle - frequency)))
    return dict(name=name, kind="cold", n=n, scale=frequency / middle[band], check_trim=True)


def ideal_trim(params, n, band):
    """code whose width times the band's local Kvco at lock lies nearest the target
    for the band kept at n, with that Kvco (Hz/V)"""
    target = trim_target(n, band)
    loop = plant.model_params(params, n, band, 0)
    kvco = float(model.ring_gain(loop, model.lock_voltage(loop)))
    return int(np.argmin(np.abs(params.pulse_width_s * kvco - target))), kvco


def manual_case(params, name, n):
    """band nearest n f_ref at vmid and its ideal trim, written by hand"""
    band = int(np.argmin(np.abs(_middle(params) - n * params.f_ref)))
    return dict(name=name, kind="manual", n=n, band=band, trim=ideal_trim(params, n, band)[0])


def cases(plant_path):
    params = plant.load(plant_path)
    top = 0.50
    highest = np.polyval(params.band_poly[-1], top)
    table = [
        dict(name="cold_n16", kind="cold", n=16),
        dict(name="cold_n20", kind="cold", n=20),
        dict(name="cold_n24", kind="cold", n=24),
        band_step_case(params, "band_low_0.3", 16, 0, 0.3),
        band_step_case(params, "band_low_0.7", 16, 0, 0.7),
        band_step_case(params, "band_high_0.3", 24, 14, 0.3),
        band_step_case(params, "band_high_0.7", 24, 14, 0.7),
        ring_case(params, "trim_5.50", 22, 5.50e9),
        ring_case(params, "trim_6.00", 24, 6.00e9),
        ring_case(params, "trim_6.17", 24, 6.17e9),
        # the top band at 0.5 V a fifth short of 6 GHz
        dict(name="band_fail", kind="band_fail", n=24, scale=0.8 * 24 * params.f_ref / highest),
        # a pulser whose code moves its width 0.15 times as much as the kit's
        dict(name="trim_fail", kind="trim_fail", n=24, pulser_scale=0.15),
        dict(name="bad_n", kind="bad_n", n=20),
        dict(name="relock", kind="relock", n=24, kick_c=20e-15, cycles=1500),
        dict(name="lost", kind="lost", n=24, kick_c=20e-15, cycles=400),
        dict(name="ndiv_locked", kind="ndiv_locked", n=24, new_n=20, cycles=200),
        manual_case(params, "manual", 24),
    ]
    for spec in table:
        spec["plant"] = str(Path(plant_path).resolve())
    return table


def cold_start(plant_path, n, offset=0.0, workdir=None, rtl=RTL):
    """one cold start of drisa_ctrl against the plant in plant_path at division ratio n

    offset places the sampling lock point that many ring periods from the PFD's
    zero. Returns locked (lock declared and the plant truly locked 100 cycles
    later), lock_time_us (from the start write, None when not locked),
    band, trim, trim_fail, band_fail, cycles (clks cycles run) and state, the
    file that holds the plant's state at the run's end. Raises
    LogicBenchError when the build or the simulation fails. The run stops at
    lock plus 100 cycles or after 2000 cycles (8 us). rtl is the logic's source."""
    plant.load(plant_path)
    if workdir is None:
        workdir = BUILD / f"cold_start_n{n}_{offset:+.3f}"
    workdir = Path(workdir).resolve()
    state = workdir / "run" / "plant_state.json"
    state.unlink(missing_ok=True)
    runner = build(workdir, rtl)
    spec = dict(name=f"cold_start_n{n}", kind="cold", n=int(n), offset=float(offset),
                plant=str(Path(plant_path).resolve()), most=COLD_START_CYCLES, state=str(state))
    result = simulate(spec, runner, workdir / "run")
    figures = result["figures"]
    needed = ("lock_time_us", "band", "trim", "status", "true_lock", "cycles")
    missing = [k for k in needed if k not in figures]
    if missing:
        raise LogicBenchError(f"cold start gave no {', '.join(missing)}: {result['reasons']}")
    status = figures["status"]
    return {"locked": bool(figures["lock_time_us"] is not None and figures["true_lock"]),
            "lock_time_us": figures["lock_time_us"], "band": int(figures["band"]),
            "trim": int(figures["trim"]), "trim_fail": bool(status & 16),
            "band_fail": bool(status & 8), "cycles": int(figures["cycles"]), "state": state}


# reset test

def reset_test(workdir, rtl=RTL):
    """unknown output bits seen in the Icarus reset test; raises if it cannot run"""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "reset.vvp"
    try:
        compiled = subprocess.run([IVERILOG, "-g2012", "-o", str(image), f"-DSEED={SEED}",
                                   str(RESET_BENCH), str(rtl)], capture_output=True, text=True,
                                  timeout=SIMULATION_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicBenchError(f"reset test build failed: {error}") from None
    if compiled.returncode != 0:
        raise LogicBenchError(f"reset test build failed:\n{compiled.stderr}")
    try:
        run = subprocess.run([VVP, "-n", str(image)], capture_output=True, text=True,
                             cwd=workdir, timeout=SIMULATION_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicBenchError(f"reset test did not run: {error}") from None
    (workdir / "reset.log").write_text(run.stdout + run.stderr)
    found = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    checked = re.findall(r"^checked_cycles = (\d+)$", run.stdout, re.MULTILINE)
    if len(found) != 1 or len(checked) != 1 or int(checked[0]) == 0:
        raise LogicBenchError(f"reset test printed no result:\n{run.stdout[-2000:]}{run.stderr}")
    unknown = int(found[0])
    if (unknown == 0) != (run.returncode == 0):
        raise LogicBenchError(f"reset test exit code {run.returncode} with {unknown} unknown outputs")
    return unknown


def main(argv=None):
    parser = argparse.ArgumentParser(description="cocotb bench and reset test of drisa_ctrl")
    parser.add_argument("--plant", type=Path, default=PLANT_TT)
    parser.add_argument("--case", action="append", help="run only the named cases")
    parser.add_argument("--workdir", type=Path, default=BUILD)
    parser.add_argument("--rtl", type=Path, default=RTL, help="the logic's source")
    args = parser.parse_args(argv)

    started = time.process_time()
    try:
        table = cases(args.plant)
    except plant.PlantError as error:
        print(f"logicbench: {error}", file=sys.stderr)
        return 2
    if args.case:
        unknown_names = set(args.case) - {c["name"] for c in table}
        if unknown_names:
            print(f"logicbench: no case {', '.join(sorted(unknown_names))}", file=sys.stderr)
            return 2
        table = [c for c in table if c["name"] in args.case]

    try:
        runner = build(args.workdir, args.rtl)
        results = []
        for spec in table:
            result = simulate(spec, runner, args.workdir / spec["name"])
            results.append(result)
            verdict = "pass" if result["passed"] else "miss: " + "; ".join(result["reasons"])
            print(f"case {spec['name']} = {verdict}", flush=True)
        unknown = reset_test(args.workdir / "reset", args.rtl)
    except LogicBenchError as error:
        print(f"logicbench: {error}", file=sys.stderr)
        return 1

    failures = sum(not r["passed"] for r in results)
    print(f"failures = {failures}")
    print(f"cases_passed = {len(results) - failures}")
    print(f"unknown_outputs = {unknown}")
    children = os.times()
    print(f"cpu_seconds = {time.process_time() - started + children.children_user + children.children_system:.1f}")
    return 1 if unknown else 0


if __name__ == "__main__":
    sys.exit(main())
