import os

import numpy as np
import pytest

from kohma import results, stability_bench, swing
from kohma.results import ResultError
from kohma.top_bench import BenchError
from test_sndr_bench import PORTS, fake_ngspice, figures, record_file, subckt

CLOCKS = stability_bench.CLOCKS
LIMIT = 1.5
OUTPUTS = ("A1", "B1", "A2", "B2")


def swing_copy(folder, scale=1.0, value=None):
    """swing.csv in folder: the project's figures times scale, or every corner at value."""
    rows = swing.read_swing()
    table = []
    for corner, row in rows.items():
        row = dict(row)
        for column in ("low_v", "high_v", "swing_v", "mean_v", "least_v", "usable_v"):
            row[column] = row[column] * scale if value is None else value * np.sign(row[column])
        table.append(row)
    results.write(swing.SWING_FILE, "python3 -m kohma.swing --samples 40 (copy for a test)", swing.SWING_COLUMNS,
                  table, folder)
    return folder


def clipped(count, clocks=CLOCKS, inside=1.0, outside=1.6):
    """A state inside the swing except for count clocks, spread over the record, on both sides."""
    values = inside * np.where(np.arange(clocks) % 2, 1.0, -1.0)
    where = np.linspace(0, clocks - 1, count).astype(int) if count else []
    values[where] = outside * np.where(np.arange(count) % 2, 1.0, -1.0)
    return values


def sine_states(dbfs, peaks):
    """States that follow the tone, with the given peaks (V) at -6 dBFS."""
    n = np.arange(CLOCKS)
    gain = 10 ** ((dbfs + 6) / 20)
    return {name: gain * peak * np.cos(2 * np.pi * 129 * n / CLOCKS + 0.2 + k)
            for k, (name, peak) in enumerate(zip(OUTPUTS, peaks))}


def write_records(folder, states_by_rung):
    folder.mkdir(exist_ok=True)
    for dbfs, states in states_by_rung.items():
        record_file(folder / f"record_{dbfs}.txt", CLOCKS, np.ones(CLOCKS), states=states)
    return folder


def counted(counts_by_rung):
    """Records whose outputs lie beyond 1.5 V in the given number of clocks, (A1, B1, A2, B2) a rung."""
    return {dbfs: {name: clipped(count) for name, count in zip(OUTPUTS, counts)}
            for dbfs, counts in counts_by_rung.items()}


