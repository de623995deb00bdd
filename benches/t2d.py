#!/usr/bin/env python3
"""PFD and time digitizer bench: transfer each way, calibration count and timing figures."""

import argparse
import math
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import spice  # noqa: E402
from model import fixed  # noqa: E402

DECK = HERE / "t2d.sp"
PFD = HERE.parent / "circuits" / "rodac_pfd.sp"
STAGES = fixed.STAGES
LINEAR = fixed.LINEAR_STAGES
RATIO = fixed.RATIO

PERIOD = 10e-9
LEAD = 1e-9
EDGE = 50e-12
# the reference stays high for 3 ns, so the CAL mask, which takes CAL on its falling edge, never changes
# while a short measurement is running. FB pulses are short, so an FB edge can follow 1.5 ns after another
REF_PULSE = 3e-9
FB_PULSE = 1e-9
MARGIN = 4e-9
HOLD = 0.3e-9

SATURATED = 9e-9
AFTER_SATURATED = 1e-9
RECOVERY = 8.6e-9
AFTER_RECOVERY = 0.12e-9
# near zero the intervals are spread unevenly, so their codes pin the stop offset to a few ps at any d0
NEAR = [sign * dt for dt in (24e-12, 29e-12, 37e-12, 42e-12, 86e-12, 179e-12) for sign in (1, -1)]
FAR = (-0.12e-9, -1e-9)
FREQUENCIES = (400e6, 600e6, 800e6)

CAPTURE_MIN = 300e-12
PFD_RESET_MIN = 250e-12
T1_TOLERANCE = 0.15
SIGN_CHECK = 10e-12
RELEASE_MIN = 150e-12
# the deck's own timing error at trtol 0.5, so bounds that cross by less are one offset
FIT_SLACK = 1e-12


class BenchError(spice.SimError):
    """A named failure of the bench, as opposed to a simulator crash."""


class Slot:
    """One measurement: the FB-minus-REF interval at the sources, or a calibration with CKV at f_ckv."""

    def __init__(self, name, dt=0.0, f_ckv=0.0, length=None):
        self.name = name
        self.dt = dt
        self.f_ckv = f_ckv
        self.length = length if length is not None else max(PERIOD, abs(dt) + MARGIN)
        self.start = 0.0


def sequence(transfer_only=False):
    """The slots of a run. The transfer alone needs the chain end each way and the coded points."""
    coded = [Slot("near", dt) for dt in NEAR] + [Slot("far", dt) for dt in FAR]
    if transfer_only:
        return [Slot("saturated_ref", SATURATED), Slot("saturated_fb", -SATURATED)] + coded

    # the recovery slot runs the chain to its end REF first, so it also gives that side's crossings.
    # the REF edge that follows comes 1.4 ns after FB, inside the PFD's recovery, so this slot is one
    # reference period long instead of the interval plus 4 ns
    slots = [Slot("saturated_fb", -SATURATED), Slot("after_saturated", AFTER_SATURATED)] + coded
    slots += [Slot("recovery", RECOVERY, length=PERIOD), Slot("after_recovery", AFTER_RECOVERY)]
    slots += [Slot("cal", f_ckv=f) for f in FREQUENCIES]
    return slots


def chain_sources(slots):
    """The slots whose stage crossings give each side's chain: a saturated slot, or the recovery slot."""
    names = [slot.name for slot in slots]
    sources = {}
    for side, choices in (("up", ("saturated_ref", "recovery")), ("dn", ("saturated_fb",))):
        found = [name for name in choices if name in names]
        if not found:
            raise BenchError(f"no slot runs the {side} chain to its end")
        sources[side] = found[0]
    return sources


# stimulus

def _pulses(times, width):
    points = [(0.0, 0)]
    for t in sorted(times):
        points += [(t, 0), (t + EDGE, 1), (t + width, 1), (t + width + EDGE, 0)]
    return points


def _clock(windows):
    points = [(0.0, 0)]
    for start, stop, f in windows:
        period = 1.0 / f
        t = start
        while t + period <= stop:
            points += [(t, 0), (t + EDGE, 1), (t + period / 2, 1), (t + period / 2 + EDGE, 0)]
            t += period
    return points


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {'{vdd}' if level else '0'}" for t, level in points) + ")"


