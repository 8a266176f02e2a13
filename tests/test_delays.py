# ------------------------------------------------------------------------------
# test_delays.py   tests of the pixel delay extractor
# ------------------------------------------------------------------------------
import pytest

from sokbias import delays

KNOWN = [(1.5e-6, 0.8e-6), (0.7e-6, 1.2e-6), (2.0e-6, 3.0e-6)]


# known delays

def test_recovers_programmed_delays(simulate):
    measured = delays.row_delays(str(simulate("known_delays")), pixels=3)
    for (rise, fall), (want_rise, want_fall) in zip(measured, KNOWN):
        assert rise == pytest.approx(want_rise, rel=0.01)
        assert fall == pytest.approx(want_fall, rel=0.01)


def test_rise_and_fall_keep_their_columns(simulate):
    # pixel 0 rises slower than it falls, pixel 1 the other way round
    measured = delays.row_delays(str(simulate("known_delays")), pixels=2)
    assert measured[0][0] > measured[0][1]
    assert measured[1][0] < measured[1][1]


def test_command_line_table_and_figures(simulate, capsys):
    raw = simulate("known_delays")
    assert delays.main([str(raw), "--pixels", "3", "--matched", "2", "--figures"]) == 0
    out = capsys.readouterr().out
    assert "    1     0.7000     1.2000" in out
    falls = [0.8, 1.2]
    mean = sum(falls) / 2
    sigma = (sum((f - mean) ** 2 for f in falls) / 1) ** 0.5
    figure = float(out.split("fall_sigma_pct = ")[1].split()[0])
    assert figure == pytest.approx(100 * sigma / mean, rel=0.01)


def test_threshold_follows_the_supply(simulate):
    # at a 2.0 V threshold no edge of the 1.2 V record crosses, so it must fail
    with pytest.raises(delays.DelayError):
        delays.row_delays(str(simulate("known_delays")), pixels=1, vdd=4.0)


# faults in the record

def test_swapped_edge_is_refused(simulate):
    raw = str(simulate("swapped_edge"))
    assert delays.row_delays(raw, pixels=1, prefix="xpix")[0][1] == pytest.approx(0.8e-6, rel=0.01)
    with pytest.raises(delays.DelayError, match="pixel 1: F is not low"):
        delays.row_delays(raw, pixels=2, prefix="xpix")


def test_r_that_never_switches_fails(simulate, capsys):
    raw = simulate("r_never_switches")
    assert delays.main([str(raw), "--pixels", "2", "--prefix", "xpix"]) == 1
    assert "pixel 1: R never falls" in capsys.readouterr().err


def test_truncated_raw_fails(simulate, tmp_path, capsys):
    raw = simulate("known_delays")
    data = raw.read_bytes()
    for cut in (len(data) - 100, len(data) // 2, 200):
        short = tmp_path / f"short{cut}.raw"
        short.write_bytes(data[:cut])
        with pytest.raises(delays.DelayError):
            delays.row_delays(str(short), pixels=3)
        assert delays.main([str(short), "--pixels", "3"]) == 1
        assert "error:" in capsys.readouterr().err


def test_missing_raw_and_missing_node_fail(simulate, tmp_path):
    with pytest.raises(delays.DelayError, match="no such raw file"):
        delays.row_delays(str(tmp_path / "absent.raw"), pixels=1)
    with pytest.raises(delays.DelayError, match="not in the record"):
        delays.row_delays(str(simulate("known_delays")), pixels=4)


def test_garbled_raw_fails(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: nothing\nPlotname: Transient Analysis\nNo. Points: 12\nBinary:\n\x00\x01")
    with pytest.raises(delays.DelayError):
        delays.row_delays(str(garbled), pixels=1)
