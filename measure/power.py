"""Mean supply power over a window"""

import os
import sys

from . import cli, tone
from .readers import MeasureError, parse_window, read_wrdata


def body(argv):
    """Read the run folder, measure, and return the Report.

    Input: a wrdata file of time and, for each supply, its voltage then its source's current:
    ``wrdata power.txt v(vdd) i(vvdd)`` (more supplies: more pairs, v(vdd2) i(vvdd2) ...).
    ngspice's current of a voltage source flows into its + terminal, through the source, out
    of its - terminal: a supply ``Vvdd vdd 0 1.8`` that feeds the circuit reads NEGATIVE.
    So the power drawn is
            P = - sum over supplies of  mean( v(t) i(t) )      (time-weighted, trapezoid rule)
    and is positive for power drawn from the supplies. Figure: p_mw (name set by --name).
    With --current-name NAME it also prints NAME, the mean current drawn from all the supplies
    (- sum of mean i), in uA: for a power-down current, e.g. --current-name idd_ua.
    """
    p = cli.parser("measure.power", "mean supply power over a window")
    p.add_argument("--file", default="power.txt",
                   help="wrdata file: time, v, i [, v, i ...] (default power.txt)")
    p.add_argument("--window", required=True, help="T0:T1, seconds")
    p.add_argument("--name", default="p_mw",
                   help="figure name (default p_mw)")
    p.add_argument("--current-name", default=None,
                   help="also print the mean current drawn, uA, under this name")
    args = p.parse_args(argv)
    d = cli.run_dir(args)
    t0, t1 = parse_window(args.window)
    t, v, _ = read_wrdata(os.path.join(d, args.file))
    if v.shape[1] % 2:
        raise MeasureError(f"{args.file}: {v.shape[1]} vectors; expected voltage and current pairs")
    rep = cli.Report()
    total = 0.0
    i_total = 0.0
    notes = []
    for k in range(v.shape[1] // 2):
        pk = -float(tone.mean(t, v[:, 2 * k] * v[:, 2 * k + 1], t0, t1))
        ik = -float(tone.mean(t, v[:, 2 * k + 1], t0, t1))
        total += pk
        i_total += ik
        notes.append(f"supply {k + 1}: {pk * 1e3:.5g} mW, mean current drawn {ik * 1e3:.5g} mA")
    rep.figure(args.name, total * 1e3)
    if args.current_name:
        rep.figure(args.current_name, i_total * 1e6)
    for n in notes:
        rep.comment(n)
    return rep


if __name__ == "__main__":
    sys.exit(cli.main("measure.power", body))
