import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.divider_measure import (change_ok, change_slice, counts_right, cycle_counts, restart_latency,
                                   sequence_figures)
from model.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
PERIOD = 1.0 / 700e6
STEP = 5e-12
DELAY = 0.4e-9


def square(t, rising_edges, high_time, edge=30e-12):
    v = np.zeros_like(t)
    for start in rising_edges:
        rise = np.clip((t - start) / edge + 0.5, 0, 1)
        fall = np.clip((t - start - high_time) / edge + 0.5, 0, 1)
        v = np.maximum(v, rise - fall)
    return VDD * v


def divider_waves(moduli, release=5.3e-9, cycles_before=4):
    clock_edges = np.arange(1, 200) * PERIOD
    clock_edges = clock_edges[clock_edges < release + (sum(moduli) + 2) * PERIOD]
    start = clock_edges[clock_edges > release][0]
    fb_edges, position = [], start
    for n in moduli:
        position += n * PERIOD
        fb_edges.append(position + DELAY)
    t = np.arange(0, clock_edges[-1] + PERIOD, STEP)
    clock = square(t, clock_edges, PERIOD / 2)
    fb = square(t, fb_edges, 2 * PERIOD)
    reset = square(t, [release], 1.0)
    return t, clock, fb, reset, clock_edges, np.array(fb_edges), start


def write_table(path, t, columns):
    names = ["time"] + list(columns)
    data = np.column_stack([t] + [columns[name] for name in columns])
    np.savetxt(path, data, fmt="%.12e", header=" ".join(names), comments="")
    return path


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "model.divider_measure", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    return dict(line.split(" = ") for line in done.stdout.splitlines())


def test_counts_known_answer():
    clock_edges = np.arange(100) * PERIOD
    fb_edges = clock_edges[3::14] + DELAY
    assert cycle_counts(clock_edges, fb_edges) == [14] * 6
    assert counts_right(cycle_counts(clock_edges, fb_edges), 14)
    assert not counts_right(cycle_counts(clock_edges, fb_edges), 7)
    assert not counts_right(cycle_counts(clock_edges, clock_edges[3::7] + DELAY), 14)


def test_counts_one_short_cycle_fails():
    clock_edges = np.arange(100) * PERIOD
    fb_edges = np.concatenate([clock_edges[3:40:12], clock_edges[50::12]]) + DELAY
    counts = cycle_counts(clock_edges, fb_edges)
    assert counts == [12, 12, 12, 11, 12, 12, 12, 12]
    assert not counts_right(counts, 12)


def test_counts_need_three_cycles():
    with pytest.raises(MeasurementError):
        counts_right([14, 14], 14)


def test_latency_known_answer():
    t, clock, fb, reset, clock_edges, fb_edges, start = divider_waves([14, 14])
    assert restart_latency(clock_edges, fb_edges, 5.3e-9, 14) == pytest.approx(DELAY, abs=1e-12)


def test_latency_from_waves_and_not_from_the_falling_edge(tmp_path):
    t, clock, fb, reset, *_ = divider_waves([14, 14])
    path = write_table(tmp_path / "restart.txt", t, {"v(clk)": clock, "v(fb)": fb, "v(reset_b)": reset})
    found = figures(command("latency", path, "--vdd", VDD, "--n", 14, "--clock", "v(clk)", "--fb", "v(fb)",
                            "--reset", "v(reset_b)"))
    assert float(found["restart_latency_ns"]) == pytest.approx(DELAY * 1e9, abs=0.01)
    inverted = write_table(tmp_path / "inverted.txt", t, {"v(clk)": clock, "v(fb)": VDD - fb, "v(reset_b)": reset})
    found = figures(command("latency", inverted, "--vdd", VDD, "--n", 14, "--clock", "v(clk)", "--fb", "v(fb)",
                            "--reset", "v(reset_b)"))
    assert abs(float(found["restart_latency_ns"]) - DELAY * 1e9) > 1.0


def test_latency_with_n_too_large_for_the_run_fails():
    clock_edges = np.arange(10) * PERIOD
    with pytest.raises(MeasurementError):
        restart_latency(clock_edges, clock_edges[5:6], 0.5 * PERIOD, 14)


@pytest.mark.parametrize("counts, expected", [
    ([10, 10, 14, 14, 14], True),
    ([10, 14], True),
    ([14, 14, 10, 10], False),
    ([10, 10, 12, 14, 14], False),
    ([10, 14, 10, 14], False),
    ([10, 10, 10], False),
    ([14, 14, 14], False),
])
def test_change_in_both_orders(counts, expected):
    assert change_ok(counts, 10, 14) is expected


