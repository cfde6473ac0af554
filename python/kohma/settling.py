"""Integrator settling: the slewing and two-pole model, OTA targets and the transistor-level settling decks."""

import functools
import math
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from kohma import ota, results, switches
from kohma.capacitors import nominal_capacitors
from kohma.integrators import Integrator, feedback_factor, integrators, output_load
from kohma.ota import OTA_BENCH_LOAD_FF, OTA_TAIL_UA, SUMMING_WIRING_FF
from kohma.plan import SETTLING_ERROR, SETTLING_WINDOW_S, VCM, DesignError, check_corner
from kohma.spice import MOS_LIBRARIES, kit_environment
from kohma.switches import SWITCH_REFERENCE_UM, SWITCH_UM_PER_PF


SETTLING_FILE = "settling.csv"
SETTLING_COLUMNS = ("label", "corner", "sampling_ff", "feedback_ff", "load_ff", "step_v", "switch_um_per_pf",
                    "ideal_switches", "ibias_ua", "error", "fit")


def switch_rc(corner):
    """R_on C of a branch through its two switches; the same for every branch because widths follow C."""
    ron_pf = switches.SWITCH_RON_OHM[corner] * SWITCH_REFERENCE_UM / SWITCH_UM_PER_PF
    return 2 * ron_pf * 1e-12


def switch_tau(corner):
    """Switch pole that makes the two-pole model match the transistor-level settling runs.

    It is several times the switch R_on C, because the summing node kicks by a
    few hundred mV and the nmos switch loses most of its overdrive. It is
    scaled to other corners with R_on at VCM.
    """
    return fitted_switch_tau() * switches.SWITCH_RON_OHM[corner] / switches.SWITCH_RON_OHM["ss_hot"]


def two_pole_error(time_s, tau_amp, tau_switch):
    """Remaining fraction of a step through two real poles."""
    if abs(tau_amp - tau_switch) < 1e-3 * tau_amp:
        tau_switch = tau_amp * 0.999
    return (tau_amp * math.exp(-time_s / tau_amp) - tau_switch * math.exp(-time_s / tau_switch)) \
        / (tau_amp - tau_switch)


def time_constants(error):
    """Single-pole time constants to settle within error."""
    if not 0 < error < 1:
        raise DesignError(f"settling error {error} must lie between 0 and 1")
    return math.log(1 / error)


def settling_tau(beta, gbw_hz):
    """Closed-loop time constant of an integrator, tau = 1 / (2 pi beta GBW)."""
    if not (0 < beta <= 1 and gbw_hz > 0):
        raise DesignError(f"feedback factor {beta} and GBW {gbw_hz} Hz are out of range")
    return 1 / (2 * math.pi * beta * gbw_hz)


def gbw_for_window(beta, window_s=SETTLING_WINDOW_S, error=SETTLING_ERROR):
    """Single-pole GBW that settles within error in the window, switches ignored."""
    return time_constants(error) / (2 * math.pi * beta * window_s)


def step_response(step_v, gm, slew, integrator, corner, tau_switch=None):
    """Amplifier and switch poles, the slewing time and the part of the step left to settle linearly."""
    beta = feedback_factor(integrator, corner)
    load = output_load(integrator, beta, corner) * 1e-15
    tau_amp = load / (beta * gm)
    tau_sw = switch_tau(corner) if tau_switch is None else tau_switch
    linear_span = slew * (tau_amp + tau_sw)
    slewing = max(0.0, step_v / slew - (tau_amp + tau_sw))
    start = min(step_v, linear_span)
    return tau_amp, tau_sw, slewing, start


def settling_time(step_v, gm, slew, integrator, corner, error=SETTLING_ERROR, tau_switch=None):
    """Slewing then two-pole linear settling of one output step to within error of it."""
    tau_amp, tau_sw, slewing, start = step_response(step_v, gm, slew, integrator, corner, tau_switch)
    target = error * step_v / start
    if two_pole_error(0.0, tau_amp, tau_sw) <= target:
        return slewing
    linear = optimize.brentq(lambda t: two_pole_error(t, tau_amp, tau_sw) - target, 0.0,
                             60 * (tau_amp + tau_sw))
    return slewing + linear


