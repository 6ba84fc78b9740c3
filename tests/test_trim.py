#------------------------------------------------------------------------------
# test_trim.py : single-point trim and die temperature
#------------------------------------------------------------------------------
import dataclasses
import subprocess
import sys
from pathlib import Path

import pytest

from ring_diffuse import estimator, etf, post_loop, trim
from ring_diffuse.estimator import RecordError, estimate
from ring_diffuse.trim import TrimError

from loopsim import make_record
from test_waveform import write_transient

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
GAIN = 27.0          # loopsim's REF0 gain at 40 deg
LAG = 0.5            # deg, the signal path's lag at every temperature
TOLERANCE_K = 0.2    # exact residue, 0.01 deg of scale error at 0.13 deg/K
PART = {"corner": "typical", "netlist": "extracted", "seed": "none"}


def converted(temperature, periods=48, lag=LAG, **part):
    """Record of a part read LAG late at a temperature, and its exact final state."""
    phase = etf.phase_at(temperature) + lag
    record = dataclasses.replace(make_record(phase, gain=GAIN, mismatch=16.0, periods=periods),
                                 **(part or PART))
    # loopsim moves the rings apart by the signal each window, and the
    # mismatch and its removal cancel over the even record
    scale = GAIN / etf.d0(40.0)
    references = [0] + [45 * bit for bit in record.bits[:-1]]
    exact = scale * sum(etf.gain(phase, reference) for reference in references)
    return record, exact


def trim_at(temperature=27.0, **part):
    record, exact = converted(temperature, **part)
    return trim.take(record, estimate(record, residue=exact).phase_deg, temperature)


def temperature_of(constant, temperature, **part):
    record, exact = converted(temperature, **part)
    return trim.apply(constant, record, estimate(record, residue=exact).phase_deg)


#------------------------------------------------------------------------------
# known answers
#------------------------------------------------------------------------------
def test_taken_trim_holds_the_lag():
    constant = trim_at(27.0)
    assert constant.phase_error_deg == pytest.approx(LAG, abs=0.02)
    assert (constant.corner, constant.netlist, constant.seed) == ("typical", "extracted", "none")
    assert constant.temperature_c == 27.0


@pytest.mark.parametrize("temperature", [-40.0, 0.0, 85.0, 125.0])
def test_trimmed_record_gives_its_temperature(temperature):
    reading = temperature_of(trim_at(27.0), temperature)
    assert reading.phase_deg == pytest.approx(etf.phase_at(temperature), abs=0.02)
    assert reading.temperature_c == pytest.approx(temperature, abs=TOLERANCE_K)


@pytest.mark.parametrize("temperature", [-40.0, 85.0])
def test_added_phase_error_misses(temperature):
    constant = trim_at(27.0)
    added = dataclasses.replace(constant, phase_error_deg=-constant.phase_error_deg)
    reading = temperature_of(added, temperature)
    assert abs(reading.temperature_c - temperature) > 5.0


def test_untrimmed_reading_misses():
    record, exact = converted(85.0)
    phase = estimate(record, residue=exact).phase_deg
    assert abs(etf.temperature_at(phase) - 85.0) > 2.0


#------------------------------------------------------------------------------
# trim files
#------------------------------------------------------------------------------
def test_trim_file_reads():
    constant = trim.read(CASES / "trim_typical.trim")
    assert constant == trim.Trim("typical", "extracted", "none", 27.0, 0.5364)


def test_trim_file_matches_its_generator():
    record = estimator.read(CASES / "record_27c.rec")
    taken = trim.take(record, estimate(record).phase_deg, 27.0)
    assert trim.read(CASES / "trim_typical.trim").phase_error_deg == pytest.approx(
        taken.phase_error_deg, abs=5e-5)


def test_written_trim_reads_back():
    constant = trim.Trim("slow", "model", "12", -40.0, -0.1234)
    assert trim.parse(trim.format_trim(constant)) == constant


def test_missing_trim_file_is_refused(tmp_path):
    with pytest.raises(TrimError, match="missing"):
        trim.read(tmp_path / "absent.trim")


