import numpy as np
import pytest

from cedcap import cal, measure

VDD = 1.2


def record(offset_before, offset_after, cycles=330):
    time = np.linspace(0, 60e-6, 120001)
    reset = np.where(time < 9e-6, VDD, 0.0)
    clock = np.where((time - 50e-9) % 100e-9 < 50e-9, VDD, 0.0)
    done_at = 9e-6 + 50e-9 + (cycles - 0.5) * 100e-9
    done = np.where(time > done_at, VDD, 0.0)
    port = np.where(time < 9e-6, offset_before, np.where(time > done_at + 1e-6, offset_after, 2e-6))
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