def stimulus(slots):
    """Edge lists of REF, FB, CKV and CAL, the read time of the last slot and the stop time."""
    ref, fb, cal, ckv = [], [], [], []
    t = PERIOD
    for slot in slots:
        slot.start = t
        lead = t + LEAD
        ref.append(lead if slot.dt >= 0 else lead - slot.dt)
        fb.append(lead + slot.dt if slot.dt >= 0 else lead)
        if slot.f_ckv:
            # cal is high across the previous falling reference edge, where the mask takes it
            rise, fall = lead - PERIOD + 0.4e-9, lead + 0.4e-9
            if cal and abs(cal[-1][1] - rise) < 1e-12:
                cal[-1] = (cal[-1][0], fall)
            else:
                cal.append((rise, fall))
            ckv.append((t - 1.5e-9, t + slot.length - 1.5e-9, slot.f_ckv))
        t += slot.length

    # no edge follows the last slot, so its code is read where the next first edge would come
    last_read = t + LEAD
    levels = [(0.0, 0)]
    for rise, fall in cal:
        levels += [(rise, 0), (rise + EDGE, 1), (fall, 1), (fall + EDGE, 0)]
    return {"vref": _pwl(_pulses(ref, REF_PULSE)), "vfb": _pwl(_pulses(fb, FB_PULSE)), "vckv": _pwl(_clock(ckv)),
            "vcal": _pwl(levels)}, last_read, last_read + HOLD + 0.2e-9


def deck(ctx, slots):
    """benches/t2d.sp with this corner's includes, the slot count, the times and the edge lists."""
    sources, last_read, stop = stimulus(slots)
    chains = chain_sources(slots)
    names = [slot.name for slot in slots]
    values = {"slots": str(len(slots)), "last_read": f"{last_read:.6e}", "stop": f"{stop:.6e}",
              "chain_up": str(names.index(chains["up"]) + 1), "chain_dn": str(names.index(chains["dn"]) + 1)}
    text = DECK.read_text()
    lines = text.splitlines()

    # join continuation lines so that each source is one card
    cards = []
    for line in lines:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    out, seen = [], set()
    for card in cards:
        name = card.split()[0].lower() if card.strip() else ""
        match = PARAM_CARD.match(card)
        if name in sources:
            nodes = card.split()[1:3]
            card = f"{name} {nodes[0]} {nodes[1]} {sources[name]}"
            seen.add(name)
        elif match and match.group(2) in values:
            card = f"{match.group(1)} {match.group(2)}={values[match.group(2)]}"
            seen.add(match.group(2))
        out.append(card)
    missing = (set(sources) | set(values)) - seen
    if missing:
        raise BenchError(f"{DECK.name} has no line for {sorted(missing)}")
    out.insert(1, ctx.preamble())

    # the configuration of the T2D alone hands over no PFD, which here is part of the stimulus
    if not re.search(r"(?im)^\.subckt\s+rodac_pfd\b", pathlib.Path(ctx.netlist).read_text(errors="replace")):
        out.insert(2, f".include {PFD}")
    return "\n".join(out) + "\n"


PARAM_CARD = re.compile(r"^(\.c?s?param)\s+(\w+)=")


# reading the run

SLOT_LINE = re.compile(r"^slot_(\d+) ((?:base = \S+ )?ref = .*)$")
STAGE_LINE = re.compile(r"^slot_(\d+) stage_(\d+) = (\S+)$")
PAIR = re.compile(r"(\w+) = (\S+)")
KEYS = ("ref", "fb", "up", "dn", "stop", "read", "code", "sign", "held", "held_sign", "clear", "write", "reset", "rearm",
        "freeze", "release", "unstart")
TIMES = ("ref", "fb", "up", "dn", "stop", "read", "clear", "write", "reset", "rearm", "freeze", "release", "unstart")


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{where}: not a number ({text})")
    if not math.isfinite(value):
        raise BenchError(f"{where}: not a number ({text})")
    return value


def parse(text, count):
    """Per-slot figures and stage crossings from the deck's echo lines; a missing or garbled line fails."""
    slots, crossings = {}, {}
    for line in text.splitlines():
        line = line.strip()
        match = SLOT_LINE.match(line)
        if match:
            index = int(match.group(1))
            slots[index] = {key: _number(value, f"slot {index} {key}") for key, value in PAIR.findall(match.group(2))}
            continue
        match = STAGE_LINE.match(line)
        if match:
            index, stage = int(match.group(1)), int(match.group(2))
            crossings.setdefault(index, {})[stage] = _number(match.group(3), f"slot {index} stage {stage}")
    for index in range(1, count + 1):
        if index not in slots:
            raise BenchError(f"slot {index} printed no figures")
        absent = [key for key in KEYS if key not in slots[index]]
        if absent:
            raise BenchError(f"slot {index} has no {', '.join(absent)}")

    # times printed from the slot's REF edge go back to the run's time
    for index, figures in slots.items():
        base = figures.pop("base", 0.0)
        for key in TIMES:
            figures[key] += base
        for stage in crossings.get(index, {}):
            crossings[index][stage] += base
    return slots, crossings


