#!/usr/bin/env python3
"""PFD and time digitizer bench: thresholds measured each way, calibration count and the long-interval cases."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys

import numpy as np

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
START = 10e-9
EDGE = 50e-12
# the reference stays high for 3 ns, so the CAL mask, which takes CAL on its falling edge, never changes
# while a short measurement is running. FB pulses are short, so an FB edge can follow 1.5 ns after another
REF_PULSE = 3e-9
FB_PULSE = 1e-9
GAP = 4e-9
HOLD = 0.3e-9
CAL_SET = 0.4e-9
# a reference pulse before the first slot, whose falling edge releases the PFD from its restart
RELEASE_PULSE = 3e-9

# pass plan
COARSE_STEP = 55e-12
COARSE_SPAN = 440e-12
SATURATED = 9e-9
RESOLUTION = 0.1
PASSES = 10
# a first guess of d0 before any threshold is bracketed
D0_GUESS = 40e-12
# points closer than this to one already measured add nothing
CLOSEST = 0.2e-12
ZERO = 0.5e-12

# long intervals followed by a short one, the reference edge early by DIT 7 to 0 of the dither
LONG_CASES = ((9e-9, 1e-9, True), (9.5e-9, 1e-9, False))
DITHER_SPAN = 7 * 5 / 8
FREQUENCIES = (400e6, 600e6, 800e6)

# the T2D bench of rodac_t2d.toml has 60 minutes beside every other bench of CI, so it runs each pass
# on two sessions side by side, which at tt took about the CPU of one: 162 s for the first pass on two
# sessions run alone, 172 s on one beside a run of four sessions (development runs on the deck of
# 58d0fcb, codes equal, intervals within 0.72 ps); the blocks and loop benches, which run other work
# beside their transfer, keep one
BENCH_SESSIONS = 2

T1_TOLERANCE = 0.15
BIN_LOW, BIN_HIGH = 0.75, 1.25


class BenchError(spice.SimError):
    """A named failure of the bench, as opposed to a simulator crash."""


class Slot:
    """One measurement: the FB-minus-REF interval at the sources, or a calibration with CKV at f_ckv.

    start is the slot's first edge at the sources and length the time to the next slot's first edge.
    """

    def __init__(self, name, dt=0.0, f_ckv=0.0, length=None):
        self.name = name
        self.dt = dt
        self.f_ckv = f_ckv
        self.length = length if length is not None else abs(dt) + GAP
        self.start = 0.0

    @property
    def ref(self):
        return self.start + max(0.0, -self.dt)

    @property
    def fb(self):
        return self.start + max(0.0, self.dt)


# stimulus

def place(slots):
    """Start times of the slots in order; returns the time after the last."""
    t = START
    for slot in slots:
        slot.start = t
        t += slot.length
    return t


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


def stimulus(slots):
    """Edge lists of REF, FB, CKV and CAL as (time, level) points, and the stop time."""
    end = place(slots)
    ref = [RELEASE_PULSE] + [slot.ref for slot in slots]
    fb = [slot.fb for slot in slots]
    cal, ckv = [], []
    previous = None
    for slot in slots:
        if slot.f_ckv:
            if previous is None:
                raise BenchError("a calibration slot needs a slot before it, whose reference edge sets CAL")
            # cal is high across the previous falling reference edge, where the mask takes it
            rise, fall = previous.ref + CAL_SET, slot.ref + CAL_SET
            if cal and abs(cal[-1][1] - rise) < 1e-12:
                cal[-1] = (cal[-1][0], fall)
            else:
                cal.append((rise, fall))
            ckv.append((slot.start - 1.5e-9, slot.start + slot.length - 1.5e-9, slot.f_ckv))
        previous = slot
    levels = [(0.0, 0)]
    for rise, fall in cal:
        levels += [(rise, 0), (rise + EDGE, 1), (fall, 1), (fall + EDGE, 0)]
    return {"vref": _pulses(ref, REF_PULSE), "vfb": _pulses(fb, FB_PULSE), "vckv": _clock(ckv),
            "vcal": levels}, end + HOLD + 0.2e-9


def alterations(sources, vdd):
    """The alter commands that load a pass's edge lists into the session."""
    lines = []
    for name, points in sources.items():
        values = " ".join(f"{t:.6e} {vdd if level else 0}" for t, level in points)
        lines.append(f"alter @{name}[pwl] = [ {values} ]")
    return lines


