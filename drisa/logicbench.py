import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from drisa import bringup, model, plant, trim

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "drisa_ctrl.sv"
BENCH = ROOT / "tests" / "logic"
RESET_BENCH = BENCH / "reset_tb.sv"
BUILD = ROOT / "build" / "logic"
PLANT_TT = plant.case_file("tt")
TOP = "drisa_ctrl"
MODULE = "ctrl_bench"
SEED = 20261220
IVERILOG = "iverilog"
VVP = "vvp"
# a cold start that has not locked by then has failed, whatever the logic still tries
COLD_START_CYCLES = 2000
SIMULATION_TIMEOUT = 600
# cocotb's default rewrites the asserts of every module the bench imports, numpy and
# scipy too, and recompiles them on every run where bytecode is not written (2 of the
# 3.3 CPU s of a cold start); OpenBLAS's threads cost another 0.8 s on import
SIMULATOR_ENV = {"COCOTB_REWRITE_ASSERTION_FILES": "ctrl_bench.py", "OPENBLAS_NUM_THREADS": "1"}


SEQUENCE = ("SETTLE_CYCLES", "BAND_SETTLE", "BAND_WINDOW", "GAIN_SETTLE", "GAIN_WINDOW",
            "DELAY_SETTLE", "DELAY_WINDOW", "TRIM_CYCLES", "HELPER_CYCLES", "SAMPLE_MOST",
            "CLEAN_CYCLES", "SLIP_CLEAR_CYCLES", "SLIP_STALE")
BAND_WINDOWS = 5
GAIN_WINDOWS = 3
DELAY_WINDOWS = 2
PLANTS = ("tt", "ss", "ff")
CROSSINGS = plant.CROSSINGS
CROSSING_N = tuple(range(16, 25))
# the passives against the transistors; the others cross supply and temperature
PASSIVE_CROSSINGS = ("ss_passives_low", "ff_passives_high")


class LogicBenchError(RuntimeError):
    pass


def step_cycles(rtl=RTL):
    """clks cycles of each step, from the RTL's step lengths; sample is the sampling
    step's shortest and longest"""
    c = trim.integers(Path(rtl).read_text(), SEQUENCE, str(rtl))
    # the clear, the synchroniser's stale edges, then the cycle that sees the flag
    blank = c["SLIP_CLEAR_CYCLES"] + c["SLIP_STALE"] + 1
    return dict(settle=c["SETTLE_CYCLES"],
                band_search=BAND_WINDOWS * (c["BAND_SETTLE"] + c["BAND_WINDOW"]),
                # a gain window's first cycle reads the last count and picks the tap
                gain=GAIN_WINDOWS * (1 + c["GAIN_SETTLE"] + c["GAIN_WINDOW"]),
                delay=DELAY_WINDOWS * (c["DELAY_SETTLE"] + c["DELAY_WINDOW"]),
                trim=c["TRIM_CYCLES"], helper=c["HELPER_CYCLES"],
                sample=(c["CLEAN_CYCLES"] + blank, c["SAMPLE_MOST"]),
                windows=dict(band=c["BAND_WINDOW"], gain=c["GAIN_WINDOW"],
                             delay=c["DELAY_WINDOW"]))


def sequence_cycles(rtl=RTL):
    """clks cycles from the start write to locked, the shortest and the longest path
    that the logic accepts without a retry"""
    s = step_cycles(rtl)
    calibration = (s["settle"] + s["band_search"] + s["gain"] + s["delay"] + s["trim"]
                   + s["helper"])
    return calibration + s["sample"][0], calibration + s["sample"][1]


def relock_cycles(rtl=RTL):
    """clks cycles of a relock, from the slip seen to locked, shortest and longest
    without a fall back; the relock settles at the preset, then reruns gain, delay and trim
    on the kept band"""
    s = step_cycles(rtl)
    steps = s["settle"] + s["gain"] + s["delay"] + s["trim"] + s["helper"]
    return steps + s["sample"][0], steps + s["sample"][1]


def lock_fail_cycles(rtl=RTL):
    """clks cycles from the start write to lock_fail when no sampling step ever locks,
    after a full calibration and in manual mode"""
    s = step_cycles(rtl)
    calibration = s["settle"] + s["band_search"] + s["gain"] + s["delay"] + s["trim"]
    retries = 2 * (s["helper"] + s["sample"][1])
    return calibration + retries, s["settle"] + retries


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
                    extra_env={"DRISA_CASE": str(spec_path), "DRISA_RESULT": str(result_path),
                               **SIMULATOR_ENV})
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
    return np.array([float(c(params.preset_v[plant.PRESET_LEVELS[plant.PRESET_MID]]))
                     for c in params.curves])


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


