"""DCO benches: tuning table, gain shape and gain table, DAC ratios, pushing, power, pole and noise on transistors."""

import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from benches import measure, spice  # noqa: E402
from model import fixed, lockcode  # noqa: E402

DCO_NETLIST = spice.ROOT / "circuits" / "rodac_dco.sp"
BAND_LINES = [f"B{i}" for i in range(15)]
FINE_LINES = [f"F{i}" for i in range(31)]
BINARY_LINES = [f"FB{i}" for i in range(5)]
LINES = BAND_LINES + FINE_LINES + BINARY_LINES

# dac ratios in fine units I_u
UNIT_PER_BAND = 1023 / 1.3
BASE_UNITS = 1.8 * UNIT_PER_BAND

CODES = (0, 118, 512, 905, 1023)
BLOCK_CODES = (0, 1023)
TARGETS = (400.0, 500.0, 600.0, 700.0, 800.0)
MULTIPLIERS = (4, 5, 6, 7, 8)
DAC_DECK = pathlib.Path(__file__).resolve().parent / "dco_dac.sp"
POWER_TARGET = 600.0
SETTLE_PERIODS = 5
COUNT_PERIODS = 6
# the window runs one predicted period past the last counted edge and allows the point to run 8%
# slower than predicted; a slower point leaves its last edge unmeasured, which fails
STOP_MARGIN_PERIODS = 1.0
STOP_MARGIN_SLOW = 0.08
FIRST_GUESS_MHZ = 140.0

# start from the operating point at the reset code, then a step to the lock point
START_DECK = pathlib.Path(__file__).resolve().parent / "dco_start.sp"
START_STEP_NS = 5.0
START_RUN_NS = 120.0
START_LIMIT_NS = 40.0
START_TOLERANCE = 0.02
START_PERIODS = 8
START_TRACES = ("ckv", "vpb", "vnb", "vref", "idac", "vp", "a1p", "a1n")


def current_units(band, fine):
    return BASE_UNITS + band * UNIT_PER_BAND + fine


def line_levels(band, fine):
    levels = {}
    for i in range(15):
        levels[f"B{i}"] = band > i
    for i in range(31):
        levels[f"F{i}"] = (fine >> 5) > i
    for i in range(5):
        levels[f"FB{i}"] = bool((fine >> i) & 1)
    return levels


def _drivers(ctx):
    # every line holds still through a transient, and a static line needs no buffer because the
    # switch gates draw no current; the pole bench buffers the lines that step
    return "".join(f"vs_{line} {line} VSS 0\n" for line in LINES)


def _ckv_load():
    # divide-by-M, divide-by-2 and T2D CAL clock pins and their route
    rows = []
    for k in range(3):
        rows.append(f"xload{k} CKV VSS VDD VSS VSS VDD VDD q_load{k} sky130_fd_sc_hd__dfrtp_1")
    rows.append("cw_ckv CKV VSS 20f")
    return "\n".join(rows) + "\n"


def _kick(ctx, prefix):
    # start the ring from a small differential step close to its operating point
    return f".ic v({prefix}.a1p)={ctx.vdd - 0.1:.3f} v({prefix}.a1n)={ctx.vdd - 0.25:.3f}\n"


def _dco_deck(ctx, title):
    return (f"* {title}\n" + ctx.preamble() + f".include {DCO_NETLIST}\n"
            + ".option method=trap klu\n"
            + f"vdd VDD 0 {ctx.vdd}\nvss VSS 0 0\n"
            + _drivers(ctx)
            + "xdco " + " ".join(LINES) + " CKV VDD VSS rodac_dco\n"
            + _ckv_load() + _kick(ctx, "xdco.xring"))


def _alter_lines(previous, levels, vdd):
    rows = []
    for line in LINES:
        if previous is None or previous[line] != levels[line]:
            rows.append(f"alter vs_{line} dc = {vdd if levels[line] else 0}")
    return rows


