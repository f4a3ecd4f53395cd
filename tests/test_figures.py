import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

import figures  # noqa: E402
import tones  # noqa: E402

STEP = 1e-12
STIMULUS = figures.Stimulus()
USB_AMPLITUDE = 0.04          # 40 mV peak across 100 ohm is -20.97 dBm
REFERENCE_DB = 10 * math.log10(USB_AMPLITUDE ** 2 / 200 / 1e-3) + 15


# LEVELS AND GAIN

def test_stimulus_sidebands():
    assert STIMULUS.usb_hz == pytest.approx(5.95e9)
    assert STIMULUS.lsb_hz == pytest.approx(5.65e9)


def test_output_power_of_a_peak_amplitude():
    assert figures.output_dbm(1.0, 100.0) == pytest.approx(10 * math.log10(5.0), abs=1e-12)
    assert figures.output_dbm(1.0, 50.0) == pytest.approx(10 * math.log10(10.0), abs=1e-12)
    assert figures.output_dbm(0.0) == -math.inf


def test_gain_from_usb_amplitude():
    # -25 dBm into 100 ohm is 3.162 uW, a peak of 25.15 mV
    amplitude = math.sqrt(2 * 100 * 10 ** (-2.5) * 1e-3)
    assert figures.gain_db(amplitude, -15.0) == pytest.approx(-10.0, abs=1e-9)
    assert figures.gain_db(2 * amplitude, -15.0) == pytest.approx(-10.0 + 20 * math.log10(2), abs=1e-9)
    assert figures.gain_db(amplitude * 1j, -9.0) == pytest.approx(-16.0, abs=1e-9)


def test_relative_levels_keep_their_sign():
    assert figures.lo_ft_dbc(0.004, 0.04) == pytest.approx(-20.0, abs=1e-12)
    assert figures.lo_ft_dbc(0.04, 0.004) == pytest.approx(20.0, abs=1e-12)
    assert figures.lsb_dbc(0.001j, 0.1) == pytest.approx(-40.0, abs=1e-12)


def test_relative_level_without_usb_is_refused():
    with pytest.raises(figures.MeasurementError, match="no USB"):
        figures.lo_ft_dbc(0.01, 0.0)


@pytest.mark.parametrize("first, second", [(-7.00, -6.96), (-6.96, -7.00)])
def test_close_windows_give_second(first, second):
    assert figures.settled(first, second) == second


@pytest.mark.parametrize("first, second", [(-7.00, -6.94), (-6.94, -7.00)])
def test_moving_windows_are_refused(first, second):
    with pytest.raises(figures.MeasurementError, match="not settled"):
        figures.settled(first, second)


def test_windows_without_tone_are_refused():
    with pytest.raises(figures.MeasurementError, match="not finite"):
        figures.settled(-math.inf, -math.inf)


# SUPPLY AND PORT

def test_branch_power_is_mean_current_times_supply():
    time = STEP * np.arange(20000)
    current = 5e-3 + 3e-3 * np.cos(2 * np.pi * 5.8e9 * time)
    assert figures.branch_power_mw(current, 1.2) == pytest.approx(6.0, abs=1e-9)
    assert figures.branch_power_mw(current, 1.08) == pytest.approx(5.4, abs=1e-9)


@pytest.mark.parametrize("vdd", [0.0, -1.2, math.nan])
def test_branch_power_without_supply_is_refused(vdd):
    with pytest.raises(figures.MeasurementError, match="supply"):
        figures.branch_power_mw(np.ones(10), vdd)


def test_input_resistance_is_real_part():
    impedance = 80.0 + 30.0j
    current = 0.4e-3 * np.exp(0.7j)
    assert figures.input_resistance_ohm(impedance * current, current) == pytest.approx(80.0, abs=1e-9)
    assert figures.input_resistance_ohm(impedance * current, -current) == pytest.approx(-80.0, abs=1e-9)
    with pytest.raises(figures.MeasurementError, match="no input current"):
        figures.input_resistance_ohm(0.01, 0.0)


# SWITCH DRIVE

LO = STIMULUS.lo_hz
PERIOD = 1 / LO


