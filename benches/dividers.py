#!/usr/bin/env python3
"""Reference buffer and divider benches: divide-by-M, divide-by-2 and divide-by-L."""

import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spice  # noqa: E402

CELL = "sky130_fd_sc_hd__"
M_VALUES = range(4, 9)
REF_PERIOD = 10e-9

# highest CKV the band search can reach, per corner
FMAX_TEST = {"tt": 1.5e9, "ss": 1.2e9, "ff": 1.5e9}
FMAX_DEFAULT = 1.2e9


def buf(name, a, x, vdd="vdd"):
    return f"x{name} {a} 0 0 {vdd} {vdd} {x} {CELL}buf_2"


def control(body):
    return "\n".join([".control", "set num_threads=1", *body, ".endc", ".end", ""])


# divide-by-M

def divm_deck(ctx, cases, title):
    """One restart per case: (tag, f_ckv, m, phase, periods after the first FB edge)."""
    vdd = ctx.vdd
    half = vdd / 2
    lines = [title, ctx.preamble(), ".option method=trap",
             "vsup vdd 0 {vdd}",
             "vdut vdut 0 {vdd}",
             "",
             "* reference and the logic's restart flip-flop, set from the start",
             "vref ref_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)",
             buf("bref", "ref_src", "ckref"),
             "vsetb setb 0 pwl(0 0 0.4n 0 0.5n {vdd})",
             f"xrff ckref 0 setb 0 0 vdd vdd rq {CELL}dfstp_1",
             buf("brst", "rq", "restart"),
             "",
             "* oscillator clock",
             "vck ck_src 0 pulse(0 {vdd} 0 40p 40p 793p 1.6667n)",
             buf("bck", "ck_src", "ckv"),
             "",
             "* select lines, static during a run",
             "vm0 m0_src 0 0", "vm1 m1_src 0 0", "vm2 m2_src 0 0",
             "rm0 m0_src ms0 500", "rm1 m1_src ms1 500", "rm2 m2_src ms2 500",
             "",
             "xdut ckv restart ms0 ms1 ms2 fb vdut 0 rodac_divm",
             "",
             "* PFD clock pin and route",
             f"xpfd fb vdd vdd 0 0 vdd vdd fbq {CELL}dfrtp_1",
             "cfb fb 0 20f",
             ""]

    # sources are altered in place, a reset would reload the kit library every case
    body = []
    for tag, freq, m, phase, periods in cases:
        period = 1 / freq
        release = 0.5e-9 + 2 * period
        stop = release + ((periods + 1) * m * period if periods else REF_PERIOD) + period + 0.5e-9
        body += [f"alter @vck[pulse] = [ 0 {vdd} {phase * period:.4e} 40p 40p {period / 2 - 40e-12:.4e} {period:.4e} ]",
                 f"alter @vref[pulse] = [ 0 {vdd} {release:.4e} 100p 100p 4.9n 10n ]"]
        body += [f"alter vm{bit} dc={vdd * ((m - 4) >> bit & 1)}" for bit in range(3)]
        body += [f"tran {period / 50:.4e} {stop:.4e}",
                 f"meas tran trel_{tag} when v(restart)={half} fall=1",
                 f"meas tran tref_{tag} when v(ckref)={half} rise=2"]
        for k in range(1, periods + 2):
            body.append(f"meas tran tfb{k}_{tag} when v(fb)={half} rise={k} td={release:.4e}")
        if not periods:
            body += [f"meas tran tck_{tag} when v(ckv)={half} rise=1",
                     f"meas tran tsync_{tag} when v(xdut.holdb)={half} rise=1 td={release:.4e}"]
        if periods:
            body += [f"let quiet_from = tfb1_{tag} + {1.5 * period:.4e}",
                     f"let quiet_to = tfb2_{tag} - {0.5 * period:.4e}",
                     f"meas tran fblow_{tag} max v(fb) from=$&quiet_from to=$&quiet_to"]
            start = release + m * period + 0.5e-9
            body.append(f"meas tran idd_{tag} avg i(vdut) from={start:.4e} to={start + m * period:.4e}")
    lines.append(control(body))
    return "\n".join(lines)


def need(values, name):
    if name not in values:
        raise spice.SimError(f"measurement {name} is missing")
    return values[name]


def divm_periods_ok(values, tag, freq, m, periods):
    times = [need(values, f"tfb{k}_{tag}") for k in range(1, periods + 2)]
    return all(abs((b - a) - m / freq) < 0.2 / freq for a, b in zip(times, times[1:]))


