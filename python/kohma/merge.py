"""Finger-merged netlist of a cell from signoff's Magic extraction.

Magic gives every finger and every dummy its own device, and a transient costs
in proportion to the devices. We merge parallel fingers into one device with m,
summing each terminal's junction geometry, and drop devices whose four terminals
sit on one net. A shorted dummy (drain, gate and source on one net, bulk on
another) becomes a capacitor from its net to its bulk, measured once with
ngspice on the kit's model. Capacitors are kept as they are. On an RC netlist,
resistors below a threshold can be shorted first, so that fingers which now
share their nodes merge too.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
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

# shorted dummies are measured at tt with the bulk on its rail and the net at
# its operating point from a bias table, or 1.65 V reverse from the bulk
DUMMY_LIBRARY = "cornerMOShv.lib"
DUMMY_CORNER = "mos_tt"
DUMMY_TEMPERATURE = 27
DUMMY_REVERSE_V = 1.65
DUMMY_PROBE_HZ = 1e6
RAIL_VOLTS = {"VSS": 0.0, "AVDD": 3.3}
BULK_RAILS = {"sg13_hv_nmos": "VSS", "sg13_hv_pmos": "AVDD"}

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
    dummy_capacitors: list = field(default_factory=list)
    dummies_replaced: int = 0
    dummies_off_rail: int = 0
    dummies_biased: int = 0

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


# shorted dummies

def is_shorted_dummy(device):
    return device.drain == device.gate == device.source != device.bulk


def read_bias(text):
    """Net voltages from NET VOLTS lines, with # comments."""
    voltages = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise MergeError(f"bias line {number}: expected NET VOLTS, got {line!r}")
        try:
            volts = float(fields[1])
        except ValueError:
            raise MergeError(f"bias line {number}: {fields[1]!r} is not a voltage") from None
        if not 0.0 <= volts <= RAIL_VOLTS["AVDD"]:
            raise MergeError(f"bias line {number}: {volts} V is outside the supply")
        voltages[fields[0].lower()] = volts
    if not voltages:
        raise MergeError("the bias table is empty")
    return voltages


def net_voltage(net, bias):
    """A rail's voltage, or the table's for a net of that name or ending in _NAME
    (a placed cell's net after flattening), the longest name winning."""
    if net in RAIL_VOLTS:
        return RAIL_VOLTS[net]
    lower = net.lower()
    found = [name for name in bias if lower == name or lower.endswith("_" + name)]
    return bias[max(found, key=len)] if found else None


def dummy_bias(device, bias):
    """Bulk and net voltage of a dummy, and whether the net came from the table."""
    reverse = DUMMY_REVERSE_V if device.model == "sg13_hv_nmos" else -DUMMY_REVERSE_V
    bulk_v = net_voltage(device.bulk, bias)
    if bulk_v is None:
        rail_v = RAIL_VOLTS[BULK_RAILS[device.model]]
        return rail_v, rail_v + reverse, False
    net_v = net_voltage(device.drain, bias)
    if net_v is None:
        return bulk_v, bulk_v + reverse, False
    return bulk_v, net_v, device.drain not in RAIL_VOLTS


def dummy_kind(device, bias=None):
    junction = tuple(device.junction[name] for name in ("as", "ad", "ps", "pd"))
    bulk_v, net_v, _ = dummy_bias(device, bias or {})
    return (device.model, device.w, device.l, device.m, junction,
            tuple(sorted(device.extra.items())), bulk_v, net_v)


