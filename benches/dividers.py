#!/usr/bin/env python3
"""Divider benches: divide-by-M restart and count, divide-by-2 and divide-by-L."""

import argparse
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import measure  # noqa: E402
import spice  # noqa: E402

M_VALUES = (4, 5, 6, 7, 8)
REF_PERIOD = 10e-9
SEARCH_M = 6

# CKV edges at offsets from the aperture found at M = 6, on both sides of it for every M
APERTURE_CASES = ([(6, offset * 1e-12) for offset in (-10, -3, 3, 10)]
                  + [(m, offset * 1e-12) for m in (4, 5, 7, 8) for offset in (-30, -8, 8, 30)])
# Each count runs two REF periods, to the second FB edge. A second token or a lost one shows within
# the M cycles after the first FB edge, and the ring is synchronous once the synchronizer has settled.
APERTURE_CYCLES = 2
RELEASES_PER_RUN = 4

# highest CKV the band search can reach, per corner
FMAX_TEST = {"tt": 1.5e9, "ss": 1.2e9, "ff": 1.5e9, "ss_cold": 1.2e9, "ff_hot": 1.5e9,
             "tt_rc_high": 1.5e9, "tt_rc_low": 1.5e9}
FMAX_DEFAULT = 1.2e9
LOW_TEST = 300e6
PERIOD_CYCLES = 2


CPU_SECONDS = {}


def run(text, workdir, name):
    """spice.run, with the CPU time of each deck kept for the development printout."""
    started = spice.cpu_seconds()
    values = spice.run(text, workdir, name)
    CPU_SECONDS[name] = CPU_SECONDS.get(name, 0.0) + spice.cpu_seconds() - started
    return values


def need(values, name):
    if name not in values:
        raise spice.SimError(f"measurement {name} is missing")
    return values[name]


