import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/drisa.toml"
OUT = Path("build/crossings")
DOC = Path("doc/crossings.md")
JOBS = 2

BLOCKS = ["fllpump", "outbuf", "gmpump", "div2", "slipdet", "preset", "deadzone", "pulser",
          "sampler", "pfd", "divider", "counter"]
# the ring first, so that the blocks run beside it
BENCHES = ["ring"] + BLOCKS


@dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    title: str
    changes: tuple = ()
    own_corner: bool = False

    @property
    def label(self):
        """the corner that signoff's lines name"""
        return self.name if self.own_corner else self.corner

    def command(self, out):
        if self.own_corner:
            return ["signoff", "sim", str(out / OWN_CONFIG), *BENCHES, "--corner", self.name,
                    "--out", str(out / self.name), "-j", str(JOBS)]
        at = [word for name, value in self.changes for word in ("--at", f"{name}={value}")]
        return ["signoff", "sim", CONFIG, *BENCHES, "--corner", self.corner, *at,
                "--out", str(out / self.name), "-j", str(JOBS)]


# each crossing sits beside the plain corner of its process; signoff sim refuses
# --at rscale and cscale for a deck that names them only in its cells, so the passive
# crossings run as corners of a configuration written beside the runs
CROSSINGS = [
    Crossing("ss", "ss", "ss"),
    Crossing("slow_cold", "ss", "ss, 0.665 V, -40 C", (("vdd", 0.665), ("temp", -40))),
    Crossing("ss_passives_low", "ss", "ss, passives x0.8", (("rscale", 0.8), ("cscale", 0.8)),
             own_corner=True),
    Crossing("ff", "ff", "ff"),
    Crossing("fast_hot_low", "ff", "ff, 0.665 V, 125 C", (("vdd", 0.665), ("temp", 125))),
    Crossing("ff_passives_high", "ff", "ff, passives x1.2", (("rscale", 1.2), ("cscale", 1.2)),
             own_corner=True),
]
OWN_CONFIG = "crossings.toml"

