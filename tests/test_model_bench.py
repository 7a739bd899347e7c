import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MEASURE = ROOT / "benches" / "model" / "measure.tcl"
LIMITS = ROOT / "signoff" / "pll.limits.toml"


def tcl(script):
    return subprocess.run(["tclsh", "/dev/stdin"], input=f"source {MEASURE}\n{script}\n", capture_output=True,
                          text=True, cwd=ROOT)


@pytest.mark.parametrize("corner, temperature", [("typical", 27), ("slow", 125), ("fast", -40)])
def test_corner_temperature_reads_the_limits_file(corner, temperature):
    done = tcl(f"puts [model_blocks::corner_temperature {LIMITS} {corner}]")
    assert done.returncode == 0, done.stderr
    assert float(done.stdout) == temperature


def test_corner_temperature_of_a_made_up_table(tmp_path):
    table = tmp_path / "limits.toml"
    table.write_text('[[corner]]\nname = "cold"\ntemp = -40\n\n[[corner]]\nname = "hot"\ntemp = 150\n')
    done = tcl(f"puts [model_blocks::corner_temperature {table} hot]\nputs [model_blocks::corner_temperature {table} cold]")
    assert done.returncode == 0, done.stderr
    assert [float(value) for value in done.stdout.split()] == [150, -40]


@pytest.mark.parametrize("text, corner", [
    ('[[corner]]\nname = "typical"\ntemp = 27\n', "nominal"),
    ('[[corner]]\nname = "typical"\n', "typical"),
    ('[[corner]]\nname = "typical"\ntemp = "warm"\n', "typical"),
    ('[[corner]\nname = "typical"\ntemp = 27\n', "typical"),
    ("", "typical"),
])
def test_corner_temperature_fails_on_missing_or_garbled(tmp_path, text, corner):
    table = tmp_path / "limits.toml"
    table.write_text(text)
    done = tcl(f"model_blocks::corner_temperature {table} {corner}")
    assert done.returncode != 0


def test_corner_temperature_fails_on_a_missing_file(tmp_path):
    done = tcl(f"model_blocks::corner_temperature {tmp_path / 'none.toml'} typical")
    assert done.returncode != 0


def test_restart_run_names_carry_the_band():
    done = tcl("set steps_per_cycle 50\nset margin 1.35\n"
               "lassign [model_blocks::restart_run 7 700e6 0.85 1.8] tag control cost\n"
               "puts $tag\nputs [expr {round($cost)}]\nputs [regexp -all {meas tran r07_} $control]\n"
               "puts [regexp -all -line {^print .*\\mrelease_at\\M} $control]")
    assert done.returncode == 0, done.stderr
    tag, cost, measures, bare = done.stdout.split()
    assert tag == "r07"
    # 301 ns (a standby entry at 1 ns and the wake at 301 ns) and 45.37 periods at 67.5 steps a period
    assert int(cost) == pytest.approx((301e-9 * 700e6 + 45.37) * 67.5, rel=1e-3)
    assert measures == "28"
    assert bare == "0"


STANDBY_LOG = """standby_startup = 2.3e-05
standby_vco = 2.4e-05
standby_pump = 1.4e-05
standby_pfd = 1.0e-09
standby_divider = 1.0e-08
standby_buffer = 2.0e-09
"""


def breakdown(log, total):
    return tcl("set text {" + log + "}\n"
               f"dict for {{block current}} [model_blocks::standby_breakdown $text {total}] {{ puts \"$block $current\" }}")


def test_standby_breakdown_reads_every_block():
    done = breakdown(STANDBY_LOG, 6.1013e-05)
    assert done.returncode == 0, done.stderr
    currents = {line.split()[0]: float(line.split()[1]) for line in done.stdout.splitlines()}
    assert currents == {"startup": 2.3e-05, "vco": 2.4e-05, "pump": 1.4e-05, "pfd": 1.0e-09, "divider": 1.0e-08,
                        "buffer": 2.0e-09}


