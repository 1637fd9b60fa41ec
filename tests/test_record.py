"""Trim code rewriting tests."""

import pytest

from kustra import record

DECK = """* bench
VTRIM0 TRIM0 0 0
VTRIM1 TRIM1 0 0
VTRIM2 TRIM2 0 0
VTRIM3 TRIM3 RAIL 0
xdut INP INN VOUT RAIL 0 TRIM0 TRIM1 TRIM2 TRIM3 kustra
"""


def levels(deck):
    found = {}
    for line in deck.splitlines():
        match = record.TRIM_LINE.match(line)
        if match:
            found[int(match.group(1))] = match.group(2)
    return found


def test_rail_node_is_read_from_the_deck():
    assert record.rail_node(DECK) == "RAIL"


def test_code_11_sets_bits_0_1_and_3():
    assert levels(record.set_code(DECK, 11, "RAIL")) == {0: "RAIL", 1: "RAIL", 2: "0", 3: "RAIL"}


def test_code_4_sets_bit_2_alone():
    assert levels(record.set_code(DECK, 4, "RAIL")) == {0: "0", 1: "0", 2: "RAIL", 3: "0"}


def test_other_lines_are_kept():
    assert "xdut INP INN VOUT RAIL 0 TRIM0 TRIM1 TRIM2 TRIM3 kustra" in record.set_code(DECK, 0, "RAIL")


def test_deck_without_all_trim_sources_fails():
    with pytest.raises(record.RecordError):
        record.set_code(DECK.replace("VTRIM2 TRIM2 0 0\n", ""), 5, "RAIL")


def test_deck_without_a_rail_tie_fails():
    with pytest.raises(record.RecordError):
        record.rail_node(DECK.replace("TRIM3 RAIL 0", "TRIM3 0 0"))
