import re
from pathlib import Path

from drisa.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"

# blocks whose whole view sits in the lean deck, and those that load the ring only
# through their first stage: the devices gated by the named input port
WHOLE = ("ring", "replica", "sampler", "filter", "preset")
FIRST_STAGES = {"div2": "clk", "counter": "ring", "outbuf": "in"}
KIT = ("BUFx4_ASAP7_75t_L",)

# codes and enables reach the blocks through about a kit buffer's output resistance
CODE_OHMS = 1e3
SOURCE_OHMS = 1e3
# preset code s2 s1 s0 of each level: 5/14 to 9/14 of vdd
PRESETS = {None: (0, 0, 0), "lo": (0, 0, 1), "lomid": (0, 1, 0), "mid": (0, 1, 1),
           "midhi": (1, 0, 0), "hi": (1, 0, 1)}


def subckt(text, name):
    """ports and body lines of subcircuit name in a netlist text, continuations joined"""
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*(?:\n\+[^\n]*)*)\n(.*?)^\.ends\b",
                      text, re.S | re.M | re.I)
    if not found:
        raise SpiceError(f"no subcircuit {name} in the netlist")
    head = found.group(1).replace("\n+", " ").split()
    ports = [word for word in head if "=" not in word and word.lower() != "params:"]
    body = re.sub(r"\n\+", " ", found.group(2))
    return ports, body.splitlines()


def first_stage(text, block, port):
    """subcircuit <block>_first with the block's devices whose gate is port, and the
    wire loads of the nets they drive; the rest of the block is left out"""
    ports, body = subckt(text, block)
    if port not in ports:
        raise SpiceError(f"{block} has no port {port}")
    devices = []
    for line in body:
        words = line.split()
        # transistor instance: name drain gate source bulk model ...
        if len(words) >= 6 and words[0][0] in "NnMm" and words[2] == port:
            devices.append(" ".join(line.split("$")[0].split()))
    if not devices:
        raise SpiceError(f"no device of {block} is gated by {port}")
    keep = {"vdd", "vss", port}
    nets = {w for line in devices for w in line.split()[1:5]}
    # the lean deck drives only the supplies and the input of a first stage
    other = sorted(nets & set(ports) - keep)
    if other:
        raise SpiceError(f"the first stage of {block} reaches its ports {', '.join(other)}")
    inner = sorted(nets - keep)
    lines = [f".subckt {block}_first vdd vss {port}"] + devices
    lines += [f"Cw_{net} {net} vss {{0.15f*wscale}}" for net in inner]
    lines.append(f".ends {block}_first")
    return "\n".join(lines) + "\n"


