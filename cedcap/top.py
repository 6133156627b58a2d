"""Post script of the top bench: capacitance from the transient after calibration."""
import numpy as np

from . import measure

FREQUENCY_HZ = 100e3
PERIODS = 1
SETTLE_S = 5e-6


def figures(time, reset, done, voltage, current, vdd):
    released = measure.crossing(time, reset, vdd / 2, rising=False)
    finished = measure.crossing(time, done, vdd / 2, rising=True, after=released)
    start = finished + SETTLE_S
    capacitance, phase = measure.transient_capacitance_pf(time, voltage, current, FREQUENCY_HZ, start, PERIODS)
    return {"ceq_pf": capacitance, "phase_deg": phase}


def from_folder(folder):
    data = measure.read_wrdata(folder / "top.txt", ["rst", "done", "vport", "iport"])
    vdd = float(np.max(data["rst"]))
    return figures(data["scale"], data["rst"], data["done"], data["vport"], data["iport"], vdd)


if __name__ == "__main__":
    measure.run_post("top", from_folder)
