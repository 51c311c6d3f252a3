"""Greatest swing at the end of a run"""

import os
import sys

import numpy as np

from . import cli
from .readers import MeasureError, read_wrdata
from .tone import window


def body(argv):
    """Read the run folder, measure, and return the Report.

    Input: a wrdata file of several node voltages over time (``wrdata quiet.txt v(a) v(b) ...``),
    either wrdata layout. --names gives the nodes' names in column order (comma separated);
    without it they are taken from a wr_vecnames header, or numbered col1, col2, ...
    Figure: pp_mv, the greatest (max - min) of any column over [t_end - window, t_end], in mV;
    '#' lines give each node's peak-to-peak and the largest time step inside the window.
    """
    p = cli.parser("measure.quiet", "greatest peak-to-peak swing at the end of a run")
    p.add_argument("--file", default="quiet.txt",
                   help="wrdata file: time, node voltages (default quiet.txt)")
    p.add_argument("--names", default=None,
                   help="node names in column order, comma separated")
    p.add_argument("--window", type=float, default=200e-9,
                   help="window before the end, s (default 200e-9)")
    p.add_argument("--name", default="pp_mv",
                   help="figure name (default pp_mv)")
    args = p.parse_args(argv)
    d = cli.run_dir(args)
    names = [n.strip() for n in args.names.split(",")] if args.names else None
    if names is not None and not all(names):
        raise MeasureError(f"--names {args.names!r} has an empty name")
    t, v, header = read_wrdata(os.path.join(d, args.file), len(names) if names else None)
    if names is None:
        names = header or [f"col{j + 1}" for j in range(v.shape[1])]
    if args.window <= 0:
        raise MeasureError("--window must be positive")
    t1 = t[-1]
    tw, vw = window(t, v, t1 - args.window, t1)
    pp = vw.max(axis=0) - vw.min(axis=0)
    rep = cli.Report()
    rep.figure(args.name, pp.max() * 1e3)
    for n, x in zip(names, pp):
        rep.comment(f"{n} pp = {x * 1e3:.4g} mV")
    rep.comment(f"window {t1 - args.window:.6g} to {t1:.6g} s, {len(tw)} points, "
                f"largest step {np.max(np.diff(tw)):.3g} s")
    return rep


if __name__ == "__main__":
    sys.exit(cli.main("measure.quiet", body))
