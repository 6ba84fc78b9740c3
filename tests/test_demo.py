#------------------------------------------------------------------------------
# test_demo.py : progress of make demo
#------------------------------------------------------------------------------
import re

import pytest

from ring_diffuse import demo, waveform


def test_transient_pauses_every_ten_microseconds():
    text = demo.paused_transient()
    stops = [float(value) for value in re.findall(r"stop when time > (\S+)", text)]
    assert stops == pytest.approx([10e-6 * index for index in range(1, 28)])
    assert text.count(demo.TRANSIENT) == 1
    assert text.startswith("stop when time > 1e-05\n" + demo.TRANSIENT)
    # every pause reports once and resumes, the last resume runs to the end
    assert text.count("resume") == len(stops)
    assert text.count('echo "progress $&reached"') == len(stops)
    assert text.endswith("delete all\nresume")


def test_window_reached():
    assert demo.window_at(0.0) == 0
    assert demo.window_at(waveform.WINDOW_START - 1e-9) == 0
    assert demo.window_at(waveform.WINDOW_START + 1e-9) == 1
    assert demo.window_at(waveform.WINDOW_START + 4.5 * waveform.PERIOD) == 5
    assert "window  5" in demo.progress_line(waveform.WINDOW_START + 4.5 * waveform.PERIOD, 120.0)
    assert "2.0 CPU min" in demo.progress_line(0.0, 120.0)


def test_phase_outside_the_law_is_refused(capsys):
    assert demo.main(["--phase", "85"]) == 2
    assert "outside -55 to 150 C" in capsys.readouterr().err


def test_phase_line_is_replaced(monkeypatch):
    deck = "* loop\n.param etf_phase = 40\n.control\n" + demo.TRANSIENT + "\n.endc\n.end\n"
    decks = [deck, deck.replace(".param etf_phase = 40\n", "")]
    monkeypatch.setattr(demo.blocks, "deck_text", lambda session, deck: decks.pop(0))
    text = demo.loop_deck(None, 22.5)
    assert ".param etf_phase = 22.5" in text and "etf_phase = 40" not in text
    assert "stop when time > 1e-05" in text
    with pytest.raises(demo.blocks.BlockError, match="etf_phase"):
        demo.loop_deck(None, 22.5)
