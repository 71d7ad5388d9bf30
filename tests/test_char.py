#------------------------------------------------------------------------------
# test_char.py   Characteriser searches, tables and failures
#------------------------------------------------------------------------------

import collections
import itertools
import os
import pathlib
import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

ROOT    = pathlib.Path(__file__).resolve().parent.parent
CHAR    = ROOT / "char"
CASES   = ROOT / "tests" / "cases" / "char"
CORNERS = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]

# table grid of the library (ns, pF)
SLEWS       = [0.01, 0.05, 0.15, 0.5, 1.5]
LOADS       = [0.0005, 0.002, 0.006, 0.02, 0.06]
CONSTRAINTS = [0.05, 0.5]


def tcl(script, *parts):
    sources = "".join(f"source {{{CHAR / part}}}\n" for part in parts)
    wrapped = sources + f"if {{[catch {{{script}}} message]}} {{ puts stderr $message; exit 1 }}\n"
    return subprocess.run(["tclsh"], input=wrapped, capture_output=True, text=True, timeout=60)


def tcl_value(script, *parts):
    result = tcl(f"puts [{script}]", *parts)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def text(value):
    return str(getattr(value, "value", value)).strip('"')


def array(group, name):
    return group.get_array(name).flatten().tolist()


def committed(corner):
    path = ROOT / "lib" / f"canary_{corner}.lib"
    assert path.is_file(), f"no committed Liberty file {path}"
    return parse_liberty(path.read_text())


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT must be set"
    path = pathlib.Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert path.is_file(), f"no device models at {path}"
    return path


#------------------------------------------------------------------------------
# Secant search on synthetic criteria
#------------------------------------------------------------------------------

# The criterion climbs from a plateau of -0.1 through zero at the root, and
# from 15 ps below the root the cell fails to switch, as in a setup pushout.
CRITERION = """
proc criterion {root x} {
    set cliff [expr {$root - 0.02}]
    if {$x - $cliff <= 0.005} {
        return fail
    }
    return [expr {-0.1 + 0.002 / ($x - $cliff)}]
}

proc run {root} {
    set search [search::start 0.0 [criterion $root $search::reach]]
    while {![search::done $search]} {
        set search [search::step $search [criterion $root [dict get $search x]]]
    }
    return [list [search::result $search] [dict get $search low] [dict get $search count]]
}
"""


def criterion(root, x):
    cliff = root - 0.02
    if x - cliff <= 0.005:
        return "fail"
    return -0.1 + 0.002 / (x - cliff)


def passes(value):
    return value != "fail" and value <= 0


@pytest.mark.parametrize("root", [-0.9, -0.3, -0.0423, 0.0, 0.0175, 0.31, 0.87])
def test_search_converges_to_the_root(root):
    result, low, _ = map(float, tcl_value(f"{CRITERION}\nrun {root}", "search.tcl").split())
    assert passes(criterion(root, result))
    assert not passes(criterion(root, low))
    assert 0 < result - low <= 0.001 * (1 + 1e-9)
    assert root <= result <= root + 0.001 + 1e-12


def test_search_limit_allows_exactly_the_needed_count():
    setup = f"{CRITERION}\nset search::limit 1000\n"
    count = int(tcl_value(f"{setup}lindex [run 0.31] 2", "search.tcl"))
    assert count > 3

    result = tcl(f"{CRITERION}\nset search::limit {count}\nputs [run 0.31]", "search.tcl")
    assert result.returncode == 0, result.stderr

    result = tcl(f"{CRITERION}\nset search::limit {count - 1}\nputs [run 0.31]", "search.tcl")
    assert result.returncode != 0
    assert f"the search did not converge in {count - 1} transients" in result.stderr


@pytest.mark.parametrize("script, message", [
    ("search::start 0.0 fail",  "no passing point at 1.0 ns"),
    ("search::start 0.0 0.05",  "no passing point at 1.0 ns"),
    ("search::start 0.0 abc",   'criterion "abc" is no number'),
    ("search::step [search::start 0.0 -0.1] abc", 'criterion "abc" is no number'),
    # a cell that never fails walks down to -reach and gives up there
    ("set s [search::start 0.0 -0.1]\n"
     "while {1} { set s [search::step $s -0.1] }", "no failing point within 1.0 ns"),
])
def test_search_without_bracket_fails(script, message):
    result = tcl(script, "search.tcl")
    assert result.returncode != 0
    assert message in result.stderr


# A level criterion, as capture and pre_edge use: a number when it passes,
# fail otherwise, so the search bisects.
STEP = """
proc level {root x} {
    expr {$x >= $root ? -0.5 : "fail"}
}

proc run {root} {
    set search [search::start 0.0 [level $root $search::reach]]
    while {![search::done $search]} {
        set search [search::step $search [level $root [dict get $search x]]]
    }
    return [list [search::result $search] [dict get $search low] [dict get $search count]]
}
"""


@pytest.mark.parametrize("root", [-0.3, 0.043, 0.2578, 0.9])
def test_search_bisects_a_level_criterion(root):
    result, low, count = map(float, tcl_value(f"{STEP}\nrun {root}", "search.tcl").split())
    assert low < root <= result
    assert result - low <= 0.001 * (1 + 1e-9)
    assert count <= 20


def test_level_search_limit_allows_exactly_the_needed_count():
    count = int(tcl_value(f"{STEP}\nset search::limit 1000\nlindex [run 0.2578] 2", "search.tcl"))
    result = tcl(f"{STEP}\nset search::limit {count}\nputs [run 0.2578]", "search.tcl")
    assert result.returncode == 0, result.stderr
    result = tcl(f"{STEP}\nset search::limit {count - 1}\nputs [run 0.2578]", "search.tcl")
    assert result.returncode != 0
    assert f"the search did not converge in {count - 1} transients" in result.stderr


# The search brackets 0.2578 between 0.15 and 0.35 ns, so eight halvings
# reach 0.2 / 256 ns; a tolerance just below that takes a ninth.
@pytest.mark.parametrize("tolerance, width", [(0.2 / 256, 0.2 / 256), (0.2 / 256 * (1 - 1e-6), 0.2 / 512)])
def test_level_search_stops_at_the_tolerance(tolerance, width):
    script = f"{STEP}\nset search::tolerance {tolerance!r}\nset r [run 0.2578]\nexpr {{[lindex $r 0] - [lindex $r 1]}}"
    assert float(tcl_value(script, "search.tcl")) == pytest.approx(width, rel=1e-9)


#------------------------------------------------------------------------------
# Pass criterion of one constraint point
#------------------------------------------------------------------------------

def criterion_of(entry, measures, vdd=1.8):
    return tcl(f"puts [char::criterion {{{entry}}} {{{measures}}} {vdd}]", "char.tcl")


@pytest.mark.parametrize("ratio, sign", [(1.099, -1), (1.101, 1)])
def test_setup_pushout_limit(ratio, sign):
    result = criterion_of("id 1 kind setup want 1 reference 0.2",
                          f"f_1 1.8 m_1 {0.2 * ratio}")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(sign * 0.001, abs=1e-9)


@pytest.mark.parametrize("held", [0, 1])
@pytest.mark.parametrize("deviation, sign", [(0.099, -1), (0.101, 1)])
def test_hold_deviation_limit(held, deviation, sign):
    level = 1.8 * held
    moved = level + (1 - 2 * held) * deviation * 1.8
    result = criterion_of(f"id 1 kind hold want {held}", f"f_1 {level} m_1 {moved}")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(sign * 0.001, abs=1e-9)


@pytest.mark.parametrize("entry, measures", [
    ("id 1 kind setup want 1 reference 0.2", "f_1 0.2 m_1 0.2"),
    ("id 1 kind hold want 0",                "f_1 1.7 m_1 0.0"),
    ("id 1 kind hold want 1",                "f_1 1.8"),
    ("id 1 kind setup want 0 reference 0.2", "f_1 0.0"),
])
def test_wrong_level_or_missing_measure_is_a_failure(entry, measures):
    result = criterion_of(entry, measures)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "fail"


def test_missing_final_level_is_an_error():
    result = criterion_of("id 1 kind setup want 1 reference 0.2", "m_1 0.2")
    assert result.returncode != 0
    assert "measure f_1 gave no result" in result.stderr


#------------------------------------------------------------------------------
# Flip-flop hold and the prediction figures
#------------------------------------------------------------------------------

def flipflop_hold(held, measures):
    extreme = "min" if held else "max"
    return criterion_of(f"id 1 kind hold want {held} reference 0.2 extreme {extreme} node n_1_q", measures)


