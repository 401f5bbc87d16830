"""Numbers as an extractor writes them, with at most a scale letter (2.5e-15, 1.7p, 9.08u)."""

import re

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)$")


def spice_value(text):
    """The value of a SPICE number, or ValueError when the text is not one."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"unreadable number '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]