def tap_frequencies(params, band, k):
    """the band's ring frequency (Hz) at each preset tap"""
    return {tap: float(params.curves[band](params.preset_v[plant.PRESET_LEVELS[k.code(tap)]]))
            for tap in trim.TAPS}


def ideal_trim(params, n, band, k):
    """drisa.trim's choice on the band's ring, every window opening on an edge, and
    the band's own Kvco at lock (Hz/V)"""
    choice = trim.on_ring(tap_frequencies(params, band, k), params.osc_hz, n, params.f_ref, k)
    kvco = float(params.curves[band](plant.lock_voltage(params, n, band), 1))
    return choice, kvco


def manual_case(params, name, n, k):
    """band nearest n f_ref at vmid and drisa.trim's code on it, written by hand"""
    band = int(np.argmin(np.abs(_middle(params) - n * params.f_ref)))
    choice, _ = ideal_trim(params, n, band, k)
    if choice.code is None:
        raise trim.TrimError(f"no trim for the manual case at band {band}")
    return dict(name=name, kind="manual", n=n, band=band, trim=choice.code)


# ring counts of the trim grid's points: slope in counts a tap, bend in counts a tap
# squared, about the tap at which the ring meets the target count
GRID_RING = ((16, 7.2, 38, -2), (20, 7.8, 30, -3), (24, 6.8, 45, 1), (18, 6.2, 26, -4),
             (22, 7.0, 34, -1), (17, 8.4, 40, -2), (23, 5.6, 28, 1), (21, 7.5, 36, 0))
GRID_OSC = ((288, 191), (204, 146), (400, 250))
GRID_RANDOM = 24


def ring_counts(n, tap, slope, bend, window=64):
    target = window * n
    return {t: int(round(target + slope * (t - tap) + bend * (t - tap) ** 2)) for t in trim.TAPS}


def trim_grid(k):
    """points (n, counts at the taps, a, b) for the trim grid case: every side and centre,
    both ends of the code range, and points that must fail"""
    points = []
    for n, tap, slope, bend in GRID_RING:
        counts = ring_counts(n, tap, slope, bend, k.gain_window)
        for a, b in GRID_OSC:
            points.append(dict(label=f"n{n} lock at tap {tap}, a {a} b {b}", n=n,
                               counts=counts, a=a, b=b))
    # the code range's ends and the first codes past them, on a shallow and a steep ring
    for n, tap, slope, bend, b, code, past in ((20, 7.2, 20, -1, 400, trim.CODES - 1, "past code 31"),
                                               (20, 7.2, 90, -2, 150, 0, "below code 0")):
        counts = ring_counts(n, tap, slope, bend, k.gain_window)
        codes = {}
        for a in range(b + k.osc_spread_least, k.osc_most + 1):
            codes.setdefault(trim.choose(counts, a, b, n, k).code, []).append(a)
        if code not in codes or None not in codes:
            raise trim.TrimError(f"the trim grid reaches no code {code} or no failure past it")
        ends = codes[code]
        beyond = [a for a in codes[None] if (a < ends[0] if code else a > ends[-1])]
        if not beyond:
            raise trim.TrimError(f"the trim grid reaches no failure past code {code}")
        inside, outside = (ends[0], beyond[-1]) if code else (ends[-1], beyond[0])
        points.append(dict(label=f"code {code}", n=n, counts=counts, a=inside, b=b))
        points.append(dict(label=past, n=n, counts=counts, a=outside, b=b))
    special = [
        ("target count on C7", 20, {5: 1180, 6: 1230, 7: 1280, 8: 1330, 9: 1375}),
        ("target count midway from C7 to C8", 20, {5: 1160, 6: 1210, 7: 1260, 8: 1300, 9: 1338}),
        ("band_fail below C5", 16, ring_counts(16, 4.6, 30, 0, k.gain_window)),
        ("band_fail above C9", 24, ring_counts(24, 9.4, 30, 0, k.gain_window)),
        ("gain not rising", 20, {5: 1200, 6: 1250, 7: 1270, 8: 1265, 9: 1300}),
        ("span too small", 20, {5: 1270, 6: 1274, 7: 1278, 8: 1282, 9: 1286}),
        ("slope zero at the target", 17, {5: 992, 6: 1034, 7: 1064, 8: 1082, 9: 1088}),
        ("slope square at its limit", 16, {5: 5, 6: 10, 7: 20, 8: 2040, 9: 2047}),
        ("high count above its range", 24, {5: 1400, 6: 1450, 7: 1500, 8: 2048, 9: 2100}),
    ]
    for label, n, counts in special:
        points.append(dict(label=label, n=n, counts=counts, a=288, b=191))
    ends = ring_counts(20, 7.2, 38, -2, k.gain_window)
    points += [
        dict(label="slope square below its limit", n=16,
             counts={5: 5, 6: 10, 7: 200, 8: 2040, 9: 2047}, a=k.osc_most, b=k.osc_least),
        dict(label="oscillator counts at their ends", n=20, counts=ends, a=k.osc_most,
             b=k.osc_least),
        dict(label="oscillator count above its range", n=20, counts=ends, a=k.osc_most + 1,
             b=k.osc_least),
        dict(label="oscillator count below its range", n=20, counts=ends, a=288,
             b=k.osc_least - 1),
        dict(label="oscillator spread too small", n=20, counts=ends, a=200,
             b=200 - k.osc_spread_least + 1),
    ]
    rng = np.random.default_rng(SEED)
    for index in range(GRID_RANDOM):
        n = int(rng.integers(16, 25))
        tap, slope, bend = rng.uniform(5.2, 8.8), rng.uniform(15, 90), rng.uniform(-5, 5)
        a = int(rng.integers(100, k.osc_most + 1))
        b = int(rng.integers(k.osc_least, a - k.osc_spread_least + 1))
        points.append(dict(label=f"random {index}", n=n, a=a, b=b,
                           counts=ring_counts(n, tap, slope, bend, k.gain_window)))
    return points


