import math

import numpy as np
import pytest

from model import bench, blocks
from model.blocks import OPTIONS, RETRY_OPTIONS, BlockRunError, Blocks
from model.delay import Delay, DelayError, fit_delay, step_delay
from model.droop import SETTLE, DroopError, fit_hold
from model.fit import RAMP_SLOPE, fit_steps
from model.hysteresis import HysteresisError, hysteresis
from model.noise import NoiseError, rms
from model.offset import offset, ramp_thresholds
from model.records import RecordError, read_table
from model.trim_step import Trim, TrimError
from model.trip import TripError, trip_point

CASES = "tests/cases"
VDD = 1.2
VREF = 0.8


def write(path, names, columns):
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


# BLOCK RECORDS
@pytest.mark.parametrize("name, message", [
    ("model_garbled.txt", "not a number"),
    ("model_no_trip_column.txt", "no column v\\(trip\\)"),
    ("model_time_repeats.txt", "does not increase"),
    ("model_short_row.txt", "fields where the header has"),
])
def test_garbled_block_record_fails(name, message):
    with pytest.raises(RecordError, match=message):
        read_table(f"{CASES}/{name}", ["time", "v(vdiv)", "v(trip)"])


def test_missing_block_record_fails():
    with pytest.raises(RecordError, match="cannot read"):
        read_table(f"{CASES}/no_such_record.txt", ["time", "v(vdiv)"])


def test_empty_block_record_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(RecordError, match="empty"):
        read_table(tmp_path / "empty.txt", ["time"])


def test_non_finite_field_fails(tmp_path):
    path = write(tmp_path / "r.txt", ["time", "v(vdiv)"], [[0, 1, 2], [0.7, float("nan"), 0.8]])
    with pytest.raises(RecordError, match="not finite"):
        read_table(path, ["time", "v(vdiv)"])


# THRESHOLDS AND HYSTERESIS
def triangle(path, rise, fall, low=0.73, top=0.90, slope=1.333, start=2e-3, step=20e-6):
    """VDIV held at `low`, then up to `top` and back at `slope` V/s, TRIP high from `rise` down to `fall`."""
    peak = start + (top - low) / slope
    end = peak + (top - low) / slope
    time = np.arange(0, end, step)
    vdiv = np.interp(time, [0, start, peak, end], [low, low, top, low])
    trip, high = [], False
    for moment, level in zip(time, vdiv):
        if moment < peak and level >= rise:
            high = True
        if moment > peak and level <= fall:
            high = False
        trip.append(VDD if high else 0.0)
    return read_table(write(path, ["time", "v(vdiv)", "v(trip)"], [time, vdiv, trip]), ["time", "v(vdiv)", "v(trip)"])


def test_thresholds_of_a_known_ramp(tmp_path):
    rising, falling = ramp_thresholds(triangle(tmp_path / "r.txt", rise=0.8123, fall=0.7856), VDD, 2e-3)
    assert rising == pytest.approx(0.8123, abs=1e-4)
    assert falling == pytest.approx(0.7856, abs=1e-4)
    assert hysteresis(rising, falling) == pytest.approx(26.7e-3, abs=0.2e-3)
    assert offset(rising, falling, VREF) == pytest.approx(-1.05e-3, abs=0.1e-3)


def test_swapped_thresholds_fail():
    with pytest.raises(HysteresisError, match="above the rising one"):
        hysteresis(0.7856, 0.8123)


def test_trip_high_at_the_ramp_start_fails(tmp_path):
    with pytest.raises(RecordError, match="already high"):
        ramp_thresholds(triangle(tmp_path / "r.txt", rise=0.70, fall=0.65), VDD, 2e-3)


def test_ramp_that_never_trips_fails(tmp_path):
    with pytest.raises(RecordError, match="never rises"):
        ramp_thresholds(triangle(tmp_path / "r.txt", rise=0.95, fall=0.78), VDD, 2e-3)


