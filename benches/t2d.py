#!/usr/bin/env python3
"""PFD and time digitizer: transfer curve, calibration count and timing figures."""

import argparse
import math
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import spice  # noqa: E402
from model import fixed  # noqa: E402

STAGES = fixed.STAGES
SLOT = 10e-9
LONG_SLOT = 20e-9
LEAD = 0.5e-9
EDGE = 50e-12
PULSE = 2e-9

# stop offset search around the first threshold, and the bins checked by single points
FINE_STEPS = [-0.4, -0.2, 0.0, 0.2, 0.4]
CHECK_BINS = [0, 3, 7, 11, 15, 19, 23, 27, 30]


class Slot:
    def __init__(self, kind, dt=0.0, f_ckv=0.0, length=SLOT):
        self.kind = kind
        self.dt = dt
        self.f_ckv = f_ckv
        self.length = length
        self.start = 0.0


def _pulses(times, width=PULSE):
    points = [(0.0, 0)]
    for t in sorted(times):
        points += [(t, 0), (t + EDGE, 1), (t + width, 1), (t + width + EDGE, 0)]
    return points


def _pwl(points):
    return " ".join(f"{t:.6e} {'{vdd}' if level else '0'}" for t, level in points)


def _clock(segments):
    """CKV as a PWL clock, running only inside the given (start, stop, frequency) windows."""
    points = [(0.0, 0)]
    for start, stop, f in segments:
        period = 1.0 / f
        t = start
        while t + period <= stop:
            points += [(t, 0), (t + EDGE, 1), (t + period / 2, 1), (t + period / 2 + EDGE, 0)]
            t += period
    return points


def _deck(ctx, slots):
    half = ctx.vdd / 2
    ref, fb, cal_windows, ckv_windows = [], [], [], []
    t = SLOT
    for slot in slots:
        slot.start = t
        lead = t + LEAD
        if slot.kind == "code":
            ref.append(lead if slot.dt >= 0 else lead - slot.dt)
            fb.append(lead + slot.dt if slot.dt >= 0 else lead)
        elif slot.kind == "up_only":
            ref.append(lead)
            fb.append(t + slot.length - 4e-9)
        elif slot.kind == "dn_only":
            fb.append(lead)
            ref.append(t + slot.length - 4e-9)
        elif slot.kind == "cal":
            # cal rises after the previous rising reference edge and falls after this one, as the
            # logic drives it, so the falling edge in between takes it
            ref.append(lead)
            fb.append(lead)
            cal_windows.append((t - SLOT + LEAD + 0.4e-9, lead + 0.4e-9))
            ckv_windows.append((t - 2e-9, t + slot.length - 0.5e-9, slot.f_ckv))
        t += slot.length
    stop = t

    cal = [(0.0, 0)]
    for rise, fall in cal_windows:
        cal += [(rise, 0), (rise + EDGE, 1), (fall, 1), (fall + EDGE, 0)]

    outputs = " ".join(f"t{i}" for i in range(STAGES))
    lines = [f"* t2d bench {ctx.corner}", ctx.preamble(), ".option method=trap trtol=1",
             "vdd VDD 0 {vdd}", "vss VSS 0 0",
             f"vref ref_src 0 pwl({_pwl(_pulses(ref))})",
             f"vfb fb_src 0 pwl({_pwl(_pulses(fb))})",
             f"vckv ckv_src 0 pwl({_pwl(_clock(ckv_windows))})",
             f"vcal cal_src 0 pwl({_pwl(cal)})",
             "xdref ref_src VSS VSS VDD VDD ckref sky130_fd_sc_hd__buf_2",
             "xdfb fb_src VSS VSS VDD VDD fb sky130_fd_sc_hd__buf_2",
             "xdckv ckv_src VSS VSS VDD VDD ckv sky130_fd_sc_hd__buf_2",
             "xdcal cal_src VSS VSS VDD VDD cal sky130_fd_sc_hd__buf_2",
             "xpfd ckref fb VSS up dn VDD VSS rodac_pfd",
             f"xt2d up dn ckv cal ckref {outputs} sign VDD VSS rodac_t2d"]
    lines += [f"xload{i} t{i} VSS VSS VDD VDD load{i} sky130_fd_sc_hd__buf_2" for i in range(STAGES)]
    lines.append("xloads sign VSS VSS VDD VDD loads sky130_fd_sc_hd__buf_2")
    lines += [".control", "set num_threads=1", f"tran 0.2n {stop:.6e}",
              "let code = " + " + ".join(f"(v(t{i}) gt {half})" for i in range(STAGES))]

    for i, slot in enumerate(slots):
        td = f"td={slot.start:.6e}"
        end = slot.start + slot.length - 0.2e-9
        lines.append(f"meas tran s{i}_code find code at={end:.6e}")
        lines.append(f"meas tran s{i}_sign find v(sign) at={end:.6e}")
        lines.append(f"meas tran s{i}_ref when v(ckref)={half} rise=1 {td}")
        lines.append(f"meas tran s{i}_fb when v(fb)={half} rise=1 {td}")
        if slot.kind in ("up_only", "dn_only"):
            for k in range(1, STAGES + 1):
                edge = "fall" if k % 2 else "rise"
                lines.append(f"meas tran s{i}_c{k} when v(xt2d.n{k})={half} {edge}=1 {td}")
        if slot.kind == "code" and slot.dt == 0.0:
            lines.append(f"meas tran s{i}_up_rise when v(up)={half} rise=1 {td}")
            lines.append(f"meas tran s{i}_up_fall when v(up)={half} fall=1 {td}")
            lines.append(f"meas tran s{i}_dn_rise when v(dn)={half} rise=1 {td}")
            lines.append(f"meas tran s{i}_dn_fall when v(dn)={half} fall=1 {td}")
            lines.append(f"meas tran s{i}_capture when v(xt2d.cap_p)={half} rise=1 {td}")
            lines.append(f"meas tran s{i}_out when v(sign)={half} cross=1 {td}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _simulate(ctx, slots, name):
    figures = spice.run(_deck(ctx, slots), ctx.workdir, name)
    results = []
    for i, slot in enumerate(slots):
        def get(key, required=True):
            value = figures.get(f"s{i}_{key}")
            if value is None and required:
                raise spice.SimError(f"{name}: slot {i} ({slot.kind}) has no {key}")
            return value
        entry = {"kind": slot.kind, "code": int(round(get("code"))), "sign": get("sign") > ctx.vdd / 2,
                 "ref": get("ref"), "fb": get("fb")}
        entry["dt"] = entry["fb"] - entry["ref"]
        if slot.kind in ("up_only", "dn_only"):
            lead = entry["ref"] if slot.kind == "up_only" else entry["fb"]
            entry["crossings"] = [0.0] + [get(f"c{k}") - lead for k in range(1, STAGES + 1)]
        for key in ("up_rise", "up_fall", "dn_rise", "dn_fall", "capture"):
            if f"s{i}_{key}" in figures:
                entry[key] = figures[f"s{i}_{key}"]
        entry["f_ckv"] = slot.f_ckv
        results.append(entry)
    return results


def _offset(crossings, points):
    """Interval of stop offsets D consistent with every coded point (threshold t_n = c_n - D)."""
    low, high = -math.inf, math.inf
    for dt, n in points:
        if n > 0:
            low = max(low, crossings[n] - dt)
        if n < STAGES:
            high = min(high, crossings[n + 1] - dt)
    if not (math.isfinite(low) and math.isfinite(high)):
        raise spice.SimError("code points do not bound the stop offset")
    return low, high


def _geometry(n):
    return fixed.stage_time(n)


def _ratio(widths):
    xs = list(range(fixed.LINEAR_STAGES + 1, STAGES + 1))
    ys = [math.log(widths[k]) for k in xs]
    mx, my = sum(xs) / len(xs), sum(ys) / len(ys)
    return math.exp(sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs))


