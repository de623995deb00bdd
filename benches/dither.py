#!/usr/bin/env python3
"""Dither positions of the reference buffer against the T2D's own stage delay."""

import argparse
import concurrent.futures
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parent / "dither.sp"
EDGES = 10
RUNNING = tuple(range(2, 10))
ORDER = (0, 4, 2, 6, 1, 5, 3, 7)
CODES = 8
BITS = 3
CHAIN_STAGES = 4
# positions in d0: DIT times 5/8
STEP_D0 = 5 / 8
POSITION_LIMIT_D0 = 0.02
# code 0 after code 7 against code 0 after code 0, so the select has settled well inside the period
HISTORY_LIMIT_D0 = 0.005
# mismatch samples run side by side, one ngspice process each
WORKERS = 2


def deck(ctx):
    lines = DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    return "\n".join([lines[0], ctx.preamble().rstrip()] + body) + "\n"


def _number(values, name):
    if name not in values:
        raise spice.SimError(f"dither bench printed no {name}")
    return values[name]


def _level(volts, vdd, name):
    if volts < 0.1 * vdd:
        return 0
    if volts > 0.9 * vdd:
        return 1
    raise spice.SimError(f"{name} = {volts:.3f} V is no logic level")


def edges(values, vdd):
    """Code and CKREF to CKREF_D delay of every reference edge, in order."""
    result = []
    for edge in range(1, EDGES + 1):
        delay = _number(values, f"delay_{edge}")
        if not 0 < delay < 5e-9:
            raise spice.SimError(f"edge {edge}: delay {delay:.4g} s was not measured")
        code = sum(_level(_number(values, f"dit{bit}_{edge}"), vdd, f"dit{bit} at edge {edge}") << bit
                   for bit in range(BITS))
        result.append((code, delay))
    return result


def stage_delay(values):
    """d0: the T2D stage delay over two falling and two rising stages of the chain."""
    span = _number(values, "chain_span")
    if not 0 < span < 5e-9:
        raise spice.SimError(f"t2d chain span {span:.4g} s was not measured")
    return span / CHAIN_STAGES


def evaluate(edge_list, d0):
    """Delays by code, each position against DIT 5 d0/8 in d0, the worst, and the history effect."""
    if len(edge_list) != EDGES:
        raise ValueError(f"{len(edge_list)} edges, {EDGES} expected")
    if not d0 > 0:
        raise ValueError(f"d0 = {d0} is not positive")
    running = [edge_list[edge - 1] for edge in RUNNING]
    if tuple(code for code, _ in running) != ORDER:
        raise ValueError(f"running edges carried codes {[code for code, _ in running]}, not {list(ORDER)}")
    delays = [0.0] * CODES
    for code, delay in running:
        delays[code] = delay

    positions = [(delay - delays[0]) / d0 for delay in delays]
    errors = [position - STEP_D0 * code for code, position in enumerate(positions)]

    # edge 1 follows the reset, so its history is not the loop's
    history = max(abs(delay - delays[code]) for code, delay in edge_list[1:])
    return {"delays": delays, "positions": positions, "errors": errors,
            "worst": max(errors, key=abs), "history": history / d0}


def results(values, vdd):
    """Everything the bench reports, from the figures that the deck printed."""
    d0 = stage_delay(values)
    result = evaluate(edges(values, vdd), d0)
    result["d0"] = d0
    result["power"] = -_number(values, "supply") * vdd
    result["slew"] = _number(values, "ckref_d_slew")
    return result


_RUNS = {}


def _simulate(ctx):
    # figures and steps of one corner come from one run
    key = (str(ctx.header), str(ctx.netlist), str(ctx.workdir))
    if key not in _RUNS:
        _RUNS[key] = results(spice.run(deck(ctx), ctx.workdir, "dither"), ctx.vdd)
    return _RUNS[key]


