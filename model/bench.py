import os
import sys
from pathlib import Path

from model.blocks import BlockRunError, Blocks
from model.delay import DelayError
from model.droop import DroopError
from model.fit import fit_blocks
from model.harvest import BENCH_PERIODS, Controller, Harvester, ModelFailure, figures, run_record
from model.hysteresis import HysteresisError
from model.noise import NoiseError
from model.records import RecordError
from model.trim_step import TrimError, residue
from model.trip import TripError, trip_point
from trim.code import CodeError
from trim.production import RAMP_START, RAMP_TOP, SLOPE, TARGET, Bench, TrimFailure, typical_header
from trim import record as trim_record

# The trim ramp's CLK pattern enters IDLE, and closes the series switch, at 202.5 us.
MACRO_SAMPLE = 202.5e-6
HOLD = 1e-3


def production_ramp():
    """VMEMS of the trim ramp: held at the refresh level, then 5 V/s from RAMP_START to RAMP_TOP."""
    start = 2 * HOLD
    return [0.0, HOLD, start, start + (RAMP_TOP - RAMP_START) / SLOPE], [RAMP_START] * 3 + [RAMP_TOP]


def model_trip(parameters, code):
    times, levels = production_ramp()
    return trip_point(times, levels, parameters.trim.at(code), parameters.rising, parameters.rise_delay, MACRO_SAMPLE)


def report(parameters, code, model, transistors):
    divider = parameters.trim.at(code)
    ratio = divider.ratio
    rows = [
        ("code", code),
        ("divider_ratio", ratio),
        ("trim_step_mv", 1e3 * parameters.trim.step(parameters.rising)),
        ("trip_error_mv", 1e3 * residue(model, TARGET)),
        ("offset_mv", 1e3 * parameters.offset),
        ("offset_vmems_mv", 1e3 * parameters.offset * ratio),
        ("rising_threshold_mv", 1e3 * parameters.rising),
        ("falling_threshold_mv", 1e3 * parameters.falling),
        ("hysteresis_mv", 1e3 * parameters.hysteresis),
        ("rise_delay_fixed_us", 1e6 * parameters.rise_delay.fixed),
        ("rise_delay_charge_mv_us", 1e9 * parameters.rise_delay.charge),
        ("fall_delay_fixed_us", 1e6 * parameters.fall_delay.fixed),
        ("fall_delay_charge_mv_us", 1e9 * parameters.fall_delay.charge),
        ("delay_rise_10mv_us", 1e6 * (parameters.rise_delay.step(10e-3) + parameters.shifter_rise)),
        ("delay_fall_10mv_us", 1e6 * (parameters.fall_delay.step(10e-3) + parameters.shifter_fall)),
        ("shifter_rise_us", 1e6 * parameters.shifter_rise),
        ("shifter_fall_us", 1e6 * parameters.shifter_fall),
        ("injection_mv", 1e3 * divider.injection),
        ("droop_low_mv_per_s", 1e3 * divider.low_rate),
        ("droop_high_mv_per_s", 1e3 * divider.high_rate),
        ("input_noise_estimate_uv", 1e6 * parameters.input_noise),
        ("trip_noise_estimate_mv", 1e3 * parameters.input_noise * ratio),
        ("model_trip_v", model),
        ("transistor_trip_v", transistors),
        ("trip_diff_mv", 1e3 * (model - transistors)),
    ]
    print("noise: a .noise estimate at the pair's balance, 1 Hz to 1 kHz, at VDIV and referred to VMEMS")
    for name, value in rows:
        print(f"{name} = {value:.6g}")


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m model.bench", file=sys.stderr)
        return 2
    directory = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    vmems = float(os.environ["SIGNOFF_VMEMS"])
    try:
        code, _, _ = Bench(directory / "typical", typical_header(header), netlist).search(1.2)
        parameters = fit_blocks(Blocks(directory / "blocks", header, netlist), vdd, vref, vmems)
        model = model_trip(parameters, code)
        record = Bench(directory / "macro", header, netlist).ramp("transistor", code, RAMP_START, HOLD, RAMP_TOP)
        transistors = trim_record.trip_point(record, vdd, after=HOLD)
    except (BlockRunError, TrimFailure, RecordError, trim_record.RecordError, CodeError, DelayError, DroopError,
            HysteresisError, NoiseError, TrimError, TripError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    report(parameters, code, model, transistors)

    harvester = Harvester(controller=Controller.from_fit(parameters, code))
    try:
        record = run_record(harvester, BENCH_PERIODS / harvester.drive.frequency)
    except ModelFailure as error:
        print(f"harvest record failed: {error}", file=sys.stderr)
        return 1
    print("harvest: the harvest bench's 20 periods at 56 Hz, thresholds and delay from the fitted blocks")
    for name, value in figures(record).items():
        print(f"harvest_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
