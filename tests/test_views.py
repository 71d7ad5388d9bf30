#------------------------------------------------------------------------------
# test_views.py   Liberty reader, Verilog models and datasheets
#------------------------------------------------------------------------------

import itertools
import os
import pathlib
import re
import shutil
import subprocess
import time

import pytest
from liberty.parser import parse_liberty

ROOT      = pathlib.Path(__file__).resolve().parent.parent
CHAR      = ROOT / "char"
TEMPLATES = CHAR / "templates"
SAMPLE    = ROOT / "tests" / "cases" / "views_sample.lib"
CORNERS   = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]
CELLS     = {"errcol4_1": "sky130_fd_sc_hd__or4_1",
             "errhold_lat_1": "sky130_fd_sc_hd__dlxtp_1"}

# lookup point of the views
SLEW = 0.05
LOAD = 0.005


def tcl(script):
    wrapped = (f"source {CHAR / 'libread.tcl'}\n"
               f"if {{[catch {{{script}}} message]}} {{ puts stderr $message; exit 1 }}\n")
    return subprocess.run(["tclsh"], input=wrapped, capture_output=True, text=True, timeout=120)


def tcl_value(script):
    result = tcl(f"puts [{script}]")
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def kit_file(corner):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT must be set"
    path = (pathlib.Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
            / "lib" / f"sky130_fd_sc_hd__{corner}.lib")
    assert path.is_file(), f"no kit Liberty file at {path}"
    return path


def garble(tmp_path, old, new, count=1):
    text = SAMPLE.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, count))
    return path


def line_of(path, fragment):
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if fragment in line:
            return number
    raise AssertionError(f"{fragment} not in {path}")


#------------------------------------------------------------------------------
# Reference reading with liberty-parser
#------------------------------------------------------------------------------

def text(value):
    return str(getattr(value, "value", value))


def sample():
    return parse_liberty(SAMPLE.read_text())


def array(group, name):
    return group.get_array(name).flatten().tolist()


def entries(library, cell_name):
    """Every table entry of a cell, by its value printed to 3 decimals."""
    found = {}
    cell = library.get_group("cell", cell_name)
    for pin in cell.get_groups("pin"):
        pin_name = text(pin.args[0])
        for group in pin.get_groups("timing") + pin.get_groups("internal_power"):
            related = text(group.get("related_pin", ""))
            kind = text(group["timing_type"]) if "timing_type" in group else "internal_power"
            for table in group.groups:
                values = table.get_array("values")
                for (row, column), value in zip(
                        [(i, j) for i in range(values.shape[0]) for j in range(values.shape[1])],
                        values.flatten().tolist()):
                    key = f"{value:.3f}"
                    assert key not in found, f"sample entry {key} is not unique"
                    found[key] = (pin_name, related, kind, table.group_name, row, column)
    return found


def point(library, cell_name, pin_name, related, kind, table_name):
    """Row and column of the lookup point in one table."""
    cell = library.get_group("cell", cell_name)
    pin = cell.get_group("pin", pin_name)
    for group in pin.get_groups("timing") + pin.get_groups("internal_power"):
        group_kind = text(group["timing_type"]) if "timing_type" in group else "internal_power"
        if text(group.get("related_pin", "")) == related and group_kind == kind:
            table = group.get_group(table_name)
            first = array(table, "index_1")
            second = array(table, "index_2") if "index_2" in table else [0.0]
            target = SLEW if kind.startswith(("setup", "hold")) else LOAD
            row = min(range(len(first)), key=lambda i: abs(first[i] - SLEW))
            column = min(range(len(second)), key=lambda j: abs(second[j] - target))
            return table, row, column
    raise AssertionError(f"no {kind} group {related} to {pin_name}")


#------------------------------------------------------------------------------
# Liberty reader
#------------------------------------------------------------------------------

def test_reader_lists_cells_pins_and_arcs():
    read = f"set lib [liberty::read {SAMPLE}]"
    assert tcl_value(f"{read}; liberty::cells $lib") == "errcol4_1 errhold_lat_1"
    assert tcl_value(f"{read}; liberty::pins [liberty::cell $lib errhold_lat_1]") == "D GATE Q"
    assert tcl_value(f"{read}; liberty::attribute [liberty::cell $lib errhold_lat_1] area") == "20.019"
    arcs = tcl_value(f"{read}; lmap arc [liberty::timings [liberty::pin [liberty::cell $lib errhold_lat_1] Q]] "
                     "{list [dict get $arc related_pin] [dict get $arc timing_type] [dict get $arc timing_sense]}")
    assert arcs == "{D combinational positive_unate} {GATE rising_edge non_unate}"


def test_reader_table_rows_follow_index_1():
    reference = sample().get_group("cell", "errcol4_1").get_group("pin", "X")
    timing = [t for t in reference.get_groups("timing") if text(t["related_pin"]) == "B"][0]
    expected = timing.get_group("cell_fall").get_array("values")
    table = ("set lib [liberty::read " + str(SAMPLE) + "]; "
             "set t [liberty::table [lindex [liberty::groups [liberty::pin [liberty::cell $lib errcol4_1] X] timing] 1] cell_fall]")
    assert tcl_value(f"{table}; dict get $t index_1") == "0.01 0.05 0.15 0.5 1.5"
    assert tcl_value(f"{table}; dict get $t index_2") == "0.0005 0.002 0.006 0.02 0.06"
    for row in range(5):
        for column in range(5):
            value = float(tcl_value(f"{table}; lindex [dict get $t values] {row} {column}"))
            assert value == pytest.approx(expected[row][column])


@pytest.mark.parametrize("x, index", [
    (0.09, 1),    # nearer the lower point
    (0.11, 2),    # nearer the upper point
    (0.1,  1),    # tie whose float distances favour the upper point
    (1.0,  3),    # exact tie
    (0.0,  0),
    (9.0,  4),
])
def test_nearest_index(x, index):
    assert tcl_value(f"liberty::nearest_index {{0.01 0.05 0.15 0.5 1.5}} {x}") == str(index)


@pytest.mark.parametrize("x, y, entry", [
    (0.05, 0.005,  "1.012"),   # load nearer the upper point
    (0.05, 0.003,  "1.011"),   # load nearer the lower point
    (0.09, 0.0011, "1.010"),   # slew nearer the lower point
    (0.11, 0.0015, "1.021"),   # slew nearer the upper point
    (0.1,  0.04,   "1.013"),   # ties in both axes go to the smaller index
])
def test_nearest_table_entry(x, y, entry):
    script = (f"set lib [liberty::read {SAMPLE}]; "
              "set t [liberty::table [lindex [liberty::groups [liberty::pin [liberty::cell $lib errcol4_1] X] timing] 0] cell_rise]; "
              f"liberty::nearest $t {x} {y}")
    assert float(tcl_value(script)) == float(entry)


@pytest.mark.parametrize("x, y, expected", [
    # 1.0 + 0.01 * 0.25 + 0.001 * 1.25, a quarter into each segment
    (0.02, 0.003, 1.00375),
    # row 4.5 and column 4 by extension of the last segments
    (2.0,  0.06,  1.049),
    (0.05, 0.005, 1.01175),
])
def test_bilinear_interpolation(x, y, expected):
    script = (f"set lib [liberty::read {SAMPLE}]; "
              "set t [liberty::table [lindex [liberty::groups [liberty::pin [liberty::cell $lib errcol4_1] X] timing] 0] cell_rise]; "
              f"liberty::interpolate $t {x} {y}")
    assert float(tcl_value(script)) == pytest.approx(expected, abs=1e-12)


def test_read_cell_takes_one_kit_cell_quickly():
    path = kit_file("tt_025C_1v80")
    start = time.monotonic()
    script = (f"set lib [liberty::read_cell {path} sky130_fd_sc_hd__or4_1]; "
              "set c [liberty::cell $lib sky130_fd_sc_hd__or4_1]; "
              "list [liberty::cells $lib] [liberty::attribute $c area] [liberty::pins $c] "
              "[liberty::attribute $lib time_unit] [liberty::scale $lib capacitance]")
    value = tcl_value(script)
    assert time.monotonic() - start < 5
    assert value == "sky130_fd_sc_hd__or4_1 7.5072000000 {A B C D X} 1ns 1.0000000000"


