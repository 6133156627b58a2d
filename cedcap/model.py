"""Behavioural model of the multiplier: port admittance, offsets and trim residue."""
import math
from dataclasses import dataclass, fields

import numpy as np

CEQ_HZ = 100e3
PHASE_BAND_HZ = (20e3, 200e3)
CONDUCTANCE_HZ = 100.0


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """Block figures at one corner, in SI units."""

    # core and port damping
    c_core: float
    c_feedback: float
    c_damp: float
    r_damp: float
    c_ct: float
    c_x: float
    c_port: float
    c_out: float

    # OTA2 and R
    r_main: float
    gm2: float
    avf: float
    ota2_pole_hz: float
    ota2_zero_hz: float
    g_out: float

    # OTA1
    ota1_gain: float
    ota1_gbw_hz: float

    # switches
    r_core_switch: float
    r_out_switch: float
    g_port: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{field.name} is not a finite number: {value!r}")
        positive = ["c_core", "c_feedback", "c_damp", "r_damp", "r_main", "gm2", "avf", "ota2_pole_hz",
                    "ota1_gain", "ota1_gbw_hz", "r_core_switch", "r_out_switch"]
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name):g}")
        if self.ota2_zero_hz == 0:
            raise ModelError("ota2_zero_hz of zero puts the zero at DC; give a large value for none")

    @property
    def k(self):
        return self.gm2 * self.r_main


def ota2_transfer(p, s):
    """gm2 with its pole and its zero, which lies in the right half plane when positive."""
    return p.gm2 * (1 - s / (2 * math.pi * p.ota2_zero_hz)) / (1 + s / (2 * math.pi * p.ota2_pole_hz))


def pole_zero_fit(freq, response):
    """Pole and zero frequencies of (1 - s/wz)/(1 + s/wp) that give the response at one frequency.

    response is normalised to its DC value. A zero in the right half plane comes back positive,
    one in the left half plane negative.
    """
    magnitude, lag = abs(response), -np.angle(response)
    if magnitude <= 0 or not 0 < lag < math.pi:
        raise ModelError(f"a response of {magnitude:.4g} at {math.degrees(-lag):.4g} deg fits no pole and zero")

    # a gain above one needs a zero in the right half plane at least this close
    low = math.sqrt(magnitude ** 2 - 1) if magnitude > 1 else -1e6
    high = 1e6

    def pole_term(y):
        return math.sqrt(max((1 + y * y) / magnitude ** 2 - 1, 0.0))

    def excess(y):
        return math.atan(pole_term(y)) + math.atan(y) - lag

    if excess(low) > 0 or excess(high) < 0:
        raise ModelError(f"no pole and zero give {magnitude:.4g} at {math.degrees(-lag):.4g} deg")
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    y = (low + high) / 2
    x = pole_term(y)
    if x == 0:
        raise ModelError("the response has no pole")
    return freq / x, (freq / y if y != 0 else math.inf)


def ota1_gain(p, s):
    return p.ota1_gain / (1 + s * p.ota1_gain / (2 * math.pi * p.ota1_gbw_hz))


def admittance(p, freq):
    """Port admittance Y(f), current into the port over port voltage."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)

    # every voltage and current below is per volt on the port

    # R with Cf across it, and X held by OTA1's finite gain
    z_feedback = p.r_main / (1 + s * p.r_main * p.c_feedback)
    a1 = ota1_gain(p, s)
    z_x = z_feedback / (1 + a1 + s * p.c_x * z_feedback)

    # core current through S_core, CT and C into X
    z_core = 1 / (s * p.c_core) + z_x
    y_ct = 1 / z_core + s * p.c_ct
    v_ct = (1 / y_ct) / (p.r_core_switch + 1 / y_ct)
    i_core = v_ct / z_core
    y_core = i_core + v_ct * s * p.c_ct

    # voltage across R, copied by OTA2 into OUT and through S_out to the port
    v_r = i_core * z_x * (1 + a1)
    i_ota2 = ota2_transfer(p, s) * v_r
    y_node_out = p.g_out + s * p.c_out
    v_out = (1 / p.r_out_switch - i_ota2) / (1 / p.r_out_switch + y_node_out)
    y_multiplied = (1 - v_out) / p.r_out_switch

    # damping network and what sits on the port itself
    y_damp = 1 / (p.r_damp + 1 / (s * p.c_damp))
    y_port = p.g_port + s * p.c_port

    return y_core + y_multiplied + y_damp + y_port


def ceq_low_frequency(p):
    """Ceq = C (1 + k) + C_d + the parasitics, the low-frequency limit of admittance()."""
    return p.c_core * (1 + p.k) + p.c_damp + p.c_ct + p.c_port + p.c_out


def ceq(p, freq=CEQ_HZ):
    return float(np.imag(admittance(p, freq)) / (2 * math.pi * freq))


def conductance(p, freq=CONDUCTANCE_HZ):
    return float(np.real(admittance(p, freq)))


def phase_deg(p, freq):
    return np.degrees(np.angle(admittance(p, freq)))


def phase_band_deg(p, low=PHASE_BAND_HZ[0], high=PHASE_BAND_HZ[1], points=81):
    """Lowest and highest admittance phase over the band."""
    phases = phase_deg(p, np.logspace(math.log10(low), math.log10(high), points))
    return float(np.min(phases)), float(np.max(phases))


def feedback_lag_deg(p, freq):
    """Phase lag of the multiplied current from the R and Cf pole alone."""
    return math.degrees(math.atan(2 * math.pi * freq * p.r_main * p.c_feedback))


def k_from_followers(avf, r_main, r_k):
    """k = 2 A_vf R / R_k, the ratio the followers and the mirrors aim at."""
    return 2 * avf * r_main / r_k


# Offsets

def offset_before_trim(offset_mid, k, i_x):
    """Port offset current at the mid code, sourced into the port: OTA2 and the DAC into OUT, and
    k I_X from the current that X draws through R."""
    return offset_mid + k * i_x


def comparator_current(comparator_offset, c_sense, release_s):
    """The comparator's offset voltage seen as a current on the sense capacitor."""
    return comparator_offset * c_sense / release_s


