"""Post script of the vmid bench: buffer overshoot after each reset, and what is left at release."""
import sys

import numpy as np

from . import measure


def overshoot_pct(time, node, start, stop):
    """Overshoot of a node kicked at start and left to settle until stop, in percent of the kick.

    The node's value just before start is its rest level. The kick is the largest excursion from
    rest; the overshoot is the largest excursion on the other side of rest after the kick.
    """
    time, node = np.asarray(time), np.asarray(node)
    rest = float(np.interp(start, time, node))
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 3:
        raise measure.MeasureError(f"too few points from {start:g} to {stop:g} s")
    deviation = node[window] - rest
    peak = int(np.argmax(np.abs(deviation)))
    kick = deviation[peak]
    if kick == 0:
        raise measure.MeasureError("the node did not move")
    opposite = -np.sign(kick) * deviation[peak:]
    return max(0.0, float(np.max(opposite))) / abs(kick) * 100


def figures(time, reset, vrst, vmid, x, vdd):
    rises, falls, after = [], [], time[0]
    while True:
        try:
            rise = measure.crossing(time, reset, vdd / 2, rising=True, after=after)
            fall = measure.crossing(time, reset, vdd / 2, rising=False, after=rise)
        except measure.MeasureError:
            break
        rises.append(rise)
        falls.append(fall)
        after = fall
    if len(rises) < 2:
        raise measure.MeasureError(f"{len(rises)} reset pulses found, at least two are needed")
    period = rises[1] - rises[0]
    overshoot, vrst_left, x_left = [], [], []
    for rise, fall in zip(rises, falls):
        settle = min(rise + period, time[-1])
        overshoot += [overshoot_pct(time, vrst, rise, settle), overshoot_pct(time, vmid, rise, settle)]
        vrst_left.append(float(np.interp(fall, time, vrst) - np.interp(fall, time, vmid)) * 1e3)
        x_left.append(float(np.interp(fall, time, x) - np.interp(fall, time, vmid)) * 1e3)
    return {
        "overshoot_pct": measure.highest(overshoot),
        "vrst_release_mv": measure.largest_magnitude(vrst_left),
        "x_release_mv": measure.largest_magnitude(x_left),
    }


def main():
    data = measure.read_wrdata(measure.run_folder() / "vmid.txt", ["res", "vrst", "vmid", "x", "sense"])
    vdd = float(np.max(data["res"]))
    for name, value in figures(data["scale"], data["res"], data["vrst"], data["vmid"], data["x"], vdd).items():
        measure.report(name, value)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"vmid: {error}")
