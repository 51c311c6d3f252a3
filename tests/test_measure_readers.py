"""measure.readers against files that ngspice itself writes, and against garbled ones."""

import os
import shutil
import subprocess

import numpy as np
import pytest

from test_measure_helpers import CASES, write_s2p, write_wrdata
from measure.readers import MeasureError, parse_window, read_s2p, read_wrdata


def run_ngspice(deck, cwd):
    """Run a deck from tests/cases/measure in cwd; ngspice missing is a failure, not a skip."""
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH"
    proc = subprocess.run([exe, "-b", os.path.join(CASES, deck)], cwd=cwd,
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stdout + proc.stderr


@pytest.fixture(scope="module")
def spice_dir(tmp_path_factory):
    d = tmp_path_factory.mktemp("ngspice_formats")
    run_ngspice("formats_wrdata.cir", d)
    run_ngspice("formats_s2p.cir", d)
    return d


def test_ac_layouts_hold_the_rc_response(spice_dir):
    for name in ("ac_repeated.txt", "ac_single.txt"):
        f, v, names = read_wrdata(os.path.join(spice_dir, name), 2, complex_values=True)
        h = 1 / (1 + 2j * np.pi * f * 1e3 * 1e-12)          # v(out) of the RC
        assert np.allclose(v[:, 0], h, rtol=1e-6)
        assert np.allclose(v[:, 1], -(1 - h) / 1e3, rtol=1e-6)  # i(v1) < 0: it delivers
        assert f[0] == 1e8 and f[-1] == 5e8
    assert names == ["v(out)", "i(v1)"]


def test_tran_layouts_agree(spice_dir):
    t1, v1, n1 = read_wrdata(os.path.join(spice_dir, "tran_repeated.txt"), 3)
    t2, v2, n2 = read_wrdata(os.path.join(spice_dir, "tran_single.txt"), 3)
    assert n1 is None and n2 == ["v(in)", "v(out)", "i(v1)"]
    assert np.array_equal(t1, t2) and np.array_equal(v1, v2)
    assert np.allclose(v1[:, 0], np.sin(2 * np.pi * 1e9 * t1), atol=1e-6)
    t3, v3, _ = read_wrdata(os.path.join(spice_dir, "tran_repeated.txt"))  # layout inferred
    assert v3.shape == v1.shape


def test_s2p_port_order(spice_dir):
    net = read_s2p(os.path.join(spice_dir, "amp.s2p"))
    assert np.allclose(net.s[:, 1, 0], -10 / 3, rtol=1e-6)   # S21: forward gain
    assert np.allclose(net.s[:, 0, 1], 0)                    # S12: none
    assert np.allclose(net.s[:, 1, 1], 1 / 3, rtol=1e-6)
    assert np.allclose(net.s[:, 0, 0], 0)


def good_rows(tmp_path, name="w.txt"):
    t = np.linspace(0, 1e-9, 5)
    p = tmp_path / name
    write_wrdata(p, t, [t * 2, t * 3])
    return p


@pytest.mark.parametrize("edit, message", [
    (lambda s: "", "empty"),
    (lambda s: s.replace(s.splitlines()[2], " 1.0 2.0 3.0"), "columns"),
    (lambda s: s.replace(s.splitlines()[2], s.splitlines()[2].replace("e-10", "e-1x", 1)), "numbers"),
    (lambda s: s + " garbage\n", "numbers"),
    (lambda s: s.replace(s.splitlines()[3].split()[1], "nan", 1), "NaN"),
    (lambda s: s + s, "increase"),
])
def test_garbled_wrdata_fails(tmp_path, edit, message):
    p = good_rows(tmp_path)
    p.write_text(edit(p.read_text()))
    with pytest.raises(MeasureError, match=message):
        read_wrdata(p, 2)


def test_wrdata_wrong_count_and_missing(tmp_path):
    p = good_rows(tmp_path)
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(p, 3)
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(p, 2, complex_values=True)
    with pytest.raises(MeasureError, match="missing"):
        read_wrdata(tmp_path / "none.txt", 2)
    q = tmp_path / "shifted.txt"
    lines = p.read_text().splitlines()
    q.write_text("\n".join(lines[:2] + [lines[2].replace(lines[2].split()[2], "7e-10", 1)] + lines[3:]))
    with pytest.raises(MeasureError, match="repeated scale"):
        read_wrdata(q, 2)


def sample_net():
    f = np.array([1e9, 2e9, 3e9])
    s = np.zeros((3, 2, 2), complex)
    s[:, 1, 0] = 2
    return f, s


@pytest.mark.parametrize("edit, message", [
    (lambda s: "", "empty"),
    (lambda s: s.replace("# Hz S RI R 50", "# Hz S RI R 1"), "reference"),
    (lambda s: s.replace("# Hz S RI R 50", "# GHz S MA R 50"), "option"),
    (lambda s: s.replace("# Hz S RI R 50\n", ""), "option line"),
    (lambda s: s.replace("2.000000e+00", "nan", 1), "NaN"),
    (lambda s: s.rstrip().rsplit(" ", 1)[0] + "\n", "9 numbers"),
    (lambda s: s + " x y\n", "9 numbers"),
])
def test_garbled_s2p_fails(tmp_path, edit, message):
    p = tmp_path / "n.s2p"
    write_s2p(p, *sample_net())
    assert read_s2p(p).s.shape == (3, 2, 2)
    p.write_text(edit(p.read_text()))
    with pytest.raises(MeasureError, match=message):
        read_s2p(p)


def test_s2p_missing(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_s2p(tmp_path / "none.s2p")


def test_parse_window():
    assert parse_window("1e-9:2e-9") == (1e-9, 2e-9)
    for bad in ("2e-9:1e-9", "1e-9", "a:b", "1:nan"):
        with pytest.raises(MeasureError):
            parse_window(bad)