def dummy_deck(kinds, library):
    lines = ["* shorted dummies, capacitance from the net to the bulk",
             f".lib {library} {DUMMY_CORNER}",
             f".temp {DUMMY_TEMPERATURE}"]
    for index, (model, w, l, m, junction, extra, bulk_v, net_v) in enumerate(kinds):
        fields = [f"X{index}", *[f"n{index}"] * 3, f"b{index}", model,
                  f"w={format_value(w)}", f"l={format_value(l)}", f"m={format_value(m)}"]
        fields += [f"{name}={format_value(value)}"
                   for name, value in zip(("as", "ad", "ps", "pd"), junction)]
        fields += [f"{key}={value}" for key, value in extra]
        lines += [f"Vb{index} b{index} 0 {format_value(bulk_v)}",
                  f"Vn{index} n{index} 0 dc {format_value(net_v)} ac 1",
                  " ".join(fields)]
    lines += [".control", "set num_threads=1",
              f"ac lin 1 {DUMMY_PROBE_HZ:g} {DUMMY_PROBE_HZ:g}"]
    for index in range(len(kinds)):
        lines += [f"let c{index} = -imag(i(vn{index})) / (2 * pi * {DUMMY_PROBE_HZ:g})",
                  f"echo DUMMY {index} $&c{index}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_dummy_output(output, count):
    values = {}
    for match in re.finditer(r"^DUMMY (\d+) (\S+)\s*$", output, re.MULTILINE):
        try:
            values[int(match.group(1))] = float(match.group(2))
        except ValueError:
            raise MergeError(f"unreadable ngspice line {match.group(0)!r}") from None
    for index in range(count):
        if index not in values:
            raise MergeError(f"ngspice gave no capacitance for dummy kind {index}")
        # the dummies drawn so far measure 2 fF to 1 pF
        if not math.isfinite(values[index]) or not 1e-17 < values[index] < 1e-11:
            raise MergeError(f"dummy kind {index}: implausible capacitance {values[index]!r}")
    return [values[index] for index in range(count)]


def kit_folder():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / ".spiceinit").exists():
        raise MergeError(f"{kit / '.spiceinit'} is missing")
    return root, kit


