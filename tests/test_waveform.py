#------------------------------------------------------------------------------
# test_waveform.py : record sampling from a readout transient
#------------------------------------------------------------------------------
import pytest

from ring_diffuse import waveform
from ring_diffuse.estimator import RecordError

from loopsim import make_record

VDD = 1.8
STEP = 50e-9


def write_transient(path, record, hold_windows=(3, 4), first=5, strobe_missing=None):
    """Outputs as the logic drives them: words at each heater edge, SWAP at each window start."""
    windows = {}
    for window, word in zip(hold_windows, record.hold):
        windows[window] = (0, word)
    for index, (bit, word) in enumerate(zip(record.bits, record.words)):
        windows[first + index] = (bit, word)
    last = max(windows)
    stop = (last + 3) * waveform.PERIOD
    names = ["time", "v(bit)", "v(swap)", "v(strobe)"] + [f"v(word{bit})" for bit in range(6)] + ["v(phase)"]
    lines = [" ".join(names)]
    for step in range(int(stop / STEP) + 1):
        time = step * STEP
        window = int((time - waveform.WINDOW_START) // waveform.PERIOD) + 1
        swap = (window - 1) % 2 if window >= 1 else 0
        registered = int(time // waveform.PERIOD) - 2
        bit, word = windows.get(registered, (0, 0))
        strobe = 1 if registered in windows and registered != strobe_missing \
            and time % waveform.PERIOD < 0.5 * waveform.PERIOD else 0
        levels = [bit, swap, strobe] + [(word >> bit_index) & 1 for bit_index in range(6)]
        lines.append(" ".join([f"{time:.9e}"] + [f"{VDD * level:.3f}" for level in levels] + ["40"]))
    path.write_text("\n".join(lines) + "\n")


def test_sampled_record_matches_the_outputs(tmp_path):
    record = make_record(40.0, mismatch=16.0)
    write_transient(tmp_path / "loop.dat", record)
    sampler = waveform.Sampler(waveform.read(tmp_path / "loop.dat"), VDD)
    assert waveform.record(sampler, (3, 4), 5, 16) == record


def test_missing_strobe_is_refused(tmp_path):
    write_transient(tmp_path / "loop.dat", make_record(40.0), strobe_missing=9)
    sampler = waveform.Sampler(waveform.read(tmp_path / "loop.dat"), VDD)
    with pytest.raises(RecordError, match="window 9"):
        waveform.record(sampler, (3, 4), 5, 16)


def test_short_transient_is_refused(tmp_path):
    write_transient(tmp_path / "loop.dat", make_record(40.0, periods=8))
    sampler = waveform.Sampler(waveform.read(tmp_path / "loop.dat"), VDD)
    with pytest.raises(waveform.WaveformError, match="outside the transient"):
        waveform.record(sampler, (3, 4), 5, 16)


def test_missing_waveform_is_refused(tmp_path):
    with pytest.raises(waveform.WaveformError, match="missing"):
        waveform.read(tmp_path / "loop.dat")


def test_garbled_waveform_is_refused(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text("time v(bit)\n0 1.8\n5e-8\n")
    with pytest.raises(waveform.WaveformError, match="line 3"):
        waveform.read(path)