@pytest.mark.parametrize("log, total", [
    (STANDBY_LOG, 2 * 6.1013e-05),
    (STANDBY_LOG.replace("standby_pump = 1.4e-05\n", ""), 6.1013e-05),
    (STANDBY_LOG.replace("1.4e-05", "garbled"), 6.1013e-05),
    ("", 0.0),
])
def test_standby_breakdown_fails_on_a_wrong_sum_or_a_missing_block(log, total):
    assert breakdown(log, total).returncode != 0


CURVE = "set ::vdd 1.8\nset controls {0.45 0.65 0.85 1.05 1.25}\nset frequencies {500e6 550e6 600e6 640e6 670e6}\n"


@pytest.mark.parametrize("target, control", [(620e6, 0.95), (525e6, 0.55), (480e6, 0.37), (685e6, 1.35)])
def test_control_at_reads_the_band_curve(target, control):
    done = tcl(CURVE + f"puts [model_blocks::control_at $controls $frequencies {target}]")
    assert done.returncode == 0, done.stderr
    assert float(done.stdout) == pytest.approx(control, abs=1e-9)


@pytest.mark.parametrize("frequencies, target", [("{500e6 550e6 540e6 640e6 670e6}", 620e6),
                                                 ("{500e6 550e6 600e6 640e6 670e6}", 2e9)])
def test_control_at_refuses_a_falling_curve_or_a_target_beyond_the_supply(frequencies, target):
    done = tcl(CURVE + f"model_blocks::control_at $controls {frequencies} {target}")
    assert done.returncode != 0


@pytest.mark.parametrize("band, vctrl, target, stop, source", [
    (9, 0.9, 700e6, 170e-9, "vcontrol vctrl 0 pwl(0 0.9 1.1e-07 0.9 1.101e-07 0.92)"),
    (2, 0.87, 350e6, 280e-9, "vcontrol vctrl 0 pwl(0 0.87 1.9e-07 0.87 1.901e-07 0.89)")])
def test_control_step_deck_steps_vctrl_after_the_settled_windows(tmp_path, band, vctrl, target, stop, source):
    done = tcl(f"set dir {tmp_path}\nset header h.spice\nset netlist n.spice\nset vdd 1.8\n"
               "set circuit [model_blocks::read_text benches/model/ring.cir]\n"
               f"lassign [model_blocks::control_step_deck step {band} {vctrl} {target}] job data stop\nputs $stop")
    assert done.returncode == 0, done.stderr
    assert float(done.stdout) == pytest.approx(stop)
    text = (tmp_path / "step.cir").read_text()
    assert source in text
    assert "alter vcontrol" not in text


RESTART_LOG = ("r07_release_at = 4.5e-08\nr07_restart_fb = 0.91\nr07_restart_c1 = 0.85\nr07_restart_c2 = 0.86\n"
               + "".join(f"r07_start_clk{k} = {40e-9 + k * 1.4e-9:.6e}\n" for k in range(1, 25)))


def test_restart_figures_reads_release_nodes_and_edges():
    done = tcl("set text {" + RESTART_LOG + "}\nset found [model_blocks::restart_figures $text r07]\n"
               "puts [dict get $found release_at]\nputs [dict get $found restart_c1]\n"
               "puts [llength [dict get $found edges]]\nputs [lindex [dict get $found edges] end]")
    assert done.returncode == 0, done.stderr
    release, c1, count, last = done.stdout.split()
    assert float(release) == pytest.approx(45e-9)
    assert float(c1) == pytest.approx(0.85)
    assert int(count) == 24
    assert float(last) == pytest.approx(40e-9 + 24 * 1.4e-9)


@pytest.mark.parametrize("log", [RESTART_LOG.replace("r07_start_clk24", "r07_start_clk_24"),
                                 RESTART_LOG.replace("r07_restart_c2 = 0.86", "r07_restart_c2 = high"), ""])
def test_restart_figures_refuses_a_missing_or_garbled_line(log):
    done = tcl("set text {" + log + "}\nmodel_blocks::restart_figures $text r07")
    assert done.returncode != 0


@pytest.mark.parametrize("limit, count", [(None, 6), ("2", 2), ("1", 1), ("9", 6)])
def test_worker_count_follows_spice_workers(monkeypatch, limit, count):
    monkeypatch.delenv("SPICE_WORKERS", raising=False)
    if limit is not None:
        monkeypatch.setenv("SPICE_WORKERS", limit)
    done = tcl("puts [model_blocks::worker_count]")
    assert done.returncode == 0, done.stderr
    assert int(done.stdout) == count


