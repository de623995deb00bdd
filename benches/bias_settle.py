"""DCO cold start: time from the supply reaching 95% until the ring frequency holds within 1% of its
final value, with the code at one band and fine code; bias nodes against the operating point."""

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from benches import dco, ring_noise, spice  # noqa: E402
from model.loop import T_REF  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parent / "bias_settle.sp"
# bias and dac alone, for the long records of the cold start that the ring deck cannot afford
START_DECK = pathlib.Path(__file__).resolve().parent / "bias_start.sp"
SUPPLY_FRACTION = 0.95
TOLERANCE = 0.01
# the final value is the mean of the run's last tenth; a trace that still moves by more than a fifth
# of the tolerance across that tenth, or whose trend there spans the tolerance over the whole run,
# has not settled
FINAL_FRACTION = 0.1
DRIFT_FRACTION = 0.2
# cycle frequency averaged over this many periods, to keep a ring's small ripple out of the decision
AVERAGE_PERIODS = 8
NODES = ("vpb", "vnb", "vref", "vpf")
START_RAMP_NS = 1000.0
# the ring's start-up record runs this far past the ramp's end. After a 1 us ramp the ring is within 1%
# of its table 3.2 to 3.5 us after the ramp's end, and from 3.5 us on its scale stays within 0.1% of
# the bias and DAC's (CI run on 2c7d3c5 against the bias records of its lock code). The bias record,
# scaled to meet the ring at the joint, carries the record from there through the sequencer's wait
RING_RECORD_US = 5.0
# at the joint the ring must follow its bias: over the ring record's last JOINT_WINDOW_US, its scale
# over the bias record's moves by less than a fifth of the tolerance
JOINT_WINDOW_US = 1.0
STEPS_PER_CYCLE = 50
# supply ramps of the cold start that lock_time takes, and the bias record's length past the ramp's end:
# the fast phase ends 0.8 to 1.7 ms after the hold, and the record must see it end
RAMPS_NS = (1000.0, 100000.0)
RECORD_US = 2000.0
# the record's last part, in which the fast phase must have ended
FAST_TAIL_FRACTION = 0.2


def supply_time(times, supply, level):
    """First time the supply reaches level."""
    times, supply = np.asarray(times, float), np.asarray(supply, float)
    index = np.nonzero(supply >= level)[0]
    if len(index) == 0:
        raise ValueError("the supply never reaches its level")
    return float(times[index[0]])


def checked_record(times, values, what):
    """Times and values as arrays; raises unless they are equal, finite, rising records of ten points or more."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 10:
        raise ValueError(f"times and {what} must be equal one-dimensional records of ten points or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("the record holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must rise")
    return times, values


def settle_time(times, values, start, tolerance=TOLERANCE):
    """Time after start from which values stay within tolerance of their final value, or None.

    The final value is the mean over the last FINAL_FRACTION of the record. None means that the
    record is still moving there, or that it leaves the band inside that window."""
    times, values = checked_record(times, values, "values")
    if not times[0] <= start < times[-1]:
        raise ValueError("start lies outside the record")
    tail_start = times[-1] - FINAL_FRACTION * (times[-1] - start)
    tail = times >= tail_start
    if tail.sum() < 2:
        raise ValueError("too few points in the final window")
    final = values[tail].mean()
    if final == 0:
        raise ValueError("the final value is zero")
    band = tolerance * abs(final)
    if np.ptp(values[tail]) > DRIFT_FRACTION * band:
        return None
    # a slow drift that looks flat over the window still leaves the band over the whole record
    slope = np.polyfit(times[tail] - times[tail].mean(), values[tail], 1)[0]
    if abs(slope) * (times[-1] - start) > band:
        return None
    outside = np.nonzero((np.abs(values - final) > band) & (times >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(times) or times[last + 1] >= tail_start:
        return None
    return float(times[last + 1] - start)


def cycle_frequency(edges, periods=AVERAGE_PERIODS):
    """Frequency averaged over periods cycles, at the middle of each window; (times, frequencies)."""
    edges = np.asarray(edges, float)
    if len(edges) < periods + 10:
        raise ValueError("too few ring cycles")
    span = edges[periods:] - edges[:-periods]
    return (edges[periods:] + edges[:-periods]) / 2, periods / span


def load_wrdata(path, columns):
    """A wrdata file of ten rows or more and the given columns, all finite; anything else fails."""
    path = pathlib.Path(path)
    if not path.exists():
        raise spice.SimError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise spice.SimError(f"{path.name} does not parse: {error}")
    if data.shape[0] < 10 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise spice.SimError(f"{path.name} holds no usable data")
    return data


def read_record(path):
    """Times, supply, CKV and the bias nodes from the deck's wrdata file; a short or broken file fails."""
    data = load_wrdata(path, 2 * (2 + len(NODES)))
    nodes = {name: data[:, 5 + 2 * k] for k, name in enumerate(NODES)}
    return data[:, 0], data[:, 1], data[:, 3], nodes


