#!/usr/bin/env python3
"""Setup timing of rodac_ctrl from Yosys mapping and OpenSTA, before place and route.

The logic is mapped to sky130_fd_sc_hd with the slow Liberty corner and timed at 100 MHz with a
5% derate and the Liberty's default wire load model. The figures are the worst setup slack of the
reference clock, the slack and cell levels of the worst path that ends on a DAC line register, and
the cells and area.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

CORNER = "sky130_fd_sc_hd__ss_100C_1v60"
PERIOD_NS = 10.0
CLOCK = "ckref"
DERATE = 0.05
# the stock flow's dont-use cells for sky130hd
DONT_USE = ["sky130_fd_sc_hd__probe_p_8", "sky130_fd_sc_hd__probec_p_8", "sky130_fd_sc_hd__lpflow_*"]

# the DAC line registers, as Yosys names them after flattening
DAC_ENDPOINT = re.compile(r"dac\.(band_th|fine_th|fine_bin)")


def liberty():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    path = pathlib.Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"{CORNER}.lib"
    if not path.is_file():
        raise RuntimeError(f"no Liberty file {path}")
    return path


def rtl_sources():
    package = sorted((ROOT / "rtl").glob("*_pkg.sv"))
    modules = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path not in package)
    return package + modules


def flow_file(*parts):
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise RuntimeError("FLOW_HOME is not set")
    path = pathlib.Path(home).joinpath(*parts)
    if not path.is_file():
        raise RuntimeError(f"no flow file {path}")
    return path


def synthesize(workdir, lib, adder_cells=True):
    """Map as the stock flow's synthesis step does: Kogge-Stone carries, full adder cells (unless
    adder_cells is False, as with the flow's ADDER_MAP_FILE empty), speed script."""
    netlist = workdir / "rodac_ctrl_mapped.v"
    constraints = workdir / "abc.constr"
    constraints.write_text("set_driving_cell sky130_fd_sc_hd__buf_1\nset_load 5\n")
    dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    script = "; ".join([
        "read_slang " + " ".join(str(path) for path in rtl_sources()),
        "hierarchy -check -top rodac_ctrl",
        f"synth -flatten -noabc -top rodac_ctrl -extra-map {flow_file('platforms', 'common', 'lcu_kogge_stone.v')}",
        "rename -wire",
        "opt -purge",
        *([
            "extract_fa",
            f"techmap -map {flow_file('platforms', 'sky130hd', 'cells_adders_hd.v')}",
            "techmap",
            "opt -fast -purge",
        ] if adder_cells else ["techmap", "opt -fast -purge"]),
        f"techmap -map {flow_file('platforms', 'sky130hd', 'cells_latch_hd.v')}",
        f"dfflibmap {dont_use} -liberty {lib}",
        "opt",
        "setundef -zero",
        f"abc -script {flow_file('scripts', 'abc_speed.script')} -liberty {lib} {dont_use} "
        f"-constr {constraints} -D {int(PERIOD_NS * 1000)}",
        "splitnets",
        "opt_clean -purge",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        f"stat -liberty {lib}",
        f"write_verilog -noattr -noexpr {netlist}",
    ])
    # abc hangs with TERM unset and a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM", "dumb"))
    log = workdir / "yosys.log"
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], cwd=workdir,
                            capture_output=True, text=True, env=environment)
    if result.returncode != 0 or not netlist.is_file():
        raise RuntimeError(f"yosys failed: {result.stderr[-800:]}")
    return netlist, log.read_text()


def cell_count(log):
    """Cells and area (um2) of the last Liberty statistics in a Yosys log."""
    found = re.findall(r"^\s+(\d+)\s+(\d+(?:\.\d+)?(?:[Ee][+-]?\d+)?)\s+cells$", log, re.MULTILINE)
    if not found:
        raise ValueError("no cell count in the Yosys log")
    cells, area = found[-1]
    return int(cells), float(area)


