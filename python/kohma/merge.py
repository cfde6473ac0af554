"""Finger-merged netlist of a cell from signoff's Magic extraction.

Magic gives every finger and every dummy its own device, and a transient costs
in proportion to the devices. We merge parallel fingers into one device with m,
summing each terminal's junction geometry, and drop devices whose four terminals
sit on one net. Capacitors are kept as they are. On an RC netlist, resistors
below a threshold can be shorted first, so that fingers which now share their
nodes merge too.
"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")

# MIM units are kept one by one: the kit's mismatch scales with each instance's
# own area, so one instance with m would overstate a group's mismatch
CAPACITOR_MODELS = ("cap_cmim",)

# the kit's model recomputes every junction figure of an instance with as=0,
# from these defaults of its .subckt line (one finger, ng=1)
Z1_M = 0.34e-6
WMIN_M = 0.15e-6
ZERO_AREA = 1e-50

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "a": 1e-18}


class MergeError(ValueError):
    pass


def parse_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkga])?",
                         text.strip().lower())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def format_value(value):
    return f"{value:.6g}"


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    m: float
    junction: dict
    extra: dict = field(default_factory=dict)

    def nets(self):
        return (self.drain, self.gate, self.source, self.bulk)


@dataclass
class Netlist:
    header: str
    name: str
    ports: list
    devices: list
    capacitors: list
    resistors: list
    mims: list = field(default_factory=list)

    def counts(self):
        return {"devices": len(self.devices), "capacitors": len(self.capacitors),
                "resistors": len(self.resistors), "mims": len(self.mims)}


def effective_junction(model, w, params):
    """Junction figures as ngspice will use them for one finger."""
    if params["as"] <= ZERO_AREA:
        width = max(w, WMIN_M)
        area = width * Z1_M
        perimeter = 2 * (width + Z1_M)
        return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}
    return {key: params[key] for key in ("ad", "as", "pd", "ps")}


def join_continuations(lines):
    joined = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+"):
            if not joined:
                raise MergeError(f"line {number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line.rstrip()))
    return joined


def parse_mos(number, tokens):
    if len(tokens) < 6:
        raise MergeError(f"line {number}: a MOS device needs four nets and a model")
    name, drain, gate, source, bulk, model = tokens[:6]
    params = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise MergeError(f"line {number}: parameter {token!r} has no value")
        key, value = token.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"line {number}: {name} has no {key}")
    numbers = {}
    for key in ("w", "l", "ad", "as", "pd", "ps", "m"):
        if key in params:
            numbers[key] = parse_value(params.pop(key))
    numbers.setdefault("m", 1.0)
    for key in ("ad", "as", "pd", "ps"):
        numbers.setdefault(key, 0.0)
    junction = effective_junction(model, numbers["w"], numbers)
    return Device(name, drain, gate, source, bulk, model, numbers["w"], numbers["l"],
                  numbers["m"], junction, params)


def parse(text):
    lines = join_continuations(text.splitlines())
    header = []
    subckt = None
    ended = False
    devices, capacitors, resistors, mims = [], [], [], []
    for number, line in lines:
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("*"):
            if subckt is None:
                header.append(stripped)
            continue
        tokens = stripped.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if subckt is not None:
                raise MergeError(f"line {number}: a second .subckt; the netlist must be flat")
            if len(tokens) < 2:
                raise MergeError(f"line {number}: .subckt without a name")
            subckt = (tokens[1], tokens[2:])
        elif keyword == ".ends":
            if subckt is None:
                raise MergeError(f"line {number}: .ends before .subckt")
            ended = True
        elif ended:
            raise MergeError(f"line {number}: {stripped!r} after .ends")
        elif subckt is None:
            raise MergeError(f"line {number}: {stripped!r} before .subckt")
        elif keyword.startswith("x") and len(tokens) >= 6 and tokens[5] in MOS_MODELS:
            devices.append(parse_mos(number, tokens))
        elif keyword.startswith("x") and len(tokens) >= 4 and tokens[3] in CAPACITOR_MODELS:
            if any("=" not in token for token in tokens[4:]):
                raise MergeError(f"line {number}: cannot read {stripped!r}")
            mims.append(tokens)
        elif keyword.startswith("c") and len(tokens) == 4:
            capacitors.append((tokens[0], tokens[1], tokens[2], parse_value(tokens[3])))
        elif keyword.startswith("r") and len(tokens) == 4:
            resistors.append((tokens[0], tokens[1], tokens[2], parse_value(tokens[3])))
        else:
            raise MergeError(f"line {number}: cannot read {stripped!r}")
    if subckt is None:
        raise MergeError("no .subckt in the netlist")
    if not ended:
        raise MergeError("the .subckt has no .ends")
    if not devices and not capacitors and not mims:
        raise MergeError("the netlist holds no device")
    return Netlist("\n".join(header), subckt[0], subckt[1], devices, capacitors, resistors,
                   mims)


# RC reduction

def short_resistors(netlist, threshold_ohms):
    """Short every resistor below the threshold and rename the nodes it joins."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    ports = set(netlist.ports)

    def rank(node):
        # a port's name wins, then the plain net name, then the shortest
        return (node not in ports, "__" in node, len(node), node)

    kept = []
    for name, a, b, value in netlist.resistors:
        if value < 0:
            raise MergeError(f"{name} has a negative resistance")
        if value < threshold_ohms:
            root_a, root_b = find(a), find(b)
            if root_a != root_b:
                if rank(root_a) <= rank(root_b):
                    parent[root_b] = root_a
                else:
                    parent[root_a] = root_b
        else:
            kept.append((name, a, b, value))

    for port in netlist.ports:
        root = find(port)
        if root != port and root in ports:
            raise MergeError(f"ports {port} and {root} are joined by resistors below "
                             f"{threshold_ohms} ohm")

    rename = lambda node: find(node) if node in parent else node
    for device in netlist.devices:
        device.drain, device.gate, device.source, device.bulk = map(rename, device.nets())
    for tokens in netlist.mims:
        tokens[1], tokens[2] = rename(tokens[1]), rename(tokens[2])
    capacitors = {}
    for name, a, b, value in netlist.capacitors:
        a, b = rename(a), rename(b)
        if a != b:
            pair = tuple(sorted((a, b)))
            first = capacitors.setdefault(pair, [name, *pair, 0.0])
            first[3] += value
    resistors = []
    for name, a, b, value in kept:
        a, b = rename(a), rename(b)
        if a != b:
            resistors.append((name, a, b, value))
    netlist.capacitors = [tuple(capacitor) for capacitor in capacitors.values()]
    netlist.resistors = resistors
    return netlist


