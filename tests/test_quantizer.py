import math
import os
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from kohma import plan, quantizer
from kohma.quantizer import BenchError

ROOT = Path(__file__).resolve().parents[1]
PERIOD = quantizer.PERIOD
VDD = quantizer.DVDD


# limits

def spec_rows():
    config = tomllib.loads((ROOT / "signoff" / "modulator.toml").read_text())
    return {row["name"]: row for row in config.get("spec", [])}


def test_rows_hold_the_limits_from_the_loop():
    rows = spec_rows()
    for name, (value, unit, _) in quantizer.limits().items():
        row = rows[name]
        assert row["unit"] == unit
        if "max" in row:
            assert row["max"] <= value + 1e-9
            assert row["max"] == pytest.approx(value, rel=0.01, abs=1e-9)
        if "min" in row:
            low = -value if name == "comparator_offset" else value
            assert row["min"] >= low - 1e-9
            assert row["min"] == pytest.approx(low, rel=0.01, abs=1e-9)


def test_limits_by_hand():
    limits = quantizer.limits()
    assert limits["comparator_offset"][0] == pytest.approx(0.1 * 150)
    assert limits["comparator_decision_time"][0] == pytest.approx(45)
    assert limits["comparator_kickback"][0] == pytest.approx(1e-3 * 1.018e3, rel=0.01)
    assert limits["dac_settling"][0] == pytest.approx(math.log(1000) * 3.885, rel=0.01)
    assert limits["dac_vcm_hold"][0] == pytest.approx(1.0)


def test_offset_at_twice_the_limit_leaves_the_states():
    limit = quantizer.limits()["comparator_offset"][0] * 1e-3
    clean = quantizer.offset_effect(0.0, cycles=4096, phases=(0.0, 1.1))
    shifted = quantizer.offset_effect(2 * limit, cycles=4096, phases=(0.0, 1.1))
    assert np.all(shifted < 1.05 * clean)


def test_large_offset_moves_the_states():
    clean = quantizer.offset_effect(0.0, cycles=4096, phases=(0.0, 1.1))
    shifted = quantizer.offset_effect(0.1, cycles=4096, phases=(0.0, 1.1))
    assert np.max(shifted / clean) > 1.2


def test_b2_source_by_hand():
    resistance, capacitance = quantizer.b2_source("tt")
    feedback = 250.0615
    beta = feedback / (feedback + 78.7 + 40.0)
    gm = 2 * math.pi * 114.1e6 * 710e-15
    assert resistance == pytest.approx(1 / (beta * gm), rel=1e-3)
    assert capacitance == pytest.approx((33.1 + feedback * (1 - beta)) * 1e-15, rel=1e-3)


def test_unknown_corner_fails():
    with pytest.raises(BenchError, match="corner"):
        quantizer.check_corner("nokit")


# data and crossings

def table(names, rows):
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def test_table_reads():
    columns = quantizer.read_table(table(["v(a)"], [[0, 1], [1e-9, 2]]), ["v(a)"])
    assert columns["v(a)"].tolist() == [1, 2]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(b)\n0 1\n1e-9 2\n", "missing"),
    ("time v(a)\n0 1\n1e-9 x\n", "garbled"),
    ("time v(a)\n0 1\n1e-9 nan\n", "NaN"),
    ("time v(a)\n0 1\n", "garbled"),
    ("time v(a)\n1e-9 1\n0 2\n", "order"),
])
def test_bad_table_fails(text, message):
    with pytest.raises(BenchError, match=message):
        quantizer.read_table(text, ["v(a)"])


def test_crossings_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 0.0, 2.0])
    assert quantizer.crossings(time, value, 1.0, +1).tolist() == [0.5, 2.5]
    assert quantizer.crossings(time, value, 1.0, -1).tolist() == [1.5]


# decision time

