# ------------------------------------------------------------------------------
# test_modelbench.py
# Fits and inputs of the model bench on known answers
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import signals
from conftest import ROOT
from duilex import DuilexError, model, modelbench

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# mapper law

def test_law_fit_known_line_and_floor():
    control = np.linspace(0, 1.2, 49)
    k = np.maximum(0.2, 0.85 - 0.65 * control)
    k0, slope, floor = modelbench.law_fit(control, k)
    assert k0 == pytest.approx(0.85, abs=1e-9)
    assert slope == pytest.approx(0.65, abs=1e-9)
    assert floor == pytest.approx(0.2, abs=1e-12)


def test_law_fit_leaves_the_knee_out():
    control = np.linspace(0, 1.2, 49)
    k = 0.2 + 0.02 * np.log1p(np.exp((0.85 - 0.65 * control - 0.2) / 0.02))
    k0, slope, _ = modelbench.law_fit(control, k)
    assert k0 == pytest.approx(0.85, abs=1e-4)
    assert slope == pytest.approx(0.65, abs=1e-3)


def test_law_fit_rejects_a_rising_law():
    control = np.linspace(0, 1.2, 49)
    with pytest.raises(modelbench.BenchError):
        modelbench.law_fit(control, 0.2 + 0.5 * control)


# ------------------------------------------------------------------------------
# transresistor overdrive

def test_overdrive_fit_known_beta_and_vth():
    beta, vth, vr = 0.7e-3, 0.35, 0.28
    conductance = lambda gate: 2 * beta * (gate - vr - vth)
    fitted = modelbench.overdrive_fit(conductance(1.2), 1.2, conductance(0.74), 0.74, vr)
    assert fitted == pytest.approx((beta, vth), rel=1e-9)


def test_overdrive_fit_swapped_gates_fail():
    with pytest.raises(modelbench.BenchError):
        modelbench.overdrive_fit(0.2e-3, 1.2, 0.8e-3, 0.74, 0.28)


# ------------------------------------------------------------------------------
# pre-VGA and attenuator

def test_prevga_fit_known_node():
    g_x, gm, share = 10e-6, 0.77e-3, 0.99
    r1 = np.array([1440.0, 6064.0])
    admittance = 1 / r1 + g_x + 0j
    transfer = -share * gm / (1 / r1 + g_x) + 0j
    fitted_g_x, fitted_gm = modelbench.prevga_fit(r1, admittance, transfer)
    assert fitted_g_x == pytest.approx(g_x, rel=1e-9)
    assert fitted_gm == pytest.approx(share * gm, rel=1e-9)


def two_node(r1, r2, gm, y, c_out, current=1.0):
    """Node voltages and output of the attenuator, as the model writes them."""
    ya = 1 / r2 + y
    yb = 1 / r1 + y
    det = (ya + gm) * (yb + gm) - gm * gm
    va = current * (yb + 2 * gm) / det
    vb = current * (ya + 2 * gm) / det
    return va, vb, c_out * gm * (va - vb)


def test_node_fit_known_two_node_response():
    r1 = np.array([1440.0, 6064.0])
    r2, gm, c_out = 1221.0, 0.406e-3, 1.08
    y = 112e-6 + 2j * np.pi * 1e8 * 64e-15
    va, vb, io = two_node(r1, r2, gm, y, c_out)
    ones = np.ones(2, dtype=complex)
    fitted_y, fitted_gm = modelbench.node_fit(r1, r2, va, vb, ones, ones)
    assert fitted_y == pytest.approx(y, rel=1e-9)
    assert fitted_gm == pytest.approx(gm, rel=1e-9)
    capacitance = modelbench.capacitance_fit([1e8], [fitted_y])
    assert capacitance == pytest.approx(64e-15, rel=1e-9)


def test_node_fit_model_round_trip():
    """The fitted values put back in the model give the response they came from."""
    values = dict(vdd=1.2, vr=0.28, vth=0.35, beta=0.7e-3, beta_ratio=1.0, k0=0.85,
                  k_slope=0.65, k_floor=0.2, gm_pre=0.77e-3, g_x=10e-6, c_x=40e-15,
                  gm_att=0.4e-3, c_out=1.1, g_n=110e-6, c_n=0.0, a3_rel=-3e7,
                  in_pre=17e-12, in_att=45e-12)
    p = model.parameters(values)
    r1 = np.array([float(model.resistances(v, p)[0]) for v in (0.0, 1.2)])
    r2 = float(model.resistances(0.0, p)[1])
    va, vb, _ = two_node(r1, r2, p.gm_att, p.g_n, p.c_out)
    ones = np.ones(2)
    y, gm = modelbench.node_fit(r1, r2, va, vb, ones, ones)
    assert (y.real, gm.real) == pytest.approx((p.g_n, p.gm_att), rel=1e-9)


def test_node_fit_needs_two_nodes_apart():
    with pytest.raises(modelbench.BenchError):
        modelbench.node_fit([1e3], 1e3, [1.0], [1.0], [1.0], [1.0])


