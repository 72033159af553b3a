import cmath
import math
import os


class MeasureError(Exception):
    pass


class Unsettled(MeasureError):
    pass


# TABLES FROM NGSPICE WRDATA
# Written with wr_singlescale and wr_vecnames: one scale column, then one
# column per real vector or two (real, imaginary) per complex vector.

def read_table(path):
    if not os.path.isfile(path):
        raise MeasureError(f"missing table {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"empty table {path}")
    header = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite")
        rows.append(values)
    columns = list(zip(*rows))
    table = {header[0]: list(columns[0])}
    index = 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            table[name] = [complex(re, im) for re, im in zip(columns[index], columns[index + 1])]
            index += 2
        else:
            table[name] = list(columns[index])
            index += 1
    return table


def column(table, name):
    if name not in table:
        raise MeasureError(f"column {name} missing, have {sorted(table)}")
    return table[name]


# BEST-FIT LINE

def best_fit(x, y):
    if len(x) != len(y) or len(x) < 3:
        raise MeasureError("best fit needs three or more paired points")
    count = len(x)
    mean_x = sum(x) / count
    mean_y = sum(y) / count
    sxx = sum((a - mean_x) ** 2 for a in x)
    if sxx == 0:
        raise MeasureError("best fit over a single input value")
    sxy = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y))
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x


def nonlinearity_pct(x, y):
    """Worst deviation from the best-fit line, in % of the fitted full scale."""
    slope, intercept = best_fit(x, y)
    full_scale = slope * max(x) + intercept
    if full_scale <= 0:
        raise MeasureError("full scale of the fitted line is not positive")
    worst = max(abs(b - (slope * a + intercept)) for a, b in zip(x, y))
    return 100.0 * worst / full_scale


def zero_crossing(slope, intercept):
    if slope == 0:
        raise MeasureError("flat line has no zero crossing")
    return -intercept / slope


# SETTLING

def last_exit(time, value, start, stop, band=0.005, final=None):
    """Time from start to the last exit from the band around the final value.

    Without final, the final value is the sample at stop. A response that is
    still creeping towards its final value at stop then reads early, so pass
    the settled value where it is known.
    """
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("settling needs a waveform")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start} to {stop} outside the waveform")
    window = [(t, v) for t, v in zip(time, value) if start <= t <= stop]
    if len(window) < 2:
        raise MeasureError("settling window holds fewer than two samples")
    if final is None:
        final = window[-1][1]
    elif not math.isfinite(final):
        raise MeasureError("final value is not finite")
    limit = band * abs(final)
    if limit == 0:
        raise MeasureError("final value is zero, so the band is empty")
    outside = [index for index, (t, v) in enumerate(window) if abs(v - final) > limit]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(window) - 1:
        raise Unsettled("waveform ends outside its band")
    (t0, v0), (t1, v1) = window[last], window[last + 1]
    edge = final + math.copysign(limit, v0 - final)
    exit_time = t0 + (t1 - t0) * (edge - v0) / (v1 - v0) if v1 != v0 else t1
    return exit_time - start


def first_rise(time, value, threshold, start=None):
    """Time of the first upward crossing of threshold at or after start."""
    begin = time[0] if start is None else start
    previous = None
    for t, v in zip(time, value):
        if t < begin:
            continue
        if previous is not None and previous[1] < threshold <= v:
            t0, v0 = previous
            return t0 + (t - t0) * (threshold - v0) / (v - v0)
        previous = (t, v)
    raise MeasureError(f"no rise through {threshold} after {begin}")


# LOOP GAIN

def tian_loop_gain(vx_voltage_run, vy_voltage_run, i_current_run):
    """Loop gain by Tian's two injections at one break point.

    The voltage probe sits between the driving node x and the loaded node y
    (vy = vx + 1 in the voltage run), and the current run injects 1 A into y.
    i_current_run is the current from x to y through the voltage probe in the
    current run.
    """
    gains = []
    for vx, vy, current in zip(vx_voltage_run, vy_voltage_run, i_current_run):
        if vy == 0 or current + 1 == 0:
            raise MeasureError("degenerate probe reading")
        voltage_ratio = -vx / vy
        current_ratio = -current / (current + 1)
        denominator = voltage_ratio + current_ratio + 2
        if denominator == 0:
            raise MeasureError("degenerate probe reading")
        gains.append((voltage_ratio * current_ratio - 1) / denominator)
    return gains


def phase_margin(frequency, gain):
    """Worst phase margin over every downward unity crossing of a loop gain.

    The gain is the return ratio of a negative feedback loop, positive at low
    frequency. Returns (margin in degrees, crossover frequency).
    """
    if len(frequency) != len(gain) or len(frequency) < 2:
        raise MeasureError("loop gain needs a frequency sweep")
    if abs(gain[0]) <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    if gain[0].real <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency")
    phases = []
    unwrapped = 0.0
    previous = None
    for value in gain:
        angle = math.degrees(cmath.phase(value))
        if previous is not None:
            step = angle - previous
            step -= 360.0 * round(step / 360.0)
            unwrapped += step
        else:
            unwrapped = angle
        previous = angle
        phases.append(unwrapped)
    margins = []
    for index in range(1, len(gain)):
        above, below = abs(gain[index - 1]), abs(gain[index])
        if above > 1 >= below:
            share = math.log(above) / (math.log(above) - math.log(below)) if above != below else 1.0
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            crossing = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share
            margins.append((180.0 + phase, crossing))
    if not margins:
        raise MeasureError("loop gain never falls through one")
    return min(margins)


def bandwidth_3db(frequency, gain):
    """-3 dB frequency against the gain at the lowest frequency."""
    reference = abs(gain[0])
    if reference == 0:
        raise MeasureError("zero gain at the lowest frequency")
    target = reference / math.sqrt(2.0)
    for index in range(1, len(gain)):
        a, b = abs(gain[index - 1]), abs(gain[index])
        if a >= target > b:
            share = math.log(a / target) / math.log(a / b)
            return frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share
    raise MeasureError("gain never falls 3 dB inside the sweep")


def worst(values, pick):
    if not values:
        raise MeasureError("nothing to pick from")
    return pick(values)


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")
