import numpy as np

from model import fixed
from model.loop import BANDS, TABLE_CODES, Corner

SEARCH_CODE = fixed.SEARCH_CODE
TOP_BAND = BANDS - 1


def _rows(table):
    if isinstance(table, Corner):
        return table.dco_table
    if isinstance(table, dict):
        table = [table[band] for band in range(BANDS)]
    rows = np.asarray(table, dtype=float)
    if rows.shape != (BANDS, len(TABLE_CODES)):
        raise ValueError(f"DCO table must be {BANDS} by {len(TABLE_CODES)}, got {rows.shape}")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows, axis=1) <= 0):
        raise ValueError("DCO table must be finite and rise with the fine code")
    return rows


def search_trials(slow, band=None, retried=False):
    """Trials of the logic's band search, in order, as (band, code) pairs.

    slow(band, code) is the decision of one trial: True when the DCO runs below the target
    (the majority of the last nine signs is REF first). With band None the search starts with
    the binary search on four bits at SEARCH_CODE; with a band it starts at that band's fine
    trials, as after a move to the neighbour band, and retried tells whether the one move allowed
    is spent. Returns (trials, result, retried), where result is (band, start code) for
    acquisition, or None for cal_fail.
    """
    trials = []

    def trial(trial_band, code):
        trials.append((trial_band, code))
        return bool(slow(trial_band, code))

    if band is None:
        band = 0
        for bit in (8, 4, 2, 1):
            if trial(band | bit, SEARCH_CODE):
                band |= bit

    half, low, high = fixed.FINE_TRIALS
    confirm_low, confirm_high = fixed.CONFIRM_CODES
    while True:
        upper_half = trial(band, half)
        upper_quarter = trial(band, high if upper_half else low)
        start = 512 * upper_half + 256 * upper_quarter + 128
        if not trial(band, confirm_low):
            if retried or band == 0:
                return trials, None, retried
            band, retried = band - 1, True
            continue
        if trial(band, confirm_high):
            if retried or band == TOP_BAND:
                return trials, None, retried
            band, retried = band + 1, True
            continue
        return trials, (band, start), retried


def neighbour(slow, band, up, retried):
    """The move after an acquisition time-out or rail: the neighbour band's fine trials and
    confirms, or cal_fail when the move is spent or there is no band that way."""
    if retried or (band == TOP_BAND if up else band == 0):
        return [], None, retried
    return search_trials(slow, band + 1 if up else band - 1, True)


def search(probe, f_target):
    """Band and fine code that hold f_target, with probe(band, code) giving the frequency in Hz.

    The band is found as the logic finds it (search_trials), with a trial slow when the DCO runs
    at or below the target. A search that ends in cal_fail raises ValueError. The fine code is
    interpolated linearly in code between the band's table points and rounded.
    """
    _, result, _ = search_trials(lambda band, code: probe(band, code) <= f_target)
    if result is None:
        raise ValueError(f"{f_target / 1e6:.3f} MHz: the band search ends in cal_fail")
    band = result[0]
    row = [probe(band, code) for code in TABLE_CODES]
    if not row[0] <= f_target <= row[-1]:
        raise ValueError(f"{f_target / 1e6:.3f} MHz is outside band {band}'s table")
    fine = int(np.floor(np.interp(f_target, row, TABLE_CODES) + 0.5))
    return band, fine


def lock_code(table, f_target):
    """search() over a whole DCO table."""
    rows = _rows(table)
    return search(lambda band, code: float(np.interp(code, TABLE_CODES, rows[band])), f_target)
