import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "benches" / "pump" / "measure.tcl"


def tcl(script):
    return subprocess.run(["tclsh", "/dev/stdin"], input=f"source {MEASURE}\n{script}\n", capture_output=True, text=True)


def numbers(done):
    assert done.returncode == 0, done.stderr
    return [float(word) for word in done.stdout.split()]


def test_zero_charge_of_a_known_line():
    # 27.5 uA of charge gain with the zero at +12 ps
    charges = " ".join(f"{27.5e-6 * (error - 12e-12):.6e}" for error in (-0.2e-9, 0.0, 0.2e-9))
    zero, slope = numbers(tcl(f"puts [pump_zero_charge {{-0.2e-9 0 0.2e-9}} {{{charges}}}]"))

    assert zero == pytest.approx(12e-12, abs=1e-15)
    assert slope == pytest.approx(27.5e-6, rel=1e-6)


def test_zero_charge_sign_follows_the_fb_edge():
    early = numbers(tcl("puts [pump_zero_charge {-2e-10 2e-10} {-4.95e-15 6.05e-15}]"))[0]
    late = numbers(tcl("puts [pump_zero_charge {-2e-10 2e-10} {-6.05e-15 4.95e-15}]"))[0]

    assert early == pytest.approx(-20e-12, rel=1e-6)
    assert late == pytest.approx(20e-12, rel=1e-6)


def test_zero_charge_refuses_a_falling_line():
    assert tcl("pump_zero_charge {-2e-10 2e-10} {5e-15 -5e-15}").returncode != 0


@pytest.mark.parametrize("errors, charges", [("{}", "{}"), ("{1e-10}", "{1e-15}"), ("{1e-10 1e-10}", "{1e-15 2e-15}"),
                                             ("{-1e-10 1e-10}", "{1e-15}"), ("{-1e-10 1e-10}", "{1e-15 abc}"),
                                             ("{-1e-10 1e-10}", "{1e-15 nan}")])
def test_zero_charge_fails_on_missing_or_garbled(errors, charges):
    assert tcl(f"pump_zero_charge {errors} {charges}").returncode != 0


@pytest.mark.parametrize("values, expected", [("{1.5 -4.0 2.0}", -4.0), ("{-4.0 1.5 2.0}", -4.0),
                                              ("{0.4 -0.1 3.0}", 3.0), ("{3.0 -0.1 0.4}", 3.0)])
def test_worst_keeps_sign_in_either_order(values, expected):
    assert numbers(tcl(f"puts [pump_worst {values}]")) == [expected]


@pytest.mark.parametrize("values", ["{}", "{1.0 x}", "{inf}"])
def test_worst_fails_on_missing_or_garbled(values):
    assert tcl(f"pump_worst {values}").returncode != 0


@pytest.mark.parametrize("level, expected", [(1.79, 1), (0.01, 0), (1.5, 1), (0.3, 0)])
def test_reading(level, expected):
    assert numbers(tcl(f"puts [pump_reading {level} 1.8]")) == [expected]


@pytest.mark.parametrize("level", ["0.9", "abc", "{}"])
def test_reading_fails_between_rails_or_garbled(level):
    assert tcl(f"pump_reading {level} 1.8").returncode != 0


def test_excess_charge_against_the_baseline():
    # two cycles after a pulse, 3 fC and 1 fC above the same cycles without it
    excess = numbers(tcl("puts [pump_excess_charge {-0.5e-15 0.2e-15} {2.5e-15 1.2e-15}]"))[0]
    assert excess == pytest.approx(4e-15, rel=1e-9)
    excess = numbers(tcl("puts [pump_excess_charge {0.5e-15 0.2e-15} {-2.5e-15 0.2e-15}]"))[0]
    assert excess == pytest.approx(-3e-15, rel=1e-9)


def test_release_charge_of_a_slow_mirror():
    # a released pump that loses 45 fC into vctrl and 0.5 fC into c1 against one already enabled
    released, enabled = "{-42e-15 -0.3e-15}", "{3e-15 0.2e-15}"
    excess = numbers(tcl(f"puts [pump_excess_charge {enabled} {released}]"))[0]
    assert excess == pytest.approx(-45.5e-15, rel=1e-9)
    swapped = numbers(tcl(f"puts [pump_excess_charge {released} {enabled}]"))[0]
    assert swapped == pytest.approx(45.5e-15, rel=1e-9)


@pytest.mark.parametrize("charges, expected", [("{-0.4e-15 1.3e-15}", 1.3e-15), ("{1.3e-15 -0.4e-15}", 1.3e-15),
                                               ("{-2.1e-15 0.9e-15}", -2.1e-15), ("{0.9e-15 -2.1e-15}", -2.1e-15)])
def test_release_worst_of_wake_and_start(charges, expected):
    assert numbers(tcl(f"puts [pump_worst {charges}]")) == [pytest.approx(expected, rel=1e-12)]


@pytest.mark.parametrize("baseline, after", [("{x 0}", "{1e-15 0}"), ("{}", "{}"), ("{0}", "{1e-15 2e-15}"),
                                             ("{0 0}", "{1e-15 y}"), ("{0 0}", "{1e-15 nan}")])
def test_excess_charge_fails_on_missing_or_garbled(baseline, after):
    assert tcl(f"pump_excess_charge {baseline} {after}").returncode != 0


def test_bench_refuses_an_unknown_part(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header),
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}
    done = subprocess.run(["tclsh", str(ROOT / "benches" / "pump.tcl"), "offsets"], env=environment,
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "unknown part offsets" in done.stderr
