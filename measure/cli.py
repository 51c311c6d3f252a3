"""Command-line frame of the measure modules"""

import argparse
import math
import os
import sys

from .readers import MeasureError


def parser(prog, description):
    p = argparse.ArgumentParser(prog=f"python3 -m {prog}", description=description)
    p.add_argument("--dir", default=None,
                   help="run folder holding the deck's output (default: $SIGNOFF_DIR)")
    return p


def run_dir(args):
    d = args.dir if args.dir is not None else os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
    if not os.path.isdir(d):
        raise MeasureError(f"run folder {d} does not exist")
    return d


class Report:
    """Figures and comments in the order they are added; printed only when complete."""

    def __init__(self):
        self.lines = []

    def figure(self, name, value):
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is not a finite number ({value})")
        self.lines.append(f"{name} = {value:.6g}")

    def comment(self, text):
        self.lines.append(f"# {text}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def main(prog, body, argv=None):
    """Run body(argv) -> Report; print it, or the failure on stderr and exit 1.

    Every CLI reads from the run folder given by --dir, or by $SIGNOFF_DIR when --dir is left
    out, and prints "name = number" figure lines and "# ..." comment lines on stdout. Nothing
    is printed until every figure has been computed: a failure (a MeasureError from a missing
    or garbled file, an unset folder, a measurement that cannot be made) prints one message on
    stderr, no figure line, and exits 1; a bad option exits 2 (argparse).
    """
    try:
        report = body(argv)
    except MeasureError as exc:
        sys.stderr.write(f"{prog}: error: {exc}\n")
        return 1
    sys.stdout.write(report.text())
    return 0
