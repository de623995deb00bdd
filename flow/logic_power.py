#!/usr/bin/env python3
"""Power of the loop logic in lock at 600 MHz (M = 6), dither running, from its synthesized netlist at the typical
corner, with its clock net's load."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT))

from model.fixed import DITHER_SEQUENCE, DITHER_STEP_Q, STAGES, stage_time  # noqa: E402

TOP = "rodac_ctrl"
CORNER = "tt_025C_1v80"
PACKAGE = ROOT / "rtl" / "rodac_tables_pkg.sv"
TESTBENCH = ROOT / "tests" / "cases" / "power" / "power_tb.v"
BEHAVIOUR = [ROOT / "benches" / "rodac_behav.v", ROOT / "benches" / "rodac_behav_t2d.v"]

CLOCK_NS = 10.0
VDD = 1.8
M_LOOP = 6
F_TARGET_MHZ = 600.0
F_TOLERANCE_MHZ = 1.0

# 215 + 80 * 4 + 0.1 * 650 = 600 MHz in the fit table below
PRESET_BAND = 4
PRESET_FINE = 650

# the lock flag rises near 1.3 us, so the window starts after it
WINDOW_START_PS = 1_400_000
WINDOW_STOP_PS = 2_600_000

CODE_POINTS = [0, 118, 512, 905, 1023]
POLE_TAU_PS = 5305
FB_DELAY_PS = 150
CAPTURE_PS = 300
D0_PS = 40

# the reference buffer delays the edge by DITHER_STEP_Q eighths of d0 a code step
DITHER_STEP_PS = DITHER_STEP_Q * D0_PS / 8


def fail(message):
    print(f"logic_power: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, cwd, env=None):
    try:
        result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)
    except OSError as error:
        fail(f"cannot run {command[0]}: {error}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"{command[0]} failed (exit {result.returncode}), see {log}")
    return result.stdout + result.stderr


def kit_paths():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    library = pathlib.Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    liberty = library / "lib" / f"sky130_fd_sc_hd__{CORNER}.lib"
    models = [library / "verilog" / "primitives.v", library / "verilog" / "sky130_fd_sc_hd.v"]
    for path in [liberty] + models:
        if not path.is_file():
            fail(f"missing {path}")
    return liberty, models


def synthesize(build, liberty):
    sources = [PACKAGE] + sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != PACKAGE)
    netlist = build / f"{TOP}.v"

    # the stock flows keep the low-power isolation cells and probes out of synthesis
    dont_use = "-dont_use *lpflow* -dont_use *probe*"
    script = "; ".join([
        "read_slang " + " ".join(str(path) for path in sources),
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty} {dont_use}",
        f"abc -liberty {liberty} {dont_use}",
        "opt_clean",
        f"write_verilog -noattr {netlist}",
    ])
    env = dict(os.environ, TMPDIR="/tmp")
    run(["yosys", "-q", "-p", script], build / "yosys.log", build, env)

    text = netlist.read_text()
    cells = len(re.findall(r"^\s*sky130_fd_sc_hd__\w+\s+\S+\s*\(", text, re.M))
    generic = re.findall(r"^\s*\\?\$_\w+", text, re.M)
    if cells == 0 or generic:
        fail(f"netlist {netlist} is not fully mapped")
    return netlist, cells


def write_fits(build):
    lines = ["task fit;", "    begin",
             f"        pole_tau_ps = {POLE_TAU_PS};",
             f"        fb_delay_ps = {FB_DELAY_PS};",
             "        preload = 0;"]
    lines += [f"        code_point[{index}] = {code};" for index, code in enumerate(CODE_POINTS)]
    for band in range(16):
        for index, code in enumerate(CODE_POINTS):
            lines.append(f"        table_mhz[{band * len(CODE_POINTS) + index}] = {215 + 80 * band + 0.1 * code:.1f};")
    lines += ["    end", "endtask"]
    (build / "rodac_behav_fit.vh").write_text("\n".join(lines) + "\n")

    lines = ["task fit;", "    begin", f"        capture_ps = {CAPTURE_PS};"]
    lines += [f"        threshold_ps[{n}] = {D0_PS * stage_time(n):.4f};" for n in range(1, STAGES + 1)]
    lines += ["    end", "endtask"]
    (build / "rodac_behav_t2d_fit.vh").write_text("\n".join(lines) + "\n")


def check_run(output):
    """The DCO rate of a locked run with every dither code used; raises ValueError otherwise.

    output: the testbench's printout (ckv_mhz, unlocked_edges, dither_codes, a mask of the codes that
    the reference edges of the window carried).
    """
    rate = re.search(r"^ckv_mhz = (\S+)$", output, re.M)
    unlocked = re.search(r"^unlocked_edges = (\d+)$", output, re.M)
    codes = re.search(r"^dither_codes = ([01]{8})$", output, re.M)
    if not rate or not unlocked or not codes:
        raise ValueError("simulation gave no rate, lock count or dither codes")
    rate = float(rate.group(1))
    if int(unlocked.group(1)) != 0:
        raise ValueError(f"lock is low on {unlocked.group(1)} reference edges of the window")
    if not abs(rate - F_TARGET_MHZ) <= F_TOLERANCE_MHZ:
        raise ValueError(f"DCO runs at {rate:.3f} MHz in the window")
    missing = sorted(set(DITHER_SEQUENCE) - {code for code in range(8) if codes.group(1)[7 - code] == "1"})
    if missing:
        raise ValueError(f"no reference edge of the window carries dither code {missing}")
    return rate


def simulate(build, netlist, models):
    vcd = build / "activity.vcd"
    program = build / "power_tb.vvp"
    defines = [
        "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
        f"-DBAND={PRESET_BAND}", f"-DFINE={PRESET_FINE}",
        f"-DWINDOW_START={WINDOW_START_PS}", f"-DWINDOW_STOP={WINDOW_STOP_PS}",
        f"-DDITHER_STEP={DITHER_STEP_PS:.4f}",
        f'-DVCD="{vcd}"',
    ]
    sources = [TESTBENCH] + BEHAVIOUR + [netlist] + models
    run(["iverilog", "-g2012", *defines, f"-I{build}", "-s", "power_tb", "-o", str(program),
         *map(str, sources)], build / "iverilog.log", build)
    output = run(["vvp", "-n", str(program)], build / "vvp.log", build)

    if not vcd.is_file():
        fail(f"simulation wrote no {vcd}")
    try:
        rate = check_run(output)
    except ValueError as error:
        fail(f"{error}, see {build / 'vvp.log'}")
    return vcd, rate


def read_report(output):
    """Power rows (mW), annotation count and clock net load (pF) from the OpenSTA printout.

    Raises ValueError on an error, a mismatched VCD clock, or a missing table, count or clock load.
    """
    if re.search(r"^Error", output, re.M):
        raise ValueError("OpenSTA reported an error")
    if re.search(r"Warning: .*(vcd period|no vcd transitions)", output):
        raise ValueError("the VCD clock does not match the 100 MHz clock")

    counts = {}
    for origin, count in re.findall(r"^(\w+)\s+(\d+)\s*$", output, re.M):
        counts[origin] = counts.get(origin, 0) + int(count)
    annotated = counts.get("vcd", 0)
    pins = annotated + counts.get("unannotated", 0)

    number = r"([-+0-9.eE]+)"
    rows = {}
    for group in ["Sequential", "Combinational", "Total"]:
        row = re.search(rf"^{group}\s+{number}\s+{number}\s+{number}\s+{number}", output, re.M)
        if row:
            rows[group] = [float(value) * 1e3 for value in row.groups()]
    load = re.search(r"^\s*Total capacitance:\s+\S+-([0-9.eE+-]+)", output, re.M)
    if len(rows) < 3 or pins == 0 or not load:
        raise ValueError("no power table, annotation count or clock load")
    internal, switching, leakage, total = rows["Total"]
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total,
            "sequential": rows["Sequential"][3], "combinational": rows["Combinational"][3],
            "annotated": annotated, "pins": pins, "clock_pf": float(load.group(1))}


def clock_net_mw(capacitance_pf, vdd=VDD, period_ns=CLOCK_NS):
    """Power to charge the clock net once a period."""
    if not capacitance_pf > 0:
        raise ValueError(f"clock net load of {capacitance_pf} pF")
    return capacitance_pf * vdd**2 / period_ns


def analyse(build, netlist, liberty, vcd):
    script = build / "power.tcl"
    script.write_text("\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        f"link_design {TOP}",
        # the library's own default, which OpenSTA does not apply by itself
        "set_wire_load_model -name Small",
        f"create_clock -name clk -period {CLOCK_NS} [get_ports clk]",
        f"read_vcd -scope power_tb/dut {vcd}",
        "report_activity_annotation",
        "report_net -digits 4 clk",
        "report_power -digits 6",
        "",
    ]))
    output = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], build / "sta.log", build)
    try:
        power = read_report(output)
        power["clock_net"] = clock_net_mw(power["clock_pf"])
    except ValueError as error:
        fail(f"{error}, see {build / 'sta.log'}")
    return power


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", nargs="?", default=str(ROOT / "build" / "power"),
                        help="folder for the netlist, simulation and reports")
    build = pathlib.Path(parser.parse_args().build).resolve()
    liberty, models = kit_paths()
    build.mkdir(parents=True, exist_ok=True)

    netlist, cells = synthesize(build, liberty)
    write_fits(build)
    vcd, rate = simulate(build, netlist, models)
    power = analyse(build, netlist, liberty, vcd)

    share = 100.0 * power["annotated"] / power["pins"]
    print(f"logic_power_mw = {power['total'] + power['clock_net']:.6g}")
    print(f"# logic_power_mw: OpenSTA report_power of {TOP} synthesized by Yosys to {cells} sky130_fd_sc_hd cells, "
          f"{CORNER} Liberty with its Small wire load, clk at {1e3 / CLOCK_NS:.0f} MHz. "
          f"Activity from a gate-level Icarus run (kit cell models, zero-delay gates, so no glitches) "
          f"of the closed loop locked at {rate:.1f} MHz with M = {M_LOOP} (preset band {PRESET_BAND}, fine {PRESET_FINE}), "
          f"dither running, the reference edge at the phase detector delayed by {DITHER_STEP_PS:g} ps a code step, "
          f"VCD window {WINDOW_START_PS / 1e6:.1f} to {WINDOW_STOP_PS / 1e6:.1f} us, "
          f"{power['annotated']} of {power['pins']} pins annotated ({share:.1f} %). "
          f"Cells {power['total']:.4g} mW: internal {power['internal']:.4g} mW, switching {power['switching']:.4g} mW, "
          f"leakage {power['leakage'] * 1e3:.4g} uW; sequential {power['sequential']:.4g} mW, "
          f"combinational {power['combinational']:.4g} mW. "
          f"The bare clk net is included: {power['clock_pf']:.3f} pF of pins and Small wire load, "
          f"{power['clock_net']:.3g} mW at {VDD} V and {1e3 / CLOCK_NS:.0f} MHz. No clock tree is built and none is included.")


if __name__ == "__main__":
    main()
