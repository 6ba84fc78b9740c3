#------------------------------------------------------------------------------
# test_estimator.py : phase estimator on records of known phase
#------------------------------------------------------------------------------
import dataclasses
from pathlib import Path

import pytest

from ring_diffuse import estimator, etf
from ring_diffuse.estimator import RecordError, estimate, format_record, parse, read

from loopsim import make_record

CASES = Path(__file__).parent / "cases"
TOLERANCE = 0.5      # deg, a quarter of the whole-circuit limit


def phase_of(record):
    return estimate(record).phase_deg


#------------------------------------------------------------------------------
# known answers
#------------------------------------------------------------------------------
# The two reference orders are the two ways REF0 and REF45 windows fall on
# the SWAP signs: oscillator A faster (REF45 windows mostly on one sign) and
# oscillator B faster (on the other).
@pytest.mark.parametrize("phase", [5.0, 40.0])
@pytest.mark.parametrize("mismatch", [16.0, -16.0])
def test_known_phase_both_orders(phase, mismatch):
    assert phase_of(make_record(phase, mismatch=mismatch)) == pytest.approx(phase, abs=TOLERANCE)


@pytest.mark.parametrize("phase", [5.0, 40.0])
def test_factor_of_two_in_scale_is_seen(phase):
    # HOLD words with the whole mismatch in them, as before the logic's removal
    low = make_record(phase, mismatch=16.0, gain=19.0, removal=False)
    high = make_record(phase, mismatch=16.0, gain=38.0, removal=False)
    assert phase_of(low) == pytest.approx(phase, abs=TOLERANCE)
    assert phase_of(high) == pytest.approx(phase, abs=TOLERANCE)
    halved = dataclasses.replace(high, hold=[word // 2 for word in high.hold])
    try:
        wrong = phase_of(halved)
    except RecordError:
        return
    assert abs(wrong - phase) > 2 * TOLERANCE


def test_swapped_reference_edge_is_seen(monkeypatch):
    record = make_record(40.0)
    monkeypatch.setattr(etf, "d0", lambda phase: etf.gain(phase, 45.0))
    monkeypatch.setattr(etf, "d45", lambda phase: etf.gain(phase, 0.0))
    try:
        wrong = phase_of(record)
    except RecordError:
        return
    assert abs(wrong - 40.0) > 2 * TOLERANCE


def test_reversed_sign_is_refused():
    record = make_record(40.0)
    negated = dataclasses.replace(record, bits=[1 - bit for bit in record.bits],
                                  words=[(-word) % 64 for word in record.words])
    with pytest.raises(RecordError):
        phase_of(negated)


def test_all_ones_record_has_a_scale():
    record = make_record(40.5, gain=27.0)
    assert all(record.bits[:-1])
    assert phase_of(record) == pytest.approx(40.5, abs=TOLERANCE)


#------------------------------------------------------------------------------
# records that must be refused
#------------------------------------------------------------------------------
@pytest.mark.parametrize("cut", [1, 2])
def test_truncated_record_is_refused(cut):
    record = make_record(40.0)
    short = dataclasses.replace(record, bits=record.bits[:-cut], words=record.words[:-cut],
                                swaps=record.swaps[:-cut])
    with pytest.raises(RecordError, match="declares 16 periods"):
        estimate(short)


def test_record_shifted_by_one_period_is_refused():
    record = make_record(40.0, periods=18)
    late = dataclasses.replace(record, periods=16, bits=record.bits[1:17], words=record.words[1:17],
                               swaps=record.swaps[1:17])
    with pytest.raises(RecordError, match="SWAP at 1"):
        estimate(late)


@pytest.mark.parametrize("phase", [5.0, 40.0])
def test_bit_of_another_period_is_refused(phase):
    record = make_record(phase, mismatch=16.0)
    shifted = dataclasses.replace(record, bits=[0] + record.bits[:-1])
    with pytest.raises(RecordError, match="different periods"):
        estimate(shifted)


def test_odd_count_is_refused():
    record = make_record(40.0, periods=15)
    with pytest.raises(RecordError, match="not a positive even number"):
        estimate(record)


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        read(tmp_path / "absent.rec")


def test_garbled_record_is_refused():
    with pytest.raises(RecordError, match="can't be read"):
        read(CASES / "garbled.rec")


@pytest.mark.parametrize("field, value", [("bits", 2), ("words", 64), ("words", -1)])
def test_value_out_of_range_is_refused(field, value):
    record = make_record(40.0)
    column = list(getattr(record, field))
    column[3] = value
    with pytest.raises(RecordError):
        estimate(dataclasses.replace(record, **{field: column}))


def test_record_without_hold_words_is_refused():
    text = format_record(make_record(40.0)).replace("hold", "# hold")
    with pytest.raises(RecordError, match="HOLD"):
        parse(text)


#------------------------------------------------------------------------------
# files
#------------------------------------------------------------------------------
def test_written_record_reads_back():
    record = make_record(22.5, mismatch=16.0)
    assert parse(format_record(record)) == record


def test_record_file_at_forty_degrees():
    assert estimate(read(CASES / "record_40deg.rec")).phase_deg == pytest.approx(40.0, abs=TOLERANCE)


#------------------------------------------------------------------------------
# range and mismatch (DR6, DR13)
#------------------------------------------------------------------------------
@pytest.mark.parametrize("mismatch", [21.3, -21.3])
def test_forty_one_degrees_at_four_sigma(mismatch):
    record = make_record(41.0, gain=40.0, mismatch=mismatch)
    assert phase_of(record) == pytest.approx(41.0, abs=TOLERANCE)


@pytest.mark.parametrize("mismatch, gain", [(16.0, 27.0), (-16.0, 35.0)])
def test_bits_following_swap(mismatch, gain):
    record = make_record(22.5, mismatch=mismatch, gain=gain)
    assert len({bit ^ swap for bit, swap in zip(record.bits[4:], record.swaps[4:])}) == 1
    assert phase_of(record) == pytest.approx(22.5, abs=TOLERANCE)


def test_whole_count_advance_at_22_5_degrees():
    record = make_record(22.5, mismatch=16.0, center=300.0)
    assert phase_of(record) == pytest.approx(22.5, abs=TOLERANCE)


@pytest.mark.xfail(strict=True, reason="listed miss: with exactly 300 counts a window each capture "
                   "leaves the same fraction, swapping doubles it every pair, and the estimate "
                   "reads 1.7 deg low at 5 deg over 16 periods")
def test_whole_count_advance_at_5_degrees():
    record = make_record(5.0, center=300.0)
    assert phase_of(record) == pytest.approx(5.0, abs=TOLERANCE)


#------------------------------------------------------------------------------
# HOLD words outside a fixed unwrap window (DR14)
#------------------------------------------------------------------------------
# Without the logic's mismatch removal (too few HOLD windows for a pair),
# HOLD words carry the whole mismatch and leave any fixed 64-value window.
def test_negative_hold_word_at_5_degrees():
    record = make_record(5.0, gain=20.0, mismatch=16.0, removal=False)
    assert record.hold[1] >= 32, record.hold       # SWAP 1 word wraps below zero
    assert phase_of(record) == pytest.approx(5.0, abs=TOLERANCE)


def test_word_63_at_40_degrees_with_fast_gain():
    record = make_record(40.0, gain=45.0, mismatch=17.0, removal=False)
    assert record.hold[0] == 63, record.hold
    assert phase_of(record) == pytest.approx(40.0, abs=TOLERANCE)


def test_removal_keeps_hold_words_near_the_gain():
    record = make_record(5.0, gain=20.0, mismatch=16.0)
    assert all(0 <= word <= 8 for word in record.hold), record.hold


#------------------------------------------------------------------------------
# capture quantisation over the window count's fraction (DR17)
#------------------------------------------------------------------------------
# Each gain is held to the phase error row it stands for: 16 counts, the
# specification's least open-loop gain, to the corner row of 4 deg, and 33
# counts, the typical design gain, to the typical row of 2 deg.
SWEEP_PHASES = [5.0, 10.0, 15.0, 20.0, 22.5, 25.0, 30.0, 35.0, 40.0]
FRACTIONS = [step / 20 for step in range(20)]


@pytest.mark.parametrize("gain, limit", [(16.0, 4.0), (33.0, 2.0)])
def test_fraction_sweep(gain, limit):
    errors = []
    for phase in SWEEP_PHASES:
        for fraction in FRACTIONS:
            for mismatch in (0.0, 16.0):
                record = make_record(phase, gain=gain, center=300.0 + fraction, mismatch=mismatch)
                errors.append(phase_of(record) - phase)
    worst = max(errors, key=abs)
    rms = (sum(error * error for error in errors) / len(errors)) ** 0.5
    print(f"\ngain {gain:.0f}: worst {worst:+.2f} deg, rms {rms:.2f} deg over {len(errors)} records")
    assert abs(worst) <= limit


#------------------------------------------------------------------------------
# identity lines
#------------------------------------------------------------------------------
def test_record_without_identity_names_no_part():
    record = read(CASES / "record_40deg.rec")
    assert (record.corner, record.netlist, record.seed) == (None, None, None)
    assert "corner" not in format_record(record)


def test_record_with_identity_names_its_part():
    record = read(CASES / "record_27c.rec")
    assert (record.corner, record.netlist, record.seed) == ("typical", "extracted", "none")


@pytest.mark.parametrize("part", [{"corner": "typical", "netlist": "extracted", "seed": "none"},
                                  {"corner": "slow", "netlist": "model", "seed": "17"},
                                  {"netlist": "schematic"}])
def test_identity_reads_back(part):
    record = dataclasses.replace(make_record(22.5, mismatch=16.0), **part)
    assert parse(format_record(record)) == record


def test_identity_leaves_the_phase_alone():
    plain = make_record(22.5, mismatch=16.0)
    named = dataclasses.replace(plain, corner="fast", netlist="extracted", seed="3")
    assert phase_of(named) == phase_of(plain)


def test_identity_lines_generated_by_loopsim():
    for temperature in (27, 85):
        record = read(CASES / f"record_{temperature}c.rec")
        made = make_record(etf.phase_at(float(temperature)) + 0.5, mismatch=16.0)
        assert dataclasses.replace(record, corner=None, netlist=None, seed=None) == made


@pytest.mark.parametrize("line", ["netlist layout", "netlist", "seed -3", "seed 0", "seed two",
                                  "corner", "corner slow fast", "corner ty/pical"])
def test_garbled_identity_is_refused(line):
    text = format_record(make_record(40.0)).replace("periods", f"{line}\nperiods")
    with pytest.raises(RecordError, match="can't be read"):
        parse(text)


@pytest.mark.parametrize("line", ["corner slow", "netlist model", "seed none"])
def test_repeated_identity_is_refused(line):
    record = dataclasses.replace(make_record(40.0), corner="typical", netlist="extracted", seed="none")
    text = format_record(record).replace("periods", f"{line}\nperiods")
    with pytest.raises(RecordError, match=f"repeats the field '{line.split()[0]}'"):
        parse(text)


def test_garbled_identity_is_not_written():
    with pytest.raises(RecordError, match="netlist 'layout'"):
        format_record(dataclasses.replace(make_record(40.0), netlist="layout"))


#------------------------------------------------------------------------------
# exact residue (DR29)
#------------------------------------------------------------------------------
def exact_state(record, phase, gain=27.0):
    """Swap-signed sum of loopsim's real ring advances over the record.

    The mismatch and the logic's removal of it alternate with SWAP and cancel
    over the even record, so only the signal of each window's reference stays.
    """
    scale = gain / etf.d0(40.0)
    references = [0] + [45 * bit for bit in record.bits[:-1]]
    return scale * sum(etf.gain(phase, reference) for reference in references)


EXACT_TOLERANCE = 0.02     # deg, what the words' count scale leaves


@pytest.mark.parametrize("phase", [5.0, 17.757, 26.775, 40.0])
@pytest.mark.parametrize("mismatch", [16.0, -16.0])
@pytest.mark.parametrize("periods", [16, 48])
def test_exact_residue_known_phase(phase, mismatch, periods):
    record = make_record(phase, mismatch=mismatch, periods=periods)
    result = estimate(record, residue=exact_state(record, phase))
    assert result.phase_deg == pytest.approx(phase, abs=EXACT_TOLERANCE)


def test_exact_residue_removes_the_capture_error():
    record = make_record(5.0, mismatch=16.0)
    assert abs(phase_of(record) - 5.0) > 0.1
    assert estimate(record, residue=exact_state(record, 5.0)).phase_deg == pytest.approx(5.0, abs=EXACT_TOLERANCE)
    assert estimate(record, residue=exact_state(record, 5.0)).residue == pytest.approx(-6.72, abs=0.01)


@pytest.mark.parametrize("phase", [5.0, 22.5, 40.0])
@pytest.mark.parametrize("factor", [2.0, -1.0, 1 / 6])
def test_wrong_residue_scale_or_sign_is_seen(phase, factor):
    record = make_record(phase, mismatch=16.0)
    wrong = estimate(record, residue=factor * exact_state(record, phase)).phase_deg
    assert abs(wrong - phase) > 10 * EXACT_TOLERANCE


# The words' final state is -2 here, and capture can move it by less than
# 2 counts a period, so 40 and -40 lie outside.
@pytest.mark.parametrize("residue", [float("nan"), float("inf"), "six", 40.0, -40.0])
def test_bad_residue_is_refused(residue):
    record = make_record(40.0, mismatch=16.0)
    with pytest.raises(RecordError, match="final state"):
        estimate(record, residue=residue)
