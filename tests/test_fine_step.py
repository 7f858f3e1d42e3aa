# ============================================================================
# test_fine_step.py    finer-step deck of the lock run
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("fine_step", Path(__file__).resolve().parent.parent / "tools" / "fine_step.py")
fine_step = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(fine_step)

DECK = """* locked
.tran 2e-11 6.5e-07 0 2e-11
.control
run
wrdata locked.txt v(clkout)
.endc
"""


def test_finer_deck_sets_both_steps_and_a_new_output():
    text = fine_step.finer_deck(DECK, 5e-12)
    assert ".tran 5e-12 6.5e-07 0 5e-12" in text
    assert "wrdata locked_fine.txt v(clkout)" in text
    assert "2e-11" not in text


@pytest.mark.parametrize("deck", [DECK.replace(".tran 2e-11 6.5e-07 0 2e-11\n", ""),
                                  DECK + ".tran 1e-11 1e-7 0 1e-11\n",
                                  DECK.replace("wrdata locked.txt", "wrdata other.txt")])
def test_finer_deck_refuses_other_decks(deck):
    with pytest.raises(ValueError):
        fine_step.finer_deck(deck, 5e-12)
