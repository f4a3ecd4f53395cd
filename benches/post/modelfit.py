import math
from dataclasses import dataclass

import numpy as np

import figures
import tones

RAPP_P = 2.0
SQUARE_USB = 2.0 / math.pi        # USB per baseband volt of a +-1 square commutation
SQUARE_FUNDAMENTAL = 4.0 / math.pi
VSAT_RANGE_V = (1e-3, 1e3)
RAPP_P_RANGE = (0.2, 20.0)
DRIVE_RANGE = (1e-2, 1e2)        # tanh argument at the high LO's peak
EDGE_SHARE = 0.2                 # edges timed from 20 to 80 % of the swing
LEVEL_PERCENTILE = 1.0           # drive levels, clear of single-sample overshoot
UNCOMPRESSED = 0.9999             # a ratio above this has no compression to fit
TAU_RANGE_S = (1e-12, 200e-9)
ENVELOPE_MASK = 0.5               # share of the largest settled response where the envelope is read
FALL_SPAN_S = 5e-9
PERIOD_POINTS = 16
WAKE_THRESHOLD = 0.5              # held, since a delay and a rise time fix only two of tau, threshold and width
RISE_LEAD_S = 1e-9


class FitError(figures.MeasurementError):
    pass


@dataclass(frozen=True)
class Parameters:
    rin: float       # ohm
    cin: float       # F
    k_lo: float      # 1/V
    gain: float      # V/V open circuit
    v_sat: float     # V
    p_rapp: float
    a_ft: float      # V
    rout: float      # ohm
    tau_on: float    # s
    tau_off: float   # s
    wake_threshold: float
    wake_width: float

    def spice(self, model="cutring_fitted"):
        values = " ".join(f"{name}={getattr(self, name):.6g}" for name in self.__dataclass_fields__)
        return f".model {model} cutring_model {values}\n"


# PORTS

def load_impedance(frequency, load_ohm=100.0, coupling_f=10e-12):
    """The bench's differential load: two coupling capacitors in series with the resistor."""
    return load_ohm + 2.0 / (1j * 2.0 * math.pi * frequency * coupling_f)


def input_port(voltage, current, frequency):
    """Differential input resistance and capacitance from the port's complex voltage and current."""
    if voltage == 0:
        raise FitError("no baseband tone at the input port")
    admittance = current / voltage
    if not admittance.real > 0:
        raise FitError(f"input conductance is {admittance.real:.4g} S, not positive")
    return 1.0 / admittance.real, admittance.imag / (2.0 * math.pi * frequency)


def conversion_gain(usb, baseband, rout, frequency, **load):
    """Open-circuit output per baseband volt, for a square commutation, from the tone at the load."""
    if baseband == 0:
        raise FitError("no baseband tone at the input port")
    load_z = load_impedance(frequency, **load)
    return abs(usb) / abs(baseband) / SQUARE_USB * abs(load_z + rout) / abs(load_z)


def feedthrough(lo_tone, rout, frequency, **load):
    load_z = load_impedance(frequency, **load)
    return abs(lo_tone) / SQUARE_FUNDAMENTAL * abs(load_z + rout) / abs(load_z)


def tanh_fundamental(drive, points=512):
    """Fundamental of tanh(drive sin) over that of a +-1 square."""
    phase = 2.0 * math.pi * (np.arange(points) + 0.5) / points
    return 2.0 * np.mean(np.tanh(drive * np.sin(phase)) * np.sin(phase)) / SQUARE_FUNDAMENTAL


def commutation_slope_from_loss(ratio, low_pin, high_pin):
    """tanh slope (1/V) whose conversion at the low LO pin amplitude, over that at the high one, is ratio.

    A ratio of one or more, no loss at the low LO, takes the end of the range, a commutation as sharp as a square.
    """
    if not 0 < low_pin < high_pin:
        raise FitError("the low LO must be below the high one, both positive")
    if not (ratio > 0 and math.isfinite(ratio)):
        raise FitError(f"gain ratio {ratio:.4g} between the LO levels is not positive")

    def conversion(slope):
        return tanh_fundamental(slope * low_pin) / tanh_fundamental(slope * high_pin)

    low, high = (math.log(value / high_pin) for value in DRIVE_RANGE)
    if conversion(math.exp(high)) <= ratio:
        return math.exp(high)
    if conversion(math.exp(low)) >= ratio:
        raise FitError(f"a gain ratio of {ratio:.4g} is beyond a tanh commutation")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if conversion(math.exp(middle)) < ratio:
            low = middle
        else:
            high = middle
    return math.exp(0.5 * (low + high))


