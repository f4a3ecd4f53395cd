import math

import numpy as np

import figures


def oip3_dbm(fundamental_dbm, im3_dbm):
    """Output third-order intercept from one tone's output and its third-order product, both in dBm."""
    if not (math.isfinite(fundamental_dbm) and math.isfinite(im3_dbm)):
        raise figures.MeasurementError("a two-tone level is not finite")
    if im3_dbm >= fundamental_dbm:
        raise figures.MeasurementError(
            f"the third-order product ({im3_dbm:.2f} dBm) is not below the tone ({fundamental_dbm:.2f} dBm)")
    return fundamental_dbm + 0.5 * (fundamental_dbm - im3_dbm)


def two_tone_levels(window, lo_hz, tone_hz, load_ohm=100.0, output="out"):
    """Output power of the two upper-sideband tones and of the two third-order products above and below them.

    Returns the weaker tone and the stronger product, which give the lower intercept.
    """
    low, high = sorted(tone_hz)
    spacing = high - low
    if spacing <= 0:
        raise figures.MeasurementError("the two tones must differ")
    frequencies = [lo_hz + low, lo_hz + high, lo_hz + low - spacing, lo_hz + high + spacing]
    amplitudes = window.tones(output, frequencies)
    powers = [figures.output_dbm(abs(value), load_ohm) for value in amplitudes]
    return min(powers[:2]), max(powers[2:])


def spectrum_dbm(time, values, step, load_ohm=100.0):
    """Averaged power spectrum of a record into the load, Hann window, as frequency and dBm a bin.

    A steady tone reads its own power in its peak bin, within the window's scalloping loss (1.4 dB at most).
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 16 or not np.all(np.isfinite(values)):
        raise figures.MeasurementError("the spectrum needs a finite record of 16 samples or more")
    window = np.hanning(values.size)
    spectrum = np.fft.rfft(values * window) * 2.0 / np.sum(window)
    power = np.abs(spectrum) ** 2 / (2.0 * load_ohm) / 1e-3
    with np.errstate(divide="ignore"):
        return np.fft.rfftfreq(values.size, step), 10.0 * np.log10(power)


def peak_near(frequency, power_dbm, centre_hz, half_width_hz):
    inside = np.abs(frequency - centre_hz) <= half_width_hz
    if not np.any(inside):
        raise figures.MeasurementError(f"no bin within {half_width_hz / 1e6:g} MHz of {centre_hz / 1e9:.4f} GHz")
    return float(np.max(power_dbm[inside]))
