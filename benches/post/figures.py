import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import tones

SETTLE_S = 10e-9
WINDOW_S = 20e-9
SETTLED_DB = 0.05               # largest gain change between the two windows
COMPRESSION_DB = 1.0
WAKE_WINDOW_S = 20e-9
WAKE_STEP_S = 1e-9
WAKE_WITHIN_DB = 1.0
WAKE_LAST_DB = 0.1              # last burst window against the steady-state reference


class MeasurementError(Exception):
    pass


@dataclass(frozen=True)
class Stimulus:
    baseband_hz: float = 150e6
    lo_hz: float = 5.8e9
    available_dbm: float = -15.0   # from the 100 ohm differential source
    load_ohm: float = 100.0        # differential RF load

    @property
    def usb_hz(self):
        return self.lo_hz + self.baseband_hz

    @property
    def lsb_hz(self):
        return self.lo_hz - self.baseband_hz


# LEVELS AND GAIN

def output_dbm(amplitude, load_ohm=100.0):
    """Power of a peak amplitude in the load, -inf for no tone at all."""
    power = abs(amplitude) ** 2 / (2.0 * load_ohm)
    if power == 0:
        return -math.inf
    return 10.0 * math.log10(power / 1e-3)


def gain_db(usb_amplitude, available_dbm, load_ohm=100.0):
    return output_dbm(usb_amplitude, load_ohm) - available_dbm


def window_gain_db(window, stimulus, output="out"):
    return gain_db(window.tone(output, stimulus.usb_hz), stimulus.available_dbm, stimulus.load_ohm)


def _relative_db(tone, reference):
    if abs(reference) == 0:
        raise MeasurementError("no USB tone to refer to")
    if abs(tone) == 0:
        return -math.inf
    return 20.0 * math.log10(abs(tone) / abs(reference))


def lo_ft_dbc(lo_amplitude, usb_amplitude):
    return _relative_db(lo_amplitude, usb_amplitude)


def lsb_dbc(lsb_amplitude, usb_amplitude):
    return _relative_db(lsb_amplitude, usb_amplitude)


def baseband_ft_dbc(baseband_amplitude, usb_amplitude):
    return _relative_db(baseband_amplitude, usb_amplitude)


# LO AT THE PINS AND SPURS

# Imbalance of the off-chip balun that lo_balun_dbc assumes: amplitude in dB and phase in degrees, each
# taken with both signs.
BALUN_GAIN_DB = 0.5
BALUN_PHASE_DEG = 5.0

# A USB under 1 uV at the pins counts as none. The bench's is tens of mV, and where there is no tone the
# tone code reads the rounding of the printed samples, of the order of 1 nV or less.
PIN_USB_FLOOR_V = 1e-6

# Output spurs as (name, LO harmonic, sign of the baseband): 2LO - BB, 2LO + BB, 3LO - BB, 3LO + BB
SPURS = (("2lo_minus_bb", 2, -1), ("2lo_plus_bb", 2, +1), ("3lo_minus_bb", 3, -1), ("3lo_plus_bb", 3, +1))


def _pin_usb(usb, where="rfp - rfn"):
    if not abs(usb) >= PIN_USB_FLOOR_V:
        raise MeasurementError(f"no USB at {where} to refer to ({abs(usb):.3g} V, under {PIN_USB_FLOOR_V:g} V)")
    return abs(usb)


def lo_cm_dbc(lo_cm, usb_diff):
    """LO on (rfp + rfn) / 2 against the USB on rfp - rfn, both complex peak amplitudes, in dB."""
    reference = _pin_usb(usb_diff)
    if abs(lo_cm) == 0:
        return -math.inf
    return 20.0 * math.log10(abs(lo_cm) / reference)


