import math
import os
import re
import runpy
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from results import figures_of, refused  # noqa: E402
from waveforms import write_wrdata

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post"
STEP = 1e-12
TWO_PI = 2 * np.pi
USB, LSB, LO, BB = 5.95e9, 5.65e9, 5.8e9, 150e6


def run(script, folder, *options, vdd="1.2"):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(POST / script), *options], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


@pytest.fixture
def post(monkeypatch, capsys):
    """Runs a script as __main__ in this process, which saves starting Python and numpy for every case."""
    def run_here(script, folder, *options, vdd="1.2"):
        for key in [key for key in os.environ if key.startswith("SIGNOFF_")]:
            monkeypatch.delenv(key)
        if folder is not None:
            monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        if vdd is not None:
            monkeypatch.setenv("SIGNOFF_VDD", vdd)
        monkeypatch.setattr(sys, "argv", [str(POST / script), *options])
        monkeypatch.chdir(ROOT)
        try:
            runpy.run_path(str(POST / script), run_name="__main__")
            code = 0
        except SystemExit as stop:
            code = stop.code if isinstance(stop.code, int) else 1
        captured = capsys.readouterr()
        return subprocess.CompletedProcess(sys.argv, code, captured.out, captured.err)

    monkeypatch.syspath_prepend(str(POST))
    return run_here


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / 200 / 1e-3)


def gain(amplitude, available=-15.0):
    return dbm(amplitude) - available


def tone(amplitude, frequency, phase, time):
    return amplitude * np.cos(TWO_PI * frequency * time + phase)


def span(start=10e-9, stop=50e-9):
    return start + STEP * np.arange(round((stop - start) / STEP) + 1)


# MIXER

IMPEDANCE = 96.0 + 12.0j


# thresholds of Mn1, Mn2, Mp1 and Mp2
VTH = (0.45, 0.50, -0.48, 0.52)


# LO and USB at the pins: (rfp + rfn) / 2 carries 96 mV of LO, rfp - rfn 48 mV of USB
PIN_LO_CM = 0.096 * np.exp(2.5j)
PIN_USB_CM = 0.002
PIN_LO_DIFF = 0.006 * np.exp(-1.1j)
PIN_USB_DIFF = 0.048 * np.exp(0.3j)


def phasor_tone(phasor, frequency, time):
    return tone(abs(phasor), frequency, np.angle(phasor), time)


def mixer_columns(usb=0.04, usb_second=None, lsb=0.004, lo=0.002, stop=50e-9, vth=VTH, gp=None, spurs=None,
                  pin_sign=1):
    """Columns of mixer.txt. spurs maps a frequency to a peak amplitude on out; pin_sign -1 swaps rfp and rfn."""
    time = span(stop=stop)
    spur_out = sum((tone(amplitude, frequency, 0.8, time) for frequency, amplitude in (spurs or {}).items()),
                   np.zeros_like(time))
    gp = 0.3 - tone(0.36, LO, 0.0, time) if gp is None else gp(time)
    second = time >= 30e-9 - STEP / 2
    usb_amplitude = np.where(second, usb if usb_second is None else usb_second, usb)
    bb = 0.075 * np.exp(0.2j)
    current = bb / IMPEDANCE
    return {
        "time": time,
        "out": 0.01 + tone(usb_amplitude, USB, 0.3, time) + tone(lsb, LSB, -0.7, time) + tone(lo, LO, 1.9, time)
        + tone(0.001, BB, 0.4, time) + spur_out,
        "bbin": tone(abs(bb), BB, np.angle(bb), time),
        "ibb": tone(abs(current), BB, np.angle(current), time),
        "gcm": 0.6 + tone(0.08, LO, 0.5, time) + tone(0.01, 2 * LO, 0.0, time),
        "mxdiff": tone(0.05, USB, -0.2, time) + tone(0.3, LO, 0.0, time),
        "gdiff": tone(0.0015, LO, -0.4, time) + tone(0.04, USB, 0.1, time),
        "dcm": 0.7 + phasor_tone(PIN_LO_CM, LO, time) + phasor_tone(PIN_USB_CM, USB, time),
        # a strong LSB as well, which a figure read on the wrong sideband would pick up
        "rfdiff": pin_sign * (phasor_tone(PIN_USB_DIFF, USB, time) + phasor_tone(PIN_LO_DIFF, LO, time)
                              + tone(0.03, LSB, 0.2, time)),
        "i_rf": np.where(second, 7.2e-3, 7.0e-3) + tone(1e-3, LO, 0.0, time),
        "i_lo": 5e-3 + tone(2e-3, 2 * LO, 0.0, time),
        "i_lo_in": np.full_like(time, 0.8e-3),
        "i_bias": np.full_like(time, 0.75e-3),
        "drv_n": 0.6 + tone(0.5, LO, 0.0, time),
        "drv_p": 0.55 + tone(0.45, LO, 0.0, time) + tone(0.05, 2 * LO, 0.0, time),
        "gn": 0.9 + tone(0.35, LO, 0.0, time),
        "gp": gp,
        "bb_p": 0.60 + 0.02 * (time >= 40e-9),
        "bb_n": np.full_like(time, 0.61),
        "v_iref": 0.69 + tone(0.002, LO, 0.0, time),
        "i_iref": np.where(second, 49.7e-6, 49.5e-6),
        "vth_mn1": np.full_like(time, vth[0]),
        "vth_mn2": np.full_like(time, vth[1]),
        "vth_mp1": np.full_like(time, vth[2]),
        "vth_mp2": np.full_like(time, vth[3]),
    }


