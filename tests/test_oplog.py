# ------------------------------------------------------------------------------
# test_oplog.py   tests of the operating-point reader
# ------------------------------------------------------------------------------
import pathlib

import pytest

from sokbias import oplog

CASES = pathlib.Path(__file__).parent / "cases"


def figures(capsys, name):
    assert oplog.main([str(CASES / name)]) == 0
    lines = capsys.readouterr().out.splitlines()
    return dict((key, int(value)) for key, value in (line.split(" = ") for line in lines))


def test_newton_alone(capsys):
    assert figures(capsys, "oplog_newton.log") == {"op_stepping": 0, "op_fallback": 0}


def test_gmin_stepping_is_no_fallback(capsys):
    assert figures(capsys, "oplog_gmin.log") == {"op_stepping": 1, "op_fallback": 0}


def test_transient_fallback_is_counted(capsys):
    assert figures(capsys, "oplog_fallback.log") == {"op_stepping": 1, "op_fallback": 1}


def test_missing_log_fails(tmp_path, capsys):
    assert oplog.main([str(tmp_path / "run.log")]) == 1
    assert "error" in capsys.readouterr().err


def test_log_without_analysis_fails(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text("Error on line 239 or its substitute:\n Error: .nodeset syntax error.\n")
    assert oplog.main([str(path)]) == 1
    with pytest.raises(oplog.LogError):
        oplog.operating_point(path.read_text())
