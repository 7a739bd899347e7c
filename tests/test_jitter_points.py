import json
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import jitter

ROOT = Path(__file__).resolve().parent.parent
NOISE = ROOT / "benches" / "jitter" / "noise.tcl"

LIBRARY = (
    ".subckt stage vdd vss in out\n"
    "XM1 mid in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad='int((nf+1)/2) * W/nf * 0.29'\n"
    "XM2 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15\n"
    "+ w=1 nf=1\n"
    ".ends\n"
    ".subckt filter a vss\n"
    "C1 a vss 1p\n"
    ".ends\n")

CIRCUIT = (
    ".param supply=1\n"
    "* supplies\n"
    "vsupply vdd 0 {vdd*supply}\n"
    "vrun run 0 pwl(0 0 0.3n 0 0.35n {vsup})\n"
    "xone vdd 0 run middle stage\n"
    "xtwo vdd 0 middle out stage\n"
    "xload out 0 filter\n"
    "cwire out 0 20f\n")


def write(tmp_path, library=LIBRARY, circuit=CIRCUIT):
    (tmp_path / "cells.spice").write_text(library)
    (tmp_path / "circuit.cir").write_text(circuit)
    return tmp_path / "cells.spice", tmp_path / "circuit.cir"


def tcl(script):
    return subprocess.run(["tclsh", "/dev/stdin"], input=f"source {NOISE}\n{script}\n", capture_output=True, text=True)


# every node of a bench circuit

def test_circuit_nodes_name_top_nets_then_inner_nodes(tmp_path):
    nodes = jitter.circuit_nodes(*write(tmp_path))
    assert nodes == ["vdd", "run", "middle", "out", "xone.mid", "xtwo.mid"]


def test_circuit_nodes_need_every_cell(tmp_path):
    with pytest.raises(jitter.InputError, match="nokit_stage"):
        jitter.circuit_nodes(*write(tmp_path, circuit=CIRCUIT.replace("out stage", "out nokit_stage")))


def test_circuit_nodes_refuse_a_circuit_with_a_subcircuit(tmp_path):
    with pytest.raises(jitter.InputError):
        jitter.circuit_nodes(*write(tmp_path, circuit=LIBRARY + CIRCUIT))


def test_circuit_command_prints_the_nodes(tmp_path, capsys):
    library, circuit = write(tmp_path)
    assert jitter.main(["circuit", str(library), str(circuit)]) == 0
    assert capsys.readouterr().out.split() == ["vdd", "run", "middle", "out", "xone.mid", "xtwo.mid"]


# node states of the running ring

def test_node_states_interpolate_every_saved_node():
    table = {"time": np.array([0.0, 1e-9, 2e-9]), "v(xvco.sp1)": np.array([1.0, 1.6, 1.2]),
             "v(clk)": np.array([0.0, 1.8, 0.0])}
    states = jitter.node_states(table, [0.5e-9, 1.5e-9])
    assert states == [{"xvco.sp1": pytest.approx(1.3), "clk": pytest.approx(0.9)},
                      {"xvco.sp1": pytest.approx(1.4), "clk": pytest.approx(0.9)}]


@pytest.mark.parametrize("moment", [-1e-12, 2.1e-9])
def test_node_states_refuse_a_time_outside_the_run(moment):
    table = {"time": np.array([0.0, 1e-9, 2e-9]), "v(clk)": np.array([0.0, 1.8, 0.0])}
    with pytest.raises(jitter.InputError):
        jitter.node_states(table, [moment])


def test_node_states_need_a_node():
    with pytest.raises(jitter.InputError):
        jitter.node_states({"time": np.array([0.0, 1e-9])}, [0.5e-9])


def test_phase_points_give_their_times():
    time = np.linspace(0, 10e-9, 2001)
    clk = 0.9 + 0.9 * np.sin(2 * np.pi * time / 1e-9)
    table = {"time": time, "v(clk)": clk, "v(n1)": clk}
    found = jitter.phase_points(table, ["n1"], ["n1"], 1.8, 4)
    assert np.diff(found["times_s"]) == pytest.approx([0.25e-9] * 3, rel=1e-3)
    assert found["points"][1][0] == pytest.approx(1.8, abs=1e-3)


# operating points against the running ring

