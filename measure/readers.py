"""Strict readers for ngspice's files"""

import math
import os
import warnings

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made: the CLI prints it on stderr and exits non-zero."""


def _read_lines(path):
    if not os.path.isfile(path):
        raise MeasureError(f"missing file: {path}")
    with open(path, "r", encoding="ascii", errors="replace") as fh:
        lines = fh.read().splitlines()
    if not any(line.strip() for line in lines):
        raise MeasureError(f"empty file: {path}")
    return lines


def _is_number(tok):
    try:
        float(tok)
    except ValueError:
        return False
    return True


def _parse_rows(path, lines, first_lineno):
    """Line by line, to name the first bad line; returns the array if all is well."""
    rows = []
    for lineno, line in enumerate(lines, start=first_lineno):
        toks = line.split()
        if not toks:
            continue
        try:
            row = [float(t) for t in toks]
        except ValueError:
            raise MeasureError(f"{path}:{lineno}: not a line of numbers: {line.strip()[:60]!r}")
        if rows and len(row) != len(rows[0]):
            raise MeasureError(
                f"{path}:{lineno}: {len(row)} columns, the first data line has {len(rows[0])}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"no data in {path}")
    return np.array(rows, dtype=float)


def read_wrdata(path, nvec=None, complex_values=False):
    """Read a wrdata file.

    wrdata (``wrdata FILE vec1 vec2 ...``), as measured on ngspice 45:
      * real vectors (tran, dc): two columns per vector, ``scale value``, the scale repeated
        before every vector: ``t v1 t v2 ...`` (2 n columns);
      * complex vectors (ac): three columns per vector, ``scale re im``: ``f re1 im1 f re2 im2``
        (3 n columns); the scale is written as a real number;
      * with ``set wr_singlescale`` the scale is written once: ``t v1 v2 ...`` (n + 1 columns,
        or 1 + 2 n for complex); with ``set wr_vecnames`` the first line holds the names.
    Both layouts are accepted; anything else (a missing or empty file, a line that is not
    numbers, a wrong column count, a repeated scale column that differs from the first, NaN or
    infinity, a scale that runs backwards) raises MeasureError.

    wrs2p (``let Rbase = 50`` then ``wrs2p FILE.s2p`` after an ``sp`` analysis; without the
    Rbase vector ngspice 45 writes no file and says "Error: No Rbase vector given"):
    Touchstone 1, option line ``# Hz S RI R 50``, one frequency per line with nine numbers:
    ``f ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22``. Each data line is checked for nine
    numbers here before scikit-rf reads the file (scikit-rf joins lines and would take a split
    row).

    Returns (scale, values, names): scale is a 1-D float array, values has shape
    (points, nvec), complex when complex_values, and names is the header's list of
    vector names (wr_vecnames, which names every column) or None. nvec may be left
    None for real data: the layout is then taken as one scale per vector when every
    other column equals the first, and as one shared scale otherwise.
    """
    lines = _read_lines(path)
    header = None
    body = lines
    head = next(i for i, line in enumerate(lines) if line.split())
    toks = lines[head].split()
    if not any(_is_number(t) for t in toks):
        header = toks  # wr_vecnames: a name over every column
        body = lines[head + 1:]
    try:  # numpy's C parser; on any complaint the slow loop below finds the line
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")  # "input contained no data": checked below
            data = np.loadtxt(body, dtype=float, comments=None, ndmin=2)
        if data.size == 0:
            raise MeasureError(f"no data in {path}")
    except ValueError:
        data = _parse_rows(path, body, head + (2 if header else 1))
    ncols = data.shape[1]
    if not np.all(np.isfinite(data)):
        bad = int(np.argwhere(~np.isfinite(data))[0][0]) + 1
        raise MeasureError(f"{path}: NaN or infinity in data row {bad}")

    per = 3 if complex_values else 2      # columns per vector with a repeated scale
    single = 2 if complex_values else 1   # columns per vector with one shared scale

    def repeated_scale(n):
        return ncols == per * n and all(
            np.array_equal(data[:, per * j], data[:, 0]) for j in range(n))

    if nvec is None:
        if complex_values:
            raise MeasureError("read_wrdata: nvec is required for complex data")
        if ncols >= 2 and ncols % 2 == 0 and repeated_scale(ncols // 2):
            nvec = ncols // 2
        else:
            nvec = ncols - 1
        if nvec < 1:
            raise MeasureError(f"{path}: {ncols} column(s), no vector")
    if ncols == per * nvec:
        if not repeated_scale(nvec):
            raise MeasureError(f"{path}: the repeated scale columns differ from the first")
        cols = [per * j + 1 for j in range(nvec)]
    elif ncols == 1 + single * nvec:
        if nvec > 1 and ncols % per == 0 and repeated_scale(ncols // per):
            raise MeasureError(
                f"{path}: {ncols} columns look like {ncols // per} vectors with a repeated "
                f"scale, not the {nvec} expected")
        cols = [1 + single * j for j in range(nvec)]
    else:
        kind = "complex" if complex_values else "real"
        raise MeasureError(
            f"{path}: {ncols} columns, expected {per * nvec} or {1 + single * nvec} "
            f"for {nvec} {kind} vector(s)")
    scale = data[:, 0].copy()
    if complex_values:
        values = np.stack([data[:, c] + 1j * data[:, c + 1] for c in cols], axis=1)
    else:
        values = data[:, cols].copy()
    if len(scale) < 2:
        raise MeasureError(f"{path}: only {len(scale)} point(s)")
    if np.any(np.diff(scale) < 0) or scale[-1] <= scale[0]:
        raise MeasureError(f"{path}: the scale column does not increase (two runs in one file?)")
    names = None
    if header is not None:
        if len(header) != ncols:
            raise MeasureError(f"{path}: the header names {len(header)} columns, data has {ncols}")
        names = [header[c] for c in cols]
    return scale, values, names


def read_s2p(path, z0=50.0):
    """Read a two-port Touchstone file written by ngspice's wrs2p; return a skrf.Network.

    Checks: nine numbers on every data line, an option line in Hz, S, RI with the
    reference z0, at least two frequencies, strictly increasing, all finite.
    """
    import skrf  # imported here: the wrdata readers do not need it

    lines = _read_lines(path)
    option = None
    npts = 0
    for lineno, line in enumerate(lines, start=1):
        body = line.split("!", 1)[0].strip()
        if not body:
            continue
        if body.startswith("#"):
            option = body[1:].split()
            continue
        toks = body.split()
        if len(toks) != 9 or not all(_is_number(t) for t in toks):
            raise MeasureError(f"{path}:{lineno}: expected 9 numbers: {line.strip()[:60]!r}")
        if not all(math.isfinite(float(t)) for t in toks):
            raise MeasureError(f"{path}:{lineno}: NaN or infinity")
        npts += 1
    if option is None:
        raise MeasureError(f"{path}: no Touchstone option line")
    opt = [o.upper() for o in option]
    if opt[:3] != ["HZ", "S", "RI"] or len(opt) != 5 or opt[3] != "R":
        raise MeasureError(f"{path}: option line {' '.join(option)!r}, expected '# Hz S RI R {z0:g}'")
    if float(opt[4]) != float(z0):
        raise MeasureError(f"{path}: reference {opt[4]} ohm, expected {z0:g} (let Rbase = {z0:g})")
    if npts < 2:
        raise MeasureError(f"{path}: {npts} frequency point(s)")
    try:
        net = skrf.Network(path)
    except Exception as exc:  # scikit-rf raises assorted types on a garbled file
        raise MeasureError(f"{path}: scikit-rf cannot read it: {exc}")
    if net.nports != 2 or len(net.f) != npts:
        raise MeasureError(f"{path}: read {net.nports} ports and {len(net.f)} points")
    if np.any(np.diff(net.f) <= 0):
        raise MeasureError(f"{path}: frequencies do not increase")
    if not np.all(np.isfinite(net.s)):
        raise MeasureError(f"{path}: NaN or infinity")
    return net


def parse_window(text):
    """'T0:T1' in seconds -> (t0, t1), t1 > t0."""
    try:
        a, b = text.split(":")
        t0, t1 = float(a), float(b)
    except ValueError:
        raise MeasureError(f"window {text!r}: expected T0:T1 in seconds")
    if not (math.isfinite(t0) and math.isfinite(t1)) or t1 <= t0:
        raise MeasureError(f"window {text!r}: needs T1 > T0")
    return t0, t1
