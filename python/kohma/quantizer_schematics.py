"""Writes xschem/comparator.sch, xschem/dac.sch and xschem/clock_gen.sch from the device tables below.

Run from the repository's root: PYTHONPATH=python python3 -m kohma.quantizer_schematics
"""

import sys
from pathlib import Path

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
SYMBOL = {"n": "sg13g2_pr/sg13_hv_nmos.sym", "p": "sg13g2_pr/sg13_hv_pmos.sym"}
MODEL = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}

# name, type, drain, gate, source, body, w (um), l (um), fingers, x, y
# An inverter's pmos sits straight above its nmos, 200 higher, and the two
# are wired drain to drain and gate to gate.
COMPARATOR = {
    "ports": ["AVDD", "DVDD", "VSS", "INP", "INN", "CLK", "Q", "QB"],
    "devices": [
        ("MR3", "p", "XP", "CLK", "AVDD", "AVDD", 2, 0.45, 2, -260, -560),
        ("MR1", "p", "OUTN", "CLK", "AVDD", "AVDD", 2, 0.45, 2, -140, -560),
        ("MLP", "p", "OUTN", "OUTP", "AVDD", "AVDD", 2, 0.45, 2, -20, -560),
        ("MLN", "p", "OUTP", "OUTN", "AVDD", "AVDD", 2, 0.45, 2, 140, -560),
        ("MR2", "p", "OUTP", "CLK", "AVDD", "AVDD", 2, 0.45, 2, 260, -560),
        ("MR4", "p", "XN", "CLK", "AVDD", "AVDD", 2, 0.45, 2, 380, -560),
        ("MXP", "n", "OUTN", "OUTP", "XP", "VSS", 2, 0.45, 2, -20, -360),
        ("MXN", "n", "OUTP", "OUTN", "XN", "VSS", 2, 0.45, 2, 140, -360),
        ("MIP", "n", "XP", "INP", "TAIL", "VSS", 8, 0.45, 4, -20, -200),
        ("MIN", "n", "XN", "INN", "TAIL", "VSS", 8, 0.45, 4, 140, -200),
        ("MT", "n", "TAIL", "CLK", "VSS", "VSS", 4, 0.45, 4, 60, -60),
        ("MJS", "p", "SN", "OUTN", "DVDD", "DVDD", 2, 0.45, 2, 600, -400),
        ("MIS", "n", "SN", "OUTN", "VSS", "VSS", 2, 0.45, 2, 600, -200),
        ("MJR", "p", "SR", "OUTP", "DVDD", "DVDD", 2, 0.45, 2, 760, -400),
        ("MIR", "n", "SR", "OUTP", "VSS", "VSS", 2, 0.45, 2, 760, -200),
        ("MA1", "p", "MA", "SR", "DVDD", "DVDD", 2, 0.45, 2, 1080, -560),
        ("MA2", "p", "Q", "QB", "MA", "DVDD", 2, 0.45, 2, 1080, -400),
        ("MA3", "n", "Q", "SR", "VSS", "VSS", 2, 0.45, 2, 960, -200),
        ("MA4", "n", "Q", "QB", "VSS", "VSS", 2, 0.45, 2, 1080, -200),
        ("MB1", "p", "MB", "SN", "DVDD", "DVDD", 2, 0.45, 2, 1380, -560),
        ("MB2", "p", "QB", "Q", "MB", "DVDD", 2, 0.45, 2, 1380, -400),
        ("MB3", "n", "QB", "SN", "VSS", "VSS", 2, 0.45, 2, 1260, -200),
        ("MB4", "n", "QB", "Q", "VSS", "VSS", 2, 0.45, 2, 1380, -200),
    ],
    "pairs": [("MJS", "MIS"), ("MJR", "MIR"), ("MA2", "MA4"), ("MB2", "MB4")],
}

