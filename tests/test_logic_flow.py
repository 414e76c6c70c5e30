import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
TOOL = REPO / "tools" / "logic_flow.py"
LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
           / "sg13g2_stdcell_typ_1p20V_25C.lib")

sys.path.insert(0, str(REPO / "tools"))
import logic_flow  # noqa: E402
from logic_flow import FlowError  # noqa: E402


def leakage_pw(cell):
    text = LIBERTY.read_text()
    body = text[text.index(f"cell ({cell})"):]
    return float(re.search(r"cell_leakage_power : ([0-9.]+);", body).group(1))


# ROUTING DRC
def test_route_violations_counted():
    assert logic_flow.route_violations(CASES / "flow_route_two.rpt", CASES / "flow_route_two.log") == 2


def test_empty_route_report_is_clean_when_the_log_agrees():
    assert logic_flow.route_violations(CASES / "flow_route_clean.rpt", CASES / "flow_route_clean.log") == 0


def test_route_report_and_log_that_disagree_fail():
    with pytest.raises(FlowError, match="ends with 0"):
        logic_flow.route_violations(CASES / "flow_route_two.rpt", CASES / "flow_route_clean.log")


def test_garbled_route_report_fails():
    with pytest.raises(FlowError, match="flow_route_garbled.rpt:3"):
        logic_flow.route_violations(CASES / "flow_route_garbled.rpt", CASES / "flow_route_two.log")


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read routing DRC report"):
        logic_flow.route_violations(tmp_path / "5_route_drc.rpt", CASES / "flow_route_clean.log")


def test_route_log_without_a_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        logic_flow.route_violations(CASES / "flow_route_clean.rpt", CASES / "flow_route_two.rpt")


# LAYOUT DRC
def test_drc_items_counted():
    assert logic_flow.drc_items(CASES / "flow_drc_three.lyrdb") == 3
    assert logic_flow.drc_items(CASES / "flow_drc_clean.lyrdb") == 0


@pytest.mark.parametrize("case, message", [
    ("flow_drc_cut.lyrdb", "not a report database"),
    ("flow_drc_no_items.lyrdb", "no items section"),
    ("flow_drc_missing.lyrdb", "cannot read DRC report"),
])
def test_bad_drc_report_fails(case, message):
    with pytest.raises(FlowError, match=message):
        logic_flow.drc_items(CASES / case)


# SLEW, CAPACITANCE AND FANOUT
def test_check_type_violations_counted():
    assert logic_flow.check_type_violations(CASES / "flow_check_types_violated.rpt") == 10
    assert logic_flow.check_type_violations(CASES / "flow_check_types_met.rpt") == 0


def test_garbled_check_types_report_fails():
    with pytest.raises(FlowError, match="flow_check_types_garbled.rpt:5"):
        logic_flow.check_type_violations(CASES / "flow_check_types_garbled.rpt")


# FINAL CHECKS REPORT
def test_final_checks_known_answer():
    slack, antenna, cells = logic_flow.read_final_checks(CASES / "flow_checks_known.txt")
    assert slack == {"setup": {"slow": 100.5, "fast": 200.25}, "hold": {"slow": 0.1129, "fast": -0.0308}}
    assert antenna == 2
    assert cells["state\\[0\\]$_DFFE_PN0P_"] == "sg13g2_dfrbpq_1"
    assert len(cells) == 4


def test_worst_slack_in_both_orders():
    slack, _, _ = logic_flow.read_final_checks(CASES / "flow_checks_known.txt")
    assert logic_flow.worst(slack["setup"]) == ("slow", 100.5)
    assert logic_flow.worst(slack["hold"]) == ("fast", -0.0308)
    slack, _, _ = logic_flow.read_final_checks(CASES / "flow_checks_swapped.txt")
    assert logic_flow.worst(slack["setup"]) == ("fast", 100.5)
    assert logic_flow.worst(slack["hold"]) == ("slow", -0.0308)


@pytest.mark.parametrize("case, message", [
    ("flow_checks_no_fast_hold.txt", "no hold slack at fast"),
    ("flow_checks_cut.txt", "no 'end' line"),
    ("flow_checks_garbled.txt", "'0.11.29' is not a number"),
    ("flow_checks_untimed.txt", "no path is timed"),
    ("flow_checks_missing.txt", "cannot read final checks report"),
])
def test_bad_final_checks_fail(case, message):
    with pytest.raises(FlowError, match=message):
        logic_flow.read_final_checks(CASES / case)


# LEAKAGE
def test_leakage_is_the_liberty_sum_with_fill_at_zero():
    _, _, cells = logic_flow.read_final_checks(CASES / "flow_checks_known.txt")
    expected = (2 * leakage_pw("sg13g2_dfrbpq_1") + leakage_pw("sg13g2_nand2_1")) * 1e-3
    assert leakage_pw("sg13g2_fill_2") == 0
    assert logic_flow.leakage_nw(cells, LIBERTY) == pytest.approx(expected, abs=1e-6)
    assert 1.05 < expected < 1.15


def test_cell_without_leakage_fails():
    _, _, cells = logic_flow.read_final_checks(CASES / "flow_checks_unknown_cell.txt")
    with pytest.raises(FlowError, match="sg13g2_inv_3 has no cell_leakage_power"):
        logic_flow.leakage_nw(cells, LIBERTY)


# WHOLE COMMAND
def test_missing_flow_result_fails(tmp_path):
    result = subprocess.run([sys.executable, str(TOOL), "--work", str(tmp_path), "--check-dir", str(tmp_path / "check")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr and "6_final.odb" in result.stderr
    assert " = " not in result.stdout
