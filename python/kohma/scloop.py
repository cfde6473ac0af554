"""The switched-capacitor loop in ngspice with ideal OTAs, compared with the behavioural model."""

import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile
import time
from numbers import Integral, Real
from pathlib import Path

import numpy as np

from kohma import model, spectrum
from kohma.capacitors import UNITS, a_capacitor, nominal_capacitors
from kohma.plan import FS_HZ, FULL_SCALE, INTEGRATORS, SETTLING_WINDOW_S, VCM, VREFN, VREFP
from kohma.tuning import capacitors


class ScloopError(RuntimeError):
    pass


# An OTA gain of 1e4 already costs about 5 dB of SQNR through the integrators' leak, so the
# comparison with the ideal model uses 1e6.
OTA_GAIN = 1e6

# clock, in seconds from the start of each clock period
PERIOD = 1 / FS_HZ
EDGE = 0.5e-9
PHI1_RISE = 2.5e-9
PHI1_FALL = PHI1_RISE + SETTLING_WINDOW_S
PHI2_RISE = PERIOD / 2 + PHI1_RISE
PHI2_FALL = PHI2_RISE + SETTLING_WINDOW_S
EARLY = 1e-9

# Both register pulses sit in the gap after phi2. The DAC register copies the
# decision before the comparator overwrites it, so it always holds v[n-2].
LOAD_RISE = PHI2_FALL + 0.5e-9
LATCH_RISE = PHI2_FALL + 2.0e-9
PULSE_WIDTH = 1.5e-9

DVDD = 3.3
# An off resistance of 1e12 leaves the open top plates nearly floating, and ngspice then stops on
# a too-small timestep. 1e9 leaks less than 1e-6 of a state over the record.
SWITCH_ON_OHM = 100.0
SWITCH_OFF_OHM = 1e9
SWITCH_THRESHOLD = DVDD / 2
SWITCH_HYSTERESIS = 0.1
HOLD_FF = 100.0
STATE_NODES = ("a1", "b1", "a2", "b2")
TONE_TARGET_HZ = 2.505e6


def check_cycles(cycles):
    if isinstance(cycles, bool) or not isinstance(cycles, Integral) or cycles < 1:
        raise ScloopError(f"cycles must be a positive integer, got {cycles!r}")
    return int(cycles)


def stop_time(cycles):
    return cycles * PERIOD + LATCH_RISE + PULSE_WIDTH + 2e-9


def loop_capacitors(codes):
    """Capacitors in fF. codes=None gives the unit counts (a*b = 2), otherwise the tt values with
    the trim branch lumped into each a capacitor at its code."""
    if codes is None:
        caps = nominal_capacitors("tt")
    else:
        caps = capacitors("tt")
        for r, code in zip((1, 2), codes):
            caps[f"Ca{r}"] = a_capacitor(caps, r, code)
    return {name: caps[name] for name in UNITS}


def sine_phase_degrees(frequency, phase):
    """Phase of an ngspice SIN source that reads cos(2 pi f n T + phase) at the input's sampling
    instants, where the falling early phi1 crosses the switch's off threshold."""
    off_level = SWITCH_THRESHOLD - SWITCH_HYSTERESIS
    sampled_at = PHI1_FALL - EARLY + EDGE * (DVDD - off_level) / DVDD
    return math.degrees(phase + math.pi / 2 - 2 * math.pi * frequency * sampled_at)


def clock(name, rise, fall, start=0.0):
    return (f"V{name} {name} 0 PULSE(0 {DVDD:g} {start + rise:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{fall - rise - EDGE:.6e} {PERIOD:.6e})")


