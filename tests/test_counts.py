#------------------------------------------------------------------------------
# test_counts.py : fractional ring counts on taps of known frequency
#------------------------------------------------------------------------------
import numpy as np
import pytest

from ring_diffuse import counts, waveform
from ring_diffuse.post_openloop import gains_from_taps, pair_errors

VDD = 1.8
STEP = 0.5e-9


def tap_sum(time, frequency, start=0.0):
    """Sum of a three-stage ring's taps: between vdd and 2 vdd, with a
    0.2 ns ramp at each of six evenly spaced edges a cycle."""
    spacing = 1.0 / (6.0 * frequency)
    phase = (time - start) / spacing
    index = np.floor(phase)
    ramp = np.clip((phase - index) * spacing / 0.2e-9, 0.0, 1.0)
    odd = np.mod(index, 2.0)
    return VDD * (1.0 + np.where(odd == 0, ramp, 1.0 - ramp))


def test_counts_at_known_frequency():
    time = np.arange(0.0, 30e-6, STEP)
    found = counts.edges(time, tap_sum(time, 4.0e6, 7e-9), 1.5 * VDD)
    window = counts.window_counts(found, [2e-6, 14.5e-6, 27e-6])
    # 6 x 4 MHz x 12.5 us
    assert window == pytest.approx([300.0, 300.0], abs=0.01)


def test_fraction_of_a_count_is_kept():
    time = np.arange(0.0, 30e-6, STEP)
    found = counts.edges(time, tap_sum(time, 4.0e6 * 300.4 / 300.0), 1.5 * VDD)
    window = counts.window_counts(found, [2e-6, 14.5e-6])
    assert window[0] == pytest.approx(300.4, abs=0.01)


def test_swap_sign_and_order():
    signed = counts.swap_signed([310.0, 290.0], [290.0, 310.0], [0, 1])
    assert list(signed) == [20.0, 20.0]
    # a swapped pair of rings reverses the sign
    signed = counts.swap_signed([290.0, 310.0], [310.0, 290.0], [0, 1])
    assert list(signed) == [-20.0, -20.0]


def test_edges_out_of_order_are_refused():
    with pytest.raises(counts.CountError, match="out of order"):
        counts.count_at([1.0, 3.0, 2.0, 4.0], [2.5])


def test_capture_outside_the_edges_is_refused():
    with pytest.raises(counts.CountError, match="outside"):
        counts.count_at([1.0, 2.0, 3.0], [3.5])


def test_garbled_waveform_is_refused():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(counts.CountError, match="not a number"):
        counts.edges(time, np.array([0.0, np.nan, 2.0, 0.0]), 1.0)
    with pytest.raises(counts.CountError, match="does not rise"):
        counts.edges(np.array([0.0, 2.0, 1.0, 3.0]), np.zeros(4), 1.0)


def test_gains_from_taps_follow_swap():
    # ring A 20 counts ahead on SWAP 0 and 20 behind on SWAP 1: a gain of 20
    time = np.arange(0.0, 75e-6, STEP)
    windows = range(3, 5)
    first = waveform.WINDOW_START + 2 * waveform.PERIOD
    middle = first + waveform.PERIOD
    fast, slow = 310.0 / (6 * 12.5e-6), 290.0 / (6 * 12.5e-6)

    def ring(before, after):
        early = tap_sum(time, before)
        # phase kept across the frequency change
        shift = middle - middle * before / after
        late = tap_sum(time, after, shift)
        return np.where(time < middle, early, late)

    columns = {"time": time, "suma": ring(fast, slow), "sumb": ring(slow, fast)}
    gains = gains_from_taps(columns, VDD, windows, [0, 1])
    assert gains == pytest.approx([20.0, 20.0], abs=0.05)
    assert first < middle


def test_word_pairs_against_edges():
    # a subtracted mismatch of 7 counts cancels in each pair
    errors = pair_errors([27, 19, 26, 20], [20.2, 26.1, 19.8, 26.3])
    assert errors == pytest.approx([-0.3, -0.1])
    with pytest.raises(counts.CountError):
        pair_errors([27, 19, 26], [20.2, 26.1, 19.8])


def test_openloop_without_tap_file_is_refused(tmp_path, monkeypatch, capsys):
    from ring_diffuse import post_openloop
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post_openloop.main() == 1
    assert "refused" in capsys.readouterr().err
