import subprocess
from pathlib import Path

import pytest

LIBRARY = Path(__file__).resolve().parent.parent / "benches" / "lib" / "spice.tcl"


def tcl(script):
    return subprocess.run(["tclsh", "/dev/stdin"], input=f"source {LIBRARY}\n{script}\n", capture_output=True, text=True)


def test_printed_values_reads_each_name():
    done = tcl('puts [printed_values "t_rise = 1.5e-09\\nfrequency_mhz = 700.25\\n" {frequency_mhz t_rise}]')
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["frequency_mhz", "700.25", "t_rise", "1.5e-09"]


def test_printed_values_takes_the_whole_name():
    done = tcl('puts [printed_values "gain_db = 3\\nain_db = 5\\n" {ain_db}]')
    assert done.stdout.split() == ["ain_db", "5"]


@pytest.mark.parametrize("text", ["", "frequency_mhz = \\n", "frequency_mhz = abc\\n", "frequency_mhz_old = 3\\n"])
def test_printed_values_fails_on_missing_or_garbled(text):
    done = tcl(f'printed_values "{text}" {{frequency_mhz}}')
    assert done.returncode != 0


def test_run_ngspice_fails_on_a_deck_error(tmp_path):
    deck = tmp_path / "broken.cir"
    deck.write_text("* broken\nv1 a 0 1\nr1 a 0 nonsense_value\n.tran 1n 10n\n.control\nrun\n.endc\n.end\n")
    done = tcl(f"run_ngspice {deck} {tmp_path / 'broken.log'}")
    assert done.returncode != 0


def test_run_ngspice_fails_on_a_failed_measure(tmp_path):
    deck = tmp_path / "measure.cir"
    deck.write_text("* measure\nv1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nr1 a 0 1k\n.tran 0.1n 20n\n.control\nrun\n"
                    "meas tran late when v(a)=0.5 rise=10\n.endc\n.end\n")
    done = tcl(f"run_ngspice {deck} {tmp_path / 'measure.log'}")
    assert done.returncode != 0


def test_run_ngspice_passes_a_clean_deck(tmp_path):
    deck = tmp_path / "clean.cir"
    deck.write_text("* clean\nv1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nr1 a 0 1k\n.tran 0.1n 20n\n.control\nrun\n"
                    "meas tran first when v(a)=0.5 rise=1\n.endc\n.end\n")
    done = tcl(f"puts [printed_values [run_ngspice {deck} {tmp_path / 'clean.log'}] {{first}}]")
    assert done.returncode == 0, done.stderr
    assert abs(float(done.stdout.split()[1]) - 1.5e-9) < 1e-11


CASES = Path(__file__).resolve().parent / "cases"


def log_script(body):
    text = (CASES / "tuning_log.txt").read_text()
    return f"set text {{{text}}}\n{body}"


def test_printed_value_reads_a_simulator_log():
    done = tcl(log_script("puts [printed_value $text g000_ta]\nputs [printed_value $text g000_ivco]\n"
                          "puts [printed_value $text g000_points]"))
    assert done.returncode == 0, done.stderr
    assert [float(value) for value in done.stdout.split()] == pytest.approx([2.082726e-08, -3.48542e-04, 1395])


def test_log_value_is_the_same_reader():
    done = tcl(log_script("puts [log_value $text g000_tb]"))
    assert float(done.stdout) == pytest.approx(4.897283e-08)


@pytest.mark.parametrize("name", ["g001_tb", "g002_ta", "g003_ta", "g009_ta", "g00_ta"])
def test_printed_value_fails_on_failed_garbled_or_missing(name):
    done = tcl(log_script(f"printed_value $text {name}"))
    assert done.returncode != 0


def test_has_printed_value():
    done = tcl(log_script("puts [has_printed_value $text g001_ta][has_printed_value $text g003_ta]"))
    assert done.stdout.strip() == "10"


def test_log_failures_name_the_failed_measure_and_excuse_it_by_whole_name():
    # the gmin stepping warning is followed by source stepping, so it does not void the run
    done = tcl(log_script("puts [llength [log_failures $text]]\nputs [llength [log_failures $text g001_tb]]\n"
                          "puts [llength [log_failures $text g001_t]]"))
    assert done.stdout.split() == ["2", "0", "2"]