SETTLE_LOG = "g070_ea = 10.0e-9\ng070_eb = 13.0e-9\ng070_ta = 15.0e-9\ng070_tb = 17.997e-9\n"


def settle_error(log):
    return tcl("set cycles 3\nsource benches/tuning/figures.tcl\nset text {" + log + "}\n"
               "puts [model_blocks::settle_error $text g070]")


def test_settle_error_compares_the_settled_count_with_the_early_one():
    done = settle_error(SETTLE_LOG)
    assert done.returncode == 0, done.stderr
    assert float(done.stdout) == pytest.approx(100 * (3.0 / 2.997 - 1), rel=1e-6)


def test_settle_error_has_the_sign_of_the_drift():
    swapped = "g070_ea = 15.0e-9\ng070_eb = 17.997e-9\ng070_ta = 10.0e-9\ng070_tb = 13.0e-9\n"
    done = settle_error(swapped)
    assert done.returncode == 0, done.stderr
    assert float(done.stdout) == pytest.approx(100 * (2.997 / 3.0 - 1), rel=1e-6)


@pytest.mark.parametrize("log", [SETTLE_LOG.replace("g070_eb = 13.0e-9\n", ""),
                                 SETTLE_LOG.replace("13.0e-9", "late"),
                                 SETTLE_LOG.replace("g070_eb = 13.0e-9", "g070_eb = 9.0e-9")])
def test_settle_error_fails_on_a_missing_garbled_or_reversed_count(log):
    assert settle_error(log).returncode != 0


def test_band_point_counts_early_and_late(tmp_path):
    done = tcl("set vdd 1.8\nset settle 15e-9\nset cycles 3\nset steps_per_cycle 50\nset margin 1.35\n"
               "set runs [dict create]\nsource benches/tuning/oscillator.tcl\n"
               "puts [model_blocks::band_point g070 7 0.85 700e6]")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "meas tran g070_ta when v(clk)=0.9 rise=1 td=15e-9" in lines
    assert "meas tran g070_ea when v(clk)=0.9 rise=1 td=10e-9" in lines
    assert "meas tran g070_eb when v(clk)=0.9 rise=4 td=10e-9" in lines
    assert "print g070_ea g070_eb" in lines


def test_band_point_runs_one_spare_cycle_after_the_count():
    done = tcl("set vdd 1.8\nset settle 15e-9\nset cycles 3\nset steps_per_cycle 50\nset margin 1.35\n"
               "set runs [dict create]\nsource benches/tuning/oscillator.tcl\n"
               "puts [model_blocks::band_point g070 7 0.85 700e6]")
    assert done.returncode == 0, done.stderr
    tran = [line.split() for line in done.stdout.splitlines() if line.startswith("tran ")]
    assert len(tran) == 1
    step, stop = float(tran[0][1]), float(tran[0][2])
    assert step == pytest.approx(1 / (700e6 * 1.35 * 50), rel=1e-9)
    assert stop == pytest.approx(15e-9 + 4 * 1.35 / 700e6, rel=1e-9)


@pytest.mark.parametrize("target, times", [(350e6, [130e-9, 160e-9, 190e-9, 90e-9]), (499e6, [130e-9, 160e-9, 190e-9, 90e-9]),
                                           (700e6, [50e-9, 80e-9, 110e-9, 60e-9])])
def test_step_times_keep_the_longer_run_below_500_mhz(target, times):
    done = tcl(f"puts [model_blocks::step_times {target}]")
    assert done.returncode == 0, done.stderr
    assert [float(value) for value in done.stdout.split()] == pytest.approx(times)




def stepped(circuit="[model_blocks::read_text benches/model/ring.cir]"):
    return tcl(f"puts [model_blocks::stepped_supply {circuit} 65e-9 2e-9 0.95]")


