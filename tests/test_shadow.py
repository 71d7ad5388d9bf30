#------------------------------------------------------------------------------
# test_shadow.py   Shadow path apart and the hand check of pre_edge
#------------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

ROOT  = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "pre" / "shadow.tcl"

sys.path.insert(0, str(ROOT / "benches" / "pre"))
import hand  # noqa: E402


def tcl(script):
    wrapped = (f"source {{{BENCH}}}\n"
               f"if {{[catch {{{script}}} message]}} {{ puts stderr $message; exit 1 }}\n")
    return subprocess.run(["tclsh"], input=wrapped, capture_output=True, text=True, timeout=60)


def value(script):
    result = tcl(f"puts [{script}]")
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def fails(script, message):
    result = tcl(script)
    assert result.returncode != 0
    assert message in result.stderr


#------------------------------------------------------------------------------
# Latch threshold
#------------------------------------------------------------------------------

ROWS = "{rise 30 1} {rise 20 1} {rise 10 0} {rise 0 0} {fall 40 1} {fall 30 0} {fall 20 0}"


def test_threshold_is_the_latest_arrival_taken():
    assert value(f"shadow::threshold {{{ROWS}}} rise") == "20"
    assert value(f"shadow::threshold {{{ROWS}}} fall") == "40"


def test_threshold_does_not_depend_on_row_order():
    reversed_rows = " ".join("{" + row + "}" for row in reversed(ROWS[1:-1].split("} {")))
    assert value(f"shadow::threshold {{{reversed_rows}}} rise") == "20"
    assert value(f"shadow::threshold {{{reversed_rows}}} fall") == "40"
    assert value("shadow::threshold {{rise 0 0} {rise 10 1} {rise -10 0} {rise 20 1}} rise") == "10"


@pytest.mark.parametrize("rows, message", [
    ("{rise 30 0} {rise 20 0}", "earliest arrival of a rise of D is not taken"),
    ("{rise 30 1} {rise 20 1}", "latest arrival of a rise of D is still taken"),
    ("{rise 30 1} {rise 20 0} {rise 10 1} {rise 0 0}", "taken again after a miss"),
    ("{rise 30 1} {rise 2x 0}", "unusable sweep row"),
    ("{rise 30 1} {rise 20 y}", "unusable sweep row"),
    ("{fall 30 1} {fall 20 0}", "no sweep rows of a rise of D"),
])
def test_unusable_sweeps_fail(rows, message):
    fails(f"shadow::threshold {{{rows}}} rise", message)


#------------------------------------------------------------------------------
# Cut netlist and trace
#------------------------------------------------------------------------------

NETLIST = """* test cell
.subckt canary_dff_1 CLK D VGND VNB VPB VPWR ERR_PRE Q
X0 dd d2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 VPWR d2 dd VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
X2 d2 d1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 hn clkb dd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 d2 VGND 1e-16
.ends
"""


def test_cut_gives_the_last_stage_its_own_input(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    out = tmp_path / "cut.spice"
    assert tcl(f"shadow::cut {{{netlist}}} canary_dff_1 {{{out}}}").returncode == 0
    lines = out.read_text().splitlines()
    assert lines[1] == ".subckt canary_dff_1_cut CLK D VGND VNB VPB VPWR ERR_PRE Q SIN"
    assert lines[2].startswith("X0 dd SIN VGND ")
    assert lines[3].startswith("X1 VPWR SIN dd ")
    assert lines[4].startswith("X2 d2 d1 VGND ")
    assert lines[6] == "Cw0 d2 VGND 1e-16"


@pytest.mark.parametrize("change, message", [
    (("X1 VPWR d2 dd", "X1 VPWR d1 dd"), "1 devices from d2 to dd, not 2"),
    ((".subckt canary_dff_1 ", ".subckt other "), "holds no subcircuit canary_dff_1"),
])
def test_cut_of_an_unexpected_netlist_fails(tmp_path, change, message):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST.replace(*change))
    fails(f"shadow::cut {{{netlist}}} canary_dff_1 {{{tmp_path / 'cut.spice'}}}", message)


def test_cut_of_a_missing_netlist_fails(tmp_path):
    fails(f"shadow::cut {{{tmp_path / 'none.spice'}}} canary_dff_1 {{{tmp_path / 'cut.spice'}}}", "none.spice")


def test_shape_is_read_around_the_middle(tmp_path):
    trace = tmp_path / "d2.txt"
    # a ramp from 0 V at 1.0 ns to 1.8 V at 1.2 ns
    trace.write_text("".join(f" {t * 1e-9:.6e} {min(max((t - 1.0) * 9.0, 0.0), 1.8):.6e}\n"
                             for t in [0.5 + 0.005 * k for k in range(301)]))
    points = value(f"shadow::shape {{{trace}}} 1.1").split()
    assert len(points) == 2 * 61
    assert points[0] == "-0.2000" and float(points[1]) == pytest.approx(0.0)
    assert points[40] == "0.0000" and float(points[41]) == pytest.approx(0.9)
    assert points[-2] == "0.4000" and float(points[-1]) == pytest.approx(1.8)


