import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from waveforms import write_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "post"))

import tones  # noqa: E402

STEP = 1e-12


def record_from(start, stop, **signals):
    time = start + STEP * np.arange(round((stop - start) / STEP) + 1)
    columns = {"time": time}
    for name, function in signals.items():
        columns[name] = function(time)
    return tones.Record(columns)


def cosine(amplitude, frequency, phase=0.0):
    return lambda time: amplitude * np.cos(2 * np.pi * frequency * time + phase)


# KNOWN TONES

TONES = [  # frequency, amplitude, phase
    (150e6, 0.02, 0.4),
    (5.65e9, 0.5, -1.1),
    (5.8e9, 0.07, 2.0),
    (5.95e9, 1.3, 0.25),
]


def test_known_tones_read_back_with_amplitude_and_phase():
    def signal(time):
        total = 0.3 + 0.0 * time
        for frequency, amplitude, phase in TONES:
            total = total + cosine(amplitude, frequency, phase)(time)
        return total

    record = record_from(10e-9, 50e-9, out=signal)
    window = record.window(30e-9, 20e-9)
    found = window.tones("out", [frequency for frequency, _, _ in TONES])

    for value, (frequency, amplitude, phase) in zip(found, TONES):
        assert abs(value - amplitude * np.exp(1j * phase)) < 1e-9 * max(1, amplitude), frequency


def test_phase_sign_of_sine_and_cosine():
    record = record_from(0, 20e-9,
                         rising=lambda time: np.sin(2 * np.pi * 5.8e9 * time),
                         falling=lambda time: -np.sin(2 * np.pi * 5.8e9 * time))
    window = record.window(0, 20e-9)
    assert abs(window.tone("rising", 5.8e9) - (-1j)) < 1e-9
    assert abs(window.tone("falling", 5.8e9) - 1j) < 1e-9


def test_absent_tone_reads_zero_beside_strong_neighbours():
    record = record_from(0, 20e-9, out=lambda time: cosine(1.0, 5.65e9)(time) + cosine(1.0, 5.8e9)(time))
    assert abs(record.window(0, 20e-9).tone("out", 5.95e9)) < 1e-9


# WINDOWS

def test_windows_are_cut_where_asked():
    def stepped(time):
        return np.where(time < 30e-9 - STEP / 2, 1.0, 2.0) * np.cos(2 * np.pi * 5.95e9 * time)

    record = record_from(10e-9, 50e-9, out=stepped)
    first = record.window(10e-9, 20e-9)
    second = record.window(30e-9, 20e-9)

    assert first.count == second.count == 20000
    assert first.time[0] == pytest.approx(10e-9, abs=1e-18)
    assert second.time[-1] == pytest.approx(49.999e-9, abs=1e-18)
    assert abs(first.tone("out", 5.95e9)) == pytest.approx(1.0, abs=1e-9)
    assert abs(second.tone("out", 5.95e9)) == pytest.approx(2.0, abs=1e-9)


def test_window_between_samples_starts_at_next_sample():
    record = record_from(10e-9, 50e-9, out=cosine(1.0, 150e6, 0.5))
    window = record.window(20.0004e-9, 20e-9)
    assert window.count == 20000
    assert window.time[0] == pytest.approx(20.001e-9, abs=1e-18)
    assert window.tone("out", 150e6) == pytest.approx(np.exp(0.5j), abs=1e-9)


def test_last_window_holds_last_samples():
    record = record_from(0, 40e-9, out=lambda time: time)
    window = record.last_window(20e-9)
    assert window.count == 20000
    assert window["out"][-1] == pytest.approx(40e-9)
    assert window.time[0] == pytest.approx(20.001e-9, abs=1e-18)


def test_window_past_record_end_is_refused():
    record = record_from(10e-9, 45e-9, out=cosine(1.0, 5.95e9))
    with pytest.raises(tones.WaveformError, match="runs past the record"):
        record.window(30e-9, 20e-9)


def test_window_before_record_start_is_refused():
    record = record_from(10e-9, 50e-9, out=cosine(1.0, 5.95e9))
    with pytest.raises(tones.WaveformError, match="before the record"):
        record.window(5e-9, 20e-9)


def test_last_window_longer_than_record_is_refused():
    record = record_from(0, 10e-9, out=cosine(1.0, 5.95e9))
    with pytest.raises(tones.WaveformError, match="shorter"):
        record.last_window(20e-9)


def test_window_not_whole_steps_is_refused():
    record = record_from(0, 40e-9, out=cosine(1.0, 5.95e9))
    with pytest.raises(tones.WaveformError, match="whole number"):
        record.window(0, 20.0005e-9)


# COHERENCE

def test_frequency_off_whole_periods_is_refused():
    window = record_from(0, 20e-9, out=cosine(1.0, 150e6)).window(0, 20e-9)
    with pytest.raises(tones.WaveformError, match="not a whole number"):
        window.tone("out", 151e6)
    with pytest.raises(tones.WaveformError, match="not a whole number"):
        window.tone("out", 5.8e9 + 1e-5 / 20e-9)


def test_frequency_within_one_millionth_of_a_period_is_taken():
    window = record_from(0, 20e-9, out=cosine(1.0, 5.8e9)).window(0, 20e-9)
    assert abs(window.tone("out", 5.8e9 + 0.5e-6 / 20e-9)) == pytest.approx(1.0, abs=1e-5)


