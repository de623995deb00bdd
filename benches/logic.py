#!/usr/bin/env python3
"""Bench logic: the Verilator bench closed around the model, and the reset test in Icarus."""

import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import closedloop, logic_model  # noqa: E402

CORNERS = ROOT / "tests" / "cases" / "logic"


def reset_unknowns(workdir):
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    sources = closedloop.logic_sources()[:-1] + [ROOT / "tb" / "rodac_reset_tb.sv"]
    vvp = closedloop.compile_verilog(workdir, "reset", sources, top="rodac_reset_tb")
    result = subprocess.run(["vvp", "-n", vvp], cwd=workdir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    found = re.findall(r"^reset_unknowns = (\d+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1:
        raise RuntimeError(f"the reset test did not finish: {result.stdout[-400:]}")
    return int(found[0])


def bench_failures(text):
    """Failed cases and the case lines, from the harness's output."""
    cases = [line for line in text.splitlines() if line.startswith("case ")]
    misses = [line for line in cases if re.match(r"case .*: miss", line)]
    passes = [line for line in cases if re.match(r"case .*: pass", line)]
    found = re.findall(r"^failures = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError("the logic bench printed no single failures line")
    if not cases or len(misses) + len(passes) != len(cases) or int(found[0]) != len(misses):
        raise RuntimeError(f"the logic bench's case lines do not add up to failures = {found[0]}")
    return len(misses), cases


def logic_failures(workdir, binary=logic_model.BINARY):
    logic_model.check_binary(binary)
    result = subprocess.run([str(binary), "cases", str(CORNERS)], cwd=workdir, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"the logic bench did not run to the end: {result.stderr.strip()[-400:]}")
    return bench_failures(result.stdout)


def main():
    import os
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dev" / "logic"))
    workdir.mkdir(parents=True, exist_ok=True)
    failures, cases = logic_failures(workdir)
    for line in cases:
        print(f"# {line}")
    print(f"failures = {failures}")
    print(f"# failures: Verilator bench tb/logic, {len(cases)} cases closed around the model, corners in tests/cases/logic")
    print(f"reset_unknowns = {reset_unknowns(workdir)}")
    print("# reset_unknowns: Icarus reset test tb/rodac_reset_tb.sv on the RTL")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu {usage.ru_utime + usage.ru_stime:.1f} s for the bench and the reset test")


if __name__ == "__main__":
    main()
