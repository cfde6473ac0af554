"""Printed summary of the modulator design; the options rerun the measurements its figures come from."""

import argparse
import math
import sys
import time
from dataclasses import replace

import numpy as np

from kohma import ota, results, settling
from kohma.capacitors import (
    CAPACITOR_NAMES, MAIN_UNIT_SIDE_UM, MIM_AREA_FF_PER_UM2, MIM_PERIMETER_FF_PER_UM, ROLES,
    SPLIT_CAPACITORS, TRIM_CODES, TRIM_MID, TRIM_SERIES_UNITS, TRIM_UNIT_SIDE_UM, UNITS, a_capacitor,
    fractional_split, mim_capacitance, notch_hz, split_capacitance, trim_capacitance)
from kohma.faults import fault_predictions
from kohma.headroom import trim_budget
from kohma.integrators import feedback_factor, integrators, output_load, summing_parasitic
from kohma.loop import (
    CHOSEN_TIMING, TIMINGS, check_ntf, loop_ntf, max_pole_radius, nominal_loop, normalised_loop, ntf,
    ntf_zeros_poles, prototype_ntf, random_loops, stf, target_ntf)
from kohma.model_figures import MODEL_PHASES, max_stable_dbfs, sndr_runs, state_figures
from kohma.noise import (
    NOISE_HIGH_HZ, NOISE_IBIAS_UA, NOISE_LOW_HZ, NOISE_PLATEAU_HZ, NOISE_TARGET_DB, closing_scale,
    measure_ota_noise, noise_budget, write_ota_noise)
from kohma.ota import OTA_BENCH_LOAD_FF, OTA_TAIL_UA, measure_ota
from kohma.plan import (
    BAND_HZ, CENTRE_HZ, CORNERS, FS_HZ, FULL_SCALE, INTEGRATORS, OSR, SETTLING_WINDOW_S, VCM, VREFN, VREFP,
    DesignError)
from kohma.report import polynomial, section, table
from kohma.scaling import OTA_SWING, OTA_SWING_MEASURED, SWING_CORNER
from kohma.settling import (
    SETTLING_CASES, as_built_gm, as_built_slew, case_error, gbw_for_window, measure_settling, ota_drive,
    required_tail, settling_error, switch_rc, switch_tau, write_settling)
from kohma.supply import SUPPLY_LIMIT_MA, supply_budget
from kohma.switches import SWITCH_UM_PER_PF, measure_switches, write_switches
from kohma.tuning import a_fixed_part, a_fixed_split, capacitors, drawn_fixed_split, trim_curve


def report_loop():
    proto = prototype_ntf()
    target = target_ntf()
    numerator, denominator = ntf()
    stf_num, stf_den = stf()
    zeros, poles = ntf_zeros_poles()
    rows = [
        ("prototype NTF", polynomial(proto[0]), polynomial(proto[1])),
        ("mapped NTF", polynomial(target[0]), polynomial(target[1])),
        ("realised NTF", polynomial(numerator), polynomial(denominator)),
        ("realised STF", polynomial(stf_num), polynomial(stf_den)),
    ]
    out = [section("NTF (coefficients in z^-1)"), table(("transfer", "numerator", "denominator"), rows)]
    out.append(f"\nzeros: {', '.join(f'{z.real:+.6f}{z.imag:+.6f}j' for z in zeros)}")
    out.append(f"largest pole radius: {np.max(np.abs(poles)):.2e}")
    out.append(f"timing: {CHOSEN_TIMING.description}")

    rows = []
    for timing in TIMINGS.values():
        try:
            loop = normalised_loop(timing)
            check_ntf(*loop_ntf(loop))
            taps = f"dac1 {loop.dac1:g}, dac2 {loop.dac2:g}, coupling {loop.coupling:g}, dac3 {loop.dac3:g}"
            result = "(1 + z^-2)^2, poles at 0"
        except DesignError:
            taps = "none"
            radii = [max_pole_radius(loop) for loop in random_loops(timing, 2000, seed=1)]
            result = f"smallest pole radius over 2,000 random sets {min(radii):.4f}"
        rows.append((timing.name, timing.description, taps, result))
    out.append("")
    out.append(table(("timing", "description", "normalised taps (a = 1, b = 2)", "NTF"), rows))
    return "\n".join(out)