def settling_error(window_s, step_v, gm, slew, integrator, corner, tau_switch=None):
    """Error left at the end of the window, as a fraction of the step."""
    tau_amp, tau_sw, slewing, start = step_response(step_v, gm, slew, integrator, corner, tau_switch)
    remaining = window_s - slewing
    if remaining <= 0:
        return 1.0
    return start / step_v * two_pole_error(remaining, tau_amp, tau_sw)


def ota_drive(tail_ua, integrator, corner="ss_hot"):
    """gm and slew rate of the OTA as built with every current scaled to the given tail."""
    scale = tail_ua / OTA_TAIL_UA
    return as_built_gm(corner) * scale, as_built_slew(integrator, corner) * scale


def as_built_gm(corner):
    return 2 * math.pi * ota.OTA_AS_BUILT[corner]["gbw_hz"] * OTA_BENCH_LOAD_FF * 1e-15


def as_built_slew(integrator, corner):
    beta = feedback_factor(integrator, corner)
    load = output_load(integrator, beta, corner) * 1e-15
    return ota.SLEW_DERATING * OTA_TAIL_UA * 1e-6 / load


def required_tail(step_v, integrator, corner="ss_hot", window_s=SETTLING_WINDOW_S):
    """Least tail current (uA) whose OTA slews and settles the step within the window."""
    def margin(tail_ua):
        gm, slew = ota_drive(tail_ua, integrator, corner)
        return settling_time(step_v, gm, slew, integrator, corner) - window_s
    return optimize.brentq(margin, 5.0, 5000.0, xtol=0.01)


@dataclass(frozen=True)
class SettlingCase:
    """One integrator, one branch, stepped by step V at its output; measured is the error at 45 ns."""
    label: str
    sampling: float
    feedback: float
    load: float
    step: float
    corner: str = "ss_hot"
    switch_um_per_pf: float = SWITCH_UM_PER_PF
    ideal_switches: bool = False
    ibias_ua: float = 10.0
    measured: float = None
    fit: bool = False


# the cases of python3 -m kohma.design --settling
SETTLING_CASES = (
    SettlingCase("A1, inputs lumped", 575, 400, 400, 1.218, fit=True),
    SettlingCase("B1", 400, 250, 500, 1.342, fit=True),
    SettlingCase("A2, inputs lumped", 700, 400, 400, 0.923, fit=True),
    SettlingCase("OTA bench integrator", 500, 250, 500, 2.0, fit=True),
    SettlingCase("B1, 100 ohm switches", 400, 250, 500, 1.342, ideal_switches=True),
    SettlingCase("OTA bench integrator, 100 ohm switches", 500, 250, 500, 2.0, ideal_switches=True),
    SettlingCase("B1, switches 32 um/pF", 400, 250, 500, 1.342, switch_um_per_pf=32.0),
    SettlingCase("B1, IBIAS 13 uA", 400, 250, 500, 1.342, ibias_ua=13.0),
    SettlingCase("B1", 400, 250, 500, 1.342, corner="tt"),
    SettlingCase("B1", 400, 250, 500, 1.342, corner="ff_cold"),
    SettlingCase("A1 scaled, inputs lumped", 600, 400, 400, 1.594),
    SettlingCase("B1 scaled", 400, 250, 500, 1.785),
    SettlingCase("A1 scaled, IBIAS 12 uA", 600, 400, 400, 1.594, ibias_ua=12.0),
    SettlingCase("B1 scaled, IBIAS 12 uA", 400, 250, 500, 1.785, ibias_ua=12.0),
    SettlingCase("B1 scaled, IBIAS 13 uA", 400, 250, 500, 1.785, ibias_ua=13.0),
    SettlingCase("B1 scaled, IBIAS 14 uA", 400, 250, 500, 1.785, ibias_ua=14.0),
    SettlingCase("B1 scaled", 400, 250, 500, 1.785, corner="tt"),
    SettlingCase("A2, inputs lumped, IBIAS 12 uA", 690, 400, 400, 0.936, ibias_ua=12.0),
    SettlingCase("A2, inputs lumped", 690, 400, 400, 0.936),
)


