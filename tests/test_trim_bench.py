import os
import re
import stat
from pathlib import Path

import numpy as np
import pytest

from kohma import trim, trim_bench
from kohma.trim_bench import BenchError

FS = 10e6
STEP = 3420.0
PORTS = ("AVDD VSS VCM IBIASA1 IBIASB1 IBIASA2 IBIASB2 VIN1P VIN1N DAC1P DAC1N VIN2P VIN2N DAC2P DAC2N "
         "PHI1 PHI1E PHI1B PHI2 PHI2E PHI2B "
         + " ".join(f"TRIM1_{k}" for k in range(5)) + " " + " ".join(f"TRIM1B_{k}" for k in range(5)) + " "
         + " ".join(f"TRIM2_{k}" for k in range(5)) + " " + " ".join(f"TRIM2B_{k}" for k in range(5))
         + " A1P A1N B1P B1N A2P A2N B2P B2N").split()


def subckt(ports):
    return ".subckt resonators " + " ".join(ports[:20]) + "\n+ " + " ".join(ports[20:]) + "\n.ends\n"


def ringing_file(path, frequencies, points=trim_bench.FIRST_SAMPLE + trim_bench.RECORD_CYCLES + 1):
    """wrdata file with vector names, the four outputs ringing at the given frequencies."""
    n = np.arange(points)
    columns = [n / FS] + [0.3 * np.cos(2 * np.pi * f / FS * n + 0.4) for f in frequencies]
    rows = [" time a1 b1 a2 b2"] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(rows) + "\n")


# ports and instance

def test_ports_across_continuation_lines():
    assert trim_bench.subckt_ports(subckt(PORTS)) == PORTS


def test_missing_subckt_fails():
    with pytest.raises(BenchError, match="no .subckt resonators"):
        trim_bench.subckt_ports(".subckt resonator1 A B\n.ends\n")


@pytest.mark.parametrize("order", [PORTS, PORTS[::-1]])
def test_instance_follows_port_order(order):
    line = trim_bench.instance_line(order).split()
    nodes = dict(zip(order, line[1:-1]))
    assert line[-1] == "resonators"
    assert nodes["VSS"] == "0" and nodes["B2N"] == "b2n" and nodes["TRIM1B_3"] == "t1b_3"
    assert nodes["DAC2P"] == "vcm" and nodes["DAC1P"] == "dac1p"


def test_unknown_or_missing_port_fails():
    with pytest.raises(BenchError, match="unknown"):
        trim_bench.instance_line(PORTS + ["EXTRA"])
    with pytest.raises(BenchError, match="missing"):
        trim_bench.instance_line(PORTS[:-1])


# codes and clocks

def test_code_bits_by_hand():
    assert trim_bench.code_bits(19) == [1, 1, 0, 0, 1]
    assert trim_bench.code_bits(0) == [0] * 5
    assert trim_bench.code_bits(31) == [1] * 5


@pytest.mark.parametrize("code", [-1, 32])
def test_code_outside_range_fails(code):
    with pytest.raises(BenchError):
        trim_bench.code_bits(code)


def levels(line, times):
    values = [float(word) for word in line.split("PWL(")[1].rstrip(")").split()]
    return np.interp(times, values[0::2], values[1::2])


def test_clocks_reset_then_never_overlap():
    cycles = 3
    lines = {name: trim_bench.clock(name, rise, fall, 3.3, cycles) for name, rise, fall in
             (("phi1", trim_bench.PHI1_RISE, trim_bench.PHI1_RISE + trim_bench.WINDOW),
              ("phi2", trim_bench.PHI2_RISE, trim_bench.PHI2_RISE + trim_bench.WINDOW))}
    times = np.arange(0, cycles * trim_bench.PERIOD, 0.1e-9)
    phi1, phi2 = levels(lines["phi1"], times), levels(lines["phi2"], times)
    assert phi1[0] == 3.3 and phi2[0] == 3.3
    after = times > trim_bench.RESET_S + trim_bench.EDGE
    assert not np.any((phi1[after] > 0.1) & (phi2[after] > 0.1))
    # phi2 high for 45 ns in the first clock, phi1 from the reset to 47.5 ns
    assert np.sum((phi2 > 3.2) & (times < 1e-7)) * 0.1e-9 == pytest.approx(45e-9 + 1e-9, abs=0.6e-9)
    assert levels(lines["phi1"], [47e-9])[0] == 3.3


