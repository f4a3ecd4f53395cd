import math
import warnings
from pathlib import Path

import numpy as np

STEP_S = 1e-12         # every bench writes at 1 ps after linearize
GRID_TOLERANCE = 0.01  # of a step (wrdata prints 9 digits, about 1e-15 s at 340 ns)
WHOLE_PERIODS = 1e-6   # allowed departure of f * T from an integer


class WaveformError(Exception):
    pass


# RECORD

class Record:
    def __init__(self, columns, source="record", step=STEP_S):
        self.source = str(source)
        if "time" not in columns:
            raise WaveformError(f"{self.source}: no time column")
        self.columns = {}
        for name, values in columns.items():
            array = np.asarray(values, dtype=float)
            if array.ndim != 1:
                raise WaveformError(f"{self.source}: column {name} is not a vector")
            if not np.all(np.isfinite(array)):
                row = int(np.flatnonzero(~np.isfinite(array))[0])
                raise WaveformError(f"{self.source}: column {name} is not finite at sample {row}")
            self.columns[name] = array

        lengths = {len(array) for array in self.columns.values()}
        if len(lengths) != 1:
            raise WaveformError(f"{self.source}: columns differ in length")
        if lengths.pop() < 2:
            raise WaveformError(f"{self.source}: fewer than two samples")

        self.step = float(step)
        self._check_grid()

    def _check_grid(self):
        time = self.columns["time"]
        spacing = np.diff(time)
        typical = float(np.median(spacing))
        if abs(typical - self.step) > GRID_TOLERANCE * self.step:
            raise WaveformError(
                f"{self.source}: time step is {typical * 1e12:.6g} ps, expected {self.step * 1e12:.6g} ps")

        # Each sample is held to the ideal grid, so one dropped, doubled or shifted row fails as well.
        grid = time[0] + self.step * np.arange(len(time))
        error = np.abs(time - grid)
        if error.max() > GRID_TOLERANCE * self.step:
            row = int(np.argmax(error > GRID_TOLERANCE * self.step))
            raise WaveformError(f"{self.source}: time step is not uniform near t = {time[row] * 1e9:.6f} ns")

    @property
    def names(self):
        return list(self.columns)

    @property
    def time(self):
        return self.columns["time"]

    @property
    def start(self):
        return float(self.time[0])

    @property
    def end(self):
        """Exclusive end: one step past the last sample."""
        return float(self.time[-1]) + self.step

    def __len__(self):
        return len(self.time)

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise WaveformError(f"{self.source}: no column {name} (columns: {' '.join(self.names)})") from None

    def require(self, *names):
        for name in names:
            self[name]
        return self

    def window(self, start, length):
        """Samples with start <= t < start + length."""
        count = _sample_count(length, self.step)
        first = math.ceil((start - self.start) / self.step - 1e-6)
        if first < 0:
            raise WaveformError(
                f"{self.source}: window from {start * 1e9:.4f} ns starts before the record ({self.start * 1e9:.4f} ns)")
        if first + count > len(self):
            raise WaveformError(
                f"{self.source}: window [{start * 1e9:.4f}, {(start + length) * 1e9:.4f}) ns runs past the record,"
                f" which ends at {self.time[-1] * 1e9:.4f} ns")
        return Window(self, first, count)

    def last_window(self, length):
        count = _sample_count(length, self.step)
        if count > len(self):
            raise WaveformError(f"{self.source}: record is shorter than {length * 1e9:.4f} ns")
        return Window(self, len(self) - count, count)


class Window:
    def __init__(self, record, first, count):
        self.record = record
        self.first = first
        self.count = count

    @property
    def start(self):
        return self.record.start + self.first * self.record.step

    @property
    def length(self):
        return self.count * self.record.step

    @property
    def time(self):
        return self.start + self.record.step * np.arange(self.count)

    def __getitem__(self, name):
        return self.record[name][self.first:self.first + self.count]

    def mean(self, name):
        return float(np.mean(self[name]))

    def minimum(self, name):
        return float(np.min(self[name]))

    def tones(self, name, frequencies):
        try:
            return amplitudes(self.time, self[name], frequencies, self.record.step)
        except WaveformError as error:
            raise WaveformError(f"{self.record.source}: {error}") from None

    def tone(self, name, frequency):
        return complex(self.tones(name, [frequency])[0])


# FILES

def read_wrdata(path, step=STEP_S):
    path = Path(path)
    try:
        with path.open(encoding="ascii") as stream:
            header = stream.readline().split()
            if not header:
                raise WaveformError(f"{path}: empty file or empty header line")
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", UserWarning)
                try:
                    data = np.loadtxt(stream, dtype=float, comments=None, ndmin=2)
                except ValueError:
                    data = None
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text file") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None

    _check_header(path, header)
    if data is None:
        raise WaveformError(f"{path}: {_find_bad_line(path, len(header))}")
    if data.size == 0:
        raise WaveformError(f"{path}: no data rows")
    if data.shape[1] != len(header):
        raise WaveformError(f"{path}: rows have {data.shape[1]} fields but the header names {len(header)}")

    return Record({name: data[:, index] for index, name in enumerate(header)}, source=path, step=step)


def _check_header(path, header):
    for name in header:
        try:
            float(name)
        except ValueError:
            continue
        raise WaveformError(f"{path}: first line is not a header of vector names")
    if header[0] != "time":
        raise WaveformError(f"{path}: first column is {header[0]}, not time")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        # Without wr_singlescale ngspice writes a time column before every vector.
        raise WaveformError(f"{path}: repeated column names {' '.join(repeated)} (wr_singlescale not set?)")


def _find_bad_line(path, width):
    with path.open(encoding="ascii") as stream:
        for number, line in enumerate(stream, start=1):
            if number == 1:
                continue
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                return f"line {number} has {len(fields)} fields, expected {width}"
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    return f"line {number}: {field!r} is not a number"
    return "unreadable data"


# TONES

def _sample_count(length, step):
    samples = length / step
    count = round(samples)
    if count < 1 or abs(samples - count) > 1e-6:
        raise WaveformError(f"window of {length * 1e9:.6g} ns is not a whole number of {step * 1e12:.6g} ps steps")
    return count


def amplitudes(time, values, frequencies, step=STEP_S):
    """Complex peak amplitudes by a single-bin DFT.

    A cos(2 pi f t + phi) returns A exp(j phi), with the phase referred to t = 0 of the simulation.
    The window must hold a whole number of periods of every frequency, so that other coherent
    tones and the DC level fall in the DFT's nulls.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise WaveformError("time and values must be vectors of one length")

    length = len(time) * step
    result = np.empty(len(frequencies), dtype=complex)
    for index, frequency in enumerate(frequencies):
        periods = frequency * length
        if frequency <= 0 or frequency * 2 * step >= 1:
            raise WaveformError(f"{frequency / 1e9:.6g} GHz is outside (0, Nyquist) at a {step * 1e12:.6g} ps step")
        if abs(periods - round(periods)) > WHOLE_PERIODS:
            raise WaveformError(
                f"{frequency / 1e9:.6g} GHz holds {periods:.6f} periods in {length * 1e9:.6g} ns, not a whole number")
        # Sums rather than np.dot, which hands long vectors to a threaded BLAS.
        phase = 2.0 * np.pi * frequency * time
        real = np.sum(values * np.cos(phase))
        imaginary = -np.sum(values * np.sin(phase))
        result[index] = 2.0 * complex(real, imaginary) / len(values)
    return result