# figures each bench prints, with how many times; None allows one or more
FIGURES = {
    "ring": {"f_low_ghz": 1, "f_high_ghz": 1, "overlap_pct": 1, "step_min_pct": 1,
             "step_max_pct": 1, "f_preset_lo_ghz": 1, "f_preset_mid_ghz": 1,
             "f_preset_hi_ghz": 1, "power_mw": 1, "kvco_ghz_per_v": None, "kvco_ratio_min": 1,
             "kvco_ratio_max": 1},
    "fllpump": {"up_ua_020": 1, "up_ua_035": 1, "up_ua_050": 1, "dn_ua_020": 1, "dn_ua_035": 1,
                "dn_ua_050": 1, "mismatch_pct": 1, "leak_na": 1, "off_leak_na": 1,
                "off_supply_ua": 1, "q_up_fc": 1, "q_dn_fc": 1, "pulse_mismatch_pct": 1,
                "q_both_fc": 1},
    "outbuf": {"rise_ps": 1, "fall_ps": 1, "duty_pct": 1, "period_ps": 1, "min_high_ps": 1,
               "min_low_ps": 1, "pulses": 1, "power_uw": 1, "quiet_mv": 1},
    "gmpump": {"gm_us_20": 1, "gm_us_35": 1, "gm_us_50": 1, "offset_ac_20": 1, "offset_ac_35": 1,
               "offset_ac_50": 1, "width_ps": 1, "gm_min_us": 1, "gm_max_us": 1,
               "offset_ac_max": 1, "leak_na": 1, "ripple_mv": 1, "power_uw": 1},
    "div2": {"fmax_ghz": 1, "power_mw_6ghz": 1, "power_mw_12ghz": 1},
    # thresholds for a positive and then a negative difference
    "slipdet": {"threshold_mv": 2, "threshold_lowcm_mv": 1, "threshold_highcm_mv": 1,
                "quiet_after_strobe": 1, "set_by_upz": 1, "set_by_dnz": 1, "cleared_by_clr": 1},
    "preset": {"vlo_v": 1, "v6_v": 1, "vmid_v": 1, "v8_v": 1, "vhi_v": 1, "level_err_mv": 1,
               "settle_ns": 1, "step_settle_ns": 1,
               "drift_uv": 1, "drift_020_uv": 1, "drift_050_uv": 1, "power_on_uw": 1,
               "power_off_uw": 1},
    # reset pulses beside the up and then the down search
    "deadzone": {"reset_ps": 2, "whole_up_pct": 1, "dz_up_ps": 1, "whole_dn_pct": 1,
                 "dz_dn_ps": 1, "open_up_pct": 1, "open_dn_reset_ps": 1},
    "pulser": {"pulse_code0_ps": 1, "pulse_code8_ps": 1, "pulse_code16_ps": 1,
               "pulse_code24_ps": 1, "pulse_code31_ps": 1, "pulse_min_ps": 1, "pulse_max_ps": 1,
               "step_ps": 1, "lin_err_codes": 1, "lin_err_pct": 1, "pulse_start_ps": 1,
               "en_off_peak_v": 1, "posc_code8_ps": 1, "posc_code24_ps": 1, "power_uw": 1},
    "sampler": {"kpd_v_per_rad": 1, "peak_v": 1, "clks_delay_ps": 1, "vcm_v": 1,
                "pedestal_mv": 1, "pedestal_diff_mv": 1, "hold_droop_mv": 1, "droop_mv": 1,
                "power_uw": 1, "track_bw_ghz": 1, "gain_peak": 1, "err6_pct": 1},
    # reset pulses with div late and then early
    "pfd": {"held_mv": 1, "gain_up": 1, "reset_ps": 2, "power_uw": 1, "gain_dn": 1,
            "ref2_period_ns": 1, "slow_div_up_duty": 1, "slow_div_dn_duty": 1},
    "divider": {**{f"ratio_{n}": 1 for n in range(16, 25)}, "reset_cycles": 1,
                "power_mw_6ghz": 1, "power_mw_3ghz": 1, "ratio_16_slow": 1, "div_ok": 1},
    "counter": {"ring_count": 1, "osc_count": 1, "count_error": 1, "power_gated_mw": 1,
                "power_counting_mw": 1, "fmax_ghz": 1},
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FIGURE_ITEM = re.compile(rf"\w+=(?:none|{NUMBER}(?:\.\.{NUMBER})?)")
ROW_LINE = re.compile(r"^row (\w[\w.+-]*), (met|missed|measured|not measured)"
                      r"(?: on the schematic)?: (.*)$")
CLOSING = "Not a sign-off."


class Garbled(ValueError):
    pass


class NotJudged(ValueError):
    pass


@dataclass
class Outcome:
    """one bench at one crossing; fault says why it stopped"""
    bench: str
    fault: str = ""
    figures: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    unjudged: str = ""

    @property
    def verdict(self):
        if self.fault:
            return "stopped"
        if self.misses:
            return "missed"
        if self.unjudged:
            return "not judged"
        return "works"


# signoff's output

def point_changes(crossing):
    """the conditions that a crossing changes, as signoff writes them in its lines"""
    if crossing.own_corner:
        return []
    return sorted(f"{name}={float(value)}" for name, value in crossing.changes)


def read_summary(text, crossing, rows_of):
    """{bench: fault or ""} and {row: (status, text)} from the output of one signoff sim

    A bench with no line, or with a line for other conditions, gets that as its fault."""
    bench_line = re.compile(rf"^({'|'.join(BENCHES)}) {re.escape(crossing.label)}"
                            rf"((?: \w+=\S+)*): (.*)$")
    faults, rows = {}, {}
    for line in text.splitlines():
        hit = bench_line.match(line)
        if hit:
            bench, changes, summary = hit.groups()
            if bench in faults:
                faults[bench] = f"signoff printed two lines for the bench: {line!r}"
            elif sorted(changes.split()) != point_changes(crossing):
                faults[bench] = f"signoff ran the bench at{changes or ' the plain corner'}"
            else:
                faults[bench] = summary_fault(summary)
            continue
        if line.startswith("row "):
            hit = ROW_LINE.match(line)
            if not hit:
                raise Garbled(f"unreadable row line: {line!r}")
            rows[hit.group(1)] = (hit.group(2), hit.group(3))
    closed = any(line.startswith(CLOSING) for line in text.splitlines())
    for bench in BENCHES:
        if bench not in faults:
            faults[bench] = ("signoff printed no line for the bench" if closed else
                             f"signoff stopped before it printed the bench: {last_words(text)}")
    wanted = {row for bench in BENCHES for row in rows_of.get(bench, [])}
    for row in wanted - set(rows):
        rows[row] = ("not measured", "signoff printed no line for the row")
    return faults, rows


def summary_fault(summary):
    """empty for a list of figures; otherwise the fault that signoff gave"""
    items = summary.split(", ")
    if items and items[-1].endswith(" more"):
        items[-1] = re.sub(r" and \d+ more$", "", items[-1])
    if all(FIGURE_ITEM.fullmatch(item) for item in items):
        return ""
    return summary.strip() or "signoff gave no figures and no fault"


def last_words(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


# the bench's own log

def printed(text):
    """{name: [values]} of the log's lines 'name = value'; a value that is no number is nan"""
    found = {}
    for line in text.splitlines():
        hit = PRINTED.match(line)
        if not hit:
            continue
        name, word = hit.group(1).lower(), hit.group(2)
        value = float(word) if re.fullmatch(NUMBER, word) else math.nan
        found.setdefault(name, []).append(value)
    return found


def bench_figures(bench, text):
    """the bench's own figures from its log; a missing, failed or repeated one raises"""
    found = printed(text)
    figures, problems = {}, []
    for name, count in FIGURES[bench].items():
        values = found.get(name, [])
        if not values:
            problems.append(f"{name} was not printed")
        elif not all(math.isfinite(value) for value in values):
            problems.append(f"the measure behind {name} failed")
        elif count is not None and len(values) != count:
            problems.append(f"{name} was printed {len(values)} times, not {count}")
        else:
            figures[name] = values
    if problems:
        raise Garbled("; ".join(problems))
    return figures


def conditions(text):
    """process, temperature and parameters that a deck or header sets; the last .param wins"""
    found = {}
    model = re.findall(r"(?im)^\.include\s+\S*7nm_(tt|ss|ff)\.pm\s*$", text)
    if model:
        found["process"] = model[-1].lower()
    temps = re.findall(rf"(?im)^\.temp\s+({NUMBER})\s*$", text)
    if temps:
        found["temp"] = float(temps[-1])
    for name, value in re.findall(rf"(?im)^\.param\s+(vdd|rscale|cscale|wscale)\s*=\s*({NUMBER})\s*$",
                                  text):
        found[name.lower()] = float(value)
    return found


def expected_conditions(crossing, corners):
    corner = corners[crossing.corner]
    wanted = {"process": corner["process"], "temp": float(corner["temp"]),
              "vdd": float(corner["vdd"])}
    wanted |= {name: float(value) for name, value in corner.get("params", {}).items()}
    wanted |= {name: float(value) for name, value in crossing.changes}
    return wanted


def own_config(corners):
    """the configuration that adds a corner for each crossing that --at can't reach"""
    lines = ["# written by drisa.crossings for its passive crossings",
             f'include = "{CONFIG}"']
    for crossing in CROSSINGS:
        if not crossing.own_corner:
            continue
        wanted = expected_conditions(crossing, corners)
        names = dict.fromkeys([*corners[crossing.corner].get("params", {}),
                               *(name for name, _ in crossing.changes)])
        params = ", ".join(f"{name} = {wanted[name]:g}" for name in names)
        lines += ["", "[[corner]]", f'name = "{crossing.name}"',
                  f'process = "{wanted["process"]}"', f"vdd = {wanted['vdd']:g}",
                  f"temp = {wanted['temp']:g}", f"params = {{ {params} }}"]
    return "\n".join(lines) + "\n"


def condition_fault(found, wanted):
    wrong = []
    for name, value in wanted.items():
        if name not in found:
            wrong.append(f"{name} is not set")
        elif isinstance(value, str):
            if found[name] != value:
                wrong.append(f"{name} is {found[name]}, not {value}")
        elif abs(found[name] - value) > 1e-9:
            wrong.append(f"{name} is {found[name]:g}, not {value:g}")
    return "; ".join(wrong)


def run_files(folder, bench):
    """the deck or header that set the run's conditions, and the log with its figures"""
    runs = sorted(path for path in (folder / "spec" / bench).glob("*") if path.is_dir())
    if len(runs) != 1:
        raise Garbled(f"expected one run folder under {folder / 'spec' / bench}, found {len(runs)}")
    run = runs[0]
    if bench == "ring":
        return run / "header.spice", run / "command.log"
    return run / "run.sp", run / "run.log"


# judging blocks without rows, from what their benches measure

def one(figures, name):
    return figures[name][0]


def need(context, name, why):
    if context.get(name) is None:
        raise NotJudged(why)
    return context[name]


def judge_fllpump(f, context):
    misses = []
    levels = ("020", "035", "050")
    up = [one(f, f"up_ua_{level}") for level in levels]
    dn = [one(f, f"dn_ua_{level}") for level in levels]
    if min(up) <= 0 or min(dn) <= 0:
        misses.append(f"the pump's current at 0.20, 0.35 and 0.50 V is {fmt_list(up)} uA up and "
                      f"{fmt_list(dn)} uA down, not every one positive")
    if one(f, "q_up_fc") <= 0 or one(f, "q_dn_fc") <= 0:
        misses.append(f"a 300 ps pulse gives {fmt(one(f, 'q_up_fc'))} fC up and "
                      f"{fmt(one(f, 'q_dn_fc'))} fC down, not both positive")
    floor_na = 10 * min(up + dn)
    for name in ("leak_na", "off_leak_na"):
        if one(f, name) > floor_na:
            misses.append(f"{name} is {fmt(one(f, name))} nA, over 1% of the least pump "
                          f"current ({fmt(floor_na)} nA)")
    return misses


def judge_outbuf(f, context):
    misses = []
    period = one(f, "period_ps")
    if abs(period - 1e12 / 6e9) > 0.01 * 1e12 / 6e9:
        misses.append(f"the output period is {fmt(period)} ps, not the input's 166.7 ps")
    shortest = min(one(f, "min_high_ps"), one(f, "min_low_ps"))
    if shortest < period / 3:
        misses.append(f"the shortest high or low time is {fmt(shortest)} ps, under a third of "
                      f"the period, so oe cut a pulse")
    vdd = need(context, "vdd", "the supply of the run is unknown")
    if one(f, "quiet_mv") > 100 * vdd:
        misses.append(f"out reaches {fmt(one(f, 'quiet_mv'))} mV while oe is low, over 10% of "
                      f"the supply")
    return misses


def judge_gmpump(f, context):
    gm = [one(f, f"gm_us_{level}") for level in (20, 35, 50)]
    if min(gm) <= 0:
        return [f"gm at 0.20, 0.35 and 0.50 V is {fmt_list(gm)} uS, not every one positive"]
    if one(f, "width_ps") <= 0:
        return [f"the pulse width is {fmt(one(f, 'width_ps'))} ps"]
    return []


def judge_div2(f, context):
    top = need(context, "f_high_ghz", "the ring bench stopped, so the top band is unknown")
    if one(f, "fmax_ghz") < top:
        return [f"it toggles up to {fmt(one(f, 'fmax_ghz'))} GHz, below the top band's "
                f"{fmt(top)} GHz"]
    return []


def judge_slipdet(f, context):
    misses = []
    thresholds = f["threshold_mv"] + [one(f, "threshold_lowcm_mv"), one(f, "threshold_highcm_mv")]
    # the bench searches 0 to 300 mV, and a comparator that never trips ends at its top
    if max(thresholds) > 295 or min(thresholds) < 1:
        misses.append(f"a threshold search ended at the edge of its 0 to 300 mV range "
                      f"({fmt_list(thresholds)} mV)")
    for name in ("quiet_after_strobe", "set_by_upz", "set_by_dnz", "cleared_by_clr"):
        if one(f, name) < 0.9:
            misses.append(f"{name} is {fmt(one(f, name))} of the supply, under 0.9")
    peak = need(context, "peak_v", "the sampler bench stopped, so the held peak is unknown")
    if max(thresholds) >= 1000 * peak:
        misses.append(f"the highest threshold, {fmt(max(thresholds))} mV, is not under the "
                      f"sampler's held peak of {fmt(1000 * peak)} mV")
    return misses


def judge_preset(f, context):
    misses = []
    levels = [one(f, name) for name in ("vlo_v", "v6_v", "vmid_v", "v8_v", "vhi_v")]
    if not all(a < b for a, b in zip(levels, levels[1:])):
        misses.append(f"the levels are {fmt_list(levels)} V, not rising")
    # the start-up sequence gives the preset 32 reference cycles
    if one(f, "settle_ns") > 128:
        misses.append(f"the filter settles in {fmt(one(f, 'settle_ns'))} ns, over the 128 ns "
                      f"settle step")
    # the gain step's 16 settle cycles at 250 MHz before each count
    if one(f, "step_settle_ns") > 64:
        misses.append(f"a gain step's tap settles in {fmt(one(f, 'step_settle_ns'))} ns, over "
                      f"the 64 ns before its count")
    return misses


def judge_deadzone(f, context):
    misses = []
    for name in ("whole_up_pct", "whole_dn_pct", "open_up_pct"):
        if abs(one(f, name) - 100) > 10:
            misses.append(f"{name} is {fmt(one(f, name))}%, not within 10% of a whole pulse")
    if one(f, "open_dn_reset_ps") <= 0:
        misses.append("with en low the reset pulse does not pass")
    return misses


def judge_pulser(f, context):
    misses = []
    widths = [one(f, f"pulse_code{code}_ps") for code in (0, 8, 16, 24, 31)]
    if any(b <= a for a, b in zip(widths, widths[1:])):
        misses.append(f"the widths at codes 0, 8, 16, 24 and 31 are {fmt_list(widths)} ps, "
                      f"not rising")
    vdd = need(context, "vdd", "the supply of the run is unknown")
    if one(f, "en_off_peak_v") > 0.1 * vdd:
        misses.append(f"with en low the output reaches {fmt(one(f, 'en_off_peak_v'))} V, over "
                      f"10% of the supply")
    periods = [one(f, "posc_code8_ps"), one(f, "posc_code24_ps")]
    if not 0 < periods[0] < periods[1]:
        misses.append(f"the oscillator's period at codes 8 and 24 is {fmt_list(periods)} ps, "
                      f"not rising")
    return misses


def judge_sampler(f, context):
    misses = []
    if one(f, "kpd_v_per_rad") <= 0:
        misses.append(f"the gain is {fmt(one(f, 'kpd_v_per_rad'))} V/rad")
    if one(f, "track_bw_ghz") < 12:
        misses.append(f"the tracking bandwidth is {fmt(one(f, 'track_bw_ghz'))} GHz, under "
                      f"twice 6 GHz")
    return misses


def judge_pfd(f, context):
    misses = []
    vdd = need(context, "vdd", "the supply of the run is unknown")
    if one(f, "held_mv") > 100 * vdd:
        misses.append(f"an output reaches {fmt(one(f, 'held_mv'))} mV in reset, over 10% of "
                      f"the supply")
    for name in ("gain_up", "gain_dn"):
        if abs(one(f, name) - 1) > 0.1:
            misses.append(f"{name} is {fmt(one(f, name))}, not within 10% of one")
    if abs(one(f, "ref2_period_ns") - 8) > 0.08:
        misses.append(f"the halved reference has a period of {fmt(one(f, 'ref2_period_ns'))} ns, "
                      f"not 8 ns")
    if one(f, "slow_div_up_duty") <= one(f, "slow_div_dn_duty"):
        misses.append(f"with a slow divider up is high for {fmt(one(f, 'slow_div_up_duty'))} and "
                      f"dn for {fmt(one(f, 'slow_div_dn_duty'))} of the time, so up does not lead")
    return misses


def judge_divider(f, context):
    wrong = [f"{fmt(one(f, f'ratio_{n}'))} for {n}" for n in range(16, 25)
             if abs(one(f, f"ratio_{n}") - n) > 0.05]
    if abs(one(f, "ratio_16_slow") - 16) > 0.05:
        wrong.append(f"{fmt(one(f, 'ratio_16_slow'))} for 16 with a 1 GHz clock")
    misses = [f"the ratio is {', '.join(wrong)}"] if wrong else []
    if one(f, "div_ok") != 1:
        misses.append(f"the bench's own check div_ok is {fmt(one(f, 'div_ok'))}")
    return misses


def judge_counter(f, context):
    misses = []
    if one(f, "count_error") != 0:
        misses.append(f"the counts are {fmt(one(f, 'count_error'))} off in all (ring "
                      f"{fmt(one(f, 'ring_count'))} of 56, oscillator {fmt(one(f, 'osc_count'))} "
                      f"of 24)")
    top = need(context, "f_high_ghz", "the ring bench stopped, so the top band is unknown")
    if one(f, "fmax_ghz") < top:
        misses.append(f"it counts exactly up to {fmt(one(f, 'fmax_ghz'))} GHz, below the top "
                      f"band's {fmt(top)} GHz")
    return misses


JUDGES = {"fllpump": judge_fllpump, "outbuf": judge_outbuf, "gmpump": judge_gmpump,
          "div2": judge_div2, "slipdet": judge_slipdet, "preset": judge_preset,
          "deadzone": judge_deadzone, "pulser": judge_pulser, "sampler": judge_sampler,
          "pfd": judge_pfd, "divider": judge_divider, "counter": judge_counter}

RULES = {
    "ring": "The specification's rows range_low, range_high and band_overlap, as signoff judges "
            "them at the crossing.",
    "fllpump": "Up and down currents positive at 0.20, 0.35 and 0.50 V, positive charge from a "
               "300 ps pulse each way, and both leakages under 1% of the least current.",
    "outbuf": "Output period within 1% of the 6 GHz input's, no high or low time under a third "
              "of the period around the oe changes, and out under 10% of the supply while oe "
              "is low.",
    "gmpump": "Positive gm at 0.20, 0.35 and 0.50 V, and a pulse that opens.",
    "div2": "Highest frequency divided cleanly at or above the top band (the ring bench's "
            "f_high_ghz at the same crossing).",
    "slipdet": "Every threshold search ends inside its 0 to 300 mV range, below the sampler's "
               "held peak at the same crossing, and the flag is quiet, set by upz and by dnz, "
               "and cleared, each within 10% of a rail.",
    "preset": "Levels rising from vlo to vhi, and the filter settled to 2 mV within the 128 ns "
              "settle step of the start-up sequence.",
    "deadzone": "The project's rows dead_zone_up and dead_zone_dn as signoff judges them, a "
                "pulse longer than the dead zone passing whole within 10%, and every pulse "
                "passing with en low.",
    "pulser": "The project's row pulse_reach as signoff judges it, widths rising over codes 0, "
              "8, 16, 24 and 31, no pulse over 10% of the supply with en low, and an oscillator "
              "period that rises from code 8 to code 24.",
    "sampler": "Positive gain and a tracking bandwidth of at least twice 6 GHz.",
    "pfd": "Outputs under 10% of the supply in reset, pulse-width gain within 10% of one each "
           "way, the reference halved to an 8 ns period, and up leading for a slow divider.",
    "divider": "Every ratio from 16 to 24, and 16 with a 1 GHz clock, within 0.05 of N, and "
               "the bench's own div_ok.",
    "counter": "Exact counts in every window (count_error 0), and exact counting up to the top "
               "band (the ring bench's f_high_ghz at the same crossing).",
}


def judge(outcome, context):
    """misses of the block's rows and of its works rules; a rule that can't be judged says so"""
    for row, (status, text) in outcome.rows.items():
        if status == "not measured":
            outcome.fault = outcome.fault or f"signoff did not measure the row {row}: {text}"
        elif status == "missed":
            outcome.misses.append(f"the row {row} is missed at {text}")
    if outcome.fault or outcome.bench not in JUDGES:
        return outcome
    try:
        outcome.misses += JUDGES[outcome.bench](outcome.figures, context)
    except NotJudged as why:
        outcome.unjudged = str(why)
    return outcome


# one crossing

def rows_of_benches(config):
    """names of the [[spec]] rows that each bench's figures feed, from the configuration"""
    text = (ROOT / config).read_text()
    data = tomllib.loads(text)
    specs = list(data.get("spec", []))
    if "include" in data:
        specs += tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])
    rows = {}
    for spec in specs:
        bench = spec.get("figure", "").split(".")[0]
        if bench in BENCHES and not spec.get("stretch"):
            rows.setdefault(bench, []).append(spec["name"])
    return rows


