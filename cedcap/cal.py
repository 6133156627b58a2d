"""Post script of the cal bench: calibration time, offsets before and after trim, supply current."""
import numpy as np

from . import measure

PRE_WINDOW_S = (1.5e-6, 0.1e-6)
POST_SETTLE_S = 5e-6


def figures(time, reset, clock, done, port_current, supply_current, vdd):
    released = measure.crossing(time, reset, vdd / 2, rising=False)
    finished = measure.crossing(time, done, vdd / 2, rising=True, after=released)
    rising = time[1:][(clock[1:] > vdd / 2) & (clock[:-1] <= vdd / 2)]
    cycles = int(np.count_nonzero((rising > released) & (rising <= finished)))
    before = measure.mean(time, port_current, released - PRE_WINDOW_S[0], released - PRE_WINDOW_S[1])
    after = measure.mean(time, port_current, finished + POST_SETTLE_S, time[-1])
    supply = -measure.mean(time, supply_current, finished + POST_SETTLE_S, time[-1])
    return {
        "done_cycles": float(cycles),
        "offset_pre_na": abs(before) * 1e9,
        "offset_na": abs(after) * 1e9,
        "idd_ua": supply * 1e6,
    }


def from_folder(folder):
    data = measure.read_wrdata(folder / "cal.txt", ["rst", "clk", "done", "iport", "idd"])
    vdd = float(np.max(data["rst"]))
    return figures(data["scale"], data["rst"], data["clk"], data["done"], data["iport"], data["idd"], vdd)


if __name__ == "__main__":
    measure.run_post("cal", from_folder)
