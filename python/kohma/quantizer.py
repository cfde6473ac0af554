"""Comparator, DAC and clock generator: limits from the loop, their benches and the figures they print."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from kohma import integrators, model_figures, ota, plan, scloop, tuning
from kohma import loop as loop_design
from kohma import settling as settling_design

DVDD = 3.3
PERIOD = 1 / plan.FS_HZ
WINDOW = plan.SETTLING_WINDOW_S
EDGE = scloop.EDGE

# Fractions of DVDD at which a switch gate counts as off or fully on.
LOW = 0.1
HIGH = 0.9

# The comparator is clocked by phi1: it resets in phi2 while B2 integrates and
# decides in phi1 while B2 holds.
CLOCK_RISE = scloop.PHI1_RISE
CLOCK_FALL = scloop.PHI1_FALL

OFFSET_FRACTION = 0.1
HYSTERESIS_FRACTION = 0.1
NONOVERLAP_NS = 2.0
SEARCH_MV = 40.0
SEARCH_STEPS = 10
PRESET_MV = 50.0
TIMING_OVERDRIVES_MV = (1.0, 10.0)
TIMING_CLOCKS = 5
DAC_CLOCKS = 6
CLOCK_CYCLES = 4

# trim arrays per resonator, each switched like one side of a branch
TRIM_ARRAYS = 2
TRIM_ARRAY_SHARE = 0.5

COMPARATOR_PORTS = "avdd dvdd 0 inp inn clk q qb"
DAC_PORTS = "dvdd 0 vrefp vrefn vcm q p1 p1b p2 p2b bin1p bin1n bd2p bd2n d"
CLOCK_PORTS = "clk dvdd 0 p1 p1e p1b p2 p2e p2b"


class BenchError(ValueError):
    pass


# limits

def quantizer_scale():
    return loop_design.nominal_loop().quantizer_scale


def b2_largest_step():
    """Largest change of B2 in one clock at -6 dBFS (V), from the behavioural model."""
    return float(model_figures.state_figures()[1][3])


def limits():
    """Every row's limit, with the loop quantity it comes from."""
    scale = quantizer_scale()
    return {
        "comparator_decision_time": (WINDOW * 1e9, "ns", "the phi1 window: the decision must be in the SR "
                                     "latch before phi2 opens the DAC register"),
        "comparator_offset": (OFFSET_FRACTION * scale * 1e3, "mV", f"{OFFSET_FRACTION} of the quantizer "
                              f"scale ({scale:.3f} V of B2 per unit of v)"),
        "comparator_hysteresis": (HYSTERESIS_FRACTION * scale * 1e3, "mV", f"{HYSTERESIS_FRACTION} of the "
                                  "quantizer scale"),
        "comparator_kickback": (plan.SETTLING_ERROR * b2_largest_step() * 1e3, "mV",
                                f"{plan.SETTLING_ERROR:g} of B2's largest step in one clock, the accuracy "
                                "asked of B2's own settling, left before the next clock edge"),
        "dac_settling": (math.log(1 / plan.SETTLING_ERROR) * settling_design.switch_tau("ss_hot") * 1e9, "ns",
                         "0.1 % settling of the branch switch pole that python/kohma/settling.py grants at ss_hot"),
        "dac_vcm_hold": (plan.SETTLING_ERROR * plan.FULL_SCALE * 1e3, "mV",
                         f"{plan.SETTLING_ERROR:g} of the reference step, the accuracy of the DAC phases, on Cd2's "
                         "plates as its top plate lets go of VCM in phi2"),
        "clock_nonoverlap": (NONOVERLAP_NS, "ns", "the plan's non-overlap"),
        "clock_early_margin": (0.0, "ns", "early phase off before its late phase starts to open"),
        "clock_phase_width": (WINDOW * 1e9, "ns", "the settling window"),
        "clock_transfer_window": (plan.TRANSFER_WINDOW_S * 1e9, "ns", "the integrator_settling bench's transfer "
                                  f"window above {plan.SWITCH_LEVEL:.0%} of DVDD, where its switches turn off"),
    }