@dataclass(frozen=True)
class Drive:
    low: float       # V
    high: float      # V
    edge: float      # s, 0 to 100 % of a linear ramp


def trapezoid(time, values, share=EDGE_SHARE):
    """Levels and linear-ramp edge time of a periodic drive, from its extremes and its 20 to 80 % crossings."""
    values = np.asarray(values, dtype=float)
    if values.size < 16 or not np.all(np.isfinite(values)):
        raise FitError("the drive needs a finite record of 16 samples or more")
    low, high = (float(value) for value in np.percentile(values, [LEVEL_PERCENTILE, 100 - LEVEL_PERCENTILE]))
    swing = high - low
    if not swing > 0:
        raise FitError("the drive does not move")
    lower, upper = low + share * swing, high - share * swing
    rise_low, fall_low = crossings(time, values, lower)
    rise_high, fall_high = crossings(time, values, upper)
    rises = [min((later - earlier for later in rise_high if later > earlier), default=None) for earlier in rise_low]
    falls = [min((later - earlier for later in fall_low if later > earlier), default=None) for earlier in fall_high]
    edges = [value for value in rises + falls if value is not None]
    if len(edges) < 4:
        raise FitError("the drive has fewer than two rising and two falling edges")
    return Drive(low, high, float(np.median(edges)) / (1.0 - 2.0 * share))


def commutation_slope(lo_gain, vdd):
    """tanh slope that matches the LO path's small-signal gain into a swing of vdd/2 either side."""
    if not (lo_gain > 0 and vdd > 0):
        raise FitError(f"LO gain {lo_gain:.4g} and supply {vdd:.4g} V must be positive")
    return 2.0 * lo_gain / vdd


# COMPRESSION

def rapp(x, v_sat, p=RAPP_P):
    return x / (1.0 + np.abs(x / v_sat) ** (2.0 * p)) ** (0.5 / p)


def rapp_ratio(peak, v_sat, p=RAPP_P, points=512):
    """Fundamental of a cosine of this peak through the Rapp curve, over its linear value."""
    phase = 2.0 * math.pi * np.arange(points) / points
    wave = peak * np.cos(phase)
    fundamental = 2.0 * np.mean(rapp(wave, v_sat, p) * np.cos(phase))
    return fundamental / peak


def saturation(peak, ratio, p=RAPP_P):
    """Rapp saturation that compresses a cosine of this open-circuit peak by ratio; inf if uncompressed."""
    if not (peak > 0 and math.isfinite(peak)):
        raise FitError(f"open-circuit peak {peak:.4g} V is not positive")
    if not (ratio > 0 and math.isfinite(ratio)):
        raise FitError(f"compression ratio {ratio:.4g} is not positive")
    if ratio >= UNCOMPRESSED:
        return math.inf
    low, high = (math.log(value) for value in VSAT_RANGE_V)
    if rapp_ratio(peak, math.exp(low), p) > ratio:
        raise FitError(f"compression ratio {ratio:.4g} is beyond the Rapp curve's reach")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if rapp_ratio(peak, math.exp(middle), p) < ratio:
            low = middle
        else:
            high = middle
    return math.exp(0.5 * (low + high))


def rapp_fit(levels):
    """Saturation and smoothness that reproduce two compression ratios, from (open-circuit peak, ratio) pairs.

    For each smoothness the first pair fixes the saturation, and the smoothness is then bisected until the
    second pair's ratio is met. A larger smoothness gives a sharper knee, so less compression short of it.
    """
    (first_peak, first_ratio), (second_peak, second_ratio) = sorted(levels)
    if not first_peak < second_peak or not second_ratio < first_ratio:
        raise FitError("the higher level must be compressed more than the lower one")

    def miss(log_p):
        p = math.exp(log_p)
        return rapp_ratio(second_peak, saturation(first_peak, first_ratio, p), p) - second_ratio

    low, high = (math.log(value) for value in RAPP_P_RANGE)
    if miss(low) * miss(high) > 0:
        raise FitError("no Rapp smoothness within the range reproduces both compression levels")
    for _ in range(50):
        middle = 0.5 * (low + high)
        if miss(middle) * miss(low) > 0:
            low = middle
        else:
            high = middle
    p = math.exp(0.5 * (low + high))
    return saturation(first_peak, first_ratio, p), p


# ENVELOPES

