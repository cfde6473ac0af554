import math
import os
import re
import stat
from pathlib import Path

import numpy as np
import pytest

from kohma import model, plan, sndr_bench, spectrum, top_bench
from kohma.top_bench import BenchError

PERIOD = 1e-7
CLOCKS = sndr_bench.SETTLE_CLOCKS + sndr_bench.POINTS
PORTS = ("OUT CLK VSS AVDD DVDD INP INN VREFP VREFN VCM IBIAS "
         + " ".join(f"TRIM1_{k}" for k in range(5)) + " " + " ".join(f"TRIM2_{k}" for k in range(5))).split()
CHARGES = ("avdd", "dvdd", "vrefp", "vrefn", "vcm", "ibias")


def subckt(ports):
    return ".subckt bandpass_modulator " + " ".join(ports[:8]) + "\n+ " + " ".join(ports[8:]) + "\n.ends\n"


def record_file(path, clocks, bits, states=None, currents=None, vdd=3.3):
    """wrdata record as the deck writes it, with constant currents into the pins (A).

    ngspice's sources see a current into the pin as -current, so each charge
    falls by the current times the time."""
    times = np.arange(clocks + 1) * PERIOD
    out = np.concatenate([[0.0], np.where(np.asarray(bits) > 0, vdd, 0.0)])
    states = states or {}
    columns = [times, out] + [np.concatenate([[0.0], states.get(name, np.zeros(clocks))]) for name in
                              ("A1", "B1", "A2", "B2")]
    currents = currents or {}
    columns += [-currents.get(name, 0.0) * times for name in CHARGES]
    header = " time v(out) a1 b1 a2 b2 " + " ".join(f"q_{name}" for name in CHARGES)
    rows = [header] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(rows) + "\n")


def dithered_bits(clocks, tone_bin, points, amplitude, seed):
    """sign(x + u) with u uniform on +/-1: its mean is x, its error white with variance 1 - x**2."""
    x = amplitude * np.cos(2 * np.pi * tone_bin * np.arange(clocks) / points + 0.3)
    u = np.random.default_rng(seed).uniform(-1, 1, clocks)
    return np.where(x + u >= 0, 1.0, -1.0)


def deck_source(deck, name):
    found = re.search(rf"^V{name} {name} 0 SIN\((\S+) (\S+) (\S+)", deck, flags=re.MULTILINE)
    return float(found.group(2)), float(found.group(3))


def deck_clocks(deck):
    found = re.search(r"^tran (\S+) (\S+)", deck, flags=re.MULTILINE)
    return round(float(found.group(2)) / PERIOD)


# The stand-in ngspice copies the record prepared for the deck's amplitude
# (record_-6.txt in the records folder) to the deck's wrdata file and prints
# the end time. It imports nothing of the project, so that it starts quickly.
STAND_IN = r"""#!/usr/bin/env python3
import math, re, shutil, sys
options = OPTIONS
if options.get("fail"):
    sys.exit(1)
deck = open(sys.argv[-1]).read()
stop = float(re.search(r"^tran \S+ (\S+)", deck, re.MULTILINE).group(1))
swing = float(re.search(r"^Vinp inp 0 SIN\(\S+ (\S+)", deck, re.MULTILINE).group(1))
dbfs = round(20 * math.log10(2 * swing / FULL_SCALE))
name = re.search(r"^wrdata (\S+)", deck, re.MULTILINE).group(1)
damage = options.get("damage", {}).get(str(dbfs))
if damage != "missing":
    shutil.copy(f"{options['records']}/record_{dbfs}.txt", name)
if damage == "garbled":
    lines = open(name).read().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    open(name, "w").write("\n".join(lines) + "\n")
if damage != "no end":
    print(f"end_time = {options.get('stop', stop):.6e}")
"""


def fake_ngspice(folder, records, **options):
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    options = dict(options, records=str(records))
    script.write_text(STAND_IN.replace("OPTIONS", repr(options)).replace("FULL_SCALE", repr(plan.FULL_SCALE)))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script.parent


def run_bench(tmp_path, monkeypatch, bits, arguments=(), currents=None, **options):
    records = tmp_path / "records"
    records.mkdir()
    record_file(records / "record_-6.txt", CLOCKS, bits, currents=currents)
    bin_dir = fake_ngspice(tmp_path, records, **options)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.delenv(top_bench.CODES_VARIABLE, raising=False)
    netlist = tmp_path / "top.spice"
    netlist.write_text(subckt(PORTS))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    return sndr_bench.main(["--netlist", str(netlist), "--header", str(header), "--dir", str(tmp_path / "run"),
                            *arguments])


