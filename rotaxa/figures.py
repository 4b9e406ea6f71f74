"""Filter figures from a frequency response"""
import math

import numpy as np

HALF_POWER_DB = 10 * math.log10(2)


class MeasurementError(ValueError):
    pass


def _clean(frequencies, gain_db):
    frequencies = np.asarray(frequencies, float)
    gain_db = np.asarray(gain_db, float)
    if frequencies.ndim != 1 or frequencies.shape != gain_db.shape or len(frequencies) < 2:
        raise MeasurementError("a response needs two or more points with one gain each")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gain_db))):
        raise MeasurementError("the response holds a value that is not a finite number")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("the response frequencies do not rise strictly")
    return frequencies, gain_db


def _index_of(frequencies, target, name):
    index = int(np.argmin(np.abs(frequencies - target)))
    if abs(frequencies[index] - target) > 1e-9 * target:
        raise MeasurementError(f"the sweep does not hold {name} = {target:g} Hz itself")
    return index


def gain_db(response):
    magnitude = np.abs(np.asarray(response))
    if np.any(magnitude <= 0):
        raise MeasurementError("the response has a zero magnitude")
    return 20 * np.log10(magnitude)


def ripple_db(frequencies, gain, f_pass):
    """Peak-to-peak gain from the lowest point up to f_pass, f_pass included"""
    frequencies, gain = _clean(frequencies, gain)
    last = _index_of(frequencies, f_pass, "f_pass")
    if frequencies[0] > f_pass / 100:
        raise MeasurementError("the passband sweep does not start near DC")
    band = gain[: last + 1]
    return float(band.max() - band.min())


def attenuation_db(frequencies, gain, f_pass, f_stop, f_end):
    """Passband maximum less the largest gain from f_stop to f_end, both included"""
    frequencies, gain = _clean(frequencies, gain)
    last_pass = _index_of(frequencies, f_pass, "f_pass")
    first_stop = _index_of(frequencies, f_stop, "f_stop")
    last_stop = _index_of(frequencies, f_end, "the sweep end")
    passband_max = gain[: last_pass + 1].max()
    return float(passband_max - gain[first_stop: last_stop + 1].max())


def passband_gain_db(frequencies, gain):
    frequencies, gain = _clean(frequencies, gain)
    return float(gain[0])


def cutoff_hz(frequencies, gain, drop_db=HALF_POWER_DB):
    """First frequency where the gain falls drop_db below the lowest point"""
    frequencies, gain = _clean(frequencies, gain)
    level = gain[0] - drop_db
    below = np.nonzero(gain < level)[0]
    if len(below) == 0:
        raise MeasurementError("the response never falls to its -3 dB level")
    i = below[0]
    if i == 0:
        raise MeasurementError("the response starts below its -3 dB level")
    fraction = (gain[i - 1] - level) / (gain[i - 1] - gain[i])
    return float(frequencies[i - 1] + fraction * (frequencies[i] - frequencies[i - 1]))


def read_wrdata(path):
    """Frequency and complex value from an ngspice wrdata file with one complex vector"""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error.strerror})") from None
    if not lines or not lines[0].split() or lines[0].split()[0] != "frequency":
        raise MeasurementError(f"{path}: no wrdata header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise MeasurementError(f"{path}:{number}: expected 3 columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not a finite number")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def join_sweeps(sweeps):
    """One response from several sweeps, with points they share kept once"""
    frequencies = np.concatenate([f for f, _ in sweeps])
    values = np.concatenate([v for _, v in sweeps])
    order = np.argsort(frequencies, kind="stable")
    frequencies, values = frequencies[order], values[order]
    keep = np.concatenate([[True], np.diff(frequencies) > 1e-12 * frequencies[1:]])
    return frequencies[keep], values[keep]


def judge(figures, limits, tolerance=None):
    """Rows of (name, value, bound, held) for every limit; a missing figure fails

    tolerance maps a figure's name to the amount by which it may pass its bound and still be held
    to it, for figures that can tie with their limit.
    """
    rows = []
    for name, (low, high) in limits.items():
        value = figures.get(name)
        slack = (tolerance or {}).get(name, 0.0)
        held = value is not None and math.isfinite(value)
        if held and low is not None:
            held = value >= low - slack
        if held and high is not None:
            held = value <= high + slack
        rows.append((name, value, low, high, held))
    return rows