def report_coefficients():
    loop = nominal_loop()
    rows = [
        ("a1", "B1 into A1", "Ca1 / Cfa1", f"{loop.a1:.4f}"),
        ("b1", "A1 into B1", "Cb1 / Cfb1", f"{loop.b1:.4f}"),
        ("input1, dac1", "input and DAC into A1", "Cin1 / Cfa1", f"{loop.input1:.4f}"),
        ("coupling", "B1 into A2", "Cc2 / Cfa2", f"{loop.coupling:.4f}"),
        ("a2", "B2 into A2", "Ca2 / Cfa2", f"{loop.a2:.4f}"),
        ("b2", "A2 into B2", "Cb2 / Cfb2", f"{loop.b2:.4f}"),
        ("dac2", "DAC into A2", "Cd2 / Cfa2", f"{loop.dac2:.4f}"),
        ("a1 b1, a2 b2", "resonator centres", "", f"{loop.a1 * loop.b1:.4f}, {loop.a2 * loop.b2:.4f}"),
        ("quantizer scale", "B2 volts per unit of v", "", f"{loop.quantizer_scale:.4f} V"),
    ]
    return section("Coefficients (nominal ratios)") + table(("coefficient", "path", "ratio", "value"), rows)


def report_scaling():
    peaks, steps = state_figures(-6.0)
    peaks_2, _ = state_figures(-2.0)
    rows = [(name, f"{peaks[i]:.3f}", f"{peaks_2[i]:.3f}", f"{steps[i]:.3f}") for i, name in enumerate(INTEGRATORS)]
    text = section("State scaling (model, 4 phases of 16,384 cycles, volts differential)")
    text += table(("state", "peak at -6 dBFS", "peak at -2 dBFS", "largest step at -6 dBFS"), rows)
    return text, steps


def report_capacitors():
    caps = capacitors("tt")
    unit = mim_capacitance(MAIN_UNIT_SIDE_UM, MAIN_UNIT_SIDE_UM)
    trim = mim_capacitance(TRIM_UNIT_SIDE_UM, TRIM_UNIT_SIDE_UM)
    rows = []
    for name in CAPACITOR_NAMES:
        if name.startswith("Ctrim"):
            drawn = f"{TRIM_CODES - 1} units of {TRIM_UNIT_SIDE_UM} um (1, 2, 4, 8, 16)"
        elif name.startswith("Cser"):
            drawn = f"{TRIM_SERIES_UNITS} trim units"
        elif name.startswith("Ca"):
            whole, side = drawn_fixed_split(int(name[-1]))
            drawn = f"{whole} units + one {side:.3f} um square"
        elif name in SPLIT_CAPACITORS:
            whole, side = fractional_split(name)
            drawn = f"{whole} units + one {side:.3f} um square" if side else f"{whole} units"
        else:
            drawn = f"{UNITS[name]} units"
        value = caps[name] if not name.startswith("Ctrim") else trim
        if name.startswith("Ca"):
            value = split_capacitance(*drawn_fixed_split(int(name[-1])))
        rows.append((name, ROLES[name], drawn, f"{value:.2f}"))
    text = section("Capacitors at tt")
    text += (f"main unit {MAIN_UNIT_SIDE_UM} um square = {unit:.2f} fF, "
             f"trim unit {TRIM_UNIT_SIDE_UM} um square = {trim:.3f} fF "
             f"(area {MIM_AREA_FF_PER_UM2} fF/um2, perimeter {MIM_PERIMETER_FF_PER_UM} fF/um)\n\n")
    text += table(("name", "role", "drawn as", "fF"), rows)
    model = ", ".join(f"Ca{r} {part:.2f} fF ({whole} units + {side:.3f} um)"
                      for r, part in a_fixed_part().items() for whole, side in [a_fixed_split(r)])
    return text + (f"\n\nCa's fixed part is drawn centred on the extracted trim bench's corners "
                   f"(results/trim_centring.csv). The model's own centring, used by every figure "
                   f"below, gives {model}.\n")


