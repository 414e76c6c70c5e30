#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from netlist_to_spice import ConversionError, read_liberty

REPO = Path(__file__).resolve().parent.parent
FLOW_WORK = REPO / "build" / "flow"
FLOW_PATH = Path("ihp-sg13g2") / "refresh_seq" / "base"
CHECK_DIR = FLOW_WORK / "check"
FLOW_SOURCES = [REPO / "rtl" / "refresh_seq.sv", *sorted((REPO / "flow").glob("*"))]
STDCELL_LIB = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
TIMED_CORNERS = ("slow", "fast")
DERATE = 0.05
UNTIMED_NS = 1e6  # OpenSTA reports a design with no constrained path as a slack near 1e39 ns


class FlowError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {what} {path}: {error.strerror}") from None


# ROUTING DRC
def route_violations(report_path, log_path):
    """Violations in the detailed router's report, which must agree with the last count in its log."""
    count = 0
    for number, line in enumerate(read_text(report_path, "routing DRC report").splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"{report_path}:{number}: cannot parse '{line.strip()}'")

    logged = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$",
                        read_text(log_path, "routing log"), re.M)
    if not logged:
        raise FlowError(f"{log_path}: no violation count from the detailed router")
    if int(logged[-1]) != count:
        raise FlowError(f"{report_path} lists {count} violations, but {log_path} ends with {logged[-1]}")
    return count


# LAYOUT DRC
def drc_items(report_path):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(read_text(report_path, "DRC report"))
    except ElementTree.ParseError as error:
        raise FlowError(f"{report_path}: not a report database ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{report_path}: no items section")
    return sum(1 for item in items if item.tag == "item")


# SLEW, CAPACITANCE AND FANOUT
CHECK_TITLES = ("max slew", "max capacitance", "max fanout")


def check_type_violations(report_path):
    """Rows marked VIOLATED in OpenSTA's report_check_types."""
    count = 0
    for number, line in enumerate(read_text(report_path, "check types report").splitlines(), 1):
        text = line.strip()
        if not text or text in CHECK_TITLES or text.startswith("Pin ") or set(text) == {"-"}:
            continue
        if re.fullmatch(r"\S+(\s+-?[0-9.]+){2,3}\s+\(VIOLATED\)", text):
            count += 1
        elif not re.fullmatch(r"\S+(\s+-?[0-9.]+){3}\s+\(MET\)", text):
            raise FlowError(f"{report_path}:{number}: cannot parse '{text}'")
    return count


# FINAL CHECKS REPORT
def read_final_checks(report_path):
    """Slack in ns of each check and corner, antenna nets and cell masters from tools/flow_checks.tcl."""
    slack = {"setup": {}, "hold": {}}
    antenna = None
    cells = {}
    ended = False
    for number, line in enumerate(read_text(report_path, "final checks report").splitlines(), 1):
        where = f"{report_path}:{number}"
        words = line.split()
        if ended:
            raise FlowError(f"{where}: text after 'end'")
        if words == ["end"]:
            ended = True
        elif len(words) == 4 and words[0] == "slack" and words[1] in slack and words[2] in TIMED_CORNERS:
            _, check, corner, text = words
            if corner in slack[check]:
                raise FlowError(f"{where}: {check} slack at {corner} given twice")
            try:
                value = float(text)
            except ValueError:
                raise FlowError(f"{where}: {check} slack '{text}' is not a number") from None
            if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
                raise FlowError(f"{where}: {check} slack {text} ns at {corner}, so no path is timed")
            slack[check][corner] = value
        elif len(words) == 2 and words[0] == "antenna_nets" and words[1].isdigit():
            if antenna is not None:
                raise FlowError(f"{where}: antenna count given twice")
            antenna = int(words[1])
        elif len(words) == 3 and words[0] == "cell":
            if words[1] in cells:
                raise FlowError(f"{where}: cell {words[1]} given twice")
            cells[words[1]] = words[2]
        else:
            raise FlowError(f"{where}: cannot parse '{line.strip()}'")

    if not ended:
        raise FlowError(f"{report_path}: no 'end' line, so the report is cut short")
    for check, values in slack.items():
        for corner in TIMED_CORNERS:
            if corner not in values:
                raise FlowError(f"{report_path}: no {check} slack at {corner}")
    if antenna is None:
        raise FlowError(f"{report_path}: no antenna count")
    if not cells:
        raise FlowError(f"{report_path}: no cells")
    return slack, antenna, cells


def worst(values):
    """Corner and value of the lowest slack."""
    corner = min(values, key=lambda name: values[name])
    return corner, values[corner]


def leakage_nw(cells, liberty_path):
    try:
        liberty = read_liberty(liberty_path)
    except ConversionError as error:
        raise FlowError(str(error)) from None
    total = 0.0
    for name, master in sorted(cells.items()):
        if master not in liberty or liberty[master]["leakage"] is None:
            raise FlowError(f"cell {name}: {master} has no cell_leakage_power in {liberty_path}")
        total += liberty[master]["leakage"]
    return total * 1e9


