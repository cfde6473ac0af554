"""Operating point of a cell's inner nets, as the bias table of the merge's shorted dummies."""

import argparse
import re
import sys
from pathlib import Path

from kohma.merge import MergeError, read_bias, run_ngspice

OP_CONTROL = ".control\nset num_threads=1\nop\nprint all\n.endc"


def op_deck(bench_text):
    """The bench with its .control block swapped for an operating point."""
    control = re.compile(r"^\.control\b.*?^\.endc\b", re.DOTALL | re.MULTILINE | re.IGNORECASE)
    if len(control.findall(bench_text)) != 1:
        raise MergeError("the bench needs exactly one .control block")
    return control.sub(lambda _: OP_CONTROL, bench_text)


def inner_voltages(output, instance):
    """Voltages of the instance's own nets, leaving out the models' inner nodes."""
    prefix = instance.lower() + "."
    voltages = {}
    for match in re.finditer(r"^(\S+) = (\S+)\s*$", output, re.MULTILINE):
        name = match.group(1).lower()
        if not name.startswith(prefix):
            continue
        net = name[len(prefix):]
        if "." in net or "#" in net:
            continue
        try:
            voltages[net] = float(match.group(2))
        except ValueError:
            raise MergeError(f"unreadable ngspice line {match.group(0)!r}") from None
    if not voltages:
        raise MergeError(f"the operating point printed no net of {instance}")
    return voltages


def table(voltages, source, instance):
    lines = [f"# inner nets of {instance} at the operating point of {source}",
             "# (python3 -m kohma.dummy_bias, the bench's own corner and parameters)"]
    lines += [f"{net} {volts:.4f}" for net, volts in sorted(voltages.items())]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", type=Path, help="schematic bench deck, e.g. build/xschem/ota_tb.spice")
    parser.add_argument("output", type=Path)
    parser.add_argument("--instance", default="x1", help="the cell's instance in the bench")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    try:
        bench = args.bench.read_text()
    except OSError as error:
        print(f"dummy bias: {error}", file=sys.stderr)
        return 1
    try:
        output = run_ngspice(op_deck(bench), args.ngspice, "operating point")
        text = table(inner_voltages(output, args.instance), args.bench, args.instance)
        read_bias(text)
    except MergeError as error:
        print(f"dummy bias: {args.bench}: {error}", file=sys.stderr)
        return 1

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"{args.output}: {len(text.splitlines()) - 2} nets of {args.instance}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
