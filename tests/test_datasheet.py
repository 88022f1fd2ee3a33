import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("datasheet", Path(__file__).parent.parent / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

HEADER = "row,where,value,unit,netlist\n"


def write(folder, text):
    path = folder / "values.csv"
    path.write_text(text)
    return path


def test_min_typ_max_over_corners(tmp_path):
    path = write(tmp_path, HEADER
                 + "psr_1mhz,ss_hot cload=2e-10 range_high=1 vdd=1.2,-38.2,dB,schematic\n"
                 + "psr_1mhz,tt cload=2e-11 range_high=1 vdd=1.2,-57.4,dB,schematic\n"
                 + "psr_1mhz,tt cload=2e-10 range_high=1 vdd=1.2,-57.2,dB,schematic\n"
                 + "psr_1mhz,ff_cold cload=2e-11 range_high=1 vdd=1.2,-61.0,dB,schematic\n"
                 + "psr_dc,tt cload=2e-11 range_high=1 vdd=1.2,-67.8,dB,schematic\n")
    summary = datasheet.summarize_row(datasheet.read_values(path), "psr_1mhz")
    assert summary.least == -61.0 and summary.least_where.startswith("ff_cold")
    assert summary.greatest == -38.2 and summary.greatest_where.startswith("ss_hot")
    assert summary.typical == pytest.approx(-57.3)
    assert summary.count == 4


def test_order_does_not_move_the_extremes(tmp_path):
    lines = ["phase_margin,ff_cold cload=2e-10,46.4,deg,schematic\n", "phase_margin,tt cload=2e-10,60.1,deg,schematic\n"]
    first = datasheet.summarize_row(datasheet.read_values(write(tmp_path, HEADER + "".join(lines))), "phase_margin")
    second = datasheet.summarize_row(datasheet.read_values(write(tmp_path, HEADER + "".join(lines[::-1]))), "phase_margin")
    assert (first.least, first.greatest, first.typical) == (second.least, second.greatest, second.typical) == (46.4, 60.1, 60.1)


def test_row_without_values_is_none_not_zero(tmp_path):
    path = write(tmp_path, HEADER + "psr_dc,tt cload=2e-11,-67.8,dB,schematic\n")
    assert datasheet.summarize_row(datasheet.read_values(path), "model_psr_1mhz") is None
    assert datasheet.cells(None) == [datasheet.MISSING] * 3


def test_missing_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "",
    "row,value\npsr_dc,-67.8\n",
    HEADER + "psr_dc,tt cload=2e-11,about -67,dB,schematic\n",
    HEADER + "psr_dc,tt cload=2e-11,nan,dB,schematic\n",
    HEADER + "psr_dc,tt cload=2e-11,-67.8,dB\n",
    HEADER,
])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path, text))


def test_run_log_figures_and_parameters(tmp_path):
    run = tmp_path / "spec" / "psr_curve" / "ss_hot_iload_0.001_range_high_1_vdd_1.2"
    run.mkdir(parents=True)
    (run / "run.log").write_text("psr_1mhz            =  -4.1e+01\npsr_1mhz_db = -41.02\npsr_100mhz_db = \n"
                                 "up_min = 8.5e-01 at= 1.07e-06\n")
    (run / "run.sp").write_text(".param vdd=1.08\n.param iload=5e-3\n.param a=1 b=2\n.param vdd=1.2\n"
                                ".param iload=0.001\n.param range_high=1\n.param signoff_spare0=0\n")
    (run / "cells.spice").write_text("".join(f"* {cell}, extracted by Magic\n" for cell in datasheet.DRAWN))
    (found,) = datasheet.read_runs(tmp_path, "psr_curve")
    assert found.corner == "ss_hot"
    assert found.params == {"vdd": "1.2", "iload": "0.001", "range_high": "1"}
    assert found.figures["psr_1mhz_db"] == [-41.02]
    assert "psr_100mhz_db" not in found.figures and "up_min" not in found.figures
    assert found.source == "layout"
    assert datasheet.matching([found], iload=1e-3) == [found]
    assert datasheet.matching([found], iload=5e-3) == []
    summary, silent = datasheet.summarize_figure([found], "psr_100mhz_db")
    assert summary is None and silent == ["ss_hot"]


def test_unknown_corner_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_of("nominal_iload_1")
    assert datasheet.corner_of("ss_cold_ramp_1e-06") == "ss_cold"


def test_missing_runs_say_so(tmp_path):
    sources = datasheet.Sources([tmp_path], tmp_path / "datasheet", tmp_path / "core", tmp_path / "crossings")
    rows, found = datasheet.further_rows(sources)
    assert all(summary is None for summary in found.values())
    for row in rows:
        assert row[2].startswith(datasheet.MISSING) or row[2] == "from the model, not built yet"
        assert "0" not in row[3:5]


