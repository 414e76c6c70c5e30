import pytest

from trim.code import CodeError, pick_code
from trim.production import (OPTIONS, RETRY_OPTIONS, STARTS, Bench, OperatingPointFailure, TimestepFailure,
                             TrimFailure, typical_header)
from trim.record import Record, RecordError, first_trip, read_record, release_point, trip_point

CASES = "tests/cases"
VDD = 1.2


def ramp(path, rise, fall=None, start=2.8, top=3.2, steps=400):
    """Triangle of VMEMS, TRIP high above `rise` on the way up and until `fall` on the way down."""
    rows, high = [], False
    for index in range(2 * steps + 1):
        up = index <= steps
        vmems = start + (top - start) * (index / steps if up else 2 - index / steps)
        if up and vmems >= rise:
            high = True
        if not up and fall is not None and vmems <= fall:
            high = False
        rows.append(f"{index * 1e-4:.6e} {vmems:.6f} {VDD if high else 0.0:.3f}")
    path.write_text("time v(vmems) v(trip)\n" + "\n".join(rows) + "\n")
    return path


# TRIP POINT
def test_rising_trip_point(tmp_path):
    record = read_record(ramp(tmp_path / "r.txt", rise=3.0123, fall=2.87))
    assert trip_point(record, VDD) == pytest.approx(3.0123, abs=1.5e-3)


def test_falling_point_is_the_lower_one(tmp_path):
    record = read_record(ramp(tmp_path / "r.txt", rise=3.05, fall=2.90))
    assert release_point(record, VDD) == pytest.approx(2.90, abs=1.5e-3)
    assert trip_point(record, VDD) - release_point(record, VDD) == pytest.approx(0.15, abs=3e-3)


def test_trip_high_at_start_fails(tmp_path):
    record = read_record(ramp(tmp_path / "r.txt", rise=2.0))
    with pytest.raises(RecordError, match="already high"):
        trip_point(record, VDD)


def test_no_crossing_fails(tmp_path):
    record = read_record(ramp(tmp_path / "r.txt", rise=3.5))
    with pytest.raises(RecordError, match="never rises"):
        trip_point(record, VDD)


def test_ramp_start_after_record_fails(tmp_path):
    record = read_record(ramp(tmp_path / "r.txt", rise=3.0))
    with pytest.raises(RecordError, match="before the ramp"):
        trip_point(record, VDD, after=1.0)


def test_falling_vmems_is_not_a_trip():
    record = Record([0.0, 1.0, 2.0], [3.1, 3.0, 2.9], [0.0, 0.0, 1.2])
    with pytest.raises(RecordError, match="not rising"):
        trip_point(record, VDD)


# GARBLED RECORDS
@pytest.mark.parametrize("name, message", [
    ("ramp_garbled.txt", "not a number"),
    ("ramp_no_trip_column.txt", "no column v\\(trip\\)"),
    ("ramp_time_repeats.txt", "time does not increase"),
    ("ramp_short_row.txt", "fields where the header has"),
])
def test_garbled_record_fails(name, message):
    with pytest.raises(RecordError, match=message):
        read_record(f"{CASES}/{name}")


def test_missing_record_fails():
    with pytest.raises(RecordError, match="cannot read"):
        read_record(f"{CASES}/no_such_record.txt")


def test_empty_record_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(RecordError, match="empty"):
        read_record(tmp_path / "empty.txt")


# CODE CHOICE
def test_code_from_two_codes():
    code, step = pick_code({8: 3.040, 12: 3.140}, target=3.0)
    assert step == pytest.approx(0.025)
    assert code == 6


@pytest.mark.parametrize("trips", [{4: 2.962, 11: 3.137}, {11: 3.137, 4: 2.962}])
def test_unequal_codes_in_both_orders(trips):
    code, step = pick_code(trips, target=3.0)
    assert step == pytest.approx(0.025)
    assert code == 6


def test_step_of_half_the_size_moves_the_code():
    code, step = pick_code({8: 2.950, 10: 2.975}, target=3.0)
    assert step == pytest.approx(0.0125)
    assert code == 12


def test_code_clamps_at_the_end_of_the_range():
    assert pick_code({8: 2.70, 12: 2.80}, target=3.0)[0] == 15
    assert pick_code({8: 3.30, 12: 3.40}, target=3.0)[0] == 0


def test_falling_trip_with_code_fails():
    with pytest.raises(CodeError, match="falls with the code"):
        pick_code({8: 3.10, 12: 3.00}, target=3.0)


def test_single_code_fails():
    with pytest.raises(CodeError, match="two or more"):
        pick_code({8: 3.0}, target=3.0)


def test_code_out_of_range_fails():
    with pytest.raises(CodeError, match="outside"):
        pick_code({8: 3.0, 16: 3.2}, target=3.0)


# TYPICAL HEADER
HEADER = """* slow_cold sample 3
.lib /kit/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/cornerMOShv.lib mos_ss_mismatch
.lib /kit/cornerRES.lib res_wcs_mismatch
.lib /kit/cornerCAP.lib cap_wcs_mismatch
.lib /kit/cornerHBT.lib hbt_wcs_mismatch
.lib /kit/cornerDIO.lib dio_ss
.option seed=3
.temp 0
.param vdd=1.08
.param vref=0.8
"""