def offset_effect(offset_v, cycles=8192, phases=model_figures.MODEL_PHASES, amplitude_dbfs=-6.0):
    """Largest state peaks (V) of the behavioural loop whose comparator has an input offset."""
    from kohma import spectrum
    loop = loop_design.realised_loop()
    tone = spectrum.coherent_bin(cycles, 2.505e6)
    amplitude = plan.FULL_SCALE * 10 ** (amplitude_dbfs / 20)
    peaks = np.zeros(4)
    for phase in phases:
        drive = amplitude * np.cos(2 * np.pi * tone / cycles * np.arange(cycles) + phase)
        state = np.zeros(len(loop_design.state_names(loop.timing)))
        decision = 0.0
        for n in range(cycles):
            state = loop_design.cycle(loop, state, drive[n], decision)
            decision = 1.0 if state[3] >= offset_v else -1.0
            peaks = np.maximum(peaks, np.abs(state[:4]))
    return peaks


# source with B2's output impedance

def b2_source(corner):
    """Output resistance and capacitance of B2 holding its charge in phi1 (ohm, F).

    The OTA with only Cfb2 round it drives its output through 1/(beta gm); the
    feedback capacitor in series with the summing node adds to its own output
    capacitance.
    """
    caps = tuning.capacitors(corner)
    feedback = caps["Cfb2"]
    summing = ota.OTA_INPUT_FF[corner] + ota.SUMMING_WIRING_FF
    beta = feedback / (feedback + summing)
    resistance = 1 / (beta * settling_design.as_built_gm(corner))
    capacitance = (ota.OTA_OUTPUT_FF[corner] + feedback * (1 - beta)) * 1e-15
    return resistance, capacitance


# shared deck parts

def check_corner(corner):
    if corner not in plan.CORNERS:
        raise BenchError(f"unknown corner {corner!r}")
    return corner


def preamble(title, netlist, header):
    lines = [f"* {title}"]
    if header:
        lines.append(f".include {header}")
    lines.append(f".include {netlist}")
    return lines


def pulse(name, node, rise, fall, period=PERIOD, low=0.0, high=DVDD):
    return (f"V{name} {node} 0 PULSE({low:g} {high:g} {rise:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{fall - rise - EDGE:.6e} {period:.6e})")


def source_lines(corner):
    resistance, capacitance = b2_source(corner)
    return [
        f"vcm cm 0 {plan.VCM:g}",
        "ep sp cm d 0 0.5",
        "en sn cm d 0 -0.5",
        f"rp sp inp {resistance:.6g}",
        f"rn sn inn {resistance:.6g}",
        f"cp inp 0 {capacitance:.6g}",
        f"cn inn 0 {capacitance:.6g}",
    ]


# comparator timing and kickback

def timing_input(up=0.0, down=0.0):
    """PWL of the differential input: alternating signs, TIMING_CLOCKS clocks at each overdrive. The
    overdrive counts from the threshold the comparator meets (up after a low decision, down after a
    high one), so an offset does not eat it."""
    points = []
    clock = 0
    for overdrive in TIMING_OVERDRIVES_MV:
        for _ in range(TIMING_CLOCKS):
            value = up + overdrive * 1e-3 if clock % 2 == 0 else down - overdrive * 1e-3
            start = clock * PERIOD - 2e-9 if clock else 0.0
            points += [(start + (1e-9 if clock else 0.0), value), ((clock + 1) * PERIOD - 2e-9, value)]
            clock += 1
    return points, clock