def run_ngspice(deck_text, ngspice="ngspice", purpose="deck"):
    """Output of one batch run in a folder of its own, with the kit's .spiceinit."""
    program = shutil.which(ngspice)
    if program is None:
        raise MergeError(f"{ngspice} not found, and the {purpose} needs it")
    root, kit = kit_folder()
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(root), OMP_NUM_THREADS="1")
    with tempfile.TemporaryDirectory(prefix="merge_") as work:
        shutil.copy(kit / ".spiceinit", Path(work) / ".spiceinit")
        (Path(work) / "deck.spice").write_text(deck_text)
        try:
            run = subprocess.run([program, "-b", "deck.spice"], cwd=work, env=environment,
                                 capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise MergeError(f"ngspice on the {purpose}: {error}") from None
    output = run.stdout + run.stderr
    if run.returncode != 0:
        raise MergeError(f"ngspice failed on the {purpose} (exit {run.returncode}):\n"
                         f"{output[-2000:]}")
    return output


def measure_dummies(kinds, ngspice="ngspice"):
    """Net-to-bulk capacitance of each dummy kind from one ngspice AC run."""
    _, kit = kit_folder()
    output = run_ngspice(dummy_deck(kinds, kit / "models" / DUMMY_LIBRARY), ngspice,
                         "dummy deck")
    return read_dummy_output(output, len(kinds))


def replace_dummies(netlist, measure=measure_dummies, bias=None):
    bias = bias or {}
    dummies = [device for device in netlist.devices if is_shorted_dummy(device)]
    if not dummies:
        return netlist
    kinds = list(dict.fromkeys(dummy_kind(device, bias) for device in dummies))
    capacitance = dict(zip(kinds, measure(kinds)))

    pairs = {}
    for device in dummies:
        pair = (device.drain, device.bulk)
        pairs[pair] = pairs.get(pair, 0.0) + capacitance[dummy_kind(device, bias)]
    netlist.dummy_capacitors = [(net, bulk, value) for (net, bulk), value in pairs.items()]
    netlist.dummies_replaced = len(dummies)
    netlist.dummies_off_rail = sum(net_voltage(device.bulk, bias) is None for device in dummies)
    netlist.dummies_biased = sum(dummy_bias(device, bias)[2] for device in dummies)
    netlist.devices = [device for device in netlist.devices if not is_shorted_dummy(device)]
    return netlist


def dummy_source_note(bias_name=None):
    table = f"its voltage in {bias_name}, " if bias_name else ""
    return (f"shorted dummies replaced by net-to-bulk capacitors from an ngspice AC "
            f"at {DUMMY_PROBE_HZ / 1e6:g} MHz of the kit's model, {DUMMY_LIBRARY} "
            f"{DUMMY_CORNER} at {DUMMY_TEMPERATURE} C, bulk on its rail (VSS 0 V, AVDD 3.3 V), "
            f"net at {table}its rail or else {DUMMY_REVERSE_V:g} V reverse from the bulk")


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


def write(netlist, source_name, notes=()):
    lines = [f"* {netlist.name}, finger-merged by python/kohma/merge.py from {source_name}"]
    lines += [f"* {note}" for note in notes]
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
    for index, (net, bulk, value) in enumerate(netlist.dummy_capacitors):
        lines.append(f"CD{index} {net} {bulk} {format_value(value)}")
    lines.append(f".ends {netlist.name}")
    return "\n".join(lines) + "\n"


def merge_text(text, short_ohms=0.0, measure=measure_dummies, bias=None):
    netlist = parse(text)
    before = netlist.counts()
    totals = net_totals(netlist)
    if short_ohms > 0:
        short_resistors(netlist, short_ohms)
    merge_fingers(netlist)
    check_totals(totals, net_totals(netlist))
    replace_dummies(netlist, measure, bias)
    return netlist, before


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path, help="flat netlist from signoff extract")
    parser.add_argument("output", type=Path)
    parser.add_argument("--short-ohms", type=float, default=0.0,
                        help="short resistors below this value before merging")
    parser.add_argument("--ngspice", default="ngspice",
                        help="ngspice program that measures the shorted dummies")
    parser.add_argument("--bias", type=Path,
                        help="NET VOLTS table of the dummies' nets (python3 -m kohma.dummy_bias)")
    args = parser.parse_args(argv)

    try:
        text = args.source.read_text()
        bias_text = args.bias.read_text() if args.bias else None
    except OSError as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    try:
        bias = read_bias(bias_text) if args.bias else None
        netlist, before = merge_text(
            text, args.short_ohms, lambda kinds: measure_dummies(kinds, args.ngspice), bias)
    except MergeError as error:
        print(f"merge: {args.source}: {error}", file=sys.stderr)
        return 1

    notes = []
    if args.short_ohms > 0:
        notes.append(f"resistors below {args.short_ohms:g} ohm shorted")
    if netlist.dummies_replaced:
        notes.append(dummy_source_note(args.bias.name if args.bias else None))
        if args.bias:
            origin = [line.lstrip("# ") for line in bias_text.splitlines() if line.startswith("#")]
            notes.append(f"{args.bias.name}: {origin[0] if origin else 'no source given'}")
    if netlist.dummies_off_rail:
        notes.append(f"{netlist.dummies_off_rail} dummies have their bulk off the rail and "
                     f"were measured {DUMMY_REVERSE_V:g} V reverse-biased from it")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(write(netlist, args.source.name, notes))
    after = netlist.counts()
    total = sum(value for _, _, value in netlist.dummy_capacitors)
    remarks = []
    if args.bias:
        remarks.append(f"{netlist.dummies_biased} on nets of {args.bias.name}")
    if netlist.dummies_off_rail:
        remarks.append(f"{netlist.dummies_off_rail} with the bulk off the rail")
    remarks = f" ({', '.join(remarks)})" if remarks else ""
    print(f"{netlist.name}: devices {before['devices']} -> {after['devices']}, "
          f"shorted dummies replaced {netlist.dummies_replaced}{remarks} "
          f"by {len(netlist.dummy_capacitors)} capacitors of {total * 1e15:.1f} fF, "
          f"MIM units {before['mims']} -> {after['mims']}, "
          f"resistors {before['resistors']} -> {after['resistors']}, "
          f"capacitors {before['capacitors']} -> {after['capacitors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
