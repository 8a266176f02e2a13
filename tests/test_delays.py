# ------------------------------------------------------------------------------
# test_delays.py   tests of the pixel delay extractor
# ------------------------------------------------------------------------------
import pytest

from sokbias import delays

KNOWN = [(1.5e-6, 0.8e-6), (0.7e-6, 1.2e-6), (2.0e-6, 3.0e-6)]
RESTORED = [0.95e-6, 1.26e-6, 3.4e-6]


def figures(out):
    found = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def spread(values):
    mean = sum(values) / len(values)
    sigma = (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5
    return 100 * sigma / mean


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


def test_plain_run_keeps_its_output(simulate, capsys):
    raw = simulate("known_delays")
    assert delays.main([str(raw), "--pixels", "3", "--figures"]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[0] == "pixel    rise_us    fall_us"
    assert list(figures(out)) == ["fall_mean_us", "rise_mean_us", "fall_sigma_pct", "rise_sigma_pct"]


# restored edge

def test_recovers_programmed_restored_delays(simulate):
    time, waves = delays.load(str(simulate("restored_known")))
    for pixel, want in enumerate(RESTORED):
        measured = delays.restored_fall(time, waves, pixel, 0.6)
        assert measured == pytest.approx(want, abs=2e-9)


def test_restored_table_and_figures(simulate, capsys):
    raw = simulate("restored_known")
    assert delays.main([str(raw), "--pixels", "3", "--matched", "3", "--figures", "--restored"]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[0] == "pixel    rise_us    fall_us  fall_logic_us"
    assert "    1     0.7000     1.2000         1.2600" in out
    found = figures(out)
    assert found["fall_mean_us"] == pytest.approx(5.0 / 3, rel=0.001)
    assert found["fall_logic_mean_us"] == pytest.approx(sum(RESTORED) * 1e6 / 3, rel=0.001)
    assert found["fall_logic_sigma_pct"] == pytest.approx(spread(RESTORED), rel=0.001)


def test_restored_spread_follows_the_matched_pixels(simulate, capsys):
    raw = simulate("restored_known")
    assert delays.main([str(raw), "--pixels", "3", "--matched", "2", "--figures", "--restored"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["fall_logic_mean_us"] == pytest.approx(1.105, rel=0.001)
    assert found["fall_logic_sigma_pct"] == pytest.approx(spread(RESTORED[:2]), rel=0.001)


def test_fbr_low_at_light_off_is_refused(simulate):
    time, waves = delays.load(str(simulate("restored_fbr_low")))
    assert delays.restored_fall(time, waves, 0, 0.6, prefix="xpix") == pytest.approx(0.95e-6, abs=2e-9)
    with pytest.raises(delays.DelayError, match="pixel 1: FBR is not high"):
        delays.restored_fall(time, waves, 1, 0.6, prefix="xpix")


def test_fbr_that_never_falls_fails(simulate):
    time, waves = delays.load(str(simulate("restored_known")))
    waves["xrow.xpix0.fbr"] = waves["xrow.xpix0.fbr"].clip(min=0.7)
    with pytest.raises(delays.DelayError, match="pixel 0: FBR never falls"):
        delays.restored_fall(time, waves, 0, 0.6)


def test_fbr_falling_after_the_next_light_fails(simulate):
    time, waves = delays.load(str(simulate("restored_late_fbr")))
    assert delays.restored_fall(time, waves, 0, 0.6, prefix="xpix") == pytest.approx(0.95e-6, abs=2e-9)
    with pytest.raises(delays.DelayError, match="pixel 1: FBR never falls"):
        delays.restored_fall(time, waves, 1, 0.6, prefix="xpix")


def test_restored_without_fbr_fails(simulate, capsys):
    raw = simulate("known_delays")
    assert delays.main([str(raw), "--pixels", "3", "--figures"]) == 0
    capsys.readouterr()
    assert delays.main([str(raw), "--pixels", "3", "--figures", "--restored"]) == 1
    captured = capsys.readouterr()
    assert "node xrow.xpix0.fbr is not in the record" in captured.err
    assert "fall_logic" not in captured.out


# direction pulses

@pytest.mark.parametrize("deck, pixels", [("dir_known", 4), ("dir_widest_first", 3)])
def test_direction_pulses_of_known_decks(simulate, capsys, deck, pixels):
    # the widest pulse is last in dir3 of one deck and first in dir0 of the other
    raw = simulate(deck)
    command = [str(raw), "--pixels", str(pixels), "--matched", str(pixels), "--prefix", "xpix"]
    assert delays.main(command + ["--figures", "--pulses"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["dir_pulses"] == 3
    assert found["dir_pulse_pixels"] == 2
    assert found["dir_width_max_ns"] == pytest.approx(411, abs=1)


def test_pulses_of_each_output(simulate):
    time, waves = delays.load(str(simulate("dir_known")))
    found = delays.direction_pulses(time, waves, 4, 0.6)
    assert [count for count, _ in found] == [1, 0, 0, 2]
    assert found[0][1] == pytest.approx(150e-9, abs=1e-9)
    assert found[1][1] == 0.0
    assert found[3][1] == pytest.approx(411e-9, abs=1e-9)


def test_pulses_at_the_ends_of_the_record(simulate, capsys):
    raw = simulate("dir_high_at_end")
    time, waves = delays.load(str(raw))
    found = delays.direction_pulses(time, waves, 2, 0.6)
    assert found[0] == (1, pytest.approx(100e-9, abs=1e-9))
    assert found[1] == (1, pytest.approx(500e-9, abs=1e-9))
    assert delays.main([str(raw), "--pixels", "2", "--prefix", "xpix", "--figures", "--pulses"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["dir_pulses"] == 2
    assert found["dir_pulse_pixels"] == 2
    assert found["dir_width_max_ns"] == pytest.approx(500, abs=1)


def test_pulses_follow_the_matched_pixels(simulate, capsys):
    raw = simulate("dir_known")
    assert delays.main([str(raw), "--pixels", "4", "--matched", "3", "--prefix", "xpix",
                        "--figures", "--pulses"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["dir_pulses"] == 1
    assert found["dir_width_max_ns"] == pytest.approx(150, abs=1)


def test_quiet_outputs_give_zero_width(simulate, capsys, monkeypatch):
    raw = simulate("dir_known")
    time, waves = delays.load(str(raw))
    for output in range(4):
        waves[f"dir{output}"] = waves[f"dir{output}"] * 0
    monkeypatch.setattr(delays, "load", lambda path: (time, waves))
    assert delays.main([str(raw), "--pixels", "4", "--prefix", "xpix", "--figures", "--pulses"]) == 0
    found = figures(capsys.readouterr().out)
    assert (found["dir_pulses"], found["dir_pulse_pixels"], found["dir_width_max_ns"]) == (0, 0, 0)


def test_missing_direction_output_fails(simulate, capsys):
    raw = simulate("dir_missing")
    assert delays.main([str(raw), "--pixels", "3", "--figures"]) == 0
    capsys.readouterr()
    assert delays.main([str(raw), "--pixels", "3", "--figures", "--pulses"]) == 1
    assert "node dir1 is not in the record" in capsys.readouterr().err
    assert delays.main([str(simulate("known_delays")), "--pixels", "3", "--pulses"]) == 1
    assert "node dir0 is not in the record" in capsys.readouterr().err


def test_sample_runs_take_both_names_in_sample_order(tmp_path):
    for name in ("tt_dset_3.0_sample_70010", "tt_dset_3_sample_70002", "tt_dset_0_sample_70001",
                 "tt_dset_3.0_tmax_5n_sample_1", "tt_dset_3"):
        (tmp_path / "spec" / "mismatch" / name).mkdir(parents=True)
    runs = delays.sample_runs(str(tmp_path), 3)
    assert [run.rsplit("/", 1)[1] for run in runs] == ["tt_dset_3_sample_70002", "tt_dset_3.0_sample_70010"]


def test_table_falls_needs_every_matched_pixel(tmp_path):
    post = tmp_path / "post.log"
    rows = [f"{pixel:>5}  1.9  {1.0 + pixel / 100:.4f}  1.3" for pixel in range(17)]
    post.write_text("pixel rise_us fall_us fall_logic_us\n" + "\n".join(rows) + "\nfall_mean_us = 1.07\n")
    falls = delays.table_falls(str(post))
    assert len(falls) == 16 and falls[0] == 1.0 and falls[15] == pytest.approx(1.15)
    post.write_text("\n".join(rows[:15]) + "\n")
    with pytest.raises(delays.DelayError, match=r"pixels \[15\]"):
        delays.table_falls(str(post))
