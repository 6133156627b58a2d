"""Command bench of the model: block runs at the corner, the model, and the transistors' Ceq."""
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import ac, measure, model

ROOT = Path(__file__).resolve().parent.parent
RELEASE_S = 32 / 10e6
OTA2_FIT_HZ = 20e6
COMPARATOR_RAMP_MV = 14.9
WIRE_LOADS = ("PORT", "CT", "X", "OUT", "SENSE")
VALUE = re.compile(r"^value (\w+) = (\S+)\s*$")

# yield projection: mismatch samples of OTA2 and the core, then draws of the model
YIELD_SAMPLES = 30
YIELD_DRAWS = 10000
YIELD_SEED = 1
# a sample needs gm2 at 1 kHz alone, so its sweep stops at 10 kHz and saves a second a sample
SAMPLE_SWEEP = "dec 1 1k 10k"
CORNER_SECTION = re.compile(r"^(\.lib\s+\S+\s+)((?:mos|res|cap|hbt)_\w+)\s*$", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def prelude(title, header=None):
    netlist = os.environ.get("SIGNOFF_NETLIST")
    header = header or os.environ.get("SIGNOFF_HEADER")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set, so the corner is unknown")
    return f"* {title}\n.include {header}\n.include {netlist}\n"


def sample_header(text, seed):
    """A mismatch sample's header from the corner's: the kit's *_mismatch sections and its own seed."""
    lines, drawn, seeded = [], [], False
    for line in text.splitlines():
        found = CORNER_SECTION.match(line.strip())
        if found:
            if found[2].lower().endswith("_mismatch"):
                raise BenchError(f"the header already draws mismatch ({found[2]}), so it is a sample itself")
            line = f"{found[1]}{found[2]}_mismatch"
            drawn.append(found[2].lower())
        elif line.lower().startswith(".option") and re.search(r"\bseed\s*=", line, re.IGNORECASE):
            line = re.sub(r"\bseed\s*=\s*\S+", f"seed={seed}", line, flags=re.IGNORECASE)
            seeded = True
        lines.append(line)
    if not any(section.startswith("mos_") for section in drawn):
        raise BenchError("the header holds no MOS corner section to draw mismatch from")
    if not seeded:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def is_sample(text):
    """Whether a header already draws one mismatch sample."""
    return any((found := CORNER_SECTION.match(line.strip())) and found[2].lower().endswith("_mismatch")
               for line in text.splitlines())


def supplies():
    return """Vdd vdd 0 DC {vdd}
Ibias vdd ib 10u
Rbias vdd ib 10Meg
"""


# Block decks

def ota2_deck(header=None, sweep="dec 20 1k 1g"):
    return prelude("OTA2 for the model", header) + supplies() + """.param vd=0
* O1 and X about VDD/2 as in the ota2 bench, OUT held at VDD/2 through 100 ohm
Vo1 o1s 0 DC {vdd/2+vd/2} AC 0.5
Vx xs 0 DC {vdd/2-vd/2} AC 0.5 180
Ro1 o1s o1 1k
Rx xs x 1k
XCF o1 x cap_cmim w=12.85u l=12.85u
XWO1 o1 0 cap_cmim w=3.65u l=3.65u
XWX x 0 cap_cmim w=3.65u l=3.65u
xdut vdd 0 ib o1 xgate out ota2
Vix x xgate 0
Rout out outs 100
Vout outs 0 DC {vdd/2}
.control
op
let ix = i(vix)
echo "value ix = $&ix"
alterparam vd=0.04
reset
op
let rmain = (v(o1) - v(x)) / (-i(vo1))
echo "value rmain = $&rmain"
alterparam vd=0
reset
ac """ + sweep + """
let vr = v(o1) - v(x)
let gm = i(vout) / vr
let avf = (v(xdut.fa) - v(xdut.fb)) / vr
wrdata ota2_ac.txt gm avf
.endc
.end
"""


def code_params(code, half):
    return f"alterparam half={half}\n" + "".join(f"alterparam b{bit}={(code >> bit) & 1}\n" for bit in range(8))


def out_deck(codes):
    """OTA2 with its inputs at rest and the DAC, both into OUT, as in normal mode."""
    text = prelude("OUT node for the model") + supplies() + """.param half=0 b7=1 b6=0 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
Vo1 o1 0 DC {vdd/2}
Vx xs 0 DC {vdd/2}
Rx xs x 1k
XCF o1 x cap_cmim w=12.85u l=12.85u
xota2 vdd 0 ib o1 x out ota2
Ibiasdac vdd ibdac 10u
Rbiasdac vdd ibdac 10Meg
xdac vdd 0 ibdac d7 d6 d5 d4 d3 d2 d1 d0 hl rst out dac
Vhalf hls 0 DC {half*vdd}
xbhalf hl hls vdd 0 sg13g2_buf_1
xbrst rst 0 vdd 0 sg13g2_buf_1
"""
    for bit in range(8):
        text += f"Vd{bit} d{bit}s 0 DC {{b{bit}*vdd}}\nxbd{bit} d{bit} d{bit}s vdd 0 sg13g2_buf_1\n"
    text += """Vout out 0 DC {vdd/2} AC 1
.control
ac dec 10 1k 1meg
let yout = -i(vout)
wrdata out_ac.txt yout
"""
    for code, half in codes:
        text += code_params(code, half) + f"reset\nop\nlet iout = i(vout)\necho \"value i_{code}_{half} = $&iout\"\n"
    return text + ".endc\n.end\n"


def ota1_deck():
    return prelude("OTA1 open loop for the model") + supplies() + """Vinp mid 0 DC {vdd/2} AC 1
Rinp mid inp 1k
xdut vdd 0 ib inp xgate out ota1
Vix x xgate 0
xr out x 0 rhigh w=1u l=135u m=1 b=0
xcf out x cap_cmim w=12.85u l=12.85u m=1
xcg out 0 cap_cmim w=14.1u l=14.1u m=1
Csw out 0 20f
Cwire out 0 20f
Chold x 0 1
.control
op
let ix = i(vix)
echo "value ix = $&ix"
ac dec 40 1 1G
meas ac adc find vdb(out) at=1
meas ac f3db when vdb(out)=adc-3 fall=1
let gbw = 10^(adc/20)*f3db
echo "value gain_db = $&adc"
echo "value gbw_hz = $&gbw"
.endc
.end
"""


PASSIVE_PINS = {
    "core": ["port", "ct", "x", "o1", "sense", "ref"],
    "sw": ["port", "ct", "x", "o1", "out", "sense", "ref"],
}


def passive_deck(cell, driven, header=None):
    """One pin driven by 1 V of AC, every other pin held at VDD/2 by a source."""
    pins = PASSIVE_PINS[cell]
    text = prelude(f"{cell} admittances for the model", header) + "Vdd vdd 0 DC {vdd}\n"
    for pin in pins:
        text += f"V{pin} {pin} 0 DC {{vdd/2}}" + (" AC 1" if pin == driven else "") + "\n"
    if cell == "core":
        text += "xdut port ct x o1 sense ref 0 core\n"
    else:
        # normal mode: CAL low, RES high, each through a stdcell buffer
        text += """Vmid vmid 0 DC {vdd/2}
Vrst vrst 0 DC {vdd/2}
Vcalin calin 0 DC 0
xbcal cal calin vdd 0 sg13g2_buf_1
xbres res vdd vdd 0 sg13g2_buf_1
xdut vdd 0 vmid vrst cal res port ct x o1 out sense ref sw
"""
    currents = " ".join(f"i(v{pin})" for pin in pins)
    text += f""".control
op
let ix = i(vx)
let iport = i(vport)
echo "value ix = $&ix"
echo "value iport = $&iport"
ac dec 10 1k 1meg
wrdata {cell}_{driven}.txt {currents}
.endc
.end
"""
    return text


def comp_deck():
    """The comp bench's own deck, which finds the offset on a slow ramp."""
    lines = (ROOT / "benches/comp.sp").read_text().splitlines()
    body = "\n".join(lines[1:]).replace('echo "offset_mv = ', 'echo "value offset_mv = ')
    if "value offset_mv" not in body:
        raise BenchError("the comp bench no longer prints offset_mv")
    return prelude("comparator offset for the model") + body + "\n"


def ac_deck():
    """The ac bench's own deck, with its includes made absolute."""
    lines = (ROOT / "benches/ac.sp").read_text().splitlines()
    body = "\n".join(lines[1:])
    for name, path in (("netlist/cedcap_analog.sp", ROOT / "netlist/cedcap_analog.sp"),
                       ("held_logic.inc", ROOT / "benches/held_logic.inc")):
        if f".include {name}" not in body:
            raise BenchError(f"the ac bench no longer includes {name}")
        body = body.replace(f".include {name}", f".include {path}")
    return prelude("cedcap port admittance, transistors") + body + "\n"


# Running

def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    errors = folder / f"{name}.err"
    # ngspice's notes on stderr can land in the middle of an echoed value line, so the two
    # streams are kept apart
    with open(log, "w") as out, open(errors, "w") as err:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode} (see {log} and {errors})")
    parse_values(errors.read_text(errors="replace"), name)
    return parse_values(log.read_text(errors="replace"), name)