def run_bench(tmp_path, monkeypatch, states_by_rung, arguments=(), swing_folder=None, corner="tt", **options):
    records = write_records(tmp_path / "records", states_by_rung)
    if not (tmp_path / "bin").exists():
        fake_ngspice(tmp_path, records, **options)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.delenv("KOHMA_TRIM_CODES", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    if swing_folder is None:
        swing_folder = swing_copy(tmp_path / "swing", value=LIMIT)
    netlist = tmp_path / "top.spice"
    netlist.write_text(subckt(PORTS))
    run = tmp_path / "run"
    corner_arguments = ["--corner", corner] if corner else []
    return stability_bench.main(["--netlist", str(netlist), "--header", str(netlist), "--dir", str(run),
                                 "--swing", str(swing_folder), *corner_arguments, *arguments])


# ladder

def test_ladder_by_hand():
    assert stability_bench.ladder() == [-7, -6, -5]
    assert stability_bench.ladder(1) == list(range(-7, 2))
    assert stability_bench.ladder(-7) == [-7]
    assert [stability_bench.rung_name(dbfs) for dbfs in (-7, 0, 1)] == ["m7", "p0", "p1"]


@pytest.mark.parametrize("end", [-8, 2, -5.5, True, "-5"])
def test_ladder_end_outside_fails(end):
    with pytest.raises(BenchError):
        stability_bench.ladder(end)


# clip criterion

@pytest.mark.parametrize("count, fails", [(25, False), (26, True)])
def test_clip_share_just_under_and_just_past_five_percent(count, fails):
    # 25 of 512 clocks are 4.88 %, 26 are 5.08 %
    states = {name: clipped(count if name == "B1" else 0) for name in OUTPUTS}
    fractions = stability_bench.clip_fractions(states, LIMIT)
    assert fractions["B1"] == count / 512 and fractions["A1"] == 0
    assert stability_bench.rung_fails(fractions) is fails


def test_beyond_means_outside_the_swing_on_either_side():
    states = {name: np.zeros(4) for name in OUTPUTS}
    states["A2"] = np.array([LIMIT, -LIMIT, LIMIT + 1e-6, -LIMIT - 1e-6])
    assert stability_bench.clip_fractions(states, LIMIT)["A2"] == 0.5


@pytest.mark.parametrize("worst", OUTPUTS)
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_output_decides(worst, reverse):
    counts = {name: 26 if name == worst else 3 * k for k, name in enumerate(OUTPUTS)}
    states = {name: clipped(counts[name]) for name in (OUTPUTS[::-1] if reverse else OUTPUTS)}
    fractions = stability_bench.clip_fractions(states, LIMIT)
    assert max(fractions, key=fractions.get) == worst
    assert stability_bench.rung_fails(fractions)


def test_outputs_are_judged_apart():
    # four outputs at 20 clocks each, 80 clocks in all, and no single one past 5 %
    fractions = stability_bench.clip_fractions({name: clipped(20) for name in OUTPUTS}, LIMIT)
    assert not stability_bench.rung_fails(fractions)


def test_empty_state_fails():
    with pytest.raises(BenchError):
        stability_bench.clip_fractions({name: np.zeros(0) for name in OUTPUTS}, LIMIT)


@pytest.mark.parametrize("pattern, expected", [
    ((False, False, False), -5),
    ((True, False, False), -8),
    ((False, True, False), -7),
    ((False, False, True), -6),
    ((False, True, False, False, False, False, False, False, False), -7),
    ((False,) * 8 + (True,), 0),
    ((False,) * 9, 1),
])
def test_max_stable_by_hand(pattern, expected):
    rungs = [(-7 + k, {"A1": 0.06 if failing else 0.05, "B1": 0.0}) for k, failing in enumerate(pattern)]
    assert stability_bench.max_stable_dbfs(rungs) == expected


@pytest.mark.parametrize("rungs", [[], [(-6, {"A1": 0.0})], [(-7, {"A1": 0.0}), (-5, {"A1": 0.0})]])
def test_rungs_off_the_ladder_fail(rungs):
    with pytest.raises(BenchError):
        stability_bench.max_stable_dbfs(rungs)


# swing figures

def test_swing_limit_is_the_corner_figure(tmp_path):
    rows = swing.read_swing()
    for corner in ("tt", "ss_hot", "ff_cold"):
        assert stability_bench.swing_limit(corner) == rows[corner]["swing_v"]
    swing_copy(tmp_path, scale=0.5)
    assert stability_bench.swing_limit("ff_cold", tmp_path) == pytest.approx(rows["ff_cold"]["swing_v"] / 2)


def test_unknown_corner_or_missing_figures_fail(tmp_path):
    with pytest.raises(BenchError):
        stability_bench.swing_limit("ss_cold")
    with pytest.raises(ResultError):
        stability_bench.swing_limit("tt", tmp_path)


# whole bench with a stand-in ngspice

def test_bench_by_hand(tmp_path, monkeypatch, capsys):
    records = counted({-7: (0, 0, 0, 0), -6: (0, 0, 25, 0), -5: (3, 26, 0, 1)})
    assert run_bench(tmp_path, monkeypatch, records) == 0
    out = figures(capsys.readouterr().out)
    assert out["max_stable_dbfs"] == -6
    assert out["swing_limit_v"] == LIMIT
    assert out["clip_pct_a2_m6"] == 4.883 and out["clip_pct_b1_m5"] == 5.078
    assert out["clip_pct_a1_m5"] == 0.586 and out["clip_pct_b2_m7"] == 0
    assert len([name for name in out if name.startswith("clip_pct_")]) == 12
    deck = (tmp_path / "run" / "rung_m6" / "stability.spice").read_text()
    assert "SIN(1.65 2.505936e-01 2519531.25 0 0 0)" in deck
    assert "tran 1.00000e-07 5.12000e-05" in deck


def test_ladder_stops_after_the_batch_with_a_failure(tmp_path, monkeypatch, capsys):
    records = counted({dbfs: (0, 0, 0, 30 if dbfs >= -6 else 0) for dbfs in range(-7, 2)})
    assert run_bench(tmp_path, monkeypatch, records, ["--to", "1", "--workers", "2"]) == 0
    out = figures(capsys.readouterr().out)
    assert out["max_stable_dbfs"] == -7
    assert sorted(path.name for path in (tmp_path / "run").iterdir()) == ["rung_m6", "rung_m7"]
    assert "clip_pct_b2_m5" not in out


def test_first_failure_decides(tmp_path, monkeypatch, capsys):
    # -6 fails and -5 passes again: the ladder stands at -7
    records = counted({-7: (0, 0, 0, 0), -6: (40, 0, 0, 0), -5: (0, 0, 0, 0)})
    assert run_bench(tmp_path, monkeypatch, records) == 0
    assert figures(capsys.readouterr().out)["max_stable_dbfs"] == -7


def test_design_failing_at_the_first_rung(tmp_path, monkeypatch, capsys):
    records = counted({dbfs: (0, 100, 0, 0) for dbfs in (-7, -6, -5)})
    assert run_bench(tmp_path, monkeypatch, records) == 0
    assert figures(capsys.readouterr().out)["max_stable_dbfs"] == -8


@pytest.mark.parametrize("to, full", [(-5, -5), (1, -2)])
def test_halved_swing_gives_a_lower_ladder(tmp_path, monkeypatch, capsys, to, full):
    # the same records judged on the project's swing figures and on a copy
    # with every swing halved (tt: 1.684 V and 0.842 V)
    records = {dbfs: sine_states(dbfs, (1.0, 1.0, 0.5, 0.5)) for dbfs in range(-7, 2)}
    arguments = ["--to", str(to)]
    assert run_bench(tmp_path, monkeypatch, records, arguments, swing_folder=swing_copy(tmp_path / "full")) == 0
    measured = figures(capsys.readouterr().out)["max_stable_dbfs"]
    assert run_bench(tmp_path, monkeypatch, records, arguments,
                     swing_folder=swing_copy(tmp_path / "halved", scale=0.5)) == 0
    halved = figures(capsys.readouterr().out)["max_stable_dbfs"]
    assert measured == full
    assert halved == -8 < measured


@pytest.mark.parametrize("options", [{"damage": {"-6": "garbled"}}, {"damage": {"-5": "missing"}},
                                     {"damage": {"-7": "no end"}}, {"stop": 4e-5}, {"fail": True}])
def test_failed_rung_exits_nonzero(tmp_path, monkeypatch, capsys, options):
    records = counted({dbfs: (0, 0, 0, 0) for dbfs in (-7, -6, -5)})
    assert run_bench(tmp_path, monkeypatch, records, **options) == 1
    assert "stability bench failed" in capsys.readouterr().err


@pytest.mark.parametrize("arguments, corner", [((), None), ((), "ss_cold"), (("--to", "2"), "tt"),
                                               (("--workers", "0"), "tt"), (("--codes", "16"), "tt")])
def test_bad_arguments_exit_nonzero(tmp_path, monkeypatch, arguments, corner):
    records = counted({dbfs: (0, 0, 0, 0) for dbfs in (-7, -6, -5)})
    assert run_bench(tmp_path, monkeypatch, records, list(arguments), corner=corner) == 1


def test_missing_swing_figures_exit_nonzero(tmp_path, monkeypatch):
    records = counted({dbfs: (0, 0, 0, 0) for dbfs in (-7, -6, -5)})
    (tmp_path / "empty").mkdir()
    assert run_bench(tmp_path, monkeypatch, records, swing_folder=tmp_path / "empty") == 1


def test_corner_from_the_environment(tmp_path, monkeypatch, capsys):
    records = counted({dbfs: (0, 0, 0, 0) for dbfs in (-7, -6, -5)})
    write_records(tmp_path / "records", records)
    fake_ngspice(tmp_path, tmp_path / "records")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_cold")
    netlist = tmp_path / "top.spice"
    netlist.write_text(subckt(PORTS))
    assert stability_bench.main(["--netlist", str(netlist), "--header", str(netlist),
                                 "--dir", str(tmp_path / "run")]) == 0
    assert figures(capsys.readouterr().out)["swing_limit_v"] == round(swing.read_swing()["ff_cold"]["swing_v"], 3)