def deck(ctx):
    """benches/t2d.sp with this corner's includes and without its control block, which each pass sends."""
    lines = DECK.read_text().splitlines()
    circuit, control, inside = [], [], False
    for line in lines:
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside:
            control.append(line)
        elif word != ".end":
            circuit.append(line)
    for name in ("vref", "vfb", "vckv", "vcal"):
        if not any(line.lower().startswith(name + " ") for line in circuit):
            raise BenchError(f"{DECK.name} has no source {name}")
    for key in ("let stop", "set passfile", "wrdata"):
        if not any(line.strip().startswith(key) for line in control):
            raise BenchError(f"{DECK.name} has no '{key}' in its control block")
    circuit.insert(1, ctx.preamble())

    # the configuration of the T2D alone hands over no PFD, which here is part of the stimulus
    if not re.search(r"(?im)^\.subckt\s+rodac_pfd\b", pathlib.Path(ctx.netlist).read_text(errors="replace")):
        circuit.insert(2, f".include {PFD}")
    return "\n".join(circuit + [".end"]) + "\n", control


def pass_commands(control, stop, passfile):
    out = []
    for line in control:
        stripped = line.strip()
        if stripped.startswith("let stop"):
            line = f"let stop = {stop:.6e}"
        elif stripped.startswith("set passfile"):
            line = f"set passfile = {passfile}"
        if stripped and not stripped.startswith("*"):
            out.append(line)
    return out


# the session

FATAL = re.compile(r"(?i)\berror\b|could not find|singular matrix|timestep too small|no such vector")


