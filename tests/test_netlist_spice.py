# ------------------------------------------------------------------------------
# test_netlist_spice.py
# Yosys netlist to SPICE on known cells, and bad netlists
# ------------------------------------------------------------------------------

import importlib.util
import json

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("netlist_spice", ROOT / "tools" / "netlist_spice.py")
netlist_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist_spice)

KIT = """\
.subckt cell_and2 X A B VDD VSS
.ends
.subckt cell_inv Y A VDD VSS
.ends
"""


def module(cells, ports=None):
    ports = ports or {
        "en":   {"direction": "input", "bits": [2]},
        "trim": {"direction": "input", "bits": [3, 4]},
        "out":  {"direction": "output", "bits": [5, 6]},
    }
    return {"modules": {"trimreg": {"ports": ports, "cells": cells}}}


def write(tmp_path, netlist):
    (tmp_path / "kit.spice").write_text(KIT)
    (tmp_path / "net.json").write_text(json.dumps(netlist))
    return [str(tmp_path / name) for name in ("net.json", "kit.spice", "out.spice")]


GOOD = {
    "b": {"type": "cell_inv", "connections": {"A": [7], "Y": [6]}},
    "a": {"type": "cell_and2", "connections": {"A": [2], "B": [3], "X": [5]}},
    "c": {"type": "cell_inv", "connections": {"A": [4], "Y": [7]}},
}


def test_pins_in_kit_order_with_supplies(tmp_path):
    paths = write(tmp_path, module(GOOD))
    assert netlist_spice.main(paths) == 0
    lines = (tmp_path / "out.spice").read_text().splitlines()
    assert f".include {tmp_path / 'kit.spice'}" in lines
    body = lines[lines.index(".subckt trimreg VDD VSS en trim1 trim0 out1 out0"):]
    assert body[1:] == [
        "x1 out0 en trim0 VDD VSS cell_and2",
        "x2 out1 n7 VDD VSS cell_inv",
        "x3 n7 trim1 VDD VSS cell_inv",
        ".ends trimreg",
    ]


@pytest.mark.parametrize("cells, message", [
    ({"a": {"type": "cell_nor9", "connections": {"A": [2], "Y": [5]}}}, "cell_nor9"),
    ({"a": {"type": "cell_inv", "connections": {"A": [2]}}}, "leaves pin Y"),
    ({"a": {"type": "cell_inv", "connections": {"A": ["1"], "Y": [5]}}}, "constant"),
    ({"a": {"type": "cell_inv", "connections": {"A": [2], "Y": [5], "Z": [6]}}}, "lacks"),
    ({}, "no cells"),
])
def test_bad_netlists_fail(tmp_path, capsys, cells, message):
    paths = write(tmp_path, module(cells))
    assert netlist_spice.main(paths) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_two_ports_on_one_net_fail(tmp_path, capsys):
    ports = {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [2]}}
    paths = write(tmp_path, module(GOOD, ports))
    assert netlist_spice.main(paths) == 1
    assert "one net" in capsys.readouterr().err


def test_missing_module_and_garbled_json(tmp_path, capsys):
    paths = write(tmp_path, module(GOOD))
    assert netlist_spice.main(paths + ["--top", "nokit"]) == 1
    (tmp_path / "net.json").write_text("{not json")
    assert netlist_spice.main(paths) == 1
    assert not (tmp_path / "out.spice").exists()
