"""Loop model of monoloop: the locked frequency from block parameters at one corner."""

import json
import math
from pathlib import Path

import numpy as np


class ParameterError(Exception):
    """A parameter file is missing, unreadable or incomplete."""


# PARAMETER FILES

SCALARS = {
    "vdd": (1.0, 2.5),
    "temp_c": (-60.0, 150.0),
    "vref": (0.5, 1.5),
    "r_ohm": (50e3, 500e3),
    "r_source_ohm": (0.0, 10e3),
    "c_f": (0.1e-12, 2e-12),
    "c_f_plate": (0.0, 0.2e-12),
    "c_int": (1e-12, 50e-12),
    "vos": (-0.05, 0.05),
    "a0": (-1e7, 1e7),
    "gbw_hz": (1e6, 1e9),
    "q_inj": (-1e-12, 1e-12),  # the injection bound below is the real check
}
SOURCES = ("schematic", "extracted")
MAX_INJECTION = 0.02


def parameter_path(folder, corner):
    return Path(folder) / f"model_{corner}.json"


def write_parameters(path, parameters):
    check_parameters(parameters, path)
    Path(path).write_text(json.dumps(parameters, indent=2, sort_keys=True) + "\n")


def read_parameters(path, corner=None):
    """The checked parameters of one corner, from the file that a model run wrote."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"missing parameter file {path}"
                             + (f" for corner {corner}" if corner else ""))
    try:
        parameters = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not a parameter file ({error})") from None
    check_parameters(parameters, path)
    if corner is not None and parameters["corner"] != corner:
        raise ParameterError(f"{path}: holds corner {parameters['corner']}, not {corner}")
    return parameters


def check_parameters(parameters, path="parameters"):
    if not isinstance(parameters, dict):
        raise ParameterError(f"{path}: not a table of parameters")
    for key in ("corner", "run", "source"):
        if not isinstance(parameters.get(key), str) or not parameters[key]:
            raise ParameterError(f"{path}: no '{key}'")
    if parameters["source"] not in SOURCES:
        raise ParameterError(f"{path}: source '{parameters['source']}' is not one of {SOURCES}")
    for key, (low, high) in SCALARS.items():
        value = parameters.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{path}: '{key}' is missing or not a number")
        if not low <= value <= high:
            raise ParameterError(f"{path}: '{key}' = {value:g} lies outside {low:g} to {high:g}")
    if parameters["a0"] == 0 or abs(parameters["a0"]) < 100:
        raise ParameterError(f"{path}: 'a0' = {parameters['a0']:g} is no op-amp gain")
    if parameters.get("c_f_plate_source") not in SOURCES:
        raise ParameterError(f"{path}: 'c_f_plate_source' is not one of {SOURCES}")
    if parameters["c_f_plate_source"] == "schematic" and parameters["c_f_plate"] != 0:
        raise ParameterError(f"{path}: a schematic fvc has no plate coupling")
    # Q_inj is measured with no packet, so C_F does not enter it. Injection and feedthrough
    # are budgeted near 0.3 % of the packet, and more than 2 % is a broken switch or phase.
    packet = model_capacitance(parameters) * parameters["vref"]
    if abs(parameters["q_inj"]) > MAX_INJECTION * packet:
        raise ParameterError(
            f"{path}: 'q_inj' is {parameters['q_inj'] / packet * 100:.2f} % of C_F Vref, beyond "
            f"{MAX_INJECTION * 100:g} %; a switch or phase of the fvc is broken")
    tuning = parameters.get("tuning")
    if not isinstance(tuning, dict):
        raise ParameterError(f"{path}: no 'tuning' curve")
    try:
        vc = np.asarray(tuning["vc"], dtype=float)
        f = np.asarray(tuning["f_hz"], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise ParameterError(f"{path}: 'tuning' needs numeric 'vc' and 'f_hz' lists") from None
    if vc.ndim != 1 or len(vc) < 2 or vc.shape != f.shape or not np.all(np.isfinite(f)):
        raise ParameterError(f"{path}: 'tuning' needs two equal lists of at least two points")
    if np.any(np.diff(vc) <= 0):
        raise ParameterError(f"{path}: tuning vc must rise")
    replicas = parameters.get("replicas", [])
    if not isinstance(replicas, list):
        raise ParameterError(f"{path}: 'replicas' must be a list")
    for row in replicas:
        if not (isinstance(row, dict) and all(
                isinstance(row.get(key), (int, float)) and row[key] > -300
                for key in ("temp_c", "r_ohm", "c_f", "c_int"))):
            raise ParameterError(f"{path}: a replica row needs temp_c, r_ohm, c_f and c_int")


# LOOP EQUATIONS

def model_capacitance(parameters, c_f=None):
    """C_F of the model: the replica's eight units and the array's plate-to-plate parasitic."""
    return (parameters["c_f"] if c_f is None else c_f) + parameters["c_f_plate"]


def summing_error(vos, vc, a0):
    """Vs = Vos + vc/A0, the summing node's DC error (A0 signed, from vc to sum)."""
    return vos + vc / a0


def gbw_error(vctrl, r_ohm, c_int, gbw_hz):
    """Ve = Vctrl/(R C_int 2 pi GBW): sum is still this far off when plate B opens."""
    return vctrl / (r_ohm * c_int * 2 * math.pi * gbw_hz)


