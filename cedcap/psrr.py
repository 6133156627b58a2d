"""Post script of the psrr bench: supply ripple at the port against what the port's capacitance carries."""
import numpy as np

from . import measure

BAND_HZ = (20e3, 200e3)
SPOT_HZ = 100e3
SOURCE_OHM = 10e3


def short_circuit_current(port_admittance, ripple_current, source_ohm=SOURCE_OHM):
    """Port current per volt of ripple with the port held at a stiff source.

    The bench holds the port through source_ohm, so the ripple current it sees is divided by
    (1 + Y R) against the port's own admittance Y.
    """
    return np.asarray(ripple_current) * (1 + np.asarray(port_admittance) * source_ohm)


def rejection_db(port_admittance, ripple_current):
    """20 log10 of w Ceq over the ripple current, at each frequency."""
    susceptance = np.abs(np.imag(port_admittance))
    ripple = np.abs(short_circuit_current(port_admittance, ripple_current))
    if np.any(ripple == 0):
        raise measure.MeasureError("the ripple current is zero at some frequency")
    return 20 * np.log10(susceptance / ripple)


def direct_current(port_admittance, ripple_current, x_ripple, source_ohm=SOURCE_OHM):
    """The short-circuit ripple current that does not come through X.

    OTA1 holds X whatever the port does, and ripple on X reaches a held port as -Y v(X), so what
    is left is the supply's own path through OTA2, the DAC and the switches.
    """
    short_circuit = short_circuit_current(port_admittance, ripple_current, source_ohm)
    return short_circuit + np.asarray(port_admittance) * np.asarray(x_ripple)


def figures(freq, port_admittance, ripple_current, x_ripple):
    rejection = rejection_db(port_admittance, ripple_current)
    band = measure.band(freq, rejection, *BAND_HZ)
    spot_ripple = np.abs(short_circuit_current(port_admittance, ripple_current))
    direct = np.abs(direct_current(port_admittance, ripple_current, x_ripple))
    return {
        "rejection_db": measure.lowest(band),
        "rejection_100k_db": float(measure._at(freq, rejection, SPOT_HZ)),
        "ripple_100k_na_per_mv": float(measure._at(freq, spot_ripple, SPOT_HZ)) * 1e6,
        "direct_na_per_mv": measure.highest(measure.band(freq, direct, *BAND_HZ)) * 1e6,
    }


def from_folder(folder):
    port = measure.read_wrdata(folder / "port.txt", ["vport", "iport"], complex_values=True)
    ripple = measure.read_wrdata(folder / "ripple.txt", ["vport", "iport", "vx"], complex_values=True)
    if len(port["scale"]) != len(ripple["scale"]) or not np.allclose(port["scale"], ripple["scale"]):
        raise measure.MeasureError("the port and ripple sweeps have different frequencies")
    admittance = measure.admittance(port["vport"], port["iport"])
    return figures(port["scale"], admittance, ripple["iport"], ripple["vx"])


if __name__ == "__main__":
    measure.run_post("psrr", from_folder)