def branch(name, side, cap_ff, top, bottom, summing):
    """One half of an input branch: a capacitor, its top-plate switches (to VCM on the sampling
    phase, to the summing node on the transfer phase) and its bottom-plate switches."""
    plate_top, plate_bottom = f"t_{name}{side}", f"p_{name}{side}"
    lines = [f"C{name}{side} {plate_bottom} {plate_top} {cap_ff:.9g}f"]
    lines.append(f"S{name}{side}tv {plate_top} vcm {top[0]} 0 sw")
    lines.append(f"S{name}{side}ts {plate_top} {summing}{side} {top[1]} 0 sw")
    for k, (node, control) in enumerate(bottom):
        lines.append(f"S{name}{side}b{k} {plate_bottom} {node} {control} 0 sw")
    return lines


def integrator(name, feedback_ff, gain):
    """Summing nodes x{name}p/n, outputs {name}p/n, differential VCVS with its output at VCM."""
    half = gain / 2
    return [
        f"C{name}fp x{name}p {name}p {feedback_ff:.9g}f",
        f"C{name}fn x{name}n {name}n {feedback_ff:.9g}f",
        f"E{name}p {name}p vcm x{name}n x{name}p {half:.9g}",
        f"E{name}n {name}n vcm x{name}p x{name}n {half:.9g}",
    ]