def test_stepped_supply_steps_every_source_on_the_supply_and_holds_vctrl():
    done = stepped()
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "vvco vdd_vco 0 pwl(0 {vsup} 6.5e-08 {vsup} 6.7e-08 {vsup*0.95})" in lines
    assert "vband2 band2 0 pwl(0 {b2*vsup} 6.5e-08 {b2*vsup} 6.7e-08 {b2*vsup*0.95})" in lines
    assert ("vrun run 0 pwl(0 {max(running,asleep)*vsup} {sleep_at} {max(running,asleep)*vsup} {sleep_at+100p} "
            "{running*vsup} {start} {running*vsup} {start+100p} {vsup} 6.5e-08 {vsup} 6.7e-08 {vsup*0.95})") in lines
    assert "vcontrol vctrl 0 {vc}" in lines
    sources = [line for line in lines if line.startswith("v") and "vsup" in line]
    assert len(sources) == 15
    assert all(line.endswith("*0.95})") for line in sources)


@pytest.mark.parametrize("change", [("vhigh pump_high 0 {vsup}", "vhigh pump_high 0 1.8"),
                                    ("vcontrol vctrl 0 {vc}", "vcontrol vctrl 0 {vc*vsup}")])
def test_stepped_supply_refuses_a_source_left_off_or_vctrl_on_the_supply(change):
    text = (ROOT / "benches" / "model" / "ring.cir").read_text().replace(*change)
    done = stepped("{" + text + "}")
    assert done.returncode != 0


def test_supply_drop_deck_counts_before_the_drop_and_after_the_wait(tmp_path):
    done = tcl(f"set dir {tmp_path}\nset header h.spice\nset netlist n.spice\nset vdd 1.8\nset margin 1.35\n"
               "set circuit [model_blocks::read_text benches/model/ring.cir]\n"
               "source benches/tuning/oscillator.tcl\n"
               "lassign [model_blocks::supply_drop_deck 9 0.9 700e6] job stop\nputs $stop")
    assert done.returncode == 0, done.stderr
    # 65 ns, the 2 ns ramp and 50 ns of wait, 50 ns more for the later count, then seven cycles and a spare
    # one at 1.35 times the period
    assert float(done.stdout) == pytest.approx(167e-9 + 8 * 1.35 / 700e6)
    lines = (tmp_path / "model_supply_drop.cir").read_text().splitlines()
    assert "meas tran sd_before_b when v(clk)=0.9 rise=8 td=50e-9" in lines
    assert "meas tran sd_after_a when v(clk)=0.855 rise=1 td=1.17e-7" in lines
    assert "meas tran sd_late_a when v(clk)=0.855 rise=1 td=1.67e-7" in lines
    assert "vvco vdd_vco 0 pwl(0 {vsup} 6.5e-08 {vsup} 6.7e-08 {vsup*0.95})" in lines
    assert "alterparam vc=0.9" in lines
    assert ["alterparam b0=1", "alterparam b3=1", "reset"] == [lines[index] for index in (
        lines.index("alterparam b0=1"), lines.index("alterparam b3=1"), lines.index("alterparam b3=1") + 1)]


def drop_log(before_hz=700e6, after_hz=680e6, late_hz=None, before_b=None, after_a=117.2e-9, late_a=167.2e-9,
             points="5000"):
    before_b = 50.5e-9 + 7 / before_hz if before_b is None else before_b
    late_hz = after_hz if late_hz is None else late_hz
    return (f"sd_before_a = 50.5e-9\nsd_before_b = {before_b:.9e}\n"
            f"sd_after_a = {after_a:.9e}\nsd_after_b = {117.2e-9 + 7 / after_hz:.9e}\n"
            f"sd_late_a = {late_a:.9e}\nsd_late_b = {late_a + 7 / late_hz:.9e}\nsd_points = {points}\n")


def drop_figures(log):
    return tcl("source benches/tuning/figures.tcl\nset text {" + log + "}\n"
               "puts [model_blocks::supply_drop_figures $text 130e-9]")


def test_supply_drop_figures_known_answer():
    # seven cycles of 700 MHz from 50 ns, then seven of 680 MHz from 117 ns
    done = drop_figures(drop_log())
    assert done.returncode == 0, done.stderr
    before, step, steps, settle = (float(value) for value in done.stdout.split())
    assert before == pytest.approx(700e6, rel=1e-6)
    assert step == pytest.approx(100 * (680 / 700 - 1), abs=1e-4)
    assert steps == pytest.approx(5000 / (130e-9 * 700e6), rel=1e-6)
    assert settle == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("late_hz", [681e6, 679e6])