def test_sample_spread_per_corner(tmp_path):
    # 0.897, 0.900, 0.903 V: one sigma of 3 mV; the other load and the unsampled row stay out
    lines = [f"vout_mismatch,ss_cold cload=2e-10 range_high=1 vdd=1.08 sample {k},{value},V,schematic\n"
             for k, value in enumerate([0.897, 0.900, 0.903], start=1)]
    lines.append("vout_mismatch,ss_cold cload=2e-11 range_high=1 vdd=1.08 sample 1,0.95,V,schematic\n")
    lines.append("main,ss_cold cload=2e-10 range_high=1 vdd=1.08,0.85,V,schematic\n")
    values = datasheet.read_values(write(tmp_path, HEADER + "".join(lines)))
    summary, counts = datasheet.sample_spread(values, "vout_mismatch", 2e-10)
    assert summary.greatest == pytest.approx(3.0, rel=1e-9)
    assert summary.greatest_where.startswith("ss_cold") and summary.typical is None
    assert counts == [3]
    assert datasheet.sample_spread(values, "vout_mismatch", 5e-10) == (None, [])


def make_run(tmp_path, folder, bench, corner, iload, range_high, psr_1mhz, curve=None):
    run = tmp_path / folder / "spec" / bench / f"{corner}_iload_{iload}_range_high_{range_high}_vdd_1.2"
    run.mkdir(parents=True)
    (run / "run.log").write_text(f"psr_1mhz_db = {psr_1mhz}\n" if psr_1mhz is not None else "psr_1mhz_db = \n")
    (run / "run.sp").write_text(f".param vdd=1.2\n.param iload={iload}\n.param range_high={range_high}\n")
    if curve is not None:
        name = "psr_curve.txt" if bench == "psr_curve" else "psr_floor.txt"
        (run / name).write_text(" frequency psr_db\n" + "".join(f" {f:e} {v:e}\n" for f, v in curve))
    return run


def test_worst_over_load_takes_the_greatest_corner(tmp_path):
    for corner, value in (("tt", -44.0), ("ss_hot", -33.5), ("ff_cold", -40.0)):
        make_run(tmp_path, "psr_high", "psr_curve", corner, 5e-05, 1, value)
    make_run(tmp_path, "psr_high", "psr_curve", "ss_hot", 0.005, 1, -35.0)
    runs = datasheet.read_runs(tmp_path / "psr_high", "psr_curve")
    (low, low_summary), (middle, middle_summary), (top, top_summary) = \
        datasheet.worst_over_load(runs, [5e-5, 1e-3, 5e-3])
    assert (low, middle, top) == (5e-5, 1e-3, 5e-3)
    assert low_summary.greatest == -33.5 and low_summary.greatest_where.startswith("ss_hot")
    assert low_summary.typical == -44.0 and low_summary.count == 3
    assert middle_summary is None
    assert top_summary.greatest == -35.0 and top_summary.typical is None


def test_psr_load_table_adaptive_beside_floor(tmp_path):
    make_run(tmp_path, "psr_high", "psr_curve", "ss_hot", 5e-05, 1, -36.0)
    make_run(tmp_path, "psr_floor_high", "psr_floor", "ss_hot", 5e-05, 1, -29.0)
    make_run(tmp_path, "psr_floor_high", "psr_floor", "tt", 0.005, 1, None)
    make_run(tmp_path, "psr_low", "psr_curve", "ff_hot", 5e-05, 0, -31.0)
    sources = datasheet.Sources([tmp_path], tmp_path, tmp_path / "core", tmp_path / "crossings")
    found, runs = datasheet.read_psr_load(sources)
    assert len(runs) == 4
    rows = {row[0]: row[1:] for row in datasheet.psr_load_rows(found)}
    assert list(rows) == [datasheet.load_text(load) for load in datasheet.LOADS_HIGH]
    assert rows["50 uA"] == ["-36.0 (ss_hot)", "-29.0 (ss_hot)", "-31.0 (ff_hot)", datasheet.MISSING]
    # a silent run is not measured, a load past the top of the low range is outside it
    assert rows["5 mA"] == [datasheet.MISSING, datasheet.MISSING, "outside the range", "outside the range"]
    sentences = datasheet.psr_load_sentences(found)
    assert any("high range" in sentence and "50 uA (7.0 dB" in sentence for sentence in sentences)
    assert sentences[-1].startswith("The worst point with the adaptive bias is -31.0 dB, at 50 uA in the low range "
                                    "at ff_hot, 1.0 dB inside")
    assert not any("above -30 dB" in sentence for sentence in sentences)
    sentences = datasheet.psr_load_sentences(found, limit=-33)
    assert any("above -33 dB in the low range at 50 uA (-31.0 dB at ff_hot)" in sentence for sentence in sentences)


