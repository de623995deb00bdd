#!/usr/bin/env python3
"""Bench blocks: every leaf block on transistors at one corner, then the model rows."""

import argparse
import pathlib
import signal
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from benches import bias_settle, dco, dither, dividers, logic_model, ring_noise, spice, t2d  # noqa: E402
from benches.loop import report  # noqa: E402
from model import fixed, lockcode, rows  # noqa: E402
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

    # the M = 6 lock code from this corner's table; the DCO's transistor cold start at it, the bench's
    # longest run, goes on beside the rest
    table = model_table(oscillator)
    band, fine = lockcode.lock_code(table, M_NOISE * model.F_REF)
    f_lock = float(np.interp(fine, model.TABLE_CODES, table[band]))
    start = bias_settle.Startup(ctx, band, fine, f_lock)
    try:
        blocks_after_start(ctx, oscillator, table, band, fine, f_lock, start)
    finally:
        start.stop()


def blocks_after_start(ctx, oscillator, table, band, fine, f_lock, start):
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
    pole = dco.pole(ctx, band, fine)
    report("dco_pole_mhz", pole / 1e6, f"fine-code step on the DCO at band {band} code {fine} {TRANSISTORS}")
    alpha = dco.band_alpha(oscillator["table"], {band: oscillator[f"xb_b{band}"]}, band)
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

    lock_rows(ctx, corner, band, fine, f_lock, start)


def lock_rows(ctx, corner, band, fine, f_lock, started):
    """Cold start of the DCO from supply ramps of 1 us and 100 us at the M = 6 lock code, then the logic's
    lock times from each.

    After the 1 us ramp the ring's own cold start on transistors, which started has run beside the
    rest of the bench, gives the record to RING_RECORD_US past the ramp, and the bias and DAC alone
    carry it on through the sequencer's wait to RECORD_US; after the 100 us ramp, which the ring deck
    cannot afford, the bias and DAC alone give the whole record. The logic holds each lock to the
    record's end. A run that ends in cal_fail, never locks, or loses lock prints inf, which signoff
    reads as no value.
    """
    wait = fixed.SETTLE_CYCLES * model.T_REF
    start = started.result()
    report("bias_start_cpu_s", start["cpu_s"],
           f"DCO cold start at band {band} code {fine}, supply ramped from zero in "
           f"{bias_settle.START_RAMP_NS:g} ns {TRANSISTORS}")
    worst_error = 0.0
    worst_lock = 0.0
    for ramp_ns in bias_settle.RAMPS_NS:
        tag = bias_settle.ramp_tag(ramp_ns)
        bias = bias_settle.bias_record(ctx, band, fine, ramp_ns)
        run = (f"bias and DAC cold start at band {band} code {fine}, supply ramped from zero in {ramp_ns:g} ns, "
               f"{bias_settle.RECORD_US:g} us past the ramp {TRANSISTORS}")
        report(f"bias_fast_end_{tag}_us", bias["fast_end"] * 1e6, run + ", from the ramp's end")
        report(f"bias_record_cpu_{tag}_s", bias["cpu_s"], run)
        if ramp_ns == bias_settle.START_RAMP_NS:
            times, scales = bias_settle.splice(start["times"], start["scales"], bias["times"], bias["scales"])
            run = (f"DCO cold start at band {band} code {fine} after a {ramp_ns:g} ns ramp, the ring's record "
                   f"then the bias and DAC's, against {f_lock / 1e6:.1f} MHz {TRANSISTORS}")
        else:
            times, scales = bias["times"], bias["scales"]
            run = (f"DCO cold start at band {band} code {fine} after a {ramp_ns:g} ns ramp, from the bias and "
                   f"DAC's record {TRANSISTORS}")
        at_wait = float(np.interp(wait, times, scales))
        report(f"bias_start_scale_at_wait_{tag}", at_wait, run + ", at the end of the sequencer's wait")
        worst_error = max(worst_error, abs(at_wait - 1) * 100)
        settle = bias_settle.start_settle(times, scales)
        if settle is not None:
            report(f"bias_start_settle_{tag}_us", settle * 1e6, run + ", within 1% of the table to the record's end")
        else:
            report(f"bias_start_settle_min_{tag}_us", times[-1] * 1e6,
                   run + ", not within 1% of the table by the record's end: a lower bound")

        corner.startup = (times, scales)
        locks = logic_model.lock_times(corner, ctx.workdir / f"lock_time_{tag}")
        run = ("model: cold start of the RTL in Verilator closed around the model with this corner's figures "
               f"and the DCO's start-up after a {ramp_ns:g} ns ramp, lock held to {times[-1] * 1e6:.0f} us")
        for m, seconds in locks.items():
            report(f"lock_time_{tag}_m{m}_us", seconds * 1e6, run)
        report(f"lock_time_{tag}_us", max(locks.values()) * 1e6, run + ", worst over M")
        worst_lock = max(worst_lock, max(locks.values()))
    report("bias_start_error_pct", worst_error,
           "DCO frequency scale against its operating point at the end of the sequencer's wait, worst over "
           f"ramps of {', '.join(f'{ramp:g}' for ramp in bias_settle.RAMPS_NS)} ns {TRANSISTORS}")
    report("lock_time_us", worst_lock * 1e6, "model: cold start of the RTL around the model, worst over M and ramps")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner, in build/dev/blocks/CORNER")
    args = parser.parse_args()
    if args.corner:
        ctx = spice.development_context(args.corner, ROOT / "build" / "dev" / "blocks" / args.corner)
    else:
        ctx = spice.signoff_context()
    # a stopped bench stops the cold start that runs beside it on the way out
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(1))
    try:
        blocks_bench(ctx)
    except (spice.SimError, ValueError, KeyError, OSError) as failure:
        print(f"blocks failed: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
