from dataclasses import dataclass

from model.records import RecordError, slope, value_at

SETTLE = 0.5e-3  # after the sample and after the VMEMS step
LEAD = 50e-6  # before the VMEMS step


class DroopError(ValueError):
    pass


@dataclass
class Divider:
    """Divider at one trim code, sampled at `sampled_vmems` and then left to droop."""
    ratio: float  # VMEMS over VDIV for a change of VMEMS
    sampled_vmems: float  # V
    sampled_vdiv: float  # V, SETTLE after the sample
    low_vdiv: float  # V, where the first droop rate was fitted
    low_rate: float  # V/s
    high_vdiv: float  # V
    high_rate: float  # V/s

    @property
    def injection(self):
        """VDIV left by the release and the sample, beyond the division of VMEMS."""
        return self.sampled_vdiv - self.sampled_vmems / self.ratio

    def rate(self, vdiv):
        """Droop of VDIV (V/s) at a VDIV level, linear through the two fitted holds."""
        share = (vdiv - self.low_vdiv) / (self.high_vdiv - self.low_vdiv)
        return self.low_rate + share * (self.high_rate - self.low_rate)


def fit_hold(record, sample_time, step_time):
    """Divider from a hold at one VMEMS level, a step of VMEMS, and a hold at the second level."""
    time, vmems, vdiv = record["time"], record["v(vmems)"], record["v(vdiv)"]
    stop = time[-1]
    if step_time + 2 * SETTLE >= stop:
        raise RecordError(f"the record ends at {stop:g} s, too soon after the step at {step_time:g} s")

    low_rate = slope(time, vdiv, sample_time + SETTLE, step_time - LEAD)
    high_rate = slope(time, vdiv, step_time + SETTLE, stop)

    before, after = step_time - LEAD, step_time + SETTLE
    vmems_step = value_at(time, vmems, after) - value_at(time, vmems, before)
    if abs(vmems_step) < 10e-3:
        raise DroopError(f"VMEMS moved by {vmems_step * 1e3:.2f} mV at the step; the record holds no step")
    # The droop on either side of the step is taken out of the VDIV step.
    droop = low_rate * LEAD + high_rate * SETTLE
    vdiv_step = value_at(time, vdiv, after) - value_at(time, vdiv, before) - droop
    if vdiv_step / vmems_step <= 0:
        raise DroopError("VDIV does not follow VMEMS at the step")
    ratio = vmems_step / vdiv_step

    sampled = sample_time + SETTLE
    return Divider(ratio=ratio,
                   sampled_vmems=value_at(time, vmems, sampled),
                   sampled_vdiv=value_at(time, vdiv, sampled),
                   low_vdiv=float(vdiv[(time >= sampled) & (time <= step_time - LEAD)].mean()),
                   low_rate=low_rate,
                   high_vdiv=float(vdiv[time >= after].mean()),
                   high_rate=high_rate)