def test_read_cell_of_a_missing_cell_fails():
    result = tcl(f"liberty::read_cell {kit_file('tt_025C_1v80')} nocell")
    assert result.returncode != 0
    assert "no cell 'nocell'" in result.stderr


@pytest.mark.parametrize("old, new, message, line_fragment", [
    ("area : 20.019;", "area 20.019;", "expected ':' or '(' after 'area'", "area 20.019;"),
    ('cell ("errhold_lat_1") {', 'cell ("errhold_lat_1") {{', "expected an attribute or group name", 'cell ("errhold_lat_1") {{'),
    ("time_unit : \"1ns\";", "time_unit : \"1ns;", "unterminated string", "time_unit"),
    (" */\nlibrary", "\nlibrary", "unterminated comment", "/*-----"),
])
def test_garbled_liberty_fails_with_line(tmp_path, old, new, message, line_fragment):
    path = garble(tmp_path, old, new)
    result = tcl(f"liberty::read {path}")
    assert result.returncode != 0
    assert message in result.stderr
    assert f"{path}:{line_of(path, line_fragment)}:" in result.stderr


def test_unbalanced_brace_fails(tmp_path):
    text = SAMPLE.read_text().rstrip()
    assert text.endswith("}")
    path = tmp_path / "open.lib"
    path.write_text(text[:-1])
    result = tcl(f"liberty::read {path}")
    assert result.returncode != 0
    assert "missing '}' of group library (\"canary_tt_025C_1v80\")" in result.stderr


def test_ragged_table_fails(tmp_path):
    path = garble(tmp_path, '"1.010, 1.011, 1.012, 1.013, 1.014"', '"1.010, 1.011, 1.012, 1.013"')
    result = tcl(f"set lib [liberty::read {path}]; "
                 "liberty::table [lindex [liberty::groups [liberty::pin [liberty::cell $lib errcol4_1] X] timing] 0] cell_rise")
    assert result.returncode != 0
    assert "a row of 4 for 5 index_2 entries" in result.stderr


def test_missing_file_and_parts_fail(tmp_path):
    result = tcl(f"liberty::read {tmp_path / 'none.lib'}")
    assert result.returncode != 0
    assert "no Liberty file" in result.stderr

    read = f"set lib [liberty::read {SAMPLE}]"
    for script, message in [
        ("liberty::cell $lib nocell", "no cell 'nocell'"),
        ("liberty::pin [liberty::cell $lib errcol4_1] Y", "no pin 'Y'"),
        ("liberty::table [liberty::pin [liberty::cell $lib errcol4_1] X] cell_rise", "no cell_rise in pin (\"X\")"),
    ]:
        result = tcl(f"{read}; {script}")
        assert result.returncode != 0
        assert message in result.stderr


#------------------------------------------------------------------------------
# Verilog models
#------------------------------------------------------------------------------

def verilog(liberty, cell, template, out):
    return subprocess.run(
        ["tclsh", str(CHAR / "verilog.tcl"), str(liberty), cell, str(template), str(out)],
        capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    out = tmp_path_factory.mktemp("verilog")
    for cell in CELLS:
        result = verilog(SAMPLE, cell, TEMPLATES / f"{cell}.v", out / f"{cell}.v")
        assert result.returncode == 0, result.stderr
    return out


NUMBER = r"(-?\d+\.\d{3})"
PATH   = re.compile(r"^\s*\((\w+) ([=*]>) (\w+)\) = \(" + NUMBER + ", " + NUMBER + r"\);$")
EDGE   = re.compile(r"^\s*\((posedge|negedge) (\w+) => \((\w+) ([+-]:) (\w+)\)\) = \(" + NUMBER + ", " + NUMBER + r"\);$")
SETUP  = re.compile(r"^\s*\$setup\((posedge|negedge) (\w+), (posedge|negedge) (\w+), " + NUMBER + r"\);$")
HOLD   = re.compile(r"^\s*\$hold\((posedge|negedge) (\w+), (posedge|negedge) (\w+), " + NUMBER + r"\);$")


def checks(library, cell, found, value, pin, related, kind, table):
    entry = found[value]
    expected_table, row, column = point(library, cell, pin, related, kind, table)
    assert entry == (pin, related, kind, table, row, column), f"{value} is {entry}"
    first = array(expected_table, "index_1")
    assert first[row] == SLEW


def check_specify(library, cell, lines):
    """Every specify value of a model is the lookup entry of its own table."""
    found = entries(library, cell)
    arcs = set()

    for line in lines:
        if match := PATH.match(line):
            related, arrow, pin, rise, fall = match.groups()
            checks(library, cell, found, rise, pin, related, "combinational", "cell_rise")
            checks(library, cell, found, fall, pin, related, "combinational", "cell_fall")
            assert arrow == "=>"
            arcs.add((pin, related, "combinational"))
        elif match := EDGE.match(line):
            edge, related, pin, polarity, data, rise, fall = match.groups()
            kind = "rising_edge" if edge == "posedge" else "falling_edge"
            checks(library, cell, found, rise, pin, related, kind, "cell_rise")
            checks(library, cell, found, fall, pin, related, kind, "cell_fall")
            assert (polarity, data) == ("+:", "D")
            arcs.add((pin, related, kind))
        elif match := SETUP.match(line):
            data_edge, pin, edge, related, limit = match.groups()
            kind = "setup_rising" if edge == "posedge" else "setup_falling"
            table = "rise_constraint" if data_edge == "posedge" else "fall_constraint"
            checks(library, cell, found, limit, pin, related, kind, table)
            arcs.add((pin, related, kind, table))
        elif match := HOLD.match(line):
            edge, related, data_edge, pin, limit = match.groups()
            kind = "hold_rising" if edge == "posedge" else "hold_falling"
            table = "rise_constraint" if data_edge == "posedge" else "fall_constraint"
            checks(library, cell, found, limit, pin, related, kind, table)
            arcs.add((pin, related, kind, table))

    expected = set()
    for pin in library.get_group("cell", cell).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = text(timing["timing_type"])
            key = (text(pin.args[0]), text(timing["related_pin"]), kind)
            if kind.startswith(("setup", "hold")):
                expected |= {key + ("rise_constraint",), key + ("fall_constraint",)}
            else:
                expected.add(key)
    assert arcs == expected


@pytest.mark.parametrize("cell", CELLS)
def test_model_values_are_the_lookup_entries(models, cell):
    check_specify(sample(), cell, (models / f"{cell}.v").read_text().splitlines())


def test_sample_has_rise_above_and_below_fall(models):
    text_of = (models / "errcol4_1.v").read_text()
    rise, fall = map(float, re.search(r"\(A => X\) = \(" + NUMBER + ", " + NUMBER, text_of).groups())
    assert rise > fall
    rise, fall = map(float, re.search(r"\(B => X\) = \(" + NUMBER + ", " + NUMBER, text_of).groups())
    assert rise < fall
    assert re.search(r"\$hold\(negedge GATE, posedge D, -\d", (models / "errhold_lat_1.v").read_text())


def test_model_header_names_its_command(models):
    for cell in CELLS:
        content = (models / f"{cell}.v").read_text()
        assert content.splitlines()[0] == (
            "// Generated by make verilog (char/verilog.tcl) from Liberty library"
            f" canary_tt_025C_1v80 and char/templates/{cell}.v; do not edit.")
        assert str(ROOT) not in content and str(models) not in content


BENCH = """
`timescale 1ns/1ps
module bench;
    reg  a, b, c, d, gate;
    wire x, q;
    integer i, errors;

    errcol4_1     collector (.A(a), .B(b), .C(c), .D(d), .X(x));
    errhold_lat_1 latch     (.D(a), .GATE(gate), .Q(q));

    initial begin
        errors = 0;
        gate = 1;
        for (i = 0; i < 16; i = i + 1) begin
            {a, b, c, d} = i;
            #5;
            if (x !== (a | b | c | d)) begin
                $display("FAIL errcol4_1 %b%b%b%b gives %b", a, b, c, d, x);
                errors = errors + 1;
            end
        end

        // A rising alone: X must follow after cell_rise of A to X
        {a, b, c, d} = 0;
        #5 a = 1;
        #1.000 if (x !== 0) begin $display("FAIL X rose early"); errors = errors + 1; end
        #0.020 if (x !== 1) begin $display("FAIL X rose late"); errors = errors + 1; end
        #5 a = 0;
        #0.900 if (x !== 1) begin $display("FAIL X fell early"); errors = errors + 1; end
        #0.020 if (x !== 0) begin $display("FAIL X fell late"); errors = errors + 1; end

        // latch: transparent while GATE is high, held while low
        #5 gate = 1; a = 1;
        #5 if (q !== 1) begin $display("FAIL Q not transparent"); errors = errors + 1; end
        gate = 0;
        #5 a = 0;
        #5 if (q !== 1) begin $display("FAIL Q not held"); errors = errors + 1; end
        gate = 1;
        #5 if (q !== 0) begin $display("FAIL Q did not follow on GATE"); errors = errors + 1; end
        gate = 0;
        #5 a = 1;
        #5 if (q !== 0) begin $display("FAIL Q not held low"); errors = errors + 1; end

        if (errors == 0)
            $display("PASS");
        $finish;
    end
endmodule
"""


def test_models_compile_and_simulate(models, tmp_path):
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH)
    image = tmp_path / "bench.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2005", "-gspecify", "-o", str(image), str(bench),
         str(models / "errcol4_1.v"), str(models / "errhold_lat_1.v")],
        capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert "FAIL" not in run.stdout
    assert "PASS" in run.stdout