DAC = {
    "ports": ["DVDD", "VSS", "VREFP", "VREFN", "VCM", "Q", "P1", "P1B", "P2", "P2B", "BIN1P", "BIN1N", "BD2P",
              "BD2N", "D"],
    "devices": [
        # master latch, open in phi2, held by MF in phi1
        ("MT1P", "p", "Q", "P2B", "M", "DVDD", 2, 0.45, 2, 0, -400),
        ("MT1N", "n", "Q", "P2", "M", "VSS", 2, 0.45, 2, 0, -200),
        ("MIP", "p", "MB", "M", "DVDD", "DVDD", 4, 0.45, 2, 160, -400),
        ("MIN", "n", "MB", "M", "VSS", "VSS", 2, 0.45, 2, 160, -200),
        ("MFP", "p", "MF", "MB", "DVDD", "DVDD", 4, 0.45, 2, 160, -720),
        ("MFN", "n", "MF", "MB", "VSS", "VSS", 2, 0.45, 2, 160, -520),
        ("MT2P", "p", "MF", "P2", "M", "DVDD", 2, 0.45, 2, 0, -720),
        ("MT2N", "n", "MF", "P2B", "M", "VSS", 2, 0.45, 2, 0, -560),
        # slave latch, open outside phi2, held by SF in phi2
        ("MT3P", "p", "MB", "P2", "S", "DVDD", 2, 0.45, 2, 320, -400),
        ("MT3N", "n", "MB", "P2B", "S", "VSS", 2, 0.45, 2, 320, -200),
        ("MOP", "p", "D", "S", "DVDD", "DVDD", 4, 0.45, 2, 480, -400),
        ("MON", "n", "D", "S", "VSS", "VSS", 2, 0.45, 2, 480, -200),
        ("MGP", "p", "SF", "D", "DVDD", "DVDD", 4, 0.45, 2, 480, -720),
        ("MGN", "n", "SF", "D", "VSS", "VSS", 2, 0.45, 2, 480, -520),
        ("MT4P", "p", "SF", "P2B", "S", "DVDD", 2, 0.45, 2, 320, -720),
        ("MT4N", "n", "SF", "P2", "S", "VSS", 2, 0.45, 2, 320, -560),
        ("MBP", "p", "DB", "D", "DVDD", "DVDD", 4, 0.45, 2, 640, -400),
        ("MBN", "n", "DB", "D", "VSS", "VSS", 2, 0.45, 2, 640, -200),
        # reference drivers and the plate switches
        ("MRPP", "p", "DP", "DB", "VREFP", "DVDD", 4, 0.45, 2, 840, -400),
        ("MRPN", "n", "DP", "DB", "VREFN", "VSS", 4, 0.45, 2, 840, -200),
        ("MRNP", "p", "DN", "D", "VREFP", "DVDD", 4, 0.45, 2, 1000, -400),
        ("MRNN", "n", "DN", "D", "VREFN", "VSS", 4, 0.45, 2, 1000, -200),
        ("MAP1", "p", "DP", "P2B", "BIN1P", "DVDD", 4, 0.45, 2, 1200, -560),
        ("MAN1", "n", "DP", "P2", "BIN1P", "VSS", 4, 0.45, 2, 1200, -440),
        ("MBP1", "p", "DN", "P2B", "BIN1N", "DVDD", 4, 0.45, 2, 1200, -280),
        ("MBN1", "n", "DN", "P2", "BIN1N", "VSS", 4, 0.45, 2, 1200, -160),
        ("MAP2", "p", "DN", "P1B", "BD2P", "DVDD", 4, 0.45, 2, 1400, -560),
        ("MAN2", "n", "DN", "P1", "BD2P", "VSS", 4, 0.45, 2, 1400, -440),
        ("MBP2", "p", "DP", "P1B", "BD2N", "DVDD", 4, 0.45, 2, 1400, -280),
        ("MBN2", "n", "DP", "P1", "BD2N", "VSS", 4, 0.45, 2, 1400, -160),
        # Cd2's plates rest on VCM in phi2, so Cd2 carries the level and not its change
        ("MVAP", "p", "VCM", "P2B", "BD2P", "DVDD", 2, 0.45, 2, 1600, -560),
        ("MVAN", "n", "VCM", "P2", "BD2P", "VSS", 2, 0.45, 2, 1600, -440),
        ("MVBP", "p", "VCM", "P2B", "BD2N", "DVDD", 2, 0.45, 2, 1600, -280),
        ("MVBN", "n", "VCM", "P2", "BD2N", "VSS", 2, 0.45, 2, 1600, -160),
    ],
    "pairs": [("MIP", "MIN"), ("MFP", "MFN"), ("MOP", "MON"), ("MGP", "MGN"), ("MBP", "MBN"), ("MRPP", "MRPN"),
              ("MRNP", "MRNN")],
}