def scaled_osc_hz(params, scale):
    """the pulser's oscillator with the code-dependent part of its period scaled"""
    period = 1 / params.osc_hz
    return 1 / (period[0] + scale * (period - period[0]))


def pulser_fail_scale(params, k):
    """the largest scale, in hundredths, of the pulser's code-dependent part at which the
    oscillator counts at the two delay codes differ by half their least spread"""
    for percent in range(100, 0, -1):
        osc = scaled_osc_hz(params, percent / 100)
        a = trim.window_count(osc[k.code_low], params.f_ref, k.delay_window)
        b = trim.window_count(osc[k.code_high], params.f_ref, k.delay_window)
        if a - b <= k.osc_spread_least // 2:
            return percent / 100
    raise trim.TrimError("no pulser scale brings the oscillator counts together")


def cases(plant_path, rtl=RTL):
    params = plant.load(plant_path)
    k = trim.load(rtl)
    steps = step_cycles(rtl)
    relock_most = relock_cycles(rtl)[1]
    fail_cycles, fail_manual_cycles = lock_fail_cycles(rtl)
    # a relock whose sampling step fails runs the whole calibration
    fail_back = sequence_cycles(rtl)[1]
    top = 0.50
    highest = float(params.curves[-1](top))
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
        dict(name="trim_grid", kind="trim_grid", n=20, points=trim_grid(k)),
        # the top band at 0.5 V a fifth short of 6 GHz
        dict(name="band_fail", kind="band_fail", n=24, scale=0.8 * 24 * params.f_ref / highest),
        dict(name="trim_fail", kind="trim_fail", n=24, pulser_scale=pulser_fail_scale(params, k)),
        dict(name="bad_n", kind="bad_n", n=20),
        dict(name="relock", kind="relock", n=24, kick_c=20e-15, cycles=1500, mode=True),
        dict(name="relock_default", kind="relock_default", n=24, kick_c=20e-15, cycles=1500),
        dict(name="relock_slip", kind="relock_slip", n=24, kick_c=20e-15, cycles=2500,
             force_relock_sample=True),
        dict(name="lost", kind="lost", n=24, kick_c=20e-15, cycles=400, mode=False),
        dict(name="lock_fail", kind="lock_fail", n=24, expect_cycles=fail_cycles),
        dict(manual_case(params, "lock_fail_manual", 24, k), kind="lock_fail_manual",
             expect_cycles=fail_manual_cycles),
        dict(name="ndiv_locked", kind="ndiv_locked", n=24, new_n=20, cycles=200),
        manual_case(params, "manual", 24, k),
        # the same starts through the C bring-up library
        dict(name="bringup_n16", kind="bringup_cold", n=16, early_reads=100),
        dict(name="bringup_n24", kind="bringup_cold", n=24),
        dict(manual_case(params, "bringup_manual", 24, k), kind="bringup_manual"),
        dict(name="bringup_bad_n", kind="bringup_bad_n", n=20),
        dict(name="bringup_band_fail", kind="bringup_fail", n=24, expect="band_fail",
             scale=0.8 * 24 * params.f_ref / highest),
        dict(name="bringup_trim_fail", kind="bringup_fail", n=24, expect="trim_fail",
             pulser_scale=pulser_fail_scale(params, k)),
        # two clks cycles a read
        dict(name="bringup_lock_fail", kind="bringup_fail", n=24, expect="lock_fail",
             reads=fail_cycles),
    ]
    for spec in table:
        spec["plant"] = str(Path(plant_path).resolve())
        spec["rtl"] = str(Path(rtl).resolve())
        spec["windows"] = steps["windows"]
        if spec["kind"] in ("relock", "relock_default", "relock_slip"):
            spec.update(relock_most=relock_most, fail_back=fail_back)
        if spec["kind"].startswith("bringup"):
            spec["library"] = str(bringup.LIBRARY)
    return table


