# ------------------------------------------------------------------------------
# test_budget.py   device groups of the mismatch budget
# ------------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "budget"
SPEC = importlib.util.spec_from_file_location("budget", ROOT / "scripts" / "budget.py")
budget = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(budget)


def drawing(group, path):
    """Instances left drawing mismatch, and the count switched off."""
    text, kept, off = budget.switch(path.read_text(), group)
    names = [line.split()[0] for line in text.splitlines()
             if line[:1] in "Xx" and budget.device(line) and "mm_ok=0" not in line]
    assert len(names) == kept
    return names, off


def test_the_photodiode_pair_alone():
    names, off = drawing("pd_pair", CASES / "netlist" / "sokbias_pixel.spice")
    assert names == ["XM1", "XM2"]
    # the kit gate is no kit device of the budget and stays as it is
    assert off == 4


def test_the_ps_diode_is_found_by_its_nets():
    names, off = drawing("ps_pair", CASES / "merged" / "sokbias_pixbias.spice")
    assert (names, off) == (["X2"], 2)


def test_the_master_leg_keeps_sink_and_cascode():
    names, off = drawing("ps_leg", CASES / "merged" / "sokbias_master.spice")
    assert (names, off) == (["X0", "X4", "X5"], 1)


def test_the_rest_is_the_complement():
    path = CASES / "netlist" / "sokbias_pixel.spice"
    named = set()
    for group in budget.NAMED:
        named.update(drawing(group, path)[0])
    rest, _ = drawing("rest", path)
    assert sorted(rest) == ["XM8"]
    assert named.isdisjoint(rest)


def test_an_instance_that_sets_mm_ok_fails():
    with pytest.raises(budget.BudgetError, match="already sets mm_ok"):
        budget.switch((CASES / "set_twice.spice").read_text(), "pd_pair")


def test_a_mos_with_three_terminals_fails():
    with pytest.raises(budget.BudgetError, match="needs 4 terminals"):
        budget.switch((CASES / "three_terminals.spice").read_text(), "pd_pair")


def test_a_group_that_selects_nothing_fails(tmp_path):
    source = tmp_path / "netlist"
    source.mkdir()
    (source / "sokbias_inject.spice").write_text(
        ".subckt sokbias_inject VDD VSS\nXM1 A B VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(budget.BudgetError, match="selects no device"):
        budget.write_group("pd_pair", [str(source)], str(tmp_path / "out"))