def measurements(slots, figures, crossings, lost=None):
    """One entry a slot: signed code, sign, interval at the pins and the timing of capture and reset.

    A slot that lost an edge or its write raises, or is left out and named in lost when a list is given.
    """
    results = []
    for index, slot in enumerate(slots, start=1):
        try:
            results.append(_measurement(index, slot, figures[index], crossings))
        except BenchError as error:
            if lost is None:
                raise
            lost.append(str(error))
    return results


def _since(f, later, earlier):
    """Time from one event to another, or None when the deck found either of them missing (zero)."""
    if f[later] <= 0 or f[earlier] <= 0:
        return None
    return f[later] - f[earlier]


def _measurement(index, slot, f, crossings):
    where = f"slot {index} ({slot.name}, {slot.dt * 1e12:.0f} ps)"

    # the deck gives every time a zero and every code a -1 before measuring it
    for key in ("ref", "fb", "read"):
        if f[key] <= 0:
            raise BenchError(f"{where}: no {key} edge")
    for key in ("code", "held"):
        if not 0 <= f[key] <= STAGES:
            raise BenchError(f"{where}: no code read")
    for key in ("up", "dn", "write"):
        if f[key] <= 0 or f[key] >= f["read"]:
            raise BenchError(f"{where}: lost {'the ' + key.upper() + ' edge' if key != 'write' else 'the write'}")
    code = int(round(f["code"]))
    lead = f["sign"] > 0.5
    entry = {"name": slot.name, "dt": f["fb"] - f["ref"], "f_ckv": slot.f_ckv, "code": code, "lead": lead,
             "signed": code if lead else -code,
             "held": int(round(f["held"])) == code and (f["held_sign"] > 0.5) == lead,
             "capture": f["write"] - f["stop"], "write_margin": f["read"] - f["write"],
             "reset_after_capture": f["reset"] - f["write"], "rearm": f["rearm"] - f["stop"],
             "overlap": f["clear"] - max(f["up"], f["dn"]),
             "release_margin": _since(f, "release", "freeze"), "start_margin": _since(f, "unstart", "freeze"),
             "start_idle": _since(f, "rearm", "unstart")}
    first = min(f["ref"], f["fb"])
    stages = crossings.get(index, {})
    if len(stages) == STAGES and all(stages[n] > first for n in stages):
        entry["crossings"] = [0.0] + [stages[n] - first for n in range(1, STAGES + 1)]
    return entry


# the fit

def offset_interval(crossings, points):
    """Interval of stop offsets D that every coded point allows; threshold n is crossings[n] - D."""
    low, high = -math.inf, math.inf
    for dt, n in points:
        if not 0 <= n <= STAGES:
            raise BenchError(f"code {n} is out of range")
        if n > 0:
            low = max(low, crossings[n] - dt)
        if n < STAGES:
            high = min(high, crossings[n + 1] - dt)
    if not (math.isfinite(low) and math.isfinite(high)):
        raise BenchError("the coded points do not bound the stop offset")
    if low >= high + FIT_SLACK:
        raise BenchError(f"empty fit interval: the codes need an offset above {low * 1e12:.1f} ps "
                         f"and below {high * 1e12:.1f} ps")
    return low, high


def slope(xs, ys):
    mx, my = sum(xs) / len(xs), sum(ys) / len(ys)
    return sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)


def fit_side(crossings, points):
    """Thresholds, d0, t1 and r of one side from its chain crossings and its (|interval|, code) points."""
    if len(crossings) != STAGES + 1 or any(not math.isfinite(c) for c in crossings):
        raise BenchError("the chain crossings are incomplete")
    if any(b <= a for a, b in zip(crossings[1:], crossings[2:])):
        raise BenchError("the chain crossings are not in order")
    low, high = offset_interval(crossings, points)
    offset = (low + high) / 2
    thresholds = [crossings[n] - offset for n in range(1, STAGES + 1)]
    d0 = slope(list(range(1, LINEAR + 1)), thresholds[:LINEAR])
    widths = [thresholds[n] - thresholds[n - 1] for n in range(LINEAR, STAGES)]
    if d0 <= 0 or min(widths) <= 0:
        raise BenchError("the thresholds do not rise")
    ratio = math.exp(slope(list(range(LINEAR + 1, STAGES + 1)), [math.log(w) for w in widths]))
    return {"thresholds": thresholds, "d0": d0, "t1": thresholds[0], "ratio": ratio,
            "offset": offset, "spread": max(high - low, 0.0) / 2}


