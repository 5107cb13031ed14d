"""Tests of the agree bench's step limit and code difference."""

import pytest

from danpi import agree, blocks

DECK = "danpi conversion\n.options method=gear reltol=1e-3\n.tran 5n {tstop} uic\n.end\n"


def test_step_limit_replaces_only_the_transient_line():
    text = agree.with_step_limit(DECK, "2.5n")
    assert ".tran 2.5n {tstop} uic" in text
    assert ".tran 5n" not in text
    assert text.replace("2.5n", "5n") == DECK


def test_step_limit_keeps_the_first_limit():
    assert agree.with_step_limit(DECK, "5n") == DECK


def test_deck_without_a_transient_line_fails():
    with pytest.raises(blocks.BlockError):
        agree.with_step_limit("danpi conversion\n.end\n", "2.5n")


def test_deck_with_two_transient_lines_fails():
    with pytest.raises(blocks.BlockError):
        agree.with_step_limit(DECK + ".tran 5n {tstop} uic\n", "2.5n")


def test_deck_at_another_limit_fails():
    with pytest.raises(blocks.BlockError):
        agree.with_step_limit(DECK.replace("5n", "10n"), "2.5n")


def test_difference_sign():
    assert agree.difference(81, 80) == 1
    assert agree.difference(80, 81) == -1
