import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
BODIES = {"nfet_01v8": "VNB", "pfet_01v8_hvt": "VPB"}
TEMPLATES = ("sh", "dh")
TAP_NETS = {"ptap": ("VGND", "VNB"), "ntap": ("VPWR", "VPB")}
BREAK = "|"
LETTERS = "abcdefghijklmnopqrstuvwxyz"

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
WORD = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
LITERAL = re.compile(r"\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+")
TOML_PLACE = re.compile(r"\s*\(at line (\d+), column \d+\)|\s*\(at end of document\)")

LOGIC_KEYS = {"kind", "about", "ports", "function", "device", "placement", "routing"}
SPACER_KEYS = {"kind", "about", "sites", "ports", "tap"}
DEVICE_KEYS = {"name", "type", "d", "g", "s", "b", *TEMPLATES}
SIZE_KEYS = {"w", "l", "nf", "stack"}


class SourceError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    w: float                            # width of one finger, um
    l: float
    nf: int = 1
    stack: int = 1


@dataclass
class Device:
    name: str
    type: str
    d: str
    g: str
    s: str
    b: str
    sizes: dict = field(default_factory=dict)

    def size(self, template):
        if template not in self.sizes:
            raise SourceError(f"device.{self.name}.{template}: no size for this template")
        return self.sizes[template]

    def expanded(self, template):
        size = self.size(template)
        if size.stack == 1:
            return [self]
        single = {template: Size(size.w, size.l, size.nf, 1)}
        nets = [self.d, *stack_nets(self.name, size.stack), self.s]
        return [Device(f"{self.name}_{letter(index)}", self.type, nets[index], self.g, nets[index + 1],
                       self.b, dict(single))
                for index in range(size.stack)]


@dataclass
class Cell:
    name: str
    kind: str
    about: str
    path: Path
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    function: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)
    placement: dict = field(default_factory=dict)
    opposite: list = field(default_factory=list)       # pairs of nets that switch in opposite directions
    taps: list = field(default_factory=list)
    sites: int = 0
    listed_ports: list = field(default_factory=list)   # tap and fill cells

    @property
    def origin(self):
        try:
            return self.path.resolve().relative_to(ROOT).as_posix()
        except ValueError:
            return self.path.as_posix()

    @property
    def ports(self):
        if self.kind == "logic":
            return [*self.inputs, *SUPPLIES, *self.outputs]
        return list(self.listed_ports)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)

    def physical(self, template):
        series = []
        for device in self.devices:
            if template not in device.sizes:
                raise SourceError(f"{self.path}: device.{device.name}.{template}: missing key")
            series.extend(device.expanded(template))
        return series

    def nets(self, template=None):
        devices = self.devices if template is None else self.physical(template)
        return {net for device in devices for net in (device.d, device.g, device.s, device.b)}


def letter(index):
    return LETTERS[index]


def finger_names(name, nf):
    if nf == 1:
        return [name]
    return [f"{name}_f{index}" for index in range(nf)]


def stack_nets(name, stack):
    # A two-high stack keeps the plain NAME_s of the source format, taller stacks number their nets.
    if stack == 2:
        return [f"{name}_s"]
    return [f"{name}_s{index}" for index in range(1, stack)]


# READER

