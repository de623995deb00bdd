"""ngspice runs shared by the RODAC benches."""

import os
import pathlib
import re
import resource
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT = "sky130A"
KIT_CELLS = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COMBINED = "libs.tech/combined"

LEAVES = ["rodac_refbuf", "rodac_bias", "rodac_dac", "rodac_ring", "rodac_pfd",
          "rodac_t2d", "rodac_divm", "rodac_div2", "rodac_divl"]

# process, supply, temperature, resistor and capacitor corner
CORNERS = {
    "tt": ("tt", 1.80, 27, "typical", "typical", "nom", "nom"),
    "ss": ("ss", 1.71, 125, "high", "high", "high", "high"),
    "ff": ("ff", 1.89, -40, "low", "low", "low", "low"),
}

# crossings run once outside CI: slow and cold, fast and hot at low supply, passives against transistors
CROSSINGS = {
    "ss_cold": ("ss", 1.71, -40, "high", "high", "high", "high"),
    "ff_hot": ("ff", 1.71, 125, "low", "low", "low", "low"),
    "tt_rc_high": ("tt", 1.80, 27, "high", "high", "high", "high"),
    "tt_rc_low": ("tt", 1.80, 27, "low", "low", "low", "low"),
}
CORNERS.update(CROSSINGS)

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


class SimError(RuntimeError):
    pass


class Context:
    """Header, leaf netlist and run folder of one corner."""

    def __init__(self, header, netlist, workdir, corner, vdd, temp):
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        self.workdir = pathlib.Path(workdir)
        self.corner = corner
        self.vdd = float(vdd)
        self.temp = float(temp)

    def preamble(self, kit_cells=True):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if kit_cells:
            lines.append(f".include {kit_root(self.header) / KIT_CELLS}")
        return "\n".join(lines) + "\n"


def kit_root(header=None):
    """The kit folder: $PDK_ROOT, else the one that a signoff header includes its models from."""
    if os.environ.get("PDK_ROOT"):
        return pathlib.Path(os.environ["PDK_ROOT"]) / KIT
    if header is not None:
        match = re.search(rf"^\.include\s+(\S+?/{KIT})/", pathlib.Path(header).read_text(), re.MULTILINE)
        if match:
            return pathlib.Path(match.group(1))
    raise SimError("PDK_ROOT is not set and no signoff header names the kit")


def signoff_context():
    """The context that signoff hands a command bench."""
    try:
        return Context(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                       os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"],
                       os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise SimError(f"signoff variable {missing} is not set")


def development_context(corner, workdir):
    """A header and leaf netlist written for a run outside signoff."""
    process, vdd, temp, res, cap, res_param, cap_param = CORNERS[corner]
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    combined = kit_root() / COMBINED
    continuous = combined / "continuous"
    header = [f"* {corner}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
              ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1",
              f".include {continuous}/parameters_fet_{process}.spice",
              f".include {continuous}/parameters_res_{res_param}.spice",
              f".include {continuous}/parameters_cap_{cap_param}.spice"]
    for part in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]:
        header.append(f".include {continuous}/models_{part}.spice")
    header += [f".include {combined}/corners/{process}.spice",
               f".include {combined}/corners/{process}/specialized_cells.spice",
               f".include {combined}/rescap/res_{res}__cap_{cap}.spice",
               f".include {combined}/rescap/res_{res}__cap_{cap}__lin.spice",
               ".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    (workdir / "header.spice").write_text("\n".join(header) + "\n")
    cells = []
    for leaf in LEAVES:
        path = ROOT / "circuits" / f"{leaf}.sp"
        if path.exists():
            cells.append(path.read_text())
    (workdir / "cells.spice").write_text("\n".join(cells))

    # the start-up file that signoff gives its runs; without hsa the kit's netlists expand ten times slower
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                        "set ngbehavior=hsa\n")
    os.environ["SPICE_USERINIT_DIR"] = str(workdir)
    return Context(workdir / "header.spice", workdir / "cells.spice", workdir, corner, vdd, temp)


# CI's longest chain is the loop bench's T2D transfer and settling run. The blocks bench's cold start,
# which runs beside the rest of its bench and has time to spare, takes this lower priority, so that it
# uses the cores that the benches' own chains leave
GIVE_WAY_NICE = 10


def cpu_seconds():
    """CPU time of this process and of every simulator it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


FATAL = re.compile(r"(?i)\berror\b|could not find|singular matrix|timestep too small")


def _write(deck, workdir, name):
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    return path, workdir / f"{name}.log"


def outcome(path, log, returncode):
    """The figures of an ended run; a non-zero exit or a fatal line in its log fails."""
    text = log.read_text(errors="replace")
    fatal = [line for line in text.splitlines() if FATAL.search(line) and "measure" not in line.lower()]
    if returncode != 0 or fatal:
        raise SimError(f"ngspice failed on {path}: {(fatal or ['exit %d' % returncode])[0]}")
    return parse_figures(text)


def run(deck, workdir, name):
    """Run one deck in batch mode and return the figures it printed."""
    path, log = _write(deck, workdir, name)
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=stream, stderr=subprocess.STDOUT)
    return outcome(path, log, result.returncode)


class Background:
    """One deck in batch mode, started now and awaited later by its process id.

    A long run whose inputs are known early goes on beside the rest of its bench. Until it is awaited
    its CPU counts in no window of cpu_seconds(), and wait() returns that CPU as its own, so await it
    where no other window is open.
    """

    def __init__(self, deck, workdir, name, nice=0):
        self.path, self.log = _write(deck, workdir, name)
        command = ["ngspice", "-b", self.path.name]
        if nice:
            command = ["nice", "-n", str(nice)] + command
        with open(self.log, "w") as stream:
            self.process = subprocess.Popen(command, cwd=self.path.parent, stdout=stream, stderr=subprocess.STDOUT)

    def wait(self):
        """The run's figures and its own CPU seconds (under cpu_s), once it has ended; a failed run fails."""
        if self.process.returncode is not None:
            raise SimError(f"ngspice on {self.path} was stopped or awaited before")
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        figures = outcome(self.path, self.log, self.process.returncode)
        figures["cpu_s"] = usage.ru_utime + usage.ru_stime
        return figures

    def stop(self):
        """End the run if it is still going, as a bench that fails on another part does."""
        if self.process.returncode is None and self.process.poll() is None:
            self.process.kill()
            self.process.wait()
