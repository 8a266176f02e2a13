"""Tests of scripts/merge.py, the finger merge of the drawn blocks' extracted netlists."""

import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge"
SPEC = importlib.util.spec_from_file_location("merge", ROOT / "scripts" / "merge.py")
merge = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge)


def instances(case):
    text, fingers, count, dropped = merge.merge((CASES / f"{case}.spice").read_text())
    lines = [line.split() for line in text.splitlines() if line[:1] == "X"]
    return lines, fingers, count, dropped


def params(line):
    return dict(token.split("=", 1) for token in line if "=" in token)


def test_a_pair_of_parallel_fingers_merges():
    lines, fingers, count, dropped = instances("parallel")
    assert (fingers, count, dropped) == (3, 1, 1)
    (line,) = lines
    assert line[1:6] == ["A", "G", "B", "VSS", "sg13_lv_nmos"]
    p = params(line)
    assert float(p["m"]) == 2
    # the second finger is drawn the other way round: A has 0.2p on each
    # finger and B 0.4p, which a sum by drain and source would mix to 0.3p
    assert float(p["ad"]) == pytest.approx(0.2e-12)
    assert float(p["as"]) == pytest.approx(0.4e-12)
    assert float(p["pd"]) == pytest.approx(1.2e-6)
    assert float(p["ps"]) == pytest.approx(2.4e-6)


def test_the_capacitance_is_kept():
    text, *_ = merge.merge((CASES / "parallel.spice").read_text())
    assert "Cw0 A VSS 1.5e-15" in text


def test_fingers_that_differ_in_one_terminal_stay_apart():
    lines, fingers, count, dropped = instances("one_terminal")
    assert (fingers, count, dropped) == (2, 2, 0)
    assert all(float(params(line)["m"]) == 1 for line in lines)


def test_fingers_that_differ_in_size_stay_apart():
    lines, fingers, count, dropped = instances("one_size")
    assert (fingers, count, dropped) == (2, 2, 0)


@pytest.mark.parametrize("case", ["garbled", "no_ends", "bad_value"])
def test_a_garbled_netlist_fails(case, tmp_path):
    with pytest.raises(merge.NetlistError):
        merge.merge((CASES / f"{case}.spice").read_text())
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge.py"), str(CASES / f"{case}.spice"),
                             "--out", str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
