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


@pytest.mark.parametrize("settled, expected", [(700e6, 0.95), (700.5e6, 0.948), (699e6, 0.954)])
def test_lock_control_moves_towards_the_target(settled, expected):
    done = tcl(f"puts [loop_calibration::lock_control 0.95 {settled} 250e6 700e6]")
    assert done.returncode == 0, done.stderr
    assert float(done.stdout) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("kvco", ["0", "-250e6", "nan_text"])
def test_lock_control_refuses_a_ring_that_does_not_rise(kvco):
    done = tcl(f"loop_calibration::lock_control 0.95 700.5e6 {kvco} 700e6")
    assert done.returncode != 0


@pytest.mark.parametrize("settled", ["710e6", "690e6"])
def test_lock_control_refuses_a_ring_far_from_the_target(settled):
    done = tcl(f"loop_calibration::lock_control 0.95 {settled} 250e6 700e6")
    assert done.returncode != 0
    assert "more than 1%" in done.stderr


CENTRES = {5: 560e6, 6: 630e6, 7: 684e6, 8: 750e6, 9: 812e6}


def nearest(centres, target):
    pairs = " ".join(f"{band} {frequency!r}" for band, frequency in centres.items())
    done = tcl(f"puts [loop_calibration::nearest_measured [dict create {pairs}] {target}]")
    assert done.returncode == 0, done.stderr
    words = done.stdout.replace("{}", "").split()
    return int(words[0]), [int(word) for word in words[1:]]


@pytest.mark.parametrize("bands, target, expected", [
    ((6, 7, 8), 700e6, (7, [])),
    ((6, 7, 8), 730e6, (8, [])),
    ((5, 6, 7), 700e6, (7, [8])),
    ((8, 9), 700e6, (8, [7])),
    ((9, 8), 700e6, (8, [7])),
    ((7, 6, 5), 740e6, (7, [8])),
])
def test_nearest_measured_asks_for_the_band_beyond(bands, target, expected):
    assert nearest({band: CENTRES[band] for band in bands}, target) == expected


def test_nearest_measured_stops_at_the_end_bands():
    assert nearest({14: 1100e6, 15: 1150e6}, 1300e6) == (15, [])
    assert nearest({0: 220e6, 1: 260e6}, 150e6) == (0, [])


def test_nearest_measured_fails_without_centres():
    done = tcl("loop_calibration::nearest_measured {} 700e6")
    assert done.returncode != 0


# the transistor decks

def transistor_deck(directory, kind, cycles):
    script = (f"source {BENCHES / 'loop' / 'runs.tcl'}\n"
              "proc loop_decks::standard_cells {} { return cells.spice }\n"
              f"set run [loop_runs::transistor_deck {directory} transistor_{kind} header.spice netlist.spice 1.8 "
              f"[dict create band 7 lock_vctrl 0.912] 50e6 14 4 {kind} {cycles}]\n"
              "puts [dict get $run step_time]\nputs [dict get $run stop]")
    done = tcl(script)
    assert done.returncode == 0, done.stderr
    step, stop = (float(word) for word in done.stdout.split())
    return step, stop, (directory / f"transistor_{kind}.cir").read_text().splitlines()


def test_supply_deck_steps_the_tile_supply_alone(tmp_path):
    step, stop, lines = transistor_deck(tmp_path, "supply", 9)

    # entry at 10 ns, 15 cycles of standby, 16 wake cycles, four lock compares after the release, the drop
    # half a cycle before the fifth, ten compares after it and the last one's count window
    assert step == pytest.approx(720e-9, abs=1e-15)
    assert stop == pytest.approx(921e-9, abs=1e-15)
    supply = [line.split() for line in lines if line.startswith("vvdd ")]
    assert len(supply) == 1
    points = supply[0][3:]
    assert (points[0], points[1], points[3], points[5]) == ("pwl(0", "{vdd}", "{vdd}", "{0.95*vdd})")
    assert (float(points[2]), float(points[4])) == pytest.approx((step, step + 2e-9), abs=1e-15)
    assert "vref_supply ref_supply 0 {vdd}" in lines
    assert not [line for line in lines if line.startswith("vhold_")]
    held = [line for line in lines if line.startswith("bhold_")]
    assert len(held) == 16
    assert all(line.endswith("_shape)") and "v=v(vdd)*v(" in line for line in held)


def test_phase_deck_keeps_a_steady_supply(tmp_path):
    _, _, lines = transistor_deck(tmp_path, "phase", 12)

    assert "vvdd vdd 0 {vdd}" in lines
    assert not [line for line in lines if line.startswith("bhold_") or line.startswith("vshape_")]
    assert len([line for line in lines if line.startswith("vhold_")]) == 16


