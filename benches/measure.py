"""Waveform measurements shared by the RODAC benches."""

import pathlib

import numpy as np


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file into a dict of arrays.

    Both layouts are accepted: a time column before each vector (the default)
    and one time column for all (wr_singlescale). The keys come from the
    header line (wr_vecnames), from `names` when there is none, or else are
    v1, v2, ... in column order. The scale is always under "time". Raises
    ValueError for a missing or empty file, ragged rows, text or non-finite
    numbers among the data, time columns that disagree, or `names` that do
    not match the header.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise ValueError(f"{path} is empty")

    header = None
    if not _numeric(rows[0][0]):
        header = rows.pop(0)
        if any(_numeric(name) for name in header):
            raise ValueError(f"{path} has a number among its header names")
        if not rows:
            raise ValueError(f"{path} has a header and no data")

    width = len(rows[0])
    if width < 2:
        raise ValueError(f"{path} has a single column")
    for number, row in enumerate(rows, start=2 if header else 1):
        if len(row) != width:
            raise ValueError(f"{path}: data row {number} has {len(row)} columns, expected {width}")
    if header is not None and len(header) != width:
        raise ValueError(f"{path}: header has {len(header)} names for {width} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path} has text among its data") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} has NaN or infinite values")

    # layout
    if header is not None:
        paired = width % 2 == 0 and all(name == header[0] for name in header[0::2])
        vectors = header[1::2] if paired else header[1:]
        if names is not None and list(names) != vectors:
            raise ValueError(f"{path} holds {vectors}, not {list(names)}")
    elif names is not None:
        names = list(names)
        if width == 2 * len(names):
            paired = True
        elif width == len(names) + 1:
            paired = False
        else:
            raise ValueError(f"{path} has {width} columns, which do not fit {len(names)} vectors")
        vectors = names
    else:
        paired = width % 2 == 0 and all(np.array_equal(data[:, 0], data[:, column])
                                        for column in range(0, width, 2))
        count = width // 2 if paired else width - 1
        vectors = [f"v{index + 1}" for index in range(count)]

    if paired:
        for column in range(2, width, 2):
            if not np.array_equal(data[:, 0], data[:, column]):
                raise ValueError(f"{path}: time column {column + 1} differs from the first")
        values = data[:, 1::2]
    else:
        values = data[:, 1:]
    if len(set(vectors)) != len(vectors) or "time" in vectors:
        raise ValueError(f"{path} repeats a vector name or uses 'time' for a vector")

    result = {"time": data[:, 0].copy()}
    for index, name in enumerate(vectors):
        result[name] = values[:, index].copy()
    return result


