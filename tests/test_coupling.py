#------------------------------------------------------------------------------
# test_coupling.py : ring-to-ring coupling read from extracted netlists
#------------------------------------------------------------------------------
import os

import pytest

from ring_diffuse.coupling import main, read, report, rings, value

CASES = os.path.join(os.path.dirname(__file__), "cases")


def load(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_spice_numbers():
    assert value("1.5e-16") == pytest.approx(1.5e-16)
    assert value("0.5a") == pytest.approx(5e-19)
    assert value("2fF") == pytest.approx(2e-15)
    assert value("1meg") == pytest.approx(1e6)
    with pytest.raises(ValueError):
        value("3e-1#")


def test_rings_split_at_the_supplies():
    groups = rings(read(load("coupling_pair.spice")))
    assert groups["A"] == {"IA", "pba", "sp0a", "sn0a", "n0a", "OSCA0"}
    assert groups["B"] == {"IB", "pbb", "sp0b", "sn0b", "n0b", "OSCB0"}


def test_known_sums():
    figures = report(read(load("coupling_pair.spice")))

    # IA sees OSCB0 twice (2 aF each) and n0b, but not the quiet IB
    assert figures["sums"]["IA"][0] == pytest.approx(0.007)
    assert figures["sums"]["IA"][1:] == ("OSCB0", pytest.approx(0.004))
    assert figures["sums"]["pba"][0] == pytest.approx(0.001)
    assert figures["sums"]["IB"][0] == pytest.approx(0.004)
    assert figures["sums"]["pbb"][0] == pytest.approx(0.0005)
    assert figures["largest"]["taps A to taps B"] == (pytest.approx(0.007), "OSCA0", "OSCB0")
    assert figures["largest"]["input IA to own taps"] == (pytest.approx(0.1), "IA", "OSCA0")
    assert figures["largest"]["input IB to own taps"][0] == 0.0


def test_command_prints_the_sums(capsys):
    assert main([os.path.join(CASES, "coupling_pair.spice")]) == 0
    printed = capsys.readouterr().out
    assert "IA" in printed and "0.00700" in printed


def test_garbled_netlist_is_refused():
    with pytest.raises(ValueError, match="not a SPICE number"):
        read(load("coupling_garbled.spice"))


def test_cut_netlist_is_refused():
    text = load("coupling_pair.spice").replace(".ends rd_cco_pair", "")
    with pytest.raises(ValueError, match="no .ends"):
        read(text)
    with pytest.raises(ValueError, match="no subcircuit"):
        read(load("coupling_pair.spice"), cell="rd_gm")


def test_joined_rings_are_refused():
    text = load("coupling_pair.spice").replace("X9 n0a VSS", "X9 n0a n0b")
    with pytest.raises(ValueError, match="share nets"):
        rings(read(text))