def test_placeholder_takes_the_cell_attribute(tmp_path):
    template = tmp_path / "errcol4_1.v"
    template.write_text((TEMPLATES / "errcol4_1.v").read_text().replace(
        "@SPECIFY@", "    localparam FAN_IN = @fan_in@;\n\n@SPECIFY@"))
    out = tmp_path / "model.v"
    result = verilog(SAMPLE, "errcol4_1", template, out)
    assert result.returncode == 0, result.stderr
    assert "localparam FAN_IN = 4;" in out.read_text()


def bad_template(tmp_path, old, new):
    path = tmp_path / "template.v"
    path.write_text((TEMPLATES / "errcol4_1.v").read_text().replace(old, new))
    return path


@pytest.mark.parametrize("case, message", [
    ("missing liberty",  "no Liberty file"),
    ("garbled liberty",  "expected ':' or '(' after 'area'"),
    ("missing cell",     "no cell 'nocell'"),
    ("missing template", "no template"),
    ("unknown placeholder", "placeholder @no_such@ is no user-defined attribute"),
    ("undefined attribute", "placeholder @area@ is no user-defined attribute"),
    ("no specify line",  "needs exactly one line @SPECIFY@, has 0"),
    ("two specify lines", "needs exactly one line @SPECIFY@, has 2"),
    ("wrong ports",      "declares errcol4_1 (A, B, C, X)"),
])
def test_bad_verilog_input_fails_and_writes_nothing(tmp_path, case, message):
    liberty, cell, template = SAMPLE, "errcol4_1", TEMPLATES / "errcol4_1.v"
    if case == "missing liberty":
        liberty = tmp_path / "none.lib"
    elif case == "garbled liberty":
        liberty = garble(tmp_path, "area : 12.510;", "area 12.510;")
    elif case == "missing cell":
        cell = "nocell"
    elif case == "missing template":
        template = tmp_path / "none.v"
    elif case == "unknown placeholder":
        template = bad_template(tmp_path, "output X;", "output X; // @no_such@")
    elif case == "undefined attribute":
        template = bad_template(tmp_path, "output X;", "output X; // @area@")
    elif case == "no specify line":
        template = bad_template(tmp_path, "@SPECIFY@", "")
    elif case == "two specify lines":
        template = bad_template(tmp_path, "@SPECIFY@", "@SPECIFY@\n@SPECIFY@")
    elif case == "wrong ports":
        template = bad_template(tmp_path, "(A, B, C, D, X)", "(A, B, C, X)")
    before = set(tmp_path.iterdir())
    out = tmp_path / "model.v"
    result = verilog(liberty, cell, template, out)
    assert result.returncode != 0
    assert message in result.stderr
    assert set(tmp_path.iterdir()) == before


