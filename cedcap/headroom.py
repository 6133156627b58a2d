"""Command bench of OTA2's headroom: VDS - VDSAT of every device in k's path."""
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import measure
from .model_bench import BenchError, need, prelude, run

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/ota2_headroom.sp"
CELL = "ota2"
INSTANCE = "xdut"

# devices in k's path, by their nets in the schematic: role, drain, gate, source
ROLES = [
    ("follower cascode", "GA", "BOOTA", "DA"),
    ("follower cascode", "GB", "BOOTB", "DB"),
    ("follower load", "GA", "BIASP", "VDD"),
    ("follower load", "GB", "BIASP", "VDD"),
    ("follower", "DA", "O1", "FA"),
    ("follower", "DB", "X", "FB"),
    ("sink", "MID", "IB", "VSS"),
    ("shunt", "SA", "GA", "VDD"),
    ("shunt", "SB", "GB", "VDD"),
    ("shunt cascode", "FA", "CASP", "SA"),
    ("shunt cascode", "FB", "CASP", "SB"),
    ("PMOS copy", "PA", "GA", "VDD"),
    ("PMOS copy", "PB", "GB", "VDD"),
    ("copy cascode", "OUT", "CASP", "PA"),
    ("copy cascode", "NIN", "CASP", "PB"),
    ("output mirror", "NS", "NIN", "VSS"),
    ("output mirror", "NO", "NIN", "VSS"),
    ("mirror cascode", "NIN", "CASN", "NS"),
    ("mirror cascode", "OUT", "CASN", "NO"),
]

# the kit's MOS subcircuits and the device inside each that carries the operating point
PROBES = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}

# differential drive between O1 and X, in volts
DRIVES = {"plus": 0.04, "minus": -0.04}
DRIVE_TEXT = {"plus": "O1 40 mV above X", "minus": "O1 40 mV below X"}


class HeadroomError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str

    def probe(self, quantity):
        return f"@n.{INSTANCE}.{self.name}.{PROBES[self.model]}[{quantity}]"


# Netlist

def subcircuit(text, cell=CELL):
    """The MOS devices of one subcircuit, with names and nets in lower case."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    bodies, body = [], None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            body = []
        elif keyword == ".ends" and body is not None:
            bodies.append(body)
            body = None
        elif body is not None:
            body.append(words)
    if body is not None:
        raise HeadroomError(f"subcircuit {cell} has no .ends")
    if len(bodies) != 1:
        raise HeadroomError(f"{len(bodies)} subcircuits named {cell} in the netlist, not one")

    devices = []
    for words in bodies[0]:
        if not words[0].lower().startswith("x"):
            continue
        positional = [word.lower() for word in words if "=" not in word]
        model = positional[-1]
        if model not in PROBES:
            if model.endswith(("nmos", "pmos")):
                raise HeadroomError(f"{words[0]}: no operating-point probe for {model}")
            continue
        nets = positional[1:-1]
        if len(nets) != 4:
            raise HeadroomError(f"{words[0]}: {len(nets)} terminals on a {model}, not 4")
        devices.append(Device(positional[0], model, nets[0], nets[1], nets[2]))
    if not devices:
        raise HeadroomError(f"subcircuit {cell} holds no MOS device")
    return devices


def assign(devices, roles=ROLES):
    """(role, device) for every device whose nets fit a row of the role table.

    Extraction does not know drain from source, so the two are matched either way round, and
    each device found is given the role's drain and source for its report. Only the magnitudes
    of its VDS and VDSAT are read, so the orientation does not change its margin.
    """
    assigned = []
    for role, drain, gate, source in roles:
        ends = {drain.lower(), source.lower()}
        found = [device for device in devices
                 if device.gate == gate.lower() and {device.drain, device.source} == ends]
        if not found:
            raise HeadroomError(f"no device for {role} (drain {drain}, gate {gate}, source {source})")
        assigned += [(role, Device(device.name, device.model, drain.lower(), device.gate, source.lower()))
                     for device in found]
    names = [device.name for _, device in assigned]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise HeadroomError(f"devices in two roles: {', '.join(doubled)}")
    return assigned


# Deck

def circuit(path=DECK):
    """The headroom deck without its title and .end."""
    lines = Path(path).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            break
        body.append(line)
    text = "\n".join(body)
    if not re.search(rf"^{INSTANCE}\s.*\s{CELL}\s*$", text, re.IGNORECASE | re.MULTILINE):
        raise HeadroomError(f"{path}: no {INSTANCE} instance of {CELL}")
    if not re.search(r"^\.param\s+vd\s*=", text, re.IGNORECASE | re.MULTILINE):
        raise HeadroomError(f"{path}: no .param vd for the drive")
    return text


def control(assigned):
    """Operating points at both drives, each device's VDS and VDSAT echoed under its own name.

    Every value gets a vector of its own: a probe that fails then leaves an unexpanded name,
    which the parser refuses, instead of the previous device's value.
    """
    lines = [".control"]
    for drive, volts in DRIVES.items():
        lines += [f"alterparam vd={volts}", "reset", "op"]
        for _, device in assigned:
            for quantity in ("vds", "vdss"):
                vector = f"{quantity}_{drive}_{device.name}"
                lines.append(f"let {vector} = {device.probe(quantity)}")
                lines.append(f'echo "value {vector} = $&{vector}"')
    return "\n".join(lines + [".endc"])


# Figures

def margins(values, assigned):
    """(margin in volts, role, device, drive) for each device at each drive, magnitudes for PMOS."""
    found = []
    for role, device in assigned:
        for drive in DRIVES:
            vds = need(values, f"vds_{drive}_{device.name}", "headroom")
            vdss = need(values, f"vdss_{drive}_{device.name}", "headroom")
            found.append((abs(vds) - abs(vdss), role, device, drive))
    if not found:
        raise HeadroomError("no device to judge")
    return found


def lowest(found):
    return min(found, key=lambda entry: entry[0])


def role_minima(found):
    minima = {}
    for entry in found:
        role = entry[1]
        if role not in minima or entry[0] < minima[role][0]:
            minima[role] = entry
    return minima


def describe(entry):
    margin, role, device, drive = entry
    return (f"{role} {device.name} (drain {device.drain}, gate {device.gate}, source {device.source}), "
            f"{DRIVE_TEXT[drive]}: {margin * 1e3:.1f} mV")


def main():
    try:
        folder = measure.run_folder()
        header = prelude("ota2 headroom")
        assigned = assign(subcircuit(Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")))
        deck = header + circuit() + "\n" + control(assigned) + "\n.end\n"
        found = margins(run(folder, "headroom", deck), assigned)
        for entry in role_minima(found).values():
            print(describe(entry))
        worst = lowest(found)
        print(f"lowest headroom in {describe(worst)}")
        measure.report("headroom_mv", worst[0] * 1e3)
    except (HeadroomError, BenchError, measure.MeasureError, OSError) as error:
        sys.exit(f"headroom: {error}")


if __name__ == "__main__":
    main()
