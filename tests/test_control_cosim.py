#------------------------------------------------------------------------------
# test_control_cosim.py : rd_control in ngspice through d_cosim
#------------------------------------------------------------------------------
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
IO_CELL = ROOT / "spice" / "rd_control_io.spice"
PERIOD = 12.5e-6
# ring count difference a window of each case deck
MISMATCH = {
    "control_cosim.sp":      25,     # 300 - 275.5 counts, to one count
    "control_mismatch70.sp": 70,     # 300 - 230.5 counts, to one count
}
OUTPUTS = ["sel", "swap", "bit", "word0", "word1", "word2", "word3",
           "word4", "word5", "strobe"]

#------------------------------------------------------------------------------
# deck parameters
#------------------------------------------------------------------------------
def deck_vdd(text):
    return float(re.search(r"^\.param\s+vdd\s*=\s*([\d.]+)", text, re.M).group(1))


def pulse_edges(text, name, stop):
    """Mid-swing edge times of a PULSE(0 vdd ...) source of the deck."""
    line = re.search(rf"^{name}\s.*PULSE\(([^)]*)\)", text, re.M).group(1)
    fields = line.split()
    scale = {"n": 1e-9, "u": 1e-6}
    delay, rise, fall, width, period = (
        float(f[:-1]) * scale[f[-1]] for f in fields[2:7])
    edges = []
    start = delay
    while start < stop:
        edges.append(start + rise / 2)
        edges.append(start + rise + width + fall / 2)
        start += period
    return np.array(edges)


def pwl_rise(text, name, level):
    """First time a PWL source of the deck rises through level."""
    line = re.search(rf"^{name}\s.*PWL\(([^)]*)\)", text, re.M).group(1)
    scale = {"n": 1e-9, "u": 1e-6}
    vdd = deck_vdd(text)
    fields = line.split()
    times = [float(f[:-1]) * scale[f[-1]] if f[-1] in scale else float(f)
             for f in fields[0::2]]
    values = [vdd if f == "{vdd}" else float(f) for f in fields[1::2]]
    for k in range(1, len(times)):
        if values[k - 1] <= level < values[k]:
            fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
            return times[k - 1] + fraction * (times[k] - times[k - 1])
    raise ValueError(f"{name} never rises through {level}")


#------------------------------------------------------------------------------
# waveform helpers
#------------------------------------------------------------------------------
def crossings(time, value, level, rising):
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def logic_at(wave, name, when, vdd):
    return int(np.interp(when, wave["time"], wave[name]) > vdd / 2)


def word_at(wave, when, vdd):
    return sum(logic_at(wave, f"word{i}", when, vdd) << i for i in range(6))


def signed6(word):
    return word - 64 if word >= 32 else word


#------------------------------------------------------------------------------
# expected behaviour
#------------------------------------------------------------------------------
def expected_periods(ref45_falls, hold_at_falls, edges_a, edges_b):
    """One entry per whole window: what the next CLK_HEAT rise registers.

    ref45_falls begins with the baseline, the first fall after the internal
    reset release.
    """
    # HOLD passes two REF45 falling flops that come out of reset at 1
    def mode(k):
        return hold_at_falls[k - 2] if k >= 2 else 1

    periods = []
    state = 0
    swap, window_hold = 0, mode(0)
    mismatch, pair_first, pair_open = 0, 0, False
    for k in range(1, len(ref45_falls)):
        start, end = ref45_falls[k - 1], ref45_falls[k]
        count_a = np.count_nonzero((edges_a >= start) & (edges_a < end))
        count_b = np.count_nonzero((edges_b >= start) & (edges_b < end))
        difference = int(count_a - count_b)
        step = (difference - mismatch) * (1 if swap == 0 else -1)

        # mismatch of a HOLD swap pair, used from the next window on
        if window_hold and swap == 1 and pair_open:
            mismatch = (pair_first + difference) >> 1
        pair_open = bool(window_hold and swap == 0)
        pair_first = difference

        state_next = step if window_hold else state + step
        decision = int(not window_hold and state_next > 0)
        next_hold = mode(k)
        next_swap = 0 if (window_hold and not next_hold) else 1 - swap
        periods.append({
            "window_swap": swap, "window_hold": window_hold,
            "step": step, "state": state_next, "bit": decision,
            "word": state_next % 64, "swap": next_swap,
            "sel": int(decision and not next_hold)})
        state = 0 if window_hold else state_next
        swap, window_hold = next_swap, next_hold
    return periods