def report_trim():
    rows = []
    for r in (1, 2):
        curve = trim_curve(r)
        step = (curve[-1] - curve[0]) / (TRIM_CODES - 1) / 2
        notch = [notch_hz(ab) for ab in curve]
        steps_khz = np.diff(notch) / 1e3
        rows.append((str(r), f"{(curve[0] / 2 - 1) * 100:+.2f} to {(curve[-1] / 2 - 1) * 100:+.2f}",
                     f"{step * 100:.4f}", f"{np.mean(steps_khz):.2f}",
                     f"{np.min(steps_khz) / np.mean(steps_khz):.3f}",
                     f"{(curve[TRIM_MID] / 2 - 1) * 100:+.3f}"))
    caps = capacitors("tt")
    clean = a_capacitor(caps, 1, TRIM_MID)
    loaded = a_capacitor(caps, 1, TRIM_MID, node_parasitic=1.0)
    step_clean = trim_capacitance(1, caps["Ctrim1"], caps["Cser1"])
    step_loaded = trim_capacitance(1, caps["Ctrim1"], caps["Cser1"], node_parasitic=1.0)
    text = section("Trim (code 0..31, offset binary, 2:1 series attenuator)")
    text += (f"1 fF on the trim's middle node: a*b at code 16 {(loaded / clean - 1) * 100:+.4f} %, "
             f"step {(step_loaded / step_clean - 1) * 100:+.2f} %\n\n")
    text += table(("resonator", "a*b range at tt (%)", "step (% of a*b)", "step (kHz)",
                   "smallest step / mean", "a*b - 2 at code 16, ideal OTA (%)"), rows)

    rows = []
    for row in trim_budget():
        low, centre, high = row["codes"]
        rows.append((str(row["resonator"]), row["corner"], f"{row['mim_shift'] * 100:+.3f}",
                     f"{row['pull'] * 100:+.3f}", f"{row['sigma4'] * 100:.3f}",
                     f"{high:.1f} / {centre:.1f} / {low:.1f}", f"{row['headroom']:.1f}"))
    text += "\n\n" + table(("resonator", "corner", "MIM shift (%)", "gain and settling (%)",
                            "4 sigma (%)", "code at -4/0/+4 sigma", "headroom (steps)"), rows)
    return text


def report_ota(steps):
    corner = "ss_hot"
    caps = capacitors(corner)
    rows = []
    tails = []
    for integrator, step in zip(integrators(caps), steps):
        beta = feedback_factor(integrator, corner)
        load = output_load(integrator, beta, corner)
        tail = required_tail(step, integrator, corner)
        tails.append(tail)
        gm, slew = ota_drive(tail, integrator, corner)
        error_built = settling_error(SETTLING_WINDOW_S, step, as_built_gm(corner),
                                     as_built_slew(integrator, corner), integrator, corner)
        rows.append((integrator.name, f"{summing_parasitic(integrator, corner):.0f}", f"{beta:.3f}",
                     f"{load:.0f}", f"{step:.3f}", f"{gbw_for_window(beta) / 1e6:.1f}",
                     f"{tail:.0f}", f"{gm / (2 * math.pi * OTA_BENCH_LOAD_FF * 1e-15) / 1e6:.1f}",
                     f"{slew / 1e6:.0f}", f"{error_built * 100:.3f}"))
    text = section("OTA targets at ss_hot (45 ns window, 0.1 %)")
    text += (f"switches {SWITCH_UM_PER_PF:g} um per pF: R_on C {switch_rc(corner) * 1e9:.2f} ns, "
             f"fitted switch pole {switch_tau(corner) * 1e9:.2f} ns; slew derating {ota.SLEW_DERATING:.2f}\n\n")
    text += table(("integrator", "Cp (fF)", "beta", "load (fF)", "largest step (V)",
                   "GBW, one pole (MHz)", "tail (uA)", "GBW in bench load (MHz)", "slew (V/us)",
                   "error as built (%)"), rows)

    rows = [(case.label, case.corner, f"{case.measured * 100:.3f}", f"{case_error(case) * 100:.3f}")
            for case in settling.SETTLING_RUNS]
    text += "\n\n" + table(("settling run", "corner", "ngspice (%)", "model (%)"), rows)

    tail = max(tails)
    built = ota.OTA_AS_BUILT[corner]
    scale = tail / OTA_TAIL_UA
    rows = [
        ("DC gain, worst corner (dB)", "66",
         f"{built['gain_db']:.1f} (extracted {built['extracted_gain_db']:.1f})"),
        ("GBW in the bench load, ss_hot (MHz)", f"{built['gbw_hz'] * scale / 1e6:.1f}",
         f"{built['gbw_hz'] / 1e6:.1f} (extracted {built['extracted_gbw_hz'] / 1e6:.1f})"),
        ("tail current (uA)", f"{tail:.0f}", f"{OTA_TAIL_UA:.0f}"),
        ("slew rate in the bench load (V/us)", f"{ota.OTA_SLEW_V_PER_US * scale:.0f}", f"{ota.OTA_SLEW_V_PER_US:.0f}"),
        ("linear swing, differential (V)", f"+/- {OTA_SWING:.3f}",
         f"+/- {OTA_SWING_MEASURED[SWING_CORNER]:.3f} ({SWING_CORNER})"),
        ("current of one OTA (uA)", f"{built['current_ua'] * scale:.0f}", f"{built['current_ua']:.0f}"),
        ("four OTAs (mA)", f"{4 * built['current_ua'] * scale / 1000:.2f}",
         f"{4 * built['current_ua'] / 1000:.2f}"),
    ]
    text += "\n\n" + table(("figure", "target", "as built"), rows)
    return text


