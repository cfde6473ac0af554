import math
import os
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


def test_inert_device_dropped_and_shorted_dummy_replaced():
    netlist = merged("merge_fingers.spice")
    assert not [device for device in netlist.devices if device.gate in ("B", "D")]
    assert netlist.dummies_replaced == 1
    [(net, bulk, value)] = netlist.dummy_capacitors
    assert (net, bulk) == ("D", "B")
    assert value == pytest.approx(hand_estimate("sg13_hv_nmos", 2e-6, 0.5e-6, 2, 6e-12, 20e-6),
                                  rel=0.25)


def test_capacitors_kept_and_shorted_mim_dropped():
    netlist = merged("merge_fingers.spice")
    assert [(a, b, value) for _, a, b, value in netlist.capacitors] == [
        ("D", "B", pytest.approx(1.5e-15)), ("G", "S", pytest.approx(0.25e-15))]
    assert [tokens[1:3] for tokens in netlist.mims] == [["D", "S"]]


def test_written_netlist_keeps_ports_and_reads_back():
    netlist = merged("merge_fingers.spice")
    text = merge.write(netlist, "merge_fingers.spice")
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
        cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT / "python")), capture_output=True,
        text=True)
    assert result.returncode == 0, result.stderr
    # the dummy's bulk is B, not VSS, and both the summary and the header say so
    assert ("devices 7 -> 2, shorted dummies replaced 1 (1 with the bulk off the rail) "
            "by 1 capacitors") in result.stdout
    header = output.read_text().splitlines()[:3]
    assert header[0].startswith("* cell, finger-merged")
    assert "mos_tt" in header[1]
    assert "1 dummies have their bulk off the rail" in header[2]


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


# shorted dummies

# junction and oxide figures of sg13g2_moshv_parm.lib, which mos_tt leaves at 1
KIT = {
    "sg13_hv_nmos": {"cbot": 0.85856e-3, "vbot": 0.74373, "pbot": 0.27424,
                     "csti": 2.4557e-11, "vsti": 1.597, "psti": 0.16571,
                     "cgat": 1.3846e-11, "vgat": 0.6629, "pgat": 0.1451,
                     "tox": 7.4256e-9, "nsub": 1.8552e23},
    "sg13_hv_pmos": {"cbot": 0.8095e-3, "vbot": 0.72606, "pbot": 0.33078,
                     "csti": 4.2583e-11, "vsti": 0.69819, "psti": 0.22409,
                     "cgat": 3.1e-11, "vgat": 1.199, "pgat": 0.4474,
                     "tox": 6.945e-9, "nsub": 4.2268e23},
}


def hand_estimate(model, w, l, fingers, area, perimeter, reverse_v=1.65):
    """Net-to-bulk capacitance of a shorted dummy: its two junctions reverse-biased
    by reverse_v, and the gate over a depleted channel, with the flat band taken
    as 1 V against the bulk. area and perimeter are the sums over both ends of
    every finger."""
    kit = KIT[model]
    junctions = (kit["cbot"] * area * (1 + reverse_v / kit["vbot"]) ** -kit["pbot"]
                 + kit["csti"] * perimeter * (1 + reverse_v / kit["vsti"]) ** -kit["psti"]
                 + kit["cgat"] * 2 * w * fingers * (1 + reverse_v / kit["vgat"]) ** -kit["pgat"])
    oxide = 3.9 * 8.854e-12 / kit["tox"]
    gamma = math.sqrt(2 * 1.602e-19 * 11.7 * 8.854e-12 * kit["nsub"]) / oxide
    surface = ((-gamma + math.sqrt(gamma ** 2 + 4 * (reverse_v + 1.0))) / 2) ** 2
    gate = oxide * w * l * fingers / (1 + 2 * math.sqrt(surface) / gamma)
    return junctions + gate


def dummy_capacitor(netlist, net):
    found = [(bulk, value) for name, bulk, value in netlist.dummy_capacitors if name == net]
    assert len(found) == 1
    return found[0]


def test_shorted_nmos_becomes_a_capacitor_to_its_bulk():
    netlist = merged("merge_dummies.spice")
    bulk, value = dummy_capacitor(netlist, "N")

    # X2 has as=0, so the model's 2u x 0.34u junction stands for both its ends
    area = 0.68e-12 + 1.2e-12 + 2 * 0.68e-12
    perimeter = 4.68e-6 + 8e-6 + 2 * 4.68e-6
    assert bulk == "VSS"
    assert value == pytest.approx(
        hand_estimate("sg13_hv_nmos", 2e-6, 0.45e-6, 2, area, perimeter), rel=0.25)

    # the wiring capacitor on the same nets stays its own element
    assert [(a, b, c) for _, a, b, c in netlist.capacitors] == [
        ("N", "VSS", pytest.approx(1e-15))]


