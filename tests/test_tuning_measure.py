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


def test_supply_step_known_answer_and_sign():
    assert float(tcl("puts [supply_step_pct 700e6 690e6]")) == pytest.approx(-1.428571, rel=1e-5)
    assert float(tcl("puts [supply_step_pct 690e6 700e6]")) == pytest.approx(1.449275, rel=1e-5)
    with pytest.raises(RuntimeError):
        tcl("supply_step_pct 700e6 0")
    with pytest.raises(RuntimeError):
        tcl("supply_step_pct -1 700e6")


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


def test_slopes_and_spread_known_answer():
    slopes = tcl("puts [segment_slopes {0.45 0.85 1.25} {600e6 700e6 780e6}]").split()
    assert [float(value) for value in slopes] == pytest.approx([250e6, 200e6])
    assert float(tcl("puts [spread_pct {250e6 200e6 150e6} 200e6]")) == pytest.approx(25.0)
    assert float(tcl("puts [spread_pct {150e6 200e6 260e6} 200e6]")) == pytest.approx(30.0)
    with pytest.raises(RuntimeError):
        tcl("segment_slopes {0.85 0.45} {700e6 600e6}")
    with pytest.raises(RuntimeError):
        tcl("spread_pct {} 200e6")


def test_window_margin_known_answer_and_sign():
    assert float(tcl("puts [window_margin_pct 600e6 800e6 700e6]")) == pytest.approx(100.0 / 7)
    assert float(tcl("puts [window_margin_pct 650e6 714e6 700e6]")) == pytest.approx(2.0)
    assert float(tcl("puts [window_margin_pct 714e6 800e6 700e6]")) == pytest.approx(-2.0)
    assert float(tcl("puts [window_margin_pct 600e6 686e6 700e6]")) == pytest.approx(-2.0)
    with pytest.raises(RuntimeError):
        tcl("window_margin_pct 800e6 600e6 700e6")


def test_centre_drift_sign_and_size():
    assert float(tcl("puts [centre_drift_pct 660e6 740e6]")) == pytest.approx(5.714, rel=1e-3)
    assert float(tcl("puts [centre_drift_pct 740e6 660e6]")) == pytest.approx(-5.714, rel=1e-3)
    with pytest.raises(RuntimeError):
        tcl("centre_drift_pct 0 700e6")


def test_search_keeps_the_nearer_band_and_both_when_counts_tie():
    assert tcl("puts [search_candidates {8 650e6 9 712e6} 700e6]") == "9"
    assert tcl("puts [search_candidates {9 712e6 8 650e6} 700e6]") == "9"
    assert tcl("puts [search_candidates {8 690e6 9 760e6} 700e6]") == "8"
    # 50 and 45 MHz away differ by less than one count in 64 of 700 MHz
    assert tcl("puts [search_candidates {8 650e6 9 745e6} 700e6]") == "9 8"
    assert tcl("puts [search_candidates {14 900e6 15 950e6} 1000e6]") == "15"


def test_search_fails_where_the_target_is_not_bracketed():
    with pytest.raises(RuntimeError):
        tcl("search_candidates {8 720e6 9 780e6} 700e6")
    with pytest.raises(RuntimeError):
        tcl("search_candidates {7 600e6 9 780e6} 700e6")
    with pytest.raises(RuntimeError):
        tcl("search_candidates {} 700e6")


OSCILLATOR = ROOT / "benches" / "tuning" / "oscillator.tcl"


def spread(items, count):
    """Decks that spread puts the runs in, as lists of tags."""
    script = (f"source {{{OSCILLATOR}}}\nset runs [dict create]\n"
              f"foreach deck [spread grid {{{items}}} {count}] {{\n"
              "    puts [lindex $deck 0]:[join [split [lindex $deck 1] \\n] +]\n}")
    decks = []
    for line in tcl(script).splitlines():
        name, control = line.split(":", 1)
        decks.append((name, control.split("+")))
    return decks


def test_spread_balances_and_keeps_the_order_inside_a_deck():
    decks = spread("{a a 900} {b b 100} {c c 500} {d d 450}", 2)
    assert decks == [("grid_1", ["a", "b"]), ("grid_2", ["c", "d"])]


def test_spread_never_makes_empty_decks():
    assert spread("{a a 1} {b b 2}", 4) == [("grid_1", ["b"]), ("grid_2", ["a"])]
    assert spread("{a a 1}", 0) == [("grid_1", ["a"])]