def test_wrong_argument_count_fails(tmp_path):
    result = subprocess.run(["tclsh", str(CHAR / "verilog.tcl"), str(SAMPLE)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "usage:" in result.stderr


#------------------------------------------------------------------------------
# Canary model
#------------------------------------------------------------------------------

CASES      = ROOT / "tests" / "cases"
CANARY     = {"tt_025C_1v80": CASES / "canary_tt_sample.lib",
              "ss_100C_1v60": CASES / "canary_ss_sample.lib",
              "ff_n40C_1v95": CASES / "canary_ff_sample.lib"}
CANARY_PS  = CASES / "canary_tt_ps_sample.lib"
CANARY_V   = TEMPLATES / "canary_dff_1.v"
PREDICTION = ("capture_rise", "capture_fall", "t_dly_rise", "t_dly_fall", "clk_to_err_pre")
LOCAL      = re.compile(r"^\s*localparam real (\w+)\s*= (-?\d+\.\d{3});$")

# model delays of the samples, from the attributes in their headers
SAMPLE_DELAYS = {
    "tt_025C_1v80": {"MASTER_RISE": "0.050", "MASTER_FALL": "0.080", "MASTER_CLOCK": "0.000",
                     "SHADOW_RISE": "0.260", "SHADOW_FALL": "0.270", "COMPARE": "0.396"},
    "ss_100C_1v60": {"MASTER_RISE": "0.187", "MASTER_FALL": "0.121", "MASTER_CLOCK": "0.000",
                     "SHADOW_RISE": "0.578", "SHADOW_FALL": "0.533", "COMPARE": "0.624"},
    "ff_n40C_1v95": {"MASTER_RISE": "0.074", "MASTER_FALL": "0.033", "MASTER_CLOCK": "0.000",
                     "SHADOW_RISE": "0.245", "SHADOW_FALL": "0.191", "COMPARE": "0.296"},
}


def canary_model(tmp_path, liberty, name="canary_dff_1.v"):
    out = tmp_path / name
    result = verilog(liberty, "canary_dff_1", CANARY_V, out)
    assert result.returncode == 0, result.stderr
    return out


def canary_library(corner):
    return parse_liberty(CANARY[corner].read_text())


def prediction_of(library):
    cell = library.get_group("cell", "canary_dff_1")
    assert text(library["time_unit"]) == "1ns"
    return tuple(float(cell[name]) for name in PREDICTION)


def lookup(library, pin, related, kind, table):
    found, row, column = point(library, "canary_dff_1", pin, related, kind, table)
    return float(found.get_array("values")[row][column])


def setups(library):
    return tuple(lookup(library, "D", "CLK", "setup_rising", table)
                 for table in ("rise_constraint", "fall_constraint"))


def decimals(value):
    found = f"{value:.3f}"
    return "0.000" if found == "-0.000" else found


def delays(values, setup):
    capture_rise, capture_fall, t_dly_rise, t_dly_fall, clk_to_err_pre = values
    borrow = max(0.0, -min(capture_rise, capture_fall))
    lead = max(setup[0] - capture_rise, setup[1] - capture_fall)
    return {"MASTER_RISE":  decimals(capture_rise + borrow),
            "MASTER_FALL":  decimals(capture_fall + borrow),
            "MASTER_CLOCK": decimals(borrow),
            "SHADOW_RISE":  decimals(capture_rise + t_dly_rise),
            "SHADOW_FALL":  decimals(capture_fall + t_dly_fall),
            "COMPARE":      decimals(clk_to_err_pre + lead - borrow)}


def localparams(path):
    return dict(match.groups() for match in map(LOCAL.match, path.read_text().splitlines()) if match)


def canary_garble(tmp_path, old, new):
    """The tt sample with one or more replacements."""
    content = CANARY["tt_025C_1v80"].read_text()
    pairs = [(old, new)] if isinstance(old, str) else list(zip(old, new))
    for before, after in pairs:
        assert before in content, before
        content = content.replace(before, after)
    path = tmp_path / "garbled.lib"
    path.write_text(content)
    return path


@pytest.mark.parametrize("corner", CORNERS)
def test_canary_model_takes_the_corner_it_is_given(tmp_path, corner):
    library = canary_library(corner)
    model = canary_model(tmp_path, CANARY[corner])
    assert localparams(model) == SAMPLE_DELAYS[corner]
    assert delays(prediction_of(library), setups(library)) == SAMPLE_DELAYS[corner]
    check_specify(library, "canary_dff_1", model.read_text().splitlines())
    assert model.read_text().splitlines()[0] == (
        "// Generated by make verilog (char/verilog.tcl) from Liberty library"
        f" canary_{corner} and char/templates/canary_dff_1.v; do not edit.")


def test_canary_corners_and_attributes_are_told_apart():
    libraries = [canary_library(corner) for corner in CORNERS]
    assert len({tuple(SAMPLE_DELAYS[corner].values()) for corner in CORNERS}) == 3

    # the larger setup is rise at one corner and fall at the other, and so
    # is the larger setup less capture, never at the same corner as setup
    tt, ss, _ = libraries
    (rise, fall), (capture_rise, capture_fall) = setups(tt), prediction_of(tt)[:2]
    assert rise < fall and rise - capture_rise > fall - capture_fall
    (rise, fall), (capture_rise, capture_fall) = setups(ss), prediction_of(ss)[:2]
    assert rise > fall and rise - capture_rise < fall - capture_fall

    # any other order of the five attributes would give other delays
    for library in libraries:
        values = prediction_of(library)
        assert len(set(values)) == 5
        right = delays(values, setups(library))
        for order in itertools.permutations(range(5)):
            if order != tuple(range(5)):
                swapped = delays([values[i] for i in order], setups(library))
                assert swapped != right, order


@pytest.mark.parametrize("first, second", [("capture_rise", "capture_fall"), ("t_dly_rise", "t_dly_fall")])
def test_canary_model_tells_rise_from_fall(tmp_path, first, second):
    content = CANARY["tt_025C_1v80"].read_text()
    one = re.search(rf"        {first} : ([\d.]+);", content).group(1)
    other = re.search(rf"        {second} : ([\d.]+);", content).group(1)
    swapped = canary_garble(tmp_path, [f"{first} : {one};", f"{second} : {other};"],
                            [f"{first} : {other};", f"{second} : {one};"])
    found = localparams(canary_model(tmp_path, swapped))
    right = SAMPLE_DELAYS["tt_025C_1v80"]
    assert found != right
    if first == "capture_rise":
        assert (found["MASTER_RISE"], found["MASTER_FALL"]) == (right["MASTER_FALL"], right["MASTER_RISE"])
    else:
        assert (found["MASTER_RISE"], found["MASTER_FALL"]) == (right["MASTER_RISE"], right["MASTER_FALL"])
        assert (found["SHADOW_RISE"], found["SHADOW_FALL"]) == ("0.240", "0.290")


def test_canary_model_in_ps_equals_the_one_in_ns(tmp_path):
    assert "time_unit : \"1ps\";" in CANARY_PS.read_text()
    ns_model = canary_model(tmp_path, CANARY["tt_025C_1v80"], "ns.v")
    ps_model = canary_model(tmp_path, CANARY_PS, "ps.v")
    assert localparams(ps_model) == SAMPLE_DELAYS["tt_025C_1v80"]
    assert ps_model.read_text() == ns_model.read_text()


# With the tt sample's t_dly (0.210 and 0.190 ns), setup (0.141 and 0.163 ns)
# and clk_to_err_pre (0.305 ns), the borrow is the later of the captures.
@pytest.mark.parametrize("capture_rise, capture_fall, expected", [
    ("-0.040", "-0.020", {"MASTER_RISE": "0.000", "MASTER_FALL": "0.020", "MASTER_CLOCK": "0.040",
                          "SHADOW_RISE": "0.170", "SHADOW_FALL": "0.170", "COMPARE": "0.448"}),
    ("-0.020", "-0.040", {"MASTER_RISE": "0.020", "MASTER_FALL": "0.000", "MASTER_CLOCK": "0.040",
                          "SHADOW_RISE": "0.190", "SHADOW_FALL": "0.150", "COMPARE": "0.468"}),
    ("-0.030", "0.060",  {"MASTER_RISE": "0.000", "MASTER_FALL": "0.090", "MASTER_CLOCK": "0.030",
                          "SHADOW_RISE": "0.180", "SHADOW_FALL": "0.250", "COMPARE": "0.446"}),
    ("0.045", "-0.025",  {"MASTER_RISE": "0.070", "MASTER_FALL": "0.000", "MASTER_CLOCK": "0.025",
                          "SHADOW_RISE": "0.255", "SHADOW_FALL": "0.165", "COMPARE": "0.468"}),
    # no borrow at a capture of zero, and 1 ps of borrow just past it
    ("0.000", "0.020",   {"MASTER_RISE": "0.000", "MASTER_FALL": "0.020", "MASTER_CLOCK": "0.000",
                          "SHADOW_RISE": "0.210", "SHADOW_FALL": "0.210", "COMPARE": "0.448"}),
    ("-0.001", "0.020",  {"MASTER_RISE": "0.000", "MASTER_FALL": "0.021", "MASTER_CLOCK": "0.001",
                          "SHADOW_RISE": "0.209", "SHADOW_FALL": "0.210", "COMPARE": "0.447"}),
])
def test_canary_model_with_negative_capture_delays_the_master_clock(tmp_path, capture_rise, capture_fall, expected):
    path = canary_garble(tmp_path, ["capture_rise : 0.050;", "capture_fall : 0.080;"],
                         [f"capture_rise : {capture_rise};", f"capture_fall : {capture_fall};"])
    assert localparams(canary_model(tmp_path, path)) == expected
    library = parse_liberty(path.read_text())
    assert delays(prediction_of(library), setups(library)) == expected


# Each case puts one delay of the tt sample at exactly zero, and 1 ps below
# it past the limit.
LIMITS = [
    ("SHADOW_RISE", ["capture_rise : 0.050;", "t_dly_rise : 0.210;"],
     ["capture_rise : -0.050;", "t_dly_rise : 0.050;"], ["capture_rise : -0.050;", "t_dly_rise : 0.049;"]),
    ("SHADOW_FALL", ["capture_fall : 0.080;", "t_dly_fall : 0.190;"],
     ["capture_fall : -0.050;", "t_dly_fall : 0.050;"], ["capture_fall : -0.050;", "t_dly_fall : 0.049;"]),
    ("COMPARE", ["clk_to_err_pre : 0.305;"], ["clk_to_err_pre : -0.091;"], ["clk_to_err_pre : -0.092;"]),
]


@pytest.mark.parametrize("name, old, zero, past", LIMITS)
def test_canary_delay_of_zero_passes(tmp_path, name, old, zero, past):
    path = canary_garble(tmp_path, old, zero)
    assert localparams(canary_model(tmp_path, path))[name] == "0.000"


@pytest.mark.parametrize("name, old, zero, past", LIMITS)
def test_canary_delay_below_zero_fails(tmp_path, name, old, zero, past):
    path = canary_garble(tmp_path, old, past)
    out = tmp_path / "out" / "canary_dff_1.v"
    result = verilog(path, "canary_dff_1", CANARY_V, out)
    assert result.returncode != 0
    assert f"delay {name} of the model is negative (-0.001 ns)" in result.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_canary_t_dly_below_zero_fails_and_zero_passes(tmp_path, edge):
    value = {"rise": "0.210", "fall": "0.190"}[edge]
    path = canary_garble(tmp_path, f"t_dly_{edge} : {value};", f"t_dly_{edge} : 0.000;")
    model = localparams(canary_model(tmp_path, path))
    assert model[f"SHADOW_{edge.upper()}"] == model[f"MASTER_{edge.upper()}"]

    path = canary_garble(tmp_path, f"t_dly_{edge} : {value};", f"t_dly_{edge} : -0.001;")
    out = tmp_path / "out" / "canary_dff_1.v"
    result = verilog(path, "canary_dff_1", CANARY_V, out)
    assert result.returncode != 0
    assert f"t_dly_{edge} is negative (-0.001 ns), so pre_edge would be later than capture" in result.stderr
    assert not (tmp_path / "out").exists()


CANARY_BENCH = """
`timescale 1ns/1ps
module bench;
    reg  clk, d;
    wire q, err_pre;

    canary_dff_1 dut (.CLK(clk), .D(d), .ERR_PRE(err_pre), .Q(q));

    always @(err_pre) if ($realtime > 10) $display("ERR_PRE %b %0.3f", err_pre, $realtime);
    always @(q)       if ($realtime > 10) $display("Q %b %0.3f", q, $realtime);
    always @(negedge clk) if ($realtime > 10) $display("FALL %b %b %0.3f", q, err_pre, $realtime);

    initial begin
        clk = 0; d = 0;
        #5 clk = 1; #5 clk = 0;

        // D rising, then falling, each at its own setup point
        #(10 - SETUP_RISE) d = 1;
        #(SETUP_RISE)      clk = 1;
        #5                 clk = 0;
        #(5 - SETUP_FALL)  d = 0;
        #(SETUP_FALL)      clk = 1;
        #5                 clk = 0;

        // D early, then low pulses of 50 and 20 ps while CLK is low
        #1     d = 1;
        #4     clk = 1;
        #5     clk = 0;
        #1     d = 0;
        #0.050 d = 1;
        #3.950 clk = 1;
        #5     clk = 0;
        #1     d = 0;
        #0.020 d = 1;
        #3.980 clk = 1;
        #5     $finish;
    end
endmodule
"""


def simulate(tmp_path, liberty):
    """Events of the canary bench: ERR_PRE and Q changes, and the levels at
    each falling edge of CLK."""
    library = parse_liberty(liberty.read_text())
    setup_rise, setup_fall = setups(library)
    model = canary_model(tmp_path, liberty)
    bench = tmp_path / "bench.v"
    bench.write_text(CANARY_BENCH.replace("SETUP_RISE", f"{setup_rise:.3f}")
                     .replace("SETUP_FALL", f"{setup_fall:.3f}"))
    image = tmp_path / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2005", "-gspecify", "-o", str(image), str(bench), str(model)],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    return [line.split() for line in run.stdout.splitlines() if line.split()[0] in ("ERR_PRE", "Q", "FALL")]


def at(value):
    return f"{value:.3f}"


def test_canary_model_simulates(tmp_path):
    library = canary_library("tt_025C_1v80")
    capture_rise, capture_fall, t_dly_rise, t_dly_fall, clk_to_err_pre = prediction_of(library)
    setup_rise, setup_fall = setups(library)
    rise = lookup(library, "Q", "CLK", "rising_edge", "cell_rise")
    fall = lookup(library, "Q", "CLK", "rising_edge", "cell_fall")
    compare = clk_to_err_pre + setup_rise - capture_rise
    shadow_rise, shadow_fall = capture_rise + t_dly_rise, capture_fall + t_dly_fall
    events = simulate(tmp_path, CANARY["tt_025C_1v80"])

    expected = [
        # A rising D at its setup raises ERR_PRE clk_to_err_pre after the
        # edge; a falling one later, by its smaller setup less capture.
        ["ERR_PRE", "1", at(20 + clk_to_err_pre)],
        ["Q", "1", at(20 + rise)],
        ["FALL", "1", "1", "25.000"],
        ["ERR_PRE", "0", at(25 + compare)],
        ["Q", "0", at(30 + fall)],
        ["ERR_PRE", "1", at(30 - setup_fall + capture_fall + compare)],
        ["FALL", "0", "1", "35.000"],
        ["ERR_PRE", "0", at(35 + compare)],
        # an early D pulses ERR_PRE while CLK is low, from its master to its
        # shadow delay, and no more
        ["ERR_PRE", "1", at(36 + capture_rise + compare)],
        ["ERR_PRE", "0", at(36 + shadow_rise + compare)],
        ["Q", "1", at(40 + rise)],
        ["FALL", "1", "0", "45.000"],
        # A 50 ps low pulse reaches the master falling edge first, 20 ps
        # long, and the shadow 40 ps long.
        ["ERR_PRE", "1", at(46 + capture_fall + compare)],
        ["ERR_PRE", "0", at(46.05 + capture_rise + compare)],
        ["ERR_PRE", "1", at(46 + shadow_fall + compare)],
        ["ERR_PRE", "0", at(46.05 + shadow_rise + compare)],
        # A 20 ps low pulse is shorter than the 30 ps between the master
        # delays and dropped there, and 10 ps long in the shadow.
        ["FALL", "1", "0", "55.000"],
        ["ERR_PRE", "1", at(56 + shadow_fall + compare)],
        ["ERR_PRE", "0", at(56.02 + shadow_rise + compare)],
    ]
    assert (capture_fall - capture_rise, shadow_fall - shadow_rise) == pytest.approx((0.030, 0.010))
    assert events == expected


@pytest.mark.parametrize("case, capture_rise, capture_fall", [
    ("tt sample", None, None),
    ("ss sample", None, None),
    ("rising D borrows", "-0.030", "0.060"),
    ("falling D borrows", "0.045", "-0.025"),
])
def test_canary_err_pre_at_setup_is_on_time(tmp_path, case, capture_rise, capture_fall):
    corner = "ss_100C_1v60" if case == "ss sample" else "tt_025C_1v80"
    liberty = CANARY[corner]
    if capture_rise is not None:
        liberty = canary_garble(tmp_path, ["capture_rise : 0.050;", "capture_fall : 0.080;"],
                                [f"capture_rise : {capture_rise};", f"capture_fall : {capture_fall};"])
    library = parse_liberty(liberty.read_text())
    capture_rise, capture_fall, _, _, clk_to_err_pre = prediction_of(library)
    setup_rise, setup_fall = setups(library)
    lead = max(setup_rise - capture_rise, setup_fall - capture_fall)
    events = simulate(tmp_path, liberty)

    rises = [float(event[2]) for event in events if event[:2] == ["ERR_PRE", "1"]]
    after_rise = min(time for time in rises if time > 20) - 20
    after_fall = min(time for time in rises if time > 30) - 30
    assert at(after_rise) == at(clk_to_err_pre + lead - (setup_rise - capture_rise))
    assert at(after_fall) == at(clk_to_err_pre + lead - (setup_fall - capture_fall))
    # The edge with the larger setup less capture raises ERR_PRE exactly
    # clk_to_err_pre after the edge, and the other one later.
    assert at(min(after_rise, after_fall)) == at(clk_to_err_pre)
    assert max(after_rise, after_fall) > clk_to_err_pre + 0.001


SETUP_GROUP = re.compile(r"            timing \(\) \{\n                related_pin : \"CLK\";\n"
                         r"                timing_type : \"setup_rising\";.*?\n            \}\n", re.S)

SAMPLE_VALUES = dict(zip(PREDICTION, ("0.050", "0.080", "0.210", "0.190", "0.305")))


@pytest.mark.parametrize("name", PREDICTION)
@pytest.mark.parametrize("case", ["missing", "undeclared", "declared for pins", "declared as string",
                                  "declared twice", "garbled", "not a number", "empty"])
def test_bad_canary_attribute_fails_and_writes_nothing(tmp_path, name, case):
    value = SAMPLE_VALUES[name]
    define = f'    define ("{name}", "cell", "float");\n'
    given = f"        {name} : {value};\n"
    old, new, message = {
        "missing": (given, "", f"no attribute '{name}' in cell (\"canary_dff_1\")"),
        "undeclared": (define, "",
                       f"attribute '{name}' of cell (\"canary_dff_1\") is not declared by define ({name}, cell, float)"),
        "declared for pins": (define, define.replace('"cell"', '"pin"'),
                              f"attribute '{name}' of cell (\"canary_dff_1\") is not declared"),
        "declared as string": (define, define.replace('"float"', '"string"'),
                               f"attribute '{name}' is declared as string"),
        "declared twice": (define, define + f"    define ({name}, cell, float);\n",
                           f"attribute '{name}' is declared as float, float"),
        "garbled": (given, given.replace(value, value[:3] + "x" + value[4:]),
                    f"attribute '{name}' of cell (\"canary_dff_1\") is not a number: '{value[:3]}x{value[4:]}'"),
        "not a number": (given, given.replace(value, "nan"),
                         f"attribute '{name}' of cell (\"canary_dff_1\") is not a number: 'nan'"),
        "empty": (given, given.replace(value, '""'),
                  f"attribute '{name}' of cell (\"canary_dff_1\") is not a number: ''"),
    }[case]
    liberty = canary_garble(tmp_path, old, new)
    out = tmp_path / "out" / "canary_dff_1.v"
    result = verilog(liberty, "canary_dff_1", CANARY_V, out)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("case, old, new, message", [
    ("no ff group", 'ff ("IQ", "IQN") {', 'latch ("IQ", "IQN") {',
     "cell (\"canary_dff_1\") has 0 ff groups, not one"),
    ("clock not a pin", 'clocked_on : "CLK";', 'clocked_on : "CLK&D";',
     "clocked_on 'CLK&D' of ff (\"IQ\", \"IQN\") is not a single pin"),
    ("no setup group", None, None,
     "pin D of cell (\"canary_dff_1\") has 0 setup_rising groups related to CLK, not one"),
    ("old attributes only", ['    define ("capture_rise", "cell", "float");\n', "        capture_rise : 0.050;\n"],
     ['    define ("capture", "cell", "float");\n', "        capture : 0.080;\n"],
     "attribute 'capture_rise' of cell (\"canary_dff_1\") is not declared"),
])
def test_bad_canary_input_fails_and_writes_nothing(tmp_path, case, old, new, message):
    if old is None:
        content = CANARY["tt_025C_1v80"].read_text()
        assert len(SETUP_GROUP.findall(content)) == 1
        liberty = tmp_path / "garbled.lib"
        liberty.write_text(SETUP_GROUP.sub("", content))
    else:
        liberty = canary_garble(tmp_path, old, new)
    out = tmp_path / "out" / "canary_dff_1.v"
    result = verilog(liberty, "canary_dff_1", CANARY_V, out)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "out").exists()


#------------------------------------------------------------------------------
# Datasheets
#------------------------------------------------------------------------------

GIT = ["git", "-c", "user.name=pytest", "-c", "user.email=pytest@localhost"]

# Each corner gets its own areas, so a corner read from the wrong file shows.
AREAS = {"tt_025C_1v80": ("12.510", "20.019"),
         "ss_100C_1v60": ("12.610", "20.119"),
         "ff_n40C_1v95": ("12.710", "20.219")}


def corner_text(corner):
    content = SAMPLE.read_text().replace("canary_tt_025C_1v80", f"canary_{corner}")
    collector, latch = AREAS[corner]
    content = content.replace("area : 12.510;", f"area : {collector};")
    return content.replace("area : 20.019;", f"area : {latch};")


def make_repo(path):
    (path / "lib").mkdir(parents=True)
    for corner in CORNERS:
        (path / "lib" / f"canary_{corner}.lib").write_text(corner_text(corner))
    subprocess.run(GIT + ["init", "-q", str(path)], check=True)
    subprocess.run(GIT + ["-C", str(path), "add", "lib"], check=True)
    subprocess.run(GIT + ["-C", str(path), "commit", "-q", "-m", "Liberty files"], check=True)
    return path


def datasheet(cell, template, libdir, out, env=None):
    return subprocess.run(
        ["tclsh", str(CHAR / "datasheet.tcl"), cell, str(template), str(libdir), str(out)],
        capture_output=True, text=True, timeout=300, env=env)


@pytest.fixture(scope="module")
def sheets(tmp_path_factory):
    repo = make_repo(tmp_path_factory.mktemp("repo"))
    out = repo / "doc"
    for cell in CELLS:
        result = datasheet(cell, TEMPLATES / f"{cell}.rst", repo / "lib", out / f"{cell}.rst")
        assert result.returncode == 0, result.stderr
    return repo


def tables(content):
    """Rows of each corner's figures table: {corner: {label: (unit, ours, kit)}}."""
    result = {}
    for corner, body in re.findall(r"^3\.\d (\S+)\n-+\n(.*?)(?=^3\.\d |\Z)", content, re.M | re.S):
        rows = re.findall(r"^   \* - (.+)\n     - (.+)\n     - (.+)\n     - (.+)$", body, re.M)
        result[corner] = {label: (unit, ours, kit) for label, unit, ours, kit in rows[1:]}
    return result


def expected_rows(corner, cell_name):
    library = parse_liberty(corner_text(corner))
    cell = library.get_group("cell", cell_name)
    rows = {"Area": ("um2", f"{float(cell['area']):.3f}"),
            "Cell leakage": ("nW", f"{float(cell['cell_leakage_power']):.4g}")}

    def at(group, table, target=LOAD):
        values = group.get_group(table).get_array("values")
        first = array(group.get_group(table), "index_1")
        second = array(group.get_group(table), "index_2")
        row = min(range(len(first)), key=lambda i: abs(first[i] - SLEW))
        column = min(range(len(second)), key=lambda j: abs(second[j] - target))
        return float(values[row][column])

    for pin in cell.get_groups("pin"):
        name = text(pin.args[0])
        if text(pin["direction"]) == "input":
            rows[f"Capacitance of {name}"] = ("fF", f"{float(pin['capacitance']) * 1000:.2f}")
        for timing in pin.get_groups("timing"):
            related, kind = text(timing["related_pin"]), text(timing["timing_type"])
            if kind == "combinational" or kind.endswith("_edge"):
                source = related if kind == "combinational" else f"{related} ({kind.split('_')[0]} edge)"
                for label, table in [("Delay", "cell_rise"), ("Delay", "cell_fall"),
                                     ("Output slew", "rise_transition"), ("Output slew", "fall_transition")]:
                    edge = "rise" if "rise" in table else "fall"
                    rows[f"{label} {source} to {name}, {edge}"] = ("ns", f"{at(timing, table):.3f}")
            else:
                check, edge_kind = kind.split("_")
                for table, edge in [("rise_constraint", "rise"), ("fall_constraint", "fall")]:
                    rows[f"{check.title()} of {name} to {related} ({edge_kind} edge), {edge}"] = (
                        "ns", f"{at(timing, table, SLEW):.3f}")
        for power in pin.get_groups("internal_power"):
            if "related_pin" not in power:
                continue
            related = text(power["related_pin"])
            for table, edge in [("rise_power", "rise"), ("fall_power", "fall")]:
                rows[f"Internal energy {related} to {name}, {edge}"] = ("fJ", f"{at(power, table) * 1000:.2f}")
    return rows


@pytest.mark.parametrize("cell", CELLS)
def test_datasheet_figures_are_the_sample_entries(sheets, cell):
    content = (sheets / "doc" / f"{cell}.rst").read_text()
    found = tables(content)
    assert list(found) == CORNERS
    for corner in CORNERS:
        expected = expected_rows(corner, cell)
        assert {label: row[:2] for label, row in found[corner].items()} == expected
    assert found["ss_100C_1v60"]["Area"][1] == AREAS["ss_100C_1v60"][list(CELLS).index(cell)]


def kit_cell(corner, name):
    content = kit_file(corner).read_text()
    start = content.index(f'cell ("{name}")')
    depth = 0
    for end in range(content.index("{", start), len(content)):
        depth += {"{": 1, "}": -1}.get(content[end], 0)
        if depth == 0:
            break
    library = parse_liberty('library ("kit") {\n' + content[start:end + 1] + "\n}\n")
    return library.get_group("cell", name)


def bilinear(table, x, y):
    first, second = array(table, "index_1"), array(table, "index_2")
    values = table.get_array("values")
    i = max(k for k in range(len(first) - 1) if first[k] <= x)
    j = max(k for k in range(len(second) - 1) if second[k] <= y)
    u = (x - first[i]) / (first[i + 1] - first[i])
    v = (y - second[j]) / (second[j + 1] - second[j])
    return ((1 - u) * (1 - v) * values[i][j] + (1 - u) * v * values[i][j + 1]
            + u * (1 - v) * values[i + 1][j] + u * v * values[i + 1][j + 1])


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_datasheet_kit_figures_are_interpolated(sheets, cell, corner):
    kit = kit_cell(corner, CELLS[cell])
    rows = tables((sheets / "doc" / f"{cell}.rst").read_text())[corner]
    assert rows["Area"][2] == f"{float(kit['area']):.3f}"
    checked = 0
    for pin in kit.get_groups("pin"):
        name = text(pin.args[0])
        for timing in pin.get_groups("timing"):
            related, kind = text(timing["related_pin"]), text(timing["timing_type"])
            if kind == "combinational":
                for table, edge in [("cell_rise", "rise"), ("cell_fall", "fall")]:
                    shown = float(rows[f"Delay {related} to {name}, {edge}"][2])
                    assert shown == pytest.approx(bilinear(timing.get_group(table), SLEW, LOAD), abs=6e-4)
                    checked += 1
            if kind == "setup_falling":
                shown = float(rows[f"Setup of {name} to {related} (falling edge), rise"][2])
                assert shown == pytest.approx(bilinear(timing.get_group("rise_constraint"), SLEW, SLEW), abs=6e-4)
                checked += 1
    assert checked >= 2


def test_datasheet_header_and_run(sheets):
    content = (sheets / "doc" / "errcol4_1.rst").read_text()
    commit = subprocess.run(["git", "-C", str(sheets), "log", "-1", "--format=%h", "--", "lib/"],
                            capture_output=True, text=True, check=True).stdout.strip()
    assert content.startswith(
        ".. Generated by make datasheets (char/datasheet.tcl) from lib/canary_*.lib"
        " and char/templates/errcol4_1.rst; do not edit.\n")
    assert f"commit {commit}" in " ".join(content.split())
    assert "``make char``" in content and "``make datasheets``" in content
    assert "@" not in content and ".. kit:" not in content
    assert str(sheets) not in content and str(ROOT) not in content


def test_datasheet_without_pdk_root_fails(tmp_path):
    repo = make_repo(tmp_path / "repo")
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    out = tmp_path / "sheet.rst"
    result = datasheet("errcol4_1", TEMPLATES / "errcol4_1.rst", repo / "lib", out, env)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
    assert not out.exists()


def test_datasheet_without_kit_file_fails(tmp_path):
    repo = make_repo(tmp_path / "repo")
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    out = tmp_path / "sheet.rst"
    result = datasheet("errcol4_1", TEMPLATES / "errcol4_1.rst", repo / "lib", out, env)
    assert result.returncode != 0
    assert "no kit Liberty file for tt_025C_1v80" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("change", ["edit", "untracked"])
def test_datasheet_of_uncommitted_liberty_fails(tmp_path, change):
    repo = make_repo(tmp_path / "repo")
    if change == "edit":
        path = repo / "lib" / "canary_ss_100C_1v60.lib"
        path.write_text(path.read_text().replace("area : 12.610;", "area : 12.611;"))
    else:
        (repo / "lib" / "canary_extra.lib").write_text("library (extra) { }\n")
    out = tmp_path / "sheet.rst"
    result = datasheet("errcol4_1", TEMPLATES / "errcol4_1.rst", repo / "lib", out)
    assert result.returncode != 0
    assert "has uncommitted changes" in result.stderr
    assert not out.exists()


def test_datasheet_outside_git_fails(tmp_path):
    (tmp_path / "lib").mkdir()
    for corner in CORNERS:
        (tmp_path / "lib" / f"canary_{corner}.lib").write_text(corner_text(corner))
    out = tmp_path / "sheet.rst"
    result = datasheet("errcol4_1", TEMPLATES / "errcol4_1.rst", tmp_path / "lib", out)
    assert result.returncode != 0
    assert "git status failed" in result.stderr
    assert not out.exists()


def bad_sheet_template(tmp_path, old, new):
    path = tmp_path / "template.rst"
    content = (TEMPLATES / "errcol4_1.rst").read_text()
    assert old in content
    path.write_text(content.replace(old, new))
    return path


@pytest.mark.parametrize("case, message", [
    ("missing template",    "no template"),
    ("no kit line",         "needs exactly one line '.. kit: NAME', has 0"),
    ("missing kit cell",    "no cell 'nocell'"),
    ("unknown placeholder", "unknown placeholder @AREA@"),
    ("no run line",         "needs @RUN@ once on a line of its own"),
    ("inline figures",      "needs @FIGURES@ once on a line of its own"),
    ("missing corner",      "no Liberty file"),
    ("garbled corner",      "expected ':' or '(' after 'area'"),
    ("wrong library name",  "holds library 'canary_tt_025C_1v80', not canary_ff_n40C_1v95"),
    ("missing cell",        "no cell 'errcol4_1'"),
])
def test_bad_datasheet_input_fails_and_writes_nothing(tmp_path, case, message):
    repo = make_repo(tmp_path / "repo")
    template = TEMPLATES / "errcol4_1.rst"
    lib = repo / "lib"
    ff = lib / "canary_ff_n40C_1v95.lib"
    if case == "missing template":
        template = tmp_path / "none.rst"
    elif case == "no kit line":
        template = bad_sheet_template(tmp_path, ".. kit: sky130_fd_sc_hd__or4_1\n", "")
    elif case == "missing kit cell":
        template = bad_sheet_template(tmp_path, ".. kit: sky130_fd_sc_hd__or4_1", ".. kit: nocell")
    elif case == "unknown placeholder":
        template = bad_sheet_template(tmp_path, "@PINS@", "@PINS@\n\n@AREA@")
    elif case == "no run line":
        template = bad_sheet_template(tmp_path, "@RUN@", "")
    elif case == "inline figures":
        template = bad_sheet_template(tmp_path, "@FIGURES@", "See @FIGURES@.")
    elif case == "missing corner":
        ff.unlink()
    elif case == "garbled corner":
        ff.write_text(ff.read_text().replace("area : 12.710;", "area 12.710;"))
    elif case == "wrong library name":
        ff.write_text(SAMPLE.read_text())
    elif case == "missing cell":
        ff.write_text(ff.read_text().replace('cell ("errcol4_1")', 'cell ("errcol5_1")'))
    if case in ("missing corner", "garbled corner", "wrong library name", "missing cell"):
        subprocess.run(GIT + ["-C", str(repo), "commit", "-q", "-a", "-m", "Change"], check=True)
    out = tmp_path / "doc" / "sheet.rst"
    result = datasheet("errcol4_1", template, lib, out)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "doc").exists()