def _measure_block(tag, units, previous_units, periods, vdd):
    """Control lines for one transient whose window follows the last measured frequency."""
    half = vdd / 2
    last = SETTLE_PERIODS + periods
    return [
        f"let fpred = $fprev * {units / previous_units:.6f}",
        "let tstep = 1 / (50 * fpred * 1.15)",
        f"let tstop = {last + STOP_MARGIN_PERIODS} / ({1 - STOP_MARGIN_SLOW} * fpred)",
        "tran $&tstep $&tstop 0 $&tstep",
        f"meas tran ta_{tag} when v(ckv)={half} rise={SETTLE_PERIODS}",
        f"meas tran tb_{tag} when v(ckv)={half} rise={last}",
        f"let f_{tag} = {periods} / (tb_{tag} - ta_{tag})",
        f"print f_{tag}",
        f"set fprev = \"$&f_{tag}\"",
    ]


def _get(figures, name):
    if name not in figures:
        raise spice.SimError(f"measurement {name} is missing")
    value = figures[name]
    if not value > 0:
        raise spice.SimError(f"measurement {name} is not positive ({value})")
    return value


def tuning(ctx, codes=CODES, bands=range(16)):
    """Frequency in MHz at each band and fine code, {(band, code): f}."""
    points = [(band, code) for band in bands for code in sorted(codes)]
    control = ["set num_threads=1", "save v(ckv)", f"set fprev = \"{FIRST_GUESS_MHZ * 1e6 * 0.6}\""]
    previous = None
    previous_units = current_units(0, 0)
    for band, code in points:
        levels = line_levels(band, code)
        control += _alter_lines(previous, levels, ctx.vdd)
        units = current_units(band, code)
        control += _measure_block(f"b{band}c{code}", units, previous_units, COUNT_PERIODS, ctx.vdd)
        previous, previous_units = levels, units
    deck = _dco_deck(ctx, "dco tuning") + ".control\n" + "\n".join(control) + "\n.endc\n.end\n"
    figures = spice.run(deck, ctx.workdir, "dco_tuning")
    return {(band, code): _get(figures, f"f_b{band}c{code}") / 1e6 for band, code in points}


def _expected(table, band, code):
    codes = sorted(c for b, c in table if b == band)
    return float(np.interp(code, codes, [table[(band, c)] for c in codes]))


def lock_code(table, f_target):
    """Band and fine code that hold f_target (MHz), as the band search picks them."""
    try:
        return lockcode.search(lambda band, code: _expected(table, band, code) * 1e6, f_target * 1e6)
    except ValueError as error:
        raise spice.SimError(str(error))


def band_overlap_pct(table, low=400.0, high=800.0):
    """Worst overlap of adjacent bands that reach into low..high, in % of the lower band's span."""
    bands = sorted({band for band, _ in table})
    top = max(code for _, code in table)
    return measure.band_overlap_pct([(table[(band, 0)], table[(band, top)]) for band in bands], low, high)


def _fit(xs, ys):
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return slope, my - slope * mx


def gain_shape(table):
    """Per band alpha (d ln f / d ln I) and intercept X_int (I_u), and both over all bands."""
    bands = sorted({band for band, _ in table})
    shape = {}
    for band in bands:
        codes = sorted(code for b, code in table if b == band)
        units = [current_units(band, code) for code in codes]
        freqs = [table[(band, code)] for code in codes]
        shape[f"alpha_b{band}"] = _fit([math.log(u) for u in units], [math.log(f) for f in freqs])[0]
        slope, offset = _fit(units, freqs)
        shape[f"intercept_b{band}"] = -offset / slope
    units = [current_units(band, code) for band, code in table]
    freqs = [table[key] for key in table]
    shape["alpha"] = _fit([math.log(u) for u in units], [math.log(f) for f in freqs])[0]
    slope, offset = _fit(units, freqs)
    shape["intercept"] = -offset / slope
    shape["alpha_min"] = min(shape[f"alpha_b{band}"] for band in bands)
    return shape


