import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

import figures  # noqa: E402
import modelfit  # noqa: E402
import tones  # noqa: E402

STIMULUS = figures.Stimulus()
LO_STEP = 1.0 / (200 * STIMULUS.lo_hz)
VDD = 1.2


# PORTS

def test_input_port_of_a_known_rc():
    rin, cin, frequency = 400.0, 2e-12, 150e6
    voltage = 0.1 * np.exp(0.3j)
    current = voltage * (1 / rin + 1j * 2 * math.pi * frequency * cin)
    assert modelfit.input_port(voltage, current, frequency) == pytest.approx((rin, cin), rel=1e-9)


def test_input_port_refuses_a_source_and_no_tone():
    with pytest.raises(modelfit.FitError):
        modelfit.input_port(0.1, -0.001, 150e6)
    with pytest.raises(modelfit.FitError):
        modelfit.input_port(0.0, 0.001, 150e6)


def test_conversion_gain_inverts_the_square_commutation_and_the_load():
    gain, rout, frequency = 1.3, 60.0, 5.95e9
    load = modelfit.load_impedance(frequency)
    baseband = 0.05
    usb = gain * 2 / math.pi * baseband * abs(load / (load + rout))
    assert modelfit.conversion_gain(usb, baseband, rout, frequency) == pytest.approx(gain, rel=1e-9)
    # a factor of two in the output resistance shows
    assert modelfit.conversion_gain(usb, baseband, 2 * rout, frequency) > 1.1 * gain


def test_load_impedance_has_both_coupling_capacitors():
    load = modelfit.load_impedance(5.95e9)
    assert load.real == pytest.approx(100.0)
    assert load.imag == pytest.approx(-2 / (2 * math.pi * 5.95e9 * 10e-12), rel=1e-9)


def test_feedthrough_of_a_square_term():
    a_ft, rout, frequency = 2e-3, 50.0, 5.8e9
    load = modelfit.load_impedance(frequency)
    tone = a_ft * 4 / math.pi * abs(load / (load + rout))
    assert modelfit.feedthrough(tone, rout, frequency) == pytest.approx(a_ft, rel=1e-9)


def test_commutation_slope():
    assert modelfit.commutation_slope(15.0, 1.2) == pytest.approx(25.0)
    with pytest.raises(modelfit.FitError):
        modelfit.commutation_slope(0.0, 1.2)


# COMPRESSION

def test_rapp_ratio_limits():
    assert modelfit.rapp_ratio(1e-3, 1.0) == pytest.approx(1.0, abs=1e-4)
    # far into saturation the output is a clipped square of peak v_sat: 4/pi v_sat per peak
    assert modelfit.rapp_ratio(100.0, 1.0) == pytest.approx(4 / math.pi / 100.0, rel=0.02)


@pytest.mark.parametrize("v_sat", [0.2, 0.7, 3.0])
def test_saturation_recovers_a_known_value(v_sat):
    peak = 0.5
    ratio = modelfit.rapp_ratio(peak, v_sat)
    assert modelfit.saturation(peak, ratio) == pytest.approx(v_sat, rel=1e-6)


def test_saturation_of_no_compression_is_infinite_and_bad_input_fails():
    assert modelfit.saturation(0.5, 1.0) == math.inf
    with pytest.raises(modelfit.FitError):
        modelfit.saturation(0.5, -0.5)
    with pytest.raises(modelfit.FitError):
        modelfit.saturation(0.0, 0.9)
    with pytest.raises(modelfit.FitError):
        modelfit.saturation(0.5, 1e-6)


@pytest.mark.parametrize("v_sat, p", [(0.3, 1.0), (0.5, 2.5)])
def test_rapp_fit_recovers_saturation_and_smoothness_in_either_order(v_sat, p):
    levels = [(peak, modelfit.rapp_ratio(peak, v_sat, p)) for peak in (0.6 * v_sat, 1.4 * v_sat)]
    for pairs in (levels, levels[::-1]):
        fitted_v_sat, fitted_p = modelfit.rapp_fit(pairs)
        assert fitted_v_sat == pytest.approx(v_sat, rel=1e-4)
        assert fitted_p == pytest.approx(p, rel=1e-4)


def test_rapp_fit_refuses_levels_that_do_not_compress_further():
    with pytest.raises(modelfit.FitError):
        modelfit.rapp_fit([(0.2, 0.9), (0.5, 0.95)])


# ENVELOPES

TURN_ON = modelfit.TurnOn(0.5, 0.04)


def wake_wave(tau_on, tau_off, rise=1e-9, fall=8.25 / 150e6, stop=8.25 / 150e6 + 5e-9, gain=0.3, feed=0.0,
              turn_on=TURN_ON):
    time = np.arange(round(stop / LO_STEP)) * LO_STEP
    node = np.where(time < fall, 1 - np.exp(-np.maximum(time - rise, 0) / tau_on),
                    (1 - np.exp(-(fall - rise) / tau_on)) * np.exp(-(time - fall) / tau_off))
    level = turn_on.level(node)
    baseband = np.sin(2 * math.pi * STIMULUS.baseband_hz * time)
    out = level * (gain * baseband * np.cos(2 * math.pi * STIMULUS.lo_hz * time + 0.4)
                   + feed * np.cos(2 * math.pi * STIMULUS.lo_hz * time))
    en = np.where((time >= rise) & (time < fall), VDD, 0.0)
    return tones.Record({"time": time, "out": out, "en": en}, "wake", step=LO_STEP)