def clock_devices():
    devices = [
        ("MCP", "p", "CLKB", "CLK", "DVDD", "DVDD", 16, 0.45, 8, 0, -400),
        ("MCN", "n", "CLKB", "CLK", "VSS", "VSS", 8, 0.45, 8, 0, -200),
        ("MDP", "p", "CLKD", "CLKB", "DVDD", "DVDD", 16, 0.45, 8, 160, -720),
        ("MDN", "n", "CLKD", "CLKB", "VSS", "VSS", 8, 0.45, 8, 160, -520),
    ]
    # Phase 1 above, phase 2 below; each chain runs NOR, inverter, early, late, complement. The NOR's
    # series pmos are long, so N rises slowly, and that sets the non-overlap. The late phase is a NAND
    # of X and the inverted early phase, so it rises with the early phase and falls after it.
    for phase, y0, clock, other in ((1, -720, "CLKD", "P2"), (2, -200, "CLKB", "P1")):
        n, m, x, y = f"N{phase}", f"M{phase}", f"X{phase}", f"Y{phase}"
        early, late, complement = f"P{phase}E", f"P{phase}", f"P{phase}B"
        devices += [
            (f"MPA{phase}", "p", m, clock, "DVDD", "DVDD", 4, 2.4, 2, 360, y0 - 160),
            (f"MPB{phase}", "p", n, other, m, "DVDD", 4, 2.4, 2, 360, y0),
            (f"MNA{phase}", "n", n, clock, "VSS", "VSS", 2, 0.45, 2, 360, y0 + 200),
            (f"MNB{phase}", "n", n, other, "VSS", "VSS", 2, 0.45, 2, 480, y0 + 200),
            (f"MXP{phase}", "p", x, n, "DVDD", "DVDD", 16, 0.45, 8, 680, y0),
            (f"MXN{phase}", "n", x, n, "VSS", "VSS", 8, 0.45, 8, 680, y0 + 200),
            (f"MEP{phase}", "p", early, x, "DVDD", "DVDD", 32, 0.45, 16, 840, y0),
            (f"MEN{phase}", "n", early, x, "VSS", "VSS", 16, 0.45, 16, 840, y0 + 200),
            (f"MYP{phase}", "p", y, early, "DVDD", "DVDD", 2, 0.45, 1, 1000, y0),
            (f"MYN{phase}", "n", y, early, "VSS", "VSS", 4, 0.45, 4, 1000, y0 + 200),
            (f"MLP{phase}", "p", late, y, "DVDD", "DVDD", 24, 0.45, 12, 1160, y0),
            (f"MLN{phase}", "n", late, y, f"L{phase}", "VSS", 12, 0.45, 12, 1160, y0 + 200),
            (f"MLQ{phase}", "p", late, x, "DVDD", "DVDD", 24, 0.45, 12, 1280, y0),
            (f"MLM{phase}", "n", f"L{phase}", x, "VSS", "VSS", 12, 0.45, 12, 1160, y0 + 360),
            (f"MBP{phase}", "p", complement, late, "DVDD", "DVDD", 24, 0.45, 12, 1400, y0),
            (f"MBN{phase}", "n", complement, late, "VSS", "VSS", 12, 0.45, 12, 1400, y0 + 200),
        ]
    return devices


CLOCK_GEN = {
    "ports": ["CLK", "DVDD", "VSS", "P1", "P1E", "P1B", "P2", "P2E", "P2B"],
    "devices": clock_devices(),
    "pairs": [("MCP", "MCN"), ("MDP", "MDN")] + [
        (f"M{kind}P{phase}", f"M{kind}N{phase}") for phase in (1, 2) for kind in "XEYLB"],
}

CELLS = {"comparator": COMPARATOR, "dac": DAC, "clock_gen": CLOCK_GEN}


def length(value):
    return f"{value:g}u"


def pins(x, y):
    """Drain, gate, source and body pins of the kit's hv symbols (pmos: source on top)."""
    return {"top": (x + 20, y - 30), "gate": (x - 20, y), "bottom": (x + 20, y + 30), "body": (x + 20, y)}


def terminal_pins(kind, x, y):
    p = pins(x, y)
    if kind == "n":
        return {"d": p["top"], "g": p["gate"], "s": p["bottom"], "b": p["body"]}
    return {"s": p["top"], "g": p["gate"], "d": p["bottom"], "b": p["body"]}


