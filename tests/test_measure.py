import math

import numpy as np
import pytest

from cedcap import ac, measure

C_PORT = 500e-12
G_PORT = 1e-6


def write_sweep(path, freq, voltage, current):
    rows = [f"{f:.9e} {v.real:.9e} {v.imag:.9e} {f:.9e} {i.real:.9e} {i.imag:.9e}" for f, v, i in zip(freq, voltage, current)]
    path.write_text("\n".join(rows) + "\n")


def capacitor_sweep(capacitance=C_PORT, conductance=G_PORT):
    freq = np.logspace(2, 6, 161)
    voltage = 0.6 * np.exp(1j * 0.3) * np.ones_like(freq)
    return freq, voltage, voltage * (conductance + 2j * math.pi * freq * capacitance)


# sweep files

def test_recovers_500_pf_from_a_written_sweep(tmp_path):
    freq, voltage, current = capacitor_sweep()
    write_sweep(tmp_path / "ac.txt", freq, voltage, current)
    data = measure.read_wrdata(tmp_path / "ac.txt", ["vport", "iport"])
    found = ac.figures(data["scale"], measure.admittance(data["vport"], data["iport"]))
    assert found["ceq_pf"] == pytest.approx(500, abs=0.5)
    assert found["gport_us"] == pytest.approx(1.0, rel=1e-3)
    assert 89 < found["phase_min_deg"] <= found["phase_max_deg"] < 90.1


def test_a_halved_capacitor_is_not_500(tmp_path):
    freq, voltage, current = capacitor_sweep(capacitance=C_PORT / 2)
    assert ac.figures(freq, measure.admittance(voltage, current))["ceq_pf"] == pytest.approx(250, abs=0.5)


def test_flipped_phase_reads_as_inductive():
    freq, voltage, current = capacitor_sweep()
    found = ac.figures(freq, measure.admittance(voltage, np.conj(current / voltage) * voltage))
    assert found["ceq_pf"] == pytest.approx(-500, abs=0.5)
    assert found["phase_max_deg"] < -89


def test_phase_band_sees_a_lag_at_its_edge():
    freq, voltage, current = capacitor_sweep()
    lag = np.where(freq > 150e3, np.exp(-1j * math.radians(12)), 1)
    found = ac.figures(freq, measure.admittance(voltage, current * lag))
    assert found["phase_min_deg"] == pytest.approx(90 - 12, abs=0.2)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such sweep"):
        measure.read_wrdata(tmp_path / "ac.txt", ["vport", "iport"])


@pytest.mark.parametrize("case", ["garbled_ac.txt", "short_row_ac.txt"])
def test_garbled_sweep_fails(case, cases):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(cases / case, ["vport", "iport"])


def test_sweep_that_misses_100_hz_fails():
    freq, voltage, current = capacitor_sweep()
    keep = freq > 1e3
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        ac.figures(freq[keep], measure.admittance(voltage[keep], current[keep]))


# worst of unequal values, in both orders

@pytest.mark.parametrize("values", [[81.0, 95.0], [95.0, 81.0]])
def test_lowest_and_highest(values):
    assert measure.lowest(values) == 81.0
    assert measure.highest(values) == 95.0


@pytest.mark.parametrize("values", [[-30e-9, 12e-9], [12e-9, -30e-9]])
def test_largest_magnitude_keeps_sign(values):
    assert measure.largest_magnitude(values) == -30e-9


# transients

@pytest.mark.parametrize("periods", [1, 2])
def test_transient_capacitance_with_drift(periods):
    time = np.sort(np.concatenate((np.linspace(0, 40e-6, 3001), np.random.default_rng(7).uniform(0, 40e-6, 500))))
    frequency, amplitude = 100e3, 0.02
    voltage = 0.6 + amplitude * np.sin(2 * math.pi * frequency * time) + 1e3 * time * 1e-3
    current = C_PORT * amplitude * 2 * math.pi * frequency * np.cos(2 * math.pi * frequency * time) + 5e-9
    capacitance, phase = measure.transient_capacitance_pf(time, voltage, current, frequency, 10e-6, periods)
    assert capacitance == pytest.approx(500, abs=1)
    assert phase == pytest.approx(90, abs=0.5)


def top_record(capacitance, end=52.5e-6):
    time = np.linspace(0, end, int(end / 1e-9) + 1)
    reset = np.where(time < 4e-6, 1.2, 0.0)
    done = np.where(time > 37.2e-6, 1.2, 0.0)
    phase = 2 * math.pi * 100e3 * time
    voltage = 0.6 + 0.02 * np.sin(phase)
    current = capacitance * 0.02 * 2 * math.pi * 100e3 * np.cos(phase) + 3e-9
    return time, reset, done, voltage, current, 1.2


@pytest.mark.parametrize("capacitance", [500e-12, 250e-12])
def test_top_capacitance_after_done(capacitance):
    from cedcap import top
    found = top.figures(*top_record(capacitance))
    assert found["ceq_pf"] == pytest.approx(capacitance * 1e12, rel=2e-3)
    assert found["phase_deg"] == pytest.approx(90, abs=0.5)


def test_top_record_too_short_for_a_period_fails():
    from cedcap import top
    with pytest.raises(measure.MeasureError):
        top.figures(*top_record(500e-12, end=50e-6))


def test_window_outside_record_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean(time, np.zeros_like(time), 0.5e-6, 2e-6)


def test_mean_and_crossing():
    time = np.linspace(0, 10e-6, 1001)
    ramp = time / 10e-6
    assert measure.mean(time, 3e-9 + 0 * time, 1e-6, 9e-6) == pytest.approx(3e-9)
    assert measure.crossing(time, ramp, 0.5) == pytest.approx(5e-6, rel=1e-6)
    assert measure.crossing(time, 1 - ramp, 0.25, rising=False) == pytest.approx(7.5e-6, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, ramp, 2.0)


# reset overshoot

def test_overshoot_of_a_ringing_node():
    from cedcap import vmid
    time = np.linspace(0, 3e-6, 30001)
    t = np.clip(time - 1e-6, 0, None)
    node = 0.6 + np.where(time >= 1e-6, 0.1 * np.exp(-t / 200e-9) * np.cos(2 * math.pi * t / 200e-9), 0.0)
    expected = math.exp(-0.5) * 100
    assert vmid.overshoot_pct(time, node, 0.999e-6, 3e-6) == pytest.approx(expected, rel=0.02)
    assert vmid.overshoot_pct(time, 1.2 - node, 0.999e-6, 3e-6) == pytest.approx(expected, rel=0.02)


def test_overshoot_is_taken_against_the_final_value():
    from cedcap import vmid
    time = np.linspace(0, 3e-6, 3001)
    # kicked to 0.8, settling without ringing to a new level of 0.63
    node = np.where(time >= 1e-6, 0.63 + 0.17 * np.exp(-np.clip(time - 1e-6, 0, None) / 100e-9), 0.6)
    assert vmid.overshoot_pct(time, node, 1e-6, 3e-6) == pytest.approx(0.0, abs=1e-9)


def test_no_overshoot_for_a_plain_decay():
    from cedcap import vmid
    time = np.linspace(0, 3e-6, 3001)
    node = 0.6 + np.where(time >= 1e-6, -0.1 * np.exp(-np.clip(time - 1e-6, 0, None) / 100e-9), 0.0)
    assert vmid.overshoot_pct(time, node, 0.999e-6, 3e-6) == 0.0