def corners_of(config):
    data = tomllib.loads((ROOT / config).read_text())
    limits = tomllib.loads((ROOT / data["include"]).read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def read_crossing(crossing, text, folder, rows_of, corners):
    """an Outcome for each bench of one crossing, from signoff's output and the run folders"""
    try:
        faults, rows = read_summary(text, crossing, rows_of)
    except Garbled as why:
        faults = {bench: f"signoff's output could not be read: {why}" for bench in BENCHES}
        rows = {}
    wanted = expected_conditions(crossing, corners)
    outcomes = {}
    for bench in BENCHES:
        outcome = Outcome(bench, fault=faults[bench],
                          rows={row: rows[row] for row in rows_of.get(bench, []) if row in rows})
        if not outcome.fault:
            try:
                setting, log = run_files(folder, bench)
                wrong = condition_fault(conditions(setting.read_text()), wanted)
                if wrong:
                    raise Garbled(f"the run's conditions did not take: {wrong}")
                outcome.figures = bench_figures(bench, log.read_text(errors="replace"))
            except (Garbled, OSError) as why:
                outcome.fault = str(why)
        outcomes[bench] = outcome

    context = {"vdd": wanted["vdd"]}
    if not outcomes["ring"].fault:
        context["f_high_ghz"] = one(outcomes["ring"].figures, "f_high_ghz")
    if not outcomes["sampler"].fault:
        context["peak_v"] = one(outcomes["sampler"].figures, "peak_v")
    for outcome in outcomes.values():
        judge(outcome, context)
    return outcomes


def run_crossing(crossing, out):
    """run signoff sim for one crossing; its output, CPU seconds and wall seconds"""
    log = out / f"{crossing.name}.log"
    start = time.monotonic()
    with open(log, "w") as stream:
        process = subprocess.Popen(crossing.command(out), cwd=ROOT, stdout=stream,
                                   stderr=subprocess.STDOUT)
        # wait4 counts the signoff process with every simulator it waited for
        _, status, usage = os.wait4(process.pid, 0)
    wall = time.monotonic() - start
    text = log.read_text(errors="replace")
    return text, usage.ru_utime + usage.ru_stime, wall, os.waitstatus_to_exitcode(status)


def commit_label():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                            capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             check=True, capture_output=True, text=True).stdout.strip()
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