def figures(text):
    out = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            out[name] = float(value)
    return out


# ports, codes and deck

def test_ports_across_continuation_lines():
    assert top_bench.subckt_ports(subckt(PORTS), top_bench.CELL) == PORTS


@pytest.mark.parametrize("order", [PORTS, PORTS[::-1]])
def test_instance_follows_port_order(order):
    line = top_bench.instance_line(order).split()
    nodes = dict(zip(order, line[1:-1]))
    assert line[-1] == "bandpass_modulator"
    assert nodes["VSS"] == "0" and nodes["OUT"] == "out" and nodes["TRIM2_4"] == "t2_4"


def test_unknown_or_missing_port_fails():
    with pytest.raises(BenchError, match="unknown"):
        top_bench.instance_line(PORTS + ["RESET"])
    with pytest.raises(BenchError, match="missing"):
        top_bench.instance_line(PORTS[:-1])


def test_codes_by_hand():
    assert top_bench.chosen_codes("19,4", {}) == (19, 4)
    assert top_bench.chosen_codes(None, {"KOHMA_TRIM_CODES": "12, 21"}) == (12, 21)
    assert top_bench.chosen_codes("3,3", {"KOHMA_TRIM_CODES": "12,21"}) == (3, 3)
    assert top_bench.chosen_codes(None, {}) == (16, 16)


@pytest.mark.parametrize("text", ["32,1", "1", "a,b", "1,2,3", "-1,4", ""])
def test_bad_codes_fail(text):
    with pytest.raises(BenchError):
        top_bench.parse_codes(text)


def test_deck_drives_the_plan():
    deck = top_bench.deck("h.spice", "n.spice", PORTS, CLOCKS, -6.0, 513 * 10e6 / 2048, (19, 4))
    swing, frequency = deck_source(deck, "inp")
    assert 2 * swing == pytest.approx(10 ** (-6 / 20))
    assert deck_source(deck, "inn") == (-swing, frequency)
    assert frequency == 2504882.8125
    for line in ("Vvrefp vrefp 0 2.15", "Vvrefn vrefn 0 1.15", "Vvcm vcm 0 1.65", "Iibias 0 ibias_source 1e-05",
                 "Vavdd avdd 0 3.3", "Vdvdd dvdd 0 3.3"):
        assert line in deck
    # 19 = 10011 and 4 = 00100, bit 4 the MSB
    for r, k, level in ((1, 0, 3.3), (1, 1, 3.3), (1, 2, 0), (1, 3, 0), (1, 4, 3.3), (2, 2, 3.3), (2, 4, 0)):
        assert f"Vt{r}_{k} t{r}_{k} 0 {level:g}\n" in deck
    assert deck_clocks(deck) == 2176
    assert ".ic v(xdut.a1p)=1.65 v(xdut.a1n)=1.65" in deck and "v(xdut.b2n)=1.65" in deck
    assert "set num_threads=1" in deck


def pulse_levels(line, times):
    low, high, delay, rise, fall, width, period = (float(word) for word in
                                                   line.split("PULSE(")[1].rstrip(")").split())
    phase = np.where(times < delay, -1.0, (times - delay) % period)
    level = np.full(times.shape, low)
    rising = (phase >= 0) & (phase < rise)
    level[rising] = low + (high - low) * phase[rising] / rise
    level[(phase >= rise) & (phase < rise + width)] = high
    falling = (phase >= rise + width) & (phase < rise + width + fall)
    level[falling] = high - (high - low) * (phase[falling] - rise - width) / fall
    return level


def test_clock_crosses_half_at_every_boundary():
    line = top_bench.clock_source(3.3)
    boundaries = np.arange(1, 6) * PERIOD
    assert pulse_levels(line, boundaries) == pytest.approx(np.full(5, 1.65))
    assert np.all(pulse_levels(line, boundaries + 1e-9) == 3.3)
    assert np.all(pulse_levels(line, boundaries + PERIOD / 2 - 1e-9) == 3.3)
    assert np.all(pulse_levels(line, boundaries + PERIOD / 2 + 1e-9) == 0)
    assert pulse_levels(line, np.array([PERIOD / 2]))[0] == 0


# log and record

