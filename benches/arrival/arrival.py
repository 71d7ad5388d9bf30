#------------------------------------------------------------------------------
# arrival.py   D-arrival sweep tables and their thresholds
#------------------------------------------------------------------------------

import math
import pathlib
import re

HEADER = ("edge", "arrival_ps", "captured", "predicted")
EDGES  = ("rise", "fall")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class TableError(Exception):
    pass


#------------------------------------------------------------------------------
# Reading and writing
#------------------------------------------------------------------------------

def parse(text, source="sweep table"):
    """Points of each D edge as (arrival_ps, captured, predicted)."""
    lines = text.splitlines()
    if not lines:
        raise TableError(f"{source}: empty")
    if tuple(lines[0].split()) != HEADER:
        raise TableError(f"{source}:1: header must be '{' '.join(HEADER)}', got '{lines[0]}'")

    table = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 4:
            raise TableError(f"{source}:{number}: expected 4 fields, got '{line}'")
        edge, arrival, captured, predicted = fields
        if edge not in EDGES:
            raise TableError(f"{source}:{number}: edge must be rise or fall, got '{edge}'")
        if not NUMBER.match(arrival):
            raise TableError(f"{source}:{number}: arrival_ps is not a number, got '{arrival}'")
        for name, flag in (("captured", captured), ("predicted", predicted)):
            if flag not in ("0", "1"):
                raise TableError(f"{source}:{number}: {name} must be 0 or 1, got '{flag}'")
        value = float(arrival)
        points = table.setdefault(edge, [])
        if any(point[0] == value for point in points):
            raise TableError(f"{source}:{number}: second {edge} point at {arrival} ps")
        points.append((value, int(captured), int(predicted)))
    return table


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"no sweep table {path}")
    return parse(path.read_text(), str(path))


