"""Waveform measurements of the model bench"""

import math
import re

# A simulator log line that voids a run
LOG_ERROR = re.compile(r"(?i)\berror\b|\baborted\b|timestep too small|\bfailed\b|singular matrix")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")

# An edge smaller than this gives no slew line
SMALLEST_EDGE_V = 20e-3


class BenchError(Exception):
    pass


# Reading simulator output

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: {text!r} is not finite")
    return value


def read_table(text, what):
    """Read ngspice's wrdata with wr_singlescale and wr_vecnames: a header, then rows."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{what}: fewer than two rows")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise BenchError(f"{what}: repeated column in {names}")
    for row, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise BenchError(f"{what}: row {row} has {len(words)} values for {len(names)} columns")
        for name, word in zip(names, words):
            columns[name].append(number(word, f"{what} row {row} {name}"))
    scale = columns[names[0]]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise BenchError(f"{what}: {names[0]} runs backwards")
    return columns


def read_figures(text):
    """Collect "name = number" lines of a log, every value of each name in order."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match[2])
            except ValueError:
                continue
            figures.setdefault(match[1], []).append(value)
    return figures


def figure(figures, name, what):
    values = figures.get(name)
    if not values:
        raise BenchError(f"{what}: no {name}")
    if len(values) != 1:
        raise BenchError(f"{what}: {name} printed {len(values)} times")
    if not math.isfinite(values[0]):
        raise BenchError(f"{what}: {name} is {values[0]}")
    return values[0]


def check_log(text, what):
    for line in text.splitlines():
        if LOG_ERROR.search(line):
            raise BenchError(f"{what}: {line.strip()}")


def read_model_record(text):
    """Read the model testbench's record of changes as a waveform of held values.

    Each change at t becomes two points, the old value and the new one at t, so that
    linear interpolation between points gives back the held (staircase) output.
    Times come back in seconds, enable as 0 or 1.
    """
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["time_ns", "out_v", "enable"]:
        raise BenchError("model record: no header")
    times, out, enable = [], [], []
    for row, words in enumerate(lines[1:], 2):
        if len(words) != 3:
            raise BenchError(f"model record: row {row} is not time, out, enable")
        time = number(words[0], f"model record row {row} time") * 1e-9
        value = number(words[1], f"model record row {row} out")
        logic = words[2]
        if logic not in ("0", "1"):
            raise BenchError(f"model record row {row}: enable {logic!r} is not 0 or 1")
        if times and time < times[-1]:
            raise BenchError(f"model record row {row}: time runs backwards")
        if times:
            times.append(time)
            out.append(out[-1])
            enable.append(enable[-1])
        times.append(time)
        out.append(value)
        enable.append(float(logic))
    if len(times) < 2 or times[-1] <= times[0]:
        raise BenchError("model record: no time span")
    return times, out, enable


# Measuring waveforms, with linear interpolation between points as ngspice's meas does

def crossing(times, values, level, direction=0, start=None, stop=None, last=False):
    """Time where values cross level: direction 1 rising, -1 falling, 0 either; the first or
    the last one between start and stop."""
    found = None
    for index in range(len(times) - 1):
        t0, t1 = times[index], times[index + 1]
        if start is not None and t1 < start:
            continue
        if stop is not None and t0 > stop:
            break
        a, b = values[index] - level, values[index + 1] - level
        rising = a < 0 <= b
        falling = a >= 0 > b
        if not ((rising and direction >= 0) or (falling and direction <= 0)):
            continue
        time = t0 + (t1 - t0) * (-a) / (b - a)
        if (start is not None and time < start) or (stop is not None and time > stop):
            continue
        if not last:
            return time
        found = time
    if found is None:
        raise BenchError(f"no crossing of {level:.6g}")
    return found


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise BenchError(f"{time:.6g} s is outside the record")
    for index in range(len(times) - 1):
        t0, t1 = times[index], times[index + 1]
        if t0 <= time <= t1:
            if t1 == t0:
                return values[index + 1]
            return values[index] + (values[index + 1] - values[index]) * (time - t0) / (t1 - t0)
    return values[-1]


def average(times, values, start, stop):
    """Mean over start to stop, the trapezoidal integral over the span."""
    if not times[0] <= start < stop <= times[-1]:
        raise BenchError(f"average over {start:.6g} to {stop:.6g} s is outside the record")

    # Keep the points at start and stop themselves, since a held record changes there in a
    # pair of points at one time, and value_at gives the value before the change
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def peak(times, values, start):
    """Time and value of the highest point from start on, the first of equal ones."""
    after = [(time, value) for time, value in zip(times, values) if time >= start]
    if not after:
        raise BenchError(f"no record after {start:.4g} s")
    return max(after, key=lambda point: point[1])


def settled_at(times, values, final, band, start=None, stop=None):
    """Last time between start and stop that values cross the edge of the band around final."""
    distance = [abs(value - final) for value in values]
    return crossing(times, distance, band, start=start, stop=stop, last=True)


def slew_line(times, values, begin, initial, final, fractions):
    """Slew line of an edge from initial to final after begin, through the first crossings of
    the two fractions of the edge: its slope (V/s) and the time it passes final."""
    step = final - initial
    if abs(step) < SMALLEST_EDGE_V:
        raise BenchError(f"edge of {step:.4g} V after {begin:.4g} s is too small for a slew line")
    direction = 1 if step > 0 else -1
    low = crossing(times, values, initial + fractions[0] * step, direction, start=begin)
    high = crossing(times, values, initial + fractions[1] * step, direction, start=low)
    if high <= low:
        raise BenchError(f"slew line after {begin:.4g} s has no length")
    slope = (fractions[1] - fractions[0]) * step / (high - low)
    return slope, low + (1 - fractions[0]) * step / slope


def wake(times, out, enable, half, final_from, final_to, band):
    """Final value (V) of OUT, the mean over final_from to final_to, the time ENABLE rises
    through half (s), and the wake-up (s): the last time OUT crosses the edge of the band
    around final after that, less the release."""
    release = crossing(times, enable, half, 1)
    final = average(times, out, final_from, final_to)
    return final, release, settled_at(times, out, final, band, start=release) - release


def density_at(frequencies, densities, frequency):
    for point, density in zip(frequencies, densities):
        if abs(point - frequency) <= 1e-6 * frequency:
            if not density > 0:
                raise BenchError(f"noise density {density!r} at {frequency:g} Hz")
            return density
    raise BenchError(f"no noise point at {frequency:g} Hz")