@pytest.mark.parametrize("name, message", [
    ("trim_garbled.trim", "line 6 can't be read"),
    ("trim_missing_field.trim", "lacks the field seed"),
    ("trim_unknown_field.trim", "unknown field 'offset_deg'"),
    ("trim_repeated_field.trim", "repeats the field 'phase_error_deg'"),
    ("trim_hot.trim", "175 C lies outside -55 to 150 C"),
])
def test_bad_trim_file_is_refused(name, message):
    with pytest.raises(TrimError, match=message):
        trim.read(CASES / name)


@pytest.mark.parametrize("line", ["phase_error_deg nan", "phase_error_deg", "phase_error_deg 0.5 deg",
                                  "netlist layout", "seed 0", "seed -3", "corner slow fast"])
def test_garbled_field_is_refused(line):
    text = trim.format_trim(trim.read(CASES / "trim_typical.trim"))
    key = line.split()[0]
    lines = [line if row.split()[0] == key else row for row in text.splitlines()]
    with pytest.raises(TrimError, match="can't be read"):
        trim.parse("\n".join(lines))


#------------------------------------------------------------------------------
# identity of the part
#------------------------------------------------------------------------------
@pytest.mark.parametrize("name, message", [
    ("trim_slow.trim", "corner slow, and the record names corner typical"),
    ("trim_seed.trim", "seed 7, and the record names seed none"),
    ("trim_schematic.trim", "netlist schematic, and the record names netlist extracted"),
])
def test_trim_of_another_part_is_refused(name, message):
    record = estimator.read(CASES / "record_85c.rec")
    with pytest.raises(TrimError, match=message):
        trim.apply(trim.read(CASES / name), record, estimate(record).phase_deg)


@pytest.mark.parametrize("part", [{"seed": "7"}, {"seed": "8"}])
def test_trim_of_another_seed_is_refused_both_ways(part):
    constant = trim_at(27.0, corner="typical", netlist="model", **part)
    other = {"seed": "8" if part["seed"] == "7" else "7"}
    with pytest.raises(TrimError, match="seed"):
        temperature_of(constant, 85.0, corner="typical", netlist="model", **other)
    assert temperature_of(constant, 85.0, corner="typical", netlist="model", **part).temperature_c \
        == pytest.approx(85.0, abs=TOLERANCE_K)


@pytest.mark.parametrize("absent", ["corner", "netlist", "seed"])
def test_record_that_names_no_part_is_refused(absent):
    record = dataclasses.replace(estimator.read(CASES / "record_85c.rec"), **{absent: None})
    with pytest.raises(TrimError, match=f"names no {absent}"):
        trim.apply(trim.read(CASES / "trim_typical.trim"), record, 35.0)
    with pytest.raises(TrimError, match=f"names no {absent}"):
        trim.take(record, 35.0, 27.0)


def test_record_without_identity_lines_takes_no_trim():
    record = estimator.read(CASES / "record_40deg.rec")
    with pytest.raises(TrimError, match="names no corner"):
        trim.apply(trim.read(CASES / "trim_typical.trim"), record, estimate(record).phase_deg)


@pytest.mark.parametrize("temperature", [-55.5, 150.5, float("nan")])
def test_trim_outside_the_law_is_refused(temperature):
    record = estimator.read(CASES / "record_27c.rec")
    with pytest.raises(TrimError, match="outside -55 to 150 C"):
        trim.take(record, 27.3, temperature)


def test_trimmed_phase_outside_the_law_is_refused():
    record = estimator.read(CASES / "record_85c.rec")
    constant = dataclasses.replace(trim.read(CASES / "trim_typical.trim"), phase_error_deg=-10.0)
    with pytest.raises(etf.TemperatureError):
        trim.apply(constant, record, estimate(record).phase_deg)