def pushing(ctx, table, targets=TARGETS, step=0.01):
    """Worst frequency change in % per % of supply over the targets, and each target's figure."""
    control = ["set num_threads=1", "save v(ckv)"]
    previous = None
    for index, target in enumerate(targets):
        band, code = lock_code(table, target)
        levels = line_levels(band, code)
        control += _alter_lines(previous, levels, ctx.vdd)
        previous = levels
        for name, scale in (("l", 1 - step), ("h", 1 + step)):
            supply = ctx.vdd * scale
            control.append(f"alter vdd dc = {supply:.5f}")
            # the dac lines follow the supply, as their drivers would
            control += [f"alter vs_{line} dc = {supply:.5f}" for line in LINES if levels[line]]
            control.append(f"set fprev = \"{_expected(table, band, code) * 1e6:.6g}\"")
            control += _measure_block(f"p{index}{name}", 1.0, 1.0, COUNT_PERIODS, supply)
    deck = _dco_deck(ctx, "dco pushing") + ".control\n" + "\n".join(control) + "\n.endc\n.end\n"
    figures = spice.run(deck, ctx.workdir, "dco_pushing")
    result = {}
    for index, target in enumerate(targets):
        low, high = _get(figures, f"f_p{index}l"), _get(figures, f"f_p{index}h")
        result[f"pushing_{int(target)}_pct"] = (high - low) / (high + low) / step
    result["pushing_pct"] = max(abs(result[f"pushing_{int(t)}_pct"]) for t in targets)
    return result


def power(ctx, table, target=POWER_TARGET):
    """Supply power in mW of bias, DAC and ring, and of the converter and CKV buffer."""
    band, code = lock_code(table, target)
    levels = line_levels(band, code)
    lines = " ".join(LINES)
    deck = (f"* dco power\n" + ctx.preamble() + ".option method=trap klu\n"
            + f"vdd VDD 0 {ctx.vdd}\nvddo VDDO 0 {ctx.vdd}\nvss VSS 0 0\n"
            + _drivers(ctx)
            + "xbias vpb vpc vnb vref hold fast VDD VSS rodac_bias\n"
            + f"xdac {lines} vpb vpc idac hold fast VDD VSS rodac_dac\n"
            + "xring idac vref vnb CKV VDDO VDD VSS rodac_ring\n"
            + "cw_vpb vpb VSS 10f\ncw_vpc vpc VSS 10f\ncw_vnb vnb VSS 5f\ncw_vref vref VSS 5f\ncw_idac idac VSS 5f\n"
            + _ckv_load() + _kick(ctx, "xring"))
    # clock loads draw from their own source, so vdd carries the dco core alone
    deck = "\n".join(row.replace(" VSS VSS VDD VDD ", " VSS VSS VDDL VDDL ") if row.startswith("xload")
                     else row for row in deck.splitlines()) + "\n"
    deck += f"vddl VDDL 0 {ctx.vdd}\n"
    control = ["set num_threads=1", "save v(ckv) i(vdd) i(vddo)"]
    control += _alter_lines(None, levels, ctx.vdd)
    control.append(f"set fprev = \"{_expected(table, band, code) * 1e6:.6g}\"")
    control += _measure_block("pw", 1.0, 1.0, COUNT_PERIODS, ctx.vdd)
    control += ["meas tran icore avg i(vdd) from=ta_pw to=tb_pw",
                "meas tran ickv avg i(vddo) from=ta_pw to=tb_pw",
                f"let power_core_mw = -icore * {ctx.vdd} * 1000",
                f"let power_ckv_mw = -ickv * {ctx.vdd} * 1000",
                "print power_core_mw power_ckv_mw"]
    figures = spice.run(deck + ".control\n" + "\n".join(control) + "\n.endc\n.end\n", ctx.workdir, "dco_power")
    return {"power_core_mw": _get(figures, "power_core_mw"), "power_ckv_mw": _get(figures, "power_ckv_mw"),
            "power_f_mhz": _get(figures, "f_pw") / 1e6}


