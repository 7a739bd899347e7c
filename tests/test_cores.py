import os
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "lib" / "cores.tcl"


def cores(*arguments):
    return subprocess.run(["tclsh", str(SCRIPT), *arguments], capture_output=True, text=True)


def split(count):
    benches = cores("benches", count)
    workers = cores("workers", count)
    assert benches.returncode == 0, benches.stderr
    assert workers.returncode == 0, workers.stderr
    return int(benches.stdout), int(workers.stdout)


@pytest.mark.parametrize("count, expected", [("1", (1, 1)), ("2", (1, 2)), ("3", (1, 3)), ("4", (1, 4)),
                                             ("6", (2, 4)), ("8", (3, 4)), ("12", (4, 4)), ("16", (5, 4))])
def test_split_known_answers(count, expected):
    assert split(count) == expected


def test_split_fills_the_cores_without_starving_a_bench():
    for count in range(1, 33):
        benches, workers = split(str(count))
        assert workers >= min(4, count)
        assert count * 2 // 3 <= benches * workers <= count * 3 // 2 + 1


@pytest.mark.parametrize("count", ["", "0", "-2", "2.5", "8 cores", " 8", "010", "0x8", "eight"])
def test_split_refuses_an_unread_core_count(count):
    for part in ("benches", "workers"):
        done = cores(part, count)
        assert done.returncode != 0
        assert done.stdout == ""
        assert "whole number" in done.stderr


@pytest.mark.parametrize("arguments", [(), ("benches",), ("workers", "2", "3"), ("cores", "2")])
def test_split_refuses_a_wrong_call(arguments):
    done = cores(*arguments)
    assert done.returncode != 0
    assert done.stdout == ""


def test_check_passes_whole_counts():
    assert cores("check", "1", "2").returncode == 0


@pytest.mark.parametrize("benches, workers", [("", "2"), ("1", ""), ("0", "2"), ("1", "two"), ("3", "-1")])
def test_check_fails_an_empty_or_garbled_count(benches, workers):
    done = cores("check", benches, workers)
    assert done.returncode != 0
    assert "must be a whole number" in done.stderr


def make_split(*variables):
    root = SCRIPT.parent.parent.parent
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("CORES", "SIGNOFF_BENCHES", "SPICE_WORKERS", "MAKEFLAGS")}
    return subprocess.run(["make", "-s", "-C", str(root), "split", *variables], capture_output=True, text=True,
                          env=environment)


def test_makefile_takes_the_split_from_the_cores():
    done = make_split("CORES=2")
    assert done.returncode == 0, done.stderr
    assert "benches at a time: 1, ngspice processes a bench: 2" in done.stdout
    done = make_split("CORES=8")
    assert "benches at a time: 3, ngspice processes a bench: 4" in done.stdout


def test_makefile_keeps_a_count_given_to_it():
    done = make_split("CORES=8", "SPICE_WORKERS=3")
    assert "benches at a time: 3, ngspice processes a bench: 3" in done.stdout


@pytest.mark.parametrize("variable", ["CORES=garbled", "CORES=", "SIGNOFF_BENCHES=x", "SPICE_WORKERS=0"])
def test_makefile_stops_on_an_unread_count(variable):
    assert make_split(variable).returncode != 0