def timing_deck(netlist, header, corner, up=0.0, down=0.0):
    points, clocks = timing_input(up, down)
    stop = clocks * PERIOD
    pwl = " ".join(f"{t:.6e} {v:.6e}" for t, v in points)
    lines = preamble("comparator: decision time and kickback", netlist, header)
    lines += [
        f"xdut {COMPARATOR_PORTS} comparator",
        f"vavdd avdd 0 {DVDD:g}",
        f"vdvdd dvdd 0 {DVDD:g}",
        pulse("clk", "clk", CLOCK_RISE, CLOCK_FALL),
        f"vd d 0 PWL({pwl})",
    ]
    lines += source_lines(corner)
    lines += [
        ".control",
        "set num_threads=1",
        f"tran 0.02n {stop:.6e}",
        f"linearize v(clk) v(q) v(qb) v(inp) v(inn) v(sp) v(sn) i(vavdd) i(vdvdd)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata timing.data v(clk) v(q) v(qb) v(inp) v(inn) v(sp) v(sn) i(vavdd) i(vdvdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_table(text, wanted):
    """Columns of a wrdata table with vector names, as arrays keyed by name."""
    rows = text.strip().splitlines()
    if not rows:
        raise BenchError("the ngspice data file is empty")
    names = rows[0].split()
    missing = [name for name in wanted if name not in names]
    if missing:
        raise BenchError(f"vectors {', '.join(missing)} are missing from the ngspice data")
    try:
        table = np.array([[float(value) for value in row.split()] for row in rows[1:]])
    except ValueError as error:
        raise BenchError(f"garbled ngspice data: {error}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names):
        raise BenchError(f"garbled ngspice data: shape {table.shape} against {len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise BenchError("the ngspice data holds NaN or infinite values")
    columns = {name: table[:, names.index(name)] for name in wanted}
    columns["time"] = table[:, 0]
    if np.any(np.diff(columns["time"]) <= 0):
        raise BenchError("the ngspice data is not ordered in time")
    return columns


def crossings(time, value, level, direction):
    """Times at which value passes level, rising (+1) or falling (-1), linearly interpolated."""
    above = value > level
    if direction > 0:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def decision_times(columns, expected_signs, period=PERIOD, rise=CLOCK_RISE):
    """Delay (s) from the clock's 50 % rise to Q or QB crossing 50 % in each clock, skipping the first.

    expected_signs holds the input's sign in each clock; a decision that goes
    the wrong way, or none in a clock, is an error.
    """
    time, q = columns["time"], columns["v(q)"]
    clock_edges = crossings(time, columns["v(clk)"], DVDD / 2, +1)
    delays = []
    for clock, sign in enumerate(expected_signs):
        if clock == 0:
            continue
        start = clock * period + rise
        edges = clock_edges[(clock_edges >= start - period / 4) & (clock_edges < start + period / 4)]
        if edges.size != 1:
            raise BenchError(f"clock {clock}: found {edges.size} rising clock edges")
        edge = edges[0]
        end = edge + period / 2
        direction = 1 if sign > 0 else -1
        found = crossings(time, q, DVDD / 2, direction)
        found = found[(found > edge) & (found < end)]
        if found.size == 0:
            raise BenchError(f"clock {clock}: Q did not go {'high' if sign > 0 else 'low'} for an input of sign {sign:+d}")
        delays.append(found[0] - edge)
    if not delays:
        raise BenchError("no clock to measure")
    return delays


def value_at(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise BenchError(f"time {at:.4e} s lies outside the record")
    return float(np.interp(at, time, value))


def kickback(columns, clocks, period=PERIOD, rise=CLOCK_RISE, fall=CLOCK_FALL, margin=1e-9):
    """Differential kick on the comparator's inputs against the source (V): the largest at any time,
    and the largest left just before the next clock edge after either edge (the reset kick lands in
    phi2, while B2 integrates)."""
    time = columns["time"]
    kick = (columns["v(inp)"] - columns["v(inn)"]) - (columns["v(sp)"] - columns["v(sn)"])
    residuals = []
    for clock in range(1, clocks):
        for at in (clock * period + fall - margin, (clock + 1) * period + rise - margin):
            if at <= time[-1]:
                residuals.append(abs(value_at(time, kick, at)))
    if not residuals:
        raise BenchError("the record holds no clock edge before its end")
    return float(np.max(np.abs(kick))), float(max(residuals))


def mean_current(columns, name, start, stop):
    time = columns["time"]
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise BenchError(f"no samples of {name} between {start:.3e} and {stop:.3e} s")
    return float(np.trapezoid(-columns[name][keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def timing_figures(columns):
    points, clocks = timing_input()
    signs = []
    clock = 0
    for _ in TIMING_OVERDRIVES_MV:
        for _ in range(TIMING_CLOCKS):
            signs.append(1 if clock % 2 == 0 else -1)
            clock += 1
    delays = decision_times(columns, signs)
    first = delays[:TIMING_CLOCKS - 1]
    second = delays[TIMING_CLOCKS - 1:]
    peak, residual = kickback(columns, clocks)
    figures = {
        "decision_time_ns": max(first) * 1e9,
        "decision_time_10mv_ns": max(second) * 1e9,
        "kickback_peak_mv": peak * 1e3,
        "kickback_mv": residual * 1e3,
        "iavdd_ua": mean_current(columns, "i(vavdd)", PERIOD, clocks * PERIOD) * 1e6,
        "idvdd_ua": mean_current(columns, "i(vdvdd)", PERIOD, clocks * PERIOD) * 1e6,
    }
    return figures


# comparator offset and hysteresis

def search_deck(netlist, header, corner):
    """Bisection, in ngspice's own loop, of the input at which the second decision flips, once after
    a preset decision of -1 (threshold up) and once after +1 (threshold down)."""
    stop = 2 * PERIOD - 10e-9
    read_at = 2 * PERIOD - 15e-9
    lines = preamble("comparator: offset and hysteresis", netlist, header)
    lines += [
        ".param vtest=0 vpre=0",
        f"xdut {COMPARATOR_PORTS} comparator",
        f"vavdd avdd 0 {DVDD:g}",
        f"vdvdd dvdd 0 {DVDD:g}",
        pulse("clk", "clk", CLOCK_RISE, CLOCK_FALL),
        f"vd d 0 PWL(0 {{vpre}} {PERIOD - 5e-9:.6e} {{vpre}} {PERIOD - 4e-9:.6e} {{vtest}} {stop:.6e} {{vtest}})",
    ]
    lines += source_lines(corner)
    lines += [".control", "set num_threads=1"]
    for label, preset in (("up", -PRESET_MV), ("down", PRESET_MV)):
        lines += [
            f"let lo = {-SEARCH_MV * 1e-3:g}",
            f"let hi = {SEARCH_MV * 1e-3:g}",
            "let k = 0",
            f"while k < {SEARCH_STEPS}",
            "let mid = (lo + hi) / 2",
            "alterparam vtest = $&mid",
            f"alterparam vpre = {preset * 1e-3:g}",
            "reset",
            f"tran 0.05n {stop:.6e}",
            f"meas tran first find v(q) at={PERIOD - 10e-9:.6e}",
            f"meas tran second find v(q) at={read_at:.6e}",
            f"echo STEP {label} $&mid $&first $&second",
            f"if second > {DVDD / 2:g}",
            "let hi = mid",
            "else",
            "let lo = mid",
            "end",
            "let k = k + 1",
            "end",
            f"echo THRESHOLD {label} $&lo $&hi",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


STEP = re.compile(r"^STEP\s+(up|down)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
THRESHOLD = re.compile(r"^THRESHOLD\s+(up|down)\s+(\S+)\s+(\S+)\s*$")


def parse_search(output, search_v=SEARCH_MV * 1e-3):
    """Thresholds up and down (V) from the STEP and THRESHOLD lines of the search's log."""
    thresholds = {}
    for line in output.splitlines():
        line = line.strip()
        if line.startswith("STEP"):
            found = STEP.match(line)
            if not found:
                raise BenchError(f"unreadable step line: {line!r}")
            label, _, first, _ = found.groups()
            try:
                first = float(first)
            except ValueError:
                raise BenchError(f"unreadable step line: {line!r}") from None
            # the preset clock must have gone the preset's way
            wanted_high = label == "down"
            if (first > DVDD / 2) != wanted_high or abs(first - DVDD / 2) < DVDD / 4:
                raise BenchError(f"the preset decision of search {label} did not settle: Q = {first:g} V")
        elif line.startswith("THRESHOLD"):
            found = THRESHOLD.match(line)
            if not found:
                raise BenchError(f"unreadable threshold line: {line!r}")
            label = found.group(1)
            try:
                low, high = float(found.group(2)), float(found.group(3))
            except ValueError:
                raise BenchError(f"unreadable threshold line: {line!r}") from None
            if label in thresholds:
                raise BenchError(f"threshold {label} appears twice")
            if not (math.isfinite(low) and math.isfinite(high) and low < high):
                raise BenchError(f"threshold {label} has no bracket: {low!r} to {high!r}")
            if low <= -search_v * (1 - 1e-6) or high >= search_v * (1 - 1e-6):
                raise BenchError(f"threshold {label} lies at the end of the +/- {search_v * 1e3:g} mV search")
            thresholds[label] = (low + high) / 2
    for label in ("up", "down"):
        if label not in thresholds:
            raise BenchError(f"no threshold {label} in the search's log")
    return thresholds["up"], thresholds["down"]


def offset_figures(up, down):
    """Offset is the mean of both thresholds, hysteresis their distance (mV)."""
    return {"offset_mv": (up + down) / 2 * 1e3, "hysteresis_mv": abs(up - down) * 1e3,
            "threshold_up_mv": up * 1e3, "threshold_down_mv": down * 1e3}


# DAC

def dac_deck(netlist, header, corner):
    caps = tuning.capacitors(corner)
    stop = DAC_CLOCKS * PERIOD
    opposite = f"v(d) > {DVDD / 2:g} ? {plan.VREFN:g} : {plan.VREFP:g}"
    same = f"v(d) > {DVDD / 2:g} ? {plan.VREFP:g} : {plan.VREFN:g}"
    lines = preamble("dac: bottom plates of Cin1 and Cd2", netlist, header)
    lines += [
        f"xdut {DAC_PORTS} dac",
        f"vdvdd dvdd 0 {DVDD:g}",
        f"vrefp vrefp 0 {plan.VREFP:g}",
        f"vrefn vrefn 0 {plan.VREFN:g}",
        f"vvcm vcm 0 {plan.VCM:g}",
        f"vtop top 0 {plan.VCM:g}",
        pulse("p1", "p1", scloop.PHI1_RISE, scloop.PHI1_FALL),
        pulse("p1b", "p1b", scloop.PHI1_RISE, scloop.PHI1_FALL, low=DVDD, high=0.0),
        pulse("p2", "p2", scloop.PHI2_RISE, scloop.PHI2_FALL),
        pulse("p2b", "p2b", scloop.PHI2_RISE, scloop.PHI2_FALL, low=DVDD, high=0.0),
        pulse("p1e", "p1e", scloop.PHI1_RISE, scloop.PHI1_FALL - scloop.EARLY),
        # the decision changes in phi1, as the comparator's does, and alternates every clock
        pulse("q", "q", 20e-9, 20e-9 + PERIOD, period=2 * PERIOD),
        f"cin1p bin1p top {caps['Cin1']:.6g}f",
        f"cin1n bin1n top {caps['Cin1']:.6g}f",
        f"cd2p bd2p top {caps['Cd2']:.6g}f",
        f"cd2n bd2n top {caps['Cd2']:.6g}f",
        # Cin1's plates take the input in phi1, so each starts its DAC phase a whole reference step
        # away, the largest move it can make. Cd2's plates start from VCM, where the DAC holds them.
        f"bpre1 pre1 0 V = {opposite}",
        f"bpre2 pre2 0 V = {same}",
        "s1p bin1p pre1 p1e 0 presw",
        "s1n bin1n pre2 p1e 0 presw",
        f".model presw sw vt={DVDD / 2:g} vh=0.1 ron=100 roff=1e9",
        ".control",
        "set num_threads=1",
        f"tran 0.02n {stop:.6e}",
        "linearize v(bin1p) v(bin1n) v(bd2p) v(bd2n) v(d) i(vrefp) i(vrefn) i(vdvdd)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata dac.data v(bin1p) v(bin1n) v(bd2p) v(bd2n) v(d) i(vrefp) i(vrefn) i(vdvdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


DAC_PLATES = (("v(bin1p)", "phi2"), ("v(bin1n)", "phi2"), ("v(bd2p)", "phi1"), ("v(bd2n)", "phi1"))
HELD_PLATES = ("v(bd2p)", "v(bd2n)")


def settling(time, value, start, stop, target, tolerance):
    """Time from start until value stays within tolerance of target up to stop (s), and the error at
    stop (V). A plate that is not within tolerance at stop settles at infinity."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise BenchError(f"no samples between {start:.3e} and {stop:.3e} s")
    t, v = time[keep], value[keep]
    error = abs(v[-1] - target)
    outside = np.flatnonzero(np.abs(v - target) > tolerance)
    if outside.size == 0:
        return 0.0, error
    last = outside[-1]
    if last == t.size - 1:
        return math.inf, error
    return float(t[last + 1] - start), error


def check_register(columns, first_clock, clocks):
    """The bench's decision is high from 20 ns into even clocks to 20 ns into odd ones, so the register,
    loaded as phi2 ends, must hold a high bit in odd clocks and a low one in even clocks."""
    for clock in range(first_clock, clocks):
        level = value_at(columns["time"], columns["v(d)"], clock * PERIOD + PERIOD / 2)
        if abs(level - DVDD / 2) < DVDD / 4:
            raise BenchError(f"clock {clock}: the DAC register holds an undecided {level:.3f} V")
        if (level > DVDD / 2) != (clock % 2 == 1):
            raise BenchError(f"clock {clock}: the DAC register holds {'1' if level > DVDD / 2 else '0'}, "
                             "not the decision of the clock before")


def vcm_hold(columns, first_clock, clocks, tolerance):
    """Cd2's plates in phi2: the largest distance from VCM as the early phase ends and the top plate
    lets go (V), and the slowest settling to VCM within tolerance (s)."""
    time = columns["time"]
    worst_error, worst_time = 0.0, 0.0
    for name in HELD_PLATES:
        for clock in range(first_clock, clocks):
            start = clock * PERIOD + scloop.PHI2_RISE
            release = start + WINDOW - scloop.EARLY
            took, error = settling(time, columns[name], start, release, plan.VCM, tolerance)
            worst_time = max(worst_time, took)
            worst_error = max(worst_error, error)
    return worst_error, worst_time


def dac_figures(columns, first_clock=2, clocks=DAC_CLOCKS):
    """Worst settling time (ns) and end-of-window error (mV) over every plate and clock, tolerance
    SETTLING_ERROR of the reference step, and the same for Cd2's plates on VCM in phi2."""
    check_register(columns, first_clock, clocks)
    time = columns["time"]
    tolerance = plan.SETTLING_ERROR * plan.FULL_SCALE
    rises = {"phi1": scloop.PHI1_RISE, "phi2": scloop.PHI2_RISE}
    worst_time, worst_error = 0.0, 0.0
    for name, phase in DAC_PLATES:
        for clock in range(first_clock, clocks):
            start = clock * PERIOD + rises[phase]
            stop = start + WINDOW
            final = value_at(time, columns[name], stop)
            target = plan.VREFP if abs(final - plan.VREFP) < abs(final - plan.VREFN) else plan.VREFN
            took, error = settling(time, columns[name], start, stop, target, tolerance)
            worst_time = max(worst_time, took)
            worst_error = max(worst_error, error)
    vcm_error, vcm_time = vcm_hold(columns, first_clock, clocks, tolerance)
    start, stop = first_clock * PERIOD, clocks * PERIOD
    return {
        "settling_ns": worst_time * 1e9,
        "error_mv": worst_error * 1e3,
        "vcm_error_mv": vcm_error * 1e3,
        "vcm_settling_ns": vcm_time * 1e9,
        "ivrefp_ua": mean_current(columns, "i(vrefp)", start, stop) * 1e6,
        "ivrefn_ua": -mean_current(columns, "i(vrefn)", start, stop) * 1e6,
        "idvdd_ua": mean_current(columns, "i(vdvdd)", start, stop) * 1e6,
    }


# clock generator

def gate_widths(netlist_text, nets):
    """Sum of gate widths (um) on each net, split by device type, from a flat subcircuit."""
    widths = {net: {"nmos": 0.0, "pmos": 0.0} for net in nets}
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("XM"):
            continue
        if len(words) < 6:
            raise BenchError(f"unreadable device line: {line!r}")
        gate, model = words[2], words[5]
        kind = "nmos" if "nmos" in model else "pmos" if "pmos" in model else None
        if kind is None:
            raise BenchError(f"unknown device model in {line!r}")
        parameters = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in parameters:
            raise BenchError(f"device without w: {line!r}")
        width = float(parameters["w"].rstrip("u")) * float(parameters.get("m", "1"))
        if gate in widths:
            widths[gate][kind] += width
    return widths


def clock_loads(branch_text, dac_text, comparator_text):
    """Gate width (um) on each phase, counted from the cells: the loop's branches (one branch_b each),
    the trim arrays, the DAC and the comparator's clock."""
    branch = gate_widths(branch_text, ("PS", "PSE", "PT", "PSB"))
    if sum(w for net in branch.values() for w in net.values()) == 0:
        raise BenchError("branch_b has no switch gates")
    caps = tuning.capacitors("tt")
    parts = {part.name: len(part.inputs) for part in integrators.integrators(caps)}
    # A1 and B2 sample in phi1, B1 and A2 in phi2; the trim arrays sit on a1 and a2
    sampling = {1: parts["A1"] + parts["B2"] + TRIM_ARRAYS * TRIM_ARRAY_SHARE,
                2: parts["B1"] + parts["A2"] + TRIM_ARRAYS * TRIM_ARRAY_SHARE}
    loads = {f"p{k}{suffix}": {"nmos": 0.0, "pmos": 0.0} for k in (1, 2) for suffix in ("", "e", "b")}
    for k, other in ((1, 2), (2, 1)):
        count = sampling[k]
        for kind in ("nmos", "pmos"):
            loads[f"p{k}"][kind] += count * branch["PS"][kind]
            loads[f"p{k}e"][kind] += count * branch["PSE"][kind]
            loads[f"p{k}b"][kind] += count * branch["PSB"][kind]
            loads[f"p{other}e"][kind] += count * branch["PT"][kind]
    dac = gate_widths(dac_text, ("P1", "P1B", "P2", "P2B"))
    for net, widths in dac.items():
        for kind, width in widths.items():
            loads[net.lower()][kind] += width
    comparator = gate_widths(comparator_text, ("CLK",))
    for kind, width in comparator["CLK"].items():
        loads["p1"][kind] += width
    return loads


def clock_deck(netlist, header, loads):
    stop = CLOCK_CYCLES * PERIOD
    lines = preamble("clock_gen: phases into the gates of the loop", netlist, header)
    lines += [
        f"xdut {CLOCK_PORTS} clock_gen",
        f"vdvdd dvdd 0 {DVDD:g}",
        f"vcm cm 0 {plan.VCM:g}",
        # CLK high in the first half, so phi2 runs first
        pulse("clk", "clk", 0.0, PERIOD / 2),
    ]
    for net, widths in loads.items():
        for kind, width in widths.items():
            if width <= 0:
                continue
            fingers = max(1, math.ceil(width / 8))
            body = "0" if kind == "nmos" else "dvdd"
            lines.append(f"xload_{net}_{kind} cm {net} cm {body} sg13_hv_{kind} w={width:g}u l=0.45u ng={fingers}")
    names = " ".join(f"v({net})" for net in PHASES) + " i(vdvdd)"
    lines += [
        ".control",
        "set num_threads=1",
        f"tran 0.05n {stop:.6e}",
        f"linearize {names}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata clock.data {names}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


PHASES = ("p1", "p1e", "p1b", "p2", "p2e", "p2b")


def phase_events(columns, phase, start, stop):
    """On and off times of one phase's three signals between start and stop. A switch is off below
    LOW and fully on above HIGH; the complement drives pmos, so its sense is inverted."""
    time = columns["time"]
    events = {}
    for suffix, sense in (("", 1), ("e", 1), ("b", -1)):
        name = f"v(p{phase}{suffix})"
        value = columns[name] if sense > 0 else DVDD - columns[name]
        for key, level, direction in (("on", LOW, +1), ("off", LOW, -1), ("full", HIGH, +1),
                                      ("leaving", HIGH, -1)):
            times = crossings(time, value, level * DVDD, direction)
            events[(suffix, key)] = times[(times >= start) & (times <= stop)]
    return events


def clock_figures(columns, first=1, cycles=CLOCK_CYCLES, period=PERIOD):
    """Non-overlap, early margin, and late and early phase widths (s), each the least over every clock."""
    nonoverlap, early, width, early_width = [], [], [], []
    for clock in range(first, cycles):
        start, stop = clock * period, (clock + 1) * period
        events = {k: phase_events(columns, k, start - period / 2, stop + period / 2) for k in (1, 2)}
        for k, other in ((1, 2), (2, 1)):
            offs = np.concatenate([events[k][(s, "off")] for s in ("", "e", "b")])
            offs = offs[(offs >= start) & (offs < stop)]
            if offs.size == 0:
                continue
            if offs.size != 3:
                raise BenchError(f"clock {clock}: phase {k} turns off {offs.size} times, not 3")
            last_off = offs.max()
            ons = np.concatenate([events[other][(s, "on")] for s in ("", "e", "b")])
            ons = ons[ons > last_off - period / 4]
            if ons.size < 3:
                raise BenchError(f"clock {clock}: phase {other} does not turn on after phase {k}")
            nonoverlap.append(np.sort(ons)[0] - last_off)

            early_off = events[k][("e", "off")]
            early_off = early_off[(early_off >= start) & (early_off < stop)]
            late_leaving = np.concatenate([events[k][("", "leaving")], events[k][("b", "leaving")]])
            late_leaving = late_leaving[late_leaving > early_off[0] - period / 4]
            early.append(late_leaving.min() - early_off[0])

            early_on = events[k][("e", "on")]
            early_on = early_on[early_on < early_off[0]]
            if early_on.size:
                early_width.append(early_off[0] - early_on.max())

            late_on = events[k][("", "on")]
            late_on = late_on[late_on < early_off[0]]
            late_off = events[k][("", "off")]
            late_off = late_off[late_off > early_off[0] - period / 4]
            if late_on.size and late_off.size:
                width.append(late_off.min() - late_on.max())
    if not nonoverlap or not early or not width or not early_width:
        raise BenchError("no whole clock in the record")
    return {"nonoverlap_ns": min(nonoverlap) * 1e9, "early_margin_ns": min(early) * 1e9,
            "phase_width_ns": min(width) * 1e9, "early_width_ns": min(early_width) * 1e9,
            "transfer_window_ns": transfer_window(columns, first, cycles, period) * 1e9}


def transfer_window(columns, first=1, cycles=CLOCK_CYCLES, period=PERIOD, level=plan.SWITCH_LEVEL):
    """Least time (s) an early phase spends above the switches' turn-off level, over every whole pulse
    that ends in clocks first to cycles - 1."""
    time = columns["time"]
    widths = []
    for k in (1, 2):
        value = columns[f"v(p{k}e)"]
        rises = crossings(time, value, level * DVDD, +1)
        falls = crossings(time, value, level * DVDD, -1)
        ending = falls[(falls >= first * period) & (falls < cycles * period)]
        if ending.size == 0:
            raise BenchError(f"phase {k}'s early phase never falls through {level:.0%} of DVDD in the record")
        for fall in ending:
            before = rises[rises < fall]
            earlier_falls = falls[falls < fall]
            if before.size == 0 or (earlier_falls.size and before.max() < earlier_falls.max()):
                raise BenchError(f"phase {k}'s early phase has no rise above {level:.0%} of DVDD before "
                                 f"its fall at {fall * 1e9:.2f} ns")
            widths.append(fall - before.max())
    if not widths:
        raise BenchError(f"no early phase falls through {level:.0%} of DVDD in the record")
    return min(widths)


# running ngspice

def run(deck_text, name, folder, timeout=1200):
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.spice").write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice did not finish {name} in {timeout} s") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {folder / (name + '.log')}")
    for line in output.splitlines():
        if re.match(r"^\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line:
            raise BenchError(f"ngspice reported {line.strip()!r}, see {folder / (name + '.log')}")
    return output


def read_data(folder, name, wanted):
    path = Path(folder) / name
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {name}")
    return read_table(path.read_text(), wanted)


def comparator_bench(netlist, header, folder, corner):
    up, down = parse_search(run(search_deck(netlist, header, corner), "search", folder))
    run(timing_deck(netlist, header, corner, up, down), "timing", folder)
    columns = read_data(folder, "timing.data", ("v(clk)", "v(q)", "v(qb)", "v(inp)", "v(inn)", "v(sp)",
                                                "v(sn)", "i(vavdd)", "i(vdvdd)"))
    return timing_figures(columns)


def offset_bench(netlist, header, folder, corner):
    output = run(search_deck(netlist, header, corner), "search", folder)
    return offset_figures(*parse_search(output))


def dac_bench(netlist, header, folder, corner):
    run(dac_deck(netlist, header, corner), "dac", folder)
    columns = read_data(folder, "dac.data", ("v(bin1p)", "v(bin1n)", "v(bd2p)", "v(bd2n)", "v(d)",
                                             "i(vrefp)", "i(vrefn)", "i(vdvdd)"))
    return dac_figures(columns)


def clock_bench(netlist, header, folder, corner, cells=Path("build/xschem")):
    texts = []
    for cell in ("branch_b", "dac", "comparator"):
        path = Path(cells) / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing; the clock loads are counted from it")
        texts.append(path.read_text())
    loads = clock_loads(*texts)
    run(clock_deck(netlist, header, loads), "clock", folder)
    columns = read_data(folder, "clock.data", [f"v({net})" for net in PHASES] + ["i(vdvdd)"])
    figures = clock_figures(columns)
    figures["idvdd_ua"] = mean_current(columns, "i(vdvdd)", PERIOD, CLOCK_CYCLES * PERIOD) * 1e6
    for net in ("p1", "p1e", "p1b"):
        figures[f"load_{net}_um"] = loads[net]["nmos"] + loads[net]["pmos"]
    return figures


BENCHES = {"comparator": comparator_bench, "offset": offset_bench, "dac": dac_bench, "clock": clock_bench}


def main(argv=None):
    """Run one bench on $SIGNOFF_NETLIST at $SIGNOFF_CORNER and print its figures, or print the limits."""
    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES) + ["limits"])
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench == "limits":
            for name, (value, unit, reason) in limits().items():
                print(f"{name} = {value:.4g}  # {unit}, {reason}")
            return 0
        if not arguments.netlist:
            raise BenchError("no netlist: set SIGNOFF_NETLIST or give --netlist")
        if not arguments.folder:
            raise BenchError("no run folder: set SIGNOFF_DIR or give --folder")
        netlist = Path(arguments.netlist).resolve()
        if not netlist.is_file():
            raise BenchError(f"netlist {netlist} is missing")
        header = None
        if arguments.header:
            header = Path(arguments.header).resolve()
            if not header.is_file():
                raise BenchError(f"header {header} is missing")
        corner = check_corner(arguments.corner)
        figures = BENCHES[arguments.bench](netlist, header, arguments.folder, corner)
    except BenchError as error:
        print(f"quantizer {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
