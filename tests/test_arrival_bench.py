#------------------------------------------------------------------------------
# test_arrival_bench.py   ngspice side of the D-arrival sweep
#------------------------------------------------------------------------------

import pathlib
import subprocess

import pytest

ROOT  = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "arrival" / "ngspice.tcl"
CELL  = ROOT / "cells" / "canary_dff_1" / "canary_dff_1.cdl"

# Stands in for ngspice: every transient returns the levels that the test
# sets for each copy, so that the table is written from known results.
STUB = r"""
namespace eval ngspice {}
proc ngspice::open {deck} { return [dict create transients 0] }
proc ngspice::command {simvar lines} { return [list] }
proc ngspice::errors {reply} {}
proc ngspice::close {simvar} { return 0.0 }
proc ngspice::tran {simvar step stop {missing 0}} {
    upvar 1 $simvar sim
    dict incr sim transients
    global results
    return $results
}
"""


def tcl(script):
    wrapped = (f"source {{{BENCH}}}\n{STUB}\n"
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
# Arrival grid
#------------------------------------------------------------------------------

def test_points_run_from_early_to_late():
    assert value("arrival::points 20 -10 10") == "20 10 0 -10"


def test_points_must_run_from_early_to_late():
    fails("arrival::points -10 20 10", "from early to late")
    fails("arrival::points 20 20 10", "from early to late")


def test_points_need_a_positive_whole_step():
    fails("arrival::points 20 -10 0", "from early to late")
    fails("arrival::points 20 -10 2.5", "whole picoseconds")
    fails("arrival::points 20 x 5", "whole picoseconds")


def test_points_stop_at_four_hundred():
    assert len(value("arrival::points 399 0 1").split()) == 400
    fails("arrival::points 400 0 1", "more than one sweep should hold")


def test_points_stop_at_the_deck_start():
    assert value("arrival::points 1100 1090 10") == "1100 1090"
    fails("arrival::points 1101 1090 1", "earlier than the deck's start allows")


def test_a_reference_arrival_comes_first():
    assert value("arrival::points 20 -10 10 1000") == "1000 20 10 0 -10"
    assert value("arrival::points 20 -10 10 1100") == "1100 20 10 0 -10"
    fails("arrival::points 20 -10 10 1101", "earlier than the deck's start allows")
    fails("arrival::points 20 -10 10 20", "must be earlier than the grid's first")
    fails("arrival::points 20 -10 10 x", "whole picoseconds")


def test_a_reference_arrival_counts_towards_the_limit():
    assert len(value("arrival::points 398 0 1 1000").split()) == 400
    fails("arrival::points 399 0 1 1000", "more than one sweep should hold")


def test_data_crosses_half_supply_at_the_arrival():
    # 100 ps before the swept edge at 2.5 ns, 0.05 ns slew: 50% at 2.4 ns
    points = [float(word) for word in value("arrival::data rise 100 1.8").split()]
    (t0, v0), (t1, v1), (t2, v2) = zip(points[0::2], points[1::2])
    assert (v0, v1, v2) == (0.0, 0.0, 1.8)
    assert (t1 + t2) / 2 == pytest.approx(2.4)
    assert (t2 - t1) * 0.6 == pytest.approx(0.05)
    falling = [float(word) for word in value("arrival::data fall 100 1.8").split()]
    assert falling[1::2] == [1.8, 1.8, 0.0]


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def test_deck_starts_each_slave_at_the_old_level(tmp_path):
    deck = tmp_path / "sweep.sp"
    value(f"arrival::deck canary_dff_1 [char::corner tt_025C_1v80] {{{CELL}}} {{{deck}}} "
          "{rise fall}")
    text = deck.read_text()
    assert ".ic v(x1.sn)=0 v(x1.sq)=1.8\n" in text
    assert ".ic v(x2.sn)=1.8 v(x2.sq)=0\n" in text
    assert text.count("canary_dff_1\n") == 2
    assert ".meas tran q_2 find v(q_2) at=4.4800n" in text


def test_deck_clock_runs_one_cycle_before_the_swept_edge(tmp_path):
    # rises at 0.2 ns, falls 1 ns later, rises again at 2.5 ns and falls
    # 2 ns after that; each middle lies half a 0.05 ns ramp into its edge
    deck = tmp_path / "sweep.sp"
    value(f"arrival::deck canary_dff_1 [char::corner tt_025C_1v80] {{{CELL}}} {{{deck}}} {{rise}}")
    text = deck.read_text()
    clock = [line for line in text.splitlines() if line.startswith("vclk ")]
    assert len(clock) == 1
    words = clock[0].split("pwl(")[1].rstrip(")").split()
    times = [float(word.rstrip("n")) for word in words[0::2]]
    levels = [float(word) for word in words[1::2]]
    assert levels == [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0]
    middles = [(times[k] + times[k + 1]) / 2 for k in (1, 3, 5, 7)]
    assert middles == pytest.approx([0.2, 1.2, 2.5, 4.5])
    # delays are measured from the swept edge, after the first cycle
    assert "trig v(clk) val=0.9 td=1.3n rise=1 targ v(q_1) val=0.9 td=1.3n cross=1" in text
    assert "trig v(clk) val=0.9 td=1.3n rise=1 targ v(err_pre_1) val=0.9 td=1.3n rise=1" in text


#------------------------------------------------------------------------------
# Table
#------------------------------------------------------------------------------

def run_with(tmp_path, results, first="20", last="10"):
    out = tmp_path / "out"
    script = (f"set results [dict create {results}]\n"
              f"arrival::run canary_dff_1 tt_025C_1v80 {{{CELL}}} {{{out}}} {first} {last} 10")
    return tcl(script), out


def test_levels_are_read_against_half_supply(tmp_path):
    # copies 1, 2 rise and 3, 4 fall; 0.91 V is above half of 1.80 V
    results = ("q_1 0.91 e_1 0.89 q_2 0.89 e_2 0.91 "
               "q_3 0.89 e_3 0.91 q_4 0.91 e_4 0.89 cq_1 2.5e-10 te_2 -1e-11")
    result, out = run_with(tmp_path, results)
    assert result.returncode == 0, result.stderr
    rows = (out / "canary_dff_1.table").read_text().split("\n")
    assert rows[0] == "edge arrival_ps captured predicted"
    assert [row.split() for row in rows[1:5]] == [
        ["rise", "20", "1", "0"], ["rise", "10", "0", "1"],
        ["fall", "20", "1", "1"], ["fall", "10", "0", "0"]]
    delays = (out / "canary_dff_1.delays").read_text().split("\n")
    assert delays[1].split() == ["rise", "20", "250.0", "-"]
    assert delays[2].split() == ["rise", "10", "-", "-10.0"]


def test_a_missing_level_fails(tmp_path):
    results = "q_1 0.9 e_1 0 q_2 0.9 e_2 0 q_3 0.9 q_4 0.9 e_4 0"
    result, out = run_with(tmp_path, results)
    assert result.returncode != 0
    assert "no result e_3" in result.stderr
    assert not (out / "canary_dff_1.table").exists()


def test_a_missing_netlist_fails(tmp_path):
    script = (f"arrival::run canary_dff_1 tt_025C_1v80 {{{tmp_path / 'none.spice'}}} "
              f"{{{tmp_path / 'out'}}} 20 10 10")
    result = tcl(script)
    assert result.returncode != 0
    assert "no netlist" in result.stderr
