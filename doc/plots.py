#!/usr/bin/env python3
"""Writes the datasheet's plots (doc/plots/*.png) from schematic runs at one corner.

Each plot names its run in its title. tuning, t2d and noise simulate the blocks at the corner in
build/dev/plots/CORNER; lock reads the settling run of a loop bench's run folder.
"""

import argparse
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benches import dco, dither, measure, ring_noise, spice, t2d  # noqa: E402
from model import lockcode, noise, rows  # noqa: E402
from model import loop as model  # noqa: E402

OUT = ROOT / "doc" / "plots"
CODES = (0, 118, 512, 905, 1023)
M_PLOT = 6


def save(figure, name):
    OUT.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(OUT / f"{name}.png", dpi=80)
    plt.close(figure)


def tuning_plot(table, corner):
    figure, axes = plt.subplots(figsize=(6, 4))
    for band in range(16):
        axes.plot(CODES, [table[(band, code)] for code in CODES], marker=".", linewidth=1)
    for limit in (400, 800):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("fine code")
    axes.set_ylabel("DCO frequency (MHz)")
    axes.set_title(f"DCO tuning, 16 bands, {corner} (schematic)")
    save(figure, "dco_tuning")


def t2d_plot(outcome, corner):
    figure, axes = plt.subplots(figsize=(6, 4))
    for side, sign, colour in (("up", 1, "tab:blue"), ("dn", -1, "tab:red")):
        fit = outcome["sides"].get(side)
        if fit is None:
            continue
        thresholds = np.asarray(fit["thresholds"])
        steps = np.concatenate([[0.0], thresholds])
        codes = np.arange(len(steps))
        axes.step(sign * steps * 1e9, sign * codes, where="post", color=colour,
                  label=f"{'REF' if side == 'up' else 'FB'} first, fitted thresholds")
    points = [(r["dt"], r["signed"]) for r in outcome["results"] if not r["f_ckv"] and "signed" in r]
    axes.plot([p[0] * 1e9 for p in points], [p[1] for p in points], "k.", label="measured slots")
    axes.set_xlabel("FB minus REF (ns)")
    axes.set_ylabel("signed code")
    axes.set_title(f"T2D transfer each way, {corner} (schematic)")
    axes.legend(fontsize=7)
    save(figure, "t2d_transfer")


def noise_plot(corner_model, dco_noise, corner):
    point = rows.operating_point(corner_model, dco_noise, M_PLOT)
    offsets = noise.grid()
    closed, error = noise.transfers(offsets, point.g_kp, point.ki_over_kp, corner_model.pole_hz)
    carrier = M_PLOT * model.F_REF
    figure, axes = plt.subplots(figsize=(6, 4))
    total = np.zeros_like(offsets)
    scale = (2 * math.pi * carrier) ** 2 / 2
    for name, source in dco_noise["sources"].items():
        psd = noise.free_running(source, offsets, dco_noise.get("f0_hz", noise.NOISE_F0)) * abs(error) ** 2
        total += psd
        axes.semilogx(offsets, 10 * np.log10(psd * scale), label=name.replace("_", " "))
    white = 2 * point.detector.quantization * model.T_REF * abs(closed) ** 2
    reference = noise.reference_spectrum(offsets) * abs(closed) ** 2
    for name, psd in (("T2D quantization", white), ("reference (assumed)", reference)):
        total += psd
        axes.semilogx(offsets, 10 * np.log10(psd * scale), label=name)
    axes.semilogx(offsets, 10 * np.log10(total * scale), "k", linewidth=2, label="sum")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise at the DCO (dBc/Hz)")
    axes.set_title(f"Phase noise by source, M = {M_PLOT}, {corner} (model estimate)")
    axes.legend(fontsize=7)
    save(figure, "phase_noise")


def lock_plot(folder, corner):
    data = measure.read_wrdata(folder / "loop.txt")
    # the PFD sees the dithered reference where the run saved it
    reference = data["v(ckref_d)"] if "v(ckref_d)" in data else data["v(ckref)"]
    half = max(reference) / 2
    ref = measure.edges(data["time"], reference, half)
    fb = measure.edges(data["time"], data["v(fb)"], half)
    ref = ref[ref > fb[0] - 5e-9]
    times, errors = measure.phase_errors(ref, fb)
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot(np.asarray(times) * 1e6, np.asarray(errors) * 1e12, ".-", markersize=2, linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("FB minus REF (ps)")
    axes.set_title(f"Settling run at M = 6, {corner}: preset start, 0.6 ns step")
    save(figure, "lock_transient")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plots", nargs="+", choices=["blocks", "lock"])
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--settling", type=pathlib.Path, help="settling run folder of a loop bench run")
    args = parser.parse_args()

    if "blocks" in args.plots:
        ctx = spice.development_context(args.corner, ROOT / "build" / "dev" / "plots" / args.corner)
        table = dco.tuning(ctx, codes=CODES)
        tuning_plot(table, args.corner)
        outcome = t2d.run(ctx)
        t2d_plot(outcome, args.corner)

        unit, x_b = dco.dac_units({key: value[0] for key, value in dco.dac_ratios(ctx).items()})
        model_table = np.array([[table[(band, int(code))] * 1e6 for code in model.TABLE_CODES]
                                for band in range(16)])
        band, fine = lockcode.lock_code(model_table, M_PLOT * model.F_REF)
        alpha = dco.band_alpha(table, x_b, band)
        f_lock = float(np.interp(fine, model.TABLE_CODES, model_table[band]))
        dco_noise = ring_noise.noise(ctx, band, fine, gain=(f_lock, alpha))
        sides = outcome["sides"]
        corner_model = model.Corner(table=model_table, thresholds=sides["up"]["thresholds"],
                                    thresholds_dn=sides["dn"]["thresholds"], pole_hz=dco.pole(ctx, band, fine),
                                    dither_steps=dither.steps(ctx), name=args.corner)
        noise_plot(corner_model, dco_noise, args.corner)

    if "lock" in args.plots:
        if args.settling is None:
            parser.error("lock needs --settling")
        lock_plot(args.settling, args.corner)


if __name__ == "__main__":
    main()
