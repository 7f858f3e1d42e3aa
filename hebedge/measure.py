# ====================================================================
# measure.py    Edge timing, frequency, jitter and power measurements
# ====================================================================

import numpy as np

INDEX_COUNT = 6


# --------------------------------------------------------------------
# Input checks
# --------------------------------------------------------------------

def _array(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be a one-dimensional array")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _increasing(name, values, minimum=1):
    array = _array(name, values, minimum)
    steps = np.diff(array)
    if np.any(steps <= 0):
        position = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"{name} does not increase at position {position}")
    return array


def _same_length(first_name, first, second_name, second):
    if first.size != second.size:
        raise ValueError(f"{first_name} has {first.size} values but {second_name} has {second.size}")


def _number(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, got {number:g}")
    return number


def _window(start, stop):
    start = _number("start", start)
    stop = _number("stop", stop)
    if stop <= start:
        raise ValueError(f"window stop {stop:g} s is not after start {start:g} s")
    return start, stop


def _nearest(sorted_times, queries):
    after = np.minimum(np.searchsorted(sorted_times, queries), sorted_times.size - 1)
    before = np.maximum(after - 1, 0)
    closer_before = np.abs(sorted_times[before] - queries) <= np.abs(sorted_times[after] - queries)
    return np.where(closer_before, before, after)


# --------------------------------------------------------------------
# Simulator output
# --------------------------------------------------------------------

def read_table(path, names):
    """Read an ngspice wrdata file into a dict of arrays keyed by name and 'time'."""
    # Name checks
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if any(not isinstance(name, str) or not name for name in names):
        raise ValueError("vector names must be non-empty strings")
    if len(set(names)) != len(names) or "time" in names:
        raise ValueError("vector names must be unique and must not be 'time'")

    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None

    # Numeric rows
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append((number, [float(field) for field in fields]))
        except ValueError:
            raise ValueError(f"{path} line {number}: non-numeric field "
                             f"(write the table without wr_vecnames)") from None
    if not rows:
        raise ValueError(f"{path} holds no data")

    # Paired or shared time columns
    count = len(names)
    width = len(rows[0][1])
    if width not in (2 * count, count + 1):
        raise ValueError(f"{path} has {width} columns, expected {2 * count} "
                         f"or {count + 1} for {count} vectors")
    for number, row in rows:
        if len(row) != width:
            raise ValueError(f"{path} line {number}: {len(row)} columns instead of {width}")

    table = np.array([row for _, row in rows])
    if not np.all(np.isfinite(table)):
        number = rows[int(np.argmax(~np.all(np.isfinite(table), axis=1)))][0]
        raise ValueError(f"{path} line {number}: NaN or infinite value")

    time = table[:, 0]
    if width == 2 * count:
        for k in range(1, count):
            if not np.array_equal(table[:, 2 * k], time):
                raise ValueError(f"{path}: time column of {names[k]} differs from that of {names[0]}")
        values = table[:, 1::2]
    else:
        values = table[:, 1:]

    result = {"time": _increasing(f"{path} time", time, 2)}
    for k, name in enumerate(names):
        result[name] = values[:, k].copy()
    return result


# --------------------------------------------------------------------
# Edges and frequency
# --------------------------------------------------------------------

def edge_times(time, value, level, direction):
    """Linearly interpolated times where value crosses level in the given direction."""
    time = _increasing("time", time, 2)
    value = _array("value", value, 2)
    _same_length("time", time, "value", value)
    level = _number("level", level)
    if not isinstance(direction, str) or direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")

    # A sample exactly at level counts as high, so a signal that only touches
    # level still gives one rise and one fall.
    high = value >= level
    if direction == "rise":
        before = np.flatnonzero(~high[:-1] & high[1:])
    else:
        before = np.flatnonzero(high[:-1] & ~high[1:])
    after = before + 1

    fraction = (level - value[before]) / (value[after] - value[before])
    return time[before] + fraction * (time[after] - time[before])


def mean_frequency(edges, start, stop):
    """Mean frequency in Hz of the edges inside [start, stop]."""
    edges = _increasing("edges", edges, 0)
    start, stop = _window(start, stop)

    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise ValueError(f"{inside.size} edges between {start:g} s and {stop:g} s, at least 3 needed")
    return (inside.size - 1) / (inside[-1] - inside[0])


def frequency_error_ppm(edges, nominal_hz, start, stop):
    """Signed frequency error in ppm against nominal_hz."""
    nominal_hz = _number("nominal frequency", nominal_hz, positive=True)
    return (mean_frequency(edges, start, stop) / nominal_hz - 1.0) * 1e6


# --------------------------------------------------------------------
# Phase detector errors per edge index
# --------------------------------------------------------------------

def pfd_errors(ref_edges, div_edges, window):
    """Pair each reference edge with its nearest divider edge, error = t_div - t_ref."""
    ref = _increasing("reference edges", ref_edges, 1)
    div = _increasing("divider edges", div_edges, 1)
    window = _number("window", window, positive=True)

    # Nearest divider edge
    nearest = _nearest(div, ref)
    errors = div[nearest] - ref

    unmatched = np.flatnonzero(np.abs(errors) > window)
    if unmatched.size:
        raise ValueError(f"reference edge at {ref[unmatched[0]]:.6g} s has no divider edge "
                         f"within {window:g} s")
    shared = np.flatnonzero(np.diff(nearest) == 0)
    if shared.size:
        raise ValueError(f"divider edge at {div[nearest[shared[0]]]:.6g} s is nearest to two "
                         f"reference edges")
    return ref.copy(), errors


def edge_index(ref_times, ref0_edges, tolerance):
    """Pattern index 0..5 of each reference edge, -1 before the first REF0 rise."""
    ref = _increasing("reference times", ref_times, 1)
    ref0 = _increasing("REF0 rises", ref0_edges, 0)
    tolerance = _number("tolerance", tolerance, positive=True)

    # REF0 rises outside the span of the reference edges are ignored, so the two
    # lists need not be cut to the same window.
    rises = ref0[(ref0 >= ref[0] - tolerance) & (ref0 <= ref[-1] + tolerance)]
    if rises.size == 0:
        raise ValueError("no REF0 rise among the reference edges")

    # Index 0 anchors
    anchors = _nearest(ref, rises)
    far = np.flatnonzero(np.abs(ref[anchors] - rises) > tolerance)
    if far.size:
        raise ValueError(f"REF0 rise at {rises[far[0]]:.6g} s has no reference edge "
                         f"within {tolerance:g} s")
    if np.any(np.diff(anchors) == 0):
        raise ValueError("two REF0 rises share one reference edge")

    # Count on from each anchor
    indices = np.full(ref.size, -1, dtype=int)
    ends = np.append(anchors[1:], ref.size)
    for first, end in zip(anchors, ends):
        count = end - first
        complete = end < ref.size
        if count > INDEX_COUNT or (complete and count != INDEX_COUNT):
            raise ValueError(f"{count} reference edges follow the REF0 rise at {ref[first]:.6g} s, "
                             f"expected {INDEX_COUNT}")
        indices[first:end] = np.arange(count)
    return indices


def errors_by_index(ref_times, errors, indices):
    """Dict k -> errors at pattern index k (k = 0..5), unknown indices left out."""
    ref = _increasing("reference times", ref_times, 1)
    errors = _array("errors", errors, 1)
    indices = np.asarray(indices)
    if indices.ndim != 1 or not np.issubdtype(indices.dtype, np.integer):
        raise ValueError("indices must be a one-dimensional integer array")
    _same_length("reference times", ref, "errors", errors)
    _same_length("reference times", ref, "indices", indices)
    if np.any((indices < -1) | (indices >= INDEX_COUNT)):
        raise ValueError(f"indices must lie in -1..{INDEX_COUNT - 1}")

    return {k: errors[indices == k] for k in range(INDEX_COUNT)}


def worst(values):
    """Value of largest magnitude, sign kept."""
    values = _array("values", values, 1)
    return float(values[np.argmax(np.abs(values))])


# --------------------------------------------------------------------
# Jitter
# --------------------------------------------------------------------

def time_interval_error(edges):
    """TIE in seconds of each edge against the least-squares line over cycle number."""
    edges = _increasing("edges", edges, 3)

    # Least-squares line
    cycles = np.arange(edges.size, dtype=float)
    n = cycles - cycles.mean()
    t = edges - edges.mean()
    period = np.sum(n * t) / np.sum(n * n)
    return t - period * n


def tie_peak_to_peak(edges):
    """Peak-to-peak TIE in seconds."""
    tie = time_interval_error(edges)
    return float(tie.max() - tie.min())


# --------------------------------------------------------------------
# Averages
# --------------------------------------------------------------------

def mean_value(time, value, start, stop):
    """Time-weighted mean of a waveform over [start, stop], so uneven time steps carry no weight."""
    time = _increasing("time", time, 2)
    value = _array("value", value, 2)
    _same_length("time", time, "value", value)
    start, stop = _window(start, stop)
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} s to {stop:g} s lies outside the simulated "
                         f"{time[0]:g} s to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