def monotonic(points):
    """Signed codes against signed intervals; returns the first pair that goes backwards, or None."""
    ordered = sorted(points)
    for (dt_a, a), (dt_b, b) in zip(ordered, ordered[1:]):
        if b < a:
            return (dt_a, a), (dt_b, b)
    return None


def evaluate(results, transfer_only=False):
    """Named failures and the fitted transfer of both sides, for a whole run or the transfer alone."""
    faults = []
    for r in results:
        where = f"{r['name']} {r['dt'] * 1e12:.0f} ps"
        if not r["held"]:
            faults.append(f"{where}: code not held 300 ps past the read edge")
        if r["write_margin"] <= 0:
            faults.append(f"{where}: written after the read edge")
        for key, event in (("release_margin", "arbiter"), ("start_margin", "start")):
            if r[key] is None:
                faults.append(f"{where}: no freeze or no {event} release")
            elif r[key] < RELEASE_MIN:
                faults.append(f"{where}: {event} released {r[key] * 1e12:.0f} ps after the freeze")
        if r["f_ckv"]:
            continue
        if r["capture"] < CAPTURE_MIN:
            faults.append(f"{where}: captured {r['capture'] * 1e12:.0f} ps after the stop")
        if r["overlap"] < PFD_RESET_MIN:
            faults.append(f"{where}: UP and DN high together for {r['overlap'] * 1e12:.0f} ps only")
        if r["reset_after_capture"] <= 0:
            faults.append(f"{where}: chain reset {-r['reset_after_capture'] * 1e12:.0f} ps before the capture")
        if r["start_idle"] is None:
            faults.append(f"{where}: no start release or no chain release")
        elif r["start_idle"] <= 0:
            faults.append(f"{where}: chain released {-r['start_idle'] * 1e12:.0f} ps before its start fell")

    by_name = {}
    for r in results:
        by_name.setdefault(r["name"], []).append(r)
    sources = {"up": "saturated_ref" if "saturated_ref" in by_name or transfer_only else "recovery",
               "dn": "saturated_fb"}
    required = set(sources.values()) | (set() if transfer_only else {"recovery", "after_saturated", "after_recovery"})
    for name in ("saturated_ref", "saturated_fb", "recovery", "after_saturated", "after_recovery"):
        if name not in by_name:
            if name in required:
                faults.append(f"{name}: no measurement")
            by_name[name] = [None]
    for name in ("saturated_ref", "saturated_fb", "recovery"):
        r = by_name[name][0]
        if r is None:
            continue
        if r["code"] != STAGES:
            faults.append(f"{name}: code {r['signed']}, the chain end did not stop the measurement")
    for name in ("after_saturated", "after_recovery"):
        r = by_name[name][0]
        if r is not None and (r["signed"] < 0 or not r["lead"]):
            faults.append(f"{name}: code {r['signed']} for {r['dt'] * 1e12:.0f} ps, REF first")

    # the measurement after the recovery slot is held to the staircase that the others give
    coded = [r for r in results if not r["f_ckv"]
             and r["name"] not in ("saturated_ref", "saturated_fb", "after_recovery")]
    near = [(r["dt"], r["signed"]) for r in coded if abs(r["dt"]) < 0.5e-9]
    by_name.setdefault("near", [])
    backwards = monotonic(near)
    if backwards:
        (dt_a, a), (dt_b, b) = backwards
        faults.append(f"code not monotonic near zero: {a} at {dt_a * 1e12:.1f} ps, {b} at {dt_b * 1e12:.1f} ps")
    sides = {}
    for side, sign in (("up", 1), ("dn", -1)):
        source = sources[side]
        crossings = by_name[source][0].get("crossings") if by_name[source][0] else None
        if crossings is None:
            faults.append(f"{source}: the chain did not run to its end")
            continue
        own = [r for r in coded if sign * r["dt"] > 0]
        wrong = [r for r in own if r["code"] > 0 and (r["lead"] != (sign > 0))]
        if wrong:
            faults.append(f"{side}: {len(wrong)} codes carry the other side's sign")
        try:
            sides[side] = fit_side(crossings, [(abs(r["dt"]), r["code"]) for r in own])
        except BenchError as error:
            faults.append(f"{side}: {error}")
            continue
        fit = sides[side]
        if abs(fit["t1"] / fit["d0"] - 1) > T1_TOLERANCE:
            faults.append(f"{side}: t1 {fit['t1'] * 1e12:.1f} ps is not within 15% of d0 {fit['d0'] * 1e12:.1f} ps")
        r = by_name["after_recovery"][0]
        if side == "up" and r is not None:
            expected = sum(1 for t in fit["thresholds"] if t <= r["dt"])
            if r["signed"] != expected:
                faults.append(f"after_recovery: code {r['signed']} for {r['dt'] * 1e12:.0f} ps where the staircase "
                              f"gives {expected}")
        fit["zero_sign_errors"] = sum(1 for r in own if r["code"] == 0 and abs(r["dt"]) > SIGN_CHECK
                                      and r["lead"] != (sign > 0))
    if "up" not in sides and by_name["after_recovery"][0] is not None:
        faults.append("after_recovery: no REF-first staircase to hold it to")
    return sides, faults


