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


KIT = """.subckt k__nor2_2 A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 VPWR A n1 VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt k__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
""".splitlines(keepends=True)


def test_kit_cells_merge_without_junctions_and_per_subcircuit():
    body, fingers, devices = mf.merge(KIT, junctions=False)
    assert (fingers, devices) == (5, 4)
    merged = [line for line in body if " A " in line and "nfet" in line]
    # the nor's two A fingers are one device of twice the width; the inverter's A finger stays its own
    assert merged[0].split()[1:5] == ["VGND", "A", "Y", "VNB"]
    assert mf.params(merged[0])["nf"] == "2"
    assert mf.number(mf.params(merged[0])["w"]) == pytest.approx(1.3)
    assert mf.params(merged[1])["nf"] == "1"
    assert mf.number(mf.params(merged[1])["w"]) == pytest.approx(0.65)
    assert not any(k in merged[0] for k in ("ad=", "as=", "pd=", "ps="))
    # each device stays inside its own subcircuit
    ends = [i for i, line in enumerate(body) if line.startswith(".ends")]
    inv = [i for i, line in enumerate(body) if line.startswith(".subckt k__inv_1")][0]
    assert ends[0] < inv < body.index(merged[1]) < ends[1]


def test_numbers_with_scale():
    assert mf.number("650000u") == pytest.approx(0.65)
    assert mf.number("1e+06u") == pytest.approx(1.0)
    assert mf.number("0.15") == pytest.approx(0.15)
    with pytest.raises(SystemExit):
        mf.number("0.15q")


def test_junction_sizes_are_not_dropped_silently():
    with pytest.raises(SystemExit):
        mf.merge(NET, junctions=False)