def figures(ctx):
    result = _simulate(ctx)
    out = {f"dither.pos{code}_error_d0": error for code, error in enumerate(result["errors"])}
    out["dither.worst_error_d0"] = result["worst"]
    out["dither.history_d0"] = result["history"]
    out.update({f"dither.delay{code}_ps": delay * 1e12 for code, delay in enumerate(result["delays"])})
    out["dither.d0_ps"] = result["d0"] * 1e12
    out["dither.ckref_d_slew_ps"] = result["slew"] * 1e12
    out["refbuf_dither_power_uw"] = result["power"] * 1e6
    return out


def steps(ctx):
    """Added delay of codes 0 to 7 in seconds, code 0 being zero."""
    delays = _simulate(ctx)["delays"]
    return [delay - delays[0] for delay in delays]


def failed(values):
    return (abs(values["dither.worst_error_d0"]) > POSITION_LIMIT_D0
            or values["dither.history_d0"] > HISTORY_LIMIT_D0)


def mismatch_header(text, seed):
    """A corner header with the kit's mismatch switched on and its own seed."""
    switched, found = re.subn(r"^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    seeded, seeds = re.subn(r"^\.option seed=\d+$", f".option seed={seed}", switched, flags=re.M)
    if found != 1 or seeds != 1:
        raise spice.SimError("the corner header has no single mismatch switch and seed to set")
    return seeded


def sample_context(corner, workdir, seed):
    ctx = spice.development_context(corner, workdir)
    ctx.header.write_text(mismatch_header(ctx.header.read_text(), seed))
    return ctx


def mismatch(nominal, samples):
    """Each sample's position errors in d0 of the run without mismatch, and the worst over all.

    Mismatch also moves the bench's own T2D replica, so every sample is judged against the d0 of
    the run without mismatch, which leaves the reference buffer's own spread."""
    d0 = nominal["d0"]
    if not d0 > 0:
        raise ValueError(f"d0 = {d0} is not positive")
    if not samples:
        raise ValueError("no mismatch samples")
    worst = []
    for delays in samples:
        if len(delays) != CODES:
            raise ValueError(f"a sample has {len(delays)} delays, {CODES} expected")
        errors = [(delay - delays[0]) / d0 - STEP_D0 * code for code, delay in enumerate(delays)]
        worst.append(max(errors, key=abs))
    return {"sample_worst": worst, "worst": max(worst, key=abs)}


def mismatch_run(corner, count, workdir):
    nominal = results(spice.run(deck(spice.development_context(corner, workdir / "nominal")),
                                workdir / "nominal", "dither"), spice.CORNERS[corner][1])

    def sample(seed):
        ctx = sample_context(corner, workdir / f"sample{seed}", seed)
        return results(spice.run(deck(ctx), ctx.workdir, "dither"), ctx.vdd)["delays"]

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        delays = list(pool.map(sample, range(1, count + 1)))
    return nominal, mismatch(nominal, delays)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True, choices=sorted(spice.CORNERS),
                        help="run outside signoff at this corner, in build/dev/dither/CORNER")
    parser.add_argument("--samples", type=int, default=0,
                        help="mismatch samples with seeds 1 to N, in build/dev/dither_mc/CORNER")
    args = parser.parse_args()
    if args.samples > 0:
        nominal, spread = mismatch_run(args.corner, args.samples, ROOT / "build" / "dev" / "dither_mc" / args.corner)
        print(f"dither_mc.d0_ps = {nominal['d0'] * 1e12:.6g}")
        print(f"dither_mc.nominal_worst_error_d0 = {nominal['worst']:.6g}")
        for seed, worst in enumerate(spread["sample_worst"], start=1):
            print(f"dither_mc.sample{seed}_worst_error_d0 = {worst:.6g}")
        print(f"dither_mc.worst_error_d0 = {spread['worst']:.6g}")
        print(f"dither_mc_cpu_s = {spice.cpu_seconds():.1f}")
        sys.exit(1 if abs(spread["worst"]) > POSITION_LIMIT_D0 else 0)

    ctx = spice.development_context(args.corner, ROOT / "build" / "dev" / "dither" / args.corner)
    values = figures(ctx)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"dither_cpu_s = {spice.cpu_seconds():.1f}")
    sys.exit(1 if failed(values) else 0)


if __name__ == "__main__":
    main()
