import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write_values(runs, name, text):
    folder = runs / name / "spec"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "values.csv").write_text(text)


def test_places_of_samples_and_supplies():
    assert datasheet.corner_of("slow_cold vdd=1.32") == "slow_cold"
    assert datasheet.corner_of("fast_hot sample 12") == "fast_hot"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_of("nokit_sample_1")


def test_values_groups_rows_and_keeps_samples(tmp_path):
    write_values(tmp_path, "cutring", HEADER + "gain,tt,-5.8,dB,schematic\ngain,slow_hot,-8.4,dB,schematic\n"
                 "lo_ft_mismatch,tt sample 3,-19.3,dBc,schematic\n")
    table = datasheet.values(tmp_path, "cutring")
    assert table["gain"] == [("tt", -5.8, "dB", "schematic"), ("slow_hot", -8.4, "dB", "schematic")]
    assert datasheet.corner_of(table["lo_ft_mismatch"][0][0]) == "tt"


@pytest.mark.parametrize("text", ["", "row,where,value\ngain,tt,-5.8\n", HEADER + "gain,tt,-5.8O,dB,schematic\n",
                                  HEADER])
def test_values_refuses_a_garbled_or_empty_table(tmp_path, text):
    write_values(tmp_path, "cutring", text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(tmp_path, "cutring")


def test_values_refuses_a_missing_run(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(tmp_path, "cutring")


@pytest.mark.parametrize("order", [1, -1])
def test_result_row_takes_min_typical_and_max_in_either_order(order):
    entries = [("tt", -5.8, "dB", "layout"), ("slow_hot", -8.4, "dB", "layout"), ("fast_cold", -5.4, "dB", "layout")]
    table = {"gain": entries[::order]}
    limits = {"gain": {"name": "gain", "min": -12, "unit": "dB", "about": "USB gain"}}
    items = {"gain": {"status": "pass"}}
    [line] = datasheet.result_rows(limits, items, table)
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[:7] == ["gain", "USB gain", "at least -12 dB", "-8.40", "-5.80", "-5.40",
                         ", ".join(where for where, *_ in entries[::order])]
    assert cells[7] == "pass"
    assert datasheet.result_rows(limits, items, {}) == []


def test_result_row_marks_a_pending_miss():
    table = {"gain": [("slow_hot", -12.3, "dB", "layout")]}
    limits = {"gain": {"name": "gain", "min": -12, "unit": "dB", "about": "USB gain"}}
    items = {"gain": {"status": "fail", "pending": "the gain margin is the next work"}}
    [line] = datasheet.result_rows(limits, items, table)
    assert line.rstrip(" |").endswith("fail, listed in signoff/pending")


def test_printed_reads_a_post_log_and_refuses_a_missing_one(tmp_path):
    folder = tmp_path / "cutring" / "spec" / "mixer" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("gain_db = -5.8300\npower_mw = 18.5700\n")
    assert datasheet.printed(tmp_path, "cutring", "mixer", "tt") == {"gain_db": -5.83, "power_mw": 18.57}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(tmp_path, "cutring", "mixer", "slow_hot")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_highest_or_lowest_in_either_order(tmp_path, order):
    for corner, value in [("tt", 18.5), ("fast_hot", 22.3), ("slow_cold", 15.0)][::order]:
        folder = tmp_path / "cutring" / "spec" / "mixer" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"power_mw = {value}\n")
    assert datasheet.worst(tmp_path, "cutring", "mixer", "power_mw")[:2] == (22.3, "fast_hot")
    assert datasheet.worst(tmp_path, "cutring", "mixer", "power_mw", pick=min)[:2] == (15.0, "slow_cold")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst(tmp_path, "cutring", "mixer", "gain_db")


def write_post(runs, corner, text):
    folder = runs / "cutring" / "spec" / "mixer" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text(text)


def test_corner_table_keeps_each_corner_in_its_column(tmp_path):
    write_post(tmp_path, "slow_hot", "power_mw = 16.3700\nlo_cm_out_dbc = -21.3000\n")
    write_post(tmp_path, "tt", "power_mw = 19.1500\nlo_cm_out_dbc = -27.8000\n")
    lines = datasheet.corner_table(tmp_path, "cutring", "mixer", [("power_mw", "power"), ("lo_cm_out_dbc", "cm")])
    assert lines[0] == "| figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |"
    assert lines[2] == "| power | 19.15 |  | 16.37 |  |  |"
    assert lines[3] == "| cm | -27.80 |  | -21.30 |  |  |"


def test_corner_table_refuses_a_missing_figure_or_run(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no run"):
        datasheet.corner_table(tmp_path, "cutring", "mixer", [("power_mw", "power")])
    write_post(tmp_path, "tt", "power_mw = 19.1500\n")
    write_post(tmp_path, "fast_hot", "gain_db = -6.7\n")
    with pytest.raises(datasheet.DatasheetError, match="no power_mw at fast_hot"):
        datasheet.corner_table(tmp_path, "cutring", "mixer", [("power_mw", "power")])
