"""Icarus tests of the loop logic in rtl/ against model/fixed.py.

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

from model import fixed  # noqa: E402

RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases" / "rtl"
PACKAGE = RTL / "rodac_tables_pkg.sv"

IDLE, SETTLE, SEARCH, ACQUIRE, NORMALIZE, LOCKED, FAIL = range(7)
CAL_CODE = 20
RELEASE_SKIP = 2
GAIN_CYCLES = 17
PHASE_CYCLES = 32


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
    return lines


def filter_vectors():
    rng = random.Random(23)
    lines = []

    def load(fine, kp, ki):
        lines.append(f"0 0 1 {fine} {kp} {ki} 0 00000000")

    def updates(count, kp, ki, largest, positive, hold_share, freeze=0):
        for _ in range(count):
            update = 0 if rng.random() < hold_share else 1
            sign = 1 if rng.random() < positive else 0
            therm = therm_pattern(rng.randint(0, largest), rng)
            lines.append(f"{update} {freeze} 0 0 {kp} {ki} {sign} {therm:08x}")

    default_kp, default_ki = fixed.default_gains()
    load(512, default_kp, default_ki)
    updates(120, default_kp, default_ki, 6, 0.5, 0.1)
    load(100, 553, 530)
    updates(100, 553, 530, 31, 0.5, 0.1)
    load(1000, 65535, 62911)
    updates(30, 65535, 62911, 31, 0.9, 0.0)
    updates(30, 65535, 62911, 31, 0.1, 0.0)
    lines.append(f"1 0 1 700 {default_kp} {default_ki} 1 7fffffff")
    updates(20, default_kp, default_ki, 2, 0.5, 0.0)

    # integral path frozen, proportional path acting
    load(700, 553, 530)
    updates(40, 553, 530, 31, 0.5, 0.1, freeze=1)
    updates(20, 553, 530, 12, 0.5, 0.0)
    load(3, 4000, 3839)
    updates(10, 4000, 3839, 31, 0.2, 0.0, freeze=1)

    # half a code exactly, both signs: rounds up
    for sign in (1, 0):
        load(300, 256, 0)
        lines.append(f"1 0 0 0 256 0 {sign} 00000000")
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
        (15, 1023, 4, 19),
    ]
    return [f"{band} {fine} {m} {count}" for band, fine, m, count in cases]


STIMULUS = {
    "encoder_vectors.txt": encoder_vectors,
    "filter_vectors.txt": filter_vectors,
    "gain_vectors.txt": gain_vectors,
}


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
    return {scenario: simulate(images["tb_ctrl"], f"+{scenario}")
            for scenario in ("reset", "registers", "preset", "acquire", "relock", "calfail")}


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
        self.unknown = int(fields[14])


def thermometer_value(bits, width):
    count = bin(bits).count("1")
    assert bits == (1 << count) - 1 and count <= width, f"not a thermometer code: {bits:x}"
    return count


def trace(lines):
    cycles = {}
    for fields in records(lines, "C"):
        entry = Cycle(fields)
        cycles[entry.cycle] = entry
    return cycles


def writes(lines):
    return [tuple(int(value) for value in fields) for fields in records(lines, "W")]


def reads(lines):
    return [tuple(int(value) for value in fields) for fields in records(lines, "R")]


def run_loop(cycles, first, last, start_integ, gains_for, lock_clears, held=(), frozen=0):
    """Replay the filter and lock detector from edge `first` to `last`.

    An edge c consumes the code measured at edge c - 2 when the cycle before
    it was in ACQUIRE or LOCKED with the release skip over, which the caller
    expresses by `first`, and the filter holds at the edges in `held`. The
    integral path stays frozen for the first `frozen` valid samples. Returns
    expected fine codes and lock levels by cycle, and the edges at which
    acquisition sees lock.
    """
    integ = start_integ
    fine = start_integ >> 16
    good_run = large_run = rail_run = 0
    locked = False
    expected_fine = {}
    expected_lock = {}
    acquire_exits = []
    for c in range(first, last + 1):
        before = cycles[c - 1]
        measured = cycles[c - 2]
        valid = before.state in (ACQUIRE, LOCKED)
        lock_hit = good_run == fixed.LOCK_CYCLES
        kp, ki, threshold = gains_for(before)
        if before.state == ACQUIRE and lock_hit:
            acquire_exits.append(c)
        lol_hit = locked and (large_run == fixed.LOL_CYCLES or rail_run == fixed.RAIL_CYCLES)

        # lock flag at this edge
        next_locked = locked
        clear = c in lock_clears
        if before.state == LOCKED:
            if locked and lol_hit:
                next_locked = False
                clear = True
            elif not locked and lock_hit:
                next_locked = True

        # counters at this edge
        error = fixed.error_q(measured.code, measured.sign)
        if clear:
            good_run = 0
        elif valid:
            if measured.code > fixed.LOCK_CODE:
                good_run = 0
            elif good_run < fixed.LOCK_CYCLES:
                good_run += 1
        if clear or not locked:
            large_run = rail_run = 0
        else:
            if valid:
                if abs(error) >= threshold:
                    large_run = min(large_run + 1, fixed.LOL_CYCLES)
                else:
                    large_run = 0
            if fine in (0, fixed.FINE_MAX):
                rail_run = min(rail_run + 1, fixed.RAIL_CYCLES)
            else:
                rail_run = 0

        # filter at this edge
        if valid and c not in held:
            integ, fine = fixed.filter_step(integ, error, kp, 0 if frozen else ki)
        if valid and frozen:
            frozen -= 1
        locked = next_locked
        expected_fine[c] = fine
        expected_lock[c] = int(locked)
    return expected_fine, expected_lock, acquire_exits


# encoder and table

def test_tables_match_model(tmp_path):
    spec = importlib.util.spec_from_file_location("gen_tables", RTL / "gen_tables.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert PACKAGE.read_text() == generator.render()
    assert generator.PHASE_CYCLES == PHASE_CYCLES
    assert PACKAGE.read_text().splitlines()[0].startswith("// generated by rtl/gen_tables.py")


def test_stimulus_files_current():
    for name, make in STIMULUS.items():
        assert (CASES / name).read_text().splitlines() == make(), name


def test_encoder_and_lut(images):
    vectors = CASES / "encoder_vectors.txt"
    results = records(simulate(images["tb_encoder"], f"+vectors={vectors}"), "E")
    assert len(results) == 128
    seen = set()
    for therm, sign, code, magnitude in results:
        count = bin(int(therm, 16)).count("1")
        sign, code, magnitude = int(sign), int(code), int(magnitude)
        assert code == count
        signed = magnitude if sign else -magnitude
        assert signed == fixed.error_q(count, sign)
        seen.add((count, sign))
    assert seen == {(n, s) for n in range(32) for s in (0, 1)}


# filter

def test_filter_against_model(images):
    vectors = CASES / "filter_vectors.txt"
    lines = vectors.read_text().splitlines()
    results = records(simulate(images["tb_filter"], f"+vectors={vectors}"), "F")
    assert len(results) == len(lines)
    integ = fine = 0
    rails = set()
    for line, (fine_out, fine_next) in zip(lines, results):
        update, freeze, load, load_fine, kp, ki, sign, therm = line.split()
        update, freeze, load, load_fine, kp, ki, sign = map(
            int, (update, freeze, load, load_fine, kp, ki, sign))
        if load:
            integ, fine = load_fine << 16, load_fine
        elif update:
            error = fixed.error_q(bin(int(therm, 16)).count("1"), sign)
            integ, fine = fixed.filter_step(integ, error, kp, 0 if freeze else ki)
        assert (int(fine_out), int(fine_next)) == (fine, fine), line
        if integ in (0, fixed.INTEG_MAX):
            rails.add(integ)
    assert rails == {0, fixed.INTEG_MAX}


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
        (0, 0x0a),
    ]
    cycles = trace(lines)
    assert all(entry.unknown == 0 for entry in cycles.values())
    refused = [cycle for cycle, address, data in writes(lines) if address == 1 and data in (3, 9)]
    for cycle in refused:
        assert cycles[cycle].m_sel == cycles[cycle - 1].m_sel
    accepted = [cycle for cycle, address, data in writes(lines) if address == 1 and data == 0x17]
    assert cycles[accepted[0]].m_sel == 3
    open_loop = [cycle for cycle, address, data in writes(lines) if address == 8 and data == 3][0]
    assert (cycles[open_loop].band, cycles[open_loop].fine) == (0, 0)
    assert (cycles[open_loop + 1].band, cycles[open_loop + 1].fine) == (5, 700)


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
    assert calibration == list(range(settle[-1] + 1, settle[-1] + 5))
    assert all(cycles[c].state == NORMALIZE for c in calibration)

    # restart released once, on entry to LOCKED, after cal and the two hold cycles
    release = min(c for c in cycles if c > enable and cycles[c].restart == 0)
    assert release > calibration[-1] + 3
    assert all(cycles[c].restart == 0 for c in range(release, last + 1))
    assert cycles[release].state == LOCKED
    assert all(cycles[c].fine == 700 for c in range(settle[0], release + RELEASE_SKIP + 1))

    # closed loop with the normalized gains
    count = fixed.LUT[CAL_CODE]
    kp, ki = fixed.gains(5, 700, 8, count)
    threshold = fixed.lol_threshold(8, count)
    assert threshold == count
    fine, lock, _ = run_loop(cycles, release + RELEASE_SKIP + 1, last, 700 << 16,
                             lambda entry: (kp, ki, threshold), set(), frozen=PHASE_CYCLES)
    for c in fine:
        assert cycles[c].fine == fine[c], c
        assert cycles[c].lock == lock[c], c
        assert cycles[c].adc_en == lock[c], c
    assert len({cycles[c].fine for c in fine}) > 10

    # the replay without the frozen integral path must not fit the trace
    unfrozen, _, _ = run_loop(cycles, release + RELEASE_SKIP + 1, last, 700 << 16,
                              lambda entry: (kp, ki, threshold), set())
    assert any(cycles[c].fine != unfrozen[c] for c in range(release + RELEASE_SKIP + 1,
                                                           release + RELEASE_SKIP + 1 + PHASE_CYCLES))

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
    enable = [cycle for cycle, address, data in writes(lines) if address == 0][0]
    div_writes = [cycle for cycle, address, data in writes(lines) if address == 1]
    l_write, m_write = div_writes[1], div_writes[2]
    hold_on, hold_off = [cycle for cycle, address, data in writes(lines) if address == 0][1:]
    hold_edges = set(range(hold_on + 1, hold_off + 1))

    # bias settle, then the BAND register's band at mid code
    settle = [c for c in cycles if cycles[c].state == SETTLE]
    assert settle == list(range(enable + 1, enable + 101))
    search = [c for c in cycles if cycles[c].state == SEARCH and c < m_write]
    assert search[0] == settle[-1] + 1
    assert (cycles[search[-1]].band, cycles[search[-1]].fine) == (9, 512)
    release = search[-1] + 1
    assert cycles[release].restart == 0 and cycles[release].state == ACQUIRE
    assert all(cycles[c].restart == 1 for c in range(enable, release))

    # acquisition, normalization and lock
    normalize = [c for c in cycles if cycles[c].state == NORMALIZE]
    assert normalize == list(range(normalize[0], normalize[-1] + 1))
    assert [c for c in cycles if cycles[c].cal] == normalize[:4]
    held = cycles[normalize[0]].fine
    assert all(cycles[c].fine == held for c in normalize)
    count = fixed.LUT[CAL_CODE]
    kp, ki = fixed.gains(9, held, 6, count)
    threshold = fixed.lol_threshold(6, count)

    def gains_for(entry):
        if entry.state == ACQUIRE:
            return fixed.default_gains() + (None,)
        return kp, ki, threshold

    clears = {normalize[0], normalize[-1] + 1}
    fine, lock, exits = run_loop(cycles, release + RELEASE_SKIP + 1, m_write - 1, 512 << 16,
                                 gains_for, clears, hold_edges)
    for c in fine:
        assert cycles[c].fine == fine[c], c
        assert cycles[c].lock == lock[c], c
    assert exits[0] == normalize[0]
    locked = min(c for c in lock if lock[c])
    assert locked >= normalize[-1] + fixed.LOCK_CYCLES
    assert all(cycles[c].adc_en == cycles[c].lock for c in range(enable, l_write + 1))
    assert [value for _, address, value in reads(lines) if address == 7] == [min(kp >> 4, 255)]

    # L alone: gate closed, l_sel moved 16 cycles later, gate open 16 after that
    assert cycles[l_write].adc_en == 1
    assert all(cycles[c].adc_en == 0 for c in range(l_write + 1, l_write + 33))
    assert cycles[l_write + 16].l_sel == 0 and cycles[l_write + 17].l_sel == 2
    assert cycles[l_write + 33].adc_en == 1
    assert all(cycles[c].lock == 1 and cycles[c].restart == 0 for c in range(l_write, m_write))

    # hold: the code stays put while the samples keep coming
    assert len({cycles[c].fine for c in range(hold_on, hold_off + 1)}) == 1
    assert len({cycles[c].fine for c in range(hold_off + 1, m_write)}) > 1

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
    assert len(calibration) == 4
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
    assert len(calibration) == 4
    failed = [c for c in cycles if cycles[c].state == FAIL]
    assert failed and failed == list(range(failed[0], max(cycles) + 1))
    assert all(cycles[c].restart == 1 and cycles[c].adc_en == 0 and cycles[c].lock == 0
               for c in cycles)
    assert [value for _, address, value in reads(lines) if address == 2] == [FAIL | 0x20]
    assert [value for _, address, value in reads(lines) if address == 6] == [0]


if __name__ == "__main__":
    write_cases()
