# ==============================================================================
# test_netlist_logic.py   Tests of the gate-level SPICE netlister
# ==============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "netlist_logic.py")
CASES = os.path.join(ROOT, "tests", "cases")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import netlist_logic  # noqa: E402


# Helpers

def run(case, tmp_path, top=None):
    spice = tmp_path / "out.spice"
    cells = tmp_path / "cells.txt"
    command = [sys.executable, SCRIPT, "--verilog", os.path.join(CASES, case),
               "--spice", str(spice), "--cells", str(cells), "--kit", KIT]
    if top:
        command += ["--top", top]
    result = subprocess.run(command, capture_output=True, text=True)
    return result, spice, cells


def instances(spice):
    lines = spice.read_text().splitlines()
    return {line.split()[0]: line.split()[1:] for line in lines if line.startswith("x")}, lines


@pytest.fixture(scope="module")
def kit_pins():
    return netlist_logic.read_kit_pins(KIT)


# Pin order by name

def test_pins_follow_kit_order(tmp_path, kit_pins):
    result, spice, cells = run("mapping.v", tmp_path)
    assert result.returncode == 0, result.stderr
    found, lines = instances(spice)

    assert lines[0] == ".subckt mapping vdd vss a b clk rst_n y q1 q0"
    assert kit_pins["sky130_fd_sc_hd__nand2_1"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]

    expected = {
        "xu1": ("sky130_fd_sc_hd__nand2_1", {"A": "a", "B": "b", "Y": "y"}),
        "xu2": ("sky130_fd_sc_hd__dfrtp_1", {"CLK": "clk", "D": "y", "RESET_B": "rst_n", "Q": "q1"}),
        "xu3": ("sky130_fd_sc_hd__inv_1", {"A": "y", "Y": "q0"}),
    }
    supplies = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
    for name, (cell, pins) in expected.items():
        nets = found[name]
        assert nets[-1] == cell
        order = kit_pins[cell]
        assert nets[:-1] == [pins.get(pin, supplies.get(pin)) for pin in order]

    assert cells.read_text().split() == sorted(cell for cell, _ in expected.values())


# Constant ties

def test_constants_tie_to_rails(tmp_path):
    result, spice, _ = run("constant.v", tmp_path)
    assert result.returncode == 0, result.stderr
    found, _ = instances(spice)
    assert found["xu1"] == ["a", "vdd", "vss", "vss", "vdd", "vdd", "y", "sky130_fd_sc_hd__nand2_1"]
    assert found["xu2"] == ["vss", "a", "vss", "vss", "vdd", "vdd", "z", "sky130_fd_sc_hd__nor2_1"]


# Inputs that must fail

@pytest.mark.parametrize("case, message", [
    ("unknown_cell.v", "not in the kit"),
    ("unknown_pin.v", "has no pin Z"),
    ("garbled.v", "cannot read"),
])
def test_bad_input_fails(tmp_path, case, message):
    result, spice, _ = run(case, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not spice.exists()


def test_missing_netlist_fails(tmp_path):
    result, spice, _ = run("no_such_file.v", tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