def startup(ctx, band=0, code=0, window_ns=600.0, periods=10):
    """CKV frequency over the last half of a run from all nodes at 0, and from the unkicked operating point.

    A ring that does not start leaves the measurement missing, which raises."""
    levels = line_levels(band, code)
    control = ["set num_threads=1", "save v(ckv)"]
    control += _alter_lines(None, levels, ctx.vdd)
    half = ctx.vdd / 2
    for name, options in (("zero", " uic"), ("op", "")):
        control += [f"tran 100p {window_ns}n 0 100p{options}",
                    f"meas tran ta_{name} when v(ckv)={half} rise=1 from={window_ns / 2}n",
                    f"meas tran tb_{name} when v(ckv)={half} rise={periods + 1} from={window_ns / 2}n",
                    f"let f_{name} = {periods} / (tb_{name} - ta_{name})",
                    f"print f_{name}"]
    deck = _dco_deck(ctx, "dco start-up").replace(_kick(ctx, "xdco.xring"), "")
    figures = spice.run(deck + ".control\n" + "\n".join(control) + "\n.endc\n.end\n", ctx.workdir, "dco_startup")
    return {f"startup_{name}_mhz": _get(figures, f"f_{name}") / 1e6 for name in ("zero", "op")}


def start_deck(ctx, band, fine, band0=0, fine0=0, step_ns=START_STEP_NS, run_ns=START_RUN_NS):
    """The start-up deck with its code step and run length, behind this corner's header."""
    lines = START_DECK.read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".param band="):
            line = (f".param band={band} fine={fine} band0={band0} fine0={fine0} t_step={step_ns}n "
                    f"t_stop={step_ns + run_ns}n offset=10n")
        body.append(line)
    if not any(line.startswith(".param band=") for line in lines):
        raise spice.SimError(f"{START_DECK.name} has no parameter line")
    return behind_header(ctx, lines[0], body)


def behind_header(ctx, title, body):
    """A DCO deck: its title line, this corner's header and cells, the DCO netlist, then its body."""
    return title + "\n" + ctx.preamble() + f".include {DCO_NETLIST}\n" + "\n".join(body) + "\n"


BIAS_DECK = pathlib.Path(__file__).resolve().parent / "dco_bias.sp"
BIAS_NODES = ("xbias.pb", "xbias.nb", "xbias.vs", "vpb", "vnb", "vpc", "vref", "xdac.pf", "xdac.vpf")
DAC_CELLS = ("xbase",) + tuple(f"xc{i}" for i in range(15)) + tuple(f"xt{i}" for i in range(31)) + tuple(
    f"xu{i}" for i in range(5))
# a dac cell that starts without current pulls vpb down through its source's gate as it turns on,
# and the bias filter holds the error for tens of microseconds
START_NODES = BIAS_NODES + ("idac",) + tuple(f"xdac.{cell}.{node}" for cell in DAC_CELLS for node in ("s", "c"))
START_MARGIN = 0.05


def dco_nodes(values, vdd, prefix="xdco."):
    """Node voltages inside rodac_dco, by name inside it, from the figures of an operating point.

    The bias, the current node and every DAC cell's source and cascode nodes must be there, and no node
    may lie outside the supply rails."""
    nodes = {name[len(prefix):]: float(value) for name, value in values.items() if name.startswith(prefix)}
    missing = [node for node in START_NODES if node not in nodes]
    if missing:
        raise spice.SimError(f"the DCO operating point has no {', '.join(missing[:4])}"
                             + (f" and {len(missing) - 4} more nodes" if len(missing) > 4 else ""))
    outside = [node for node, value in nodes.items()
               if not (np.isfinite(value) and -START_MARGIN <= value <= vdd + START_MARGIN)]
    if outside:
        raise spice.SimError(f"the DCO operating point puts {outside[0]} at {nodes[outside[0]]:.4g} V, "
                             f"outside the {vdd:g} V supply")
    return nodes


