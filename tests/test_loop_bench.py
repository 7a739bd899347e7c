import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def tcl(script):
    sources = [BENCHES / "lib" / "spice.tcl", BENCHES / "loop" / "decks.tcl", BENCHES / "loop" / "calibration.tcl"]
    text = "".join(f"source {path}\n" for path in sources) + script + "\n"
    return subprocess.run(["tclsh", "/dev/stdin"], input=text, capture_output=True, text=True)


CURVE = "set controls {0.4 0.6 0.8 1.0}\nset frequencies {500e6 600e6 650e6 675e6}\n"


@pytest.mark.parametrize("frequency, control", [(550e6, 0.5), (625e6, 0.7), (670e6, 0.96), (700e6, 1.2), (400e6, 0.2)])
def test_control_at_inverts_the_curve(frequency, control):
    done = tcl(CURVE + f"puts [loop_calibration::control_at $controls $frequencies {frequency}]\n"
               f"puts [loop_calibration::curve_at $controls $frequencies {control}]")
    assert done.returncode == 0, done.stderr
    found, back = (float(line) for line in done.stdout.split())
    assert found == pytest.approx(control, abs=1e-9)
    assert back == pytest.approx(frequency, rel=1e-12)


def test_control_at_refuses_a_falling_curve():
    done = tcl("loop_calibration::control_at {0.4 0.6 0.8} {600e6 650e6 640e6} 620e6")
    assert done.returncode != 0
    assert "does not rise" in done.stderr


def parabola(v):
    return 700e6 + 300e6 * (v - 0.95) - 400e6 * (v - 0.95) ** 2


@pytest.mark.parametrize("target, expected", [(700e6, 0.95), (690e6, 0.918029), (720e6, 1.023960)])
def test_settled_control_solves_the_parabola(target, expected):
    points = [0.9, 1.0, 1.1]
    done = tcl(f"puts [loop_calibration::settled_control {{{' '.join(map(str, points))}}} "
               f"{{{' '.join(repr(parabola(v)) for v in points)}}} {target}]")
    assert done.returncode == 0, done.stderr
    found = float(done.stdout)
    assert found == pytest.approx(expected, abs=1e-6)
    assert parabola(found) == pytest.approx(target, rel=1e-9)


def test_settled_control_refuses_a_falling_ring():
    done = tcl("loop_calibration::settled_control {0.9 1.0 1.1} {700e6 690e6 680e6} 695e6")
    assert done.returncode != 0
