import math

import numpy as np


class NoiseError(ValueError):
    pass


def rms(frequency, density):
    """RMS of a noise density (V/sqrt(Hz)) over its band, each segment taken as a power law of
    frequency, as ngspice integrates its .noise totals."""
    frequency, power = np.asarray(frequency, float), np.asarray(density, float) ** 2
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("the noise spectrum needs two or more positive, rising frequencies")
    if np.any(power <= 0):
        raise NoiseError("the noise spectrum holds a density of zero or less")

    total = 0.0
    for f1, f2, p1, p2 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        exponent = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return math.sqrt(total)
