# ------------------------------------------------------------------------------
# post.py
# Post scripts of the Duilex testbenches
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from duilex import DuilexError, measure, print_figures, raw

# Sense sources in the benches: current into INP and INN, out of OUTP and OUTN.
CURRENTS = ("i(vsoutp)", "i(vsoutn)", "i(vsinp)", "i(vsinn)")

# Flatness and peaking are read against the gain at 1 MHz.
FLAT_REFERENCE = 1e6

# Source stepping at a hard point leaves the swept node a few pV off.
CONTROL_TOLERANCE_V = 1e-9


class PostError(DuilexError):
    pass


# ------------------------------------------------------------------------------
# inputs

def raw_path(name):
    path = Path(name)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not path.is_absolute():
        path = Path(folder) / path
    return path


def read_one(name):
    plots = raw.read(raw_path(name))
    if len(plots) != 1:
        raise PostError(f"{name} holds {len(plots)} plots, not one")
    return plots[0]


def currents(plot):
    return [plot.vector(name) for name in CURRENTS]


def differential(plot):
    outp, outn, inp, inn = currents(plot)
    return outp - outn, inp - inn


def supply(args):
    if args.vdd is not None:
        return args.vdd
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise PostError("no supply given (--vdd or SIGNOFF_VDD)")
    try:
        vdd = float(text)
    except ValueError:
        raise PostError(f"SIGNOFF_VDD is '{text}', not a number") from None
    if not vdd > 0:
        raise PostError(f"SIGNOFF_VDD is {vdd}")
    return vdd


def window(text):
    start, colon, stop = text.partition(":")
    try:
        if not colon:
            raise ValueError
        return float(start), float(stop)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a window T0:T1") from None


# ------------------------------------------------------------------------------
# subcommands

def func(args):
    plot = read_one(args.raw)
    time = plot.vector("time")
    output, source = differential(plot)

    figures = {}
    for label, (start, stop) in (("low", args.low), ("high", args.high)):
        out_tone = measure.tone(time, output, args.f0, start, stop)
        in_tone = measure.tone(time, source, args.f0, start, stop)
        figures[f"gain_{label}_db"] = 20 * math.log10(out_tone.amplitude / in_tone.amplitude)
    figures["span_db"] = figures["gain_high_db"] - figures["gain_low_db"]
    return figures


def law_sweeps(plots, name):
    """Control points and low-frequency gain from two dc sweeps of VCTRL.

    The sweeps differ only in a differential dc input step, so the gain at
    each point is the change of the output over the change of the input.
    """
    if len(plots) != 2:
        raise PostError(f"{name} holds {len(plots)} plots, not the two dc sweeps")
    for index, plot in enumerate(plots):
        if plot.flags != "real":
            raise PostError(f"{name}: plot {index} is not a dc sweep")
    control = plots[0].vector("control").real
    other = plots[1].vector("control").real
    if control.shape != other.shape or not np.allclose(control, other, rtol=0, atol=CONTROL_TOLERANCE_V):
        raise PostError(f"{name}: the two sweeps differ in their control points")
    (out_a, in_a), (out_b, in_b) = (differential(plot) for plot in plots)
    step_in = in_a - in_b
    if np.any(step_in == 0) or not (np.all(step_in > 0) or np.all(step_in < 0)):
        raise PostError(f"{name}: the input step is zero or changes sign along the sweep")
    return control, measure.to_db((out_a - out_b) / step_in)


def law_checks(plots, name):
    """Control and 1 MHz gain in dB of each single-point AC plot."""
    control = []
    level = []
    for index, plot in enumerate(plots):
        vctrl = plot.vector("control")
        if plot.flags != "complex" or vctrl.size != 1 or plot.vector("frequency").size != 1:
            raise PostError(f"{name}: plot {index} is not an AC plot at one frequency")
        control.append(float(vctrl.real[0]))
        level.append(float(measure.to_db(measure.gain(*currents(plot)))[0]))
    return np.array(control), np.array(level)


