#------------------------------------------------------------------------------
# test_post_startup.py : start-up settling from synthetic records
#------------------------------------------------------------------------------
import math

import pytest

from ring_diffuse import post_startup, waveform

STEP = 10e-9
STOP = 40e-6
VDD = 1.8
RING = 4e6
START = 10e-6          # s, the centre current starts to settle
TAU = 2e-6             # s


def record():
    """Bias and rings settled early, the centre current settling from 3 uA."""
    columns = {name: [] for name in post_startup.COLUMNS}
    for index in range(int(STOP / STEP) + 1):
        moment = index * STEP
        excess = 0.5 * math.exp(-(moment - START) / TAU) if moment > START else 0.5
        high = (moment * RING) % 1.0 < 0.5
        columns["time"].append(moment)
        columns["tail"].append(44e-6)
        columns["centre"].append(2e-6 * (1.0 + excess))
        columns["v(vctl)"].append(0.72)
        columns["v(osca0)"].append(VDD if high else 0.0)
        columns["v(oscb0)"].append(0.0 if high else VDD)
    return columns


@pytest.fixture(scope="module")
def settled():
    return record()


def test_centre_current_sets_the_settling_time(settled):
    settles, centre, frequencies = post_startup.analyse(settled, VDD)
    # 1 % of a 50 % excess is reached at TAU ln(50), within one averaging window
    assert settles["centre"] == pytest.approx(START + TAU * math.log(50), abs=post_startup.AVERAGE)
    assert max(settles.values()) == settles["centre"]
    assert centre == pytest.approx(2e-6, rel=1e-3)
    assert frequencies["osca0"] == pytest.approx(RING, rel=0.01)


def test_reversed_centre_current_is_refused(settled):
    reversed_sense = dict(settled, centre=[-value for value in settled["centre"]])
    with pytest.raises(ValueError, match="centre current"):
        post_startup.analyse(reversed_sense, VDD)


def test_missing_loop_voltage_is_refused(settled):
    partial = {name: values for name, values in settled.items() if name != "v(vctl)"}
    with pytest.raises(waveform.WaveformError, match="v\\(vctl\\)"):
        post_startup.analyse(partial, VDD)


def test_missing_record_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post_startup.main() == 1
    assert "settle_us" not in capsys.readouterr().out
