"""Cold-start lock time of the logic in Verilator, closed around the phase-domain model of one corner."""

import math
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "logicbench" / "rodac_logicbench"
SOURCES = [ROOT / "rtl", ROOT / "tb" / "logic"]

T_REF = 10e-9
RATIOS = range(4, 9)
BANDS = 16
TABLE_POINTS = 5
STAGES = 31
DEFAULT_PFD_RESET = 0.7e-9


def check_binary(binary=BINARY, sources=SOURCES):
    """Raise unless the harness exists and is newer than every logic and bench source."""
    binary = pathlib.Path(binary)
    if not binary.is_file():
        raise RuntimeError(f"{binary.relative_to(ROOT) if binary.is_relative_to(ROOT) else binary} is missing: "
                           "run make logicbench")
    built = binary.stat().st_mtime
    for folder in sources:
        for path in pathlib.Path(folder).iterdir():
            if path.is_file() and path.stat().st_mtime > built:
                raise RuntimeError(f"{binary.name} is older than {path.name}: run make logicbench")


def _values(values, count, what):
    values = [float(value) for value in values]
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise ValueError(f"{what} needs {count} finite values")
    return values


def corner_text(corner):
    """The harness's corner file for a model.loop.Corner."""
    table = [_values(row, TABLE_POINTS, "a DCO table row") for row in corner.dco_table]
    if len(table) != BANDS:
        raise ValueError(f"the DCO table needs {BANDS} bands")
    up = _values(corner.t2d_thresholds, STAGES, "the REF-first T2D staircase")
    down = corner.thresholds_dn if getattr(corner, "thresholds_dn", None) is not None else up
    down = _values(down, STAGES, "the FB-first T2D staircase")

    steps = getattr(corner, "dither_steps", None)
    if steps is None:
        d0 = getattr(corner, "stage_delay", corner.d0)
        steps = [k * 5 * d0 / 8 for k in range(8)]
    steps = _values(steps, 8, "the dither")
    pfd_reset = float(getattr(corner, "pfd_reset", DEFAULT_PFD_RESET))

    lines = [f"name {corner.name or 'corner'}"]
    for band, row in enumerate(table):
        lines.append(f"dco {band} " + " ".join(f"{value:.9e}" for value in row))
    lines.append(f"pole {float(corner.pole_hz):.9e}")
    lines.append("t2d_up " + " ".join(f"{value:.6e}" for value in up))
    lines.append("t2d_dn " + " ".join(f"{value:.6e}" for value in down))
    lines.append("dither " + " ".join(f"{value:.6e}" for value in steps))
    lines.append(f"pfd_reset {pfd_reset:.6e}")
    for m in RATIOS:
        lines.append(f"restart {m} {float(corner.restart(m)):.6e}")
    startup = getattr(corner, "startup", None)
    if startup is not None:
        lines.append("startup " + " ".join(f"{time:.6e} {scale:.6e}" for time, scale in startup_points(startup)))
    return "\n".join(lines) + "\n"


def startup_points(startup):
    """(time, scale) pairs of a start-up record (times, scales); times from zero and rising, scales not negative."""
    times, scales = startup
    times, scales = [float(value) for value in times], [float(value) for value in scales]
    if len(times) != len(scales) or len(times) < 2:
        raise ValueError("a start-up record needs equal times and scales, two or more")
    if not all(math.isfinite(value) for value in times + scales):
        raise ValueError("a start-up record holds a value that is not finite")
    if times[0] < 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("start-up times must start from zero or later and rise")
    if min(scales) < 0:
        raise ValueError("a start-up scale is negative")
    return list(zip(times, scales))


def write_corner(corner, path):
    path = pathlib.Path(path)
    path.write_text(corner_text(corner))
    return path


def parse_lock(text, ratios=RATIOS):
    """Lock time in seconds by M from the harness's lock lines; infinity where it did not lock, or lost lock."""
    times = {}
    for line in text.splitlines():
        if not line.startswith("lock "):
            continue
        found = re.fullmatch(r"lock ([4-8]) (?:(\d+)|none(?: cal_fail)?|lost \d+)", line.strip())
        if not found:
            raise ValueError(f"unreadable lock line: {line!r}")
        m = int(found.group(1))
        if m in times:
            raise ValueError(f"M = {m} reported twice")
        times[m] = int(found.group(2)) * T_REF if found.group(2) is not None else math.inf
    missing = sorted(set(ratios) - set(times))
    if missing:
        raise ValueError(f"no lock line for M = {missing}")
    return {m: times[m] for m in ratios}


def lock_times(corner, workdir, ratios=RATIOS):
    """Seconds from reset release to LOCK for each M at M x 100 MHz, from cold start.

    The logic runs the whole sequence (bias settle, band search, acquisition, normalization and the
    lock count) against this corner's DCO table, T2D staircase, dither, PFD reset and divider
    restart, and with the corner's start-up record when it carries one. After LOCK the run holds to the
    record's end; a run that sets cal_fail, neither locks nor sets it within its cycle limit, or drops
    LOCK before the record's end, gives infinity.
    """
    check_binary()
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = write_corner(corner, workdir / "lock.corner").resolve()
    result = subprocess.run([str(BINARY), "lock", str(path)] + [str(m) for m in ratios], cwd=workdir,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"logic bench lock run failed: {result.stderr.strip()}")
    return parse_lock(result.stdout, ratios)