def crossing_cases(plant_path, rtl=RTL):
    """a cold start at every N on a crossing's plant, band search and trim included"""
    plant.load(plant_path)
    trim.load(rtl)
    windows = step_cycles(rtl)["windows"]
    return [dict(name=f"cold_n{n}", kind="cold", n=n, vctrl_range=[0.20, 0.50], check_trim=True,
                 plant=str(Path(plant_path).resolve()), rtl=str(Path(rtl).resolve()),
                 windows=windows)
            for n in CROSSING_N]


def locked(figures):
    """a cold start's figures declare lock and the plant is truly locked"""
    return bool(figures.get("lock_time_us") is not None and figures.get("true_lock"))


def crossing_loop(plant_path, n, figures):
    """bandwidth (Hz) and phase margin (deg) of the exact sampled loop at the band and trim
    that a cold start on the plant kept, or None when it did not lock"""
    if not locked(figures):
        return None
    band, code = figures.get("band"), figures.get("trim")
    if not all(isinstance(x, int) and not isinstance(x, bool) for x in (band, code)):
        raise LogicBenchError(f"cold start at N = {n} gave band {band!r} and trim {code!r}")
    params = plant.load(plant_path)
    try:
        lin = model.linear(plant.model_params(params, n, band, code), sampled=True)
    except (model.ModelError, IndexError) as error:
        raise LogicBenchError(f"no loop at N = {n}, band {band}, trim {code}: {error}") from None
    return lin.bandwidth, lin.phase_margin


def print_crossing_loops(loops):
    """the loop's figures at each crossing and N, the passive crossings under names of their
    own; a start that did not lock prints 0"""
    print("# sampling loop at the cold start's band and trim on each crossing's plant "
          "(model, exact sampled loop)")
    for group, names in (("crossing", [c for c in loops if c not in PASSIVE_CROSSINGS]),
                         ("passives", [c for c in loops if c in PASSIVE_CROSSINGS])):
        for field, unit, scale in (("bw", "mhz", 1e-6), ("pm", "deg", 1)):
            for name in names:
                for n, figures in loops[name].items():
                    if figures is None:
                        print(f"# FAIL {name} N = {n}: no lock, so no loop")
                        print(f"{group}_{field}_{unit} = 0")
                        continue
                    value = figures[0] if field == "bw" else figures[1]
                    print(f"{group}_{field}_{unit} = {value * scale:.3f}")
    for name, rows in loops.items():
        for n, figures in rows.items():
            if figures is not None:
                print(f"# {name} N = {n}: {figures[0] / 1e6:.2f} MHz, {figures[1]:.1f} deg")


