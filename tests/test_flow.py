# ======================================================================
# test_flow.py: flow figures and netlist conversion
# ======================================================================

import json
import pathlib

import pytest

from flow import netlist_to_spice as convert
from flow import run

KIT_SPICE = """\
* cells of a small kit
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__ha_1 A B VGND VNB VPB VPWR COUT
+ SUM
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
"""

KIT_VERILOG = """\
module sky130_fd_sc_hd__dfrtp_1 (
    Q      ,
    CLK    ,
    D      ,
    RESET_B
);
    output Q      ;
    input  CLK    ;
    input  D      ;
    input  RESET_B;

    // Voltage supply signals
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB ;
    supply0 VNB ;
endmodule
module sky130_fd_sc_hd__ha_1 (
    COUT,
    SUM ,
    A   ,
    B
);
    output COUT;
    output SUM ;
    input  A   ;
    input  B   ;
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB ;
    supply0 VNB ;
endmodule
module sky130_fd_sc_hd__nand2_1 (
    Y,
    A,
    B
);
    output Y;
    input  A;
    input  B;
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB ;
    supply0 VNB ;
endmodule
module sky130_fd_sc_hd__fill_1 ();
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB ;
    supply0 VNB ;
endmodule
module sky130_fd_sc_hd__tapvpwrvgnd_1 ();
    supply1 VPWR;
    supply0 VGND;
endmodule
"""

NETLIST = """\
module sequencer (clk, en, fc, ready, rst_n);
 input clk;
 input en;
 output fc;
 output ready;
 input rst_n;

 wire \\count[0] ;
 wire [1:0] bus;

 // the flop takes D before CLK in the netlist, CLK first in the kit
 sky130_fd_sc_hd__dfrtp_1 \\count[0]$_DFF_  (.D(en),
    .Q(\\count[0] ),
    .RESET_B(rst_n),
    .CLK(clk));
 sky130_fd_sc_hd__ha_1 _1_ (.A(\\count[0] ),
    .B(bus[1]),
    .SUM(fc));
 sky130_fd_sc_hd__nand2_1 _2_ (.A(1'b1), .B(\\count[0] ), .Y(ready));
 sky130_fd_sc_hd__fill_1 FILLER_0 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule
"""


# ----------------------------------------------------------------------
# Netlist conversion
# ----------------------------------------------------------------------

def body(text):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
    return lines[start:]


def test_conversion_known_answer():
    text, cells, dropped = convert.convert(NETLIST, KIT_SPICE, KIT_VERILOG)
    assert body(text) == [
        ".subckt sequencer clk rst_n en fc ready vdd vss",
        "xcount_0___DFF_ clk en rst_n vss vss vdd vdd count_0_ sky130_fd_sc_hd__dfrtp_1",
        "x_1_ count_0_ bus_1_ vss vss vdd vdd _1__COUT_open fc sky130_fd_sc_hd__ha_1",
        "x_2_ vdd count_0_ vss vss vdd vdd ready sky130_fd_sc_hd__nand2_1",
        ".ends sequencer",
    ]
    assert cells == 3
    assert dropped == ["FILLER_0", "TAP_1"]


def test_conversion_on_the_kit_views():
    text, _, _ = convert.convert(NETLIST, convert.KIT_SPICE.read_text(), convert.KIT_VERILOG.read_text())
    assert "xcount_0___DFF_ clk en rst_n vss vss vdd vdd count_0_ sky130_fd_sc_hd__dfrtp_1" in text


@pytest.mark.parametrize("netlist, message", [
    (NETLIST.replace("endmodule\n", ""), "no complete module"),
    (NETLIST.replace(".D(en)", "en"), "named connections"),
    (NETLIST.replace(".RESET_B(rst_n),", ""), "input RESET_B"),
    (NETLIST.replace("nand2_1", "nokit_1"), "not a kit cell"),
    (NETLIST.replace(".Y(ready)", ".Z(ready)"), "no pin Z"),
    (NETLIST.replace(" output ready;\n", "").replace("fc, ready,", "fc,"), "has ports"),
    (NETLIST.replace("(.A(1'b1),", "(.A(1'b1) @"), "unreadable"),
    (NETLIST.replace("module sequencer", "module other"), "no complete module"),
])
def test_conversion_rejects_garbled_netlists(netlist, message):
    with pytest.raises(convert.NetlistError, match=message):
        convert.convert(netlist, KIT_SPICE, KIT_VERILOG)


def test_conversion_rejects_an_empty_kit():
    with pytest.raises(convert.NetlistError):
        convert.convert(NETLIST, "* nothing\n", KIT_VERILOG)
    with pytest.raises(convert.NetlistError):
        convert.convert(NETLIST, KIT_SPICE, "// nothing\n")


def test_conversion_command_fails_on_missing_input(tmp_path):
    output = tmp_path / "sequencer.spice"
    assert convert.main([str(tmp_path / "missing.v"), str(output)]) != 0
    assert not output.exists()


def test_conversion_command_fails_on_garbled_input(tmp_path):
    netlist = tmp_path / "garbled.v"
    netlist.write_text(NETLIST[:200])
    output = tmp_path / "sequencer.spice"
    assert convert.main([str(netlist), str(output)]) != 0
    assert not output.exists()


# ----------------------------------------------------------------------
# Flow figures
# ----------------------------------------------------------------------

DRC_REPORT = """\
violation type: Short
\tsrcs: net1 net3
\tbbox = ( 10.2, 20.1 ) - ( 10.4, 20.3 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net2 _04_
\tbbox = ( 12.0, 8.1 ) - ( 12.1, 8.3 ) on Layer met2
"""