class LeanDeck:
    """the ring with its replica, the whole sampler, the filter and preset, and the
    first stages of the other blocks that the ring drives, each net between blocks with
    its wire load; the reference reaches the sampler through its kit buffer"""

    def __init__(self, corner, workdir=None, circuits=CIRCUITS):
        self.corner = corner
        workdir = Path(workdir or corner.workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        if corner.netlist:
            text = Path(corner.netlist).read_text()
            preamble = corner.preamble([])
        else:
            # by hand the blocks are copied once, so that every deck of a run sees the
            # same circuits while the files under circuits/ are being edited
            sources = {b: (Path(circuits) / f"{b}.sp").read_text() for b in WHOLE + tuple(FIRST_STAGES)}
            text = "".join(sources.values())
            blocks = workdir / "blocks.sp"
            blocks.write_text("".join(sources[b] for b in WHOLE))
            preamble = corner.preamble([blocks], kit=KIT)
        stages = workdir / "first_stages.sp"
        stages.write_text("".join(first_stage(text, b, p) for b, p in FIRST_STAGES.items()))
        self.preamble = preamble + f".include {stages.resolve()}\n"
        self.options = ".option method=trap klu"
        # for benches whose every run drives vctrl: the released preset only leaks into
        # it, and its 84 devices are a quarter of the deck's
        self.no_preset = False

    def text(self, title, *, band, stop, step, vctrl=None, preset=None, ref=None, ic=None,
             save=(), start=0.0, write=None, extra=(), ref_period=4e-9):
        """a transient of the lean deck

        vctrl drives the filter node through SOURCE_OHMS; with vctrl None the filter
        floats from its .ic (a preset holds it while preset names a level of PRESETS).
        ref None holds the reference low, so the sampler tracks; else it is a list of
        rising edge times, each followed by a falling edge half of ref_period later.
        With no_preset set the deck leaves the released preset out."""
        if self.no_preset and preset is not None:
            raise SpiceError(f"{title}: a preset level needs the preset")
        vdd = self.corner.vdd
        s2, s1, s0 = PRESETS[preset]
        # the ring and replica have their own supply, so that i(vcore) is their current
        lines = [f"lean ring deck, {title}", self.preamble, self.options,
                 "Vsup vdd 0 {vdd}", "Vcore vcore 0 {vdd}", "Vbuf vddl 0 {vdd}"]
        levels = {f"b{k}": (band >> k) & 1 for k in range(4)}
        levels.update(s0=s0, s1=s1, s2=s2, en=1, oe=1)
        for net, level in levels.items():
            lines += [f"V{net} {net}_src 0 {vdd * level:g}", f"R{net} {net}_src {net} {CODE_OHMS:g}"]
        if vctrl is not None:
            lines += [f"Vctl vctl_src 0 {vctrl:.6g}", f"Rctl vctl_src vctrl {SOURCE_OHMS:g}"]
        lines.append(reference(ref, vdd, period=ref_period))
        lines += [
            "Xbref 0 vddl ref_src ref BUFx4_ASAP7_75t_L",
            "Xring vcore 0 vctrl vbp b0 b1 b2 b3 p1 n1 p2 n2 p3 n3 ring",
            "Xreplica vcore 0 vctrl en vbp vbn replica",
            "Xsampler vdd 0 ref p3 n3 vbn clks sp sn sampler",
            "Xfilter vctrl vc1 0 filter",
            *([] if self.no_preset else ["Xpreset vdd 0 s0 s1 s2 vctrl vc1 preset"]),
            "Xdiv2 vdd 0 p1 div2_first",
            "Xcounter vdd 0 p1 counter_first",
            "Xoutbuf vdd 0 p2 outbuf_first",
        ]
        for net in ("b0", "b1", "b2", "b3", "s0", "s1", "s2", "en", "ref", "vctrl", "vc1", "vbp",
                    "vbn", "p1", "n1", "p2", "n2", "p3", "n3", "clks", "sp", "sn"):
            lines.append(f"Cw_{net} {net} 0 {{1f*wscale}}")
        lines += list(extra)
        lines += ic_lines(ic or {})
        vectors = " ".join(save) if save else "all"
        # no operating point: the ring's is found only by homotopy, if at all
        lines += [f".save {vectors}", ".control",
                  f"tran {step:.6g} {stop:.6g} {start:.6g} {step:.6g} uic",
                  f"write {write or title}.raw", ".endc", ".end"]
        return "\n".join(lines) + "\n"


def reference(edges, vdd, edge=20e-12, period=4e-9):
    if not edges:
        return "Vref ref_src 0 0"
    points = ["0 0"]
    for t in sorted(edges):
        points += [f"{t - edge / 2:.12g} 0", f"{t + edge / 2:.12g} {vdd:g}",
                   f"{t + period / 2 - edge / 2:.12g} {vdd:g}",
                   f"{t + period / 2 + edge / 2:.12g} 0"]
    return f"Vref ref_src 0 PWL({' '.join(points)})"


def ic_lines(state):
    """.ic lines for node voltages by name, eight a line"""
    nodes = [f"v({name})={value:.9g}" for name, value in state.items()]
    return [".ic " + " ".join(nodes[k:k + 8]) for k in range(0, len(nodes), 8)]