#------------------------------------------------------------------------------
# Canary datasheet
#------------------------------------------------------------------------------

CANARY_SHEET = TEMPLATES / "canary_dff_1.rst"
ASSEMBLY     = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlxtp_1",
                "sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__dlygate4sd3_1"]
FORM         = "ERR_PRE is an output with ``function : \"0\"`` and no timing group."


def canary_repo(path, files=None):
    files = files or CANARY
    (path / "lib").mkdir(parents=True)
    for corner in CORNERS:
        (path / "lib" / f"canary_{corner}.lib").write_text(pathlib.Path(files[corner]).read_text())
    subprocess.run(GIT + ["init", "-q", str(path)], check=True)
    subprocess.run(GIT + ["-C", str(path), "add", "lib"], check=True)
    subprocess.run(GIT + ["-C", str(path), "commit", "-q", "-m", "Liberty files"], check=True)
    return path


def canary_template(path, old=None, new=None):
    content = CANARY_SHEET.read_text()
    if old is not None:
        assert old in content
        content = content.replace(old, new)
    path.write_text(content)
    return path


@pytest.fixture(scope="module")
def canary_sheet(tmp_path_factory):
    repo = canary_repo(tmp_path_factory.mktemp("canary"))
    template = canary_template(repo / "canary_dff_1.rst")
    out = repo / "doc" / "canary_dff_1.rst"
    result = datasheet("canary_dff_1", template, repo / "lib", out)
    assert result.returncode == 0, result.stderr
    return out.read_text()