ANTENNA_REPORT = """\
Net: net1
  Pin:   _09_/B (sky130_fd_sc_hd__and2b_2)
    Layer: met1
      Partial area ratio:  512.00
      Required ratio:  400.00 (Gate area) (VIOLATED)

Net: clear_n
  Pin:   _08_/X (sky130_fd_sc_hd__and2_1)
    Layer: met2
      Partial area ratio:  430.00
      Required ratio:  400.00 (Gate area) (VIOLATED)
"""


def run_folder(tmp_path, setup=4.91, hold=0.093, drc="", antennas=""):
    reports = tmp_path / "reports" / run.STAGE
    logs = tmp_path / "logs" / run.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup,
        "finish__timing__hold__ws": hold,
        "finish__design__instance__count": 40,
        "finish__design__instance__area": 354.09,
        "finish__design__die__area": 2500,
    }))
    (reports / "5_route_drc.rpt").write_text(drc)
    (reports / "drt_antennas.log").write_text(antennas)
    return tmp_path


def test_counts_known_answer(tmp_path):
    (tmp_path / "drc.rpt").write_text(DRC_REPORT)
    (tmp_path / "ant.log").write_text(ANTENNA_REPORT)
    (tmp_path / "empty").write_text("")
    assert run.drc_count(tmp_path / "drc.rpt") == 2
    assert run.antenna_count(tmp_path / "ant.log") == 2
    assert run.drc_count(tmp_path / "empty") == 0
    assert run.antenna_count(tmp_path / "empty") == 0


def test_counts_reject_garbled_and_missing_reports(tmp_path):
    (tmp_path / "garbled").write_text("Total violations 3\n")
    for count in (run.drc_count, run.antenna_count):
        with pytest.raises(run.FlowError):
            count(tmp_path / "garbled")
        with pytest.raises(run.FlowError):
            count(tmp_path / "missing")


def test_corner_slacks_in_ns():
    text = "noise\ncorner_slack slow 4.9e-09 7.8e-10\ncorner_slack fast 5.8e-09 9.3e-11\n"
    assert run.corner_slacks(text) == {"slow": pytest.approx((4.9, 0.78)), "fast": pytest.approx((5.8, 0.093))}


@pytest.mark.parametrize("text", [
    "corner_slack slow 4.9e-09 7.8e-10\n",
    "corner_slack slow 4.9e-09 7.8e-10\ncorner_slack fast 5.8e-09 INF\n",
    "corner_slack slow 4.9e-09\ncorner_slack fast 5.8e-09 9.3e-11\n",
    "",
])
def test_corner_slacks_reject_garbled_text(text):
    with pytest.raises(run.FlowError):
        run.corner_slacks(text)


@pytest.mark.parametrize("slow, fast", [((4.91, 0.78), (5.85, 0.093)), ((5.85, 0.093), (4.91, 0.78))])
def test_figures_take_the_worst_corner(tmp_path, slow, fast):
    corners = f"corner_slack slow {slow[0] * 1e-9} {slow[1] * 1e-9}\ncorner_slack fast {fast[0] * 1e-9} {fast[1] * 1e-9}\n"
    result = run.figures(run_folder(tmp_path, setup=4.91, hold=0.093), corners)
    assert result["setup_slack_ns"] == pytest.approx(4.91)
    assert result["hold_slack_ns"] == pytest.approx(0.093)
    assert result["setup_slack_slow_ns"] == pytest.approx(slow[0])
    assert result["hold_slack_fast_ns"] == pytest.approx(fast[1])
    assert result["violations"] == 0


def test_figures_reject_a_worst_slack_that_is_not_the_worst(tmp_path):
    corners = "corner_slack slow 4.91e-9 0.78e-9\ncorner_slack fast 5.85e-9 0.093e-9\n"
    with pytest.raises(run.FlowError, match="hold"):
        run.figures(run_folder(tmp_path, setup=4.91, hold=0.78), corners)


def test_figures_add_drc_and_antenna_violations(tmp_path):
    corners = "corner_slack slow 4.91e-9 0.78e-9\ncorner_slack fast 5.85e-9 0.093e-9\n"
    result = run.figures(run_folder(tmp_path, drc=DRC_REPORT, antennas=ANTENNA_REPORT), corners)
    assert (result["drc_violations"], result["antenna_violations"], result["violations"]) == (2, 2, 4)


@pytest.mark.parametrize("missing", ["reports/{}/5_route_drc.rpt", "reports/{}/drt_antennas.log", "logs/{}/6_report.json"])
def test_figures_fail_on_a_missing_report(tmp_path, missing):
    folder = run_folder(tmp_path)
    (folder / missing.format(run.STAGE)).unlink()
    with pytest.raises(run.FlowError):
        run.figures(folder, "corner_slack slow 4.91e-9 0.78e-9\ncorner_slack fast 5.85e-9 0.093e-9\n")


def test_figures_fail_on_a_missing_metric(tmp_path):
    folder = run_folder(tmp_path)
    path = folder / "logs" / run.STAGE / "6_report.json"
    data = json.loads(path.read_text())
    del data["finish__timing__hold__ws"]
    path.write_text(json.dumps(data))
    with pytest.raises(run.FlowError, match="hold"):
        run.figures(folder, "corner_slack slow 4.91e-9 0.78e-9\ncorner_slack fast 5.85e-9 0.093e-9\n")


def test_runner_fails_without_the_flow(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    assert run.main(["--work", str(tmp_path / "work")]) != 0
