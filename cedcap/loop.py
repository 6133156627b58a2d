"""Post script of the loop bench: loop gain by Tian's method and its phase margin, worst over the cases."""
import numpy as np

from . import measure

CASES = ["r1k", "r10k", "current", "r1k_c2p", "r10k_c2p", "current_c2p", "calibration"]


def tian(voltage_run, current_run):
    """Return ratio from a voltage-injection and a current-injection run.

    Each run gives the voltage at the injection node (driver side of the probe) and the current
    through the probe's voltage source. A positive real value at low frequency is negative feedback.
    """
    v1, i1 = voltage_run
    v2, i2 = current_run
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(freq, gain):
    """Phase margin in degrees, the lowest over every unity-gain crossing, and that crossing's frequency.

    The phase is unwrapped from the lowest frequency, so a loop whose gain comes back above unity
    after its first crossing is judged at each later crossing too.
    """
    freq, gain = np.asarray(freq, dtype=float), np.asarray(gain)
    if gain[0].real <= 0:
        raise measure.MeasureError(f"the loop gain at {freq[0]:g} Hz is {gain[0]:.3g}, not negative feedback")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise measure.MeasureError(f"the loop gain is {magnitude[0]:.3g} at {freq[0]:g} Hz, below unity")
    if magnitude[-1] >= 1:
        raise measure.MeasureError(f"the loop gain is {magnitude[-1]:.3g} at {freq[-1]:g} Hz, the end of the sweep")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    above = magnitude >= 1
    worst = None
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
        crossover = 10 ** (np.log10(freq[k]) + share * (np.log10(freq[k + 1]) - np.log10(freq[k])))
        margin = 180 + phase[k] + share * (phase[k + 1] - phase[k])
        if worst is None or margin < worst[0]:
            worst = (margin, crossover)
    return worst


def from_folder(folder):
    found, margins = {}, []
    for case in CASES:
        runs = [measure.read_wrdata(folder / f"loop_{case}_{kind}.txt", ["v", "i"]) for kind in "vi"]
        gain = tian((runs[0]["v"], runs[0]["i"]), (runs[1]["v"], runs[1]["i"]))
        margin, crossover = phase_margin(runs[0]["scale"], gain)
        found[f"pm_{case}_deg"] = margin
        found[f"fc_{case}_mhz"] = crossover / 1e6
        margins.append(margin)
    found["pm_deg"] = measure.lowest(margins)
    return found


if __name__ == "__main__":
    measure.run_post("loop", from_folder)