def lo_periods(record, name, lo_hz):
    """Centre time and complex LO tone of each whole LO period in the record."""
    samples = 1.0 / (lo_hz * record.step)
    count = round(samples)
    if abs(samples - count) > 1e-6:
        raise FitError(f"{record.source}: a {lo_hz / 1e9:.6g} GHz period is not a whole number of steps")
    periods = len(record) // count
    if periods < 1:
        raise FitError(f"{record.source}: shorter than one LO period")
    values = record[name][:periods * count].reshape(periods, count)
    time = record.time[:periods * count].reshape(periods, count)
    tone = 2.0 / count * np.sum(values * np.exp(-2j * math.pi * lo_hz * time), axis=1)
    return time[:, 0] + 0.5 / lo_hz - 0.5 * record.step, tone


def settled_response(time, tone, baseband_hz, start, stop):
    """Least-squares fit of P sin + Q cos of the baseband plus a constant to the settled LO tones."""
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 6:
        raise FitError(f"fewer than six LO periods between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    basis = _basis(time[inside], baseband_hz)
    coefficients, *_ = np.linalg.lstsq(basis, tone[inside], rcond=None)
    return coefficients


def response(time, coefficients, baseband_hz):
    return _basis(time, baseband_hz) @ coefficients


def _basis(time, baseband_hz):
    phase = 2.0 * math.pi * baseband_hz * np.asarray(time)
    return np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])


def relative_envelope(tone, settled):
    """Envelope as a share of the settled response, and where that response is large enough to read it."""
    magnitude = np.abs(settled)
    readable = magnitude >= ENVELOPE_MASK * np.max(magnitude)
    level = np.real(tone * np.conj(settled)) / np.maximum(magnitude, np.finfo(float).tiny) ** 2
    return level, readable


@dataclass(frozen=True)
class Envelope:
    time: np.ndarray      # LO period centres
    elapsed: np.ndarray   # from the enable edge
    level: np.ndarray     # share of the settled response
    readable: np.ndarray  # where the settled response is large enough

    def points(self):
        return self.elapsed[self.readable], self.level[self.readable]


@dataclass(frozen=True)
class TurnOn:
    threshold: float   # wake node level at the middle of the turn-on
    width: float

    def level(self, node):
        """Gain share at a wake node level, 0 at 0 and 1 at 1."""
        offset = math.tanh(self.threshold / self.width)
        scale = math.tanh((1.0 - self.threshold) / self.width) + offset
        return (np.tanh((np.asarray(node, dtype=float) - self.threshold) / self.width) + offset) / scale


def wake_rise(elapsed, tau, turn_on):
    node = 1.0 - np.exp(-np.maximum(np.asarray(elapsed, dtype=float), 0.0) / tau)
    return turn_on.level(node)


def wake_fall(elapsed, tau, turn_on):
    node = np.exp(-np.maximum(np.asarray(elapsed, dtype=float), 0.0) / tau)
    return turn_on.level(node)


def _spread(elapsed, period):
    """Times across each LO period about its centre, since a period's tone is the envelope's mean over it."""
    if period is None:
        return np.asarray(elapsed, dtype=float)[:, None]
    offsets = (np.arange(PERIOD_POINTS) + 0.5) / PERIOD_POINTS - 0.5
    return np.asarray(elapsed, dtype=float)[:, None] + period * offsets[None, :]


def _checked(elapsed, level):
    elapsed = np.asarray(elapsed, dtype=float)
    level = np.asarray(level, dtype=float)
    if elapsed.shape != level.shape or elapsed.ndim != 1 or elapsed.size < 3:
        raise FitError("the envelope has fewer than three points")
    if not (np.all(np.isfinite(elapsed)) and np.all(np.isfinite(level))):
        raise FitError("the envelope is not finite")
    return elapsed, level


def _rms(model, level):
    return math.sqrt(float(np.mean((model - level) ** 2)))


def fit_rise(elapsed, level, period=None, threshold=WAKE_THRESHOLD):
    """Rising time constant and turn-on width that fit the rising envelope best, by a coarse and two fine grids."""
    elapsed, level = _checked(elapsed, level)
    taus = np.exp(np.linspace(*(math.log(value) for value in TAU_RANGE_S), 193))
    widths = np.exp(np.linspace(math.log(0.003), math.log(1.0), 59))
    times = _spread(elapsed, period)
    tau, width = _grid(times, level, taus, widths, threshold)
    for span in (0.05, 0.01):
        tau, width = _grid(times, level, tau * np.exp(np.linspace(-span, span, 41)),
                           width * np.exp(np.linspace(-4 * span, 4 * span, 41)), threshold)
    if not TAU_RANGE_S[0] * 1.2 < tau < TAU_RANGE_S[1] / 1.2:
        raise FitError(f"the rising time constant lies at the end of the range ({tau:.3g} s)")
    turn_on = TurnOn(threshold, width)
    return tau, turn_on, _rms(wake_rise(times, tau, turn_on).mean(axis=1), level)