# DELAY AGAINST OVERDRIVE
SLOPE = RAMP_SLOPE


def test_delay_fit_recovers_a_known_stage():
    stage = Delay(fixed=30e-6, charge=1.3e-6)
    lag = stage.lag(SLOPE)
    overdrives = [10e-3, 20e-3, 40e-3]
    delays = [stage.step(overdrive + lag) for overdrive in overdrives]
    fit, fitted_lag = fit_delay(overdrives, delays, SLOPE)
    assert fit.fixed == pytest.approx(30e-6, rel=1e-3)
    assert fit.charge == pytest.approx(1.3e-6, rel=1e-3)
    assert fitted_lag == pytest.approx(lag, rel=1e-3)
    assert lag == pytest.approx(SLOPE * 30e-6 + math.sqrt(2 * 1.3e-6 * SLOPE), rel=1e-9)


def test_delay_fit_takes_overdrives_in_either_order():
    stage = Delay(fixed=25e-6, charge=0.9e-6)
    lag = stage.lag(SLOPE)
    ascending = [5e-3, 15e-3, 45e-3]
    descending = ascending[::-1]
    first, _ = fit_delay(ascending, [stage.step(od + lag) for od in ascending], SLOPE)
    second, _ = fit_delay(descending, [stage.step(od + lag) for od in descending], SLOPE)
    assert first.charge == pytest.approx(second.charge, rel=1e-9)
    assert first.fixed == pytest.approx(second.fixed, rel=1e-6)


def test_delay_rising_with_overdrive_fails():
    with pytest.raises(DelayError, match="does not fall"):
        fit_delay([10e-3, 20e-3, 40e-3], [60e-6, 90e-6, 140e-6], SLOPE)


def test_delay_fit_needs_two_steps():
    with pytest.raises(DelayError, match="two or more"):
        fit_delay([10e-3], [140e-6], SLOPE)


def step_record(path, rise_at, fall_at, step=1e-6):
    time = np.arange(0, 20e-3, step)
    trip = np.where((time >= rise_at) & (time < fall_at), VDD, 0.0)
    return read_table(write(path, ["time", "v(trip)"], [time, trip]), ["time", "v(trip)"])


def test_step_delay_of_a_known_edge(tmp_path):
    record = step_record(tmp_path / "s.txt", rise_at=6e-3 + 140e-6, fall_at=14e-3 + 72e-6)
    assert step_delay(record, "v(trip)", VDD / 2, True, 6e-3, 4e-3) == pytest.approx(140e-6, abs=1.5e-6)
    assert step_delay(record, "v(trip)", VDD / 2, False, 14e-3, 4e-3) == pytest.approx(72e-6, abs=1.5e-6)


def test_step_delay_of_the_wrong_edge_fails(tmp_path):
    record = step_record(tmp_path / "s.txt", rise_at=6e-3 + 140e-6, fall_at=14e-3 + 72e-6)
    with pytest.raises(RecordError, match="does not fall"):
        step_delay(record, "v(trip)", VDD / 2, False, 6e-3, 4e-3)


def test_static_thresholds_lie_inside_the_ramp_thresholds():
    rise, fall = Delay(30e-6, 1.3e-6), Delay(32e-6, 1.4e-6)
    overdrives = [10e-3, 20e-3, 40e-3]
    found = {"trip_rise": [rise.step(od + rise.lag(SLOPE)) for od in overdrives],
             "trip_fall": [fall.step(od + fall.lag(SLOPE)) for od in overdrives],
             "gate_fall": [rise.step(od + rise.lag(SLOPE)) + 1e-6 for od in overdrives],
             "gate_rise": [fall.step(od + fall.lag(SLOPE)) + 4e-6 for od in overdrives]}
    *_, shifter_rise, shifter_fall, rising, falling = fit_steps(0.8130, 0.7850, found)
    assert rising == pytest.approx(0.8130 - rise.lag(SLOPE), abs=1e-7)
    assert falling == pytest.approx(0.7850 + fall.lag(SLOPE), abs=1e-7)
    assert (shifter_rise, shifter_fall) == (pytest.approx(1e-6), pytest.approx(4e-6))


