import math

import numpy as np
import pytest

from results import figures_of, refused
from test_post import LO, USB, gain, post, span, tone  # noqa: F401
from waveforms import write_wrdata

RECORDS = ("package.txt", "package_ideal.txt")


def package_columns(usb=0.04, usb_second=None, lo=0.002, ripple=0.006, dip=0.03, idd_lo=3.1e-3, idd_2lo=2.2e-3,
                    stop=50e-9):
    time = span(stop=stop)
    second = time >= 30e-9 - 1e-12 / 2
    usb_amplitude = np.where(second, usb if usb_second is None else usb_second, usb)
    # a dip of the rail in the first window only, which the ripple of the second window must not see
    rail = 1.19 + tone(ripple, LO, 0.7, time) - dip * np.exp(-((time - 20e-9) / 1e-9) ** 2)
    return {
        "time": time,
        "out": tone(usb_amplitude, USB, 0.3, time) + tone(lo, LO, 1.1, time),
        "rail": rail,
        "i_vdd": 14.5e-3 + tone(idd_lo, LO, 0.2, time) + tone(idd_2lo, 2 * LO, -0.5, time),
    }


def write_case(folder, package=None, ideal=None):
    write_wrdata(folder / "package.txt", package or package_columns(usb=0.0375, ripple=0.006, idd_lo=0.2e-3,
                                                                    idd_2lo=0.1e-3))
    write_wrdata(folder / "package_ideal.txt", ideal or package_columns(usb=0.04, lo=0.0015, ripple=0.0))
    return folder


@pytest.fixture(scope="module")
def package_case(tmp_path_factory):
    return write_case(tmp_path_factory.mktemp("package"))


def test_package_figures(package_case, post):
    values = figures_of(post("package.py", package_case))
    assert set(values) == {"gain_db", "gain_ideal_db", "package_gain_delta_db", "lo_ft_dbc", "lo_ft_ideal_dbc",
                           "supply_ripple_mv", "idd_lo_ma", "idd_2lo_ma"}
    assert values["gain_db"] == pytest.approx(gain(0.0375), abs=2e-4)
    assert values["gain_ideal_db"] == pytest.approx(gain(0.04), abs=2e-4)
    assert values["package_gain_delta_db"] == pytest.approx(20 * math.log10(0.04 / 0.0375), abs=2e-4)
    assert values["lo_ft_dbc"] == pytest.approx(20 * math.log10(0.002 / 0.0375), abs=2e-4)
    assert values["lo_ft_ideal_dbc"] == pytest.approx(20 * math.log10(0.0015 / 0.04), abs=2e-4)
    assert values["supply_ripple_mv"] == pytest.approx(12.0, abs=0.01)
    assert values["idd_lo_ma"] == pytest.approx(3.1, abs=2e-4)
    assert values["idd_2lo_ma"] == pytest.approx(2.2, abs=2e-4)


def test_package_delta_is_positive_either_way(tmp_path, post):
    write_case(tmp_path, package=package_columns(usb=0.042), ideal=package_columns(usb=0.04))
    values = figures_of(post("package.py", tmp_path))
    assert values["package_gain_delta_db"] == pytest.approx(20 * math.log10(0.042 / 0.04), abs=2e-4)
    assert values["gain_db"] > values["gain_ideal_db"]


def test_package_ripple_is_peak_to_peak_of_the_second_window(tmp_path, post):
    write_case(tmp_path, package=package_columns(ripple=0.0, dip=0.1))
    assert figures_of(post("package.py", tmp_path))["supply_ripple_mv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("record", RECORDS)
def test_package_missing_record_is_refused(tmp_path, post, record):
    write_case(tmp_path)
    (tmp_path / record).unlink()
    refused(post("package.py", tmp_path), f"{record}: no such file")


@pytest.mark.parametrize("record", RECORDS)
def test_package_unsettled_record_is_refused(tmp_path, post, record):
    write_case(tmp_path)
    write_wrdata(tmp_path / record, package_columns(usb=0.04, usb_second=0.0404))
    refused(post("package.py", tmp_path), f"{record} gain moved .* not settled")


@pytest.mark.parametrize("record", RECORDS)
def test_package_short_record_is_refused(tmp_path, post, record):
    write_case(tmp_path)
    write_wrdata(tmp_path / record, package_columns(stop=45e-9))
    refused(post("package.py", tmp_path), f"{record}: window .* runs past the record")


def test_package_record_cut_inside_a_row_is_refused(package_case, tmp_path, post):
    write_case(tmp_path)
    text = (package_case / "package_ideal.txt").read_text()
    (tmp_path / "package_ideal.txt").write_text(text[:len(text) - 20])
    refused(post("package.py", tmp_path), "package_ideal.txt: line .* fields, expected 4")


def test_package_garbled_record_is_refused(package_case, tmp_path, post):
    write_case(tmp_path)
    lines = (package_case / "package.txt").read_text().splitlines(keepends=True)
    lines[12000] = lines[12000].replace("e", "x", 2)
    (tmp_path / "package.txt").write_text("".join(lines))
    refused(post("package.py", tmp_path), "line 12001: .* is not a number")


@pytest.mark.parametrize("column", ["out", "rail", "i_vdd"])
def test_package_missing_column_is_refused(tmp_path, post, column):
    columns = package_columns()
    del columns[column]
    write_case(tmp_path, package=columns)
    refused(post("package.py", tmp_path), f"no column {column}")


def test_package_without_folder_is_refused(tmp_path, post):
    refused(post("package.py", None), "SIGNOFF_DIR")
    refused(post("package.py", tmp_path / "absent"), "does not exist")
