#------------------------------------------------------------------------------
# test_generator.py   Template procedures and the cell build
#------------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def magicrc():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT must be set"
    path = pathlib.Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    assert path.is_file(), f"no Magic setup at {path}"
    return path


def build(name, out, generator=None):
    env = dict(os.environ, CELL=name, OUT=str(out))
    if generator is not None:
        env["GENERATOR"] = str(generator)
    return subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()),
         str(ROOT / "cells" / "lib" / "build.tcl")],
        cwd=out, env=env, capture_output=True, text=True, timeout=300)


def written(out):
    return sorted(p.name for p in out.rglob("*") if p.is_file())


#------------------------------------------------------------------------------
# Bad generators write nothing
#------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("half_site",      "whole number of sites, got '2.5'"),
    ("unknown_device", "unknown device 'pfet_01v8_lvt'"),
    ("missing_width",  'wrong # args: should be "fet type x w'),
    ("narrow_device",  "w = 0.415 is below the 0.42 um minimum"),
    ("no_pins",        "cell no_pins has no signal pins"),
    ("diagonal_strap", "strap on li from (0.40, 0.50) to (0.80, 0.90) is not Manhattan"),
    ("one_point_strap", "strap on li needs at least two x y points"),
    ("inout_pin",      "pin A: direction must be one of input output, got 'inout'"),
])
def test_bad_generator_fails_and_writes_no_layout(tmp_path, case, message):
    result = build(case, tmp_path, CASES / f"{case}.tcl")
    assert result.returncode != 0
    assert message in result.stderr
    assert not any(name.endswith((".gds", ".lef", ".mag")) for name in written(tmp_path))


def test_missing_generator_fails(tmp_path):
    result = build("nocell", tmp_path)
    assert result.returncode != 0
    assert "no generator" in result.stderr


def test_missing_cell_name_fails(tmp_path):
    result = build("", tmp_path)
    assert result.returncode != 0
    assert "set CELL" in result.stderr


#------------------------------------------------------------------------------
# A good generator
#------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    out = tmp_path_factory.mktemp("inverter")
    result = build("inverter_1", out, CASES / "inverter_1.tcl")
    assert result.returncode == 0, result.stderr
    return out


def test_layout_and_lef_are_written(inverter):
    assert (inverter / "gds" / "inverter_1.gds").stat().st_size > 0
    assert (inverter / "lef" / "inverter_1.lef").stat().st_size > 0


def test_lef_size_is_whole_sites(inverter):
    lef = (inverter / "lef" / "inverter_1.lef").read_text()
    assert re.search(r"SIZE 1\.380 BY 2\.720 ;", lef)
    assert "SITE unithd ;" in lef


def test_ports_follow_kit_order(inverter):
    lef = (inverter / "lef" / "inverter_1.lef").read_text()
    pins = re.findall(r"^  PIN (\S+)", lef, re.MULTILINE)
    assert pins == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_well_pins_carry_their_use(inverter):
    lef = (inverter / "lef" / "inverter_1.lef").read_text()
    for pin, use in [("VNB", "GROUND"), ("VPB", "POWER")]:
        block = lef.split(f"  PIN {pin}\n")[1].split(f"  END {pin}")[0]
        assert f"USE {use} ;" in block


#------------------------------------------------------------------------------
# Kit check of the Makefile
#------------------------------------------------------------------------------

def test_unknown_kit_stops_the_build(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    result = subprocess.run(["make", "-C", str(tmp_path), "cells", "PDK=nokit"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no Magic setup for kit nokit" in result.stderr