# DIVIDER DROOP AND INJECTION
def hold_record(path, ratio, injection, low_rate, high_rate, sample=61e-6, step_time=30e-3, stop=60e-3):
    time = np.arange(0, stop + 1e-9, 20e-6)
    vmems = np.where(time < step_time, 2.75, 2.90)
    vdiv = np.where(time < sample, 0.0, vmems / ratio + injection)
    vdiv = vdiv + np.where(time < sample, 0.0, low_rate * (np.minimum(time, step_time) - sample))
    vdiv = vdiv + np.where(time < step_time, 0.0, high_rate * (time - step_time))
    names = ["time", "v(vmems)", "v(vdiv)"]
    return read_table(write(path, names, [time, vmems, vdiv]), names)


def test_hold_fit_recovers_a_known_divider(tmp_path):
    record = hold_record(tmp_path / "h.txt", ratio=3.72, injection=-0.6e-3, low_rate=-90e-3, high_rate=-40e-3)
    divider = fit_hold(record, 61e-6, 30e-3)
    assert divider.ratio == pytest.approx(3.72, rel=2e-4)
    # The injection is taken SETTLE after the sample, so it holds the droop until then.
    assert divider.injection == pytest.approx(-0.6e-3 - 90e-3 * SETTLE, abs=1e-6)
    assert divider.low_rate == pytest.approx(-90e-3, rel=1e-3)
    assert divider.high_rate == pytest.approx(-40e-3, rel=1e-3)
    assert divider.rate(divider.low_vdiv) == pytest.approx(-90e-3, rel=1e-3)
    assert divider.rate(divider.high_vdiv) == pytest.approx(-40e-3, rel=1e-3)


def test_rising_droop_keeps_its_sign(tmp_path):
    divider = fit_hold(hold_record(tmp_path / "h.txt", 3.72, 0.4e-3, 3e-3, 4e-3), 61e-6, 30e-3)
    assert divider.low_rate == pytest.approx(3e-3, rel=1e-2)
    assert divider.injection == pytest.approx(0.4e-3 + 3e-3 * SETTLE, abs=1e-6)


def test_hold_without_a_step_fails(tmp_path):
    record = hold_record(tmp_path / "h.txt", 3.72, 0.0, 0.0, 0.0, step_time=70e-3, stop=60e-3)
    with pytest.raises(DroopError, match="holds no step"):
        fit_hold(record, 61e-6, 30e-3)


def test_hold_that_ends_at_the_step_fails(tmp_path):
    record = hold_record(tmp_path / "h.txt", 3.72, 0.0, 0.0, 0.0, stop=30.2e-3)
    with pytest.raises(RecordError, match="too soon after the step"):
        fit_hold(record, 61e-6, 30e-3)


# TRIM STEP
def dividers(tmp_path, first, second):
    made = {}
    for code, ratio in (first, second):
        made[code] = fit_hold(hold_record(tmp_path / f"h{code}.txt", ratio, -0.5e-3, 1e-3, 2e-3), 61e-6, 30e-3)
    return made


@pytest.mark.parametrize("order", [((8, 3.716), (12, 3.839)), ((12, 3.839), (8, 3.716))])
def test_trim_between_two_codes_in_either_order(tmp_path, order):
    trim = Trim(dividers(tmp_path, *order))
    assert trim.at(9).ratio == pytest.approx(3.716 + 0.123 / 4, rel=1e-4)
    assert trim.step(0.81) == pytest.approx(0.81 * 0.123 / 4, rel=1e-3)


def test_ratio_falling_with_the_code_fails(tmp_path):
    with pytest.raises(TrimError, match="falls with the code"):
        Trim(dividers(tmp_path, (8, 3.839), (12, 3.716)))


