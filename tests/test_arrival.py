#------------------------------------------------------------------------------
# test_arrival.py   D-arrival sweep tables, thresholds and the Icarus sweep
#------------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import pytest
from liberty.parser import parse_liberty

ROOT   = pathlib.Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
BENCH  = ROOT / "benches" / "arrival"
MODEL  = ROOT / "char" / "templates" / "canary_dff_1.v"
SAMPLE = CASES / "canary_tt_sample.lib"
SS     = CASES / "canary_ss_sample.lib"

# R5 inputs: the ngspice sweep of the extracted cell and the committed Liberty
CORNERS       = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]
SPICE_TABLE   = ROOT / "build" / "arrival" / "tt_025C_1v80" / "canary_dff_1.table"
TYPICAL       = ROOT / "lib" / "canary_tt_025C_1v80.lib"


def sweep_of(corner):
    return ROOT / "build" / "arrival" / corner / "canary_dff_1.table"


def liberty_of(corner):
    return ROOT / "lib" / f"canary_{corner}.lib"

sys.path.insert(0, str(BENCH))
import arrival  # noqa: E402
import icarus   # noqa: E402


def table(*rows):
    return "edge arrival_ps captured predicted\n" + "".join(f"{row}\n" for row in rows)


# capture 100 ps and pre_edge 300 ps for a rising D, 150 and 250 for a falling one
RISE = ["rise 400 1 0", "rise 300 1 0", "rise 200 1 1", "rise 100 1 1", "rise 0 0 0", "rise -100 0 0"]
FALL = ["fall 400 1 0", "fall 250 1 0", "fall 200 1 1", "fall 150 1 1", "fall 50 0 0"]
GOOD = {"rise": {"pre_edge": 300.0, "capture": 100.0}, "fall": {"pre_edge": 250.0, "capture": 150.0}}


#------------------------------------------------------------------------------
# Thresholds
#------------------------------------------------------------------------------

def test_thresholds_of_each_edge():
    assert arrival.extract(arrival.parse(table(*RISE, *FALL))) == GOOD


def test_thresholds_do_not_depend_on_line_order():
    assert arrival.extract(arrival.parse(table(*reversed(FALL), *reversed(RISE)))) == GOOD
    mixed = [line for pair in zip(RISE, FALL) for line in pair] + RISE[len(FALL):]
    assert arrival.extract(arrival.parse(table(*mixed))) == GOOD


def test_larger_thresholds_on_either_edge():
    swapped = [line.replace("rise", "edge").replace("fall", "rise").replace("edge", "fall")
               for line in RISE + FALL]
    found = arrival.extract(arrival.parse(table(*swapped)))
    assert found == {"rise": GOOD["fall"], "fall": GOOD["rise"]}


def test_empty_window_gives_pre_edge_at_capture():
    found = arrival.extract(arrival.parse(table(
        "rise 20 1 0", "rise 10 1 0", "rise 0 0 0", "fall 20 1 0", "fall 10 0 0")))
    assert found == {"rise": {"pre_edge": 10.0, "capture": 10.0},
                     "fall": {"pre_edge": 20.0, "capture": 20.0}}


def test_thresholds_at_the_ends_of_the_sweep():
    # only the latest arrival fails, and only the earliest is free of ERR_PRE
    found = arrival.extract(arrival.parse(table(
        "rise 30 1 0", "rise 20 1 1", "rise 10 1 1", "rise 0 0 0",
        "fall 30 1 0", "fall 20 1 1", "fall 10 1 1", "fall 0 0 1")))
    assert found["rise"] == {"pre_edge": 30.0, "capture": 10.0}
    assert found["fall"] == {"pre_edge": 30.0, "capture": 10.0}


def test_fractional_and_negative_arrivals():
    found = arrival.extract(arrival.parse(table(
        "rise 12.5 1 0", "rise -0.5 1 1", "rise -40.25 0 0",
        "fall 1e2 1 0", "fall -1.5e1 1 0", "fall -20 0 0")))
    assert found == {"rise": {"pre_edge": 12.5, "capture": -0.5},
                     "fall": {"pre_edge": -15.0, "capture": -15.0}}


