import pytest

from kohma import dummy_bias
from kohma.merge import MergeError, read_bias

# a divider cell stands in for the OTA bench
BENCH = """* divider bench
.subckt divider TOP MID
R1 TOP MID 1k
R2 MID INNER 1k
R3 INNER 0 2k
.ends
x1 top mid divider
V1 top 0 3.2
.control
tran 1n 10n
.endc
.end
"""


def test_operating_point_of_the_inner_nets():
    output = dummy_bias.run_ngspice(dummy_bias.op_deck(BENCH), purpose="test bench")
    voltages = dummy_bias.inner_voltages(output, "x1")
    assert voltages == {"inner": pytest.approx(1.6, abs=1e-6)}
    table = dummy_bias.table(voltages, "divider bench", "x1")
    assert read_bias(table) == {"inner": 1.6}


def test_model_nodes_are_left_out():
    output = "x1.fn = 7.5e-01\nn.x1.xm1.nsg13_hv_pmos#bi = 3.3\nx1.xm2.di = 1.0\nfn = 2.0\n"
    assert dummy_bias.inner_voltages(output, "x1") == {"fn": 0.75}


def test_bench_without_its_instance_fails():
    output = dummy_bias.run_ngspice(dummy_bias.op_deck(BENCH), purpose="test bench")
    with pytest.raises(MergeError, match="no net of x9"):
        dummy_bias.inner_voltages(output, "x9")


@pytest.mark.parametrize("text", [BENCH.replace(".control\ntran 1n 10n\n.endc\n", ""),
                                  BENCH.replace(".end\n", ".control\nop\n.endc\n.end\n")])
def test_bench_needs_one_control_block(text):
    with pytest.raises(MergeError, match="exactly one .control"):
        dummy_bias.op_deck(text)


def test_garbled_voltage_fails():
    with pytest.raises(MergeError, match="unreadable"):
        dummy_bias.inner_voltages("x1.fn = 7.5e-0x\n", "x1")


def test_failing_ngspice_fails(tmp_path):
    program = tmp_path / "ngspice"
    program.write_text("#!/bin/sh\necho 'Error: unknown subckt'\nexit 1\n")
    program.chmod(0o755)
    with pytest.raises(MergeError, match="failed on the operating point"):
        dummy_bias.run_ngspice(dummy_bias.op_deck(BENCH), str(program), "operating point")
