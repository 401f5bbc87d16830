"""Printing a deck's figures from its run folder, for the benches' post scripts."""

import os
import sys


def main(name, figures, errors, argv=None):
    """Print `figure = value` for the folder given, or $SIGNOFF_DIR; 1 on any failure."""
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    try:
        if len(argv) > 1:
            raise ValueError("takes one folder at most")
        if not folder:
            raise ValueError("give the run folder or set SIGNOFF_DIR")
        found = figures(folder)
    except (ValueError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in found.items():
        print(f"{figure} = {value:.6g}")
    return 0