def parse_values(output, name):
    """The figures a deck echoed as "value NAME = NUMBER", failing on any ngspice error."""
    values = {}
    for line in output.splitlines():
        if re.match(r"^\s*error\b", line, re.IGNORECASE) or "simulation(s) aborted" in line:
            raise BenchError(f"{name}: {line.strip()}")
        found = VALUE.match(line)
        if found:
            try:
                values[found[1]] = float(found[2])
            except ValueError:
                raise BenchError(f"{name}: {found[1]} is not a number: {found[2]!r}") from None
    return values


def need(values, name, block):
    if name not in values:
        raise BenchError(f"{block}: no value for {name}")
    value = values[name]
    if not math.isfinite(value):
        raise BenchError(f"{block}: {name} is not finite")
    return value


def at(freq, values, target):
    return complex(measure._at(freq, np.real(values), target), measure._at(freq, np.imag(values), target))


def wire_loads(path=ROOT / "netlist/cedcap_analog.sp"):
    """The estimated wire loads of the analog level, by node."""
    units = {"f": 1e-15, "p": 1e-12}
    loads = {}
    for line in Path(path).read_text().splitlines():
        found = re.match(r"^cw\w+\s+(\w+)\s+VSS\s+([\d.]+)([fp])\s*$", line, re.IGNORECASE)
        if found:
            loads[found[1].upper()] = float(found[2]) * units[found[3].lower()]
    missing = [node for node in WIRE_LOADS if node not in loads]
    if missing:
        raise BenchError(f"{path}: no wire load on {', '.join(missing)}")
    return loads