def least(results, key):
    """The smallest of one timing figure over the slots, or None when a slot missed it (a named fault)."""
    values = [r[key] for r in results]
    return None if not values or any(v is None for v in values) else min(values)


def worse_d0(sides):
    return max(sides["up"]["d0"], sides["dn"]["d0"])


def counts(results):
    out = {}
    for r in results:
        if r["f_ckv"]:
            if r["code"] <= 0:
                raise BenchError(f"calibration at {r['f_ckv'] / 1e6:.0f} MHz gave no count")
            out[r["f_ckv"]] = r["code"]
    return out


# running

def run(ctx, transfer_only=False):
    slots = sequence(transfer_only)
    started = spice.cpu_seconds()
    text = _simulate(ctx, slots)
    figures, crossings = parse(text, len(slots))
    lost = []
    results = measurements(slots, figures, crossings, lost)
    sides, faults = evaluate(results, transfer_only)
    faults = lost + faults
    return {"results": results, "sides": sides, "faults": faults, "counts": counts(results),
            "slopes": chain_slopes(results), "cpu_s": spice.cpu_seconds() - started}


def chain_slopes(results):
    """d0 of each side from the stage crossings alone, which holds whatever the stop offset."""
    slopes = {}
    for side, names in (("up", ("saturated_ref", "recovery")), ("dn", ("saturated_fb",))):
        crossings = next((r.get("crossings") for r in results if r["name"] in names and r.get("crossings")), None)
        if crossings:
            slopes[side] = slope(list(range(1, LINEAR + 1)), crossings[1:LINEAR + 1])
    return slopes


def _simulate(ctx, slots):
    spice.run(deck(ctx, slots), ctx.workdir, "t2d")
    return (pathlib.Path(ctx.workdir) / "t2d.log").read_text(errors="replace")


def transfer(ctx):
    """Thresholds each way, in seconds, for the loop and the model; fails only if a side could not be fitted.

    It runs the chain end each way and the coded points alone, without the recovery and calibration slots,
    so none of their checks is made here.
    """
    outcome = run(ctx, transfer_only=True)
    if set(outcome["sides"]) != {"up", "dn"}:
        raise BenchError("; ".join(outcome["faults"]))
    return {side: {"thresholds": fit["thresholds"], "d0": fit["d0"], "t1": fit["t1"], "ratio": fit["ratio"]}
            for side, fit in outcome["sides"].items()}