def list_tables(content):
    """Rows of every list-table, in order of the page."""
    found = []
    for block in re.findall(r"^\.\. list-table::\n(?:   :.*\n)+\n((?:   \* -.*\n|     -.*\n)+)", content + "\n", re.M):
        rows = []
        for line in block.splitlines():
            if line.startswith("   * -"):
                rows.append([line[6:].strip()])
            else:
                rows[-1].append(line[6:].strip())
        found.append(rows)
    return found


def test_canary_sheet_timing_is_ours_beside_the_kit(canary_sheet):
    pins, timing, prediction, lead, areas, forms = list_tables(canary_sheet)
    assert lead[0] == ["Corner", "PRE, rising D", "PRE, falling D"]
    assert forms[0] == ["Form of ERR_PRE", "liberty", "logic", "arcs"]
    assert timing[0] == ["Figure", "Unit", "Corner", "canary_dff_1", "sky130_fd_sc_hd__dfxtp_1"]

    expected = []
    for label, kind, table, target in [
            ("Delay CLK (rising edge) to Q, rise", "rising_edge", "cell_rise", LOAD),
            ("Delay CLK (rising edge) to Q, fall", "rising_edge", "cell_fall", LOAD),
            ("Setup of D to CLK (rising edge), rise", "setup_rising", "rise_constraint", SLEW),
            ("Setup of D to CLK (rising edge), fall", "setup_rising", "fall_constraint", SLEW),
            ("Hold of D to CLK (rising edge), rise", "hold_rising", "rise_constraint", SLEW),
            ("Hold of D to CLK (rising edge), fall", "hold_rising", "fall_constraint", SLEW)]:
        pin = "Q" if kind == "rising_edge" else "D"
        for corner in CORNERS:
            ours = lookup(canary_library(corner), pin, "CLK", kind, table)
            kit_pin = kit_cell(corner, "sky130_fd_sc_hd__dfxtp_1").get_group("pin", pin)
            timing_group = [t for t in kit_pin.get_groups("timing") if text(t["timing_type"]) == kind][0]
            theirs = bilinear(timing_group.get_group(table), SLEW, target)
            expected.append([label, "ns", corner, f"{ours:.3f}", f"{theirs:.3f}"])
    assert [row[:4] for row in timing[1:]] == [row[:4] for row in expected]
    for row, want in zip(timing[1:], expected):
        assert float(row[4]) == pytest.approx(float(want[4]), abs=1e-3)


