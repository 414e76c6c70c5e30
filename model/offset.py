from model.records import RecordError, crossing, value_at


def ramp_thresholds(record, vdd, ramp_start):
    """VDIV where TRIP first rises through half of vdd after the ramp starts, and where it next falls."""
    time, vdiv, trip = record["time"], record["v(vdiv)"], record["v(trip)"]
    if value_at(time, trip, ramp_start) >= vdd / 2:
        raise RecordError(f"TRIP is already high at the ramp start ({ramp_start:g} s)")

    rise = crossing(time, trip, vdd / 2, True, ramp_start)
    if rise is None:
        raise RecordError(f"TRIP never rises; VDIV reached {vdiv[time >= ramp_start].max():.4f} V")
    fall = crossing(time, trip, vdd / 2, False, rise)
    if fall is None:
        raise RecordError("TRIP never falls after rising")

    rising, falling = value_at(time, vdiv, rise), value_at(time, vdiv, fall)
    if not value_at(time, vdiv, rise - 1e-3) < rising:
        raise RecordError("VDIV is not rising where TRIP rises")
    if not value_at(time, vdiv, fall - 1e-3) > falling:
        raise RecordError("VDIV is not falling where TRIP falls")
    return rising, falling


def offset(rising, falling, vref):
    """Offset of the comparator's centre from VREF, from its static thresholds."""
    return (rising + falling) / 2 - vref
