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
    if not np.array_equal(control, plots[1].vector("control").real):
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
        "gain_vctrl1_db": float(np.interp(1.0, control, level)),
        "gain_max_db":    float(level[-1]),
        "control_max_v":  float(control[-1]),
        "points":         control.size,
    }
    if args.check:
        check_control, check_level = law_checks(raw.read(raw_path(args.check)), args.check)
        if np.any(check_control < control[0]) or np.any(check_control > control[-1]):
            raise PostError(f"{args.check}: a check point lies outside the sweep")
        error = check_level - np.interp(check_control, control, level)
        figures["check_err_db"] = float(np.max(np.abs(error)))
        figures["check_points"] = check_control.size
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


def wake(args):
    vdd = supply(args)
    figures = {}
    for label, name in (("low", args.raw_low), ("high", args.raw_high)):
        plot = read_one(name)
        output, _ = differential(plot)
        figures[f"t_wake_{label}_ns"] = measure.wake_ns(
            plot.vector("time"), plot.vector("v(en)"), output, args.f0, vdd)
    _, figures["t_wake_ns"] = measure.worst(figures)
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
    command.set_defaults(handler=gainlaw)

    command = commands.add_parser("ac", help="bandwidth and peaking at both ends of the law")
    command.add_argument("raw_high")
    command.add_argument("raw_low")
    command.set_defaults(handler=ac)

    command = commands.add_parser("thd", help="harmonic distortion of the output tone")
    command.add_argument("raw")
    command.add_argument("--f0", type=float, required=True)
    command.add_argument("--window", type=window, required=True)
    command.set_defaults(handler=thd)

    command = commands.add_parser("wake", help="settling of the tone after the EN edge")
    command.add_argument("raw_low")
    command.add_argument("raw_high")
    command.add_argument("--f0", type=float, required=True)
    command.add_argument("--vdd", type=float)
    command.set_defaults(handler=wake)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    return print_figures(f"duilex.post {args.command}", lambda: args.handler(args))


if __name__ == "__main__":
    sys.exit(main())
