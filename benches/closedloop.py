"""Closed-loop decks: the blocks, the logic in d_cosim, and the bridges between them."""

import math
import pathlib
import re
import subprocess

from benches import spice

ROOT = spice.ROOT
TREF = 10e-9
# GHz a volt; the first segment keeps the frequency positive while the operating point is found
OSCILLATOR_MODEL = (".model oscillator d_osc(cntl_array=[0 0.01 1] freq_array=[1e6 1e7 1e9] duty_cycle=0.5 "
                    "init_phase=0 rise_delay=1e-12 fall_delay=1e-12)")
REF_DELAY = 2e-9

# logic vectors, least significant bit first, as in benches/rodac_ctrl_cosim.v
LOGIC_IN = (["ckref", "rst_n"] + [f"a{i}" for i in range(4)] + [f"wd{i}" for i in range(8)]
            + ["we", "sign"] + [f"t{i}" for i in range(31)])
DCO_LINES = [f"b{i}" for i in range(15)] + [f"f{i}" for i in range(31)] + [f"fbin{i}" for i in range(5)]
CONTROL_LINES = [f"ms{i}" for i in range(3)] + ["restart", "cal", "ls0", "ls1", "adc_en", "lock"]
DITHER_LINES = ["dit0", "dit1", "dit2"]
READ_LINES = [f"rd{i}" for i in range(8)]


def cosim_width(path=None):
    """Width of the logic's output vector as the cosim wrapper declares it."""
    path = path or ROOT / "benches" / "rodac_ctrl_cosim.v"
    match = re.search(r"output\s*\[(\d+)\s*:\s*0\]\s*dout", pathlib.Path(path).read_text())
    if not match:
        raise spice.SimError(f"no output vector dout in {path}")
    return int(match.group(1)) + 1


def logic_out(width=None):
    """The logic's output lines, least significant first; the dither lines come with a 71-bit vector."""
    width = width or cosim_width()
    lines = DCO_LINES + CONTROL_LINES + (DITHER_LINES if width == 71 else []) + READ_LINES
    if len(lines) != width:
        raise spice.SimError(f"the logic's output vector has {width} bits, which fits no known layout")
    return lines


LOGIC_OUT = logic_out()
BUS_TO_BLOCKS = [name for name in LOGIC_OUT if name not in READ_LINES]

BEHAV_T2D_IN = ["ckref", "fb", "ckv", "cal", "restart"]
BEHAV_T2D_OUT = [f"t{i}" for i in range(31)] + ["sign"]

# logic outputs traced in every closed-loop run
TRACED = DCO_LINES + ["ms0", "ms1", "ms2", "restart", "cal", "lock"] + DITHER_LINES

ALL_BLOCKS = frozenset({"refbuf", "dco", "pfd", "t2d", "divm", "div2", "divl"})

REGISTERS = {"ctrl": 0, "div": 1, "band": 3, "fine_l": 4, "fine_h": 5, "test": 8}


def vector(names, prefix):
    """An XSPICE vector, most significant bit first."""
    return "[" + " ".join(prefix + name for name in reversed(names)) + "]"


def buf(name, a, x):
    return f"x{name} {a} VSS VSS VDD VDD {x} sky130_fd_sc_hd__buf_2"


def compile_verilog(workdir, name, sources, include_dir=None, top=None):
    command = ["iverilog", "-g2012", "-o", f"{name}.vvp"] + (["-s", top] if top else [])
    if include_dir:
        command += ["-I", str(include_dir)]
    command += [str(source) for source in sources]
    result = subprocess.run(command, cwd=workdir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise spice.SimError(f"iverilog failed for {name}: {result.stdout.strip()}")
    return f"{name}.vvp"


def logic_sources():
    package = sorted((ROOT / "rtl").glob("*_pkg.sv"))
    modules = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path not in package)
    return package + modules + [ROOT / "benches" / "rodac_ctrl_cosim.v"]


def reference_edges(cycles, step_cycle=None, step=0.0):
    times = []
    for k in range(cycles):
        times.append(REF_DELAY + k * TREF + (step if step_cycle is not None and k >= step_cycle else 0.0))
    return times