def restart_sample(values, tag, period):
    """Error of the first FB edge, slack from RESTART to the sync edge, period, RESTART delay."""
    release = need(values, f"trel_{tag}")
    reference = need(values, f"tref_{tag}")
    first_edge = need(values, f"tck_{tag}")
    sync = need(values, f"tsync_{tag}")
    taken = first_edge + math.floor((sync - first_edge) / period) * period
    error = need(values, f"tfb1_{tag}") - reference
    return error, taken - release, period, release - reference + REF_PERIOD


def divm_figures(ctx):
    top = FMAX_TEST.get(ctx.corner, FMAX_DEFAULT)
    figures = {}

    # periods at 600 MHz and at the corner's highest frequency, low end at 300 MHz
    runs = [("f600", 600e6, M_VALUES), ("fmax", top, M_VALUES), ("f300", 300e6, (4, 8))]
    cases = [(f"m{m}_{label}", freq, m, 0.3, 1) for label, freq, ms in runs for m in ms]
    values = spice.run(divm_deck(ctx, cases, "divide-by-M periods"), ctx.workdir, "divm_periods")
    ok = {label: all(divm_periods_ok(values, f"m{m}_{label}", freq, m, 1) for m in ms)
          for label, freq, ms in runs}
    figures["divm_ok"] = int(ok["f600"] and ok["fmax"])
    figures["divm_f300_ok"] = int(ok["f300"])
    figures["divm_fmax_ok"] = int(ok["fmax"])
    figures["divm_fmax_test_mhz"] = top / 1e6
    figures["divm_power_uw"] = -need(values, "idd_m6_f600") * ctx.vdd * 1e6
    figures["divm_fb_low_max_v"] = max(need(values, f"fblow_{tag}") for tag, *_ in cases)

    # restart error with CKV at M times the reference, four CKV phases for each M,
    # staggered between values of M so that together they sample the sawtooth at 20 points
    count = 4
    cases = [(f"m{m}_p{i}", m / REF_PERIOD, m, (i + (m - 4) / len(M_VALUES)) / count, 0)
             for m in M_VALUES for i in range(count)]
    values = spice.run(divm_deck(ctx, cases, "divide-by-M restart"), ctx.workdir, "divm_restart")
    samples = {m: [restart_sample(values, f"m{m}_p{i}", REF_PERIOD / m) for i in range(count)] for m in M_VALUES}

    # the error is a sawtooth over the CKV phase: a fixed part per M plus the slack from
    # the RESTART fall to the CKV edge that the synchronizer takes, which lies in
    # (aperture, aperture + T]; every sample brackets the aperture
    every = [sample for m in M_VALUES for sample in samples[m]]
    aperture_low = max(slack - period for _, slack, period, _ in every)
    aperture_high = min(slack for _, slack, _, _ in every)
    figures["divm_sync_aperture_ps"] = aperture_high * 1e12
    figures["divm_sync_aperture_spread_ps"] = (aperture_high - aperture_low) * 1e12
    worst_sample, worst_bound, inside = 0.0, 0.0, True
    for m in M_VALUES:
        errors = [error for error, *_ in samples[m]]
        fixed = [error - slack for error, slack, _, _ in samples[m]]
        period = REF_PERIOD / m
        early = min(fixed) + aperture_low
        late = max(fixed) + aperture_high + period
        figures[f"divm_restart_error_ps_m{m}"] = max(errors, key=abs) * 1e12
        figures[f"divm_restart_early_ps_m{m}"] = early * 1e12
        figures[f"divm_restart_late_ps_m{m}"] = late * 1e12
        figures[f"divm_restart_fixed_spread_ps_m{m}"] = (max(fixed) - min(fixed)) * 1e12
        figures[f"divm_restart_fall_ns_m{m}"] = max(fall for *_, fall in samples[m]) * 1e9
        inside = inside and -period < early and late < period
        worst_sample = max(worst_sample, *errors, key=abs)
        worst_bound = max(worst_bound, early, late, key=abs)
    figures["divm_restart_error_ps"] = worst_sample * 1e12
    figures["divm_restart_bound_ps"] = worst_bound * 1e12
    figures["divm_restart_in_period"] = int(inside)
    return figures


# reference buffer