def test_shorted_pmos_becomes_a_capacitor_to_its_bulk():
    netlist = merged("merge_dummies.spice")
    bulk, value = dummy_capacitor(netlist, "P")
    assert bulk == "AVDD"
    assert value == pytest.approx(
        hand_estimate("sg13_hv_pmos", 4e-6, 0.45e-6, 1, 2.72e-12, 17.36e-6), rel=0.25)


def test_two_dummies_on_one_net_pair_add_up_in_one_element():
    netlist = merged("merge_dummies.spice")
    bulk, value = dummy_capacitor(netlist, "Q")
    first = hand_estimate("sg13_hv_nmos", 1.5e-6, 1e-6, 1, 1.02e-12, 7.36e-6)
    second = hand_estimate("sg13_hv_nmos", 5e-6, 0.5e-6, 1, 4e-12, 20e-6)
    assert bulk == "VSS"
    assert value == pytest.approx(first + second, rel=0.25)

    kinds = [merge.dummy_kind(device) for device in merge.parse(
        (CASES / "merge_dummies.spice").read_text()).devices if device.name in ("X4", "X5")]
    assert value == pytest.approx(sum(merge.measure_dummies(kinds)), rel=1e-6)


def test_only_the_real_device_is_left():
    netlist = merged("merge_dummies.spice")
    assert [device.name for device in netlist.devices] == ["X0"]
    # Q holds two kinds of dummy, so four merged dummies give three capacitors
    assert netlist.dummies_replaced == 4
    assert sorted(net for net, _, _ in netlist.dummy_capacitors) == ["N", "P", "Q"]


def test_dummy_with_its_bulk_on_its_net_is_dropped():
    netlist = merged("merge_dummies.spice")
    assert not [device for device in netlist.devices if device.name in ("X6", "X7")]
    assert not [item for item in netlist.dummy_capacitors if item[0] in ("S", "AVDD")]


def test_capacitance_follows_the_finger_count():
    text = (CASES / "merge_dummies.spice").read_text()
    single, _ = merge.merge_text(text)
    double, _ = merge.merge_text(text.replace(
        "w=4u l=0.45u pre_layout=0", "w=4u l=0.45u m=2 pre_layout=0"))
    assert dummy_capacitor(double, "P")[1] == pytest.approx(2 * dummy_capacitor(single, "P")[1],
                                                            rel=1e-6)


def test_written_netlist_names_the_dummy_source():
    netlist = merged("merge_dummies.spice")
    text = merge.write(netlist, "merge_dummies.spice", [merge.dummy_source_note()])
    assert "mos_tt" in text.splitlines()[1] and "1.65 V" in text.splitlines()[1]
    assert sum(line.startswith("CD") for line in text.splitlines()) == 3


# shorted dummies without a working ngspice

def fake_ngspice(folder, script):
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    return str(program)


def merge_with(program):
    text = (CASES / "merge_dummies.spice").read_text()
    return merge.merge_text(text, measure=lambda kinds: merge.measure_dummies(kinds, program))


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(MergeError, match="not found"):
        merge_with(str(tmp_path / "absent"))


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: no such model'; exit 1\n", "failed on the dummy deck"),
    ("exit 0\n", "no capacitance"),
    ("echo 'DUMMY 0 -1.2e-15'; echo 'DUMMY 1 3e-15'; echo 'DUMMY 2 3e-15'\n", "implausible"),
    ("echo 'DUMMY 0 nan'; echo 'DUMMY 1 3e-15'; echo 'DUMMY 2 3e-15'\n", "implausible"),
    ("echo 'DUMMY 0 3e-15x'\n", "unreadable"),
])
def test_failing_ngspice_fails(tmp_path, script, message):
    with pytest.raises(MergeError, match=message):
        merge_with(fake_ngspice(tmp_path, script))


def test_command_fails_without_ngspice(tmp_path):
    output = tmp_path / "cell.spice"
    result = subprocess.run(
        [sys.executable, "-m", "kohma.merge", str(CASES / "merge_dummies.spice"), str(output),
         "--ngspice", str(tmp_path / "absent")],
        cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT / "python")),
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert not output.exists()