#------------------------------------------------------------------------------
# command line
#------------------------------------------------------------------------------
def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_command_without_trim(capsys):
    assert estimator.main([str(CASES / "record_85c.rec")]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["phase_deg"] == pytest.approx(etf.phase_at(85.0) + LAG, abs=0.2)
    assert "temperature_c" not in printed


# Both 16-period records read 0.04 deg above their ETF phase plus lag, so the
# trimmed reading lands within 0.1 K, and an added error would miss by 8 K.
def test_command_with_trim(capsys):
    assert estimator.main([str(CASES / "record_85c.rec"), "--trim", str(CASES / "trim_typical.trim")]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["temperature_c"] == pytest.approx(85.0, abs=0.1)
    assert printed["phase_deg"] - printed["phase_trimmed_deg"] == pytest.approx(0.5364, abs=1e-3)


def test_command_takes_a_trim(tmp_path, capsys):
    written = tmp_path / "part.trim"
    arguments = [str(CASES / "record_27c.rec"), "--take-trim", "27", "--write", str(written)]
    assert estimator.main(arguments) == 0
    assert figures(capsys.readouterr().out)["phase_error_deg"] == pytest.approx(0.5364, abs=1e-4)
    assert trim.read(written) == trim.read(CASES / "trim_typical.trim")


@pytest.mark.parametrize("name", ["trim_garbled.trim", "trim_seed.trim", "trim_slow.trim",
                                  "trim_schematic.trim", "absent.trim"])
def test_command_refuses_a_bad_trim(name, capsys):
    assert estimator.main([str(CASES / "record_85c.rec"), "--trim", str(CASES / name)]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("trim refused: ")
    assert captured.out == ""


def test_command_refuses_a_trim_on_a_record_without_identity(capsys):
    assert estimator.main([str(CASES / "record_40deg.rec"), "--trim", str(CASES / "trim_typical.trim")]) == 1
    assert "names no corner" in capsys.readouterr().err


@pytest.mark.parametrize("arguments", [[], ["a.rec", "b.rec"], ["a.rec", "--take-trim", "27"],
                                       ["a.rec", "--write", "x.trim"], ["a.rec", "--take-trim", "warm", "--write", "x"],
                                       ["a.rec", "--trim", "t.trim", "--take-trim", "27", "--write", "x"]])
def test_command_usage(arguments, capsys):
    assert estimator.main(arguments) == 2
    assert "usage:" in capsys.readouterr().err


def test_command_as_a_module():
    done = subprocess.run([sys.executable, "-m", "ring_diffuse.estimator", "tests/cases/record_85c.rec",
                           "--trim", "tests/cases/trim_seed.trim"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "trim refused: the trim was taken on seed 7" in done.stderr


#------------------------------------------------------------------------------
# identity written by the loop bench's post script
#------------------------------------------------------------------------------
@pytest.mark.parametrize("name, kind", [("cells_extracted.spice", "extracted"),
                                        ("cells_schematic.spice", "schematic")])
def test_netlist_kind(name, kind):
    assert post_loop.netlist_kind(CASES / name) == kind


def test_garbled_netlist_is_refused(tmp_path):
    with pytest.raises(RecordError, match="names rd_gm as extracted"):
        post_loop.netlist_kind(CASES / "cells_garbled.spice")
    with pytest.raises(RecordError, match="missing"):
        post_loop.netlist_kind(tmp_path / "cells.spice")
    (tmp_path / "cells.spice").write_text("* The cells of bench loop\n")
    with pytest.raises(RecordError, match="no subcircuit"):
        post_loop.netlist_kind(tmp_path / "cells.spice")


def environment(folder, netlist="cells_extracted.spice", seed=""):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "typical",
            "SIGNOFF_SEED": seed, "SIGNOFF_NETLIST": str(CASES / netlist)}


@pytest.mark.parametrize("netlist, seed, part", [
    ("cells_extracted.spice", "", ("typical", "extracted", "none")),
    ("cells_schematic.spice", "14", ("typical", "schematic", "14")),
])
def test_post_script_writes_identity(tmp_path, monkeypatch, capsys, netlist, seed, part):
    record = make_record(40.0, mismatch=16.0)
    write_transient(tmp_path / "loop.dat", record)
    for name, value in environment(tmp_path, netlist, seed).items():
        monkeypatch.setenv(name, value)
    assert post_loop.main() == 0
    written = estimator.read(tmp_path / "loop.rec")
    assert (written.corner, written.netlist, written.seed) == part
    assert dataclasses.replace(written, corner=None, netlist=None, seed=None) == record
    assert "phase_read_deg" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_SEED", "SIGNOFF_NETLIST"])
def test_post_script_without_identity_fails(tmp_path, monkeypatch, name):
    write_transient(tmp_path / "loop.dat", make_record(40.0))
    for key, value in environment(tmp_path).items():
        monkeypatch.setenv(key, value)
    monkeypatch.delenv(name)
    assert post_loop.main() == 1
    assert not (tmp_path / "loop.rec").exists()