def test_lo_periods_reads_a_steady_carrier():
    time = np.arange(2000) * LO_STEP
    record = tones.Record({"time": time, "out": 0.2 * np.cos(2 * math.pi * STIMULUS.lo_hz * time - 0.5)},
                          "carrier", step=LO_STEP)
    centres, tone = modelfit.lo_periods(record, "out", STIMULUS.lo_hz)
    assert len(tone) == 10
    assert np.allclose(tone, 0.2 * np.exp(-0.5j), atol=1e-9)
    assert centres[1] - centres[0] == pytest.approx(1 / STIMULUS.lo_hz)


def test_lo_periods_refuses_a_grid_off_the_period():
    time = np.arange(2000) * 1e-12
    record = tones.Record({"time": time, "out": np.zeros(2000)}, "grid", step=1e-12)
    with pytest.raises(modelfit.FitError):
        modelfit.lo_periods(record, "out", STIMULUS.lo_hz)


@pytest.mark.parametrize("tau_on, tau_off, turn_on", [(9e-9, 0.3e-9, TURN_ON), (4e-9, 0.6e-9, modelfit.TurnOn(0.5, 0.15))])
def test_wake_fits_recover_both_time_constants_and_the_turn_on(tau_on, tau_off, turn_on):
    wake = modelfit.wake_record(wake_wave(tau_on, tau_off, feed=0.003, turn_on=turn_on), STIMULUS, VDD)
    rise, fitted, rise_residual = modelfit.fit_rise(*modelfit.rise_envelope(wake, STIMULUS).points(), 1 / STIMULUS.lo_hz)
    fall, fall_residual = modelfit.fit_fall(*modelfit.fall_envelope(wake, STIMULUS).points(), fitted, 1 / STIMULUS.lo_hz)
    assert rise == pytest.approx(tau_on, rel=0.03)
    assert fitted.width == pytest.approx(turn_on.width, rel=0.1)
    # a sharp turn-on falls within one LO period, so only the time of the fall is resolved
    assert fall * math.log(2) == pytest.approx(tau_off * math.log(2), abs=0.03e-9)
    assert rise_residual < 0.01 and fall_residual < 0.02


def test_rise_and_fall_are_not_swapped():
    wake = modelfit.wake_record(wake_wave(6e-9, 0.2e-9), STIMULUS, VDD)
    rise, turn_on, _ = modelfit.fit_rise(*modelfit.rise_envelope(wake, STIMULUS).points(), 1 / STIMULUS.lo_hz)
    fall, _ = modelfit.fit_fall(*modelfit.fall_envelope(wake, STIMULUS).points(), turn_on, 1 / STIMULUS.lo_hz)
    assert rise > 10 * fall


def test_turn_on_runs_from_zero_to_one():
    assert TURN_ON.level(np.array([0.0, 1.0])) == pytest.approx([0.0, 1.0], abs=1e-12)
    assert TURN_ON.level(np.array([0.5]))[0] < TURN_ON.level(np.array([0.6]))[0]


def test_wake_record_reads_the_window_gain():
    gain = 0.3
    wake = modelfit.wake_record(wake_wave(2e-9, 0.2e-9, gain=gain), STIMULUS, VDD)
    # sin(wb t) cos(wlo t + 0.4) carries gain/2 in each sideband
    assert wake.gain_db == pytest.approx(figures.gain_db(gain / 2, STIMULUS.available_dbm), abs=1e-4)


def test_wake_record_refuses_an_enable_that_never_falls():
    record = wake_wave(2e-9, 0.2e-9)
    columns = dict(record.columns)
    columns["en"] = np.where(record.time >= 1e-9, VDD, 0.0)
    with pytest.raises(modelfit.FitError):
        modelfit.wake_record(tones.Record(columns, "stuck", step=LO_STEP), STIMULUS, VDD)