def balun_lo_dbc(lo_cm, lo_diff, usb_cm, usb_diff, gain_db=BALUN_GAIN_DB, phase_deg=BALUN_PHASE_DEG):
    """LO against USB at the output of an imbalanced balun on rfp and rfn, worst of the four signs, in dB.

    Arguments are the complex LO and USB amplitudes of (rfp + rfn) / 2 and of rfp - rfn. Each pin is
    v_p = cm + d / 2 and v_n = cm - d / 2, and the balun's output is taken as v_p - g exp(j phi) v_n, with
    g = 10^(+-gain_db / 20) and phi = +-phase_deg. The LO and the USB go through the same balun.
    """
    _pin_usb(usb_diff)
    lo_p, lo_n = lo_cm + lo_diff / 2, lo_cm - lo_diff / 2
    usb_p, usb_n = usb_cm + usb_diff / 2, usb_cm - usb_diff / 2
    worst = -math.inf
    for gain_sign in (+1, -1):
        for phase_sign in (+1, -1):
            arm = 10.0 ** (gain_sign * gain_db / 20.0) * np.exp(1j * math.radians(phase_sign * phase_deg))
            lo = abs(lo_p - arm * lo_n)
            usb = _pin_usb(usb_p - arm * usb_n, "the balun's output")
            level = 20.0 * math.log10(lo / usb) if lo > 0 else -math.inf
            worst = max(worst, level)
    return worst


def spur_frequencies(stimulus):
    """{name: frequency} of the output spurs in SPURS."""
    return {name: harmonic * stimulus.lo_hz + sign * stimulus.baseband_hz for name, harmonic, sign in SPURS}


def spurs_dbc(window, stimulus, output="out"):
    """Each spur of SPURS on the output against the window's USB, as {name: dBc}."""
    frequencies = spur_frequencies(stimulus)
    levels = window.tones(output, [stimulus.usb_hz, *frequencies.values()])
    return {name: _relative_db(level, levels[0]) for name, level in zip(frequencies, levels[1:])}


def two_windows(record, settle=SETTLE_S):
    """Windows [settle, settle + 20 ns) and [settle + 20 ns, settle + 40 ns), and both together."""
    return (record.window(settle, WINDOW_S),
            record.window(settle + WINDOW_S, WINDOW_S),
            record.window(settle, 2 * WINDOW_S))


def settled(first_db, second_db, limit_db=SETTLED_DB, what="gain"):
    """Second window's value, once it is within limit_db of the first."""
    if not (math.isfinite(first_db) and math.isfinite(second_db)):
        raise MeasurementError(f"{what} is not finite ({first_db}, {second_db} dB)")
    change = second_db - first_db
    if abs(change) > limit_db:
        raise MeasurementError(
            f"{what} moved by {change:+.4f} dB from the first window to the second,"
            f" more than {limit_db} dB, so the circuit has not settled")
    return second_db


# SUPPLY AND PORT

def branch_power_mw(current, vdd):
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"supply of {vdd} V is not a positive voltage")
    return vdd * float(np.mean(current)) * 1e3


def input_resistance_ohm(voltage_tone, current_tone):
    if abs(current_tone) == 0:
        raise MeasurementError("no input current at the baseband tone")
    return (voltage_tone / current_tone).real


# SWITCH DRIVE

def period_extremes(window, name, frequency):
    """Trough and peak of a column in each period of frequency, for a window of whole periods."""
    return _period_extremes(window, window[name], frequency, name)


def _period_extremes(window, values, frequency, what):
    periods = frequency * window.length
    count = round(periods)
    if frequency <= 0 or count < 1 or abs(periods - count) > tones.WHOLE_PERIODS:
        raise MeasurementError(
            f"window of {window.length * 1e9:.6g} ns does not hold whole periods of {frequency / 1e9:.6g} GHz")
    values = np.asarray(values, dtype=float)
    index = np.minimum(np.floor((window.time - window.start) * frequency + 1e-6).astype(int), count - 1)
    troughs = np.full(count, np.inf)
    peaks = np.full(count, -np.inf)
    np.minimum.at(troughs, index, values)
    np.maximum.at(peaks, index, values)
    if not (np.all(np.isfinite(troughs)) and np.all(np.isfinite(peaks))):
        raise MeasurementError(f"a period of {frequency / 1e9:.6g} GHz holds no sample of {what}")
    return troughs, peaks


def swing(window, name, frequency):
    """Worst levels of a rail-to-rail signal: the highest trough and the lowest peak of any period."""
    troughs, peaks = period_extremes(window, name, frequency)
    return float(troughs.max()), float(peaks.min())


def _threshold(window, column, polarity):
    """A switch's constant threshold column, by its magnitude for a pMOS (polarity -1)."""
    levels = window[column]
    if np.ptp(levels) > 1e-6:
        raise MeasurementError(f"threshold column {column} is not constant")
    vth = float(levels[0]) if polarity > 0 else abs(float(levels[0]))
    if not 0 < vth < 1.5:
        raise MeasurementError(f"threshold {column} of {levels[0]:.4g} V is not a threshold voltage")
    return vth


