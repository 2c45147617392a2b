import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

from drisa import plant

ROOT = Path(__file__).resolve().parents[1]
TUNING = ROOT / "build" / "ringbench"
CASES = ROOT / "tests" / "cases"
COMMAND = "python -m drisa.plantcases"

F_REF = 250e6
VDD = {"tt": 0.70, "ss": 0.665, "ff": 0.735}
SCALE = {"tt": (1.0, 1.0), "ss": (1.2, 1.2), "ff": (0.8, 0.8)}
PRESET_AT_NOMINAL = (0.25, 0.35, 0.45)
FIT_RANGE = (0.20, 0.50)

# block figures at tt, from the table of other figures in the overview's results
SAMPLER_GAIN = 0.325
PUMP_GM = 26.0e-6
HELPER_PUMP = 48.4e-6
WIDTH_CODES = (0, 8, 16, 24, 31)
WIDTHS = (44e-12, 154e-12, 270e-12, 381e-12, 473e-12)
# dead zone less the PFD reset, the shorter of up and down, at each corner
DEAD_ZONE = {"tt": 279e-12, "ss": 338e-12, "ff": 242e-12}
# slip thresholds of the slipdet bench, from the note on its threshold
SLIP_THRESHOLD = {"tt": 0.124, "ss": 0.152, "ff": 0.096}
# oscillator periods at codes 8 and 24, from the note on the pulser oscillator's period
OSC_PERIODS = {8: 453e-12, 24: 678e-12}
# neither figure is measured yet; the model bench replaces both with its probes
PULSE_DELAY = 50e-12
PUMP_OFFSET = 0.0
HELD_POINTS = 65


class CaseError(RuntimeError):
    pass


def band_polynomials(path):
    """quadratic of ring frequency (Hz) in vctrl (V) for each band, fitted over FIT_RANGE"""
    points = {}
    try:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                if row.get("drive") != "vctrl":
                    continue
                try:
                    band, volts = int(row["band"]), float(row["vctrl_set_v"])
                    frequency = float(row["f_ghz"]) * 1e9
                except (KeyError, TypeError, ValueError):
                    raise CaseError(f"{path}: unreadable row {row}") from None
                if FIT_RANGE[0] - 1e-9 <= volts <= FIT_RANGE[1] + 1e-9:
                    points.setdefault(band, []).append((volts, frequency))
    except OSError as error:
        raise CaseError(f"{path}: cannot read ({error.strerror})") from None
    polynomials = []
    for band in range(plant.BANDS):
        found = sorted(points.get(band, []))
        if len({v for v, _ in found}) < 3:
            raise CaseError(f"{path}: band {band} has {len(found)} points in "
                            f"{FIT_RANGE[0]} to {FIT_RANGE[1]} V, need 3")
        volts, frequency = np.array(found).T
        polynomials.append(np.polyfit(volts, frequency, 2).tolist())
    return polynomials


def osc_frequencies():
    (c0, p0), (c1, p1) = sorted(OSC_PERIODS.items())
    codes = np.arange(plant.CODES)
    return (1 / (p0 + (codes - c0) * (p1 - p0) / (c1 - c0))).tolist()


def case(corner, tuning):
    vdd = VDD[corner]
    rscale, cscale = SCALE[corner]
    fraction = np.linspace(-0.5, 0.5, HELD_POINTS)
    # a sinusoid whose slope at the falling crossing is the sampler's gain per radian
    held = -SAMPLER_GAIN * np.sin(2 * np.pi * fraction)
    source = tuning.relative_to(ROOT) if tuning.is_relative_to(ROOT) else tuning
    data = {
        "generated_by": f"{COMMAND} (from {source} and the overview's block figures)",
        "corner": corner,
        "vdd": vdd,
        "f_ref": F_REF,
        "band_poly": band_polynomials(tuning),
        "preset_v": [round(v * vdd / 0.70, 6) for v in PRESET_AT_NOMINAL],
        "held_fraction": fraction.tolist(),
        "held_v": held.tolist(),
        "pump_gm": PUMP_GM,
        "pump_offset_a": PUMP_OFFSET,
        "pulse_delay_s": PULSE_DELAY,
        "pulse_width_s": np.interp(np.arange(plant.CODES), WIDTH_CODES, WIDTHS).tolist(),
        "osc_hz": osc_frequencies(),
        "r": 10e3 * rscale,
        "c1": 12e-12 * cscale,
        "c2": 0.4e-12 * cscale,
        "fll_current_a": HELPER_PUMP,
        "dead_zone_s": DEAD_ZONE[corner],
        "slip_threshold_v": SLIP_THRESHOLD[corner],
    }
    plant.parse(data)
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the plant parameter files of the logic bench")
    parser.add_argument("--tuning", type=Path, default=TUNING,
                        help="folder holding the ring bench's CORNER/tuning.csv")
    parser.add_argument("--out", type=Path, default=CASES)
    args = parser.parse_args(argv)
    for corner in plant.CORNERS:
        try:
            data = case(corner, args.tuning.resolve() / corner / "tuning.csv")
        except (CaseError, plant.PlantError) as error:
            print(f"plantcases: {error}", file=sys.stderr)
            return 1
        path = args.out / f"plant_{corner}.json"
        path.write_text(json.dumps(data, indent=1) + "\n")
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
