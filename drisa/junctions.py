import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ASAP7 design rule manual, sections 3.3 (FIN), 3.4 (GATE) and 3.5 (ACTIVE)
FIN_PITCH = 27e-9         # FIN.S.1, and ACTIVE.W.2 steps the active in whole fins
GATE_PITCH = 54e-9        # GATE.S.1
GATE_WIDTH = 20e-9        # GATE.W.1
END_EXTENSION = 25e-9     # GATE.ACTIVE.EX.2, active past the last gate
INNER = GATE_PITCH - GATE_WIDTH

# a device is folded into fingers of at most this many fins, an even number of them with
# the drains inside, so that a long gate never runs over more than 432 nm of active
FINGER_FINS = 16

KEYS = ("asej", "adej", "psej", "pdej")
DEVICE = re.compile(r"^\s*[Nn]\S*\s")
PARAM = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


class JunctionError(ValueError):
    pass


def fingers(nfin):
    if nfin <= FINGER_FINS:
        return 1
    return 2 * math.ceil(nfin / (2 * FINGER_FINS))


def rule(nfin):
    """source area, drain area, source perimeter and drain perimeter of a device of
    nfin fins, in m2 and m

    Each diffusion between two gates is INNER long and has no edge across the fins, as
    gates bound it on both sides; an end diffusion is END_EXTENSION long and keeps its
    outer edge. Every diffusion keeps its two edges along the fins."""
    if not isinstance(nfin, (int, float)) or not math.isfinite(nfin) or nfin < 1:
        raise JunctionError(f"nfin {nfin!r} is not a fin count")
    count = fingers(nfin)
    width = nfin / count * FIN_PITCH
    end_area, end_edge = width * END_EXTENSION, 2 * END_EXTENSION + width
    inner_area, inner_edge = width * INNER, 2 * INNER
    if count == 1:
        return end_area, end_area, end_edge, end_edge
    drains = count // 2
    sources = drains - 1
    return (sources * inner_area + 2 * end_area, drains * inner_area,
            sources * inner_edge + 2 * end_edge, drains * inner_edge)


def planar(nfin):
    """the planar convention of the first trial: every diffusion INNER long, with one
    edge across the fins, and no folding"""
    width = nfin * FIN_PITCH
    area, edge = width * INNER, 2 * INNER + width
    return area, area, edge, edge


def single_finger(symbol, length=END_EXTENSION):
    """one finger's areas and perimeters as expressions of a subcircuit parameter"""
    area = f"{FIN_PITCH * length:.4g}*{symbol}"
    edge = f"{2 * length:.4g}+{FIN_PITCH:.4g}*{symbol}"
    return [f"{{{area}}}", f"{{{area}}}", f"{{{edge}}}", f"{{{edge}}}"]


def subckt_params(text):
    """default parameter values of each subcircuit, and every value its instances give"""
    values = {}
    for head in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)", text, re.M | re.I):
        name = head.group(1).lower()
        for key, value in PARAM.findall(head.group(2)):
            values.setdefault((name, key.lower()), []).append(value)
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0] not in "Xx":
            continue
        cell = next((w for w in reversed(words) if "=" not in w), "").lower()
        for key, value in PARAM.findall(" ".join(words[1:])):
            values.setdefault((cell, key.lower()), []).append(value)
    return values


def device_values(nfin, cell, params, name, trial=False):
    try:
        return [f"{v:.4g}" for v in (planar if trial else rule)(float(nfin))]
    except ValueError:
        pass
    symbol = nfin.strip("{}").strip()
    if not re.fullmatch(r"[A-Za-z_]\w*", symbol):
        raise JunctionError(f"device {name} has nfin={nfin}, which the rule cannot read")
    given = params.get((cell, symbol.lower()))
    if not given:
        raise JunctionError(f"device {name} takes nfin from {symbol}, which {cell} does not define")
    for value in given:
        try:
            fins = float(value)
        except ValueError:
            raise JunctionError(f"{cell} gives {symbol}={value}, which the rule cannot read")
        if fins > FINGER_FINS:
            raise JunctionError(f"{cell} gives {symbol}={value}, more than one finger")
    return single_finger(symbol, INNER if trial else END_EXTENSION)


def apply(text, params=None, trial=False):
    """text with the rule's junction areas and perimeters on every device line, or with
    the planar convention's where trial is set"""
    params = subckt_params(text) if params is None else params
    out, cell = [], None
    for line in text.splitlines():
        head = re.match(r"^\.subckt\s+(\S+)", line, re.I)
        if head:
            cell = head.group(1).lower()
        elif re.match(r"^\.ends\b", line, re.I):
            cell = None
        if not DEVICE.match(line):
            out.append(line)
            continue
        body, _, comment = line.partition("$")
        words = body.split()
        found = {k.lower(): v for k, v in PARAM.findall(body)}
        if len(words) < 6 or "nfin" not in found:
            raise JunctionError(f"device line has no nfin: {line.strip()}")
        values = device_values(found["nfin"], cell, params, words[0], trial)
        kept = [w for w in words if w.split("=")[0].lower() not in KEYS]
        kept += [f"{k}={v}" for k, v in zip(KEYS, values)]
        line = " ".join(kept)
        if comment:
            line += " $" + comment.rstrip()
        out.append(line)
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="junction areas and perimeters on every device")
    parser.add_argument("files", nargs="*", type=Path)
    parser.add_argument("--check", action="store_true", help="list files that differ, change none")
    parser.add_argument("--planar", type=Path, metavar="DIR",
                        help="write copies with the planar convention into DIR instead")
    args = parser.parse_args(argv)
    files = args.files or sorted((ROOT / "circuits").glob("*.sp"))
    texts = {path: path.read_text() for path in files}
    params = subckt_params("\n".join(texts.values()))
    if args.planar:
        args.planar.mkdir(parents=True, exist_ok=True)
        for path, text in texts.items():
            (args.planar / path.name).write_text(apply(text, params, trial=True))
        print(f"planar copies of {len(texts)} files in {args.planar}")
        return 0
    stale = []
    for path, text in texts.items():
        new = apply(text, params)
        if new != text:
            stale.append(path)
            if not args.check:
                path.write_text(new)
    for path in stale:
        print(f"{'differs' if args.check else 'written'}: {path}")
    return 1 if args.check and stale else 0


if __name__ == "__main__":
    sys.exit(main())