# finger merge

def is_inert(device):
    return len(set(device.nets())) == 1


def merge_fingers(netlist):
    groups = {}
    order = []
    for device in netlist.devices:
        if is_inert(device):
            continue
        ends = tuple(sorted((device.drain, device.source)))
        key = (device.model, device.w, device.l, device.gate, device.bulk, ends,
               tuple(sorted(device.extra.items())))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)

    merged = []
    for key in order:
        fingers = groups[key]
        first = fingers[0]
        total = dict.fromkeys(("ad", "as", "pd", "ps"), 0.0)
        count = 0.0
        for finger in fingers:
            junction = finger.junction
            if finger.drain != first.drain:
                junction = {"ad": junction["as"], "as": junction["ad"],
                            "pd": junction["ps"], "ps": junction["pd"]}
            for name in total:
                total[name] += junction[name] * finger.m
            count += finger.m
        per_finger = {name: value / count for name, value in total.items()}
        merged.append(Device(first.name, first.drain, first.gate, first.source, first.bulk,
                             first.model, first.w, first.l, count, per_finger, first.extra))
    netlist.devices = merged
    netlist.mims = [tokens for tokens in netlist.mims if tokens[1] != tokens[2]]
    return netlist


# bookkeeping

def base_net(node):
    return node.split("__", 1)[0]


