"""Free-running DCO phase noise from .noise on the ring's current path, and the current-node pole.

Figures are estimates from simulated sensitivities and device noise: ngspice devices are silent in
transient, so no figure here comes from a noisy run.
"""

import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from benches import dco, spice  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
LINES_DECK = HERE / "dco_lines.sp"
NOISE_DECK = HERE / "ring_noise.sp"
POLE_DECK = HERE / "dco_pole.sp"
ISF_DECK = HERE / "ring_isf.sp"
ISF_TRAN = "tran 20p 140n 0 20p"

FIT_BAND = (1e4, 1e7)
ALPHA_SPAN = 64
POLE_STEP = 128
POLE_T_STEP = 20e-9
POLE_SKIP = 2
BOLTZMANN = 1.380649e-23
KICKS = 20
KICK_PERIODS = 4
KICK_CHARGE = 2e-15
KICK_WIDTH = 20e-12
KICK_START = 25e-9
# the six ring nodes see the same sensitivity shifted in phase and carry their own devices
RING_NODES = 6


def _deck(path, ctx, **params):
    text = path.read_text()
    lines = text.splitlines()
    assignments = " ".join(f"{name}={value:.12g}" for name, value in params.items())
    body = []
    for line in lines[1:]:
        if line.startswith(".param band="):
            line = f".param {assignments}"
        elif line.strip() == ".include dco_lines.sp":
            line = f".include {LINES_DECK}"
        body.append(line)
    return lines[0] + "\n" + ctx.preamble() + f".include {dco.DCO_NETLIST}\n" + "\n".join(body) + "\n"


def read_columns(path):
    """First and second column of a wrdata file; a missing or empty file fails."""
    path = pathlib.Path(path)
    if not path.exists():
        raise spice.SimError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < 2 or not np.all(np.isfinite(data[:, :2])):
        raise spice.SimError(f"{path.name} holds no usable data")
    return data[:, 0], data[:, 1]


def fit_flicker(freqs, density, band=FIT_BAND):
    """Relative noise S(f) = a/f + b (per Hz) fitted to a density in 1/sqrt(Hz) over band; (a, b)."""
    freqs = np.asarray(freqs, float)
    spectrum = np.asarray(density, float) ** 2
    keep = (freqs >= band[0]) & (freqs <= band[1])
    if keep.sum() < 3 or not np.all(spectrum[keep] > 0):
        raise ValueError("too few positive points in the fit band")
    f, s = freqs[keep], spectrum[keep]
    design = np.column_stack([1 / f / s, 1 / s])
    from scipy.optimize import nnls
    (a, b), _ = nnls(design, np.ones_like(f))
    return a, b


def phase_noise_terms(a, b, f0, alpha):
    """c3 and c2 of L(f) = c3/f^3 + c2/f^2 for relative current noise a/f + b."""
    scale = f0 ** 2 * alpha ** 2 / 2
    return scale * a, scale * b


def l_dbc(c3, c2, offset):
    value = c3 / offset ** 3 + c2 / offset ** 2
    if not value > 0:
        raise ValueError("phase noise is not positive")
    return 10 * math.log10(value)


def local_gain(ctx, band, fine, span=ALPHA_SPAN):
    """Frequency (Hz) and alpha = d ln f / d ln I around one code, from two tuning points."""
    low, high = max(fine - span, 0), min(fine + span, 1023)
    table = dco.tuning(ctx, codes=(low, fine, high), bands=[band])
    f_low, f_mid, f_high = (table[(band, code)] * 1e6 for code in (low, fine, high))
    alpha = math.log(f_high / f_low) / math.log(dco.current_units(band, high) / dco.current_units(band, low))
    return f_mid, alpha


def kick_shifts(edges, kicks, period, recover=2.5):
    """Timing shift (s) of the edges after each kick time against the edges before it, and the kick phase."""
    edges = np.asarray(edges, float)
    shifts, phases = [], []
    for index, t_kick in enumerate(kicks):
        end = kicks[index + 1] if index + 1 < len(kicks) else edges[-1] + period / 2
        before = edges[(edges < t_kick) & (edges > t_kick - 3 * period)]
        after = edges[(edges > t_kick + recover * period) & (edges < end)]
        if len(before) < 2 or len(after) < 1:
            raise ValueError(f"kick {index}: too few edges around it")
        last = before[-1]
        counts = np.round((after - last) / period)
        shifts.append(float(np.mean(after - (last + counts * period))))
        phases.append(((t_kick - last) / period) % 1.0)
    return np.array(shifts), np.array(phases)