def _numeric(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if len(t) != len(v):
        raise ValueError(f"time has {len(t)} samples and value {len(v)}")
    if len(t) < 2:
        raise ValueError("fewer than 2 samples")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("NaN or infinity in the waveform")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    return t, v


def _sequence(times, label):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1:
        raise ValueError(f"{label} must be one-dimensional")
    if not np.isfinite(times).all():
        raise ValueError(f"NaN or infinity in {label}")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{label} are not in rising order")
    return times


def edges(t, v, level, rising=True):
    """Times at which v crosses level, rising or falling, in order.

    A sample counts as high when it is strictly above level, and the crossing
    is interpolated linearly between the two samples around it, so rising
    and falling edges always alternate. Time may repeat but never decrease.
    """
    t, v = _waveform(t, v)
    high = v > level
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    before, after = v[index], v[index + 1]
    fraction = (level - before) / (after - before)
    return t[index] + fraction * (t[index + 1] - t[index])


def periods(edge_times):
    """Intervals between successive edges."""
    edge_times = _sequence(edge_times, "edge times")
    if len(edge_times) < 2:
        raise ValueError("fewer than 2 edges")
    return np.diff(edge_times)


def frequency(t, v, level):
    """Frequency from the mean period of the whole cycles between rising edges."""
    rising = edges(t, v, level, rising=True)
    if len(rising) < 2:
        raise ValueError(f"fewer than 2 rising edges through {level}")
    return float(1.0 / np.mean(periods(rising)))


def duty_cycle(t, v, level):
    """Percent of each whole period (rising edge to rising edge) spent above
    level, averaged over the whole periods."""
    rising = edges(t, v, level, rising=True)
    falling = edges(t, v, level, rising=False)
    if len(rising) < 3:
        raise ValueError(f"fewer than two whole periods through {level}")

    # the falling edge inside each period
    inside = np.searchsorted(falling, rising[:-1], side="right")
    if len(falling) == 0 or inside[-1] >= len(falling):
        raise ValueError("a whole period has no falling edge")
    fall = falling[inside]
    high = fall - rising[:-1]
    return float(np.mean(high / np.diff(rising)) * 100.0)


def phase_errors(ref_edges, fb_edges):
    """FB edge time minus REF edge time for each REF edge (positive when FB lags).

    Each REF edge is paired with the nearest FB edge within half the median
    REF period (a tie goes to the earlier FB edge). The first and last REF
    edges are dropped when they have no FB edge in reach, any other REF
    edge without one raises. Returns (REF edge times, errors) of the pairs.
    """
    ref = _sequence(ref_edges, "REF edges")
    fb = _sequence(fb_edges, "FB edges")
    if len(ref) == 0 or len(fb) == 0:
        raise ValueError("no REF or no FB edges")
    if len(ref) < 2:
        raise ValueError("a REF period needs 2 REF edges")
    reach = 0.5 * np.median(np.diff(ref))

    # nearest FB edge on either side
    after = np.clip(np.searchsorted(fb, ref, side="left"), 0, len(fb) - 1)
    before = np.clip(after - 1, 0, len(fb) - 1)
    late = fb[after] - ref
    early = fb[before] - ref
    error = np.where(np.abs(early) <= np.abs(late), early, late)
    paired = np.abs(error) <= reach

    inner = paired[1:-1]
    if not inner.all():
        missing = ref[1:-1][~inner][0]
        raise ValueError(f"REF edge at {missing:.6g} s has no FB edge within {reach:.3g} s")
    return ref[paired], error[paired]


def _after_step(t, e, t_step, final=None):
    t = np.asarray(t, dtype=float)
    e = np.asarray(e, dtype=float)
    if t.shape != e.shape or t.ndim != 1:
        raise ValueError("time and sequence must be one-dimensional and of one length")
    if not (np.isfinite(t).all() and np.isfinite(e).all()):
        raise ValueError("NaN or infinity in the sequence")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    later = t > t_step
    if not later.any():
        raise ValueError(f"no samples after {t_step:.6g} s")
    if final is None:
        tail = e[later]
        final = float(np.mean(tail[-max(1, len(tail) // 4):]))
    elif not np.isfinite(final):
        raise ValueError("final value is not finite")
    return t, e, later, float(final)


def settling_time(t, e, t_step, tolerance, final=None):
    """Time from t_step until e last leaves final +- tolerance (in the units of e).

    final, unless given, is the mean of the last quarter of the samples after t_step. The
    exit is interpolated linearly between the last sample outside the band
    and the next one. Raises when the last sample is still outside.
    """
    if not tolerance > 0:
        raise ValueError("tolerance must be positive")
    t, e, later, final = _after_step(t, e, t_step, final)
    times, values = t[later], e[later]
    outside = np.abs(values - final) > tolerance
    if outside[-1]:
        raise ValueError(f"never settles within {tolerance:.3g} of {final:.6g}")
    if not outside.any():
        return 0.0

    last = np.flatnonzero(outside)[-1]
    bound = final + tolerance if values[last] > final else final - tolerance
    start, stop = values[last], values[last + 1]
    fraction = (bound - start) / (stop - start)
    exit_time = times[last] + fraction * (times[last + 1] - times[last])
    return float(exit_time - t_step)


def overshoot_pct(t, e, t_step, initial=None, final=None):
    """Peak excursion of e past its final value, in the direction of the step,
    in percent of the step (final - initial).

    final is taken as in settling_time, initial is the mean of the samples
    before t_step unless given (give it for a sequence that jumps at the step
    and decays back, such as a phase error). Returns 0 when e never passes final.
    """
    t, e, later, final = _after_step(t, e, t_step, final)
    if initial is None:
        if later.all():
            raise ValueError(f"no samples before {t_step:.6g} s to give the initial value")
        initial = float(np.mean(e[~later]))
    step = final - initial
    tail = e[later]
    if step == 0 or abs(step) < 1e-9 * np.max(np.abs(tail - initial)):
        raise ValueError("the step is zero")
    peak = (np.max(tail) - final) if step > 0 else (final - np.min(tail))
    return float(max(peak, 0.0) / abs(step) * 100.0)


def worst(values, key=abs):
    """The value with the largest key. Equal keys are settled by the larger
    value, so the order of the values never changes the answer."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    if any(value != value for value in values):
        raise ValueError("NaN among the values")
    return max(values, key=lambda value: (key(value), value))


def band_overlap_pct(table, f_low=400e6, f_high=800e6):
    """Least overlap in percent between adjacent bands, over the pairs of which
    either band reaches into [f_low, f_high].

    table holds (f_min, f_max) for each band in order. The overlap of bands b
    and b+1 is (f_max[b] - f_min[b+1]) / (f_max[b] - f_min[b]) * 100, negative
    for a gap.
    """
    bands = np.asarray(table, dtype=float)
    if bands.ndim != 2 or bands.shape[1] != 2:
        raise ValueError("table must hold (f_min, f_max) pairs")
    if len(bands) < 2:
        raise ValueError("fewer than 2 bands")
    if not np.isfinite(bands).all():
        raise ValueError("NaN or infinity in the band table")
    low, high = bands[:, 0], bands[:, 1]
    if np.any(high <= low):
        raise ValueError(f"band {int(np.flatnonzero(high <= low)[0])} has f_max <= f_min")
    if np.any(np.diff(low) <= 0) or np.any(np.diff(high) <= 0):
        raise ValueError("bands are not in rising order")

    reaches = (high >= f_low) & (low <= f_high)
    pairs = np.flatnonzero(reaches[:-1] | reaches[1:])
    if len(pairs) == 0:
        raise ValueError(f"no band reaches into {f_low:.4g} to {f_high:.4g} Hz")
    overlap = (high[pairs] - low[pairs + 1]) / (high[pairs] - low[pairs]) * 100.0
    return float(np.min(overlap))


def lock_error(ref_edges, fb_edges, last=32):
    """Largest |FB - REF| over the last `last` paired REF edges."""
    if last < 1:
        raise ValueError("last must be at least 1")
    _, errors = phase_errors(ref_edges, fb_edges)
    if len(errors) < last:
        raise ValueError(f"{len(errors)} paired REF edges, {last} needed")
    return float(abs(worst(errors[-last:])))


def unmatched_edges(expected, seen, delay, reach):
    """Edges of `expected` that have no edge of `seen` within reach of expected + delay."""
    expected = _sequence(expected, "expected edges")
    seen = _sequence(seen, "seen edges")
    if not reach > 0:
        raise ValueError("reach must be positive")
    if len(seen) == 0:
        return expected.copy()
    due = expected + delay
    after = np.clip(np.searchsorted(seen, due), 0, len(seen) - 1)
    before = np.clip(after - 1, 0, len(seen) - 1)
    nearest = np.minimum(abs(seen[after] - due), abs(seen[before] - due))
    return expected[nearest > reach]
