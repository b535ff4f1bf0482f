# ------------------------------------------------------------------------------
# test_raw.py
# Reader cases on written and hand-written raw files
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

import signals
from duilex import raw

CASES = Path(__file__).parent / "cases"


def transient_bytes(binary, points=50):
    time = np.linspace(0, 1e-6, points)
    vectors = {"time": time, "v(en)": np.sin(time * 1e7), "i(vsinp)": 1e-6 * np.cos(time * 1e7)}
    return signals.plot_text(vectors, "Transient Analysis", "testbench", binary)


def parse_error(data, match):
    with pytest.raises(raw.RawError, match=match):
        raw.parse(data, "case")


# ------------------------------------------------------------------------------
# good files

def test_hand_written_ascii():
    plot, = raw.read(CASES / "ac_sweep.txt")
    assert plot.name == "AC Analysis" and plot.flags == "complex"
    assert list(plot.vectors) == ["frequency", "vctrl", "i(vsinp)", "i(vsoutp)"]
    assert np.array_equal(plot.vector("frequency"), [1e6, 1e7, 1e8])
    assert np.array_equal(plot.vector("vctrl"), [0.25])
    assert np.array_equal(plot.vector("I(VSOUTP)"), [-4e-6 + 3e-6j, -2e-6 - 1.5e-6j, 5e-7 - 2.5e-7j])


def test_writer_matches_hand_written_ascii():
    plot, = raw.read(CASES / "ac_sweep.txt")
    vectors = dict(plot.vectors, vctrl=plot.vectors["vctrl"].real)
    text = signals.plot_text(vectors, plot.name, plot.title, binary=False)
    expected = (CASES / "ac_sweep.txt").read_bytes().replace(b" grid=3", b"")
    assert text == expected


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip_several_plots(binary):
    rng = np.random.default_rng(3)
    first = {"time": np.linspace(0, 1, 7), "i(vsoutp)": rng.normal(size=7)}
    second = {"frequency": np.array([1e6, 2e6], dtype=complex), "vctrl": 0.5,
              "i(vsinn)": rng.normal(size=2) + 1j * rng.normal(size=2)}
    data = b"".join([signals.plot_text(first, "Transient Analysis", "t", binary),
                     signals.plot_text(second, "AC Analysis", "t", binary)])
    transient, ac = raw.parse(data)
    assert transient.flags == "real" and ac.flags == "complex"
    # ascii holds 16 digits, as ngspice writes it
    np.testing.assert_allclose(transient.vector("i(vsoutp)"), first["i(vsoutp)"], rtol=1e-15)
    np.testing.assert_allclose(ac.vector("i(vsinn)"), second["i(vsinn)"], rtol=1e-15)
    assert np.array_equal(ac.vector("vctrl"), [0.5])


# ------------------------------------------------------------------------------
# garbled files

def test_empty():
    parse_error(b"", "empty")


def test_truncated_binary():
    data = transient_bytes(binary=True)
    parse_error(data[:-8], "truncated")


def test_truncated_ascii():
    data = transient_bytes(binary=False)
    parse_error(data[:len(data) // 2], "ends inside")


def test_trailing_bytes():
    parse_error(transient_bytes(binary=True) + b"\0" * 8, "unexpected bytes")


@pytest.mark.parametrize("points, match", [("abc", "not an integer"), ("0", "is 0"),
                                            ("51", "truncated"), ("49", "unexpected bytes")])
def test_bad_point_count(points, match):
    data = transient_bytes(binary=True).replace(b"No. Points: 50", f"No. Points: {points}".encode())
    parse_error(data, match)


def test_bad_point_count_ascii():
    data = transient_bytes(binary=False).replace(b"No. Points: 50", b"No. Points: 49")
    parse_error(data, "unexpected bytes")


@pytest.mark.parametrize("flags", ["real unpadded", "double", ""])
def test_unknown_flags(flags):
    data = transient_bytes(binary=True).replace(b"Flags: real", f"Flags: {flags}".encode())
    parse_error(data, "flags")


def test_unknown_header_line():
    data = transient_bytes(binary=True).replace(b"Flags: real", b"Flavour: real")
    parse_error(data, "unknown header line")


def test_bad_variable_count():
    data = transient_bytes(binary=True).replace(b"No. Variables: 3", b"No. Variables: 4")
    parse_error(data, "bad variable line")


@pytest.mark.parametrize("binary", [True, False])
def test_nan(binary):
    time = np.linspace(0, 1, 5)
    current = np.array([0, 1, np.nan, 1, 0])
    data = signals.plot_text({"time": time, "i(vsinp)": current}, "Transient Analysis", "t", binary)
    parse_error(data, "NaN")


def test_missing_vector():
    plot, = raw.parse(transient_bytes(binary=True))
    with pytest.raises(raw.RawError, match="no vector i.vsoutp."):
        plot.vector("i(vsoutp)")


def test_missing_file(tmp_path):
    with pytest.raises(raw.RawError, match="cannot read"):
        raw.read(tmp_path / "absent.raw")
