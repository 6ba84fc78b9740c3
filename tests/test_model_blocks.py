#------------------------------------------------------------------------------
# test_model_blocks.py : block figures and command results of the model
#------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from ring_diffuse import blocks, offset, openloop, resolution
from ring_diffuse.blocks import BlockError

VDD = 1.8


def taps(frequency, stop, step=0.2e-9, start_phase=0.1):
    """Tap sum of an ideal three-stage ring: six equally spaced edges a cycle."""
    time = np.arange(0.0, stop, step)
    phase = (frequency * time + start_phase) * 6.0
    high = np.floor(phase).astype(int) % 6
    # one tap switches at each edge, so the sum steps between 1 and 2 taps high
    return time, np.where(high % 2 == 0, 1.0, 2.0) * VDD


#------------------------------------------------------------------------------
# ring frequency and input pole
#------------------------------------------------------------------------------
@pytest.mark.parametrize("frequency", [2.3e6, 4.6e6])
def test_frequency_of_whole_cycles(frequency):
    time, value = taps(frequency, 3e-6)
    _, edges = blocks.cycle_marks(time, value, VDD)
    assert blocks.frequency(edges, 0.5e-6, 3e-6) == pytest.approx(frequency, rel=1e-4)


def test_too_few_cycles_are_refused():
    time, value = taps(1e6, 3e-6)
    _, edges = blocks.cycle_marks(time, value, VDD)
    with pytest.raises(BlockError):
        blocks.frequency(edges, 0.5e-6, 2.0e-6)


def test_input_tau_from_impedance():
    frequencies = np.logspace(5, 10, 201)
    impedance = 150e3 / np.sqrt(1 + (2 * math.pi * frequencies * 4e-9) ** 2)
    assert blocks.input_tau(frequencies, impedance) == pytest.approx(4e-9, rel=0.01)


def test_input_tau_without_a_corner_is_refused():
    frequencies = np.logspace(5, 6, 11)
    with pytest.raises(BlockError):
        blocks.input_tau(frequencies, np.full(11, 1e5))


#------------------------------------------------------------------------------
# edge charge and delay
#------------------------------------------------------------------------------
PERIOD = 0.26e-6
MOMENT = 1.0e-6


def chain_current(step, charge, delay=0.0, kick=0.05e-6):
    """Current that steps by step at MOMENT + delay, with an injected pulse and
    a kick that repeats every ring period."""
    time = np.arange(0.0, 2.0e-6, 0.05e-9)
    value = 2.0e-6 + np.where(time >= MOMENT + delay, step, 0.0)
    width = 2e-9
    value += charge / (width * math.sqrt(2 * math.pi)) * np.exp(-0.5 * ((time - MOMENT - 5e-9) / width) ** 2)
    value += kick * np.sin(2 * math.pi * time / PERIOD)
    marks = np.arange(0.03e-6, 2.0e-6, PERIOD)
    return time, value, marks


@pytest.mark.parametrize("step", [0.2e-6, -0.2e-6])
def test_edge_charge_of_an_injected_pulse(step):
    time, value, marks = chain_current(step, 1e-15)
    charge, old, new = blocks.edge_charge(time, value, marks, MOMENT)
    assert charge == pytest.approx(1e-15, rel=0.02)
    assert old == pytest.approx(2.0e-6, rel=1e-4)
    assert new == pytest.approx(2.0e-6 + step, rel=1e-4)


def test_late_step_reads_as_lost_charge():
    time, value, marks = chain_current(0.2e-6, 0.0, delay=3e-9)
    charge, _, _ = blocks.edge_charge(time, value, marks, MOMENT)
    assert charge == pytest.approx(-0.2e-6 * 3e-9, rel=0.02)


def test_edge_charge_needs_cycles_on_both_sides():
    time, value, marks = chain_current(0.2e-6, 0.0)
    with pytest.raises(BlockError):
        blocks.edge_charge(time, value, marks[marks < MOMENT + 0.3e-6], MOMENT)


class ChainSession:
    def __init__(self, folder):
        self.folder = folder
        self.vdd = VDD


def write_chain(folder, frequency_a, frequency_b):
    time, suma = taps(frequency_a, 6e-6)
    _, sumb = taps(frequency_b, 6e-6, start_phase=0.3)
    lines = ["time suma sumb"] + [f"{t:.6e} {a:.3f} {b:.3f}" for t, a, b in zip(time, suma, sumb)]
    (folder / "chain.dat").write_text("\n".join(lines) + "\n")