def test_change_down_known_answer():
    assert change_ok([14, 14, 7, 7, 7], 14, 7)
    assert not change_ok([14, 14, 7, 7, 7], 7, 14)


def test_counts_command_on_two_dividers(tmp_path):
    t, clock, fb14, *_ = divider_waves([14, 14, 14, 14])
    _, _, fb7, *_ = divider_waves([7] * 9)
    length = min(len(fb14), len(fb7))
    path = write_table(tmp_path / "counts.txt", t[:length],
                       {"v(clk)": clock[:length], "v(fb_14)": fb14[:length], "v(fb_7)": fb7[:length]})
    found = figures(command("counts", path, "--vdd", VDD, "--divider", "14:v(clk):v(fb_14)",
                            "--divider", "7:v(clk):v(fb_7)"))
    assert found["counts_right_14"] == "1" and found["counts_right_7"] == "1"
    swapped = figures(command("counts", path, "--vdd", VDD, "--divider", "7:v(clk):v(fb_14)",
                              "--divider", "14:v(clk):v(fb_7)"))
    assert swapped["counts_right_14"] == "0" and swapped["counts_right_7"] == "0"


@pytest.mark.parametrize("arguments", [
    ["counts", "missing.txt", "--vdd", VDD, "--divider", "14:v(clk):v(fb)"],
    ["counts", CASES / "divider_garbled.txt", "--vdd", VDD, "--divider", "14:v(clk):v(fb)"],
    ["counts", CASES / "supply_wrdata.txt", "--vdd", VDD, "--divider", "14:v(clk):v(fb)"],
    ["counts", CASES / "supply_wrdata.txt", "--vdd", VDD, "--divider", "14-v(clk)"],
    ["power", CASES / "supply_wrdata.txt", "--vdd", VDD, "--supply", "i(vmissing)", "--start", 0, "--stop", 5e-9],
])
def test_missing_or_garbled_input_fails(arguments):
    assert command(*arguments).returncode != 0


def test_power_known_answer():
    found = figures(command("power", CASES / "supply_wrdata.txt", "--vdd", VDD, "--supply", "i(vvdd)",
                            "--start", 1e-9, "--stop", 9e-9))
    assert float(found["power_mw"]) == pytest.approx(1.8 * 1.8, rel=1e-3)


def test_sequence_known_answer():
    expected = [14, 14, 7, 7, 8, 8]
    found = sequence_figures([14, 14, 7, 7, 8, 8, 8], expected)
    assert found["sequence_right"] == 1 and found["first_wrong_cycle"] == -1
    assert found["counts_right_7"] == 1 and found["counts_right_14"] == 1


def test_sequence_names_the_wrong_modulus():
    found = sequence_figures([14, 14, 7, 7, 16, 8], [14, 14, 7, 7, 8, 8])
    assert found["sequence_right"] == 0 and found["first_wrong_cycle"] == 4
    assert found["counts_right_8"] == 0 and found["counts_right_7"] == 1


def test_sequence_with_dropped_cycles_counts_wrong():
    found = sequence_figures([14, 14], [14, 14, 7])
    assert found["sequence_right"] == 0 and found["counts_right_7"] == 0 and found["first_wrong_cycle"] == 2
    with pytest.raises(MeasurementError):
        sequence_figures([14, 14], [])


def test_change_slice_in_both_orders():
    expected = [14, 14, 7, 7, 10, 10, 14, 14]
    counts = [14, 14, 7, 7, 10, 10, 14, 14]
    assert change_slice(counts, expected, 10, 14) == [10, 10, 14, 14]
    assert change_slice(counts, expected, 14, 7) == [14, 14, 7, 7]
    with pytest.raises(MeasurementError):
        change_slice(counts, expected, 7, 14)


def test_sequence_command_judges_changes(tmp_path):
    plan = [14, 14, 10, 10, 14, 14, 7, 7]
    t, clock, fb, reset, *_ = divider_waves(plan)
    path = write_table(tmp_path / "plan.txt", t, {"v(clk)": clock, "v(fb)": fb})
    common = ["sequence", path, "--vdd", VDD, "--clock", "v(clk)", "--fb", "v(fb)", "--after", 5.3e-9,
              "--change", "10:14", "--change", "14:7"]
    found = figures(command(*common, "--expect", "14,10,10,14,14,7,7"))
    assert found["sequence_right"] == "1" and found["n_change_ok"] == "1"
    found = figures(command(*common, "--expect", "14,10,14,14,14,7,7"))
    assert found["sequence_right"] == "0" and found["n_change_ok"] == "0"


