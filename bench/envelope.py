# Envelope and frequency of a differential oscillation, for osc, startup and tune.

import math

import numpy as np

from postlib import line_numbers, read_text

# an oscillator runs when its final envelope holds at least this and has
# moved less than SETTLE_SHARE of it over the last SETTLE_S (architecture,
# Benches and figures)
LEAST_VPP = 0.4
SETTLE_SHARE = 0.01
SETTLE_S = 300e-9
LEAST_PERIODS = 20


class WaveError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, one (time, value) pair a vector, as a dict of arrays with 'time'."""
    text = read_text(path, "waveform", WaveError)
    width = 2 * len(names)
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) != width:
            raise WaveError(f"{path}: garbled line {number}, expected {width} words, found {len(words)}")
        rows.append(line_numbers(words, path, number, WaveError))
    data = np.array(rows)
    time = data[:, 0]
    if not (np.diff(time) > 0).all():
        raise WaveError(f"{path}: time does not increase at line {2 + int(np.argmin(np.diff(time) > 0))}")
    for k in range(1, len(names)):
        if not np.array_equal(data[:, 2 * k], time):
            raise WaveError(f"{path}: vector {names[k]} is on another time grid")
    out = {"time": time}
    for k, name in enumerate(names):
        out[name] = data[:, 2 * k + 1]
    return out


def rising_crossings(time, signal):
    """Times where signal crosses its mean upwards, linearly interpolated."""
    x = signal - signal.mean()
    index = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    fraction = -x[index] / (x[index + 1] - x[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def periods(time, signal):
    """Per period between rising crossings: start, end, peak-to-peak, least and greatest value."""
    edges = rising_crossings(time, signal)
    out = []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time < end)
        if inside.sum() < 4:
            raise WaveError(f"fewer than 4 samples in the period at {start * 1e9:.3f} ns")
        part = signal[inside]
        out.append((start, end, part.max() - part.min(), part.min(), part.max()))
    return np.array(out).reshape(-1, 5)


def settled(time, diff, what):
    """The periods of the last SETTLE_S of diff, after the oscillation test; raises WaveError for one that does not run."""
    if time[-1] - time[0] < SETTLE_S:
        raise WaveError(f"{what}: {(time[-1] - time[0]) * 1e9:.1f} ns of waveform, {SETTLE_S * 1e9:.0f} ns needed")
    window = time >= time[-1] - SETTLE_S
    if np.ptp(diff[window]) < LEAST_VPP:
        raise WaveError(f"{what}: not running, {np.ptp(diff[window]):.3f} Vpp over the last {SETTLE_S * 1e9:.0f} ns, "
                        f"{LEAST_VPP} needed")
    table = periods(time[window], diff[window])
    if len(table) < LEAST_PERIODS:
        raise WaveError(f"{what}: {len(table)} periods in the last {SETTLE_S * 1e9:.0f} ns, {LEAST_PERIODS} needed")
    envelope = table[:, 2]
    final = envelope[-1]
    if final < LEAST_VPP:
        raise WaveError(f"{what}: final envelope {final:.3f} Vpp, {LEAST_VPP} needed")
    moved = envelope.max() - envelope.min()
    if moved > SETTLE_SHARE * final:
        raise WaveError(f"{what}: envelope moved {moved * 1e3:.1f} mV over the last {SETTLE_S * 1e9:.0f} ns, "
                        f"more than {100 * SETTLE_SHARE:g}% of {final:.3f} Vpp")
    return table


def frequency(table):
    """Mean frequency over whole periods of a period table."""
    span = table[-1, 1] - table[0, 0]
    if not span > 0 or not math.isfinite(span):
        raise WaveError("no whole period to take a frequency from")
    return len(table) / span


def t90(table, final):
    """End of the first period whose envelope reaches 90% of final."""
    reached = np.nonzero(table[:, 2] >= 0.9 * final)[0]
    if not len(reached):
        raise WaveError(f"the envelope never reaches 90% of {final:.3f} Vpp")
    return table[reached[0], 1]


def pick(values, sense):
    """Index of the worst value, the least for sense 'min' and the greatest for 'max'; the first on a tie."""
    if not values:
        raise WaveError("no case to pick from")
    best = 0
    for index, value in enumerate(values):
        if (sense == "min" and value < values[best]) or (sense == "max" and value > values[best]):
            best = index
    return best