def bias_point(ctx):
    """Voltages of every node inside rodac_dco, by name inside it, at the operating point of the DCO alone."""
    lines = BIAS_DECK.read_text().splitlines()
    return dco_nodes(spice.run(behind_header(ctx, lines[0], lines[1:]), ctx.workdir, "dco_bias"), ctx.vdd)


def start_time(edges, period, t_step, tolerance=START_TOLERANCE, periods=START_PERIODS):
    """Time (s) from t_step to the first CKV edge from which every period to the end of the run
    lies within tolerance of period, over at least periods of them; None if the ring never gets there."""
    edges = np.asarray(edges, float)
    if not period > 0 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("start-up edges or expected period unusable")
    edges = edges[edges > t_step]
    if len(edges) < periods + 1:
        return None
    good = np.abs(np.diff(edges) / period - 1) <= tolerance
    # the last bad period ends where the settled run begins
    bad = np.nonzero(~good)[0]
    first = 0 if len(bad) == 0 else bad[-1] + 1
    if len(good) - first < periods:
        return None
    return float(edges[first] - t_step)


def start_verdict(start, limit_ns=START_LIMIT_NS):
    """1 if the ring settled at its frequency within limit_ns of the code step, else 0."""
    return int(start is not None and start * 1e9 <= limit_ns)


def read_trace(path, names=START_TRACES):
    """Time and named columns of a wrdata file of time and value pairs; a short or garbled file fails."""
    path = pathlib.Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise spice.SimError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise spice.SimError(f"{path.name} is garbled: {error}")
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names) or not np.all(np.isfinite(data)):
        raise spice.SimError(f"{path.name} holds no usable data")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def start_check(ctx, table, target=POWER_TARGET, step_ns=START_STEP_NS, run_ns=START_RUN_NS):
    """Start from the operating point at the reset code (band 0, code 0), no initial condition, then the
    code lines step to the lock point of target through kit buffers; CKV must reach the frequency of
    the kicked tuning run at that code within START_LIMIT_NS."""
    mark = spice.cpu_seconds()
    band, code = lock_code(table, target)
    # the table's end codes alone would leave up to 1% of interpolation error at ss
    expected = tuning(ctx, codes=(code,), bands=[band])[(band, code)] * 1e6
    workdir = pathlib.Path(ctx.workdir)
    trace = workdir / "dco_start.txt"
    if trace.exists():
        trace.unlink()
    spice.run(start_deck(ctx, band, code, step_ns=step_ns, run_ns=run_ns), workdir, "dco_start")
    from benches import ring_noise
    times, waves = read_trace(trace)
    edges = ring_noise.rising_edges(times, waves["ckv"], ctx.vdd / 2)
    start = start_time(edges, 1 / expected, step_ns * 1e-9)
    late = edges[edges > (step_ns + run_ns / 2) * 1e-9]
    result = {"dco_start_band": band, "dco_start_code": code, "dco_start_expected_mhz": expected / 1e6,
              "dco_start_edges": len(edges[edges > step_ns * 1e-9]),
              "dco_start_ok": start_verdict(start)}
    # a ring that never settles reports the run's length after the step, flagged by dco_start_ok = 0
    result["dco_start_ns"] = start * 1e9 if start is not None else run_ns
    if len(late) > 1:
        result["dco_start_late_mhz"] = (len(late) - 1) / (late[-1] - late[0]) / 1e6
    # bias at the operating point, against which a larger deck's own starting point can be held
    for name in ("vpb", "vnb", "vref"):
        result[f"dco_op_{name}_v"] = float(waves[name][0])
    result["dco_start_cpu_s"] = spice.cpu_seconds() - mark
    return result