# TOOL RUNS
def run(command, log_path, environment=None):
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment, cwd=REPO)
    except OSError as error:
        raise FlowError(f"cannot run {command[0]}: {error}") from None
    if result.returncode != 0:
        tail = read_text(log_path, "log").splitlines()[-20:]
        raise FlowError(f"{command[0]} failed with exit code {result.returncode} (log {log_path}):\n" + "\n".join(tail))


def final_checks(odb, check_dir, pdk_root, flow_home):
    environment = dict(os.environ)
    environment.update({
        "SLOW_LIBERTY": str(pdk_root / STDCELL_LIB / CORNER_LIBERTY["slow"]),
        "FAST_LIBERTY": str(pdk_root / STDCELL_LIB / CORNER_LIBERTY["fast"]),
        "FINAL_ODB": str(odb),
        "FLOW_SDC": str(REPO / "flow" / "constraint.sdc"),
        "RCX_RULES": str(flow_home / "platforms" / "ihp-sg13g2" / "rcx_patterns.rules"),
        "CHECK_DIR": str(check_dir),
        "TIMING_DERATE": str(DERATE),
    })
    run(["openroad", "-no_init", "-exit", str(REPO / "tools" / "flow_checks.tcl")],
        check_dir / "flow_checks.log", environment)


def layout_drc(gds, check_dir, pdk_root):
    """The kit's KLayout deck and its antenna rules on one thread. Density is a chip-level rule."""
    deck = pdk_root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    run_dir = check_dir / "drc"
    shutil.rmtree(run_dir, ignore_errors=True)
    log = check_dir / "drc.log"
    try:
        run([sys.executable, str(deck), f"--path={gds}", f"--run_dir={run_dir}", "--topcell=refresh_seq",
             "--no_density", "--antenna", "--density_thr=1"], log)
    except FlowError:
        # The deck exits non-zero when it finds markers, so its report decides.
        if not list(run_dir.glob("*.lyrdb")):
            raise
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise FlowError(f"{run_dir}: expected one merged report database, found {len(reports)} (log {log})")
    return drc_items(reports[0])


def main():
    parser = argparse.ArgumentParser(description="Violations, slack and leakage of the sequencer's routed design.")
    parser.add_argument("--work", type=Path, default=FLOW_WORK, help="the flow's WORK_HOME")
    parser.add_argument("--check-dir", type=Path, default=CHECK_DIR, help="folder for this script's reports")
    arguments = parser.parse_args()

    try:
        pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
        flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
        results = arguments.work / "results" / FLOW_PATH
        reports = arguments.work / "reports" / FLOW_PATH
        logs = arguments.work / "logs" / FLOW_PATH
        odb, gds = results / "6_final.odb", results / "6_final.gds"
        for path in (odb, gds):
            if not path.is_file():
                raise FlowError(f"missing {path}; run make flow")
        built = min(odb.stat().st_mtime, gds.stat().st_mtime)
        for source in FLOW_SOURCES:
            if source.stat().st_mtime > built:
                raise FlowError(f"{source.relative_to(REPO)} is newer than the flow's result; run make flow")
        for tool in ("openroad", "klayout"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} not found on PATH")

        check_dir = arguments.check_dir
        shutil.rmtree(check_dir, ignore_errors=True)
        check_dir.mkdir(parents=True)
        final_checks(odb, check_dir, pdk_root, flow_home)
        slack, antenna, cells = read_final_checks(check_dir / "final_checks.txt")
        counts = {
            "routing DRC": route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log"),
            "antenna nets": antenna,
            "slew, capacitance and fanout": check_type_violations(check_dir / "check_types.rpt"),
            "layout DRC": layout_drc(gds, check_dir, pdk_root),
        }
        leakage = leakage_nw(cells, pdk_root / STDCELL_LIB / CORNER_LIBERTY["typical"])
    except FlowError as error:
        print(f"logic_flow: error: {error}", file=sys.stderr)
        sys.exit(1)

    for name, count in counts.items():
        print(f"logic_flow: {name}: {count}", file=sys.stderr)
    for check in ("setup", "hold"):
        corner, value = worst(slack[check])
        print(f"logic_flow: worst {check} slack at {corner}, derate {DERATE:.0%}", file=sys.stderr)
    print(f"logic_flow: {len(cells)} cells, {sum(m.startswith('sg13g2_fill') for m in cells.values())} of them fill",
          file=sys.stderr)

    print(f"violations = {sum(counts.values())}")
    print(f"setup_slack_ns = {worst(slack['setup'])[1]:.4f}")
    print(f"hold_slack_ns = {worst(slack['hold'])[1]:.4f}")
    print(f"leakage_nw = {leakage:.4f}")


if __name__ == "__main__":
    main()