# ------------------------------------------------------------------------------
# dc transfer and agreement

def test_cubic_fit_known_compression():
    x = np.linspace(-10e-6, 10e-6, 41)
    y = 3e-6 + 1.2 * x + 4e3 * x ** 2 - 1.2 * 3e7 * x ** 3
    assert modelbench.cubic_fit(x, y) == pytest.approx(-3e7, rel=1e-6)


def test_zero_db_control_interpolates():
    control = np.linspace(0, 1, 11)
    assert modelbench.zero_db_control(control, 30 * control - 24) == pytest.approx(0.8)
    with pytest.raises(modelbench.BenchError):
        modelbench.zero_db_control(control, -30 + 0 * control)


def test_agreement_reads_the_range_window():
    control = np.linspace(0, 1.2, 49)
    transistor = np.minimum(-28 + 32 * control, 4.0)
    shifted = transistor + np.where(control > 1.15, 5.0, 0.3)
    result = modelbench.agreement(control, transistor, shifted, control[1])
    assert result.error_db == pytest.approx(0.3)
    assert control[result.first] == 0


# ------------------------------------------------------------------------------
# missing and garbled inputs

def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(DuilexError):
        modelbench.plots(tmp_path / "law.raw", 2, "real")


def test_garbled_raw_file_fails(tmp_path):
    path = signals.write_raw(tmp_path / "law.raw",
                             [("DC transfer characteristic", {"control": np.linspace(0, 1, 5)})] * 2,
                             binary=False)
    path.write_bytes(path.read_bytes().replace(b"5.000000000000000e-01", b"not-a-number"))
    with pytest.raises(DuilexError, match="does not parse"):
        modelbench.plots(path, 2, "real")


def test_raw_file_with_one_sweep_fails(tmp_path):
    path = signals.write_raw(tmp_path / "law.raw",
                             [("DC transfer characteristic", {"control": np.linspace(0, 1, 5)})])
    with pytest.raises(modelbench.BenchError, match="holds 1 plots"):
        modelbench.plots(path, 2, "real")


def test_garbled_parameter_table_fails():
    with pytest.raises(model.ModelError):
        model.load(CASES / "garbled_parameters.toml", "tt")


def test_parameter_table_without_corner_fails():
    with pytest.raises(model.ModelError, match="no table"):
        model.load(CASES / "garbled_parameters.toml", "nokit")


def test_bench_outside_signoff_fails_without_figures(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    for key in list(env):
        if key.startswith("SIGNOFF_"):
            env.pop(key)
    process = subprocess.run([sys.executable, "-m", "duilex.modelbench"], cwd=tmp_path,
                             env=env, capture_output=True, text=True)
    assert process.returncode != 0
    assert process.stdout == ""
    assert "SIGNOFF_CORNER" in process.stderr


def test_bench_with_a_missing_netlist_fails(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "python"), SIGNOFF_CORNER="tt",
               SIGNOFF_VDD="1.2", SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    (tmp_path / "header.spice").write_text("* header\n")
    process = subprocess.run([sys.executable, "-m", "duilex.modelbench"], cwd=tmp_path,
                             env=env, capture_output=True, text=True)
    assert process.returncode != 0
    assert process.stdout == ""
    assert "cells.spice does not exist" in process.stderr


# ------------------------------------------------------------------------------
# model decks

def corner_files(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(
        "* cells\n.subckt xres a r g b\n.ends\n.SUBCKT mapper vdd vss\n.ends\n")
    return modelbench.Corner("ss_hot", 1.14, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


@pytest.mark.parametrize("name", ["law", "linear", "mapper", "prevga", "atten"])
def test_every_model_deck_takes_the_corner(tmp_path, name):
    corner = corner_files(tmp_path)
    text = modelbench.deck_text(corner, name, {"vr": 0.29})
    lines = text.splitlines()
    assert lines[0].startswith(f"* model_{name}:")
    assert lines[1:3] == [f".include {corner.header}", f".include {corner.netlist}"]
    assert not [line for line in lines if line.startswith(".lib")]
    assert ".include spice/xres.spice" not in lines
    assert ".include spice/mapper.spice" not in lines
    assert lines[-3:] == [".param vr=0.29", ".param vdd=1.14", ".end"]
    assert lines.count(".end") == 1


def test_cells_missing_from_the_netlist_stay_included(tmp_path):
    corner = corner_files(tmp_path)
    lines = modelbench.deck_text(corner, "law", {}).splitlines()
    assert f".include {ROOT / 'spice' / 'duilex.spice'}" in lines
    assert f".include {ROOT / 'spice' / 'ota.spice'}" in lines
    assert f".include {ROOT / 'bench' / 'harness.spice'}" in lines


def test_unknown_model_deck_fails(tmp_path):
    with pytest.raises(modelbench.BenchError, match="model_nokit.sp"):
        modelbench.deck_text(corner_files(tmp_path), "nokit", {})
