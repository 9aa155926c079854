import numpy as np


class MeasureError(RuntimeError):
    pass


class NotSettledError(MeasureError):
    """The output is still outside its band at the end of the window."""


def read_table(path, columns, lengths=None, min_rows=2):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    lengths maps a column made with vector(n) to its n. wrdata writes such a column
    out to the length of the scale and fills the rows past n from whatever memory
    follows the vector, so only its first n values are data.
    """
    lengths = lengths or {}
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(rows) < min_rows:
        raise MeasureError(f"{path} holds {len(rows)} rows of data, fewer than {min_rows}")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path} has rows that do not match its {len(header)} column names")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers") from error
    table = {}
    for name in columns:
        matches = [index for index, label in enumerate(header) if label.lower() == name.lower()]
        if not matches:
            raise MeasureError(f"{path} has no column {name} (has {' '.join(header)})")
        column = data[:, matches[0]]
        if name in lengths:
            if column.size < lengths[name]:
                raise MeasureError(f"{path} holds fewer than {lengths[name]} values of {name}")
            column = column[: lengths[name]]
        if not np.all(np.isfinite(column)):
            raise MeasureError(f"{path} holds a value of {name} that is not finite")
        table[name] = column
    return table


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, by linear interpolation."""
    above = value >= level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for index in edges:
        fraction = (level - value[index]) / (value[index + 1] - value[index])
        times.append(time[index] + fraction * (time[index + 1] - time[index]))
    return np.array(times)


def single_edge(time, value, level, start, end, rising=True):
    """Time of the one crossing of level between start and end, which must go the way given.

    The value must lie on the far side of level at start and on the near side at end, so a
    comparator that never switches, switches the wrong way or chatters raises.
    """
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("edge window lies outside the record")
    inside = (time >= start) & (time <= end)
    t, v = time[inside], value[inside]
    way, other = ("rises", "falls") if rising else ("falls", "rises")
    wanted = crossings(t, v, level, rising)
    unwanted = crossings(t, v, level, not rising)
    if unwanted.size:
        raise MeasureError(f"the output {other} where it must only {way[:-1]}")
    if wanted.size != 1:
        raise MeasureError(f"the output {way} {wanted.size} times where it must once")
    return float(wanted[0])


def _moved(initial, final):
    # the mean of a flat tail differs from its samples in the last bit
    return abs(final - initial) > 1e-6 * max(abs(initial), abs(final))


def settling_time(time, value, start, end, tolerance=0.01, tail=0.05, of_final=False, target=None):
    """Time from start until value stays within a band around its target.

    The target is the mean over the last share `tail` of the window, or the
    level given as target (a follower settles to its input, not to its own
    final value). The band is tolerance times the step from the value at
    start to the target, or times the target itself with of_final. A window
    whose tail still moves by more than the band, or rests outside it, has
    not settled and raises.
    """
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("settling window lies outside the record")
    inside = (time >= start) & (time <= end)
    t, v = time[inside], value[inside]
    initial = np.interp(start, time, value)
    final_zone = t >= end - tail * (end - start)
    final = float(np.mean(v[final_zone]))
    if target is None:
        target = final
    if not _moved(0.0 if of_final else initial, target):
        raise MeasureError("the output did not move")
    band = tolerance * abs(target if of_final else target - initial)
    if np.ptp(v[final_zone]) > band:
        raise NotSettledError("the output has not settled by the end of the window")
    if abs(final - target) > band:
        raise MeasureError(f"the output rests {(final - target) * 1e3:.3g} mV from its target, outside the band")
    return _last_exit(t, v, target, band, start) - start


def _last_exit(t, v, target, band, start):
    """Time after which v stays within band of target, or start where it never leaves."""
    outside = np.nonzero(np.abs(v - target) > band)[0]
    if outside.size == 0:
        return float(start)
    last = outside[-1]
    if last + 1 >= t.size:
        raise NotSettledError("the output leaves the band at the end of the window")
    level = target + band if v[last] > target else target - band
    fraction = (level - v[last]) / (v[last + 1] - v[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]))


