#!/usr/bin/env python3
import math
import sys
from collections import defaultdict
from dataclasses import dataclass

import klayout.db as db

from gds_file import LayoutError, input_paths, flat_region, read_top, to_dbu


@dataclass(frozen=True)
class Rule:
    name: str
    layers: tuple
    width: float  # a line is wide above this, um
    run: float    # parallel run above this, um
    space: float  # required space, um


# KIT RULES
METAL1 = ((8, 0),)
METAL2_TO_5 = ((10, 0), (30, 0), (50, 0), (67, 0))
TOPMETAL2 = ((134, 0),)

RULES = (
    Rule("m1", METAL1, 0.3, 1.0, 0.22),
    Rule("mn", METAL2_TO_5, 0.39, 1.0, 0.24),
    Rule("mn10", METAL2_TO_5, 10.0, 10.0, 0.6),
    Rule("tm2", TOPMETAL2, 5.0, 50.0, 5.0),
)


@dataclass
class Result:
    wide_lines: int = 0
    violations: int = 0
    margin: float = None  # um, None while no wide line has a neighbour over a long enough run

    def add(self, other):
        self.wide_lines += other.wide_lines
        self.violations += other.violations
        if other.margin is not None and (self.margin is None or other.margin < self.margin):
            self.margin = other.margin


def line_of(edge):
    """Reduced direction and offset of the line through `edge`, the same for every edge on it."""
    dx, dy = edge.dx(), edge.dy()
    step = math.gcd(dx, dy)
    dx, dy = dx // step, dy // step
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return dx, dy, dx * edge.p1.y - dy * edge.p1.x


def span_on(edge, line):
    dx, dy, _ = line
    return sorted((dx * edge.p1.x + dy * edge.p1.y, dx * edge.p2.x + dy * edge.p2.y))


class WideBorder:
    def __init__(self, wide):
        self.spans = defaultdict(list)
        for edge in wide.edges().each():
            line = line_of(edge)
            self.spans[line].append(span_on(edge, line))

    def run(self, edge):
        """Longest stretch of `edge` that borders a wide line, in database units."""
        line = line_of(edge)
        start, end = span_on(edge, line)
        overlap = max((min(end, high) - max(start, low) for low, high in self.spans.get(line, ())), default=0)
        return max(overlap, 0) / math.hypot(line[0], line[1])


def facing_pairs(metal, wide, border, reach, run):
    """Facing edge pairs closer than `reach` where a wide line runs along the gap for more than `run`."""
    # A single-layer space check is used because a separation check of the metal against its own
    # wide part treats the coincident edges as shielding and misses the gap between two wide lines.
    nearby = metal.interacting(wide.sized(reach))
    pairs = nearby.space_check(reach, False, db.Region.Projection, None, None, None, True)
    return [pair for pair in pairs.each() if max(border.run(pair.first), border.run(pair.second)) > run]


def check_layer(metal, layout, rule):
    half_width = to_dbu(layout, rule.width / 2, f"{rule.name} half width")
    run = to_dbu(layout, rule.run, f"{rule.name} run")
    space = to_dbu(layout, rule.space, f"{rule.name} space")

    # WIDE LINES
    wide = metal.sized(-half_width).sized(half_width) & metal
    if wide.is_empty():
        return Result()

    # GAPS
    # The search starts at twice the space and doubles until a neighbour turns up, so that the
    # margin is exact without pairing every edge of a large layer.
    box = metal.bbox()
    extent = max(box.width(), box.height())
    border = WideBorder(wide)
    reach = 2 * space
    pairs = facing_pairs(metal, wide, border, reach, run)
    while not pairs and reach <= extent:
        reach *= 2
        pairs = facing_pairs(metal, wide, border, reach, run)

    markers = db.Region()
    for pair in pairs:
        if pair.distance() < space:
            markers.insert(pair.polygon(0))
    closest = min((pair.distance() for pair in pairs), default=None)
    margin = None if closest is None else (closest - space) * layout.dbu
    return Result(wide.count(), markers.merged().count(), margin)


def measure(path):
    layout, top = read_top(path)
    results = {}
    for rule in RULES:
        results[rule.name] = Result()
        for layer in rule.layers:
            metal = flat_region(layout, top, *layer)
            results[rule.name].add(check_layer(metal, layout, rule))
    return results


def main():

    totals = {rule.name: Result() for rule in RULES}
    try:
        for path in input_paths("Space beside wide metal lines (M1.e, Mn.e, Mn.f, TM2.bR)."):
            for name, result in measure(path).items():
                totals[name].add(result)
    except LayoutError as error:
        sys.exit(f"wide_space.py: {error}")

    for rule in RULES:
        result = totals[rule.name]
        print(f"wide_space_{rule.name}_wide_lines = {result.wide_lines}")
        print(f"wide_space_{rule.name}_violations = {result.violations}")
        if result.margin is not None:
            print(f"wide_space_{rule.name}_margin_um = {result.margin:.3f}")
    print(f"wide_space_violations = {sum(result.violations for result in totals.values())}")


if __name__ == "__main__":
    main()