def deck(ctx, name, settings=None):
    """A bench deck with the corner's models and cells after its title, and its settings replaced.

    settings maps the start of a line (a let or compose statement) to the rest of that line.
    """
    lines = (HERE / f"{name}.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    for start, rest in (settings or {}).items():
        hits = [index for index, line in enumerate(body) if line.strip().startswith(start)]
        if len(hits) != 1:
            raise spice.SimError(f"{name}.sp has {len(hits)} lines starting with '{start}'")
        body[hits[0]] = f"{start} {rest}"
    return "\n".join([lines[0], ctx.preamble(), *body, ""])


def waves(path):
    return measure.read_wrdata(path, ["v(ckref)", "v(restart)", "v(fb)", "v(ckv)"])


# decisions

def release_time(time, restart, level):
    """The last fall of RESTART, the release."""
    falls = measure.edges(time, restart, level, rising=False)
    if len(falls) == 0:
        raise ValueError("RESTART never falls")
    return float(falls[-1])


def due_edge(ref_edges, release):
    """The REF edge after the one that released RESTART, which the first FB edge is due at."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    before = ref_edges[ref_edges < release]
    after = ref_edges[ref_edges > release]
    if len(before) == 0 or len(after) == 0:
        raise ValueError("no REF edge on each side of the release")
    return float(after[0])


def restart_error(fb_edges, ref_edges, release):
    """First FB edge after the release minus the REF edge it is due at."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    after = fb_edges[fb_edges > release]
    if len(after) == 0:
        raise ValueError("no FB edge after the release")
    return float(after[0]) - due_edge(ref_edges, release)


def count_ok(fb_edges, release, stop, m, period, due=None):
    """One FB edge every M CKV periods from the release to stop, the first within a period of due."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    if not stop > release or not period > 0 or m < 1:
        raise ValueError("bad count window")
    seen = fb_edges[(fb_edges > release) & (fb_edges <= stop)]
    if len(seen) < 2:
        return False
    step = m * period
    if due is not None and abs(seen[0] - due) >= period:
        return False
    if np.any(np.abs(np.diff(seen) - step) > 0.25 * period):
        return False
    return len(seen) == int((stop - seen[0]) // step) + 1


def restart_bounds(samples, period):
    """Earliest and latest first FB edge, from (offset, error) pairs taken on both sides of the aperture.

    The error follows the CKV edge, so error less offset takes one value on each side of the
    aperture, a CKV period apart. The aperture lies between the offsets of the two sides, and
    each end is taken at the side of that gap that widens the range. Pairs on one side only, or
    values that do not split so, fail.
    """
    if not period > 0:
        raise ValueError("period must be positive")
    samples = sorted(samples, key=lambda pair: pair[1] - pair[0])
    values = np.array([error - offset for offset, error in samples])
    if len(values) < 2 or not np.isfinite(values).all():
        raise ValueError("too few restart samples")
    split = int(np.argmax(np.diff(values))) + 1
    early, late = values[:split], values[split:]
    spread = 0.1 * period
    if np.ptp(early) > spread or np.ptp(late) > spread or abs(late.mean() - early.mean() - period) > spread:
        raise ValueError("restart samples do not fall one CKV period apart on the two sides of the aperture")
    late_offset = max(offset for offset, _ in samples[split:])
    early_offset = min(offset for offset, _ in samples[:split])
    return (float(early.min()) + min(late_offset, early_offset),
            float(late.max()) + max(late_offset, early_offset))


# divide-by-M

def restart_sweep(ctx, cases, cycles, tag):
    """Releases at the given (M, offset) cases; per case M, offset, error, count, release and idd.

    The deck releases four cases of one M in each run, so cases come in runs of four.
    """
    if not cases or len(cases) % RELEASES_PER_RUN:
        raise ValueError("restart cases must come in runs of four")
    settings = {"compose case_m values": " ".join(str(m) for m, _ in cases),
                "compose case_offset values": " ".join(f"({offset:.4e})" for _, offset in cases),
                "let cycles =": str(cycles)}
    workdir = ctx.workdir / tag
    values = run(deck(ctx, "divm_restart", settings), workdir, "divm_restart")
    aperture = need(values, "divm_aperture_edge_s")
    results = []
    for batch in range(len(cases) // RELEASES_PER_RUN):
        group = cases[batch * RELEASES_PER_RUN:(batch + 1) * RELEASES_PER_RUN]
        results += restart_run(workdir / f"divm_restart_batch_{batch}.txt", [m for m, _ in group],
                               ctx.vdd / 2, cycles)
    for index, ((_, offset), result) in enumerate(zip(cases, results)):
        idd = need(values, f"divm_idd_{index}")
        if not idd < 0:
            raise spice.SimError(f"no supply current measured for restart case {index}")
        result.update(offset=offset, idd=idd)
    return aperture, results


def restart_result(edges, m, release, stop):
    """Restart error and FB count of one release, counting FB edges from the release to stop."""
    ref, fb = edges
    period = REF_PERIOD / m
    fb = fb[fb <= stop]
    due = due_edge(ref, release)
    return {"m": m, "period": period, "release": release, "error": restart_error(fb, ref, release),
            "ok": count_ok(fb, release, stop, m, period, due=due)}


def restart_run(path, ms, level, cycles):
    """Results of a waveform with one release for each M in ms, in order.

    Each count ends a CKV period and 1 ns after the REF edge on which its last FB edge is due, and
    must end before RESTART is set again for the next release.
    """
    data = waves(path)
    time = data["time"]
    falls = measure.edges(time, data["v(restart)"], level, rising=False)
    rises = measure.edges(time, data["v(restart)"], level, rising=True)
    if len(falls) != len(ms):
        raise ValueError(f"{len(falls)} releases in a run of {len(ms)}")
    edges = (measure.edges(time, data["v(ckref)"], level), measure.edges(time, data["v(fb)"], level))
    results = []
    for release, m in zip(falls, ms):
        stop = due_edge(edges[0], release) + (cycles - 1) * REF_PERIOD + REF_PERIOD / m + 1e-9
        later = rises[rises > release]
        end = later[0] if len(later) else time[-1]
        if stop > end:
            raise ValueError(f"the count after the release at {release:.4g} s is cut short")
        results.append(restart_result(edges, m, float(release), stop))
    return results


def restart_rule(data, level):
    """CKV edges from each release to its first FB edge, and FB's delay after the last of them.

    A release just after the synchronizer's aperture counts from the next CKV edge, one just before it
    from the edge before the release, so across the aperture the count takes two values a period apart.
    """
    time = data["time"]
    releases = measure.edges(time, data["v(restart)"], level, rising=False)
    ckv = measure.edges(time, data["v(ckv)"], level)
    fb = measure.edges(time, data["v(fb)"], level)
    rule = []
    for release in releases:
        after = fb[fb > release]
        if len(after) == 0:
            raise ValueError(f"no FB edge after the release at {release:.4g} s")
        clocks = ckv[(ckv > release) & (ckv < after[0])]
        if len(clocks) == 0:
            raise ValueError(f"no CKV edge between the release at {release:.4g} s and FB")
        rule.append((len(clocks), float(after[0] - clocks[-1])))
    if not rule:
        raise ValueError("no release in the restart waveform")
    return rule


def behavioural_restart(ctx, m):
    """Preload and FB delay of the settling run's divider, fitted to this corner's divide-by-M.

    The behavioural divider counts M - preload CKV edges after the release, so it takes the count of
    a release on the late side of the aperture, which is where nearly every release falls.
    """
    cases = [(m, offset * 1e-12) for offset in (-10, -3, 3, 10)]
    restart_sweep(ctx, cases, APERTURE_CYCLES, "divm_rule")
    rule = restart_rule(waves(ctx.workdir / "divm_rule" / "divm_restart_batch_0.txt"), ctx.vdd / 2)
    counts = sorted({count for count, _ in rule})
    if len(counts) > 2 or counts[-1] - counts[0] > 1:
        raise spice.SimError(f"divide-by-{m} restart counts {counts} do not straddle one aperture")
    preload = m - counts[-1]
    if not -m < preload < m:
        raise spice.SimError(f"divide-by-{m} restart count {counts[-1]} gives no preload")
    return preload, float(np.median([delay for _, delay in rule]))


def period_figures(ctx):
    top = FMAX_TEST.get(ctx.corner, FMAX_DEFAULT)
    cases = [(4, top), (8, top), (4, LOW_TEST)]
    settings = {"compose case_m values": " ".join(str(m) for m, _ in cases),
                "compose case_freq values": " ".join(f"{f:.6e}" for _, f in cases),
                "let cycles =": f"{PERIOD_CYCLES}"}
    workdir = ctx.workdir / "divm_periods"
    run(deck(ctx, "divm_periods", settings), workdir, "divm_periods")
    half = ctx.vdd / 2
    ok = []
    for index, (m, freq) in enumerate(cases):
        data = waves(workdir / f"divm_periods_{index}.txt")
        time = data["time"]
        release = release_time(time, data["v(restart)"], half)
        fb = measure.edges(time, data["v(fb)"], half)
        ok.append(count_ok(fb, release, time[-1], m, 1 / freq))
    return {"divm_fmax_test_mhz": top / 1e6, "divm_fmax_ok": int(ok[0] and ok[1]), "divm_f300_ok": int(ok[2])}


def divm_figures(ctx):
    _, results = restart_sweep(ctx, APERTURE_CASES, APERTURE_CYCLES, "divm_aperture")
    figures = {"divm_aperture_positions": len(results),
               "divm_aperture_failures": sum(not r["ok"] for r in results)}
    search = [r for r in results if r["m"] == SEARCH_M]

    inside, worst = True, 0.0
    for m in M_VALUES:
        mine = [r for r in results if r["m"] == m]
        period = REF_PERIOD / m
        early, late = restart_bounds([(r["offset"], r["error"]) for r in mine], period)
        sample = max((r["error"] for r in mine), key=abs)
        figures[f"divm_restart_error_ps_m{m}"] = sample * 1e12
        figures[f"divm_restart_early_ps_m{m}"] = early * 1e12
        figures[f"divm_restart_late_ps_m{m}"] = late * 1e12
        figures[f"divm_restart_centre_ps_m{m}"] = (early + late) / 2 * 1e12
        inside = inside and -period < early and late < period
        worst = max(worst, early, late, key=abs)
    figures["divm_restart_error_ps"] = worst * 1e12
    figures["divm_restart_in_period"] = int(inside)
    figures["divm_power_uw"] = -np.mean([r["idd"] for r in search]) * ctx.vdd * 1e6
    figures.update(period_figures(ctx))
    figures["divm_ok"] = int(figures["divm_aperture_failures"] == 0 and figures["divm_fmax_ok"]
                             and figures["divm_f300_ok"] and inside)
    return figures


# divide-by-2 and divide-by-L

def div2_figures(ctx):
    values = run(deck(ctx, "div2"), ctx.workdir, "div2")
    figures = {"div2_duty_pct": need(values, "duty_pct")}

    # each divider with its buffer lightly loaded, then what the two 200 fF loads add
    values = run(deck(ctx, "divl_power"), ctx.workdir, "divl_power")
    loaded = light = 0.0
    for name in ("div2", "divl"):
        figures[f"{name}_power_uw"] = -need(values, f"{name}_idd_light") * ctx.vdd * 1e6
        loaded -= need(values, f"{name}_idd") * ctx.vdd * 1e6
        light -= need(values, f"{name}_idd_light") * ctx.vdd * 1e6
    figures["div_output_loads_power_uw"] = loaded - light
    return figures


def shortest_pulses(time, wave, level, spans, period):
    """Shortest CKADC pulse over the enable windows, and its ratio to the pulse that L allows.

    spans holds (on, off, L) of each window. A pulse counts for a window when it overlaps the
    window or starts within three divided periods after it closes.
    """
    crossings = np.sort(np.concatenate([measure.edges(time, wave, level, rising=True),
                                        measure.edges(time, wave, level, rising=False)]))
    shortest, ratio, count = float("inf"), float("inf"), 0
    for start, end in zip(crossings, crossings[1:]):
        width = end - start
        touching = [l for on, off, l in spans if start < off + 3 * l * period and end > on]
        if not touching:
            continue
        count += 1
        shortest = min(shortest, width)
        ratio = min(ratio, width / (min(touching) * period / 2))
    return shortest, ratio, count


def divl_figures(ctx):
    values = run(deck(ctx, "divl_sequence"), ctx.workdir, "divl_sequence")
    period = 1 / need(values, "divl_ckd_hz")
    spans = [(need(values, f"divl_on_{k}"), need(values, f"divl_off_{k}"), 1 << int(need(values, f"divl_lsel_{k}")))
             for k in range(3)]
    data = measure.read_wrdata(ctx.workdir / "divl_ckadc.txt", ["v(ckadc)"])
    shortest, ratio, count = shortest_pulses(data["time"], data["v(ckadc)"], ctx.vdd / 2, spans, period)
    if count < 6:
        raise spice.SimError("divide-by-L produced too few CKADC pulses")
    return {"divl_min_pulse_ns": shortest * 1e9, "divl_min_pulse_ratio": ratio,
            "divl_pulses": count, "divl_pulse_ok": int(ratio > 0.8)}


def figures(ctx):
    result = {}
    result.update(divm_figures(ctx))
    result.update(div2_figures(ctx))
    result.update(divl_figures(ctx))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--part", default="all", choices=["all", "divm", "div2", "divl"])
    parser.add_argument("--folder", default="dividers", help="run folder under build/dev, one for each corner")
    args = parser.parse_args()
    ctx = spice.development_context(args.corner, spice.ROOT / "build" / "dev" / args.folder / args.corner)
    parts = {"all": figures, "divm": divm_figures, "div2": div2_figures, "divl": divl_figures}
    started = spice.cpu_seconds()
    for name, value in parts[args.part](ctx).items():
        print(f"{name} = {value:.6g}")
    for name, seconds in CPU_SECONDS.items():
        print(f"cpu_s_{name} = {seconds:.1f}")
    print(f"cpu_s_dividers = {spice.cpu_seconds() - started:.1f}")


if __name__ == "__main__":
    main()