def test_slow_chain_runs_again_on_its_slowest_cycle(tmp_path, monkeypatch):
    # ring B at 1.6 MHz against a spacing taken from 3.8 MHz
    write_chain(tmp_path, 2.0e6, 1.6e6)
    cycles = []

    def run(session, taus, cycle):
        cycles.append(cycle)
        if len(cycles) == 1:
            raise blocks.ShortCycles("too few ring cycles")
        return {"cycle": cycle}

    monkeypatch.setattr(blocks, "chain_run", run)
    result = blocks.chain(ChainSession(tmp_path), [4e-9, 4e-9], 1 / 3.8e6)
    assert cycles[0] == pytest.approx(1 / 3.8e6)
    assert result["cycle"] == pytest.approx(blocks.SLOW_MARGIN / 1.6e6, rel=1e-3)


def test_chain_that_is_short_twice_is_refused(tmp_path, monkeypatch):
    write_chain(tmp_path, 2.0e6, 1.6e6)

    def run(session, taus, cycle):
        raise blocks.ShortCycles("too few ring cycles")

    monkeypatch.setattr(blocks, "chain_run", run)
    with pytest.raises(BlockError):
        blocks.chain(ChainSession(tmp_path), [4e-9, 4e-9], 1 / 3.8e6)


def test_commutation_delay_is_the_gates_midpoint():
    time = np.arange(0.0, 100e-9, 0.01e-9)
    rising = np.clip((time - 51e-9) / 0.2e-9, -0.5, 0.5) * VDD + 0.5 * VDD
    falling = VDD - (np.clip((time - 51.4e-9) / 0.2e-9, -0.5, 0.5) * VDD + 0.5 * VDD)
    assert blocks.commutation_delay(time, rising, falling, VDD, 50e-9) == pytest.approx(1.2e-9, abs=0.01e-9)
    assert blocks.commutation_delay(time, falling, rising, VDD, 50e-9) == pytest.approx(1.2e-9, abs=0.01e-9)


def test_gate_that_does_not_switch_is_refused():
    time = np.arange(0.0, 100e-9, 0.01e-9)
    rising = np.clip((time - 51e-9) / 0.2e-9, -0.5, 0.5) * VDD + 0.5 * VDD
    with pytest.raises(BlockError):
        blocks.commutation_delay(time, rising, np.zeros_like(time), VDD, 50e-9)


#------------------------------------------------------------------------------
# simulator output
#------------------------------------------------------------------------------
def test_figures_are_read_by_name():
    text = "Note: noise\ngm_us = 3.07e+02\ninput_nv = 23.6\n"
    assert blocks.figures(text, ["gm_us", "input_nv"], "log") == {"gm_us": 307.0, "input_nv": 23.6}


@pytest.mark.parametrize("text", ["gm_us = 307\n", "gm_us = 307\ninput_nv = nan\n", "gm_us = 307\ninput_nv = x\n"])
def test_missing_or_garbled_figures_are_refused(text):
    with pytest.raises(BlockError):
        blocks.figures(text, ["gm_us", "input_nv"], "log")


def test_columns_are_read_by_name(tmp_path):
    path = tmp_path / "ring.dat"
    path.write_text(" time suma sumb\n 0 1 2\n 1e-9 1.5 2.5\n")
    columns = blocks.read_columns(path, ["time", "suma"])
    assert list(columns["sumb"]) == [2.0, 2.5]


@pytest.mark.parametrize("text", [None, "", " time suma\n 0 1\n 1e-9\n", " time suma\n 0 1\n 1e-9 nan\n"])
def test_missing_or_garbled_columns_are_refused(tmp_path, text):
    path = tmp_path / "ring.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BlockError):
        blocks.read_columns(path, ["time", "suma"])


def test_session_needs_signoff():
    with pytest.raises(BlockError, match="SIGNOFF_HEADER"):
        blocks.Session({"SIGNOFF_DIR": "/tmp", "SIGNOFF_CORNER": "typical",
                        "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_NETLIST": "x"})


#------------------------------------------------------------------------------
# command results
#------------------------------------------------------------------------------
def test_agreement_in_percent():
    assert openloop.agreement(33.0, 34.6) == pytest.approx(-4.624, abs=1e-3)
    assert openloop.agreement(36.0, 34.6) == pytest.approx(4.046, abs=1e-3)
    with pytest.raises(ValueError):
        openloop.agreement(33.0, 0.0)