def least_peak_overdrive(window, gate, devices, frequency, polarity):
    """Least over periods and devices of the peak of v(gate) - v(source), less the threshold.

    devices holds a (source column, threshold column) pair for each switch on the gate. polarity is +1
    for nMOS and -1 for pMOS, whose overdrive is v(source) - v(gate) less the magnitude of its threshold.
    """
    if polarity not in (1, -1):
        raise MeasurementError(f"polarity {polarity!r} is neither +1 (nMOS) nor -1 (pMOS)")
    if not devices:
        raise MeasurementError("no device to take an overdrive from")
    least = math.inf
    for source, threshold in devices:
        vth = _threshold(window, threshold, polarity)
        drive = polarity * (window[gate] - window[source])
        _, peaks = _period_extremes(window, drive, frequency, f"{gate} - {source}")
        least = min(least, float(peaks.min()) - vth)
    return least


def conduction_fractions(window, gate_n, gate_p, nmos, pmos):
    """Fractions of the window in which no switch conducts (dead zone) and in which both kinds do (overlap).

    nmos and pmos hold a (source column, threshold column) pair for each switch, as in least_peak_overdrive.
    A pair conducts while either of its switches has a positive overdrive against its own threshold.
    """
    if not nmos or not pmos:
        raise MeasurementError("no device to take the conduction from")

    def conducting(gate, devices, polarity):
        on = np.zeros(len(window.time), dtype=bool)
        for source, threshold in devices:
            vth = _threshold(window, threshold, polarity)
            on |= polarity * (window[gate] - window[source]) > vth
        return on

    n_on = conducting(gate_n, nmos, +1)
    p_on = conducting(gate_p, pmos, -1)
    return float(np.mean(~n_on & ~p_on)), float(np.mean(n_on & p_on))


# GAIN STEPS

def matched_baseband_v(stimulus):
    """Differential baseband amplitude that a matched 100 ohm port would take from the source."""
    return math.sqrt(2.0 * 100.0 * 1e-3 * 10.0 ** (stimulus.available_dbm / 10.0))


def gain_steps_db(window, stimulus, mixer="mxdiff", gates="gdiff", baseband="bbin", output="out"):
    """Port, switches, RF coupling and buffer in dB, whose sum is the USB gain of the window."""
    port = window.tone(baseband, stimulus.baseband_hz)
    nodes, pair, load = window.tones(mixer, [stimulus.usb_hz]), window.tone(gates, stimulus.usb_hz), \
        window.tone(output, stimulus.usb_hz)
    levels = {"baseband": port, "mixer node": nodes[0], "pair gate": pair, "output": load}
    floor = 1e-6 * matched_baseband_v(stimulus)  # 120 dB under the baseband, the tone code's noise
    silent = [name for name, value in levels.items() if abs(value) <= floor]
    if silent:
        raise MeasurementError(f"no tone at the {' or '.join(silent)}, so the gain has no steps")
    return {
        "port": 20.0 * math.log10(abs(port) / matched_baseband_v(stimulus)),
        "switches": 20.0 * math.log10(abs(nodes[0]) / abs(port)),
        "coupling": 20.0 * math.log10(abs(pair) / abs(nodes[0])),
        "buffer": 20.0 * math.log10(abs(load) / abs(pair)),
    }


# COMPRESSION

@dataclass(frozen=True)
class Compression:
    op1db_dbm: float
    gain_ss_db: float
    bound: bool       # no level compressed, so op1db_dbm is the highest output reached


def op1db_dbm(levels, compression_db=COMPRESSION_DB):
    """Output 1 dB compression point from (available input dBm, output dBm) pairs in any order."""
    levels = sorted((float(power_in), float(power_out)) for power_in, power_out in levels)
    if len(levels) < 2:
        raise MeasurementError("compression needs two levels or more")
    if not all(math.isfinite(power_in) and math.isfinite(power_out) for power_in, power_out in levels):
        raise MeasurementError("a compression level is not finite")
    inputs = [power_in for power_in, _ in levels]
    if len(set(inputs)) != len(inputs):
        raise MeasurementError("two compression levels share one input power")

    gain_ss = levels[0][1] - levels[0][0]
    loss = [gain_ss - (power_out - power_in) for power_in, power_out in levels]
    for index in range(1, len(levels)):
        if loss[index] >= compression_db:
            low, high = levels[index - 1][0], levels[index][0]
            fraction = (compression_db - loss[index - 1]) / (loss[index] - loss[index - 1])
            input_dbm = low + fraction * (high - low)
            return Compression(input_dbm + gain_ss - compression_db, gain_ss, False)

    return Compression(max(power_out for _, power_out in levels), gain_ss, True)