def figures(ctx, outcome=None):
    """Every figure of the bench, with the count of its named failures; fails if a side could not be fitted."""
    outcome = outcome or run(ctx)
    if set(outcome["sides"]) != {"up", "dn"}:
        if set(outcome["slopes"]) != {"up", "dn"}:
            raise BenchError("; ".join(outcome["faults"]))
        slopes = outcome["slopes"]
        out = {"t2d_d0_ps": max(slopes.values()) * 1e12, "t2d_d0_up_ps": slopes["up"] * 1e12,
               "t2d_d0_dn_ps": slopes["dn"] * 1e12, "t2d_faults": len(outcome["faults"]),
               "t2d_cpu_s": outcome["cpu_s"]}
        out.update(margins(outcome["results"], [r for r in outcome["results"] if not r["f_ckv"]]))
        for f, n in outcome["counts"].items():
            out[f"t2d_cal_n_{f / 1e6:.0f}"] = n
        return out
    up, dn = outcome["sides"]["up"], outcome["sides"]["dn"]
    results = [r for r in outcome["results"] if not r["f_ckv"]]
    out = {"t2d_d0_ps": worse_d0(outcome["sides"]) * 1e12,
           "t2d_d0_up_ps": up["d0"] * 1e12, "t2d_d0_dn_ps": dn["d0"] * 1e12,
           "t2d_t1_up_ps": up["t1"] * 1e12, "t2d_t1_dn_ps": dn["t1"] * 1e12,
           "t2d_t1_up_d0": up["t1"] / up["d0"], "t2d_t1_dn_d0": dn["t1"] / dn["d0"],
           "t2d_ratio_up": up["ratio"], "t2d_ratio_dn": dn["ratio"],
           "t2d_fit_spread_up_ps": up["spread"] * 1e12, "t2d_fit_spread_dn_ps": dn["spread"] * 1e12,
           "t2d_zero_sign_errors": up["zero_sign_errors"] + dn["zero_sign_errors"],
           "t2d_span_ns": min(up["thresholds"][-1], dn["thresholds"][-1]) * 1e9,
           "t2d_capture_min_ps": min(r["capture"] for r in results) * 1e12,
           "t2d_reset_after_capture_min_ps": min(r["reset_after_capture"] for r in results) * 1e12,
           "t2d_write_margin_min_ns": min(r["write_margin"] for r in outcome["results"]) * 1e9,
           "t2d_rearm_max_ns": max(r["rearm"] for r in results) * 1e9,

           "pfd_overlap_min_ps": min(r["overlap"] for r in results) * 1e12,
           "pfd_reset_ps": max(r["overlap"] for r in results) * 1e12,
           "t2d_faults": len(outcome["faults"]),
           "t2d_cpu_s": outcome["cpu_s"],
           "t2d_thresholds": up["thresholds"], "t2d_thresholds_dn": dn["thresholds"]}
    for f, n in outcome["counts"].items():
        out[f"t2d_cal_n_{f / 1e6:.0f}"] = n
    out.update(margins(outcome["results"], results))
    return out


def margins(every, coded):
    """The least margins around the freeze, in ps; one that a slot missed is left out, its fault named."""
    out = {}
    for name, rows, key in (("t2d_release_margin_min_ps", every, "release_margin"),
                            ("t2d_start_margin_min_ps", every, "start_margin"),
                            ("t2d_start_idle_min_ps", coded, "start_idle")):
        value = least(rows, key)
        if value is not None:
            out[name] = value * 1e12
    return out


def table(outcome, stream):
    for r in outcome["results"]:
        print(f"{r['name']:>16} {r['dt'] * 1e12:9.1f} ps  code {r['signed']:4d} {'+' if r['lead'] else '-'}  "
              f"capture {r['capture'] * 1e12:7.0f} ps  reset {r['reset_after_capture'] * 1e12:6.0f} ps  "
              f"margin {r['write_margin'] * 1e9:6.2f} ns  overlap {r['overlap'] * 1e12:5.0f} ps  "
              f"release {_ps(r['release_margin'])} ps  start {_ps(r['start_margin'])} ps", file=stream)


def _ps(value):
    return "  none" if value is None else f"{value * 1e12:6.0f}"


def report(values, prefix=""):
    for name, value in values.items():
        if isinstance(value, list):
            for index, item in enumerate(value, start=1):
                print(f"{prefix}{name}_{index}_ps = {item * 1e12:.6g}")
        else:
            print(f"{prefix}{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(spice.CORNERS),
                        help="run outside signoff at this corner, in build/dev/FOLDER/CORNER")
    parser.add_argument("--folder", default="t2d", help="run folder under build/dev for --corner")
    parser.add_argument("--transfer", action="store_true",
                        help="run only the slots of the transfer, as the loop bench does")
    args = parser.parse_args()
    if args.corner:
        ctx = spice.development_context(args.corner, HERE.parent / "build" / "dev" / args.folder / args.corner)
    else:
        ctx = spice.signoff_context()
    try:
        outcome = run(ctx, args.transfer)
        if args.corner:
            table(outcome, sys.stderr)
        values = figures(ctx, outcome)
    except spice.SimError as error:
        print(f"t2d bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    report({name[4:] if name.startswith("t2d_") else name: value for name, value in values.items()})
    if outcome["faults"]:
        for fault in outcome["faults"]:
            print(f"t2d bench failed: {fault}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