def away(level, share, vdd=1.8):
    """A voltage share of the supply away from the rail of level."""
    return vdd * level + (1 - 2 * level) * share * vdd


# One figure lies just past its limit and the other well inside, in both
# orders, so the larger must be the one reported.
@pytest.mark.parametrize("held", [0, 1])
@pytest.mark.parametrize("ratio, deviation, sign", [
    (1.099, 0.05, -1), (1.101, 0.05, 1),
    (1.05, 0.099, -1), (1.05, 0.101, 1),
])
def test_flipflop_hold_takes_the_larger_of_pushout_and_deviation(held, ratio, deviation, sign):
    result = flipflop_hold(held, f"f_1 {1.8 * held} m_1 {0.2 * ratio} g_1 {away(held, deviation)}")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(sign * 0.001, abs=1e-9)


@pytest.mark.parametrize("measures", [
    "f_1 1.8 m_1 0.2",
    "f_1 1.8 g_1 1.8",
    "f_1 0.0 m_1 0.2 g_1 1.8",
])
def test_flipflop_hold_without_a_settled_capture_is_a_failure(measures):
    result = flipflop_hold(1, measures)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "fail"


def test_flipflop_hold_without_final_level_is_an_error():
    result = flipflop_hold(1, "m_1 0.2 g_1 1.8")
    assert result.returncode != 0
    assert "measure f_1 gave no result" in result.stderr


@pytest.mark.parametrize("want", [0, 1])
@pytest.mark.parametrize("distance, expected", [(0.499, "-0.001"), (0.501, "fail")])
def test_capture_is_the_level_of_q_at_the_falling_edge(want, distance, expected):
    result = criterion_of(f"id 1 kind capture want {want}", f"a_1 {away(want, distance)} e_1 0")
    assert result.returncode == 0, result.stderr
    if expected == "fail":
        assert result.stdout.strip() == "fail"
    else:
        assert float(result.stdout) == pytest.approx(float(expected), abs=1e-9)


@pytest.mark.parametrize("flag, expected", [(0.499, "-0.001"), (0.501, "fail")])
def test_pre_edge_is_the_level_of_err_pre_at_the_falling_edge(flag, expected):
    result = criterion_of("id 1 kind pre_edge want 0", f"a_1 0 e_1 {flag * 1.8}")
    assert result.returncode == 0, result.stderr
    if expected == "fail":
        assert result.stdout.strip() == "fail"
    else:
        assert float(result.stdout) == pytest.approx(float(expected), abs=1e-9)


def test_pre_edge_fails_where_the_master_missed_d():
    # ERR_PRE is low, but Q kept its old level
    result = criterion_of("id 1 kind pre_edge want 1", "a_1 0.1 e_1 0.0")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "fail"


@pytest.mark.parametrize("kind, measures, missing", [
    ("capture",  "e_1 0",   "a_1"),
    ("pre_edge", "e_1 0",   "a_1"),
    ("pre_edge", "a_1 1.8", "e_1"),
])
def test_prediction_level_missing_is_an_error(kind, measures, missing):
    result = criterion_of(f"id 1 kind {kind} want 1", measures)
    assert result.returncode != 0
    assert f"measure {missing} gave no result" in result.stderr


def err_delay(measures):
    entry = "id 1 kind clk_to_err_pre dir rise want 1"
    return tcl(f"puts [char::err_delay {{{entry}}} {{{measures}}} 1.8]", "char.tcl")


@pytest.mark.parametrize("flag, works", [(0.499, False), (0.501, True)])
def test_clk_to_err_pre_needs_err_pre_high_at_the_falling_edge(flag, works):
    result = err_delay(f"a_1 1.8 e_1 {flag * 1.8} c_1 1.5e-10")
    if works:
        assert result.returncode == 0, result.stderr
        assert float(result.stdout) == pytest.approx(0.15, rel=1e-12)
    else:
        assert result.returncode != 0
        assert "ERR_PRE is low at the falling edge of CLK after a rise of D at its setup" in result.stderr


@pytest.mark.parametrize("measures, message", [
    ("a_1 0.2 e_1 1.8 c_1 1.5e-10", "a rise of D at its setup is not captured"),
    ("a_1 1.8 e_1 1.8",             "measure c_1 gave no result"),
    ("e_1 1.8 c_1 1.5e-10",         "measure a_1 gave no result"),
    ("a_1 1.8 e_1 1.8 c_1 1.5e-1x", 'measure c_1 gave "1.5e-1x", which is no number'),
])
def test_clk_to_err_pre_without_its_measures_fails(measures, message):
    result = err_delay(measures)
    assert result.returncode != 0
    assert message in result.stderr


def prediction_figures(figures):
    text = " ".join(f"{name} {{rise {rise} fall {fall}}}" for name, (rise, fall) in figures.items())
    return tcl(f"puts [char::prediction_figures {{{text}}}]", "char.tcl")


# Each edge keeps its own capture and window, and CLK to ERR_PRE is the
# later of the two in either order.
@pytest.mark.parametrize("delay", [(0.187, 0.166), (0.166, 0.187)])
def test_prediction_figures_keep_each_edge(delay):
    result = prediction_figures({"capture": (0.043, 0.106), "pre_edge": (0.258, 0.2625),
                                 "clk_to_err_pre": delay})
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in zip(*[iter(result.stdout.split())] * 2)}
    assert figures == pytest.approx({"capture_rise": 0.043, "capture_fall": 0.106,
                                     "t_dly_rise": 0.258 - 0.043, "t_dly_fall": 0.2625 - 0.106,
                                     "clk_to_err_pre": 0.187}, abs=1e-12)


def test_prediction_window_must_be_open():
    result = prediction_figures({"capture": (0.043, 0.106), "pre_edge": (0.258, 0.106),
                                 "clk_to_err_pre": (0.1, 0.1)})
    assert result.returncode != 0
    assert "pre_edge of a fall of D is not earlier than its capture" in result.stderr
    result = prediction_figures({"capture": (0.043, 0.106), "pre_edge": (0.258, 0.107),
                                 "clk_to_err_pre": (0.1, 0.1)})
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("figures, message", [
    ({"capture": (0.04, 0.1), "pre_edge": (0.25, 0.26)}, "no clk_to_err_pre figure of a rise of D"),
    ({"capture": (0.04, 0.1), "pre_edge": (0.25, "0.2.6"), "clk_to_err_pre": (0.1, 0.1)},
     "pre_edge figure of a fall of D is no number"),
])
def test_prediction_figures_missing_or_garbled_fail(figures, message):
    result = prediction_figures(figures)
    assert result.returncode != 0
    assert message in result.stderr


#------------------------------------------------------------------------------
# Worst side state and max_capacitance
#------------------------------------------------------------------------------

SLOW = "{delay 2 slew 0.2 energy 6}"
FAST = "{delay 1 slew 0.1 energy 5}"


@pytest.mark.parametrize("candidates", [f"{FAST} {SLOW}", f"{SLOW} {FAST}"])
def test_slowest_side_state_carries_its_figures(candidates):
    picked = tcl_value(f"char::slowest [list {candidates}]", "char.tcl")
    assert picked == "delay 2 slew 0.2 energy 6"


def test_slowest_of_equals_is_the_first():
    picked = tcl_value("char::slowest [list {delay 2 slew 0.3 energy 7} {delay 2 slew 0.2 energy 6}]",
                       "char.tcl")
    assert picked == "delay 2 slew 0.3 energy 7"


def test_slowest_of_nothing_fails():
    result = tcl("char::slowest {}", "char.tcl")
    assert result.returncode != 0
    assert "no side state to choose from" in result.stderr


def slew_table(last, peak_row=2):
    """5x5 slews that grow with load, largest in one row, ending at last."""
    rows = []
    for i in range(5):
        scale = 1.0 if i == peak_row else 0.5
        rows.append([0.1 * scale, 0.2 * scale, 0.4 * scale, 1.0 * scale, last * scale])
    return rows


def tcl_table(rows):
    return "{" + " ".join("{" + " ".join(repr(value) for value in row) + "}" for row in rows) + "}"


def max_capacitance(tables, limit=1.5):
    loads = " ".join(map(str, LOADS))
    return tcl(f"puts [writer::max_capacitance {{{loads}}} [list {' '.join(map(tcl_table, tables))}] {limit}]",
               "liberty.tcl")


