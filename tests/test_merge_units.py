import re

import pytest

from tools.merge_units import NetlistError, main, merge, rectangle, value

CASES = "tests/cases"
UNIT = 7.45e-6


def devices(text):
    """(plus, minus) -> (w, l) in metres for every cap_cmim line."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 3 and words[3] == "cap_cmim":
            sizes = dict(word.split("=") for word in words[4:])
            found[(words[1], words[2])] = (value(sizes["w"]), value(sizes["l"]))
    return found


def read(name):
    with open(f"{CASES}/{name}") as handle:
        return handle.read()


# SIZES
def test_rectangle_of_one_square():
    width, length = rectangle(UNIT * UNIT, 4 * UNIT)
    assert width == pytest.approx(UNIT)
    assert length == pytest.approx(UNIT)


def test_rectangle_keeps_area_and_perimeter():
    width, length = rectangle(77 * UNIT * UNIT, 77 * 4 * UNIT)
    assert width * length == pytest.approx(77 * UNIT * UNIT, rel=1e-9)
    assert 2 * (width + length) == pytest.approx(77 * 4 * UNIT, rel=1e-9)
    assert width > length


def test_rectangle_refuses_impossible_sizes():
    with pytest.raises(NetlistError):
        rectangle(100e-12, 4e-6)


def test_values_with_suffixes():
    assert value("7.45u") == pytest.approx(7.45e-6)
    assert value("1.5e-15") == pytest.approx(1.5e-15)
    assert value("2f") == pytest.approx(2e-15)
    assert value("1meg") == pytest.approx(1e6)
    with pytest.raises(NetlistError):
        value("7.4#u")


# KNOWN MERGE
def test_known_merge():
    merged, counts = merge(read("merge_known.spice"))
    assert counts == {("A", "B"): 4, ("A", "C"): 1}
    sizes = devices(merged)
    width, length = sizes[("A", "B")]
    assert width * length == pytest.approx(4 * UNIT * UNIT, rel=1e-6)
    assert 2 * (width + length) == pytest.approx(16 * UNIT, rel=1e-6)
    assert sizes[("A", "C")] == (pytest.approx(UNIT), pytest.approx(UNIT))
    assert "Cw0 A C 1.5e-15" in merged
    assert len(re.findall("cap_cmim", merged)) == 2


def test_merge_keeps_header_and_end():
    merged, _ = merge(read("merge_known.spice"))
    lines = merged.splitlines()
    assert lines[1] == ".subckt pair A B C"
    assert lines[-1] == ".ends pair"


# ORDER OF GROUPS
def test_groups_in_both_orders():
    first, first_counts = merge(read("merge_orders_ab.spice"))
    second, second_counts = merge(read("merge_orders_ba.spice"))
    assert first_counts == second_counts == {("P", "Q"): 2, ("P", "R"): 1}
    assert devices(first) == devices(second)
    width, length = devices(first)[("P", "R")]
    assert (width, length) == (pytest.approx(10e-6), pytest.approx(5e-6))
    width, length = devices(first)[("P", "Q")]
    assert width * length == pytest.approx(2 * UNIT * UNIT, rel=1e-6)


def test_opposite_plates_stay_apart():
    merged, counts = merge(read("merge_reversed.spice"))
    assert counts == {("A", "B"): 2, ("B", "A"): 1}
    width, length = devices(merged)[("A", "B")]
    assert width * length == pytest.approx(2 * UNIT * UNIT, rel=1e-6)


# BAD INPUT
def test_garbled_line_fails():
    with pytest.raises(NetlistError, match="not a number"):
        merge(read("merge_garbled.spice"))


def test_missing_size_fails():
    with pytest.raises(NetlistError, match="without w and l"):
        merge(read("merge_no_size.spice"))


def test_netlist_without_units_fails():
    with pytest.raises(NetlistError, match="no cap_cmim"):
        merge(".subckt empty A B\nCw0 A B 1f\n.ends empty\n")


def test_missing_file_fails(tmp_path):
    target = tmp_path / "merged.spice"
    assert main([f"{CASES}/no_such_netlist.spice", str(target)]) != 0
    assert not target.exists()


def test_garbled_file_writes_nothing(tmp_path):
    target = tmp_path / "merged.spice"
    assert main([f"{CASES}/merge_garbled.spice", str(target)]) != 0
    assert not target.exists()


def test_command_writes_merged_netlist(tmp_path):
    target = tmp_path / "out" / "merged.spice"
    assert main([f"{CASES}/merge_known.spice", str(target)]) == 0
    assert devices(target.read_text())[("A", "B")][0] > UNIT
