"""Post script of the vmid bench: buffer overshoot after each reset, and what is left at release."""
import numpy as np

from . import measure

RELEASE_BEFORE_S = 5e-9


def overshoot_pct(time, node, start, stop):
    """Overshoot of a node stepped at start, in percent of the step, against its value at stop.

    The kick is the largest excursion from the final value; the overshoot is the largest
    excursion on the other side of the final value after the kick.
    """
    time, node = np.asarray(time), np.asarray(node)
    final = float(np.interp(stop, time, node))
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 3:
        raise measure.MeasureError(f"too few points from {start:g} to {stop:g} s")
    deviation = node[window] - final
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
    overshoot, disturbance, vrst_left, x_left = [], [], [], []
    for rise, fall in zip(rises, falls):
        release = fall - RELEASE_BEFORE_S
        overshoot.append(overshoot_pct(time, vrst, rise, release))
        rest = float(np.interp(rise, time, vmid))
        window = (time >= rise) & (time <= release)
        disturbance.append(measure.largest_magnitude(vmid[window] - rest) * 1e3)
        vrst_left.append(float(np.interp(release, time, vrst) - np.interp(release, time, vmid)) * 1e3)
        x_left.append(float(np.interp(release, time, x) - np.interp(release, time, vmid)) * 1e3)
    return {
        "overshoot_pct": measure.highest(overshoot),
        "vmid_disturbance_mv": measure.largest_magnitude(disturbance),
        "vrst_release_mv": measure.largest_magnitude(vrst_left),
        "x_release_mv": measure.largest_magnitude(x_left),
    }


def from_folder(folder):
    data = measure.read_wrdata(folder / "vmid.txt", ["res", "vrst", "vmid", "x", "sense"])
    vdd = float(np.max(data["res"]))
    return figures(data["scale"], data["res"], data["vrst"], data["vmid"], data["x"], vdd)


if __name__ == "__main__":
    measure.run_post("vmid", from_folder)
