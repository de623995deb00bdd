"""Icarus tests of the loop logic in rtl/ against model/fixed.py and model/lockcode.py.

Run `python3 tests/test_rtl.py` to rewrite the stimulus files in
tests/cases/rtl/ from their fixed seeds.
"""

import importlib.util
import pathlib
import random
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fixed, lockcode  # noqa: E402

RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases" / "rtl"
PACKAGE = RTL / "rodac_tables_pkg.sv"

IDLE, SETTLE, SEARCH, ACQUIRE, NORMALIZE, LOCKED, FAIL = range(7)
CAL_CODE = 20
GAIN_CYCLES = 18
PHASE_CYCLES = 32
BAND_STEP = 787
DEFAULT_TARGET = 9 * BAND_STEP + 600

# sample k is measured at edge k and moves the fine code at edge k + 3
PIPELINE = 3


# stimulus files

def therm_pattern(count, rng=None):
    positions = list(range(count)) if rng is None else rng.sample(range(31), count)
    return sum(1 << position for position in positions)


def encoder_vectors():
    rng = random.Random(11)
    lines = []
    for count in range(32):
        for sign in (0, 1):
            lines.append(f"{therm_pattern(count):08x} {sign}")
            lines.append(f"{therm_pattern(count, rng):08x} {sign}")
    # one bubble two or more stages below the top, one stray stage above it
    for count in range(5, 28):
        lines.append(f"{therm_pattern(count) & ~(1 << (count // 2)):08x} 1")
        lines.append(f"{therm_pattern(count) | (1 << (count + 2)):08x} 0")
    return lines


def filter_vectors():
    rng = random.Random(23)
    lines = []

    def load(fine, kp, ki):
        lines.append(f"0 0 1 {fine} {kp} {ki} 0 0 0")

    def updates(count, kp, ki, largest, positive, hold_share, freeze=0):
        for _ in range(count):
            update = 0 if rng.random() < hold_share else 1
            sign = 1 if rng.random() < positive else 0
            lines.append(f"{update} {freeze} 0 0 {kp} {ki} {rng.randint(0, largest)} {sign} {rng.randint(0, 7)}")

    default_kp, default_ki = fixed.default_gains()
    load(512, default_kp, default_ki)
    updates(120, default_kp, default_ki, 6, 0.5, 0.1)
    load(100, 553, 530)
    updates(100, 553, 530, 31, 0.5, 0.1)
    load(1000, 65535, 62911)
    updates(30, 65535, 62911, 31, 0.9, 0.0)
    updates(30, 65535, 62911, 31, 0.1, 0.0)
    lines.append(f"1 0 1 700 {default_kp} {default_ki} 31 1 7")
    updates(20, default_kp, default_ki, 2, 0.5, 0.0)

    # integral path frozen, proportional path acting
    load(700, 553, 530)
    updates(40, 553, 530, 31, 0.5, 0.1, freeze=1)
    updates(20, 553, 530, 12, 0.5, 0.0)
    load(3, 4000, 3839)
    updates(10, 4000, 3839, 31, 0.2, 0.0, freeze=1)

    # half a code exactly, both signs (code 0 is 4, less dither step 0): rounds up
    for sign in (1, 0):
        load(300, 256, 0)
        lines.append(f"1 0 0 0 256 0 0 {sign} 0")
    return lines


def gain_vectors():
    cases = [
        (8, 512, 6, fixed.LUT[20]),
        (0, 0, 8, fixed.LUT[31]),
        (15, 1023, 4, fixed.LUT[10]),
        (3, 905, 5, fixed.LUT[24]),
        (12, 40, 7, fixed.LUT[27]),
        (9, 118, 6, fixed.LUT[1]),
        (15, 1023, 4, fixed.LUT[0]),
        (5, 700, 6, 0),
        (1, 983, 5, fixed.LUT[16]),
        (9, 435, 5, 5),
        (14, 432, 6, 6),
        (15, 1023, 4, 10),
        (15, 1023, 4, 9),
        (15, 1023, 4, 8),
        (15, 1023, 4, 19),
        (7, 189, 7, 3),
        (11, 603, 4, 8),
    ]
    return [f"{band} {fine} {m} {count}" for band, fine, m, count in cases]


STIMULUS = {
    "encoder_vectors.txt": encoder_vectors,
    "filter_vectors.txt": filter_vectors,
    "gain_vectors.txt": gain_vectors,
}

# search scenarios: target in fine lsb of a dco whose bands above gap_band sit gap higher,
# and the trial (counted from 1) whose signs all come out inverted
SEARCHES = {
    "middle": (DEFAULT_TARGET, 16, 0, 0),
    "band_zero": (60, 16, 0, 0),
    "below_band_zero": (30, 16, 0, 0),
    "above_band_fifteen": (15 * BAND_STEP + 1000, 16, 0, 0),
    "gap_up": (5951, 6, 400, 0),
    "gap_fail": (5706, 6, 400, 0),
    "slip_down": (DEFAULT_TARGET, 16, 0, 3),
}