# --------------------------------------------------------------------
# Supply power
# --------------------------------------------------------------------

def mean_power(time, supply_current, vdd, start, stop):
    """Mean power in watts drawn from the supply over [start, stop]."""
    time = _increasing("time", time, 2)
    current = _array("supply current", supply_current, 2)
    _same_length("time", time, "supply current", current)
    vdd = _number("vdd", vdd, positive=True)
    start, stop = _window(start, stop)
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} s to {stop:g} s lies outside the simulated "
                         f"{time[0]:g} s to {time[-1]:g} s")

    # Trapezoidal average
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    power = -vdd * np.interp(grid, time, current)
    energy = np.sum(np.diff(grid) * (power[1:] + power[:-1]) / 2)
    mean = energy / (stop - start)

    # ngspice gives the current into the source's positive terminal, which is
    # negative for a load. A negative mean means the sign or the vector is wrong.
    if mean < 0:
        raise ValueError(f"mean power {mean:.4g} W is negative, pass ngspice's i(vdd) unchanged")
    return mean


# --------------------------------------------------------------------
# Lock judgement
# --------------------------------------------------------------------

SIGN_THRESHOLD = 30e-12
SETTLE_LIMIT   = 10e-12


def levels_at(time, value, queries, level):
    """Logic level (True high) of a waveform at each query time, linearly interpolated."""
    time = _increasing("time", time, 2)
    value = _array("value", value, 2)
    _same_length("time", time, "value", value)
    queries = _array("query times", queries, 0)
    level = _number("level", level)
    if queries.size and (queries.min() < time[0] or queries.max() > time[-1]):
        raise ValueError("a query time lies outside the waveform")
    return np.interp(queries, time, value) >= level