def wire(x1, y1, x2, y2, net):
    return f"N {x1} {y1} {x2} {y2} {{lab={net}}}"


def schematic(cell):
    table = CELLS[cell]
    lines = [HEADER.rstrip("\n"),
             f"T {{generated by python3 -m kohma.quantizer_schematics}} 0 -900 0 0 0.4 0.4 {{}}"]
    for k, port in enumerate(table["ports"]):
        lines.append(f"C {{iopin.sym}} -400 {-800 + 30 * k} 0 0 {{name=p{k + 1} lab={port}}}")
    devices = {d[0]: d for d in table["devices"]}
    joined = {}
    for upper, lower in table["pairs"]:
        joined[upper] = ("d", "g")
        joined[lower] = ("d", "g")
        _, kind_u, drain_u, gate_u, *_rest, xu, yu = devices[upper]
        _, kind_l, drain_l, gate_l, *_rest2, xl, yl = devices[lower]
        if (drain_u, gate_u) != (drain_l, gate_l) or xu != xl:
            raise SystemExit(f"{cell}: {upper} and {lower} are not an inverter pair")
        top = terminal_pins(kind_u, xu, yu)
        bottom = terminal_pins(kind_l, xl, yl)
        lines.append(wire(*top["d"], *bottom["d"], drain_u))
        gx = xu - 40
        lines.append(wire(*top["g"], gx, top["g"][1], gate_u))
        lines.append(wire(gx, top["g"][1], gx, bottom["g"][1], gate_u))
        lines.append(wire(gx, bottom["g"][1], *bottom["g"], gate_u))
        lines.append(f"C {{lab_pin.sym}} {gx} {(top['g'][1] + bottom['g'][1]) // 2} 0 0 "
                     f"{{name=l_{upper}_g sig_type=std_logic lab={gate_u}}}")
        lines.append(f"C {{lab_pin.sym}} {top['d'][0]} {(top['d'][1] + bottom['d'][1]) // 2} 2 0 "
                     f"{{name=l_{upper}_d sig_type=std_logic lab={drain_u}}}")
    for name, kind, drain, gate, source, body, w, l, fingers, x, y in table["devices"]:
        lines.append(f"C {{{SYMBOL[kind]}}} {x} {y} 0 0 {{name={name}\nl={length(l)}\nw={length(w)}\n"
                     f"ng={fingers}\nm=1\nmodel={MODEL[kind]}\nspiceprefix=X\n}}")
        nets = {"d": drain, "g": gate, "s": source, "b": body}
        for terminal, (px, py) in terminal_pins(kind, x, y).items():
            if terminal in joined.get(name, ()):
                continue
            net = nets[terminal]
            if terminal == "g":
                end, rotation = (px - 20, py), 0
            elif terminal == "b":
                end, rotation = (px + 20, py), 2
            elif py < y:
                end, rotation = (px, py - 20), 3
            else:
                end, rotation = (px, py + 20), 1
            lines.append(wire(px, py, *end, net))
            lines.append(f"C {{lab_pin.sym}} {end[0]} {end[1]} {rotation} 0 "
                         f"{{name=l_{name}_{terminal} sig_type=std_logic lab={net}}}")
    return "\n".join(lines) + "\n"


def symbol(cell):
    ports = CELLS[cell]["ports"]
    height = 20 * len(ports) + 20
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}", "V {}", "S {}",
             "E {}", f"L 4 -80 0 80 0 {{}}", f"L 4 80 0 80 {height} {{}}", f"L 4 80 {height} -80 {height} {{}}",
             f"L 4 -80 {height} -80 0 {{}}", f"T {{@symname}} -60 {height + 5} 0 0 0.2 0.2 {{}}"]
    for k, port in enumerate(ports):
        y = 20 + 20 * k
        lines.append(f"L 4 -100 {y} -80 {y} {{}}")
        lines.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={port} dir=inout}}")
        lines.append(f"T {{{port}}} -75 {y - 6} 0 0 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    folder = Path("xschem")
    if not folder.is_dir():
        print("run from the repository's root", file=sys.stderr)
        return 1
    for cell in CELLS:
        (folder / f"{cell}.sch").write_text(schematic(cell))
        (folder / f"{cell}.sym").write_text(symbol(cell))
    return 0


if __name__ == "__main__":
    sys.exit(main())