def test_typical_header_keeps_seed_and_mismatch():
    text = typical_header(HEADER)
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib /kit/cornerRES.lib res_typ_mismatch" in text
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in text
    assert ".temp 27" in text and ".param vdd=1.2" in text and ".option seed=3" in text
    assert "_ss" not in text and "wcs" not in text


def test_typical_header_without_sections_fails():
    with pytest.raises(TrimFailure, match="no model section"):
        typical_header(".temp 0\n.param vdd=1.08\n")


def test_typical_header_without_temperature_fails():
    with pytest.raises(TrimFailure, match="no single .temp"):
        typical_header(HEADER.replace(".temp 0\n", ""))


# NGSPICE RETRY
class ScriptedBench(Bench):
    """A bench whose ramps fail or pass in a given order, with no ngspice run."""

    def __init__(self, outcomes):
        self.outcomes = list(outcomes)
        self.options = []
        self.starts = []

    def run_ramp(self, name, code, v_refresh, t_hold, v_peak, v_end, options, start):
        self.options.append(options)
        self.starts.append(start)
        outcome = self.outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return outcome


def test_timestep_failure_runs_once_more_with_tighter_options():
    bench = ScriptedBench([TimestepFailure("timestep too small"), "record"])
    assert bench.ramp("search_8", 8, 2.75, 1e-3, 3.3) == "record"
    assert bench.options == [OPTIONS, RETRY_OPTIONS]


def test_second_timestep_failure_fails():
    bench = ScriptedBench([TimestepFailure("first"), TimestepFailure("second")])
    with pytest.raises(TrimFailure, match="second"):
        bench.ramp("search_8", 8, 2.75, 1e-3, 3.3)


def test_failed_operating_point_tries_the_next_start():
    bench = ScriptedBench([OperatingPointFailure("no operating point"), "record"])
    assert bench.ramp("search_8", 8, 2.75, 1e-3, 3.3) == "record"
    assert bench.starts == list(STARTS[:2])
    assert bench.options == [OPTIONS, OPTIONS]


def test_timestep_failure_after_a_later_start_keeps_that_start():
    bench = ScriptedBench([OperatingPointFailure("no operating point"), TimestepFailure("edge"), "record"])
    assert bench.ramp("search_8", 8, 2.75, 1e-3, 3.3) == "record"
    assert bench.starts == [STARTS[0], STARTS[1], STARTS[1]]
    assert bench.options == [OPTIONS, OPTIONS, RETRY_OPTIONS]


def test_no_operating_point_from_any_start_fails():
    bench = ScriptedBench([OperatingPointFailure("no operating point")] * len(STARTS))
    with pytest.raises(TrimFailure, match="no operating point from any start"):
        bench.ramp("search_8", 8, 2.75, 1e-3, 3.3)
    assert bench.starts == list(STARTS)


def test_other_ngspice_failure_is_not_retried():
    bench = ScriptedBench([TrimFailure("ngspice failed"), "record"])
    with pytest.raises(TrimFailure, match="ngspice failed"):
        bench.ramp("search_8", 8, 2.75, 1e-3, 3.3)
    assert bench.options == [OPTIONS]


# TRIP AFTER A HOLD
def hold_then_ramp(path, level, trip_at_time=None, rise=None, hold=0.1, top=3.3, steps=400):
    """VMEMS held at `level` until `hold`, then ramped to `top`; TRIP rises at a time or a level."""
    rows, high = [], False
    for index in range(steps + 1):
        moment = 2 * hold * index / steps
        vmems = level if moment <= hold else level + (top - level) * (moment - hold) / hold
        if trip_at_time is not None and moment >= trip_at_time:
            high = True
        if rise is not None and moment > hold and vmems >= rise:
            high = True
        rows.append(f"{moment:.6e} {vmems:.6f} {VDD if high else 0.0:.3f}")
    path.write_text("time v(vmems) v(trip)\n" + "\n".join(rows) + "\n")
    return path


def test_first_trip_on_the_ramp_equals_trip_point(tmp_path):
    record = read_record(hold_then_ramp(tmp_path / "r.txt", 2.0, rise=3.0456))
    assert first_trip(record, VDD, after=5e-4) == pytest.approx(trip_point(record, VDD, after=0.1), abs=1e-9)
    assert first_trip(record, VDD, after=5e-4) == pytest.approx(3.0456, abs=4e-3)


def test_first_trip_during_the_hold_is_the_held_level(tmp_path):
    record = read_record(hold_then_ramp(tmp_path / "r.txt", 2.85, trip_at_time=0.06))
    assert first_trip(record, VDD, after=5e-4) == pytest.approx(2.85, abs=1e-9)
    with pytest.raises(RecordError, match="already high"):
        trip_point(record, VDD, after=0.1)


def test_first_trip_high_after_refresh_fails(tmp_path):
    record = read_record(hold_then_ramp(tmp_path / "r.txt", 2.85, trip_at_time=0.0))
    with pytest.raises(RecordError, match="already high"):
        first_trip(record, VDD, after=5e-4)


def test_first_trip_never_rising_fails(tmp_path):
    record = read_record(hold_then_ramp(tmp_path / "r.txt", 2.0))
    with pytest.raises(RecordError, match="never rises"):
        first_trip(record, VDD, after=5e-4)