def test_run_ngspice_excuses_an_expected_miss(tmp_path):
    deck = tmp_path / "search.cir"
    deck.write_text("* search\nv1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nr1 a 0 1k\n.tran 0.1n 20n\n.control\nrun\n"
                    "meas tran first when v(a)=0.5 rise=1\nmeas tran late when v(a)=0.5 rise=10\n.endc\n.end\n")
    done = tcl(f"puts [printed_values [run_ngspice {deck} {tmp_path / 'search.log'} {{late}}] {{first}}]")
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split()[1]) == pytest.approx(1.5e-9, abs=1e-11)
    done = tcl(f"run_ngspice {deck} {tmp_path / 'search.log'} {{first}}")
    assert done.returncode != 0


def pulse_deck(path, delay_ns):
    path.write_text(f"* pulse {delay_ns}\nv1 a 0 pulse(0 1 {delay_ns}n 1n 1n 5n 20n)\nr1 a 0 1k\n.tran 0.1n 30n\n"
                    ".control\nrun\nmeas tran first when v(a)=0.5 rise=1\n.endc\n.end\n")
    return path


def test_run_ngspice_jobs_keeps_the_order_of_jobs(tmp_path):
    jobs = " ".join(f"{{{pulse_deck(tmp_path / f'p{k}.cir', delay)} {tmp_path / f'p{k}.log'} {{}}}}"
                    for k, delay in enumerate([7, 2, 4]))
    done = tcl(f"foreach text [run_ngspice_jobs [list {jobs}] 2] {{ puts [printed_value $text first] }}")
    assert done.returncode == 0, done.stderr
    firsts = [float(value) for value in done.stdout.split()]
    assert firsts == pytest.approx([7.5e-9, 2.5e-9, 4.5e-9], abs=2e-11)


def test_run_ngspice_jobs_fails_when_one_job_fails(tmp_path):
    broken = tmp_path / "broken.cir"
    broken.write_text("* broken\nv1 a 0 1\nr1 a 0 nonsense_value\n.tran 1n 10n\n.control\nrun\n.endc\n.end\n")
    jobs = f"{{{pulse_deck(tmp_path / 'good.cir', 3)} {tmp_path / 'good.log'} {{}}}} {{{broken} {tmp_path / 'broken.log'} {{}}}}"
    done = tcl(f"run_ngspice_jobs [list {jobs}] 2")
    assert done.returncode != 0
    assert "broken" in done.stderr
    assert (tmp_path / "good.log").exists()


def test_run_ngspice_jobs_fails_on_a_missing_deck(tmp_path):
    done = tcl(f"run_ngspice_jobs [list {{{tmp_path / 'none.cir'} {tmp_path / 'none.log'} {{}}}}] 1")
    assert done.returncode != 0


@pytest.mark.parametrize("cap", ["0", "two", "-1"])
def test_run_ngspice_jobs_refuses_a_garbled_worker_cap(tmp_path, monkeypatch, cap):
    monkeypatch.setenv("SPICE_WORKERS", cap)
    done = tcl(f"run_ngspice_jobs [list {{{pulse_deck(tmp_path / 'p.cir', 3)} {tmp_path / 'p.log'} {{}}}}] 2")
    assert done.returncode != 0
    assert "SPICE_WORKERS" in done.stderr