class Session:
    """One ngspice process in pipe mode: the deck is loaded once and each pass reruns the transient."""

    def __init__(self, ctx, text, control, name="t2d"):
        self.workdir = pathlib.Path(ctx.workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.control = control
        self.vdd = ctx.vdd
        self.name = name
        (self.workdir / f"{name}.sp").write_text(text)
        self.log = open(self.workdir / f"{name}.log", "w")
        command = ["ngspice", "-p", f"{name}.sp"]
        if shutil.which("stdbuf"):
            command = ["stdbuf", "-oL"] + command
        self.process = subprocess.Popen(command, cwd=self.workdir, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.marker = 0
        self.send([])

    def send(self, lines):
        """Send commands and return ngspice's output up to their end; a fatal line fails."""
        self.marker += 1
        marker = f"pass_done_{self.marker}"
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise spice.SimError("ngspice left the session")
        out = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise spice.SimError(f"ngspice ended in the session: {''.join(out[-5:]).strip()}")
            self.log.write(line)
            if line.strip() == marker:
                break
            out.append(line)
        self.log.flush()
        fatal = [line.strip() for line in out if FATAL.search(line) and "measure" not in line.lower()]
        if fatal:
            raise spice.SimError(f"ngspice failed in {self.workdir}: {fatal[0]}")
        return out

    def run(self, slots, index):
        sources, stop = stimulus(slots)
        passfile = f"{self.name}_pass{index}.txt"
        self.send(alterations(sources, self.vdd) + pass_commands(self.control, stop, passfile))
        return load(self.workdir / passfile)

    def cpu(self):
        try:
            fields = (pathlib.Path("/proc") / str(self.process.pid) / "stat").read_text().rsplit(")", 1)[1].split()
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        except (OSError, IndexError, ValueError):
            return float("nan")

    def close(self, stop=False):
        """End the session; stop ends it at once, in the middle of a transient."""
        if self.process.poll() is None:
            if stop:
                self.process.kill()
            else:
                try:
                    self.process.stdin.write("quit\n")
                    self.process.stdin.flush()
                except BrokenPipeError:
                    pass
            self.process.wait()
        self.log.close()


COLUMNS = ("time", "ref", "fb", "up", "dn", "sign", "low", "high", "mid")


def load(path):
    """The waveforms of one pass as named columns; a short or garbled file fails."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError:
        raise BenchError(f"the pass wrote no file {pathlib.Path(path).name}")
    lines = text.splitlines()
    if len(lines) < 3:
        raise BenchError(f"{pathlib.Path(path).name} holds no waveform")
    try:
        values = np.array(" ".join(lines[1:]).split(), dtype=float)
    except ValueError:
        raise BenchError(f"{pathlib.Path(path).name} is garbled")
    if values.size % len(COLUMNS) or not np.all(np.isfinite(values)):
        raise BenchError(f"{pathlib.Path(path).name} is garbled")
    table = values.reshape(-1, len(COLUMNS))
    if np.any(np.diff(table[:, 0]) < 0):
        raise BenchError(f"{pathlib.Path(path).name} has time running backwards")
    return {name: table[:, k] for k, name in enumerate(COLUMNS)}


# reading a pass

def crossings(time, wave, level, rising=True):
    """Times where the wave crosses level in one direction, interpolated."""
    above = wave >= level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _first(times, after, before):
    inside = times[(times > after) & (times < before)]
    return float(inside[0]) if inside.size else None


def read_pass(data, slots, vdd):
    """One entry a slot read from the PFD's and the T2D's ports; a slot that lost an edge carries its fault."""
    place(slots)
    half = vdd / 2
    time = data["time"]
    edges = {name: crossings(time, data[name], half) for name in ("ref", "fb", "up", "dn")}
    up_fall = crossings(time, data["up"], half, rising=False)
    firsts = []
    for slot in slots:
        ref = _first(edges["ref"], slot.ref - 0.1e-9, slot.ref + 1e-9)
        fb = _first(edges["fb"], slot.fb - 0.1e-9, slot.fb + 1e-9)
        firsts.append((ref, fb))

    entries = []
    for k, slot in enumerate(slots):
        entry = {"name": slot.name, "dt_nominal": slot.dt, "f_ckv": slot.f_ckv, "faults": []}
        entries.append(entry)
        ref, fb = firsts[k]
        if ref is None or fb is None:
            entry["faults"].append(f"{slot.name}: no {'REF' if ref is None else 'FB'} edge at the PFD")
            continue
        entry["dt"] = fb - ref
        first = min(ref, fb)
        following = slot.start + slot.length
        if k + 1 < len(slots) and None not in firsts[k + 1]:
            following = min(firsts[k + 1])
        up = _first(edges["up"], first - 0.05e-9, following)
        dn = _first(edges["dn"], first - 0.05e-9, following)
        if up is None or dn is None:
            entry["faults"].append(f"{slot.name} {entry['dt'] * 1e12:.1f} ps: lost the {'UP' if up is None else 'DN'} edge")
        else:
            clear = _first(up_fall, max(up, dn), following)
            entry["overlap"] = None if clear is None else clear - max(up, dn)

        read, held = following, following + HOLD
        values = {name: np.interp([read, held], time, data[name]) for name in ("sign", "low", "high", "mid")}
        words = values["low"] + 65536 * values["high"]
        if np.any(abs(words - np.round(words)) > 1e-6) or words[0] != words[1] \
                or (values["sign"][0] > half) != (values["sign"][1] > half):
            entry["held"] = False
        else:
            entry["held"] = True
        word = int(round(words[0]))
        if not 0 <= word < 2 ** STAGES:
            entry["faults"].append(f"{slot.name}: no code word read")
            continue
        entry["code"] = fixed.thermometer_count(word)
        entry["clean"] = word == (1 << entry["code"]) - 1
        entry["word"] = word
        entry["lead"] = bool(values["sign"][0] > half)
        entry["levels"] = int(round(max(values["mid"])))
        entry["signed"] = entry["code"] if entry["lead"] else -entry["code"]
    return entries


# thresholds of one side

def side_points(entries, sign):
    """(|interval|, code, lead) of one side's measurements; an interval near zero belongs to both sides
    while it reads 0, and to the side of its sign otherwise."""
    points = []
    for e in entries:
        if "code" not in e or e["f_ckv"] or e.get("case"):
            continue
        dt = e["dt"]
        if abs(dt) < ZERO:
            if e["code"] == 0 or e["lead"] == (sign > 0):
                points.append((abs(dt), e["code"], e["lead"]))
        elif sign * dt > 0:
            points.append((abs(dt), e["code"], e["lead"]))
    return sorted(points)


def brackets(points):
    """For n = 1 .. 31, (low, high): the widest interval read below n and the narrowest read at n or above.

    A side of a bracket that no point gives is None.
    """
    out = []
    for n in range(1, STAGES + 1):
        below = [dt for dt, code, *_ in points if code < n]
        above = [dt for dt, code, *_ in points if code >= n]
        out.append((max(below) if below else None, min(above) if above else None))
    return out


def staircase(points, sign_up=True):
    """Thresholds, d0, t1, the linear bins and the named faults of one side from its (|interval|, code) points."""
    faults = []
    points = sorted(points)
    if not points:
        return {"faults": ["no measurement"]}
    for (a, ca, *_), (b, cb, *_) in zip(points, points[1:]):
        if cb < ca:
            faults.append(f"code not monotonic: {ca} at {a * 1e12:.1f} ps, {cb} at {b * 1e12:.1f} ps")
    for dt, code, *rest in points:
        if rest and code > 0 and rest[0] != sign_up:
            faults.append(f"code {code} at {dt * 1e12:.1f} ps carries the other side's sign")
    seen = {code for _, code, *_ in points}
    for (a, ca, *_), (b, cb, *_) in zip(points, points[1:]):
        for n in range(ca + 1, cb):
            if n not in seen:
                faults.append(f"code {n} never read between {a * 1e12:.1f} and {b * 1e12:.1f} ps")
                seen.add(n)
    pairs = brackets(points)
    result = {"brackets": pairs, "faults": faults}
    if any(low is None or high is None for low, high in pairs):
        missing = [n for n, (low, high) in enumerate(pairs, start=1) if low is None or high is None]
        faults.append(f"thresholds {missing[0]} to {missing[-1]} not bracketed" if len(missing) > 1
                      else f"threshold {missing[0]} not bracketed")
        return result
    thresholds = [(low + high) / 2 for low, high in pairs]
    if any(b <= a for a, b in zip(thresholds, thresholds[1:])):
        faults.append("the thresholds do not rise")
    d0 = slope(range(1, LINEAR + 1), thresholds[:LINEAR])
    if not d0 > 0:
        faults.append("the linear thresholds do not rise")
        return result
    widths = [thresholds[n] - thresholds[n - 1] for n in range(LINEAR, STAGES)]
    ratio = math.exp(slope(range(LINEAR + 1, STAGES + 1), [math.log(w) for w in widths])) \
        if min(widths) > 0 else float("nan")
    # stage k sets the bin from threshold k-1 to k, for k = 2 .. 8
    bins = {k: (thresholds[k - 1] - thresholds[k - 2]) / d0 for k in range(2, LINEAR + 1)}
    spread = max(high - low for low, high in pairs[:LINEAR])
    result.update(thresholds=thresholds, d0=d0, t1=thresholds[0], ratio=ratio, bins=bins, resolution=spread)
    return result


def judge(side, name):
    """The named failures of one side's linear staircase."""
    faults = []
    if "d0" not in side:
        return faults
    d0 = side["d0"]
    if abs(side["t1"] / d0 - 1) > T1_TOLERANCE:
        faults.append(f"{name}: t1 {side['t1'] * 1e12:.1f} ps is {side['t1'] / d0:.2f} d0, not within 15% of d0 "
                      f"{d0 * 1e12:.1f} ps")
    for k, width in side["bins"].items():
        if not BIN_LOW <= width <= BIN_HIGH:
            faults.append(f"{name}: stage {k} bin is {width:.2f} d0, outside {BIN_LOW} to {BIN_HIGH}")
    for n, (low, high) in enumerate(side["brackets"][:LINEAR], start=1):
        if high - low > RESOLUTION * d0 * (1 + 1e-9):
            faults.append(f"{name}: threshold {n} bracketed only to {(high - low) * 1e12:.1f} ps, "
                          f"wider than d0/10")
    return faults


def slope(xs, ys):
    xs, ys = list(xs), list(ys)
    mx, my = sum(xs) / len(xs), sum(ys) / len(ys)
    return sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)


def parity_bins(bins):
    """Widest and narrowest linear bin in d0 of the odd and of the even stages."""
    out = {}
    for parity, stages in (("odd", [k for k in bins if k % 2]), ("even", [k for k in bins if not k % 2])):
        out[f"bin_{parity}_max_d0"] = max(bins[k] for k in stages)
        out[f"bin_{parity}_min_d0"] = min(bins[k] for k in stages)
    return out


# the pass plan

def estimate(points):
    """A line through the brackets of a side's linear thresholds so far, each weighted by its width.

    It only places the next intervals, so the spacing it assumes never enters a figure. Returns d0 and a
    function giving the predicted threshold n.
    """
    pairs = brackets(points)
    known = [(n, (low + high) / 2, max(high - low, CLOSEST)) for n, (low, high) in enumerate(pairs[:LINEAR], start=1)
             if low is not None and high is not None and high >= low]
    d0, t1 = D0_GUESS, D0_GUESS
    if len(known) >= 3:
        weights = [1 / width**2 for _, _, width in known]
        total = sum(weights)
        mn = sum(w * n for w, (n, _, _) in zip(weights, known)) / total
        mt = sum(w * t for w, (_, t, _) in zip(weights, known)) / total
        spread = sum(w * (n - mn) ** 2 for w, (n, _, _) in zip(weights, known))
        if spread > 0:
            slope_ = sum(w * (n - mn) * (t - mt) for w, (n, t, _) in zip(weights, known)) / spread
            if slope_ > 0:
                d0, t1 = slope_, mt - slope_ * (mn - 1)
    t8 = dict((n, t) for n, t, _ in known).get(LINEAR, t1 + (LINEAR - 1) * d0)

    def predicted(n):
        if n <= LINEAR:
            return t1 + (n - 1) * d0
        return t8 + d0 * (fixed.stage_time(n) - LINEAR)
    return d0, predicted


def refine(points, sign):
    """Intervals to add on one side: every linear threshold bracketed to d0/10, every far code read once.

    A wide bracket gets a window of d0/10 around the threshold that the line through the others predicts,
    a narrow one its midpoint, and a far code not read yet an interval at its predicted bin centre.
    """
    points = sorted(points)
    d0, predicted = estimate(points)
    step = RESOLUTION * d0 * 0.95
    new = []
    for n, (low, high) in enumerate(brackets(points)[:LINEAR], start=1):
        if low is None or high is None or high <= low or high - low <= step:
            continue
        if high - low <= 4 * step:
            candidates = [(low + high) / 2]
        else:
            centre = min(max(predicted(n), low + step / 2), high - step / 2)
            candidates = [centre - step / 2, centre + step / 2]
        new += [c for c in candidates if low + CLOSEST < c < high - CLOSEST]

    for (a, ca, *_), (b, cb, *_) in zip(points, points[1:]):
        missing = [n for n in range(max(ca, LINEAR) + 1, cb)]
        if cb <= ca or not missing or b - a < 2 * CLOSEST:
            continue
        centres = [(predicted(n) + predicted(n + 1)) / 2 if n < STAGES
                   else predicted(n) + d0 * RATIO ** (n - LINEAR) / 2 for n in missing]
        candidates = [c for c in centres if a + CLOSEST < c < b - CLOSEST]
        if len(candidates) < len(missing):
            low = max(a, predicted(missing[0]) - d0) if predicted(missing[0]) - d0 > a else a
            candidates = [low + (b - low) * j / (len(missing) + 1) for j in range(1, len(missing) + 1)]
        new += candidates

    unique = []
    for c in sorted(new):
        if not unique or c - unique[-1] > CLOSEST:
            unique.append(c)
    return [sign * c for c in unique]


def first_pass(transfer_only):
    slots = [Slot("zero", 0.0, length=PERIOD)]
    if not transfer_only:
        slots += [Slot("cal", f_ckv=f, length=PERIOD) for f in FREQUENCIES]
    slots += [Slot("saturated", SATURATED), Slot("saturated", -SATURATED)]
    count = int(round(COARSE_SPAN / COARSE_STEP))
    for k in range(1, count + 1):
        slots += [Slot("coarse", k * COARSE_STEP), Slot("coarse", -k * COARSE_STEP)]
    return slots


def case_slots(d0):
    """Each long interval, REF first, then a short one with the reference edge early by DIT 7 to 0."""
    slots = []
    for first, second, required in LONG_CASES:
        head = Slot("case", first, length=PERIOD - DITHER_SPAN * d0)
        tail = Slot("case", second)
        head.case = tail.case = (first, second, required)
        head.order, tail.order = 0, 1
        slots += [head, tail]
    return slots


def interleave(intervals):
    """Slots of the intervals, REF-first and FB-first alternating so that the edges keep apart."""
    ups = sorted(dt for dt in intervals if dt > 0)
    dns = sorted((dt for dt in intervals if dt < 0), reverse=True)
    slots = []
    for k in range(max(len(ups), len(dns))):
        for group in (ups, dns):
            if k < len(group):
                slots.append(Slot("fine", group[k]))
    return slots


# running

def split(slots, parts):
    """The slots in up to parts runs of about equal count, in order, as a measurement costs about the
    same whatever its interval; a long-interval case's two measurements stay in one run, as its second
    measurement is the one after the first."""
    runs, current = [], []
    for k, slot in enumerate(slots):
        current.append(slot)
        follows = k + 1 < len(slots) and getattr(slots[k + 1], "order", 0) == 1
        if len(runs) < parts - 1 and not follows and k + 1 >= len(slots) * (len(runs) + 1) / parts:
            runs.append(current)
            current = []
    if current:
        runs.append(current)
    return runs


def run_pass(sessions, slots, index, vdd, pool):
    """One pass: its slots split between the sessions, each part a transient of its own; the entries in order."""
    parts = split(slots, len(sessions))
    datas = list(pool.map(lambda pair: pair[0].run(pair[1], index), zip(sessions, parts)))
    found = []
    for part, data in zip(parts, datas):
        found += read_pass(data, part, vdd)
    return found


def run(ctx, transfer_only=False, sessions=1):
    """The whole plan of passes; each pass runs on the given number of ngspice sessions side by side."""
    started = spice.cpu_seconds()
    text, control = deck(ctx)
    running = []
    entries, passes = [], []
    try:
        running += [Session(ctx, text, control, "t2d" if k == 0 else f"t2d_{k + 1}") for k in range(sessions)]
        pool = concurrent.futures.ThreadPoolExecutor(max_workers=sessions)
        slots = first_pass(transfer_only)
        cases_due = not transfer_only
        for index in range(1, PASSES + 1):
            found = run_pass(running, slots, index, ctx.vdd, pool)
            for slot, entry in zip(slots, found):
                if hasattr(slot, "case"):
                    entry["case"], entry["order"] = slot.case, slot.order
            entries += found
            passes.append({"slots": len(slots), "cpu_s": sum(session.cpu() for session in running)})
            print(f"t2d pass {index}: {len(slots)} slots, ngspice at {passes[-1]['cpu_s']:.0f} s of CPU",
                  file=sys.stderr, flush=True)

            points = {sign: side_points(entries, sign) for sign in (1, -1)}
            intervals = [dt for sign in (1, -1) for dt in refine(points[sign], sign)]
            slots = interleave(intervals)
            if cases_due and (index >= 2 or not slots):
                d0 = max(estimate(points[1])[0], estimate(points[-1])[0])
                slots += case_slots(d0)
                cases_due = False
            if not slots:
                break
    except BaseException:
        for session in running:
            session.close(stop=True)
        raise
    for session in running:
        session.close()
    pool.shutdown()
    outcome = evaluate(entries, transfer_only)
    outcome["passes"] = passes
    outcome["unfinished"] = bool(slots)
    if slots:
        outcome["faults"].append(f"the thresholds were still being refined after {PASSES} passes")
    outcome["cpu_s"] = spice.cpu_seconds() - started
    return outcome


def expected_codes(side, interval):
    """The codes that the measured brackets allow for an interval: (surely at least, at most)."""
    pairs = side["brackets"]
    least = sum(1 for low, high in pairs if high is not None and high <= interval)
    most = sum(1 for low, high in pairs if low is None or low < interval)
    return least, most


def read_faults(e):
    """The faults of one measurement's edges and of its code word at the read."""
    faults = list(e["faults"])
    if "code" not in e:
        return faults
    where = f"{e['name']} {e['dt'] * 1e12:.1f} ps"
    if not e["held"]:
        faults.append(f"{where}: code not held {HOLD * 1e12:.0f} ps past the read")
    if not e["clean"]:
        faults.append(f"{where}: output word {e['word']:031b} is no thermometer code")
    if e["levels"]:
        faults.append(f"{where}: {e['levels']} outputs between the logic levels at the read")
    return faults


def evaluate(entries, transfer_only=False):
    """Named failures, listed misses, both sides' staircases and the other figures of a whole run."""
    faults, misses = [], []
    for e in entries:
        if not e.get("case"):
            faults += read_faults(e)

    sides = {}
    for side, sign in (("up", 1), ("dn", -1)):
        sides[side] = staircase(side_points(entries, sign), sign_up=sign > 0)
        faults += [f"{side}: {fault}" for fault in sides[side]["faults"]]
        faults += judge(sides[side], side)

    for e in entries:
        if e["name"] == "saturated" and "code" in e and e["code"] != STAGES:
            faults.append(f"saturated {e['dt'] * 1e12:.0f} ps: code {e['signed']}, not the chain end")

    cases = []
    for k, e in enumerate(entries):
        if not e.get("case") or e["order"] != 0:
            continue
        tail = entries[k + 1] if k + 1 < len(entries) and entries[k + 1].get("order") == 1 else None
        first, second, required = e["case"]
        label = f"{first * 1e9:.1f} ns then {second * 1e9:.1f} ns"
        problems = read_faults(e) + (read_faults(tail) if tail else [f"{label}: no second measurement"])
        codes = []
        for part in (e, tail):
            if part is None or "code" not in part:
                codes.append(None)
                continue
            codes.append(part["signed"])
            if "d0" in sides["up"]:
                least, most = expected_codes(sides["up"], part["dt"])
                if not (least <= part["signed"] <= most and part["lead"]):
                    problems.append(f"{label}: code {part['signed']} for {part['dt'] * 1e12:.0f} ps where the "
                                    f"staircase gives {least if least == most else f'{least} to {most}'}")
            else:
                problems.append(f"{label}: no REF-first staircase to hold it to")
        cases.append({"first": first, "codes": codes, "required": required, "problems": problems})
        (faults if required else misses).extend(problems)
    if not transfer_only and len(cases) != len(LONG_CASES):
        faults.append("the long-interval cases did not run")

    counts = {}
    for e in entries:
        if e["f_ckv"] and "code" in e:
            counts[e["f_ckv"]] = e["code"]
            if e["code"] <= 0:
                faults.append(f"calibration at {e['f_ckv'] / 1e6:.0f} MHz gave no count")
    if not transfer_only and len(counts) != len(FREQUENCIES):
        faults.append("a calibration slot gave no count")
    return {"entries": entries, "sides": sides, "faults": faults, "misses": misses, "cases": cases,
            "counts": counts}


def worse_d0(sides):
    return max(sides["up"]["d0"], sides["dn"]["d0"])


def transfer(ctx):
    """Thresholds each way, in seconds, for the loop and the model; fails if a side has no whole staircase.

    It runs the transfer alone, without the calibration and long-interval slots.
    """
    outcome = run(ctx, transfer_only=True)
    if not all("thresholds" in outcome["sides"][side] for side in ("up", "dn")):
        raise BenchError("; ".join(outcome["faults"]))
    return {side: {key: outcome["sides"][side][key] for key in ("thresholds", "d0", "t1", "ratio")}
            for side in ("up", "dn")}


def figures(ctx, outcome=None):
    """Every figure of the bench, with the count of its named failures and listed misses."""
    outcome = outcome or run(ctx)
    sides = outcome["sides"]
    coded = [e for e in outcome["entries"] if "code" in e]
    out = {}
    for side in ("up", "dn"):
        s = sides[side]
        if "d0" not in s:
            continue
        out[f"t2d_d0_{side}_ps"] = s["d0"] * 1e12
        out[f"t2d_t1_{side}_ps"] = s["t1"] * 1e12
        out[f"t2d_t1_{side}_d0"] = s["t1"] / s["d0"]
        for name, value in parity_bins(s["bins"]).items():
            out[f"t2d_{name}_{side}"] = value
        out[f"t2d_resolution_{side}_d0"] = s["resolution"] / s["d0"]
        out[f"t2d_ratio_{side}"] = s["ratio"]
    if all("d0" in sides[side] for side in ("up", "dn")):
        out["t2d_d0_ps"] = worse_d0(sides) * 1e12
        out["t2d_span_ns"] = min(sides["up"]["thresholds"][-1], sides["dn"]["thresholds"][-1]) * 1e9
    overlaps = [e["overlap"] for e in coded if e.get("overlap") is not None and not e["f_ckv"]]
    if overlaps:
        out["pfd_overlap_min_ps"] = min(overlaps) * 1e12
        out["pfd_reset_ps"] = max(overlaps) * 1e12
    for f, n in sorted(outcome["counts"].items()):
        out[f"t2d_cal_n_{f / 1e6:.0f}"] = n
    for case in outcome["cases"]:
        for order, code in enumerate(case["codes"]):
            if code is not None:
                out[f"t2d_case_{case['first'] * 1e12:.0f}_code_{order + 1}"] = code
    out["t2d_slots"] = len(outcome["entries"])
    out["t2d_passes"] = len(outcome["passes"])
    out["t2d_faults"] = len(outcome["faults"])
    out["t2d_misses"] = len(outcome["misses"])
    out["t2d_cpu_s"] = outcome["cpu_s"]
    if all("thresholds" in sides[side] for side in ("up", "dn")):
        out["t2d_thresholds"] = sides["up"]["thresholds"]
        out["t2d_thresholds_dn"] = sides["dn"]["thresholds"]
    return out


def table(outcome, stream):
    for e in outcome["entries"]:
        if "code" not in e:
            print(f"{e['name']:>10} {'; '.join(e['faults'])}", file=stream)
            continue
        overlap = e.get("overlap")
        print(f"{e['name']:>10} {e['dt'] * 1e12:9.1f} ps  code {e['signed']:4d}  "
              f"overlap {'none' if overlap is None else f'{overlap * 1e12:5.0f} ps'}", file=stream)
    for k, p in enumerate(outcome["passes"], start=1):
        print(f"pass {k}: {p['slots']} slots, ngspice at {p['cpu_s']:.1f} s of CPU", file=stream)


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
    # a stopped bench ends its ngspice session on the way out
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(1))
    if args.corner:
        ctx = spice.development_context(args.corner, HERE.parent / "build" / "dev" / args.folder / args.corner)
    else:
        ctx = spice.signoff_context()
    try:
        outcome = run(ctx, args.transfer, sessions=BENCH_SESSIONS)
        if args.corner:
            table(outcome, sys.stderr)
        values = figures(ctx, outcome)
    except spice.SimError as error:
        print(f"t2d bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    report({name[4:] if name.startswith("t2d_") else name: value for name, value in values.items()})
    for miss in outcome["misses"]:
        print(f"t2d bench miss (listed, not a failure): {miss}", file=sys.stderr)
    if outcome["faults"]:
        for fault in outcome["faults"]:
            print(f"t2d bench failed: {fault}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