def refbuf_figures(ctx):
    half = ctx.vdd / 2
    deck = "\n".join([
        "reference buffer", ctx.preamble(), ".option method=trap",
        "vsup vdd 0 {vdd}",
        "vdut vdut 0 {vdd}",
        "",
        "* 50 ohm reference source with 100 ps edges",
        "vref ref_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)",
        "rref ref_src ref_in 50",
        "xdut ref_in ckref vdut 0 rodac_refbuf",
        "",
        "* PFD and restart flip-flop clocks, logic clock buffer, T2D input, route",
        f"xpfd ckref vdd vdd 0 0 vdd vdd q1 {CELL}dfrtp_1",
        f"xrst ckref vdd vdd 0 0 vdd vdd q2 {CELL}dfrtp_1",
        buf("blogic", "ckref", "o1"),
        buf("bt2d", "ckref", "o2"),
        "cw_ckref ckref 0 30f",
        control([
            "tran 20p 32n",
            f"meas tran refbuf_rise_ps trig v(ref_in) val={half} rise=2 targ v(ckref) val={half} rise=2",
            f"meas tran refbuf_fall_ps trig v(ref_in) val={half} fall=2 targ v(ckref) val={half} fall=2",
            f"meas tran refbuf_slew_ps trig v(ckref) val={0.1 * ctx.vdd} rise=2 targ v(ckref) val={0.9 * ctx.vdd} rise=2",
            "meas tran refbuf_idd avg i(vdut) from=12n to=32n",
            f"dc vref 0 {ctx.vdd} 0.005",
            f"meas dc refbuf_vup find v(ref_in) when v(ckref)={half} rise=1",
            f"dc vref {ctx.vdd} 0 -0.005",
            f"meas dc refbuf_vdown find v(ref_in) when v(ckref)={half} fall=1"])])
    values = spice.run(deck, ctx.workdir, "refbuf")
    return {"refbuf_rise_ps": need(values, "refbuf_rise_ps") * 1e12,
            "refbuf_fall_ps": need(values, "refbuf_fall_ps") * 1e12,
            "refbuf_slew_ps": need(values, "refbuf_slew_ps") * 1e12,
            "refbuf_hysteresis_mv": (need(values, "refbuf_vup") - need(values, "refbuf_vdown")) * 1e3,
            "refbuf_power_uw": -need(values, "refbuf_idd") * ctx.vdd * 1e6}


# divide-by-2, duty cycle from the signoff deck, power at 600 MHz

def div2_figures(ctx):
    text = (pathlib.Path(__file__).resolve().parent / "div2.sp").read_text().splitlines()
    body = [line for line in text[1:] if not line.lower().startswith(".include")]
    values = spice.run("\n".join([text[0], ctx.preamble(), *body, ""]), ctx.workdir, "div2")
    figures = {"div2_duty_pct": need(values, "duty_pct")}

    deck = "\n".join([
        "divide-by-2 and divide-by-L power", ctx.preamble(), ".option method=trap",
        "vsup vdd 0 {vdd}",
        "vdiv2 vdiv2 0 {vdd}",
        "vdivl vdivl 0 {vdd}",
        "vck ck_src 0 pulse(0 {vdd} 0.2n 40p 40p 793p 1.6667n)",
        buf("bck", "ck_src", "ckv"),
        "xdiv2 ckv ckout ckd vdiv2 0 rodac_div2",
        "cout ckout 0 200f",
        "ven en_src 0 {vdd}",
        buf("ben", "en_src", "adc_en"),
        "xdivl ckd 0 0 adc_en ckadc vdivl 0 rodac_divl",
        "cadc ckadc 0 200f",
        control(["tran 33p 32n",
                 "meas tran idd_div2 avg i(vdiv2) from=12n to=32n",
                 "meas tran idd_divl avg i(vdivl) from=12n to=32n"])])
    values = spice.run(deck, ctx.workdir, "div2_power")
    figures["div2_power_uw"] = -need(values, "idd_div2") * ctx.vdd * 1e6
    figures["divl_power_uw"] = -need(values, "idd_divl") * ctx.vdd * 1e6
    return figures


# divide-by-L: L changes with the enable sequenced as the logic does it

# CKD off the locked 400 MHz, so that the enable edges meet many CKADC phases
DIVL_CKD = 390e6
DIVL_WAIT = 16