def gainlaw(args):
    control, level = law_sweeps(raw.read(raw_path(args.raw)), args.raw)
    best = measure.range_db(control, level)
    figures = {
        "range_db":       best.span_db,
        "range_from_v":   float(control[best.first]),
        "range_to_v":     float(control[best.last]),
        "monotonic":      measure.monotonic(level),
        "gain_vctrl0_db": float(level[0]),
        "gain_vctrl0p5_db": float(np.interp(0.5, control, level)),
        "gain_vctrl1_db": float(np.interp(1.0, control, level)),
        "gain_max_db":    float(level[-1]),
        "control_max_v":  float(control[-1]),
        "points":         control.size,
    }
    if args.check:
        check_control, check_level = law_checks(raw.read(raw_path(args.check)), args.check)
        if np.any(check_control < control[0] - CONTROL_TOLERANCE_V) or \
                np.any(check_control > control[-1] + CONTROL_TOLERANCE_V):
            raise PostError(f"{args.check}: a check point lies outside the sweep")
        error = check_level - np.interp(check_control, control, level)
        figures["check_err_db"] = float(np.max(np.abs(error)))
        figures["check_points"] = check_control.size
    if args.nominal is not None:
        figures["gain_mid_err_db"] = abs(figures["gain_vctrl0p5_db"] - args.nominal)
    return figures


def ac(args):
    sweeps = {}
    for label, name in (("max", args.raw_high), ("min", args.raw_low)):
        plot = read_one(name)
        sweeps[label] = (plot.vector("frequency"), measure.gain(*currents(plot)))

    figures = {}
    for label, (frequency, gain) in sweeps.items():
        figures[f"bw_{label}_gain_mhz"] = measure.bw_hz(frequency, gain) / 1e6
    figures["peaking_db"] = measure.peaking_db(*sweeps["max"])
    for label, (_, gain) in sweeps.items():
        figures[f"gain_{label}_db"] = float(measure.to_db(gain[0])[0])

    # flatness, from 1 MHz
    figures["loss_50mhz_db"] = measure.loss_db(*sweeps["max"], 50e6, FLAT_REFERENCE)
    figures["loss_150mhz_db"] = measure.loss_db(*sweeps["max"], 150e6, FLAT_REFERENCE)
    for label in ("max", "min"):
        figures[f"peak_{label}_db"] = measure.peak_db(*sweeps[label], FLAT_REFERENCE)
    return figures


def thd(args):
    plot = read_one(args.raw)
    time = plot.vector("time")
    output, source = differential(plot)
    start, stop = args.window

    percent, fundamental = measure.thd(time, output, args.f0, start, stop)
    in_tone = measure.tone(time, source, args.f0, start, stop)
    return {
        "thd_pct":     percent,
        "out_peak_ua": fundamental * 1e6,
        "in_peak_ua":  in_tone.amplitude * 1e6,
    }


def label(name, prefix):
    """Figure label from a raw file's name, wake_low.raw giving low."""
    stem = Path(name).stem
    if stem.startswith(prefix + "_"):
        stem = stem[len(prefix) + 1:]
    if not stem.isidentifier():
        raise PostError(f"{name}: '{stem}' cannot label a figure")
    return stem


def pairs(names):
    """Records in pairs, the tone of the second 90 deg after the first."""
    if len(names) % 2:
        raise PostError(f"{len(names)} records do not make pairs of 0 and 90 deg")
    return [names[index:index + 2] for index in range(0, len(names), 2)]


def wake(args):
    vdd = supply(args)
    figures = {}
    for first, second in pairs(args.raws):
        plots = [read_one(first), read_one(second)]
        tones = [(plot.vector("time").real, differential(plot)[0]) for plot in plots]
        enables = [(plot.vector("time").real, plot.vector("v(en)").real) for plot in plots]
        figures[f"t_wake_{label(first, 'wake')}_ns"] = measure.wake_ns(
            tones, enables, args.f0, vdd, args.final_periods)
    _, figures["t_wake_ns"] = measure.worst(figures)
    return figures