def test_netlist_without_dummies_needs_no_ngspice(tmp_path):
    text = (CASES / "merge_rc.spice").read_text()
    netlist, _ = merge.merge_text(
        text, measure=lambda kinds: merge.measure_dummies(kinds, str(tmp_path / "absent")))
    assert netlist.dummies_replaced == 0


@pytest.mark.parametrize("line, message", [
    ("X8 Q Q Q VSS sg13_hv_nmos w=2u l=0.45u as=1q", "not a number"),
    ("X8 Q Q Q sg13_hv_nmos w=2u l=0.45u", "cannot read"),
    ("X8 Q Q Q VSS sg13_hv_nmos w=2u", "has no l"),
])
def test_garbled_dummy_fails(line, message):
    text = (CASES / "merge_dummies.spice").read_text().replace(".ends", line + "\n.ends")
    with pytest.raises(MergeError, match=message):
        merge.merge_text(text)


# bias table of the dummies' nets

def test_table_voltage_sets_the_reverse_bias():
    text = (CASES / "merge_dummies.spice").read_text()
    netlist, _ = merge.merge_text(text, bias={"n": 0.75, "p": 2.9})
    area = 0.68e-12 + 1.2e-12 + 2 * 0.68e-12
    perimeter = 4.68e-6 + 8e-6 + 2 * 4.68e-6
    assert dummy_capacitor(netlist, "N")[1] == pytest.approx(
        hand_estimate("sg13_hv_nmos", 2e-6, 0.45e-6, 2, area, perimeter, reverse_v=0.75),
        rel=0.25)
    assert dummy_capacitor(netlist, "P")[1] == pytest.approx(
        hand_estimate("sg13_hv_pmos", 4e-6, 0.45e-6, 1, 2.72e-12, 17.36e-6, reverse_v=0.4),
        rel=0.25)
    assert netlist.dummies_biased == 2

    # less reverse bias, more capacitance
    plain = merged("merge_dummies.spice")
    for net in ("N", "P"):
        assert dummy_capacitor(netlist, net)[1] > 1.1 * dummy_capacitor(plain, net)[1]
    assert dummy_capacitor(netlist, "Q")[1] == pytest.approx(dummy_capacitor(plain, "Q")[1])


@pytest.mark.parametrize("net, expected", [
    ("fn", 0.75), ("FN", 0.75), ("x1_fn", 0.75), ("xr1_xa_x1_fn", 0.75), ("xfn", None),
    ("fn_x1", None), ("xa_x1_tail", 2.6), ("xb_tail", 1.0), ("VSS", 0.0), ("AVDD", 3.3),
])
def test_table_names_match_flattened_nets(net, expected):
    bias = {"fn": 0.75, "tail": 1.0, "x1_tail": 2.6}
    assert merge.net_voltage(net, bias) == expected


def test_dummy_on_a_rail_net_takes_the_rail_voltage():
    device = merge.parse((CASES / "merge_dummies.spice").read_text().replace(
        "X3 P P P AVDD", "X3 VSS VSS VSS AVDD")).devices[3]
    assert merge.dummy_bias(device, {}) == (3.3, 0.0, False)


@pytest.mark.parametrize("text, message", [
    ("fn\n", "expected NET VOLTS"),
    ("fn 0.7 V\n", "expected NET VOLTS"),
    ("fn 0,7\n", "not a voltage"),
    ("fn 4.1\n", "outside the supply"),
    ("# nothing\n", "empty"),
])
def test_garbled_bias_table_fails(text, message):
    with pytest.raises(MergeError, match=message):
        merge.read_bias(text)


def test_command_reads_the_bias_table(tmp_path):
    table = tmp_path / "bias.txt"
    table.write_text("# hand table\nn 0.75\n")
    output = tmp_path / "cell.spice"
    result = subprocess.run(
        [sys.executable, "-m", "kohma.merge", str(CASES / "merge_dummies.spice"), str(output),
         "--bias", str(table)],
        cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT / "python")),
        capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "shorted dummies replaced 4 (1 on nets of bias.txt)" in result.stdout
    header = output.read_text().splitlines()
    assert "net at its voltage in bias.txt, its rail or else 1.65 V" in header[1]
    assert header[2] == "* bias.txt: hand table"


def test_command_fails_on_a_missing_bias_table(tmp_path):
    output = tmp_path / "cell.spice"
    result = subprocess.run(
        [sys.executable, "-m", "kohma.merge", str(CASES / "merge_dummies.spice"), str(output),
         "--bias", str(tmp_path / "absent.txt")],
        cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT / "python")),
        capture_output=True, text=True)
    assert result.returncode != 0
    assert not output.exists()