# Block figures

def ota2_gain(folder, values):
    """gm2 at the sweep's first point and R, the two figures that set k."""
    data = measure.read_wrdata(folder / "ota2_ac.txt", ["gm", "avf"])
    gm_dc = data["gm"][0].real
    if gm_dc <= 0:
        raise BenchError(f"ota2: gm of {gm_dc:g} S is not positive")
    return data, {"gm2": gm_dc, "r_main": need(values, "rmain", "ota2")}


def ota2_figures(folder, values):
    data, gain = ota2_gain(folder, values)
    freq, gm, gm_dc = data["scale"], data["gm"], gain["gm2"]

    # one pole and one zero fitted where OTA1's loop crosses over
    pole_hz, zero_hz = model.pole_zero_fit(OTA2_FIT_HZ, at(freq, gm, OTA2_FIT_HZ) / gm_dc)
    return {
        "gm2": gm_dc,
        "avf": data["avf"][0].real,
        "r_main": gain["r_main"],
        "ota2_pole_hz": pole_hz,
        "ota2_zero_hz": zero_hz,
        "ix": need(values, "ix", "ota2"),
    }


def passive_admittances(folder, cell, driven):
    pins = PASSIVE_PINS[cell]
    data = measure.read_wrdata(folder / f"{cell}_{driven}.txt", pins)
    # i(Vpin) flows from the pin into its source, so it is the current the block sends out of that pin
    return data["scale"], {pin: data[pin] for pin in pins}


def core_capacitance(folder):
    freq, drive_ct = passive_admittances(folder, "core", "ct")
    return at(freq, drive_ct["x"], model.CEQ_HZ).imag / (2 * math.pi * model.CEQ_HZ)


def damping(folder):
    """R_d and C_d as a series pair, from the port's own admittance."""
    freq, drive_port = passive_admittances(folder, "core", "port")
    z_damp = 1 / -at(freq, drive_port["port"], model.CEQ_HZ)
    return z_damp.real, -1 / (2 * math.pi * model.CEQ_HZ * z_damp.imag)


