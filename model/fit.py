from dataclasses import dataclass

from model import delay as delays
from model import droop, hysteresis, noise, offset
from model.blocks import EDGE, SAMPLE_START, comparator_block, divider_block, noise_block
from model.delay import Delay
from model.trim_step import Trim
from trim.production import RAMP_START, SEARCH_CODES, SLOPE

# THRESHOLD RAMP
# VDIV moves as the production ramp moves it at the nominal ratio, from 70 mV below VREF.
NOMINAL_RATIO = 3.75
RAMP_SLOPE = SLOPE / NOMINAL_RATIO
RAMP_BELOW, RAMP_ABOVE = 0.07, 0.10
RAMP_START_TIME = 2e-3

# DELAY STEPS
# Each run steps VDIV from 20 mV inside a threshold to the overdrive past it, first the rising one
# and then the falling one.
OVERDRIVES = (10e-3, 20e-3, 40e-3)
STEP_START = 20e-3
RISE_STEP, TURN, FALL_STEP, STEP_STOP = 6e-3, 10e-3, 14e-3, 18e-3
STEP_WINDOW = 4e-3
STEP_EDGE = 1e-6

# DIVIDER HOLDS
HOLD_HIGH = 2.9
HOLD_STEP_TIME, HOLD_STOP = 30e-3, 60e-3
VMEMS_EDGE = 10e-6

NOISE_BAND = (1.0, 1e3)


@dataclass
class Parameters:
    vref: float
    offset: float  # V at VDIV
    hysteresis: float  # V at VDIV
    rise_delay: Delay  # to TRIP
    fall_delay: Delay
    shifter_rise: float  # s, TRIP rising to HGATE falling
    shifter_fall: float
    trim: Trim
    input_noise: float  # V rms at VDIV, a .noise estimate

    @property
    def rising(self):
        return hysteresis.rising_threshold(self.vref, self.offset, self.hysteresis)

    @property
    def falling(self):
        return hysteresis.falling_threshold(self.vref, self.offset, self.hysteresis)


# BLOCK RUNS
def threshold_run(blocks, vdd, vref):
    low, top = vref - RAMP_BELOW, vref + RAMP_ABOVE
    peak = RAMP_START_TIME + (top - low) / RAMP_SLOPE
    stop = peak + (top - low) / RAMP_SLOPE
    points = [(0, 0), (SAMPLE_START, 0), (SAMPLE_START + EDGE, low), (RAMP_START_TIME, low), (peak, top), (stop, low)]
    record = blocks.transient("threshold", comparator_block(points), ["vdiv", "trip"], stop, 50e-6, 20e-6)
    return offset.ramp_thresholds(record, vdd, RAMP_START_TIME)


def step_runs(blocks, vdd, vmems, rising, falling):
    """Delays to TRIP and to the harvest gate at each overdrive, rising and falling."""
    found = {"trip_rise": [], "gate_fall": [], "trip_fall": [], "gate_rise": []}
    for overdrive in OVERDRIVES:
        points = [(0, 0), (SAMPLE_START, 0), (SAMPLE_START + EDGE, rising - STEP_START),
                  (RISE_STEP, rising - STEP_START), (RISE_STEP + STEP_EDGE, rising + overdrive),
                  (TURN, rising + overdrive), (TURN + STEP_EDGE, falling + STEP_START),
                  (FALL_STEP, falling + STEP_START), (FALL_STEP + STEP_EDGE, falling - overdrive),
                  (STEP_STOP, falling - overdrive)]
        name = f"step_{overdrive * 1e3:.0f}mv"
        record = blocks.transient(name, comparator_block(points), ["vdiv", "trip", "hgate"], STEP_STOP, 5e-6, 1e-6)
        found["trip_rise"].append(delays.step_delay(record, "v(trip)", vdd / 2, True, RISE_STEP, STEP_WINDOW))
        found["gate_fall"].append(delays.step_delay(record, "v(hgate)", vmems / 2, False, RISE_STEP, STEP_WINDOW))
        found["trip_fall"].append(delays.step_delay(record, "v(trip)", vdd / 2, False, FALL_STEP, STEP_WINDOW))
        found["gate_rise"].append(delays.step_delay(record, "v(hgate)", vmems / 2, True, FALL_STEP, STEP_WINDOW))
    return found


def hold_run(blocks, code):
    points = [(0, RAMP_START), (HOLD_STEP_TIME, RAMP_START), (HOLD_STEP_TIME + VMEMS_EDGE, HOLD_HIGH),
              (HOLD_STOP, HOLD_HIGH)]
    record = blocks.transient(f"hold_{code}", divider_block(code, points), ["vmems", "vdiv"], HOLD_STOP, 50e-6, 20e-6)
    return droop.fit_hold(record, SAMPLE_START, HOLD_STEP_TIME)


def noise_run(blocks):
    record = blocks.noise("noise", noise_block(), *NOISE_BAND)
    return noise.rms(record["frequency"], record["inoise_spectrum"])


# FIT
def fit_steps(ramp_rising, ramp_falling, found):
    """Delays and static thresholds from the ramp thresholds and the step delays."""
    rise_delay, rise_lag = delays.fit_delay(OVERDRIVES, found["trip_rise"], RAMP_SLOPE)
    fall_delay, fall_lag = delays.fit_delay(OVERDRIVES, found["trip_fall"], RAMP_SLOPE)
    shifter_rise = sum(g - t for g, t in zip(found["gate_fall"], found["trip_rise"])) / len(OVERDRIVES)
    shifter_fall = sum(g - t for g, t in zip(found["gate_rise"], found["trip_fall"])) / len(OVERDRIVES)
    return rise_delay, fall_delay, shifter_rise, shifter_fall, ramp_rising - rise_lag, ramp_falling + fall_lag


def fit_blocks(blocks, vdd, vref, vmems):
    ramp_rising, ramp_falling = threshold_run(blocks, vdd, vref)
    found = step_runs(blocks, vdd, vmems, ramp_rising, ramp_falling)
    rise_delay, fall_delay, shifter_rise, shifter_fall, rising, falling = fit_steps(ramp_rising, ramp_falling, found)
    trim = Trim({code: hold_run(blocks, code) for code in SEARCH_CODES})
    return Parameters(vref=vref,
                      offset=offset.offset(rising, falling, vref),
                      hysteresis=hysteresis.hysteresis(rising, falling),
                      rise_delay=rise_delay, fall_delay=fall_delay,
                      shifter_rise=shifter_rise, shifter_fall=shifter_fall,
                      trim=trim, input_noise=noise_run(blocks))
