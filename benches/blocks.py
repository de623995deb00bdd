#!/usr/bin/env python3
"""Bench blocks: every leaf block on transistors at one corner, then the model rows."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from benches import bias_settle, dco, dither, dividers, logic_model, ring_noise, spice, t2d  # noqa: E402
from benches.loop import report  # noqa: E402
from model import lockcode, rows  # noqa: E402
from model import loop as model  # noqa: E402

ROWS = ("dco_fmin_mhz", "dco_fmax_mhz", "band_overlap_pct", "pushing_pct")
M_NOISE = 6
TRANSISTORS = "(transistors)"


def model_table(oscillator):
    """The DCO table at the model's codes, in Hz.

    The tuning bench runs each band at its two end codes. The codes between follow the band's own
    current law, f = f(0)·((X_b + code)/X_b)^α, with X_b from the measured DAC ratios and α from
    the two end points, so the table meets both measured ends exactly.
    """
    measured = oscillator["table"]
    low, high = min(model.TABLE_CODES), max(model.TABLE_CODES)
    table = np.empty((model.BANDS, len(model.TABLE_CODES)))
    for band in range(model.BANDS):
        x_b = oscillator[f"xb_b{band}"]
        alpha = dco.band_alpha(measured, {band: x_b}, band, top=high)
        table[band] = measured[(band, int(low))] * 1e6 * ((x_b + model.TABLE_CODES) / (x_b + low)) ** alpha
    return table


def blocks_bench(ctx):
    oscillator = dco.figures(ctx)
    run = f"DCO tuning bench {TRANSISTORS}"
    for name in ROWS:
        report(name, oscillator[name], run)
    for name, value in oscillator.items():
        if name != "table" and not name.startswith("f_b") and isinstance(value, (int, float)) and name not in ROWS:
            report(name if name.startswith("dco") else f"dco_{name}", value, run)

    # the thresholds each way, measured directly; the calibration and long-interval cases are the T2D
    # bench's own
    outcome = t2d.run(ctx, transfer_only=True)
    digitizer = t2d.figures(ctx, outcome)
    run = f"T2D thresholds measured each way {TRANSISTORS}"
    for name, value in digitizer.items():
        if isinstance(value, list):
            for index, item in enumerate(value, start=1):
                report(f"{name}_{index}_ps", item * 1e12, run)
        else:
            report(name, value, run)
    for fault in outcome["faults"]:
        print(f"# t2d fault: {fault}")

    for name, value in dither.figures(ctx).items():
        report(name, value, f"dither delay bench against the T2D stage {TRANSISTORS}")

    divider = dividers.figures(ctx)
    for name, value in divider.items():
        report(name, value, f"divider benches {TRANSISTORS}")
    restart = {m: divider[f"divm_restart_centre_ps_m{m}"] * 1e-12 for m in range(4, 9)}

    # the model needs both sides of the T2D fitted; without them its rows are not printed and fail
    if "t2d_thresholds" not in digitizer:
        print(f"blocks: model rows not taken at {ctx.corner}: the T2D transfer has no fit "
              f"({'; '.join(outcome['faults'])})", file=sys.stderr)
        return

    # model inputs from this corner's block runs
    table = model_table(oscillator)
    band, fine = lockcode.lock_code(table, M_NOISE * model.F_REF)
    pole = dco.pole(ctx, band, fine)
    report("dco_pole_mhz", pole / 1e6, f"fine-code step on the DCO at band {band} code {fine} {TRANSISTORS}")
    alpha = dco.band_alpha(oscillator["table"], {band: oscillator[f"xb_b{band}"]}, band)
    f_lock = float(np.interp(fine, model.TABLE_CODES, table[band]))
    dco_noise = ring_noise.noise(ctx, band, fine, gain=(f_lock, alpha))
    report("ring_l1m_dbc", dco_noise["l1m_dbc"],
           "free-running phase noise at 1 MHz, an estimate from the ring's impulse sensitivity and .noise")
    corner = model.Corner(table=table, thresholds=digitizer["t2d_thresholds"],
                          thresholds_dn=digitizer["t2d_thresholds_dn"], pole_hz=pole,
                          dither_steps=dither.steps(ctx), pfd_reset=digitizer["pfd_reset_ps"] * 1e-12,
                          restart_error=restart, name=ctx.corner)

    # the positions as the T2D sees them: the buffer's measured delays over the T2D's own d0
    positions = [step / corner.stage_delay for step in corner.dither_steps]
    for name, value in rows.figures(corner, dco_noise, positions=positions).items():
        report(name, value, rows.note(name))

    lock_rows(ctx, corner, band, fine, f_lock)


def lock_rows(ctx, corner, band, fine, f_lock):
    """Cold start of the DCO on transistors at the M = 6 lock code, then the logic's lock times from it.

    A lock run that ends in cal_fail, or never locks, prints inf, which signoff reads as no value.
    """
    start = bias_settle.startup(ctx, band, fine, f_lock)
    corner.startup = (start["times"], start["scales"])
    run = (f"DCO cold start at band {band} code {fine}, supply ramped from zero in "
           f"{bias_settle.START_RAMP_NS:g} ns, against {f_lock / 1e6:.1f} MHz {TRANSISTORS}")
    report("bias_start_scale_at_wait", float(np.interp(start["wait"], start["times"], start["scales"])),
           run + ", at the end of the sequencer's wait")
    settle = bias_settle.start_settle(start["times"], start["scales"])
    if settle is not None:
        report("bias_start_settle_us", settle * 1e6, run + ", within 1% of the table to the record's end")
    else:
        report("bias_start_settle_min_us", start["times"][-1] * 1e6,
               run + ", not within 1% of the table by the record's end: a lower bound")
    report("bias_start_cpu_s", start["cpu_s"], run)

    locks = logic_model.lock_times(corner, ctx.workdir / "lock_time")
    run = ("model: cold start of the RTL in Verilator closed around the model with this corner's figures "
           "and the DCO's start-up from the cold start")
    for m, seconds in locks.items():
        report(f"lock_time_m{m}_us", seconds * 1e6, run)
    report("lock_time_us", max(locks.values()) * 1e6, run + ", worst over M")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner, in build/dev/blocks/CORNER")
    args = parser.parse_args()
    if args.corner:
        ctx = spice.development_context(args.corner, ROOT / "build" / "dev" / "blocks" / args.corner)
    else:
        ctx = spice.signoff_context()
    try:
        blocks_bench(ctx)
    except (spice.SimError, ValueError, KeyError, OSError) as failure:
        print(f"blocks failed: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
