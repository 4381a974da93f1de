# ======================================================================
# test_wire_resistance.py: known-answer tests of the wire resistance
# ======================================================================

import pathlib
import subprocess
import sys

import pytest

from measure import runlog
from measure import wire_resistance as wire

ROOT = pathlib.Path(__file__).parent.parent
NFET = "sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Two MIMs, a bias resistor, one CG, four CS (two drawn with drain and
# source swapped), two quad devices, an LO-gated device that is not a
# quad device (l=0.15) and a dummy.
DEVICES = f"""\
X1 cs_gate__top rf_in__cc {MIM} l=40 w=40
X2 vb_cg__top vss__byp {MIM} l=30 w=30
X3 rf_in__pad vss__pad {MIM} l=10 w=10
X4 cs_gate__bias vb_cs__bias vss__bias sky130_fd_pr__res_high_po_0p35 l=1.1
X5 node_a__d5 vb_cg__g5 rf_in__s5 vss__b5 {NFET} l=0.15
X6 node_b__d6 cs_gate__g6 vss__s6 vss__b6 {NFET} l=0.15
X7 vss__s7 cs_gate__g7 node_b__d7 vss__b7 {NFET} l=0.15
X8 node_b__d8 cs_gate__g8 vss__s8 vss__b8 {NFET} l=0.15
X9 vss__s9 cs_gate__g9 node_b__d9 vss__b9 {NFET} l=0.15
X10 node_a__s10 lo_p__g10 mix_p__d10 vss__b10 {NFET} l=0.18
X11 mix_n__d11 lo_n__g11 node_b__s11 vss__b11 {NFET} l=0.18
X12 node_a__d12 lo_p__g12 mix_p__d12 vss__b12 {NFET} l=0.15
X13 vss__d13 vss__g13 vss__s13 vss__b13 {NFET} l=0.18
"""

# Every path has its own value, and the stubs are cheap enough that
# taking a wrong terminal moves the answer.
WIRES = """\
Rw1 cs_gate__top cs_gate__hub 2
Rw2 cs_gate__hub cs_gate__g6 1
Rw3 cs_gate__hub cs_gate__g7 1
Rw4 cs_gate__hub cs_gate__g8 1
Rw5 cs_gate__hub cs_gate__g9 1
Rw6 cs_gate__hub cs_gate__bias 5
Rw7 vb_cg vb_cg__top 0.5
Rw8 vb_cg__top vb_cg__g5 5
Rw9 vss vss__rail 2
Rw10 vss__rail vss__s6 4
Rw11 vss__rail vss__s7 4
Rw12 vss__rail vss__s8 4
Rw13 vss__rail vss__s9 4
Rw14 vss vss__b6 0.5
Rw15 vss vss__b7 0.5
Rw16 vss vss__b8 0.5
Rw17 vss vss__b9 0.5
Rw18 vss vss__d13 0.1
Rw19 vss vss__s13 0.1
Rw20 vss vss__g13 0.1
Rw21 vss vss__byp 0.2
Rw22 vss vss__pad 0.2
Rw23 vss vss__bias 0.2
Rw24 rf_in rf_in__s5 3
Rw25 rf_in rf_in__cc 0.1
Rw26 rf_in rf_in__pad 0.1
Rw27 node_a node_a__d5 1.5
Rw28 node_a node_a__s10 6
Rw29 node_a node_a__d12 0.7
Rw30 node_b node_b__d6 2
Rw31 node_b node_b__d7 2
Rw32 node_b node_b__d8 2
Rw33 node_b node_b__d9 2
Rw34 node_b node_b__s11 9
Rw35 lo_p lo_p__g10 8
Rw36 lo_p lo_p__g12 0.3
Rw37 lo_n lo_n__g11 10
Rw38 mix_p mix_p__d10 11
Rw39 mix_p mix_p__d12 0.4
Rw40 mix_n mix_n__d11 12
Rw41 vb_cs vb_cs__bias 3
Cw1 cs_gate__top vss 1.2e-15
"""

HEADER = ".subckt algmix_core rf_in vb_cg vb_cs lo_p lo_n node_a node_b mix_p mix_n vss\n"

# A neighbour cell reuses the port names, and its resistor must not count.
NEIGHBOUR = """\
.subckt mixer_load vdd vss vbp_bleed node_a node_b mix_p mix_n
R1 node_b mix_p 1
R2 lo_p lo_p__g10 1
.ends mixer_load
"""

EXPECTED = {
    "cs_gate": 2.25,
    "vb_cg": 5.0,
    "vss_cs": 3.0,
    "rf_in": 3.0,
    "node_a_cg": 1.5,
    "node_a_quad": 6.0,
    "node_b_cs": 0.5,
    "node_b_quad": 9.0,
    "lo_p": 8.0,
    "lo_n": 10.0,
    "mix_p": 11.0,
    "mix_n": 12.0,
}


def core(devices=DEVICES, wires=WIRES):
    return f"* cells\n{NEIGHBOUR}\n{HEADER}{devices}{wires}.ends algmix_core\n"


def ohms(text):
    return {name: found[2] for name, found in wire.wire_resistances(text).items()}


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# Networks
# ----------------------------------------------------------------------

def test_series_and_parallel():
    series = [("a", "m", 10.0), ("m", "b", 10.0)]
    parallel = [("a", "b", 10.0), ("b", "a", 10.0)]
    assert wire.effective_resistance(series, {"a"}, {"b"}) == pytest.approx(20.0, rel=1e-12)
    assert wire.effective_resistance(parallel, {"a"}, {"b"}) == pytest.approx(5.0, rel=1e-12)