def core_figures(folder):
    omega = 2 * math.pi * model.CEQ_HZ
    c_core = core_capacitance(folder)
    freq, drive_ct = passive_admittances(folder, "core", "ct")
    c_ct = (-at(freq, drive_ct["ct"], model.CEQ_HZ).imag - at(freq, drive_ct["x"], model.CEQ_HZ).imag) / omega
    freq, drive_o1 = passive_admittances(folder, "core", "o1")
    c_feedback = at(freq, drive_o1["x"], model.CEQ_HZ).imag / omega
    freq, drive_x = passive_admittances(folder, "core", "x")
    c_x = (-at(freq, drive_x["x"], model.CEQ_HZ).imag) / omega - c_core - c_feedback
    freq, drive_sense = passive_admittances(folder, "core", "sense")
    c_sense = -at(freq, drive_sense["sense"], model.CEQ_HZ).imag / omega
    r_damp, c_damp = damping(folder)
    return {
        "c_core": c_core,
        "c_ct": c_ct,
        "c_feedback": c_feedback,
        "c_x": c_x,
        "c_sense": c_sense,
        "r_damp": r_damp,
        "c_damp": c_damp,
    }


def own(freq, currents, target):
    """What the driven pin sends to the supplies and to ground: all that reaches no other pin."""
    return -sum(at(freq, current, target) for current in currents.values())


def sw_figures(folder, values):
    omega = 2 * math.pi * model.CEQ_HZ
    freq, port = passive_admittances(folder, "sw", "port")
    y_core = at(freq, port["ct"], 1e3)
    y_out = at(freq, port["out"], 1e3)
    own_port = own(freq, port, model.CEQ_HZ)
    own_port_low = own(freq, port, 1e3)
    freq, out = passive_admittances(folder, "sw", "out")
    own_out = own(freq, out, model.CEQ_HZ)
    own_out_low = own(freq, out, 1e3)
    freq, ct = passive_admittances(folder, "sw", "ct")
    freq, x = passive_admittances(folder, "sw", "x")
    return {
        "r_core_switch": 1 / y_core.real,
        "r_out_switch": 1 / y_out.real,
        "c_port": own_port.imag / omega,
        "g_port": own_port_low.real,
        "c_out": own_out.imag / omega,
        "g_out": own_out_low.real,
        "c_ct": own(freq, ct, model.CEQ_HZ).imag / omega,
        "c_x": own(freq, x, model.CEQ_HZ).imag / omega,
        "ix": -need(values, "ix", "sw"),
    }


MODEL_CODES = [(0, 0), (127, 0), (128, 0), (255, 0), (128, 1)]


def out_figures(folder, values):
    omega = 2 * math.pi * model.CEQ_HZ
    data = measure.read_wrdata(folder / "out_ac.txt", ["yout"])
    current = {code: need(values, f"i_{code}_{half}", "out") for code, half in MODEL_CODES if half == 0}
    lsb = (current[255] - current[0]) / 255
    if lsb <= 0:
        raise BenchError(f"dac: LSB of {lsb:g} A is not positive")
    return {
        "g_out": at(data["scale"], data["yout"], 1e3).real,
        "c_out": at(data["scale"], data["yout"], model.CEQ_HZ).imag / omega,
        "lsb": lsb,
        "dnl_mid_lsb": (current[128] - current[127]) / lsb - 1,
        "half_lsb": (current[128] - need(values, "i_128_1", "out")) / lsb,
        "offset_mid": current[128],
    }


