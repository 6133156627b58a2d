import numpy as np
import pytest

from cedcap import cal, measure

VDD = 1.2


def record(offset_before, offset_after, cycles=330, tail=0.0, end=60e-6):
    time = np.linspace(0, end, int(end / 0.5e-9) + 1)
    reset = np.where(time < 13e-6, VDD, 0.0)
    clock = np.where((time - 50e-9) % 100e-9 < 50e-9, VDD, 0.0)
    done_at = 13e-6 + 50e-9 + (cycles - 0.5) * 100e-9
    done = np.where(time > done_at, VDD, 0.0)
    settling = tail * np.exp(-np.clip(time - done_at, 0, None) / 0.6e-6)
    port = np.where(time < 13e-6, offset_before, np.where(time > done_at, offset_after + settling, 2e-6))
    supply = -250e-6 * np.ones_like(time)
    return time, reset, clock, done, port, supply


@pytest.mark.parametrize("before, after", [(-1.2e-6, 15e-9), (800e-9, -30e-9)])
def test_offsets_cycles_and_supply(before, after):
    found = cal.figures(*record(before, after), VDD)
    assert found["offset_pre_na"] == pytest.approx(abs(before) * 1e9, rel=1e-3)
    assert found["offset_na"] == pytest.approx(abs(after) * 1e9, rel=1e-3)
    assert found["done_cycles"] == 330
    assert found["idd_ua"] == pytest.approx(250)


def test_late_done_counts_its_cycles():
    assert cal.figures(*record(0, 0, cycles=401), VDD)["done_cycles"] == 401


def test_done_that_never_rises_fails():
    time, reset, clock, done, port, supply = record(0, 0)
    with pytest.raises(measure.MeasureError):
        cal.figures(time, reset, clock, 0 * done, port, supply, VDD)


def test_offset_after_trim_waits_for_the_port_to_settle():
    # the port's 1 kohm and 500 pF leave a tail of a few uA after done
    found = cal.figures(*record(0, 10e-9, tail=-3e-6), VDD)
    assert found["offset_na"] == pytest.approx(10, abs=1)


def test_record_that_ends_inside_the_wait_fails():
    with pytest.raises(measure.MeasureError):
        cal.figures(*record(0, 10e-9, end=49e-6), VDD)


def test_clock_that_runs_only_around_the_calibration_counts_the_same_cycles():
    time, reset, clock, done, port, supply = record(-1.2e-6, 15e-9)
    gated = np.where((time > 12.05e-6) & (time < 46.7e-6), clock, 0.0)
    found = cal.figures(time, reset, gated, done, port, supply, VDD)
    assert found["done_cycles"] == 330
    assert found["offset_na"] == pytest.approx(15, rel=1e-3)
