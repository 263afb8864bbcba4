# ==============================================================================
#  test_stages.py  the exclusion list against the refined cells
# ==============================================================================

from types import SimpleNamespace

import pytest

from ebbcurrent import pending, stages
from ebbcurrent.characterise import CharacteriseError
from ebbcurrent.liberty import Exclusions

ERROR = "worst centre 0.61 of the allowance after three passes"


def _plan(name, done, worst=0.3):
    states = (SimpleNamespace(label="A_to_Y"), SimpleNamespace(label="B_to_Y_A1"))
    return SimpleNamespace(cell=SimpleNamespace(name=name), done=done, worst=(worst,),
                           logic=SimpleNamespace(states=states))


def test_every_cell_written_when_none_misses():
    plans = [_plan("nand2", True), _plan("nor3", True)]
    assert [(plan.cell.name, dropped) for plan, dropped in
            stages.written(plans, Exclusions({}, {}))] == [("nand2", set()), ("nor3", set())]


def test_a_missing_cell_must_be_listed():
    plans = [_plan("nand2", True), _plan("nor3", False, 0.61)]
    with pytest.raises(CharacteriseError, match="nor3 worst centre 0.61"):
        stages.written(plans, Exclusions({}, {}))
    kept = stages.written(plans, Exclusions({"nor3": ERROR}, {}))
    assert [plan.cell.name for plan, _ in kept] == ["nand2"]


def test_a_listed_cell_that_passes_fails():
    plans = [_plan("nand2", True), _plan("nor3", True)]
    with pytest.raises(CharacteriseError, match="lists"):
        stages.written(plans, Exclusions({"nor3": ERROR}, {}))


def test_a_made_up_arc_is_dropped_and_the_gate_rule_still_fails(tmp_path):
    plans = [_plan("nand2", True)]
    kept = stages.written(plans, Exclusions({}, {("nand2", "B_to_Y_A1"): ERROR}))
    assert kept[0][1] == {"B_to_Y_A1"}
    with pytest.raises(CharacteriseError, match="no such state"):
        stages.written(plans, Exclusions({}, {("nand2", "C_to_Y"): ERROR}))

    # the rows of what is left out pass the gate rule, a gate row beside them still fails
    listing = tmp_path / "pending"
    listing.write_text("excluded:nand2:B_to_Y_A1  left out, worst centre 0.61 of the allowance\n"
                       "ebbcurrent:liberty:nand2/tt/present  left out, worst centre 0.61\n"
                       "ebbcurrent:spec:ccs_rebuilt_worst_of_bound  rebuild misses at 1.3\n")
    assert [row.key for row in pending.gate_rows(pending.read(listing))] == [
        "ebbcurrent:spec:ccs_rebuilt_worst_of_bound"]
