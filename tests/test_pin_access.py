#------------------------------------------------------------------------------
# test_pin_access.py   Signal pins on the routing grid
#------------------------------------------------------------------------------

import pathlib
import re
import subprocess

import pytest

ROOT    = pathlib.Path(__file__).resolve().parent.parent
CHECK   = ROOT / "cells" / "lib" / "pin_access.tcl"
CASES   = ROOT / "tests" / "cases"
PENDING = ROOT / "signoff" / "pending"


def misses(*paths):
    return subprocess.run(["tclsh", str(CHECK), *map(str, paths)],
                          capture_output=True, text=True, timeout=60)


def listed(result):
    assert result.returncode == 0, result.stderr
    return result.stdout.split()


def write(tmp_path, text):
    path = tmp_path / "case.lef"
    path.write_text(text)
    return path


def test_a_cut_exactly_inside_passes_and_one_grid_step_off_fails():
    assert listed(misses(CASES / "pin_access.lef")) == ["shifted/A"]


def test_power_pins_and_obstructions_are_not_pins():
    found = listed(misses(CASES / "pin_access.lef"))
    assert "exact/VGND" not in found
    assert "split/A" not in found


def test_order_of_macros_does_not_matter(tmp_path):
    text = (CASES / "pin_access.lef").read_text()
    blocks = re.findall(r"MACRO .*?END \w+\n", text, flags=re.S)
    swapped = write(tmp_path, "".join(reversed(blocks)))
    assert listed(misses(swapped)) == ["shifted/A"]


def test_a_missing_file_fails(tmp_path):
    result = misses(tmp_path / "none.lef")
    assert result.returncode == 1
    assert "no LEF file" in result.stderr


def test_a_garbled_rectangle_fails(tmp_path):
    text = (CASES / "pin_access.lef").read_text().replace("0.145 1.105 0.315 1.275", "0.145 1.105 x 1.275")
    result = misses(write(tmp_path, text))
    assert result.returncode == 1
    assert "bad RECT line" in result.stderr


def test_a_macro_without_size_or_signal_pins_fails(tmp_path):
    text = (CASES / "pin_access.lef").read_text()
    result = misses(write(tmp_path, text.replace("  SIZE 0.920 BY 2.720 ;\n", "", 1)))
    assert result.returncode == 1
    assert "has no SIZE" in result.stderr
    only_power = re.sub(r"  PIN A\n.*?  END A\n", "", text.split("MACRO shifted")[0], count=1, flags=re.S)
    result = misses(write(tmp_path, only_power))
    assert result.returncode == 1
    assert "has no signal pin" in result.stderr


def test_a_file_without_macros_fails(tmp_path):
    result = misses(write(tmp_path, "VERSION 5.7 ;\n"))
    assert result.returncode == 1
    assert "holds no MACRO" in result.stderr


def pending_misses():
    found = set()
    for line in PENDING.read_text().splitlines():
        match = re.match(r"library:pin_access:(\w+)\s+pins ((?:[A-Z_]+ )+)hold no", line)
        if match:
            found |= {f"{match.group(1)}/{pin}" for pin in match.group(2).split()}
    return found


def test_committed_cells_miss_exactly_the_listed_pins():
    # A pin that fails must stand in signoff/pending, and a row must go once
    # its pins pass.
    lefs = sorted((ROOT / "lef").glob("*.lef"))
    assert lefs
    assert set(listed(misses(*lefs))) == pending_misses()