def test_deck_sets_every_code():
    text = trim_bench.deck("header.spice", "cells.spice", PORTS)
    assert text.count("\ntran ") == 32
    block = text.split("\ntran ")[20].split("wrdata")[0]
    # code 19 = 10011: the alters before the 20th tran set bits 0, 1 and 4
    before = text.split("\ntran ")[19].rsplit("destroy all", 1)[-1]
    assert "alter vt1_4 dc = 3.3" in before and "alter vt2_2 dc = 0" in before
    assert "alter vt1b_1 dc = 0" in before
    assert "print end_c19" in block


# log and records

def test_log_needs_every_code():
    log = "".join(f"end_c{code:02d} = {trim_bench.stop_time():.6e}\n" for code in range(32))
    assert len(trim_bench.check_log(log, range(32))) == 32
    with pytest.raises(BenchError, match="code 7: ngspice printed no end time"):
        trim_bench.check_log(log.replace("end_c07", "other"), range(32))


def test_short_transient_fails():
    log = "end_c00 = 1.0e-06\n"
    with pytest.raises(BenchError, match="stopped"):
        trim_bench.check_log(log, [0])


def test_garbled_end_fails():
    with pytest.raises(BenchError):
        trim_bench.check_log("end_c00 = 6.8e-06x\n", [0])


def test_read_ringing_takes_the_record_window(tmp_path):
    path = tmp_path / "ringing_c00.txt"
    ringing_file(path, [2.4e6, 2.5e6, 2.6e6, 2.45e6])
    outputs = trim_bench.read_ringing(path)
    assert outputs["B1"].size == trim_bench.RECORD_CYCLES
    n = trim_bench.FIRST_SAMPLE
    assert outputs["B1"][0] == pytest.approx(0.3 * np.cos(2 * np.pi * 0.25 * n + 0.4))
    assert trim.ringing_frequency(outputs["B2"]) == pytest.approx(2.45e6, abs=1)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "grid", "columns"])
def test_bad_record_fails(tmp_path, damage):
    path = tmp_path / "ringing_c00.txt"
    ringing_file(path, [2.5e6] * 4)
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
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
    else:
        path.write_text("\n".join([" time a1 b1 a2"] + lines[1:]))
    with pytest.raises(BenchError):
        trim_bench.read_ringing(path)


# whole bench with a stand-in ngspice

def fake_ngspice(folder, notches, fail=False, stop=None):
    """Stand-in for ngspice: writes a ringing file for every code of the deck."""
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    table = repr([list(pair) for pair in notches])
    end = trim_bench.stop_time() if stop is None else stop
    script.write_text(f"""#!/usr/bin/env python3
import sys
sys.path[:0] = [{str(Path(__file__).parent)!r}, {str(Path(__file__).parent.parent / "python")!r}]
from test_trim_bench import ringing_file
if {fail!r}:
    sys.exit(1)
import re
table = {table}
wanted = [int(code) for code in re.findall(r"print end_c(\\d\\d)", open(sys.argv[-1]).read())]
for code, (first, second) in enumerate(table):
    if code not in wanted:
        continue
    ringing_file(f"ringing_c{{code:02d}}.txt", [2.5e6, first, 2.5e6, second])
    print(f"end_c{{code:02d}} = {end:.6e}")
""")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script.parent


def even(zero_code):
    return [2.5e6 + (code - zero_code) * STEP for code in range(32)]


def run_bench(tmp_path, monkeypatch, notches, **options):
    bin_dir = fake_ngspice(tmp_path, notches, **options)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(subckt(PORTS))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    work = tmp_path / "run"
    return trim_bench.main(["--netlist", str(netlist), "--header", str(header), "--dir", str(work)])


def figures(text):
    out = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            out[name] = float(value)
    return out


@pytest.mark.parametrize("swap", [False, True])
def test_bench_by_hand(tmp_path, monkeypatch, capsys, swap):
    # resonator 1 passes 2.5 MHz at code 16 (headroom 15), resonator 2 at code 10 (headroom 10),
    # and resonator 2 has one step of 0.4 of the others between codes 20 and 21
    first = even(16)
    second = even(10)
    second = [value if code <= 20 else value - 0.6 * STEP for code, value in enumerate(second)]
    pairs = list(zip(second, first)) if swap else list(zip(first, second))
    assert run_bench(tmp_path, monkeypatch, pairs) == 0
    out = figures(capsys.readouterr().out)
    mean = (second[-1] - second[0]) / 31
    assert out["headroom_steps"] == pytest.approx(10 * STEP / mean, rel=1e-4)
    assert out["min_step_ratio"] == pytest.approx(0.4 * STEP / mean, rel=1e-3)
    assert out["notch_r1_c16" if not swap else "notch_r2_c16"] == pytest.approx(2.5e6, abs=1)
    assert out["seconds_per_cycle"] >= 0