def time_step(deck=DECK):
    """Largest time step of the deck's transient, in s."""
    found = re.search(r"^\.tran\s+\S+\s+\S+\s+\S+\s+(\d+(?:\.\d*)?)p\s*$", pathlib.Path(deck).read_text(), re.MULTILINE)
    if not found:
        raise spice.SimError(f"{pathlib.Path(deck).name} has no .tran line with its largest step in ps")
    return float(found.group(1)) * 1e-12


def check_step(edges, step):
    """Raise unless the fastest cycle between edges holds STEPS_PER_CYCLE time steps."""
    periods = np.diff(np.asarray(edges, float))
    if len(periods) and periods.min() < STEPS_PER_CYCLE * step:
        raise ValueError(f"a ring cycle of {periods.min() * 1e12:.0f} ps is under {STEPS_PER_CYCLE} time steps")


def startup_scale(times, ckv, level, ramp_end, f_settled, stop, step=T_REF):
    """Start-up scale f(t) / f_settled of the ring on a grid from the ramp's end to stop; (grid, scales).

    The grid's times are measured from ramp_end. The scale is zero before the first rising edge and
    the cycle frequency afterwards, held at its first value back to the first edge and at its last
    to the record's end. Fewer than eleven edges give no cycle frequency, and count as a ring that
    has not started.
    """
    times, ckv = checked_record(times, ckv, "CKV")
    if not (f_settled > 0 and np.isfinite(f_settled)):
        raise ValueError("the settled frequency must be positive")
    if not (step > 0 and times[0] <= ramp_end < stop <= times[-1]):
        raise ValueError("the grid lies outside the record")
    grid = np.arange(0.0, stop - ramp_end + step / 2, step)
    edges = ring_noise.rising_edges(times, ckv, level)
    periods = min(AVERAGE_PERIODS, len(edges) - 10)
    if periods < 1:
        return grid, np.zeros_like(grid)
    centres, freqs = cycle_frequency(edges, periods)
    scales = np.interp(grid + ramp_end, centres, freqs / f_settled)
    scales[grid + ramp_end < edges[0]] = 0.0
    return grid, scales


class Startup:
    """Cold start from a supply ramp of ramp_ns at a held code, as a start-up scale for the logic bench.

    The ring's transistor record runs RING_RECORD_US past the ramp's end. It is the longest run of the
    blocks bench and needs only the lock code, so it starts here and goes on beside the rest of the
    bench, at the lower priority of spice.GIVE_WAY_NICE; result() awaits it.
    """

    def __init__(self, ctx, band, fine, f_settled, ramp_ns=START_RAMP_NS):
        self.ctx, self.f_settled = ctx, f_settled
        self.ramp_end = ramp_ns * 1e-9
        self.stop_s = self.ramp_end + RING_RECORD_US * 1e-6
        self.record = ctx.workdir / "bias_settle.txt"
        self.record.unlink(missing_ok=True)
        self.run = spice.Background(_deck(ctx, band, fine, self.stop_s * 1e6, ramp_ns, 0), ctx.workdir, "bias_start",
                                    nice=spice.GIVE_WAY_NICE)

    def result(self):
        """The grid (s from the ramp's end), the scales on it, and the run's own CPU seconds."""
        cpu = self.run.wait()["cpu_s"]
        times, _, ckv, _ = read_record(self.record)
        if times[-1] < self.stop_s * (1 - 1e-6):
            raise spice.SimError(f"bias start: the record ends at {times[-1] * 1e6:.3f} us, "
                                 f"short of {self.stop_s * 1e6:.3f} us")
        stop = min(self.stop_s, times[-1])
        level = self.ctx.vdd / 2
        try:
            check_step(ring_noise.rising_edges(times, ckv, level), time_step())
            grid, scales = startup_scale(times, ckv, level, self.ramp_end, self.f_settled, stop)
        except ValueError as error:
            raise spice.SimError(f"bias start: {error}")
        return {"times": grid, "scales": scales, "cpu_s": cpu}

    def stop(self):
        self.run.stop()


