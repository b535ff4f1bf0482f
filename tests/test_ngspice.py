# ------------------------------------------------------------------------------
# test_ngspice.py
# Post scripts on raw files written by ngspice itself
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import signals
from duilex import raw

CASES = Path(__file__).parent / "cases"



def test_ngspice_on_path():
    assert shutil.which("ngspice"), "ngspice is not on PATH, so these cases cannot run"


def simulate(folder, deck, replace=None):
    text = (CASES / deck).read_text()
    for old, new in (replace or {}).items():
        text = text.replace(old, new)
    (folder / deck).write_text(text)
    process = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                             text=True, timeout=120)
    assert process.returncode == 0, process.stdout[-2000:]


def header(data):
    """Header text with the date and the sweep-grid attribute taken out."""
    return re.sub(rb"Date: [^\n]*", b"", data).replace(b" grid=3", b"")


def rewrite(path):
    data = path.read_bytes()
    binary = b"Binary:" in data
    text = b""
    for plot in raw.read(path):
        vectors = {name: values.real if name == "control" else values
                   for name, values in plot.vectors.items()}
        text += signals.plot_text(vectors, plot.name, plot.title, binary)
    return data, text


def test_ac(post, tmp_path):
    simulate(tmp_path, "rc_ac.cir")
    result = post("ac", "ac_high.raw", "ac_low.raw")
    assert result.code == 0, result.stderr
    assert result.figures["bw_max_gain_mhz"] == pytest.approx(1e-6 / (2 * np.pi * 1e-12 * 500), rel=0.01)
    assert result.figures["bw_min_gain_mhz"] == pytest.approx(1e-6 / (2 * np.pi * 2e-12 * 750), rel=0.01)
    assert result.figures["peaking_db"] == pytest.approx(0, abs=1e-9)
    assert result.figures["gain_max_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-3)
    assert result.figures["gain_min_db"] == pytest.approx(20 * np.log10(0.25), abs=1e-3)

    data, text = rewrite(tmp_path / "ac_high.raw")
    assert header(text) == header(data)

    # ngspice prints 16 digits, which need not come back the same after a round trip
    data, text = rewrite(tmp_path / "ac_low.raw")
    assert header(data).split(b"Values:")[0] == header(text).split(b"Values:")[0]
    assert data.count(b"\n") == text.count(b"\n")


def test_gainlaw(post, tmp_path):
    simulate(tmp_path, "rc_gainlaw.cir")
    for name in ("gainlaw.raw", "gainlaw_ac.raw"):
        data, text = rewrite(tmp_path / name)
        assert header(text) == header(data)

    result = post("gainlaw", "gainlaw.raw", "--check", "gainlaw_ac.raw")
    assert result.code == 0, result.stderr
    assert result.figures == pytest.approx({
        "range_db": 25, "range_from_v": 0, "range_to_v": 1, "monotonic": 1,
        "gain_vctrl0_db": -30, "gain_vctrl0p5_db": -17.5, "gain_vctrl1_db": -5, "gain_max_db": -5,
        "control_max_v": 1, "points": 41, "check_err_db": 0, "check_points": 3}, abs=1e-6)


def test_func_and_thd(post, tmp_path):
    simulate(tmp_path, "rc_tran.cir")
    result = post("func", "func.raw", "--f0", 10e6, "--low", "0.5e-6:1.5e-6", "--high", "2.5e-6:3.5e-6")
    assert result.code == 0, result.stderr
    assert result.figures == pytest.approx({"gain_low_db": -20, "gain_high_db": 10, "span_db": 30}, abs=0.001)

    result = post("thd", "func.raw", "--f0", 10e6, "--window", "2.5e-6:3.5e-6")
    assert result.code == 0, result.stderr
    assert result.figures == pytest.approx({"thd_pct": 1.118, "out_peak_ua": 6.3246, "in_peak_ua": 2}, abs=0.001)


def test_wake(post, tmp_path):
    names = []
    for label, tau in (("low", "45.07n"), ("high", "135.2n")):
        for suffix, phase in (("", "0"), ("_q", "90")):
            simulate(tmp_path, "rc_wake.cir", {"tau=45.07n phase=0": f"tau={tau} phase={phase}"})
            names.append(f"wake_{label}{suffix}.raw")
            shutil.move(tmp_path / "wake.raw", tmp_path / names[-1])
    result = post("wake", *names, "--f0", 10e6, vdd=1.2)
    assert result.code == 0, result.stderr
    assert result.figures == pytest.approx({"t_wake_low_ns": 100, "t_wake_high_ns": 300,
                                            "t_wake_ns": 300}, abs=0.5)