def test_trunk_fanning_out_to_four_gates():
    resistors = [("port", "hub", 2.0)] + [("hub", f"gate{number}", 1.0) for number in range(4)]
    gates = {f"gate{number}" for number in range(4)}
    assert wire.effective_resistance(resistors, {"port"}, gates) == pytest.approx(2.25, rel=1e-12)


def test_tied_sets_depend_on_which_node_drives():
    chain = [("a", "b", 1.0), ("b", "c", 2.0)]
    assert wire.effective_resistance(chain, {"a"}, {"b", "c"}) == pytest.approx(1.0, rel=1e-12)
    assert wire.effective_resistance(chain, {"b"}, {"a", "c"}) == pytest.approx(2 / 3, rel=1e-12)
    assert wire.effective_resistance(chain, {"c"}, {"a", "b"}) == pytest.approx(2.0, rel=1e-12)


def test_islands_and_stubs_do_not_count():
    resistors = [("a", "b", 4.0), ("b", "stub", 1.0), ("x", "y", 1.0)]
    assert wire.effective_resistance(resistors, {"a"}, {"b"}) == pytest.approx(4.0, rel=1e-12)


# ----------------------------------------------------------------------
# Extracted core
# ----------------------------------------------------------------------

def test_every_path_of_the_core():
    found = ohms(core())
    assert list(found) == list(EXPECTED)
    for name, value in EXPECTED.items():
        assert found[name] == pytest.approx(value, rel=1e-9), name


def test_continuation_lines_and_upper_case():
    devices = DEVICES.replace(" vss__s6 vss__b6 ", "\n+ vss__s6 vss__b6\n+ ")
    wires = WIRES.replace("Rw27 node_a node_a__d5 1.5", "RW27 NODE_A\n+ NODE_A__D5 1.5")
    assert ohms(core(devices, wires)) == pytest.approx(EXPECTED, rel=1e-9)


def test_instance_names_do_not_matter():
    devices = "".join(f"X{100 - number} " + line.split(" ", 1)[1] + "\n"
                      for number, line in enumerate(DEVICES.splitlines()))
    assert ohms(core(devices)) == pytest.approx(EXPECTED, rel=1e-9)


def test_command_line_prints_every_path(tmp_path, capsys):
    assert wire.main([str(write(tmp_path, core()))]) == 0
    lines = [line.split() for line in capsys.readouterr().out.splitlines() if line.startswith("wire ")]
    assert {words[1]: float(words[2]) for words in lines} == pytest.approx(EXPECTED, rel=1e-5)


def test_module_runs_as_a_program(tmp_path):
    run = subprocess.run([sys.executable, "-m", "measure.wire_resistance", str(write(tmp_path, core()))],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "wire cs_gate 2.25" in run.stdout.splitlines()


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

def test_missing_file_exits_nonzero(tmp_path):
    run = subprocess.run([sys.executable, "-m", "measure.wire_resistance", str(tmp_path / "none.spice")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "no netlist" in run.stderr


def test_netlist_without_the_core(tmp_path, capsys):
    assert wire.main([str(write(tmp_path, f"* cells\n{NEIGHBOUR}"))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "algmix_core" in captured.err
    with pytest.raises(runlog.MeasureError):
        wire.wire_resistances(core().replace(".ends algmix_core", ""))


@pytest.mark.parametrize("line", ["Rw24 rf_in rf_in__s5 3x", "Rw24 rf_in rf_in__s5", "Rw24 rf_in rf_in__s5 -3",
                                  "Rw24 rf_in rf_in__s5 nan"])
def test_garbled_resistor(line):
    with pytest.raises(runlog.MeasureError, match="resistor"):
        wire.wire_resistances(core(wires=WIRES.replace("Rw24 rf_in rf_in__s5 3", line)))


def test_garbled_device():
    with pytest.raises(runlog.MeasureError, match="nfet"):
        wire.wire_resistances(core(DEVICES.replace("w=2 l=0.18", "w=2 l=0.18u", 1)))
    with pytest.raises(runlog.MeasureError, match="nfet"):
        wire.wire_resistances(core(DEVICES.replace("vss__s6 vss__b6", "vss__s6")))


def test_disconnected_sink():
    with pytest.raises(runlog.MeasureError, match="cs_gate__g8"):
        wire.wire_resistances(core(wires=WIRES.replace("Rw4 cs_gate__hub cs_gate__g8 1\n", "")))
    with pytest.raises(runlog.MeasureError, match="path lo_n"):
        wire.wire_resistances(core(wires=WIRES.replace("Rw37 lo_n lo_n__g11 10\n", "")))


def test_empty_sink_set():
    without_quad = DEVICES.replace("lo_n__g11 node_b__s11 vss__b11 " + NFET + " l=0.18",
                                   "lo_n__g11 node_b__s11 vss__b11 " + NFET + " l=0.15")
    with pytest.raises(runlog.MeasureError, match="path node_b_quad: no sink"):
        wire.wire_resistances(core(without_quad))


def test_missing_or_doubled_mim():
    with pytest.raises(runlog.MeasureError, match="0 MIMs between cs_gate and rf_in"):
        wire.wire_resistances(core(DEVICES.replace("X1 cs_gate__top", "X1 vss__top")))
    doubled = DEVICES + f"X14 vb_cg__top2 vss__byp2 {MIM} l=30 w=30\n"
    with pytest.raises(runlog.MeasureError, match="2 MIMs between vb_cg and vss"):
        wire.wire_resistances(core(doubled))


def test_core_without_wire_resistors():
    with pytest.raises(runlog.MeasureError, match="no wire resistors"):
        wire.wire_resistances(core(wires=""))
