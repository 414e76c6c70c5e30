import argparse
import math
import os
import re
import sys

DEVICE = "cap_cmim"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    number, suffix = match.groups()
    return float(number) * SCALE.get((suffix or "").lower(), 1.0)


def logical_lines(text):
    """Physical lines joined across '+' continuations, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        if raw.startswith("+") and lines:
            lines[-1][1] += " " + raw[1:].strip()
        else:
            lines.append([number, raw])
    return lines


def parse_device(number, line):
    words = line.split()
    if len(words) < 4 or words[3].lower() != DEVICE:
        raise NetlistError(f"line {number}: {DEVICE} instance needs a name, two nets and the model: {line!r}")
    name, plus, minus = words[:3]
    parameters = {}
    for word in words[4:]:
        if "=" not in word:
            raise NetlistError(f"line {number}: stray word {word!r} in {line!r}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = value(text)
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"line {number}: {DEVICE} without w and l: {line!r}")
    width, length = parameters.pop("w"), parameters.pop("l")
    multiplier = parameters.pop("m", 1.0)
    if width <= 0 or length <= 0 or multiplier <= 0:
        raise NetlistError(f"line {number}: size must be positive: {line!r}")
    if parameters:
        raise NetlistError(f"line {number}: unexpected parameters {sorted(parameters)} in {line!r}")
    return name, plus, minus, multiplier * width * length, multiplier * 2 * (width + length)


def rectangle(area, perimeter):
    """Width and length of the rectangle with this area and perimeter, width the longer side."""
    half = perimeter / 2
    discriminant = half * half - 4 * area
    if discriminant < -1e-9 * half * half:
        raise NetlistError(f"no rectangle has area {area:.6g} and perimeter {perimeter:.6g}")
    root = math.sqrt(max(discriminant, 0.0))
    return (half + root) / 2, (half - root) / 2


def merge(text):
    """The netlist with parallel cap_cmim of the same orientation as one device each."""
    output, groups = [], {}
    for number, line in logical_lines(text):
        words = line.split()
        if len(words) > 3 and words[0][:1].lower() == "x" and DEVICE in (word.lower() for word in words):
            name, plus, minus, area, perimeter = parse_device(number, line)
            key = (plus, minus)
            if key not in groups:
                groups[key] = [name, 0.0, 0.0, 0]
                output.append(key)
            groups[key][1] += area
            groups[key][2] += perimeter
            groups[key][3] += 1
        elif DEVICE in line.lower() and not line.lstrip().startswith("*"):
            raise NetlistError(f"line {number}: unreadable {DEVICE} line: {line!r}")
        else:
            output.append(line)
    if not groups:
        raise NetlistError(f"no {DEVICE} found")

    lines = []
    for item in output:
        if isinstance(item, tuple):
            name, area, perimeter, count = groups[item]
            width, length = rectangle(area, perimeter)
            plus, minus = item
            lines.append(f"* {count} unit{'s' if count != 1 else ''}")
            lines.append(f"{name} {plus} {minus} {DEVICE} w={width * 1e6:.6f}u l={length * 1e6:.6f}u")
        else:
            lines.append(item)
    return "\n".join(lines) + "\n", {key: group[3] for key, group in groups.items()}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.source) as handle:
            text = handle.read()
        merged, counts = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_units: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(arguments.target) or ".", exist_ok=True)
    with open(arguments.target, "w") as handle:
        handle.write(merged)
    for (plus, minus), count in counts.items():
        print(f"{plus} {minus}: {count} unit{'s' if count != 1 else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