def start_settle(times, scales, tolerance=TOLERANCE):
    """Time from which the scale stays within tolerance of 1 to the record's end, or None."""
    times, scales = np.asarray(times, float), np.asarray(scales, float)
    if times.ndim != 1 or times.shape != scales.shape or len(times) < 2 or not np.all(np.isfinite(scales)):
        raise ValueError("times and scales must be equal finite records of two points or more")
    outside = np.nonzero(np.abs(scales - 1) > tolerance)[0]
    if len(outside) == 0:
        return float(times[0])
    if outside[-1] == len(times) - 1:
        return None
    return float(times[outside[-1] + 1])


def ramp_tag(ramp_ns):
    """Name of a ramp in a figure: r1us, r100us."""
    return f"r{ramp_ns / 1000:g}us"


def bias_scale(vdd, idac, vref, op_idac, op_vref, op_vdd):
    """Frequency scale of the DCO from its bias: the DAC current over the ring's swing, each against the
    operating point at full supply. Raises on a record or operating point that cannot give one."""
    vdd, idac, vref = (np.asarray(values, float) for values in (vdd, idac, vref))
    if not (vdd.shape == idac.shape == vref.shape) or vdd.ndim != 1 or len(vdd) < 2:
        raise ValueError("supply, current and reference must be equal records of two points or more")
    if not all(np.isfinite(value) for value in (op_idac, op_vref, op_vdd)):
        raise ValueError("the operating point holds a value that is not finite")
    swing_op = op_vdd - op_vref
    if abs(op_idac) <= 0 or swing_op <= 0:
        raise ValueError("the operating point carries no DAC current or no swing")
    swing = vdd - vref
    # before the supply gives a swing the ring has no frequency
    scales = np.where(swing > 0, (idac / op_idac) / np.where(swing > 0, swing, 1.0) * swing_op, 0.0)
    if not np.all(np.isfinite(scales)):
        raise ValueError("the scale record holds a value that is not finite")
    return np.maximum(scales, 0.0)


def fast_end(times, fast, level):
    """Time at which FAST last falls below level and stays there, or None while it is still high at the end."""
    times, fast = checked_record(times, fast, "FAST")
    high = np.nonzero(fast >= level)[0]
    if len(high) == 0:
        return float(times[0])
    if high[-1] == len(times) - 1:
        return None
    return float(times[high[-1] + 1])


def _start_deck(ctx, band, fine, ramp_ns, stop_us, warm):
    return _set_params(START_DECK, ctx.preamble(kit_cells=False), band, fine, ramp_ns, stop_us, warm)


