import functools

import numpy as np
import pytest

from kohma import model, scloop
from kohma.scloop import ScloopError

SHORT_CYCLES = 256
SHORT_TONE = 65
MINUS_6_DBFS = -6.0

# The deck's one-clock error against the model is 1e-5 to 6e-5 V (reltol 1e-4, OTA gain
# 1e6), and the lossless resonators add it up. Over the first 40 clocks the difference stays
# below 7 mV, while the smallest |B2| that the model decides on there is 10 mV and the DAC-at-once
# loop is 0.19 V off by then.
COMPARED_CLOCKS = 40
STATE_TOLERANCE_V = 10e-3


@functools.lru_cache(maxsize=None)
def short_run(dac_delay):
    text = scloop.deck(SHORT_CYCLES, MINUS_6_DBFS, SHORT_TONE, dac_delay=dac_delay)
    return scloop.run_deck(text, SHORT_CYCLES)


def check_first_clocks(bits, states):
    model_bits, model_states = model.simulate(SHORT_CYCLES, MINUS_6_DBFS, tone_bin=SHORT_TONE, codes=None,
                                              return_states=True)
    span = slice(0, COMPARED_CLOCKS)
    differ = np.flatnonzero(bits[span] != model_bits[span])
    assert differ.size == 0, f"bitstreams differ first at clock {differ[0]}"
    error = np.max(np.abs(states[span] - model_states[span]), axis=0)
    assert np.all(error < STATE_TOLERANCE_V), f"largest state differences {error} V"
    return error


# first clocks against the model

def test_first_clocks_match_the_model():
    error = check_first_clocks(*short_run(2))
    print(f"\nlargest state differences over {COMPARED_CLOCKS} clocks (V): {np.round(error, 5)}")


def test_dac_at_once_is_caught():
    with pytest.raises(AssertionError, match="bitstreams differ"):
        check_first_clocks(*short_run(1))


def test_check_fails_just_past_the_tolerance():
    bits, states = short_run(2)
    model_bits, model_states = model.simulate(SHORT_CYCLES, MINUS_6_DBFS, tone_bin=SHORT_TONE, codes=None,
                                              return_states=True)
    for k in range(4):
        moved = model_states.copy()
        moved[COMPARED_CLOCKS - 1, k] += STATE_TOLERANCE_V * 1.01
        with pytest.raises(AssertionError, match="state differences"):
            check_first_clocks(model_bits, moved)
    flipped = model_bits.copy()
    flipped[COMPARED_CLOCKS - 1] *= -1
    with pytest.raises(AssertionError, match="clock 39"):
        check_first_clocks(flipped, model_states)


# the whole record

# The bitstreams part after about 90 clocks, so the two 2,048-point figures are separate draws
# of a spread of about 1.7 dB (review R8). This run takes about 20 s.
@pytest.mark.xfail(strict=True, reason="with resonator 1 scaled by 1.315 the two bitstreams part after 77 clocks "
                                       "and the SQNR draw lands 1.07 dB apart (80.84 against 81.91 dB)")
def test_sqnr_and_peaks_over_2048_clocks():
    figures = scloop.compare(2048)
    print("\n" + "\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    assert abs(figures["sqnr_difference_db"]) < 1.0
    for name in ("a1", "b1", "a2", "b2"):
        assert abs(figures[f"peak_{name}_difference_pct"]) < 10.0, name


# agreement picks the first differing clock

@pytest.mark.parametrize("first, second", [((1, 1, -1), (1, 1, 1)), ((1, 1, 1), (1, 1, -1))])
def test_agreement_stops_at_the_first_differing_bit(first, second):
    states = np.zeros((3, 4))
    other = states.copy()
    other[2] = [0.5, 0.0, 0.0, 0.0]
    same, error = scloop.agreement(np.array(first, float), states, np.array(second, float), other)
    assert same == 2
    assert np.all(error == 0.0)


# bad inputs

@pytest.mark.parametrize("cycles", [0, -1, 2.5, True])
def test_bad_cycle_counts_fail(cycles):
    with pytest.raises(ScloopError, match="positive integer"):
        scloop.deck(cycles)
    with pytest.raises(ScloopError, match="positive integer"):
        scloop.compare(cycles)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ScloopError, match="not on PATH"):
        scloop.compare(2048)


def test_ngspice_error_fails():
    text = scloop.deck(SHORT_CYCLES, MINUS_6_DBFS, SHORT_TONE).replace("Ecmp cmp 0 b2p b2n 1", "Ecmp cmp 0 b2p")
    with pytest.raises(ScloopError, match="ngspice"):
        scloop.run_deck(text, SHORT_CYCLES)


def test_aborted_transient_fails():
    log = "simulated = 1.000000e-06\n"
    with pytest.raises(ScloopError, match="stopped"):
        scloop.check_finished(log, 16)
    with pytest.raises(ScloopError, match="no end time"):
        scloop.check_finished("doAnalyses: TRAN:  Timestep too small\n", 16)


def data_text(rows, names=None):
    names = names or ["time"] + [f"v({node}{side})" for node in scloop.STATE_NODES for side in "pn"] + ["v(q)"]
    lines = [" ".join(names)]
    for k in range(rows):
        lines.append(" ".join([f"{k * scloop.PERIOD:.8e}"] + ["1.65"] * 8 + ["3.3"]))
    return "\n".join(lines) + "\n"


def test_data_reads_when_whole():
    bits, states = scloop.read_data(data_text(5), 4)
    assert bits.tolist() == [1.0] * 4
    assert states.shape == (4, 4)


def test_short_record_fails():
    with pytest.raises(ScloopError, match="3 clocks, 4 were asked"):
        scloop.read_data(data_text(4), 4)


def test_missing_vector_fails():
    names = ["time"] + [f"v({node}{side})" for node in scloop.STATE_NODES for side in "pn"] + ["v(x)"]
    with pytest.raises(ScloopError, match=r"v\(q\) are missing"):
        scloop.read_data(data_text(5, names), 4)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (data_text(5).replace("3.3\n", "3.3x\n", 1), "garbled"),
    (data_text(5).replace("3.3\n", "nan\n", 1), "NaN"),
    (data_text(5).replace("3.3\n", "1.65\n", 2), "undecided"),
])
def test_garbled_data_fails(text, message):
    with pytest.raises(ScloopError, match=message):
        scloop.read_data(text, 4)
