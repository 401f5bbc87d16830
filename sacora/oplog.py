"""Refuses a run whose operating point fell back to ngspice's transient operating point."""

import os
import re
import sys
from pathlib import Path

FALLBACK = re.compile(r"(?im)^\s*note:\s*transient op started")


class OperatingPointError(RuntimeError):
    pass


def check(log):
    """Raise when the simulator log is missing or shows the transient fallback."""
    path = Path(log)
    if not path.is_file():
        raise OperatingPointError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise OperatingPointError(f"{path}: empty")
    if FALLBACK.search(text):
        raise OperatingPointError(f"{path}: the operating point failed and ngspice fell back to a transient "
                                  "operating point")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("oplog: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        check(Path(folder) / "run.log")
    except OperatingPointError as error:
        print(f"oplog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