def case_row(case, error):
    return (case.label, case.corner, case.sampling, case.feedback, case.load, case.step, case.switch_um_per_pf,
            int(case.ideal_switches), case.ibias_ua, error, int(case.fit))


def read_settling(cases=SETTLING_CASES, folder=None):
    """The cases with the error measured at 45 ns; the file must hold exactly these cases in this order."""
    rows = results.read(SETTLING_FILE, SETTLING_COLUMNS, SETTLING_COLUMNS[2:], folder)
    if len(rows) != len(cases):
        raise results.ResultError(f"{SETTLING_FILE} holds {len(rows)} cases where {len(cases)} are defined; "
                                  "rerun python3 -m kohma.design --settling")
    runs = []
    for row, case in zip(rows, cases):
        stored = tuple(row[column] for column in SETTLING_COLUMNS)
        expected = case_row(case, row["error"])
        if stored[:2] != expected[:2] or any(abs(a - b) > 1e-9 * max(1.0, abs(b))
                                             for a, b in zip(stored[2:], expected[2:])):
            raise results.ResultError(f"{SETTLING_FILE}: case {row['label']} ({row['corner']}) differs from "
                                      "its definition; rerun python3 -m kohma.design --settling")
        if not row["error"] > 0:
            raise results.ResultError(f"{SETTLING_FILE}: case {row['label']} has error {row['error']}")
        runs.append(replace(case, measured=row["error"]))
    return tuple(runs)


def write_settling(errors, generator, cases=SETTLING_CASES, folder=None):
    # errors to 0.0001 %, as printed
    return results.write(SETTLING_FILE, generator, SETTLING_COLUMNS,
                         [case_row(case, round(error, 6)) for case, error in zip(cases, errors)], folder)


@functools.lru_cache(maxsize=None)
def recorded():
    return read_settling()


# the runs are read on first use, so that the measurement runs without the file
def __getattr__(name):
    if name == "SETTLING_RUNS":
        return recorded()
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


def case_integrator(case):
    scale = check_corner(case.corner)["carea"]
    return Integrator(case.label, case.feedback * scale, (case.sampling * scale,), case.load * scale)


def case_error(case, tau_switch=None):
    """Two-pole and slewing estimate of one settling case with the OTA as built."""
    part = case_integrator(case)
    drive = case.ibias_ua / 10.0
    if case.ideal_switches:
        tau_switch = 2 * 100.0 * case.sampling * 1e-15
    return settling_error(SETTLING_WINDOW_S, case.step, as_built_gm(case.corner) * drive,
                          as_built_slew(part, case.corner) * drive, part, case.corner, tau_switch)


@functools.lru_cache(maxsize=None)
def fitted_switch_tau():
    """Mean switch pole over the ss_hot runs with real switches, each fitted on its own."""
    fits = []
    for case in recorded():
        if case.fit:
            fits.append(optimize.brentq(lambda tau: case_error(case, tau) - case.measured, 1e-12, 50e-9))
    return float(np.mean(fits))