def test_deck_takes_cells_from_the_netlist(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt rd_gm a b\n.ends\n")
    (tmp_path / "bench.spice").write_text(".subckt etf_bench a b\nR1 a b 1k\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include $ROOT/cell.spice\n.include $ROOT/bench.spice\n"
                    ".model m d_cosim(simulation=\"$ROOT/lib.so\")\n.end\n")
    lines = blocks.inline(deck, tmp_path, {"rd_gm"})
    assert lines[0] == "* title"
    assert ".subckt etf_bench a b" in lines
    assert not any("rd_gm" in line for line in lines)
    assert f'.model m d_cosim(simulation="{tmp_path}/lib.so")' in lines


def test_deck_with_a_missing_include_is_refused(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include $ROOT/none.spice\n.end\n")
    with pytest.raises(BlockError):
        blocks.inline(deck, tmp_path, set())


def test_run_folder_include_is_left_in_place(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include ring_levels.spice\n.end\n")
    assert ".include ring_levels.spice" in blocks.inline(deck, tmp_path, set())


def block_session(folder):
    (folder / "header.spice").write_text(".param vdd=1.8\n")
    (folder / "cells.spice").write_text(".subckt rd_cco_pair a\n.ends\n")
    return blocks.Session({"SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_HEADER": str(folder / "header.spice"),
                           "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_CORNER": "typical",
                           "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})


def pwl_points(line):
    values = [float(value) for value in line[line.index("pwl(") + 4:line.index(")")].split()]
    return list(zip(values[0::2], values[1::2]))


def test_chain_edges_follow_the_commutation_order(tmp_path):
    session = block_session(tmp_path)
    text = blocks.chain_deck(session, 1 / 3.8e6)
    lines = text.splitlines()
    assert lines[0].startswith("* model_chain.sp")
    assert lines[1] == f".include {session.header}"
    assert ".include chain_edges.spice" in lines
    moments = dict(zip(blocks.EDGES, blocks.edge_times(1 / 3.8e6)))
    sources = {line.split()[0]: pwl_points(line)
               for line in (session.folder / "chain_edges.spice").read_text().splitlines()
               if line.startswith("V")}

    # REF0 rises at ref_up and falls at ref_down, the SWAP source the other way
    reference = sources["VREF0"]
    assert reference[2] == pytest.approx((moments["ref_up"] + 0.5e-9, VDD))
    assert reference[4] == pytest.approx((moments["ref_down"] + 0.5e-9, 0.0))
    swap = sources["VSWAP"]
    assert swap[2] == pytest.approx((moments["swap_down"] + 0.5e-9, VDD))
    assert swap[4] == pytest.approx((moments["swap_up"] + 0.5e-9, 0.0))


def test_ring_levels_step_in_order(tmp_path):
    session = block_session(tmp_path)
    blocks.ring_deck(session, (1.2e-6, 2.8e-6))
    lines = (session.folder / "ring_levels.spice").read_text().splitlines()
    points = pwl_points(next(line for line in lines if line.startswith("IINA")))
    bounds = blocks.level_schedule((1.2e-6, 2.8e-6))
    assert points[0] == (0.0, 1.2e-6)
    assert points[2] == pytest.approx((bounds[1][0] + 1e-9, 2.8e-6))
    assert f".csparam ring_stop={bounds[-1][1]:.6g}" in lines


def test_rms_of_known_errors():
    assert resolution.rms([0.3, -0.4]) == pytest.approx(math.sqrt(0.125))
    with pytest.raises(ValueError):
        resolution.rms([])


def test_spread_leaves_out_the_mean():
    assert resolution.spread([1.3, 0.7, 1.3, 0.7]) == pytest.approx(0.3)


@pytest.mark.parametrize("order", [1, -1])
def test_density_trend(order):
    phases = [5.0, 5.0, 10.0, 10.0, 15.0, 15.0][::order]
    rising = [0.11, 0.13, 0.23, 0.25, 0.35, 0.36][::order]
    dipping = [0.11, 0.13, 0.33, 0.35, 0.30, 0.31][::order]
    assert resolution.monotonic(phases, rising) == 1
    assert resolution.monotonic(phases, dipping) == 0


def test_density_trend_needs_two_phases():
    with pytest.raises(ValueError):
        resolution.monotonic([5.0, 5.0], [0.1, 0.2])


def test_offset_starts_are_spread():
    starts = offset.starts(8)
    for column in starts.T:
        assert len(set(np.round(column, 6))) == 8
        assert np.all((column > 0) & (column < 1))


@pytest.mark.parametrize("lag", [2.0, -2.0])
def test_offset_reads_a_path_lag(lag):
    # A lag of the signal path reads as that much more phase, near enough
    # at 20 deg for the fundamental to set it.
    from ring_diffuse.model import Loop
    from test_model import ideal
    plain = offset.offset(Loop(ideal(), noise=False), conversions=4)
    lagged = offset.offset(Loop(ideal(gm_lag_deg=lag), noise=False), conversions=4)
    assert abs(plain) < 0.15
    assert lagged - plain == pytest.approx(lag, abs=0.3)
