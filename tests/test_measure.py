#------------------------------------------------------------------------------
# test_measure.py : settling measurements on signals of known answer
#------------------------------------------------------------------------------
import math

import pytest

from ring_diffuse.measure import crossings, frequency_settle_time, settle_time, window_means

STEP = 1e-9


def test_exponential_settles_at_known_time():
    tau = 2e-6
    time = [index * 10 * STEP for index in range(4000)]
    value = [1.0 - math.exp(-moment / tau) for moment in time]
    # 1 % is reached at tau ln(100)
    assert settle_time(time, value, 0.01, final=1.0) == pytest.approx(tau * math.log(100), abs=2e-8)


def test_settling_from_above_and_below():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert settle_time(time, [2.0, 0.5, 1.005, 1.0, 1.0], 0.01) == 1.0
    assert settle_time(time, [0.5, 2.0, 1.005, 1.0, 1.0], 0.01) == 1.0


def test_unsettled_value_is_refused():
    with pytest.raises(ValueError, match="never settles"):
        settle_time([0.0, 1.0, 2.0], [1.0, 1.0, 2.0], 0.01, final=1.0)


def test_empty_record_is_refused():
    with pytest.raises(ValueError):
        settle_time([], [], 0.01)


def test_crossings_are_interpolated():
    assert crossings([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.25) == [0.25]


def square(frequency_at, stop):
    """Square wave whose frequency follows frequency_at(t)."""
    time, value, phase = [], [], 0.0
    moment = 0.0
    while moment < stop:
        time.append(moment)
        value.append(1.0 if (phase % 1.0) < 0.5 else 0.0)
        phase += frequency_at(moment) * STEP
        moment += STEP
    return time, value


def test_frequency_step_settles_after_the_step():
    time, value = square(lambda moment: 10e6 if moment < 5e-6 else 12e6, 12e-6)
    settle, frequency = frequency_settle_time(time, value, 0.5, 0.01)
    assert frequency == pytest.approx(12e6, rel=0.01)
    assert 5e-6 <= settle <= 5e-6 + 5 / 12e6


def test_too_few_edges_are_refused():
    time, value = square(lambda moment: 1e6, 5e-6)
    with pytest.raises(ValueError, match="too few"):
        frequency_settle_time(time, value, 0.5, 0.01)


def test_window_means_remove_ripple():
    time = [index * STEP for index in range(5010)]
    value = [2.0 + math.sin(2 * math.pi * 10e6 * moment) for moment in time]
    centres, means = window_means(time, value, 1e-6)
    assert len(means) == 5
    assert centres[0] == pytest.approx(0.5e-6)
    assert all(mean == pytest.approx(2.0, abs=1e-3) for mean in means)


def test_window_means_need_two_windows():
    with pytest.raises(ValueError, match="shorter"):
        window_means([0.0, 1e-7], [1.0, 1.0], 1e-6)



def test_single_edge_jitter_averages_out():
    # every other edge 1.5 % of a period late, as a coarse time step leaves it
    edges = [index * 250e-9 + (3.75e-9 if index % 2 else 0.0) for index in range(80)]
    time, value = [], []
    for edge in edges:
        time += [edge - 1e-12, edge + 1e-12, edge + 125e-9 - 1e-12, edge + 125e-9 + 1e-12]
        value += [0.0, 1.0, 1.0, 0.0]
    settle, frequency = frequency_settle_time(time, value, 0.5, 0.01)
    assert frequency == pytest.approx(4e6, rel=0.005)
    assert settle == pytest.approx(edges[4], abs=1e-9)