@pytest.mark.parametrize("rows, message", [
    # capture holds again below a failure
    (["rise 300 1 0", "rise 200 0 0", "rise 100 1 0", "rise 0 0 0"],
     "rise: capture is not monotonic, it fails at 200 ps and holds again at 100 ps"),
    # capture without prediction holds again below the window
    (["rise 300 1 0", "rise 200 1 1", "rise 100 1 0", "rise 0 0 0"],
     "rise: capture without prediction is not monotonic, it fails at 200 ps and holds again at 100 ps"),
    # the earliest arrival already predicts, so pre_edge lies before the sweep
    (["rise 300 1 1", "rise 200 1 1", "rise 0 0 0"],
     "rise: capture without prediction does not hold at the earliest arrival (300 ps)"),
    # every arrival is captured
    (["rise 300 1 0", "rise 200 1 1", "rise 100 1 1"],
     "rise: capture holds down to the latest arrival (100 ps)"),
    # no arrival is captured
    (["rise 300 0 0", "rise 200 0 0"],
     "rise: capture does not hold at the earliest arrival (300 ps)"),
    (["rise 300 1 0"], "rise: 1 points, no transition can lie inside"),
])
def test_unusable_patterns_fail(rows, message):
    with pytest.raises(arrival.TableError) as error:
        arrival.extract(arrival.parse(table(*rows, *FALL)))
    assert message in str(error.value)


@pytest.mark.parametrize("rows", [RISE, FALL])
def test_missing_edge_fails(rows):
    parsed = arrival.parse(table(*rows))
    with pytest.raises(arrival.TableError, match="no (rise|fall) points in the sweep table"):
        arrival.extract(parsed)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("edge arrival captured predicted\nrise 0 1 0\n", "header must be 'edge arrival_ps captured predicted'"),
    ("rise 400 1 0\nrise 0 0 0\n", "header must be"),
    (table("rise 400 1"), ":2: expected 4 fields, got 'rise 400 1'"),
    (table("rise 400 1 0 0"), ":2: expected 4 fields"),
    (table("rise 400 1 0", ""), ":3: expected 4 fields, got ''"),
    (table("up 400 1 0"), ":2: edge must be rise or fall, got 'up'"),
    (table("rise 4OO 1 0"), ":2: arrival_ps is not a number, got '4OO'"),
    (table("rise nan 1 0"), "arrival_ps is not a number, got 'nan'"),
    (table("rise inf 1 0"), "arrival_ps is not a number, got 'inf'"),
    (table("rise 400 x 0"), ":2: captured must be 0 or 1, got 'x'"),
    (table("rise 400 1 2"), ":2: predicted must be 0 or 1, got '2'"),
    (table("rise 400 1 0", "fall 400 1 0", "rise 400.0 1 0"), ":4: second rise point at 400.0 ps"),
])
def test_garbled_table_fails(text, message):
    with pytest.raises(arrival.TableError) as error:
        arrival.parse(text, "sweep")
    assert message in str(error.value)


def test_missing_table_fails(tmp_path):
    with pytest.raises(arrival.TableError, match="no sweep table"):
        arrival.read(tmp_path / "none.table")


def test_table_text_reads_back():
    rows = [("rise", 112.0, 1, 0), ("rise", -0.5, 0, 0), ("fall", 12.25, 1, 1), ("fall", -0.0001, 0, 0)]
    text = arrival.format_table(rows)
    assert text == "edge arrival_ps captured predicted\nrise 112 1 0\nrise -0.5 0 0\nfall 12.25 1 1\nfall 0 0 0\n"
    assert arrival.parse(text) == {"rise": [(112.0, 1, 0), (-0.5, 0, 0)], "fall": [(12.25, 1, 1), (0.0, 0, 0)]}


#------------------------------------------------------------------------------
# Comparison
#------------------------------------------------------------------------------

def shifted(edge, figure, amount):
    result = {key: dict(value) for key, value in GOOD.items()}
    result[edge][figure] += amount
    return result


# 10% of t_dly is 21 ps for a rising D and 19 ps for a falling one
T_DLY = {"rise": 210.0, "fall": 190.0}