def clock_pwl(edges, vdd, width=TREF / 2, rise=100e-12):
    points = ["0 0"]
    for edge in edges:
        points.append(f"{edge - rise / 2:.6e} 0")
        points.append(f"{edge + rise / 2:.6e} {vdd}")
        points.append(f"{edge + width - rise / 2:.6e} {vdd}")
        points.append(f"{edge + width + rise / 2:.6e} 0")
    return "pwl(" + " ".join(points) + ")"


def level_pwl(changes, vdd, rise=100e-12, initial=0):
    """A logic level that starts at initial and takes value v at time t for each (t, v)."""
    points, level = [f"0 {initial * vdd}"], initial
    for time, value in changes:
        if value != level:
            points.append(f"{time:.6e} {level * vdd}")
            points.append(f"{time + rise:.6e} {value * vdd}")
            level = value
    return "pwl(" + " ".join(points) + ")"


def register_program(writes, reset_cycles=3):
    """Levels of rst_n and the register bus for a list of (register, value) writes, one a cycle.

    The bus changes at the falling reference edge before the rising edge that samples it.
    """
    levels = {name: [] for name in ["rst_n", "we"] + [f"a{i}" for i in range(4)] + [f"wd{i}" for i in range(8)]}
    levels["rst_n"].append((REF_DELAY + (reset_cycles - 0.5) * TREF, 1))
    for index, (register, value) in enumerate(writes):
        start = REF_DELAY + (reset_cycles + 1 + index - 0.5) * TREF
        address = REGISTERS[register]
        levels["we"].append((start, 1))
        for bit in range(4):
            levels[f"a{bit}"].append((start, (address >> bit) & 1))
        for bit in range(8):
            levels[f"wd{bit}"].append((start, (value >> bit) & 1))
    end = REF_DELAY + (reset_cycles + 1 + len(writes) - 0.5) * TREF
    levels["we"].append((end, 0))
    return levels


def preset_writes(m, band, fine):
    return [("div", m), ("band", band), ("fine_l", fine & 0xFF), ("fine_h", fine >> 8),
            ("test", 0x02), ("ctrl", 0x01)]


def bridges(vdd):
    # one threshold: an unknown level between two would clock Verilog twice (0 to x, then x to 1)
    return [
        f".model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)",
    ]


TO_LOGIC = ["ckref", "sign"] + [f"t{i}" for i in range(31)]


