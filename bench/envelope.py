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
BLOCKS = 6
# a power-up that has not settled in its first window runs on to here: the
# 2 us start-up limit and the settling span (design review R22)
LAST_WINDOW_S = 2.3e-6


class WaveError(Exception):
    pass


class NotRunning(WaveError):
    pass


class NotSettled(WaveError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, one (time, value) pair a vector, as a dict of arrays with 'time'."""
    text = read_text(path, "waveform", WaveError)
    width = 2 * len(names)
    lines = text.splitlines()
    data = None
    # numpy reads a clean file at once; anything else is read line by line for its message
    if "_" not in text and all(len(line.split()) == width for line in lines):
        try:
            data = np.array(text.split(), dtype=float).reshape(len(lines), width)
        except ValueError:
            data = None
        if data is not None and not np.isfinite(data).all():
            data = None
    if data is None:
        rows = []
        for number, line in enumerate(lines, start=1):
            words = line.split()
            if len(words) != width:
                raise WaveError(f"{path}: garbled line {number}, expected {width} words, found {len(words)}")
            rows.append(line_numbers(words, path, number, WaveError))
        data = np.array(rows)
    # at a breakpoint ngspice may write one time point more than once, as
    # its step shrinks to nothing; the last of them stands
    data = data[np.append(data[1:, 0] != data[:-1, 0], True)]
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


def vertex(time, signal, index):
    """Extreme of the parabola through the sample at index and its two neighbours."""
    if index == 0 or index == len(signal) - 1:
        return signal[index]
    t0, t1, t2 = time[index - 1:index + 2]
    y0, y1, y2 = signal[index - 1:index + 2]
    # divided differences on the uneven time steps of the simulator
    a = ((y2 - y1) / (t2 - t1) - (y1 - y0) / (t1 - t0)) / (t2 - t0)
    if a == 0:
        return y1
    b = (y1 - y0) / (t1 - t0) - a * (t0 + t1)
    t = min(max(-b / (2 * a), t0), t2)
    return y0 + (t - t0) * ((y1 - y0) / (t1 - t0) + a * (t - t1))


def periods(time, signal):
    """Per period between rising crossings: start, end, peak-to-peak, least and greatest value.
    The peaks are taken on a parabola through the extreme sample and its neighbours, because
    at 10 to 30 ps a step the sampled peak alone moves by up to 4% from period to period."""
    edges = rising_crossings(time, signal)
    out = []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = np.nonzero((time >= start) & (time < end))[0]
        if len(inside) < 4:
            raise WaveError(f"fewer than 4 samples in the period at {start * 1e9:.3f} ns")
        part = signal[inside]
        low = vertex(time, signal, inside[np.argmin(part)])
        high = vertex(time, signal, inside[np.argmax(part)])
        out.append((start, end, high - low, low, high))
    return np.array(out).reshape(-1, 5)


def settled(time, diff, what, span=SETTLE_S):
    """The periods of the last span of diff, after the oscillation test; raises NotRunning or NotSettled
    for one that fails it and WaveError for a span too short to judge."""
    # a window cut from a longer run may start up to one step after its edge
    if len(time) < 2 or time[-1] - time[0] < span - 1.5 * np.diff(time).max():
        raise WaveError(f"{what}: {(time[-1] - time[0]) * 1e9:.1f} ns of waveform, {span * 1e9:.0f} ns needed")
    window = time >= time[-1] - span
    if np.ptp(diff[window]) < LEAST_VPP:
        raise NotRunning(f"{what}: not running, {np.ptp(diff[window]):.3f} Vpp over the last {span * 1e9:.0f} ns, "
                        f"{LEAST_VPP} needed")
    table = periods(time[window], diff[window])
    if len(table) < LEAST_PERIODS:
        raise NotRunning(f"{what}: {len(table)} periods in the last {span * 1e9:.0f} ns, {LEAST_PERIODS} needed")
    # The movement is judged on the rms of six equal parts of the window, as
    # the benches' control blocks judge it. The parabola through a clipped
    # peak sampled at 30 ps is off by up to 1.2% with the phase of the
    # samples, and where the oscillation locks to the step, as it did at
    # ff_cold without C2, that bias moves a part's mean peak-to-peak by 1.3%.
    edges = time[-1] - span + np.arange(BLOCKS + 1) * span / BLOCKS
    blocks = [table[(table[:, 0] >= a) & (table[:, 0] < b), 2] for a, b in zip(edges[:-1], edges[1:])]
    if any(len(block) == 0 for block in blocks):
        raise NotSettled(f"{what}: a part of the last {span * 1e9:.0f} ns holds no whole period")
    final = blocks[-1].mean()
    if final < LEAST_VPP:
        raise NotRunning(f"{what}: final envelope {final:.3f} Vpp, {LEAST_VPP} needed")
    levels = [rms(time, diff, a, b) for a, b in zip(edges[:-1], edges[1:])]
    moved = (max(levels) - min(levels)) / levels[-1]
    if moved > SETTLE_SHARE:
        raise NotSettled(f"{what}: envelope moved {100 * moved:.2f}% over the last {span * 1e9:.0f} ns, "
                         f"more than {100 * SETTLE_SHARE:g}%, by the rms of its parts")
    return table


def rms(time, signal, start, end):
    """Rms of signal from start to end, by the trapezoidal rule on the samples inside."""
    inside = (time >= start) & (time <= end)
    t, x = time[inside], signal[inside] - signal[inside].mean()
    if len(t) < 2:
        raise WaveError(f"no samples from {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    return math.sqrt(np.trapezoid(x * x, t) / (t[-1] - t[0]))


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


def power_up(time, diff, what):
    """t90 in s of a power-up from t = 0, its settled envelope, its settled period table and None;
    or, where it has not settled by LAST_WINDOW_S, that time as a lower bound, None, None and
    the reason. Raises WaveError for a waveform that cannot be read, and for a run that stopped
    short of LAST_WINDOW_S without settling."""
    if len(time) < 2 or time[0] > np.diff(time).max():
        raise WaveError(f"{what}: the waveform does not start at t = 0")
    try:
        table = settled(time, diff, what)
    except (NotRunning, NotSettled) as reason:
        if time[-1] < LAST_WINDOW_S * (1 - 1e-6):
            raise WaveError(f"the run stopped at {time[-1] * 1e9:.1f} ns, short of {LAST_WINDOW_S * 1e6:g} us, "
                            f"unsettled: {reason}") from None
        return LAST_WINDOW_S, None, None, reason
    final = table[table[:, 0] >= time[-1] - SETTLE_S / BLOCKS, 2].mean()
    return t90(periods(time, diff), final), final, table, None


def pick(values, sense):
    """Index of the worst value, the least for sense 'min' and the greatest for 'max'; the first on a tie."""
    if not values:
        raise WaveError("no case to pick from")
    best = 0
    for index, value in enumerate(values):
        if (sense == "min" and value < values[best]) or (sense == "max" and value > values[best]):
            best = index
    return best
