from pathlib import Path

import pytest

from kohma import cost_probe

CASES = Path(__file__).parent / "cases"


def probe_log():
    return (CASES / "rusage_probe.txt").read_text()


def test_parse_rusage():
    figures = cost_probe.parse_rusage(probe_log())
    assert figures["iterations"] == 10369
    assert figures["timepoints"] == 3500
    assert figures["load_s"] == pytest.approx(1.19009)


def test_cost_against_hand_calculation():
    # 1.19009 s / (10369 iterations * 14 devices) = 8.198 us; 1.33973 s / 50 cycles = 26.8 ms
    figures = cost_probe.parse_rusage(probe_log())
    result = cost_probe.cost(figures, devices=14, cycles=50)
    assert result["us_per_device_eval"] == pytest.approx(8.198, rel=1e-3)
    assert result["s_per_cycle"] == pytest.approx(0.026795, rel=1e-3)
    assert result["timepoints_per_cycle"] == pytest.approx(70.0)


def test_missing_field_fails():
    text = probe_log().replace("Transient load time", "Transient lode time")
    with pytest.raises(cost_probe.ProbeError):
        cost_probe.parse_rusage(text)


def test_garbled_number_fails():
    text = probe_log().replace("Transient iterations = 10369", "Transient iterations = ten")
    with pytest.raises(cost_probe.ProbeError):
        cost_probe.parse_rusage(text)


def test_empty_log_fails():
    with pytest.raises(cost_probe.ProbeError):
        cost_probe.parse_rusage("")


def test_zero_devices_fails():
    figures = cost_probe.parse_rusage(probe_log())
    with pytest.raises(cost_probe.ProbeError):
        cost_probe.cost(figures, devices=0, cycles=50)


def test_count_devices():
    netlist = """.subckt ota a b
XM1 d g s b sg13_hv_nmos w=1u l=0.45u ng=2
XM2 d g s b sg13_hv_pmos w=1u l=0.45u ng=1
C1 a b 1p
Xsub a b other_cell
* XM3 d g s b sg13_hv_nmos
.ends
"""
    assert cost_probe.count_devices(netlist) == 2


def test_ota_netlist_without_subckt_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* nothing here\n")
    with pytest.raises(cost_probe.ProbeError):
        cost_probe.run(netlist, 1, 10, "", tmp_path / "run")
