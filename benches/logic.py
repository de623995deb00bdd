#!/usr/bin/env python3
"""Bench logic: the reset test of the loop logic in Icarus."""

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import closedloop  # noqa: E402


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


def main():
    import os
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dev" / "logic"))
    print(f"reset_unknowns = {reset_unknowns(workdir)}")
    print("# reset_unknowns: Icarus reset test tb/rodac_reset_tb.sv on the RTL")


if __name__ == "__main__":
    main()