@pytest.mark.parametrize("worst", ["rise", "fall"])
def test_max_capacitance_takes_the_worse_table(worst):
    high = slew_table(1.6, peak_row=3)
    low  = slew_table(1.2)
    tables = [high, low] if worst == "rise" else [low, high]
    result = max_capacitance(tables)
    assert result.returncode == 0, result.stderr

    # hand calculation: 1.5 ns lies 0.5 / 0.6 of the way from 1.0 to 1.6 ns
    expected = 0.02 + (0.06 - 0.02) * (1.5 - 1.0) / (1.6 - 1.0)
    assert float(result.stdout) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("last, expected", [
    (1.5, 0.06),
    # hand calculation: 1e-6 ns past the limit over a 0.5 ns segment
    (1.5 + 1e-6, 0.02 + 0.04 * 0.5 / (0.5 + 1e-6)),
])
def test_max_capacitance_at_the_table_end(last, expected):
    result = max_capacitance([slew_table(last), slew_table(1.0)])
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(expected, rel=1e-12)
    if last > 1.5:
        assert float(result.stdout) < 0.06


def test_max_capacitance_over_the_limit_at_the_first_load_fails():
    table = [[1.6, 1.7, 1.8, 1.9, 2.0]] * 5
    result = max_capacitance([slew_table(1.0), table])
    assert result.returncode != 0
    assert "exceeds 1.5 ns at the smallest load" in result.stderr


#------------------------------------------------------------------------------
# Reading ngspice replies
#------------------------------------------------------------------------------

MEASURED = "d_1_1               =  6.511299e-11 targ=  1.651130e-10 trig=  1.000000e-10"
MISSED   = ["Error: measure  m_2  trig(TARG) : out of interval",
            " .meas tran m_2 trig v(n_2_d) val=0.9 rise=1 targ v(n_2_q) val=0.9 rise=1 failed!"]
FINAL    = "f_2                 =  1.799969e+00"


def tcl_list(lines):
    return "[list " + " ".join("{" + line + "}" for line in lines) + "]"


def test_measures_are_read():
    value = tcl_value(f"ngspice::measures {tcl_list(['ngspice 12 -> tran 50p 10n', MEASURED, FINAL])}",
                      "ngspice.tcl")
    assert value == "d_1_1 6.511299e-11 f_2 1.799969e+00"


def test_garbled_measure_fails():
    result = tcl(f"ngspice::measures {tcl_list(['d_1_1 = 1.2.3e-10'])}", "ngspice.tcl")
    assert result.returncode != 0
    assert "garbled result line: d_1_1 = 1.2.3e-10" in result.stderr


def test_error_line_fails():
    result = tcl(f"ngspice::errors {tcl_list([MEASURED, 'Error: no such vector n_1_y'])}", "ngspice.tcl")
    assert result.returncode != 0
    assert "Error: no such vector n_1_y" in result.stderr


def fake_tran(lines, missing):
    # the reply stands in for ngspice, so only the filter of tran runs
    script = (f"proc ngspice::command {{simvar lines}} {{ return {tcl_list(lines)} }}\n"
              "set sim [dict create chan {} transients 0]\n"
              f"ngspice::tran sim 50p 10n {missing}")
    return tcl(f"puts [{script}]", "ngspice.tcl")


def test_tolerant_transient_drops_only_measure_failures():
    result = fake_tran([MEASURED, *MISSED, FINAL], 1)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "d_1_1 6.511299e-11 f_2 1.799969e+00"

    result = fake_tran([MEASURED, *MISSED, FINAL], 0)
    assert result.returncode != 0
    assert "m_2" in result.stderr

    result = fake_tran([MEASURED, *MISSED, "doAnalyses: TRAN:  Timestep too small", FINAL], 1)
    assert result.returncode != 0
    assert "Timestep too small" in result.stderr


WHEN_MISSED = ["Error: measure  r_3  when(WHEN) : out of interval",
               " .meas tran r_3 when v(n_3_q)=0.036 fall=1 failed!"]


def test_tolerant_transient_drops_missed_when_crossings():
    result = fake_tran([MEASURED, *WHEN_MISSED, FINAL], 1)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "d_1_1 6.511299e-11 f_2 1.799969e+00"

    result = fake_tran([MEASURED, *WHEN_MISSED, FINAL], 0)
    assert result.returncode != 0
    assert "r_3" in result.stderr


# ngspice stands in as a procedure that logs what it was sent
SENT = """
proc ngspice::command {simvar lines} {
    global sent replies
    lappend sent $lines
    set reply [lindex $replies 0]
    set replies [lrange $replies 1 end]
    return $reply
}
set sim [dict create chan {} transients 0]
"""


def settled(replies, entries):
    script = (f"{SENT}set replies [list {' '.join(tcl_list(reply) for reply in replies)}]\n"
              f"set measures [char::transient sim [list {entries}] 4.76]\n"
              "puts [join [lrange $sent 1 end] \\n]\nputs $measures")
    return tcl(script, "char.tcl")


def test_settled_extreme_starts_where_this_run_came_near_the_rail():
    entries = ("{id 1 kind hold extreme min node n_1_q} {id 2 kind hold extreme max node n_2_q} "
               "{id 3 kind hold extreme max node n_3_q} {id 4 kind hold extreme max node n_4_q} "
               "{id 5 kind setup}")
    tran = ["r_1 = 2.3e-09", "r_2 = 4.76e-09", "r_4 = 4.74e-09", "r_5 = 2.0e-09"]
    meas = ["ngspice 3 -> meas tran g_1 min v(n_1_q) from=2.3e-09 to=4.75n",
            "g_1                 =  1.790000e+00 at=  2.400000e-09",
            "g_4                 =  3.600000e-02 at=  4.740000e-09"]
    result = settled([tran, meas], entries)
    assert result.returncode == 0, result.stderr
    *sent, measures = result.stdout.splitlines()
    commands = [" ".join(command.split()) for command in sent]
    assert commands == ["meas tran g_1 min v(n_1_q) from=2.3e-09 to=4.75n",
                        "meas tran g_4 max v(n_4_q) from=4.74e-09 to=4.75n"]
    assert dict(zip(*[iter(measures.split())] * 2)) == {
        "r_1": "2.3e-09", "r_2": "4.76e-09", "r_4": "4.74e-09", "r_5": "2.0e-09",
        "g_1": "1.790000e+00", "g_4": "3.600000e-02"}


def test_settled_extreme_reply_with_an_error_fails():
    entries = "{id 1 kind hold extreme min node n_1_q}"
    result = settled([["r_1 = 2.3e-09"], ["Error: no such vector n_1_q"]], entries)
    assert result.returncode != 0
    assert "no such vector n_1_q" in result.stderr