@pytest.mark.parametrize("edge", arrival.EDGES)
@pytest.mark.parametrize("figure", ["pre_edge", "capture"])
@pytest.mark.parametrize("sign", [1, -1])
def test_comparison_limit_is_ten_percent_of_the_edge_t_dly(edge, figure, sign):
    limit = T_DLY[edge] / 10
    assert arrival.disagreements(shifted(edge, figure, sign * limit), GOOD, T_DLY) == []
    assert arrival.disagreements(GOOD, shifted(edge, figure, sign * limit), T_DLY) == []
    past = arrival.disagreements(shifted(edge, figure, sign * (limit + 0.01)), GOOD, T_DLY)
    assert len(past) == 1 and past[0].startswith(f"{edge} {figure}:")
    assert past[0].endswith(f"limit {arrival.ps(limit)} ps")
    assert len(arrival.disagreements(GOOD, shifted(edge, figure, sign * (limit + 0.01)), T_DLY)) == 1


@pytest.mark.parametrize("t_dly, passes, fails", [
    (T_DLY, "rise", "fall"),
    ({"rise": 190.0, "fall": 210.0}, "fall", "rise"),
])
def test_comparison_takes_each_edge_its_own_t_dly(t_dly, passes, fails):
    # 20 ps apart is within 10% of 210 ps and past 10% of 190 ps
    assert arrival.disagreements(shifted(passes, "pre_edge", 20.0), GOOD, t_dly) == []
    found = arrival.disagreements(shifted(fails, "pre_edge", 20.0), GOOD, t_dly)
    assert found == [f"{fails} pre_edge: {arrival.ps(GOOD[fails]['pre_edge'] + 20)} ps against "
                     f"{arrival.ps(GOOD[fails]['pre_edge'])} ps, 20 ps apart, limit 19 ps"]


@pytest.mark.parametrize("edge", arrival.EDGES)
@pytest.mark.parametrize("t_dly", [0.0, -210.0, float("nan"), float("inf")])
def test_comparison_without_a_positive_t_dly_fails(edge, t_dly):
    with pytest.raises(arrival.TableError, match=f"t_dly of a {edge} D must be a positive number"):
        arrival.disagreements(GOOD, GOOD, dict(T_DLY, **{edge: t_dly}))


@pytest.mark.parametrize("edge", arrival.EDGES)
def test_comparison_without_an_edge_t_dly_fails(edge):
    t_dly = {key: value for key, value in T_DLY.items() if key != edge}
    with pytest.raises(arrival.TableError, match=f"no t_dly of a {edge} D"):
        arrival.disagreements(GOOD, GOOD, t_dly)


#------------------------------------------------------------------------------
# Icarus sweep
#------------------------------------------------------------------------------