def test_cycle_power_known_answer():
    found = figures(command("cycle-power", CASES / "supply_wrdata.txt", "--vdd", VDD, "--supply", "i(vvdd)",
                            "--fb", "v(clk)", "--start", 0.5e-9, "--stop", 9.9e-9))
    assert float(found["power_mw"]) == pytest.approx(1.8 * 1.8, rel=1e-3)
    assert command("cycle-power", CASES / "supply_wrdata.txt", "--vdd", VDD, "--supply", "i(vvdd)",
                   "--fb", "v(clk)", "--start", 0.5e-9, "--stop", 1.5e-9).returncode != 0


# crossing runs, read from what signoff sim printed

def crossing_verdict(bench, corner, case, failed=0, ring_max=""):
    script = (f"source {{{ROOT / 'benches' / 'crossings' / 'results.tcl'}}}\n"
              f"set channel [open {{{CASES / case}}}]\nset text [read $channel]\nclose $channel\n"
              f"set result [read_result {bench} {{{corner}}} $text {failed}]\n"
              f"puts [dict get $result figures]\nputs [verdict {bench} $result {{{ring_max}}}]\n")
    done = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True)
    figures, verdict = done.stdout.rstrip("\n").split("\n")
    return figures.split(), verdict


def test_crossing_divider_passes_with_margin():
    figures, verdict = crossing_verdict("divider", "slow", "crossings_divider.txt", ring_max=1700)
    assert figures[figures.index("max_clock_mhz") + 1] == "2250"
    assert verdict == "pass"


def test_crossing_divider_fails_without_margin():
    _, verdict = crossing_verdict("divider", "slow", "crossings_divider.txt", ring_max=1750)
    assert verdict.startswith("FAIL") and "1.3 times" in verdict


def test_crossing_divider_margin_unjudged_without_tuning():
    _, verdict = crossing_verdict("divider", "slow", "crossings_divider.txt")
    assert verdict.startswith("pass (") and "not judged" in verdict


def test_crossing_divider_wrong_change_fails():
    _, verdict = crossing_verdict("divider", "fast", "crossings_divider_missed.txt", ring_max=1000)
    assert verdict.startswith("FAIL") and "n_change_ok" in verdict and "1.3 times" not in verdict


def test_crossing_missed_row_fails():
    figures, verdict = crossing_verdict("tuning", "slow", "crossings_tuning_missed.txt", failed=1)
    assert figures[figures.index("high_mhz") + 1] == "951.7"
    assert verdict.startswith("FAIL") and "band_overlap" in verdict and "tuning_low" not in verdict


@pytest.mark.parametrize("bench, corner, case, words", [
    ("pump", "slow", "crossings_no_bench.txt", "not run: there is no bench pump"),
    ("startup", "slow_passives_low", "crossings_startup_failed.txt", "exited with 1"),
    ("divider", "slow", "crossings_garbled.txt", "no result line"),
    ("startup", "slow", "crossings_divider.txt", "no result line"),
])
def test_crossing_that_cannot_run_fails(bench, corner, case, words):
    _, verdict = crossing_verdict(bench, corner, case, failed=1)
    assert verdict.startswith("FAIL") and words in verdict


def logged_verdict(tmp_path, logs):
    for index, text in enumerate(logs):
        run = tmp_path / "spec" / "tuning" / f"variant_{index}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(text)
    summary = "tuning slow temp=-40.0: low_mhz=185.3, high_mhz=987.2 and 90 more\n"
    script = (f"source {{{ROOT / 'benches' / 'crossings' / 'results.tcl'}}}\n"
              f"set result [read_result tuning slow {{{summary}}} 0]\n"
              f"set result [with_logged_figures $result {{{tmp_path}}} tuning]\n"
              f"puts [verdict tuning $result 1088]\n")
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True).stdout.strip()


def test_logged_figures_fill_a_shortened_result_line(tmp_path):
    assert logged_verdict(tmp_path, ["low_mhz = 185.3\ndivider_counts_with_margin = 1\n"]) == "pass"


def test_logged_figures_keep_a_failing_count(tmp_path):
    assert logged_verdict(tmp_path, ["divider_counts_with_margin = 0\n"]).startswith("FAIL")


def test_logged_figures_need_exactly_one_run(tmp_path):
    assert logged_verdict(tmp_path, ["divider_counts_with_margin = 1\n", "divider_counts_with_margin = 1\n"]).startswith("FAIL")


@pytest.mark.parametrize("case, passes", [
    ("crossings_pump_offset.txt", True),
    ("crossings_pump_offset_high.txt", False),
    ("crossings_pump_offset_unprinted.txt", False),
])
def test_crossing_pump_offset_against_250_ps(case, passes):
    _, verdict = crossing_verdict("pump_offset", "slow", case)
    assert (verdict == "pass") == passes, verdict
