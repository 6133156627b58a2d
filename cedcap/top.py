"""Post script of the top bench: capacitance from the transient after calibration."""
import sys

import numpy as np

from . import measure

FREQUENCY_HZ = 100e3
PERIODS = 2
SETTLE_S = 5e-6


def figures(time, reset, done, voltage, current, vdd):
    released = measure.crossing(time, reset, vdd / 2, rising=False)
    finished = measure.crossing(time, done, vdd / 2, rising=True, after=released)
    start = finished + SETTLE_S
    capacitance, phase = measure.transient_capacitance_pf(time, voltage, current, FREQUENCY_HZ, start, PERIODS)
    return {"ceq_pf": capacitance, "phase_deg": phase}


def main():
    data = measure.read_wrdata(measure.run_folder() / "top.txt", ["rst", "done", "vport", "iport"])
    vdd = float(np.max(data["rst"]))
    for name, value in figures(data["scale"], data["rst"], data["done"], data["vport"], data["iport"], vdd).items():
        measure.report(name, value)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"top: {error}")