def locked_frequency(vctrl, vs, ve, r_ohm, c_f, vref, q_inj):
    """f = (Vctrl - Vs) / (R (C_F (Vref + Vs + Ve) + Q_inj))."""
    return (vctrl - vs) / (r_ohm * (c_f * (vref + vs + ve) + q_inj))


def injected_charge(q_cycle, c_f, vref, vs, ve):
    """Q_inj = q_cycle - C_F (Vref + Vs + Ve): the charge a dump takes beyond the flip of C_F."""
    return q_cycle - c_f * (vref + vs + ve)


def loop_time_constant(c_int, kv_hz_per_v, c_f, vref):
    """tau = C_int / (|Kv| C_F Vref)."""
    return c_int / (abs(kv_hz_per_v) * c_f * vref)


def vc_ripple(c_f, vref, c_int):
    """Step of vc at each dump, C_F Vref / C_int."""
    return c_f * vref / c_int


def period_ripple(kv_hz_per_v, ripple_v, f):
    """Cycle-to-cycle frequency swing |Kv| dvc / f, which equals G = 1/(tau f)."""
    return abs(kv_hz_per_v) * ripple_v / f


def duty_cycle_error(tau, f):
    """Duty-cycle error (p_a / 2f) / 4 with p_a = 1/tau.

    The two half periods see mean vc values half a ripple step apart, so their
    frequencies differ by p_a/(2f), and the duty cycle moves by a quarter of that.
    """
    return (1 / tau) / (2 * f) / 4


# TUNING CURVE

def core_frequency(vc, tuning):
    """Free-running core frequency at vc, linear between the tabulated points."""
    return float(np.interp(vc, tuning["vc"], tuning["f_hz"]))


def vc_at(f, tuning):
    """vc that gives f on the falling part of the tuning curve."""
    vc = np.asarray(tuning["vc"], dtype=float)
    freq = np.asarray(tuning["f_hz"], dtype=float)
    falling = np.nonzero(np.diff(freq) < 0)[0]
    if len(falling) == 0:
        raise ParameterError("tuning curve never falls")
    for index in falling:
        f_high, f_low = freq[index], freq[index + 1]
        if f_low <= f <= f_high:
            return float(vc[index] + (f - f_high) * (vc[index + 1] - vc[index]) / (f_low - f_high))
    raise ParameterError(f"no vc on the tuning curve gives {f / 1e6:.3f} MHz")


def tuning_gain(f, tuning):
    """Kv at f, the slope of the tabulated segment that holds it (Hz/V, negative)."""
    vc = vc_at(f, tuning)
    points = np.asarray(tuning["vc"], dtype=float)
    freq = np.asarray(tuning["f_hz"], dtype=float)
    index = int(np.clip(np.searchsorted(points, vc) - 1, 0, len(points) - 2))
    return float((freq[index + 1] - freq[index]) / (points[index + 1] - points[index]))


# WHOLE MODEL

def predict(parameters, vctrl, r_ohm=None, c_f=None, c_int=None):
    """Locked frequency and loop figures at vctrl; R and C default to the corner's own.

    c_f is a replica value; the plate coupling of the array is added to it here.
    """
    r_ohm = parameters["r_ohm"] if r_ohm is None else r_ohm
    replica = parameters["c_f"] if c_f is None else c_f
    c_f = model_capacitance(parameters, replica)
    c_int = parameters["c_int"] if c_int is None else c_int
    vref = parameters["vref"]
    resistance = r_ohm + parameters["r_source_ohm"]
    ve = gbw_error(vctrl, resistance, c_int, parameters["gbw_hz"])

    # vc and f depend on each other only through vc/A0, so a few passes settle
    f = vctrl / (resistance * c_f * vref)
    vc = None
    for _ in range(4):
        vc = vc_at(f, parameters["tuning"])
        vs = summing_error(parameters["vos"], vc, parameters["a0"])
        f = locked_frequency(vctrl, vs, ve, resistance, c_f, vref, parameters["q_inj"])

    kv = tuning_gain(f, parameters["tuning"])
    tau = loop_time_constant(c_int, kv, c_f, vref)
    ripple = vc_ripple(c_f, vref, c_int)
    return {
        "f_hz": f,
        "ideal_hz": vctrl / (r_ohm * replica * vref),
        "vc": vc,
        "vs": vs,
        "ve": ve,
        "kv_hz_per_v": kv,
        "tau_s": tau,
        "vc_ripple_v": ripple,
        "period_ripple": period_ripple(kv, ripple, f),
        "duty_error": duty_cycle_error(tau, f),
    }


def replicas_at(parameters, temp_c):
    """R, C_F and C_int at temp_c, linear between the replica runs."""
    rows = sorted(parameters.get("replicas", []), key=lambda row: row["temp_c"])
    if len(rows) < 2:
        raise ParameterError(f"parameters of {parameters['corner']} hold no replica runs over temperature")
    temps = [row["temp_c"] for row in rows]
    if not temps[0] <= temp_c <= temps[-1]:
        raise ParameterError(f"{temp_c} C lies outside the replica runs ({temps[0]} to {temps[-1]} C)")
    return tuple(float(np.interp(temp_c, temps, [row[key] for row in rows]))
                 for key in ("r_ohm", "c_f", "c_int"))