def dac_ratios(ctx, bands=range(16)):
    """DAC output current (A) at fine codes 0 and 1023 of every band, into the ring's own diode."""
    control = ["set num_threads=1"]
    previous = None
    for band in bands:
        for code in (0, 1023):
            levels = line_levels(band, code)
            control += _alter_lines(previous, levels, ctx.vdd)
            previous = levels
            control += ["op", f"let i_b{band}c{code} = i(vsense)", f"print i_b{band}c{code}",
                        f"let v_b{band}c{code} = v(idac)", f"print v_b{band}c{code}"]
    deck = DAC_DECK.read_text().replace(".include dco_drivers", _drivers(ctx).rstrip())
    deck = deck.replace(".control", ".control\n" + "\n".join(control), 1)
    lines = deck.splitlines()
    figures = spice.run(lines[0] + "\n" + ctx.preamble() + "\n".join(lines[1:]) + "\n", ctx.workdir, "dco_dac")
    return {(band, code): (_get(figures, f"i_b{band}c{code}"), _get(figures, f"v_b{band}c{code}"))
            for band in bands for code in (0, 1023)}


def dac_units(currents):
    """Fine unit I_u (A), and X_b = I(b, 0) / I_u per band, from measured DAC currents."""
    bands = sorted({band for band, _ in currents})
    unit = float(np.mean([(currents[(b, 1023)] - currents[(b, 0)]) / 1023 for b in bands]))
    if not unit > 0:
        raise spice.SimError("DAC fine span is not positive")
    return unit, {band: currents[(band, 0)] / unit for band in bands}


def band_alpha(table, x_b, band, top=1023):
    """alpha = d ln f / d ln I across one band, with the band's measured intercept X_b."""
    return math.log(table[(band, top)] / table[(band, 0)]) / math.log((x_b[band] + top) / x_b[band])


def gain_table(table, x_b, targets=TARGETS, multipliers=MULTIPLIERS):
    """Per M: lock band and code, alpha there, the alpha that the logic's X_b needs, and the gain error of
    the logic's table for that band."""
    rows = {}
    for m, target in zip(multipliers, targets):
        band, code = lock_code(table, target)
        alpha = band_alpha(table, x_b, band)
        gain = alpha / (x_b[band] + code)
        table_gain = fixed.ALPHA_Q[band] / 256 / (fixed.XB[band] + code)
        rows[m] = {"band": band, "code": code, "alpha": alpha, "x_b": x_b[band],
                   "alpha_for_table_xb": gain * (fixed.XB[band] + code),
                   "gain_error_pct": 100 * (table_gain / gain - 1)}
    return rows


def pole(ctx, band, fine):
    """Current-node pole (Hz) from a fine-code step at one band and code."""
    from benches import ring_noise
    return ring_noise.pole(ctx, band, fine)