def index_readings(time, lines, queries, level):
    """Edge index read from the one-hot lines i0..i5 at each query, -1 where not exactly one is high."""
    if len(lines) != INDEX_COUNT:
        raise ValueError(f"{len(lines)} index lines given, {INDEX_COUNT} needed")
    high = np.array([levels_at(time, line, queries, level) for line in lines])
    readings = np.argmax(high, axis=0)
    readings[high.sum(axis=0) != 1] = -1
    return readings


def sampler_sign_faults(errors, indices, decisions, threshold=SIGN_THRESHOLD):
    """Count of edges whose |error| exceeds threshold and whose sampler disagrees with the error's sign.

    Errors are t_div - t_ref, and a sampler reads 1 where the divider edge came first.
    """
    errors = _array("errors", errors, 1)
    indices = np.asarray(indices)
    decisions = np.asarray(decisions)
    _same_length("errors", errors, "indices", indices)
    _same_length("errors", errors, "decisions", decisions)
    if decisions.dtype != bool:
        raise ValueError("sampler decisions must be booleans")
    threshold = _number("threshold", threshold, positive=True)
    judged = (np.abs(errors) > threshold) & (indices >= 0)
    return int(np.sum(judged & (decisions != (errors < 0))))


def settling_drift(ref_times, errors, indices, stop, period, cycles=10):
    """Largest change of an index's mean error between the last `cycles` reference cycles and those before."""
    ref = _increasing("reference times", ref_times, 1)
    errors = _array("errors", errors, 1)
    indices = np.asarray(indices)
    _same_length("reference times", ref, "errors", errors)
    _same_length("reference times", ref, "indices", indices)
    stop = _number("stop", stop)
    period = _number("period", period, positive=True)

    last = (ref > stop - cycles * period) & (ref <= stop)
    before = (ref > stop - 2 * cycles * period) & (ref <= stop - cycles * period)
    drift = 0.0
    for k in range(INDEX_COUNT):
        recent = errors[last & (indices == k)]
        earlier = errors[before & (indices == k)]
        if recent.size < cycles - 1 or earlier.size < cycles - 1:
            raise ValueError(f"index {k} has {recent.size} and {earlier.size} edges in the two windows, "
                             f"at least {cycles - 1} each needed")
        drift = max(drift, abs(recent.mean() - earlier.mean()))
    return drift


