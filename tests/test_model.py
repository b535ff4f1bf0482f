# ------------------------------------------------------------------------------
# test_model.py
# Gain-law model on known answers
# ------------------------------------------------------------------------------

import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from duilex import measure, model

IDEAL = {
    "vdd": 1.2, "vr": 0.28, "vth": 0.44, "beta": 1 / (2 * 0.48 * 1000.0),
    "beta_ratio": 1.0, "k0": 0.85, "k_slope": 0.65, "k_floor": 0.2,
    "gm_pre": 1e-3, "g_x": 0.0, "c_x": 0.0, "gm_att": 0.4e-3, "c_out": 1.5,
    "g_n": 0.0, "c_n": 0.0, "a3_rel": 1e8, "in_pre": 20e-12, "in_att": 30e-12,
}


def params(**changes):
    return model.parameters({**IDEAL, **changes})


def table(path, values=IDEAL, corner="tt"):
    lines = [f"[{corner}]"] + [f"{name} = {value!r}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# known answers

def test_law_with_known_k():
    p = params()
    r2 = 1000.0                                  # beta and VOV of IDEAL give 1 kOhm
    for vctrl, k in ((0.0, 0.85), (0.5, 0.525), (1.0, 0.2), (1.2, 0.2)):
        r1 = r2 / k
        expected = (1e-3 * r1) * 1.5 * 0.4e-3 * (r1 - r2) / (1 + 0.4e-3 * (r1 + r2))
        assert abs(model.gain(vctrl, p, 0.0)) == pytest.approx(expected, rel=1e-9)
        assert float(model.loop_gain(vctrl, p)) == pytest.approx(0.4e-3 * (r1 + r2))


def test_law_tends_to_the_pseudo_exponential():
    p = params(gm_att=1.0)
    k = 0.85 - 0.65 * 0.3
    expected = (1e-3 * 1000.0) * 1.5 * (1 / k) * (1 - k) / (1 + k)
    assert abs(model.gain(0.3, p, 0.0)) == pytest.approx(expected, rel=1e-3)


def test_floor_holds_the_gain_flat():
    p = params()
    control, level = model.law(p)
    tail = control >= 1.0
    assert np.ptp(level[tail]) < 1e-9
    assert measure.monotonic(level) == 1


def test_beta_ratio_moves_k():
    assert float(model.resistances(0.0, params(beta_ratio=1.1))[0]) == pytest.approx(
        1000.0 / (0.85 * 1.1))


def test_prevga_single_pole():
    p = params(g_x=2e-4, c_x=40e-15)
    r1 = 1000.0 / 0.2
    expected = (1 / r1 + 2e-4) / (2 * math.pi * 40e-15)
    assert model.bandwidth_hz(1.2, p, model.prevga) == pytest.approx(expected, rel=5e-3)


def test_attenuator_against_a_direct_solve():
    p = params(g_n=3e-5, c_n=80e-15)
    r1, r2 = 1000.0 / 0.2, 1000.0
    frequency = 300e6
    y = 3e-5 + 2j * math.pi * frequency * 80e-15
    gm = 0.4e-3
    matrix = np.array([[1 / r2 + y + gm, -gm], [-gm, 1 / r1 + y + gm]])
    va, vb = np.linalg.solve(matrix, np.array([1.0, 1.0]))
    assert model.attenuator(1.2, p, frequency) == pytest.approx(1.5 * gm * (va - vb), rel=1e-12)


def test_known_third_harmonic():
    p = params(a3_rel=2e9)
    amplitude = 8e-6
    time = np.linspace(0, 1e-6, 20001)
    x = amplitude * np.sin(2 * np.pi * 10e6 * time)
    y = x + 2e9 * x ** 3
    percent, _ = measure.thd(time, y, 10e6, 0.0, 1e-6)
    assert float(model.thd_pct(amplitude, p)) == pytest.approx(percent, rel=1e-3)
    weak = params(a3_rel=1e7)
    assert float(model.thd_pct(2 * amplitude, weak)) == pytest.approx(
        4 * float(model.thd_pct(amplitude, weak)), rel=3e-3)


def test_noise_adds_in_power():
    p = params()
    first = abs(model.prevga(1.2, p, 10e6))
    expected = math.hypot(20e-12, 30e-12 / first)
    assert float(model.input_noise(1.2, p)) == pytest.approx(expected)


def test_agc_loop_with_known_time_constant():
    slope = 30.0                                 # dB/V
    loop = 2e4                                   # V/s per dB
    step = model.agc_step(lambda v: -20 + slope * np.asarray(v), 1.2, loop, 0.0,
                          step_db=20.0, start_db=-10.0, reference_db=-10.0,
                          stop_s=30e-6, dt=2e-9)
    tau = 1 / (slope * loop)
    assert step.settle_s == pytest.approx(tau * math.log(20 / 1.0), rel=0.01)
    assert step.output_db[-1] == pytest.approx(-10.0, abs=1e-3)


def test_agc_loop_needs_a_rising_law():
    with pytest.raises(model.ModelError):
        model.agc_step(lambda v: -30 * np.asarray(v), 1.2, 2e4, 0.0)


def test_write_and_load(tmp_path):
    path = tmp_path / "parameters.toml"
    model.write(path, "ss_hot", IDEAL)
    assert model.load(path, "ss_hot") == params()


def test_command_prints_figures(tmp_path):
    path = table(tmp_path / "parameters.toml", {**IDEAL, "c_x": 30e-15, "c_n": 60e-15})
    process = subprocess.run([sys.executable, "-m", "duilex.model", str(path), "--corner", "tt"],
                             cwd=ROOT, env={"PYTHONPATH": str(ROOT / "python")},
                             capture_output=True, text=True, timeout=120)
    assert process.returncode == 0, process.stderr
    figures = dict(line.split(" = ") for line in process.stdout.splitlines())
    assert float(figures["model_k_vctrl0"]) == pytest.approx(0.85)
    assert float(figures["model_r2_kohm"]) == pytest.approx(1.0)
    assert float(figures["model_monotonic"]) == 1


# ------------------------------------------------------------------------------
# bad tables

@pytest.mark.parametrize("change", [
    {"gm_att": None},                   # missing
    {"gm_att": "fast"},                 # not a number
    {"gm_att": float("nan")},
    {"beta": -1e-3},
    {"c_n": -1e-15},
    {"vth": 1.0},                       # no overdrive left
    {"k0": 1.1},
    {"spare": 1.0},
])
def test_bad_parameters(change):
    values = {**IDEAL, **change}
    values = {name: value for name, value in values.items() if value is not None}
    with pytest.raises(model.ModelError):
        model.parameters(values)


def test_missing_file(tmp_path):
    with pytest.raises(model.ModelError, match="no such parameter file"):
        model.load(tmp_path / "absent.toml", "tt")


def test_garbled_file(tmp_path):
    path = table(tmp_path / "parameters.toml")
    path.write_text(path.read_text().replace(" = ", " : ", 3))
    with pytest.raises(model.ModelError, match="not a parameter table"):
        model.load(path, "tt")


def test_missing_corner(tmp_path):
    with pytest.raises(model.ModelError, match=r"no table \[ss_hot\]"):
        model.load(table(tmp_path / "parameters.toml"), "ss_hot")


def test_command_fails_on_a_garbled_table(tmp_path):
    path = table(tmp_path / "parameters.toml")
    path.write_text(path.read_text()[:-40])
    process = subprocess.run([sys.executable, "-m", "duilex.model", str(path), "--corner", "tt"],
                             cwd=ROOT, env={"PYTHONPATH": str(ROOT / "python")},
                             capture_output=True, text=True, timeout=60)
    assert process.returncode == 2
    assert process.stdout == ""
    assert process.stderr.startswith("duilex.model:")
