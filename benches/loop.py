#!/usr/bin/env python3
"""Bench loop: the closed loop at M = 6 in its two-run form, and the whole loop on transistors."""

import argparse
import concurrent.futures
import pathlib
import signal
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from benches import closedloop, dco, dividers, measure, spice, t2d, vcd  # noqa: E402
from model import fixed, lockcode  # noqa: E402
from model import loop as model  # noqa: E402

M_LOOP = 6
F_LOOP = M_LOOP * 100e6
STEP = 0.6e-9
TREF = closedloop.TREF
# the preset start releases the divider near edge 36 and LOCK needs 64 samples inside its window,
# so it rose near edges 108, 121 and 126 at tt, ss and ff (CI on 58d0fcb); the step waits LOCK_MARGIN
# cycles past the rise. The run starts before the T2D transfer that the model needs, so its length is
# fixed: the step, 1.25 times the model's settling, up to 768 ns (729 ns at ss in that run), and 34
# cycles, the lock figures' 32 and two more (settling_cycles). 1.25 times is the slowest transistor settling that the
# model_settling row passes (an error of 20% of the transistor's figure). The bench fails where the
# model needs more
STEP_CYCLE = 150
SETTLING_CYCLES = 280
LAST = 32
SETTLE_SPARE = 1.25
MODEL_CYCLES = 600
LOCK_MARGIN = 16
COSIM_DELAY = 200e-12

# failures that still leave figures worth printing; the bench fails on them at its end
PROBLEMS = []
SETTLE_TOLERANCE = 0.10     # of the step, the same for model and transistors


def progress(text):
    print(f"loop: {text}", flush=True)


def report(name, value, run):
    print(f"{name} = {value:.6g}")
    print(f"# {name}: {run}")


def logic_image(workdir):
    """The logic behind the top level's one d_cosim instance, built into workdir."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "rodac_bench.v").write_text(closedloop.bench_wrapper(closedloop.ALL_BLOCKS))
    closedloop.compile_verilog(workdir, "rodac_ctrl", closedloop.logic_sources() + [workdir / "rodac_bench.v"],
                               top="rodac_bench")


def divider_edges(m, preload):
    """CKV edges from the release to the behavioural divider's first FB edge, which counts 1 to 9."""
    if not 4 <= m <= 8 or not 1 <= m - preload <= 9:
        raise ValueError(f"preload {preload} does not fit M = {m}")
    return m - preload


def settling_deck(ctx, workdir, row, pole_hz, m, band, fine, cycles, step_cycle, preload, fb_delay):
    """The plain settling deck, parameterized for this corner's DCO row and pole at the lock code, and
    its logic image."""
    divider_edges(m, preload)
    logic_image(workdir)
    row = np.asarray(row, dtype=float)
    if not np.isfinite(row).all():
        raise ValueError(f"the DCO table has no row for the lock band {band}")
    points = " ".join(f"dco_p{index}={value / 1e9:.7f}" for index, value in enumerate(row))
    tau = 1 / (2 * np.pi * pole_hz)
    return "\n".join([
        f"* rodac settling run at {ctx.corner}, M = {m}, band {band}, fine {fine}",
        ctx.preamble().rstrip(),
        f".include {ROOT / 'circuits' / 'rodac_top.sp'}",
        f".include {ROOT / 'benches' / 'rodac_behav.sp'}",
        f".param m={m} band={band} fine={fine} gain=0 test={TEST_PRESET_START}",
        f".param cycles={cycles} step_cycle={step_cycle} step={STEP:.4e}",
        f".param dco_band={band} {points} dco_tau={tau:.5e}",
        f".param divm_preload={int(preload)} divm_fb_delay={fb_delay:.4e}",
        f".include {ROOT / 'benches' / 'settling.sp'}",
        f".include {ROOT / 'benches' / 'loop_writes.sp'}",
        ".end"]) + "\n"


def divide_ratio_of_logic(traces, time):
    """M that the logic's divider lines (m_sel = M - 4) carry at a time."""
    bits = [vcd.value_at(traces.get(f"d_ms{bit}", []), time) for bit in range(3)]
    if None in bits:
        raise spice.SimError(f"the divider lines are unknown at {time * 1e9:.1f} ns")
    return 4 + sum(bit << index for index, bit in enumerate(bits))


def dither_codes(traces, times, prefix="d_"):
    """The DIT code that the reference buffer used at each CKREF edge.

    The logic changes DIT after a rising edge and the buffer retimes it on the falling edge before the
    next, so the code read a quarter period before an edge is the one that edge carries (the first
    edge, sooner than that after the start, carries the code at the start).
    """
    codes = []
    for time in times:
        bits = [vcd.value_at(traces.get(f"{prefix}dit{bit}", []), max(time - TREF / 4, 0.0)) for bit in range(3)]
        if None in bits:
            raise spice.SimError(f"the dither lines are unknown at {time * 1e9:.1f} ns")
        codes.append(sum(bit << index for index, bit in enumerate(bits)))
    return np.array(codes, dtype=int)