def sta_script(netlist, lib, report):
    return "\n".join([
        f"read_liberty {lib}",
        f"read_verilog {netlist}",
        "link_design rodac_ctrl",
        f"create_clock -name {CLOCK} -period {PERIOD_NS} [get_ports clk]",
        f"set_timing_derate -late {1 + DERATE}",
        f"set_timing_derate -early {1 - DERATE}",
        f"report_checks -path_delay max -group_path_count 1 -format full > {report}.worst",
        "set dac_pins {}",
        "foreach cell [get_fanin -to [get_ports {band_th[*] fine_th[*] fine_bin[*]}] -flat -only_cells "
        "-startpoints_only] { lappend dac_pins [get_pins [get_full_name $cell]/D] }",
        f"report_checks -path_delay max -to $dac_pins -format full > {report}.dac",
        f"report_checks -path_delay max -group_path_count 12 -endpoint_path_count 1 -format end > {report}.end",
        "exit",
    ]) + "\n"


def split_paths(text):
    """Full path reports by path group."""
    paths = {}
    for block in re.split(r"(?m)^(?=Startpoint: )", text):
        if not block.startswith("Startpoint: "):
            continue
        group = re.findall(r"^Path Group: (\S+)", block, re.MULTILINE)
        if len(group) != 1:
            raise ValueError("a path report without its path group")
        if group[0] in paths:
            raise ValueError(f"two paths of group {group[0]}")
        paths[group[0]] = block
    if not paths:
        raise ValueError("no path in the report")
    return paths


def parse_path(text):
    """Slack, cell levels and endpoint of one OpenSTA full path report."""
    if "data arrival time" not in text:
        raise ValueError("not a full path report")
    slack = re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", text, re.MULTILINE)
    if len(slack) != 1:
        raise ValueError("expected exactly one slack line in the path report")
    startpoints = re.findall(r"^Startpoint: (\S+)", text, re.MULTILINE)
    endpoints = re.findall(r"^Endpoint: (\S+)", text, re.MULTILINE)
    if len(startpoints) != 1 or len(endpoints) != 1:
        raise ValueError("a path report needs one startpoint and one endpoint")
    arrival = text.split("data arrival time")[0]
    pins = re.findall(r"^\s*-?[\d.]+\s+-?[\d.]+\s+[\^v]\s+(\S+)/\S+ \(sky130_fd_sc_hd__\w+\)\s*$",
                      arrival, re.MULTILINE)
    if not pins:
        raise ValueError("no cells on the path")
    # levels are the cells between the launching and the capturing flip-flop
    levels = sum(1 for instance in pins if instance not in (startpoints[0], endpoints[0]))
    return float(slack[0][0]), levels, endpoints[0]


def run(workdir, adder_cells=True):
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    lib = liberty()
    netlist, log = synthesize(workdir, lib, adder_cells)
    report = workdir / "sta"
    script = workdir / "timing.tcl"
    script.write_text(sta_script(netlist, lib, report))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=workdir,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"sta failed: {result.stdout[-800:]}{result.stderr[-800:]}")
    paths = split_paths(pathlib.Path(f"{report}.worst").read_text())
    if CLOCK not in paths:
        raise ValueError("no setup path of the reference clock")
    setup_slack, setup_levels, setup_end = parse_path(paths[CLOCK])
    dac_slack, dac_levels, dac_end = parse_path(split_paths(pathlib.Path(f"{report}.dac").read_text())[CLOCK])
    if not DAC_ENDPOINT.search(dac_end):
        raise ValueError(f"the DAC path ends at {dac_end}")
    figures = {
        "setup_slack_ns": setup_slack,
        "setup_levels": setup_levels,
        "dac_slack_ns": dac_slack,
        "dac_levels": dac_levels,
    }
    if "asynchronous" in paths:
        figures["recovery_slack_ns"] = parse_path(paths["asynchronous"])[0]
    figures["cells"], figures["area_um2"] = cell_count(log)
    return figures, setup_end, dac_end


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", type=pathlib.Path, default=ROOT / "build" / "timing")
    parser.add_argument("--no-adder-cells", action="store_true",
                        help="leave adders to ABC, as the flow does with ADDER_MAP_FILE empty")
    args = parser.parse_args()
    figures, setup_end, dac_end = run(args.workdir, not args.no_adder_cells)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"# worst setup path ends at {setup_end}, DAC path at {dac_end}; {CORNER}, "
          f"{PERIOD_NS} ns, derate {DERATE:.0%}, before placement; the reset net is not buffered, "
          "so the recovery slack is not a figure of the design")
    return 0 if figures["setup_slack_ns"] >= 0 else 1


if __name__ == "__main__":
    sys.exit(main())
