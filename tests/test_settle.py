# ------------------------------------------------------------------------------
# test_settle.py   tests of the start-up settling measurement
# ------------------------------------------------------------------------------
import numpy
import pytest

from sokbias import delays, settle

IOP = 1.0e-6
US = 1e-6


def record(points, stop):
    """Piecewise-linear current from (time in us, share of IOP) corners."""
    time = numpy.linspace(0, stop * US, 20001)
    knots = numpy.array(points, dtype=float)
    return time, IOP * numpy.interp(time, knots[:, 0] * US, knots[:, 1])


# cases of the start-up row

def test_late_return_after_overshoot_counts():
    # in the band at t0 + 2.0 us, out above it at t0 + 2.1 us, back for good at t0 + 35 us
    t0 = 0.9
    time, current = record([(0, 0), (t0 + 2.0, 0.99), (t0 + 2.05, 1.0), (t0 + 2.1, 1.011),
                            (t0 + 2.2, 1.03), (t0 + 34, 1.011), (t0 + 35, 1.0095), (t0 + 120, 1.0)],
                           t0 + 120)
    assert settle.settle_time(time, current, IOP, t0 * US) / US == pytest.approx(34.667, abs=0.01)


def test_slow_ramp_high_before_t0_returns_after_it():
    # crosses the band before t0, sits 3% high, returns 60 us after t0
    t0 = 9000.0
    time, current = record([(0, 0), (8990, 1.0), (8995, 1.03), (t0 + 59, 1.03), (t0 + 60, 1.0),
                            (t0 + 150, 1.0)], t0 + 150)
    assert settle.settle_time(time, current, IOP, t0 * US) / US == pytest.approx(59.67, abs=0.2)


def test_slow_monotonic_entry_has_a_figure():
    t0 = 0.9
    time, current = record([(0, 0), (t0 + 35, 0.99), (t0 + 60, 1.0), (t0 + 120, 1.0)], t0 + 120)
    assert settle.settle_time(time, current, IOP, t0 * US) / US == pytest.approx(35, abs=0.1)


def test_settled_before_t0_is_zero():
    t0 = 9000.0
    time, current = record([(0, 0), (100, 1.0), (t0 + 150, 1.0)], t0 + 150)
    assert settle.settle_time(time, current, IOP, t0 * US) == 0


def test_run_that_ends_outside_reports_its_length():
    t0 = 0.9
    time, current = record([(0, 0), (t0 + 2, 0.5), (t0 + 120, 0.6)], t0 + 120)
    assert settle.settle_time(time, current, IOP, t0 * US) / US == pytest.approx(120)


def test_dead_reference_never_settles():
    # a reference stuck at zero is judged against the on state, not its own value
    t0 = 0.9
    time, current = record([(0, 0), (t0 + 120, 0)], t0 + 120)
    assert settle.settle_time(time, current, IOP, t0 * US) / US == pytest.approx(120)


def test_band_is_one_percent_both_ways():
    t0 = 0.0
    for share in (1.02, 0.98):
        time, current = record([(0, share), (10, share), (10.001, 1.0), (30, 1.0)], 30)
        assert settle.settle_time(time, current, IOP, t0) / US == pytest.approx(10, abs=0.01)


def test_zero_operating_point_fails():
    time, current = record([(0, 0), (10, 1.0)], 10)
    with pytest.raises(delays.DelayError):
        settle.settle_time(time, current, 0.0, 0.0)


# command line

def test_missing_run_folder_fails(tmp_path, capsys):
    assert settle.main([str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err


def test_record_without_meter_current_fails(tmp_path, simulate, capsys):
    raw = simulate("known_delays")
    (tmp_path / "run.log").write_text("iop_ua_ramp_1us = 1.0\nt0_us_ramp_1us = 0.9\n")
    for ramp in settle.RAMPS:
        (tmp_path / f"{ramp}.raw").write_bytes(raw.read_bytes())
    assert settle.main([str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err
