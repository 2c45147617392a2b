import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "slipdet_clear.sp"
RTL = ROOT / "rtl" / "drisa_ctrl.sv"
DECK_LINE = re.compile(r"^\.param\s+slip_clear_cycles\s*=\s*(\S+)\s*$", re.M)
RTL_LINE = re.compile(r"^\s*localparam\s+int\s+SLIP_CLEAR_CYCLES\s*=\s*(\S+?)\s*;", re.M)


def clear_cycles(text, line, where):
    """the one clear length that text gives, a whole count of at least one"""
    found = line.findall(text)
    if len(found) != 1:
        raise ValueError(f"{where}: {len(found)} clear lengths")
    if not re.fullmatch(r"[1-9][0-9]*", found[0]):
        raise ValueError(f"{where}: clear length {found[0]!r} is no whole count")
    return int(found[0])


def test_deck_clears_as_long_as_the_logic():
    deck = clear_cycles(DECK.read_text(), DECK_LINE, DECK.name)
    rtl = clear_cycles(RTL.read_text(), RTL_LINE, RTL.name)
    assert deck == rtl


def test_reads_a_known_length():
    assert clear_cycles(".param slip_clear_cycles=3\n", DECK_LINE, "deck") == 3
    assert clear_cycles("    localparam int SLIP_CLEAR_CYCLES = 2;\n", RTL_LINE, "rtl") == 2


@pytest.mark.parametrize("text", ["", ".param slip_clear_cycles=x\n", ".param slip_clear_cycles=0\n",
                                  ".param slip_clear_cycles=1\n.param slip_clear_cycles=2\n"])
def test_refuses_a_missing_or_garbled_length(text):
    with pytest.raises(ValueError):
        clear_cycles(text, DECK_LINE, "deck")


@pytest.mark.parametrize("deck, rtl", [(1, 2), (2, 1)])
def test_unequal_lengths_differ_in_both_orders(deck, rtl):
    a = clear_cycles(f".param slip_clear_cycles={deck}\n", DECK_LINE, "deck")
    b = clear_cycles(f"localparam int SLIP_CLEAR_CYCLES = {rtl};\n", RTL_LINE, "rtl")
    assert a != b