def report_noise():
    rows = []
    for corner in CORNERS:
        budget = noise_budget(corner)
        ktc, ota = budget["ktc_v2"], budget["ota_v2"]
        rows.append((corner, f"{CORNERS[corner]['temp_c']:g}",
                     *(f"{math.sqrt(ktc[name]) * 1e6:.1f}" for name in INTEGRATORS),
                     *(f"{math.sqrt(ota[name]) * 1e6:.1f}" for name in INTEGRATORS),
                     f"{math.sqrt(budget['total_v2']) * 1e6:.1f}", f"{budget['ktc_snr_db']:.1f}",
                     f"{budget['snr_db']:.1f}"))
    text = section("Noise, input-referred in band (uV rms), SNR at -6 dBFS")
    text += table(("corner", "temp (C)", "kT/C A1", "B1", "A2", "B2", "OTA A1", "B1", "A2", "B2", "total",
                   "SNR, kT/C (dB)", "SNR (dB)"), rows)
    rows = []
    for corner in CORNERS:
        budget = noise_budget(corner)
        scale = closing_scale(corner)
        rows.append((corner, f"{budget['snr_db']:.1f}", f"{NOISE_TARGET_DB - budget['snr_db']:+.1f}",
                     f"{scale:.2f}", f"{capacitors('tt')['Cfb1'] * scale:.0f}"))
    text += "\n\n" + table(("corner", "SNR (dB)", f"short of {NOISE_TARGET_DB:g} dB", "resonator 1 C and I scale",
                             "Cfb1 then, at tt (fF)"), rows)
    return text


def report_supply():
    budget = supply_budget()
    rows = [(label, f"{value:.1f}") for label, value in budget["avdd"]]
    rows.append(("AVDD total", f"{budget['avdd_total_ua']:.1f}"))
    text = section(f"Supply at ss_hot against the {SUPPLY_LIMIT_MA:g} mA row (uA)")
    text += table(("AVDD branch", "current (uA)"), rows)
    text += "\n\n" + table(("input", "mean current (uA)"), [(label, f"{value:.2f}")
                                                              for label, value in budget["inputs"]])
    scale = closing_scale("ss_hot")
    closing = supply_budget(resonator1_scale=scale)
    text += (f"\n\nresonator 1's capacitors and OTA current x {scale:.2f} reach {NOISE_TARGET_DB:g} dB at ss_hot "
             f"and draw {closing['avdd_total_ua'] / 1000:.2f} mA from AVDD")
    return text


def report_model():
    rows = []
    built = ota.OTA_AS_BUILT["ss_hot"]["gain_db"]
    for label, options in (("ideal OTA", {}), ("66 dB", {"ota_gain": 10 ** (66 / 20)}),
                           (f"{built:g} dB (as built, ss_hot)", {"ota_gain": 10 ** (built / 20)}),
                           ("60 dB", {"ota_gain": 10 ** (60 / 20)}),
                           ("ideal OTA, kT/C and OTA noise at tt", {"noise_corner": "tt"})):
        mean, spread = sndr_runs(16384, MODEL_PHASES, **options)
        rows.append((label, f"{mean:.1f}", f"{spread:.1f}"))
    text = section("Model SNDR at -6 dBFS, 16,384 points, 4 phases")
    text += table(("OTA gain", "mean (dB)", "spread (dB)"), rows)
    text += (f"\n\nmodel stability ladder (clip at {1.5 * OTA_SWING:.2f} V, 5 % beyond {OTA_SWING:.3f} V): "
             f"{max_stable_dbfs()} dBFS")
    return text


