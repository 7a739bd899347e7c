import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.agreement import START_GUARD, ring_change_pct, supply_step_figures
from model.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
FREF = 50e6
PERIOD = 1 / FREF
N = 14
RING = N * FREF
EDGE = 2e-9
REFERENCE = 5e-9 + PERIOD * np.arange(20)
RELEASE = float(REFERENCE[3] + PERIOD / 2)
STEP = float(REFERENCE[8] + PERIOD / 2)
END = float(REFERENCE[18] + PERIOD / 2 + 1e-9)


def ramp(t, at, edge=EDGE):
    return np.clip((t - at) / edge, 0.0, 1.0)


class Run:
    """A loop whose ring moves by ring_step across the supply step, with wander steps of the ring at the
    middle of earlier cycles, and vctrl moving by vctrl_move from the step to the end."""

    def __init__(self, ring_step, wander=(), vctrl_move=0.03, drop=0.05, end=END, resolution=1e-12, kick=0.0):
        self.t = np.arange(0.0, end, resolution)
        relative = ring_step * ramp(self.t, STEP)
        for at, change in wander:
            relative += change * ramp(self.t, at)
        rate = RING * (1 + relative)
        cycles = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(self.t))])
        self.cycles = cycles - np.interp(REFERENCE[0], self.t, cycles)
        self.clk = np.interp(np.arange(np.ceil(self.cycles[0]), self.cycles[-1]), self.cycles, self.t)
        counts = np.arange(np.ceil(self.cycles[0] / N), self.cycles[-1] / N) * N
        self.fb = np.interp(counts, self.cycles, self.t)
        self.vctrl = 0.9 + vctrl_move * np.clip((self.t - STEP) / (end - STEP), 0.0, 1.0)

        # each compare's pump pulse lifts vctrl by kick, which shares out into C1 before the next compare
        since = (self.t - REFERENCE[0]) % PERIOD
        self.vctrl += kick * np.exp(-since / (PERIOD / 8)) * (self.t > RELEASE)
        self.rail = 1.8 * (1 - drop * ramp(self.t, STEP))
        self.ref = REFERENCE[REFERENCE < end]

    def figures(self, cycles=10, release=RELEASE):
        return supply_step_figures(self.t, self.ref, self.fb, self.clk, self.vctrl, STEP, EDGE, release, cycles)

    def write(self, path, sample=10e-12, columns=("v(clk_out)", "v(ref_clk)", "v(fb)", "v(xpll.vctrl)", "v(vdd)")):
        t = np.arange(0.0, self.t[-1], sample)
        cycles = np.interp(t, self.t, self.cycles)
        rail = np.interp(t, self.t, self.rail)

        # each tile signal crosses half its own supply at a whole count of its cycles
        def tile(phase):
            return np.clip(rail * (0.5 + 0.75 * np.sin(2 * np.pi * phase)), 0.0, rail)

        reference = np.clip(0.9 + 1.35 * np.sin(2 * np.pi * (t - REFERENCE[0]) / PERIOD), 0.0, 1.8)
        values = {"v(clk_out)": tile(cycles), "v(ref_clk)": reference, "v(fb)": tile(cycles / N),
                  "v(xpll.vctrl)": np.interp(t, self.t, self.vctrl), "v(vdd)": rail}
        data = np.column_stack([t] + [values[name] for name in columns])
        np.savetxt(path, data, fmt="%.12e", header=" ".join(("time",) + tuple(columns)), comments="")
        return path


def lost_cycles(ring_step, compare):
    """Ring cycles lost by the k-th compare after the step, at constant vctrl."""
    return -ring_step * RING * ((PERIOD - EDGE) / 2 + (compare - 1) * PERIOD)


# ring step and phase errors

@pytest.mark.parametrize("ring_step", [-0.02, 0.02])
def test_ring_step_and_phase_errors_known_answer(ring_step):
    figures = Run(ring_step).figures()

    # a ring 2% slow loses 0.126 cycles in the half cycle to the first compare, so fb lags 183.7 ps there
    late = [lost_cycles(ring_step, k) / (RING * (1 + ring_step)) for k in (1, 10)]
    assert figures["supply_ring_step_pct"] == pytest.approx(100 * ring_step, abs=1e-3)
    assert figures["supply_first_phase_error_ps"] == pytest.approx(late[0] * 1e12, abs=0.1)
    assert figures["supply_tenth_phase_error_ps"] == pytest.approx(late[1] * 1e12, abs=0.1)
    assert figures["supply_count_right"] == 1
    assert figures["supply_sign_resolved"] == 1
    assert figures["supply_ring_resolution_pct"] == pytest.approx(0.0, abs=1e-4)


def test_first_phase_error_of_a_slower_ring():
    assert Run(-0.02).figures()["supply_first_phase_error_ps"] == pytest.approx(183.67, abs=0.05)


def test_ring_change_reads_across_the_supply_edge_only():
    run = Run(-0.02, wander=[(STEP - 3 * PERIOD, 0.004)])

    assert ring_change_pct(run.clk, STEP, EDGE, PERIOD) == pytest.approx(-2 / 1.004, rel=1e-4)
    assert ring_change_pct(run.clk, STEP - 3 * PERIOD, EDGE, PERIOD) == pytest.approx(0.4, rel=1e-4)
    assert ring_change_pct(run.clk, STEP - PERIOD, EDGE, PERIOD) == pytest.approx(0.0, abs=1e-5)


def test_ring_change_needs_room_before_the_compare():
    with pytest.raises(MeasurementError):
        ring_change_pct(Run(-0.02).clk, STEP, 8e-9, PERIOD)


# correction