def test_log_by_hand():
    assert top_bench.check_log("end_time = 2.176000e-04\n", CLOCKS) == pytest.approx(2.176e-4)


@pytest.mark.parametrize("log", ["", "end_time = 1.5e-04\n", "end_time = 2.176e-04x\n", "end_time =\n"])
def test_bad_log_fails(log):
    with pytest.raises(BenchError):
        top_bench.check_log(log, CLOCKS)


def test_record_by_hand(tmp_path):
    bits = np.where(np.arange(16) % 3 == 0, 1.0, -1.0)
    states = {"B2": np.linspace(-1, 1, 16)}
    record_file(tmp_path / "record.txt", 16, bits, states=states)
    record = top_bench.read_record(tmp_path / "record.txt", 16)
    assert np.array_equal(record["bits"], bits)
    assert record["states"]["B2"] == pytest.approx(states["B2"])
    assert record["charges"]["avdd"].size == 17


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "short", "grid", "columns", "undecided"])
def test_bad_record_fails(tmp_path, damage):
    path = tmp_path / "record.txt"
    record_file(path, 64, np.ones(64))
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("\n")
    elif damage == "garbled":
        lines[10] = lines[10].replace("e", "x", 1)
        path.write_text("\n".join(lines))
    elif damage == "short":
        path.write_text("\n".join(lines[:40]))
    elif damage == "grid":
        words = lines[20].split()
        words[0] = f"{float(words[0]) + 5e-9:.12e}"
        lines[20] = " ".join(words)
        path.write_text("\n".join(lines))
    elif damage == "columns":
        path.write_text("\n".join([lines[0].replace(" b2 ", " c2 ")] + lines[1:]))
    else:
        words = lines[30].split()
        words[1] = "1.600000000000e+00"
        lines[30] = " ".join(words)
        path.write_text("\n".join(lines))
    with pytest.raises(BenchError):
        top_bench.read_record(path, 64)


# currents

def test_constant_current_gives_itself():
    times = np.arange(CLOCKS + 1) * PERIOD
    means = top_bench.mean_currents({"avdd": -1.234e-3 * times, "vrefn": 35e-6 * times}, 129, CLOCKS)
    assert means["avdd"] == pytest.approx(1.234e-3, rel=1e-12)
    assert means["vrefn"] == pytest.approx(-35e-6, rel=1e-12)


def test_current_from_charge_per_clock():
    # 0.5 pC out of the source in every clock of the record, 40 pC in the settling clocks
    per_clock = np.full(CLOCKS, -0.5e-12)
    per_clock[:128] = -40e-12 / 128
    charge = np.concatenate([[0.0], np.cumsum(per_clock)])
    assert top_bench.mean_currents({"vrefp": charge}, 129, CLOCKS)["vrefp"] == pytest.approx(5e-6, rel=1e-9)


def test_current_window_outside_the_record_fails():
    with pytest.raises(BenchError):
        top_bench.mean_currents({"avdd": np.zeros(65)}, 1, 65)
    with pytest.raises(BenchError):
        top_bench.mean_currents({"avdd": np.zeros(65)}, 0, 64)


# SNDR against a hand calculation

def test_dithered_sine_by_hand():
    # A uniform dither makes each bit's mean the sine and its error white, of
    # variance 1 - A**2/2 on average. Each of the 6 noise bins then holds
    # 2 (1 - A**2/2) / N, and the 3 bins of the tone's lobe hold A**2/2 plus
    # the noise of the 5 lobe bins.
    amplitude = 10 ** (-6 / 20)
    points = 2048
    variance = 1 - amplitude ** 2 / 2
    expected = (12 * variance / points) / (amplitude ** 2 / 2 + 10 * variance / points)
    ratios = []
    for seed in range(300):
        bits = dithered_bits(CLOCKS, 513, points, amplitude, seed)
        record = {"bits": bits, "charges": {name: np.zeros(CLOCKS + 1) for name in CHARGES}}
        ratios.append(10 ** (-sndr_bench.measure(record)["sndr_db"] / 10))
    # the noise of one record has 12 degrees of freedom, 41 % spread, so 300 records hold the mean to 2.4 %
    assert np.mean(ratios) == pytest.approx(expected, rel=0.08)
    assert 10 * math.log10(1 / expected) == pytest.approx(14.04, abs=0.01)