def test_canary_sheet_prediction_takes_each_corner(canary_sheet):
    prediction = list_tables(canary_sheet)[2]
    assert prediction[0] == ["Attribute", "Unit"] + CORNERS
    assert [row[0] for row in prediction[1:]] == [f"``{name}``" for name in PREDICTION]
    assert all(row[1] == "ns" for row in prediction[1:])
    for corner_index, corner in enumerate(CORNERS):
        values = prediction_of(canary_library(corner))
        assert [row[2 + corner_index] for row in prediction[1:]] == [f"{value:.3f}" for value in values]

    # every figure of the table is its own, so none is taken from another
    # attribute or corner
    figures = [figure for row in prediction[1:] for figure in row[2:]]
    assert len(set(figures)) == 15


def test_canary_sheet_area_beside_the_kit(canary_sheet):
    areas = list_tables(canary_sheet)[4]
    kit_area = float(kit_cell("tt_025C_1v80", "sky130_fd_sc_hd__dfxtp_1")["area"])
    total = sum(float(kit_cell("tt_025C_1v80", name)["area"]) for name in ASSEMBLY)
    assert f"{kit_area:.2f}" == "20.02" and f"{total:.1f}" == "53.8"
    assert areas == [["Cell", "Area (um2)"],
                     ["canary_dff_1", "41.290"],
                     ["sky130_fd_sc_hd__dfxtp_1", f"{kit_area:.3f}"],
                     ["sky130_fd_sc_hd__dfxtp_1, dlxtp_1, xor2_1 and dlygate4sd3_1 together", f"{total:.3f}"]]