def undithered_reference(ref_in, ref_pfd, codes, reach=TREF / 2):
    """The REF edges at the PFD with the dither taken out, and the measured delay of each dither code.

    ref_in: CKREF edges; ref_pfd: CKREF_D edges at the PFD; codes: the DIT of each CKREF edge. Each
    CKREF edge is paired with the next CKREF_D edge within reach; the edge without dither is CKREF plus
    the median delay of the DIT 0 edges, both from the run itself. Returns (edges, {code: delay relative
    to DIT 0}). Raises on an edge with no partner or a run without DIT 0.
    """
    ref_in, ref_pfd = np.asarray(ref_in, dtype=float), np.asarray(ref_pfd, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if len(ref_in) == 0 or len(codes) != len(ref_in):
        raise ValueError("the dither needs one code for each CKREF edge")
    index = np.searchsorted(ref_pfd, ref_in, side="left")
    delays = np.full(len(ref_in), np.nan)
    inside = index < len(ref_pfd)
    delays[inside] = ref_pfd[index[inside]] - ref_in[inside]
    paired = inside & (delays >= 0) & (delays < reach)
    # only the run's last CKREF edge may lack its edge at the PFD
    if not paired[:-1].all():
        first = int(np.flatnonzero(~paired[:-1])[0])
        raise ValueError(f"the CKREF edge at {ref_in[first] * 1e9:.3f} ns has no edge at the PFD within reach")
    delays, codes, ref_in = delays[paired], codes[paired], ref_in[paired]
    if not (codes == 0).any():
        raise ValueError("no REF edge of the run carries DIT 0")
    base = float(np.median(delays[codes == 0]))
    positions = {int(code): float(np.median(delays[codes == code]) - base) for code in np.unique(codes)}
    return ref_in + base, positions


def settling_results(ctx, workdir, m):
    """Paired REF edges and FB-minus-REF errors, the logic trace and the FB path of a finished run.

    The error is taken against the reference edge without its dither, the edge that the logic's
    corrected sample and the model's error stand for.
    """
    workdir = pathlib.Path(workdir)
    data = measure.read_wrdata(workdir / "loop.txt")
    half = ctx.vdd / 2
    fb = measure.edges(data["time"], data["v(xtop.fb)"], half)
    if len(fb) < 2:
        raise spice.SimError("the divider gave no FB edges in the closed-loop run")
    traces = {name.removeprefix("xtop."): trace for name, trace in vcd.read_vcd(workdir / "code.vcd").items()}
    require_outputs(workdir, traces, closedloop.TRACED, "the settling run")
    ref_in = measure.edges(data["time"], data["v(xtop.ckref)"], half)
    ref_in = ref_in[ref_in > closedloop.REF_DELAY / 2]
    ref, positions = undithered_reference(ref_in, measure.edges(data["time"], data["v(xtop.ckref_d)"], half),
                                          dither_codes(traces, ref_in))
    # REF edges from the first FB edge on; before it the divider is held in restart
    ref = ref[ref > fb[0] - TREF / 2]
    ref_times, errors = measure.phase_errors(ref, fb)
    logic_m = divide_ratio_of_logic(traces, data["time"][-1])
    if logic_m != m:
        raise spice.SimError(f"the logic runs M = {logic_m} in the settling run, set for M = {m}")
    if "fb_d" not in traces:
        raise spice.SimError("the settling run has no trace of the behavioural divider's output")
    # the bridge and kit buffer between the behavioural divider and the PFD add to its FB delay
    digital = np.array([time for time, level in traces["fb_d"] if level == 1])
    later = [fb[fb >= time][0] - time for time in digital if np.any(fb >= time)]
    if not later:
        raise spice.SimError("no FB edge follows the behavioural divider's output")
    return ref_times, errors, traces, {"fb_path_s": float(np.median(later)), "dither_s": positions}


def bit_changes(trace, bit):
    """(time, level) of each change of one bit of a vector trace."""
    changes, last = [], "start"
    for time, value in trace:
        level = None if value is None else (value >> bit) & 1
        if level != last:
            changes.append((time, level))
            last = level
    return changes


def lost_outputs(workdir, traces, names, prefix="d_"):
    """(time, name, level) of every logic output change that left the Verilog and never reached its
    XSPICE node: ngspice's d_cosim can drop an output that it posted in a time step that is then
    rejected."""
    dout = vcd.read_vcd(pathlib.Path(workdir) / "cosim.vcd").get("dout")
    if not dout:
        raise spice.SimError("the cosim dump holds no output vector")
    lost = []
    for index, name in enumerate(closedloop.LOGIC_OUT):
        if name not in names:
            continue
        node = traces.get(f"{prefix}{name}")
        if node is None:
            raise spice.SimError(f"the netlist trace of {name} is missing")
        changes = bit_changes(dout, index)[1:]
        for level in (0, 1):
            expected = [time for time, value in changes if value == level]
            seen = [time for time, value in node if value == level]
            for time in measure.unmatched_edges(expected, seen, COSIM_DELAY, 5e-12) if expected else []:
                lost.append((time, name, level))
    return sorted(lost)


def require_outputs(workdir, traces, names, run, prefix="d_"):
    lost = lost_outputs(workdir, traces, names, prefix)
    if lost:
        time, name, level = lost[0]
        raise spice.SimError(f"{len(lost)} logic output changes never reached the netlist in {run}, the first "
                             f"{name} to {level} at {time * 1e9:.4f} ns")


def step_figures(times, errors, t_step, final=None):
    """Settling time and overshoot of the phase error after the REF step (FB leads by STEP at the step).

    Each response is timed against its own settled value, the mean of the last quarter after the step,
    because the transistor loop locks a few tens of ps from zero where the model locks at zero.
    """
    tolerance = SETTLE_TOLERANCE * STEP
    settle = measure.settling_time(times, errors, t_step, tolerance, final=final)
    overshoot = measure.overshoot_pct(times, errors, t_step, initial=-STEP, final=final)
    return settle, overshoot


def lock_verdict(lock_trace, t_step, margin=LOCK_MARGIN * TREF):
    """1 when LOCK rose at least margin before the step and never fell afterwards, else 0."""
    held = vcd.held_after_rise(lock_trace)
    rises = [time for time, level in lock_trace if level == 1]
    return int(held == 1 and rises[0] <= t_step - margin)


def settled_window(times, t_step, settle, last=LAST):
    """The last `last` REF edges, which must all follow the end of the settling."""
    times = np.asarray(times, dtype=float)
    if len(times) < last:
        raise ValueError(f"{len(times)} paired REF edges, {last} needed")
    settled = times[times > t_step + settle]
    if len(settled) < last:
        raise ValueError(f"the error stayed settled for {len(settled)} cycles after the step, {last} needed")
    return times[-last:]


def step_time(step_cycle=STEP_CYCLE):
    return closedloop.REF_DELAY + step_cycle * TREF - TREF / 2


def report_lock(times, errors, traces, run, step_cycle=STEP_CYCLE):
    """Lock figures of a closed-loop run; returns its settling time and overshoot."""
    t_step = step_time(step_cycle)
    settle, overshoot = step_figures(times, errors, t_step)
    try:
        settled_window(times, t_step, settle)
    except ValueError as short:
        PROBLEMS.append(f"{run.split(':')[0]}: {short}")
    report("lock_error_ps", measure.lock_error(times, times + errors, last=LAST) * 1e12, run)
    rises = [time for time, level in traces["d_lock"] if level == 1]
    if rises:
        report("lock_rise_ns", rises[0] * 1e9, run)
    report("lock_detected", lock_verdict(traces["d_lock"], t_step), run)
    report("settle_ns", settle * 1e9, run)
    report("overshoot_pct", overshoot, run)
    return settle, overshoot


def model_step(corner, m, band, fine, cycles=MODEL_CYCLES, step_cycle=STEP_CYCLE - 40):
    """Settling time and overshoot of the model's step response at this corner and lock code."""
    trace = model.simulate(corner, m, band, fine, cycles, phase_step=STEP, step_cycle=step_cycle)
    times, errors = np.asarray(trace.ref), np.asarray(trace.error)
    return step_figures(times, errors, times[step_cycle] - TREF / 2)


def settling_cycles(model_settle, step_cycle=STEP_CYCLE, spare=SETTLE_SPARE, last=LAST):
    """Length of the settling run: the step, the model's settling with spare, and the lock figures' window."""
    if not (np.isfinite(model_settle) and model_settle > 0):
        raise ValueError("the model gives no settling time to size the run")
    return step_cycle + int(np.ceil(spare * model_settle / TREF)) + last + 2


def settling_length(model_settle, cycles=SETTLING_CYCLES):
    """The cycles that the model's settling needs, and a problem if the settling run has fewer, else None."""
    needed = settling_cycles(model_settle)
    if needed > cycles:
        return needed, (f"the model settles in {model_settle * 1e9:.1f} ns, which needs a settling run of {needed} "
                        f"cycles, longer than its {cycles}")
    return needed, None


def dco_lock_point(ctx, f_target):
    """Band search at code 118 on transistors, then the chosen band's row at every table code."""
    rows = {}

    def probe(band, code):
        if band not in rows:
            if code == lockcode.SEARCH_CODE:
                return dco.tuning(ctx, codes=(code,), bands=[band])[(band, code)] * 1e6
            measured = dco.tuning(ctx, codes=tuple(int(c) for c in model.TABLE_CODES), bands=[band])
            rows[band] = [measured[(band, int(c))] * 1e6 for c in model.TABLE_CODES]
        return float(np.interp(code, model.TABLE_CODES, rows[band]))

    band, fine = lockcode.search(probe, f_target)
    table = np.full((16, len(model.TABLE_CODES)), np.nan)
    for measured_band, row in rows.items():
        table[measured_band] = row
    return band, fine, table


def lock_point_and_settling(ctx, m, started):
    """Lock code and table row, the DCO's pole there and the divider's restart, all on transistors;
    then the settling run, started in the background and added to started."""
    band, fine, table = dco_lock_point(ctx, m * 100e6)
    pole = dco.pole(ctx, band, fine)
    preload, fb_delay = dividers.behavioural_restart(ctx, m)
    workdir = ctx.workdir / "settling"
    deck = settling_deck(ctx, workdir, table[band], pole, m, band, fine, SETTLING_CYCLES, STEP_CYCLE, preload,
                         fb_delay)
    progress(f"settling run of {SETTLING_CYCLES} cycles in {workdir}")
    started.append(spice.Background(deck, workdir, "loop"))
    return band, fine, table, pole, preload, fb_delay


def loop_bench(ctx, m=M_LOOP):
    """The loop bench; on any failure it stops the runs that it started in the background."""
    started = []
    try:
        run_loop_bench(ctx, m, started)
    finally:
        for run in started:
            run.stop()


def run_loop_bench(ctx, m, started):
    begun = spice.cpu_seconds()
    # the settling run needs the lock point, pole and divider restart but not the T2D, so it starts as
    # soon as they are known and goes on beside the T2D transfer and then beside the ten-cycle check
    progress("T2D transfer, and beside it the lock point, pole and divider restart, then the settling run")
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        beside = pool.submit(lock_point_and_settling, ctx, m, started)
        transfer = t2d.transfer(ctx)
        band, fine, table, pole, preload, fb_delay = beside.result()
    report("loop_m", m, "divide ratio of the run")
    report("loop_band", band, "band search at code 118 on the DCO transistors")
    report("loop_fine", fine, "fine code interpolated in the chosen band (DCO transistors)")

    thresholds = transfer["up"]["thresholds"]
    thresholds_dn = transfer["dn"]["thresholds"]
    for side, name in (("up", "REF first"), ("dn", "FB first")):
        report(f"loop_t2d_d0_{side}_ps", transfer[side]["d0"] * 1e12, f"T2D transfer bench, {name} (transistors)")
        report(f"loop_t2d_t1_{side}_ps", transfer[side]["t1"] * 1e12, f"T2D transfer bench, {name} (transistors)")

    report("loop_dco_pole_mhz", pole / 1e6, "fine-code step on the DCO transistors")
    report("loop_divm_preload", preload, "restart count on the divide-by-M transistors")
    report("loop_divm_fb_delay_ps", fb_delay * 1e12, "restart on the divide-by-M transistors")
    corner = model.Corner(table=table, thresholds=thresholds, thresholds_dn=thresholds_dn, pole_hz=pole,
                          name=ctx.corner)
    blocks = spice.cpu_seconds() - begun
    report("loop_blocks_cpu_s", blocks, "lock point, T2D transfer, pole and divider restart, this process and its "
           "simulators")

    # the model's settling at this corner must fit the settling run's fixed length
    model_settle, model_overshoot = model_step(corner, m, band, fine)
    needed, short = settling_length(model_settle)
    report("settling_cycles", SETTLING_CYCLES, "length of the settling run")
    report("settling_cycles_needed", needed, "step cycle, 1.25 times the model's settling, and 34 cycles")
    if short:
        PROBLEMS.append(short)

    # the ten-cycle check (every analog block on transistors) from the same lock code, beside the
    # settling run (behavioural oscillator and divider, reference buffer, PFD and T2D on transistors,
    # logic in d_cosim)
    settling_dir, check_dir = ctx.workdir / "settling", ctx.workdir / "check"
    gain = gain_preset(corner, m, band, fine)
    report("check_gain", gain, "GAIN register of the preset locked state, the model's kp >> 4 at the lock code")
    check_deck_text, bias = check_setup(ctx, m, band, fine, gain)
    progress(f"ten-cycle check in {check_dir}, beside the settling run")
    started.append(spice.Background(check_deck_text, check_dir, "check"))
    check_run = started[-1].wait()
    settling_figures = started[0].wait()

    run = "settling run: behavioural DCO and divide-by-M, refbuf, PFD and T2D on transistors, logic in d_cosim"
    times, errors, traces, more = settling_results(ctx, settling_dir, m)
    settle, overshoot = report_lock(times, errors, traces, run)
    report("settling_run_cpu_s", settling_figures["cpu_s"], run)
    report("settling_fb_path_ps", more["fb_path_s"] * 1e12, run + ", bridge and buffer after the divider")
    for code, delay in sorted(more["dither_s"].items()):
        report(f"settling_dither{code}_ps", delay * 1e12, run + ", CKREF_D delay at this DIT over DIT 0, "
               "the error's reference")
    report("model_settle_ns", model_settle * 1e9, "model with this corner's DCO and T2D figures")
    report("model_overshoot_pct", model_overshoot, "model with this corner's DCO and T2D figures")
    report("settle_error_pct", 100 * abs(model_settle - settle) / settle, "model against the settling run")
    report("overshoot_error_pct", 100 * abs(model_overshoot - overshoot) / max(overshoot, 1e-9),
           "model against the settling run")
    report("settling_fine_end", vcd.fine_code(traces, SETTLING_CYCLES * TREF), run + ", fine code at the end")

    analog = check_figures(check_dir, ctx.vdd, thresholds, m, check_run["cpu_s"], bias)
    progress("divide-by-L output power")
    ckadc = ckadc_power(ctx)
    progress("logic power")
    logic = logic_power(ctx)
    report("power_analog_mw", analog, f"ten-cycle transistor run at a {m * 100} MHz DCO, CKOUT loaded by 200 fF, "
           "CKADC gated by the logic until LOCK")
    report("power_ckadc_mw", ckadc, "divider power deck at a 600 MHz DCO and L = 1: divide-by-L with its buffer "
           "and the CKADC share of the two 200 fF loads (transistors); its divider stages are counted twice")
    report("power_logic_mw", logic, "synthesized logic netlist at the typical Liberty corner, activity of a locked loop")
    report("power_mw", analog + ckadc + logic, "analog core on transistors, CKADC running, plus the synthesized logic")
    report("loop_cpu_s", spice.cpu_seconds() - begun, "the whole bench, this process and every simulator it ran")
    if PROBLEMS:
        raise spice.SimError("; ".join(PROBLEMS))


# ten-cycle check: the logic starts in the preset locked state. It takes the count while CAL is high
# near edge 15, loads the preset gains and releases the divider near edge 21 with LOCK high and both
# filter paths acting. The reference then steps late at CHECK_LATE and early at CHECK_EARLY
CHECK_EDGES = 38
CHECK_LATE = 27
CHECK_EARLY = 32
CHECK_STEPS = (1.2e-9, -2.4e-9)
CHECK_PERIOD_FLOOR = 0.05e-12


def count_verdict(count_whole, period, thresholds, lut=fixed.LUT):
    """Bin read back from COUNT, bin the T2D bench gives for the period, and 1 when within one bin."""
    thresholds = np.asarray(thresholds, dtype=float)
    if not (np.isfinite(period) and period > 0) or len(thresholds) == 0 or not np.isfinite(thresholds).all():
        raise ValueError("the count check needs a positive period and the T2D thresholds")
    expected = int(np.sum(thresholds <= period))
    read = [n for n, value in enumerate(lut) if value >> 3 == int(count_whole)]
    if not read:
        return None, expected, 0
    return read[0], expected, int(abs(read[0] - expected) <= 1)


def correction_verdict(steps, floor=CHECK_PERIOD_FLOOR):
    """1 when every step's DCO period change opposes its phase error change, and the steps go each way.

    steps: (change of FB minus REF at the step, change of the mean CKV period after the loop's latency).
    """
    steps = np.asarray(steps, dtype=float)
    if steps.ndim != 2 or steps.shape[1] != 2 or len(steps) < 2 or not np.isfinite(steps).all():
        raise ValueError("the correction check needs two or more finite (error, period) changes")
    error, period = steps[:, 0], steps[:, 1]
    each_way = error.max() > 0 > error.min()
    right = (np.sign(period) == -np.sign(error)) & (abs(period) >= floor)
    return int(each_way and right.all())


def gain_preset(corner, m, band, fine):
    """The GAIN register value of the preset locked state: the model's normalized kp >> 4 at the lock code."""
    gains = fixed.gains(band, fine, m, model.calibration_count(corner, band, fine))
    if gains is None:
        raise ValueError("the T2D thresholds give no count at the lock code")
    return min(int(round(gains[0] / 16)), 255)


TEST_PRESET_START = 0x02
TEST_PRESET_LOCK = 0x06


def check_deck(ctx, m, band, fine, gain, bias, test=TEST_PRESET_LOCK):
    """The plain check deck, parameterized for this corner and lock code.

    The operating point of the whole top can settle the DCO's bias into a false state that its
    microsecond filters would hold through the run, so the bias nodes start where the DCO alone puts them.
    """
    start = [f".ic v(xtop.xdco.{node})={value:.6f}" for node, value in bias.items()]
    return "\n".join([
        f"* rodac ten-cycle check at {ctx.corner}, band {band}, fine {fine}",
        ctx.preamble().rstrip(),
        f".include {ROOT / 'circuits' / 'rodac_dco.sp'}",
        f".include {ROOT / 'circuits' / 'rodac_top.sp'}",
        f".param m={m} band={band} fine={fine} gain={gain} test={test}",
        f".param edges={CHECK_EDGES} ka={CHECK_LATE} kb={CHECK_EARLY}",
        f".param step_late={CHECK_STEPS[0]:.4e} step_early={CHECK_STEPS[1]:.4e}",
        *start,
        f".include {ROOT / 'benches' / 'loop_check.sp'}",
        f".include {ROOT / 'benches' / 'loop_writes.sp'}",
        ".end"]) + "\n"


BIAS_TOLERANCE = 0.02
BIAS_TRACES = ("vpb", "vnb", "vref")


def bias_verdict(data, bias, at=(0.0,), nodes=BIAS_TRACES, tolerance=BIAS_TOLERANCE):
    """The check's DCO bias at each time of at against the DCO alone; raises naming the first node off.

    The start alone is not enough: a DAC cell that starts without current pulls VPB as it turns on,
    and the bias filter holds that error through the run.
    """
    for node in nodes:
        column = data.get(f"v(xtop.xdco.{node})")
        if column is None or len(column) == 0 or node not in bias or "time" not in data:
            raise spice.SimError(f"the check has no trace of the DCO's {node}")
        for time in at:
            value = float(np.interp(time, data["time"], column))
            if not abs(value - bias[node]) <= tolerance:
                raise spice.SimError(f"the check has the DCO's {node} at {value:.4f} V at {time * 1e9:.1f} ns, "
                                     f"{bias[node]:.4f} V in the DCO alone")


def mean_period(edges, start, stop):
    inside = edges[(edges > start) & (edges <= stop)]
    if len(inside) < 2:
        raise ValueError(f"fewer than 2 CKV edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float((inside[-1] - inside[0]) / (len(inside) - 1))


def check_setup(ctx, m, band, fine, gain):
    """The check's deck and logic image in its run folder; returns the deck and the DCO-alone bias point."""
    logic_image(ctx.workdir / "check")
    bias = dco.bias_point(ctx)
    return check_deck(ctx, m, band, fine, gain, bias), bias


def check_verdicts(data, vdd, thresholds, m, edges=CHECK_EDGES, late=CHECK_LATE, early=CHECK_EARLY, dither=None):
    """The check's figures from its waveform: CKV, FB, the PFD's REF, RESTART, CAL, LOCK and the read bus.

    dither, when given, maps CKREF edge times to their DIT codes, and the errors are taken against the
    reference edge without its dither; without it, against the edge at the PFD.

    Raises naming what the waveform lacks: a missing trace, a wrong count of REF edges, a divider
    not released two cycles before the first step or dividing by other than m, no CAL, or a REF edge
    without its FB edge.
    """
    names = ["time", "v(xtop.ckv)", "v(xtop.fb)", "v(xtop.ckref_d)", "v(xtop.restart)", "v(xtop.cal)", "v(lock)"]
    names += [f"v(reg_rdata{bit})" for bit in range(8)]
    missing = [name for name in names if name not in data or len(data[name]) < 2]
    if missing:
        raise spice.SimError(f"the check has no trace of {missing[0]}")
    time, half = np.asarray(data["time"], dtype=float), vdd / 2
    ckv = measure.edges(time, data["v(xtop.ckv)"], half)
    fb = measure.edges(time, data["v(xtop.fb)"], half)
    # the reference input can start near its trip point, so the operating point's own settling
    # may cross mid-rail well before the first source edge
    ref = measure.edges(time, data["v(xtop.ckref_d)"], half)
    ref = ref[ref > closedloop.REF_DELAY / 2]
    if len(ref) != edges:
        raise spice.SimError(f"the check shows {len(ref)} REF edges at the PFD, {edges} expected")
    if dither is not None:
        if "v(xtop.ckref)" not in data:
            raise spice.SimError("the check has no trace of v(xtop.ckref)")
        ref_in = measure.edges(time, data["v(xtop.ckref)"], half)
        ref_in = ref_in[ref_in > closedloop.REF_DELAY / 2]
        ref, _ = undithered_reference(ref_in, ref, dither(ref_in))
        if len(ref) != edges:
            raise spice.SimError(f"the check pairs {len(ref)} CKREF edges with the PFD's, {edges} expected")

    # the divider must be running before the first step
    releases = measure.edges(time, data["v(xtop.restart)"], half, rising=False)
    if len(releases) == 0 or releases[-1] > ref[late - 2]:
        raise spice.SimError("the logic had not released the divider two cycles before the first step")
    # a register write lost in the logic's reset leaves M at its reset value of 6
    after = ckv[(ckv > ref[late - 4]) & (ckv <= ref[late - 1])]
    ratio = mean_period(fb, ref[late - 5], ref[late - 1]) / float(np.mean(np.diff(after)))
    if round(ratio) != m:
        raise spice.SimError(f"the divider runs at {ratio:.2f} CKV periods an FB period in the check, M = {m}")
    cal = np.asarray(data["v(xtop.cal)"]) > half
    if not cal.any():
        raise spice.SimError("the logic never raised CAL in the check")
    cal_start, cal_stop = time[np.flatnonzero(cal)[0]], time[np.flatnonzero(cal)[-1]]
    cal_period = mean_period(ckv, cal_start, cal_stop)

    # the count as COUNT reads at the end
    count_whole = sum(int(data[f"v(reg_rdata{bit})"][-1] > half) << bit for bit in range(8))
    n_read, n_expected, count_ok = count_verdict(count_whole, cal_period, thresholds)

    # each step: the error it makes, and the period before and after the loop's latency
    ref_times, errors = measure.phase_errors(ref[late - 3:], fb)
    error_at = dict(zip(np.round(ref_times * 1e12).astype(int), errors))

    def error(k):
        key = int(round(ref[k] * 1e12))
        if key not in error_at:
            raise spice.SimError(f"REF edge {k} has no FB edge in the check")
        return error_at[key]

    steps = []
    for k in (late, early):
        before = mean_period(ckv, ref[k + 1], ref[k + 3])
        after = mean_period(ckv, ref[k + 3] + TREF / 2, ref[k + 5] if k + 5 < edges else time[-1])
        steps.append((error(k) - error(k - 1), after - before))

    # LOCK from the cycle after the release to the end
    lock = np.asarray(data["v(lock)"]) > half
    held = lock[time >= releases[-1] + TREF]
    return {
        "ckv_mhz": 1e-6 / mean_period(ckv, ref[late - 4], ref[late - 1]),
        "cal_ckv_mhz": 1e-6 / cal_period,
        "count_whole": count_whole,
        "count_n": -1 if n_read is None else n_read,
        "count_expected_n": n_expected,
        "count_ok": count_ok,
        "late_error_ps": steps[0][0] * 1e12,
        "late_period_fs": steps[0][1] * 1e15,
        "early_error_ps": steps[1][0] * 1e12,
        "early_period_fs": steps[1][1] * 1e15,
        "correction_ok": correction_verdict(steps),
        "release_ns": releases[-1] * 1e9,
        "first_error_ps": float(errors[0]) * 1e12,
        "lock_held": int(len(held) > 0 and held.all()),
        "power_start": float(ref[late - 1]),
    }


CHECK_FIGURES = [
    ("ckv_mhz", ""), ("cal_ckv_mhz", ", CKV while CAL is high"), ("count_whole", ", COUNT read on the register bus"),
    ("count_n", ""), ("count_expected_n", ", the T2D bench's thresholds at the CAL period"), ("count_ok", ""),
    ("late_error_ps", ", FB minus REF change at the step"), ("late_period_fs", ", CKV period change after the latency"),
    ("early_error_ps", ", FB minus REF change at the step"), ("early_period_fs", ", CKV period change after the latency"),
    ("correction_ok", ""), ("release_ns", ", RESTART falls"), ("lock_held", ", LOCK high from the cycle after the release"),
]


def check_figures(workdir, vdd, thresholds, m, cpu, bias):
    """Figures of a finished ten-cycle check; returns the analog power in mW."""
    traces = vcd.read_vcd(pathlib.Path(workdir) / "check.vcd")
    require_outputs(workdir, traces, closedloop.DCO_LINES + ["restart", "cal", "lock"], "the check", prefix="xtop.d_")
    data = measure.read_wrdata(pathlib.Path(workdir) / "check.txt")
    figures = check_verdicts(data, vdd, thresholds, m, dither=lambda times: dither_codes(traces, times, "xtop.d_"))
    # VNB follows the running ring away from the static point (+22.5 mV by the step at ss), so
    # only the DAC gates and the swing reference are judged again before the step
    bias_verdict(data, bias)
    bias_verdict(data, bias, at=(figures["power_start"],), nodes=("vpb", "vref"))

    time = data["time"]
    window = time >= figures["power_start"]
    supply = -np.trapezoid(data["i(vdd)"][window], time[window]) / (time[-1] - figures["power_start"])
    ckadc = measure.edges(time[window], data["v(ckadc)"][window], vdd / 2)

    run = "ten-cycle check: every analog block on transistors, logic in d_cosim from the preset locked state"
    for name, detail in CHECK_FIGURES:
        report(f"check_{name}", figures[name], run + detail)
    report("check_ckadc_edges", len(ckadc), run + ", CKADC edges in the power window")
    report("check_cpu_s", cpu, run)
    return supply * vdd * 1e3


def ckadc_power(ctx):
    """What a running CKADC adds to the check, which the logic keeps gated until LOCK, in mW."""
    figures = dividers.div2_figures(ctx)
    return (figures["divl_power_uw"] + figures["div_output_loads_power_uw"] / 2) * 1e-3


def logic_power(ctx):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "logic_power.py"), str(ctx.workdir / "power")],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    figures = spice.parse_figures(result.stdout)
    if result.returncode != 0 or "logic_power_mw" not in figures:
        raise spice.SimError(f"the logic power estimate failed: {result.stdout[-400:]}")
    return figures["logic_power_mw"]


