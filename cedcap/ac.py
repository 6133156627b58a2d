"""Post script of the ac bench: capacitance, phase band and port conductance."""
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


def from_folder(folder):
    data = measure.read_wrdata(folder / "ac.txt", ["vport", "iport"])
    return figures(data["scale"], measure.admittance(data["vport"], data["iport"]))


if __name__ == "__main__":
    measure.run_post("ac", from_folder)