def test_supply_drop_settle_error_is_the_later_count_against_the_earlier(late_hz):
    done = drop_figures(drop_log(late_hz=late_hz))
    assert done.returncode == 0, done.stderr
    before, step, _, settle = (float(value) for value in done.stdout.split())
    assert step == pytest.approx(100 * (680 / 700 - 1), abs=1e-4)
    assert settle == pytest.approx(100 * (late_hz / 680e6 - 1), abs=1e-4)


def test_supply_drop_figures_keep_the_sign_of_a_faster_ring():
    done = drop_figures(drop_log(after_hz=720e6))
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split()[1]) == pytest.approx(100 * (720 / 700 - 1), abs=1e-4)


@pytest.mark.parametrize("log", [drop_log().replace("sd_after_b", "sd_after_c"), drop_log(points="many"),
                                 drop_log(before_b=66e-9), drop_log(after_a=140e-9),
                                 drop_log().replace("sd_late_a", "sd_late_x"), drop_log(late_a=120e-9), ""])
def test_supply_drop_figures_fail_on_missing_garbled_or_late_counts(log):
    assert drop_figures(log).returncode != 0


@pytest.mark.parametrize("folder, temperature, own, expected", [
    ("build/signoff/pll/spec/model/slow", 125, 125, 0),
    ("build/signoff/pll/spec/model/slow_temp_125", 125, 125, 1),
    ("build/signoff/pll/spec/model/typical_temp_125", 125, 27, 1),
    ("build/signoff/pll/spec/model/typical", 27, 27, 0),
    ("build/signoff/pll/spec/model/fast", -40, -40, 0),
    ("build/signoff/pll/spec/model/fast_temp_-40", -40, -40, 1),
    ("build/signoff/pll/spec/model/typical_sample_3", 27, 27, 0),
    ("runs/model", 125, 27, 1),
])
def test_relock_only_runs(folder, temperature, own, expected):
    done = tcl(f"puts [model_blocks::relock_only {folder} {temperature} {own}]")
    assert done.returncode == 0, done.stderr
    assert int(done.stdout) == expected


@pytest.mark.parametrize("temperature, own", [("", 27), ("hot", 27), (125, ""), (125, "27C")])
def test_relock_only_fails_on_a_garbled_temperature(temperature, own):
    assert tcl(f"model_blocks::relock_only build/signoff/pll/spec/model/slow {{{temperature}}} {{{own}}}").returncode != 0


def test_lock_errors_centre_on_the_zero_of_the_line():
    # the line crosses zero at +9 ps; a swapped reading would put it at -9 ps
    done = tcl("puts [model_blocks::lock_errors {-3e-10 3e-10} {-6.6e-15 6.2e-15}]")
    assert done.returncode == 0, done.stderr
    zero = -3e-10 + 6.6e-15 * 6e-10 / 12.8e-15
    assert [float(value) for value in done.stdout.split()] == pytest.approx([zero - 25e-12, zero, zero + 25e-12],
                                                                           abs=1e-15)


@pytest.mark.parametrize("errors, charges", [("{-3e-10 3e-10}", "{6.6e-15 -6.2e-15}"),
                                             ("{-3e-10 3e-10}", "{1e-15 7e-15}"),
                                             ("{-3e-10}", "{1e-15}"),
                                             ("{-3e-10 3e-10}", "{1e-15}")])
def test_lock_errors_refuse_a_falling_line_a_zero_outside_or_too_few(errors, charges):
    assert tcl(f"model_blocks::lock_errors {errors} {charges}").returncode != 0


def test_pump_deck_reads_each_run_at_its_step(tmp_path):
    done = tcl(f"set header h.spice\nset netlist n.spice\n"
               f"lassign [model_blocks::pump_deck {tmp_path} lock 0.85 {{-1.6e-11 9e-12}} 9.8e-13] deck\nputs $deck")
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "lock.cir").read_text()
    assert text.count("tran 9.8e-13 43e-9 0 9.8e-13") == 2
    assert "alterparam offset=-1.6e-11" in text and "alterparam offset=9e-12" in text
    assert "print q2" in text and "print q3" not in text
    # a reset puts the options back, so gear must follow each one
    lines = text.splitlines()
    assert [lines[k + 1] for k, line in enumerate(lines) if line == "reset"] == ["option method=gear"] * 2


