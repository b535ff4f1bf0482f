# ------------------------------------------------------------------------------
# trimsearch.py
# Trim code at 27 C and its error at the corner's temperature
# ------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from duilex import DuilexError, post, print_figures
from duilex.modelbench import BENCHES, BenchError, corner_from_environment, plots, simulate

CODES    = 16
SET_TEMP = 27.0


def code_sweep(plot_list, name):
    """Gain in dB at each code from the two dc sweeps of the code source."""
    try:
        control, level = post.law_sweeps(plot_list, name)
    except DuilexError as error:
        raise BenchError(str(error)) from None
    if control.size != CODES or not np.allclose(control, np.arange(CODES), atol=1e-6):
        raise BenchError(f"{name} holds codes {control.round(3).tolist()}, not 0 to {CODES - 1}")
    return level


def search(level_set, level_corner, nominal_db):
    """The code nearest the nominal at 27 C, then the corner's figures."""
    level_set = np.asarray(level_set, dtype=float)
    level_corner = np.asarray(level_corner, dtype=float)
    if level_set.shape != (CODES,) or level_corner.shape != (CODES,):
        raise BenchError(f"a trim sweep must hold {CODES} codes")
    if not (np.all(np.isfinite(level_set)) and np.all(np.isfinite(level_corner))):
        raise BenchError("a trim sweep holds a gain that is not a number")

    code = int(np.argmin(np.abs(level_set - nominal_db)))
    steps = np.diff(level_corner)
    figures = {
        "code_27c":        code,
        "err_27c_db":      float(level_set[code] - nominal_db),
        "err_db":          float(abs(level_corner[code] - nominal_db)),
        "err_signed_db":   float(level_corner[code] - nominal_db),
        "gain_code0_db":   float(level_corner[0]),
        "gain_code8_db":   float(level_corner[8]),
        "gain_code15_db":  float(level_corner[-1]),
        "step_min_db":     float(steps.min()),
        "step_max_db":     float(steps.max()),
        "monotonic":       int(np.all(steps > 0)),
    }
    for index, step in enumerate(steps, 1):
        figures[f"step_{index:02d}_db"] = float(step)
    return figures


def run(corner, temperature):
    after = [f".temp {temperature:g}"] if temperature is not None else []
    simulate(corner, "trim", {"vctrl": 0.5, "vctrl2": 0.5}, path=BENCHES / "trim.sp", after=after)
    return code_sweep(plots(corner.folder / "trim.raw", 2, "real"), "trim.raw")


def bench(nominal_db):
    corner = corner_from_environment()
    level_set = run(corner, SET_TEMP)
    level_corner = run(corner, None)
    return search(level_set, level_corner, nominal_db)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="duilex.trimsearch",
                                     description="trim code at 27 C and its error at the corner")
    parser.add_argument("--nominal", type=float, required=True, help="nominal gain at VCTRL 0.5 V, in dB")
    args = parser.parse_args(argv)
    return print_figures("duilex.trimsearch", lambda: bench(args.nominal))


if __name__ == "__main__":
    sys.exit(main())