def test_transistor_deck_refuses_an_unknown_step(tmp_path):
    done = tcl(f"source {BENCHES / 'loop' / 'runs.tcl'}\n"
               f"loop_runs::transistor_deck {tmp_path} t header netlist 1.8 [dict create band 7 lock_vctrl 0.9] "
               "50e6 14 4 ramp 9")
    assert done.returncode != 0
    assert "no step of kind ramp" in done.stderr


def source_points(lines, output):
    found = [line for line in lines if line.startswith(f"vhold_{output} ")]
    assert len(found) == 1
    words = found[0].split(" ", 3)[3]
    if not words.startswith("pwl("):
        return [(0.0, words)]
    values = words[4:-1].split()
    return [(float(values[k]), values[k + 1]) for k in range(0, len(values), 2)]


def edges(points):
    return [(round(time * 1e9, 3), level) for (time, level), (_, before) in zip(points[1:], points) if level != before]


def test_transistor_deck_enters_standby_and_wakes_as_the_logic_does(tmp_path):
    _, _, lines = transistor_deck(tmp_path, "phase", 12)
    points = {output: source_points(lines, output) for output in
              ("run", "divider_reset_b", "pump_enable", "pfd_enable", "lock", "preset")}

    # the pump's enable and lock fall on the falling edge at the start, run and the divider on the next
    # rising edge; run rises after 15 cycles, the divider 16 cycles later, the pfd and pump half a cycle after
    assert points["run"][0][1] == "{vdd}" and points["divider_reset_b"][0][1] == "{vdd}"
    assert points["pump_enable"][0][1] == "{vdd}" and points["pfd_enable"][0][1] == "0"
    assert edges(points["pump_enable"]) == [(0.4, "0"), (640.4, "{vdd}")]
    assert edges(points["lock"]) == [(0.4, "0")]
    assert edges(points["run"]) == [(10.4, "0"), (310.4, "{vdd}")]
    assert edges(points["divider_reset_b"]) == [(10.4, "0"), (630.4, "{vdd}")]
    assert edges(points["pfd_enable"]) == [(640.4, "{vdd}")]
    assert points["preset"] == [(0.0, "0")]

    # no initial condition stands in for the standby state, only the filter in lock and the ring's start
    ic = [line for line in lines if line.startswith(".ic")]
    assert ic == [".ic v(xpll.vctrl)=0.912000 v(xpll.c1top)=0.912000 v(xpll.xvco.n1)=0"]
    assert not [line for line in lines if "uic" in line.split()]


def test_wake_cycles_are_read_from_the_logic():
    done = tcl(f"source {BENCHES / 'loop' / 'runs.tcl'}\nputs [loop_runs::wake_cycles]")
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["16"]


@pytest.mark.parametrize("text", ["    parameter int WAKE_CYCLES = ,\n", "    parameter int RING_START_CYCLES = 4,\n", ""])
def test_wake_cycles_fail_without_the_parameter(tmp_path, text):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "pll_control.sv").write_text(text)
    done = tcl(f"source {BENCHES / 'loop' / 'runs.tcl'}\nset loop_runs::root {tmp_path}\nputs [loop_runs::wake_cycles]")
    assert done.returncode != 0
    assert "no WAKE_CYCLES" in done.stderr


LEVELS = ("dict create band3 0 band2 1 band1 1 band0 1 n3 1 n2 1 n1 1 n0 0 run 1 bias_enable 1 pfd_enable 1 "
          "pump_enable 1 preset 0 divider_reset_b 1 lock 0 status_error 0")


def test_held_levels_toggle_at_each_edge():
    done = tcl(f"puts [loop_decks::held_levels [{LEVELS}] [dict create run {{1e-8 3e-7}} lock 2e-9 pfd_enable 5e-7]]")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()

    # two edges end where they began, one ends opposite; an output without edges is held
    assert "vhold_run run_raw 0 pwl(0 {vdd} 1e-08 {vdd} 1.01e-08 0 3e-07 0 3.001e-07 {vdd})" in lines
    assert "vhold_lock lock_raw 0 pwl(0 {vdd} 2e-09 {vdd} 2.1e-09 0)" in lines
    assert "vhold_pfd_enable pfd_enable_raw 0 pwl(0 0 5e-07 0 5.001e-07 {vdd})" in lines
    assert "vhold_band3 band3_raw 0 0" in lines
    assert "vhold_n3 n3_raw 0 {vdd}" in lines


@pytest.mark.parametrize("times", ["{3e-7 1e-8}", "{1e-8 1.005e-8}", "{0 1e-8}", "{-1e-9}"])
def test_held_levels_refuse_edges_out_of_order(times):
    done = tcl(f"puts [loop_decks::held_levels [{LEVELS}] [dict create run {times}]]")
    assert done.returncode != 0
    assert "not in order" in done.stderr