def test_canary_sheet_pins_run_and_form(canary_sheet):
    pins = list_tables(canary_sheet)[0]
    assert [row[0] for row in pins[1:]] == ["CLK", "D", "ERR_PRE", "Q"]
    assert pins[3][3] == "``0``" and pins[4][3] == "``IQ``"
    assert "6 ERR_PRE in Liberty\n====================\n\n" + FORM in canary_sheet
    assert re.search(r"that ``make char`` wrote to lib/ and that commit [0-9a-f]{7,} holds",
                     " ".join(canary_sheet.split()))
    assert "@" not in canary_sheet and ".. kit:" not in canary_sheet and ".. assembly:" not in canary_sheet


def test_canary_sheet_in_ps_equals_the_one_in_ns(tmp_path, canary_sheet):
    repo = canary_repo(tmp_path / "repo", dict(CANARY, tt_025C_1v80=CANARY_PS))
    out = tmp_path / "sheet.rst"
    result = datasheet("canary_dff_1", canary_template(tmp_path / "canary_dff_1.rst"), repo / "lib", out)
    assert result.returncode == 0, result.stderr
    assert list_tables(out.read_text()) == list_tables(canary_sheet)


def kit_subset(tmp_path, corners):
    root = tmp_path / "pdk"
    folder = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    folder.mkdir(parents=True)
    for corner in corners:
        (folder / f"sky130_fd_sc_hd__{corner}.lib").symlink_to(kit_file(corner))
    return root


@pytest.mark.parametrize("case, message", [
    ("no assembly line", "needs a line '.. assembly: NAME NAME ...' for @AREAS@"),
    ("two assembly lines", "has 2 lines '.. assembly:', not one"),
    ("assembly of one cell", "'.. assembly:' must name at least two kit cells"),
    ("missing assembly cell", "no cell 'sky130_fd_sc_hd__nocell'"),
    ("no timing line", "needs @TIMING@ once on a line of its own"),
    ("figures beside timing", "holds @FIGURES@ beside @TIMING@, @PREDICTION@ and @AREAS@"),
    ("area differs", "area of canary_dff_1 differs between the corners: 41.290, 41.291, 41.290"),
    ("attribute missing at ss", "no attribute 't_dly_fall' in cell (\"canary_dff_1\")"),
    ("kit corner absent", "no kit Liberty file for ff_n40C_1v95 under PDK_ROOT"),
])
def test_bad_canary_sheet_input_fails_and_writes_nothing(tmp_path, case, message):
    files = dict(CANARY)
    template = canary_template(tmp_path / "canary_dff_1.rst")
    env = None
    content = template.read_text()
    assembly = ".. assembly: " + " ".join(ASSEMBLY) + "\n"
    if case == "no assembly line":
        template.write_text(content.replace(assembly, ""))
    elif case == "two assembly lines":
        template.write_text(content.replace(assembly, assembly + assembly))
    elif case == "assembly of one cell":
        template.write_text(content.replace(assembly, ".. assembly: sky130_fd_sc_hd__dfxtp_1\n"))
    elif case == "missing assembly cell":
        template.write_text(content.replace("sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__nocell"))
    elif case == "no timing line":
        template.write_text(content.replace("@TIMING@", ""))
    elif case == "figures beside timing":
        template.write_text(content.replace("@TIMING@", "@TIMING@\n\n@FIGURES@"))
    elif case in ("area differs", "attribute missing at ss"):
        changed = tmp_path / "ss.lib"
        old, new = (("area : 41.290;", "area : 41.291;") if case == "area differs"
                    else ("        t_dly_fall : 0.412;\n", ""))
        changed.write_text(CANARY["ss_100C_1v60"].read_text().replace(old, new))
        files["ss_100C_1v60"] = changed
    elif case == "kit corner absent":
        env = dict(os.environ, PDK_ROOT=str(kit_subset(tmp_path, CORNERS[:2])))
    repo = canary_repo(tmp_path / "repo", files)
    out = tmp_path / "doc" / "sheet.rst"
    result = datasheet("canary_dff_1", template, repo / "lib", out, env)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "doc").exists()


#------------------------------------------------------------------------------
# Committed datasheets
#------------------------------------------------------------------------------

# A datasheet written again from the committed Liberty files must equal the
# committed one, so that no page shows figures of an older characterisation.
@pytest.mark.parametrize("cell", sorted(CELLS) + ["canary_dff_1"])
def test_committed_datasheet_is_current(cell, tmp_path):
    out = tmp_path / f"{cell}.rst"
    result = datasheet(cell, TEMPLATES / f"{cell}.rst", ROOT / "lib", out)
    assert result.returncode == 0, result.stderr
    committed = ROOT / "doc" / "cells" / f"{cell}.rst"
    assert committed.is_file(), f"no datasheet {committed}"
    assert out.read_text() == committed.read_text()