def settling_deck(case, ota_netlist):
    """ngspice deck: one sampling branch, two clocks, the second transfer held for 600 ns."""
    corner = check_corner(case.corner)
    scale = corner["carea"]
    gain = case.sampling / case.feedback
    first, second = -case.step / 2 / gain, case.step / gain
    sampling_width = case.switch_um_per_pf * case.sampling / 1000
    load_width = case.switch_um_per_pf * case.load / 1000

    def switch(name, a, b, phase, width):
        if case.ideal_switches:
            return f"s{name} {a} {b} {phase} 0 ideal"
        return f"x{name} {a} {phase} {b} 0 sg13_hv_nmos w={max(width, 0.5):.2f}u l=0.45u ng=1"

    lines = [
        f"* integrator settling, {case.label}, {case.corner}",
        f".lib cornerMOShv.lib {MOS_LIBRARIES[case.corner]}",
        f".temp {corner['temp_c']:g}",
        f".include {ota_netlist}",
        "vdd avdd 0 3.3",
        f"vcm vcm 0 {VCM}",
        f"ib avdd ib {case.ibias_ua:g}u",
        "vph1 ph1 0 pwl(0 0 1n 3.3 46n 3.3 47n 0 100n 0 101n 3.3 146n 3.3 147n 0)",
        "vph2 ph2 0 pwl(0 0 50n 0 51n 3.3 96n 3.3 97n 0 150n 0 151n 3.3 800n 3.3)",
        f"vip inp 0 pwl(0 {VCM + first / 2} 99n {VCM + first / 2} 100n {VCM + second / 2})",
        f"vin inn 0 pwl(0 {VCM - first / 2} 99n {VCM - first / 2} 100n {VCM - second / 2})",
        "xota avdd 0 sp sn op on vcm ib ota",
    ]
    for side, source, summing, output in (("p", "inp", "sn", "op"), ("n", "inn", "sp", "on")):
        lines += [
            switch(f"1{side}", source, f"b{side}", "ph1", sampling_width),
            switch(f"2{side}", f"t{side}", "vcm", "ph1", sampling_width),
            switch(f"3{side}", f"b{side}", "vcm", "ph2", sampling_width),
            switch(f"4{side}", f"t{side}", summing, "ph2", sampling_width),
            f"cs{side} b{side} t{side} {case.sampling * scale:g}f",
            f"cf{side} {summing} {output} {case.feedback * scale:g}f",
            f"cw{side} {summing} 0 {SUMMING_WIRING_FF:g}f",
            switch(f"5{side}", output, f"lb{side}", "ph2", load_width),
            switch(f"6{side}", f"lt{side}", "vcm", "ph2", load_width),
            f"cl{side} lb{side} lt{side} {case.load * scale:g}f",
        ]

        # 1 G to VCM on floating nodes gives an operating point; it leaks nothing in 800 ns
        lines += [f"r{node}{side} {node}{side} vcm 1g" for node in ("b", "t", "lb", "lt")]
        lines.append(f"rs{side} {summing} vcm 1g")
    lines += [
        ".model ideal sw vt=1.65 vh=0.1 ron=100 roff=1e12",
        ".control",
        "set num_threads=1",
        "tran 0.02n 760n 0 0.02n",
        "let vo = v(op) - v(on)",
        "meas tran start find vo at=96n",
        "meas tran window find vo at=196n",
        "meas tran final find vo at=750n",
        "echo RESULT $&start $&window $&final",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_settling(output):
    """Error at the end of the window, as a fraction of the step, from the deck's RESULT line."""
    found = re.search(r"^RESULT\s+(\S+)\s+(\S+)\s+(\S+)\s*$", output, re.MULTILINE)
    if not found:
        raise DesignError("no RESULT line in the ngspice output")
    try:
        start, window, final = (float(value) for value in found.groups())
    except ValueError:
        raise DesignError(f"unreadable RESULT line: {found.group(0)!r}") from None
    if final == start:
        raise DesignError("the integrator did not step")
    return abs(window - final) / abs(final - start)


def measure_settling(cases=SETTLING_CASES, ota_netlist="build/xschem/ota.spice"):
    netlist = Path(ota_netlist).resolve()
    if not netlist.exists():
        raise DesignError(f"{netlist} is missing; make build/xschem/ota.spice first")
    kit, env = kit_environment()
    errors = []
    with tempfile.TemporaryDirectory() as work:
        shutil.copy(kit, Path(work) / ".spiceinit")
        for case in cases:
            (Path(work) / "settling.spice").write_text(settling_deck(case, netlist))
            run = subprocess.run(["ngspice", "-b", "settling.spice"], cwd=work, env=env,
                                 capture_output=True, text=True, timeout=1800)
            if run.returncode != 0:
                raise DesignError(f"ngspice failed on {case.label}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
            errors.append(parse_settling(run.stdout))
    return errors


def linear_settling_pull(corner, caps=None):
    """Linear settling error of each integrator with the OTA as built, switches included."""
    caps = caps or nominal_capacitors(corner)
    gm = as_built_gm(corner)
    result = {}
    for integrator in integrators(caps):
        beta = feedback_factor(integrator, corner)
        load = output_load(integrator, beta, corner) * 1e-15
        result[integrator.name] = two_pole_error(SETTLING_WINDOW_S, load / (beta * gm), switch_tau(corner))
    return result
