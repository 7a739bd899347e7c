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