def bias_record(ctx, band, fine, ramp_ns, record_us=RECORD_US):
    """Cold start of the bias and the DAC alone from a supply ramp of ramp_ns at a held code.

    Returns the times from the ramp's end, the frequency scales (bias_scale), the fast phase's end on
    that time axis, and the run's CPU seconds. A record that ends short, or whose fast phase has not
    ended within its first 1 - FAST_TAIL_FRACTION, fails.
    """
    start = spice.cpu_seconds()
    name = f"bias_start_{ramp_tag(ramp_ns)}"
    record = ctx.workdir / "bias_start.txt"
    warm = spice.run(_start_deck(ctx, band, fine, ramp_ns, 1e-3, 1), ctx.workdir, name + "_op")
    missing = [key for key in ("op_idac", "op_vref", "op_fast") if key not in warm]
    if missing:
        raise spice.SimError(f"bias start: operating point of {', '.join(missing)} is missing")
    if warm["op_fast"] > ctx.vdd / 2:
        raise spice.SimError("bias start: the operating point at full supply is still in the fast phase")
    record.unlink(missing_ok=True)
    ramp_end = ramp_ns * 1e-9
    stop = ramp_end + record_us * 1e-6
    spice.run(_start_deck(ctx, band, fine, ramp_ns, stop * 1e6, 0), ctx.workdir, name)
    data = load_wrdata(record, 8)
    times, vdd, idac, vref, fast = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    if times[-1] < stop * (1 - 1e-6):
        raise spice.SimError(f"bias start: the record ends at {times[-1] * 1e6:.1f} us, short of {stop * 1e6:.1f} us")
    try:
        scales = bias_scale(vdd, idac, vref, warm["op_idac"], warm["op_vref"], ctx.vdd)
        ended = fast_end(times, fast, ctx.vdd / 2)
    except ValueError as error:
        raise spice.SimError(f"bias start: {error}")
    if ended is None or ended > times[-1] - FAST_TAIL_FRACTION * (times[-1] - ramp_end):
        raise spice.SimError(f"bias start: the fast phase has not ended by {times[-1] * 1e6:.0f} us")
    after = times >= ramp_end
    grid = times[after] - ramp_end
    return {"times": grid, "scales": scales[after], "fast_end": ended - ramp_end,
            "cpu_s": spice.cpu_seconds() - start}


def splice(ring_times, ring_scales, bias_times, bias_scales, window=JOINT_WINDOW_US * 1e-6,
           drift=DRIFT_FRACTION * TOLERANCE):
    """The ring's cold start to its record's end, then the bias record scaled to meet it there.

    The ring record carries the ring's own start, which the bias record cannot; the bias record
    carries what the bias does after it, to its own end. Both time axes start at the ramp's end. Over
    the ring record's last window the ring's scale over the bias record's must move by less than
    drift, or the ring has not yet come to follow its bias and the joint fails.
    """
    ring_times, ring_scales = np.asarray(ring_times, float), np.asarray(ring_scales, float)
    bias_times, bias_scales = np.asarray(bias_times, float), np.asarray(bias_scales, float)
    for times, scales in ((ring_times, ring_scales), (bias_times, bias_scales)):
        if times.ndim != 1 or times.shape != scales.shape or len(times) < 2 or not np.all(np.isfinite(scales)):
            raise ValueError("each record needs equal finite times and scales, two or more")
        if np.any(np.diff(times) <= 0):
            raise ValueError("times must rise")
    joint = ring_times[-1]
    if not bias_times[0] <= joint < bias_times[-1]:
        raise ValueError("the bias record does not reach past the ring record's end")
    at_joint = float(np.interp(joint, bias_times, bias_scales))
    if at_joint <= 0:
        raise ValueError("the bias record gives no frequency at the joint")
    last = ring_times >= joint - window
    if last.sum() < 2 or ring_times[0] > joint - window:
        raise ValueError("the ring record is shorter than the joint's window")
    ratio = ring_scales[last] / np.interp(ring_times[last], bias_times, bias_scales)
    if not np.all(np.isfinite(ratio)) or np.ptp(ratio) >= drift:
        raise ValueError(f"the ring's scale over its bias's moves by {np.ptp(ratio) * 100:.3f}% over the last "
                         f"{window * 1e6:g} us of its record, not yet following its bias")
    later = bias_times > joint
    factor = ring_scales[-1] / at_joint
    return (np.concatenate([ring_times, bias_times[later]]),
            np.concatenate([ring_scales, bias_scales[later] * factor]))


def _set_params(deck, preamble, band, fine, ramp_ns, stop_us, warm):
    """The deck's title, the preamble, then its body with the run's parameters."""
    lines = pathlib.Path(deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".param band="):
            line = f".param band={band} fine={fine} t_ramp={ramp_ns:g}n t_stop={stop_us:g}u warm={warm}"
        body.append(line)
    return lines[0] + "\n" + preamble + "\n".join(body) + "\n"