def isf(ctx, band, fine, f0, kicks=KICKS, periods=KICK_PERIODS, charge=KICK_CHARGE):
    """Impulse sensitivity at one ring node from charge kicks in one transient, and the white phase
    noise of the ring devices from their channel thermal noise along the cycle."""
    workdir = pathlib.Path(ctx.workdir)
    (workdir / "ring_isf_wave.txt").unlink(missing_ok=True)
    spacing = (periods + 1 / kicks) / f0
    stop = KICK_START + kicks * spacing + 2 / f0
    deck = _deck(ISF_DECK, ctx, band=band, fine=fine, fine_step=0, t_step=1, t_first=KICK_START,
                 spacing=spacing, charge=charge, width=KICK_WIDTH)
    if ISF_TRAN not in deck:
        raise spice.SimError(f"{ISF_DECK.name} has no '{ISF_TRAN}' line to set the window on")
    deck = deck.replace(ISF_TRAN, f"tran 20p {stop:.6g} 0 20p")
    spice.run(deck, workdir, "ring_isf")
    path = workdir / "ring_isf_wave.txt"
    if not path.exists():
        raise spice.SimError("ring_isf_wave.txt was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 8 or not np.all(np.isfinite(data)):
        raise spice.SimError("ring_isf_wave.txt holds no usable data")
    times, wave = data[:, 0], data[:, 1]
    conductance = np.abs(data[:, 3]) + np.abs(data[:, 5]) + np.abs(data[:, 7])
    edges = rising_edges(times, wave, 0.0)
    settled = edges[(edges > KICK_START - 8 / f0) & (edges < KICK_START)]
    if len(settled) < 4:
        raise spice.SimError("ring did not settle before the first kick")
    period = float(np.mean(np.diff(settled)))
    centres = KICK_START + KICK_WIDTH / 2 + spacing * np.arange(kicks)
    try:
        shifts, phases = kick_shifts(edges, centres, period)
    except ValueError as error:
        raise spice.SimError(f"impulse sensitivity: {error}")
    sensitivity = shifts / charge

    # channel thermal noise of the pair, latch and load devices at the node over the last settled cycle
    window = (times >= settled[-2]) & (times < settled[-1])
    cycle = (times[window] - settled[-2]) / period
    density = 4 * BOLTZMANN * (ctx.temp + 273.15) * np.interp(phases, cycle, conductance[window])
    c2 = RING_NODES * (1 / period) ** 2 * float(np.mean(sensitivity ** 2 * density)) / 2
    return {"c2": c2, "period_s": period, "isf_rms_s_per_c": float(np.sqrt(np.mean(sensitivity ** 2))),
            "isf_mean_s_per_c": float(np.mean(sensitivity)), "kicks": len(shifts)}


def noise(ctx, band, fine, gain=None, devices=True):
    """Free-running phase noise at one code: L at 1 MHz (dBc/Hz), c3 and c2, and the split by source."""
    f0, alpha = gain if gain is not None else local_gain(ctx, band, fine)
    workdir = pathlib.Path(ctx.workdir)
    for name in ("ring_noise_ring.txt", "ring_noise_dac.txt"):
        (workdir / name).unlink(missing_ok=True)
    figures = spice.run(_deck(NOISE_DECK, ctx, band=band, fine=fine, fine_step=0, t_step=1),
                        workdir, "ring_noise")
    for name in ("ring_dc", "dac_dc"):
        if not figures.get(name, 0) > 0:
            raise spice.SimError(f"ring noise: {name} is missing or not positive")
    freqs, ring = read_columns(workdir / "ring_noise_ring.txt")
    freqs_dac, dac = read_columns(workdir / "ring_noise_dac.txt")
    a_ring, b_ring = fit_flicker(freqs, ring / figures["ring_dc"])
    a_dac, b_dac = fit_flicker(freqs_dac, dac / figures["dac_dc"])

    # the mirror passes the dac's relative noise to every tail, so the rest of the ring current is the
    # mirror's and the tails' own
    sources = {
        "dac": phase_noise_terms(a_dac, b_dac, f0, alpha),
        "mirror_tails": phase_noise_terms(max(a_ring - a_dac, 0.0), max(b_ring - b_dac, 0.0), f0, alpha),
    }
    extra = {}
    if devices:
        ring = isf(ctx, band, fine, f0)
        # flicker of the ring devices themselves is not estimated: their mean sensitivity is printed instead
        sources["ring_devices"] = (0.0, ring["c2"])
        extra = {"isf_rms_s_per_c": ring["isf_rms_s_per_c"], "isf_mean_s_per_c": ring["isf_mean_s_per_c"]}
    c3 = sum(term[0] for term in sources.values())
    c2 = sum(term[1] for term in sources.values())
    return {"l1m_dbc": l_dbc(c3, c2, 1e6), "c3": c3, "c2": c2, "f0_hz": f0, "alpha": alpha,
            "current_node_v": figures.get("node_v", float("nan")), **extra,
            "sources": {name: {"c3": term[0], "c2": term[1]} for name, term in sources.items()}}


def rising_edges(times, values, level):
    """Times at which values cross level upwards, interpolated."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    above = values >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = times[index], times[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def settling_pole(edges, t_step, skip=POLE_SKIP):
    """Pole (Hz) of the first-order settling of the cycle frequency after t_step."""
    from scipy.optimize import curve_fit
    edges = np.asarray(edges, float)
    periods = np.diff(edges)
    mids = edges[:-1] + periods / 2
    freq = 1 / periods
    before = freq[mids < t_step]
    after = mids > t_step
    if len(before) < 4 or after.sum() < 10:
        raise ValueError("too few cycles around the step")
    start = before[-4:].mean()
    t, f = mids[after][skip:] - t_step, freq[after][skip:]
    final0 = f[-5:].mean()
    if abs(final0 - start) < 1e-4 * start:
        raise ValueError("the step did not move the frequency")

    # the amplitude is left free so that the switching delay ahead of the node does not bend tau
    def model(x, final, amplitude, tau):
        return final + amplitude * np.exp(-x / tau)

    (final, amplitude, tau), _ = curve_fit(model, t, f, p0=(final0, start - final0, 5e-9), maxfev=4000)
    if not tau > 0:
        raise ValueError("settling does not decay")
    return 1 / (2 * math.pi * tau)


def pole(ctx, band, fine, step=POLE_STEP):
    """Current-node pole (Hz) from a step of the fine code at one band and code."""
    # the deck buffers only the thermometer lines, so the step must move no binary line
    if step % 32:
        raise spice.SimError(f"pole step of {step} codes is not a whole number of thermometer cells")
    workdir = pathlib.Path(ctx.workdir)
    (workdir / "dco_pole_ckv.txt").unlink(missing_ok=True)
    step = step if fine + step <= 1023 else -step
    spice.run(_deck(POLE_DECK, ctx, band=band, fine=fine, fine_step=step, t_step=POLE_T_STEP),
              workdir, "dco_pole")
    times, values = read_columns(workdir / "dco_pole_ckv.txt")
    try:
        return settling_pole(rising_edges(times, values, ctx.vdd / 2), POLE_T_STEP)
    except (ValueError, RuntimeError) as error:
        raise spice.SimError(f"pole fit: {error}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--fine", type=int, required=True)
    args = parser.parse_args()
    ctx = spice.development_context(args.corner, spice.ROOT / "build" / "dev" / "dco" / f"noise_{args.corner}")
    start = spice.cpu_seconds()
    result = noise(ctx, args.band, args.fine)
    print(f"ring_pole_hz = {pole(ctx, args.band, args.fine):.6g}")
    for name, value in result.items():
        if name != "sources":
            print(f"ring_{name} = {value:.6g}")
    for source, terms in result["sources"].items():
        for term, value in terms.items():
            print(f"ring_{source}_{term} = {value:.6g}")
    print(f"ring_noise_cpu_s = {spice.cpu_seconds() - start:.1f}")


if __name__ == "__main__":
    main()
