#------------------------------------------------------------------------------
# test_running_clock.py   canary_dff_1 constraints after one clock cycle
#------------------------------------------------------------------------------

import math
import os
import pathlib
import subprocess
import sys

import pytest
from liberty.parser import parse_liberty

ROOT    = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "canary_dff_1.spice"
RUN     = ROOT / "build" / "running_clock"
CELL    = "canary_dff_1"

# model section, supply (V) and temperature (C)
CORNERS = {
    "tt_025C_1v80": ("tt", 1.80, 25),
    "ss_100C_1v60": ("ss", 1.60, 100),
}

# One CLK cycle of 3 ns high and 3 ns low precedes the measured edge, and
# CLK falls 1.833 ns after that edge, where the characteriser reads
# capture. Times in ns, loads in pF.
START   = 0.5
HIGH    = 3.0
LOW     = 3.0
AFTER   = 1.833
TAIL    = 1.0
LOAD    = 0.005
SETTLED = 1000

# Cases of a falling D: corner, figure, CLK slew, D slew and the grid of
# arrivals in ps (before the edge for setup and capture, after it for hold)
CASES = [
    ("ss_100C_1v60", "setup",   0.5,  0.05, range(40, 92, 2)),
    ("tt_025C_1v80", "setup",   0.5,  0.05, range(30, 72, 2)),
    ("tt_025C_1v80", "hold",    0.5,  0.05, range(10, 52, 2)),
    ("ss_100C_1v60", "capture", 0.05, 0.05, range(150, 202, 2)),
]


class BenchError(Exception):
    pass


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def edge(middle, slew, start, end):
    """Straight ramp whose 20% to 80% time is the slew, around its middle."""
    full = slew / 0.6
    return [(middle - full / 2, start), (middle + full / 2, end)]


def pwl(points):
    times = [time for time, _ in points]
    if times != sorted(times):
        raise BenchError(f"source points out of time order: {points}")
    return "pwl(" + " ".join(f"{time:.6g}n {level:.6g}" for time, level in points) + ")"


def timing():
    edge_at = START + HIGH + LOW
    return {"edge": edge_at, "fall": edge_at + AFTER, "stop": edge_at + AFTER + TAIL}


def clock(slew, vdd):
    times = timing()
    return ([(0.0, 0.0)] + edge(START, slew, 0.0, vdd) + edge(START + HIGH, slew, vdd, 0.0)
            + edge(times["edge"], slew, 0.0, vdd) + edge(times["fall"], slew, vdd, 0.0))


def data(figure, arrival_ps, slew, vdd):
    """A falling D. Setup and capture hold D high through the first cycle.
    A hold copy first captures the low level, and D rises in the middle of
    the high phase, so that Q moves at the measured edge."""
    times = timing()
    if figure == "hold":
        return ([(0.0, 0.0)] + edge(START + HIGH / 2, slew, 0.0, vdd)
                + edge(times["edge"] + arrival_ps / 1000, slew, vdd, 0.0))
    return [(0.0, vdd)] + edge(times["edge"] - arrival_ps / 1000, slew, vdd, 0.0)


def deck(corner, figure, clock_slew, data_slew, arrivals, netlist, models):
    section, vdd, temp = CORNERS[corner]
    times = timing()
    lines = [f"* {CELL} {corner} {figure} after one clock cycle",
             f".lib {models} {section}",
             f".include {netlist}",
             f".temp {temp}",
             ".option noinit klu trtol=1 reltol=1e-4",
             f"vhi hi 0 {vdd}",
             f"vclk clk 0 {pwl(clock(clock_slew, vdd))}"]

    # The slave starts at the level that the first cycle captures.
    slave = 0.0 if figure == "hold" else vdd
    for k, arrival_ps in enumerate(arrivals):
        lines += [f"vd{k} d{k} 0 {pwl(data(figure, arrival_ps, data_slew, vdd))}",
                  f"x{k} clk d{k} 0 0 hi hi e{k} q{k} {CELL}",
                  f"cq{k} q{k} 0 {LOAD}p",
                  f"ce{k} e{k} 0 {LOAD}p",
                  f".ic v(x{k}.sn)={slave} v(x{k}.sq)={vdd - slave}"]
    vectors = " ".join(["v(clk)"] + [f"v(q{k})" for k in range(len(arrivals))])
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 10p {times['stop']:.4g}n",
              f"wrdata waves.txt {vectors}",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


