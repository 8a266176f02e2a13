"""Tests of scripts/steps.py, the comparison of the sign-off's step with the stand-in's."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "steps"
SPEC = importlib.util.spec_from_file_location("steps", ROOT / "scripts" / "steps.py")
steps = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(steps)


def lines():
    rows, corners = steps.limits(ROOT / "signoff" / "sokbias.toml")
    signoff = steps.read(CASES / "signoff", rows, corners)
    standin = steps.read(CASES / "standin", rows, corners)
    return {(row, place): verdict for row, place, *_, verdict in steps.compare(signoff, standin, rows)}


def test_runs_match_with_the_step_taken_out():
    # 0.8 ns apart, within 1.5 ns (1% of the 150 ns limit)
    assert lines()[("null_lead", "tt dset=0")] == "agrees, meets"


def test_a_difference_over_one_percent_of_the_limit_differs():
    # 4.8 ns apart at ss_cold, DSET 0, against 1.5 ns allowed
    assert lines()[("null_lead", "ss_cold dset=0")] == "differs, meets"


def test_a_count_with_limit_zero_must_be_equal():
    assert lines()[("direction_null", "tt dset=0")] == "differs, misses"


def test_a_run_aborted_at_20ns_has_no_figure_even_if_its_log_prints_one():
    assert lines()[("fall_mismatch", "tt dset=3 sample 1")] == "stopped at 20 ns, meets"


def test_a_run_that_stops_at_5ns_is_named():
    assert lines()[("fall_mismatch", "tt dset=3 sample 3")] == "stopped at 5 ns"


def test_rows_that_the_standin_did_not_run_are_left_out():
    assert not any(row == "iref_trimmed" for row, _ in lines())


def test_folder_names_give_the_place():
    corners = ["tt", "ss_cold", "ff_hot"]
    assert steps.place_of("ss_cold_dset_3.0_tmax_5n_sample_2", corners) == "ss_cold dset=3 sample 2"
    assert steps.place_of("tt_dset_0_lit_1u_tmax_20n", corners) == "tt dset=0 lit=1u"
    with pytest.raises(ValueError):
        steps.place_of("nokit_dset_0", corners)


def test_a_garbled_values_file_fails():
    assert steps.main([str(CASES / "garbled"), str(CASES / "standin")]) == 1


def test_other_settings_are_named_by_their_labels():
    rows, corners = steps.limits(ROOT / "signoff" / "sokbias.toml")
    first = steps.read(CASES / "signoff", rows, corners)
    second = steps.read(CASES / "standin", rows, corners)
    lines = steps.compare(first, second, rows, ("5 ns", "10 ns"))
    verdicts = {(row, place): verdict for row, place, *_, verdict in lines}
    assert verdicts[("fall_mismatch", "tt dset=3 sample 3")] == "stopped at 10 ns"
    assert verdicts[("fall_mismatch", "tt dset=3 sample 1")] == "stopped at 5 ns, meets"
    text = steps.table(lines, "a", "b", ("5 ns", "10 ns"), "the 5 ns reference")
    assert "sokbias stand-in (10 ns) against the 5 ns reference" in text
    assert "10 ns figure" in text


def test_labels_must_be_two():
    assert steps.main([str(CASES / "signoff"), str(CASES / "standin"), "--labels", "5 ns"]) == 1
