"""cedcap measurement code: capacitance, phase and offset from ngspice data."""