#------------------------------------------------------------------------------
# Waveforms
#------------------------------------------------------------------------------

def read_waves(text, count):
    """Time in ns and the columns v(clk), v(q0) ... of a wrdata file."""
    lines = text.splitlines()
    if not lines:
        raise BenchError("empty waveform file")
    header = lines[0].split()
    wanted = ["time", "v(clk)"] + [f"v(q{k})" for k in range(count)]
    if header != wanted:
        raise BenchError(f"waveform header {' '.join(header[:4])} ... is not time, v(clk) and {count} outputs")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"waveform line {number} is not numbers: {line!r}") from None
        if len(values) != len(wanted) or not all(math.isfinite(value) for value in values):
            raise BenchError(f"waveform line {number} has no finite value for each column: {line!r}")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError("waveform file holds fewer than two time points")
    columns = list(zip(*rows))
    times = [value * 1e9 for value in columns[0]]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("waveform times do not rise")
    return times, list(columns[1:])


def crossing(times, values, level, direction, after):
    """First time after `after` at which values pass level in the given
    direction, linearly interpolated, or None."""
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        before, now = values[k - 1], values[k]
        if direction == "rise" and before < level <= now or direction == "fall" and before > level >= now:
            return times[k - 1] + (times[k] - times[k - 1]) * (level - before) / (now - before)
    return None


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise BenchError(f"{time} ns is outside the waveform")
    for k in range(1, len(times)):
        if times[k] >= time:
            share = (time - times[k - 1]) / (times[k] - times[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    raise BenchError(f"{time} ns is outside the waveform")


def clock_to_q(times, clk, q, vdd, edge_at, direction):
    """CLK to Q of the measured edge in ps, or None where Q does not move."""
    start = edge_at - 0.6
    trigger = crossing(times, clk, vdd / 2, "rise", start)
    target = crossing(times, q, vdd / 2, direction, start)
    if trigger is None:
        raise BenchError("CLK does not rise at the measured edge")
    if target is None:
        return None
    return (target - trigger) * 1000


def moved_back(times, q, vdd, want):
    """How far Q moves back from its rail, as a share of the supply, once
    it has come within 2% of it; None where it never does."""
    direction = "rise" if want else "fall"
    near = (0.98 if want else 0.02) * vdd
    reached = crossing(times, q, near, direction, timing()["edge"] - 0.6)
    if reached is None:
        return None
    later = [value for time, value in zip(times, q) if time >= reached]
    extreme = min(later) if want else max(later)
    return abs(extreme - want * vdd) / vdd


#------------------------------------------------------------------------------
# Thresholds
#------------------------------------------------------------------------------

def interpolate(passing, failing):
    """Arrival at which the criterion is zero between a passing and a
    failing point, each (arrival, criterion)."""
    (x0, f0), (x1, f1) = passing, failing
    if not f0 <= 0 < f1:
        raise BenchError(f"criterion {f0} at {x0} ps and {f1} at {x1} ps bracket no limit")
    return x0 + (x1 - x0) * (0 - f0) / (f1 - f0)


def limit_of(points, figure):
    """Setup or hold in ps from (arrival, criterion) points, where criterion
    is None for a copy that did not capture. The points are taken from the
    safe side (large arrival) inwards, and the first failing point and the
    passing one before it must both be measured."""
    if len(points) < 2:
        raise BenchError(f"{figure}: {len(points)} points, no limit can lie between them")
    ordered = sorted(points, key=lambda point: -point[0])
    if ordered[0][1] is None or ordered[0][1] > 0:
        raise BenchError(f"{figure}: the safest arrival, {ordered[0][0]} ps, already fails")
    for previous, point in zip(ordered, ordered[1:]):
        if point[1] is None:
            raise BenchError(f"{figure}: no capture at {point[0]} ps next to a pass at {previous[0]} ps; "
                             f"the grid is too coarse to place the limit")
        if point[1] > 0:
            return interpolate(previous, point)
    raise BenchError(f"{figure}: every arrival passes down to {ordered[-1][0]} ps, "
                     f"so the limit lies outside the grid")


def setup_criterion(clk_q, reference):
    return None if clk_q is None else clk_q / reference - 1.10


def hold_criterion(clk_q, reference, moved):
    if clk_q is None or moved is None:
        return None
    return max(clk_q / reference - 1.10, moved - 0.10)


def capture_of(points):
    """Latest arrival in ps at which Q takes the new level, from (arrival,
    captured) points; the next later arrival on the grid must miss."""
    ordered = sorted(points, key=lambda point: -point[0])
    if not ordered or not ordered[0][1]:
        raise BenchError("capture: the earliest arrival is not captured")
    for previous, point in zip(ordered, ordered[1:]):
        if not point[1]:
            if any(later[1] for later in ordered[ordered.index(point):]):
                raise BenchError(f"capture: missed at {point[0]} ps and taken again later")
            return previous[0]
    raise BenchError(f"capture: every arrival is captured down to {ordered[-1][0]} ps")


def within(liberty_ps, simulated_ps):
    """The Liberty figure re-simulates within 5% of itself or 2 ps."""
    for value in (liberty_ps, simulated_ps):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{value!r} is not a figure")
    return abs(simulated_ps - liberty_ps) <= max(0.05 * abs(liberty_ps), 2.0)


#------------------------------------------------------------------------------
# Liberty
#------------------------------------------------------------------------------

def liberty_figure(path, figure, clock_slew, data_slew):
    """A falling D's figure of canary_dff_1 in ps, at the given slews."""
    library = parse_liberty(pathlib.Path(path).read_text())
    scale = {"1ns": 1000.0, "1ps": 1.0}[str(library["time_unit"]).strip('"')]
    cell = library.get_group("cell", CELL)
    if figure == "capture":
        return float(cell["capture_fall"]) * scale
    wanted = {"setup": "setup_rising", "hold": "hold_rising"}[figure]
    for timing_group in cell.get_group("pin", "D").get_groups("timing"):
        if str(timing_group["timing_type"]).strip('"') != wanted:
            continue
        table = timing_group.get_group("fall_constraint")
        clocks = table.get_array("index_1").flatten().tolist()
        datas = table.get_array("index_2").flatten().tolist()
        if clock_slew not in clocks or data_slew not in datas:
            raise BenchError(f"{path}: no {wanted} point at {clock_slew} and {data_slew} ns")
        return table.get_array("values")[clocks.index(clock_slew)][datas.index(data_slew)] * scale
    raise BenchError(f"{path}: no {wanted} table of D")


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------

def models():
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    path = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise BenchError(f"no device models at {path}")
    return path


def rundir(corner, figure):
    return RUN / f"{corner}_{figure}"


def start(corner, figure, clock_slew, data_slew, grid):
    """Write the deck of one case and start ngspice on it."""
    if not NETLIST.is_file():
        raise BenchError(f"no extracted netlist {NETLIST}; make extract writes it")
    folder = rundir(corner, figure)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "waves.txt").unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    arrivals = [SETTLED] + list(grid)
    (folder / "deck.sp").write_text(deck(corner, figure, clock_slew, data_slew, arrivals, NETLIST, models()))
    with open(folder / "ngspice.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def measure(corner, figure, grid):
    """The falling D's figure in ps from the finished run of one case."""
    _, vdd, _ = CORNERS[corner]
    arrivals = [SETTLED] + list(grid)
    path = rundir(corner, figure) / "waves.txt"
    if not path.is_file():
        raise BenchError(f"ngspice wrote no waveforms; see {path.with_name('ngspice.log')}")
    times, (clk, *outputs) = read_waves(path.read_text(), len(arrivals))
    edge_at = timing()["edge"]

    # Setup and capture copies take Q low at the edge, hold copies high.
    want = 1 if figure == "hold" else 0
    direction = "rise" if want else "fall"
    delays = [clock_to_q(times, clk, q, vdd, edge_at, direction) for q in outputs]
    if delays[0] is None:
        raise BenchError(f"{figure}: Q does not move with D settled {SETTLED} ps from the edge")
    reference = delays[0]

    if figure == "capture":
        fall = timing()["fall"]
        captured = [abs(value_at(times, q, fall) - want * vdd) < vdd / 2 for q in outputs[1:]]
        return capture_of(list(zip(grid, captured)))
    if figure == "setup":
        criteria = [setup_criterion(delay, reference) for delay in delays[1:]]
    else:
        criteria = [hold_criterion(delay, reference, moved_back(times, q, vdd, want))
                    for delay, q in zip(delays[1:], outputs[1:])]
    return limit_of(list(zip(grid, criteria)), figure)


@pytest.fixture(scope="module")
def running_clock():
    """Every case runs at once, one ngspice process each."""
    processes = [start(corner, figure, clock_slew, data_slew, grid)
                 for corner, figure, clock_slew, data_slew, grid in CASES]
    for process in processes:
        process.wait()
    return {(corner, figure): (process.returncode, grid)
            for (corner, figure, _, _, grid), process in zip(CASES, processes)}


@pytest.mark.parametrize("corner, figure, clock_slew, data_slew, grid", CASES,
                         ids=[f"{case[0]}-{case[1]}" for case in CASES])
def test_liberty_holds_after_one_clock_cycle(running_clock, corner, figure, clock_slew, data_slew, grid):
    returncode, _ = running_clock[(corner, figure)]
    assert returncode == 0, f"ngspice failed; see {rundir(corner, figure) / 'ngspice.log'}"
    simulated = measure(corner, figure, grid)
    liberty = liberty_figure(ROOT / "lib" / f"canary_{corner}.lib", figure, clock_slew, data_slew)
    assert within(liberty, simulated), (
        f"{figure} of a falling D at {corner}, CLK slew {clock_slew} ns and D slew {data_slew} ns: "
        f"Liberty {liberty:.1f} ps, {simulated:.1f} ps after one clock cycle, "
        f"band {liberty - max(0.05 * abs(liberty), 2.0):.1f} to {liberty + max(0.05 * abs(liberty), 2.0):.1f} ps")


#------------------------------------------------------------------------------
# Tests of the measurement
#------------------------------------------------------------------------------

@pytest.mark.parametrize("liberty, simulated, holds", [
    (60.0, 63.0, True), (60.0, 63.01, False), (60.0, 57.0, True), (60.0, 56.99, False),
    (28.2, 30.2, True), (28.2, 30.21, False), (28.2, 26.2, True), (28.2, 26.19, False),
    (-10.0, -12.0, True), (-10.0, -12.01, False),
])
def test_band_is_five_percent_or_two_ps(liberty, simulated, holds):
    assert within(liberty, simulated) == holds


@pytest.mark.parametrize("value", [None, "57", float("nan"), float("inf")])
def test_band_without_a_figure_fails(value):
    with pytest.raises(BenchError, match="is not a figure"):
        within(value, 57.0)
    with pytest.raises(BenchError, match="is not a figure"):
        within(57.0, value)


# setup criteria by arrival: 10% growth crossed between 60 and 58 ps
SETUP = [(70, -0.08), (64, -0.05), (62, -0.03), (60, -0.01), (58, 0.03), (56, 0.2), (54, None)]


def test_setup_lies_between_the_last_pass_and_the_first_failure():
    assert limit_of(SETUP, "setup") == pytest.approx(59.5)


def test_limit_does_not_depend_on_point_order():
    assert limit_of(list(reversed(SETUP)), "setup") == pytest.approx(59.5)
    assert limit_of(SETUP[3::-1] + SETUP[4:], "setup") == pytest.approx(59.5)


def test_criteria_just_past_their_limits_fail():
    assert setup_criterion(110.0, 100.0) <= 0 < setup_criterion(110.01, 100.0)
    assert hold_criterion(105.0, 100.0, 0.10) <= 0 < hold_criterion(105.0, 100.0, 0.1001)
    assert setup_criterion(None, 100.0) is None


def test_hold_takes_the_larger_criterion():
    assert hold_criterion(110.0, 100.0, 0.02) == pytest.approx(0.0)
    assert hold_criterion(105.0, 100.0, 0.12) == pytest.approx(0.02)
    assert hold_criterion(112.0, 100.0, 0.05) == pytest.approx(0.02)
    assert hold_criterion(None, 100.0, 0.05) is None
    assert hold_criterion(105.0, 100.0, None) is None


@pytest.mark.parametrize("points, message", [
    ([(60, -0.1)], "1 points"),
    ([(70, 0.01), (60, 0.2)], "safest arrival, 70 ps, already fails"),
    ([(70, None), (60, 0.2)], "safest arrival, 70 ps, already fails"),
    ([(70, -0.1), (60, -0.05)], "every arrival passes down to 60 ps"),
    ([(70, -0.1), (60, None), (50, 0.3)], "no capture at 60 ps next to a pass at 70 ps"),
])
def test_unbracketed_limit_fails(points, message):
    with pytest.raises(BenchError, match=message):
        limit_of(points, "setup")


def test_capture_is_the_latest_captured_arrival():
    points = [(190, True), (186, True), (184, True), (182, False), (180, False)]
    assert capture_of(points) == 184
    assert capture_of(list(reversed(points))) == 184


@pytest.mark.parametrize("points, message", [
    ([(190, False), (180, False)], "earliest arrival is not captured"),
    ([], "earliest arrival is not captured"),
    ([(190, True), (180, True)], "every arrival is captured down to 180 ps"),
    ([(190, True), (184, False), (180, True)], "missed at 184 ps and taken again later"),
])
def test_unusable_capture_fails(points, message):
    with pytest.raises(BenchError, match=message):
        capture_of(points)


WAVES = "time v(clk) v(q0)\n0 0 1.6\n1e-9 1.6 1.6\n2e-9 1.6 0\n3e-9 1.6 0.4\n4e-9 1.6 0.1\n"


def test_waveforms_read_back_and_cross():
    times, (clk, q) = read_waves(WAVES, 1)
    assert times == pytest.approx([0, 1, 2, 3, 4])
    assert crossing(times, clk, 0.8, "rise", -1) == pytest.approx(0.5)
    assert crossing(times, q, 0.8, "fall", 0) == pytest.approx(1.5)
    assert crossing(times, q, 0.8, "rise", 0) is None
    assert value_at(times, q, 2.5) == pytest.approx(0.2)


@pytest.mark.parametrize("text, message", [
    ("", "empty waveform file"),
    ("time v(clk)\n0 0\n1e-9 1\n", "is not time, v\\(clk\\) and 1 outputs"),
    ("time v(clk) v(q0)\n0 0 1.6\n", "fewer than two time points"),
    ("time v(clk) v(q0)\n0 0 1.6\n1e-9 x 1.6\n", "line 3 is not numbers"),
    ("time v(clk) v(q0)\n0 0 1.6\n1e-9 1.6\n", "line 3 has no finite value for each column"),
    ("time v(clk) v(q0)\n0 0 1.6\n1e-9 nan 1.6\n", "line 3 has no finite value"),
    ("time v(clk) v(q0)\n0 0 1.6\n0 1.6 1.6\n", "times do not rise"),
])
def test_garbled_waveforms_fail(text, message):
    with pytest.raises(BenchError, match=message):
        read_waves(text, 1)


def test_outside_the_waveform_fails():
    times, (clk, q) = read_waves(WAVES, 1)
    with pytest.raises(BenchError, match="outside the waveform"):
        value_at(times, q, 4.5)


def test_q_moving_back_is_a_share_of_the_supply():
    edge_at = timing()["edge"]
    times = [edge_at - 1, edge_at, edge_at + 0.2, edge_at + 0.3, edge_at + 0.5]
    assert moved_back(times, [0, 0, 1.6, 1.44, 1.6], 1.6, 1) == pytest.approx(0.10)
    assert moved_back(times, [0, 0, 1.6, 1.6, 1.44], 1.6, 1) == pytest.approx(0.10)
    assert moved_back(times, [1.6, 1.6, 0, 0.08, 0], 1.6, 0) == pytest.approx(0.05)
    assert moved_back(times, [0, 0, 1.2, 1.2, 1.2], 1.6, 1) is None


def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "RUN", tmp_path)
    with pytest.raises(BenchError, match="ngspice wrote no waveforms"):
        measure("ss_100C_1v60", "setup", range(40, 44, 2))


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "NETLIST", tmp_path / "none.spice")
    with pytest.raises(BenchError, match="no extracted netlist"):
        start("ss_100C_1v60", "setup", 0.5, 0.05, range(40, 44, 2))


def test_liberty_figures_by_clock_and_data_slew():
    # entry (i, j) of each table in the sample is its base + i/100 + j/1000
    sample = ROOT / "tests" / "cases" / "canary_ss_sample.lib"
    assert liberty_figure(sample, "setup", 0.5, 0.05) == pytest.approx(238.0)
    assert liberty_figure(sample, "setup", 0.05, 0.5) == pytest.approx(229.0)
    assert liberty_figure(sample, "hold", 0.05, 0.05) == pytest.approx(-121.0)
    assert liberty_figure(sample, "capture", 0.5, 0.05) == pytest.approx(121.0)
    with pytest.raises(BenchError, match="no setup_rising point at 0.3 and 0.05 ns"):
        liberty_figure(sample, "setup", 0.3, 0.05)
