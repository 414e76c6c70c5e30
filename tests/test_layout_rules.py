import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
LUB = REPO / "layout" / "lub.py"
WIDE_SPACE = REPO / "layout" / "wide_space.py"


def build(case, folder):
    """Writes tests/cases/CASE.txt (lines of layer, datatype and box corners in um) as CASE.gds."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case)
    for number, line in enumerate((CASES / f"{case}.txt").read_text().splitlines(), 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if len(fields) != 6:
            raise ValueError(f"{case}.txt line {number}: {len(fields)} fields where 6 are needed")
        layer, datatype = int(fields[0]), int(fields[1])
        left, bottom, right, top = (round(float(value) / layout.dbu) for value in fields[2:])
        cell.shapes(layout.layer(layer, datatype)).insert(db.Box(left, bottom, right, top))
    path = folder / f"{case}.gds"
    layout.write(str(path))
    return path


def run(script, *paths):
    return subprocess.run([sys.executable, str(script), *map(str, paths)], capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    pairs = (line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def lub(folder, *cases):
    return figures(run(LUB, *(build(case, folder) for case in cases)))


def wide_space(folder, *cases):
    return figures(run(WIDE_SPACE, *(build(case, folder) for case in cases)))


# LATCH-UP TIE DISTANCE
@pytest.mark.parametrize("case, distance", [
    ("lub_15um", 15.00),
    ("lub_25um", 25.00),
    ("lub_l_shape", 20.00),
    ("lub_gate", 15.00),
    ("lub_false_ties", 25.00),
    ("lub_nwell", 15.00),
])
def test_farthest_nplus_point(tmp_path, case, distance):
    result = lub(tmp_path, case)
    assert result["lub_distance_um"] == pytest.approx(distance, abs=0.01)
    assert result["lub_nplus_shapes"] == 1


@pytest.mark.parametrize("cases", [("lub_15um", "lub_25um"), ("lub_25um", "lub_15um")])
def test_worst_file_in_both_orders(tmp_path, cases):
    result = lub(tmp_path, *cases)
    assert result["lub_distance_um"] == pytest.approx(25.00, abs=0.01)
    assert result["lub_nplus_shapes"] == 2


def test_nplus_in_a_well_only_prints_zero(tmp_path):
    result = run(LUB, build("lub_well_only", tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "lub_distance_um = 0.00\nlub_nplus_shapes = 0\n"


def test_nplus_without_a_tie_fails(tmp_path):
    result = run(LUB, build("lub_no_tie", tmp_path))
    assert result.returncode != 0 and result.stdout == ""
    assert "no substrate tie" in result.stderr


# WIDE-LINE SPACE
def test_metal1_gap_over_a_long_run(tmp_path):
    result = wide_space(tmp_path, "ws_m1_gap")
    assert result["wide_space_m1_wide_lines"] == 2
    assert result["wide_space_m1_violations"] == 1
    assert result["wide_space_m1_margin_um"] == pytest.approx(-0.02, abs=1e-6)
    assert result["wide_space_violations"] == 1


@pytest.mark.parametrize("case", ["ws_m1_short_run", "ws_m1_run_1um"])
def test_metal1_gap_over_a_short_run(tmp_path, case):
    result = wide_space(tmp_path, case)
    assert result["wide_space_m1_wide_lines"] == 2
    assert result["wide_space_violations"] == 0
    assert "wide_space_m1_margin_um" not in result


def test_metal1_at_exactly_the_space(tmp_path):
    result = wide_space(tmp_path, "ws_m1_exact")
    assert result["wide_space_m1_violations"] == 0
    assert result["wide_space_m1_margin_um"] == pytest.approx(0.0, abs=1e-6)


def test_metal1_lines_at_the_width_limit_are_not_wide(tmp_path):
    result = wide_space(tmp_path, "ws_m1_narrow")
    assert result["wide_space_m1_wide_lines"] == 0
    assert result["wide_space_violations"] == 0
    assert "wide_space_m1_margin_um" not in result


@pytest.mark.parametrize("case, wide_lines", [("ws_m1_beside_narrow", 1), ("ws_m1_notch", 1)])
def test_one_wide_side_is_enough(tmp_path, case, wide_lines):
    result = wide_space(tmp_path, case)
    assert result["wide_space_m1_wide_lines"] == wide_lines
    assert result["wide_space_m1_violations"] == 1
    assert result["wide_space_m1_margin_um"] == pytest.approx(-0.02, abs=1e-6)


def test_metal2_uses_its_own_space_and_width(tmp_path):
    result = wide_space(tmp_path, "ws_m2_gap")
    assert result["wide_space_mn_wide_lines"] == 2
    assert result["wide_space_mn_violations"] == 1
    assert result["wide_space_mn_margin_um"] == pytest.approx(-0.02, abs=1e-6)
    assert result["wide_space_m1_wide_lines"] == 0 and result["wide_space_mn10_wide_lines"] == 0
    assert result["wide_space_violations"] == 1


def test_metal3_very_wide_lines(tmp_path):
    result = wide_space(tmp_path, "ws_m3_wide")
    assert result["wide_space_mn10_wide_lines"] == 2
    assert result["wide_space_mn10_violations"] == 1
    assert result["wide_space_mn10_margin_um"] == pytest.approx(-0.10, abs=1e-6)
    assert result["wide_space_mn_violations"] == 0
    assert result["wide_space_mn_margin_um"] == pytest.approx(0.26, abs=1e-6)
    assert result["wide_space_violations"] == 1


def test_very_wide_lines_over_a_short_run(tmp_path):
    result = wide_space(tmp_path, "ws_m4_wide_short_run")
    assert result["wide_space_mn10_wide_lines"] == 2
    assert result["wide_space_violations"] == 0
    assert "wide_space_mn10_margin_um" not in result
    assert result["wide_space_mn_margin_um"] == pytest.approx(0.26, abs=1e-6)


def test_topmetal2(tmp_path):
    result = wide_space(tmp_path, "ws_tm2")
    assert result["wide_space_tm2_wide_lines"] == 2
    assert result["wide_space_tm2_violations"] == 1
    assert result["wide_space_tm2_margin_um"] == pytest.approx(-1.0, abs=1e-6)
    assert result["wide_space_violations"] == 1


def test_topmetal2_over_a_short_run(tmp_path):
    result = wide_space(tmp_path, "ws_tm2_short_run")
    assert result["wide_space_tm2_wide_lines"] == 2
    assert result["wide_space_violations"] == 0
    assert "wide_space_tm2_margin_um" not in result


def test_no_metal_prints_counts(tmp_path):
    result = wide_space(tmp_path, "ws_no_metal")
    assert result == {f"wide_space_{rule}_{figure}": 0
                      for rule in ("m1", "mn", "mn10", "tm2") for figure in ("wide_lines", "violations")} | \
        {"wide_space_violations": 0}


@pytest.mark.parametrize("cases", [("ws_m1_gap", "ws_m1_two_gaps"), ("ws_m1_two_gaps", "ws_m1_gap")])
def test_unequal_files_in_both_orders(tmp_path, cases):
    result = wide_space(tmp_path, *cases)
    assert result["wide_space_m1_violations"] == 3
    assert result["wide_space_m1_margin_um"] == pytest.approx(-0.03, abs=1e-6)
    assert result["wide_space_violations"] == 3


# INPUTS THAT MUST FAIL
def two_top_cells(folder):
    layout = db.Layout()
    for name in ("comparator", "bias_mirror"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 400, 2000))
    path = folder / "two_tops.gds"
    layout.write(str(path))
    return path


def no_top_cell(folder):
    path = folder / "empty.gds"
    db.Layout().write(str(path))
    return path


def garbled(folder):
    path = folder / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    return path


def garbled_after_header(folder):
    path = folder / "garbled_body.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + random.Random(11).randbytes(4096))
    return path


def truncated(folder):
    path = folder / "truncated.gds"
    whole = build("ws_m1_gap", folder).read_bytes()
    path.write_bytes(whole[:len(whole) // 2])
    return path


def missing(folder):
    return folder / "no_such.gds"


@pytest.mark.parametrize("script", [LUB, WIDE_SPACE])
@pytest.mark.parametrize("make, message", [
    (missing, "no such file"),
    (garbled, "not a GDS file"),
    (garbled_after_header, "unreadable GDS"),
    (truncated, "unreadable GDS"),
    (no_top_cell, "0 top cells"),
    (two_top_cells, "2 top cells"),
])
def test_bad_input_fails(tmp_path, script, make, message):
    result = run(script, make(tmp_path))
    assert result.returncode != 0 and result.stdout == ""
    assert message in result.stderr and len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("script", [LUB, WIDE_SPACE])
def test_bad_file_after_a_good_one_fails(tmp_path, script):
    result = run(script, build("lub_15um", tmp_path), missing(tmp_path))
    assert result.returncode != 0 and result.stdout == ""


# CELLS FROM THE NETLIST UNDER TEST
def test_cells_of_a_netlist(tmp_path):
    build("lub_25um", tmp_path)
    result = figures(run(LUB, "--cells-of", CASES / "rules_netlist.spice", "--gds-dir", tmp_path))
    assert result["lub_distance_um"] == pytest.approx(25.00, abs=0.01)
    assert result["lub_nplus_shapes"] == 1


@pytest.mark.parametrize("script", [LUB, WIDE_SPACE])
def test_netlist_with_no_drawn_cell_fails(tmp_path, script):
    result = run(script, "--cells-of", CASES / "rules_netlist.spice", "--gds-dir", tmp_path)
    assert result.returncode != 0
    assert "defines no cell with a GDS" in result.stderr


@pytest.mark.parametrize("script", [LUB, WIDE_SPACE])
def test_missing_netlist_fails(tmp_path, script):
    result = run(script, "--cells-of", tmp_path / "none.spice")
    assert result.returncode != 0
    assert "no such netlist" in result.stderr