def drive_window(columns, start=30e-9, length=20e-9):
    time = start + STEP * np.arange(round(length / STEP))
    record = tones.Record({"time": time, **{name: make(time) for name, make in columns.items()}})
    return record.window(start, length)


def weak_period(time, amplitude, weak_amplitude, period_index, start=30e-9):
    """A cosine of the LO whose amplitude is smaller in one period of the window."""
    index = np.floor((time - start) / PERIOD + 1e-6)
    return np.where(index == period_index, weak_amplitude, amplitude) * np.cos(2 * np.pi * LO * (time - start))


@pytest.mark.parametrize("weak", [3, 110])
def test_swing_takes_the_worst_period(weak):
    window = drive_window({"drv": lambda time: 0.6 + weak_period(time, 0.5, 0.44, weak)})
    low, high = figures.swing(window, "drv", LO)
    assert low == pytest.approx(0.16, abs=2e-4)
    assert high == pytest.approx(1.04, abs=2e-4)


def test_swing_scales_with_the_signal():
    window = drive_window({"small": lambda time: 0.6 + 0.25 * np.cos(2 * np.pi * LO * time),
                           "large": lambda time: 0.6 + 0.5 * np.cos(2 * np.pi * LO * time)})
    assert figures.swing(window, "small", LO) == pytest.approx((0.35, 0.85), abs=2e-4)
    assert figures.swing(window, "large", LO) == pytest.approx((0.1, 1.1), abs=2e-4)


def test_period_extremes_count_every_period():
    window = drive_window({"ramp": lambda time: (time - 30e-9) / PERIOD})
    troughs, peaks = figures.period_extremes(window, "ramp", LO)
    assert len(troughs) == 116
    assert troughs[0] == pytest.approx(0.0, abs=1e-9)
    assert troughs[1] == pytest.approx(1.0, abs=STEP / PERIOD)
    assert peaks[-1] == pytest.approx(116.0 - STEP / PERIOD, abs=1e-6)


def test_swing_refuses_a_window_of_broken_periods():
    window = drive_window({"drv": lambda time: np.cos(2 * np.pi * LO * time)}, length=20.05e-9)
    with pytest.raises(figures.MeasurementError, match="whole periods"):
        figures.swing(window, "drv", LO)


def pair_columns(gate, vth_1, vth_2):
    return {
        "gate": gate,
        "source_1": lambda time: 0.60 + 0.02 * (time >= 40e-9),
        "source_2": lambda time: np.full_like(time, 0.61),
        "vth_1": lambda time: np.full_like(time, vth_1),
        "vth_2": lambda time: np.full_like(time, vth_2),
    }


DEVICES = (("source_1", "vth_1"), ("source_2", "vth_2"))


@pytest.mark.parametrize("vth_1, vth_2, expected", [(0.45, 0.50, 0.14), (0.50, 0.45, 0.13)])
def test_nmos_overdrive_is_the_weaker_device(vth_1, vth_2, expected):
    # the gate peaks at 1.25 V, source_1 rises to 0.62 V half way through
    window = drive_window(pair_columns(lambda time: 0.9 + 0.35 * np.cos(2 * np.pi * LO * time), vth_1, vth_2))
    assert figures.least_peak_overdrive(window, "gate", DEVICES, LO, +1) == pytest.approx(expected, abs=2e-4)


@pytest.mark.parametrize("vth_1, vth_2, expected", [(-0.48, 0.52, 0.15), (0.52, -0.48, 0.14)])
def test_pmos_overdrive_is_source_less_gate_trough(vth_1, vth_2, expected):
    # the gate falls to -0.06 V, source_1 starts at 0.60 V, and a threshold counts by its magnitude
    window = drive_window(pair_columns(lambda time: 0.3 - 0.36 * np.cos(2 * np.pi * LO * time), vth_1, vth_2))
    assert figures.least_peak_overdrive(window, "gate", DEVICES, LO, -1) == pytest.approx(expected, abs=2e-4)


def test_overdrive_with_polarity_swapped_reads_otherwise():
    window = drive_window(pair_columns(lambda time: 0.9 + 0.05 * np.cos(2 * np.pi * LO * time), 0.45, 0.45))
    assert figures.least_peak_overdrive(window, "gate", DEVICES, LO, +1) == pytest.approx(0.95 - 0.62 - 0.45, abs=2e-4)
    assert figures.least_peak_overdrive(window, "gate", DEVICES, LO, -1) == pytest.approx(0.60 - 0.85 - 0.45, abs=2e-4)


