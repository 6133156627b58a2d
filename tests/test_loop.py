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


def rising(freq):
    # (s/w1)^2 / (1 + s/w2)^3 rises through unity near 1 MHz with 180 - 3 atan(f/10 MHz) of
    # phase, then falls through it near 1 GHz with about -90 deg
    s = 2j * math.pi * freq
    return (s / (2 * math.pi * 1e6)) ** 2 / (1 + s / (2 * math.pi * 10e6)) ** 3


def test_a_ratio_that_rises_through_unity_is_judged_there():
    freq = np.logspace(3, 10, 2801)
    margin, crossover = loop.phase_margin(freq, rising(freq))
    low = freq < 1e8
    rise = freq[low][np.argmin(abs(abs(rising(freq[low])) - 1))]
    expected = 3 * math.degrees(math.atan(rise / 10e6))
    assert crossover == pytest.approx(rise, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)
    assert 10 < margin < 25


def test_the_worse_crossing_is_picked_in_either_order():
    freq = np.logspace(3, 10, 2801)
    s = 2j * math.pi * freq
    # rising crossing the worse one
    first = loop.phase_margin(freq, rising(freq))
    # rising with about +90 deg, so its margin is near 90, then falling with a third-order lag
    second = loop.phase_margin(freq, (s / (2 * math.pi * 1e5)) / (1 + s / (2 * math.pi * 20e6)) ** 3)
    assert first[1] < 2e6 and first[0] < 25
    assert second[1] > 20e6 and second[0] < 60


def test_a_ratio_below_unity_everywhere_has_no_crossing():
    freq = np.logspace(3, 9, 601)
    assert loop.phase_margin(freq, 0.01 * two_pole(freq, 1, 1e6, 1e8)) is None


def write_ratio(folder, case, probe, freq, ratio):
    # with no current in the voltage run and no voltage in the current run, tian() returns T
    # exactly when the voltage run reads T / (1 + T)
    columns = {"v": (ratio / (1 + ratio), 0 * ratio), "i": (0 * ratio, 0 * ratio)}
    for kind, (v, i) in columns.items():
        rows = np.column_stack((freq, v.real, v.imag, freq, i.real, i.imag))
        np.savetxt(folder / f"loop_{case}_{probe}_{kind}.txt", rows)


def write_cases(folder, o1_pole, out_pole):
    freq = np.logspace(3, 10, 1401)
    for case in loop.CASES:
        write_ratio(folder, case, "o1", freq, two_pole(freq, 1e4, 4e3, o1_pole))
        write_ratio(folder, case, "out", freq, two_pole(freq, 1e4, 4e3, out_pole))


def test_written_ratio_comes_back():
    freq = np.logspace(3, 9, 61)
    ratio = two_pole(freq, 1e4, 4e3, 30e6)
    assert np.allclose(loop.tian((ratio / (1 + ratio), 0 * ratio), (0 * ratio, 0 * ratio)), ratio)


@pytest.mark.parametrize("o1_pole, out_pole", [(30e6, 120e6), (120e6, 30e6)])
def test_worst_over_both_probes(tmp_path, o1_pole, out_pole):
    write_cases(tmp_path, o1_pole, out_pole)
    found = loop.from_folder(tmp_path)
    worse, better = ("o1", "out") if o1_pole < out_pole else ("out", "o1")
    assert found["pm_deg"] == pytest.approx(found[f"pm_current_{worse}_deg"])
    assert found[f"pm_current_{worse}_deg"] < 60 < found[f"pm_current_{better}_deg"]


def test_a_probe_that_never_reaches_unity_reports_its_peak(tmp_path):
    write_cases(tmp_path, 30e6, 120e6)
    freq = np.logspace(3, 10, 1401)
    write_ratio(tmp_path, "calibration", "out", freq, 0.01 * two_pole(freq, 1, 1e6, 1e8))
    found = loop.from_folder(tmp_path)
    assert "pm_calibration_out_deg" not in found
    assert found["peak_calibration_out_db"] == pytest.approx(-40, abs=0.1)


def test_a_case_with_no_crossing_at_either_probe_fails(tmp_path):
    write_cases(tmp_path, 30e6, 120e6)
    freq = np.logspace(3, 10, 1401)
    for probe in loop.PROBES:
        write_ratio(tmp_path, "r1k", probe, freq, 0.01 * two_pole(freq, 1, 1e6, 1e8))
    with pytest.raises(measure.MeasureError, match="no probe"):
        loop.from_folder(tmp_path)


def test_a_missing_probe_run_fails(tmp_path):
    write_cases(tmp_path, 30e6, 120e6)
    (tmp_path / "loop_current_out_i.txt").unlink()
    with pytest.raises(measure.MeasureError, match="no such sweep"):
        loop.from_folder(tmp_path)


def test_a_garbled_probe_run_fails(tmp_path, cases):
    write_cases(tmp_path, 30e6, 120e6)
    (tmp_path / "loop_r10k_o1_v.txt").write_text((cases / "garbled_loop.txt").read_text())
    with pytest.raises(measure.MeasureError, match="not a row of numbers"):
        loop.from_folder(tmp_path)