def deck(cycles, amplitude_dbfs=-6.0, tone_bin=None, phase=0.0, codes=None, ota_gain=OTA_GAIN,
         dac_delay=2, data_file="scloop.data"):
    """ngspice deck of the loop. dac_delay=1 builds the wrong timing (DAC at once) for the tests."""
    cycles = check_cycles(cycles)
    if dac_delay not in (1, 2):
        raise ScloopError(f"dac_delay must be 1 or 2 clocks, got {dac_delay!r}")
    if not (isinstance(ota_gain, Real) and math.isfinite(ota_gain) and ota_gain > 1):
        raise ScloopError(f"OTA gain {ota_gain!r} must be a finite number above 1")
    try:
        if tone_bin is None:
            tone_bin = spectrum.coherent_bin(cycles, TONE_TARGET_HZ)
        frequency = model.tone_frequency(cycles, tone_bin, None)
    except (model.ModelError, spectrum.SpectrumError) as error:
        raise ScloopError(str(error)) from None
    if not (isinstance(amplitude_dbfs, Real) and math.isfinite(amplitude_dbfs) and amplitude_dbfs <= 0):
        raise ScloopError(f"amplitude {amplitude_dbfs!r} dBFS must be a finite number at or below 0")
    caps = loop_capacitors(codes)
    amplitude = FULL_SCALE * 10 ** (amplitude_dbfs / 20)
    stop = stop_time(cycles)

    lines = [f"* switched-capacitor bandpass loop, ideal OTAs, {cycles} clocks", ""]

    # supplies and references
    lines += [f"Vvcm vcm 0 {VCM:g}", f"Vrefp refp 0 {VREFP:g}",
              f"Vrefn refn 0 {VREFN:g}", ""]

    # input, differential cosine around VCM
    degrees = sine_phase_degrees(frequency, phase)
    lines += [f"Vinp inp 0 SIN({VCM:g} {amplitude / 2:.12g} {frequency:.12g} 0 0 {degrees:.12g})",
              f"Vinn inn 0 SIN({VCM:g} {-amplitude / 2:.12g} {frequency:.12g} 0 0 {degrees:.12g})", ""]

    # clock phases
    lines += [clock("phi1", PHI1_RISE, PHI1_FALL), clock("phi1e", PHI1_RISE, PHI1_FALL - EARLY),
              clock("phi2", PHI2_RISE, PHI2_FALL), clock("phi2e", PHI2_RISE, PHI2_FALL - EARLY),
              clock("load", LOAD_RISE, LOAD_RISE + PULSE_WIDTH),
              clock("latch", LATCH_RISE, LATCH_RISE + PULSE_WIDTH)]

    # The model starts with v = 0, so the DAC holds its bottom plates at VCM until the register
    # has a decision (two clocks, or one for the DAC at once).
    enable_at = dac_delay * PERIOD + 0.5e-9
    lines += [f"Ven en 0 PWL(0 0 {enable_at:.6e} 0 {enable_at + EDGE:.6e} {DVDD:g})", ""]

    # comparator, latch and DAC register
    # The latch holds B2 itself and the decision is taken from the held value. Ties within 1 uV go
    # to +1, as in the model, because B2 is exactly zero for the first two clocks.
    lines += [
        "Ecmp cmp 0 b2p b2n 1",
        "Slatch cmp qh latch 0 sw",
        f"Cqh qh 0 {HOLD_FF:g}f",
        f"Bq q 0 V = v(qh) >= -1e-6 ? {DVDD:g} : 0",
        "Sload q dh load 0 sw",
        f"Cdh dh 0 {HOLD_FF:g}f",
        f"Bd d 0 V = v(dh) >= {DVDD / 2:g} ? {DVDD:g} : 0",
    ]
    bit = "d" if dac_delay == 2 else "q"
    square = DVDD * DVDD
    lines += [
        f"Bup1 up1 0 V = v(phi2) * v({bit}) * v(en) / {square:g}",
        f"Bdown1 down1 0 V = v(phi2) * ({DVDD:g} - v({bit})) * v(en) / {square:g}",
        f"Bmid1 mid1 0 V = v(phi2) * ({DVDD:g} - v(en)) / {DVDD:g}",
        f"Bup2 up2 0 V = v(phi1) * v({bit}) * v(en) / {square:g}",
        f"Bdown2 down2 0 V = v(phi1) * ({DVDD:g} - v({bit})) * v(en) / {square:g}",
        f"Bmid2 mid2 0 V = v(phi1) * ({DVDD:g} - v(en)) / {DVDD:g}",
        "",
    ]

    # integrators
    for name, feedback in (("a1", "Cfa1"), ("b1", "Cfb1"), ("a2", "Cfa2"), ("b2", "Cfb2")):
        lines += integrator(name, caps[feedback], ota_gain)
    lines.append("")

    # Every branch is drawn for the p half, and the n half swaps p and n in its nodes. A branch
    # that subtracts samples the opposite output.
    def both(name, cap, top, bottom, summing):
        out = []
        for side, other in (("p", "n"), ("n", "p")):
            nodes = [(node.replace("@", side).replace("~", other), control) for node, control in bottom]
            out += branch(name, side, caps[cap], top, nodes, summing)
        return out

    # resonator 1: A1 samples the input and B1 in phi1 and transfers in phi2, where Cin1 is the DAC
    lines += both("in1", "Cin1", ("phi1e", "phi2e"),
                  [("in@", "phi1"), ("ref@", "up1"), ("ref~", "down1"), ("vcm", "mid1")], "xa1")
    lines += both("ca1", "Ca1", ("phi1e", "phi2e"), [("b1~", "phi1"), ("vcm", "phi2e")], "xa1")
    lines += both("cb1", "Cb1", ("phi2e", "phi1e"), [("a1@", "phi2"), ("vcm", "phi1e")], "xb1")

    # resonator 2: A2 samples B1 and B2 in phi2 and transfers in phi1, where Cd2 switches the DAC
    lines += both("cc2", "Cc2", ("phi2e", "phi1e"), [("b1@", "phi2"), ("vcm", "phi1e")], "xa2")
    lines += both("ca2", "Ca2", ("phi2e", "phi1e"), [("b2~", "phi2"), ("vcm", "phi1e")], "xa2")
    lines += both("cd2", "Cd2", ("phi2e", "phi1e"),
                  [("vcm", "phi2"), ("ref~", "up2"), ("ref@", "down2"), ("vcm", "mid2")], "xa2")
    lines += both("cb2", "Cb2", ("phi1e", "phi2e"), [("a2@", "phi1"), ("vcm", "phi2e")], "xb2")
    lines.append("")

    lines += [
        f".model sw sw vt={SWITCH_THRESHOLD:g} vh={SWITCH_HYSTERESIS:g} ron={SWITCH_ON_OHM:g} roff={SWITCH_OFF_OHM:g}",
        # Tighter tolerances stop on a too-small timestep at the switch edges. Gear damps the
        # lossless resonators and read 2.8 dB low, so the default trapezoidal rule is kept.
        ".options reltol=1e-4",
        "",
        ".control",
        "set num_threads=1",
        f"tran {PERIOD:.6e} {stop:.6e}",
        "let simulated = time[length(time) - 1]",
        "print simulated",
        "linearize " + " ".join(f"v({node}{side})" for node in STATE_NODES for side in "pn") + " v(q)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} " + " ".join(f"v({node}{side})" for node in STATE_NODES for side in "pn")
        + " v(q)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_deck(text, cycles, ngspice="ngspice", timeout=600, keep=None):
    """Run a deck from deck() and return the bitstream (+1/-1) and the states (cycles x 4, volts
    differential) at the end of every clock."""
    cycles = check_cycles(cycles)
    binary = shutil.which(ngspice)
    if binary is None:
        raise ScloopError(f"{ngspice} is not on PATH, the loop cannot be simulated")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with tempfile.TemporaryDirectory(prefix="scloop.", dir=keep) as work:
        (Path(work) / "scloop.spice").write_text(text)
        try:
            result = subprocess.run([binary, "-b", "scloop.spice"], cwd=work, env=environment,
                                    capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise ScloopError(f"ngspice did not finish within {timeout} s") from None
        log = result.stdout + result.stderr
        if result.returncode != 0:
            raise ScloopError(f"ngspice failed (exit {result.returncode}):\n{log[-2000:]}")
        check_finished(log, cycles)
        data = Path(work) / "scloop.data"
        if not data.exists():
            raise ScloopError(f"ngspice wrote no data file:\n{log[-2000:]}")
        return read_data(data.read_text(), cycles)


def check_finished(log, cycles):
    """linearize fills the whole grid even after an aborted transient, so the last simulated time
    is printed and checked."""
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[:2] == ["simulated", "="]:
            try:
                simulated = float(words[2])
            except ValueError:
                break
            if simulated < stop_time(cycles) * (1 - 1e-9):
                raise ScloopError(f"the transient stopped at {simulated:.4e} s of {stop_time(cycles):.4e} s:\n"
                                  f"{log[-2000:]}")
            return simulated
    raise ScloopError(f"ngspice printed no end time, the transient did not run:\n{log[-2000:]}")


def read_data(text, cycles):
    """Samples at every clock boundary from wrdata's single-scale table."""
    rows = text.strip().splitlines()
    if not rows:
        raise ScloopError("the ngspice data file is empty")
    names = rows[0].split()
    wanted = [f"v({node}{side})" for node in STATE_NODES for side in "pn"] + ["v(q)"]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise ScloopError(f"vectors {', '.join(missing)} are missing from the ngspice data")
    try:
        table = np.array([[float(value) for value in row.split()] for row in rows[1:]])
    except ValueError as error:
        raise ScloopError(f"garbled ngspice data: {error}") from None
    if table.ndim != 2 or table.shape[0] == 0 or table.shape[1] != len(names):
        raise ScloopError(f"garbled ngspice data: {table.shape} against {len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise ScloopError("the ngspice data holds NaN or infinite values")

    # row k is the boundary at k clocks, where every state holds and the latch holds v[k-1]
    times = table[:, names.index("time")] if "time" in names else table[:, 0]
    if table.shape[0] < cycles + 1:
        raise ScloopError(f"ngspice gave {table.shape[0] - 1} clocks, {cycles} were asked")
    expected = np.arange(1, cycles + 1) * PERIOD
    if np.max(np.abs(times[1:cycles + 1] - expected)) > 1e-3 * PERIOD:
        raise ScloopError("the ngspice data is not on the clock grid")
    column = {name: table[1:cycles + 1, names.index(name)] for name in wanted}
    states = np.column_stack([column[f"v({node}p)"] - column[f"v({node}n)"] for node in STATE_NODES])
    level = column["v(q)"]
    if np.any(np.abs(level - DVDD / 2) < DVDD / 4):
        raise ScloopError("the latch holds an undecided level")
    bits = np.where(level > DVDD / 2, 1.0, -1.0)
    return bits, states


def simulate(cycles, amplitude_dbfs=-6.0, tone_bin=None, phase=0.0, codes=None, ngspice="ngspice",
             **options):
    """Bitstream and states of the ngspice loop, and the run time in seconds."""
    text = deck(cycles, amplitude_dbfs, tone_bin, phase, codes, **options)
    started = time.time()
    bits, states = run_deck(text, cycles, ngspice)
    return bits, states, time.time() - started


def agreement(bits, states, model_bits, model_states):
    """Clocks for which both bitstreams agree, and the largest state difference over them (V)."""
    differ = np.flatnonzero(bits != model_bits)
    same = int(differ[0]) if differ.size else bits.size
    error = np.max(np.abs(states[:same] - model_states[:same]), axis=0) if same else np.zeros(4)
    return same, error


def compare(cycles=2048, amplitude_dbfs=-6.0, phase=0.0, codes=None, ngspice="ngspice", **options):
    """Figures of the ngspice loop and the model at the same input, as a name-to-number dict."""
    cycles = check_cycles(cycles)
    tone_bin = spectrum.coherent_bin(cycles, TONE_TARGET_HZ)
    bits, states, seconds = simulate(cycles, amplitude_dbfs, tone_bin, phase, codes, ngspice, **options)
    model_bits, model_states = model.simulate(cycles, amplitude_dbfs, tone_bin=tone_bin, phase=phase,
                                              codes=codes, return_states=True)
    same, error = agreement(bits, states, model_bits, model_states)
    figures = {"cycles": cycles, "tone_bin": tone_bin, "ngspice_s": seconds, "same_bits": same}
    figures["sqnr_ngspice_db"] = spectrum.sndr_db(bits, tone_bin)
    figures["sqnr_model_db"] = spectrum.sndr_db(model_bits, tone_bin)
    figures["sqnr_difference_db"] = figures["sqnr_ngspice_db"] - figures["sqnr_model_db"]
    for k, name in enumerate(INTEGRATORS):
        spice_peak = float(np.max(np.abs(states[:, k])))
        model_peak = float(np.max(np.abs(model_states[:, k])))
        figures[f"peak_{name.lower()}_ngspice_v"] = spice_peak
        figures[f"peak_{name.lower()}_model_v"] = model_peak
        figures[f"peak_{name.lower()}_difference_pct"] = (spice_peak / model_peak - 1) * 100
        figures[f"state_{name.lower()}_error_v"] = float(error[k])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the SC loop in ngspice with ideal OTAs and compare "
                                                 "it with the behavioural model.")
    parser.add_argument("--cycles", type=int, default=2048, help="clock periods, a power of two")
    parser.add_argument("--amplitude", type=float, default=-6.0, help="input in dBFS")
    parser.add_argument("--phase", type=float, default=0.0, help="input phase in radians")
    parser.add_argument("--ota-gain", type=float, default=OTA_GAIN, help="differential VCVS gain")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        figures = compare(args.cycles, args.amplitude, args.phase, ota_gain=args.ota_gain)
    except (ScloopError, spectrum.SpectrumError, model.ModelError) as error:
        print(f"scloop: {error}", file=sys.stderr)
        return 1

    rows = [("SQNR (dB)", figures["sqnr_ngspice_db"], figures["sqnr_model_db"],
             figures["sqnr_difference_db"], "dB")]
    for name in INTEGRATORS:
        key = name.lower()
        rows.append((f"peak {name} (V)", figures[f"peak_{key}_ngspice_v"], figures[f"peak_{key}_model_v"],
                     figures[f"peak_{key}_difference_pct"], "%"))
    print(f"{'figure':<12} {'ngspice':>9} {'model':>9} {'difference':>12}")
    for label, spice, reference, difference, unit in rows:
        print(f"{label:<12} {spice:9.3f} {reference:9.3f} {difference:+9.2f} {unit}")
    print()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"run_time_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
