#------------------------------------------------------------------------------
# test_temperature_loop.py : exact final state and the 27 C trim of the loop runs
#------------------------------------------------------------------------------
import dataclasses
import math

import numpy as np
import pytest

import loopsim
from ring_diffuse import estimator, etf, post_temperature_loop, temperature_loop, trim, waveform

VDD = 1.8
CENTRE = 4.0e6         # Hz, both rings
SIGNAL = 0.5           # counts a window that the signal moves each ring
STEP = 2e-9


def taps(swaps, signal=SIGNAL, mismatch=0.0):
    """Tap sums whose 1.5 VDD crossings are the rings' counted edges.

    A sine whose phase advances by pi a count crosses its mean at every
    count. Ring A runs faster by the signal with SWAP at 0 and slower
    with SWAP at 1, ring B the other way, and ring A is faster by mismatch
    throughout.
    """
    first = post_temperature_loop.FIRST_WINDOW
    start = waveform.WINDOW_START + (first - 1) * waveform.PERIOD
    time = np.arange(start - 1e-6, start + len(swaps) * waveform.PERIOD + 1e-6, STEP)
    index = np.clip(((time - start) // waveform.PERIOD).astype(int), 0, len(swaps) - 1)
    sign = np.where(np.asarray(swaps)[index] == 0, 1.0, -1.0)
    offset = (signal * sign + 0.5 * mismatch) / waveform.PERIOD
    other = (signal * sign - 0.5 * mismatch) / waveform.PERIOD
    counts_a = np.cumsum(6 * CENTRE + offset) * STEP
    counts_b = np.cumsum(6 * CENTRE - other) * STEP
    return {"time": list(time),
            "suma": list(1.5 * VDD + np.sin(math.pi * (counts_a + 0.3))),
            "sumb": list(1.5 * VDD + np.sin(math.pi * (counts_b + 0.7)))}


def test_exact_state_adds_the_swap_signed_signal():
    swaps = [index % 2 for index in range(8)]
    state = post_temperature_loop.exact_state(taps(swaps), VDD, swaps)
    # ring A gains SIGNAL and ring B loses it in every window, swap signed
    assert state == pytest.approx(8 * 2 * SIGNAL, abs=0.05)


def test_exact_state_cancels_mismatch_over_swap_pairs():
    swaps = [index % 2 for index in range(8)]
    state = post_temperature_loop.exact_state(taps(swaps, signal=0.0, mismatch=7.3), VDD, swaps)
    assert state == pytest.approx(0.0, abs=0.05)


def test_exact_state_follows_the_signal_sign():
    swaps = [index % 2 for index in range(8)]
    state = post_temperature_loop.exact_state(taps(swaps, signal=-SIGNAL), VDD, swaps)
    assert state == pytest.approx(-8 * 2 * SIGNAL, abs=0.05)


def test_phase_of_another_temperature_is_refused():
    assert post_temperature_loop.check_phase(17.7571, -40.0) == pytest.approx(etf.phase_at(-40.0))
    with pytest.raises(estimator.RecordError, match="law gives"):
        post_temperature_loop.check_phase(26.775, -40.0)


def test_part_names_process_and_supply(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rd_gm a b\n.ends\n")
    named = post_temperature_loop.part({"SIGNOFF_CORNER": "loop_cold", "SIGNOFF_SEED": "",
                                        "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_PROCESS": "tt",
                                        "SIGNOFF_VDD": "1.8"})
    assert named == {"corner": "tt_1.8v", "netlist": "schematic", "seed": "none"}
    with pytest.raises(estimator.RecordError, match="SIGNOFF_PROCESS"):
        post_temperature_loop.part({"SIGNOFF_CORNER": "loop_cold", "SIGNOFF_SEED": "",
                                    "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.8"})


#------------------------------------------------------------------------------
# trim at 27 C
#------------------------------------------------------------------------------
def run(temperature_c, error_deg):
    phase = etf.phase_at(temperature_c)
    record = loopsim.make_record(phase, periods=48)
    record = dataclasses.replace(record, corner="tt_1.8v", netlist="extracted", seed="none")
    exact = estimator.estimate(record)
    exact = dataclasses.replace(exact, phase_deg=phase + error_deg)
    return {"temperature_c": temperature_c, "etf_deg": phase, "record": record,
            "words": exact, "exact": exact, "cpu_min": 1.0, "wall_min": 1.0}


def test_trim_at_27_c_leaves_the_drift_in_kelvin():
    runs = {"loop_cold": run(-40.0, 0.30), "loop_room": run(27.0, 0.50), "loop_hot": run(125.0, 0.70)}
    taken = temperature_loop.summarise(runs)
    assert taken.phase_error_deg == pytest.approx(0.50, abs=1e-9)
    assert runs["loop_room"]["trimmed_error_k"] == pytest.approx(0.0, abs=1e-9)
    assert runs["loop_cold"]["trimmed_error_k"] == pytest.approx(-0.20 / etf.slope(-40.0), rel=1e-6)
    assert runs["loop_hot"]["trimmed_error_k"] == pytest.approx(0.20 / etf.slope(125.0), rel=1e-6)
    assert runs["loop_hot"]["temperature_read_c"] == pytest.approx(
        125.0 + 0.20 / etf.slope(125.0), abs=0.05)


def test_trim_of_another_part_is_refused():
    runs = {"loop_cold": run(-40.0, 0.3), "loop_room": run(27.0, 0.5), "loop_hot": run(125.0, 0.7)}
    runs["loop_hot"]["record"] = dataclasses.replace(runs["loop_hot"]["record"], seed="4")
    with pytest.raises(trim.TrimError, match="seed"):
        temperature_loop.summarise(runs)


def test_cpu_time_is_read_once():
    text = "Total analysis time (seconds) = 2400.5\nTotal elapsed time (seconds) = 2500\n"
    assert temperature_loop.seconds(temperature_loop.CPU, text, "log") == pytest.approx(2400.5)
    with pytest.raises(estimator.RecordError, match="0 times"):
        temperature_loop.seconds(temperature_loop.CPU, "no time here\n", "log")


def test_missing_run_folder_is_refused(tmp_path, capsys):
    assert temperature_loop.main([str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
