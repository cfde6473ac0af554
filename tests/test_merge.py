import subprocess
import sys
from pathlib import Path

import pytest

from kohma import merge
from kohma.merge import MergeError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def merged(name, short_ohms=0.0):
    netlist, _ = merge.merge_text((CASES / name).read_text(), short_ohms)
    return netlist


def device_on(netlist, gate, length=None):
    found = [device for device in netlist.devices
             if device.gate == gate and (length is None or device.l == pytest.approx(length))]
    assert len(found) == 1
    return found[0]


# hand case of fingers

def test_three_fingers_become_one_device_with_summed_geometry():
    netlist = merged("merge_fingers.spice")
    device = device_on(netlist, "G", 0.5e-6)
    assert (device.drain, device.source) == ("D", "S")
    assert device.m == 3

    # X1 is turned round, so its as lands on D; X2 has as=0, so the model's own
    # 2u x 0.34u junction (perimeter 4.68u) stands for both of its ends
    assert device.junction["ad"] * 3 == pytest.approx(1e-12 + 0.5e-12 + 0.68e-12)
    assert device.junction["as"] * 3 == pytest.approx(2e-12 + 3e-12 + 0.68e-12)
    assert device.junction["pd"] * 3 == pytest.approx(4e-6 + 3e-6 + 4.68e-6)
    assert device.junction["ps"] * 3 == pytest.approx(6e-6 + 8e-6 + 4.68e-6)


def test_other_length_is_not_merged():
    netlist = merged("merge_fingers.spice")
    device = device_on(netlist, "G", 1e-6)
    assert device.m == 1
    assert device.junction["ad"] == pytest.approx(1e-12)


def test_fingers_whose_nets_differ_stay_apart():
    text = (CASES / "merge_fingers.spice").read_text().replace(
        "X2 D G S B", "X2 D G S2 B").replace(".subckt cell D G S B", ".subckt cell D G S B S2")
    netlist, _ = merge.merge_text(text)
    counts = sorted(device.m for device in netlist.devices if device.gate == "G")
    assert counts == [1, 1, 2]


def test_inert_device_dropped_and_nearly_inert_kept():
    netlist = merged("merge_fingers.spice")
    assert not [device for device in netlist.devices if device.gate == "B"]
    dummy = device_on(netlist, "D")
    assert dummy.bulk == "B"
    assert dummy.m == 2
    assert dummy.junction["ad"] * 2 == pytest.approx(3e-12)


def test_capacitors_kept_and_shorted_mim_dropped():
    netlist = merged("merge_fingers.spice")
    assert [(a, b, value) for _, a, b, value in netlist.capacitors] == [
        ("D", "B", pytest.approx(1.5e-15)), ("G", "S", pytest.approx(0.25e-15))]
    assert [tokens[1:3] for tokens in netlist.mims] == [["D", "S"]]


def test_written_netlist_keeps_ports_and_reads_back():
    netlist = merged("merge_fingers.spice")
    text = merge.write(netlist, "merge_fingers.spice", "")
    assert ".subckt cell D G S B\n" in text
    again, _ = merge.merge_text(text)
    assert len(again.devices) == len(netlist.devices)
    for first, second in zip(netlist.devices, again.devices):
        assert second.m == first.m
        for key in ("ad", "as", "pd", "ps"):
            assert second.junction[key] == pytest.approx(first.junction[key], rel=1e-5)


# RC reduction

def test_resistors_below_threshold_shorted_and_the_rest_kept():
    netlist = merged("merge_rc.spice", short_ohms=10)
    assert sorted(value for _, _, _, value in netlist.resistors) == [40, 60]
    # the drain and source pieces are joined, the gates are not
    assert len(netlist.devices) == 2
    assert {device.drain for device in netlist.devices} == {"D"}
    assert {device.source for device in netlist.devices} == {"S"}
    # the capacitor between the two drain pieces is now shorted
    assert [(a, b) for _, a, b, _ in netlist.capacitors] == [("B", "G__t2")]


def test_resistor_just_below_and_just_above_threshold():
    assert len(merged("merge_rc.spice", short_ohms=60.001).devices) == 1
    assert len(merged("merge_rc.spice", short_ohms=60.0).devices) == 2


def test_ports_joined_by_a_small_resistor_fail():
    text = (CASES / "merge_rc.spice").read_text().replace("Rw4 S S__t1 1", "Rw4 S D 1")
    with pytest.raises(MergeError, match="ports"):
        merge.merge_text(text, 10)


# bad input

@pytest.mark.parametrize("name, message", [
    ("merge_garbled.spice", "not a number"),
    ("merge_truncated.spice", "no .ends"),
    ("merge_unknown_element.spice", "cannot read"),
])
def test_garbled_extraction_fails(name, message):
    with pytest.raises(MergeError, match=message):
        merged(name)


def test_empty_netlist_fails():
    with pytest.raises(MergeError, match="no .subckt"):
        merge.merge_text("* nothing here\n")


def test_command_fails_on_missing_file(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "kohma.merge", str(tmp_path / "absent.spice"),
         str(tmp_path / "out.spice")],
        cwd=ROOT, env={"PYTHONPATH": str(ROOT / "python")}, capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_merged_netlist(tmp_path):
    output = tmp_path / "cell.spice"
    result = subprocess.run(
        [sys.executable, "-m", "kohma.merge", str(CASES / "merge_fingers.spice"), str(output)],
        cwd=ROOT, env={"PYTHONPATH": str(ROOT / "python")}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "devices 7 -> 3" in result.stdout
    assert output.read_text().startswith("* cell, finger-merged")


def test_capacitors_of_joined_pieces_add_up():
    text = (CASES / "merge_rc.spice").read_text().replace(
        "Cw1 G__t2 B 2f", "Cw1 G__t2 B 2f\nCw2 G__t1 B 0.5f\nCw3 B G 0.25f")
    netlist, _ = merge.merge_text(text, 100)
    assert [(a, b) for _, a, b, _ in netlist.capacitors] == [("B", "G")]
    assert netlist.capacitors[0][3] == pytest.approx(2.75e-15)


def test_totals_check_catches_a_lost_junction():
    netlist = merged("merge_fingers.spice")
    before = merge.net_totals(netlist)
    netlist.devices[0].junction["ad"] *= 0.5
    with pytest.raises(MergeError, match="net D: junction area"):
        merge.check_totals(before, merge.net_totals(netlist))


def test_totals_check_catches_a_lost_capacitor():
    netlist = merged("merge_fingers.spice")
    before = merge.net_totals(netlist)
    netlist.capacitors.pop()
    with pytest.raises(MergeError, match="capacitance"):
        merge.check_totals(before, merge.net_totals(netlist))