def _deck(ctx, band, fine, stop_us, ramp_ns, warm):
    return _set_params(DECK, ctx.preamble() + f".include {dco.DCO_NETLIST}\n", band, fine, ramp_ns, stop_us, warm)


def figures(ctx, band, fine, stop_us, ramp_ns=100.0):
    start = spice.cpu_seconds()

    # operating point at full supply, then the cold start
    warm = spice.run(_deck(ctx, band, fine, 0.001, ramp_ns, 1), ctx.workdir, "bias_settle_op")
    missing = [name for name in NODES if f"op_{name}" not in warm]
    if missing:
        raise spice.SimError(f"operating point of {', '.join(missing)} is missing")
    # the warm run writes the same record, which must not stand in for the cold one
    (ctx.workdir / "bias_settle.txt").unlink(missing_ok=True)
    spice.run(_deck(ctx, band, fine, stop_us, ramp_ns, 0), ctx.workdir, "bias_settle")
    times, supply, ckv, nodes = read_record(ctx.workdir / "bias_settle.txt")

    result = {}
    try:
        ready = supply_time(times, supply, SUPPLY_FRACTION * ctx.vdd)
    except ValueError as error:
        raise spice.SimError(f"bias settle: {error}")
    edges = ring_noise.rising_edges(times, ckv, ctx.vdd / 2)
    edges = edges[edges > ready]
    result["bias_supply_95_ns"] = ready * 1e9
    result["bias_run_us"] = stop_us
    result["bias_cycles"] = len(edges)

    # a ring that has not started, or runs too few cycles for the average, has not settled
    frequency_settle = None
    if len(edges) >= AVERAGE_PERIODS + 10:
        centres, freqs = cycle_frequency(edges)
        final = freqs[centres >= centres[-1] - FINAL_FRACTION * (centres[-1] - ready)].mean()
        result["bias_final_mhz"] = final / 1e6
        if centres[0] <= ready + 1e-6 <= centres[-1]:
            result["bias_error_1us_pct"] = 100 * (np.interp(ready + 1e-6, centres, freqs) / final - 1)
        if centres[0] > ready:
            centres, freqs = np.concatenate([[ready], centres]), np.concatenate([[0.0], freqs])
        try:
            frequency_settle = settle_time(centres, freqs, ready)
        except ValueError as error:
            raise spice.SimError(f"bias settle: {error}")
    result["bias_settle_ok"] = 0 if frequency_settle is None else 1
    if frequency_settle is not None:
        result["bias_settle_us"] = frequency_settle * 1e6
    else:
        # only a lower bound when the run ends before the ring settles
        result["bias_settle_min_us"] = (times[-1] - ready) * 1e6

    # bias nodes against the operating point at full supply
    for name, values in nodes.items():
        target = warm[f"op_{name}"]
        result[f"bias_{name}_op_v"] = target
        if times[-1] >= ready + 1e-6:
            result[f"bias_{name}_error_1us_mv"] = 1e3 * (np.interp(ready + 1e-6, times, values) - target)
        result[f"bias_{name}_error_end_mv"] = 1e3 * (values[-1] - target)
    result["bias_settle_cpu_s"] = spice.cpu_seconds() - start
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--fine", type=int, required=True)
    parser.add_argument("--stop-us", type=float, default=3.0, help="run length after the start of the ramp")
    parser.add_argument("--workdir", help="run folder (default build/dev/dco/settle_CORNER)")
    args = parser.parse_args()
    workdir = pathlib.Path(args.workdir or spice.ROOT / "build" / "dev" / "dco" / f"settle_{args.corner}").resolve()
    ctx = spice.development_context(args.corner, workdir)
    result = figures(ctx, args.band, args.fine, args.stop_us)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if not result["bias_settle_ok"]:
        print(f"dco frequency not within {TOLERANCE:.0%} of its final value by the end of the run at "
              f"{args.corner}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