def build(folder):
    ota2 = ota2_figures(folder, run(folder, "ota2", ota2_deck()))
    ota1_values = run(folder, "ota1", ota1_deck())
    out = out_figures(folder, run(folder, "out", out_deck(MODEL_CODES)))
    for pin in ("ct", "o1", "x", "sense", "port"):
        run(folder, f"core_{pin}", passive_deck("core", pin))
    core = core_figures(folder)
    sw_values = {}
    for pin in ("port", "out", "ct", "x"):
        sw_values.update(run(folder, f"sw_{pin}", passive_deck("sw", pin)))
    sw = sw_figures(folder, sw_values)
    comp_values = run(folder, "comp", comp_deck())
    # the comp bench counts a decision against its 2 mV cases as an error too, so only the ramp's
    # own end tells a missing offset
    if abs(need(comp_values, "offset_mv", "comp")) >= COMPARATOR_RAMP_MV:
        raise BenchError("comp: the offset lies outside the comp bench's ramp")
    wires = wire_loads()

    parameters = model.Parameters(
        c_core=core["c_core"],
        c_feedback=core["c_feedback"],
        c_damp=core["c_damp"],
        r_damp=core["r_damp"],
        c_ct=core["c_ct"] + sw["c_ct"] + wires["CT"],
        c_x=core["c_x"] + sw["c_x"] + wires["X"],
        c_port=sw["c_port"] + wires["PORT"],
        c_out=out["c_out"] + sw["c_out"] + wires["OUT"],
        r_main=ota2["r_main"],
        gm2=ota2["gm2"],
        avf=ota2["avf"],
        ota2_pole_hz=ota2["ota2_pole_hz"],
        ota2_zero_hz=ota2["ota2_zero_hz"],
        g_out=out["g_out"] + sw["g_out"],
        ota1_gain=10 ** (need(ota1_values, "gain_db", "ota1") / 20),
        ota1_gbw_hz=need(ota1_values, "gbw_hz", "ota1"),
        r_core_switch=sw["r_core_switch"],
        r_out_switch=sw["r_out_switch"],
        g_port=sw["g_port"],
    )

    # in calibration OUT and SENSE are one node on the comparator's positive input
    trim = dict(out)
    trim["i_x"] = ota2["ix"] + need(ota1_values, "ix", "ota1") + sw["ix"]
    trim["comparator_offset"] = need(comp_values, "offset_mv", "comp") * 1e-3
    trim["c_sense"] = core["c_sense"] + parameters.c_out + wires["SENSE"]
    return parameters, trim


def figures(parameters, trim, ceq_transistors):
    """What the bench prints: the model's figures and its error against the transistors."""
    ceq_model = model.ceq(parameters) * 1e12
    phase_low, phase_high = model.phase_band_deg(parameters)
    k, i_x = parameters.k, trim["i_x"]
    comparator = model.comparator_current(trim["comparator_offset"], trim["c_sense"], RELEASE_S)
    pre = model.offset_before_trim(trim["offset_mid"], k, i_x)
    code, post = model.offset_after_trim(trim["offset_mid"], trim["lsb"], k, i_x, comparator_error=comparator)
    bound = model.trim_residue_bound(trim["lsb"], trim["dnl_mid_lsb"], trim["comparator_offset"], trim["c_sense"],
                                     RELEASE_S, k, i_x)
    return {
        "error_pct": 100 * (ceq_model - ceq_transistors) / ceq_transistors,
        "model_ceq_pf": ceq_model,
        "model_ceq_low_frequency_pf": model.ceq_low_frequency(parameters) * 1e12,
        "transistor_ceq_pf": ceq_transistors,
        "model_phase_min_deg": phase_low,
        "model_phase_max_deg": phase_high,
        "model_gport_us": model.conductance(parameters) * 1e6,
        "model_k": k,
        "model_avf": parameters.avf,
        "model_gm2_us": parameters.gm2 * 1e6,
        "model_r_main_kohm": parameters.r_main / 1e3,
        "model_c_core_pf": parameters.c_core * 1e12,
        "model_c_feedback_pf": parameters.c_feedback * 1e12,
        "model_c_damp_pf": parameters.c_damp * 1e12,
        "model_r_damp_kohm": parameters.r_damp / 1e3,
        "model_c_parasitic_pf": (parameters.c_ct + parameters.c_port + parameters.c_out) * 1e12,
        "model_r_core_switch_kohm": parameters.r_core_switch / 1e3,
        "model_r_out_switch_kohm": parameters.r_out_switch / 1e3,
        "model_g_out_us": parameters.g_out * 1e6,
        "model_ota1_gain_db": 20 * math.log10(parameters.ota1_gain),
        "model_ota1_gbw_mhz": parameters.ota1_gbw_hz / 1e6,
        "model_ota2_pole_mhz": parameters.ota2_pole_hz / 1e6,
        "model_ota2_zero_mhz": parameters.ota2_zero_hz / 1e6,
        "model_feedback_lag_200k_deg": model.feedback_lag_deg(parameters, model.PHASE_BAND_HZ[1]),
        "model_lsb_na": trim["lsb"] * 1e9,
        "model_dnl_mid_lsb": trim["dnl_mid_lsb"],
        "model_half_lsb": trim["half_lsb"],
        "model_comparator_offset_mv": trim["comparator_offset"] * 1e3,
        "model_c_sense_pf": trim["c_sense"] * 1e12,
        "model_ix_na": i_x * 1e9,
        "model_offset_mid_na": trim["offset_mid"] * 1e9,
        "model_offset_pre_na": abs(pre) * 1e9,
        "model_offset_na": abs(post) * 1e9,
        "model_trim_bound_na": bound * 1e9,
        "model_trim_code": float(code),
    }