PUMP_LOG = "q1 = -5.85e-16\nq2 = 1.7e-17\nq3 = 5.71e-16\n"


def test_lock_pump_figures_keep_the_runs_in_order():
    done = tcl("set texts [list {" + PUMP_LOG + "} {q1 = -5.8e-16} {q1 = 5.7e-16}]\n"
               "puts [join [model_blocks::lock_pump_figures {-1.6e-11 9e-12 3.4e-11} $texts] \\n]")
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert lines["pump_charge_c"] == "-5.85e-16 1.7e-17 5.71e-16"
    assert lines["pump_check_phase_error_s"] == "-1.6e-11 3.4e-11"
    assert lines["pump_check_charge_c"] == "-5.8e-16 5.7e-16"
    assert float(lines["pump_check_step_s"]) == pytest.approx(2.45e-12 / 5)


def test_lock_pump_decks_check_the_outer_runs_at_a_fifth_of_the_step(tmp_path):
    done = tcl("set header h.spice\nset netlist n.spice\n"
               f"puts [llength [model_blocks::lock_pump_decks {tmp_path} 0.85 {{-1.6e-11 9e-12 3.4e-11}} 1]]")
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["3"]
    assert (tmp_path / "model_pump.cir").read_text().count("tran 2.45e-12 43e-9 0 2.45e-12") == 3
    for index, error in ((1, "-1.6e-11"), (2, "3.4e-11")):
        text = (tmp_path / f"model_pump_check_{index}.cir").read_text()
        assert f"alterparam offset={error}" in text
        assert text.count("tran 4.9e-13 43e-9 0 4.9e-13") == 1


@pytest.mark.parametrize("texts", ["[list {q1 = -5.85e-16\nq2 = 1.7e-17}]",
                                   "[list {" + PUMP_LOG.replace("1.7e-17", "abc") + "}]",
                                   "[list {" + PUMP_LOG + "} {q1 = -5.8e-16}]",
                                   "[list {" + PUMP_LOG + "} {q1 = -5.8e-16} {q2 = 5.7e-16}]"])
def test_lock_pump_figures_fail_on_a_missing_or_garbled_charge(texts):
    assert tcl(f"model_blocks::lock_pump_figures {{-1.6e-11 9e-12 3.4e-11}} {texts}").returncode != 0


def test_lock_errors_refuse_phase_errors_in_reverse_order():
    assert tcl("model_blocks::lock_errors {3e-10 -3e-10} {6.2e-15 -6.6e-15}").returncode != 0


def test_lock_pump_decks_without_the_check_write_the_runs_at_lock_alone(tmp_path):
    done = tcl("set header h.spice\nset netlist n.spice\n"
               f"puts [llength [model_blocks::lock_pump_decks {tmp_path} 0.85 {{-1.6e-11 9e-12 3.4e-11}} 0]]")
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["1"]
    assert not list(tmp_path.glob("model_pump_check_*"))


def test_lock_pump_figures_without_the_check():
    done = tcl("puts [join [model_blocks::lock_pump_figures {-1.6e-11 9e-12 3.4e-11} [list {" + PUMP_LOG + "}]] \\n]")
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(lines) == {"pump_step_s", "pump_phase_error_s", "pump_charge_c"}
    assert float(lines["pump_step_s"]) == pytest.approx(2.45e-12)
    assert lines["pump_phase_error_s"] == "-1.6e-11 9e-12 3.4e-11"


@pytest.mark.parametrize("script", ["model_blocks::lock_pump_figures {-1.6e-11 9e-12 3.4e-11} {}",
                                    "set header h.spice\nset netlist n.spice\nmodel_blocks::pump_deck /tmp none 0.85 {} 2e-12"])
def test_pump_decks_fail_with_no_runs_or_no_logs(script):
    assert tcl(script).returncode != 0
