import re

import pytest

from drisa.lean import CIRCUITS, PRESETS, LeanDeck, first_stage, subckt
from drisa.spice import Corner, SpiceError

BLOCK = """* a decoy whose name starts like the block's
.subckt chain_inv vdd vss a y
Nn y a vss vss nmos_lvt l=20n nfin=7
.ends chain_inv

.subckt chain vdd vss in en out
* input stage
Nn1 x in vss vss nmos_lvt l=20n nfin=2 $ light load
Np1 x in vdd vdd pmos_lvt
+ l=20n nfin=3
* second stage
Nn2 out x vss vss nmos_lvt l=20n nfin=4
Np2 out x vdd vdd pmos_lvt l=20n nfin=4
Ne out en vss vss nmos_lvt l=20n nfin=1
Cw1 x vss {0.15f*wscale}
.ends chain
"""

FIRST = """.subckt chain_first vdd vss in
Nn1 x in vss vss nmos_lvt l=20n nfin=2
Np1 x in vdd vdd pmos_lvt l=20n nfin=3
Cw_x x vss {0.15f*wscale}
.ends chain_first
"""


def test_first_stage_of_a_chain():
    assert first_stage(BLOCK, "chain", "in") == FIRST


def test_first_stage_keeps_only_the_gated_devices():
    text = first_stage(BLOCK, "chain", "in")
    assert "nfin=7" not in text and "Nn2" not in text and "Ne " not in text


def test_subckt_reads_ports_and_joins_continuations():
    ports, body = subckt(BLOCK, "chain")
    assert ports == ["vdd", "vss", "in", "en", "out"]
    assert "Np1 x in vdd vdd pmos_lvt l=20n nfin=3".split() in [line.split() for line in body]


def test_subckt_ports_leave_out_parameters():
    text = ".subckt inv vdd vss a y params: n=2 p=3\nNn y a vss vss nmos_lvt nfin={n}\n.ends inv\n"
    assert subckt(text, "inv")[0] == ["vdd", "vss", "a", "y"]


def test_first_stage_of_a_port_that_gates_nothing_fails():
    with pytest.raises(SpiceError, match="no device of chain is gated by out"):
        first_stage(BLOCK, "chain", "out")


def test_first_stage_of_a_port_the_block_lacks_fails():
    with pytest.raises(SpiceError, match="no port clk"):
        first_stage(BLOCK, "chain", "clk")


def test_first_stage_of_a_missing_subcircuit_fails():
    with pytest.raises(SpiceError, match="no subcircuit nokit_chain"):
        first_stage(BLOCK, "nokit_chain", "in")
    with pytest.raises(SpiceError):
        first_stage("", "chain", "in")


def test_first_stage_that_reaches_another_port_fails():
    # en would float in the lean deck
    footed = BLOCK.replace("Nn1 x in vss vss", "Nn1 x in en vss")
    with pytest.raises(SpiceError, match="reaches its ports en"):
        first_stage(footed, "chain", "in")


def test_lean_deck_keeps_its_nets_and_instances(tmp_path):
    deck = LeanDeck(Corner("tt", workdir=tmp_path), tmp_path)
    text = deck.text("probe", band=5, stop=1e-9, step=2e-12, vctrl=0.3, save=("p1", "i(vcore)"))
    instances = {line.split()[0]: line.split()[1:] for line in text.splitlines()
                 if line.startswith("X")}
    assert instances["Xring"] == "vcore 0 vctrl vbp b0 b1 b2 b3 p1 n1 p2 n2 p3 n3 ring".split()
    assert instances["Xreplica"] == "vcore 0 vctrl en vbp vbn replica".split()
    assert instances["Xsampler"] == "vdd 0 ref p3 n3 vbn clks sp sn sampler".split()
    assert {"Xfilter", "Xpreset", "Xdiv2", "Xcounter", "Xoutbuf", "Xbref"} <= set(instances)
    # band 5 is b0 and b2 high
    levels = dict(re.findall(r"^V(b\d) \S+ 0 (\S+)$", text, re.M))
    assert levels == {"b0": "0.7", "b1": "0", "b2": "0.7", "b3": "0"}
    stages = (tmp_path / "first_stages.sp").read_text()
    for name in ("div2_first", "counter_first", "outbuf_first"):
        assert f".subckt {name} vdd vss" in stages


@pytest.mark.parametrize("preset, code", [(None, "000"), ("lo", "001"), ("lomid", "010"),
                                          ("mid", "011"), ("midhi", "100"), ("hi", "101")])
def test_lean_deck_sets_the_preset_code(tmp_path, preset, code):
    deck = LeanDeck(Corner("tt", workdir=tmp_path), tmp_path)
    text = deck.text("probe", band=5, stop=1e-9, step=2e-12, preset=preset)
    levels = dict(re.findall(r"^V(s\d) \S+ 0 (\S+)$", text, re.M))
    assert set(levels.values()) <= {"0", "0.7"}
    assert "".join("1" if levels[f"s{k}"] == "0.7" else "0" for k in (2, 1, 0)) == code
    for net in ("s0", "s1", "s2"):
        assert f"Cw_{net} {net} 0 {{1f*wscale}}" in text


def test_lean_preset_instance_follows_the_subcircuit(tmp_path):
    ports, _ = subckt((CIRCUITS / "preset.sp").read_text(), "preset")
    deck = LeanDeck(Corner("tt", workdir=tmp_path), tmp_path)
    text = deck.text("probe", band=5, stop=1e-9, step=2e-12, preset="mid")
    line = next(line.split() for line in text.splitlines() if line.startswith("Xpreset "))
    assert line[-1] == "preset" and len(line) - 2 == len(ports)
    assert dict(zip(ports, line[1:-1])) == {"vdd": "vdd", "vss": "0", "s0": "s0", "s1": "s1",
                                            "s2": "s2", "vctrl": "vctrl", "vc1": "vc1"}


def test_preset_levels_are_the_five_taps_in_order():
    codes = [int("".join(map(str, PRESETS[k])), 2) for k in ("lo", "lomid", "mid", "midhi", "hi")]
    assert codes == [1, 2, 3, 4, 5]


def test_lean_deck_without_the_preset(tmp_path):
    deck = LeanDeck(Corner("tt", workdir=tmp_path), tmp_path)
    deck.no_preset = True
    text = deck.text("probe", band=5, stop=1e-9, step=2e-12, vctrl=0.35)
    assert "Xpreset" not in text and "Xring " in text and "Xfilter " in text
    with pytest.raises(SpiceError, match="needs the preset"):
        deck.text("probe", band=5, stop=1e-9, step=2e-12, preset="mid")
    deck.no_preset = False
    assert "Xpreset " in deck.text("probe", band=5, stop=1e-9, step=2e-12)
