#------------------------------------------------------------------------------
# hand.py   pre_edge against the shadow path taken apart
#------------------------------------------------------------------------------

import pathlib
import re

EDGES = ("rise", "fall")

# A shadow miss needs the D edge through the first two delay stages and then
# past the last stage into the closing latch, so pre_edge should equal the
# sum of the two parts measured apart.
TOLERANCE = 0.20


class FigureError(Exception):
    pass


def read_figures(path, names):
    """The named figures of a file of "name = number" lines."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FigureError(f"no figures file {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        try:
            found[name] = float(value)
        except ValueError:
            raise FigureError(f"{path}: {name} is no number: {value}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"{path}: no figure {', '.join(missing)}")
    return {name: found[name] for name in names}


def disagreements(pre_edge, element, stage_setup, tolerance=TOLERANCE):
    """Edges where pre_edge less the delay to d2 differs from the setup of
    the last stage and shadow latch by more than the tolerance of that
    setup. All figures in ps, keyed by D edge."""
    problems = []
    for edge in EDGES:
        for name, figures in (("pre_edge", pre_edge), ("element", element), ("stage setup", stage_setup)):
            if edge not in figures:
                raise FigureError(f"no {name} figure of a {edge} of D")
        setup = stage_setup[edge]
        if setup <= 0:
            raise FigureError(f"{edge} stage setup {setup:g} ps is not positive")
        rest = pre_edge[edge] - element[edge]
        if abs(rest - setup) > tolerance * setup:
            problems.append(f"{edge}: pre_edge {pre_edge[edge]:g} ps less the delay to d2 "
                            f"{element[edge]:g} ps is {rest:g} ps against a stage setup of {setup:g} ps")
    return problems
