"""Tests of logic/amp_netlist.py on a small hand-written netlist and Liberty library."""

import importlib.util
import json
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("amp_netlist", os.path.join(ROOT, "logic", "amp_netlist.py"))
amp = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(amp)

# An inverter, a NAND, a flop with clear, a latch with clear, a clock gate and the tie cell
LIBERTY = """\
library (k) {
    cell ("k_inv") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "!A"; }
    }
    cell ("k_nand") {
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A) | (!B)"; }
    }
    cell ("k_dfrtp") {
        ff ("IQ","IQ_N") { clear : "!RESET_B"; clocked_on : "CLK"; next_state : "D"; }
        pin ("CLK") { direction : "input"; }
        pin ("D") { direction : "input"; }
        pin ("Q") { direction : "output"; function : "IQ"; }
        pin ("RESET_B") { direction : "input"; }
    }
    cell ("k_dlrtn") {
        latch ("IQ","IQ_N") { clear : "!RESET_B"; data_in : "D"; enable : "!GATE_N"; }
        pin ("D") { direction : "input"; }
        pin ("GATE_N") { direction : "input"; }
        pin ("Q") { direction : "output"; function : "IQ"; }
        pin ("RESET_B") { direction : "input"; }
    }
    cell ("k_icg") {
        clock_gating_integrated_cell : "latch_posedge";
        pin ("CLK") { direction : "input"; }
        pin ("GATE") { direction : "input"; }
        pin ("GCLK") { direction : "output"; state_function : "(CLK*M0)"; }
        statetable ("CLK GATE","M0") { table : "L L : - : L,L H : - : H,H - : - : N"; }
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        pin ("HI") { direction : "output"; function : "1"; }
        pin ("LO") { direction : "output"; function : "0"; }
    }
}
"""

# Ports: a, b, c, clk in (bits 2..5); y, z, w out (bits 6..8)
PORTS = {
    "a": {"direction": "input", "bits": [2]},
    "b": {"direction": "input", "bits": [3]},
    "c": {"direction": "input", "bits": [4]},
    "clk": {"direction": "input", "bits": [5]},
    "y": {"direction": "output", "bits": [6]},
    "z": {"direction": "output", "bits": [7]},
    "w": {"direction": "output", "bits": [8]},
}


def cell(ctype, **conns):
    return {"type": ctype, "connections": {k: [v] for k, v in conns.items()}}


@pytest.fixture
def models(tmp_path):
    path = tmp_path / "k.lib"
    path.write_text(LIBERTY)
    return amp.read_cells(str(path), ["k_inv", "k_nand", "k_dfrtp", "k_dlrtn", "k_icg", amp.TIE])


def netlist():
    # a = 0 clears the flop; the clock gate is held by clk = 0; the flop and an inverter feed a
    # NAND (1 once the flop is clear); the latch follows b while a is low, so w is not constant;
    # the inverter then drives only the removed NAND and goes as dead logic. The ports' own
    # drivers stay, held constant by ties
    cells = {
        "ff": cell("k_dfrtp", CLK=10, D=3, RESET_B=2, Q=13),
        "gate": cell("k_icg", CLK=5, GATE=4, GCLK=10),
        "inv": cell("k_inv", A=4, Y=11),
        "nand": cell("k_nand", A=13, B=11, Y=12),
        "drive_z": cell("k_inv", A=12, Y=7),
        "drive_y": cell("k_inv", A=13, Y=6),
        "latch": cell("k_dlrtn", D=3, GATE_N=2, RESET_B=4, Q=8),
    }
    return {"modules": {"top": {"ports": PORTS, "cells": cells, "netnames": {}}}}


def test_functions_in_three_values():
    f = amp.parse_function("(A1&A2) | !B1")
    assert f({"A1": 1, "A2": 1, "B1": None}) == 1
    assert f({"A1": 0, "A2": None, "B1": 1}) == 0
    assert f({"A1": None, "A2": 1, "B1": 1}) is None
    assert amp.parse_function("A B'")({"A": 1, "B": 0}) == 1
    assert amp.parse_function("A^B")({"A": 1, "B": None}) is None


def test_constant_cells_out_and_their_nets_tied(models):
    new, removed, tied = amp.amp_module(netlist(), "top", models, {"a": 0, "clk": 0})
    assert removed == ["ff", "gate", "inv", "nand"]
    assert tied == {12: 1, 13: 0}
    ties = {c["connections"].get("HI", c["connections"].get("LO"))[0]: next(iter(c["connections"]))
            for c in new["cells"].values() if c["type"] == amp.TIE}
    assert ties == {12: "HI", 13: "LO"}
    assert {"latch", "drive_y", "drive_z"} <= set(new["cells"])
    assert new["ports"] == PORTS


def test_nothing_held_keeps_everything(models):
    new, removed, tied = amp.amp_module(netlist(), "top", models, {})
    assert removed == [] and tied == {}
    assert sorted(new["cells"]) == sorted(netlist()["modules"]["top"]["cells"])


def test_clock_gate_known_only_with_its_clock_low(models):
    # CLK low alone: the gate goes and the flop's clock is tied; the flop stays
    _, removed, tied = amp.amp_module(netlist(), "top", models, {"clk": 0})
    assert removed == ["gate"] and tied == {10: 0}
    # CLK high: the gate is unknown, and goes only as dead logic once the flop is cleared
    _, removed, tied = amp.amp_module(netlist(), "top", models, {"clk": 1})
    assert removed == [] and tied == {}
    _, removed, tied = amp.amp_module(netlist(), "top", models, {"a": 0, "clk": 1})
    assert "gate" in removed and 10 not in tied


def test_cli_writes_the_named_module(tmp_path):
    lib = tmp_path / "k.lib"
    lib.write_text(LIBERTY)
    src = tmp_path / "n.json"
    src.write_text(json.dumps(netlist()))
    out = tmp_path / "amp.json"
    assert amp.main([str(src), str(lib), str(out), "--top", "top", "--fix", "a=0 clk=0", "--name", "top_amp"]) == 0
    modules = json.loads(out.read_text())["modules"]
    assert "top_amp" in modules and "top" not in modules


def test_cli_fails_on_a_fixed_output(tmp_path):
    lib = tmp_path / "k.lib"
    lib.write_text(LIBERTY)
    src = tmp_path / "n.json"
    src.write_text(json.dumps(netlist()))
    out = tmp_path / "amp.json"
    assert amp.main([str(src), str(lib), str(out), "--top", "top", "--fix", "y=0"]) == 1
    assert not out.exists()