def recovery_time(time, value, start, end, level, band, tail=0.05):
    """Time from start until value stays within a fixed band about level; 0 if it never leaves.

    A value that is outside the band anywhere in the last share `tail` of the
    window has not recovered and raises.
    """
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("recovery window lies outside the record")
    inside = (time >= start) & (time <= end)
    t, v = time[inside], value[inside]
    if t.size < 2:
        raise MeasureError("recovery window holds too few points")
    rest = v[t >= end - tail * (end - start)]
    if np.any(np.abs(rest - level) > band):
        worst = rest[np.argmax(np.abs(rest - level))] - level
        raise MeasureError(f"the output rests {worst * 1e3:.3g} mV from its level at the end of the window, outside the band")
    return _last_exit(t, v, level, band, start) - start


def peak_excursion(time, value, start, end, level):
    """Largest departure of value from level within a window, with its sign."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("window lies outside the record")
    v = value[(time >= start) & (time <= end)] - level
    if v.size == 0:
        raise MeasureError("the window holds no point")
    return float(v[np.argmax(np.abs(v))])


def time_mean(time, value, start, end):
    """Mean of value over time from start to end, with the ends interpolated.

    Weighted by time, since the simulator crowds its steps around every edge.
    """
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("window lies outside the record")
    inside = (time > start) & (time < end)
    t = np.concatenate([[start], time[inside], [end]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]])
    return float(np.trapezoid(v, t) / (end - start))


def _edge_levels(time, value, edges, start, end, window):
    """(edge, level before it) for each edge from start to end less window; raises where none counts."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("window lies outside the record")
    counted = [at for at in edges if start <= at <= end - window]
    if not counted:
        raise MeasureError(f"no edge between {start * 1e6:.4g} and {(end - window) * 1e6:.4g} us")
    levels = []
    for at in counted:
        if at - window < time[0]:
            raise MeasureError(f"the record holds no level before the edge at {at * 1e6:.4g} us")
        levels.append((at, time_mean(time, value, at - window, at)))
    return levels


def edge_disturbance(time, value, edges, start, end, window):
    """Largest departure of value within window after each edge, from its level before that edge, with its sign.

    The edges counted are those from start to end less window, so that each one's
    window lies in the span. The level is value's time mean over the window
    before the edge, which a slow drift across the span leaves out. Raises where
    no edge counts.
    """
    peaks = [peak_excursion(time, value, at, at + window, level)
             for at, level in _edge_levels(time, value, edges, start, end, window)]
    return max(peaks, key=abs)


def edge_recovery(time, value, edges, start, end, window, band):
    """Longest time after a counted edge (as edge_disturbance counts them) until value last lies outside
    level plus or minus band within the window; 0 for an edge that never leaves the band."""
    longest = 0.0
    for at, level in _edge_levels(time, value, edges, start, end, window):
        inside = (time > at) & (time <= at + window)
        out = time[inside][np.abs(value[inside] - level) > band]
        if out.size:
            longest = max(longest, float(out[-1] - at))
    return longest


def tail_mean(time, value, start, end, tail=0.05):
    """Mean of value over the last share `tail` of a window."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("window lies outside the record")
    zone = (time >= end - tail * (end - start)) & (time <= end)
    if not np.any(zone):
        raise MeasureError("the tail of the window holds no point")
    return float(np.mean(value[zone]))


def _step(time, value, start, end, tail=0.05):
    """The window of a step response, with its value at start and its final value."""
    inside = (time >= start) & (time <= end)
    t, v = time[inside], value[inside]
    if t.size < 3:
        raise MeasureError("step window holds too few points")
    initial = np.interp(start, time, value)
    final = tail_mean(time, value, start, end, tail)
    if not _moved(initial, final):
        raise MeasureError("the output did not move")
    return v, initial, final


def overshoot_pct(time, value, start, end, tail=0.05):
    """Peak excursion past the final value, as a share of the step."""
    v, initial, final = _step(time, value, start, end, tail)
    step = final - initial
    peak = np.max(v) if step > 0 else np.min(v)
    return float(max(0.0, (peak - final) / step * 100.0))


def ringing_pct(time, value, start, end, tail=0.05):
    """Largest fall from a peak to a later valley, as a share of the step.

    A monotonic step gives zero; a response that overshoots and settles back
    gives its overshoot; a response that rings under its final value, as a
    doublet's slow tail allows, gives the first peak less the valley after it.
    """
    v, initial, final = _step(time, value, start, end, tail)
    progress = (v - initial) / (final - initial)
    return float(np.max(np.maximum.accumulate(progress) - progress) * 100.0)