def test_headroom_just_below_limit(tmp_path, monkeypatch, capsys):
    # 2.5 MHz 3.9 steps inside code 31
    table = [2.5e6 + (code - 27.1) * STEP for code in range(32)]
    assert run_bench(tmp_path, monkeypatch, list(zip(table, even(16)))) == 0
    out = figures(capsys.readouterr().out)
    assert out["headroom_steps"] == pytest.approx(3.9, abs=1e-3)
    assert out["headroom_steps"] < 4


def test_failed_simulation_exits_nonzero(tmp_path, monkeypatch):
    assert run_bench(tmp_path, monkeypatch, list(zip(even(16), even(16))), fail=True) == 1


def test_aborted_transient_exits_nonzero(tmp_path, monkeypatch):
    assert run_bench(tmp_path, monkeypatch, list(zip(even(16), even(16))), stop=2e-6) == 1


def test_missing_environment_exits_nonzero(monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert trim_bench.main([]) == 1


# runs that finish another run's codes

def test_codes_by_hand():
    assert trim_bench.parse_codes("21-31") == list(range(21, 32))
    assert trim_bench.parse_codes("7") == [7]


@pytest.mark.parametrize("text", ["31-32", "-1", "x-3", "5-2", ""])
def test_bad_codes_fail(text):
    with pytest.raises(BenchError):
        trim_bench.parse_codes(text)


def test_partial_run_keeps_other_records(tmp_path, monkeypatch, capsys):
    pairs = list(zip(even(16), even(12)))
    assert run_bench(tmp_path, monkeypatch, pairs) == 0
    capsys.readouterr()
    netlist, header, work = tmp_path / "cells.spice", tmp_path / "header.spice", tmp_path / "run"
    assert trim_bench.main(["--netlist", str(netlist), "--header", str(header), "--dir", str(work),
                            "--codes", "20-31"]) == 0
    out = figures(capsys.readouterr().out)
    assert out["headroom_steps"] == pytest.approx(12, rel=1e-4)
    decks = sorted(work.glob("worker*/trim.spice"))
    assert len(decks) == trim_bench.WORKERS
    simulated = sorted(int(code) for deck in decks for code in re.findall(r"print end_c(\d\d)", deck.read_text()))
    assert simulated == list(range(20, 32))


def test_partial_run_with_missing_records_fails(tmp_path, monkeypatch):
    pairs = list(zip(even(16), even(16)))
    assert run_bench(tmp_path, monkeypatch, pairs) == 0
    work = tmp_path / "run"
    (work / "ringing_c03.txt").unlink()
    assert trim_bench.main(["--netlist", str(tmp_path / "cells.spice"), "--header", str(tmp_path / "header.spice"),
                            "--dir", str(work), "--codes", "20-31"]) == 1


# parallel workers

def test_codes_dealt_in_turn():
    assert trim_bench.split_codes(range(7), 3) == [[0, 3, 6], [1, 4], [2, 5]]
    assert trim_bench.split_codes([5], 3) == [[5]]


@pytest.mark.parametrize("workers", [0, -1, 1.5, True, "2"])
def test_bad_worker_count_fails(workers):
    with pytest.raises(BenchError):
        trim_bench.split_codes(range(32), workers)


def test_one_failed_worker_fails_the_bench(tmp_path, monkeypatch):
    # the stand-in writes no end time for code 17, whose worker then fails
    pairs = list(zip(even(16), even(16)))
    bin_dir = fake_ngspice(tmp_path, pairs)
    script = bin_dir / "ngspice"
    script.write_text(script.read_text().replace("    if code not in wanted:", "    if code not in wanted or code == 17:"))
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(subckt(PORTS))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    assert trim_bench.main(["--netlist", str(netlist), "--header", str(header), "--dir", str(tmp_path / "run")]) == 1


def test_bias_follows_the_design():
    deck = trim_bench.deck("h.spice", "n.spice", PORTS, codes=[0])
    assert "Iba1 0 iba1 1.3e-05" in deck and "Ibb1 0 ibb1 1.3e-05" in deck
    assert "Iba2 0 iba2 1.3e-05" in deck and "Ibb2 0 ibb2 1.3e-05" in deck


def test_early_phase_gives_the_transfer_window_above_the_switch_level():
    # 0.5 ns edges: the early phase crosses 79 % 0.395 ns into its rise and 0.105 ns into its fall
    above = trim_bench.WINDOW - trim_bench.EARLY - 0.395e-9 + 0.105e-9
    assert above == pytest.approx(43e-9, abs=1e-13)
