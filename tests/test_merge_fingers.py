"""layout/merge_fingers.py: fingers into one device, junctions kept on their nets."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
mf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mf)

NET = """.subckt t a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=5 w=10 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=4 pd=7 as=8 ps=11 w=10 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=5 w=5 l=0.15
C0 a vss 1.5f
.ends t
""".splitlines(keepends=True)


def test_two_fingers_either_way_round_are_one_device():
    body, fingers, devices = mf.merge(NET)
    assert (fingers, devices) == (3, 2)
    merged = [line for line in body if line.startswith("XM0 ")][0]
    p = mf.params(merged)
    assert merged.split()[1:5] == ["a", "g", "b", "vss"]
    assert (p["w"], p["nf"]) == ("20", "2")
    # a: X0's drain 1 + X1's source 8; b: X0's source 2 + X1's drain 4
    assert (float(p["ad"]), float(p["as"])) == (9.0, 6.0)
    assert (float(p["pd"]), float(p["ps"])) == (14.0, 12.0)


def test_other_lines_are_kept_in_order():
    body, _, _ = mf.merge(NET)
    assert body[0].startswith(".subckt")
    assert "C0 a vss 1.5f" in body and body[-1] == ".ends t"
    assert any(line.startswith("XM1 ") and "w=5 " in line and "nf=1" in line for line in body)


def test_a_device_without_junction_sizes_fails():
    with pytest.raises(SystemExit):
        mf.merge(["X0 a g b vss sky130_fd_pr__nfet_01v8 w=10 l=0.15\n"])
