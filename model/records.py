import numpy as np


class RecordError(ValueError):
    pass


def read_table(path, names, least=3, scale=True):
    """Columns of a whitespace table with a header line (an ngspice wrdata table with wr_singlescale and
    wr_vecnames, the scale first, unless `scale` is false), as arrays by name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None
    if not lines:
        raise RecordError(f"{path}: empty")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)} in the header {' '.join(lines[0])}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise RecordError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}:{number}: a field is not a number") from None
    if len(rows) < least:
        raise RecordError(f"{path}: only {len(rows)} rows of data")

    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise RecordError(f"{path}: a field is not finite")
    if scale and np.any(np.diff(values[:, 0]) <= 0):
        raise RecordError(f"{path}: the scale ({lines[0][0]}) does not increase")
    return {name: values[:, header.index(name.lower())] for name in names}


def crossing(time, signal, level, rising, start=0.0, stop=np.inf):
    """First time after `start` at which `signal` passes `level` in the given direction, or None."""
    inside = np.flatnonzero((time >= start) & (time <= stop))
    for index in inside[1:]:
        before, after = signal[index - 1], signal[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            return time[index - 1] + share * (time[index] - time[index - 1])
    return None


def value_at(time, signal, moment):
    if not time[0] <= moment <= time[-1]:
        raise RecordError(f"the record spans {time[0]:g} to {time[-1]:g} s, not {moment:g} s")
    return float(np.interp(moment, time, signal))


def slope(time, signal, start, stop):
    """Least-squares slope of `signal` over a window, in its unit per second."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise RecordError(f"fewer than three samples between {start:g} and {stop:g} s")
    return float(np.polyfit(time[inside], signal[inside], 1)[0])
