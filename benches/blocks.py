#!/usr/bin/env python3
"""Bench blocks: every leaf block on transistors at one corner, then the model rows."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import dco, dividers, spice, t2d  # noqa: E402
from benches.loop import report  # noqa: E402

ROWS = ("dco_fmin_mhz", "dco_fmax_mhz", "band_overlap_pct", "pushing_pct")


def blocks_bench(ctx):
    oscillator = dco.figures(ctx)
    run = "DCO tuning bench (transistors)"
    for name in ROWS:
        report(name, oscillator[name], run)
    for name, value in oscillator.items():
        if name != "table" and not name.startswith("f_b") and isinstance(value, (int, float)) and name not in ROWS:
            report(name if name.startswith("dco") else f"dco_{name}", value, run)

    digitizer = t2d.figures(ctx)
    for name, value in digitizer.items():
        if isinstance(value, list):
            for index, item in enumerate(value, start=1):
                report(f"{name}_{index}_ps", item * 1e12, "T2D transfer bench (transistors)")
        else:
            report(name, value, "T2D transfer bench (transistors)")

    for name, value in dividers.figures(ctx).items():
        report(name, value, "divider and reference buffer benches (transistors)")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner, in build/dev/blocks/CORNER")
    args = parser.parse_args()
    if args.corner:
        ctx = spice.development_context(args.corner, ROOT / "build" / "dev" / "blocks" / args.corner)
    else:
        ctx = spice.signoff_context()
    blocks_bench(ctx)


if __name__ == "__main__":
    main()