def test_spread_reads_the_steps_of_a_known_run():
    script = (f"source {{{OSCILLATOR}}}\n"
              "set runs [dict create long {steps 2000} short {steps 10}]\n"
              "foreach deck [spread grid {{short short} {long long} {other other 1500}} 2] {\n"
              "    puts [join [split [lindex $deck 1] \\n] +]\n}")
    assert tcl(script).splitlines() == ["long", "short+other"]


def test_spread_fails_on_a_run_without_steps():
    with pytest.raises(RuntimeError):
        tcl(f"source {{{OSCILLATOR}}}\nset runs [dict create]\nspread grid {{{{a a}}}} 2")


def run_length(arguments):
    """Step and stop of one oscillator run, from the tran line of point."""
    script = (f"source {{{OSCILLATOR}}}\nset vdd 1.8\nset settle 15e-9\nset cycles 3\nset steps_per_cycle 50\n"
              f"set margin 1.15\nset runs [dict create]\nputs [point g000 0 0.45 1 {arguments}]")
    tran = [line.split() for line in tcl(script).splitlines() if line.startswith("tran ")]
    assert len(tran) == 1
    return float(tran[0][1]), float(tran[0][2])


@pytest.mark.parametrize("arguments, stop", [
    ("500e6", 15e-9 + 5 * 1.15 / 500e6),
    ("500e6 0 {} 1.0", 15e-9 + 4 * 1.15 / 500e6),
    ("500e6 0 250e6 1.0", 15e-9 + 4 * 1.15 / 250e6),
    ("500e6 2 {} 1.0", 15e-9 + 6 * 1.15 / 500e6),
])
def test_point_runs_the_counted_extra_and_spare_cycles(arguments, stop):
    step, found = run_length(arguments)
    assert step == pytest.approx(1 / (500e6 * 1.15 * 50), rel=1e-9)
    assert found == pytest.approx(stop, rel=1e-9)


def test_point_fails_on_a_garbled_spare():
    with pytest.raises(RuntimeError):
        run_length("500e6 0 {} many")


def wire_loads(text):
    return tcl(f"puts [ring_wire_loads {{{text}}}]")


def test_ring_wire_loads_known_answer():
    text = (CASES / "ring_wire_loads.spice").read_text()
    assert wire_loads(text) == "{cr1 25f} {cr2 25f} {cr3 30f} {cr4 25f} {cr5 25f}"


def test_ring_wire_loads_ignore_the_other_subcircuits():
    text = (CASES / "ring_wire_loads.spice").read_text()
    without = text.replace("CR3 n3 vss 30f m=1\n", "")
    with pytest.raises(RuntimeError, match="n3"):
        wire_loads(without)


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".subckt vco", ".subckt ring"),
    lambda text: text.replace("CR4 n4 vss 25f m=1\n", "CR4 n4 vss 25f m=1\nCR6 n4 vss 25f m=1\n"),
    lambda text: "",
])
def test_ring_wire_loads_fail_on_a_missing_or_doubled_load(change):
    text = change((CASES / "ring_wire_loads.spice").read_text())
    with pytest.raises(RuntimeError):
        wire_loads(text)


def test_wire_load_ratio_known_answer():
    # band 11 at vmid, ss, -40 C, 1.71 V, schematic: 683.27 MHz loaded, 945.24 MHz bare
    assert float(tcl("puts [wire_load_ratio 683.27e6 945.24e6]")) == pytest.approx(0.72285, rel=1e-4)
    assert float(tcl("puts [wire_load_ratio 500e6 1000e6]")) == pytest.approx(0.5)


@pytest.mark.parametrize("frequencies", [
    "945.24e6 683.27e6",
    "683.27e6 {}",
    "683.27e6 9.4.5e8",
    "0 945.24e6",
])
def test_wire_load_ratio_refuses_swapped_and_garbled_frequencies(frequencies):
    with pytest.raises(RuntimeError):
        tcl(f"wire_load_ratio {frequencies}")


def test_range_target_ratio_known_answer():
    # 1095 MHz is the target at w = 0.73
    assert float(tcl("puts [range_target_ratio 1095e6 0.73]")) == pytest.approx(1.0)
    assert float(tcl("puts [range_target_ratio 1143e6 0.643]")) == pytest.approx(1.18507, rel=1e-4)
    assert float(tcl("puts [range_target_ratio 900e6 0.6 750e6]")) == pytest.approx(2.0)


def test_range_target_ratio_refuses_a_ratio_out_of_range_or_garbled():
    for arguments in ("1095e6 0", "1095e6 1.37", "-1095e6 0.73", "1095e6 nan", "{} 0.73"):
        with pytest.raises(RuntimeError):
            tcl(f"range_target_ratio {arguments}")