# Yield projection

def sample_figures(folder, header, seed):
    """k's figures and the core's capacitances in one mismatch sample of the corner."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(sample_header(header, seed))
    _, found = ota2_gain(folder, run(folder, "ota2", ota2_deck(path, SAMPLE_SWEEP)))
    for pin in ("ct", "port"):
        run(folder, f"core_{pin}", passive_deck("core", pin, path))
    found["c_core"] = core_capacitance(folder)
    found["c_damp"] = damping(folder)[1]
    return found


def spreads(r_main, samples, trim_samples=()):
    """Normal fits to the samples, for model.project_yield.

    R and R_k share one rhigh, so gm2 is drawn as k over the nominal R rather than apart from R.
    """
    found = {"gm2": model.fit_normal([sample["gm2"] * sample["r_main"] / r_main for sample in samples])}
    for name in ("c_core", "c_damp"):
        found[name] = model.fit_normal([sample[name] for sample in samples])
    if trim_samples:
        for name in ("offset_mid", "comparator_offset", "i_x", "dnl_mid_lsb"):
            found[name] = model.fit_normal([sample[name] for sample in trim_samples])
    return found


def yield_figures(parameters, trim, samples, count=YIELD_DRAWS):
    """Share of draws with Ceq inside the specification's window, and k's sigma, both in percent."""
    drawn = spreads(parameters.r_main, samples)
    found = model.project_yield(parameters, drawn, dict(trim, release_s=RELEASE_S), count=count, seed=YIELD_SEED)
    mean, sigma = drawn["gm2"]
    return {"yield_pct": 100 * found["ceq_yield"], "k_sigma_pct": 100 * sigma / mean}


def main():
    try:
        folder = measure.run_folder()
        parameters, trim = build(folder)
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        (folder / "model.json").write_text(json.dumps({"parameters": dataclasses.asdict(parameters), "trim": trim}, indent=1))
        run(folder, "ac", ac_deck())
        ceq_transistors = ac.from_folder(folder)["ceq_pf"]
        found = figures(parameters, trim, ceq_transistors)

        # a run that is itself a mismatch sample has no nominal to project from
        if is_sample(header):
            print("model: this run is a mismatch sample, so it makes no yield projection")
        else:
            samples = [sample_figures(folder / "mismatch" / f"sample_{seed}", header, seed)
                       for seed in range(1, YIELD_SAMPLES + 1)]
            found.update(yield_figures(parameters, trim, samples))
        for name, value in found.items():
            measure.report(name, value)
    except (BenchError, measure.MeasureError, model.ModelError, OSError) as error:
        sys.exit(f"model: {error}")


def project(nominal_folder, sample_folders, count=YIELD_DRAWS):
    """Yield from the nominal run's parameters and normal fits to the mismatch samples' figures."""
    def load(folder):
        path = Path(folder) / "model.json"
        if not path.is_file():
            raise BenchError(f"{path}: no model figures (did the model bench run there?)")
        try:
            return json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise BenchError(f"{path}: {error}") from None

    nominal = load(nominal_folder)
    samples = [load(folder) for folder in sample_folders]
    try:
        drawn = spreads(nominal["parameters"]["r_main"], [sample["parameters"] for sample in samples],
                        [sample["trim"] for sample in samples])
        trim = dict(nominal["trim"], release_s=RELEASE_S)
        parameters = model.Parameters(**nominal["parameters"])
    except (KeyError, TypeError) as error:
        raise BenchError(f"model.json lacks a figure: {error}") from None
    return drawn, model.project_yield(parameters, drawn, trim, count=count, seed=YIELD_SEED)


def main_project(arguments):
    if len(arguments) < 4:
        sys.exit("usage: python3 -m cedcap.model_bench project NOMINAL_FOLDER SAMPLE_FOLDER... (at least three samples)")
    try:
        drawn, found = project(arguments[0], arguments[1:])
    except (BenchError, model.ModelError) as error:
        sys.exit(f"model projection: {error}")
    for name, (mean, sigma) in drawn.items():
        print(f"{name}: mean {mean:.6g}, sigma {sigma:.4g}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["project"]:
        main_project(sys.argv[2:])
    else:
        main()
