#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


class ConversionError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ConversionError(f"cannot read {what} {path}: {error.strerror}") from None


# KIT SPICE
def read_subcircuits(path):
    """Map each subcircuit name to its pin list and its text from .subckt to .ends."""
    lines = read_text(path, "cell SPICE").splitlines()
    subcircuits = {}
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if not words or words[0].lower() != ".subckt":
            index += 1
            continue
        start = index
        header = words[1:]
        index += 1
        while index < len(lines) and lines[index].startswith("+"):
            header += lines[index][1:].split()
            index += 1
        while index < len(lines) and (lines[index].split() or [""])[0].lower() != ".ends":
            index += 1
        if index == len(lines):
            raise ConversionError(f"{path}: subcircuit {header[0]} has no .ends")
        name, pins = header[0], [pin for pin in header[1:] if "=" not in pin]
        subcircuits[name] = (pins, "\n".join(lines[start:index + 1]))
        index += 1
    return subcircuits


# LIBERTY
LIBERTY_TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:\\.|[^"\\])*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def liberty_tokens(text):
    for match in LIBERTY_TOKEN.finditer(text):
        token = match.group()
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        yield token


def read_liberty(path):
    """Leakage in W and output pin names of every cell."""
    text = read_text(path, "Liberty")
    unit = re.search(r'leakage_power_unit\s*:\s*"?\s*([0-9.]+)\s*([munpf]?)W\s*"?\s*;', text)
    if not unit:
        raise ConversionError(f"{path}: no leakage_power_unit")
    scale = float(unit.group(1)) * {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}[unit.group(2)]

    cells = {}
    stack = []  # (group, first argument) from the library down
    previous = []
    for token in liberty_tokens(text):
        if token == "{":
            if not previous:
                raise ConversionError(f"{path}: group without a name")
            group, argument = previous[0], previous[2].strip('"') if len(previous) > 3 else ""
            stack.append((group, argument))
            if group == "cell" and len(stack) == 2:
                cells[argument] = {"leakage": None, "outputs": set()}
            previous = []
            continue
        if token == "}":
            if not stack:
                raise ConversionError(f"{path}: unbalanced braces")
            stack.pop()
            previous = []
            continue
        if token == ";":
            if len(previous) >= 3 and previous[1] == ":" and len(stack) >= 2 and stack[1][0] == "cell":
                cell = cells[stack[1][1]]
                name, value = previous[0], previous[2].strip('"')
                if name == "cell_leakage_power" and len(stack) == 2:
                    try:
                        cell["leakage"] = float(value) * scale
                    except ValueError:
                        raise ConversionError(f"{path}: cell {stack[1][1]} has leakage '{value}'") from None
                if name == "direction" and len(stack) == 3 and stack[2][0] == "pin" and value == "output":
                    cell["outputs"].add(stack[2][1])
            previous = []
            continue
        previous.append(token)
    return cells


# VERILOG NETLIST
VERILOG_TOKEN = re.compile(
    r"(?P<space>\s+)|(?P<comment>//[^\n]*|/\*.*?\*/)|(?P<escaped>\\\S+)"
    r"|(?P<constant>\d*\s*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)|(?P<number>\d+)"
    r"|(?P<name>[A-Za-z_][A-Za-z0-9_$]*)|(?P<symbol>[(),;.\[\]:{}=])",
    re.S,
)


def verilog_tokens(text, path):
    tokens = []
    position, line = 0, 1
    while position < len(text):
        match = VERILOG_TOKEN.match(text, position)
        if not match:
            bad = text[position:].splitlines()[0]
            raise ConversionError(f"{path}:{line}: cannot parse '{bad.strip()}'")
        kind, value = match.lastgroup, match.group()
        if kind == "escaped":
            value = value[1:]
        if kind not in ("space", "comment"):
            tokens.append((kind, value, line))
        line += value.count("\n") if kind in ("space", "comment") else 0
        position = match.end()
    return tokens


class Netlist:
    def __init__(self):
        self.name = None
        self.ports = []
        self.instances = []  # (cell, instance, {pin: net or None}, line)


class Parser:
    def __init__(self, tokens, path):
        self.tokens, self.path, self.position = tokens, path, 0

    def error(self, message):
        line = self.tokens[min(self.position, len(self.tokens) - 1)][2] if self.tokens else 1
        raise ConversionError(f"{self.path}:{line}: {message}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None, None)

    def take(self, expected=None):
        kind, value, _ = self.peek()
        if kind is None:
            self.error("unexpected end of file")
        if expected is not None and value != expected:
            self.error(f"expected '{expected}', found '{value}'")
        self.position += 1
        return kind, value

    def identifier(self):
        kind, value = self.take()
        if kind not in ("name", "escaped"):
            self.error(f"expected a name, found '{value}'")
        return value

    def number(self):
        kind, value = self.take()
        if kind != "number":
            self.error(f"expected a number, found '{value}'")
        return int(value)

    def separator(self):
        """A comma before the next item of a list, or nothing before its closing parenthesis."""
        value = self.peek()[1]
        if value == ",":
            self.take(",")
            if self.peek()[1] == ")":
                self.error("expected an item after ','")
        elif value != ")":
            self.error(f"expected ',' or ')', found '{value}'")

    def net(self):
        """A scalar net, a bit of a vector, an empty connection (None) or an error."""
        kind, value, _ = self.peek()
        if value == ")":
            return None
        if kind == "constant":
            self.error(f"constant {value} is tied to a pin; map it to sg13g2_tiehi or sg13g2_tielo (yosys hilomap)")
        if value == "{":
            self.error("concatenation on a pin is not supported")
        name = self.identifier()
        if self.peek()[1] == "[":
            self.take("[")
            bit = self.number()
            if self.peek()[1] == ":":
                self.error("a part-select on a pin is not supported")
            self.take("]")
            name = f"{name}[{bit}]"
        return name

    def parse(self):
        netlist = Netlist()
        kind, value, _ = self.peek()
        if value != "module":
            self.error(f"expected 'module', found '{value}'")
        self.take("module")
        netlist.name = self.identifier()
        header = []
        if self.peek()[1] == "(":
            self.take("(")
            while self.peek()[1] != ")":
                header.append(self.identifier())
                self.separator()
            self.take(")")
        self.take(";")

        widths = {}
        while True:
            kind, value, _ = self.peek()
            if kind is None:
                self.error("no endmodule")
            if value == "endmodule":
                self.take()
                break
            if value in ("input", "output", "inout", "wire", "reg"):
                self.declaration(value, widths)
            elif value == "assign":
                self.error("assign statements are not supported; buffer port wires in synthesis (yosys insbuf)")
            elif kind in ("name", "escaped"):
                netlist.instances.append(self.instance())
            else:
                self.error(f"cannot parse statement starting with '{value}'")
        if self.peek()[0] is not None:
            self.error("only one module is supported; flatten the netlist")

        for port in header:
            if port not in widths:
                self.error(f"port {port} has no direction")
            msb, lsb = widths[port]
            if msb is None:
                netlist.ports.append(port)
            else:
                step = 1 if lsb >= msb else -1
                netlist.ports += [f"{port}[{bit}]" for bit in range(msb, lsb + step, step)]
        return netlist

    def declaration(self, keyword, widths):
        self.take()
        msb = lsb = None
        if self.peek()[1] == "[":
            self.take("[")
            msb = self.number()
            self.take(":")
            lsb = self.number()
            self.take("]")
        while True:
            name = self.identifier()
            if keyword in ("input", "output", "inout"):
                widths[name] = (msb, lsb)
            if self.peek()[1] == ",":
                self.take(",")
                continue
            self.take(";")
            return

    def instance(self):
        line = self.peek()[2]
        cell = self.identifier()
        if self.peek()[1] == "#":
            self.error("parameters on a cell are not supported")
        name = self.identifier()
        self.take("(")
        pins = {}
        while self.peek()[1] != ")":
            if self.peek()[1] != ".":
                self.error(f"cell {name}: connect pins by name (.PIN(net))")
            self.take(".")
            pin = self.identifier()
            self.take("(")
            if pin in pins:
                self.error(f"cell {name}: pin {pin} connected twice")
            pins[pin] = self.net()
            self.take(")")
            self.separator()
        self.take(")")
        self.take(";")
        return cell, name, pins, line


def read_netlist(path):
    return Parser(verilog_tokens(read_text(path, "netlist"), path), path).parse()


# SPICE NAMES
def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("]", ""))


def spice_names(names, what):
    mapped = {}
    for name in names:
        spice = spice_name(name)
        if spice.upper() in SUPPLIES or spice == "0":
            raise ConversionError(f"{what} {name} clashes with a supply node")
        other = next((old for old, new in mapped.items() if new == spice and old != name), None)
        if other is not None:
            raise ConversionError(f"{what}s {other} and {name} both become {spice} in SPICE")
        mapped[name] = spice
    return mapped


# CONVERSION
def convert(netlist_path, spice_path, liberty_path, output_path, port_order=None):
    netlist = read_netlist(netlist_path)
    if port_order is not None:
        if sorted(port_order) != sorted(netlist.ports):
            raise ConversionError(
                f"port order {' '.join(port_order)} does not match the ports of {netlist.name}: {' '.join(netlist.ports)}")
        netlist.ports = list(port_order)
    subcircuits = read_subcircuits(spice_path)
    liberty = read_liberty(liberty_path)

    nets = {net for _, _, pins, _ in netlist.instances for net in pins.values() if net is not None}
    net_names = spice_names(sorted(set(netlist.ports) | nets), "net")
    instance_names = spice_names([name for _, name, _, _ in netlist.instances], "instance")

    used, lines, leakage = set(), [], 0.0
    for cell, name, pins, line in netlist.instances:
        where = f"{netlist_path}:{line}: cell {name}"
        if cell not in subcircuits:
            raise ConversionError(f"{where}: unknown cell {cell}, not in {spice_path}")
        if cell not in liberty or liberty[cell]["leakage"] is None:
            raise ConversionError(f"{where}: cell {cell} has no cell_leakage_power in {liberty_path}")
        kit_pins, _ = subcircuits[cell]
        for pin in pins:
            if pin not in kit_pins or pin in SUPPLIES:
                raise ConversionError(f"{where}: {cell} has no signal pin {pin}")
        nodes = []
        for pin in kit_pins:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pins.get(pin) is not None:
                nodes.append(net_names[pins[pin]])
            elif pin in liberty[cell]["outputs"]:
                nodes.append(f"{instance_names[name]}_{pin}_open")
            else:
                raise ConversionError(f"{where}: input {pin} of {cell} is not connected")
        lines.append(" ".join([f"X{instance_names[name]}", *nodes, cell]))
        used.add(cell)
        leakage += liberty[cell]["leakage"]

    text = [f"* generated by tools/netlist_to_spice.py from {netlist_path}", ""]
    for cell in sorted(used):
        text += [subcircuits[cell][1], ""]
    ports = [net_names[port] for port in netlist.ports] + list(SUPPLIES)
    text += [f".subckt {netlist.name} {' '.join(ports)}", *lines, f".ends {netlist.name}", ""]

    output = Path(output_path)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(text))
    return leakage


def main():
    parser = argparse.ArgumentParser(description="Turn a flat yosys netlist of kit cells into a SPICE subcircuit.")
    parser.add_argument("netlist", help="synthesised Verilog netlist")
    parser.add_argument("cells_spice", help="kit standard-cell SPICE")
    parser.add_argument("liberty", help="Liberty file for the leakage sum")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--ports", help="comma-separated port order of the subcircuit, default the module's")
    arguments = parser.parse_args()
    port_order = arguments.ports.split(",") if arguments.ports else None
    try:
        leakage = convert(arguments.netlist, arguments.cells_spice, arguments.liberty, arguments.output, port_order)
    except ConversionError as error:
        print(f"netlist_to_spice: error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"leakage_nw = {leakage * 1e9:.4f}")


if __name__ == "__main__":
    main()