def test_truncated_wake_record_fails():
    record = wake_wave(2e-9, 0.2e-9)
    short = {name: values[:len(values) // 3] for name, values in record.columns.items()}
    with pytest.raises(figures.MeasurementError):
        modelfit.wake_record(tones.Record(short, "short", step=LO_STEP), STIMULUS, VDD)


def test_envelope_error_takes_the_largest_difference_where_the_reference_reads():
    elapsed = np.array([0.0, 1.0, 2.0, 3.0])
    reference = modelfit.Envelope(elapsed, elapsed, np.array([1.0, 0.5, 0.0, 9.0]), np.array([True, True, True, False]))
    other = modelfit.Envelope(elapsed, elapsed - 0.01, np.array([1.0, 0.2, 0.1, 0.0]), np.array([True, False, True, True]))
    assert modelfit.envelope_error(reference, other) == pytest.approx(0.3)
    shifted = modelfit.Envelope(elapsed + 1e-9, elapsed, other.level, other.readable)
    with pytest.raises(modelfit.FitError):
        modelfit.envelope_error(reference, shifted)
    blind = modelfit.Envelope(elapsed, elapsed, reference.level, np.zeros(4, dtype=bool))
    with pytest.raises(modelfit.FitError):
        modelfit.envelope_error(blind, other)


def test_fits_refuse_a_broken_envelope():
    elapsed = np.linspace(0, 5e-9, 30)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_rise(elapsed, np.full(30, np.nan))
    with pytest.raises(modelfit.FitError):
        modelfit.fit_rise(elapsed[:2], np.ones(2))
    with pytest.raises(modelfit.FitError):
        modelfit.fit_fall(elapsed, np.full(30, np.inf), TURN_ON)


# COMPARISON

@pytest.mark.parametrize("model_db, transistor_db", [(-5.2, -6.0), (-6.8, -6.0)])
def test_gain_error_is_absolute_for_a_model_too_high_and_too_low(model_db, transistor_db):
    assert modelfit.gain_error_db(model_db, transistor_db) == pytest.approx(0.8)


def test_gain_error_refuses_a_missing_gain():
    with pytest.raises(modelfit.FitError):
        modelfit.gain_error_db(-math.inf, -6.0)


def test_parameter_card_names_every_parameter():
    card = modelfit.Parameters(rin=400, cin=2e-12, k_lo=25, gain=1.2, v_sat=0.5, p_rapp=2, a_ft=1e-3, rout=45,
                               tau_on=5e-9, tau_off=2e-10, wake_threshold=0.55, wake_width=0.04).spice()
    assert card.startswith(".model cutring_fitted cutring_model ")
    for name in ("rin=400", "cin=2e-12", "k_lo=25", "gain=1.2", "v_sat=0.5", "a_ft=0.001", "rout=45",
                 "tau_on=5e-09", "tau_off=2e-10", "wake_threshold=0.55", "wake_width=0.04", "p_rapp=2"):
        assert f" {name}" in card


# COMMUTATION FROM THE LOSS AT LOW LO

LOW_PIN, HIGH_PIN = 0.158, 0.447


@pytest.mark.parametrize("slope", [3.0, 8.0, 20.0])
def test_commutation_slope_recovers_a_tanh_from_its_loss(slope):
    ratio = modelfit.tanh_fundamental(slope * LOW_PIN) / modelfit.tanh_fundamental(slope * HIGH_PIN)
    assert modelfit.commutation_slope_from_loss(ratio, LOW_PIN, HIGH_PIN) == pytest.approx(slope, rel=1e-4)


def test_a_larger_loss_needs_a_softer_commutation():
    soft = modelfit.commutation_slope_from_loss(10 ** (-0.6 / 20), LOW_PIN, HIGH_PIN)
    sharp = modelfit.commutation_slope_from_loss(10 ** (-0.3 / 20), LOW_PIN, HIGH_PIN)
    assert soft < sharp


def test_no_loss_takes_a_square_commutation():
    assert modelfit.commutation_slope_from_loss(1.002, LOW_PIN, HIGH_PIN) == pytest.approx(
        modelfit.DRIVE_RANGE[1] / HIGH_PIN)


def test_commutation_slope_refuses_swapped_levels_or_no_gain():
    with pytest.raises(modelfit.FitError):
        modelfit.commutation_slope_from_loss(0.9, HIGH_PIN, LOW_PIN)
    with pytest.raises(modelfit.FitError):
        modelfit.commutation_slope_from_loss(0.0, LOW_PIN, HIGH_PIN)
    with pytest.raises(modelfit.FitError):
        modelfit.commutation_slope_from_loss(1e-3, LOW_PIN, HIGH_PIN)


# LO_X DRIVE

@pytest.mark.parametrize("edge", [30e-12, 60e-12])
def test_trapezoid_recovers_levels_and_edges(edge):
    step, period = 1e-12, 1 / 5.8e9
    time = np.arange(5000) * step
    phase = np.mod(time, period)
    half = period / 2
    wave = np.where(phase < edge, phase / edge,
                    np.where(phase < half, 1.0,
                             np.where(phase < half + edge, 1 - (phase - half) / edge, 0.0)))
    values = 0.15 + 0.75 * wave
    drive = modelfit.trapezoid(time, values)
    assert drive.low == pytest.approx(0.15, abs=1e-3)
    assert drive.high == pytest.approx(0.90, abs=1e-3)
    assert drive.edge == pytest.approx(edge, rel=0.05)


def test_trapezoid_refuses_a_still_or_broken_drive():
    time = np.arange(100) * 1e-12
    with pytest.raises(modelfit.FitError):
        modelfit.trapezoid(time, np.full(100, 0.6))
    with pytest.raises(modelfit.FitError):
        modelfit.trapezoid(time[:5], np.arange(5.0))
    values = np.sin(2 * np.pi * 5.8e9 * time)
    values[10] = np.nan
    with pytest.raises(modelfit.FitError):
        modelfit.trapezoid(time, values)
