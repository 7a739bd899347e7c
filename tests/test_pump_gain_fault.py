import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tests.test_fit import blocks_text

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "pump_gain_secant.patch"

# the pump's charges of the model bench at fast (signoff sim of the bench model at 04894e2, schematic),
# typed in
FAST = """pump_line_phase_error_s = -3e-10 3e-10
pump_line_charge_c = -6.552156e-15 6.323926e-15
pump_phase_error_s = -1.9682e-11 5.3175e-12 3.0318e-11
pump_charge_c = -6.605256e-16 -5.305114e-17 5.036491e-16
pump_step_s = 2.45e-12
pump_check_step_s = 4.9e-13
pump_check_phase_error_s = -1.9682e-11 3.0318e-11
pump_check_charge_c = -6.564941e-16 5.062909e-16
"""


def fast_blocks(folder):
    kept = [line for line in blocks_text().splitlines() if not line.startswith("pump_")]
    path = folder / "blocks.txt"
    path.write_text("\n".join(kept) + "\n" + FAST)
    return path


def gain_error(model_folder, blocks, folder):
    output = folder / "model.json"
    done = subprocess.run([sys.executable, "-m", "model.fit", str(blocks), str(output)], cwd=model_folder,
                          env=dict(os.environ, PYTHONPATH=str(model_folder)), capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return json.loads(output.read_text())["pump_gain_error_pct"]


def test_the_gain_at_lock_meets_its_check(tmp_path):
    assert gain_error(ROOT, fast_blocks(tmp_path), tmp_path) == pytest.approx(0.12, abs=0.01)


def test_the_check_catches_a_gain_taken_from_the_secant(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "model", copy / "model", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--batch", "-d", str(copy), "-i", str(PATCH)], capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    # 21.46 uA over +-0.3 ns against 23.26 uA at lock
    assert gain_error(copy, fast_blocks(tmp_path), tmp_path) == pytest.approx(7.73, abs=0.05)
