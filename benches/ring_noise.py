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
POLE_SKIP = 0
BOLTZMANN = 1.380649e-23
KICKS = 20
KICK_PERIODS = 4
KICK_CHARGE = 2e-15
KICK_WIDTH = 20e-12
KICK_START = 25e-9
# the six ring nodes see the same sensitivity shifted in phase and carry their own devices
RING_NODES = 6
MOS_COMPONENTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
SPLIT_TOP = 20
# edges counted between the swing probe's measurement points in ring_isf.sp
SWING_PERIODS = 8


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


def swing_gain(figures, periods=SWING_PERIODS):
    """d ln f / d ln V_SW from the two swing probe runs of the impulse sensitivity deck."""
    values = {}
    for name in ("swing_ta_up", "swing_tb_up", "swing_up", "swing_ta_down", "swing_tb_down", "swing_down"):
        if not figures.get(name, 0) > 0:
            raise spice.SimError(f"swing probe: {name} is missing or not positive")
        values[name] = figures[name]
    f_up = periods / (values["swing_tb_up"] - values["swing_ta_up"])
    f_down = periods / (values["swing_tb_down"] - values["swing_ta_down"])
    if not (f_up > 0 and f_down > 0):
        raise spice.SimError("swing probe: edges out of order")
    ratio = values["swing_up"] / values["swing_down"]
    if abs(math.log(ratio)) < 1e-3:
        raise spice.SimError("swing probe: the swing did not move")
    return math.log(f_up / f_down) / math.log(ratio)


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
    figures = spice.run(deck, workdir, "ring_isf")
    gain = swing_gain(figures)
    path = workdir / "ring_isf_wave.txt"
    if not path.exists():
        raise spice.SimError("ring_isf_wave.txt was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 8 or data.shape[1] % 2 or not np.all(np.isfinite(data)):
        raise spice.SimError("ring_isf_wave.txt holds no usable data")
    times, wave = data[:, 0], data[:, 1]
    # every column pair after the wave is one device conductance at the kicked node
    conductance = np.abs(data[:, 3::2]).sum(axis=1)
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
    return {"c2": c2, "period_s": period, "swing_gain": gain,
            "isf_rms_s_per_c": float(np.sqrt(np.mean(sensitivity ** 2))),
            "isf_mean_s_per_c": float(np.mean(sensitivity)), "kicks": len(shifts)}


def noise(ctx, band, fine, gain=None, devices=True):
    """Free-running phase noise at one code: L at 1 MHz (dBc/Hz), c3 and c2, and the split by source."""
    f0, alpha = gain if gain is not None else local_gain(ctx, band, fine)
    workdir = pathlib.Path(ctx.workdir)
    for name in ("ring_noise_ring.txt", "ring_noise_dac.txt", "ring_noise_swing.txt"):
        (workdir / name).unlink(missing_ok=True)
    figures = spice.run(_deck(NOISE_DECK, ctx, band=band, fine=fine, fine_step=0, t_step=1),
                        workdir, "ring_noise")
    for name in ("ring_dc", "dac_dc", "swing_dc"):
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

        # the swing reference and the load amplifier move the swing, and the frequency goes with it
        freqs_swing, swing = read_columns(workdir / "ring_noise_swing.txt")
        a_swing, b_swing = fit_flicker(freqs_swing, swing / figures["swing_dc"])
        sources["swing"] = phase_noise_terms(a_swing, b_swing, f0, ring["swing_gain"])
        extra = {"isf_rms_s_per_c": ring["isf_rms_s_per_c"], "isf_mean_s_per_c": ring["isf_mean_s_per_c"],
                 "swing_gain": ring["swing_gain"], "swing_v": figures["swing_dc"]}
    c3 = sum(term[0] for term in sources.values())
    c2 = sum(term[1] for term in sources.values())
    return {"l1m_dbc": l_dbc(c3, c2, 1e6), "c3": c3, "c2": c2, "f0_hz": f0, "alpha": alpha,
            "current_node_v": figures.get("node_v", float("nan")), **extra,
            "sources": {name: {"c3": term[0], "c2": term[1]} for name, term in sources.items()}}


def read_raw(path):
    """Vectors of an ASCII raw file of real data, {name: array}; a missing or garbled file fails."""
    path = pathlib.Path(path)
    if not path.exists():
        raise spice.SimError(f"{path.name} was not written")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values = lines.index("Values:") + 1
        numbers = [float(word) for line in lines[values:] for word in line.split()]
    except (StopIteration, ValueError, IndexError):
        raise spice.SimError(f"{path.name} is not an ASCII raw file")
    # every point starts with its own index
    if len(numbers) != points * (count + 1):
        raise spice.SimError(f"{path.name} holds {len(numbers)} numbers for {points} points of {count} vectors")
    table = np.array(numbers).reshape(points, count + 1)[:, 1:]
    return {name: table[:, k] for k, name in enumerate(names)}


def element_contributions(vectors):
    """Output noise power (V^2/Hz) of each element, from the per-element vectors of a noise summary.

    Component vectors (flicker, channel, gate and body resistances) are dropped because the element's
    own vector is their sum."""
    elements = {}
    for name, density in vectors.items():
        if not name.startswith(("onoise.", "onoise_")) or name == "onoise_spectrum":
            continue
        path = name[len("onoise."):]
        kind, _, path = path.partition(".")
        leaf = path.rsplit(".", 1)[-1]
        if kind == "m" and "." in path and leaf in MOS_COMPONENTS:
            continue
        if kind != "m" and "_" in leaf and leaf.rsplit("_", 1)[1] in ("1overf", "thermal", "id", "rs"):
            continue
        elements[path] = np.asarray(density, float) ** 2
    if not elements:
        raise spice.SimError("noise summary holds no element vectors")
    return elements


def group_contributions(elements, depth):
    """Element powers summed over the first depth levels of their instance path."""
    groups = {}
    for path, power in elements.items():
        key = ".".join(path.split(".")[:depth])
        groups[key] = groups.get(key, 0) + power
    return groups


def device_split(ctx, band, fine, output="iring", low=1e4, high=1e6, below_supply=False):
    """Relative noise power (per Hz) that each element gives at one sense output, at each decade from
    low to high, and those frequencies. With below_supply the output is taken relative to its distance
    from the supply, as the swing is."""
    workdir = pathlib.Path(ctx.workdir)
    (workdir / "ring_noise_split.raw").unlink(missing_ok=True)
    deck = _deck(NOISE_DECK, ctx, band=band, fine=fine, fine_step=0, t_step=1)
    control = "\n".join([".control", "set num_threads=1", "op", f"let sense_dc = {'v(VDD) - ' if below_supply else ''}v({output})", "print sense_dc",
                         f"noise v({output}) vdd dec 1 {low:g} {high:g} 1", "setplot noise1",
                         "set filetype=ascii", "write ring_noise_split.raw", ".endc", ".end"])
    deck = deck[:deck.index(".control")] + control + "\n"
    figures = spice.run(deck, workdir, "ring_noise_split")
    if not figures.get("sense_dc", 0) > 0:
        raise spice.SimError("split: sense_dc is missing or not positive")
    vectors = read_raw(workdir / "ring_noise_split.raw")
    elements = element_contributions(vectors)
    return {path: power / figures["sense_dc"] ** 2 for path, power in elements.items()}, vectors["frequency"]


def rising_edges(times, values, level):
    """Times at which values cross level upwards, interpolated."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    above = values >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = times[index], times[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def settling_pole(edges, t_step, skip=POLE_SKIP):
    """Pole (Hz) of the first-order settling of the cycle frequency after t_step.

    The edge count is fitted as the integral of the frequency, so that the settling may take no
    more than a cycle or two without each period's average bending the time constant."""
    from scipy.optimize import curve_fit
    edges = np.asarray(edges, float)
    periods = np.diff(edges)
    before = periods[edges[1:] < t_step]
    after = np.nonzero(edges > t_step)[0]
    if len(before) < 4 or len(after) < 10:
        raise ValueError("too few cycles around the step")
    f_start = 1 / before[-4:].mean()
    f_end = 1 / periods[-5:].mean()
    if abs(f_end - f_start) < 1e-4 * f_start:
        raise ValueError("the step did not move the frequency")

    # the amplitude is left free, so that a switching delay ahead of the node shows as a smaller step
    # and slows the fit a little rather than bending tau
    keep = np.ones(len(edges), bool)
    keep[after[0]:after[0] + skip] = False
    keep[:max(after[0] - 8, 0)] = False
    count = np.arange(len(edges), dtype=float)[keep]
    times = (edges[keep] - t_step) * 1e9

    def model(x, phase, start, end, amplitude, tau):
        late = np.maximum(x, 0)
        return np.where(x < 0, phase + start * x,
                        phase + end * late + amplitude * tau * (1 - np.exp(-late / tau)))

    phase0 = float(np.interp(0.0, times, count))
    guess = (phase0, f_start * 1e-9, f_end * 1e-9, (f_start - f_end) * 1e-9, 5.0)
    (_, _, _, _, tau), _ = curve_fit(model, times, count, p0=guess, maxfev=8000)
    if not tau > 0:
        raise ValueError("settling does not decay")
    return 1 / (2 * math.pi * tau * 1e-9)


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
    parser.add_argument("--workdir", help="run folder (default build/dev/dco/noise_CORNER)")
    parser.add_argument("--split", action="store_true", help="largest element contributions to each sense output")
    args = parser.parse_args()
    workdir = pathlib.Path(args.workdir or spice.ROOT / "build" / "dev" / "dco" / f"noise_{args.corner}").resolve()
    ctx = spice.development_context(args.corner, workdir)
    if args.split:
        start = spice.cpu_seconds()
        for output, below_supply in (("iring", False), ("idac", False), ("xdco.xring.rn", True)):
            elements, freqs = device_split(ctx, args.band, args.fine, output, below_supply=below_supply)
            for depth in (3, 5):
                groups = group_contributions(elements, depth)
                for path in sorted(groups, key=lambda key: -groups[key][-1])[:SPLIT_TOP]:
                    shares = " ".join(f"{value:.3e}" for value in groups[path])
                    print(f"# {output} depth {depth} {path}: {shares}")
            total = sum(elements.values())
            for k, freq in enumerate(freqs):
                print(f"split_{output}_total_{freq:.0f}hz = {total[k]:.6g}")
        print(f"split_cpu_s = {spice.cpu_seconds() - start:.1f}")
        return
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