def reenable(args):
    """Wake-up at each EN edge that follows a disable, from records in pairs."""
    vdd = supply(args)
    figures = {}
    named = len(args.raws) > 2
    for first, second in pairs(args.raws):
        plots = [read_one(first), read_one(second)]
        tones = [(plot.vector("time").real, differential(plot)[0]) for plot in plots]
        found = [measure.edges(plot.vector("time").real, plot.vector("v(en)").real, vdd / 2)
                 for plot in plots]
        for rising, falling in found[1:]:
            if len(rising) != len(found[0][0]) or not np.allclose(rising, found[0][0], atol=1e-9):
                raise PostError(f"{first} and {second}: the EN edges of the two records differ")
        rising, falling = found[0]
        events = 0
        prefix = f"_{label(first, 'again')}" if named else ""
        for edge in rising:
            before = [fall for fall in falling if fall < edge]
            if not before:
                continue
            events += 1
            after = [fall for fall in falling if fall > edge]
            tag = f"{prefix}_{events}"
            figures[f"t_again{tag}_ns"] = measure.envelope_settle_ns(
                tones, args.f0, edge, args.final_periods, stop=after[0] if after else None)
            figures[f"t_low{tag}_ns"] = 1e9 * (edge - before[-1])
        if events == 0:
            raise PostError(f"{first}: EN never rises again after falling")
    settle = {name: value for name, value in figures.items() if name.startswith("t_again")}
    _, figures["t_wake_ns"] = measure.worst(settle)
    return figures


def step(args):
    """Settling of the tone's gain after a step of the control voltage."""
    figures = {}
    for name in args.raws:
        plot = read_one(name)
        time = plot.vector("time").real
        control = plot.vector("control").real
        output, source = differential(plot)
        before, after = float(control[0]), float(control[-1])
        if abs(after - before) < 0.05:
            raise PostError(f"{name}: the control moves by {after - before:.3g} V, not a step")
        edge = measure.crossing(time, control, (before + after) / 2)
        tag = label(name, "step")
        figures[f"t_step_{tag}_ns"] = measure.settle_ns(time, output, args.f0, edge)
        stop = time[-1]
        start = stop - 10 / args.f0
        gain = (measure.tone(time, output, args.f0, start, stop).amplitude
                / measure.tone(time, source, args.f0, start, stop).amplitude)
        figures[f"gain_{tag}_db"] = 20 * math.log10(gain)
    steps = {name: value for name, value in figures.items() if name.startswith("t_step_")}
    _, figures["t_step_ns"] = measure.worst(steps)
    return figures


def overload(args):
    """Recovery of the gain after an input burst."""
    plot = read_one(args.raw)
    time = plot.vector("time").real
    output, source = differential(plot)
    if not time[0] < args.release < time[-1]:
        raise PostError(f"release {args.release:g} s lies outside the record")
    start, stop = args.burst
    burst = measure.tone(time, source, args.f0, start, stop).amplitude
    stop = time[-1]
    small = measure.tone(time, source, args.f0, stop - 10 / args.f0, stop).amplitude
    return {
        "t_recover_ns": measure.settle_ns(time, output, args.f0, args.release),
        "burst_peak_ua": burst * 1e6,
        "tone_peak_ua": small * 1e6,
        "out_burst_peak_ua": measure.tone(time, output, args.f0, start, args.burst[1]).amplitude * 1e6,
    }


def vddgain(args):
    """Gain at one control against the macro's supply."""
    supply_v, level = law_sweeps(raw.read(raw_path(args.raw)), args.raw)
    if supply_v.size < 3 or np.any(np.diff(supply_v) <= 0):
        raise PostError(f"{args.raw}: the supply sweep is not increasing")
    return {
        "gain_vdd_low_db":  float(level[0]),
        "gain_vdd_high_db": float(level[-1]),
        "vdd_low_v":        float(supply_v[0]),
        "vdd_high_v":       float(supply_v[-1]),
        "gain_supply_db":   float(level.max() - level.min()),
        "supply_slope_db_per_v": float(np.polyfit(supply_v, level, 1)[0]),
    }


