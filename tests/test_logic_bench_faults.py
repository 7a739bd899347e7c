import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
COPIED = ("rtl", "benches", "model", "tests/cases", "tests/logic")

# each planted bug and the case that must catch it
FAULTS = {
    "logic_divider_falling_edge.patch": "standby_100us_125c",
    "logic_band_15_fails.patch": "cold_start_target_above_band_15_n7",
}


def project_copy(folder, patch=None):
    for part in COPIED:
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        done = subprocess.run(["patch", "-p1", "--batch", "-d", str(folder), "-i", str(ROOT / "tests" / "faults" / patch)],
                              capture_output=True, text=True)
        assert done.returncode == 0, f"{patch} does not apply: {done.stdout}{done.stderr}"
    return folder


def start_bench(folder, only=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "build"), PYTHONPATH=str(folder))
    environment.pop("LOGIC_ONLY", None)
    if only:
        environment["LOGIC_ONLY"] = only
    return subprocess.Popen(["tclsh", "benches/logic/run.tcl"], cwd=folder, env=environment, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def verdict(process):
    output, _ = process.communicate(timeout=600)
    assert process.returncode == 0, f"logic bench stopped:\n{output}"
    failures = re.search(r"^failures = (\d+)$", output, re.MULTILINE)
    missed = re.search(r"^missed cases: (.*)$", output, re.MULTILINE)
    assert failures and missed, f"logic bench printed no verdict:\n{output}"
    names = [] if missed.group(1) == "none" else missed.group(1).split()
    return int(failures.group(1)), names


@pytest.fixture(scope="module")
def verdicts(tmp_path_factory):
    runs = {}
    for patch, case in FAULTS.items():
        runs[patch] = start_bench(project_copy(tmp_path_factory.mktemp("patched"), patch))
        runs[case] = start_bench(project_copy(tmp_path_factory.mktemp("clean")), case)
    return {name: verdict(process) for name, process in runs.items()}


@pytest.mark.parametrize("patch", sorted(FAULTS))
def test_bench_fails_on_the_planted_bug(verdicts, patch):
    failures, missed = verdicts[patch]
    assert failures > 0
    assert FAULTS[patch] in missed


@pytest.mark.parametrize("patch", sorted(FAULTS))
def test_catching_case_passes_without_the_bug(verdicts, patch):
    failures, missed = verdicts[FAULTS[patch]]
    assert (failures, missed) == (0, [])


def test_patches_say_they_are_test_bugs():
    for patch in FAULTS:
        assert (ROOT / "tests" / "faults" / patch).read_text().startswith("Deliberate test bug:")