def test_overdrive_takes_the_weakest_period():
    gate = lambda time: 0.9 + weak_period(time, 0.35, 0.30, 70)  # noqa: E731
    window = drive_window(pair_columns(gate, 0.45, 0.45))
    assert figures.least_peak_overdrive(window, "gate", DEVICES, LO, +1) == pytest.approx(1.20 - 0.62 - 0.45, abs=2e-4)


@pytest.mark.parametrize("change, message", [
    ({"vth_2": lambda time: 0.45 + 0.01 * (time > 35e-9)}, "not constant"),
    ({"vth_1": lambda time: np.zeros_like(time)}, "not a threshold"),
    ({"vth_1": lambda time: np.full_like(time, 4.5)}, "not a threshold"),
])
def test_overdrive_refuses_a_bad_threshold(change, message):
    columns = pair_columns(lambda time: 0.9 + 0.35 * np.cos(2 * np.pi * LO * time), 0.45, 0.45) | change
    with pytest.raises(figures.MeasurementError, match=message):
        figures.least_peak_overdrive(drive_window(columns), "gate", DEVICES, LO, +1)


def test_overdrive_refuses_missing_column_polarity_and_devices():
    window = drive_window(pair_columns(lambda time: 0.9 + 0.35 * np.cos(2 * np.pi * LO * time), 0.45, 0.45))
    with pytest.raises(tones.WaveformError, match="no column source_3"):
        figures.least_peak_overdrive(window, "gate", (("source_3", "vth_1"),), LO, +1)
    with pytest.raises(figures.MeasurementError, match="polarity"):
        figures.least_peak_overdrive(window, "gate", DEVICES, LO, 0)
    with pytest.raises(figures.MeasurementError, match="no device"):
        figures.least_peak_overdrive(window, "gate", (), LO, +1)


def conduction_columns(gate_n, gate_p, vth_n=0.25, vth_p=-0.25, source_2=0.6):
    return {
        "gn": lambda time: gate_n + 0.5 * np.cos(2 * np.pi * LO * time),
        "gp": lambda time: gate_p + 0.5 * np.cos(2 * np.pi * LO * time),
        "source_1": lambda time: np.full_like(time, 0.6),
        "source_2": lambda time: np.full_like(time, source_2),
        "vth_n": lambda time: np.full_like(time, vth_n),
        "vth_p": lambda time: np.full_like(time, vth_p),
    }


NMOS = (("source_1", "vth_n"), ("source_2", "vth_n"))
PMOS = (("source_1", "vth_p"), ("source_2", "vth_p"))


def test_dead_zone_of_gates_at_their_sources():
    # each pair conducts while |cos| > 0.5, a third of the period each
    window = drive_window(conduction_columns(0.6, 0.6))
    dead, overlap = figures.conduction_fractions(window, "gn", "gp", NMOS, PMOS)
    assert dead == pytest.approx(1 / 3, abs=2e-3)
    assert overlap == 0.0


def test_gate_biases_past_threshold_overlap():
    # nMOS on while cos > -0.1, pMOS on while cos < 0.1
    window = drive_window(conduction_columns(0.9, 0.3))
    dead, overlap = figures.conduction_fractions(window, "gn", "gp", NMOS, PMOS)
    assert dead == 0.0
    assert overlap == pytest.approx(2 / np.pi * np.arcsin(0.1), abs=2e-3)


@pytest.mark.parametrize("gate_n, gate_p", [(0.75, 0.6), (0.6, 0.45)])
def test_dead_zone_with_one_bias_shifted(gate_n, gate_p):
    # one pair conducts beyond cos = 0.2 (or -0.2) and the other beyond cos = -0.5 (or 0.5)
    window = drive_window(conduction_columns(gate_n, gate_p))
    dead, overlap = figures.conduction_fractions(window, "gn", "gp", NMOS, PMOS)
    assert dead == pytest.approx((np.arccos(-0.5) - np.arccos(0.2)) / np.pi, abs=2e-3)
    assert overlap == 0.0