def periods(text):
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number of periods")
    return count


def tolerance(text):
    node, colon, value = text.rpartition(":")
    try:
        if not colon or not node:
            raise ValueError
        return node, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not NODE:TOLERANCE") from None


def timeline(args):
    """Settling time of each node after the EN edge, with no tone."""
    vdd = supply(args)
    plot = read_one(args.raw)
    time = plot.vector("time").real
    edge = measure.rising_edge(time, plot.vector("v(en)").real, vdd / 2)
    figures = {}
    for node, limit in args.node:
        vector = f"v({node})"
        settle, final = measure.node_settle_ns(time, plot.vector(vector).real, edge, limit, args.final)
        name = node.replace("xdut.", "").replace(".", "_")
        figures[f"t_{name}_ns"] = settle
        figures[f"v_{name}_v"] = final
    return figures


# ------------------------------------------------------------------------------
# command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def parser():
    top = Parser(prog="duilex.post", description="Duilex testbench figures")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    command = commands.add_parser("func", help="gain at two controls from one transient")
    command.add_argument("raw")
    command.add_argument("--f0", type=float, required=True)
    command.add_argument("--low", type=window, required=True)
    command.add_argument("--high", type=window, required=True)
    command.set_defaults(handler=func)

    command = commands.add_parser("gainlaw", help="range and monotonicity of the gain law")
    command.add_argument("raw")
    command.add_argument("--check", help="single-point AC plots to hold the dc law against")
    command.add_argument("--nominal", type=float, help="nominal gain at VCTRL 0.5 V, in dB")
    command.set_defaults(handler=gainlaw)

    command = commands.add_parser("ac", help="bandwidth, flatness and peaking at both ends of the law")
    command.add_argument("raw_high")
    command.add_argument("raw_low")
    command.set_defaults(handler=ac)

    command = commands.add_parser("thd", help="harmonic distortion of the output tone")
    command.add_argument("raw")
    command.add_argument("--f0", type=float, required=True)
    command.add_argument("--window", type=window, required=True)
    command.set_defaults(handler=thd)

    command = commands.add_parser("wake", help="envelope of the tone after the EN edge, records in 0 and 90 deg pairs")
    command.add_argument("raws", nargs="+")
    command.add_argument("--f0", type=float, required=True)
    command.add_argument("--vdd", type=float)
    command.add_argument("--final-periods", type=periods, default=5, help="periods of the tone that give its final amplitude")
    command.set_defaults(handler=wake)

    command = commands.add_parser("reenable", help="envelope of the tone after each EN edge that ends a disable, records in pairs")
    command.add_argument("raws", nargs="+")
    command.add_argument("--f0", type=float, required=True)
    command.add_argument("--vdd", type=float)
    command.add_argument("--final-periods", type=periods, default=5, help="periods of the tone that give its final amplitude")
    command.set_defaults(handler=reenable)

    command = commands.add_parser("step", help="settling of the gain after a control step")
    command.add_argument("raws", nargs="+")
    command.add_argument("--f0", type=float, required=True)
    command.set_defaults(handler=step)

    command = commands.add_parser("overload", help="recovery of the gain after an input burst")
    command.add_argument("raw")
    command.add_argument("--f0", type=float, required=True)
    command.add_argument("--burst", type=window, required=True, help="whole periods inside the burst")
    command.add_argument("--release", type=float, required=True, help="time at which the burst ends")
    command.set_defaults(handler=overload)

    command = commands.add_parser("vddgain", help="gain against the supply at one control")
    command.add_argument("raw")
    command.set_defaults(handler=vddgain)

    command = commands.add_parser("timeline", help="settling of each node after the EN edge")
    command.add_argument("raw")
    command.add_argument("--node", type=tolerance, action="append", required=True)
    command.add_argument("--final", type=float, default=100e-9, help="length of the final window")
    command.add_argument("--vdd", type=float)
    command.set_defaults(handler=timeline)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    return print_figures(f"duilex.post {args.command}", lambda: args.handler(args))


if __name__ == "__main__":
    sys.exit(main())