def worst(values):
    """The entry of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def figures(ctx, extras=False):
    """Rows and gain table of the DCO; with extras also the pole and the current-path noise at 600 MHz."""
    from benches import ring_noise

    start = spice.cpu_seconds()
    table = tuning(ctx, codes=BLOCK_CODES)
    top = max(CODES)
    result = {"dco_fmin_mhz": table[(0, 0)], "dco_fmax_mhz": table[(15, top)],
              "band_overlap_pct": band_overlap_pct(table)}
    result.update(gain_shape(table))
    result["tuning_cpu_s"] = spice.cpu_seconds() - start

    currents = dac_ratios(ctx)
    unit, x_b = dac_units({key: value[0] for key, value in currents.items()})
    result["dac_unit_na"] = unit * 1e9
    for band in sorted(x_b):
        result[f"xb_b{band}"] = x_b[band]
        result[f"alpha_x_b{band}"] = band_alpha(table, x_b, band)
    result["dac_top_ua"] = currents[(15, top)][0] * 1e6
    result["dac_node_top_v"] = currents[(15, top)][1]
    # the top code must still carry the fine span that the cells give lower down
    result["dac_top_span_ratio"] = (currents[(15, top)][0] - currents[(15, 0)][0]) / (unit * 1023)
    rows = gain_table(table, x_b)
    for m, row in rows.items():
        for name, value in row.items():
            result[f"m{m}_{name}"] = value
    result["gain_table_error_pct"] = worst(row["gain_error_pct"] for row in rows.values())

    mark = spice.cpu_seconds()
    result.update(pushing(ctx, table))
    result.update(power(ctx, table))
    result["pushing_power_cpu_s"] = spice.cpu_seconds() - mark

    result.update(start_check(ctx, table))

    for target in TARGETS:
        band, code = lock_code(table, target)
        result[f"lock_band_{int(target)}"] = band
        result[f"lock_code_{int(target)}"] = code

    band, code = lock_code(table, POWER_TARGET)
    for (table_band, table_code), f in table.items():
        result[f"f_b{table_band}_c{table_code}"] = f
    result["table"] = table
    if not extras:
        result["cpu_s"] = spice.cpu_seconds() - start
        return result

    mark = spice.cpu_seconds()
    result["pole_hz"] = pole(ctx, band, code)
    low_band, low_code = lock_code(table, TARGETS[0])
    result["pole_400_hz"] = pole(ctx, low_band, low_code)
    result["pole_cpu_s"] = spice.cpu_seconds() - mark

    # current path only here: the ring devices' own share needs the kick transient of ring_noise.py
    mark = spice.cpu_seconds()
    gain = (_expected(table, band, code) * 1e6, band_alpha(table, x_b, band))
    phase = ring_noise.noise(ctx, band, code, gain=gain, devices=False)
    result["noise_l1m_dbc"] = phase["l1m_dbc"]
    result["noise_c3"] = phase["c3"]
    result["noise_c2"] = phase["c2"]
    for source, terms in phase["sources"].items():
        result[f"noise_{source}_c3"] = terms["c3"]
        result[f"noise_{source}_c2"] = terms["c2"]
    result["noise_cpu_s"] = spice.cpu_seconds() - mark
    result["cpu_s"] = spice.cpu_seconds() - start
    return result


def short_figures(ctx, bands=(0, 7, 8, 15)):
    """Range ends, one band overlap at mid range and the DAC's headroom: the DCO's shortest bench."""
    start = spice.cpu_seconds()
    table = tuning(ctx, codes=BLOCK_CODES, bands=bands)
    top = max(BLOCK_CODES)
    result = {"dco_fmin_mhz": table[(0, 0)], "dco_fmax_mhz": table[(15, top)],
              "band_overlap_7_8_pct": measure.band_overlap_pct(
                  [(table[(7, 0)], table[(7, top)]), (table[(8, 0)], table[(8, top)])], 0.0, 1e6)}
    currents = dac_ratios(ctx)
    unit, _ = dac_units({key: value[0] for key, value in currents.items()})
    result["dac_top_ua"] = currents[(15, top)][0] * 1e6
    result["dac_node_top_v"] = currents[(15, top)][1]
    result["dac_top_span_ratio"] = (currents[(15, top)][0] - currents[(15, 0)][0]) / (unit * 1023)
    result["cpu_s"] = spice.cpu_seconds() - start
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--workdir", help="run folder (default build/dev/dco/CORNER)")
    parser.add_argument("--short", action="store_true", help="range ends, one overlap and DAC headroom only")
    parser.add_argument("--start", action="store_true", help="tuning table and the start-up check only")
    args = parser.parse_args()
    workdir = pathlib.Path(args.workdir or spice.ROOT / "build" / "dev" / "dco" / args.corner).resolve()
    ctx = spice.development_context(args.corner, workdir)
    if args.short:
        result = short_figures(ctx)
    elif args.start:
        start = spice.cpu_seconds()
        result = start_check(ctx, tuning(ctx, codes=BLOCK_CODES))
        result["cpu_s"] = spice.cpu_seconds() - start
    else:
        result = figures(ctx, extras=True)
    for name, value in result.items():
        if name != "table":
            print(f"{name} = {value:.6g}")
    if result.get("dco_start_ok", 1) != 1:
        print(f"dco start-up check failed at {args.corner}: CKV not within {START_TOLERANCE:.0%} of "
              f"{result['dco_start_expected_mhz']:.1f} MHz within {START_LIMIT_NS:g} ns of the code step",
              file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