def decision_columns(delays, signs, step=0.05e-9):
    """Clock from CLOCK_RISE each period, Q moving to the sign of each clock a delay after the edge."""
    time = np.arange(0, len(signs) * PERIOD, step)
    phase = (time % PERIOD) - quantizer.CLOCK_RISE
    clock = np.clip(phase / quantizer.EDGE, 0, 1) * VDD
    clock[phase > quantizer.CLOCK_FALL - quantizer.CLOCK_RISE] = 0.0
    q = np.zeros_like(time)
    level = VDD if signs[0] > 0 else 0.0
    edge_mid = quantizer.CLOCK_RISE + quantizer.EDGE / 2
    for k, (delay, sign) in enumerate(zip(delays, signs)):
        start = k * PERIOD + edge_mid + delay
        target = VDD if sign > 0 else 0.0
        ramp = np.clip((time - start) / 0.2e-9 + 0.5, 0, 1)
        inside = (time >= k * PERIOD) & (time < (k + 1) * PERIOD)
        q[inside] = level + (target - level) * ramp[inside]
        level = target
    return {"time": time, "v(clk)": clock, "v(q)": q}


def test_decision_times_pick_the_slowest_either_order():
    signs = [1, -1, 1, -1]
    for delays in ([1e-9, 2e-9, 3e-9, 1e-9], [1e-9, 3e-9, 2e-9, 1e-9]):
        measured = quantizer.decision_times(decision_columns(delays, signs), signs)
        assert max(measured) == pytest.approx(3e-9, abs=0.05e-9)


def test_decision_just_past_the_window():
    signs = [1, -1]
    measured = quantizer.decision_times(decision_columns([1e-9, 45.2e-9], signs), signs)
    assert max(measured) * 1e9 > quantizer.limits()["comparator_decision_time"][0]


def test_wrong_decision_fails():
    signs = [1, -1, 1]
    columns = decision_columns([1e-9, 1e-9, 1e-9], [1, 1, 1])
    with pytest.raises(BenchError, match="did not go"):
        quantizer.decision_times(columns, signs)


def test_missing_clock_fails():
    signs = [1, -1]
    columns = decision_columns([1e-9, 1e-9], signs)
    columns["v(clk)"] = np.zeros_like(columns["time"])
    with pytest.raises(BenchError, match="clock edges"):
        quantizer.decision_times(columns, signs)


# kickback

def kick_columns(residual_at_rise, residual_at_fall, clocks=3, step=0.1e-9):
    time = np.arange(0, clocks * PERIOD, step)
    kick = np.zeros_like(time)
    edges = ((quantizer.CLOCK_RISE, quantizer.CLOCK_FALL, residual_at_rise),
             (quantizer.CLOCK_FALL, PERIOD + quantizer.CLOCK_RISE, residual_at_fall))
    for k in range(1, clocks):
        for edge, following, left in edges:
            at, until = k * PERIOD + edge, k * PERIOD + following
            # a spike of 10 mV that decays to the given residual 1 ns before the next edge
            tau = (until - 1e-9 - at) / math.log(0.01 / left)
            inside = (time >= at) & (time < until)
            kick[inside] += 0.01 * np.exp(-(time[inside] - at) / tau)
    zero = np.zeros_like(time)
    return {"time": time, "v(inp)": kick / 2 + 1.65, "v(inn)": -kick / 2 + 1.65, "v(sp)": zero + 1.65,
            "v(sn)": zero + 1.65}


def test_kickback_takes_the_larger_residual_either_edge():
    limit = quantizer.limits()["comparator_kickback"][0] * 1e-3
    for rise, fall in ((1.2 * limit, 0.2 * limit), (0.2 * limit, 1.2 * limit)):
        peak, residual = quantizer.kickback(kick_columns(rise, fall), 3)
        assert residual == pytest.approx(1.2 * limit, rel=0.05)
        assert residual > limit
        assert peak == pytest.approx(0.01, rel=0.05)


def test_kickback_needs_a_whole_window():
    columns = kick_columns(1e-4, 1e-4, clocks=1)
    with pytest.raises(BenchError, match="no clock edge"):
        quantizer.kickback(columns, 1)


# offset search

