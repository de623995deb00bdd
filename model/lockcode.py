import numpy as np

from model.loop import BANDS, TABLE_CODES, Corner

SEARCH_CODE = 118
TOP_CODE = 905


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


def search(probe, f_target):
    """Band and fine code that hold f_target, with probe(band, code) giving the frequency in Hz.

    The band is found as the logic finds it, by a binary search on four bits with trials at
    fine code 118 (a trial band is kept when it runs at or below the target). The chosen band
    must hold f_target between codes 118 and 905, otherwise ValueError is raised. The fine code
    is interpolated linearly in code between the band's table points and rounded.
    """
    band = 0
    for bit in reversed(range(4)):
        trial = band | 1 << bit
        if probe(trial, SEARCH_CODE) <= f_target:
            band = trial

    low = probe(band, SEARCH_CODE)
    high = probe(band, TOP_CODE)
    if not low <= f_target <= high:
        raise ValueError(
            f"{f_target / 1e6:.3f} MHz is not held by band {band} between codes "
            f"{SEARCH_CODE} and {TOP_CODE} ({low / 1e6:.3f} to {high / 1e6:.3f} MHz)")

    row = [probe(band, code) for code in TABLE_CODES]
    fine = int(np.floor(np.interp(f_target, row, TABLE_CODES) + 0.5))
    return band, fine


def lock_code(table, f_target):
    """search() over a whole DCO table."""
    rows = _rows(table)
    return search(lambda band, code: float(np.interp(code, TABLE_CODES, rows[band])), f_target)
