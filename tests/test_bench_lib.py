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
