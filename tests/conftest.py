import shutil
import subprocess
from pathlib import Path

import pytest

from sacora import realmodel

ROOT = Path(__file__).resolve().parents[1]


# The model's testbench image, built once for every test module that simulates the model
@pytest.fixture(scope="session")
def image():
    for tool in ("make", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the model cannot be simulated")
    result = subprocess.run(["make", "-s", "build/icarus/sacora_model_tb.vvp"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"building the model bench failed:\n{result.stdout}{result.stderr}")
    return realmodel.IMAGE