def sar_trim(offset, lsb, bits=8, comparator_error=0.0, step_errors=None):
    """Code and residue of the successive-approximation trim.

    offset is the current sourced into OUT at the mid code, and each code adds (code - mid) LSB.
    During a trial the half unit is off, so a bit is kept while the node still drifts down with
    half an LSB less, and the residue ends within half an LSB of zero. comparator_error is the
    current that the comparator takes for zero, step_errors each code's deviation from its ideal
    current (DNL), in amperes.
    """
    if lsb <= 0:
        raise ModelError(f"the LSB must be positive, not {lsb:g}")
    mid = 1 << (bits - 1)

    def dac(code):
        error = 0.0 if step_errors is None else float(step_errors[code])
        return (code - mid) * lsb + error

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if offset + dac(trial) - lsb / 2 < comparator_error:
            code = trial
    return code, offset + dac(code)


def trim_residue_bound(lsb, dnl_lsb, comparator_offset, c_sense, release_s, k, i_x):
    """Worst trimmed offset: half an LSB, the DNL, the comparator and k I_X added linearly."""
    return (lsb / 2 + abs(dnl_lsb) * lsb + abs(comparator_current(comparator_offset, c_sense, release_s))
            + abs(k * i_x))


def offset_after_trim(offset_cal, lsb, k, i_x, comparator_error=0.0, step_errors=None):
    """Port offset in normal mode once the trim is held: the trim residue plus k I_X, which
    calibration cannot see because S_R shorts R."""
    code, residue = sar_trim(offset_cal, lsb, comparator_error=comparator_error, step_errors=step_errors)
    return code, residue + k * i_x


# Yield projection

CEQ_LIMITS_F = (425e-12, 575e-12)
CEQ_STRETCH_F = (450e-12, 550e-12)
OFFSET_LIMIT_A = 40e-9
DRAWN = ("gm2", "r_main", "c_core", "c_damp")


def fit_normal(values):
    """Mean and standard deviation of the block runs' samples."""
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise ModelError(f"{values.size} finite samples are too few to fit a distribution")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def project_yield(nominal, spreads, trim, count=10000, seed=1):
    """Share of draws inside the limits, with the block figures drawn from normal distributions.

    spreads maps a Parameters field in DRAWN, or one of offset_mid, comparator_offset, i_x and
    dnl_mid_lsb, to its (mean, sigma). trim gives lsb, c_sense and release_s. Each draw keeps
    every other figure at nominal.
    """
    unknown = set(spreads) - set(DRAWN) - {"offset_mid", "comparator_offset", "i_x", "dnl_mid_lsb"}
    if unknown:
        raise ModelError(f"no such figure to draw: {', '.join(sorted(unknown))}")
    if count < 1:
        raise ModelError("the projection needs at least one draw")
    generator = np.random.default_rng(seed)
    draws = {name: generator.normal(mean, sigma, count) for name, (mean, sigma) in sorted(spreads.items())}

    def drawn(name, default):
        return draws[name] if name in draws else np.full(count, default)

    offset_mid = drawn("offset_mid", 0.0)
    comparator_offset = drawn("comparator_offset", 0.0)
    i_x = drawn("i_x", 0.0)
    dnl = drawn("dnl_mid_lsb", 0.0)
    lsb = trim["lsb"]
    mid = 128

    ceqs, offsets = np.empty(count), np.empty(count)
    for n in range(count):
        values = {name: float(draws[name][n]) for name in DRAWN if name in draws}
        parameters = Parameters(**{**{field.name: getattr(nominal, field.name) for field in fields(nominal)}, **values})
        ceqs[n] = ceq(parameters)
        steps = np.where(np.arange(256) >= mid, dnl[n] * lsb, 0.0)
        comparator = comparator_current(comparator_offset[n], trim["c_sense"], trim["release_s"])
        offsets[n] = offset_after_trim(offset_mid[n], lsb, parameters.k, i_x[n], comparator_error=comparator,
                                       step_errors=steps)[1]

    return {
        "ceq_yield": float(np.mean((ceqs >= CEQ_LIMITS_F[0]) & (ceqs <= CEQ_LIMITS_F[1]))),
        "ceq_stretch_yield": float(np.mean((ceqs >= CEQ_STRETCH_F[0]) & (ceqs <= CEQ_STRETCH_F[1]))),
        "offset_yield": float(np.mean(np.abs(offsets) <= OFFSET_LIMIT_A)),
        "ceq_min": float(np.min(ceqs)),
        "ceq_max": float(np.max(ceqs)),
        "offset_max": float(np.max(np.abs(offsets))),
    }
