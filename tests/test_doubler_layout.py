import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "layout"))

from doubler_cell import box_figures, check_netlist, check_wells, ring_figures, spice_number  # noqa: E402

DRAWN = {"D1": (37.62, 25.2), "D3": (37.62, 25.2), "collector": (104.8, 104.8)}
WELLS = """.subckt doubler_wells P2 VMEMS VSS
xd1 P2 VSS ddnwpsub ab={d1} pb=25.2u   $ note
xd3 VMEMS VSS ddnwpsub ab=37.62p pb=25.2u
xcollector VMEMS VSS ddnwpsub ab=104.8p pb=104.8u
.ends doubler_wells
"""


# WELL FIGURES
def test_box_figures_of_the_d1_well():
    area, perimeter = box_figures((-0.62, -0.62, 4.24, 7.12))
    assert area == pytest.approx(4.86 * 7.74)
    assert perimeter == pytest.approx(25.2)


def test_ring_figures_of_an_oblong_ring():
    area, perimeter = ring_figures((0.0, 0.0, 10.0, 4.0), 1.0)
    assert area == pytest.approx(12 * 6 - 10 * 4)
    assert perimeter == pytest.approx(2 * (12 + 6) + 2 * (10 + 4))


def test_spice_numbers():
    assert spice_number("37.62p") == pytest.approx(37.62e-12)
    assert spice_number("25.2u") == pytest.approx(25.2e-6)
    assert spice_number("1e-6") == pytest.approx(1e-6)
    with pytest.raises(SystemExit, match="not a number"):
        spice_number("2x5u")


# WELL NETLIST AGAINST THE DRAWING
def write_wells(folder, text):
    path = folder / "doubler_wells.spice"
    path.write_text(text)
    return path


def test_wells_as_drawn_pass(tmp_path):
    check_wells(write_wells(tmp_path, WELLS.format(d1="37.62p")), DRAWN)


def test_the_committed_wells_match_the_figures_of_the_drawing():
    check_wells(REPO / "cells" / "doubler_wells.spice", DRAWN)


def test_well_area_twice_the_drawing_fails(tmp_path):
    with pytest.raises(SystemExit, match="xd1 has 75.24 um2"):
        check_wells(write_wells(tmp_path, WELLS.format(d1="75.24p")), DRAWN)


def test_missing_collector_junction_fails(tmp_path):
    text = "".join(line for line in WELLS.format(d1="37.62p").splitlines(True) if "xcollector" not in line)
    with pytest.raises(SystemExit, match="no junction xcollector"):
        check_wells(write_wells(tmp_path, text), DRAWN)


def test_garbled_well_area_fails(tmp_path):
    with pytest.raises(SystemExit, match="not a number"):
        check_wells(write_wells(tmp_path, WELLS.format(d1="37..62p")), DRAWN)


def test_junction_without_perimeter_fails(tmp_path):
    with pytest.raises(SystemExit, match="gives no pb"):
        check_wells(write_wells(tmp_path, WELLS.format(d1="37.62p").replace("pb=25.2u   $", "$")), DRAWN)


# DIODES AGAINST THE DRAWING
def test_the_committed_doubler_matches_the_drawing():
    check_netlist(REPO / "cells" / "doubler.spice")


def test_d1_with_anode_and_cathode_swapped_fails(tmp_path):
    text = (REPO / "cells" / "doubler.spice").read_text().replace("XD1 P2 P2 VSS P2", "XD1 VSS P2 P2 P2")
    path = tmp_path / "doubler.spice"
    path.write_text(text)
    with pytest.raises(SystemExit, match="XD1 is"):
        check_netlist(path)


def test_d3_missing_fails(tmp_path):
    text = "".join(line for line in (REPO / "cells" / "doubler.spice").read_text().splitlines(True)
                   if not line.startswith("XD3"))
    path = tmp_path / "doubler.spice"
    path.write_text(text)
    with pytest.raises(SystemExit, match="XD3 is None"):
        check_netlist(path)


# COLLECTED SHARE BENCH
# The bench runs on resistor stand-ins with known currents: D1 is 1 MOhm and the D1 well 100 MOhm, so at
# 0.39 V D1 carries 390 nA and the well 3.9 nA, a share of 1 %. The collector ring is 1 TOhm at 3.3 V.
DOUBLER = """.subckt doubler P1 P2 VMEMS VSS
{d1}
rd2 P1 VSS 1g
rd3 VMEMS P2 1g
.ends doubler
"""
STAND_IN_WELLS = """.subckt doubler_wells P2 VMEMS VSS
rd1 P2 VSS 100meg
rcollector VMEMS VSS 1t
.ends doubler_wells
"""


def well_bench(folder, d1="rd1 P2 VSS 1meg", wells=STAND_IN_WELLS):
    (folder / "benches").mkdir()
    (folder / "cells").mkdir()
    shutil.copy(REPO / "benches" / "doubler_well.sp", folder / "benches")
    (folder / "cells" / "doubler.spice").write_text(DOUBLER.format(d1=d1))
    if wells is not None:
        (folder / "cells" / "doubler_wells.spice").write_text(wells)
    result = subprocess.run(["ngspice", "-b", "doubler_well.sp"], cwd=folder / "benches",
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value and name.isidentifier():
            figures[name] = float(value)
    return figures


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_bench_gives_the_known_share(tmp_path):
    figures = well_bench(tmp_path)
    assert figures["d1_ua"] == pytest.approx(0.39, rel=1e-3)
    assert figures["collected_na"] == pytest.approx(3.9, rel=1e-3)
    assert figures["collected_share_pct"] == pytest.approx(1.0, rel=1e-3)
    assert figures["ring_leak_pa"] == pytest.approx(3.3, rel=1e-3)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_bench_with_d1_open_prints_no_share(tmp_path):
    figures = well_bench(tmp_path, d1="rd1 P2 VSS 1e30")
    assert "collected_share_pct" not in figures


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_bench_without_well_netlist_prints_no_share(tmp_path):
    figures = well_bench(tmp_path, wells=None)
    assert "collected_share_pct" not in figures