def test_short_or_garbled_trace_fails(tmp_path):
    trace = tmp_path / "d2.txt"
    trace.write_text(" 1.0e-09 0.0\n 1.2e-09 1.8\n")
    fails(f"shadow::shape {{{trace}}} 1.1", "does not reach")
    trace.write_text(" 1.0e-09 0.0\n 1.2e-09 x\n")
    fails(f"shadow::shape {{{trace}}} 1.1", "unparsed line")


#------------------------------------------------------------------------------
# Hand check
#------------------------------------------------------------------------------

PRE_EDGE = {"rise": 330.0, "fall": 380.0}
ELEMENT  = {"rise": 220.0, "fall": 225.0}
SETUP    = {"rise": 110.0, "fall": 150.0}


def test_parts_that_add_up_pass():
    assert hand.disagreements(PRE_EDGE, ELEMENT, SETUP) == []


@pytest.mark.parametrize("edge, setup, passes", [
    # rise: 330 - 220 = 110 ps; 20% of the setup either way
    ("rise", 91.7, True), ("rise", 91.6, False), ("rise", 137.5, True), ("rise", 137.6, False),
    # fall: 380 - 225 = 155 ps
    ("fall", 129.2, True), ("fall", 129.1, False), ("fall", 193.7, True), ("fall", 193.8, False),
])
def test_limit_is_twenty_percent_of_the_stage_setup(edge, setup, passes):
    setups = dict(SETUP, **{edge: setup})
    problems = hand.disagreements(PRE_EDGE, ELEMENT, setups)
    assert (problems == []) == passes
    if not passes:
        assert problems[0].startswith(f"{edge}:")


def test_swapped_edges_fail():
    swapped = {"rise": PRE_EDGE["fall"], "fall": PRE_EDGE["rise"]}
    assert len(hand.disagreements(swapped, ELEMENT, SETUP)) == 2


def test_first_rise_instead_of_the_level_fails():
    # the error the review found: pre_edge about 0.4 ns late
    late = {edge: value + 400.0 for edge, value in PRE_EDGE.items()}
    assert len(hand.disagreements(late, ELEMENT, SETUP)) == 2


def test_missing_or_non_positive_figures_fail():
    with pytest.raises(hand.FigureError, match="no pre_edge figure of a fall"):
        hand.disagreements({"rise": 330.0}, ELEMENT, SETUP)
    with pytest.raises(hand.FigureError, match="not positive"):
        hand.disagreements(PRE_EDGE, ELEMENT, dict(SETUP, rise=0.0))


def test_figures_file_is_read_by_name(tmp_path):
    path = tmp_path / "shadow.txt"
    path.write_text("element_rise_ps = 218.4\nshadow tt: 5 transients, 1.0 CPU-s\nstage_setup_rise_ps = 114\n")
    assert hand.read_figures(path, ["stage_setup_rise_ps", "element_rise_ps"]) == \
        {"stage_setup_rise_ps": 114.0, "element_rise_ps": 218.4}
    with pytest.raises(hand.FigureError, match="no figure element_fall_ps"):
        hand.read_figures(path, ["element_fall_ps"])
    path.write_text("element_rise_ps = 2x\n")
    with pytest.raises(hand.FigureError, match="is no number"):
        hand.read_figures(path, ["element_rise_ps"])
    with pytest.raises(hand.FigureError, match="no figures file"):
        hand.read_figures(tmp_path / "none.txt", ["element_rise_ps"])


#------------------------------------------------------------------------------
# Hand check of the extracted canary at tt_025C_1v80
#------------------------------------------------------------------------------

SHADOW = ROOT / "build" / "pre" / "tt_025C_1v80" / "shadow.txt"
PRE    = ROOT / "build" / "signoff" / "cells" / "spec" / "pre" / "tt_025C_1v80" / "command.log"


# The Liberty attribute t_dly is pre_edge less capture, so pre_edge less
# t_dly would give back the capture. The delay of the first two stages
# comes from the separate run of the whole cell instead (`make shadow`).
def test_pre_edge_is_the_sum_of_the_shadow_path_parts():
    names = [f"{part}_{edge}_ps" for part in ("element", "stage_setup") for edge in hand.EDGES]
    parts = hand.read_figures(SHADOW, names)
    pre = hand.read_figures(PRE, [f"canary_dff_1_pre_edge_{edge}_ps" for edge in hand.EDGES])
    problems = hand.disagreements(
        {edge: pre[f"canary_dff_1_pre_edge_{edge}_ps"] for edge in hand.EDGES},
        {edge: parts[f"element_{edge}_ps"] for edge in hand.EDGES},
        {edge: parts[f"stage_setup_{edge}_ps"] for edge in hand.EDGES})
    assert problems == []