def net_totals(netlist):
    """Wiring capacitance and junction area and perimeter of every net, with the
    pieces of an RC net added up and the devices that touch one net only left out."""
    totals = {}

    def add(net, index, value):
        totals.setdefault(net, [0.0, 0.0, 0.0])[index] += value

    for _, a, b, value in netlist.capacitors:
        a, b = base_net(a), base_net(b)
        if a != b:
            add(a, 0, value)
            add(b, 0, value)
    for device in netlist.devices:
        if len({base_net(net) for net in device.nets()}) == 1:
            continue
        for end, area, perimeter in ((device.drain, "ad", "pd"), (device.source, "as", "ps")):
            add(base_net(end), 1, device.m * device.junction[area])
            add(base_net(end), 2, device.m * device.junction[perimeter])
    return totals


def check_totals(before, after, tolerance=1e-6):
    for net in sorted(set(before) | set(after)):
        old = before.get(net, [0.0, 0.0, 0.0])
        new = after.get(net, [0.0, 0.0, 0.0])
        for name, first, second in zip(("capacitance", "junction area", "junction perimeter"),
                                       old, new):
            if abs(second - first) > tolerance * max(abs(first), abs(second), 1e-30):
                raise MergeError(f"net {net}: {name} {second:.6g} after the merge "
                                 f"against {first:.6g} before")


def write(netlist, source_name, note):
    lines = [f"* {netlist.name}, finger-merged by python/kohma/merge.py from {source_name}"]
    if note:
        lines.append(f"* {note}")
    lines.append(f".subckt {netlist.name} {' '.join(netlist.ports)}")
    for index, device in enumerate(netlist.devices):
        junction = device.junction
        fields = [f"X{index}", *device.nets(), device.model,
                  f"w={format_value(device.w)}", f"l={format_value(device.l)}",
                  f"m={format_value(device.m)}"]
        fields += [f"{name}={format_value(junction[name])}" for name in ("ad", "as", "pd", "ps")]
        fields += [f"{key}={value}" for key, value in device.extra.items()]
        lines.append(" ".join(fields))
    for index, tokens in enumerate(netlist.mims):
        lines.append(" ".join([f"XC{index}", *tokens[1:]]))
    for index, (name, a, b, value) in enumerate(netlist.resistors):
        lines.append(f"R{index} {a} {b} {format_value(value)}")
    for index, (name, a, b, value) in enumerate(netlist.capacitors):
        lines.append(f"C{index} {a} {b} {format_value(value)}")
    lines.append(f".ends {netlist.name}")
    return "\n".join(lines) + "\n"


def merge_text(text, short_ohms=0.0):
    netlist = parse(text)
    before = netlist.counts()
    totals = net_totals(netlist)
    if short_ohms > 0:
        short_resistors(netlist, short_ohms)
    merge_fingers(netlist)
    check_totals(totals, net_totals(netlist))
    return netlist, before


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path, help="flat netlist from signoff extract")
    parser.add_argument("output", type=Path)
    parser.add_argument("--short-ohms", type=float, default=0.0,
                        help="short resistors below this value before merging")
    args = parser.parse_args(argv)

    try:
        text = args.source.read_text()
    except OSError as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    try:
        netlist, before = merge_text(text, args.short_ohms)
    except MergeError as error:
        print(f"merge: {args.source}: {error}", file=sys.stderr)
        return 1

    note = f"resistors below {args.short_ohms:g} ohm shorted" if args.short_ohms > 0 else ""
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(write(netlist, args.source.name, note))
    after = netlist.counts()
    print(f"{netlist.name}: devices {before['devices']} -> {after['devices']}, "
          f"MIM units {before['mims']} -> {after['mims']}, "
          f"resistors {before['resistors']} -> {after['resistors']}, "
          f"capacitors {before['capacitors']} -> {after['capacitors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