FULL_CYCLES = 235


def full_loop_bench(ctx):
    """The whole closed loop on transistors with the logic in d_cosim; hours of CPU at one corner."""
    band, fine, table = dco_lock_point(ctx, F_LOOP)
    transfer = t2d.transfer(ctx)
    corner = model.Corner(table=table, thresholds=transfer["up"]["thresholds"],
                          thresholds_dn=transfer["dn"]["thresholds"], name=ctx.corner)
    workdir = ctx.workdir / "full"
    logic_image(workdir)

    # the check deck run long: one late step, the early step held to zero in the last cycle
    # the preset start, so that the lock detector itself raises LOCK
    deck = (check_deck(ctx, M_LOOP, band, fine, gain_preset(corner, M_LOOP, band, fine), dco.bias_point(ctx),
                       test=TEST_PRESET_START)
            .replace(f"edges={CHECK_EDGES} ka={CHECK_LATE} kb={CHECK_EARLY}",
                     f"edges={FULL_CYCLES} ka={STEP_CYCLE} kb={FULL_CYCLES - 1}")
            .replace(f"step_late={CHECK_STEPS[0]:.4e} step_early={CHECK_STEPS[1]:.4e}",
                     f"step_late={STEP:.4e} step_early=0"))
    progress(f"full loop in {workdir}")
    started = spice.cpu_seconds()
    spice.run(deck, workdir, "check")
    cpu = spice.cpu_seconds() - started
    data = measure.read_wrdata(workdir / "check.txt")
    traces = vcd.read_vcd(workdir / "check.vcd")
    time, half = data["time"], ctx.vdd / 2
    ref_in = measure.edges(time, data["v(xtop.ckref)"], half)
    ref_in = ref_in[ref_in > closedloop.REF_DELAY / 2]
    ref, _ = undithered_reference(ref_in, measure.edges(time, data["v(xtop.ckref_d)"], half),
                                  dither_codes(traces, ref_in, "xtop.d_"))
    fb = measure.edges(time, data["v(xtop.fb)"], half)
    ref = ref[ref > fb[0] - TREF / 2]
    times, errors = measure.phase_errors(ref, fb)
    lock = data["v(lock)"] > half
    lock_trace = [(0.0, int(lock[0]))] + [(float(time[i]), int(lock[i])) for i in np.flatnonzero(np.diff(lock)) + 1]

    run = "full closed loop: every analog block on transistors, logic in d_cosim"
    t_step = step_time()
    settle, overshoot = step_figures(times, errors, t_step)
    report("lock_error_ps", measure.lock_error(times, times + errors, last=LAST) * 1e12, run)
    report("lock_detected", lock_verdict(lock_trace, t_step), run)
    report("settle_ns", settle * 1e9, run)
    report("overshoot_pct", overshoot, run)
    report("full_loop_cpu_s", cpu, run)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["loop", "loop-full"])
    parser.add_argument("--corner", help="run outside signoff at this corner, in build/dev/BENCH/CORNER")
    parser.add_argument("--m", type=int, default=M_LOOP, choices=range(4, 9),
                        help="divide ratio of a development run of bench loop (the bench itself runs M = 6)")
    args = parser.parse_args()
    # a stopped bench stops the runs that it started in the background on the way out
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(1))
    try:
        if args.corner:
            folder = args.corner if args.m == M_LOOP else f"{args.corner}_m{args.m}"
            ctx = spice.development_context(args.corner, ROOT / "build" / "dev" / args.bench / folder)
        else:
            ctx = spice.signoff_context()
        progress(f"run folder {ctx.workdir}")
        if args.bench == "loop":
            loop_bench(ctx, args.m)
        else:
            full_loop_bench(ctx)
    except (RuntimeError, ValueError, KeyError, OSError) as failure:
        print(f"{args.bench} failed: {failure}", flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