@pytest.mark.parametrize("frequency", [0.0, -5.8e9, 600e9])
def test_frequency_outside_band_is_refused(frequency):
    window = record_from(0, 20e-9, out=cosine(1.0, 5.8e9)).window(0, 20e-9)
    with pytest.raises(tones.WaveformError, match="outside"):
        window.tone("out", frequency)


# TIME GRID

def test_shifted_sample_is_refused():
    time = STEP * np.arange(1000)
    time[500] += 0.3 * STEP
    with pytest.raises(tones.WaveformError, match="not uniform"):
        tones.Record({"time": time, "out": np.zeros(1000)})


def test_dropped_sample_is_refused():
    time = np.delete(STEP * np.arange(1000), 500)
    with pytest.raises(tones.WaveformError, match="not uniform"):
        tones.Record({"time": time, "out": np.zeros(999)})


def test_other_step_is_refused():
    time = 2 * STEP * np.arange(1000)
    with pytest.raises(tones.WaveformError, match="time step is 2 ps"):
        tones.Record({"time": time, "out": np.zeros(1000)})


def test_printing_rounding_of_time_is_accepted():
    time = 340e-9 - STEP * np.arange(1000)[::-1]
    rounded = np.array([float(f"{value:.8e}") for value in time])
    assert len(tones.Record({"time": rounded, "out": np.zeros(1000)})) == 1000


def test_missing_column_is_refused():
    record = record_from(0, 1e-9, out=cosine(1.0, 5.8e9))
    with pytest.raises(tones.WaveformError, match="no column en"):
        record["en"]
    with pytest.raises(tones.WaveformError, match="no column gcm"):
        record.require("out", "gcm")


# FILES

def test_small_file_is_read():
    record = tones.read_wrdata(CASES / "wrdata_small.txt")
    assert record.names == ["time", "out", "en"]
    assert len(record) == 4
    assert record.start == pytest.approx(10e-9)
    assert list(record["out"]) == [1e-3, 2.5e-3, -4e-3, 0.0]
    assert record["en"][2] == 1.2


@pytest.mark.parametrize("case, message", [
    ("wrdata_garbled.txt", r"line 3: '2.5000000O-03' is not a number"),
    ("wrdata_ragged.txt", "line 4 has 2 fields, expected 3"),
    ("wrdata_short_rows.txt", "rows have 2 fields but the header names 3"),
    ("wrdata_no_header.txt", "not a header"),
    ("wrdata_header_only.txt", "no data rows"),
    ("wrdata_empty.txt", "empty"),
    ("wrdata_pairs.txt", "repeated column names time"),
    ("wrdata_uneven.txt", "not uniform"),
    ("wrdata_nan.txt", "out is not finite"),
])
def test_bad_file_is_refused(case, message):
    with pytest.raises(tones.WaveformError, match=message):
        tones.read_wrdata(CASES / case)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(tones.WaveformError, match="no such file"):
        tones.read_wrdata(tmp_path / "mixer.txt")


def test_binary_file_is_refused(tmp_path):
    path = tmp_path / "mixer.txt"
    path.write_bytes(b"time out\n\xff\xfe\x00\x01\n")
    with pytest.raises(tones.WaveformError, match="not a text file"):
        tones.read_wrdata(path)


def test_file_cut_inside_a_row_is_refused(tmp_path):
    time = 10e-9 + STEP * np.arange(40001)
    path = tmp_path / "mixer.txt"
    write_wrdata(path, {"time": time, "out": np.cos(2 * np.pi * 5.95e9 * time)})
    text = path.read_text()
    path.write_text(text[:len(text) // 2 + 7])
    with pytest.raises(tones.WaveformError, match="fields, expected 2"):
        tones.read_wrdata(path)


def test_written_file_round_trips_through_a_window(tmp_path):
    time = 10e-9 + STEP * np.arange(40001)
    path = tmp_path / "mixer.txt"
    write_wrdata(path, {"time": time, "out": 0.04 * np.cos(2 * np.pi * 5.95e9 * time - 0.9)})
    window = tones.read_wrdata(path).window(30e-9, 20e-9)
    assert window.tone("out", 5.95e9) == pytest.approx(0.04 * np.exp(-0.9j), abs=1e-9)


# NGSPICE

DECK = """tone reader against an ngspice record
vsource a 0 sin(0 0.5 150meg 0 0 30)
rtop a out 1k
rbottom out 0 1k
.tran 1p 50n 10n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let half = v(out)
let isource = i(vsource)
linearize half isource
wrdata wave.txt half isource
quit
.endc
.end
"""


def test_ngspice_record_is_read(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    (tmp_path / "tone.sp").write_text(DECK)
    run = subprocess.run([ngspice, "-b", "tone.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    record = tones.read_wrdata(tmp_path / "wave.txt")
    assert record.names == ["time", "half", "isource"]
    assert len(record) == 40001
    assert record.start == pytest.approx(10e-9, abs=1e-18)

    # sin(wt + 30 deg) is cos(wt - 60 deg); the source current leaves its + node
    window = record.window(30e-9, 20e-9)
    expected = np.exp(-1j * np.pi / 3)
    assert window.tone("half", 150e6) == pytest.approx(0.25 * expected, abs=1e-5)
    assert window.tone("isource", 150e6) == pytest.approx(-0.25e-3 * expected, abs=1e-8)