SCENARIOS = ("reset", "registers", "preset", "acquire", "relock", "calfail")
TIMEOUT_TARGET = 9 * BAND_STEP + 900
DELAYS = (3, -3, 13, -13, 29)


def write_cases():
    for name, make in STIMULUS.items():
        (CASES / name).write_text("\n".join(make()) + "\n")


# simulation

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def rtl_sources():
    modules = sorted(path for path in RTL.glob("*.sv") if path != PACKAGE)
    return [PACKAGE, *modules]


def compile_bench(bench, workdir):
    output = workdir / f"{bench}.vvp"
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(output),
         *map(str, rtl_sources()), str(CASES / f"{bench}.sv")],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return output


def simulate(image, *arguments):
    result = subprocess.run([tool("vvp"), "-n", str(image), *arguments],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FATAL" not in result.stdout + result.stderr, result.stdout + result.stderr
    return result.stdout.splitlines()


def records(lines, tag):
    return [line.split()[1:] for line in lines if line.split()[:1] == [tag]]


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("rtl")
    return {bench: compile_bench(bench, workdir)
            for bench in ("tb_encoder", "tb_filter", "tb_gain", "tb_ctrl")}


@pytest.fixture(scope="module")
def ctrl_logs(images):
    logs = {scenario: simulate(images["tb_ctrl"], f"+{scenario}") for scenario in SCENARIOS}
    for name, (target, gap_band, gap, lie) in SEARCHES.items():
        logs[name] = simulate(images["tb_ctrl"], "+search", f"+target={target}",
                              f"+gap_band={gap_band}", f"+gap={gap}", f"+lie={lie}")
    for scenario in ("timeout", "rail"):
        logs[scenario] = simulate(images["tb_ctrl"], f"+{scenario}", f"+target={TIMEOUT_TARGET}")
    for delay in DELAYS:
        logs[f"delay{delay}"] = simulate(images["tb_ctrl"], "+delay", f"+delay={delay}")
    return logs


# trace of the top level, one record a reference cycle

class Cycle:
    def __init__(self, fields):
        (self.cycle, self.state, self.restart, self.cal, self.adc_en, self.lock,
         self.l_sel, self.m_sel) = (int(value) for value in fields[:8])
        self.band = thermometer_value(int(fields[8], 16), 15)
        fine_high = thermometer_value(int(fields[9], 16), 31)
        self.fine = fine_high * 32 + int(fields[10])
        self.rdata = int(fields[11])
        self.code = int(fields[12])
        self.sign = int(fields[13])
        self.dit = int(fields[14])
        self.unknown = int(fields[15])


def thermometer_value(bits, width):
    count = bin(bits).count("1")
    assert bits == (1 << count) - 1 and count <= width, f"not a thermometer code: {bits:x}"
    return count


def trace(lines):
    cycles = {}
    for fields in records(lines, "C"):
        entry = Cycle(fields)
        cycles[entry.cycle] = entry
    assert cycles, "no trace"
    return cycles


def writes(lines):
    return [tuple(int(value) for value in fields) for fields in records(lines, "W")]


def reads(lines):
    return [tuple(int(value) for value in fields) for fields in records(lines, "R")]


def sample_error(cycles, k):
    return fixed.error_q(cycles[k].code, cycles[k].sign, cycles[k].dit)


def sample_usable(cycles, k):
    """Sample k was measured with the phase detector out of reset, and no cal edge near it."""
    live = cycles[k - 1].restart == 0 and cycles[k].restart == 0
    tagged = any(cycles[j].cal for j in (k - 1, k, k + 1) if j in cycles)
    return live and not tagged


def run_loop(cycles, first, last, start_integ, gains_for, held=(), frozen=0):
    """Replay the filter and lock detector from edge `first` to `last`.

    Edge c consumes sample c - PIPELINE when the cycle before it was in ACQUIRE or LOCKED and
    the sample was usable, and the filter holds at the edges in `held`. The lock counters clear
    where the state changes or lock falls. gains_for(entry) gives kp, ki and the count for the
    state before an edge (count None before normalization). The integral path stays frozen for
    the first `frozen` valid samples. Returns expected fine codes and lock levels by cycle, the
    edges at which acquisition sees lock, and the errors that reached the filter.
    """
    integ = start_integ
    fine = start_integ >> 16
    good_run = large_run = rail_run = 0
    locked = False
    expected_fine, expected_lock, acquire_exits, errors = {}, {}, [], {}
    for c in range(first, last + 1):
        before = cycles[c - 1]
        k = c - PIPELINE
        valid = before.state in (ACQUIRE, LOCKED) and sample_usable(cycles, k)
        lock_hit = good_run == fixed.LOCK_CYCLES
        kp, ki, count = gains_for(before)
        if before.state == ACQUIRE and lock_hit:
            acquire_exits.append(c)
        lol_hit = locked and (large_run == fixed.LOL_CYCLES or rail_run == fixed.RAIL_CYCLES)

        next_locked = locked
        clear = cycles[c].state != before.state
        if before.state == LOCKED:
            if locked and lol_hit:
                next_locked = False
                clear = True
            elif not locked and lock_hit:
                next_locked = True

        error = sample_error(cycles, k)
        m = before.m_sel + 4
        if clear:
            good_run = 0
        elif valid:
            small = fixed.lock_window(error, m, count) if before.state == LOCKED else fixed.lock_window(error)
            good_run = min(good_run + 1, fixed.LOCK_CYCLES) if small else 0
        if clear or not locked:
            large_run = 0
        elif valid:
            large = abs(error) >= fixed.lol_threshold(m, count)
            large_run = min(large_run + 1, fixed.LOL_CYCLES) if large else 0
        if clear or fine not in (0, fixed.FINE_MAX):
            rail_run = 0
        else:
            rail_run = min(rail_run + 1, fixed.RAIL_CYCLES)

        if valid and c not in held:
            integ, fine = fixed.filter_step(integ, error, kp, ki, frozen > 0)
            errors[c] = error
        if valid and frozen:
            frozen -= 1
        locked = next_locked
        expected_fine[c] = fine
        expected_lock[c] = int(locked)
    return expected_fine, expected_lock, acquire_exits, errors


def trials_in(cycles, first=None, last=None):
    """(band, fine) of each search trial: the codes on the DAC lines while RESTART is low in SEARCH."""
    found = []
    for c in sorted(cycles):
        if (first is not None and c < first) or (last is not None and c > last):
            continue
        entry = cycles[c]
        if entry.state == SEARCH and entry.restart == 0 and cycles[c - 1].restart == 1:
            found.append((c, entry.band, entry.fine))
    return found


def search_slow(target, gap_band=16, gap=0, lie=0):
    trials = []

    def slow(band, code):
        trials.append((band, code))
        return (band * BAND_STEP + code + (gap if band > gap_band else 0) < target) != (len(trials) == lie)
    return slow


# tables and arithmetic of the model

def test_tables_match_model():
    spec = importlib.util.spec_from_file_location("gen_tables", RTL / "gen_tables.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert PACKAGE.read_text() == generator.render()
    assert generator.PHASE_CYCLES == PHASE_CYCLES
    assert PACKAGE.read_text().splitlines()[0].startswith("// generated by rtl/gen_tables.py")


def test_tables_refuse_a_bad_model(monkeypatch):
    spec = importlib.util.spec_from_file_location("gen_tables", RTL / "gen_tables.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    # a table by M, and an alpha past the divisor's width
    monkeypatch.setattr(fixed, "ALPHA_Q", [243] * 5)
    with pytest.raises(ValueError):
        generator.render()
    monkeypatch.setattr(fixed, "ALPHA_Q", [243] * 15 + [512])
    with pytest.raises(ValueError):
        generator.render()
    monkeypatch.setattr(fixed, "ALPHA_Q", [243] * 16)
    monkeypatch.setattr(fixed, "DITHER_SEQUENCE", (0, 2, 2, 3))
    with pytest.raises(ValueError):
        generator.render()


def test_stimulus_files_current():
    for name, make in STIMULUS.items():
        assert (CASES / name).read_text().splitlines() == make(), name


def test_nominal_gain():
    assert fixed.KN == 39846
    # G * Kp = alpha_q M C_q kp_q / (X_q 2^19) at a few points, rounded down by at most one kp lsb
    for band, fine, m, n in ((8, 512, 6, 20), (2, 118, 4, 25), (14, 905, 8, 16)):
        count = fixed.LUT[n]
        kp, ki = fixed.gains(band, fine, m, count)
        loop_gain = fixed.ALPHA_Q[band] * m * count / ((fixed.XB[band] + fine) * 2**11)
        assert 0.076 - loop_gain / 256 <= loop_gain * kp / 256 <= 0.076
        # ki is kp * 983 >> 10, so the ratio is good to one lsb of ki
        assert ki / kp / 32 == pytest.approx(0.03, abs=0.03 / ki)
    kp_default, _ = fixed.default_gains()
    assert fixed.DEFAULT_LOOP_GAIN * kp_default / 256 == pytest.approx(0.038, rel=0.01)
    assert fixed.gains(8, 512, 6, 0) is None


def test_dither_removes_reference_delay():
    assert fixed.error_q(0, 1, 2) == 14
    assert fixed.error_q(5, 0, 3) == -fixed.LUT[5] + 15
    assert [fixed.dither(k) for k in range(10)] == [0, 4, 2, 6, 1, 5, 3, 7, 0, 4]
    assert [fixed.dither_digits(dit) for dit in (1, 4, 7)] == [(-3, 1), (-4, 3), (3, 4)]
    for dit in range(8):
        low, high = fixed.dither_digits(dit)
        assert 8 * high + low == 5 * dit

    # a reference delayed by dit times 5 d0/8 shortens the FB-minus-REF interval; over one
    # dither cycle the corrected errors average to the interval, the opposite sign misses by 35
    for delay in range(-31, 32, 2):
        corrected, opposite = [], []
        for dit in fixed.DITHER_SEQUENCE:
            measured = delay - fixed.DITHER_STEP_Q * dit
            n = fixed.stages_passed(abs(measured) / 8)
            corrected.append(fixed.error_q(n, measured > 0, dit))
            opposite.append(fixed.error_q(n, measured > 0) - fixed.DITHER_STEP_Q * dit)
        assert abs(sum(corrected) / 8 - delay) <= 1.0, delay
        assert abs(sum(opposite) / 8 - delay) >= 30.0, delay


def test_lock_window():
    # 80 |e| <= M C: at M = 6 and C = 334 the window is 25.05
    assert fixed.lock_window(25, 6, 334) and fixed.lock_window(-25, 6, 334)
    assert not fixed.lock_window(26, 6, 334) and not fixed.lock_window(-26, 6, 334)
    assert fixed.lock_window(fixed.ACQUIRE_LIMIT) and not fixed.lock_window(-fixed.ACQUIRE_LIMIT - 1)
    assert fixed.lol_threshold(8, 334) == 334 and fixed.lol_threshold(4, 334) == 167
    with pytest.raises(ValueError):
        fixed.lock_window(10, None, 334)


def test_filter_step_known_answers():
    # (integ + ki e + 32 kp e + 2^15) >> 16, the accumulator clamped on its own
    assert fixed.filter_step(300 << 16, 4, 256, 0) == (300 << 16, 301)
    assert fixed.filter_step(300 << 16, -4, 256, 0) == (300 << 16, 300)
    assert fixed.filter_step(300 << 16, -8, 256, 0) == (300 << 16, 299)
    assert fixed.filter_step(1000 << 16, 1000, 65535, 62911) == (fixed.INTEG_MAX, fixed.FINE_MAX)
    assert fixed.filter_step(3 << 16, -1000, 4000, 3839) == (0, 0)
    assert fixed.filter_step(512 << 16, 100, 214, 205, frozen=True) == (512 << 16, 522)


def test_search_model():
    trials, result, retried = lockcode.search_trials(search_slow(DEFAULT_TARGET))
    assert [band for band, _ in trials[:4]] == [8, 12, 10, 9]
    assert trials[4:] == [(9, 512), (9, 768), (9, 40), (9, 983)]
    assert result == (9, 640) and not retried
    _, result, _ = lockcode.search_trials(search_slow(15 * BAND_STEP + 1000))
    assert result is None
    trials, result, retried = lockcode.search_trials(search_slow(5951, 6, 400))
    assert retried and result == (7, 128) and trials[-1] == (7, 983)
    trials, result, retried = lockcode.search_trials(search_slow(DEFAULT_TARGET, lie=3))
    assert retried and result == (9, 640) and trials[:9] == [(8, 118), (12, 118), (10, 118), (11, 118),
                                                            (10, 512), (10, 256), (10, 40), (9, 512),
                                                            (9, 768)]
    _, result, _ = lockcode.neighbour(search_slow(DEFAULT_TARGET), 9, True, True)
    assert result is None


# encoder and table

def test_encoder_and_lut(images):
    vectors = CASES / "encoder_vectors.txt"
    results = records(simulate(images["tb_encoder"], f"+vectors={vectors}"), "E")
    assert len(results) == len(vectors.read_text().splitlines())
    seen = set()
    for therm, sign, code, magnitude in results:
        bits = int(therm, 16)
        count = fixed.thermometer_count(bits)
        sign, code, magnitude = int(sign), int(code), int(magnitude)
        assert code == count
        signed = magnitude if sign else -magnitude
        assert signed == fixed.error_q(count, sign)
        if bits == (1 << count) - 1:
            seen.add((count, sign))
    assert seen == {(n, s) for n in range(32) for s in (0, 1)}


def test_thermometer_count():
    assert [fixed.thermometer_count(bits) for bits in (0, 0b1, 0b111, 0b1101, 0b100, 0b1110111)] == \
        [0, 1, 3, 4, 0, 7]
    assert fixed.thermometer_count(0b1011) == 3
    for count in range(5, 28):
        clean = (1 << count) - 1
        assert fixed.thermometer_count(clean & ~(1 << (count // 2))) == count
        assert fixed.thermometer_count(clean | (1 << (count + 2))) == count
    with pytest.raises(ValueError):
        fixed.thermometer_count(1 << 31)


# filter

def test_filter_against_model(images):
    vectors = CASES / "filter_vectors.txt"
    lines = vectors.read_text().splitlines()
    results = records(simulate(images["tb_filter"], f"+vectors={vectors}"), "F")
    assert len(results) == len(lines)
    integ = fine = 0
    rails = set()
    for line, (fine_out, fine_next) in zip(lines, results):
        update, freeze, load, load_fine, kp, ki, code, sign, dit = map(int, line.split())
        error = fixed.error_q(code, sign, dit)
        if load:
            integ, fine = load_fine << 16, load_fine
        elif update:
            integ, fine = fixed.filter_step(integ, error, kp, ki, freeze)
        assert (int(fine_out), int(fine_next)) == (fine, fine), line
        if integ in (0, fixed.INTEG_MAX):
            rails.add(integ)
    assert rails == {0, fixed.INTEG_MAX}


def test_filter_refuses_a_garbled_vector(images):
    vectors = CASES / "garbled_filter_vectors.txt"
    result = subprocess.run([tool("vvp"), "-n", str(images["tb_filter"]), f"+vectors={vectors}"],
                            capture_output=True, text=True)
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr


# normalization

def test_gain_division(images):
    vectors = CASES / "gain_vectors.txt"
    output = simulate(images["tb_gain"], f"+vectors={vectors}")
    assert records(output, "D") == [[str(value) for value in fixed.default_gains()]]
    results = records(output, "G")
    assert len(results) == len(vectors.read_text().splitlines())
    saturated = failed = full = 0
    for band, fine, m, count, done, fail, kp, ki, cycles in (map(int, fields) for fields in results):
        assert done == 1
        assert cycles <= GAIN_CYCLES
        expected = fixed.gains(band, fine, m, count)
        if expected is None:
            assert fail == 1
            assert (kp, ki) == fixed.default_gains()
            failed += 1
        else:
            assert fail == 0
            assert (kp, ki) == expected, (band, fine, m, count)
            saturated += kp == 2**16 - 1
            full += 2**15 <= kp < 2**16 - 1
    assert saturated >= 1 and full >= 1 and failed == 1


# top level

def test_reset_leaves_no_unknown(ctrl_logs):
    lines = ctrl_logs["reset"]
    asserted = records(lines, "A")
    assert len(asserted) == 2
    for fields in asserted:
        state, restart, cal, adc_en, lock, l_sel, m_sel = map(int, fields[1:8])
        assert (state, restart, cal, adc_en, lock, l_sel, m_sel) == (IDLE, 1, 0, 0, 0, 0, 2)
        assert int(fields[8], 16) == 0 and int(fields[9], 16) == 0
        assert fields[10:12] == ["0", "0"] and fields[-1] == "0"
    cycles = trace(lines)
    assert len(cycles) > 50
    assert all(entry.unknown == 0 for entry in cycles.values())
    assert any(entry.state == SETTLE for entry in cycles.values())


def test_register_block(ctrl_logs):
    lines = ctrl_logs["registers"]
    got = [(address, value) for _, address, value in reads(lines)]
    default_gain = fixed.KP_DEF >> 4
    assert got == [
        (0, 0), (1, 0x06), (2, 0), (3, 0), (4, 0), (5, 0), (6, 0), (7, default_gain), (8, 0), (9, 0),
        (2, 0x40), (1, 0x06),
        (2, 0x00), (1, 0x17),
        (2, 0x40), (1, 0x17),
        (1, 0x08),
        (3, 0), (4, 0), (5, 0),
        (8, 0x03), (3, 5), (4, 0xbc), (5, 0x02),
        (0, 0x0a), (0, 0x1a),
    ]
    cycles = trace(lines)
    assert all(entry.unknown == 0 and entry.dit == 0 for entry in cycles.values())
    refused = [cycle for cycle, address, data in writes(lines) if address == 1 and data in (3, 9)]
    for cycle in refused:
        assert cycles[cycle].m_sel == cycles[cycle - 1].m_sel
    accepted = [cycle for cycle, address, data in writes(lines) if address == 1 and data == 0x17]
    assert cycles[accepted[0]].m_sel == 3
    open_loop = [cycle for cycle, address, data in writes(lines) if address == 8 and data == 3][0]
    assert (cycles[open_loop].band, cycles[open_loop].fine) == (0, 0)
    assert (cycles[open_loop + 1].band, cycles[open_loop + 1].fine) == (5, 700)


def check_dither(cycles, first, last):
    """DIT steps 0, 2, 1, 3 on the samples from `first` to `last`."""
    steps = [cycles[c].dit for c in range(first, last + 1)]
    assert steps == [fixed.dither(k) for k in range(len(steps))]


def test_preset_sequence(ctrl_logs):
    lines = ctrl_logs["preset"]
    cycles = trace(lines)
    last = max(cycles)
    assert all(entry.unknown == 0 for entry in cycles.values())
    enable = [cycle for cycle, address, data in writes(lines) if address == 0][0]

    # presets on the dac lines with restart held
    settle = [c for c in cycles if cycles[c].state == SETTLE]
    assert settle == list(range(enable + 1, enable + 5))
    for c in settle:
        assert (cycles[c].restart, cycles[c].band, cycles[c].fine) == (1, 5, 700)

    # one calibration pulse of four cycles at the start of normalization
    calibration = [c for c in cycles if cycles[c].cal]
    assert calibration == list(range(settle[-1] + 1, settle[-1] + 1 + fixed.CAL_CYCLES))
    assert all(cycles[c].state == NORMALIZE for c in calibration)

    # dither from normalization on, in step from the second sample after its entry
    check_dither(cycles, calibration[0] + 2, calibration[0] + 40)

    # restart released once, on entry to LOCKED; the first usable sample moves the code
    # three edges after it was measured
    release = min(c for c in cycles if c > enable and cycles[c].restart == 0)
    assert all(cycles[c].restart == 0 for c in range(release, last + 1))
    assert cycles[release].state == LOCKED
    assert all(cycles[c].fine == 700 for c in range(settle[0], release + 1 + PIPELINE))

    # closed loop with the normalized gains
    count = fixed.LUT[CAL_CODE]
    kp, ki = fixed.gains(5, 700, 8, count)
    assert fixed.lol_threshold(8, count) == count
    fine, lock, _, _ = run_loop(cycles, release + 1, last, 700 << 16, lambda entry: (kp, ki, count),
                                frozen=PHASE_CYCLES)
    for c in fine:
        assert cycles[c].fine == fine[c], c
        assert cycles[c].lock == lock[c], c
        assert cycles[c].adc_en == lock[c], c
    assert len({cycles[c].fine for c in fine}) > 10

    # the replay without the frozen integral path must not fit the trace
    unfrozen, _, _, _ = run_loop(cycles, release + 1, last, 700 << 16, lambda entry: (kp, ki, count))
    assert any(cycles[c].fine != unfrozen[c] for c in unfrozen)

    # lost twice: large error with the code in range, then the lower rail
    falls = [c for c in fine if c - 1 in fine and lock[c - 1] and not lock[c]]
    assert len(falls) == 2 and not lock[last]
    assert 0 < cycles[falls[0] - 1].fine < fixed.FINE_MAX
    assert all(cycles[c].fine == 0 for c in range(falls[1] - fixed.RAIL_CYCLES - 1, falls[1]))

    # status, count and gain read back
    status = [value for _, address, value in reads(lines) if address == 2]
    assert status == [LOCKED | 0x10, LOCKED]
    assert [value for _, address, value in reads(lines) if address == 6] == [count >> 3]
    assert [value for _, address, value in reads(lines) if address == 7] == [min(kp >> 4, 255)]


def test_acquire_sequence(ctrl_logs):
    lines = ctrl_logs["acquire"]
    cycles = trace(lines)
    assert all(entry.unknown == 0 for entry in cycles.values())
    ctrl_writes = [cycle for cycle, address, data in writes(lines) if address == 0]
    enable, hold_on, hold_off, dither_on = ctrl_writes
    div_writes = [cycle for cycle, address, data in writes(lines) if address == 1]
    l_write, m_write = div_writes[1], div_writes[2]

    # bias settle, then the search: every trial held in RESTART for TRIAL_PREPARE cycles and
    # released for TRIAL_SAMPLES + 3 (the release edge, the samples, two pipeline cycles), and
    # decided on the true signs although the testbench flips every sign outside the last nine
    # and four of those
    settle = [c for c in cycles if cycles[c].state == SETTLE]
    assert settle == list(range(enable + 1, enable + 1 + fixed.SETTLE_CYCLES))
    expected, result, _ = lockcode.search_trials(search_slow(DEFAULT_TARGET))
    found = trials_in(cycles, last=m_write)
    assert [(band, fine) for _, band, fine in found] == expected
    for c, band, fine in found:
        assert all(cycles[j].restart == 1 and (cycles[j].band, cycles[j].fine) == (band, fine)
                   for j in range(c - fixed.TRIAL_PREPARE + 1, c))
        rise = min(j for j in range(c, c + 60) if cycles[j].restart == 1)
        assert rise - c == fixed.TRIAL_SAMPLES + 3
    acquire = min(c for c in cycles if cycles[c].state == ACQUIRE)
    assert (cycles[acquire].band, cycles[acquire].fine, cycles[acquire].restart) == (*result, 0)
    assert all(cycles[c].dit == 0 for c in range(enable, acquire + 1))
    check_dither(cycles, acquire + 2, acquire + 60)

    # normalization: the filter held, the count from the second cal sample
    normalize = [c for c in cycles if cycles[c].state == NORMALIZE]
    assert normalize == list(range(normalize[0], normalize[-1] + 1))
    assert [c for c in cycles if cycles[c].cal] == normalize[:fixed.CAL_CYCLES]
    held = cycles[normalize[0]].fine
    assert all(cycles[c].fine == held for c in normalize)
    cal_samples = [cycles[c + 1].code for c in normalize[:fixed.CAL_CYCLES]]
    assert cal_samples[1] == CAL_CODE and cal_samples.count(CAL_CODE) == 1
    count = fixed.LUT[CAL_CODE]
    kp, ki = fixed.gains(result[0], held, 6, count)

    def gains_for(entry):
        if entry.state == LOCKED:
            return kp, ki, count
        return (*fixed.default_gains(), None)

    hold_edges = set(range(hold_on + 1, hold_off + 1))
    fine, lock, exits, _ = run_loop(cycles, acquire + 1, m_write - 1, result[1] << 16, gains_for,
                                    hold_edges)
    for c in fine:
        assert cycles[c].fine == fine[c], c
        assert cycles[c].lock == lock[c], c
    assert exits[0] == normalize[0]
    locked = min(c for c in lock if lock[c])
    assert locked >= normalize[-1] + fixed.LOCK_CYCLES
    assert all(cycles[c].adc_en == cycles[c].lock for c in range(enable, l_write + 1))
    assert [value for _, address, value in reads(lines) if address == 7] == [min(kp >> 4, 255)]
    assert [value for _, address, value in reads(lines) if address == 3] == [result[0]]

    # L alone: gate closed, l_sel moved 16 cycles later, gate open 16 after that
    assert cycles[l_write].adc_en == 1
    assert all(cycles[c].adc_en == 0 for c in range(l_write + 1, l_write + 33))
    assert cycles[l_write + 16].l_sel == 0 and cycles[l_write + 17].l_sel == 2
    assert cycles[l_write + 33].adc_en == 1
    assert all(cycles[c].lock == 1 and cycles[c].restart == 0 for c in range(l_write, m_write))

    # hold: the code stays put while the samples keep coming
    assert len({cycles[c].fine for c in range(hold_on, hold_off + 1)}) == 1
    assert len({cycles[c].fine for c in range(hold_off + 1, m_write)}) > 1

    # dither off with the hold released: DIT held at 0 from the second sample after the write
    assert all(cycles[c].dit == 0 for c in range(hold_off + 2, dither_on + 2))
    assert any(cycles[c].dit != 0 for c in range(dither_on + 2, m_write))

    # new M: restart and gate on the write edge
    entry = cycles[m_write]
    assert (entry.m_sel, entry.restart, entry.lock, entry.adc_en, entry.state) == (3, 1, 0, 0, SEARCH)


def test_relock(ctrl_logs):
    lines = ctrl_logs["relock"]
    cycles = trace(lines)
    assert all(entry.unknown == 0 for entry in cycles.values())
    assert all(entry.adc_en == entry.lock for entry in cycles.values())
    falls = [c for c in cycles if c - 1 in cycles and cycles[c - 1].lock and not cycles[c].lock]
    restart_write = [cycle for cycle, address, data in writes(lines) if address == 0 and data == 7][0]
    assert len(falls) == 3 and falls[1] == restart_write

    # loss of lock on the preset path goes back to the presets and calibrates again
    entry = cycles[falls[0]]
    assert (entry.state, entry.restart, entry.band, entry.fine) == (SETTLE, 1, 5, 700)
    calibration = [c for c in cycles if cycles[c].cal and falls[0] < c < falls[1]]
    assert len(calibration) == fixed.CAL_CYCLES
    assert any(cycles[c].restart == 0 for c in range(calibration[-1], falls[1]))

    # restart bit and loss of lock without presets both go to the search
    for fall in falls[1:]:
        assert (cycles[fall].state, cycles[fall].restart) == (SEARCH, 1)
    assert any(cycles[c].state == ACQUIRE for c in range(falls[1], falls[2]))


def test_calibration_failure(ctrl_logs):
    lines = ctrl_logs["calfail"]
    cycles = trace(lines)
    assert all(entry.unknown == 0 for entry in cycles.values())
    calibration = [c for c in cycles if cycles[c].cal]
    assert len(calibration) == fixed.CAL_CYCLES
    failed = [c for c in cycles if cycles[c].state == FAIL]
    assert failed and failed == list(range(failed[0], max(cycles) + 1))
    assert all(cycles[c].restart == 1 and cycles[c].adc_en == 0 and cycles[c].lock == 0
               for c in cycles)
    assert [value for _, address, value in reads(lines) if address == 2] == [FAIL | 0x20]
    assert [value for _, address, value in reads(lines) if address == 6] == [0]


@pytest.mark.parametrize("name", list(SEARCHES))
def test_search(ctrl_logs, name):
    cycles = trace(ctrl_logs[name])
    assert all(entry.unknown == 0 for entry in cycles.values())
    expected, result, _ = lockcode.search_trials(search_slow(*SEARCHES[name]))
    assert [(band, fine) for _, band, fine in trials_in(cycles)] == expected
    status = [value for _, address, value in reads(ctrl_logs[name]) if address == 2]
    last = cycles[max(cycles)]
    if result is None:
        assert last.state == FAIL and last.restart == 1 and status == [FAIL | 0x20]
    else:
        acquire = min(c for c in cycles if cycles[c].state == ACQUIRE)
        assert (cycles[acquire].band, cycles[acquire].fine) == result
        assert status == [ACQUIRE]


def test_search_cases_cover_the_rules():
    outcomes = {name: lockcode.search_trials(search_slow(*case))[1:] for name, case in SEARCHES.items()}
    assert any(result is not None and retried for result, retried in outcomes.values())
    assert any(result is None and retried for result, retried in outcomes.values())
    assert any(result is None and not retried for result, retried in outcomes.values())
    assert outcomes["slip_down"] == ((9, 640), True)


def test_acquisition_timeout(ctrl_logs):
    lines = ctrl_logs["timeout"]
    cycles = trace(lines)
    assert all(entry.unknown == 0 for entry in cycles.values())
    entries = [c for c in cycles if c - 1 in cycles and cycles[c].state == ACQUIRE
               and cycles[c - 1].state != ACQUIRE]
    leaves = [c for c in cycles if c - 1 in cycles and cycles[c].state != ACQUIRE
              and cycles[c - 1].state == ACQUIRE]
    assert len(entries) == 2 and len(leaves) == 2
    for entry, leave in zip(entries, leaves):
        assert leave - entry == fixed.ACQUIRE_CYCLES

    # the neighbour band in the direction of the code, once, then cal_fail
    slow = search_slow(TIMEOUT_TARGET)
    _, (band, _), _ = lockcode.search_trials(slow)
    up = cycles[leaves[0] - 1].fine >= 512
    expected, result, _ = lockcode.neighbour(slow, band, up, False)
    assert [(b, f) for _, b, f in trials_in(cycles, first=leaves[0])] == expected
    assert (cycles[entries[1]].band, cycles[entries[1]].fine) == result
    assert cycles[leaves[1]].state == SEARCH and cycles[leaves[1]].restart == 1
    assert all(cycles[c].state == FAIL for c in range(leaves[1] + 1, max(cycles) + 1))
    assert [value for _, address, value in reads(lines) if address == 2] == [FAIL | 0x20]


def test_acquisition_rail(ctrl_logs):
    cycles = trace(ctrl_logs["rail"])
    assert all(entry.unknown == 0 for entry in cycles.values())
    slow = search_slow(TIMEOUT_TARGET)
    _, (band, start), _ = lockcode.search_trials(slow)
    leave = min(c for c in cycles if cycles[c].state == SEARCH and cycles[c - 1].state == ACQUIRE)
    assert all(cycles[c].fine == fixed.FINE_MAX for c in range(leave - fixed.RAIL_CYCLES - 1, leave))
    assert cycles[leave - fixed.RAIL_CYCLES - 2].fine < fixed.FINE_MAX
    found = trials_in(cycles, first=leave)
    assert found[0][1:] == (band + 1, 512)
    _, result, _ = lockcode.neighbour(slow, band, True, False)
    second = min(c for c in cycles if c > leave and cycles[c].state == ACQUIRE)
    assert (cycles[second].band, cycles[second].fine) == result


@pytest.mark.parametrize("delay", DELAYS)
def test_dither_through_the_logic(ctrl_logs, delay):
    cycles = trace(ctrl_logs[f"delay{delay}"])
    assert all(entry.unknown == 0 for entry in cycles.values())
    release = min(c for c in cycles if cycles[c].state == LOCKED)
    count = fixed.LUT[CAL_CODE]
    kp, ki = fixed.gains(5, 700, 6, count)
    fine, _, _, errors = run_loop(cycles, release + 1, max(cycles), 700 << 16,
                                  lambda entry: (kp, ki, count), frozen=PHASE_CYCLES)
    for c in fine:
        assert cycles[c].fine == fine[c], c
    window = sorted(errors)[:40]
    mean = sum(errors[c] for c in window) / len(window)
    assert abs(mean - delay) <= 1.0


# timing estimate report reading

def timing_script():
    spec = importlib.util.spec_from_file_location("timing_estimate", ROOT / "flow" / "timing_estimate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_timing_report_reading():
    estimate = timing_script()
    text = (CASES / "sta_worst.txt").read_text()
    paths = estimate.split_paths(text)
    assert sorted(paths) == ["asynchronous", "ckref"]
    slack, levels, endpoint = estimate.parse_path(paths["ckref"])
    cells = paths["ckref"].split("data arrival time")[0].count("(sky130_fd_sc_hd__")
    assert (slack, endpoint) == (0.74, "dac.fine_th[4]$_DFF_PN0_")
    assert levels == cells - 3 == 17
    assert estimate.parse_path(paths["asynchronous"])[0] == -33.48
    assert estimate.cell_count((CASES / "yosys_stat.txt").read_text()) == (8744, 69700.0)


def test_timing_report_refuses_garbled_input():
    estimate = timing_script()
    text = (CASES / "sta_worst.txt").read_text()
    ckref = estimate.split_paths(text)["ckref"]
    with pytest.raises(ValueError):
        estimate.split_paths(text + ckref)
    with pytest.raises(ValueError):
        estimate.parse_path(ckref.replace("slack (MET)", "slack"))
    with pytest.raises(ValueError):
        estimate.parse_path(ckref.split("data arrival time")[0])
    with pytest.raises(ValueError):
        estimate.split_paths("")
    with pytest.raises(ValueError):
        estimate.cell_count("no statistics here")


if __name__ == "__main__":
    write_cases()
