"""Tests of scripts/steps.py, the comparison of the sign-off's step with the stand-in's."""

import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("steps", ROOT / "scripts" / "steps.py")
steps = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(steps)


def lines():
    bounds = steps.limits(ROOT / "signoff" / "sokbias.toml")
    signoff = steps.read(CASES / "steps_signoff.csv", False)
    standin = steps.read(CASES / "steps_standin.csv", True)
    return {(row, place): verdict for row, place, *_, verdict in steps.compare(signoff, standin, bounds)}


def test_runs_match_with_the_step_taken_out():
    found = lines()
    # 0.8 ns is within 1.5 ns (1% of the 150 ns limit)
    assert found[("null_lead", "tt dset=0")] == "agrees, meets"


def test_a_difference_over_one_percent_of_the_limit_differs():
    # 4.8 ns apart at ss_cold, DSET 0, against 1.5 ns allowed
    assert lines()[("null_lead", "ss_cold dset=0")] == "differs, meets"


def test_a_count_with_limit_zero_must_be_equal():
    assert lines()[("direction_null", "tt dset=0")] == "differs, misses"


def test_a_run_stopped_at_20ns_is_named():
    assert lines()[("fall_mismatch", "tt dset=3 sample 3")] == "5 ns only, meets"


def test_rows_that_the_standin_did_not_run_are_left_out():
    assert not any(row == "iref_trimmed" for row, _ in lines())


def test_a_garbled_file_fails():
    assert steps.main([str(CASES / "steps_garbled.csv"), str(CASES / "steps_standin.csv")]) == 1