def _sign_side(crossings, coded):
    low, high = _offset(crossings, coded)
    offset = (low + high) / 2
    thresholds = [None] + [crossings[n] - offset for n in range(1, STAGES + 1)]
    d0 = thresholds[1]
    if d0 <= 0:
        raise spice.SimError(f"first threshold {d0:.3e} is not positive")
    widths = [None] + [thresholds[1]] + [thresholds[k] - thresholds[k - 1] for k in range(2, STAGES + 1)]
    error = max(abs(thresholds[n] / (d0 * _geometry(n)) - 1) for n in range(1, STAGES + 1))
    predicted = lambda dt: sum(1 for n in range(1, STAGES + 1) if thresholds[n] <= dt)
    misses = [(dt, n, predicted(dt)) for dt, n in coded if predicted(dt) != n]
    return {"thresholds": thresholds[1:], "d0": d0, "ratio": _ratio(widths), "error_pct": 100 * error,
            "offset": offset, "offset_spread": (high - low) / 2, "misses": misses}


def _cal_slots(frequencies):
    slots = []
    for f in frequencies:
        slots += [Slot("code", 0.0), Slot("cal", f_ckv=f, length=14e-9)]
    return slots


def _first_pass(ctx, frequencies=()):
    slots = [Slot("code", 0.0), Slot("up_only", length=LONG_SLOT), Slot("dn_only", length=LONG_SLOT),
             Slot("code", 0.0), Slot("code", 0.0)] + _cal_slots(frequencies)
    return _simulate(ctx, slots, "t2d_crossings")


def _counts(results, frequencies):
    counts = {}
    for f, result in zip(frequencies, [r for r in results if r["kind"] == "cal"]):
        n = result["code"]
        if n <= 0:
            raise spice.SimError(f"calibration at {f/1e6:.0f} MHz gave no count")
        counts[f] = (n, fixed.LUT[n])
    return counts