def lock_failures(ref0_readings, sign_faults, drift, limit=SETTLE_LIMIT):
    """Reasons the lock judgement fails, empty when the loop is locked on the right pattern and settled."""
    ref0_readings = np.asarray(ref0_readings)
    if ref0_readings.ndim != 1 or ref0_readings.size == 0 or not np.issubdtype(ref0_readings.dtype, np.integer):
        raise ValueError("IDX readings at REF0 rises must be a non-empty integer array")
    failures = []
    wrong = np.flatnonzero(ref0_readings != 0)
    if wrong.size:
        failures.append(f"IDX reads {ref0_readings[wrong[0]]} instead of 0 at {wrong.size} of "
                        f"{ref0_readings.size} REF0 rises")
    if sign_faults:
        failures.append(f"{sign_faults} sampler decisions disagree with the PFD error")
    if not np.isfinite(drift) or drift > limit:
        failures.append(f"mean error moved {drift * 1e12:.1f} ps between the last two ten-cycle windows")
    return failures


# --------------------------------------------------------------------
# Pump correction and start of the two-run scheme
# --------------------------------------------------------------------

def pump_sign_faults(time, vctrl, ref_times, errors, before, after, threshold=SIGN_THRESHOLD):
    """Count of edges whose |error| exceeds threshold and whose pump pulse moves the control voltage the other way.

    Errors are t_div - t_ref: a late divider (positive error) must raise the control voltage. The
    pump current crosses R1 during its pulse, so the area of the control voltage above its value
    `before` the edge, up to `after` it, has the sign of the edge's net charge.
    """
    time = _increasing("time", time, 2)
    vctrl = _array("control voltage", vctrl, 2)
    _same_length("time", time, "control voltage", vctrl)
    ref = _increasing("reference times", ref_times, 1)
    errors = _array("errors", errors, 1)
    _same_length("reference times", ref, "errors", errors)
    threshold = _number("threshold", threshold, positive=True)
    before = _number("before", before, positive=True)
    after = _number("after", after, positive=True)
    faults = 0
    for t, error in zip(ref, errors):
        if abs(error) <= threshold:
            continue
        start, stop = t - before, t + after
        if start < time[0] or stop > time[-1]:
            raise ValueError(f"the edge at {t:g} s lies too near the end of the waveform")
        base = float(np.interp(start, time, vctrl))
        area = mean_value(time, vctrl, start, stop) - base
        if area == 0 or (area > 0) != (error > 0):
            faults += 1
    return faults


def restart_error(ref_times, errors, at, span):
    """PFD error at time `at` from a straight line through the errors of the edges in [at, at + span].

    After a restart with the PFD off, the error grows linearly with the oscillator's frequency
    offset, and the edges' own pattern errors average out over whole reference cycles.
    """
    ref = _increasing("reference times", ref_times, 1)
    errors = _array("errors", errors, 1)
    _same_length("reference times", ref, "errors", errors)
    at = _number("time", at)
    span = _number("span", span, positive=True)
    chosen = (ref >= at) & (ref <= at + span)
    if np.sum(chosen) < 6:
        raise ValueError(f"{int(np.sum(chosen))} edges between {at:g} s and {at + span:g} s, at least 6 needed")
    slope, intercept = np.polyfit(ref[chosen] - at, errors[chosen], 1)
    return float(intercept)


def decay_ratio(first, second, third):
    """Ratio of successive changes of a first-order node sampled at three equal spacings."""
    values = [_number(name, value) for name, value in (("first", first), ("second", second), ("third", third))]
    earlier = values[1] - values[0]
    later = values[2] - values[1]
    if earlier == 0:
        raise ValueError("the node did not move between the first two samples")
    ratio = later / earlier
    if not 0 < ratio < 1:
        raise ValueError(f"samples {values} do not decay as a first-order node (ratio {ratio:.4g})")
    return ratio


def settled_level(early, late, ratio):
    """Steady periodic value of a first-order node from two samples one period apart.

    With v(t) = v_ss(t) + D exp(-t/tau) and ratio = exp(-period/tau), the samples v1 = v(t)
    and v2 = v(t + period) give v_ss = v2 + ratio (v2 - v1) / (1 - ratio).
    """
    early = _number("early", early)
    late = _number("late", late)
    ratio = _number("ratio", ratio)
    if not 0 <= ratio < 1:
        raise ValueError(f"ratio {ratio:g} must lie in [0, 1)")
    return late + ratio * (late - early) / (1 - ratio)
