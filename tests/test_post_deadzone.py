#------------------------------------------------------------------------------
# test_post_deadzone.py : dead-zone figures from synthetic ring records
#------------------------------------------------------------------------------
import pytest

from ring_diffuse import post_deadzone
from ring_diffuse.post_deadzone import LEVELS, WINDOW, DeadzoneError, analyse

STEP = 4e-9
STOP = 104.7e-6
VDD = 1.8
CENTER = 4e6
HERTZ_PER_VOLT = 4e3 / 7.5e-6      # 0.3 counts a window at the smallest level
MISMATCH = 1e5                     # Hz, ring A faster, cancelled by the swap


def schedule(moment):
    """Level and SWAP in force, changing halfway through each gap."""
    pair = min(max(int((moment - post_deadzone.FIRST + 0.25e-6) // post_deadzone.PAIR), 0), 3)
    inside = moment - post_deadzone.FIRST - pair * post_deadzone.PAIR
    return LEVELS[pair], 1 if inside > WINDOW + 0.25e-6 else 0


def triangle(x):
    return 1.0 - 4.0 * abs(x - round(x))


def record(locked_below=0.0, swapped=False):
    """Rings whose frequencies part in proportion to the level, with the swap sign."""
    columns = {name: [] for name in ("time", "suma", "sumb", "v(swap)", "vin", "idiff", "v(vdd)")}
    phase = {"a": 0.0, "b": 0.3}
    for index in range(int(STOP / STEP) + 1):
        moment = index * STEP
        level, swap = schedule(moment)
        apart = 0.0 if level < locked_below else HERTZ_PER_VOLT * level
        sign = -1.0 if swap else 1.0
        columns["time"].append(moment)
        for ring in "ab":
            # the sum of three taps crosses 1.5 vdd six times a cycle
            columns[f"sum{ring}"].append(1.5 * VDD + 0.5 * VDD * triangle(3.0 * phase[ring]))
        columns["v(swap)"].append(VDD * (1 - swap if swapped else swap))
        columns["vin"].append(level)
        columns["idiff"].append(sign * 250e-6 * level)
        columns["v(vdd)"].append(VDD)
        phase["a"] += (CENTER + MISMATCH + 0.5 * sign * apart) * STEP
        phase["b"] += (CENTER - 0.5 * sign * apart) * STEP
    return columns


@pytest.fixture(scope="module")
def linear():
    return record()


def test_counts_follow_the_level(linear):
    differences, currents, slope, error, ratio = analyse(linear)
    for level, difference in zip(LEVELS, differences):
        assert difference == pytest.approx(6 * HERTZ_PER_VOLT * level * WINDOW, abs=0.005)
    assert currents[0] == pytest.approx(100 * 250e-6 * LEVELS[0] / 2e-6, rel=0.01)
    assert error < 2.0
    assert ratio == pytest.approx(1.0, abs=0.02)


def test_locked_smallest_level_is_seen():
    differences, _, _, error, ratio = analyse(record(locked_below=10e-6))
    assert abs(differences[0]) < 0.005
    assert ratio < 0.05
    assert error > 50.0


def test_swapped_rings_are_refused(linear):
    swapped = dict(linear, suma=linear["sumb"], sumb=linear["suma"])
    with pytest.raises(DeadzoneError, match="do not move apart"):
        analyse(swapped)


def test_inverted_swap_is_refused():
    with pytest.raises(DeadzoneError, match="SWAP is not"):
        analyse(record(swapped=True))


def test_missing_column_is_refused(linear):
    partial = {name: values for name, values in linear.items() if name != "idiff"}
    with pytest.raises(DeadzoneError, match="idiff"):
        analyse(partial)


def test_short_record_is_refused(linear):
    keep = int(90e-6 / STEP)
    short = {name: values[:keep] for name, values in linear.items()}
    with pytest.raises(DeadzoneError, match="ends before"):
        analyse(short)


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_deadzone.main() == 1
    (tmp_path / "deadzone.dat").write_text(
        " time suma sumb v(swap) vin idiff v(vdd)\n 0 1 2 3 4 5 6\n 1e-9 1 2 3\n")
    assert post_deadzone.main() == 1
    assert "deadzone_error_pct" not in capsys.readouterr().out