def test_point_errors_sort_nodes_into_groups():
    states = [{"xvco.n1": 1.0, "xvco.nbias": 0.9, "xvco.sp1": 1.70, "clk": 0.1}]
    solved = [{"xvco.n1": 1.0, "xvco.nbias": 0.88, "xvco.sp1": 1.63, "clk": 1.0}]
    groups = jitter.point_errors(states, solved, {"xvco.n1"}, {"xvco.nbias"})
    assert set(groups) == {"forced", "held", "free_xvco", "free_top"}
    assert groups["forced"]["xvco.n1"] == (0.0, 0)
    assert groups["held"]["xvco.nbias"][0] == pytest.approx(-0.02)
    assert groups["free_xvco"]["xvco.sp1"][0] == pytest.approx(-0.07)
    assert groups["free_top"]["clk"][0] == pytest.approx(0.9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_point_errors_keep_each_nodes_largest_in_either_order(order):
    states = [{"xvco.sp1": 1.7}, {"xvco.sp1": 1.5}]
    solved = [{"xvco.sp1": 1.68}, {"xvco.sp1": 1.56}]
    states, solved = [states[k] for k in order], [solved[k] for k in order]
    error, point = jitter.point_errors(states, solved, set(), set())["free_xvco"]["xvco.sp1"]
    assert error == pytest.approx(0.06)
    assert point == order.index(1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_errors_rank_by_size_in_either_order(order):
    errors = [("xvco.sp1", (-0.07, 3)), ("xvco.sn1", (0.02, 5))]
    ranked = jitter.worst_errors(dict(errors[k] for k in order))
    assert [node for node, _ in ranked] == ["xvco.sp1", "xvco.sn1"]


def test_point_errors_refuse_a_missing_node():
    with pytest.raises(jitter.InputError, match="xvco.sp1"):
        jitter.point_errors([{"xvco.sp1": 1.7}], [{"xvco.sn1": 0.1}], set(), set())


def test_point_errors_need_one_operating_point_a_phase_point():
    with pytest.raises(jitter.InputError):
        jitter.point_errors([{"clk": 0.1}, {"clk": 0.2}], [{"clk": 0.1}], set(), set())


def test_operating_point_is_read_from_one_row(tmp_path):
    path = tmp_path / "ring_op_0.txt"
    path.write_text(" vdd_vco v(vdd_vco) v(xvco.sp1)\n 1.8 1.8 1.6736\n")
    assert jitter.read_operating_point(path) == {"vdd_vco": 1.8, "xvco.sp1": 1.6736}


@pytest.mark.parametrize("text", ["", " vdd_vco v(xvco.sp1)\n", " vdd_vco v(xvco.sp1)\n 1.8 1.6\n 1.8 1.7\n",
                                  " vdd_vco v(xvco.sp1)\n 1.8 nan\n", " vdd_vco v(xvco.sp1)\n 1.8\n",
                                  " vdd_vco\n 1.8\n"])
def test_garbled_operating_point_fails(tmp_path, text):
    path = tmp_path / "ring_op_0.txt"
    path.write_text(text)
    with pytest.raises(jitter.InputError):
        jitter.read_operating_point(path)


def op_run(tmp_path, sp1):
    states = [{"xvco.n1": 1.0, "xvco.nbias": 0.9, "xvco.sp1": 1.7}, {"xvco.n1": 0.2, "xvco.nbias": 0.9, "xvco.sp1": 1.8}]
    (tmp_path / "points.json").write_text(json.dumps({"ring": ["xvco.n1"], "quiet": {"xvco.nbias": 0.9},
                                                      "states": states}))
    for j, value in enumerate(sp1):
        (tmp_path / f"ring_op_{j}.txt").write_text(
            f" v(xvco.n1) v(xvco.n1) v(xvco.nbias) v(xvco.sp1)\n {states[j]['xvco.n1']} {states[j]['xvco.n1']} 0.91 {value}\n")


def test_op_check_prints_the_largest_difference_by_group(tmp_path, capsys):
    op_run(tmp_path, [1.68, 1.75])
    assert jitter.main(["op-check", str(tmp_path)]) == 0
    found = jitter.log_values_from_text(capsys.readouterr().out,
                                        ["op_forced_max_mv", "op_held_max_mv", "op_free_xvco_max_mv"])
    assert found == {"op_forced_max_mv": 0.0, "op_held_max_mv": pytest.approx(10),
                     "op_free_xvco_max_mv": pytest.approx(50)}


def test_op_check_fails_without_a_phase_points_operating_point(tmp_path, capsys):
    op_run(tmp_path, [1.68])
    assert jitter.main(["op-check", str(tmp_path)]) == 1
    assert "ring_op_1.txt" in capsys.readouterr().err


# the running circuit and its nodesets

def test_running_circuit_holds_run_and_reset_high():
    done = tcl("puts [jitter::running_circuit]")
    assert done.returncode == 0, done.stderr
    assert "vrun run 0 {vsup}\n" in done.stdout
    assert "vreset reset_source 0 {vsup}\n" in done.stdout
    assert "pwl" not in done.stdout


def test_running_circuit_fails_where_the_run_source_has_changed():
    done = tcl('proc jitter::circuit {args} { return "vrun run 0 pwl(0 0 1n {vsup})\\n" }\n'
               "puts [jitter::running_circuit]")
    assert done.returncode != 0
    assert "vrun" in done.stderr


def test_nodesets_leave_out_forced_nodes():
    state = " ".join(f"node{k} {k / 10}" for k in range(8))
    done = tcl(f"puts [jitter::nodesets {{{state}}} {{node1 node6}}]")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [".nodeset", "+ v(node0)=0.0 v(node2)=0.2 v(node3)=0.3 v(node4)=0.4 v(node5)=0.5 v(node7)=0.7"]


def test_nodesets_need_a_free_node():
    done = tcl("jitter::nodesets {clk 0.1} {clk}")
    assert done.returncode != 0


# a start for a noise run's operating point

def test_state_command_reads_a_waveform_at_a_time(tmp_path, capsys):
    (tmp_path / "cell_edges.txt").write_text(
        " time v(xpump.pg) v(up)\n 0 0.6 0\n 1e-9 0.8 1.8\n")
    assert jitter.main(["state", str(tmp_path), "--table", "cell_edges.txt", "--time", "0.25e-9", "--under", "xpump"]) == 0
    words = capsys.readouterr().out.split()
    assert words[0] == "xpump.pg" and float(words[1]) == pytest.approx(0.65)
    assert len(words) == 2


def test_state_command_reads_an_operating_point(tmp_path, capsys):
    (tmp_path / "ring_op_0.txt").write_text(" v(clk) v(clk) v(xvco.sp1)\n 0.9 0.9 1.67\n")
    assert jitter.main(["state", str(tmp_path), "--op", "ring_op_0.txt"]) == 0
    assert capsys.readouterr().out.split() == ["clk", "0.9", "xvco.sp1", "1.67"]


@pytest.mark.parametrize("arguments", [["--op", "ring_op_0.txt", "--time", "1e-9"], ["--table", "cell_edges.txt"],
                                       ["--op", "ring_op_0.txt", "--under", "xpump"], ["--op", "ring_op_1.txt"]])
def test_state_command_fails_on_a_bad_request(tmp_path, capsys, arguments):
    (tmp_path / "ring_op_0.txt").write_text(" v(clk) v(clk) v(xvco.sp1)\n 0.9 0.9 1.67\n")
    (tmp_path / "cell_edges.txt").write_text(" time v(up)\n 0 0\n 1e-9 1.8\n")
    assert jitter.main(["state", str(tmp_path), *arguments]) == 1
    assert "model.jitter" in capsys.readouterr().err


def test_op_check_counts_the_frozen_clock_path_as_forced(tmp_path, capsys):
    op_run(tmp_path, [1.68, 1.75])
    assert jitter.main(["op-check", str(tmp_path), "--forced", "xvco.sp1"]) == 0
    found = jitter.log_values_from_text(capsys.readouterr().out, ["op_forced_max_mv", "op_held_max_mv"])
    assert found == {"op_forced_max_mv": pytest.approx(50), "op_held_max_mv": pytest.approx(10)}


def test_frozen_sources_hold_each_node_at_the_run_value():
    done = tcl("puts [join [jitter::frozen_sources {clk 0.1 xdivider.a 1.7 fb 0.0} {fb clk}] \\n]")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["vfrozen_0 fb 0 dc 0.0", "vfrozen_1 clk 0 dc 0.1"]


def test_frozen_sources_need_every_node_saved():
    done = tcl("jitter::frozen_sources {clk 0.1} {clk fb}")
    assert done.returncode != 0
    assert "fb" in done.stderr
