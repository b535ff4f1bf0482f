# ------------------------------------------------------------------------------
# model.py
# Behavioural model of the Duilex gain law
# ------------------------------------------------------------------------------

import argparse
import math
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

from duilex import DuilexError, measure, print_figures

BOLTZMANN = 1.380649e-23


class ModelError(DuilexError):
    pass


# ------------------------------------------------------------------------------
# parameters
# One table a corner. Every value comes from a block simulation at that corner.

FIELDS = {
    "vdd":        "V, supply",
    "vr":         "V, VR reference of the whole circuit",
    "vth":        "V, threshold of the transresistor devices at VSB = VR",
    "beta":       "A/V2, R = 1/(2 beta (VG - VR - VTH)) of one xres cell",
    "beta_ratio": "beta of the R1 cells over that of the R2 cells",
    "k0":         "k at VCTRL 0",
    "k_slope":    "1/V, fall of k with VCTRL",
    "k_floor":    "floor of k above the end of the law",
    "gm_pre":     "S, one pre-VGA copy, current out for v(x)",
    "g_x":        "S, conductance on x besides R1",
    "c_x":        "F, capacitance on x",
    "gm_att":     "S, floating Gm of the OTA pair between na and nb",
    "c_out":      "output copy gain, Io = c_out Gm (v(na) - v(nb))",
    "g_n":        "S, conductance on each of na and nb besides R2 and R1",
    "c_n":        "F, capacitance on each of na and nb",
    "a3_rel":     "1/A2, cubic over linear coefficient at the 0 dB setting",
    "in_pre":     "A/rtHz, pre-VGA noise at 10 MHz referred to the input",
    "in_att":     "A/rtHz, attenuator noise at 10 MHz referred to its input",
}

POSITIVE = ("vdd", "vr", "beta", "beta_ratio", "k0", "k_floor", "gm_pre", "gm_att", "c_out")


class Parameters(NamedTuple):
    vdd: float
    vr: float
    vth: float
    beta: float
    beta_ratio: float
    k0: float
    k_slope: float
    k_floor: float
    gm_pre: float
    g_x: float
    c_x: float
    gm_att: float
    c_out: float
    g_n: float
    c_n: float
    a3_rel: float
    in_pre: float
    in_att: float


def parameters(values, where="parameters"):
    """Check a mapping of the fields and return Parameters."""
    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise ModelError(f"{where}: missing {', '.join(missing)}")
    unknown = [name for name in values if name not in FIELDS]
    if unknown:
        raise ModelError(f"{where}: unknown {', '.join(unknown)}")
    checked = {}
    for name in FIELDS:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"{where}: {name} is {value!r}, not a number")
        if not math.isfinite(value):
            raise ModelError(f"{where}: {name} is {value}")
        if name in POSITIVE and value <= 0:
            raise ModelError(f"{where}: {name} is {value}, not positive")
        if name not in POSITIVE and name not in ("vth", "a3_rel") and value < 0:
            raise ModelError(f"{where}: {name} is {value}, negative")
        checked[name] = float(value)
    result = Parameters(**checked)
    if result.vdd - result.vr - result.vth <= 0:
        raise ModelError(f"{where}: the R2 overdrive VDD - VR - VTH is not positive")
    if not result.k_floor < result.k0 < 1:
        raise ModelError(f"{where}: k0 {result.k0} must lie between k_floor and 1")
    return result


def load(path, corner):
    """Read one corner's table from a TOML parameter file."""
    path = Path(path)
    try:
        tables = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: no such parameter file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not a parameter table ({error})") from None
    if corner not in tables or not isinstance(tables[corner], dict):
        raise ModelError(f"{path}: no table [{corner}]")
    return parameters(tables[corner], f"{path} [{corner}]")


def write(path, corner, values):
    """Write one corner's table; the model bench calls this with its fits."""
    checked = parameters(values, corner)
    lines = [f"[{corner}]"]
    for name in FIELDS:
        lines.append(f"{name:<10} = {getattr(checked, name)!r:<24} # {FIELDS[name]}")
    Path(path).write_text("\n".join(lines) + "\n")
    return checked


