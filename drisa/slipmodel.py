import argparse
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

from drisa import logicbench, model, plant, trim

ROOT = Path(__file__).resolve().parents[1]
SLIP_N = (16, 24)
# held difference at lock, 55 mV of systematic pump offset and 3 sigma of 55 mV either side
HELD_OFFSETS = np.arange(-0.110, 0.2201, 0.055)
# averages before the clear, besides the power-up start: 0.2 V either side of the held value
AVERAGE_SPREAD = 0.2
CLEAR_RUN = 200
KICK_CHARGES = np.array([10e-15, 20e-15, 30e-15, 40e-15])
KICK_TIMINGS = 8
# long enough for the loop to settle back from a 40 fC kick at every corner; 150 left
# a 30 fC kick at ff 0.8 of a ring cycle out
KICK_RUN = 300
# a settled run ends within this share of a ring cycle of its lock point
SETTLED = 0.05


class SlipModelError(RuntimeError):
    pass


def offset_params(params, held):
    """the plant with the pump's offset current set so that the loop locks where the
    held difference is held (V); the held table is the pump's view of it, so the
    pump's own fall in gm away from zero is in it"""
    changed = plant.replace(params, pump_offset_a=-params.pump_gm * float(held))
    try:
        model.lock_phase(plant.model_params(changed, SLIP_N[0], 0, 0))
    except model.ModelError:
        return None
    return changed


def lock_outputs(loop):
    outputs = dict(loop.outputs)
    if not (outputs["sspd_en"] and outputs["dz_en"] and outputs["div_rstn"]):
        raise SlipModelError(f"the plant is not in the logic's lock state: outputs {outputs}")
    return dict(outputs, slip_clr=0)


def clear_flags(loop, clear, average, cycles=CLEAR_RUN):
    """slip flags set in cycles after a clear of clear cycles, from lock, with the
    slip detector's average at average (V) before it"""
    outputs = lock_outputs(loop)
    loop.held_average = float(average)
    for _ in range(clear):
        loop.step(dict(outputs, slip_clr=1))
    before = loop.slips
    for _ in range(cycles):
        loop.step(outputs)
    return loop.slips - before


def slipped_cycles(loop, cycles, kick=None):
    """ring cycles gained (positive) or lost over a run of cycles from lock, with a kick
    (time after the clks edge, charge) in the first, and the flags the run set"""
    outputs = lock_outputs(loop)
    start, flags = loop.phase, loop.slips
    for k in range(cycles):
        loop.step(outputs, kick=kick if k == 0 else None)
    moved = loop.phase - start - loop.n * cycles
    slipped = round(moved)
    if abs(moved - slipped) > SETTLED:
        return None, loop.slips - flags
    return slipped, loop.slips - flags


def kick_grid(params, state, charges=KICK_CHARGES, timings=KICK_TIMINGS, cycles=KICK_RUN):
    """every kick of both signs at each timing a reference period, each from the same
    lock state: slips without a flag, flags without a slip, and each kick's result"""
    results = []
    for charge in np.concatenate([charges, -charges]):
        for k in range(timings):
            loop = plant.Plant.resume(params, state)
            at = k / timings * loop.reference_period
            slipped, flags = slipped_cycles(loop, cycles, kick=(at, float(charge)))
            results.append((float(charge), at, slipped, flags))
    unflagged = sum(1 for _, _, s, f in results if s not in (0, None) and f == 0)
    unslipped = sum(1 for _, _, s, f in results if s == 0 and f > 0)
    return unflagged, unslipped, results


def unsettled(results):
    return sum(1 for _, _, s, _ in results if s is None)


def cold_lock(params, n, workdir):
    """the logic's cold start on params; the start and the plant's state at its end"""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"plant_{params.corner}.json"
    data = {name: getattr(params, name) for name in plant.FIELDS}
    path.write_text(json.dumps({k: v.tolist() if isinstance(v, np.ndarray) else v
                                for k, v in data.items()}, indent=1) + "\n")
    start = logicbench.cold_start(path, n, offset=0.0, workdir=workdir / "cold")
    state = json.loads(Path(start["state"]).read_text())
    return start, state


def offset_sweep(params, clear, workdir, offsets=HELD_OFFSETS):
    """for each held offset and N: the cold start, and the flags after a clear from its
    lock with the average at power-up and 0.2 V either side of the held value"""
    rows = []
    for held in offsets:
        changed = offset_params(params, held)
        for n in SLIP_N:
            row = dict(held=float(held), n=n)
            if changed is None:
                row.update(locked=False, reason="no lock point on the held table")
                rows.append(row)
                continue
            start, state = cold_lock(changed, n, Path(workdir) / f"offset{held * 1e3:+.0f}_n{n}")
            row.update(locked=start["locked"], lock_time_us=start["lock_time_us"],
                       cold_flags=state["slips"], trim=start["trim"])
            if not start["locked"]:
                row["reason"] = "the cold start did not lock"
                rows.append(row)
                continue
            averages = (plant.START_AVERAGE, held - AVERAGE_SPREAD, held + AVERAGE_SPREAD)
            row["flags"] = [clear_flags(plant.Plant.resume(changed, state), clear, a)
                            for a in averages]
            rows.append(row)
    return rows


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime


