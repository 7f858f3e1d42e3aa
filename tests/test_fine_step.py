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
Bsine emf 0 V = 0.4*sin(2*pi*2e+07*(time-2.5e-08--5.16297e-10*min(max((time-3.75e-08)/0.5e-9,0),1))--0.00414271)
.ic v(xdut.vctrl)=0.63753
.tran 2e-11 6.5e-07 0 2e-11
.control
run
wrdata locked.txt v(clkout)
.endc
"""


def test_finer_deck_sets_both_steps_and_a_new_output():
    text = fine_step.finer_deck(DECK, 5e-12, "locked")
    assert ".tran 5e-12 6.5e-07 0 5e-12" in text
    assert "wrdata locked_fine.txt v(clkout)" in text
    assert "2e-11" not in text


@pytest.mark.parametrize("deck", [DECK.replace(".tran 2e-11 6.5e-07 0 2e-11\n", ""),
                                  DECK + ".tran 1e-11 1e-7 0 1e-11\n",
                                  DECK.replace("wrdata locked.txt", "wrdata other.txt")])
def test_finer_deck_refuses_other_decks(deck):
    with pytest.raises(ValueError):
        fine_step.finer_deck(deck, 5e-12, "locked")


def test_restarted_deck_moves_the_start_and_the_shift():
    text = fine_step.restarted(DECK, 0.641234, 3.5e-10)
    assert ".ic v(xdut.vctrl)=0.641234" in text
    assert "(time-2.5e-08-3.5e-10*min(max((time-3.75e-08)" in text
    text = fine_step.restarted(DECK, 0.6, -2e-10)
    assert "(time-2.5e-08--2e-10*min(max(" in text


def test_restarted_refuses_a_deck_without_its_start():
    with pytest.raises(ValueError):
        fine_step.restarted(DECK.replace(".ic v(xdut.vctrl)=0.63753\n", ""), 0.6, 0.0)
