"""Capacitance, phase and offset from ngspice's wrdata files."""
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


def read_wrdata(path, columns, complex_values=False):
    """Columns of a wrdata file, as {name: array}.

    wrdata writes the scale before every vector, so a file of n real vectors has 2n columns,
    and of n complex ones 3n (scale, real, imaginary). Complex vectors come back complex.
    With complex_values, only 3n columns are taken, since 2n columns of a longer list read the
    same as fewer complex vectors.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such sweep (did the simulation write it?)")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows, too few for a sweep")
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise MeasureError(f"{path}: rows of unequal length {sorted(widths)}")
    data = np.array(rows)
    width = data.shape[1]
    if width == 2 * len(columns) and not complex_values:
        result = {"scale": data[:, 0]}
        result.update({name: data[:, 2 * index + 1] for index, name in enumerate(columns)})
    elif width == 3 * len(columns):
        result = {"scale": data[:, 0]}
        result.update({name: data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index, name in enumerate(columns)})
    else:
        raise MeasureError(f"{path}: {width} columns do not fit the {len(columns)} vectors {columns}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(result["scale"]) <= 0):
        raise MeasureError(f"{path}: the scale does not rise")
    return result


def admittance(voltage, current):
    """Y = I / V, with I flowing into the port."""
    voltage = np.asarray(voltage)
    if np.any(voltage == 0):
        raise MeasureError("the port voltage is zero at some frequency")
    return np.asarray(current) / voltage


def _at(freq, values, target):
    """Values at a frequency, interpolated on a log scale."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    return np.interp(math.log10(target), np.log10(freq), values)


def capacitance_pf(freq, y, at):
    """Equivalent capacitance Im(Y)/w at one frequency, in pF."""
    susceptance = _at(freq, np.imag(y), at)
    return susceptance / (2 * math.pi * at) * 1e12


def conductance_us(freq, y, at):
    """Real part of Y at one frequency, in uS."""
    return _at(freq, np.real(y), at) * 1e6


def phase_deg(y):
    """Admittance phase in degrees, in (-180, 180]."""
    return np.degrees(np.angle(y))


def band(freq, values, low, high):
    """The values from low to high, both ends included by interpolation."""
    freq = np.asarray(freq, dtype=float)
    inside = (freq > low) & (freq < high)
    return np.concatenate(([_at(freq, values, low)], np.asarray(values)[inside], [_at(freq, values, high)]))


def lowest(values):
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the lowest from")
    return min(values)


def highest(values):
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the highest from")
    return max(values)


def largest_magnitude(values):
    """The value farthest from zero, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick from")
    return max(values, key=abs)


def uniform(time, values, start, stop, points=4096):
    """Resample a transient on a uniform grid from start to stop."""
    time = np.asarray(time, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the record ({time[0]:g} to {time[-1]:g} s)")
    grid = np.linspace(start, stop, points, endpoint=False)
    return grid, np.interp(grid, time, values)


def fundamental(time, values, frequency, start, periods):
    """Complex amplitude of one frequency over whole periods, fitted together with an offset and a drift."""
    stop = start + periods / frequency
    grid, samples = uniform(time, values, start, stop)
    phase = 2 * math.pi * frequency * grid
    basis = np.column_stack((np.ones_like(grid), grid - start, np.cos(phase), np.sin(phase)))
    coefficients = np.linalg.lstsq(basis, samples, rcond=None)[0]
    return complex(coefficients[2], -coefficients[3])


def transient_capacitance_pf(time, voltage, current, frequency, start, periods):
    """Equivalent capacitance from the fundamentals of port voltage and current."""
    y = fundamental(time, current, frequency, start, periods) / fundamental(time, voltage, frequency, start, periods)
    return y.imag / (2 * math.pi * frequency) * 1e12, math.degrees(np.angle(y))


def mean(time, values, start, stop):
    """Time average over a window."""
    grid, samples = uniform(time, values, start, stop)
    return float(np.mean(samples))


def crossing(time, values, level, rising=True, after=None):
    """First time the signal crosses a level, linearly interpolated."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    above = values > level
    edges = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if after is not None:
        edges = edges[time[edges + 1] > after]
    if not len(edges):
        raise MeasureError(f"the signal never {'rises' if rising else 'falls'} through {level:g}")
    k = edges[0]
    return float(time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k]))


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so the run's folder is unknown")
    return Path(folder)


def report(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def run_post(name, figures_of):
    """Print the figures that figures_of(run folder) returns, or exit non-zero with the reason."""
    try:
        for figure, value in figures_of(run_folder()).items():
            report(figure, value)
    except MeasureError as error:
        sys.exit(f"{name}: {error}")