def divl_schedule():
    """Enable windows (on, off, l_sel) in reference cycles, l_sel set the cycle before each opens."""
    windows = []
    cycle = 1
    for lsel, cycles in ((0, 3), (3, 5), (1, 3)):
        windows.append((cycle, cycle + cycles, lsel))
        cycle += cycles + DIVL_WAIT + 1
    return windows


def pwl(points, vdd):
    return " ".join(f"{t:.4e} {v * vdd:g}" for t, v in points)


def step_source(name, node, changes, vdd, initial=0):
    """A logic output through a kit buffer, levels given as fractions of vdd."""
    points = [(0, initial)]
    level = initial
    for time, new in changes:
        points += [(time, level), (time + 50e-12, new)]
        level = new
    return [f"v{name} {name}_src 0 pwl({pwl(points, vdd)})", buf(f"b{name}", f"{name}_src", node)]


def pulses(time, wave, level):
    """Widths of complete high and low pulses, with their start times."""
    crossings = []
    for k in range(1, len(time)):
        a, b = wave[k - 1] - level, wave[k] - level
        if (a < 0) != (b < 0):
            crossings.append(time[k - 1] + (time[k] - time[k - 1]) * a / (a - b))
    return [(start, end - start) for start, end in zip(crossings, crossings[1:])]


def logic_edge(cycle):
    """A flip-flop output clocked by CKREF changes about 0.35 ns after the edge."""
    return 1e-9 + cycle * REF_PERIOD + 0.35e-9


def divl_figures(ctx):
    windows = divl_schedule()
    enable, lsel0, lsel1 = [], [], []
    for index, (on, off, lsel) in enumerate(windows):
        if index:
            change = logic_edge(on - 1)
            lsel0.append((change, lsel & 1))
            lsel1.append((change, lsel >> 1))
        enable += [(logic_edge(on), 1), (logic_edge(off), 0)]
    stop = logic_edge(windows[-1][1]) + 2 * REF_PERIOD
    period = 1 / DIVL_CKD
    deck = "\n".join([
        "divide-by-L select and enable sequence", ctx.preamble(), ".option method=trap",
        "vsup vdd 0 {vdd}",
        f"vck ck_src 0 pulse(0 {{vdd}} 0.3n 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})",
        buf("bck", "ck_src", "ckd"),
        *step_source("en", "adc_en", enable, ctx.vdd),
        *step_source("ls0", "ls0", lsel0, ctx.vdd, windows[0][2] & 1),
        *step_source("ls1", "ls1", lsel1, ctx.vdd, windows[0][2] >> 1),
        "xdivl ckd ls0 ls1 adc_en ckadc vsup_dut 0 rodac_divl",
        "vdut vsup_dut 0 {vdd}",
        "cadc ckadc 0 200f",
        control([f"tran {period / 50:.4e} {stop:.4e}",
                 "wrdata divl_ckadc.txt v(ckadc)",
                 f"meas tran divl_end find v(ckadc) at={stop - 1e-9:.4e}"])])
    values = spice.run(deck, ctx.workdir, "divl_sequence")
    need(values, "divl_end")
    rows = [line.split() for line in (ctx.workdir / "divl_ckadc.txt").read_text().splitlines() if line.strip()]
    time = [float(row[0]) for row in rows]
    wave = [float(row[1]) for row in rows]
    if len(time) < 100:
        raise spice.SimError("divide-by-L waveform is missing")

    spans = [(logic_edge(on), logic_edge(off), 1 << lsel) for on, off, lsel in windows]
    ratio, shortest, count = float("inf"), float("inf"), 0
    for start, width in pulses(time, wave, ctx.vdd / 2):
        touching = [l for on, off, l in spans if start < off + 3 * l * period and start + width > on]
        if not touching:
            continue
        count += 1
        legal = min(touching) * period / 2
        shortest = min(shortest, width)
        ratio = min(ratio, width / legal)
    if count < 6:
        raise spice.SimError("divide-by-L produced too few CKADC pulses")
    return {"divl_min_pulse_ns": shortest * 1e9, "divl_min_pulse_ratio": ratio,
            "divl_pulses": count, "divl_pulse_ok": int(ratio > 0.8)}


def figures(ctx):
    result = {}
    result.update(divm_figures(ctx))
    result.update(refbuf_figures(ctx))
    result.update(div2_figures(ctx))
    result.update(divl_figures(ctx))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    args = parser.parse_args()
    workdir = pathlib.Path("/work/runs/div") / args.corner
    ctx = spice.development_context(args.corner, workdir)
    for name, value in figures(ctx).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
