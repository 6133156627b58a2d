import math

import numpy as np
import pytest

from cedcap import loop, measure


def test_tian_of_a_loaded_amplifier():
    # gain -10 through 1 kohm into 1 kohm: return ratio 5, solved by hand for both injections
    voltage_run = (np.array([11 / 12]), np.array([-1 / 12000]))
    current_run = (np.array([1000 / 12]), np.array([1 / 12]))
    assert loop.tian(voltage_run, current_run)[0] == pytest.approx(5)


def two_pole(freq, gain, first, second):
    s = 2j * math.pi * freq
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


@pytest.mark.parametrize("second_pole", [30e6, 120e6])
def test_phase_margin_of_two_poles(second_pole):
    freq = np.logspace(3, 10, 1401)
    margin, crossover = loop.phase_margin(freq, two_pole(freq, 1e4, 4e3, second_pole))
    # crossover solved from |T| = 1 for these two poles
    exact = freq[np.argmin(abs(abs(two_pole(freq, 1e4, 4e3, second_pole)) - 1))]
    expected = 180 - math.degrees(math.atan(exact / 4e3) + math.atan(exact / second_pole))
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossover == pytest.approx(exact, rel=0.01)


def test_margins_differ_by_the_second_pole():
    freq = np.logspace(3, 10, 1401)
    low = loop.phase_margin(freq, two_pole(freq, 1e4, 4e3, 30e6))[0]
    high = loop.phase_margin(freq, two_pole(freq, 1e4, 4e3, 120e6))[0]
    assert low < 60 < high


def test_positive_feedback_fails():
    freq = np.logspace(3, 10, 201)
    with pytest.raises(measure.MeasureError, match="not negative feedback"):
        loop.phase_margin(freq, -two_pole(freq, 1e4, 4e3, 30e6))


def test_gain_that_never_crosses_fails():
    freq = np.logspace(3, 6, 201)
    with pytest.raises(measure.MeasureError, match="end of the sweep"):
        loop.phase_margin(freq, two_pole(freq, 1e4, 4e3, 30e6))


def test_a_later_crossing_is_judged():
    # crosses unity near 20 MHz with a good margin, then a resonance at 80 MHz lifts it to 2
    freq = np.logspace(3, 10, 2801)
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * 80e6
    peak = 1 + 0.8 * w0 ** 2 / (s ** 2 + s * w0 / 10 + w0 ** 2) - 0.8 / (1 + s / w0 * 0.01)
    gain = 0.5 * two_pole(freq, 1e4, 4e3, 1e9) * peak
    early = freq < 50e6
    first_margin, first_crossover = loop.phase_margin(np.append(freq[early], 1e10), np.append(gain[early], 0.1))
    margin, crossover = loop.phase_margin(freq, gain)
    assert first_crossover < 40e6 and first_margin > 70
    assert 70e6 < crossover < 100e6
    assert margin < 0