def report_faults():
    rows = []
    for label, short, long in fault_predictions():
        rows.append((label, f"{short[0]:.1f} +/- {short[1]:.1f}", f"{long[0]:.1f} +/- {long[1]:.1f}"))
    for label, short, long in fault_predictions(noise_corner="tt"):
        rows.append((label + ", noise at tt", f"{short[0]:.1f} +/- {short[1]:.1f}",
                     f"{long[0]:.1f} +/- {long[1]:.1f}"))
    text = section("Planted faults, SNDR at -6 dBFS over 20 phases (mean +/- standard deviation)")
    return text + table(("case", "2,048 points (dB)", "16,384 points (dB)"), rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the loop design of the bandpass modulator.")
    parser.add_argument("--faults", action="store_true", help="also predict the planted faults (slower)")
    parser.add_argument("--switches", action="store_true", help="measure the switch figures with ngspice")
    parser.add_argument("--settling", action="store_true",
                        help="rerun the integrator settling cases with ngspice (about 4 minutes)")
    parser.add_argument("--ota-figures", action="store_true",
                        help="measure the OTA's current, capacitances and slew rate with ngspice")
    parser.add_argument("--ota-noise", action="store_true",
                        help="measure the OTA's noise in every integrator with ngspice .noise")
    parser.add_argument("--ibias", type=float, default=10.0,
                        help="OTA bias current in uA for --ota-noise; only 10 uA updates results/ota_noise.csv")
    parser.add_argument("--ota", default="build/xschem/ota.spice",
                        help="OTA netlist for --settling, --ota-figures and --ota-noise")
    parser.add_argument("--results", default=None,
                        help="folder of the result files the measurements write (default results/)")
    args = parser.parse_args(argv)

    started = time.time()
    generator = results.command_line("kohma.design", sys.argv[1:] if argv is None else argv)
    if args.settling:
        try:
            recorded = [f"{case.measured * 100:.4f}" for case in settling.read_settling(folder=args.results)]
        except results.ResultError:
            recorded = ["none"] * len(SETTLING_CASES)
        measured = measure_settling(ota_netlist=args.ota)
        write_settling(measured, generator, folder=args.results)
        rows = [(case.label, case.corner, f"{value * 100:.4f}", before, f"{case_error(replace(case, measured=value)) * 100:.4f}")
                for case, value, before in zip(SETTLING_CASES, measured, recorded)]
        print(section("Integrator settling, error at 45 ns"))
        print(table(("case", "corner", "ngspice now (%)", "recorded (%)", "model (%)"), rows))
        print(f"\nrun time {time.time() - started:.0f} s")
        return 0
    if args.ota_figures:
        measured = measure_ota(args.ota)
        ota.write_figures(measured, generator, folder=args.results)
        rows = [(corner, f"{f['current_ua']:.1f}", f"{f['input_ff']:.1f}", f"{f['output_ff']:.1f}",
                 f"{f['slew_v_per_us']:.1f}") for corner, f in measured.items()]
        print(section(f"OTA {args.ota}, 10 MHz capacitance a side, slew 10 to 90 % of a 2 V step"))
        print(table(("corner", "AVDD current (uA)", "input (fF)", "output (fF)", "slew (V/us)"), rows))
        return 0
    if args.ota_noise:
        measured = measure_ota_noise(args.ota, args.ibias)
        # only the run at the budget's bias replaces the recorded figures
        if args.ibias == NOISE_IBIAS_UA:
            write_ota_noise(measured, args.ibias, generator, folder=args.results)
        rows = [(corner, name, f"{f['total_v'] * 1e6:.1f}", f"{f['density'] * 1e9:.1f}",
                 f"{f['hand_v'] * 1e6:.1f}") for (corner, name), f in measured.items()]
        print(section(f"OTA {args.ota} at IBIAS {args.ibias:g} uA, closed-loop output noise, "
                      f"{NOISE_LOW_HZ / 1e6:g} MHz to {NOISE_HIGH_HZ / 1e9:g} GHz"))
        print(table(("corner", "integrator", "ngspice (uV rms)", f"density at {NOISE_PLATEAU_HZ / 1e6:g} MHz "
                     "(nV/rtHz)", "one-pole estimate (uV rms)"), rows))
        print(f"\nrun time {time.time() - started:.0f} s")
        return 0
    if args.switches:
        measured = measure_switches()
        write_switches(measured, generator, folder=args.results)
        rows = [(corner, f"{f['ron_ohm']:.1f}", f"{f['on_ff']:.2f}", f"{f['off_ff']:.2f}")
                for corner, f in measured.items()]
        print(section("hv nmos switch, w = 8 um, l = 0.45 um, at VCM"))
        print(table(("corner", "R_on (ohm)", "C on (fF)", "C off (fF)"), rows))
        return 0

    print(f"fs {FS_HZ / 1e6:g} MHz, centre {CENTRE_HZ / 1e6:g} MHz, band {BAND_HZ / 1e3:g} kHz, OSR {OSR:g}")
    print(f"VREFP {VREFP} V, VREFN {VREFN} V, VCM {VCM} V, full scale {FULL_SCALE:g} V differential")
    print(report_loop())
    print(report_coefficients())
    scaling, steps = report_scaling()
    print(scaling)
    print(report_capacitors())
    print(report_trim())
    print(report_ota(steps))
    print(report_noise())
    print(report_supply())
    print(report_model())
    if args.faults:
        print(report_faults())
    print(f"\nrun time {time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
