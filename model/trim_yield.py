import argparse
import sys
from statistics import NormalDist

CODES = range(16)
NOMINAL = 8
STEP = 25.0  # mV at VMEMS a code
LIMIT = 40.0  # mV, the trip_mismatch row's bound


class YieldError(ValueError):
    pass


def trimmable(step=STEP, limit=LIMIT, codes=CODES, nominal=NOMINAL):
    """Offsets at the nominal code (mV at VMEMS) that some code trims to within the limit, as merged intervals.

    Code c moves the trip point by (c - nominal) steps, so it corrects an offset of -(c - nominal) steps.
    """
    if step <= 0 or limit <= 0:
        raise YieldError(f"step ({step} mV) and limit ({limit} mV) must be positive")
    intervals = sorted((-(code - nominal) * step - limit, -(code - nominal) * step + limit) for code in codes)
    merged = [list(intervals[0])]
    for low, high in intervals[1:]:
        if low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return [tuple(interval) for interval in merged]


def trim_yield(mean, sigma, step=STEP, limit=LIMIT, codes=CODES, nominal=NOMINAL):
    """Share of dies with a normal offset spread (mV at VMEMS, before trim) that trim to within the limit."""
    if sigma <= 0:
        raise YieldError(f"sigma must be positive, not {sigma} mV")
    spread = NormalDist(mean, sigma)
    return sum(spread.cdf(high) - spread.cdf(low) for low, high in trimmable(step, limit, codes, nominal))


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.trim_yield",
                                     description="Trim yield from the offset spread before trim, in mV at VMEMS.")
    parser.add_argument("--mean", type=float, required=True, help="mean offset at code 8 (mV)")
    parser.add_argument("--sigma", type=float, required=True, help="offset sigma (mV)")
    parser.add_argument("--step", type=float, default=STEP, help=f"trim step (mV, default {STEP})")
    parser.add_argument("--limit", type=float, default=LIMIT, help=f"trip error bound (mV, default {LIMIT})")
    arguments = parser.parse_args(argv)
    try:
        share = trim_yield(arguments.mean, arguments.sigma, arguments.step, arguments.limit)
        ranges = trimmable(arguments.step, arguments.limit)
    except YieldError as error:
        print(f"trim yield failed: {error}", file=sys.stderr)
        return 1
    for low, high in ranges:
        print(f"offsets from {low:.4g} to {high:.4g} mV trim to within {arguments.limit:g} mV")
    print(f"trim_yield = {share:.6f}")
    print(f"trim_loss_ppm = {1e6 * (1 - share):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