def _grid(times, level, taus, widths, threshold):
    nodes = 1.0 - np.exp(-np.maximum(times, 0.0)[None, :, :] / taus[:, None, None])
    best, cost = None, math.inf
    for width in widths:
        offset = math.tanh(threshold / width)
        scale = math.tanh((1.0 - threshold) / width) + offset
        model = ((np.tanh((nodes - threshold) / width) + offset) / scale).mean(axis=2)
        costs = np.sum((model - level[None, :]) ** 2, axis=1)
        index = int(np.argmin(costs))
        if costs[index] < cost:
            best, cost = (float(taus[index]), float(width)), float(costs[index])
    return best


def fit_fall(elapsed, level, turn_on, period=None):
    """Falling time constant that fits the falling envelope best with the rising fit's turn-on."""
    elapsed, level = _checked(elapsed, level)
    times = _spread(elapsed, period)

    def error(log_tau):
        return float(np.sum((wake_fall(times, math.exp(log_tau), turn_on).mean(axis=1) - level) ** 2))

    grid = np.linspace(*(math.log(value) for value in TAU_RANGE_S), 241)
    costs = [error(value) for value in grid]
    best = int(np.argmin(costs))
    if best in (0, len(grid) - 1):
        raise FitError(f"the falling time constant lies at the end of the range ({math.exp(grid[best]):.3g} s)")
    low, high = grid[best - 1], grid[best + 1]
    golden = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(80):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if error(left) < error(right):
            high = right
        else:
            low = left
    tau = math.exp(0.5 * (low + high))
    return tau, _rms(wake_fall(times, tau, turn_on).mean(axis=1), level)


def crossings(time, values, level):
    """Rising and falling times at which values pass level, linearly interpolated."""
    above = np.asarray(values) >= level
    rising, falling = [], []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        (rising if above[index + 1] else falling).append(float(moment))
    return rising, falling


def enable_edges(record, vdd, name="en"):
    """The one rising and the one falling crossing of vdd/2 by the enable."""
    rising, falling = crossings(record.time, record[name], vdd / 2.0)
    if len(rising) != 1 or len(falling) != 1 or not rising[0] < falling[0]:
        raise FitError(f"{record.source}: en must rise once and then fall once"
                       f" (rises {len(rising)}, falls {len(falling)})")
    return rising[0], falling[0]


@dataclass(frozen=True)
class Wake:
    rise: float
    fall: float
    gain_db: float
    settled: np.ndarray
    time: np.ndarray
    tone: np.ndarray


def wake_record(record, stimulus, vdd, window_s=figures.WINDOW_S, output="out"):
    """Edges, gain in the window that ends half a nanosecond before en falls, and LO tones by period."""
    rise, fall = enable_edges(record, vdd)
    window_start = fall - 0.5e-9 - window_s
    if window_start < rise:
        raise FitError(f"{record.source}: en is high for less than one {window_s * 1e9:g} ns window")
    window = record.window(window_start, window_s)
    gain = figures.window_gain_db(window, stimulus, output)
    time, tone = lo_periods(record, output, stimulus.lo_hz)
    settled = settled_response(time, tone, stimulus.baseband_hz, window.start, window.start + window.length)
    return Wake(rise, fall, gain, settled, time, tone)


def _envelope(wake, stimulus, start, stop, edge):
    inside = (wake.time >= start) & (wake.time < stop)
    level, readable = relative_envelope(wake.tone[inside],
                                        response(wake.time[inside], wake.settled, stimulus.baseband_hz))
    return Envelope(wake.time[inside], wake.time[inside] - edge, level, readable)


def rise_envelope(wake, stimulus):
    return _envelope(wake, stimulus, wake.rise - RISE_LEAD_S, wake.fall - 0.5e-9, wake.rise)


def fall_envelope(wake, stimulus):
    return _envelope(wake, stimulus, wake.fall - RISE_LEAD_S, wake.fall + FALL_SPAN_S, wake.fall)


def envelope_error(reference, other):
    """Largest difference of two envelopes on the LO periods where the reference can be read, as a share of settled."""
    if not np.any(reference.readable):
        raise FitError("the reference envelope has no readable point")
    if reference.time.shape != other.time.shape or np.max(np.abs(reference.time - other.time)) > 1e-12:
        raise FitError("the envelopes are not read on the same LO periods")
    return float(np.max(np.abs(reference.level - other.level)[reference.readable]))


# COMPARISON

def gain_error_db(model_db, transistor_db):
    """Absolute difference of the model's and the transistors' gain."""
    if not (math.isfinite(model_db) and math.isfinite(transistor_db)):
        raise FitError("a gain is not finite")
    return abs(model_db - transistor_db)
