"""Simulation-cost probe: an OTA in a switched-capacitor integrator, timed in ngspice on one thread."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

CLOCK_PERIOD_NS = 100.0
DEVICE_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
RUSAGE_FIELDS = {
    "iterations": r"^Transient iterations = (\d+)",
    "timepoints": r"^Transient timepoints = (\d+)",
    "rejected": r"^Rejected timepoints = (\d+)",
    "analysis_s": r"^Transient analysis time = ([0-9.eE+-]+)",
    "load_s": r"^Transient load time = ([0-9.eE+-]+)",
}


class ProbeError(RuntimeError):
    pass


def count_devices(netlist_text):
    """PSP instances in a netlist: X or M lines that name an hv or lv MOS model."""
    count = 0
    for line in netlist_text.splitlines():
        words = line.split()
        if words and words[0][0] in "XxMm" and any(w in DEVICE_MODELS for w in words[1:]):
            count += 1
    return count


def parse_rusage(log_text):
    """Figures of ngspice's 'rusage all'; a missing or unreadable field is an error."""
    figures = {}
    for name, pattern in RUSAGE_FIELDS.items():
        match = re.search(pattern, log_text, re.MULTILINE)
        if not match:
            raise ProbeError(f"ngspice log has no '{pattern[1:].split(' =')[0]}' line")
        figures[name] = float(match.group(1))
    if figures["iterations"] <= 0 or figures["analysis_s"] <= 0:
        raise ProbeError("ngspice log reports no transient work")
    return figures


def cost(figures, devices, cycles):
    """Seconds per clock cycle, and seconds of device load per device evaluation."""
    if devices <= 0 or cycles <= 0:
        raise ProbeError("device count and cycle count must be positive")
    return {
        "s_per_cycle": figures["analysis_s"] / cycles,
        "us_per_device_eval": 1e6 * figures["load_s"] / (figures["iterations"] * devices),
        "timepoints_per_cycle": figures["timepoints"] / cycles,
        "iterations_per_timepoint": figures["iterations"] / figures["timepoints"],
    }


def integrator_deck(ota_netlist, copies, cycles, options, step_ns=0.5):
    """Differential SC integrators (Cs 0.5 pF, Ci 1 pF, 0.5 pF next-stage load) around one OTA each."""
    period = CLOCK_PERIOD_NS
    lines = [
        "* cost probe: OTA in a switched-capacitor integrator",
        ".lib cornerMOShv.lib mos_tt",
        f".include {ota_netlist}",
        ".param vdd=3.3",
        "vdd avdd 0 {vdd}",
        "vcm vcm 0 1.65",
    ]

    # two-phase clock with 2 ns non-overlap
    high = period / 2 - 4
    lines += [
        f"vph1 ph1 0 pulse(0 3.3 1n 1n 1n {high}n {period}n)",
        f"vph2 ph2 0 pulse(0 3.3 {period / 2 + 1}n 1n 1n {high}n {period}n)",
        f"vinp inp 0 sin(1.65 0.25 {1e3 / period / 4 * 1.0013}meg)",
        f"vinn inn 0 sin(1.65 -0.25 {1e3 / period / 4 * 1.0013}meg)",
    ]
    for index in range(copies):
        n = f"c{index}"
        lines.append(f"ib{n} avdd {n}_ib 10u")
        lines.append(f"x{n} avdd 0 {n}_vp {n}_vn {n}_op {n}_on vcm {n}_ib ota")
        for side, vin, vsum, vout in (("p", "inp", f"{n}_vn", f"{n}_op"), ("n", "inn", f"{n}_vp", f"{n}_on")):
            top = f"{n}_t{side}"
            bottom = f"{n}_b{side}"
            lines += [
                f"xs1{n}{side} {vin} ph1 {bottom} 0 sg13_hv_nmos w=2u l=0.45u ng=1",
                f"xs2{n}{side} {top} ph1 vcm 0 sg13_hv_nmos w=2u l=0.45u ng=1",
                f"xs3{n}{side} {bottom} ph2 vcm 0 sg13_hv_nmos w=2u l=0.45u ng=1",
                f"xs4{n}{side} {top} ph2 {vsum} 0 sg13_hv_nmos w=2u l=0.45u ng=1",
                f"cs{n}{side} {bottom} {top} 0.5p",
                f"ci{n}{side} {vsum} {vout} 1p",
                f"cl{n}{side} {vout} 0 0.5p",
            ]
    lines += [
        f".options {options}" if options else "",
        ".control",
        "set num_threads=1",
        f"tran {step_ns}n {cycles * period}n",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(line for line in lines if line) + "\n"


def run(ota_netlist, copies, cycles, options, workdir, step_ns=0.5):
    ota_text = Path(ota_netlist).read_text()
    if ".subckt ota" not in ota_text.lower():
        raise ProbeError(f"{ota_netlist} has no .subckt ota")
    devices = copies * (count_devices(ota_text) + 8)

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(kit, workdir / ".spiceinit")
    deck = workdir / "probe.spice"
    deck.write_text(integrator_deck(Path(ota_netlist).resolve(), copies, cycles, options, step_ns))

    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, env=env,
                            capture_output=True, text=True, timeout=3600)
    (workdir / "probe.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ProbeError(f"ngspice failed, see {workdir / 'probe.out'}")
    figures = parse_rusage(result.stdout)
    return devices, figures, cost(figures, devices, cycles)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ota", help="netlist holding .subckt ota (schematic or extracted)")
    parser.add_argument("--copies", type=int, default=1)
    parser.add_argument("--cycles", type=int, default=200)
    parser.add_argument("--options", default="")
    parser.add_argument("--step-ns", type=float, default=0.5, help="transient step, also the largest step")
    parser.add_argument("--workdir", default="build/cost_probe")
    args = parser.parse_args(argv)

    try:
        devices, figures, figures_cost = run(args.ota, args.copies, args.cycles, args.options, args.workdir, args.step_ns)
    except (ProbeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"cost probe failed: {error}", file=sys.stderr)
        return 1

    print(f"devices = {devices}")
    print(f"cycles = {args.cycles}")
    print(f"analysis_s = {figures['analysis_s']:.3f}")
    for name, value in figures_cost.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