def run_case(spec, runner, workdir, plant_name):
    """one case in workdir/plant_name, its line printed; returns its result"""
    result = simulate(spec, runner, Path(workdir) / plant_name / spec["name"])
    verdict = "pass" if result["passed"] else "miss: " + "; ".join(result["reasons"])
    print(f"case {plant_name} {spec['name']} = {verdict}", flush=True)
    return result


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
    trim.load(rtl)
    if workdir is None:
        workdir = BUILD / f"cold_start_n{n}_{offset:+.3f}"
    workdir = Path(workdir).resolve()
    state = workdir / "run" / "plant_state.json"
    state.unlink(missing_ok=True)
    runner = build(workdir, rtl)
    spec = dict(name=f"cold_start_n{n}", kind="cold", n=int(n), offset=float(offset),
                plant=str(Path(plant_path).resolve()), rtl=str(Path(rtl).resolve()),
                most=COLD_START_CYCLES, state=str(state))
    result = simulate(spec, runner, workdir / "run")
    figures = result["figures"]
    needed = ("lock_time_us", "band", "trim", "status", "true_lock", "cycles")
    missing = [k for k in needed if k not in figures]
    if missing:
        raise LogicBenchError(f"cold start gave no {', '.join(missing)}: {result['reasons']}")
    status = figures["status"]
    return {"locked": locked(figures),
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
    parser.add_argument("--plants", nargs="+", choices=PLANTS, default=list(PLANTS),
                        help="the committed plants to run, each a case set of its own")
    parser.add_argument("--crossings", nargs="*", choices=CROSSINGS, default=list(CROSSINGS),
                        help="the committed crossing plants whose cold starts feed the "
                             "crossing calibration figure, apart from the case sets")
    parser.add_argument("--case", action="append", help="run only the named cases")
    parser.add_argument("--workdir", type=Path, default=BUILD)
    parser.add_argument("--rtl", type=Path, default=RTL, help="the logic's source")
    args = parser.parse_args(argv)

    started = time.process_time()
    tables = {}
    try:
        for corner in dict.fromkeys(args.plants):
            tables[corner] = cases(plant.case_file(corner), args.rtl)
        crossings = {name: crossing_cases(plant.case_file(name), args.rtl)
                     for name in dict.fromkeys(args.crossings)}
    except (plant.PlantError, trim.TrimError) as error:
        print(f"logicbench: {error}", file=sys.stderr)
        return 2
    if args.case:
        known = {c["name"] for specs in [*tables.values(), *crossings.values()] for c in specs}
        unknown_names = set(args.case) - known
        if unknown_names:
            print(f"logicbench: no case {', '.join(sorted(unknown_names))}", file=sys.stderr)
            return 2
        tables = {corner: [c for c in table if c["name"] in args.case]
                  for corner, table in tables.items()}
        crossings = {name: [c for c in specs if c["name"] in args.case]
                     for name, specs in crossings.items()}
    table = [spec for specs in tables.values() for spec in specs]

    try:
        if any(spec["kind"].startswith("bringup") for spec in table):
            bringup.build()
    except bringup.BringupError as error:
        print(f"logicbench: {error}", file=sys.stderr)
        return 1
    try:
        runner = build(args.workdir, args.rtl)
        results = {}
        for corner, specs in tables.items():
            results[corner] = []
            for spec in specs:
                results[corner].append(run_case(spec, runner, args.workdir, corner))
        # a crossing's misses are its own figure, not failures of the case sets
        missed, loops = {}, {}
        for name, specs in crossings.items():
            missed[name], loops[name] = 0, {}
            for spec in specs:
                result = run_case(spec, runner, args.workdir, name)
                missed[name] += not result["passed"]
                loops[name][spec["n"]] = crossing_loop(spec["plant"], spec["n"],
                                                       result.get("figures", {}))
        unknown = reset_test(args.workdir / "reset", args.rtl)
    except LogicBenchError as error:
        print(f"logicbench: {error}", file=sys.stderr)
        return 1

    failures = {corner: sum(not r["passed"] for r in rs) for corner, rs in results.items()}
    total = sum(len(rs) for rs in results.values())
    print(f"failures = {sum(failures.values())}")
    print(f"cases_passed = {total - sum(failures.values())}")
    for corner, count in failures.items():
        print(f"failures_{corner} = {count}")
    print(f"unknown_outputs = {unknown}")
    if any(crossings.values()):
        print(f"crossing_misses = {sum(missed.values())}")
        for name, count in missed.items():
            print(f"crossing_misses_{name} = {count}")
        print_crossing_loops(loops)
    else:
        print("# crossing_misses is not printed: no crossing plant was run")
    children = os.times()
    print(f"cpu_seconds = {time.process_time() - started + children.children_user + children.children_system:.1f}")
    return 1 if unknown else 0


if __name__ == "__main__":
    sys.exit(main())