def ps(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def format_table(rows):
    """Text of a table from rows of edge, arrival_ps, captured, predicted."""
    lines = [" ".join(HEADER)]
    for edge, arrival, captured, predicted in rows:
        lines.append(f"{edge} {ps(arrival)} {captured} {predicted}")
    return "\n".join(lines) + "\n"


#------------------------------------------------------------------------------
# Thresholds
#------------------------------------------------------------------------------

def last_of_first_run(ordered, holds, what, edge):
    """Arrival of the last point, counted from the earliest D, of the run
    in which holds() is true, with no such point after the run."""
    count = 0
    while count < len(ordered) and holds(ordered[count]):
        count += 1
    if count == 0:
        raise TableError(f"{edge}: {what} does not hold at the earliest arrival "
                         f"({ps(ordered[0][0])} ps), so its threshold is outside the sweep")
    if count == len(ordered):
        raise TableError(f"{edge}: {what} holds down to the latest arrival "
                         f"({ps(ordered[-1][0])} ps), so its threshold is outside the sweep")
    for point in ordered[count:]:
        if holds(point):
            raise TableError(f"{edge}: {what} is not monotonic, it fails at "
                             f"{ps(ordered[count][0])} ps and holds again at {ps(point[0])} ps")
    return ordered[count - 1][0]


def thresholds(points, edge):
    """pre_edge and capture (ps) of one D edge."""
    ordered = sorted(points, key=lambda point: -point[0])
    if len(ordered) < 2:
        raise TableError(f"{edge}: {len(ordered)} points, no transition can lie inside")
    capture = last_of_first_run(ordered, lambda point: point[1] == 1, "capture", edge)
    pre_edge = last_of_first_run(ordered, lambda point: point[1] == 1 and point[2] == 0,
                                 "capture without prediction", edge)
    return {"pre_edge": pre_edge, "capture": capture}


def extract(table):
    """pre_edge and capture of both D edges."""
    result = {}
    for edge in EDGES:
        if edge not in table:
            raise TableError(f"no {edge} points in the sweep table")
        result[edge] = thresholds(table[edge], edge)
    return result


#------------------------------------------------------------------------------
# Comparison
#------------------------------------------------------------------------------

def disagreements(first, second, t_dly_ps, fraction=0.1):
    """Thresholds of two extractions further apart than fraction * t_dly of
    their own D edge, with t_dly_ps in ps by edge."""
    found = []
    for edge in EDGES:
        if edge not in t_dly_ps:
            raise TableError(f"no t_dly of a {edge} D")
        t_dly = t_dly_ps[edge]
        if not (math.isfinite(t_dly) and t_dly > 0):
            raise TableError(f"t_dly of a {edge} D must be a positive number of ps, got {t_dly}")
        limit = fraction * t_dly
        for figure in ("pre_edge", "capture"):
            a, b = first[edge][figure], second[edge][figure]
            # a part in 1e9 absorbs the rounding of ns to ps
            if abs(a - b) > limit * (1 + 1e-9):
                found.append(f"{edge} {figure}: {ps(a)} ps against {ps(b)} ps, "
                             f"{ps(abs(a - b))} ps apart, limit {ps(limit)} ps")
    return found


#------------------------------------------------------------------------------
# Prediction attributes against a sweep
#------------------------------------------------------------------------------

def read_delays(path):
    """Delays of each D edge by arrival, from the delays file of the ngspice
    sweep: {edge: {arrival: (clk_q_ps, clk_to_err_pre_ps)}}, with None
    where Q or ERR_PRE did not move ('-')."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"no sweep delays {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["edge", "arrival_ps", "clk_q_ps", "clk_to_err_pre_ps"]:
        raise TableError(f"{path}:1: bad header")
    delays = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 4 or fields[0] not in EDGES or not NUMBER.match(fields[1]):
            raise TableError(f"{path}:{number}: unparsed line '{line}'")
        values = []
        for value in fields[2:]:
            if value != "-" and not NUMBER.match(value):
                raise TableError(f"{path}:{number}: unparsed line '{line}'")
            values.append(None if value == "-" else float(value))
        delays.setdefault(fields[0], {})[float(fields[1])] = tuple(values)
    return delays


def between(delays, edge, arrival, column, what):
    """A delay interpolated between the grid arrivals around arrival."""
    points = sorted(delays.get(edge, {}).items())
    around = [(a, b) for a, b in zip(points, points[1:]) if a[0] <= arrival <= b[0]]
    if not around:
        raise TableError(f"{edge}: {what} {ps(arrival)} ps lies outside the swept arrivals")
    (a0, v0), (a1, v1) = around[0]
    if v0[column] is None or v1[column] is None:
        return None
    return v0[column] + (v1[column] - v0[column]) * (arrival - a0) / (a1 - a0)


def attribute_disagreements(attributes, setups, found, delays, step):
    """Liberty prediction attributes (ps) that a grid sweep of step ps does
    not bear out. A grid threshold lies at most one step above the searched
    one, which is found to 1 ps. clk_to_err_pre is interpolated between the
    grid arrivals around each edge's setup, and the larger of the two edges
    must lie within 3 ps."""
    problems = []
    for edge in EDGES:
        capture = attributes[f"capture_{edge}"]
        pre_edge = capture + attributes[f"t_dly_{edge}"]
        for figure, value in (("capture", capture), ("pre_edge", pre_edge)):
            grid = found[edge][figure]
            if not (-1 <= grid - value <= step + 1):
                problems.append(f"{edge} {figure}: Liberty {ps(value)} ps, sweep {ps(grid)} ps")
    reached = []
    for edge in EDGES:
        value = between(delays, edge, setups[edge], 1, "setup")
        if value is None:
            raise TableError(f"{edge}: ERR_PRE did not rise for a D {ps(setups[edge])} ps before the edge")
        reached.append(value)
    if abs(max(reached) - attributes["clk_to_err_pre"]) > 3:
        problems.append(f"clk_to_err_pre: Liberty {ps(attributes['clk_to_err_pre'])} ps, "
                        f"sweep {ps(max(reached))} ps")
    return problems


def setup_disagreements(setups, delays, growth=0.1, short=0.3):
    """Setups (ps) at which the swept cell does not work, or 30% short of
    which it is still undisturbed. Clock-to-Q may grow by at most growth over
    that of the earliest arrival at the grid arrival nearest the setup on
    the early side, and must grow by more, or Q miss the edge, at the grid
    arrival nearest 30% short of it on the late side. The grid therefore
    bounds each test to one step, and no delay is interpolated, since
    clock-to-Q grows faster than linearly towards the edge. ERR_PRE is not
    read, because a D at setup lies inside the prediction window."""
    problems = []
    for edge in EDGES:
        points = sorted(delays.get(edge, {}).items())
        if not points or points[-1][1][0] is None:
            raise TableError(f"no clock-to-Q of an early {edge} of D in the sweep")
        reference = points[-1][1][0]
        limit = (1 + growth) * reference

        setup = setups[edge]
        early = [(arrival, values[0]) for arrival, values in points if arrival >= setup]
        if not early or early[0][0] == points[-1][0]:
            raise TableError(f"{edge}: setup {ps(setup)} ps lies outside the swept arrivals")
        arrival, delay = early[0]
        if delay is None or delay > limit:
            reached = "not reached" if delay is None else f"{ps(delay)} ps"
            problems.append(f"{edge} setup {ps(setup)} ps: clock-to-Q at {ps(arrival)} ps "
                            f"{reached} against {ps(reference)} ps")

        shorter = (1 - short) * setup
        late = [(arrival, values[0]) for arrival, values in points if arrival <= shorter]
        if not late:
            raise TableError(f"{edge}: setup 30% short {ps(shorter)} ps lies outside the swept arrivals")
        arrival, delay = late[-1]
        if delay is not None and delay <= limit:
            problems.append(f"{edge} setup {ps(setup)} ps: at {ps(arrival)} ps clock-to-Q "
                            f"{ps(delay)} ps is still within {ps(100 * growth)}% of {ps(reference)} ps")
    return problems