def test_envelope_is_the_worst_at_each_frequency():
    first = {"frequency": [1e4, 1e6, 1e8], "psr_db": [-60.0, -40.0, -20.0]}
    second = {"frequency": [1e4, 1e6, 1e8], "psr_db": [-65.0, -35.0, -25.0]}
    frequency, worst = datasheet.envelope([first, second])
    assert list(frequency) == [1e4, 1e6, 1e8] and worst == [-60.0, -35.0, -20.0]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.envelope([first, {"frequency": [1e4, 2e6, 1e8], "psr_db": [0.0] * 3}])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.envelope([])


def test_psr_plots_from_the_datasheet_runs_alone(tmp_path):
    curve = [(1e4, -60.0), (1e6, -40.0), (1e8, -20.0)]
    for folder, bench, loads, range_high in (("psr_high", "psr_curve", datasheet.LOADS_HIGH, 1),
                                             ("psr_low", "psr_curve", datasheet.LOADS_LOW, 0),
                                             ("psr_floor_high", "psr_floor", datasheet.LOADS_HIGH, 1),
                                             ("psr_floor_low", "psr_floor", datasheet.LOADS_LOW, 0)):
        for load in loads:
            for corner, shift in (("tt", 0.0), ("ss_hot", 5.0)):
                make_run(tmp_path, folder, bench, corner, load, range_high, -40.0 + shift,
                         [(f, v + shift) for f, v in curve])
    out = tmp_path / "out"
    out.mkdir()
    assert datasheet.main(["--psr-plots", "--datasheet", str(tmp_path), "--out", str(out)]) == 0
    assert (out / "psr_load.png").stat().st_size > 0 and (out / "psr_frequency.png").stat().st_size > 0
    assert not (out / "datasheet.md").exists()


def test_psr_plots_say_which_runs_are_missing(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    assert datasheet.main(["--psr-plots", "--datasheet", str(tmp_path), "--out", str(out)]) == 1


def start_off_run(root, bench, name, params, figures):
    run = root / "spec" / bench / name
    run.mkdir(parents=True)
    (run / "run.sp").write_text("".join(f".param {key}={value}\n" for key, value in params.items()))
    (run / "run.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))


@pytest.mark.parametrize("order", [1, -1])
def test_start_off_rows_largest_at_each_corner(tmp_path, order):
    cases = [("ss_hot_a", {"range_high": 1}, {"vout_off": 0.0009, "iin_off_ua": 0.12}),
             ("ss_hot_b", {"range_high": 0}, {"vout_off": 0.0031, "iin_off_ua": 0.45}),
             ("tt_a", {"ramp": 1e-6}, {"vout_peak": 0.8994, "startup_us": 12.6})]
    for name, params, figures in cases[::order]:
        bench = "off_state" if "vout_off" in figures else "startup_time"
        start_off_run(tmp_path, bench, name, params, figures)
    sources = datasheet.Sources([tmp_path], tmp_path, tmp_path, tmp_path)
    rows = {row[0]: row for row in datasheet.start_off_rows(sources)}
    corners = datasheet.CORNERS
    assert rows["VOUT in the off state"][2 + corners.index("ss_hot")] == "3.10"
    assert rows["VIN current in the off state"][2 + corners.index("ss_hot")] == "0.450"
    assert rows["VOUT in the off state"][2 + corners.index("tt")] == datasheet.MISSING
    assert rows["Start-up time, VIN ramp of 1 us"][2 + corners.index("tt")] == "12.6"
    assert rows["VOUT peak at start-up, VIN ramp of 100 us"][2 + corners.index("tt")] == datasheet.MISSING


@pytest.mark.parametrize("order", [1, -1])
def test_limit_rows_split_by_range(tmp_path, order):
    cases = [("ff_hot_a", {"range_high": 1, "cload": 2e-11}, {"short_ma": 9.83, "short_settle_pct": 0.04}),
             ("ff_hot_b", {"range_high": 1, "cload": 2e-10}, {"short_ma": 9.84, "short_settle_pct": 0.05}),
             ("ff_hot_c", {"range_high": 0, "cload": 2e-11}, {"short_ma": 2.03, "short_settle_pct": 0.09})]
    for name, params, figures in cases[::order]:
        start_off_run(tmp_path, "short", name, params, figures)
    sources = datasheet.Sources([tmp_path], tmp_path, tmp_path, tmp_path)
    rows = {row[0]: row for row in datasheet.start_off_rows(sources, datasheet.LIMIT)}
    column = 2 + datasheet.CORNERS.index("ff_hot")
    assert rows["Output current in a 1 ohm short, high range"][column] == "9.84"
    assert rows["Output current in a 1 ohm short, low range"][column] == "2.03"
    assert rows["VIN current 1 us into the short against 20 us"][column] == "0.0900"
    assert rows["VOUT peak after a released short"][column] == datasheet.MISSING
