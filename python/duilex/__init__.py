# ------------------------------------------------------------------------------
# __init__.py
# Duilex post-processing and measurement package
# ------------------------------------------------------------------------------

import math
import numbers
import sys


class DuilexError(Exception):
    """A result that cannot be measured. The message names the cause."""


def print_figures(where, compute, prefix=""):
    """Print the figures that compute() returns, one "name = value" a line.

    Any failure, a figure that is not finite included, prints one line to
    stderr and no figure at all, and returns exit code 2.
    """
    try:
        figures = compute()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise DuilexError(f"{name} is {value}")
    except DuilexError as error:
        print(f"{where}: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # A figure must never follow a failure that the checks above missed.
        print(f"{where}: unexpected {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        if isinstance(value, numbers.Integral):
            print(f"{prefix}{name} = {int(value)}")
        else:
            print(f"{prefix}{name} = {float(value):.7g}")
    return 0