# WAKE-UP

def rising_crossing(time, values, level, what="enable"):
    values = np.asarray(values, dtype=float)
    above = values >= level
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if rises.size == 0:
        raise MeasurementError(f"{what} never rises through {level:.4g} V")
    index = int(rises[0])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def t_wake_ns(record, stimulus, vdd, reference_db, output="out", enable="en"):
    """Time from enable at VDD/2 to the end of the first window that starts the run of settled windows."""
    crossing = rising_crossing(record.time, record[enable], vdd / 2)
    count = math.floor((record.end - crossing - WAKE_WINDOW_S) / WAKE_STEP_S + 1e-6) + 1
    if count < 1:
        raise MeasurementError("the record ends less than one window after enable")

    starts = crossing + WAKE_STEP_S * np.arange(count)
    gains = np.array([window_gain_db(record.window(start, WAKE_WINDOW_S), stimulus, output) for start in starts])

    last_error = gains[-1] - reference_db
    if not abs(last_error) <= WAKE_LAST_DB:
        raise MeasurementError(
            f"last window's gain is {last_error:+.3f} dB from the settled reference,"
            f" more than {WAKE_LAST_DB} dB, so the run did not settle")

    outside = np.flatnonzero(~(np.abs(gains - reference_db) <= WAKE_WITHIN_DB))
    first = int(outside[-1]) + 1 if outside.size else 0
    return (starts[first] + WAKE_WINDOW_S - crossing) * 1e9


# COMMAND LINE

def argument_parser(description, available=True):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", help="run folder holding the waveforms (default: $SIGNOFF_DIR)")
    parser.add_argument("--bb-hz", type=float, default=150e6, help="baseband tone (default 150e6)")
    parser.add_argument("--lo-hz", type=float, default=5.8e9, help="LO frequency (default 5.8e9)")
    if available:
        parser.add_argument("--bb-dbm", type=float, default=-15.0,
                            help="baseband power available from the 100 ohm source (default -15)")
    parser.add_argument("--load-ohm", type=float, default=100.0, help="differential RF load (default 100)")
    parser.add_argument("--settle-ns", type=float, default=settle_ns_default(),
                        help="start of the first of the two 20 ns windows (default $SIGNOFF_TSETTLE, else 10)")
    return parser


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A number as SPICE writes it: 100n, 1.5meg, 2e-9 (units after the scale are ignored, as in SPICE)."""
    lowered = text.strip().lower()
    head = lowered.rstrip("abcdefghijklmnopqrstuvwxyz")
    try:
        value = float(head)
    except ValueError:
        raise MeasurementError(f"{text!r} is not a SPICE number") from None
    tail = lowered[len(head):]
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if tail.startswith(suffix):
            return value * SPICE_SCALE[suffix]
    return value


def settle_ns_default():
    """The deck's tsettle when signoff sets it (signoff sim --at tsettle=100n), else 10 ns."""
    text = os.environ.get("SIGNOFF_TSETTLE")
    if text is None:
        return SETTLE_S * 1e9
    return spice_number(text) * 1e9


def add_vdd(parser):
    parser.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD)")


def stimulus(args):
    return Stimulus(args.bb_hz, args.lo_hz, getattr(args, "bb_dbm", Stimulus.available_dbm), args.load_ohm)


def run_folder(args):
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder: set SIGNOFF_DIR or give --dir")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"run folder {folder} does not exist")
    return folder


def supply(args):
    if args.vdd is not None:
        return args.vdd
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasurementError("no supply: set SIGNOFF_VDD or give --vdd")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD={text!r} is not a number") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"SIGNOFF_VDD={text!r} is not a positive voltage")
    return vdd


def report(figures):
    """Print every figure, or none when any of them is not a number."""
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise MeasurementError(f"no finite value for {' '.join(bad)}")
    for name, value in figures.items():
        if isinstance(value, (bool, int)):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {value:.4f}")


def run(measure):
    try:
        measure()
    except (tones.WaveformError, MeasurementError) as error:
        print(f"{Path(sys.argv[0]).name}: error: {error}", file=sys.stderr)
        sys.exit(1)
