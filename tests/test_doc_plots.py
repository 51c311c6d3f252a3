"""doc/plots.py: its figure-line reader and its pointwise worst"""

import importlib.util
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from measure.readers import MeasureError  # noqa: E402

SPEC = importlib.util.spec_from_file_location("plots", os.path.join(ROOT, "doc", "plots.py"))
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


def test_reads_figure_lines(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("err_db = 0.105392\n# a comment = 3\n\nerr_code0_db = -2.5e-1\n")
    assert plots.read_figures(str(log)) == {"err_db": 0.105392, "err_code0_db": -0.25}


@pytest.mark.parametrize("text", ["err_db = 0.1\nerr_code0_db = abc\n", "err_db 0.1\n",
                                  "err_db = nan\n", "# only a comment\n", ""])
def test_garbled_figure_lines_fail(tmp_path, text):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(MeasureError):
        plots.read_figures(str(log))


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        plots.read_figures(str(tmp_path / "post.log"))


def test_worst_over_takes_each_point_from_either_curve():
    a = np.array([1.0, 5.0, 3.0])
    b = np.array([2.0, 4.0, 6.0])
    for first, second in ((a, b), (b, a)):
        assert np.array_equal(plots.worst_over([first, second], True), [1.0, 4.0, 3.0])
        assert np.array_equal(plots.worst_over([first, second], False), [2.0, 5.0, 6.0])
    with pytest.raises(MeasureError):
        plots.worst_over([], True)


def test_missing_run_files_fail(tmp_path, capsys):
    (tmp_path / "spec" / "sparam" / "tt").mkdir(parents=True)
    assert plots.main([str(tmp_path / "nowhere"), "--label", "x", "--out", str(tmp_path)]) == 1
    assert plots.main([str(tmp_path / "spec"), "--label", "x", "--out", str(tmp_path)]) == 1
    assert "missing file" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))