def alters(text):
    """Source name and points of each alter command."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"alter @v_\d+_(\w+)\[pwl\] = \[ (.*) \]", line.strip())
        assert match, line
        numbers = [float(word.replace("e-9", "")) if word.endswith("e-9") else float(word)
                   for word in match.group(2).split()]
        found[match.group(1)] = list(zip(numbers[0::2], numbers[1::2]))
    return found


STILL = ("set entry {id 5 pin D related CLK kind pre_edge dir rise old 0 new 1 slew 0.05 back {} "
         "clockwave {0 0 1.8883333333333334 0 1.9716666666666667 1.8 3.7133333333333334 1.8 "
         "3.7966666666666664 0}}\n"
         "set times {clock 1.93 fall 3.755 stop 4.755}\n")


def sources_of(prelude, command):
    """Sources and points of the alter commands that a char.tcl command gives."""
    result = tcl(f"{prelude}puts [join [{command}] \\n]", "char.tcl")
    assert result.returncode == 0, result.stderr
    return alters(result.stdout)


def test_held_still_sources_keep_their_points_at_the_start_level():
    sources = sources_of(STILL, "char::still $entry $times 1.8")
    assert [time for time, _ in sources["clk"]] == pytest.approx([0, 1.8883333, 1.9716667, 3.7133333, 3.7966667],
                                                                 abs=1e-5)
    assert {level for _, level in sources["clk"]} == {0}
    assert len(sources["d"]) == 3 and {level for _, level in sources["d"]} == {0}


def test_released_sources_take_back_their_edges():
    sources = sources_of(STILL, "char::release $entry 0.25 $times 1.8")
    assert [level for _, level in sources["clk"]] == [0, 0, 1.8, 1.8, 0]
    (start, low), (first, _), (last, high) = sources["d"]
    assert (start, low, high) == (0, 0, 1.8)
    # the D ramp's middle lies 0.25 ns before the CLK edge
    assert (first + last) / 2 == pytest.approx(1.93 - 0.25, abs=1e-6)


def test_constraint_times_put_one_clock_cycle_before_a_flipflop_edge():
    # 0.5 ns slews ramp over 0.8333 ns; the cycle's high phase is 1 ns
    script = ("puts [char::constraint_times [char::corner tt_025C_1v80]]\n"
              "puts [char::constraint_times [char::corner tt_025C_1v80] 1]")
    result = tcl(script, "char.tcl")
    assert result.returncode == 0, result.stderr
    latch, flipflop = (dict(zip(line.split()[0::2], map(float, line.split()[1::2])))
                       for line in result.stdout.splitlines())
    assert latch == pytest.approx({"after": 0, "clock": 1.93333, "fall": 3.76667, "stop": 4.76667}, abs=1e-4)
    assert flipflop == pytest.approx({"after": 1.93333, "warm": 0.51667, "cool": 1.51667, "back": 1.01667,
                                      "clock": 3.86667, "fall": 5.7, "stop": 6.7}, abs=1e-4)


def test_hold_data_of_a_flipflop_goes_back_to_the_old_level_first():
    # a falling D of a hold copy: low at the start, high from 1.0 ns, low
    # again 0.03 ns after the edge at 3.8 ns
    result = tcl("puts [char::data_wave hold 1 0 3.8 0.05 0.03 1.8 1.0]", "char.tcl")
    assert result.returncode == 0, result.stderr
    words = list(map(float, result.stdout.split()))
    times, levels = words[0::2], words[1::2]
    assert levels == [0, 0, 1.8, 1.8, 0]
    assert [(times[1] + times[2]) / 2, (times[3] + times[4]) / 2] == pytest.approx([1.0, 3.83])
    assert times == sorted(times)


def test_clock_of_a_flipflop_copy_runs_the_cycle_first():
    result = tcl("puts [char::clock_wave 0 3.8 5.7 0.05 1.8 {0.5 1.5}]", "char.tcl")
    assert result.returncode == 0, result.stderr
    words = list(map(float, result.stdout.split()))
    times, levels = words[0::2], words[1::2]
    assert levels == [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0]
    assert [(times[k] + times[k + 1]) / 2 for k in (1, 3, 5, 7)] == pytest.approx([0.5, 1.5, 3.8, 5.7])


HOLD_COPY = ("set entry {id 7 pin D related CLK kind hold dir fall old 1 new 0 slew 0.05 back 1.0 "
             "clockwave {0 0 0.458333 0 0.541667 1.8 1.458333 1.8 1.541667 0 3.758333 0 3.841667 1.8}}\n"
             "set times {clock 3.8 fall 5.7 stop 6.7}\n")


def test_held_still_hold_copy_keeps_the_level_it_starts_at():
    sources = sources_of(HOLD_COPY, "char::still $entry $times 1.8")
    assert {level for _, level in sources["clk"]} == {0}
    assert len(sources["d"]) == 5 and {level for _, level in sources["d"]} == {0}
    sources = sources_of(HOLD_COPY, "char::release $entry 0.03 $times 1.8")
    assert [level for _, level in sources["d"]] == [0, 0, 1.8, 1.8, 0]
    assert (sources["d"][3][0] + sources["d"][4][0]) / 2 == pytest.approx(3.83, abs=1e-6)


#------------------------------------------------------------------------------
# End to end on an inverter
#------------------------------------------------------------------------------

INVERTER = "char_inverter"


def tree(path, cells=(INVERTER,)):
    """A copy of the characteriser that knows only the test cells."""
    (path / "char" / "cells").mkdir(parents=True)
    for part in CHAR.glob("*.tcl"):
        shutil.copy(part, path / "char")
    for cell in cells:
        shutil.copy(CASES / f"{cell}.tcl", path / "char" / "cells")
    return path / "char"


def characterise(char, netlist, result, corner="tt_025C_1v80"):
    return subprocess.run(
        ["tclsh", str(char / "char.tcl"), INVERTER, corner, "delay", str(netlist), str(result)],
        capture_output=True, text=True, timeout=300)


def liberty(char, results, out, corner="tt_025C_1v80"):
    return subprocess.run(
        ["tclsh", str(char / "liberty.tcl"), corner, str(results), str(CASES), str(out), INVERTER],
        capture_output=True, text=True, timeout=120)


def result_tables(path):
    script = (f"set handle [open {{{path}}}]; set result [read $handle]; close $handle\n"
              "foreach arc [dict get $result arcs] {\n"
              "    foreach dir {rise fall} {\n"
              "        foreach quantity {delay slew energy} {\n"
              "            puts \"[dict get $arc from] [dict get $arc to] $dir $quantity\"\n"
              "            foreach row [dict get $arc $dir $quantity] { puts $row }\n"
              "        }\n"
              "    }\n"
              "}")
    run = tcl(script)
    assert run.returncode == 0, run.stderr
    lines = iter(run.stdout.splitlines())
    tables = {}
    for head in lines:
        tables[tuple(head.split())] = [list(map(float, next(lines).split())) for _ in range(5)]
    return tables


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    path = tmp_path_factory.mktemp("inverter")
    char = tree(path)
    results = path / "results"
    run = characterise(char, CASES / f"{INVERTER}.spice", results / f"{INVERTER}.delay")
    assert run.returncode == 0, run.stderr
    out = path / "lib" / "inverter.lib"
    written = liberty(char, results, out)
    assert written.returncode == 0, written.stderr
    return results / f"{INVERTER}.delay", out


def test_inverter_tables_grow_with_load(inverter):
    result, _ = inverter
    tables = result_tables(result)
    assert set(tables) == {("A", "Y", dir, quantity)
                           for dir in ("rise", "fall") for quantity in ("delay", "slew", "energy")}
    for key, rows in tables.items():
        assert len(rows) == 5 and all(len(row) == 5 for row in rows), key
    for dir in ("rise", "fall"):
        for row in tables[("A", "Y", dir, "delay")]:
            assert all(a < b for a, b in zip(row, row[1:])), (dir, row)
    assert not list(result.parent.glob(f"{INVERTER}.delay.*.tmp"))


def test_inverter_liberty(inverter):
    result, out = inverter
    library = parse_liberty(out.read_text())
    assert not library.defines
    cell = library.get_group("cell", INVERTER)
    assert float(cell["area"]) == pytest.approx(1.38 * 2.72, abs=1e-4)
    assert text(cell["cell_footprint"]) == "inverter"
    assert float(cell.get_group("pin", "A")["capacitance"]) > 0

    pin = cell.get_group("pin", "Y")
    assert text(pin["function"]) == "!A"
    timings = pin.get_groups("timing")
    assert len(timings) == 1
    timing = timings[0]
    assert text(timing["related_pin"]) == "A"
    assert text(timing["timing_sense"]) == "negative_unate"

    tables = result_tables(result)
    for name, dir in [("cell_rise", "rise"), ("cell_fall", "fall")]:
        table = timing.get_group(name)
        assert array(table, "index_1") == SLEWS
        assert array(table, "index_2") == LOADS
        values = table.get_array("values")
        assert values.shape == (5, 5)
        for row, expected in zip(values.tolist(), tables[("A", "Y", dir, "delay")]):
            assert row == pytest.approx(expected, rel=1e-5)
    assert tables[("A", "Y", "rise", "delay")] != tables[("A", "Y", "fall", "delay")]


@pytest.mark.parametrize("case, message", [
    ("missing netlist", "no netlist"),
    ("unknown model",   "nokit_nfet"),
    ("stuck output",    "d_1_1"),
])
def test_bad_netlist_fails_and_writes_no_result(tmp_path, case, message):
    char = tree(tmp_path)
    good = (CASES / f"{INVERTER}.spice").read_text()
    netlist = tmp_path / "netlist.spice"
    if case == "unknown model":
        netlist.write_text(good.replace("sky130_fd_pr__nfet_01v8", "nokit_nfet"))
    elif case == "stuck output":
        netlist.write_text(good.replace(".ends", "R0 Y VGND 1\n.ends"))
    result = tmp_path / "results" / f"{INVERTER}.delay"
    run = characterise(char, netlist, result)
    assert run.returncode != 0
    assert message in run.stderr
    assert not result.exists()
    assert not list(result.parent.glob(f"{result.name}.*.tmp"))


@pytest.mark.parametrize("content, message", [
    (None,                 "no characterisation result"),
    ("cell",               "is no characterisation result"),
    ("cell {char_inverter", "is no characterisation result"),
])
def test_bad_result_writes_no_liberty(tmp_path, content, message):
    char = tree(tmp_path)
    results = tmp_path / "results"
    results.mkdir()
    if content is not None:
        (results / f"{INVERTER}.delay").write_text(content)
    out = tmp_path / "lib" / "inverter.lib"
    run = liberty(char, results, out)
    assert run.returncode != 0
    assert message in run.stderr
    assert not out.exists()
    assert not out.parent.exists() or not list(out.parent.glob(f"{out.name}.*.tmp"))


#------------------------------------------------------------------------------
# Flip-flop decks
#------------------------------------------------------------------------------

CANARY = "char_canary"
PORTS  = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "ERR_PRE", "Q"]

# nets that follow the inputs in the test canary
FOLLOW = {"clkb": ("CLK", 0), "clkbb": ("CLK", 1), "db": ("D", 0), "d1": ("D", 0),
          "d2": ("D", 1), "d3": ("D", 0), "dd": ("D", 1)}


def deck_only(char, cell, family, netlist, result):
    """The deck that char.tcl writes, with ngspice stopped before it starts."""
    script = (f"set argv0 none\nsource {{{char / 'char.tcl'}}}\n"
              "proc ngspice::open {deck} { error \"deck written\" }\n"
              f"catch {{char::main {{{cell} tt_025C_1v80 {family} {{{netlist}}} {{{result}}}}}}} message\n"
              "puts $message")
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    assert run.stdout.strip() == "deck written", run.stdout + run.stderr
    return (pathlib.Path(f"{result}.run") / f"{family}.sp").read_text().splitlines()


def starts(deck):
    """Level of each copy's CLK and D at time 0, from its instance line."""
    sources = {}
    for line in deck:
        if match := re.match(r"v_(\d+)_(clk|d) \S+ 0 pwl\(0n (\S+)", line):
            sources[match.group(1), match.group(2).upper()] = float(match.group(3)) > 0.9
    levels = {}
    for line in deck:
        if match := re.match(rf"x(\d+) (.*) {CANARY}$", line):
            id, nodes = match.group(1), dict(zip(PORTS, match.group(2).split()))
            levels[id] = {pin: sources[id, pin] if (id, pin) in sources else nodes[pin] == "hi"
                          for pin in ("CLK", "D")}
    return levels