def report(params, clear, found, rows, kicks, suffix=""):
    corner = params.corner
    width = (float(params.pulse_width_s.min()), float(params.pulse_width_s.max()))
    shares = [plant.seed_share(corner, w) for w in width]
    print(f"# slip model at {corner}: the committed plant of the corner ({plant.case_file(corner)}, "
          f"{params.generated_by}), the logic as RTL in its cold starts, loop by drisa/plant.py")
    print(f"# slip_clr lasts {clear} clks cycle(s)"
          + ("" if found else "; drisa_ctrl has no SLIP_CLEAR_CYCLES, so one cycle is taken"))
    print(f"# seed share a pulse {shares[0]:.3f} at the shortest pulse ({width[0] * 1e12:.1f} ps) "
          f"and {shares[1]:.3f} at the longest ({width[1] * 1e12:.1f} ps); slip threshold "
          f"{params.slip_threshold_v * 1e3:.1f} mV; the plant's own held offset "
          f"{-params.pump_offset_a / params.pump_gm * 1e3:.1f} mV")

    total = 0
    for row in rows:
        head = f"# held offset {row['held'] * 1e3:+.0f} mV, N = {row['n']}: "
        if not row["locked"]:
            total += 1
            print(head + f"FAIL, {row['reason']}")
            continue
        total += sum(row["flags"])
        print(head + f"cold start locked in {row['lock_time_us']:.3f} us at trim {row['trim']} "
              f"with {row['cold_flags']} flags in its sampling step; after a clear from lock, "
              f"flags {row['flags'][0]} (average from power-up), {row['flags'][1]} and "
              f"{row['flags'][2]} (0.2 V below and above)")
    print(f"offset_sweep_slip_flags{suffix} = {total}")

    unflagged = unslipped = open_runs = 0
    for n, (missed, false, results) in kicks.items():
        unflagged += missed
        unslipped += false
        open_runs += unsettled(results)
        slips = sum(1 for r in results if r[2] not in (0, None))
        print(f"# kicks at N = {n}: {len(results)} kicks, {slips} slipped a ring cycle, "
              f"{missed} of them without a flag, {false} flags without a slip, "
              f"{unsettled(results)} not settled within the run")
        for charge, at, slipped, flags in results:
            if slipped is None:
                print(f"#   {charge * 1e15:+.0f} fC at {at * 1e9:.2f} ns: not settled, {flags} flags")
            elif (slipped != 0) != (flags > 0):
                print(f"#   {charge * 1e15:+.0f} fC at {at * 1e9:.2f} ns: {slipped:+d} cycles, "
                      f"{flags} flags")
    print(f"# kick grid {KICK_CHARGES[0] * 1e15:.0f} to {KICK_CHARGES[-1] * 1e15:.0f} fC of both "
          f"signs onto vctrl, at {KICK_TIMINGS} timings a reference period, N = "
          f"{', '.join(str(n) for n in kicks)}, each run {KICK_RUN} cycles from the logic's lock")
    print(f"kick_slips_unflagged{suffix} = {unflagged}")
    print(f"kick_flags_unslipped{suffix} = {unslipped}")
    # a kick whose loop had not settled is not judged, so it is counted as a failure
    print(f"kick_unsettled{suffix} = {open_runs}")
    return {"offset_sweep_slip_flags": total, "kick_slips_unflagged": unflagged,
            "kick_flags_unslipped": unslipped, "kick_unsettled": open_runs}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drisa.slipmodel",
                                     description="slip flags of the model around the lock")
    parser.add_argument("--corners", nargs="+", default=list(plant.CORNERS), choices=plant.CORNERS,
                        help="the committed plants to run, each a set of its own")
    parser.add_argument("--workdir", type=Path, help="run folder when run by hand")
    parser.add_argument("--rtl", type=Path, default=logicbench.RTL, help="the logic's source")
    args = parser.parse_args(argv)
    workdir = Path(os.environ.get("SIGNOFF_DIR") or args.workdir or ROOT / "build" / "slipmodel")
    totals = {}
    try:
        clear, found = plant.clear_cycles(args.rtl)
        for corner in args.corners:
            print(f"# plant of {corner}")
            params = plant.load(plant.case_file(corner))
            rows = offset_sweep(params, clear, workdir / corner)
            kicks = {}
            for n in SLIP_N:
                start, state = cold_lock(params, n, workdir / corner / f"kick_n{n}")
                if not start["locked"]:
                    raise SlipModelError(f"the cold start at N = {n} on the {corner} plant did not lock")
                kicks[n] = kick_grid(params, state)
            figures = report(params, clear, found, rows, kicks, suffix=f"_{corner}")
            for name, value in figures.items():
                totals[name] = totals.get(name, 0) + value
        print(f"# sums over the plants of {', '.join(args.corners)}")
        for name, value in totals.items():
            print(f"{name} = {value}")
    except (plant.PlantError, model.ModelError, logicbench.LogicBenchError, SlipModelError, trim.TrimError,
            OSError, json.JSONDecodeError) as err:
        print(f"# stopped: {err}")
        print(f"slipmodel: {err}", file=sys.stderr)
        return 1
    finally:
        print(f"# CPU minutes in all {cpu_seconds() / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
