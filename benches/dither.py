#!/usr/bin/env python3
"""Dither steps of the reference buffer against the T2D's own stage delay."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parent / "dither.sp"
EDGES = 9
RUNNING = (2, 3, 4, 5)
ORDER = (0, 2, 1, 3)
CODES = 4
CHAIN_STAGES = 4
STEP_LIMIT_PCT = 3.0
# a code's delay may move by this share of d0/4 with its predecessor, so the load has settled
# well inside the reference period
HISTORY_LIMIT_PCT = 1.0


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
        low = _level(_number(values, f"dit0_{edge}"), vdd, f"dit0 at edge {edge}")
        high = _level(_number(values, f"dit1_{edge}"), vdd, f"dit1 at edge {edge}")
        result.append((low + 2 * high, delay))
    return result


def stage_delay(values):
    """d0: the T2D stage delay over two falling and two rising stages of the chain."""
    span = _number(values, "chain_span")
    if not 0 < span < 5e-9:
        raise spice.SimError(f"t2d chain span {span:.4g} s was not measured")
    return span / CHAIN_STAGES


def evaluate(edge_list, d0):
    """Delays by code, steps, their worst error against d0/4, and the largest history effect."""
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

    quarter = d0 / 4
    steps = [delays[code + 1] - delays[code] for code in range(CODES - 1)]
    errors = [100 * (step / quarter - 1) for step in steps]

    # edge 1 follows the reset, so its history is not the loop's
    history = max(abs(delay - delays[code]) for code, delay in edge_list[1:])
    return {"delays": delays, "steps": steps, "quarter": quarter,
            "error_pct": max(errors, key=abs), "history_pct": 100 * history / quarter}


def results(values, vdd):
    """Everything the bench reports, from the figures that the deck printed."""
    d0 = stage_delay(values)
    result = evaluate(edges(values, vdd), d0)
    result["d0"] = d0
    result["power"] = -_number(values, "supply") * vdd
    result["slew"] = _number(values, "ckref_d_slew")
    return result


def _simulate(ctx):
    return results(spice.run(deck(ctx), ctx.workdir, "dither"), ctx.vdd)


def figures(ctx):
    result = _simulate(ctx)
    out = {f"dither_delay_{code}_ps": delay * 1e12 for code, delay in enumerate(result["delays"])}
    out.update({f"dither_step_{index}_ps": step * 1e12 for index, step in enumerate(result["steps"], start=1)})
    out["dither_d0_ps"] = result["d0"] * 1e12
    out["dither_quarter_d0_ps"] = result["quarter"] * 1e12
    out["dither_step_error_pct"] = result["error_pct"]
    out["dither_history_pct"] = result["history_pct"]
    out["dither_ckref_d_slew_ps"] = result["slew"] * 1e12
    out["refbuf_dither_power_uw"] = result["power"] * 1e6
    return out


def steps(ctx):
    """Added delay of codes 0 to 3 in seconds, code 0 being zero."""
    delays = _simulate(ctx)["delays"]
    return [delay - delays[0] for delay in delays]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True, choices=sorted(spice.CORNERS),
                        help="run outside signoff at this corner, in build/dev/dither/CORNER")
    args = parser.parse_args()
    ctx = spice.development_context(args.corner, ROOT / "build" / "dev" / "dither" / args.corner)
    values = figures(ctx)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"dither_cpu_s = {spice.cpu_seconds():.1f}")
    failed = (abs(values["dither_step_error_pct"]) > STEP_LIMIT_PCT
              or values["dither_history_pct"] > HISTORY_LIMIT_PCT)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