@pytest.mark.parametrize("source_2", [0.55, 0.65])
def test_either_switch_makes_its_pair_conduct(source_2):
    # a source 50 mV off lets one switch of each pair conduct 0.1 earlier in cos, whichever source it is
    window = drive_window(conduction_columns(0.6, 0.6, source_2=source_2))
    dead, _ = figures.conduction_fractions(window, "gn", "gp", NMOS, PMOS)
    assert dead == pytest.approx((np.arccos(-0.4) - np.arccos(0.5)) / np.pi, abs=2e-3)


def test_conduction_refuses_bad_inputs():
    window = drive_window(conduction_columns(0.6, 0.6))
    with pytest.raises(figures.MeasurementError, match="no device"):
        figures.conduction_fractions(window, "gn", "gp", NMOS, ())
    with pytest.raises(tones.WaveformError, match="no column"):
        figures.conduction_fractions(window, "gn", "gate", NMOS, PMOS)
    with pytest.raises(figures.MeasurementError, match="not a threshold"):
        figures.conduction_fractions(drive_window(conduction_columns(0.6, 0.6, vth_n=0.0)), "gn", "gp", NMOS,
                                     PMOS)


def test_baseband_feedthrough_keeps_its_sign():
    assert figures.baseband_ft_dbc(0.004, 0.04) == pytest.approx(-20.0, abs=1e-12)
    assert figures.baseband_ft_dbc(0.08, 0.04) == pytest.approx(20 * math.log10(2), abs=1e-12)
    with pytest.raises(figures.MeasurementError, match="no USB"):
        figures.baseband_ft_dbc(0.004, 0.0)


# LO AT THE PINS AND SPURS

def test_lo_cm_is_against_the_differential_usb():
    # 96 mV of LO on (rfp + rfn) / 2 against 48 mV of USB on rfp - rfn, whatever their phases
    assert figures.lo_cm_dbc(0.096 * np.exp(2.5j), 0.048 * np.exp(0.3j)) == pytest.approx(20 * math.log10(2), abs=1e-12)
    assert figures.lo_cm_dbc(0.012j, -0.048) == pytest.approx(-12.0412, abs=1e-4)
    with pytest.raises(figures.MeasurementError, match="no USB at rfp - rfn"):
        figures.lo_cm_dbc(0.096, 0.0)
    with pytest.raises(figures.MeasurementError, match="no USB at rfp - rfn"):
        figures.lo_cm_dbc(0.096, 1e-9)


def balun_levels(lo_cm, lo_diff, usb_cm, usb_diff, gain_db=0.5, phase_deg=5.0):
    """LO against USB through the balun for each of the four signs, from the pins' own phasors."""
    lo_p, lo_n = lo_cm + lo_diff / 2, lo_cm - lo_diff / 2
    usb_p, usb_n = usb_cm + usb_diff / 2, usb_cm - usb_diff / 2
    levels = []
    for gain in (10 ** (gain_db / 20), 10 ** (-gain_db / 20)):
        for phase in (math.radians(phase_deg), -math.radians(phase_deg)):
            arm = gain * complex(math.cos(phase), math.sin(phase))
            levels.append(20 * math.log10(abs(lo_p - arm * lo_n) / abs(usb_p - arm * usb_n)))
    return levels


def test_balun_imbalance_is_half_a_db_and_five_degrees():
    assert figures.BALUN_GAIN_DB == 0.5
    assert figures.BALUN_PHASE_DEG == 5.0


def test_balun_passes_common_mode_by_its_imbalance():
    # LO of 0.1 V only in common mode, USB of 0.1 V only across the pins. Each pin carries the LO at 0.1 V
    # and the USB at +-0.05 V, so the balun gives 0.1 (1 - a) of LO and 0.05 (1 + a) of USB, a = g exp(j phi).
    # |1 - a| / |1 + a| is the same for g and 1/g and for +phi and -phi:
    # g = 10^(-0.5/20) = 0.944061, cos 5 deg = 0.996195, 1 + g^2 = 1.891251, 2 g cos phi = 1.880937,
    # sqrt(0.010314 / 3.772188) = 0.052290, so 20 log10(2 * 0.052290) = -19.611 dB.
    assert figures.balun_lo_dbc(0.1, 0.0, 0.0, 0.1) == pytest.approx(-19.611, abs=1e-3)
    assert figures.balun_lo_dbc(0.1j, 0.0, 0.0, -0.1) == pytest.approx(-19.611, abs=1e-3)
    # Twice the USB is 6 dB lower, and a perfect balun takes out the common mode entirely
    assert figures.balun_lo_dbc(0.1, 0.0, 0.0, 0.2) == pytest.approx(-19.611 - 6.0206, abs=1e-3)
    assert figures.balun_lo_dbc(0.1, 0.0, 0.0, 0.1, gain_db=0.0, phase_deg=0.0) == -math.inf