# ------------------------------------------------------------------------------
# control law and transresistors

def k_of(vctrl, p):
    """Mapper law, k0 - k_slope VCTRL, held at its floor."""
    return np.maximum(p.k_floor, p.k0 - p.k_slope * np.asarray(vctrl, dtype=float))


def overdrive(p):
    """R2 overdrive from the replica, VDD - VR - VTH."""
    return p.vdd - p.vr - p.vth


def resistances(vctrl, p):
    """R1 and R2, each 1/(2 beta VOV); the mapper sets R1's overdrive to k VOV."""
    r2 = 1 / (2 * p.beta * overdrive(p))
    r1 = r2 / (k_of(vctrl, p) * p.beta_ratio)
    return r1, r2


def loop_gain(vctrl, p):
    """Gm (R1 + R2), the attenuator's loop gain."""
    r1, r2 = resistances(vctrl, p)
    return p.gm_att * (r1 + r2)


# ------------------------------------------------------------------------------
# gain

def prevga(vctrl, p, frequency=0.0):
    """Current of one copy over the input current, with the pole of x."""
    r1, _ = resistances(vctrl, p)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return p.gm_pre / (1 / r1 + p.g_x + 1j * omega * p.c_x)


def attenuator(vctrl, p, frequency=0.0):
    """Io over the equal currents into na and nb, from the two node equations.

    With g_n and c_n at zero this is -c_out Gm (R1 - R2)/(1 + Gm (R1 + R2)).
    """
    r1, r2 = resistances(vctrl, p)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    gm = p.gm_att
    ya = 1 / r2 + p.g_n + 1j * omega * p.c_n
    yb = 1 / r1 + p.g_n + 1j * omega * p.c_n

    # [ya + gm, -gm; -gm, yb + gm] [va; vb] = [1; 1]
    det = (ya + gm) * (yb + gm) - gm * gm
    va = (yb + gm + gm) / det
    vb = (ya + gm + gm) / det
    return p.c_out * gm * (va - vb)


def gain(vctrl, p, frequency=1e6):
    """Differential current gain, (I_OUTP - I_OUTN)/(I_INP - I_INN)."""
    return prevga(vctrl, p, frequency) * attenuator(vctrl, p, frequency)


def gain_db(vctrl, p, frequency=1e6):
    return 20 * np.log10(np.abs(gain(vctrl, p, frequency)))


def law(p, step=1e-3, frequency=1e6):
    """Gain in dB over VCTRL 0 to VDD."""
    control = np.arange(0, round(p.vdd / step) + 1) * step
    return control, gain_db(control, p, frequency)


def bandwidth_hz(vctrl, p, stage=gain, drop_db=3.0):
    """-3 dB frequency of one setting, from a dense log sweep."""
    frequency = np.logspace(5, 11, 2401)
    response = stage(vctrl, p, frequency)
    return measure.bw_hz(frequency, response, drop_db)


# ------------------------------------------------------------------------------
# distortion and noise

def thd_pct(amplitude, p):
    """THD of y = a1 x + a3 x^3 for a sine of the given peak, HD3 alone.

    Even orders cancel between the two halves.
    """
    squared = p.a3_rel * np.asarray(amplitude, dtype=float) ** 2
    return 100 * np.abs(squared / 4) / np.abs(1 + 0.75 * squared)


def input_noise(vctrl, p, frequency=10e6):
    """Input-referred current noise density, A/rtHz."""
    first = np.abs(prevga(vctrl, p, frequency))
    return np.sqrt(p.in_pre ** 2 + (p.in_att / first) ** 2)


# ------------------------------------------------------------------------------
# AGC step

class Step(NamedTuple):
    time: np.ndarray
    vctrl: np.ndarray
    output_db: np.ndarray
    settle_s: float