@pytest.fixture(scope="module")
def mixer_case(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mixer")
    write_wrdata(folder / "mixer.txt", mixer_columns(usb=0.04, usb_second=0.0401))
    return folder


def test_mixer_figures(mixer_case, post):
    values = figures_of(post("mixer.py", mixer_case))

    assert set(values) == {"gain_db", "gain_w1_db", "lo_ft_dbc", "lsb_dbc", "bb_ft_dbc", "power_mw", "power_rf_mw",
                           "power_lo_mw", "power_lo_in_mw", "power_bias_mw", "rin_bb_ohm", "step_port_db",
                           "step_switches_db", "step_coupling_db", "step_buffer_db", "lo_cm_gate_mv",
                           "lo_diff_gate_mv", "cm_gain_pair", "drv_n_low_v", "drv_n_high_v", "drv_p_low_v",
                           "drv_p_high_v", "drv_n_swing_pct", "drv_p_swing_pct", "overdrive_n_mv",
                           "overdrive_p_mv", "dead_zone_pct", "overlap_pct", "iref_ua", "iref_v", "lo_cm_out_dbc", "lo_balun_dbc",
                           "spur_2lo_minus_bb_dbc", "spur_2lo_plus_bb_dbc", "spur_3lo_minus_bb_dbc",
                           "spur_3lo_plus_bb_dbc"}
    assert values["gain_db"] == pytest.approx(gain(0.0401), abs=2e-4)
    assert values["gain_w1_db"] == pytest.approx(gain(0.04), abs=2e-4)
    assert values["lo_ft_dbc"] == pytest.approx(20 * math.log10(0.002 / 0.0401), abs=2e-4)
    assert values["lsb_dbc"] == pytest.approx(20 * math.log10(0.004 / 0.0401), abs=2e-4)
    assert values["power_rf_mw"] == pytest.approx(1.2 * 7.1, abs=2e-4)
    assert values["power_lo_mw"] == pytest.approx(6.0, abs=2e-4)
    assert values["power_lo_in_mw"] == pytest.approx(0.96, abs=2e-4)
    assert values["power_bias_mw"] == pytest.approx(0.9, abs=2e-4)
    assert values["power_mw"] == pytest.approx(1.2 * (7.1 + 5.0 + 0.8 + 0.75), abs=3e-4)
    assert values["rin_bb_ohm"] == pytest.approx(96.0, abs=2e-3)
    assert values["lo_cm_gate_mv"] == pytest.approx(80.0, abs=2e-4)
    assert values["lo_diff_gate_mv"] == pytest.approx(1.5, abs=2e-4)
    assert values["cm_gain_pair"] == pytest.approx(1.2, abs=2e-4)
    assert values["bb_ft_dbc"] == pytest.approx(20 * math.log10(0.001 / 0.0401), abs=2e-4)
    assert values["step_port_db"] == pytest.approx(20 * math.log10(0.075 / math.sqrt(0.2 * 10 ** -1.5)), abs=2e-4)
    assert values["step_switches_db"] == pytest.approx(20 * math.log10(0.05 / 0.075), abs=2e-4)
    assert values["step_coupling_db"] == pytest.approx(20 * math.log10(0.04 / 0.05), abs=2e-4)
    assert values["step_buffer_db"] == pytest.approx(20 * math.log10(0.0401 / 0.04), abs=2e-4)
    steps = sum(values[name] for name in ("step_port_db", "step_switches_db", "step_coupling_db", "step_buffer_db"))
    assert steps == pytest.approx(values["gain_db"], abs=5e-4)
    assert values["iref_ua"] == pytest.approx(49.6, abs=2e-4)
    assert values["iref_v"] == pytest.approx(0.69, abs=2e-4)


def test_mixer_switch_drive(mixer_case, post):
    # drv_p's second harmonic lifts both of its extremes by 50 mV
    values = figures_of(post("mixer.py", mixer_case))
    assert values["drv_n_low_v"] == pytest.approx(0.1, abs=2e-4)
    assert values["drv_n_high_v"] == pytest.approx(1.1, abs=2e-4)
    assert values["drv_p_low_v"] == pytest.approx(0.15, abs=2e-4)
    assert values["drv_p_high_v"] == pytest.approx(1.05, abs=2e-4)
    assert values["drv_n_swing_pct"] == pytest.approx(100 / 1.2, abs=2e-2)
    assert values["drv_p_swing_pct"] == pytest.approx(75.0, abs=5e-2)
    # Mn2 (1.25 - 0.61 - 0.50) and Mp2 (0.61 + 0.06 - 0.52) have the least overdrive
    assert values["overdrive_n_mv"] == pytest.approx(140.0, abs=0.2)
    assert values["overdrive_p_mv"] == pytest.approx(150.0, abs=0.2)


@pytest.mark.parametrize("vth, overdrive_n, overdrive_p", [
    ((0.50, 0.45, 0.52, 0.48), 130.0, 140.0),
    ((0.45, 0.50, 0.48, 0.52), 140.0, 150.0),
])
def test_mixer_overdrive_of_the_weaker_switch(tmp_path, post, vth, overdrive_n, overdrive_p):
    write_wrdata(tmp_path / "mixer.txt", mixer_columns(vth=vth))
    values = figures_of(post("mixer.py", tmp_path))
    assert values["overdrive_n_mv"] == pytest.approx(overdrive_n, abs=0.2)
    assert values["overdrive_p_mv"] == pytest.approx(overdrive_p, abs=0.2)


def test_mixer_dead_zone_of_gates_in_phase(tmp_path, post):
    # gp in phase with gn, 0.6 V lower, every threshold 0.45 V. bb_p steps from 0.60 to 0.62 V half way through
    # the second window, so the pMOS on bb_n (0.61 V) and then Mp1 set the pMOS edge, and Mn2 and then Mn1 set
    # the nMOS edge, in cos of the LO.
    write_wrdata(tmp_path / "mixer.txt", mixer_columns(vth=(0.45, 0.45, -0.45, 0.45),
                                                       gp=lambda time: 0.3 + tone(0.35, LO, 0.0, time)))
    values = figures_of(post("mixer.py", tmp_path))
    first = (math.acos(-0.14 / 0.35) - math.acos(0.15 / 0.35)) / math.pi
    second = (math.acos(-0.13 / 0.35) - math.acos(0.16 / 0.35)) / math.pi
    assert values["dead_zone_pct"] == pytest.approx(50 * (first + second), abs=0.3)
    assert values["overlap_pct"] == 0.0


def test_mixer_gates_in_opposite_phase_overlap(mixer_case, post):
    # the default gp falls as gn rises: the nMOS conducts from cos = 0.43 and the pMOS from about 0.5 on the
    # same crest, so the pairs overlap for a third of the period and neither conducts below cos = 0.43
    values = figures_of(post("mixer.py", mixer_case))
    assert values["overlap_pct"] == pytest.approx(100 / 3, abs=1.5)
    assert values["dead_zone_pct"] == pytest.approx(100 * (1 - math.acos(0.44) / math.pi), abs=1.5)


def test_mixer_pmos_gate_swapped_onto_the_nmos_side_reads_low(tmp_path, post):
    write_wrdata(tmp_path / "mixer.txt", mixer_columns(gp=lambda time: 0.9 + tone(0.35, LO, 0.0, time)))
    assert figures_of(post("mixer.py", tmp_path))["overdrive_p_mv"] == pytest.approx((0.61 - 0.55 - 0.52) * 1e3, abs=0.2)


def test_mixer_threshold_that_moves_is_refused(tmp_path, post):
    columns = mixer_columns()
    columns["vth_mp2"] = columns["vth_mp2"] + 0.01 * (columns["time"] > 40e-9)
    write_wrdata(tmp_path / "mixer.txt", columns)
    refused(post("mixer.py", tmp_path), "vth_mp2 is not constant")


def test_mixer_supply_from_environment_or_option(mixer_case, post):
    assert figures_of(post("mixer.py", mixer_case, vdd="1.08"))["power_lo_mw"] == pytest.approx(5.4, abs=2e-4)
    assert figures_of(post("mixer.py", mixer_case, "--vdd", "1.32", vdd="1.08"))["power_lo_mw"] == \
        pytest.approx(6.6, abs=2e-4)
    refused(post("mixer.py", mixer_case, vdd=None), "SIGNOFF_VDD")
    refused(post("mixer.py", mixer_case, vdd="1.2V"), "not a number")


def test_mixer_folder_from_option(mixer_case, tmp_path, post):
    values = figures_of(post("mixer.py", tmp_path, "--dir", str(mixer_case)))
    assert values["gain_db"] == pytest.approx(gain(0.0401), abs=2e-4)
    refused(post("mixer.py", None), "SIGNOFF_DIR")
    refused(post("mixer.py", tmp_path / "absent"), "does not exist")


def test_lower_sideband_does_not_read_as_gain(tmp_path, post):
    write_wrdata(tmp_path / "mixer.txt", mixer_columns(usb=0.0004, lsb=0.04))
    values = figures_of(post("mixer.py", tmp_path))
    assert values["gain_db"] == pytest.approx(gain(0.0004), abs=2e-4)
    assert values["lsb_dbc"] == pytest.approx(40.0, abs=2e-4)


def test_lo_reads_as_feedthrough_not_gain(tmp_path, post):
    write_wrdata(tmp_path / "mixer.txt", mixer_columns(usb=0.004, lo=0.04))
    values = figures_of(post("mixer.py", tmp_path))
    assert values["gain_db"] == pytest.approx(gain(0.004), abs=2e-4)
    assert values["lo_ft_dbc"] == pytest.approx(20.0, abs=2e-4)


def test_mixer_options_set_source_and_load(mixer_case, post):
    values = figures_of(post("mixer.py", mixer_case, "--bb-dbm", "-20", "--load-ohm", "50"))
    assert values["gain_db"] == pytest.approx(gain(0.0401, -20.0) + 10 * math.log10(2), abs=2e-4)


@pytest.mark.parametrize("ratio_db", [0.1, -0.1])
def test_mixer_unsettled_gain_is_refused(tmp_path, ratio_db, post):
    write_wrdata(tmp_path / "mixer.txt", mixer_columns(usb=0.04, usb_second=0.04 * 10 ** (ratio_db / 20)))
    refused(post("mixer.py", tmp_path), "not settled")


def test_mixer_missing_file_is_refused(tmp_path, post):
    refused(post("mixer.py", tmp_path), "mixer.txt: no such file")


def test_mixer_short_record_is_refused(tmp_path, post):
    write_wrdata(tmp_path / "mixer.txt", mixer_columns(stop=45e-9))
    refused(post("mixer.py", tmp_path), "runs past the record")


def test_mixer_record_cut_inside_a_row_is_refused(mixer_case, tmp_path, post):
    text = (mixer_case / "mixer.txt").read_text()
    (tmp_path / "mixer.txt").write_text(text[:len(text) - 40])
    refused(post("mixer.py", tmp_path), "fields, expected 25")


def test_mixer_without_tone_at_the_mixer_nodes_is_refused(tmp_path, post):
    columns = mixer_columns()
    columns["mxdiff"] = tone(0.3, LO, 0.0, columns["time"])
    write_wrdata(tmp_path / "mixer.txt", columns)
    refused(post("mixer.py", tmp_path), "no tone at the mixer node")


def test_mixer_steps_follow_the_tone_they_read(tmp_path, post):
    columns = mixer_columns()
    columns["mxdiff"] = tone(0.1, USB, -0.2, columns["time"])
    write_wrdata(tmp_path / "mixer.txt", columns)
    values = figures_of(post("mixer.py", tmp_path))
    assert values["step_switches_db"] == pytest.approx(20 * math.log10(0.1 / 0.075), abs=2e-4)
    assert values["step_coupling_db"] == pytest.approx(20 * math.log10(0.04 / 0.1), abs=2e-4)


def test_mixer_garbled_record_is_refused(mixer_case, tmp_path, post):
    lines = (mixer_case / "mixer.txt").read_text().splitlines(keepends=True)
    lines[20000] = lines[20000].replace("e", "x", 3)
    (tmp_path / "mixer.txt").write_text("".join(lines))
    refused(post("mixer.py", tmp_path), "line 20001: .* is not a number")


@pytest.mark.parametrize("column", ["i_bias", "drv_p", "vth_mn2", "i_iref", "rfdiff", "dcm"])
def test_mixer_missing_column_is_refused(tmp_path, post, column):
    columns = mixer_columns()
    del columns[column]
    write_wrdata(tmp_path / "mixer.txt", columns)
    refused(post("mixer.py", tmp_path), f"no column {column}")


def balun_worst_dbc(lo_cm, lo_diff, usb_cm, usb_diff):
    """Worst LO against USB of the four balun signs, 0.5 dB and 5 degrees, from each pin's phasors."""
    levels = []
    for gain in (10 ** (0.5 / 20), 10 ** (-0.5 / 20)):
        for phase in (5.0, -5.0):
            arm = gain * np.exp(1j * math.radians(phase))
            lo = (lo_cm + lo_diff / 2) - arm * (lo_cm - lo_diff / 2)
            usb = (usb_cm + usb_diff / 2) - arm * (usb_cm - usb_diff / 2)
            levels.append(20 * math.log10(abs(lo) / abs(usb)))
    return max(levels)


@pytest.mark.parametrize("pin_sign", [1, -1])
def test_mixer_lo_at_the_pins(tmp_path, post, pin_sign):
    # The common mode's LO is twice the differential USB. Read against the LSB, the LO on rfp - rfn, or
    # d / 2 it would be another number; swapping rfp and rfn changes none of the figures.
    write_wrdata(tmp_path / "mixer.txt", mixer_columns(pin_sign=pin_sign))
    values = figures_of(post("mixer.py", tmp_path))
    assert values["lo_cm_out_dbc"] == pytest.approx(20 * math.log10(2), abs=2e-4)
    expected = balun_worst_dbc(PIN_LO_CM, PIN_LO_DIFF, PIN_USB_CM, PIN_USB_DIFF)
    assert values["lo_balun_dbc"] == pytest.approx(expected, abs=2e-4)
    # above the LO across the pins alone (-18.06 dB), since the common mode adds through the imbalance
    assert values["lo_balun_dbc"] > 20 * math.log10(0.006 / 0.048) + 1.0


@pytest.mark.parametrize("lower", [True, False])
def test_mixer_spurs_on_their_own_frequencies(tmp_path, post, lower):
    # -27 dBc on one side of 2LO and -17 dBc on the other side of 3LO against the second window's USB
    sign = -1 if lower else 1
    spurs = {2 * LO + sign * BB: 0.0401 * 10 ** (-27 / 20), 3 * LO - sign * BB: 0.0401 * 10 ** (-17 / 20)}
    write_wrdata(tmp_path / "mixer.txt", mixer_columns(usb=0.04, usb_second=0.0401, spurs=spurs))
    values = figures_of(post("mixer.py", tmp_path))
    spur_2, spur_3 = ("spur_2lo_minus_bb_dbc", "spur_3lo_plus_bb_dbc") if lower else \
        ("spur_2lo_plus_bb_dbc", "spur_3lo_minus_bb_dbc")
    assert values[spur_2] == pytest.approx(-27.0, abs=2e-4)
    assert values[spur_3] == pytest.approx(-17.0, abs=2e-4)
    for name in {"spur_2lo_minus_bb_dbc", "spur_2lo_plus_bb_dbc", "spur_3lo_minus_bb_dbc",
                 "spur_3lo_plus_bb_dbc"} - {spur_2, spur_3}:
        assert values[name] < -100, name


def test_mixer_without_usb_at_the_pins_is_refused(tmp_path, post):
    columns = mixer_columns()
    columns["rfdiff"] = tone(0.006, LO, 0.0, columns["time"])
    write_wrdata(tmp_path / "mixer.txt", columns)
    refused(post("mixer.py", tmp_path), "no USB at rfp - rfn")


def test_mixer_record_without_rfdiff_is_refused(tmp_path, post):
    # a record from before the rfdiff column: no figure at all, not the old figures alone
    columns = mixer_columns()
    del columns["rfdiff"]
    write_wrdata(tmp_path / "mixer.txt", columns)
    refused(post("mixer.py", tmp_path), "no column rfdiff")


# LO DRIVE

def out_columns(usb, usb_second=None, start=10e-9, stop=50e-9):
    time = span(start, stop)
    second = usb if usb_second is None else usb_second
    amplitude = np.where(time >= start + 20e-9 - STEP / 2, second, usb)
    return {"time": time, "out": tone(amplitude, USB, -0.2, time) + tone(0.003, LO, 0.4, time)}


@pytest.mark.parametrize("high, low", [(0.05, 0.047), (0.047, 0.05)])
def test_lodrive_delta_is_low_less_high(tmp_path, high, low, post):
    write_wrdata(tmp_path / "lodrive_hi.txt", out_columns(high))
    write_wrdata(tmp_path / "lodrive_lo.txt", out_columns(low))
    values = figures_of(post("lodrive.py", tmp_path))
    assert values["gain_hi_db"] == pytest.approx(gain(high), abs=2e-4)
    assert values["gain_lo_db"] == pytest.approx(gain(low), abs=2e-4)
    assert values["gain_delta_db"] == pytest.approx(20 * math.log10(low / high), abs=2e-4)


@pytest.mark.parametrize("unsettled", ["lodrive_hi.txt", "lodrive_lo.txt"])
def test_lodrive_unsettled_file_is_refused(tmp_path, unsettled, post):
    for name in ("lodrive_hi.txt", "lodrive_lo.txt"):
        write_wrdata(tmp_path / name, out_columns(0.05, 0.0497 if name == unsettled else None))
    refused(post("lodrive.py", tmp_path), f"{unsettled}.*not settled")


def test_lodrive_windows_follow_settling_time(tmp_path, post):
    # records from 100 ns, as written for a run with 100 ns of settling
    write_wrdata(tmp_path / "lodrive_hi.txt", out_columns(0.05, 0.0502, start=100e-9, stop=140e-9))
    write_wrdata(tmp_path / "lodrive_lo.txt", out_columns(0.045, start=100e-9, stop=140e-9))
    values = figures_of(post("lodrive.py", tmp_path, "--settle-ns", "100"))
    assert values["gain_hi_db"] == pytest.approx(gain(0.0502), abs=2e-4)
    assert values["gain_delta_db"] == pytest.approx(20 * math.log10(0.045 / 0.0502), abs=2e-4)
    refused(post("lodrive.py", tmp_path), "before the record")


def test_lodrive_missing_file_is_refused(tmp_path, post):
    write_wrdata(tmp_path / "lodrive_hi.txt", out_columns(0.05))
    refused(post("lodrive.py", tmp_path), "lodrive_lo.txt: no such file")


def test_lodrive_short_record_is_refused(tmp_path, post):
    write_wrdata(tmp_path / "lodrive_hi.txt", out_columns(0.05))
    write_wrdata(tmp_path / "lodrive_lo.txt", out_columns(0.05, stop=49.5e-9))
    refused(post("lodrive.py", tmp_path), "lodrive_lo.txt.*runs past the record")


# COMPRESSION

GAIN_SS = -6.0


def comp_columns(level, loss, drain_lo, margin_p, margin_n, usb_second=None):
    time = span()
    amplitude = math.sqrt(200 * 1e-3 * 10 ** ((level + GAIN_SS - loss) / 10))
    second = amplitude if usb_second is None else usb_second(amplitude)
    amplitude = np.where(time >= 30e-9 - STEP / 2, second, amplitude)
    # least value on the sample at 25 ns, in the first window, and 50 mV higher in the second
    swing = 1 - np.cos(TWO_PI * LO * (time - 25e-9)) + 0.05 * (time >= 30e-9 - STEP / 2)
    gp = 0.65 + tone(0.01, USB, 0.0, time)
    gn = 0.65 - tone(0.01, USB, 0.0, time)
    return {
        "time": time,
        "out": tone(amplitude, USB, 1.0, time) + tone(0.1 * amplitude, LSB, 0.0, time) + tone(0.002, LO, 0, time),
        "dp": gp + margin_p + 0.3 * swing,
        "dn": gn + margin_n + 0.2 * swing,
        "gp": gp,
        "gn": gn,
        "dcm": 0.7 + tone(drain_lo, LO, 0.3, time),
    }


def write_levels(folder, rows):
    for index, row in enumerate(rows, start=1):
        write_wrdata(folder / f"comp_{index}.txt", comp_columns(*row))
    return ",".join(f"{row[0]:g}" for row in rows)


# level, loss, LO on dcm, least vdg of the p and n devices
LEVELS = [
    (-20.0, 0.4, 0.030, -0.10, -0.12),
    (-30.0, 0.0, 0.020, -0.05, -0.06),
    (-10.0, 3.0, 0.050, -0.15, -0.25),
    (-25.0, -0.2, 0.025, -0.08, -0.07),
    (-15.0, 1.6, 0.040, -0.20, -0.18),
]


@pytest.fixture(scope="module")
def levels_case(tmp_path_factory):
    folder = tmp_path_factory.mktemp("compression")
    return folder, write_levels(folder, LEVELS)


def copy_levels(levels_case, folder):
    shutil.copytree(levels_case[0], folder, dirs_exist_ok=True)
    return levels_case[1]


def test_compression_figures(levels_case, post):
    # loss crosses 1 dB half way from -20 to -15 dBm in
    folder, levels = levels_case
    values = figures_of(post("compression.py", folder, "--levels", levels))
    assert values["op1db_dbm"] == pytest.approx(-17.5 + GAIN_SS - 1.0, abs=2e-4)
    assert values["gain_ss_db"] == pytest.approx(GAIN_SS, abs=2e-4)
    assert values["op1db_bound"] == 0
    assert values["lo_cm_drain_mv"] == pytest.approx(20.0, abs=2e-4)
    assert values["pair_vdg_min_mv"] == pytest.approx(-250.0, abs=2e-4)


def test_compression_least_margin_on_other_device(levels_case, tmp_path, post):
    levels = copy_levels(levels_case, tmp_path)
    write_wrdata(tmp_path / "comp_1.txt", comp_columns(-20.0, 0.4, 0.030, -0.31, -0.12))
    values = figures_of(post("compression.py", tmp_path, "--levels", levels))
    assert values["pair_vdg_min_mv"] == pytest.approx(-310.0, abs=2e-4)
    assert values["op1db_dbm"] == pytest.approx(-17.5 + GAIN_SS - 1.0, abs=2e-4)


def test_compression_option_form_with_equals(levels_case, post):
    folder, levels = levels_case
    values = figures_of(post("compression.py", folder, f"--levels={levels}"))
    assert values["op1db_dbm"] == pytest.approx(-17.5 + GAIN_SS - 1.0, abs=2e-4)


def test_compression_not_reached_is_a_bound(tmp_path, post):
    rows = [(-30.0, 0.0, 0.02, -0.1, -0.1), (-20.0, -0.3, 0.03, -0.1, -0.1), (-25.0, 0.1, 0.01, -0.1, -0.1)]
    values = figures_of(post("compression.py", tmp_path, "--levels", write_levels(tmp_path, rows)))
    assert values["op1db_bound"] == 1
    assert values["op1db_dbm"] == pytest.approx(-20.0 + GAIN_SS + 0.3, abs=2e-4)


def test_compression_unsettled_level_is_refused(levels_case, tmp_path, post):
    levels = copy_levels(levels_case, tmp_path)
    write_wrdata(tmp_path / "comp_3.txt", comp_columns(*LEVELS[2], usb_second=lambda amplitude: 0.99 * amplitude))
    refused(post("compression.py", tmp_path, "--levels", levels), "comp_3.txt.*not settled")


def test_compression_missing_level_file_is_refused(levels_case, tmp_path, post):
    levels = copy_levels(levels_case, tmp_path)
    (tmp_path / "comp_4.txt").unlink()
    refused(post("compression.py", tmp_path, "--levels", levels), "comp_4.txt: no such file")


def test_compression_file_without_level_is_refused(levels_case, post):
    refused(post("compression.py", levels_case[0], "--levels", "-20,-30,-10,-25"), "comp_5.txt .*no level")


def test_compression_garbled_levels_are_refused(levels_case, post):
    folder, levels = levels_case
    refused(post("compression.py", folder, "--levels", levels.replace("-10", "-1O")), "not a comma list")


def test_compression_without_levels_is_refused(tmp_path, post):
    result = post("compression.py", tmp_path)
    assert result.returncode != 0
    assert "--levels" in result.stderr


def test_compression_truncated_level_is_refused(levels_case, tmp_path, post):
    levels = copy_levels(levels_case, tmp_path)
    path = tmp_path / "comp_2.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:30000]))
    refused(post("compression.py", tmp_path, "--levels", levels), "comp_2.txt.*runs past the record")


# BURST

BURST_USB = 0.04
RUN_LOG = "Override trtol to 7 for xspice 'A' devices\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"


def edge(time, at, level=1.2):
    return level * np.clip((time - at + 50e-12) / 100e-12, 0.0, 1.0)


def burst_columns(envelope, stop=150e-9, enable_at=20.0003e-9, enable_level=1.2, ready_at=95.0003e-9):
    time = span(0.0, stop)
    out = BURST_USB * envelope(time) * tone(1.0, USB, 0.3, time) + tone(0.002, LO, 0.0, time)
    return {"time": time, "out": out, "en": edge(time, enable_at, enable_level), "ready": edge(time, ready_at)}


def reference_columns(usb=BURST_USB, usb_second=None):
    return out_columns(usb, usb_second)


def write_burst(folder, columns, reference=True, log=RUN_LOG):
    write_wrdata(folder / "burst.txt", columns)
    if reference:
        write_wrdata(folder / "burst_ref.txt", reference_columns())
    if log is not None:
        (folder / "run.log").write_text(log)


def test_burst_figures(tmp_path, post):
    # last windows sit 0.05 dB under the reference, and windows from 79 ns on are within 1 dB
    scale = 10 ** (-0.05 / 20)
    write_burst(tmp_path, burst_columns(lambda time: scale * (time >= 80.68e-9)))
    values = figures_of(post("burst.py", tmp_path))
    assert values["gain_ref_db"] == pytest.approx(gain(BURST_USB), abs=2e-4)
    assert values["gain_db"] == pytest.approx(gain(BURST_USB) - 0.05, abs=2e-4)
    assert values["t_wake_ns"] == pytest.approx(79.0, abs=2e-4)
    assert values["ready_after_en_ns"] == pytest.approx(75.0, abs=2e-4)
    assert values["wake_margin_ns"] == pytest.approx(-4.0, abs=2e-4)


def test_burst_ready_is_timed_from_en(tmp_path, post):
    write_burst(tmp_path, burst_columns(np.ones_like, enable_at=30.0003e-9, ready_at=80.0003e-9))
    values = figures_of(post("burst.py", tmp_path))
    assert values["t_wake_ns"] == pytest.approx(20.0, abs=2e-4)
    assert values["ready_after_en_ns"] == pytest.approx(50.0, abs=2e-4)
    assert values["wake_margin_ns"] == pytest.approx(30.0, abs=2e-4)


def test_burst_slow_tail_is_refused(tmp_path, post):
    def envelope(time):
        return np.where(time < 40e-9, 0.0, 1.0 - 0.1 * np.exp(-(time - 40e-9) / 150e-9))

    write_burst(tmp_path, burst_columns(envelope))
    refused(post("burst.py", tmp_path), "did not settle")


def test_burst_without_enable_edge_is_refused(tmp_path, post):
    write_burst(tmp_path, burst_columns(np.ones_like, stop=60e-9, enable_level=0.55))
    refused(post("burst.py", tmp_path), "enable never rises through 0.6 V")


def test_burst_without_ready_edge_is_refused(tmp_path, post):
    write_burst(tmp_path, burst_columns(np.ones_like, stop=60e-9, ready_at=70e-9))
    refused(post("burst.py", tmp_path), "ready never rises through 0.6 V")


def test_burst_without_ready_column_is_refused(tmp_path, post):
    columns = burst_columns(np.ones_like, stop=60e-9)
    del columns["ready"]
    write_burst(tmp_path, columns)
    refused(post("burst.py", tmp_path), "ready")


@pytest.mark.parametrize("message", [
    "/run/cosim1959: Unable to open input file.",
    "Instance: actrl   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.",
    "This VVP simulation has already run and can not be reused",
])
def test_burst_with_sequencer_not_running_is_refused(tmp_path, post, message):
    write_burst(tmp_path, burst_columns(np.ones_like, stop=120e-9), log=RUN_LOG + message + "\n")
    refused(post("burst.py", tmp_path), "sequencer did not run in d_cosim: " + re.escape(message))


def test_burst_without_ngspice_log_is_refused(tmp_path, post):
    write_burst(tmp_path, burst_columns(np.ones_like, stop=120e-9), log=None)
    refused(post("burst.py", tmp_path), "run.log: no such file")


def test_burst_unsettled_reference_is_refused(tmp_path, post):
    write_burst(tmp_path, burst_columns(np.ones_like, stop=60e-9), reference=False)
    write_wrdata(tmp_path / "burst_ref.txt", reference_columns(usb_second=BURST_USB * 1.01))
    refused(post("burst.py", tmp_path), "burst_ref.txt.*not settled")


def test_burst_missing_reference_is_refused(tmp_path, post):
    write_burst(tmp_path, burst_columns(np.ones_like, stop=60e-9), reference=False)
    refused(post("burst.py", tmp_path), "burst_ref.txt: no such file")


def test_burst_cut_inside_a_row_is_refused(tmp_path, post):
    write_burst(tmp_path, burst_columns(np.ones_like, stop=60e-9))
    path = tmp_path / "burst.txt"
    text = path.read_text()
    path.write_text(text[:len(text) - 20])
    refused(post("burst.py", tmp_path), "burst.txt: line .* fields, expected 4")


def test_burst_without_supply_is_refused(tmp_path, post):
    write_burst(tmp_path, burst_columns(np.ones_like, stop=60e-9))
    refused(post("burst.py", tmp_path, vdd=None), "SIGNOFF_VDD")


# COMMANDS

def test_mixer_runs_as_a_command(mixer_case, tmp_path):
    assert figures_of(run("mixer.py", mixer_case))["gain_db"] == pytest.approx(gain(0.0401), abs=2e-4)
    refused(run("mixer.py", tmp_path), "mixer.txt: no such file")


def test_lodrive_runs_as_a_command(tmp_path):
    write_wrdata(tmp_path / "lodrive_hi.txt", out_columns(0.05))
    refused(run("lodrive.py", tmp_path), "lodrive_lo.txt: no such file")
    write_wrdata(tmp_path / "lodrive_lo.txt", out_columns(0.045))
    assert figures_of(run("lodrive.py", tmp_path))["gain_delta_db"] == \
        pytest.approx(20 * math.log10(0.9), abs=2e-4)


def test_compression_runs_as_a_command(levels_case):
    folder, levels = levels_case
    assert figures_of(run("compression.py", folder, "--levels", levels))["op1db_dbm"] == \
        pytest.approx(-24.5, abs=2e-4)
    refused(run("compression.py", folder, "--levels", "-30,-25"), "comp_3.txt .*no level")


def test_burst_runs_as_a_command(tmp_path):
    write_burst(tmp_path, burst_columns(np.ones_like, stop=120e-9))
    values = figures_of(run("burst.py", tmp_path))
    assert values["t_wake_ns"] == pytest.approx(20.0, abs=2e-4)
    assert values["gain_db"] == pytest.approx(gain(BURST_USB), abs=2e-4)
    refused(run("burst.py", tmp_path, vdd=None), "SIGNOFF_VDD")


# BLOCK GAIN

def test_block_gain_reads_usb_and_feedthrough(tmp_path, post):
    write_wrdata(tmp_path / "out.txt", out_columns(0.05))
    values = figures_of(post("gain.py", tmp_path))
    assert values["gain_db"] == pytest.approx(gain(0.05), abs=2e-4)
    assert values["lo_ft_dbc"] == pytest.approx(20 * math.log10(0.003 / 0.05), abs=2e-4)


def test_block_gain_lower_sideband_is_not_gain(tmp_path, post):
    time = span()
    write_wrdata(tmp_path / "out.txt", {"time": time, "out": tone(0.05, LSB, 0.1, time) + tone(5e-4, USB, 0.0, time)})
    values = figures_of(post("gain.py", tmp_path))
    assert values["gain_db"] == pytest.approx(gain(5e-4), abs=2e-3)
    assert values["lsb_dbc"] == pytest.approx(40.0, abs=2e-3)


def test_block_gain_named_file_and_refusals(tmp_path, post):
    write_wrdata(tmp_path / "core.txt", out_columns(0.05, 0.0497))
    refused(post("gain.py", tmp_path), "out.txt: no such file")
    refused(post("gain.py", tmp_path, "--file", "core.txt"), "core.txt.*not settled")
    write_wrdata(tmp_path / "core.txt", out_columns(0.05, stop=45e-9))
    refused(post("gain.py", tmp_path, "--file", "core.txt"), "core.txt.*runs past the record")
