# ------------------------------------------------------------------------------
# plots.py
# Datasheet curves from signoff sim runs
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from duilex import DuilexError, measure, raw
from duilex.post import currents, law_sweeps

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
AC_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
THD_LEVELS = ("2u", "4u", "8u", "12u", "16u")
F0 = 10e6
THD_WINDOW = (0.5e-6, 1.5e-6)
SIZE = (6.0, 3.6)
DPI = 110


class PlotError(DuilexError):
    pass


# ------------------------------------------------------------------------------
# inputs

def run_file(runs, bench, folder, name):
    path = runs / bench / "spec" / bench / folder / name
    if not path.is_file():
        raise PlotError(f"missing {path}; make plots runs the benches that write it")
    return path


def read_one(path):
    plots = raw.read(path)
    if len(plots) != 1:
        raise PlotError(f"{path} holds {len(plots)} plots, not one")
    return plots[0]


def differential(plot):
    outp, outn, inp, inn = currents(plot)
    return outp - outn, inp - inn


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path} ({path.stat().st_size // 1024} kB)")


# ------------------------------------------------------------------------------
# gain law

def gain_law(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = run_file(runs, "gainlaw", corner, "gainlaw.raw")
        control, level = law_sweeps(raw.read(path), str(path))
        best = measure.range_db(control, level)
        span = slice(best.first, best.last + 1)
        slope, intercept = np.polyfit(control[span], level[span], 1)
        line, = axes.plot(control, level, label=f"{corner}, {best.span_db:.1f} dB")
        axes.plot(control[span], slope * control[span] + intercept, "--",
                  color=line.get_color(), linewidth=0.8)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("Gain law at 1 MHz, best-fit lines dashed")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, title="corner, range", title_fontsize=7)
    save(figure, out / "gain_law.png")


# ------------------------------------------------------------------------------
# frequency response

def frequency_response(runs, out):
    figure, panels = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]), sharex=True)
    for axes, (label, name) in zip(panels, (("VCTRL = VDD", "ac_high.raw"), ("VCTRL = 0", "ac_low.raw"))):
        for corner in AC_CORNERS:
            plot = read_one(run_file(runs, "ac", corner, name))
            frequency = plot.vector("frequency").real
            gain = measure.gain(*currents(plot))
            bandwidth = measure.bw_hz(frequency, gain) / 1e6
            axes.semilogx(frequency, measure.to_db(gain), label=f"{corner}, {bandwidth:.0f} MHz")
        axes.set_xlim(1e5, 1e10)
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("gain (dB)")
        axes.set_title(f"{label}, -3 dB bandwidth in the legend", fontsize=9)
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=7)
    save(figure, out / "frequency_response.png")


# ------------------------------------------------------------------------------
# distortion against level

def thd_level(runs, out):
    level = []
    distortion = []
    for amplitude in THD_LEVELS:
        plot = read_one(run_file(runs, "thd", f"tt_ain_{amplitude}", "thd.raw"))
        time = plot.vector("time")
        output, source = differential(plot)
        percent, _ = measure.thd(time, output, F0, *THD_WINDOW)
        level.append(measure.tone(time, source, F0, *THD_WINDOW).amplitude * 1e6)
        distortion.append(percent)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(level, distortion, "o-")
    axes.axhline(2.0, color="gray", linestyle=":", linewidth=0.8)
    axes.set_xlabel("input, peak of I_INP - I_INN (uA)")
    axes.set_ylabel("THD (%)")
    axes.set_title("THD at 10 MHz and 0 dB gain, tt")
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.3)
    save(figure, out / "thd_level.png")


# ------------------------------------------------------------------------------
# wake-up

def wake_up(runs, out):
    figure, rows = plt.subplots(2, 1, figsize=(SIZE[0], 4.4), sharex=True)
    for axes, (label, name) in zip(rows, (("VCTRL = 0", "wake_low"),
                                          ("VCTRL = 1.0 V", "wake_high"))):
        plots = [read_one(run_file(runs, "wake", "tt", f"{name}{suffix}.raw")) for suffix in ("", "_q")]
        plot = plots[0]
        time = plot.vector("time")
        enable = plot.vector("v(en)")
        output, _ = differential(plot)
        vdd = float(enable.max())
        edge = measure.rising_edge(time, enable, vdd / 2)
        pair = [(each.vector("time"), differential(each)[0]) for each in plots]
        enables = [(each.vector("time"), each.vector("v(en)")) for each in plots]
        settled = measure.wake_ns(pair, enables, F0, vdd)

        final = measure.tone(time, output, F0, time[-1] - 1e-6, time[-1])

        # The enable transient is tens of uA, so the axis is held to the
        # final tone and the transient runs off it.
        axes.plot(time * 1e9, output * 1e6, linewidth=0.6)
        reach = 3 * final.amplitude * 1e6
        axes.set_ylim(final.offset * 1e6 - reach, final.offset * 1e6 + reach)
        axes.axvline(edge * 1e9, color="gray", linestyle=":", linewidth=0.8)
        axes.axvline(edge * 1e9 + settled, color="red", linestyle="--", linewidth=0.8)
        axes.set_ylabel("I_OUTP - I_OUTN (uA)")
        axes.set_title(f"{label}, settled {settled:.0f} ns after EN", fontsize=9)
        axes.grid(True, linewidth=0.3)
    rows[-1].set_xlabel("time (ns)")
    rows[-1].set_xlim(0, 1500)
    figure.suptitle("Wake-up at tt, 2 uA tone at 10 MHz, EN rises at 100 ns", fontsize=10)
    save(figure, out / "wake_up.png")


# ------------------------------------------------------------------------------
# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py", description="Duilex datasheet curves")
    parser.add_argument("runs", type=Path, help="folder of the signoff sim runs (build/plots)")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    args = parser.parse_args(argv)

    try:
        for plot in (gain_law, frequency_response, thd_level, wake_up):
            plot(args.runs, args.out)
    except DuilexError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
