import pathlib
import subprocess
import tempfile

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURES = ROOT / "benches" / "tuning" / "figures.tcl"
CASES = ROOT / "tests" / "cases"


def tcl(script):
    """Run a Tcl script with the tuning figures loaded; return stdout, raise on a Tcl error."""
    program = f"source {{{FIGURES}}}\n{script}\n"
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as handle:
        handle.write(program)
    try:
        done = subprocess.run(["tclsh", handle.name], capture_output=True, text=True, timeout=30)
    finally:
        pathlib.Path(handle.name).unlink()
    if done.returncode != 0:
        raise RuntimeError(done.stderr.strip())
    return done.stdout.strip()


def band_edges():
    lows, highs = [], []
    for line in (CASES / "tuning_bands.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            _, low, high = line.split()
            lows.append(float(low))
            highs.append(float(high))
    return lows, highs


def overlap(lows, highs):
    return float(tcl(f"puts [least_overlap_pct {{{' '.join(map(str, lows))}}} {{{' '.join(map(str, highs))}}}]"))


def test_edge_frequency_known_answer():
    assert float(tcl("puts [edge_frequency 2e-9 10e-9 8]")) == pytest.approx(1e9, rel=1e-9)
    assert float(tcl("puts [edge_frequency 2e-9 10e-9 4]")) == pytest.approx(0.5e9, rel=1e-9)


def test_edge_frequency_rejects_swapped_and_garbled_edges():
    with pytest.raises(RuntimeError):
        tcl("edge_frequency 10e-9 2e-9 8")
    with pytest.raises(RuntimeError):
        tcl("edge_frequency 2e-9 1.0.e-8 8")


def test_overlap_known_answer():
    lows, highs = band_edges()
    # band 1 reaches 330 MHz and band 2 starts at 320 MHz, 10 of the narrower 80 MHz span
    assert overlap(lows, highs) == pytest.approx(12.5)


def test_overlap_picks_the_worst_pair_in_either_position():
    lows, highs = band_edges()
    worst_first = overlap(lows[1:], highs[1:])
    worst_last = overlap(lows[:3], highs[:3])
    assert worst_first == pytest.approx(12.5)
    assert worst_last == pytest.approx(12.5)
    assert overlap(lows[2:], highs[2:]) == pytest.approx(100.0 * 40 / 100)


def test_overlap_is_negative_across_a_gap():
    assert overlap([100, 200], [150, 260]) == pytest.approx(-100.0)


def test_overlap_rejects_bad_bands():
    with pytest.raises(RuntimeError):
        overlap([100, 200], [150])
    with pytest.raises(RuntimeError):
        overlap([100, 200], [90, 260])


def test_pushing_known_answer_and_magnitude():
    assert float(tcl("puts [pushing_pct_per_pct 99e6 100e6 101.5e6 1.0]")) == pytest.approx(1.25)
    assert float(tcl("puts [pushing_pct_per_pct 101.5e6 100e6 99e6 1.0]")) == pytest.approx(1.25)
    assert float(tcl("puts [pushing_pct_per_pct 99e6 100e6 101.5e6 2.0]")) == pytest.approx(0.625)
    with pytest.raises(RuntimeError):
        tcl("pushing_pct_per_pct 99e6 0 101e6 1.0")


def test_divider_count_check():
    period = 1e-9
    good = " ".join(str(5e-9 + 7e-9 * k) for k in range(5))
    assert tcl(f"puts [counts_ok {{{good}}} {period} 7]") == "1"
    dropped = "5e-9 12e-9 20e-9 27e-9"
    assert tcl(f"puts [counts_ok {{{dropped}}} {period} 7]") == "0"
    assert tcl(f"puts [counts_ok {{5e-9}} {period} 7]") == "0"
    assert tcl(f"puts [counts_ok {{}} {period} 7]") == "0"


def test_nearest_band_in_both_orders():
    assert tcl("puts [nearest_band {300e6 500e6 700e6 900e6} 650e6]") == "2"
    assert tcl("puts [nearest_band {900e6 700e6 500e6 300e6} 650e6]") == "1"


def test_control_for_interpolates_and_falls_back():
    value = float(tcl("puts [control_for {0.45 0.65 0.85} {600e6 650e6 750e6} 700e6 0.85]"))
    assert value == pytest.approx(0.75)
    assert float(tcl("puts [control_for {0.45 0.85} {600e6 650e6} 700e6 0.85]")) == pytest.approx(0.85)


def test_log_values_read_from_simulator_output():
    text = (CASES / "tuning_log.txt").read_text()
    script = f"set text {{{text}}}\n"
    assert float(tcl(script + "puts [log_value $text g000_ta]")) == pytest.approx(2.082726e-08)
    assert float(tcl(script + "puts [log_value $text g000_ivco]")) == pytest.approx(-3.48542e-04)
    assert float(tcl(script + "puts [log_value $text g000_points]")) == pytest.approx(1395)


@pytest.mark.parametrize("name", ["g001_tb", "g002_ta", "g003_ta", "g009_ta"])
def test_missing_or_garbled_log_value_fails(name):
    text = (CASES / "tuning_log.txt").read_text()
    with pytest.raises(RuntimeError):
        tcl(f"set text {{{text}}}\nlog_value $text {name}")


def test_log_failures_catch_failed_measures_only():
    text = (CASES / "tuning_log.txt").read_text()
    found = tcl(f"set text {{{text}}}\nputs [join [log_failures $text] \\n]").splitlines()
    assert len(found) == 2
    assert all("g001_tb" in line for line in found)
    assert tcl(f"set text {{{text}}}\nputs [llength [log_failures $text g001_tb]]") == "0"
