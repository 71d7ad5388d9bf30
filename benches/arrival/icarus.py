#!/usr/bin/env python3
#------------------------------------------------------------------------------
# icarus.py   D-arrival sweep of a canary model in Icarus
#------------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import arrival  # noqa: E402

BENCH  = pathlib.Path(__file__).resolve().parent / "bench.v"
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")

# default CLK phases (ns)
LOW  = 3.0
HIGH = 3.0


class SweepError(Exception):
    pass


def run(command, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise SweepError(f"{command[0]} is not on PATH")
    if result.returncode != 0:
        raise SweepError(f"{what} failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def sweep(model, cell, arrivals, workdir, low=LOW, high=HIGH):
    """Rows of edge, arrival_ps, captured, predicted for each edge and arrival."""
    arrivals = [float(value) for value in arrivals]
    if not arrivals:
        raise SweepError("no arrivals to sweep")
    for value in arrivals:
        if not -high * 1000 < value < low * 1000:
            raise SweepError(f"arrival {arrival.ps(value)} ps is outside the CLK phases "
                             f"(-{arrival.ps(high * 1000)} to {arrival.ps(low * 1000)} ps)")
    if not re.fullmatch(r"\w+", cell):
        raise SweepError(f"'{cell}' is not a cell name")
    model = pathlib.Path(model)
    if not model.is_file():
        raise SweepError(f"no model {model}")

    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    points = [(edge, value) for edge in arrival.EDGES for value in arrivals]
    (workdir / "points").write_text(
        "".join(f"{1 if edge == 'rise' else 0} {value:.6f}\n" for edge, value in points))

    image = workdir / "bench.vvp"
    run(["iverilog", "-g2005", "-gspecify", f"-DCELL={cell}",
         f"-Parrival_bench.LOW={low!r}", f"-Parrival_bench.HIGH={high!r}",
         "-o", str(image), str(BENCH), str(model)], "iverilog")
    output = run(["vvp", "-n", str(image), f"+points={workdir / 'points'}"], "vvp")
    return results(output, points)


def results(output, points):
    """Rows of the bench's output, every point once, each settled at the
    old value first."""
    rows    = []
    settled = 0
    done    = False
    for line in output.splitlines():
        fields = line.split() or [""]
        if FINISH.match(line):
            continue
        if fields[0] == "error":
            raise SweepError(f"bench: {line}")
        if fields[0] in ("settled", "point") and len(fields) == 4 and fields[1].isdigit():
            index, q, err_pre = int(fields[1]), fields[2], fields[3]
            if index != len(rows) or index >= len(points) or settled != len(rows) + (fields[0] == "point"):
                raise SweepError(f"bench output out of order: {line}")
            edge, value = points[index]
            old, new = ("0", "1") if edge == "rise" else ("1", "0")
            if fields[0] == "settled":
                if (q, err_pre) != (old, "0"):
                    raise SweepError(f"point {index}: Q {q} and ERR_PRE {err_pre} after a cycle at D = {old}")
                settled += 1
                continue
            if q not in ("0", "1") or err_pre not in ("0", "1"):
                raise SweepError(f"point {index}: Q {q} and ERR_PRE {err_pre} at the falling edge")
            rows.append((edge, value, int(q == new), int(err_pre)))
        elif fields[0] == "done" and len(fields) == 2 and not done:
            if fields[1] != str(len(points)) or len(rows) != len(points):
                raise SweepError(f"bench ran {fields[1]} of {len(points)} points")
            done = True
        else:
            raise SweepError(f"unparsed bench output: {line}")
    if not done:
        raise SweepError(f"bench stopped after {len(rows)} of {len(points)} points")
    return rows


def grid(text):
    """Arrivals START:STOP:STEP in ps, both ends included."""
    match = re.fullmatch(r"(-?\d+):(-?\d+):(\d+)", text)
    if not match:
        raise SweepError(f"points must be START:STOP:STEP in whole ps, got '{text}'")
    start, stop, step = map(int, match.groups())
    if step <= 0 or stop < start:
        raise SweepError(f"points {text} give no sweep")
    return list(range(start, stop + 1, step))


def main():
    parser = argparse.ArgumentParser(description="D-arrival sweep of a canary model in Icarus Verilog")
    parser.add_argument("model", help="generated Verilog model")
    parser.add_argument("cell", help="module name of the model")
    parser.add_argument("out", help="sweep table to write")
    points = parser.add_mutually_exclusive_group(required=True)
    points.add_argument("--points", help="arrivals START:STOP:STEP in ps")
    points.add_argument("--like", help="sweep table whose arrivals are taken")
    parser.add_argument("--low", type=float, default=LOW, help="CLK low phase before the edge (ns)")
    parser.add_argument("--high", type=float, default=HIGH, help="CLK high phase (ns)")
    args = parser.parse_args()

    try:
        if args.points:
            arrivals = grid(args.points)
        else:
            table = arrival.read(args.like)
            arrivals = sorted({point[0] for points in table.values() for point in points})
        with tempfile.TemporaryDirectory() as workdir:
            rows = sweep(args.model, args.cell, arrivals, workdir, args.low, args.high)
        text = arrival.format_table(rows)
        out = pathlib.Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        temporary = out.with_name(f"{out.name}.{os.getpid()}.tmp")
        temporary.write_text(text)
        temporary.replace(out)
        for edge, found in arrival.extract(arrival.parse(text)).items():
            print(f"{edge}: pre_edge {arrival.ps(found['pre_edge'])} ps, capture {arrival.ps(found['capture'])} ps")
    except (SweepError, arrival.TableError) as error:
        print(f"icarus.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
