import numpy as np

from model.droop import SETTLE
from model.records import crossing

TIME_STEP = 10e-6


class TripError(ValueError):
    pass


def divided(times, levels, divider, sample_time, stop):
    """VDIV after a sample: the divided change of VMEMS plus the droop, integrated step by step."""
    time = np.arange(sample_time + SETTLE, stop, TIME_STEP)
    if len(time) < 2:
        raise TripError(f"the VMEMS record ends at {stop:g} s, before the sample has settled")
    vmems = np.interp(time, times, levels)
    vdiv = np.empty_like(time)
    vdiv[0] = vmems[0] / divider.ratio + divider.injection
    for index in range(1, len(time)):
        droop = divider.rate(vdiv[index - 1]) * (time[index] - time[index - 1])
        vdiv[index] = vdiv[index - 1] + (vmems[index] - vmems[index - 1]) / divider.ratio + droop
    return time, vmems, vdiv


def trip_point(times, levels, divider, threshold, delay, sample_time):
    """VMEMS at the decision on a rising VMEMS record, sampled by a refresh at `sample_time`.

    The decision comes one ramp delay after VDIV crosses the static rising threshold.
    """
    time, vmems, vdiv = divided(times, levels, divider, sample_time, times[-1])
    if vdiv[0] >= threshold:
        raise TripError(f"VDIV ({vdiv[0]:.4f} V) is above the rising threshold ({threshold:.4f} V) at the sample")
    moment = crossing(time, vdiv, threshold, True)
    if moment is None:
        raise TripError(f"VDIV never reaches the rising threshold ({threshold:.4f} V); it ends at {vdiv[-1]:.4f} V")

    index = min(int(np.searchsorted(time, moment)), len(time) - 1)
    slope = (vdiv[index] - vdiv[index - 1]) / (time[index] - time[index - 1])
    decision = moment + delay.ramp(slope)
    if decision > times[-1]:
        raise TripError(f"the decision at {decision:g} s falls after the record ends")
    return float(np.interp(decision, times, levels))