def subckt_ports(netlist, name):
    """Ports of a subcircuit as a netlist file declares it."""
    text = pathlib.Path(netlist).read_text(errors="replace").replace("\n+", " ")
    match = re.search(rf"^\s*\.subckt\s+{name}\s+([^\n]*)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise spice.SimError(f"{netlist} holds no subcircuit {name}")
    return [word for word in match.group(1).split() if "=" not in word]


def core_lines(transistor, refbuf_ports=4, t2d_reset=False):
    """The analog core and the kit cells at the logic boundary: n_* nets go to the logic, l_* come from it."""
    lines = []
    for name in BUS_TO_BLOCKS:
        if name in driven_lines(transistor):
            lines.append(buf(f"out_{name}", f"l_{name}", name))
    for name in TO_LOGIC:
        lines.append(buf(f"in_{name}", name, f"n_{name}"))

    # the dithered reference (CKREF_D) goes to the PFD and the plain one to the logic
    if "refbuf" in transistor and refbuf_ports == 8:
        dither = " ".join(DITHER_LINES) if "dit0" in BUS_TO_BLOCKS else "VSS VSS VSS"
        lines.append(f"xrefbuf REF_IN {dither} ckref ckref_d VDD VSS rodac_refbuf")
        pfd_reference = "ckref_d"
    elif "refbuf" in transistor:
        lines.append("xrefbuf REF_IN ckref VDD VSS rodac_refbuf")
        pfd_reference = "ckref"
    else:
        lines.append(buf("refbuf_a", "REF_IN", "ref_mid"))
        lines.append(buf("refbuf_b", "ref_mid", "ckref"))
        pfd_reference = "ckref"

    if {"dco", "divm"} <= transistor:
        lines.append("xdco " + " ".join(DCO_LINES) + " ckv VDD VSS rodac_dco")
        lines.append("xdivm ckv restart ms0 ms1 ms2 fb VDD VSS rodac_divm")
    elif {"dco", "divm"} & transistor:
        raise ValueError("the DCO and divide-by-M are behavioural together")
    else:
        # the T2D's CKV pin sees the oscillator only around a CAL request
        lines.append("aenable [ckv_d ckv_enable] ckv_gated gate")
        lines.append("afrom_behav [fb_d ckv_gated] [b_fb b_ckv] from_logic")
        lines.append(buf("behav_fb", "b_fb", "fb"))
        lines.append(buf("behav_ckv", "b_ckv", "ckv"))

    if {"pfd", "t2d"} <= transistor:
        lines.append(f"xpfd {pfd_reference} fb restart up dn VDD VSS rodac_pfd")
        reset = " n_rst_n" if t2d_reset else ""
        lines.append(f"xt2d up dn ckv cal ckref{reset} " + " ".join(f"t{i}" for i in range(31))
                     + " sign VDD VSS rodac_t2d")
    elif {"pfd", "t2d"} & transistor:
        raise ValueError("the PFD and T2D are behavioural together")
    else:
        lines.append(f"ato_t2d {vector(BEHAV_T2D_IN, '')} {vector(BEHAV_T2D_IN, 'g_')} to_logic")
        lines.append(f"afrom_t2d {vector(BEHAV_T2D_OUT, 'g_')} {vector(BEHAV_T2D_OUT, 'h_')} from_logic")
        for name in BEHAV_T2D_OUT:
            lines.append(buf(f"t2d_{name}", f"h_{name}", name))

    if "div2" in transistor:
        lines.append("xdiv2 ckv ckout ckd VDD VSS rodac_div2")
        if "divl" in transistor:
            lines.append("xdivl ckd ls0 ls1 adc_en ckadc VDD VSS rodac_divl")
    return lines


def driven_lines(transistor):
    """Logic outputs that reach a block on transistors through a kit buffer."""
    lines = {"restart", "cal"} | set(DITHER_LINES)
    if "dco" in transistor:
        lines |= set(DCO_LINES)
    if "divm" in transistor:
        lines |= {"ms0", "ms1", "ms2"}
    if "divl" in transistor:
        lines |= {"ls0", "ls1", "adc_en"}
    return lines


def oscillator_lines(vdd, table_hz, pole_hz, table_codes):
    """A behavioural DCO: the code read off the logic's lines, the benched table, the current-node
    pole as an RC, and an XSPICE oscillator in GHz a volt."""
    band = "+".join(f"v(l_b{i})" for i in range(15))
    fine = "+".join(f"v(l_f{i})" for i in range(31))
    binary = "+".join(f"{1 << i}*v(l_fbin{i})" for i in range(5))
    # a band the lock point did not bench takes the nearest benched band's row
    benched = [index for index, row in enumerate(table_hz) if not any(math.isnan(value) for value in row)]
    if not benched:
        raise spice.SimError("the behavioural DCO has no benched band")
    terms = []
    for index in range(len(table_hz)):
        row = table_hz[min(benched, key=lambda band: abs(band - index))]
        points = ", ".join(f"{code}, {value / 1e9:.7f}" for code, value in zip(table_codes, row))
        terms.append(f"(v(vband)>={index - 0.5})*(v(vband)<{index + 0.5})*pwl(v(vcode), {points})")
    tau = 1 / (2 * math.pi * pole_hz)
    return [
        f"bband vband 0 v = ({band})/{vdd}",
        f"bcode vcode 0 v = (32*({fine})+{binary})/{vdd}",
        "btarget vtarget 0 v = " + " + ".join(terms),
        "rpole vtarget vctl 1k",
        f"cpole vctl 0 {tau / 1e3:.6e}",
        "aosc vctl ckv_d oscillator",
        OSCILLATOR_MODEL,
        ".model gate d_and(rise_delay=1e-12 fall_delay=1e-12)",
    ]


def divider_lines(m, preload, fb_delay=200e-12):
    """A behavioural divide-by-M of XSPICE flip-flops, one-hot, clocked by the behavioural CKV.

    While RESTART is high the count is held at the preload; FB rises on the edge that wraps the
    count, M - preload edges after the release, and stays high for M/2 counts. XSPICE primitives
    are used because ngspice backs up their state with a rejected time step, which it cannot do
    for d_cosim.
    """
    if not -m < preload < m:
        raise ValueError(f"preload {preload} does not fit M = {m}")
    chain = [f"pre_{count}".replace("-", "m") for count in range(preload, m)] + [f"wrap_{count}" for count in range(m)]
    lines = ["ainv_restart d_restart run inverter",
             f"a{chain[0]} d_restart ckv_d NULL NULL {chain[0]} NULL flop"]
    for index, state in enumerate(chain[1:], start=1):
        source = chain[index - 1]
        if state == "wrap_0":
            lines.append(f"aenter [{chain[index - 1]} wrap_{m - 1}] enter_0 either")
            source = "enter_0"
        lines.append(f"anext_{state} [{source} run] next_{state} both")
        lines.append(f"a{state} next_{state} ckv_d NULL NULL {state} NULL flop")
    high = " ".join(f"wrap_{count}" for count in range(m // 2))
    lines += [
        f"afb [{high}] fb_d fb_or",
        ".model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        ".model both d_and(rise_delay=1e-12 fall_delay=1e-12)",
        ".model either d_or(rise_delay=1e-12 fall_delay=1e-12)",
        ".model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)",
        f".model fb_or d_or(rise_delay={fb_delay:.3e} fall_delay={fb_delay:.3e})",
        # the T2D's CKV pin needs the oscillator from a CAL request to the end of its capture
        "acal_1 d_cal d_ckref NULL NULL cal_1 NULL flop",
        "acal_2 cal_1 d_ckref NULL NULL cal_2 NULL flop",
        "acal_3 cal_2 d_ckref NULL NULL cal_3 NULL flop",
        "aenable_or [d_cal cal_1 cal_2 cal_3] ckv_enable either",
    ]
    return lines


def loop_deck(ctx, m, band, fine, cycles, step_cycle, step, transistor, cosim_vvp, power_window=None,
              oscillator=None, preload=-1, fb_delay=200e-12):
    """A closed-loop deck. transistor names the blocks simulated on transistors; the rest are behavioural."""
    vdd = ctx.vdd
    lines = [f"* rodac closed loop M={m} band={band} fine={fine} on transistors: {' '.join(sorted(transistor)) or 'none'}",
             ctx.preamble()]
    if "dco" in transistor:
        lines.append(f".include {ROOT / 'circuits' / 'rodac_dco.sp'}")
    lines += bridges(vdd)
    lines += [f"vdd VDD 0 {vdd}", "vss VSS 0 0", "vlo lo 0 0"]

    # reference through its source impedance
    edges = reference_edges(cycles, step_cycle, step)
    lines.append(f"vref ref_src 0 {clock_pwl(edges, vdd)}")
    lines.append("rref ref_src REF_IN 50")

    # register bus and reset from the bench
    for name, changes in register_program(preset_writes(m, band, fine)).items():
        lines.append(f"v{name} src_{name} 0 {level_pwl(changes, vdd)}")
        lines.append(buf(f"bus_{name}", f"src_{name}", f"n_{name}"))

    # the logic, and any behavioural block, in one Icarus instance: libvvp runs one simulation a process
    behav_dco = not {"dco", "divm"} <= transistor
    behav_t2d = not {"pfd", "t2d"} <= transistor
    cosim_in = ["d_" + name for name in LOGIC_IN]
    cosim_out = ["d_" + name for name in LOGIC_OUT]
    if behav_dco:
        if oscillator is None:
            raise ValueError("a behavioural DCO needs its table and pole")
        lines += oscillator_lines(vdd, *oscillator) + divider_lines(m, preload, fb_delay)
    if behav_t2d:
        cosim_in += ["g_" + name for name in BEHAV_T2D_IN]
        cosim_out += ["g_" + name for name in BEHAV_T2D_OUT]
    lines.append(f"ato_logic {vector(LOGIC_IN, 'n_')} {vector(LOGIC_IN, 'd_')} to_logic")
    lines.append(f"alogic {vector(cosim_in, '')} {vector(cosim_out, '')} logic")
    lines.append(f'.model logic d_cosim simulation="ivlng" sim_args=["{cosim_vvp}"] delay=200p')
    lines.append(f"afrom_logic {vector(LOGIC_OUT, 'd_')} {vector(LOGIC_OUT, 'l_')} from_logic")
    for name in READ_LINES:
        lines.append(f"rload_{name} l_{name} 0 1meg")

    t2d_ports = subckt_ports(ctx.netlist, "rodac_t2d")
    refbuf_ports = len(subckt_ports(ctx.netlist, "rodac_refbuf"))
    lines += core_lines(transistor, refbuf_ports, t2d_ports[5].upper() == "RST_N")
    # the reference edge that the PFD sees, after the dither delay
    reference = "ckref_d" if "refbuf" in transistor and refbuf_ports == 8 else "ckref"
    if "div2" in transistor:
        lines.append("cload_ckout ckout 0 200f")
        lines.append("cload_ckadc ckadc 0 200f")

    # a transistor ring needs about 50 steps a cycle; with a behavioural oscillator only edges need steps
    stop = cycles * TREF
    step_size = "25p" if "dco" in transistor else "250p"
    lines += [
        f".tran {step_size} {stop:.6e}",
        ".option method=trap bypass=1 klu",
        f".save v({reference}) v(fb) v(l_lock) i(vdd)",
        ".control",
        "set num_threads=1",
        # XSPICE lowers trtol to 1 for the whole circuit unless told otherwise
        "set xtrtol=7",
        "run",
        "rusage everything",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata loop.txt v({reference}) v(fb) v(l_lock)",
        # eprvcd takes at most 93 names
        "eprvcd " + " ".join(f"d_{name}" for name in TRACED)
        + (" fb_d ckv_d ckv_enable" if behav_dco else "") + " > code.vcd",
    ]
    if power_window:
        start, end = power_window
        lines.append(f"meas tran supply_current avg i(vdd) from={start:.6e} to={end:.6e}")
        lines.append(f"print -supply_current*{vdd}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def chunks(width, prefix):
    """Port slices of at most 32 bits, most significant first: ngspice's Icarus bridge keeps 32 bits a port."""
    return [(f"{prefix}{low // 32}", min(low + 31, width - 1), low) for low in reversed(range(0, width, 32))]


def bench_wrapper(transistor):
    """Verilog that puts the logic, and any behavioural block of a run, behind one input and one output vector."""
    behav_t2d = not {"pfd", "t2d"} <= transistor
    width_in = len(LOGIC_IN) + behav_t2d * len(BEHAV_T2D_IN)
    width_out = len(LOGIC_OUT) + behav_t2d * len(BEHAV_T2D_OUT)
    ports_in, ports_out = chunks(width_in, "din"), chunks(width_out, "dout")
    lines = ["`timescale 1ps/1fs", "// generated by benches/closedloop.py for one closed-loop run",
             "module rodac_bench ("]
    lines.append(",\n".join([f"    input [{high - low}:0] {name}" for name, high, low in ports_in]
                            + [f"    output [{high - low}:0] {name}" for name, high, low in ports_out]))
    lines.append(");")
    lines.append(f"    wire [{width_in - 1}:0] din = {{{', '.join(name for name, _, _ in ports_in)}}};")
    lines.append(f"    wire [{width_out - 1}:0] dout;")
    lines.append(f"    assign {{{', '.join(name for name, _, _ in ports_out)}}} = dout;")
    lines.append(f"    rodac_ctrl_cosim control (.din(din[{len(LOGIC_IN) - 1}:0]), .dout(dout[{len(LOGIC_OUT) - 1}:0]));")
    # what left the Verilog, to compare with what reached the netlist
    lines.append("    initial begin")
    lines.append('        $dumpfile("cosim.vcd");')
    lines.append("        $dumpvars(1, dout);")
    lines.append("    end")
    at_in, at_out = len(LOGIC_IN), len(LOGIC_OUT)
    if behav_t2d:
        lines.append(f"    rodac_behav_t2d digitizer (.din(din[{at_in + len(BEHAV_T2D_IN) - 1}:{at_in}]), "
                     f".dout(dout[{at_out + len(BEHAV_T2D_OUT) - 1}:{at_out}]));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
