"""Post script of the loop bench: return ratios by Tian's method and the phase margin, worst over the cases."""
import numpy as np

from . import measure

CASES = ["r1k", "r10k", "current", "r1k_c2p", "r10k_c2p", "current_c2p", "calibration"]
PROBES = ["o1", "out"]


def tian(voltage_run, current_run):
    """Return ratio from a voltage-injection and a current-injection run.

    Each run gives the voltage at the injection node (driver side of the probe) and the current
    through the probe's voltage source. A positive real value at low frequency is negative feedback.
    """
    v1, i1 = voltage_run
    v2, i2 = current_run
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(freq, gain):
    """Phase margin in degrees, the lowest over every unity crossing, and that crossing's frequency.

    The phase is unwrapped from its principal value at the lowest frequency. At each crossing the
    margin is the phase's distance from -180 deg, and it reads negative once the unwrapped phase
    has passed -180 deg. A ratio that starts below unity is judged where it rises through unity
    too. Returns None when the ratio never reaches unity.
    """
    freq, gain = np.asarray(freq, dtype=float), np.asarray(gain)
    if len(freq) < 2 or len(freq) != len(gain):
        raise measure.MeasureError(f"{len(freq)} frequencies and {len(gain)} loop gains do not make a sweep")
    magnitude = np.abs(gain)
    if magnitude[0] > 1 and gain[0].real <= 0:
        raise measure.MeasureError(f"the loop gain at {freq[0]:g} Hz is {gain[0]:.3g}, not negative feedback")
    if magnitude[-1] >= 1:
        raise measure.MeasureError(f"the loop gain is {magnitude[-1]:.3g} at {freq[-1]:g} Hz, the end of the sweep")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    worst = None
    above = magnitude >= 1
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
        crossover = 10 ** (np.log10(freq[k]) + share * (np.log10(freq[k + 1]) - np.log10(freq[k])))
        crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
        wrapped = (crossing_phase + 180) % 360 - 180
        margin = min(180 + crossing_phase, 180 - abs(wrapped))
        if worst is None or margin < worst[0]:
            worst = (margin, crossover)
    return worst


def peak_db(gain):
    return 20 * np.log10(np.max(np.abs(gain)))


def return_ratio(folder, case, probe):
    runs = [measure.read_wrdata(folder / f"loop_{case}_{probe}_{kind}.txt", ["v", "i"]) for kind in "vi"]
    if not np.array_equal(runs[0]["scale"], runs[1]["scale"]):
        raise measure.MeasureError(f"loop_{case}_{probe}: the two injections were swept over different frequencies")
    return runs[0]["scale"], tian((runs[0]["v"], runs[0]["i"]), (runs[1]["v"], runs[1]["i"]))


def from_folder(folder):
    found, margins = {}, []
    for case in CASES:
        crossed = False
        for probe in PROBES:
            freq, gain = return_ratio(folder, case, probe)
            result = phase_margin(freq, gain)
            if result is None:
                # no crossing, so report how far below unity the ratio stays
                found[f"peak_{case}_{probe}_db"] = peak_db(gain)
                continue
            margin, crossover = result
            found[f"pm_{case}_{probe}_deg"] = margin
            found[f"fc_{case}_{probe}_mhz"] = crossover / 1e6
            margins.append(margin)
            crossed = True
        if not crossed:
            raise measure.MeasureError(f"case {case}: the return ratio reaches unity at no probe")
    found["pm_deg"] = measure.lowest(margins)
    return found


if __name__ == "__main__":
    measure.run_post("loop", from_folder)