def test_trim_code_out_of_range_fails(tmp_path):
    trim = Trim(dividers(tmp_path, (8, 3.716), (12, 3.839)))
    with pytest.raises(TrimError, match="outside"):
        trim.at(16)


# TRIP ON THE PRODUCTION RAMP
def ramp_divider(tmp_path, rate):
    return fit_hold(hold_record(tmp_path / "h.txt", 3.7, 0.0, rate, rate), 61e-6, 30e-3)


def test_trip_of_a_known_divider(tmp_path):
    times, levels = bench.production_ramp()
    fast = Delay(fixed=0.0, charge=1e-15)
    vmems = trip_point(times, levels, ramp_divider(tmp_path, 0.0), 0.81, fast, 202.5e-6)
    assert vmems == pytest.approx(0.81 * 3.7, abs=0.2e-3)


def test_falling_droop_raises_the_trip(tmp_path):
    times, levels = bench.production_ramp()
    fast = Delay(fixed=0.0, charge=1e-15)
    held = trip_point(times, levels, ramp_divider(tmp_path, 0.0), 0.81, fast, 202.5e-6)
    drooping = trip_point(times, levels, ramp_divider(tmp_path, -90e-3), 0.81, fast, 202.5e-6)
    # The droop runs from the sample, at 202.5 us, to the crossing on the ramp, which starts at 2 ms.
    rate = -90e-3
    ramp_time = (0.81 - 2.75 / 3.7 - rate * (2e-3 - 202.5e-6)) / (5 / 3.7 + rate)
    assert drooping - held == pytest.approx(2.75 + 5 * ramp_time - 0.81 * 3.7, rel=2e-3)
    assert drooping - held == pytest.approx(18.27e-3, abs=0.1e-3)


def test_delay_moves_the_trip_along_the_ramp(tmp_path):
    times, levels = bench.production_ramp()
    divider = ramp_divider(tmp_path, 0.0)
    fast = trip_point(times, levels, divider, 0.81, Delay(0.0, 1e-15), 202.5e-6)
    slow = trip_point(times, levels, divider, 0.81, Delay(200e-6, 1e-15), 202.5e-6)
    assert slow - fast == pytest.approx(5.0 * 200e-6, rel=0.02)


def test_threshold_beyond_the_ramp_fails(tmp_path):
    times, levels = bench.production_ramp()
    with pytest.raises(TripError, match="never reaches"):
        trip_point(times, levels, ramp_divider(tmp_path, 0.0), 0.95, Delay(0.0, 1e-15), 202.5e-6)


def test_threshold_below_the_sample_fails(tmp_path):
    times, levels = bench.production_ramp()
    with pytest.raises(TripError, match="above the rising threshold"):
        trip_point(times, levels, ramp_divider(tmp_path, 0.0), 0.70, Delay(0.0, 1e-15), 202.5e-6)


# NOISE
def test_white_noise_rms():
    frequency = np.logspace(0, 3, 61)
    assert rms(frequency, np.full(61, 10e-6)) == pytest.approx(10e-6 * math.sqrt(999), rel=1e-9)


def test_flicker_noise_rms():
    frequency = np.logspace(0, 3, 61)
    density = 100e-6 / np.sqrt(frequency)
    assert rms(frequency, density) == pytest.approx(100e-6 * math.sqrt(math.log(1000)), rel=1e-9)


def test_zero_noise_density_fails():
    with pytest.raises(NoiseError, match="zero or less"):
        rms([1, 10, 100], [1e-6, 0.0, 1e-6])


# BLOCK RUNS
@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice stand-in whose behaviour each test writes; it sees the deck as ngspice would."""
    kit = tmp_path / "kit/ihp-sg13g2/libs.tech/ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* spiceinit\n")
    binary = tmp_path / "bin"
    binary.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setenv("PATH", f"{binary}:/usr/bin:/bin")

    def install(script):
        path = binary / "ngspice"
        path.write_text("#!/bin/sh\n" + script)
        path.chmod(0o755)
    return install


def record_path_of(script_body):
    """Shell lines that find the record named in the deck's wrdata line."""
    return 'deck="$2"\nrecord=$(sed -n "s/^wrdata \\([^ ]*\\) .*/\\1/p" "$deck")\n' + script_body