# the document

def fmt(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def fmt_list(values):
    return ", ".join(fmt(value) for value in values)


def cell(outcome, name):
    if outcome.fault or name not in outcome.figures:
        return "stopped" if outcome.fault else ""
    values = outcome.figures[name]
    if len(values) > 2:
        return f"{fmt(min(values))} to {fmt(max(values))}"
    return " / ".join(fmt(value) for value in values)


def finding(bench, crossing, outcome):
    if outcome.verdict == "stopped":
        fault = outcome.fault.replace(f"{ROOT}/", "").rstrip(".")
        return f"The {bench} bench stopped at {crossing.title}: {fault}."
    if outcome.verdict == "missed":
        return f"The {bench} bench missed at {crossing.title}: " + "; ".join(outcome.misses) + "."
    if outcome.verdict == "not judged":
        return f"The {bench} bench ran at {crossing.title} but was not judged: {outcome.unjudged}."
    return ""


def run_label(timing):
    """the commit of the runs, with the runs of each where they differ"""
    groups = {}
    for crossing in CROSSINGS:
        groups.setdefault(timing[crossing.name]["label"], []).append(crossing.title)
    if len(groups) == 1:
        return f"its runs on {next(iter(groups))}"
    return "its runs on " + " and ".join(f"{label} ({'; '.join(titles)})"
                                         for label, titles in groups.items())


def document(results, timing):
    """doc/crossings.md from every crossing's outcomes"""
    lines = [f"Generated by drisa/crossings.py (make crossings) from {run_label(timing)}; "
             f"edit the generator, not this file.", "", "# Crossings", ""]
    lines += [
        "Every block bench and the ring bench ran once under `signoff sim` at the four "
        "crossings that the specification's ranges allow, and at the plain ss and ff corners "
        "in the same way, so that each crossing stands beside its own corner. All figures "
        "are from the schematic (transistors, no layout), one run each. A crossing changes only what its name says, and keeps the rest of its "
        "corner.", "",
        "A supply and temperature crossing runs as `signoff sim signoff/drisa.toml` with "
        "every bench, `--corner` and one `--at` for each changed condition, "
        f"`--out build/crossings/NAME` and `-j {JOBS}`. signoff sim refuses `--at rscale` "
        "and `--at cscale` for a deck that names them only in its cells, so each passive "
        f"crossing runs in the same way as a corner of its own in build/crossings/{OWN_CONFIG}, "
        "which the generator writes and which includes signoff/drisa.toml. The generator "
        "checks in each run's deck or header that the process, supply, temperature and "
        "passive scales took.", ""]
    lines += ["| run | process | supply | temperature | passives | CPU minutes | wall minutes |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    for crossing in CROSSINGS:
        setting = timing[crossing.name]["conditions"]
        lines.append(f"| {crossing.title} | {crossing.corner} | {setting['vdd']:g} V | "
                     f"{setting['temp']:g} C | R x{setting['rscale']:g}, C x{setting['cscale']:g} | "
                     f"{timing[crossing.name]['cpu'] / 60:.1f} | "
                     f"{timing[crossing.name]['wall'] / 60:.1f} |")
    cpu = sum(timing[crossing.name]["cpu"] for crossing in CROSSINGS) / 60
    wall = sum(timing[crossing.name]["wall"] for crossing in CROSSINGS) / 60
    lines += ["", f"The six runs took {cpu:.1f} CPU minutes and {wall:.1f} minutes of wall time "
                  f"added over the runs, each with {JOBS} benches side by side.", ""]

    lines += ["## Verdicts", "",
              "A block works where its rows are met and its bench shows the function given in "
              "the last table. It stopped where signoff or the bench gave no figure (an ngspice "
              "error, a failed measure), and it missed where a row or a rule failed.", ""]
    lines += ["| block | " + " | ".join(crossing.title for crossing in CROSSINGS) + " |",
              "| --- |" + " --- |" * len(CROSSINGS)]
    for bench in BENCHES:
        lines.append(f"| {bench} | " + " | ".join(results[crossing.name][bench].verdict
                                                  for crossing in CROSSINGS) + " |")
    found = [finding(bench, crossing, results[crossing.name][bench])
             for bench in BENCHES for crossing in CROSSINGS]
    found = [sentence for sentence in found if sentence]
    lines.append("")
    if found:
        lines += [f"- {sentence}" for sentence in found]
    else:
        lines.append("Every block works at every crossing.")
    lines.append("")

    lines += ["## Figures", "",
              "Each table holds the figures that the bench prints. A figure printed twice shows "
              "both values in order, and one printed more often shows its range.", ""]
    for bench in BENCHES:
        lines += [f"### {bench}", "",
                  "| figure | " + " | ".join(crossing.title for crossing in CROSSINGS) + " |",
                  "| --- |" + " --- |" * len(CROSSINGS)]
        for name in FIGURES[bench]:
            lines.append(f"| {name} | " + " | ".join(cell(results[crossing.name][bench], name)
                                                      for crossing in CROSSINGS) + " |")
        lines.append("")

    lines += ["## Rules", "", "| block | works when |", "| --- | --- |"]
    lines += [f"| {bench} | {RULES[bench]} |" for bench in BENCHES]
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="drisa.crossings")
    parser.add_argument("--reuse", action="store_true",
                        help="write the document from the recorded runs, simulating nothing")
    parser.add_argument("--only", nargs="+", choices=[c.name for c in CROSSINGS],
                        metavar="CROSSING",
                        help="run these crossings again and keep the others' recorded runs")
    parser.add_argument("--parallel", type=int, default=1, metavar="N",
                        help="crossings run at once, each with its own benches two at a time")
    args = parser.parse_args(argv)
    if args.parallel < 1:
        parser.error("--parallel must be 1 or more")

    out = ROOT / OUT
    out.mkdir(parents=True, exist_ok=True)
    record = out / "run.json"
    rows_of = rows_of_benches(CONFIG)
    corners = corners_of(CONFIG)

    saved = {}
    if args.reuse or args.only:
        try:
            saved = json.loads(record.read_text())
        except (OSError, ValueError) as why:
            print(f"crossings: no readable record of earlier runs in {record}: {why}",
                  file=sys.stderr)
            return 1
    if not args.reuse:
        (out / OWN_CONFIG).write_text(own_config(corners))
        label = commit_label()
        chosen = [c for c in CROSSINGS if not args.only or c.name in args.only]

        def one(crossing):
            print(f"crossings: {' '.join(crossing.command(OUT))}", flush=True)
            _, cpu, wall, code = run_crossing(crossing, out)
            print(f"crossings: {crossing.name} took {cpu / 60:.1f} CPU minutes, "
                  f"{wall / 60:.1f} wall minutes, signoff exit {code}", flush=True)
            return crossing.name, {"label": label, "cpu": cpu, "wall": wall, "exit": code}

        with ThreadPoolExecutor(args.parallel) as pool:
            for name, entry in pool.map(one, chosen):
                saved[name] = entry
                record.write_text(json.dumps(saved, indent=1))

    results = {}
    for crossing in CROSSINGS:
        log = out / f"{crossing.name}.log"
        if crossing.name not in saved or not log.exists():
            print(f"crossings: {crossing.name} has no recorded run", file=sys.stderr)
            return 1
        saved[crossing.name]["conditions"] = expected_conditions(crossing, corners)
        results[crossing.name] = read_crossing(crossing, log.read_text(errors="replace"),
                                               out / crossing.name, rows_of, corners)

    (ROOT / DOC).write_text(document(results, saved))
    for crossing in CROSSINGS:
        for bench in BENCHES:
            sentence = finding(bench, crossing, results[crossing.name][bench])
            if sentence:
                print(sentence)
    stopped = [f"{bench} at {crossing.name}" for crossing in CROSSINGS for bench in BENCHES
               if results[crossing.name][bench].verdict == "stopped"]
    if stopped:
        print(f"crossings: {len(stopped)} bench runs stopped: {', '.join(stopped)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
