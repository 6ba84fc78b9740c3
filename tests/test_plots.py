#------------------------------------------------------------------------------
# test_plots.py : datasheet plot generator on known and damaged inputs
#------------------------------------------------------------------------------
import importlib.util
import struct
from pathlib import Path

import pytest

from ring_diffuse import etf, temperature

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

# as ngspice's wrdata writes them, with wr_singlescale and wr_vecnames
CCO_TABLE = """\
 current_ua        freq_a_mhz        freq_b_mhz       
 1.1000000000e+00  2.1000000000e+00  2.2000000000e+00 
 2.0000000000e+00  3.8000000000e+00  3.9000000000e+00 
 2.9000000000e+00  5.5000000000e+00  5.7000000000e+00 
"""

NOISE_TABLE = """\
 frequency         density_nv_rthz  
 1.0000000000e+03  4.0000000000e+01 
 7.9432823472e+04  1.8000000000e+01 
 1.0000000000e+07  2.1000000000e+01 
"""

CELLS = """\
* The cells of bench cco
* rd_cco_pair, extracted by Magic
.subckt rd_cco_pair VDD VSS IA IB OSCA0 OSCA1 OSCA2 OSCB0 OSCB1 OSCB2
.ends
* sky130_fd_sc_hd__inv_1
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
"""


def make_run(build, bench, corner, filename, table, cells=CELLS):
    folder = build / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / filename).write_text(table)
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.end\n")
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    return folder


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


#------------------------------------------------------------------------------
# known answers
#------------------------------------------------------------------------------
def test_cco_table_keeps_rings_apart(tmp_path):
    path = tmp_path / "cco_frequency.dat"
    path.write_text(CCO_TABLE)
    table = plots.read_cco(path)
    assert table["current_ua"] == [1.1, 2.0, 2.9]
    assert table["freq_a_mhz"] == [2.1, 3.8, 5.5]
    assert table["freq_b_mhz"] == [2.2, 3.9, 5.7]


def test_noise_table(tmp_path):
    path = tmp_path / "noise_density.dat"
    path.write_text(NOISE_TABLE)
    table = plots.read_noise(path)
    assert table["frequency"][1] == pytest.approx(79432.823472)
    assert table["density_nv_rthz"] == [40.0, 18.0, 21.0]


def test_hand_made_sweep():
    table = plots.read_sweep(CASES / "resolution_run" / "spec" / "resolution" / "typical"
                             / "resolution_sweep.csv")
    assert table["phase_deg"][0] == 5.0 and table["phase_deg"][-1] == 40.0
    assert table["density"][0] == 0.1125
    assert table["error_deg"][3] == 0.32


def test_netlist_source(tmp_path):
    folder = make_run(tmp_path, "cco", "typical", "cco_frequency.dat", CCO_TABLE)
    assert plots.netlist_source([folder]) == "Extracted rd_cco_pair. Schematic sky130_fd_sc_hd__inv_1"


def test_runs_in_corner_order(tmp_path):
    for corner in ["typical", "fast", "slow"]:
        make_run(tmp_path, "cco", corner, "cco_frequency.dat", CCO_TABLE)
    runs = plots.find_runs([tmp_path], "cco", "cco_frequency.dat")
    assert [folder.name for folder in runs] == ["slow", "typical", "fast"]


def test_all_plots(tmp_path):
    build = tmp_path / "build"
    make_run(build, "cco", "typical", "cco_frequency.dat", CCO_TABLE)
    make_run(build, "noise", "slow_temp_125", "noise_density.dat", NOISE_TABLE)
    out = tmp_path / "png"
    out.mkdir()
    status = plots.main(["--run", "test", "--out", str(out), str(build), str(CASES / "resolution_run"),
                         str(CASES / "temperature_run")])
    assert status == 0
    names = ["cco_frequency.png", "input_noise.png", "resolution_density.png", "resolution_error.png",
             "temperature_error.png"]
    for name in names:
        assert png_size(out / name) == (600, 400)
        assert (out / name).stat().st_size < 60_000


TEMPERATURE_RUN = CASES / "temperature_run" / "spec" / "temperature" / "typical"


def test_hand_made_temperature_table():
    table = plots.read_temperature(TEMPERATURE_RUN / "temperature_sweep.csv")
    assert table["temperature_c"] == [-40.0, -40.0, 27.0, 27.0, 125.0, 125.0]
    assert table["trimmed_k"][0] == 0.2957
    temperatures, means = plots.means_by_temperature(table, "trimmed_k")
    assert temperatures == [-40.0, 27.0, 125.0]
    assert means == pytest.approx([-0.24915, 0.0, -0.11725])


def test_hand_made_temperature_table_is_the_command_table(tmp_path):
    # the case's estimates, written again by the command's own writer
    table = plots.read_temperature(TEMPERATURE_RUN / "temperature_sweep.csv")
    temperatures = [-40.0, 27.0, 125.0]
    estimates = [[value for at, value in zip(table["temperature_c"], table["estimate_deg"]) if at == t]
                 for t in temperatures]
    errors = temperature.Errors(temperatures, [etf.phase_at(t) for t in temperatures], estimates)
    temperature.write_table(tmp_path / "table.csv", errors, shifts=[0.0, 0.25])
    case = [line for line in (TEMPERATURE_RUN / "temperature_sweep.csv").read_text().splitlines()
            if not line.startswith("#")]
    assert (tmp_path / "table.csv").read_text().splitlines() == case


def test_process_and_supply_label():
    assert plots.process_supply(TEMPERATURE_RUN) == "typical (tt, 1.8 V)"