def test_run_without_a_record_fails(tmp_path, fake_ngspice):
    fake_ngspice("exit 0\n")
    runs = Blocks(tmp_path / "runs", "* header\n", tmp_path / "cells.spice")
    with pytest.raises(BlockRunError, match="ngspice failed"):
        runs.transient("threshold", "* circuit\n", ["vdiv", "trip"], 1e-3, 1e-6, 1e-6)


def test_run_with_a_garbled_record_fails(tmp_path, fake_ngspice):
    fake_ngspice(record_path_of('printf "time v(vdiv) v(trip)\\n0 0.7 x\\n1 0.7 0\\n2 0.7 0\\n" > "$record"\n'))
    runs = Blocks(tmp_path / "runs", "* header\n", tmp_path / "cells.spice")
    with pytest.raises(RecordError, match="not a number"):
        runs.transient("threshold", "* circuit\n", ["vdiv", "trip"], 1e-3, 1e-6, 1e-6)


def test_run_that_fails_after_writing_fails(tmp_path, fake_ngspice):
    fake_ngspice(record_path_of('printf "time v(vdiv)\\n0 0\\n1 0\\n2 0\\n" > "$record"\necho "error"\nexit 1\n'))
    runs = Blocks(tmp_path / "runs", "* header\n", tmp_path / "cells.spice")
    with pytest.raises(BlockRunError, match="exit 1"):
        runs.transient("threshold", "* circuit\n", ["vdiv"], 1e-3, 1e-6, 1e-6)


def test_timestep_failure_runs_once_more_with_tighter_options(tmp_path, fake_ngspice):
    fake_ngspice(record_path_of(
        'if grep -q "reltol=1e-5" "$deck"; then echo "Timestep too small"; exit 1; fi\n'
        'printf "time v(vdiv)\\n0 0\\n1 0.5\\n2 0.7\\n" > "$record"\n'))
    runs = Blocks(tmp_path / "runs", "* header\n", tmp_path / "cells.spice")
    record = runs.transient("threshold", "* circuit\n", ["vdiv"], 1e-3, 1e-6, 1e-6)
    assert list(record["v(vdiv)"]) == [0.0, 0.5, 0.7]
    assert f".options {RETRY_OPTIONS}" in (tmp_path / "runs/threshold.sp").read_text()
    assert OPTIONS != RETRY_OPTIONS


def test_second_timestep_failure_fails(tmp_path, fake_ngspice):
    fake_ngspice('echo "Timestep too small"\nexit 1\n')
    runs = Blocks(tmp_path / "runs", "* header\n", tmp_path / "cells.spice")
    with pytest.raises(blocks.TimestepError):
        runs.transient("threshold", "* circuit\n", ["vdiv"], 1e-3, 1e-6, 1e-6)


def test_bench_prints_no_figure_when_a_block_run_fails(tmp_path, monkeypatch, capsys):
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "header.spice",
                        "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_VDD": "1.2",
                        "SIGNOFF_VREF": "0.8", "SIGNOFF_VMEMS": "3.0"}.items():
        monkeypatch.setenv(name, str(value))
    (tmp_path / "header.spice").write_text("* header\n")

    class Search:
        def __init__(self, *arguments):
            pass

        def search(self, vdd):
            return 7, {}, 0.025

    def failing(*arguments):
        raise BlockRunError("ngspice failed on threshold.sp")

    monkeypatch.setattr(bench, "Bench", Search)
    monkeypatch.setattr(bench, "typical_header", lambda text: text)
    monkeypatch.setattr(bench, "fit_blocks", failing)
    assert bench.main(["model.bench"]) == 1
    assert "trip_diff_mv" not in capsys.readouterr().out