class Reader:
    def __init__(self, path, rules):
        self.path = Path(path)
        self.rules = rules

    def fail(self, where, fault):
        raise SourceError(f"{self.path}: {where}: {fault}")

    def need(self, table, key, where):
        if key not in table:
            self.fail(f"{where}{key}", "missing key")
        return table[key]

    def table(self, value, where):
        if not isinstance(value, dict):
            self.fail(where, "must be a table")
        return value

    def unknown(self, table, allowed, where):
        for key in table:
            if key not in allowed:
                self.fail(f"{where}{key}", "unknown key")

    def text(self, value, where):
        if not isinstance(value, str) or not value:
            self.fail(where, "must be a non-empty string")
        return value

    def name(self, value, where):
        self.text(value, where)
        if not NAME.match(value):
            self.fail(where, f"{value!r} is not a legal net or device name")
        return value

    def names(self, value, where):
        if not isinstance(value, list):
            self.fail(where, "must be a list of names")
        seen = set()
        for item in value:
            self.name(item, where)
            if item in seen:
                self.fail(where, f"{item} is listed twice")
            seen.add(item)
        return list(value)

    def count(self, value, where, most=None):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            self.fail(where, f"{value!r} is not a positive integer")
        if most is not None and value > most:
            self.fail(where, f"{value} is above the limit of {most}")
        return value

    def parse(self):
        try:
            source = self.path.read_text()
        except FileNotFoundError:
            raise SourceError(f"{self.path}: no such cell source")
        except UnicodeDecodeError:
            self.fail("line 1", "not UTF-8 text")
        try:
            return tomllib.loads(source)
        except tomllib.TOMLDecodeError as error:
            message = str(error)
            place = TOML_PLACE.search(message)
            if place and place.group(1):
                line = place.group(1)
            else:
                line = str(max(1, len(source.splitlines())))
            self.fail(f"line {line}", TOML_PLACE.sub("", message))

    def read(self):
        table = self.parse()
        kind = self.text(self.need(table, "kind", ""), "kind")
        if kind not in ("logic", "tap", "fill"):
            self.fail("kind", f"{kind!r} is not logic, tap or fill")
        about = self.text(self.need(table, "about", ""), "about")
        cell = Cell(name=self.path.stem, kind=kind, about=about, path=self.path)
        if kind == "logic":
            self.read_logic(table, cell)
        else:
            self.read_spacer(table, cell)
        return cell

    # TAP AND FILL

    def read_spacer(self, table, cell):
        self.unknown(table, SPACER_KEYS, "")
        cell.sites = self.count(self.need(table, "sites", ""), "sites")
        cell.listed_ports = self.names(self.need(table, "ports", ""), "ports")
        if not cell.listed_ports:
            self.fail("ports", "must list at least one supply")
        for port in cell.listed_ports:
            if port not in SUPPLIES:
                self.fail("ports", f"{port} is not a supply ({', '.join(SUPPLIES)})")

        if cell.kind == "fill":
            if "tap" in table:
                self.fail("tap", "fill cells contain no taps")
            return
        taps = self.need(table, "tap", "")
        if not isinstance(taps, list) or not taps:
            self.fail("tap", "must be one or more [[tap]] tables")
        for index, tap in enumerate(taps):
            where = f"tap[{index}]."
            self.table(tap, f"tap[{index}]")
            self.unknown(tap, {"type", "net"}, where)
            kind = self.text(self.need(tap, "type", where), f"{where}type")
            net = self.text(self.need(tap, "net", where), f"{where}net")
            if kind not in TAP_NETS:
                self.fail(f"{where}type", f"{kind!r} is not ptap or ntap")
            if net not in TAP_NETS[kind]:
                self.fail(f"{where}net", f"a {kind} cannot connect to {net!r}")
            if net not in cell.listed_ports:
                self.fail(f"{where}net", f"{net} is not a port of the cell")
            cell.taps.append({"type": kind, "net": net})

    # LOGIC

    def read_logic(self, table, cell):
        self.unknown(table, LOGIC_KEYS, "")
        self.read_ports(table, cell)
        self.read_function(table, cell)
        self.read_devices(table, cell)
        self.read_placement(table, cell)
        self.check_nets(cell)
        self.read_routing(table, cell)

    def read_ports(self, table, cell):
        ports = self.table(self.need(table, "ports", ""), "ports")
        self.unknown(ports, {"inputs", "outputs"}, "ports.")
        cell.inputs = self.names(self.need(ports, "inputs", "ports."), "ports.inputs")
        cell.outputs = self.names(self.need(ports, "outputs", "ports."), "ports.outputs")
        for where, names in (("ports.inputs", cell.inputs), ("ports.outputs", cell.outputs)):
            for port in names:
                if port in SUPPLIES:
                    self.fail(where, f"{port} is a supply and is never listed")
        if not cell.outputs:
            self.fail("ports.outputs", "a logic cell needs at least one output")
        for port in cell.outputs:
            if port in cell.inputs:
                self.fail("ports.outputs", f"{port} is also an input")

    def read_function(self, table, cell):
        function = self.table(self.need(table, "function", ""), "function")
        for output in cell.outputs:
            expression = self.text(self.need(function, output, "function."), f"function.{output}")
            for word in WORD.findall(LITERAL.sub(" ", expression)):
                if word not in cell.inputs:
                    self.fail(f"function.{output}", f"{word} is not an input")
            cell.function[output] = expression
        for output in function:
            if output not in cell.outputs:
                self.fail(f"function.{output}", "not an output")

    def read_devices(self, table, cell):
        entries = self.need(table, "device", "")
        if not isinstance(entries, list) or not entries:
            self.fail("device", "must be one or more [[device]] tables")
        seen = set()
        for index, entry in enumerate(entries):
            self.table(entry, f"device[{index}]")
            name = self.name(self.need(entry, "name", f"device[{index}]."), f"device[{index}].name")
            if name in seen:
                self.fail(f"device.{name}", "listed twice")
            seen.add(name)
            cell.devices.append(self.read_device(entry, name))

        # Generated names must be new
        used = cell.nets() | set(cell.ports)
        for template in TEMPLATES:
            lines = {}
            for device in cell.devices:
                if template not in device.sizes:
                    continue
                where = f"device.{device.name}.{template}"
                for net in stack_nets(device.name, device.sizes[template].stack):
                    if net in used:
                        self.fail(f"{where}.stack", f"internal net {net} is already in use")
                for series in device.expanded(template):
                    for line in finger_names(series.name, device.sizes[template].nf):
                        if line in lines:
                            self.fail(where, f"the name {line} is also made from device {lines[line]}")
                        lines[line] = device.name

    def read_device(self, entry, name):
        where = f"device.{name}."
        self.unknown(entry, DEVICE_KEYS, where)
        kind = self.text(self.need(entry, "type", where), f"{where}type")
        if kind not in BODIES:
            self.fail(f"{where}type", f"{kind!r} is not nfet_01v8 or pfet_01v8_hvt")
        terminals = {key: self.name(self.need(entry, key, where), f"{where}{key}") for key in "dgsb"}
        if terminals["b"] != BODIES[kind]:
            self.fail(f"{where}b", f"the body of a {kind} is {BODIES[kind]}, not {terminals['b']}")
        self.need(entry, "sh", where)
        sizes = {template: self.read_size(entry[template], kind, f"{where}{template}")
                 for template in TEMPLATES if template in entry}
        return Device(name, kind, sizes=sizes, **terminals)

    def read_size(self, table, kind, where):
        self.table(table, where)
        self.unknown(table, SIZE_KEYS, f"{where}.")
        limits = self.rules.device(kind)
        values = {}
        for key, least in (("w", limits["min_w"]), ("l", limits["min_l"])):
            value = self.need(table, key, f"{where}.")
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                self.fail(f"{where}.{key}", f"{value!r} is not a number")
            if not self.rules.on_grid(value):
                self.fail(f"{where}.{key}", f"{value} um is off the {self.rules.grid} um grid")
            if value < least - 1e-9:
                self.fail(f"{where}.{key}", f"{value} um is below the minimum {least} um for {kind}")
            values[key] = float(value)
        values["nf"] = self.count(self.need(table, "nf", f"{where}."), f"{where}.nf")
        values["stack"] = self.count(self.need(table, "stack", f"{where}."), f"{where}.stack", len(LETTERS))
        return Size(**values)

    def read_placement(self, table, cell):
        placement = self.table(self.need(table, "placement", ""), "placement")
        self.unknown(placement, {"n", "p"}, "placement.")
        devices = {device.name: device for device in cell.devices}
        placed = {}
        for row in ("n", "p"):
            where = f"placement.{row}"
            tokens = self.need(placement, row, "placement.")
            if not isinstance(tokens, list):
                self.fail(where, "must be a list of device names and breaks")
            for token in tokens:
                self.text(token, where)
                if token == BREAK:
                    continue
                if token not in devices:
                    self.fail(where, f"{token} is not in the device list")
                if token in placed:
                    self.fail(where, f"{token} is placed twice")
                home = self.rules.device(devices[token].type)["row"]
                if home != row:
                    self.fail(where, f"{token} is a {devices[token].type} and belongs in row {home}")
                placed[token] = row
            cell.placement[row] = list(tokens)
        for device in cell.devices:
            if device.name not in placed:
                self.fail(f"device.{device.name}", "never placed")

    def read_routing(self, table, cell):
        """[routing] opposite: pairs of nets that switch in opposite directions, which the channel
        assignment keeps off neighbouring tracks."""
        if "routing" not in table:
            return
        routing = self.table(table["routing"], "routing")
        self.unknown(routing, {"opposite"}, "routing.")
        pairs = self.need(routing, "opposite", "routing.")
        where = "routing.opposite"
        if not isinstance(pairs, list):
            self.fail(where, "must be a list of net pairs")
        nets = cell.nets()
        seen = set()
        for pair in pairs:
            if not isinstance(pair, list) or len(pair) != 2:
                self.fail(where, f"{pair!r} is not a pair of nets")
            for net in pair:
                self.name(net, where)
                if net in SUPPLIES:
                    self.fail(where, f"{net} is a supply")
                if net not in nets:
                    self.fail(where, f"{net} is not a net of the cell")
            if pair[0] == pair[1]:
                self.fail(where, f"{pair[0]} is paired with itself")
            key = frozenset(pair)
            if key in seen:
                self.fail(where, f"{pair[0]} and {pair[1]} are listed twice")
            seen.add(key)
            cell.opposite.append(tuple(pair))

    # CONNECTIVITY

    def check_nets(self, cell):
        gates, channels = {}, {}
        for device in cell.devices:
            gates[device.g] = gates.get(device.g, 0) + 1
            for net in (device.d, device.s):
                channels[net] = channels.get(net, 0) + 1
        nets = sorted(set(gates) | set(channels))
        ports = set(cell.ports)

        for net in nets:
            if net not in channels and net not in cell.inputs and net not in SUPPLIES:
                self.fail(f"net {net}", "undriven, it reaches gates only")
        for net in nets:
            if net not in ports and gates.get(net, 0) + channels.get(net, 0) == 1:
                self.fail(f"net {net}", "dangling, it reaches a single device terminal")
        for where, names in (("ports.inputs", cell.inputs), ("ports.outputs", cell.outputs)):
            for port in names:
                if port not in gates and port not in channels:
                    self.fail(where, f"{port} reaches no device")


def load_source(path, rules):
    return Reader(path, rules).read()