def search_log(up=(0.0011, 0.0012), down=(-0.0009, -0.0008), first_up=0.0, first_down=3.3):
    return "\n".join([
        f"STEP up 0.001 {first_up} 3.3",
        f"THRESHOLD up {up[0]} {up[1]}",
        f"STEP down -0.001 {first_down} 0",
        f"THRESHOLD down {down[0]} {down[1]}",
    ])


def test_search_reads():
    up, down = quantizer.parse_search(search_log())
    assert up == pytest.approx(0.00115)
    assert down == pytest.approx(-0.00085)


def test_offset_and_hysteresis_either_order():
    forward = quantizer.offset_figures(0.002, -0.001)
    backward = quantizer.offset_figures(-0.001, 0.002)
    assert forward["offset_mv"] == pytest.approx(0.5)
    assert backward["offset_mv"] == pytest.approx(0.5)
    assert forward["hysteresis_mv"] == pytest.approx(3.0)
    assert backward["hysteresis_mv"] == pytest.approx(3.0)


def test_offset_just_past_the_limit():
    limit = quantizer.limits()["comparator_offset"][0]
    figures = quantizer.offset_figures(limit * 1.01e-3 + 1e-5, limit * 1.01e-3 - 1e-5)
    assert figures["offset_mv"] > limit
    figures = quantizer.offset_figures(0.0, -0.0152)
    assert figures["hysteresis_mv"] > quantizer.limits()["comparator_hysteresis"][0]


@pytest.mark.parametrize("log, message", [
    (search_log().replace("THRESHOLD down -0.0009 -0.0008", ""), "no threshold down"),
    (search_log().replace("THRESHOLD up 0.0011 0.0012", "THRESHOLD up 0.0011"), "unreadable"),
    (search_log().replace("THRESHOLD up 0.0011 0.0012", "THRESHOLD up x 0.0012"), "unreadable"),
    (search_log(up=(0.0012, 0.0011)), "no bracket"),
    (search_log(up=(0.03992, 0.04)), "end of the"),
    (search_log(first_up=3.3), "did not settle"),
    (search_log(first_down=1.6), "did not settle"),
    (search_log() + "\nTHRESHOLD up 0.0011 0.0012", "twice"),
    ("", "no threshold"),
])
def test_bad_search_fails(log, message):
    with pytest.raises(BenchError, match=message):
        quantizer.parse_search(log)


# DAC settling

def rc_step(tau, start, stop, v0, v1, step=0.01e-9):
    time = np.arange(0, stop + 5e-9, step)
    value = np.where(time < start, v0, v1 + (v0 - v1) * np.exp(-(time - start) / tau))
    return time, value


def test_settling_of_an_rc_by_hand():
    tau = 2e-9
    time, value = rc_step(tau, 10e-9, 60e-9, 2.15, 1.15)
    took, error = quantizer.settling(time, value, 10e-9, 55e-9, 1.15, 1e-3)
    assert took == pytest.approx(tau * math.log(1.0 / 1e-3), rel=0.01)
    assert error < 1e-6


def test_settling_just_past_the_limit():
    limit = quantizer.limits()["dac_settling"][0] * 1e-9
    tau = 1.01 * limit / math.log(1000)
    time, value = rc_step(tau, 10e-9, 60e-9, 1.15, 2.15)
    took, _ = quantizer.settling(time, value, 10e-9, 55e-9, 2.15, 1e-3)
    assert took > limit


def test_unsettled_plate_is_infinite():
    time, value = rc_step(30e-9, 10e-9, 60e-9, 1.15, 2.15)
    took, error = quantizer.settling(time, value, 10e-9, 55e-9, 2.15, 1e-3)
    assert math.isinf(took)
    assert error > 1e-3