def test_perfect_balun_reads_the_differential_lo():
    # v_p - v_n is the differential phasor, so the common mode of either tone does not count
    assert figures.balun_lo_dbc(0.3, 0.01j, 0.05, 0.1, gain_db=0.0, phase_deg=0.0) == \
        pytest.approx(-20.0, abs=1e-9)


BALUN_CASE = (0.1 * np.exp(0.4j), 0.02 * np.exp(1.3j), 0.003 * np.exp(0.7j), 0.1 * np.exp(0.3j))


def swap_pins(lo_cm, lo_diff, usb_cm, usb_diff):
    return lo_cm, -lo_diff, usb_cm, -usb_diff


def conjugate(*phasors):
    return tuple(np.conj(phasor) for phasor in phasors)


@pytest.mark.parametrize("case", [
    BALUN_CASE,
    swap_pins(*BALUN_CASE),
    conjugate(*BALUN_CASE),
    swap_pins(*conjugate(*BALUN_CASE)),
], ids=["as_is", "pins_swapped", "conjugated", "both"])
def test_balun_prints_the_worst_of_the_four_signs(case):
    levels = balun_levels(*case)
    assert max(levels) - min(levels) > 2.0
    assert figures.balun_lo_dbc(*case) == pytest.approx(max(levels), abs=1e-9)


def test_balun_worst_sign_moves_with_the_inputs():
    # Swapping the pins turns (g, phi) into (1/g, -phi) and conjugating turns phi into -phi, so across the
    # cases above the worst sign is each of the four in turn: a choice of one fixed sign would fail there.
    cases = [BALUN_CASE, swap_pins(*BALUN_CASE), conjugate(*BALUN_CASE), swap_pins(*conjugate(*BALUN_CASE))]
    worst = [int(np.argmax(balun_levels(*case))) for case in cases]
    assert sorted(worst) == [0, 1, 2, 3]
    assert figures.balun_lo_dbc(*BALUN_CASE) == pytest.approx(figures.balun_lo_dbc(*swap_pins(*BALUN_CASE)), abs=1e-9)


def test_balun_without_usb_is_refused():
    with pytest.raises(figures.MeasurementError, match="no USB at rfp - rfn"):
        figures.balun_lo_dbc(0.1, 0.01, 0.003, 0.0)
    # A USB whose common mode and difference cancel through one of the four balun signs, (g, +phi) with
    # g = 10^(0.5/20): v_p = a v_n with a = g exp(j phi) when d = 2 cm (a - 1) / (a + 1)
    arm = 10 ** (0.5 / 20) * np.exp(1j * math.radians(5.0))
    with pytest.raises(figures.MeasurementError, match="no USB at the balun's output"):
        figures.balun_lo_dbc(0.1, 0.01, 0.1, 0.2 * (arm - 1) / (arm + 1))


def test_spur_frequencies():
    assert figures.spur_frequencies(STIMULUS) == pytest.approx(
        {"2lo_minus_bb": 11.45e9, "2lo_plus_bb": 11.75e9, "3lo_minus_bb": 17.25e9, "3lo_plus_bb": 17.55e9})