def cards(deck, card):
    found = {}
    for line in deck:
        if line.startswith(card + " "):
            for id, net, volts in re.findall(r"v\(x(\d+)\.(\w+)\)=(\S+)", line):
                found.setdefault(id, {})[net] = float(volts)
    return found


@pytest.mark.parametrize("family, copies", [("delay", 2 * 25 + 2 * 5 + 2), ("constraint", 16 + 6)])
def test_flipflop_deck_starts_every_copy_in_a_known_state(tmp_path, family, copies):
    char = tree(tmp_path, [CANARY])
    deck = deck_only(char, CANARY, family, CASES / f"{CANARY}.spice", tmp_path / f"{CANARY}.{family}")
    # bypass would spoil the leakage of the delay family
    options = [line for line in deck if line.startswith(".option ")]
    assert options == [".option noinit klu trtol=1 reltol=1e-4" + " bypass=1" * (family == "constraint")]

    levels, stored, guessed = starts(deck), cards(deck, ".ic"), cards(deck, ".nodeset")
    assert len(levels) == copies
    assert set(stored) == set(guessed) == set(levels)
    for id, pins in levels.items():
        assert stored[id]["xn"] == 1.8
        assert stored[id]["mq"] == stored[id]["hn"] == 1.8 - stored[id]["mn"] == 1.8 - stored[id]["hq"]
        assert stored[id]["sn"] == 1.8 - stored[id]["sq"]
        assert guessed[id] == {net: 1.8 * (pins[pin] == level) for net, (pin, level) in FOLLOW.items()}, id
        if not pins["CLK"]:
            assert (stored[id]["mq"] == 1.8) == pins["D"], id
        assert f"c_{id}_err_pre n_{id}_err_pre 0 0.005p" in deck


def test_flipflop_delay_deck_loads_q_on_the_grid(tmp_path):
    char = tree(tmp_path, [CANARY])
    deck = deck_only(char, CANARY, "delay", CASES / f"{CANARY}.spice", tmp_path / f"{CANARY}.delay")
    loads = collections.Counter(float(match.group(1)) for line in deck
                                if (match := re.match(r"c_\d+_q \S+ 0 (\S+)p$", line)))
    # two arcs over five slews at each load, then idle and leakage copies
    assert loads == {load: 2 * 5 for load in LOADS} | {0.0005: 2 * 5 + 2 * 5 + 2}


def test_flipflop_constraint_deck_stores_the_value_before_the_edge(tmp_path):
    char = tree(tmp_path, [CANARY])
    deck = deck_only(char, CANARY, "constraint", CASES / f"{CANARY}.spice", tmp_path / f"{CANARY}.constraint")
    stored, levels = cards(deck, ".ic"), starts(deck)
    # copies 1-8 setup, 9-16 hold, 17-22 capture, pre_edge, CLK to ERR_PRE;
    # rise before fall. Every copy stores the D that its first clock cycle
    # captures, which is the new level for hold.
    for id in map(str, range(1, 23)):
        first = 1.8 * (levels[id]["D"])
        assert stored[id]["mq"] == first, id
        assert stored[id]["sn"] == first, id
        hold = 9 <= int(id) <= 16
        rising = int(id) in (1, 2, 3, 4, 9, 10, 11, 12, 17, 19, 21)
        assert levels[id]["D"] == (rising == hold), id
    names = collections.Counter(match.group(1) for line in deck if (match := re.match(r"\.meas tran ([a-z])_\d+ ", line)))
    assert names == {"f": 16, "m": 16, "r": 8, "a": 6, "e": 6, "c": 2}
    clocks = [line for line in deck if re.match(r"v_(1[7-9]|2[0-2])_clk ", line)]
    # CLK of the prediction copies runs one cycle, then rises and falls
    assert len(clocks) == 6
    assert all(len(re.search(r"pwl\((.*)\)", line).group(1).split()) == 18 for line in clocks)
    # every delay is measured after that cycle
    timed = [line for line in deck if re.match(r"\.meas tran [mrc]_\d+ ", line)]
    assert len(timed) == 16 + 8 + 2
    assert all(len(re.findall(r"td=1\.9333\d*n", line)) == (1 if line.startswith(".meas tran r_") else 2)
               for line in timed)


@pytest.mark.parametrize("cell, message", [
    ("{store {{0 0} {mn 1 nowhere 0}}}", "has no net nowhere to store a state on"),
    ("{follow {clkb !CLK elsewhere D}}",  "has no net elsewhere to store a state on"),
])
def test_stored_or_followed_net_missing_from_the_netlist_fails(cell, message):
    result = tcl(f"char::check_nets {cell} {{{CASES / f'{CANARY}.spice'}}}", "char.tcl")
    assert result.returncode != 0
    assert message in result.stderr


def test_followed_net_of_an_unknown_pin_fails():
    result = tcl("char::start 1 {follow {db !DATA}} {} {D 0 CLK 0} 1.8", "char.tcl")
    assert result.returncode != 0
    assert 'function "!DATA" names DATA, which is no input' in result.stderr


@pytest.mark.parametrize("value, index", [(0.05, 0), (0.5, 1), (0.06, None)])
def test_lookup_point_must_lie_on_the_grid(value, index):
    result = tcl(f"puts [char::position {{0.05 0.5}} {value}]", "char.tcl")
    if index is None:
        assert result.returncode != 0
        assert "0.06 is not on the grid 0.05 0.5" in result.stderr
    else:
        assert result.returncode == 0, result.stderr
        assert int(result.stdout) == index


@pytest.mark.parametrize("family", ["delay", "constraint"])
def test_latch_deck_keeps_its_settings(tmp_path, family):
    char = tree(tmp_path, [])
    shutil.copy(CHAR / "cells" / "errhold_lat_1.tcl", char / "cells")
    netlist = ROOT / "cells" / "errhold_lat_1" / "errhold_lat_1.cdl"
    deck = deck_only(char, "errhold_lat_1", family, netlist, tmp_path / f"errhold_lat_1.{family}")
    assert ".option noinit klu trtol=1 reltol=1e-4" in deck
    assert not [line for line in deck if line.startswith(".nodeset") or "err_pre" in line]


#------------------------------------------------------------------------------
# End to end on a test canary
#------------------------------------------------------------------------------

# One table point keeps the test canary's constraint family at one
# transient of ten copies per search step.
ONE_POINT = """
set char::slews            {0.05}
set char::loads            {0.005}
set char::clock_slews      {0.05}
set char::data_slews       {0.05}
set char::capacitance_slew 0
"""


