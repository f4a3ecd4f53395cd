import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

import figures  # noqa: E402
import linearity  # noqa: E402
import tones  # noqa: E402

STEP = 1e-12
LO_HZ = 5.8e9
TONES_HZ = (145e6, 155e6)


def test_oip3_of_known_levels():
    # a tone at -20 dBm with products 40 dB down lies 20 dB below the intercept
    assert linearity.oip3_dbm(-20.0, -60.0) == pytest.approx(0.0)
    with pytest.raises(figures.MeasurementError):
        linearity.oip3_dbm(-20.0, -10.0)
    with pytest.raises(figures.MeasurementError):
        linearity.oip3_dbm(-20.0, -math.inf)


def two_tone_window(tone_amplitudes, product_amplitudes):
    time = np.arange(200_000) * STEP
    low, high = TONES_HZ
    spacing = high - low
    frequencies = [LO_HZ + low, LO_HZ + high, LO_HZ + low - spacing, LO_HZ + high + spacing]
    out = sum(amplitude * np.cos(2 * math.pi * frequency * time)
              for amplitude, frequency in zip([*tone_amplitudes, *product_amplitudes], frequencies))
    return tones.Record({"time": time, "out": out}, "two tone").window(0.0, 200e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_two_tone_levels_pick_the_weaker_tone_and_the_stronger_product(order):
    window = two_tone_window([0.1, 0.05][::order], [1e-3, 2e-3][::order])
    tone, product = linearity.two_tone_levels(window, LO_HZ, TONES_HZ)
    assert tone == pytest.approx(figures.output_dbm(0.05))
    assert product == pytest.approx(figures.output_dbm(2e-3))


def test_two_tone_levels_do_not_read_the_lower_sideband():
    time = np.arange(200_000) * STEP
    out = 0.1 * np.cos(2 * math.pi * (LO_HZ - 145e6) * time) + 0.1 * np.cos(2 * math.pi * (LO_HZ - 155e6) * time)
    window = tones.Record({"time": time, "out": out}, "lsb").window(0.0, 200e-9)
    tone, _ = linearity.two_tone_levels(window, LO_HZ, TONES_HZ)
    assert tone < -100


def test_spectrum_reads_a_tone_within_the_scalloping_loss():
    time = np.arange(100_000) * STEP
    out = 0.2 * np.cos(2 * math.pi * 5.95e9 * time)
    frequency, power = linearity.spectrum_dbm(time, out, STEP)
    peak = linearity.peak_near(frequency, power, 5.95e9, 20e6)
    assert figures.output_dbm(0.2) - 1.5 < peak <= figures.output_dbm(0.2) + 0.01
    # a tone of half the amplitude reads 6 dB lower
    _, half = linearity.spectrum_dbm(time, 0.5 * out, STEP)
    assert linearity.peak_near(frequency, half, 5.95e9, 20e6) == pytest.approx(peak - 6.02, abs=0.01)


def test_spectrum_refuses_a_short_or_broken_record():
    with pytest.raises(figures.MeasurementError):
        linearity.spectrum_dbm(np.arange(4) * STEP, np.zeros(4), STEP)
    values = np.zeros(100)
    values[5] = np.nan
    with pytest.raises(figures.MeasurementError):
        linearity.spectrum_dbm(np.arange(100) * STEP, values, STEP)


def test_peak_near_refuses_an_empty_band():
    with pytest.raises(figures.MeasurementError):
        linearity.peak_near(np.array([1e9, 2e9]), np.array([0.0, 0.0]), 5.8e9, 1e6)