def agc_step(law_db, vdd, loop_gain_v_per_s_db, detector_s, step_db=20.0,
             start_db=-20.0, reference_db=-10.0, stop_s=20e-6, dt=1e-9, band_db=1.0):
    """Input level step through the gain law, closed by an integrating loop.

    law_db maps VCTRL to gain in dB. The detector is a one-pole average of the
    output level in dB, and the loop filter integrates the detector's error.
    The loop starts settled, the input rises by step_db at t = 0, and settle_s
    is the time after which the output stays within band_db of the reference.
    """
    if loop_gain_v_per_s_db <= 0 or detector_s < 0 or dt <= 0 or stop_s <= dt:
        raise ModelError("the AGC loop needs a positive loop gain, time step and length")
    # the law is read from a fine table, which keeps the loop fast
    grid = np.linspace(0, vdd, 4001)
    levels = law_db(grid)
    if np.any(np.diff(levels) < 0):
        raise ModelError("the gain law falls somewhere, so the AGC loop is not defined")
    wanted = reference_db - start_db
    if not levels[0] <= wanted <= levels[-1]:
        raise ModelError(f"the law cannot reach {wanted} dB of gain before the step")

    count = int(round(stop_s / dt)) + 1
    time = np.arange(count) * dt
    vctrl = np.empty(count)
    output = np.empty(count)
    vctrl[0] = np.interp(wanted, levels, grid)
    detected = reference_db
    keep = math.exp(-dt / detector_s) if detector_s > 0 else 0.0
    for index in range(count):
        level = start_db + (step_db if time[index] > 0 else 0.0)
        output[index] = level + np.interp(vctrl[index], grid, levels)
        detected = keep * detected + (1 - keep) * output[index]
        if index + 1 < count:
            moved = vctrl[index] + dt * loop_gain_v_per_s_db * (reference_db - detected)
            vctrl[index + 1] = min(max(moved, 0.0), vdd)
    outside = np.nonzero(np.abs(output - reference_db) > band_db)[0]
    if outside.size and outside[-1] == count - 1:
        raise ModelError("the AGC loop has not settled by the end of the run")
    settle = float(time[outside[-1] + 1]) if outside.size else 0.0
    return Step(time, vctrl, output, settle)


# ------------------------------------------------------------------------------
# figures

def figures(p, loop_gain_v_per_s_db=3.3e4, detector_s=100e-9):
    control, levels = law(p)
    best = measure.range_db(control, levels, min_points=201)
    top = p.vdd
    figures = {
        "k_vctrl0":         float(k_of(0.0, p)),
        "vov_v":            overdrive(p),
        "r2_kohm":          float(resistances(0.0, p)[1]) / 1e3,
        "loop_gain_min":    float(loop_gain(0.0, p)),
        "loop_gain_max":    float(loop_gain(top, p)),
        "gain_vctrl0_db":   float(levels[0]),
        "gain_max_db":      float(levels[-1]),
        "range_db":         best.span_db,
        "monotonic":        measure.monotonic(levels),
        "bw_max_gain_mhz":  bandwidth_hz(top, p) / 1e6,
        "pole_pre_mhz":     bandwidth_hz(top, p, prevga) / 1e6,
        "pole_att_mhz":     bandwidth_hz(top, p, attenuator) / 1e6,
        "thd_8ua_pct":      float(thd_pct(8e-6, p)),
        "noise_pa_rthz":    float(input_noise(top, p)) * 1e12,
    }
    # The 20 dB step is centred on the law, so that the gain before and after
    # it lies inside the law at every corner.
    centre = (float(levels[0]) + float(levels[-1])) / 2
    step = agc_step(lambda v: gain_db(v, p), p.vdd, loop_gain_v_per_s_db, detector_s,
                    start_db=-10.0 - (centre + 10.0), reference_db=-10.0)
    figures["agc_settle_ns"] = step.settle_s * 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="duilex.model", description="Duilex gain-law model")
    parser.add_argument("parameters", help="TOML parameter file")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--loop-gain", type=float, default=3.3e4,
                        help="AGC integrator gain, V/s per dB of error")
    parser.add_argument("--detector-ns", type=float, default=100.0)
    args = parser.parse_args(argv)
    return print_figures("duilex.model", lambda: figures(load(args.parameters, args.corner),
                                                         args.loop_gain, args.detector_ns * 1e-9),
                         prefix="model_")


if __name__ == "__main__":
    sys.exit(main())