@pytest.mark.parametrize("lower", [True, False])
def test_spurs_are_read_on_their_own_frequencies(lower):
    # -27 dBc at one side of 2LO and -17 dBc at the other side of 3LO, nothing on the mirror frequencies
    spur_2, spur_3 = USB_AMPLITUDE * 10 ** (-27 / 20), USB_AMPLITUDE * 10 ** (-17 / 20)
    sign = -1 if lower else +1
    window = drive_window({"out": lambda time: 0.01
                           + USB_AMPLITUDE * np.cos(2 * np.pi * STIMULUS.usb_hz * time + 0.3)
                           + 0.03 * np.cos(2 * np.pi * LO * time)
                           + spur_2 * np.cos(2 * np.pi * (2 * LO + sign * 150e6) * time + 1.1)
                           + spur_3 * np.cos(2 * np.pi * (3 * LO - sign * 150e6) * time - 0.5)})
    levels = figures.spurs_dbc(window, STIMULUS)
    present = ("2lo_minus_bb", "3lo_plus_bb") if lower else ("2lo_plus_bb", "3lo_minus_bb")
    absent = [name for name in levels if name not in present]
    assert levels[present[0]] == pytest.approx(-27.0, abs=1e-6)
    assert levels[present[1]] == pytest.approx(-17.0, abs=1e-6)
    assert all(levels[name] < -150 for name in absent), levels


def test_spurs_against_a_window_without_usb_are_refused():
    window = drive_window({"out": lambda time: 0.01 * np.cos(2 * np.pi * (2 * LO - 150e6) * time)})
    window.record.columns["out"][:] = 0.0
    with pytest.raises(figures.MeasurementError, match="no USB"):
        figures.spurs_dbc(window, STIMULUS)


# COMPRESSION

def levels_from(gain, losses, inputs):
    return [(level, level + gain - loss) for level, loss in zip(inputs, losses)]


INPUTS = [-30.0, -25.0, -20.0, -15.0, -10.0]


def test_op1db_interpolates_in_input_power():
    # loss crosses 1 dB half way from -20 to -15 dBm, so -17.5 dBm in and -24.5 dBm out
    levels = levels_from(-6.0, [0.0, 0.2, 0.6, 1.4, 3.0], INPUTS)
    result = figures.op1db_dbm(levels)
    assert result.op1db_dbm == pytest.approx(-24.5, abs=1e-9)
    assert result.gain_ss_db == pytest.approx(-6.0, abs=1e-9)
    assert not result.bound


def test_op1db_takes_levels_in_any_order():
    levels = levels_from(-6.0, [0.0, 0.2, 0.6, 1.4, 3.0], INPUTS)
    shuffled = [levels[index] for index in (3, 0, 4, 2, 1)]
    assert figures.op1db_dbm(shuffled) == figures.op1db_dbm(levels)
    assert figures.op1db_dbm(shuffled[::-1]).op1db_dbm == pytest.approx(-24.5, abs=1e-9)


def test_op1db_after_expansion():
    # gain rises by 0.5 dB before it falls, and loss goes from -0.3 to 1.5 between -20 and -15 dBm
    levels = levels_from(-6.0, [0.0, -0.5, -0.3, 1.5, 3.0], INPUTS)
    input_dbm = -20.0 + 5.0 * 1.3 / 1.8
    result = figures.op1db_dbm(levels[::-1])
    assert result.op1db_dbm == pytest.approx(input_dbm - 6.0 - 1.0, abs=1e-9)
    assert result.gain_ss_db == pytest.approx(-6.0, abs=1e-9)


@pytest.mark.parametrize("losses, input_dbm", [
    ([0.0, 1.2, 0.8, 2.0, 3.0], -30.0 + 5.0 / 1.2),     # first crossing is the early one
    ([0.0, 0.2, 0.8, 2.0, 1.2], -20.0 + 5.0 * 0.2 / 1.2),
])
def test_op1db_takes_first_compressed_level(losses, input_dbm):
    result = figures.op1db_dbm(levels_from(-6.0, losses, INPUTS))
    assert result.op1db_dbm == pytest.approx(input_dbm - 7.0, abs=1e-9)


def test_op1db_at_exactly_one_db():
    result = figures.op1db_dbm(levels_from(-4.0, [0.0, 0.3, 1.0, 2.0, 3.0], INPUTS))
    assert result.op1db_dbm == pytest.approx(-20.0 - 5.0, abs=1e-9)
    top = figures.op1db_dbm(levels_from(-4.0, [0.0, 0.3, 1.0], INPUTS[:3]))
    assert not top.bound
    assert top.op1db_dbm == pytest.approx(-20.0 - 5.0, abs=1e-9)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 0, 1)])
