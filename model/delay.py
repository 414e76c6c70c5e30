import math
from dataclasses import dataclass

import numpy as np

from model.records import RecordError, crossing


class DelayError(ValueError):
    pass


@dataclass
class Delay:
    """Decision delay of a first stage that integrates its overdrive: t = fixed + charge / overdrive."""
    fixed: float  # s
    charge: float  # V s

    def step(self, overdrive):
        if overdrive <= 0:
            raise DelayError(f"no decision at an overdrive of {overdrive * 1e3:.3f} mV")
        return self.fixed + self.charge / overdrive

    def ramp(self, slope):
        """Time from the static threshold to the decision on a ramp of `slope` (V/s), whose overdrive
        integrates to slope t^2 / 2."""
        if slope == 0:
            raise DelayError("no decision on a flat input")
        return self.fixed + math.sqrt(2 * self.charge / abs(slope))

    def lag(self, slope):
        """Input past the static threshold when the decision is made on a ramp."""
        return abs(slope) * self.ramp(slope)


def step_delay(record, column, level, rising, step_time, window):
    """Time from an input step to `column` passing `level` in the given direction."""
    moment = crossing(record["time"], record[column], level, rising, step_time, step_time + window)
    if moment is None:
        edge = "rise" if rising else "fall"
        raise RecordError(f"{column} does not {edge} through {level:.3f} V within {window * 1e3:g} ms of the step")
    return moment - step_time


def fit_delay(overdrives, delays, ramp_slope, iterations=100):
    """Delay fitted to steps whose overdrives are given from a threshold measured on a ramp.

    The ramp's own lag puts that threshold above the static one, so each step's true overdrive is
    larger by the lag, and the lag in turn follows from the fit. Returns the fit and the lag.
    """
    overdrives, delays = np.asarray(overdrives, float), np.asarray(delays, float)
    if len(overdrives) != len(delays) or len(overdrives) < 2:
        raise DelayError(f"{len(overdrives)} overdrives and {len(delays)} delays; two or more pairs are needed")
    if np.any(overdrives <= 0) or len(set(overdrives)) != len(overdrives):
        raise DelayError("the overdrives must be positive and distinct")

    lag = 0.0
    for _ in range(iterations):
        fixed, charge = np.polyfit(1 / (overdrives + lag), delays, 1)[::-1]
        if charge <= 0:
            raise DelayError(f"the delay does not fall with the overdrive ({charge * 1e9:.3f} mV us)")
        fit = Delay(float(fixed), float(charge))
        updated = fit.lag(ramp_slope)
        if abs(updated - lag) < 1e-9:
            return fit, updated
        lag = updated
    raise DelayError(f"the ramp lag did not settle in {iterations} iterations")