def test_run_ngspice_jobs_runs_under_a_worker_cap(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_WORKERS", "1")
    jobs = " ".join(f"{{{pulse_deck(tmp_path / f'p{k}.cir', delay)} {tmp_path / f'p{k}.log'} {{}}}}"
                    for k, delay in enumerate([6, 3]))
    done = tcl(f"foreach text [run_ngspice_jobs [list {jobs}] 4] {{ puts [printed_value $text first] }}")
    assert done.returncode == 0, done.stderr
    assert [float(value) for value in done.stdout.split()] == pytest.approx([6.5e-9, 3.5e-9], abs=2e-11)


def stderr_deck(path, script):
    script.write_text('echo "Error: planted on stderr" >&2\n')
    path.write_text(f"* stderr\nv1 a 0 pulse(0 1 1n 1n 1n 5n 20n)\nr1 a 0 1k\n.tran 0.1n 30n\n.control\nrun\n"
                    f"shell sh {script}\nmeas tran first when v(a)=0.5 rise=1\n.endc\n.end\n")
    return path


def test_run_ngspice_jobs_searches_a_separate_stderr_file(tmp_path):
    deck = stderr_deck(tmp_path / "e.cir", tmp_path / "e.sh")
    job = f"{{{deck} {tmp_path / 'e.log'} {{}} {tmp_path / 'e.err'}}}"
    done = tcl(f"run_ngspice_jobs [list {job}] 1")
    assert done.returncode != 0
    assert "e.err" in done.stderr
    assert "planted" in (tmp_path / "e.err").read_text()
    assert "planted" not in (tmp_path / "e.log").read_text()


def test_run_ngspice_jobs_keeps_stderr_out_of_the_text(tmp_path):
    deck = tmp_path / "m.cir"
    deck.write_text("* miss\nv1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nr1 a 0 1k\n.tran 0.1n 20n\n.control\nrun\n"
                    "meas tran late when v(a)=0.5 rise=10\nmeas tran first when v(a)=0.5 rise=1\n.endc\n.end\n")
    job = f"{{{deck} {tmp_path / 'm.log'} {{late}} {tmp_path / 'm.err'}}}"
    done = tcl(f"set text [lindex [run_ngspice_jobs [list {job}] 1] 0]\n"
               "puts [printed_value $text first]\nputs [string match {*out of interval*} $text]")
    assert done.returncode == 0, done.stderr
    first, leaked = done.stdout.split()
    assert float(first) == pytest.approx(1.5e-9, abs=2e-11)
    assert leaked == "0"
    assert "out of interval" in (tmp_path / "m.err").read_text()


GMIN = "Warning: Dynamic gmin stepping failed\\nNote: Starting source stepping\\n"


def test_log_failures_pardons_a_failed_gmin_step_unless_strict():
    done = tcl(f'puts [llength [log_failures "{GMIN}"]]\nputs [llength [log_failures "{GMIN}" {{}} 1]]')
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["0", "1"]


@pytest.mark.parametrize("job", ["{a.cir}", "{a.cir a.log {} a.err 0 extra}", "{a.cir a.log {} a.err maybe}"])
def test_run_ngspice_jobs_refuses_a_garbled_job(tmp_path, job):
    done = tcl(f"run_ngspice_jobs [list {job}] 1")
    assert done.returncode != 0
    assert "job" in done.stderr or "strict" in done.stderr


def test_child_seconds_reads_the_last_times_line():
    done = tcl('puts [spice_child_seconds "0m0.010000s 0m0.020000s\\n1m2.500000s 0m0.250000s\\n"]\n'
               'puts [spice_child_seconds "0m3.000000s 0m0.000000s\\n0m0.500000s 1m0.000000s"]')
    assert done.returncode == 0, done.stderr
    assert [float(value) for value in done.stdout.split()] == pytest.approx([62.75, 60.5])


@pytest.mark.parametrize("text", ["", "0m1.0s", "garbled\\n", "1m2.5s 0m0.25s extra"])
def test_child_seconds_marks_a_garbled_reading(text):
    done = tcl(f'puts [spice_child_seconds "{text}"]')
    assert done.stdout.strip() == "-1"


def busy_deck(path):
    path.write_text("* busy\nv1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n.control\n"
                    "tran 1p 0.4u 0 1p\nmeas tran first when v(a)=0.5 rise=1\n.endc\n.end\n")
    return path


def test_run_timed_jobs_adds_up_each_phase(tmp_path):
    busy = f"{{{busy_deck(tmp_path / 'busy.cir')} {tmp_path / 'busy.log'} {{}}}}"
    light = f"{{{pulse_deck(tmp_path / 'light.cir', 2)} {tmp_path / 'light.log'} {{}}}}"
    done = tcl(f"run_timed_jobs times first [list {busy} {light}] 2\n"
               f"run_timed_jobs times first [list {light}] 1\n"
               f"run_timed_jobs times second [list {light}] 1\n"
               "puts [dict get $times phases first]\nputs [dict get $times phases second]\n"
               "puts [dict get $times decks busy]\nputs [lsort [dict keys [dict get $times decks]]]")
    assert done.returncode == 0, done.stderr
    first, second, busy_times, decks = done.stdout.strip().split("\n")
    first_wall, first_cpu = map(float, first.split())
    second_wall, second_cpu = map(float, second.split())
    busy_wall, busy_cpu = map(float, busy_times.split())
    assert 0 < second_wall < busy_wall < first_wall < 120
    assert 0 <= second_cpu < 0.2 < busy_cpu <= first_cpu < 120
    assert decks.split() == ["busy", "light"]


def test_run_timed_jobs_keeps_the_time_of_a_failed_phase(tmp_path):
    broken = tmp_path / "broken.cir"
    broken.write_text("* broken\nv1 a 0 1\nr1 a 0 nonsense_value\n.tran 1n 10n\n.control\nrun\n.endc\n.end\n")
    done = tcl(f"catch {{run_timed_jobs times only [list {{{broken} {tmp_path / 'broken.log'} {{}}}}] 1}} message\n"
               "puts $message\nputs [llength [dict get $times phases only]]")
    assert done.returncode == 0, done.stderr
    assert "broken" in done.stdout
    assert done.stdout.split()[-1] == "2"