def test_op1db_without_compression_is_a_flagged_bound(order):
    # the top level has lost 1.4 dB against the one 0.5 dB below, so the highest output is not the last
    levels = levels_from(-6.0, [0.0, 0.2, -0.5, 0.9], [-30.0, -25.0, -20.0, -19.5])
    result = figures.op1db_dbm([levels[index] for index in order])
    assert result.bound
    assert result.op1db_dbm == pytest.approx(-20.0 - 6.0 + 0.5, abs=1e-9)
    assert result.gain_ss_db == pytest.approx(-6.0, abs=1e-9)


@pytest.mark.parametrize("levels, message", [
    ([(-20.0, -26.0)], "two levels"),
    ([(-20.0, -26.0), (-20.0, -27.0)], "share one input"),
    ([(-20.0, -26.0), (-15.0, -math.inf)], "not finite"),
])
def test_op1db_bad_levels_are_refused(levels, message):
    with pytest.raises(figures.MeasurementError, match=message):
        figures.op1db_dbm(levels)


# WAKE-UP

def enable_ramp(time, vdd, at, rise=100e-12):
    return vdd * np.clip((time - at + rise / 2) / rise, 0.0, 1.0)


def burst_record(envelope, span=200e-9, vdd=1.2, enable_at=20.0003e-9, enable=None):
    time = STEP * np.arange(round(span / STEP) + 1)
    en = enable_ramp(time, vdd, enable_at) if enable is None else enable(time)
    out = USB_AMPLITUDE * envelope(time) * np.cos(2 * np.pi * STIMULUS.usb_hz * time + 0.3)
    return tones.Record({"time": time, "out": out, "en": en})


def test_rising_crossing_is_interpolated_at_half_supply():
    time = STEP * np.arange(40001)
    en = 1.2 * np.clip((time - 20e-9) / 10e-9, 0.0, 1.0)
    assert figures.rising_crossing(time, en, 0.6) == pytest.approx(25e-9, abs=1e-18)
    assert figures.rising_crossing(time, en, 0.5) == pytest.approx(20e-9 + 10e-9 * 0.5 / 1.2, abs=1e-18)


def test_rising_crossing_skips_a_falling_edge():
    time = STEP * np.arange(40001)
    en = 1.2 - enable_ramp(time, 1.2, 10e-9) + enable_ramp(time, 1.2, 25e-9)
    assert figures.rising_crossing(time, en, 0.6) == pytest.approx(25e-9, abs=1e-18)


@pytest.mark.parametrize("level", [0.0, 1.2, 0.5])
def test_enable_that_never_rises_is_refused(level):
    record = burst_record(lambda time: np.ones_like(time), span=80e-9,
                          enable=lambda time: np.full_like(time, level))
    with pytest.raises(figures.MeasurementError, match="never rises"):
        figures.t_wake_ns(record, STIMULUS, 1.2, REFERENCE_DB)


def test_fast_wake():
    # windows start at 20.0003 + k ns; the one from 79 ns is 8.4 % dead (-0.76 dB), the one before 13.4 %
    record = burst_record(lambda time: (time >= 80.68e-9).astype(float))
    assert figures.t_wake_ns(record, STIMULUS, 1.2, REFERENCE_DB) == pytest.approx(79.0, abs=1e-6)


def test_wake_waits_out_a_later_dip():
    # gain is settled from about 40 ns, but a 5 ns gap at 150 ns pulls windows before 152.8 ns out
    def envelope(time):
        return ((time >= 40e-9) & ~((time >= 150e-9) & (time < 155e-9))).astype(float)

    assert figures.t_wake_ns(burst_record(envelope), STIMULUS, 1.2, REFERENCE_DB) == pytest.approx(153.0, abs=1e-6)


def test_wake_waits_out_an_overshoot():
    # 3.5 dB high until 100.38 ns, so windows from before 95.5 ns read more than 1 dB high
    def envelope(time):
        return np.where(time < 40e-9, 0.0, np.where(time < 100.38e-9, 1.5, 1.0))

    assert figures.t_wake_ns(burst_record(envelope), STIMULUS, 1.2, REFERENCE_DB) == pytest.approx(96.0, abs=1e-6)