def transfer(ctx, first=None):
    """Code against REF-to-FB interval, thresholds, d0, ratio and sign at zero."""
    if first is None:
        first = _first_pass(ctx)
    up = next(r for r in first if r["kind"] == "up_only")
    dn = next(r for r in first if r["kind"] == "dn_only")
    if up["code"] != STAGES or dn["code"] != STAGES:
        raise spice.SimError(f"chain end did not saturate the code ({up['code']}, {dn['code']})")
    if not up["sign"] or dn["sign"]:
        raise spice.SimError("sign of a lone UP or DN edge is wrong")

    zero = first[3:5]
    guess = {}
    for side, sat in (("up", up), ("dn", dn)):
        c = sat["crossings"]
        d0 = (c[fixed.LINEAR_STAGES] - c[1]) / (fixed.LINEAR_STAGES - 1)
        guess[side] = (c, d0)

    # second pass: points around the first threshold fix the stop offset, single points check the bins
    slots = []
    for side, sign in (("up", 1), ("dn", -1)):
        c, d0 = guess[side]
        for step in FINE_STEPS:
            slots.append(Slot("code", sign * max(2e-12, d0 * (1 + step))))
        predicted = [c[n] - (c[1] - d0) for n in range(STAGES + 1)]
        for n in CHECK_BINS:
            dt = 0.5 * d0 if n == 0 else math.sqrt(predicted[n] * predicted[n + 1])
            slots.append(Slot("code", sign * dt))
        beyond = 1.08 * predicted[STAGES]
        slots.append(Slot("code", sign * beyond, length=max(SLOT, beyond + 3e-9)))
    second = _simulate(ctx, [Slot("code", 0.0)] + slots, "t2d_transfer")[1:]

    points = [(r["dt"], r["code"] if r["sign"] else -r["code"], r["sign"]) for r in zero + second]
    sides = {}
    for side, positive in (("up", True), ("dn", False)):
        coded = [(abs(r["dt"]), r["code"]) for r in second if (r["dt"] > 0) == positive]
        wrong_sign = [r for r in second if (r["dt"] > 0) == positive and r["sign"] != positive and r["code"] > 0]
        if wrong_sign:
            raise spice.SimError(f"{len(wrong_sign)} {side} points carry the wrong sign")
        sides[side] = _sign_side(guess[side][0], coded)

    z = zero[0]
    return {"points": sorted(points), "up": sides["up"], "dn": sides["dn"],
            "zero_codes": [(r["dt"], r["code"], r["sign"]) for r in zero],
            "pfd_reset": (z["up_fall"] - z["up_rise"], z["dn_fall"] - z["dn_rise"]),
            "capture_delay": z["capture"] - max(z["up_rise"], z["dn_rise"])}


def calibration(ctx, frequencies=(400e6, 600e6, 800e6)):
    """Captured stage count and count LUT value for CAL with CKV at each frequency."""
    if isinstance(frequencies, (int, float)):
        frequencies = (frequencies,)
    results = _simulate(ctx, [Slot("code", 0.0)] + _cal_slots(frequencies), "t2d_calibration")
    return _counts(results, frequencies)


def figures(ctx):
    frequencies = (400e6, 600e6, 800e6)
    first = _first_pass(ctx, frequencies)
    result = transfer(ctx, first)
    counts = _counts(first, frequencies)
    up, dn = result["up"], result["dn"]
    out = {"t2d_d0_ps": up["d0"] * 1e12, "t2d_d0_dn_ps": dn["d0"] * 1e12,
           "t2d_ratio": up["ratio"], "t2d_ratio_dn": dn["ratio"],
           "t2d_max_threshold_error_pct": max(up["error_pct"], dn["error_pct"]),
           "t2d_offset_spread_ps": max(up["offset_spread"], dn["offset_spread"]) * 1e12,
           "t2d_code_misses": len(up["misses"]) + len(dn["misses"]),
           "t2d_span_ns": min(up["thresholds"][-1], dn["thresholds"][-1]) * 1e9,
           "pfd_reset_ps": max(result["pfd_reset"]) * 1e12,
           "t2d_capture_delay_ps": result["capture_delay"] * 1e12,
           "t2d_thresholds": up["thresholds"], "t2d_thresholds_dn": dn["thresholds"]}
    out["t2d_zero_sign"] = sum(1 for _, _, sign in result["zero_codes"] if sign) / len(result["zero_codes"])
    out["t2d_zero_code"] = max(code for _, code, _ in result["zero_codes"])
    for f, (n, lut) in counts.items():
        out[f"t2d_cal_n_{f/1e6:.0f}"] = n
        out[f"t2d_cal_lut_{f/1e6:.0f}"] = lut
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    args = parser.parse_args()
    ctx = spice.development_context(args.corner, pathlib.Path("/work/runs/t2d") / args.corner)
    for name, value in figures(ctx).items():
        if isinstance(value, list):
            for index, item in enumerate(value, start=1):
                print(f"{name}_{index} = {item:.6g}")
        else:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
