"""Datasheet plots from the run folders of a signoff run."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cedcap import loop, measure, psrr  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
FIGURE = re.compile(r"^\s*(offset_na|offset_pre_na)\s*=\s*(\S+)")


def save(figure, axis, xlabel, ylabel, path):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.legend()
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def admittance(runs, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    for corner in CORNERS:
        data = measure.read_wrdata(runs / "ac" / corner / "ac.txt", ["vport", "iport"])
        keep = data["scale"] >= 1e3
        freq = data["scale"][keep]
        y = measure.admittance(data["vport"], data["iport"])[keep]
        magnitude.loglog(freq, np.abs(y), label=corner)
        phase.semilogx(freq, measure.phase_deg(y), label=corner)
    magnitude.set_ylabel("|Y| (S)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.axhspan(80, 100, color="0.9")
    magnitude.legend()
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "admittance.png", dpi=90)


def supply_rejection(runs, out):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        folder = runs / "psrr" / corner
        port = measure.read_wrdata(folder / "port.txt", ["vport", "iport"], complex_values=True)
        ripple = measure.read_wrdata(folder / "ripple.txt", ["vport", "iport", "vx"], complex_values=True)
        y = measure.admittance(port["vport"], port["iport"])
        axis.semilogx(port["scale"], psrr.rejection_db(y, ripple["iport"]), label=corner)
    axis.axvspan(*psrr.BAND_HZ, color="0.9")
    axis.axhline(30, color="0.5", linestyle="--", label="30 dB")
    save(figure, axis, "frequency (Hz)", "w Ceq / port ripple current (dB)", out / "supply_rejection.png")


def loop_gain(runs, out, corner, case, probe):
    freq, gain = loop.return_ratio(runs / "loop" / corner, case, probe)
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)))
    phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))))
    magnitude.axhline(0, color="0.5")
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title(f"return ratio at {probe.upper()}, {case}, {corner}")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "loop.png", dpi=90)


def offsets(runs, out):
    before, after = [], []
    folders = sorted((runs / "cal").glob("slow_sample_*"), key=lambda folder: int(folder.name.split("_")[-1]))
    if not folders:
        sys.exit(f"plots: no cal samples in {runs / 'cal'}")
    for folder in folders:
        found = {}
        for line in (folder / "post.log").read_text().splitlines():
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
        if len(found) != 2:
            sys.exit(f"plots: {folder / 'post.log'} has no offsets")
        before.append(found["offset_pre_na"])
        after.append(found["offset_na"])
    figure, axis = plt.subplots(figsize=(6, 3.5))
    samples = [int(folder.name.split("_")[-1]) for folder in folders]
    axis.semilogy(samples, np.abs(before), "o", label="before trim")
    axis.semilogy(samples, np.abs(after), "s", label="after trim")
    axis.axhline(40, color="0.5", linestyle="--", label="40 nA")
    save(figure, axis, "mismatch sample at slow", "|port offset| (nA)", out / "offsets.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="spec folder of a signoff run")
    parser.add_argument("--out", type=Path, default=Path("doc/figures"))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    admittance(args.runs, args.out)
    supply_rejection(args.runs, args.out)
    loop_gain(args.runs, args.out, "fast", "current_c2p", "o1")
    offsets(args.runs, args.out)


if __name__ == "__main__":
    main()