def test_wake_is_measured_from_half_supply_crossing():
    # a 10 ns ramp to 1.2 V crosses 0.5 V at 24.17 ns, so windows start at 24.17 + k ns
    record = burst_record(lambda time: (time >= 80.68e-9).astype(float),
                          enable=lambda time: 1.2 * np.clip((time - 20e-9) / 10e-9, 0.0, 1.0))
    assert figures.t_wake_ns(record, STIMULUS, 1.0, REFERENCE_DB) == pytest.approx(75.0, abs=1e-6)
    assert figures.t_wake_ns(record, STIMULUS, 1.2, REFERENCE_DB) == pytest.approx(74.0, abs=1e-6)


@pytest.mark.parametrize("offset_db", [0.08, -0.08])
def test_small_residual_at_the_end_passes(offset_db):
    scale = 10 ** (offset_db / 20)
    record = burst_record(lambda time: scale * (time >= 80.68e-9))
    assert figures.t_wake_ns(record, STIMULUS, 1.2, REFERENCE_DB) == pytest.approx(79.0, abs=1e-6)


@pytest.mark.parametrize("offset_db", [0.15, -0.15])
def test_end_away_from_reference_is_refused(offset_db):
    scale = 10 ** (offset_db / 20)
    record = burst_record(lambda time: scale * (time >= 80.68e-9))
    with pytest.raises(figures.MeasurementError, match="did not settle"):
        figures.t_wake_ns(record, STIMULUS, 1.2, REFERENCE_DB)


def test_slow_tail_is_refused():
    # within 1 dB from about 42 ns, but still 0.33 dB low in the last window
    def envelope(time):
        return np.where(time < 40e-9, 0.0, 1.0 - 0.1 * np.exp(-(time - 40e-9) / 150e-9))

    with pytest.raises(figures.MeasurementError, match="did not settle"):
        figures.t_wake_ns(burst_record(envelope), STIMULUS, 1.2, REFERENCE_DB)


def test_record_ending_before_one_window_is_refused():
    record = burst_record(lambda time: np.ones_like(time), span=35e-9)
    with pytest.raises(figures.MeasurementError, match="less than one window"):
        figures.t_wake_ns(record, STIMULUS, 1.2, REFERENCE_DB)


def test_wake_with_usb_on_the_lower_sideband_is_refused():
    time = STEP * np.arange(200001)
    out = USB_AMPLITUDE * np.cos(2 * np.pi * STIMULUS.lsb_hz * time)
    record = tones.Record({"time": time, "out": out, "en": enable_ramp(time, 1.2, 20e-9)})
    with pytest.raises(figures.MeasurementError, match="did not settle"):
        figures.t_wake_ns(record, STIMULUS, 1.2, REFERENCE_DB)


# OUTPUT

def test_report_prints_name_and_number(capsys):
    figures.report({"gain_db": -7.123456, "op1db_bound": 1, "lo_ft_dbc": -41.0})
    assert capsys.readouterr().out == "gain_db = -7.1235\nop1db_bound = 1\nlo_ft_dbc = -41.0000\n"


def test_report_refuses_non_finite_and_prints_nothing(capsys):
    with pytest.raises(figures.MeasurementError, match="gain_db"):
        figures.report({"lo_ft_dbc": -41.0, "gain_db": -math.inf})
    assert capsys.readouterr().out == ""


# SPICE NUMBERS AND SETTLING TIME

@pytest.mark.parametrize("text, value", [("100n", 100e-9), ("10N", 10e-9), ("2e-9", 2e-9), ("1.5meg", 1.5e6),
                                         ("3m", 3e-3), ("20ns", 20e-9), ("7", 7.0)])
def test_spice_number(text, value):
    assert figures.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "n100", "abc", "1..2n"])
def test_spice_number_refuses_garbage(text):
    with pytest.raises(figures.MeasurementError):
        figures.spice_number(text)


def test_settle_default_follows_signoff_parameter(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TSETTLE", raising=False)
    assert figures.settle_ns_default() == pytest.approx(10.0)
    monkeypatch.setenv("SIGNOFF_TSETTLE", "100n")
    assert figures.settle_ns_default() == pytest.approx(100.0)
