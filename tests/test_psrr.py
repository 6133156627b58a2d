import math

import numpy as np
import pytest

from cedcap import measure, psrr

C_PORT = 500e-12
G_PORT = 1e-6


def write_sweep(path, freq, *vectors):
    rows = [" ".join(f"{f:.9e} {v.real:.9e} {v.imag:.9e}" for v in values) for f, *values in zip(freq, *vectors)]
    path.write_text("\n".join(rows) + "\n")


def port_admittance(freq, capacitance=C_PORT):
    return G_PORT + 2j * math.pi * freq * capacitance


def bench_sweeps(share, freq=None, capacitance=C_PORT, direct=0.0):
    """The two sweeps of the bench for a port whose ripple is share times the supply on X.

    The port is driven through 10 kohm, so the port sweep's current is 1 / (R + 1/Y) and the
    ripple sweep's current is the short-circuit current divided by (1 + Y R). direct is a
    supply path to the port that does not pass X, in A/V.
    """
    freq = np.logspace(3, 6, 121) if freq is None else freq
    y = port_admittance(freq, capacitance)
    port_current = 1 / (psrr.SOURCE_OHM + 1 / y)
    port_voltage = port_current / y
    x_ripple = share * np.exp(1j * 0.2) * np.ones_like(freq)
    short_circuit = -y * x_ripple + direct
    ripple_current = short_circuit / (1 + y * psrr.SOURCE_OHM)
    ripple_voltage = -ripple_current * psrr.SOURCE_OHM
    return freq, (port_voltage, port_current), (ripple_voltage, ripple_current, x_ripple)


def figures_of(tmp_path, freq, port, ripple):
    write_sweep(tmp_path / "port.txt", freq, *port)
    write_sweep(tmp_path / "ripple.txt", freq, *ripple)
    return psrr.from_folder(tmp_path)


def test_ripple_share_of_one_hundredth_is_40_db(tmp_path):
    found = figures_of(tmp_path, *bench_sweeps(0.01))
    assert found["rejection_db"] == pytest.approx(40, abs=0.05)
    assert found["rejection_100k_db"] == pytest.approx(40, abs=0.05)
    expected = 0.01 * 2 * math.pi * 100e3 * C_PORT * 1e6
    assert found["ripple_100k_na_per_mv"] == pytest.approx(expected, rel=2e-3)


def test_divider_share_of_one_half_is_6_db(tmp_path):
    assert figures_of(tmp_path, *bench_sweeps(0.5))["rejection_db"] == pytest.approx(6.02, abs=0.05)


def test_twice_the_ripple_is_6_db_less(tmp_path):
    once = figures_of(tmp_path, *bench_sweeps(0.01))["rejection_db"]
    twice = figures_of(tmp_path, *bench_sweeps(0.02))["rejection_db"]
    assert once - twice == pytest.approx(6.02, abs=0.05)


def test_source_resistance_is_taken_out():
    freq, port, ripple = bench_sweeps(0.01)
    y = measure.admittance(*port)
    raw = 20 * np.log10(np.abs(np.imag(y)) / np.abs(ripple[1]))
    corrected = psrr.rejection_db(y, ripple[1])
    at_200k = np.argmin(abs(freq - 200e3))
    assert raw[at_200k] > corrected[at_200k] + 10
    assert corrected[at_200k] == pytest.approx(40, abs=0.05)


@pytest.mark.parametrize("edge_hz", [25e3, 180e3])
def test_worst_point_inside_the_band_is_found(tmp_path, edge_hz):
    freq, port, ripple = bench_sweeps(0.01)
    bump = np.where(np.abs(np.log10(freq / edge_hz)) < 0.02, 10.0, 1.0)
    found = figures_of(tmp_path, freq, port, (ripple[0] * bump, ripple[1] * bump, ripple[2] * bump))
    assert found["rejection_db"] == pytest.approx(20, abs=0.1)


def test_ripple_outside_the_band_does_not_count(tmp_path):
    freq, port, ripple = bench_sweeps(0.01)
    bump = np.where(freq < 10e3, 10.0, 1.0)
    found = figures_of(tmp_path, freq, port, (ripple[0] * bump, ripple[1] * bump, ripple[2] * bump))
    assert found["rejection_db"] == pytest.approx(40, abs=0.05)


def test_direct_path_is_told_apart_from_x(tmp_path):
    found = figures_of(tmp_path, *bench_sweeps(0.01, direct=2e-6))
    assert found["direct_na_per_mv"] == pytest.approx(2.0, rel=1e-3)
    assert figures_of(tmp_path, *bench_sweeps(0.01))["direct_na_per_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("edge_hz", [25e3, 180e3])
def test_largest_direct_path_in_the_band_is_found(tmp_path, edge_hz):
    freq = np.logspace(3, 6, 121)
    direct = np.where(np.abs(np.log10(freq / edge_hz)) < 0.02, 3e-6, 1e-6)
    found = figures_of(tmp_path, *bench_sweeps(0.01, freq=freq, direct=direct))
    assert found["direct_na_per_mv"] == pytest.approx(3.0, rel=1e-3)


def test_ripple_sweep_without_x_fails(tmp_path):
    freq, port, ripple = bench_sweeps(0.01)
    write_sweep(tmp_path / "port.txt", freq, *port)
    write_sweep(tmp_path / "ripple.txt", freq, *ripple[:2])
    with pytest.raises(measure.MeasureError, match="columns do not fit"):
        psrr.from_folder(tmp_path)


def test_missing_ripple_sweep_fails(tmp_path):
    freq, port, _ = bench_sweeps(0.01)
    write_sweep(tmp_path / "port.txt", freq, *port)
    with pytest.raises(measure.MeasureError, match="no such sweep"):
        psrr.from_folder(tmp_path)


def test_garbled_ripple_sweep_fails(tmp_path, cases):
    freq, port, _ = bench_sweeps(0.01)
    write_sweep(tmp_path / "port.txt", freq, *port)
    (tmp_path / "ripple.txt").write_text((cases / "garbled_ac.txt").read_text())
    with pytest.raises(measure.MeasureError):
        psrr.from_folder(tmp_path)


def test_sweeps_of_different_frequencies_fail(tmp_path):
    freq, port, ripple = bench_sweeps(0.01)
    write_sweep(tmp_path / "port.txt", freq, *port)
    write_sweep(tmp_path / "ripple.txt", freq * 1.01, *ripple)
    with pytest.raises(measure.MeasureError, match="different frequencies"):
        psrr.from_folder(tmp_path)


def test_sweep_that_stops_under_200_khz_fails(tmp_path):
    freq, port, ripple = bench_sweeps(0.01, freq=np.logspace(3, 5, 81))
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        figures_of(tmp_path, freq, port, ripple)