def test_measure_drops_the_settling_clocks():
    bits = model.simulate(CLOCKS, -6.0, frequency_hz=513 * 10e6 / 2048)
    record = {"bits": bits, "charges": {name: np.zeros(CLOCKS + 1) for name in CHARGES}}
    out = sndr_bench.measure(record)
    assert out["sndr_db"] == spectrum.sndr_db(bits[128:], 513)
    assert out["sfdr_dbc"] == spectrum.sfdr_dbc(bits[128:], 513)
    with pytest.raises(BenchError):
        sndr_bench.measure({"bits": bits[:2000], "charges": record["charges"]})


# whole bench with a stand-in ngspice

DITHERED = dithered_bits(CLOCKS, 513, 2048, 10 ** (-6 / 20), seed=7)


def test_model_through_the_bench(tmp_path, monkeypatch, capsys):
    bits = model.simulate(CLOCKS, -6.0, frequency_hz=513 * 10e6 / 2048)
    assert run_bench(tmp_path, monkeypatch, bits) == 0
    out = figures(capsys.readouterr().out)
    assert out["sndr_db"] == round(spectrum.sndr_db(bits[128:], 513), 2)
    assert out["sfdr_dbc"] == round(spectrum.sfdr_dbc(bits[128:], 513), 2)
    assert out["sndr_db"] > 65
    assert out["code_r1"] == 16 and out["code_r2"] == 16
    deck = (tmp_path / "run" / "sndr" / "sndr.spice").read_text()
    assert deck.startswith("* sndr bench: 2048 + 128 clocks at -6 dBFS, tone in bin 513")


def test_dithered_record_through_the_bench(tmp_path, monkeypatch, capsys):
    assert run_bench(tmp_path, monkeypatch, DITHERED) == 0
    out = figures(capsys.readouterr().out)
    assert out["sndr_db"] == round(spectrum.sndr_db(DITHERED[128:], 513), 2)


def test_currents_through_the_bench(tmp_path, monkeypatch, capsys):
    currents = {"avdd": 1.234e-3, "dvdd": 0.21e-3, "vrefp": 35.5e-6, "vrefn": -34.25e-6, "vcm": -1.5e-6,
                "ibias": 10e-6}
    assert run_bench(tmp_path, monkeypatch, DITHERED, currents=currents) == 0
    out = figures(capsys.readouterr().out)
    assert out["iavdd_ma"] == 1.234 and out["idvdd_ma"] == 0.21
    assert out["ivrefp_ua"] == 35.5 and out["ivrefn_ua"] == -34.25
    assert out["ivcm_ua"] == -1.5 and out["iibias_ua"] == 10.0


def test_codes_from_the_environment(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv(top_bench.CODES_VARIABLE, "21,9")
    records = tmp_path / "records"
    records.mkdir()
    record_file(records / "record_-6.txt", CLOCKS, DITHERED)
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, records)}{os.pathsep}{os.environ['PATH']}")
    netlist = tmp_path / "top.spice"
    netlist.write_text(subckt(PORTS))
    assert sndr_bench.main(["--netlist", str(netlist), "--header", str(netlist), "--dir", str(tmp_path / "run")]) == 0
    out = figures(capsys.readouterr().out)
    assert out["code_r1"] == 21 and out["code_r2"] == 9
    deck = (tmp_path / "run" / "sndr" / "sndr.spice").read_text()
    # 21 = 10101, 9 = 01001
    assert "Vt1_4 t1_4 0 3.3\n" in deck and "Vt1_1 t1_1 0 0\n" in deck and "Vt2_3 t2_3 0 3.3\n" in deck


@pytest.mark.parametrize("options", [{"damage": {"-6": "garbled"}}, {"damage": {"-6": "missing"}},
                                     {"damage": {"-6": "no end"}}, {"stop": 1.5e-4}, {"fail": True}])
def test_failed_run_exits_nonzero(tmp_path, monkeypatch, capsys, options):
    assert run_bench(tmp_path, monkeypatch, DITHERED, **options) == 1
    assert "sndr bench failed" in capsys.readouterr().err


def test_bad_arguments_exit_nonzero(tmp_path, monkeypatch):
    assert run_bench(tmp_path, monkeypatch, DITHERED, ["--codes", "40,2"]) == 1
    assert sndr_bench.main(["--netlist", str(tmp_path / "top.spice"), "--header", "h", "--dir",
                            str(tmp_path / "run"), "--dbfs", "1"]) == 1


def test_missing_environment_exits_nonzero(monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert sndr_bench.main([]) == 1
