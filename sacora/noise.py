import math
import os
import re
import sys
from pathlib import Path

FILE = "noise.txt"
NAMES = ("s1_noise_v2", "s2_noise_v2")
STAGE_GAIN = 2.0
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class NoiseError(ValueError):
    pass


def amplify_noise(folder):
    """Integrated output noise of each stage's amplify phase, in V^2, from the noise deck's file."""
    path = Path(folder) / FILE
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseError(f"{path}:{number}: not a 'name = value' line: {line.strip()}")
        name, text = match.groups()
        if name not in NAMES:
            raise NoiseError(f"{path}:{number}: unknown figure {name}")
        if name in figures:
            raise NoiseError(f"{path}:{number}: {name} is given twice")
        try:
            value = float(text)
        except ValueError:
            raise NoiseError(f"{path}:{number}: {name} is not a number: {text}") from None
        if not math.isfinite(value) or value <= 0.0:
            raise NoiseError(f"{path}:{number}: {name} must be positive and finite, not {text}")
        figures[name] = value
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise NoiseError(f"{path}: {', '.join(missing)} missing")
    return figures


def input_referred(output_v2):
    """Output noise referred to the stage input through the ideal stage gain."""
    return output_v2 / STAGE_GAIN**2


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = amplify_noise(folder)
    except (OSError, NoiseError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    # Estimates from .noise of the static amplify configuration
    for name in NAMES:
        stage = name.split("_")[0]
        print(f"{name} = {figures[name]:.4g}")
        print(f"{stage}_noise_input_v2 = {input_referred(figures[name]):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