def test_temperature_plot_alone(tmp_path):
    status = plots.main(["--run", "test", "--only", "temperature", "--out", str(tmp_path),
                         str(CASES / "temperature_run")])
    assert status == 0
    assert [path.name for path in tmp_path.iterdir()] == ["temperature_error.png"]
    assert png_size(tmp_path / "temperature_error.png") == (600, 400)


#------------------------------------------------------------------------------
# missing and garbled inputs
#------------------------------------------------------------------------------
@pytest.mark.parametrize("table", [
    CCO_TABLE.replace("freq_b_mhz", "freq_c_mhz"),                   # wrong column
    CCO_TABLE.replace("3.9000000000e+00", "3.9O00000000e+00"),       # letter in a number
    CCO_TABLE.replace("  5.7000000000e+00 ", ""),                    # short row
    CCO_TABLE.replace("3.9000000000e+00", "nan"),                    # not a number
    CCO_TABLE.replace(" 2.9000000000e+00", " 1.9000000000e+00"),     # currents out of order
    CCO_TABLE.splitlines()[0] + "\n",                                # header alone
    "",
])
def test_garbled_cco_table_fails(tmp_path, table):
    path = tmp_path / "cco_frequency.dat"
    path.write_text(table)
    with pytest.raises(plots.PlotError):
        plots.read_cco(path)


@pytest.mark.parametrize("table", [
    NOISE_TABLE.replace(" 7.9432823472e+04", " 1.0000000000e+08"),   # frequencies out of order
    NOISE_TABLE.replace("7.9432823472e+04", "2.0000000000e+04")
               .replace("1.0000000000e+07", "5.0000000000e+04"),     # 80 kHz not spanned
    NOISE_TABLE.replace("1.8000000000e+01", "-1.8000000000e+01"),    # negative density
])
def test_garbled_noise_table_fails(tmp_path, table):
    path = tmp_path / "noise_density.dat"
    path.write_text(table)
    with pytest.raises(plots.PlotError):
        plots.read_noise(path)


def test_density_outside_range_fails(tmp_path):
    path = tmp_path / "resolution_sweep.csv"
    path.write_text("phase_deg,density,estimate_deg,error_deg\n5,0.11,5.1,0.1\n40,1.2,40.1,0.1\n")
    with pytest.raises(plots.PlotError):
        plots.read_sweep(path)


def temperature_case():
    return (TEMPERATURE_RUN / "temperature_sweep.csv").read_text()


@pytest.mark.parametrize("table", [
    temperature_case().replace("trimmed_deg,trimmed_k", "trimmed_k,trimmed_deg"),    # columns swapped
    temperature_case().replace("17.7571,0.0000", "18.7571,0.0000"),                  # phase off the law
    temperature_case().replace(",-0.7940", ",0.7940"),                               # kelvin sign flipped
    temperature_case().replace(",-1.1365", ",-2.2730"),                              # kelvin doubled
    temperature_case().replace("125,", "225,"),                                      # outside the law
    temperature_case().replace("0.5065\n", "\n"),                                  # short row
    "\n".join(line for line in temperature_case().splitlines()
              if not line.startswith(("27,", "125,"))),                              # one temperature
])
def test_garbled_temperature_table_fails(tmp_path, table):
    path = tmp_path / "temperature_sweep.csv"
    path.write_text(table)
    with pytest.raises(plots.PlotError):
        plots.read_temperature(path)


def test_temperature_run_without_header_fails(tmp_path, capsys):
    folder = make_run(tmp_path, "temperature", "typical", "temperature_sweep.csv", temperature_case())
    status = plots.main(["--run", "test", "--only", "temperature", "--out", str(tmp_path), str(tmp_path)])
    assert status == 1
    assert "holds no header.spice" in capsys.readouterr().err
    (folder / "header.spice").write_text("* typical\n.temp 27\n")
    with pytest.raises(plots.PlotError):
        plots.process_supply(folder)


def test_missing_table_fails_and_writes_nothing(tmp_path, capsys):
    build = tmp_path / "build"
    make_run(build, "cco", "typical", "cco_frequency.dat", CCO_TABLE)
    (make_run(build, "cco", "slow", "cco_frequency.dat", CCO_TABLE) / "cco_frequency.dat").unlink()
    out = tmp_path / "png"
    out.mkdir()
    status = plots.main(["--run", "test", "--only", "cco", "--out", str(out), str(build)])
    assert status == 1
    assert "holds no cco_frequency.dat" in capsys.readouterr().err
    assert not list(out.iterdir())


def test_missing_bench_fails(tmp_path, capsys):
    build = tmp_path / "build"
    make_run(build, "cco", "typical", "cco_frequency.dat", CCO_TABLE)
    out = tmp_path / "png"
    out.mkdir()
    status = plots.main(["--run", "test", "--out", str(out), str(build)])
    assert status == 1
    assert "no run of bench noise" in capsys.readouterr().err
    assert not list(out.iterdir())


def test_missing_build_folder_fails(tmp_path, capsys):
    status = plots.main(["--run", "test", "--only", "cco", "--out", str(tmp_path), str(tmp_path / "none")])
    assert status == 1
    assert "is missing" in capsys.readouterr().err


def test_cell_without_heading_fails(tmp_path):
    cells = CELLS.replace("* rd_cco_pair, extracted by Magic\n", "")
    folder = make_run(tmp_path, "cco", "typical", "cco_frequency.dat", CCO_TABLE, cells=cells)
    with pytest.raises(plots.PlotError):
        plots.netlist_source([folder])


def test_run_without_netlist_fails(tmp_path):
    folder = make_run(tmp_path, "cco", "typical", "cco_frequency.dat", CCO_TABLE, cells=None)
    with pytest.raises(plots.PlotError):
        plots.netlist_source([folder])
