"""Post script of the ac bench: capacitance, phase band and port conductance."""
import sys

from . import measure

CEQ_HZ = 100e3
PHASE_BAND_HZ = (20e3, 200e3)
CONDUCTANCE_HZ = 100.0


def figures(freq, y):
    phases = measure.band(freq, measure.phase_deg(y), *PHASE_BAND_HZ)
    return {
        "ceq_pf": measure.capacitance_pf(freq, y, CEQ_HZ),
        "phase_min_deg": measure.lowest(phases),
        "phase_max_deg": measure.highest(phases),
        "gport_us": measure.conductance_us(freq, y, CONDUCTANCE_HZ),
    }


def main():
    data = measure.read_wrdata(measure.run_folder() / "ac.txt", ["vport", "iport"])
    for name, value in figures(data["scale"], measure.admittance(data["vport"], data["iport"])).items():
        measure.report(name, value)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"ac: {error}")