def dac_columns(taus, clocks=4, step=0.02e-9, hold_tau=1e-9):
    """Plates that settle with the given time constants in their DAC phases; Cd2's plates return to
    VCM in phi2 with hold_tau."""
    time = np.arange(0, clocks * PERIOD, step)
    columns = {"time": time}
    rises = {"phi1": quantizer.scloop.PHI1_RISE, "phi2": quantizer.scloop.PHI2_RISE}
    for (name, phase), tau in zip(quantizer.DAC_PLATES, taus):
        held = name in quantizer.HELD_PLATES
        value = np.full_like(time, plan.VCM if held else plan.VREFN)
        for clock in range(clocks):
            start = clock * PERIOD + rises[phase]
            target = plan.VREFP if clock % 2 else plan.VREFN
            begin = plan.VCM if held else plan.VREFN if clock % 2 else plan.VREFP
            inside = (time >= start) & (time < start + quantizer.WINDOW + 1e-9)
            value[inside] = target + (begin - target) * np.exp(-(time[inside] - start) / tau)
            if held:
                value[(time >= start + quantizer.WINDOW + 1e-9) & (time < clock * PERIOD + rises["phi2"])] = target
                start = clock * PERIOD + rises["phi2"]
                inside = (time >= start) & (time < (clock + 1) * PERIOD)
                value[inside] = plan.VCM + (target - plan.VCM) * np.exp(-(time[inside] - start) / hold_tau)
        columns[name] = value
    for name in ("i(vrefp)", "i(vrefn)", "i(vdvdd)"):
        columns[name] = np.zeros_like(time)
    columns["v(d)"] = np.where((time // PERIOD) % 2 == 1, VDD, 0.0)
    return columns


def test_dac_takes_the_slowest_plate_either_order():
    # Cin1's plates move a whole reference step, Cd2's half of one from VCM
    for taus, step in (((1e-9, 2e-9, 1e-9, 1e-9), 1.0), ((1e-9, 1e-9, 1e-9, 2e-9), 0.5)):
        figures = quantizer.dac_figures(dac_columns(taus), first_clock=1, clocks=4)
        assert figures["settling_ns"] == pytest.approx(2 * math.log(step / 1e-3), rel=0.02)


def test_register_one_clock_late_fails():
    columns = dac_columns((1e-9,) * 4)
    columns["v(d)"] = VDD - columns["v(d)"]
    with pytest.raises(BenchError, match="not the decision"):
        quantizer.dac_figures(columns, first_clock=1, clocks=4)


def test_register_stuck_halfway_fails():
    columns = dac_columns((1e-9,) * 4)
    columns["v(d)"] = np.full_like(columns["time"], VDD / 2)
    with pytest.raises(BenchError, match="undecided"):
        quantizer.dac_figures(columns, first_clock=1, clocks=4)


def test_vcm_hold_by_hand():
    figures = quantizer.dac_figures(dac_columns((1e-9,) * 4, hold_tau=2e-9), first_clock=1, clocks=4)
    # half a reference step down to 1 mV
    assert figures["vcm_settling_ns"] == pytest.approx(2 * math.log(0.5 / 1e-3), rel=0.02)
    assert figures["vcm_error_mv"] < 1e-6


def test_vcm_hold_just_past_the_limit_either_plate():
    limit = quantizer.limits()["dac_vcm_hold"][0] * 1e-3
    for name in quantizer.HELD_PLATES:
        columns = dac_columns((1e-9,) * 4)
        time = columns["time"]
        release = 2 * PERIOD + quantizer.scloop.PHI2_RISE + quantizer.WINDOW - quantizer.scloop.EARLY
        columns[name] = np.where(np.abs(time - release) < 5e-9, columns[name] + 1.01 * limit, columns[name])
        figures = quantizer.dac_figures(columns, first_clock=1, clocks=4)
        assert figures["vcm_error_mv"] == pytest.approx(1.01 * limit * 1e3, rel=1e-3)
        assert math.isinf(figures["vcm_settling_ns"])


def test_garbled_plate_record_fails():
    columns = dac_columns((1e-9,) * 4)
    names = ["v(bin1p)", "v(bin1n)", "v(bd2p)", "v(bd2n)", "v(d)", "i(vrefp)", "i(vrefn)", "i(vdvdd)"]
    rows = [" ".join(["time"] + names)]
    for k, t in enumerate(columns["time"]):
        values = [f"{columns[name][k]:.6e}" for name in names]
        if k == 3000:
            values[3] = "1.65e+0-"
        rows.append(" ".join([f"{t:.6e}"] + values))
    with pytest.raises(BenchError, match="garbled"):
        quantizer.read_table("\n".join(rows), names)


# clock figures

def phase_wave(time, on, off, edge=0.5e-9, period=PERIOD):
    """Trapezoid that starts rising at on and starts falling at off, every period."""
    t = time % period
    rising = np.clip((t - on) / edge, 0, 1)
    falling = np.clip((t - off) / edge, 0, 1)
    return (rising - falling) * VDD


def clock_columns(gap1=3e-9, gap2=3e-9, early=1e-9, cycles=4, step=0.02e-9):
    time = np.arange(0, cycles * PERIOD, step)
    # phase 2 first half, phase 1 second half
    p2_on, p2_off = 5e-9, 5e-9 + 40e-9
    p1_on = p2_off + early + 0.5e-9 + gap2
    p1_off = PERIOD + p2_on - gap1 - early - 0.5e-9
    columns = {"time": time}
    for k, (on, off) in ((1, (p1_on, p1_off)), (2, (p2_on, p2_off))):
        columns[f"v(p{k})"] = phase_wave(time, on, off + early) + phase_wave(time, on - PERIOD, off + early - PERIOD)
        columns[f"v(p{k}e)"] = phase_wave(time, on, off) + phase_wave(time, on - PERIOD, off - PERIOD)
        columns[f"v(p{k}b)"] = VDD - columns[f"v(p{k})"]
    return columns


def test_clock_figures_by_hand():
    figures = quantizer.clock_figures(clock_columns(), first=1, cycles=3)
    # 10 % points: a 0.5 ns edge spends 0.05 ns below 10 %
    assert figures["nonoverlap_ns"] == pytest.approx(3.0 + 0.1, abs=0.03)
    assert figures["early_margin_ns"] == pytest.approx(1.0 + 0.05 - 0.45, abs=0.03)
    # phase 2's early phase starts rising at 5 ns and falling at 45 ns, each 0.05 ns from 10 %
    assert figures["early_width_ns"] == pytest.approx(40.0 + 0.4, abs=0.03)


def test_transfer_window_by_hand():
    # phase 2's early phase starts rising at 5 ns and falling at 45 ns, each edge 0.5 ns, so it
    # crosses 79 % at 5.395 ns and 45.105 ns: 40 - 0.5 * (2 * 0.79 - 1) ns
    columns = clock_columns()
    assert quantizer.transfer_window(columns, first=1, cycles=3) * 1e9 == pytest.approx(40 - 0.5 * 0.58, abs=0.02)


def test_transfer_window_takes_the_shorter_phase_either_order():
    for early in (1e-9, 2e-9):
        for swap in (False, True):
            columns = clock_columns(early=early)
            if swap:
                columns["v(p1e)"], columns["v(p2e)"] = columns["v(p2e)"], columns["v(p1e)"]
            widths = [quantizer.transfer_window({"time": columns["time"], "v(p1e)": columns[f"v(p{k}e)"],
                                                 "v(p2e)": columns[f"v(p{k}e)"]}, first=1, cycles=3)
                      for k in (1, 2)]
            assert quantizer.transfer_window(columns, first=1, cycles=3) == pytest.approx(min(widths))


def test_transfer_window_just_past_the_limit():
    # a 43 ns early pulse above 79 % less 0.1 ns reads under the 43 ns row
    time = np.arange(0, 3 * PERIOD, 0.02e-9)
    high = 43.0e-9 - 0.1e-9 + 0.5e-9 * 0.58
    wave = phase_wave(time, 5e-9, 5e-9 + high)
    other = phase_wave(time, 52e-9, 52e-9 + 45e-9)
    window = quantizer.transfer_window({"time": time, "v(p1e)": wave, "v(p2e)": other}, first=1, cycles=3)
    assert window * 1e9 == pytest.approx(42.9, abs=0.02)
    assert window * 1e9 < quantizer.limits()["clock_transfer_window"][0]


def test_transfer_window_without_a_rise_fails():
    columns = clock_columns()
    columns["v(p1e)"] = np.zeros_like(columns["time"])
    with pytest.raises(BenchError):
        quantizer.transfer_window(columns, first=1, cycles=3)


def test_clock_takes_the_smaller_gap_either_order():
    for gaps in ((2.5e-9, 4e-9), (4e-9, 2.5e-9)):
        figures = quantizer.clock_figures(clock_columns(*gaps), first=1, cycles=3)
        assert figures["nonoverlap_ns"] == pytest.approx(2.6, abs=0.03)


def test_clock_gap_just_past_the_limit():
    figures = quantizer.clock_figures(clock_columns(1.85e-9, 4e-9), first=1, cycles=3)
    assert figures["nonoverlap_ns"] < quantizer.limits()["clock_nonoverlap"][0]


def test_early_phase_after_its_late_phase_reads_negative():
    figures = quantizer.clock_figures(clock_columns(early=-1e-9), first=1, cycles=3)
    assert figures["early_margin_ns"] < 0


def test_glitching_phase_fails():
    columns = clock_columns()
    time = columns["time"]
    glitch = (time > PERIOD + 20e-9) & (time < PERIOD + 21e-9)
    columns["v(p2e)"] = np.where(glitch, 0.0, columns["v(p2e)"])
    with pytest.raises(BenchError, match="turns off"):
        quantizer.clock_figures(columns, first=1, cycles=3)


def test_short_clock_record_fails():
    columns = clock_columns(cycles=1)
    with pytest.raises(BenchError):
        quantizer.clock_figures(columns, first=1, cycles=3)


# clock loads

NETLIST = """.subckt cell A B
XM1 A PS B VSS sg13_hv_nmos w=8u l=0.45u ng=4 m=1
XM2 A PSB B AVDD sg13_hv_pmos w=8u l=0.45u ng=4 m=1
XM3 A PT B VSS sg13_hv_nmos w=8u l=0.45u ng=4 m=2
.ends
"""


def test_gate_widths_count_m():
    widths = quantizer.gate_widths(NETLIST, ("PS", "PSB", "PT"))
    assert widths["PS"] == {"nmos": 8.0, "pmos": 0.0}
    assert widths["PSB"] == {"nmos": 0.0, "pmos": 8.0}
    assert widths["PT"]["nmos"] == 16.0


@pytest.mark.parametrize("line, message", [
    ("XM4 A PS B", "unreadable"),
    ("XM4 A PS B VSS sg13_hv_nmos l=0.45u", "without w"),
    ("XM4 A PS B VSS resistor w=1u", "unknown device"),
])
def test_bad_device_line_fails(line, message):
    with pytest.raises(BenchError, match=message):
        quantizer.gate_widths(NETLIST + line + "\n", ("PS",))


def test_loads_from_the_built_branch():
    branch = (ROOT / "build" / "xschem" / "branch_b.spice").read_text()
    dac = (ROOT / "build" / "xschem" / "dac.spice").read_text()
    comparator = (ROOT / "build" / "xschem" / "comparator.spice").read_text()
    loads = quantizer.clock_loads(branch, dac, comparator)
    # phi1: 3 sampling branches and one trim array side each on PS (16 um of nmos), the DAC's two
    # tgates on P1 and the comparator's clock; phi1e: the same branches' top-plate switches on PSE
    # (16 um) and 4 transfer branches and one trim side on PT (32 um), which opens on the early phase
    assert loads["p1"]["nmos"] == pytest.approx(4 * 16 + 2 * 4 + 4)
    assert loads["p1e"]["nmos"] == pytest.approx(4 * 16 + 5 * 32)
    assert loads["p1b"]["pmos"] == pytest.approx(4 * 16 + 2 * 4)


def test_empty_branch_fails():
    with pytest.raises(BenchError, match="no switch gates"):
        quantizer.clock_loads("", "", "")


# against ngspice's own measurements

def kit_folder(tmp_path):
    init = ROOT / "build" / ".spiceinit"
    if not init.is_file() or shutil.which("ngspice") is None:
        pytest.fail("build/.spiceinit or ngspice is missing; run make first")
    shutil.copy(init, tmp_path / ".spiceinit")
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    os.environ["PDK"] = "ihp-sg13g2"
    header = tmp_path / "corner.spice"
    header.write_text(".lib cornerMOShv.lib mos_tt\n.temp 27\n")
    return header


def test_decision_time_against_ngspice_measure(tmp_path):
    header = kit_folder(tmp_path)
    netlist = ROOT / "build" / "xschem" / "comparator.spice"
    text = quantizer.timing_deck(netlist, header, "tt")
    edge = PERIOD + quantizer.CLOCK_RISE
    text = text.replace("wrdata timing.data", f"meas tran second trig v(clk) val={VDD / 2} rise=2 "
                        f"targ v(q) val={VDD / 2} fall=1 td={edge}\necho MEASURED $&second\n"
                        "wrdata timing.data")
    output = quantizer.run(text, "timing", tmp_path)
    measured = float(next(line.split()[1] for line in output.splitlines() if line.startswith("MEASURED")))
    columns = quantizer.read_data(tmp_path, "timing.data", ("v(clk)", "v(q)"))
    signs = [1, -1]
    delays = quantizer.decision_times(columns, signs)
    assert delays[0] == pytest.approx(measured, rel=0.02)


def test_offset_search_follows_a_known_shift(tmp_path):
    header = kit_folder(tmp_path)
    netlist = ROOT / "build" / "xschem" / "comparator.spice"
    text = quantizer.search_deck(netlist, header, "tt")
    plain = quantizer.parse_search(quantizer.run(text, "plain", tmp_path))
    # 5 mV more on INP moves both thresholds 5 mV down
    shifted_text = text.replace("ep sp cm d 0 0.5", "vshift cm5 cm 5m\nep sp cm5 d 0 0.5")
    shifted = quantizer.parse_search(quantizer.run(shifted_text, "shifted", tmp_path))
    for before, after in zip(plain, shifted):
        assert after - before == pytest.approx(-0.005, abs=0.2e-3)


def test_dac_settling_against_ngspice_measure(tmp_path):
    header = kit_folder(tmp_path)
    netlist = ROOT / "build" / "xschem" / "dac.spice"
    text = quantizer.dac_deck(netlist, header, "tt")
    start = 3 * PERIOD + quantizer.scloop.PHI2_RISE
    stop = start + quantizer.WINDOW
    quantizer.run(text, "first", tmp_path)
    columns = quantizer.read_data(tmp_path, "dac.data", ("v(bin1p)",))
    final = quantizer.value_at(columns["time"], columns["v(bin1p)"], stop)
    target = plan.VREFP if final > plan.VCM else plan.VREFN
    took, _ = quantizer.settling(columns["time"], columns["v(bin1p)"], start, stop, target, 1e-3)

    level, sense = (target - 1e-3, "rise") if target > plan.VCM else (target + 1e-3, "fall")
    text = text.replace("wrdata dac.data", f"meas tran reach when v(bin1p)={level} {sense}=last "
                        f"from={start} to={stop}\necho MEASURED $&reach\nwrdata dac.data")
    output = quantizer.run(text, "second", tmp_path)
    line = next(line for line in output.splitlines() if line.startswith("MEASURED"))
    assert took == pytest.approx(float(line.split()[1]) - start, rel=0.05)


def test_vcm_settling_against_ngspice_measure(tmp_path):
    header = kit_folder(tmp_path)
    netlist = ROOT / "build" / "xschem" / "dac.spice"
    text = quantizer.dac_deck(netlist, header, "tt")
    start = 3 * PERIOD + quantizer.scloop.PHI2_RISE
    release = start + quantizer.WINDOW - quantizer.scloop.EARLY
    quantizer.run(text, "first", tmp_path)
    columns = quantizer.read_data(tmp_path, "dac.data", ("v(bd2p)",))
    begin = quantizer.value_at(columns["time"], columns["v(bd2p)"], start)
    took, error = quantizer.settling(columns["time"], columns["v(bd2p)"], start, release, plan.VCM, 1e-3)
    assert error < 1e-3

    # the plate comes down from VREFP or up from VREFN
    level, sense = (plan.VCM + 1e-3, "fall") if begin > plan.VCM else (plan.VCM - 1e-3, "rise")
    text = text.replace("wrdata dac.data", f"meas tran reach when v(bd2p)={level} {sense}=last "
                        f"from={start} to={release}\necho MEASURED $&reach\nwrdata dac.data")
    output = quantizer.run(text, "second", tmp_path)
    line = next(line for line in output.splitlines() if line.startswith("MEASURED"))
    assert took == pytest.approx(float(line.split()[1]) - start, rel=0.05)


def test_kick_decays_with_the_source_pole(tmp_path):
    header = kit_folder(tmp_path)
    netlist = ROOT / "build" / "xschem" / "comparator.spice"
    quantizer.run(quantizer.timing_deck(netlist, header, "tt"), "timing", tmp_path)
    columns = quantizer.read_data(tmp_path, "timing.data", ("v(clk)", "v(inp)", "v(inn)", "v(sp)", "v(sn)"))
    time = columns["time"]
    common = (columns["v(inp)"] + columns["v(inn)"]) / 2 - (columns["v(sp)"] + columns["v(sn)"]) / 2
    # the reset edge of clock 2 kicks both inputs; fit the decay from 60 % to 10 % of the peak
    start = 2 * PERIOD + quantizer.CLOCK_FALL + quantizer.EDGE
    keep = (time > start) & (time < start + 5e-9)
    t, kick = time[keep], np.abs(common[keep])
    peak = np.argmax(kick)
    t, kick = t[peak:], kick[peak:]
    band = (kick < 0.6 * kick[0]) & (kick > 0.1 * kick[0])
    slope = np.polyfit(t[band], np.log(kick[band]), 1)[0]
    resistance, capacitance = quantizer.b2_source("tt")
    # by hand: the source's R into its own C and the comparator's input (the input pair's gate, about
    # 8 um x 0.45 um of hv oxide at 2.3 fF/um2 and its overlaps, some 12 fF)
    assert -1 / slope == pytest.approx(resistance * (capacitance + 12e-15), rel=0.3)


def test_clock_figures_against_ngspice_measure(tmp_path):
    header = kit_folder(tmp_path)
    netlist = ROOT / "build" / "xschem" / "clock_gen.spice"
    cells = ROOT / "build" / "xschem"
    loads = quantizer.clock_loads(*[(cells / f"{cell}.spice").read_text() for cell in ("branch_b", "dac", "comparator")])
    text = quantizer.clock_deck(netlist, header, loads)
    low, high = quantizer.LOW * VDD, quantizer.HIGH * VDD
    # phase 2 ends in clock 1 and phase 1 starts; P2B turning its pmos off is the last of phase 2 here
    measures = (f"meas tran off2 when v(p2b)={high} rise=2\n"
                f"meas tran off2n when v(p2)={low} fall=2\n"
                f"meas tran on1 when v(p1e)={low} rise=2\n"
                "echo MEASURED $&off2 $&off2n $&on1\n")
    output = quantizer.run(text.replace("wrdata clock.data", measures + "wrdata clock.data"), "clock", tmp_path)
    line = next(line for line in output.splitlines() if line.startswith("MEASURED"))
    off2, off2n, on1 = (float(word) for word in line.split()[1:4])
    columns = quantizer.read_data(tmp_path, "clock.data", [f"v({net})" for net in quantizer.PHASES])
    figures = quantizer.clock_figures(columns)
    by_measure = on1 - max(off2, off2n)
    assert figures["nonoverlap_ns"] <= by_measure * 1e9 + 0.01
    assert figures["nonoverlap_ns"] == pytest.approx(by_measure * 1e9, abs=0.5)