def model_of(liberty, tmp_path):
    out = tmp_path / "canary_dff_1.v"
    result = subprocess.run(["tclsh", str(ROOT / "char" / "verilog.tcl"), str(liberty), "canary_dff_1",
                             str(MODEL), str(out)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return out


def t_dly_ps(liberty):
    """t_dly of each D edge in ps, as the generator reads it."""
    script = (f"source {ROOT / 'char' / 'libread.tcl'}\n"
              f"if {{[catch {{set lib [liberty::read {liberty}]\n"
              "set found [liberty::prediction $lib [liberty::cell $lib canary_dff_1]]\n"
              "puts [expr {[dict get $found t_dly_rise] * 1000}]\n"
              "puts [expr {[dict get $found t_dly_fall] * 1000}]} message]} {puts stderr $message; exit 1}\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    rise, fall = map(float, result.stdout.split())
    return {"rise": rise, "fall": fall}


def test_t_dly_of_each_edge_in_ps():
    assert t_dly_ps(SAMPLE) == pytest.approx({"rise": 210.0, "fall": 190.0}, abs=1e-9)
    assert t_dly_ps(CASES / "canary_tt_ps_sample.lib") == pytest.approx({"rise": 210.0, "fall": 190.0}, abs=1e-9)
    assert t_dly_ps(SS) == pytest.approx({"rise": 391.0, "fall": 412.0}, abs=1e-9)


@pytest.mark.parametrize("liberty, expected", [
    # capture 0.050 and 0.080 ns, t_dly 0.210 and 0.190 ns
    (SAMPLE, {"rise": {"pre_edge": 260.0, "capture": 50.0}, "fall": {"pre_edge": 270.0, "capture": 80.0}}),
    # capture 0.187 and 0.121 ns, t_dly 0.391 and 0.412 ns
    (SS,     {"rise": {"pre_edge": 578.0, "capture": 187.0}, "fall": {"pre_edge": 533.0, "capture": 121.0}}),
])
def test_icarus_thresholds_are_the_model_delays(tmp_path, liberty, expected):
    model = model_of(liberty, tmp_path)
    rows = icarus.sweep(model, "canary_dff_1", range(-100, 701), tmp_path / "run")
    assert arrival.extract(arrival.parse(arrival.format_table(rows))) == expected


def borrowed(tmp_path, capture_rise, capture_fall):
    liberty = tmp_path / "borrow.lib"
    content = SAMPLE.read_text()
    for old, new in [("capture_rise : 0.050;", f"capture_rise : {capture_rise};"),
                     ("capture_fall : 0.080;", f"capture_fall : {capture_fall};")]:
        assert old in content
        content = content.replace(old, new)
    liberty.write_text(content)
    return liberty


# t_dly stays 0.210 ns for a rising D and 0.190 ns for a falling one
@pytest.mark.parametrize("capture_rise, capture_fall", [
    ("-0.030", "0.060"),    # rising D borrows
    ("0.045", "-0.025"),    # falling D borrows
    ("-0.040", "-0.020"),   # both borrow, the rising D more
    ("-0.020", "-0.040"),   # both borrow, the falling D more
])
def test_icarus_sweep_gives_each_edge_its_capture(tmp_path, capture_rise, capture_fall):
    model = model_of(borrowed(tmp_path, capture_rise, capture_fall), tmp_path)
    rows = icarus.sweep(model, "canary_dff_1", range(-100, 401), tmp_path / "run")
    rise, fall = round(float(capture_rise) * 1000), round(float(capture_fall) * 1000)
    assert arrival.extract(arrival.parse(arrival.format_table(rows))) == {
        "rise": {"pre_edge": rise + 210.0, "capture": float(rise)},
        "fall": {"pre_edge": fall + 190.0, "capture": float(fall)}}


def test_icarus_command_writes_the_table(tmp_path):
    model = model_of(SAMPLE, tmp_path)
    out = tmp_path / "arrival" / "canary_dff_1.icarus.table"
    result = subprocess.run([sys.executable, str(BENCH / "icarus.py"), str(model), "canary_dff_1", str(out),
                             "--points=-100:500:10"], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "rise: pre_edge 260 ps, capture 50 ps\nfall: pre_edge 270 ps, capture 80 ps\n"
    lines = out.read_text().splitlines()
    assert lines[0] == "edge arrival_ps captured predicted"
    assert lines[1:4] == ["rise -100 0 0", "rise -90 0 0", "rise -80 0 0"]
    assert len(lines) == 1 + 2 * 61

    # arrivals taken from another table
    again = tmp_path / "again.table"
    result = subprocess.run([sys.executable, str(BENCH / "icarus.py"), str(model), "canary_dff_1", str(again),
                             "--like", str(out)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert again.read_text() == out.read_text()


@pytest.mark.parametrize("case, message", [
    ("arrival before the low phase", "arrival 3000 ps is outside the CLK phases"),
    ("arrival after the high phase", "arrival -3000 ps is outside the CLK phases"),
    ("no arrivals", "no arrivals to sweep"),
    ("missing model", "no model"),
    ("wrong module", "iverilog failed"),
    ("low phase shorter than the shadow delay", "after a cycle at D = 0"),
    ("no iverilog", "iverilog is not on PATH"),
])
def test_icarus_sweep_failures(tmp_path, monkeypatch, case, message):
    model = model_of(SAMPLE, tmp_path)
    cell, arrivals, low = "canary_dff_1", [0, 100], icarus.LOW
    if case == "arrival before the low phase":
        arrivals = [3000]
    elif case == "arrival after the high phase":
        arrivals = [-3000]
    elif case == "no arrivals":
        arrivals = []
    elif case == "missing model":
        model = tmp_path / "none.v"
    elif case == "wrong module":
        cell = "secanary_dff_1"
    elif case == "low phase shorter than the shadow delay":
        low = 0.2
        arrivals = [0]
    elif case == "no iverilog":
        monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(icarus.SweepError) as error:
        icarus.sweep(model, cell, arrivals, tmp_path / "run", low=low)
    assert message in str(error.value)


POINTS = [("rise", 100.0), ("fall", 100.0)]
OUTPUT = ["settled 0 0 0", "point 0 1 1", "settled 1 1 0", "point 1 1 0", "done 2",
          "bench.v:68: $finish called at 24000000 (1fs)"]


def test_bench_output_gives_captured_and_predicted():
    assert icarus.results("\n".join(OUTPUT), POINTS) == [("rise", 100.0, 1, 1), ("fall", 100.0, 0, 0)]


@pytest.mark.parametrize("index, line, message", [
    (1, "point 0 x 1", "point 0: Q x and ERR_PRE 1 at the falling edge"),
    (1, "point 0 1 z", "point 0: Q 1 and ERR_PRE z at the falling edge"),
    (0, "settled 0 0 1", "point 0: Q 0 and ERR_PRE 1 after a cycle at D = 0"),
    (2, "settled 1 0 0", "point 1: Q 0 and ERR_PRE 0 after a cycle at D = 1"),
    (3, "point 0 0 0", "bench output out of order: point 0 0 0"),
    (2, "point 1 1 0", "bench output out of order: point 1 1 0"),
    (4, "done 3", "bench ran 3 of 2 points"),
    (4, "", "unparsed bench output: "),
    (4, "error unreadable points file after 1 points", "bench: error unreadable points file"),
    (5, "VCD warning", "unparsed bench output: VCD warning"),
])
def test_garbled_bench_output_fails(index, line, message):
    output = OUTPUT[:index] + [line] + OUTPUT[index + 1:]
    with pytest.raises(icarus.SweepError) as error:
        icarus.results("\n".join(output), POINTS)
    assert message in str(error.value)


def test_bench_output_without_done_fails():
    with pytest.raises(icarus.SweepError, match="bench stopped after 2 of 2 points"):
        icarus.results("\n".join(OUTPUT[:4]), POINTS)


@pytest.mark.parametrize("points", ["0:100", "100:0:10", "0:100:0", "a:b:c", "0:100:2.5"])
def test_icarus_command_with_bad_points_fails(tmp_path, points):
    out = tmp_path / "out.table"
    result = subprocess.run([sys.executable, str(BENCH / "icarus.py"), str(tmp_path / "model.v"),
                             "canary_dff_1", str(out), f"--points={points}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "icarus.py:" in result.stderr
    assert not out.exists()


#------------------------------------------------------------------------------
# R5: Icarus against ngspice
#------------------------------------------------------------------------------

def r5_disagreements(spice_path, liberty, workdir):
    """Thresholds of the Icarus sweep of the model of a Liberty file, at the
    ngspice table's arrivals, that differ from ngspice by over 10% of the
    t_dly of their D edge."""
    spice = arrival.read(spice_path)
    arrivals = sorted({point[0] for points in spice.values() for point in points})
    rows = icarus.sweep(model_of(liberty, workdir), "canary_dff_1", arrivals, workdir / "run")
    (workdir / "canary_dff_1.icarus.table").write_text(arrival.format_table(rows))
    found = arrival.extract(arrival.parse(arrival.format_table(rows)))
    return arrival.disagreements(found, arrival.extract(spice), t_dly_ps(liberty))


def test_r5_comparison_within_ten_percent_passes(tmp_path):
    assert r5_disagreements(CASES / "arrival_ngspice_within.table", SAMPLE, tmp_path) == []


def test_r5_comparison_past_ten_percent_fails(tmp_path):
    # Icarus reads pre_edge 260 and 270 ps and capture 50 and 80 ps, and
    # the limits are 21 and 19 ps. The rising pre_edge is 20 ps off and
    # passes, the falling one is 20 ps off and fails.
    found = r5_disagreements(CASES / "arrival_ngspice_past.table", SAMPLE, tmp_path)
    assert found == ["rise capture: 50 ps against 80 ps, 30 ps apart, limit 21 ps",
                     "fall pre_edge: 270 ps against 290 ps, 20 ps apart, limit 19 ps"]


def test_r5_comparison_without_a_table_fails(tmp_path):
    with pytest.raises(arrival.TableError, match="no sweep table"):
        r5_disagreements(tmp_path / "canary_dff_1.table", SAMPLE, tmp_path)


def test_r5_icarus_and_ngspice_thresholds_agree(tmp_path):
    assert SPICE_TABLE.is_file(), (
        f"no ngspice sweep table {SPICE_TABLE.relative_to(ROOT)}; the ngspice D-arrival bench writes it")
    assert r5_disagreements(SPICE_TABLE, TYPICAL, tmp_path) == []


#------------------------------------------------------------------------------
# Prediction attributes against the ngspice sweep
#------------------------------------------------------------------------------

# Liberty values in ps, and a sweep on a 5 ps grid that bears them out
ATTRIBUTES = {"capture_rise": 52.0, "capture_fall": 71.0, "t_dly_rise": 218.0,
              "t_dly_fall": 262.0, "clk_to_err_pre": 195.0}
SETUPS     = {"rise": 78.0, "fall": 69.0}
FOUND      = {"rise": {"capture": 55.0, "pre_edge": 270.0},
              "fall": {"capture": 75.0, "pre_edge": 335.0}}
SWEEP      = {"rise": {70.0: (255.0, 203.0), 75.0: (247.0, 197.0), 80.0: (245.0, 191.0)},
              "fall": {65.0: (280.0, 181.0), 70.0: (265.0, 188.0), 75.0: (252.0, 180.0)}}


def test_attributes_borne_out_by_the_sweep_pass():
    assert arrival.attribute_disagreements(ATTRIBUTES, SETUPS, FOUND, SWEEP, 5) == []


@pytest.mark.parametrize("key, change, message", [
    ("capture_rise", -3.5, "rise capture: Liberty 48.5 ps, sweep 55 ps"),
    ("capture_rise", +4.5, "rise capture: Liberty 56.5 ps, sweep 55 ps"),
    ("t_dly_fall", -4.5, "fall pre_edge: Liberty 328.5 ps, sweep 335 ps"),
    ("t_dly_fall", +4.5, "fall pre_edge: Liberty 337.5 ps, sweep 335 ps"),
])
def test_an_attribute_just_past_the_grid_bound_fails(key, change, message):
    attributes = dict(ATTRIBUTES, **{key: ATTRIBUTES[key] + change})
    problems = arrival.attribute_disagreements(attributes, SETUPS, FOUND, SWEEP, 5)
    assert message in problems


def test_attributes_at_the_grid_bounds_pass():
    attributes = dict(ATTRIBUTES, capture_rise=56.0, capture_fall=69.0, t_dly_rise=215.0)
    assert arrival.attribute_disagreements(attributes, SETUPS, FOUND, SWEEP, 5) == []


def test_swapped_edges_fail():
    attributes = dict(ATTRIBUTES, capture_rise=71.0, capture_fall=52.0,
                      t_dly_rise=262.0, t_dly_fall=218.0)
    assert len(arrival.attribute_disagreements(attributes, SETUPS, FOUND, SWEEP, 5)) == 4


# At the setups, the rise sweep reads 197 - 6 * 3 / 5 = 193.4 ps and the
# fall sweep 181 + 7 * 4 / 5 = 186.6 ps.
@pytest.mark.parametrize("value, passes", [(193.4, True), (196.3, True), (196.5, False),
                                           (190.3, False), (96.7, False), (186.6, False)])
def test_clk_to_err_pre_is_the_larger_edge_within_3_ps(value, passes):
    attributes = dict(ATTRIBUTES, clk_to_err_pre=value)
    problems = arrival.attribute_disagreements(attributes, SETUPS, FOUND, SWEEP, 5)
    assert (problems == []) == passes


def test_clk_to_err_pre_takes_the_fall_edge_when_it_is_larger():
    later = {"rise": SWEEP["rise"],
             "fall": {arrival_ps: (clk_q, delay + 20)
                      for arrival_ps, (clk_q, delay) in SWEEP["fall"].items()}}
    for value, passes in ((206.6, True), (193.4, False)):
        attributes = dict(ATTRIBUTES, clk_to_err_pre=value)
        problems = arrival.attribute_disagreements(attributes, SETUPS, FOUND, later, 5)
        assert (problems == []) == passes


def test_a_setup_outside_the_sweep_or_without_err_pre_fails():
    with pytest.raises(arrival.TableError, match="outside the swept arrivals"):
        arrival.attribute_disagreements(ATTRIBUTES, dict(SETUPS, rise=81.0), FOUND, SWEEP, 5)
    quiet = {"rise": {**SWEEP["rise"], 80.0: (245.0, None)}, "fall": SWEEP["fall"]}
    with pytest.raises(arrival.TableError, match="ERR_PRE did not rise"):
        arrival.attribute_disagreements(ATTRIBUTES, SETUPS, FOUND, quiet, 5)


@pytest.mark.parametrize("text, message", [
    ("edge arrival_ps clk_q_ps\nrise 10 200 150\n", "bad header"),
    ("edge arrival_ps clk_q_ps clk_to_err_pre_ps\nrise 10 200\n", "unparsed line"),
    ("edge arrival_ps clk_q_ps clk_to_err_pre_ps\nup 10 200 150\n", "unparsed line"),
    ("edge arrival_ps clk_q_ps clk_to_err_pre_ps\nrise 10 200 x\n", "unparsed line"),
    ("edge arrival_ps clk_q_ps clk_to_err_pre_ps\nrise 10 2e 150\n", "unparsed line"),
])
def test_garbled_delays_fail(tmp_path, text, message):
    path = tmp_path / "canary_dff_1.delays"
    path.write_text(text)
    with pytest.raises(arrival.TableError, match=message):
        arrival.read_delays(path)


def test_delays_are_read_by_column(tmp_path):
    path = tmp_path / "canary_dff_1.delays"
    path.write_text("edge arrival_ps clk_q_ps clk_to_err_pre_ps\nrise 10 200.5 -15\nfall 10 - 150\n")
    assert arrival.read_delays(path) == {"rise": {10.0: (200.5, -15.0)}, "fall": {10.0: (None, 150.0)}}


# clock-to-Q of each edge by arrival (ps); a falling D is missed below 60 ps
CLOCK = {"rise": {300.0: (200.0, None), 150.0: (202.0, None), 100.0: (205.0, None), 90.0: (210.0, None),
                  80.0: (216.0, None), 70.0: (225.0, None), 60.0: (240.0, None),
                  50.0: (270.0, None), 40.0: (None, None), 30.0: (None, None)},
         "fall": {300.0: (250.0, None), 150.0: (252.0, None), 100.0: (255.0, None), 90.0: (262.0, None),
                  80.0: (270.0, None), 70.0: (280.0, None), 60.0: (300.0, None),
                  50.0: (None, None), 40.0: (None, None), 30.0: (None, None)}}


def test_a_setup_where_the_cell_works_and_is_disturbed_short_of_it_passes():
    # at 84 ps, the 90 ps point: rise 210 ps against 220 ps, fall 262 against
    # 275; 30% short, at the 50 ps point: rise 270 ps, fall missed
    assert arrival.setup_disagreements({"rise": 84.0, "fall": 84.0}, CLOCK) == []


def test_a_setup_just_past_either_bound_fails():
    # the 70 ps point, 225 ps, is past 1.1 * 200 = 220 ps
    assert arrival.setup_disagreements({"rise": 70.0, "fall": 84.0}, CLOCK) == \
        ["rise setup 70 ps: clock-to-Q at 70 ps 225 ps against 200 ps"]
    # the 80 ps point, 216 ps, is within
    assert arrival.setup_disagreements({"rise": 71.0, "fall": 84.0}, CLOCK) == []
    # 30% short of 120 ps, the 80 ps point, 216 ps, is still within 10%
    assert arrival.setup_disagreements({"rise": 120.0, "fall": 84.0}, CLOCK) == \
        ["rise setup 120 ps: at 80 ps clock-to-Q 216 ps is still within 10% of 200 ps"]
    # 30% short of 100 ps, the 70 ps point, 225 ps, is disturbed
    assert arrival.setup_disagreements({"rise": 100.0, "fall": 84.0}, CLOCK) == []


def test_a_setup_is_checked_on_each_edge_in_either_order():
    swapped = {"rise": CLOCK["fall"], "fall": CLOCK["rise"]}
    for clocks in (CLOCK, swapped):
        assert arrival.setup_disagreements({"rise": 84.0, "fall": 84.0}, clocks) == []
        late = arrival.setup_disagreements({"rise": 84.0, "fall": 65.0}, clocks)
        assert [problem.split(":")[0] for problem in late] == ["fall setup 65 ps"]


def test_a_setup_where_q_misses_fails():
    assert arrival.setup_disagreements({"rise": 84.0, "fall": 45.0}, CLOCK) == \
        ["fall setup 45 ps: clock-to-Q at 50 ps not reached against 250 ps"]


def test_a_setup_without_an_early_reference_fails():
    early = {"rise": {**CLOCK["rise"], 300.0: (None, None)}, "fall": CLOCK["fall"]}
    with pytest.raises(arrival.TableError, match="no clock-to-Q of an early rise"):
        arrival.setup_disagreements({"rise": 84.0, "fall": 84.0}, early)
    with pytest.raises(arrival.TableError, match="outside the swept arrivals"):
        arrival.setup_disagreements({"rise": 84.0, "fall": 20.0}, CLOCK)
    with pytest.raises(arrival.TableError, match="outside the swept arrivals"):
        arrival.setup_disagreements({"rise": 84.0, "fall": 301.0}, CLOCK)


def test_missing_delays_fail(tmp_path):
    with pytest.raises(arrival.TableError, match="no sweep delays"):
        arrival.read_delays(tmp_path / "none.delays")


def liberty_prediction_ps(liberty):
    """The five prediction attributes in ps and the setup of each D edge at
    0.05 ns on CLK and D, from a Liberty file."""
    library = parse_liberty(pathlib.Path(liberty).read_text())
    cell = library.get_group("cell", "canary_dff_1")
    scale = {"1ns": 1000.0, "1ps": 1.0}[str(library["time_unit"]).strip('"')]
    attributes = {name: float(cell[name]) * scale for name in ATTRIBUTES}
    setups = {}
    for timing in cell.get_group("pin", "D").get_groups("timing"):
        if str(timing["timing_type"]).strip('"') != "setup_rising":
            continue
        for edge, table in (("rise", "rise_constraint"), ("fall", "fall_constraint")):
            group = timing.get_group(table)
            clock = group.get_array("index_1").flatten().tolist()
            data = group.get_array("index_2").flatten().tolist()
            values = group.get_array("values")
            setups[edge] = values[clock.index(0.05)][data.index(0.05)] * scale
    assert set(setups) == {"rise", "fall"}, f"{liberty}: no setup_rising tables for D"
    return attributes, setups


@pytest.mark.parametrize("corner", CORNERS)
def test_prediction_attributes_match_the_ngspice_sweep(corner):
    table = sweep_of(corner)
    assert table.is_file(), (
        f"no ngspice sweep table {table.relative_to(ROOT)}; the ngspice D-arrival bench writes it")
    attributes, setups = liberty_prediction_ps(liberty_of(corner))
    found = arrival.extract(arrival.read(table))
    delays = arrival.read_delays(table.with_suffix(".delays"))
    assert arrival.attribute_disagreements(attributes, setups, found, delays, 5) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_setup_of_the_liberty_file_holds_in_the_ngspice_sweep(corner):
    # Stands in for signoff's setup check of canary_dff_1, which counts the
    # prediction at setup as a failure.
    delays = sweep_of(corner).with_suffix(".delays")
    assert delays.is_file(), f"no ngspice sweep delays {delays.relative_to(ROOT)}"
    _, setups = liberty_prediction_ps(liberty_of(corner))
    assert arrival.setup_disagreements(setups, arrival.read_delays(delays)) == []
