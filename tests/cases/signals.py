# ------------------------------------------------------------------------------
# signals.py
# Test signals and an ngspice raw-file writer
# ------------------------------------------------------------------------------

import numpy as np

# Header lines as ngspice 45 writes them, with a fixed date.
DATE    = "Wed Dec 23 04:08:33  2026"
COMMAND = "ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970"

CURRENTS = ("i(vsoutp)", "i(vsoutn)", "i(vsinp)", "i(vsinn)")


# ------------------------------------------------------------------------------
# raw files

def kind(name):
    if name in ("time", "frequency"):
        return name
    if name.startswith("i("):
        return "current"
    if name.startswith("v("):
        return "voltage"
    return "notype"


def plot_text(vectors, plotname, title, binary):
    """Header and values of one plot; vectors maps names to 1-D arrays.

    A vector shorter than the plot gets dims= and is padded with zeros, as
    ngspice does for a length-1 vector made by let. A real vector in a complex
    plot is written with an imaginary part of 0.0, also as ngspice does.
    """
    arrays = {name: np.atleast_1d(np.asarray(values)) for name, values in vectors.items()}
    points = max(array.size for array in arrays.values())
    complex_values = any(np.iscomplexobj(array) for array in arrays.values())

    lines = [f"Title: {title}", f"Date: {DATE}", f"Command: {COMMAND}",
             f"Plotname: {plotname}", f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(arrays)}", f"No. Points: {points}", "Variables:"]
    for index, (name, array) in enumerate(arrays.items()):
        line = f"\t{index}\t{name}\t{kind(name)}"
        if array.size < points:
            line += f" dims={array.size}"
        lines.append(line)

    table = np.zeros((points, len(arrays)), dtype=complex if complex_values else float)
    for column, array in enumerate(arrays.values()):
        table[:array.size, column] = array

    if binary:
        lines.append("Binary:")
        header = ("\n".join(lines) + "\n").encode()
        if complex_values:
            table = np.stack([table.real, table.imag], axis=-1).reshape(points, -1)
        return header + table.astype("<f8").tobytes()

    lines.append("Values:")
    real = [array.size if not np.iscomplexobj(array) else 0 for array in arrays.values()]
    for point, row in enumerate(table):
        if complex_values:
            values = [f"{value.real:.15e},0.0" if point < size else
                      f"{value.real:.15e},{value.imag:.15e}" for value, size in zip(row, real)]
        else:
            values = [f"{value:.15e}" for value in row]
        lines.append(f" {point}\t{values[0]}")
        lines += [f"\t{value}" for value in values[1:]]
        lines.append("")
    return ("\n".join(lines) + "\n").encode()


def write_raw(path, plots, binary=True, title="testbench"):
    """Write a list of (plotname, vectors) as one raw file."""
    data = b"".join(plot_text(vectors, plotname, title, binary) for plotname, vectors in plots)
    path.write_bytes(data)
    return path


def transient(path, time, vectors, binary=True):
    return write_raw(path, [("Transient Analysis", {"time": time, **vectors})], binary)


def ac_sweep(path, frequency, vectors, binary=True):
    vectors = {name: np.asarray(values, dtype=complex) for name, values in vectors.items()}
    return write_raw(path, [("AC Analysis", {"frequency": np.asarray(frequency, dtype=complex),
                                             **vectors})], binary)


# ------------------------------------------------------------------------------
# bench currents

def antiphase(source, output):
    """The four sense currents for a differential input and output.

    Each pin carries half the differential current, in antiphase.
    """
    return {"i(vsoutp)": output / 2, "i(vsoutn)": -output / 2,
            "i(vsinp)": source / 2, "i(vsinn)": -source / 2}


def uneven_grid(stop, step_min, step_max, seed=1):
    """Time points from 0 to stop with random steps, like ngspice's own."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(step_min, step_max, int(2 * stop / step_min))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)