@pytest.mark.parametrize("ring_step, vctrl_move, right", [
    (-0.02, 0.03, 1), (-0.02, -0.03, 0), (0.02, -0.03, 1), (0.02, 0.03, 0),
])
def test_correction_opposes_the_drift(ring_step, vctrl_move, right):
    run = Run(ring_step, vctrl_move=vctrl_move)
    figures = run.figures()

    first, last = (min(compare, run.fb[np.argmin(np.abs(run.fb - compare))]) - START_GUARD
                   for compare in (REFERENCE[9], REFERENCE[18]))
    assert figures["supply_correction_right"] == right
    assert figures["supply_vctrl_move_mv"] == pytest.approx(1e3 * vctrl_move * (last - first) / (END - STEP), rel=1e-6)


def test_vctrl_is_read_at_one_phase_of_the_cycle():
    # a 10 mV pulse at each compare that has shared out by the next must not read as a movement
    figures = Run(-0.02, vctrl_move=0.0, kick=0.01).figures()
    assert figures["supply_vctrl_move_mv"] == pytest.approx(0.0, abs=1e-3)


def test_unresolved_step_reads_neither_right_nor_wrong():
    figures = Run(2e-5, wander=[(STEP - 2 * PERIOD, 1e-4)], vctrl_move=-0.001).figures()

    assert figures["supply_sign_resolved"] == 0
    assert figures["supply_correction_right"] == -1
    assert figures["supply_ring_resolution_pct"] == pytest.approx(0.01, rel=1e-3)


@pytest.mark.parametrize("order", [(0.003, 0.001), (0.001, 0.003)])
def test_resolution_is_the_largest_change_before_the_step(order):
    wander = [(STEP - 3 * PERIOD, order[0]), (STEP - PERIOD, order[1])]
    unresolved = Run(0.002, wander=wander, vctrl_move=-0.01).figures()
    resolved = Run(0.005, wander=wander, vctrl_move=-0.01).figures()

    assert unresolved["supply_ring_resolution_pct"] == pytest.approx(0.3, rel=2e-3)
    assert unresolved["supply_sign_resolved"] == 0
    assert unresolved["supply_correction_right"] == -1
    assert resolved["supply_sign_resolved"] == 1
    assert resolved["supply_correction_right"] == 1


# count

@pytest.mark.parametrize("ring_step", [-0.1, 0.1])
def test_count_fails_once_fb_slips_a_reference_cycle(ring_step):
    # 10% off moves fb by 1.4 ring cycles each reference cycle, past half a cycle by the fifth compare, so
    # one compare's window holds no fb edge (slower) or two (faster)
    assert Run(ring_step / 5).figures()["supply_count_right"] == 1
    assert Run(ring_step).figures()["supply_count_right"] == 0


# refused input

def test_refuses_too_few_compares_after_the_step():
    with pytest.raises(MeasurementError):
        Run(-0.02, end=REFERENCE[15]).figures()


def test_refuses_a_run_that_ends_inside_the_last_count_window():
    # fb lags 4 ns at the tenth compare of a ring 2% slow, so a run that stops 5 ns after it still holds
    # that edge, and must be refused all the same
    with pytest.raises(MeasurementError):
        Run(-0.02, end=REFERENCE[18] + PERIOD / 4).figures()


def test_refuses_a_step_without_lock_cycles_before_it():
    with pytest.raises(MeasurementError):
        Run(-0.02).figures(release=STEP - PERIOD / 4)


def run_cli(path, *extra):
    return subprocess.run([sys.executable, "-m", "model.agreement", "supply", str(path), "--vdd", "1.8",
                           "--release", repr(RELEASE), "--step-time", repr(STEP), "--step-edge", repr(EDGE), *extra],
                          cwd=ROOT, capture_output=True, text=True)


def printed(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_cli_reads_a_written_run(tmp_path):
    result = run_cli(Run(-0.02, resolution=2e-12).write(tmp_path / "run.txt"))
    assert result.returncode == 0, result.stderr
    figures = printed(result)

    assert figures["supply_ring_step_pct"] == pytest.approx(-2.0, abs=2e-3)
    assert figures["supply_first_phase_error_ps"] == pytest.approx(183.67, abs=0.5)
    assert figures["supply_correction_right"] == 1
    assert figures["supply_count_right"] == 1
    assert figures["supply_drop_pct"] == pytest.approx(-5.0, abs=0.05)


def test_cli_fails_without_a_supply_step(tmp_path):
    result = run_cli(Run(-0.02, drop=0.0, resolution=2e-12).write(tmp_path / "run.txt"))
    assert result.returncode == 1
    assert "no step" in result.stderr


def test_cli_fails_without_the_supply_column(tmp_path):
    path = Run(-0.02, resolution=2e-12).write(tmp_path / "run.txt",
                                              columns=("v(clk_out)", "v(ref_clk)", "v(fb)", "v(xpll.vctrl)"))
    result = run_cli(path)
    assert result.returncode == 1
    assert "no column v(vdd)" in result.stderr


def test_cli_fails_on_missing_or_garbled_file(tmp_path):
    assert "no such file" in run_cli(tmp_path / "none.txt").stderr

    path = Run(-0.02, resolution=2e-12).write(tmp_path / "run.txt")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run_cli(path).returncode == 1


def test_cli_fails_with_the_step_outside_the_run(tmp_path):
    path = Run(-0.02, resolution=2e-12).write(tmp_path / "run.txt")
    result = subprocess.run([sys.executable, "-m", "model.agreement", "supply", str(path), "--vdd", "1.8",
                             "--release", repr(RELEASE), "--step-time", "1e-6", "--step-edge", repr(EDGE)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