def result_text(path, *keys):
    script = (f"set handle [open {{{path}}}]; set result [read $handle]; close $handle\n"
              f"puts [dict get $result {' '.join(map(str, keys))}]")
    return tcl_value(script)


@pytest.fixture(scope="module")
def canary(tmp_path_factory):
    path = tmp_path_factory.mktemp("canary")
    char = tree(path, [CANARY])
    with open(char / "corners.tcl", "a") as handle:
        handle.write(ONE_POINT)
    result = path / "results" / f"{CANARY}.constraint"
    run = subprocess.run(["tclsh", str(char / "char.tcl"), CANARY, "tt_025C_1v80", "constraint",
                          str(CASES / f"{CANARY}.spice"), str(result)],
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr
    figures = {}
    for kind in ("setup", "hold"):
        for dir in ("rise", "fall"):
            figures[kind, dir] = float(result_text(result, "constraints", f"{{D CLK {kind} {dir}}}", 0, 0))
    for name in ("capture", "pre_edge", "clk_to_err_pre"):
        for dir in ("rise", "fall"):
            figures[name, dir] = float(result_text(result, "prediction", name, dir))
    return char, result, figures


def test_canary_thresholds_lie_in_order(canary):
    _, result, figures = canary
    for dir in ("rise", "fall"):
        # a D change the hold allows lies before the D arrival the capture needs
        assert -figures["hold", dir] < figures["capture", dir] < figures["setup", dir] < figures["pre_edge", dir]
        assert 0 < figures["clk_to_err_pre", dir] < 1
    assert int(result_text(result, "transients")) <= 20 + 2

    attributes = dict(zip(*[iter(result_text(result, "attributes").split())] * 2))
    for dir in ("rise", "fall"):
        assert float(attributes[f"capture_{dir}"]) == figures["capture", dir]
        assert float(attributes[f"t_dly_{dir}"]) == figures["pre_edge", dir] - figures["capture", dir]
    assert float(attributes["clk_to_err_pre"]) == max(figures["clk_to_err_pre", "rise"], figures["clk_to_err_pre", "fall"])


CHECK_DECK = """* char_canary thresholds
*------------------------------------------------------------------------------
* check.sp   Test canary at and just past each searched threshold
*------------------------------------------------------------------------------

.lib {models} tt
.include {netlist}
.temp 25
.option noinit klu trtol=1 reltol=1e-4

vdd vdd 0 1.8
{copies}
.end
"""

# CLK runs one cycle first, as in the characteriser's flip-flop copies
CYCLE   = (0.3, 1.3)
RISE_AT = 3.3
FALL_AT = 5.1
RAMP    = 0.05 / 0.6


def check_copy(id, dir, arrival):
    """One copy whose D changes arrival ns before the second CLK edge."""
    old, new = (0, 1.8) if dir == "rise" else (1.8, 0)
    middle = RISE_AT - arrival
    master = "mn {} mq {} hn {} hq {} sn {} sq {} xn 1.8".format(1.8 - old, old, old, 1.8 - old, old, 1.8 - old)
    levels = dict(zip(master.split()[0::2], master.split()[1::2]))
    edge = "rise" if dir == "rise" else "fall"
    return "\n".join([
        f"vc{id} clk{id} 0 pwl(0 0 {CYCLE[0] - RAMP / 2}n 0 {CYCLE[0] + RAMP / 2}n 1.8 "
        f"{CYCLE[1] - RAMP / 2}n 1.8 {CYCLE[1] + RAMP / 2}n 0 "
        f"{RISE_AT - RAMP / 2}n 0 {RISE_AT + RAMP / 2}n 1.8 {FALL_AT - RAMP / 2}n 1.8 {FALL_AT + RAMP / 2}n 0)",
        f"vd{id} d{id} 0 pwl(0 {old} {middle - RAMP / 2}n {old} {middle + RAMP / 2}n {new})",
        f"x{id} clk{id} d{id} 0 0 vdd vdd e{id} q{id} {CANARY}",
        f"ce{id} e{id} 0 5f",
        f"cq{id} q{id} 0 5f",
        ".ic " + " ".join(f"v(x{id}.{net})={volts}" for net, volts in levels.items()),
        f".meas tran q{id} find v(q{id}) at={FALL_AT}n",
        f".meas tran e{id} find v(e{id}) at={FALL_AT}n",
        f".meas tran k{id} trig v(clk{id}) val=0.9 td={CYCLE[1] + 0.1}n rise=1 "
        f"targ v(q{id}) val=0.9 td={CYCLE[1] + 0.1}n {edge}=1",
    ])


def test_canary_thresholds_against_a_second_simulation(canary, tmp_path):
    _, _, figures = canary
    copies, points = [], {}
    for dir in ("rise", "fall"):
        for name, arrival in [("reference", 1.0),
                              ("setup", figures["setup", dir]), ("setup short", figures["setup", dir] - 0.002),
                              ("capture", figures["capture", dir]), ("capture short", figures["capture", dir] - 0.002),
                              ("pre_edge", figures["pre_edge", dir]), ("pre_edge short", figures["pre_edge", dir] - 0.002)]:
            points[name, dir] = len(copies) + 1
            copies.append(check_copy(len(copies) + 1, dir, arrival))
    deck = tmp_path / "check.sp"
    deck.write_text(CHECK_DECK.format(models=kit_models(), netlist=CASES / f"{CANARY}.spice",
                                      copies="\n".join(copies)))
    measures = ngspice(deck, tmp_path, tran="50p 5.8n")

    for dir in ("rise", "fall"):
        new = 1.8 if dir == "rise" else 0.0
        def figure(letter, name):
            return measures[f"{letter}{points[name, dir]}"]
        reference = figure("k", "reference")
        assert figure("k", "setup") / reference <= 1.10 + 1e-3, dir
        assert f"k{points['setup short', dir]}" not in measures or figure("k", "setup short") / reference > 1.10, dir
        assert abs(figure("q", "capture") - new) < 0.9, dir
        assert abs(figure("q", "capture short") - new) > 0.9, dir
        assert abs(figure("q", "pre_edge") - new) < 0.9 and figure("e", "pre_edge") < 0.9, dir
        assert figure("e", "pre_edge short") > 0.9, dir


def canary_delay_result(path):
    """A made-up delay family result of the test canary on the one-point grid."""
    arc = ("{from CLK to Q type rising_edge sense non_unate "
           "rise {delay {{0.21}} slew {{0.034}} energy {{0.0193}}} "
           "fall {delay {{0.23}} slew {{0.023}} energy {{0.0211}}} charge {rise 0.00132 fall 0.00133}}")
    path.write_text(
        f"cell {CANARY} family delay transients 1 cpu 1.0 arcs {{{arc}}} "
        "capacitance {CLK {rise 0.00132 fall 0.00133} D {rise 0.00217 fall 0.00218}} "
        "idle_energy {CLK {rise 0.0102 fall 0.0134} D {rise 0.0675 fall 0.0634}} "
        "leakage {D&CLK&Q 0.1434 !D&!CLK&!Q 0.1370} corner tt_025C_1v80\n")


@pytest.fixture(scope="module")
def canary_liberty(canary):
    char, result, figures = canary
    canary_delay_result(result.parent / f"{CANARY}.delay")
    out = result.parent.parent / "lib" / "canary.lib"
    run = subprocess.run(["tclsh", str(char / "liberty.tcl"), "tt_025C_1v80", str(result.parent), str(CASES),
                          str(out), CANARY], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    return parse_liberty(out.read_text()), result, figures


def test_canary_liberty_declares_and_gives_the_attributes(canary_liberty):
    library, result, _ = canary_liberty
    assert [(define.attribute_name, define.group_name, define.attribute_type) for define in library.defines] == \
        [(text(name), "cell", "float") for name in
         ("capture_rise", "capture_fall", "t_dly_rise", "t_dly_fall", "clk_to_err_pre")]
    cell = library.get_group("cell", CANARY)
    attributes = dict(zip(*[iter(result_text(result, "attributes").split())] * 2))
    for name, value in attributes.items():
        assert float(cell[name]) == pytest.approx(float(value), rel=1e-5)


def test_canary_liberty_is_a_flipflop_with_a_silent_err_pre(canary_liberty):
    library, _, figures = canary_liberty
    cell = library.get_group("cell", CANARY)
    assert text(cell["cell_footprint"]) == "canary"
    storage = cell.get_group("ff")
    assert [text(arg) for arg in storage.args] == ["IQ", "IQN"]
    assert text(storage["next_state"]) == "D" and text(storage["clocked_on"]) == "CLK"
    assert text(cell.get_group("pin", "CLK")["clock"]) == "true"
    assert sorted(text(group["when"]) for group in cell.get_groups("leakage_power")) == ["!D&!CLK&!Q", "D&CLK&Q"]

    flag = cell.get_group("pin", "ERR_PRE")
    assert text(flag["direction"]) == "output" and text(flag["function"]) == "0"
    assert not flag.get_groups("timing") and not flag.get_groups("internal_power")
    assert flag.get("max_capacitance") is None

    out = cell.get_group("pin", "Q")
    assert text(out["function"]) == "IQ"
    (timing,) = out.get_groups("timing")
    assert (text(timing["related_pin"]), text(timing["timing_type"]), text(timing["timing_sense"])) == \
        ("CLK", "rising_edge", "non_unate")

    kinds = {}
    for group in cell.get_group("pin", "D").get_groups("timing"):
        assert text(group["related_pin"]) == "CLK"
        kinds[text(group["timing_type"])] = group
    assert sorted(kinds) == ["hold_rising", "setup_rising"]
    for kind, group in kinds.items():
        for dir in ("rise", "fall"):
            value = group.get_group(f"{dir}_constraint").get_array("values")[0][0]
            assert value == pytest.approx(figures[kind.split("_")[0], dir], rel=1e-5)


def test_liberty_without_the_attribute_figures_fails(canary, tmp_path):
    char, result, _ = canary
    results = tmp_path / "results"
    results.mkdir()
    canary_delay_result(results / f"{CANARY}.delay")
    text_of = result.read_text()
    stripped = tcl_value(f"set handle [open {{{result}}}]; set r [read $handle]; close $handle\n"
                         "dict unset r attributes; set r")
    (results / f"{CANARY}.constraint").write_text(stripped + "\n")
    assert "attributes" in text_of
    out = tmp_path / "lib" / "canary.lib"
    run = subprocess.run(["tclsh", str(char / "liberty.tcl"), "tt_025C_1v80", str(results), str(CASES),
                          str(out), CANARY], capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert "char_canary: no figure for attribute capture_rise" in run.stderr
    assert not out.exists()


#------------------------------------------------------------------------------
# Verilog figures against the Liberty tables
#------------------------------------------------------------------------------

NUMBER = r"(-?\d+\.\d{3})"
PATH   = re.compile(r"^\s*\((\w+) => (\w+)\) = \(" + NUMBER + ", " + NUMBER + r"\);$")
EDGE   = re.compile(r"^\s*\((posedge|negedge) (\w+) => \((\w+) [+-]: \w+\)\) = \(" + NUMBER + ", " + NUMBER + r"\);$")
SETUP  = re.compile(r"^\s*\$setup\((posedge|negedge) (\w+), (posedge|negedge) (\w+), " + NUMBER + r"\);$")
HOLD   = re.compile(r"^\s*\$hold\((posedge|negedge) (\w+), (posedge|negedge) (\w+), " + NUMBER + r"\);$")


def entry(cell, pin, related, kind, table_name, slew, second):
    for timing in cell.get_group("pin", pin).get_groups("timing"):
        if text(timing["related_pin"]) == related and text(timing["timing_type"]) == kind:
            table = timing.get_group(table_name)
            row = array(table, "index_1").index(slew)
            column = array(table, "index_2").index(second)
            return f"{table.get_array('values')[row][column]:.3f}"
    raise AssertionError(f"no {kind} timing of {pin} to {related}")


@pytest.mark.parametrize("name", ["errcol4_1", "errhold_lat_1"])
def test_verilog_figures_are_liberty_entries(name):
    path = ROOT / "verilog" / f"{name}.v"
    assert path.is_file(), f"no committed model {path}"
    cell = committed("tt_025C_1v80").get_group("cell", name)
    seen = set()
    for line in path.read_text().splitlines():
        if match := PATH.match(line):
            related, pin, rise, fall = match.groups()
            kind, pair = "combinational", [("cell_rise", rise), ("cell_fall", fall)]
        elif match := EDGE.match(line):
            edge, related, pin, rise, fall = match.groups()
            kind = "rising_edge" if edge == "posedge" else "falling_edge"
            pair = [("cell_rise", rise), ("cell_fall", fall)]
        elif match := SETUP.match(line):
            data_edge, pin, edge, related, limit = match.groups()
            kind = "setup_rising" if edge == "posedge" else "setup_falling"
            pair = [("rise_constraint" if data_edge == "posedge" else "fall_constraint", limit)]
        elif match := HOLD.match(line):
            edge, related, data_edge, pin, limit = match.groups()
            kind = "hold_rising" if edge == "posedge" else "hold_falling"
            pair = [("rise_constraint" if data_edge == "posedge" else "fall_constraint", limit)]
        else:
            continue
        second = 0.05 if kind.startswith(("setup", "hold")) else 0.006
        for table, value in pair:
            assert value == entry(cell, pin, related, kind, table, 0.05, second), (line, table)
            seen.add((pin, related, kind, table))

    # rise and fall differ, so a swap would show
    expected = set()
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = text(timing["timing_type"])
            names = (["rise_constraint", "fall_constraint"] if kind.startswith(("setup", "hold"))
                     else ["cell_rise", "cell_fall"])
            key = (text(pin.args[0]), text(timing["related_pin"]), kind)
            second = 0.05 if kind.startswith(("setup", "hold")) else 0.006
            first, last = (entry(cell, *key, table, 0.05, second) for table in names)
            assert first != last, key
            expected |= {key + (table,) for table in names}
    assert seen == expected


#------------------------------------------------------------------------------
# Output slew limit against a second simulation
#------------------------------------------------------------------------------

def interpolate(x, points, values):
    for low, high, before, after in zip(points, points[1:], values, values[1:]):
        if low <= x <= high:
            return before + (after - before) * (x - low) / (high - low)
    raise AssertionError(f"{x} lies outside {points}")


def output_pins(library):
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if text(pin["direction"]) == "output":
                yield cell, pin


@pytest.mark.parametrize("corner", CORNERS)
def test_max_capacitance_keeps_slews_within_the_limit(corner):
    library = committed(corner)
    checked = 0
    for cell, pin in output_pins(library):
        # an output with no arc (the canary's ERR_PRE) has no load limit
        if not pin.get_groups("timing"):
            assert pin.get("max_capacitance") is None
            continue
        limit = float(pin["max_capacitance"])
        transition = float(pin["max_transition"])
        worst = 0.0
        for timing in pin.get_groups("timing"):
            for name in ("rise_transition", "fall_transition"):
                table = timing.get_group(name)
                loads = array(table, "index_2")
                assert loads == LOADS
                assert limit <= loads[-1]
                for row in table.get_array("values"):
                    worst = max(worst, interpolate(limit, loads, list(row)))
        assert worst <= transition + 1e-9, (text(cell.args[0]), worst)
        if limit < LOADS[-1]:
            assert worst == pytest.approx(transition, rel=1e-3)
        checked += 1
    assert checked == 3


SLEW_DECK = """* errcol4_1 output slew at max_capacitance
*------------------------------------------------------------------------------
* slew.sp   Slow corner X rise from a slow A ramp
*------------------------------------------------------------------------------

.lib {models} ss
.include {netlist}
.temp 100
.option reltol=1e-4

vdd vdd 0 1.6
va a 0 pwl(0 0 0.2n 0 2.7n 1.6)
x1 a 0 0 0 0 0 vdd vdd x errcol4_1
cl x 0 {load}p

.meas tran slew trig v(x) val=0.32 rise=1 targ v(x) val=1.28 rise=1
.meas tran final find v(x) at=8.9n
.end
"""


def ngspice(deck, cwd, tran="10p 9n"):
    commands = ("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
                f"source {deck}\ntran {tran}\nquit\n")
    run = subprocess.run(["ngspice", "-p"], input=commands, cwd=cwd, capture_output=True,
                         text=True, timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stdout + run.stderr
    assert not re.search(r"^\s*Error", run.stdout, re.MULTILINE), run.stdout
    measures = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", run.stdout, re.MULTILINE))
    return {name: float(value) for name, value in measures.items()}


def test_slow_corner_slew_matches_a_second_simulation(tmp_path):
    netlist = ROOT / "build" / "extracted" / "errcol4_1.spice"
    assert netlist.is_file(), f"no extracted netlist {netlist}"
    pin = committed("ss_100C_1v60").get_group("cell", "errcol4_1").get_group("pin", "X")
    load = float(pin["max_capacitance"])
    timing = [t for t in pin.get_groups("timing") if text(t["related_pin"]) == "A"][0]
    table = timing.get_group("rise_transition")
    expected = table.get_array("values")[SLEWS.index(1.5)][array(table, "index_2").index(load)]

    deck = tmp_path / "slew.sp"
    deck.write_text(SLEW_DECK.format(models=kit_models(), netlist=netlist, load=load))
    measures = ngspice(deck, tmp_path)
    assert measures["final"] == pytest.approx(1.6, abs=0.01)
    slew = measures["slew"] * 1e9
    assert slew == pytest.approx(expected, rel=0.05)
    assert slew < float(pin["max_transition"])


#------------------------------------------------------------------------------
# Switching energy against a hand calculation
#------------------------------------------------------------------------------

# Device constants of the kit's tt models (bins of l = 0.15 um): oxide
# thickness (um), overlap plus outer fringe (fF/um), and junction
# capacitance, grading and built-in potential for the bottom (fF/um2), the
# sidewall away from the gate and the gate edge (fF/um).
EPSILON_OXIDE = 3.9 * 8.854e-3
DEVICES = {
    "sky130_fd_pr__nfet_01v8": {
        "tox": 4.148e-3, "overlap": 0.2449 + 0.0014,
        "bottom": (1.35, 0.44, 0.729), "side": (0.0367, 0.0009, 0.2), "edge": (0.238, 0.8, 0.956)},
    "sky130_fd_pr__pfet_01v8_hvt": {
        "tox": 4.23e-3, "overlap": 0.0593 + 0.012,
        "bottom": (0.746, 0.346, 0.659), "side": (0.0928, 0.269, 0.742), "edge": (0.248, 0.704, 1.393)},
}

# X rises when A does; sx follows X through X1 to one body-affected
# threshold below vdd, taken as 0.7 V.
VDD    = 1.8
FIXED  = {"VPWR": VDD, "VPB": VDD, "VGND": 0, "VNB": 0, "B": 0, "C": 0, "D": 0,
          "n2": VDD, "sa": VDD, "sc": VDD}
LOW    = dict(FIXED, A=0, n1=VDD, X=0, sx=0)
HIGH   = dict(FIXED, A=VDD, n1=0, X=VDD, sx=VDD - 0.7)


def junction_factor(grading, potential, swing):
    """Mean over a reverse-bias swing of C(v) / C(0)."""
    if swing <= 0:
        return 1.0
    power = 1 - grading
    return (potential ** grading * ((potential + swing) ** power - potential ** power)
            / (swing * power))


def capacitors(netlist):
    """(net, net, fF, junction or None) of wires, gates and junctions."""
    found = []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("Cw"):
            found.append((words[1], words[2], float(words[3]) * 1e15, None))
        elif words[0].startswith("X"):
            drain, gate, source, bulk, model = words[1:6]
            size = {key: float(value) for key, value in (word.split("=") for word in words[6:])}
            device = DEVICES[model]
            width = size["w"]

            # channel to the body, overlaps to source and drain
            found.append((gate, bulk, EPSILON_OXIDE / device["tox"] * width * size["l"], None))
            found.append((gate, source, device["overlap"] * width, None))
            found.append((gate, drain, device["overlap"] * width, None))

            # junctions
            for node, area, perimeter in [(drain, size["ad"], size["pd"]), (source, size["as"], size["ps"])]:
                found.append((node, bulk, device["bottom"][0] * area, device["bottom"]))
                found.append((node, bulk, device["side"][0] * (perimeter - width), device["side"]))
                found.append((node, bulk, device["edge"][0] * width, device["edge"]))
    return found


def supply_energy(found, start, end, rising):
    """fJ that the supply gives to the rising nets in one event."""
    charge = 0.0
    for first, second, value, junction in found:
        change = (end[first] - start[first]) - (end[second] - start[second])
        if first in rising and second in rising:
            change = abs(change)
        elif second in rising:
            change = -change
        elif first not in rising:
            continue
        if junction is not None:
            value *= junction_factor(junction[1], junction[2], abs(change))
        charge += value * change
    return charge * VDD


def test_switching_energy_matches_a_hand_calculation():
    netlist = ROOT / "build" / "extracted" / "errcol4_1.spice"
    assert netlist.is_file(), f"no extracted netlist {netlist}"
    found = capacitors(netlist)
    assert {net for capacitor in found for net in capacitor[:2]} == set(LOW)

    # The supply charges X and sx as A rises, and n1 as A falls.
    rise_hand = supply_energy(found, LOW, HIGH, {"X", "sx"})
    fall_hand = supply_energy(found, HIGH, LOW, {"n1"})

    pin = committed("tt_025C_1v80").get_group("cell", "errcol4_1").get_group("pin", "X")
    power = [p for p in pin.get_groups("internal_power") if text(p["related_pin"]) == "A"][0]
    measured = {}
    for name in ("rise_power", "fall_power"):
        table = power.get_group(name)
        row, column = array(table, "index_1").index(0.01), array(table, "index_2").index(0.0005)
        measured[name] = table.get_array("values")[row][column] * 1000

    figures = (f"rise {measured['rise_power']:.2f} fJ against {rise_hand:.2f} fJ, "
               f"fall {measured['fall_power']:.2f} fJ against {fall_hand:.2f} fJ")
    assert 0.6 <= measured["rise_power"] / rise_hand <= 1.6, figures
    assert 0.6 <= measured["fall_power"] / fall_hand <= 1.6, figures
    assert 0.6 <= sum(measured.values()) / (rise_hand + fall_hand) <= 1.6, figures


#------------------------------------------------------------------------------
# Structure of the committed Liberty files
#------------------------------------------------------------------------------

def corner_figures(corner):
    match = re.fullmatch(r"(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d)", corner)
    assert match, corner
    process, minus, temperature, volts, hundredths = match.groups()
    return (-1 if minus else 1) * int(temperature), int(volts) + int(hundredths) / 100


def lef_area(name):
    path = ROOT / "lef" / f"{name}.lef"
    assert path.is_file(), f"no committed LEF {path}"
    width, height = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M).groups()
    return float(width) * float(height)


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_header(corner):
    library = committed(corner)
    temperature, voltage = corner_figures(corner)
    assert text(library.args[0]) == f"canary_{corner}"
    assert text(library["time_unit"]) == "1ns"
    assert text(library["leakage_power_unit"]) == "1nW"
    unit = library.get_attributes("capacitive_load_unit")[0]
    assert float(unit[0]) == 1 and text(unit[1]) == "pf"
    for edge in ("rise", "fall"):
        assert float(library[f"input_threshold_pct_{edge}"]) == 50
        assert float(library[f"output_threshold_pct_{edge}"]) == 50
        assert float(library[f"slew_lower_threshold_pct_{edge}"]) == 20
        assert float(library[f"slew_upper_threshold_pct_{edge}"]) == 80
    assert float(library["nom_temperature"]) == temperature
    assert float(library["nom_voltage"]) == voltage
    assert text(library["default_operating_conditions"]) == corner
    conditions = library.get_group("operating_conditions", corner)
    assert float(conditions["temperature"]) == temperature
    assert float(conditions["voltage"]) == voltage


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_cells_and_tables(corner):
    library = committed(corner)
    cells = {text(cell.args[0]): cell for cell in library.get_groups("cell")}
    assert set(cells) == {"errcol4_1", "errhold_lat_1", "canary_dff_1"}
    for name, cell in cells.items():
        assert float(cell["area"]) == pytest.approx(lef_area(name), abs=1e-4)
        assert text(cell["cell_footprint"])
        for pin in cell.get_groups("pin"):
            for group in pin.get_groups("timing"):
                kind = text(group["timing_type"])
                if kind.startswith(("setup", "hold")):
                    continue
                for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    assert array(group.get_group(table), "index_1") == SLEWS
                    assert array(group.get_group(table), "index_2") == LOADS
                    assert group.get_group(table).get_array("values").shape == (5, 5)

    # constraints of the latch
    data = cells["errhold_lat_1"].get_group("pin", "D")
    kinds = []
    for group in data.get_groups("timing"):
        kinds.append(text(group["timing_type"]))
        assert text(group["related_pin"]) == "GATE"
        for table in ("rise_constraint", "fall_constraint"):
            assert array(group.get_group(table), "index_1") == CONSTRAINTS
            assert array(group.get_group(table), "index_2") == CONSTRAINTS
            assert group.get_group(table).get_array("values").shape == (2, 2)
    assert sorted(kinds) == ["hold_falling", "setup_falling"]