def check_record(record, periods):
    """Raises AssertionError where a sampled record departs from periods."""
    assert len(record) == len(periods), (
        f"{len(record)} strobes, {len(periods)} expected")
    for index, (got, want) in enumerate(zip(record, periods)):
        error = (got["word"] - want["word"] + 32) % 64 - 32
        assert abs(error) <= 1, f"period {index}: word {got['word']}, expected {want['word']}"
        assert got["bit"] == want["bit"], f"period {index}: bit {got['bit']}"
        assert got["swap"] == want["swap"], f"period {index}: swap {got['swap']}"
        assert got["sel"] == want["sel"], f"period {index}: sel {got['sel']}"


#------------------------------------------------------------------------------
# simulation
#------------------------------------------------------------------------------
@pytest.fixture(scope="module", params=sorted(MISMATCH))
def run(request, tmp_path_factory):
    subprocess.run(["make", "rtl"], cwd=ROOT, check=True,
                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    folder = tmp_path_factory.mktemp("control_cosim")
    pdk = os.environ["PDK_ROOT"]

    cell = IO_CELL.read_text().replace("$ROOT", str(ROOT))
    (folder / "rd_control_io.spice").write_text(cell)
    text = (CASES / request.param).read_text()
    deck = (text.replace("$ROOT/spice/rd_control_io.spice", "rd_control_io.spice")
                .replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", pdk))
    (folder / "deck.sp").write_text(deck)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, timeout=600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = result.stdout
    assert result.returncode == 0, log[-2000:]
    assert not re.search(r"^\s*Error", log, re.M), log[-2000:]

    table = np.loadtxt(folder / "control_cosim.txt", skiprows=1)
    names = (folder / "control_cosim.txt").read_text().split("\n", 1)[0].split()
    wave = {name: table[:, i] for i, name in enumerate(names)}
    stop = wave["time"][-1]
    print(f"\nngspice CPU time of the deck: {cpu:.1f} s for {stop * 1e6:.1f} us")
    return {"wave": wave, "text": text, "vdd": deck_vdd(text), "stop": stop,
            "cpu": cpu, "mismatch": MISMATCH[request.param]}


@pytest.fixture(scope="module")
def sampled(run):
    wave, vdd, text, stop = run["wave"], run["vdd"], run["text"], run["stop"]
    time = wave["time"]
    half = vdd / 2

    clk_rises = crossings(time, wave["clk_heat"], half, True)
    clk_falls = crossings(time, wave["clk_heat"], half, False)
    ref45_falls = crossings(time, wave["ref45"], half, False)
    strobe_rises = crossings(time, wave["strobe"], half, True)

    # reset is released inside on the second CLK_HEAT fall after RST_N rises
    rst_rise = pwl_rise(text, "VRST", half)
    release = clk_falls[clk_falls > rst_rise][1]
    ref45_falls = ref45_falls[ref45_falls > release]

    # a period is sampled 1 us after the CLK_HEAT rise that registers it
    record = []
    for rise in strobe_rises:
        when = rise + 1e-6
        record.append({"time": rise, "word": word_at(wave, when, vdd),
                       "bit": logic_at(wave, "bit", when, vdd),
                       "swap": logic_at(wave, "swap", when, vdd),
                       "sel": logic_at(wave, "sel", when, vdd)})

    hold_at_falls = [logic_at(wave, "hold", fall - 1e-9, vdd) for fall in ref45_falls]
    edges_a = np.concatenate([pulse_edges(text, f"VOSA{k}", stop) for k in range(3)])
    edges_b = np.concatenate([pulse_edges(text, f"VOSB{k}", stop) for k in range(3)])
    periods = expected_periods(ref45_falls, hold_at_falls, edges_a, edges_b)

    # only windows whose registering CLK_HEAT rise lies in the run
    registered = [k for k in range(len(periods))
                  if any(rise > ref45_falls[k + 1] for rise in clk_rises)]
    periods = [periods[k] for k in registered]
    return {"record": record, "periods": periods, "clk_rises": clk_rises,
            "clk_falls": clk_falls, "ref45_falls": ref45_falls,
            "strobe_rises": strobe_rises, "mismatch": run["mismatch"]}


#------------------------------------------------------------------------------
# tests
#------------------------------------------------------------------------------
def test_record_matches_counts(sampled):
    check_record(sampled["record"], sampled["periods"])


def test_hold_words_lose_the_mismatch(sampled):
    # The rings run at fixed frequencies, so their whole difference is
    # mismatch. The first HOLD swap pair shows it with the swap sign, and
    # every later word carries only what is left after its removal.
    holds = [(got, want) for got, want in zip(sampled["record"], sampled["periods"])
             if want["window_hold"]]
    assert len(holds) >= 3
    for index, (got, want) in enumerate(holds):
        sign = 1 if want["window_swap"] == 0 else -1
        expected = sign * sampled["mismatch"] if index < 2 else 0
        assert abs((got["word"] - expected + 32) % 64 - 32) <= 1, (index, got)
        assert got["bit"] == 0 and got["sel"] == 0


def test_first_strobe_follows_the_release(sampled):
    # the baseline is the first REF45 fall after the internal reset release,
    # so the first word is registered on the CLK_HEAT rise after the next fall
    falls, first = sampled["ref45_falls"], sampled["strobe_rises"][0]
    assert falls[1] < first < falls[1] + 2e-6


def test_swap_alternates_and_restarts(sampled):
    periods, record = sampled["periods"], sampled["record"]
    swaps = [p["window_swap"] for p in periods]
    release = next(i for i, p in enumerate(periods) if not p["window_hold"])
    assert swaps[0] == 0
    assert swaps[release - 1] == 0, "release after an even number of windows hides the restart"
    assert swaps[release] == 0
    for i in range(1, len(swaps)):
        if i != release:
            assert swaps[i] != swaps[i - 1]
    # the pin shows the swap of the window now running
    assert [r["swap"] for r in record] == [p["swap"] for p in periods]


def test_state_accumulates(sampled):
    conversion = [(got, want) for got, want in zip(sampled["record"], sampled["periods"])
                  if not want["window_hold"]]
    assert len(conversion) >= 2
    state = 0
    for got, want in conversion:
        state += want["step"]
        assert abs((got["word"] - state + 32) % 64 - 32) <= 1
        assert got["bit"] == int(state > 0)

    # Without the removal the state would swing by the whole mismatch. What
    # is left grows by at most one count a swap pair, where capture
    # quantisation runs in step with SWAP.
    bound = len(conversion) // 2 + 1
    assert all(abs(signed6(got["word"])) <= bound for got, _ in conversion)


def test_broken_records_fail(sampled):
    record, periods = sampled["record"], sampled["periods"]

    # swap sign reversed
    flipped = [dict(r, word=(-signed6(r["word"])) % 64) for r in record]
    with pytest.raises(AssertionError):
        check_record(flipped, periods)

    # words shifted by one period
    shifted = [dict(r, word=s["word"]) for r, s in zip(record, record[1:] + record[:1])]
    with pytest.raises(AssertionError):
        check_record(shifted, periods)

    # a strobe missing
    with pytest.raises(AssertionError):
        check_record(record[:-1], periods)


def test_no_unknown_after_reset(run, sampled):
    wave, vdd = run["wave"], run["vdd"]
    time = wave["time"]
    edges = np.concatenate([sampled["clk_rises"], sampled["clk_falls"],
                            crossings(time, wave["ref45"], vdd / 2, False)])
    checked = 0
    for when in np.arange(0.2e-6, run["stop"], 50e-9):
        if np.any((when >= edges) & (when < edges + 5e-9)):
            continue
        for name in OUTPUTS:
            level = np.interp(when, time, wave[name])
            assert level < 0.1 * vdd or level > 0.9 * vdd, (name, when, level)
        checked += 1
    assert checked > 500


def test_output_timing(run, sampled):
    wave, vdd = run["wave"], run["vdd"]
    time = wave["time"]
    half = vdd / 2
    clk_rises = sampled["clk_rises"]
    clk_falls = crossings(time, wave["clk_heat"], half, False)

    def delays(name, references, rising):
        edges = crossings(time, wave[name], half, rising)
        out = []
        for edge in edges:
            before = references[references <= edge]
            out.append(edge - before[-1])
        return np.array(out)

    report = {
        "strobe rise after CLK_HEAT rise": delays("strobe", clk_rises, True),
        "strobe fall after CLK_HEAT fall": delays("strobe", clk_falls, False),
        "sel rise after CLK_HEAT rise": delays("sel", clk_rises, True),
        "bit rise after CLK_HEAT rise": delays("bit", clk_rises, True),
        "word0 rise after CLK_HEAT rise": delays("word0", clk_rises, True),
        "swap rise after REF45 fall": delays("swap", sampled["ref45_falls"], True),
        "swap fall after REF45 fall": delays("swap", sampled["ref45_falls"], False),
    }
    for label, values in report.items():
        assert len(values) > 0, label
        print(f"{label}: {values.min() * 1e9:.3f} to {values.max() * 1e9:.3f} ns")
        assert np.all(values > 0.1e-9) and np.all(values < 2e-9), label
