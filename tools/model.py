#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import march  # noqa: E402
import offset  # noqa: E402
import rawfile  # noqa: E402
from march import crossings  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COLUMN_DECK = ROOT / "benches/column.sp"
TESTBENCH = ROOT / "benches/model_tb.sv"
MODEL = ROOT / "model/nakvel_sram.sv"
SEQUENCER = ROOT / "rtl/sequencer.sv"
KIT_CELLS = ROOT / "build/kit/bench_cells.spice"
MACRO_INCLUDES = ("cells/array.sp", "cells/nakvel_sram16x16.sp", "build/sequencer/sequencer.spice",
                  "build/kit/bench_cells.spice")
NGSPICE_WAIT_S = 1800        # hang guard on one ngspice run, not a loop limit
ICARUS_WAIT_S = 120

# Parameters in the order of model/nakvel_sram.sv
PARAMETERS = ("vdd", "t_clk_en_ns", "t_wl_ns", "t_window_ns", "i_read_ua", "c_bl_ff", "tau_ns", "vos_mv",
              "t_q_ns", "t_hold_ns")

GROWTH_FIT = (0.05, 0.3)     # outputs' difference, as fractions of vdd, over which its growth is fitted

# Known charge into a read bitline
INJECT_A = 10e-6
INJECT_RAMP_S = 20e-12
INJECT_FLAT_S = 0.5e-9
INJECT_STARTS_S = {"rbl": 4e-9, "rblb": 8e-9}
INJECT_SETTLE_S = 1e-9       # the line is read this long after its pulse ends
PRECHARGE_OFF_S = 2e-9

OFFSET_PREVIOUS = 0          # q held before the offset's read


class ModelError(Exception):
    pass


# NGSPICE
def spice_environment(folder):
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    return environment


def start_ngspice(deck):
    """One batch run of deck in its own folder, returned unfinished."""
    folder = deck.parent
    log = folder / (deck.stem + ".log")
    if shutil.which("ngspice") is None:
        raise ModelError("ngspice is not on PATH")
    return subprocess.Popen(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder, env=spice_environment(folder),
                            stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)


def check_log(text, name):
    for line in text.splitlines():
        if offset.ERROR.search(line):
            raise ModelError(f"{name}: ngspice: {line.strip()[:160]}")


def finish_ngspice(process, deck, raw):
    """Waits for a run and checks its exit status, its log and its raw file."""
    log = deck.parent / (deck.stem + ".log")
    try:
        status = process.wait(timeout=NGSPICE_WAIT_S)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise ModelError(f"{deck.name}: ngspice gave no result in {NGSPICE_WAIT_S} s") from None
    if not log.exists():
        raise ModelError(f"{deck.name}: ngspice wrote no log")
    check_log(log.read_text(errors="replace"), deck.name)
    if status != 0:
        raise ModelError(f"{deck.name}: ngspice exited with status {status}; see {log}")
    if not raw.exists():
        raise ModelError(f"{deck.name}: ngspice wrote no {raw.name}; see {log}")
    return rawfile.read_raw(raw)


def run_ngspice(deck, raw):
    return finish_ngspice(start_ngspice(deck), deck, raw)


def vectors(data, names, path):
    found = {"time": np.asarray(data["time"], dtype=float)}
    for name in names:
        for key in (name, f"v({name})", f"{name[2:-1]}#branch" if name.startswith("i(") else None):
            if key in data:
                found[name] = np.asarray(data[key], dtype=float)
                break
        else:
            raise ModelError(f"{path}: vector {name} is missing")
    return found


def colperiph_nets(netlist):
    body = re.search(r"(?ims)^\.subckt\s+colperiph\s(.*?)^\.ends", netlist.read_text())
    if body is None:
        raise ModelError(f"{netlist} defines no colperiph")
    return set(re.findall(r"[^\s=]+(?=\s|$)", body.group(1).lower()))


def flat_nodes(line, nets):
    """line with xcolumn.INSTANCE.NET spelled xcolumn.INSTANCE_NET where colperiph is extracted, so flat."""
    def spelled(found):
        inner = found.group(1).replace(".", "_")
        return f"xcolumn.{inner}" if inner in nets else found.group(0)
    return re.sub(r"xcolumn\.(\w+\.[\w.]+)", spelled, line)


def includes(header, netlist):
    return [f".include {header}", f".include {netlist}"]


def absolute(path):
    path = Path(path)
    return path if path.is_absolute() else ROOT / path


def own_copy(path, netlist, folder):
    """A copy of an included netlist without the subcircuits that signoff's netlist defines.

    The sequencer's kit cells come extracted in signoff's netlist, and the
    kit's plain copies in the sequencer and bench netlists must not stand
    beside them.
    """
    text = netlist.read_text()
    kept = []
    dropped = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1 and offset.defined(text, words[1]):
            dropped = words[1]
        if dropped is None:
            kept.append(line)
        elif words[:1] and words[0].lower() == ".ends":
            dropped = None
    if dropped is not None:
        raise ModelError(f"{path}: subcircuit {dropped} has no .ends")
    copy = folder / Path(path).name
    copy.write_text("\n".join(kept) + "\n")
    return copy


# WAVEFORM MEASUREMENTS
def first_crossing(time, wave, level, rising, after, before=None):
    found = crossings(time, wave, level, rising)
    found = found[found > after]
    if before is not None:
        found = found[found < before]
    return float(found[0]) if len(found) else None


def growth_constant(time, difference, start, stop, low, high):
    """Time constant of exponential growth of difference between start and stop, fitted where it lies in [low, high].

    The fit starts after the last time the difference rises through low
    before stop, so an early swing the wrong way is left out.
    """
    window = (time >= start) & (time <= stop)
    time, difference = time[window], difference[window]
    entries = crossings(time, difference, low, True)
    if len(entries) == 0:
        raise ModelError(f"the outputs' difference never rises through {low * 1e3:.0f} mV")
    inside = (time >= entries[-1]) & (difference >= low) & (difference <= high)
    if np.count_nonzero(inside) < 3:
        raise ModelError("too few points on the outputs' growth to fit")
    slope = np.polyfit(time[inside], np.log(difference[inside]), 1)[0]
    if slope <= 0:
        raise ModelError("the outputs' difference does not grow")
    return 1.0 / slope


def effective_tau(t_sense, split, vdd):
    """tau such that tau ln(vdd / split) is the time from sae to the decision."""
    if split <= 0 or split >= vdd:
        raise ModelError(f"a split of {split * 1e3:.1f} mV leaves no sense term")
    if t_sense <= 0:
        raise ModelError("the amplifier decides before sae")
    return t_sense / math.log(vdd / split)


# COLUMN READ
# The circuit of benches/column.sp, with a 0 V source between each selected
# cell and its read bitlines as an ammeter on the read stack.
COLUMN_WORDLINES = ("rwl14", "rwl15")
COLUMN_VECTORS = ("clk", "rd_en", *COLUMN_WORDLINES, "sae", "hold", "rbl", "rblb", "q",
                  "xcolumn.outp", "xcolumn.outn")
# A third read, of row 15 again, so that a 1 and a 0 are each read after a
# read. The first read follows the operating point, like the march's
# priming read, and gave 0.18 ns more access at fs_hot than the next.
COLUMN_SOURCES = {
    "vclk_source": "vclk_source clk_source 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} "
                   "40.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0)",
    "va0_source": "va0_source a0_source 0 pwl(0 {vdd} 24n {vdd} 24.1n 0 44n 0 44.1n {vdd})",
}
COLUMN_STOP = "64n"
COLUMN_READS = 3


def column_deck(folder, header, netlist, source=COLUMN_DECK):
    nets = colperiph_nets(netlist)
    lines = source.read_text().splitlines()
    control = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not control:
        raise ModelError(f"{source} has no control section")
    out = ["* model bench: " + lines[0], *includes(header, netlist)]
    stacks = []
    replaced = set()
    for line in lines[1:control[0]]:
        words = line.split()
        if words[:1] == [".include"]:
            out.append(f".include {own_copy(absolute(words[1]), netlist, folder)}")
            continue
        if words and words[0] in COLUMN_SOURCES:
            out.append(COLUMN_SOURCES[words[0]])
            replaced.add(words[0])
            continue
        if len(words) == 10 and words[-1] == "bitcell" and words[2] != "0":
            cell = words[0]
            words[5:7] = [f"rbl_{cell}", f"rblb_{cell}"]
            out += [" ".join(words), f"vstack_rbl_{cell} rbl rbl_{cell} 0", f"vstack_rblb_{cell} rblb rblb_{cell} 0"]
            stacks.append((cell, words[2]))
            continue
        out.append(flat_nodes(line, nets))
    if replaced != set(COLUMN_SOURCES):
        raise ModelError(f"{source} has no {', '.join(sorted(set(COLUMN_SOURCES) - replaced))}")
    if sorted(wordline for _, wordline in stacks) != sorted(COLUMN_WORDLINES):
        raise ModelError(f"{source}: the selected cells are not on {', '.join(COLUMN_WORDLINES)}")
    saved = [f"v({name})" for name in COLUMN_VECTORS]
    saved += [f"i(vstack_{line}_{cell})" for cell, _ in stacks for line in ("rbl", "rblb")]
    # The deck's own step, so the timing is the column bench's.
    out += [".control", f"tran 0.02n {COLUMN_STOP}", "write column.raw " + " ".join(saved), ".endc", ".end"]
    deck = folder / "column.sp"
    deck.write_text("\n".join(out) + "\n")
    return deck, stacks


def read_current(time, current, start, stop):
    """The stack's current at sae (stop), and the instant it first reaches half of its peak after rd_en (start).

    The window is counted from that half-current instant, so the charge
    lost on the wordline's rise is about what flows before it. The current
    is taken at sae, its smallest once the wordline is up: it falls as the
    bitline does, and the peak is lifted by the wordline's edge. With the
    peak the model's split at fs_hot was 15 to 60 % above the column's.
    """
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise ModelError("no points between rd_en and sae")
    peak = float(np.max(current[window]))
    at_sae = float(np.interp(stop, time, current))
    if peak <= 0 or at_sae <= 0:
        raise ModelError("the read stack carries no current before sae")
    rise = first_crossing(time, current, peak / 2, True, start, stop)
    if rise is None:
        raise ModelError("the read stack's current does not rise after rd_en")
    return at_sae, rise


def read_column(waves, stacks, vdd):
    """The model's timing terms and read current from each of the column's reads after the first."""
    time = waves["time"]
    half = vdd / 2
    edges = crossings(time, waves["clk"], half, True)
    falls = crossings(time, waves["clk"], half, False)
    if len(edges) != COLUMN_READS:
        raise ModelError(f"the column's clock rises {len(edges)} times, not {COLUMN_READS}")
    # hold falls after the last read only past the end of the run at the
    # slow corners, so the first cycle's stretch stands for every read.
    falls = falls[falls > edges[0]]
    hold_fall = first_crossing(time, waves["hold"], half, False, falls[0], edges[1]) if len(falls) else None
    if hold_fall is None:
        raise ModelError("hold does not fall after the first read")
    t_hold = hold_fall - falls[0]
    reads = []
    for edge in edges[1:]:
        stop = edge + 10e-9
        figures = {}
        t_en = first_crossing(time, waves["rd_en"], half, True, edge, stop)
        risen = [(cell, wordline) for cell, wordline in stacks
                 if first_crossing(time, waves[wordline], half, True, edge, stop) is not None]
        if len(risen) != 1:
            raise ModelError(f"{len(risen)} read wordlines rise in the read at {edge * 1e9:.2f} ns")
        cell, wordline = risen[0]
        t_sae = first_crossing(time, waves["sae"], half, True, edge, stop)
        if None in (t_en, t_sae):
            raise ModelError(f"the read at {edge * 1e9:.2f} ns misses rd_en or sae")

        # The stored bit is the one whose line stays high.
        rbl, rblb = (float(np.interp(t_sae, time, waves[name])) for name in ("rbl", "rblb"))
        bit = int(rbl > rblb)
        split = abs(rbl - rblb)
        current, t_start = read_current(time, waves[f"i(vstack_{'rblb' if bit else 'rbl'}_{cell})"], t_en, t_sae)

        sign = 1.0 if bit else -1.0
        difference = sign * (waves["xcolumn.outp"] - waves["xcolumn.outn"])
        t_decision = first_crossing(time, difference, half, True, t_sae, stop)
        t_q = first_crossing(time, waves["q"], half, bool(bit), t_sae, stop)
        if t_decision is None or t_q is None:
            raise ModelError(f"the read at {edge * 1e9:.2f} ns does not decide, or q does not follow")
        # The outputs swing the wrong way and then slew on the tail current,
        # so tau is the effective constant (model/nakvel_sram.sv) and the
        # growth constant is only printed.
        tau_growth = growth_constant(time, difference, t_sae, t_decision, GROWTH_FIT[0] * vdd, GROWTH_FIT[1] * vdd)
        figures.update(t_clk_en=t_en - edge, t_wl=t_start - t_en, t_window=t_sae - t_start, t_hold=t_hold,
                       i_read=current, split=split, t_sense=t_decision - t_sae, t_q=t_q - t_decision,
                       tau_growth=tau_growth, tau=effective_tau(t_decision - t_sae, split, vdd), bit=bit,
                       t_access=t_q - edge)
        reads.append(figures)
    if {read["bit"] for read in reads} != {0, 1}:
        raise ModelError("the column's reads are not a 1 and a 0")
    return reads


# BITLINE CAPACITANCE
def pulse_points(start):
    return [(0.0, 0.0), (start, 0.0), (start + INJECT_RAMP_S, INJECT_A),
            (start + INJECT_RAMP_S + INJECT_FLAT_S, INJECT_A), (start + 2 * INJECT_RAMP_S + INJECT_FLAT_S, 0.0)]


def pwl_charge(points):
    """Charge of a piecewise-linear current, by its own points."""
    times = np.array([point[0] for point in points])
    values = np.array([point[1] for point in points])
    if np.any(np.diff(times) < 0):
        raise ModelError("PWL times go backwards")
    return float(np.trapezoid(values, times))


def capacitance_deck(folder, header, netlist):
    """One column with its 16 cells and wire, wordlines low, precharge released, and a known charge drawn from each read bitline."""
    nets = colperiph_nets(netlist)
    lines = ["* model bench: read-bitline capacitance by a known charge", *includes(header, netlist),
             f".include {own_copy(KIT_CELLS, netlist, folder)}",
             "vvdd vdd 0 {vdd}",
             "vvbench vbench 0 {vdd}",
             f"vpre_source pre_source 0 pwl(0 0 {PRECHARGE_OFF_S:g} 0 {PRECHARGE_OFF_S + 0.1e-9:g} {{vdd}})",
             "xpre_buffer pre_source 0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_2",
             "xsae_buffer 0 0 0 vbench vbench sae sky130_fd_sc_hd__buf_2",
             "xbias vdd vdd vbn vdd 0 sa_bias",
             "xcolumn pre_n sae vbn 0 0 q rbl rblb wbl wblb vdd vdd 0 colperiph",
             "xq_load q 0 0 vbench vbench q_next sky130_fd_sc_hd__inv_1"]
    for index in range(16):
        lines.append(f"xcell{index} 0 0 wbl wblb rbl rblb vdd 0 bitcell")
    lines += [f"c{line} {line} 0 {{6.4f*cwire}}" for line in ("rbl", "rblb", "wbl", "wblb")]
    for line, start in INJECT_STARTS_S.items():
        points = " ".join(f"{when:.6g} {value:.6g}" for when, value in pulse_points(start))
        lines.append(f"iinject_{line} {line} 0 pwl({points})")
    # Half the cells hold each value, as in the column's reads.
    lines += [flat_nodes(f".ic v(xcell{index}.q)={{vdd*{index % 2}}} v(xcell{index}.qb)={{vdd*{1 - index % 2}}}", nets)
              for index in range(16)]
    stop = max(INJECT_STARTS_S.values()) + 2 * INJECT_RAMP_S + INJECT_FLAT_S + 2 * INJECT_SETTLE_S
    lines += [".control", f"tran 10p {stop:g} 0 20p", "write capacitance.raw v(rbl) v(rblb) v(pre_n)", ".endc", ".end"]
    deck = folder / "capacitance.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def line_capacitance(time, wave, start):
    """Charge drawn over the line's fall, from just before its pulse to INJECT_SETTLE_S after it."""
    points = pulse_points(start)
    before = float(np.interp(start - 0.05e-9, time, wave))
    after = float(np.interp(points[-1][0] + INJECT_SETTLE_S, time, wave))
    if after >= before:
        raise ModelError(f"the line does not fall under the injected charge ({before:.4f} V to {after:.4f} V)")
    return pwl_charge(points) / (before - after)


def read_capacitance(waves):
    return {line: line_capacitance(waves["time"], waves[f"v({line})"], start) for line, start in INJECT_STARTS_S.items()}


# OFFSET
def nominal_offset(folder, header, netlist, vdd):
    """The nominal offset by tools/offset.py's bisection, one column alone."""
    lean = offset.has_amplifier_outputs(netlist.read_text())
    deck = offset.column_deck(folder, header, netlist, OFFSET_PREVIOUS, others=0)
    sampler = offset.Sampler(deck, folder, offset.COLUMN_TRAN, offset.column_probes(lean),
                             offset.column_decision(vdd, OFFSET_PREVIOUS, with_lean=lean))
    offsets, _ = offset.measure(sampler, time.monotonic())
    return offsets[0]


# WHOLE-MACRO READ
# The march's preset and stimulus, with three idle cycles for reset and a
# priming read ahead of three timed reads, each the complement of the one
# before. The second follows an idle cycle, so its read qualifier rises in
# the low phase ahead of it rather than staying high.
# The clock starts high, so that the operating point holds sa_bias on and vbn
# at its level, as the column bench does with its read latched from the
# start. From the march's own start, with the bias off, vbn was still
# settling after the reset: the timed reads took 6.71, 5.96 and 5.53 ns at
# ss_cold. The macro's wake-up is the first_read bench's.
CLOCK_START = ("pwl(0 0 ", "pwl(0 {vdd} 5.000n {vdd} 5.100n 0 ")


def macro_program():
    cycles = [march.Cycle("idle") for _ in range(march.RESET_CYCLES)]
    preset = [march.checkerboard(row) for row in range(march.ROWS)]
    cycles.append(march.Cycle("read", 1, preset[1]))
    cycles.append(march.Cycle("read", 0, preset[0], timed=True))
    cycles.append(march.Cycle("idle"))
    cycles += [march.Cycle("read", row, preset[row], timed=True) for row in (1, 2)]
    return cycles, preset


def macro_deck(folder, header, netlist, cycles, preset):
    harness = (ROOT / "benches/macro_harness.sp").read_text().splitlines()
    lines = ["* model bench: short read of the whole macro", *includes(header, netlist)]
    lines += [f".include {own_copy(ROOT / path, netlist, folder)}" for path in MACRO_INCLUDES]
    lines += [line for line in harness if not line.lower().startswith(".include")]
    stimulus = march.stimulus(cycles, preset, False, "model bench's short read", step_guard=True).splitlines()
    clock = [k for k, line in enumerate(stimulus) if line.startswith("vclk_source ") and CLOCK_START[0] in line]
    if len(clock) != 1:
        raise ModelError("the march's stimulus has no clock source starting low")
    stimulus[clock[0]] = stimulus[clock[0]].replace(CLOCK_START[0], CLOCK_START[1], 1)
    (folder / "stimulus.sp").write_text("\n".join(stimulus) + "\n")
    stop = march.edge_ns(len(cycles)) + 2
    # Solver, bypass and gear as in the march deck. The read keeps the step
    # guard that the march dropped, because its access time is the model's
    # reference.
    lines += [f".include {folder / 'stimulus.sp'}", ".option klu", ".option bypass=1", ".option method=gear",
              "vphase phase 0 0", ".control", f"tran 10n {stop:g}n 0 10n", "write macro.raw", "rusage all",
              ".endc", ".end"]
    deck = folder / "macro.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_macro(path, cycles, preset):
    waves = march.load(path)
    time = waves["time"]
    vdd = float(np.max(waves["clk"]))
    misses = march.preset_misses(time, waves, preset, vdd)
    if misses:
        raise ModelError(f"{len(misses)} cells did not hold their preset")
    edges = march.clock_edges(time, waves["clk"], vdd)
    if len(edges) < len(cycles):
        raise ModelError(f"{len(edges)} clock edges for {len(cycles)} cycles")
    errors, t_access, timed = march.read_figures(time, waves, cycles, vdd, edges)
    expected = sum(march.BITS for cycle in cycles if cycle.timed)
    if errors or timed != expected:
        raise ModelError(f"the whole macro read {errors} wrong bits and timed {timed} of {expected}")
    return t_access, march.idle_read_access_ns(time, waves, cycles, vdd, edges)


# PARAMETERS
def slowest(reads):
    """The read with the longest clock-to-q time; of equals, the first."""
    if not reads:
        raise ModelError("no read to take the parameters from")
    return max(reads, key=lambda read: read["t_access"])


def parameters(read, capacitance, vos, vdd):
    """The model's parameters, every term from one read so that they add up as that read did."""
    line = "rblb" if read["bit"] else "rbl"
    if line not in capacitance:
        raise ModelError(f"no capacitance measured on {line}")
    return {
        "vdd": vdd,
        "t_clk_en_ns": read["t_clk_en"] * 1e9,
        "t_wl_ns": read["t_wl"] * 1e9,
        "t_window_ns": read["t_window"] * 1e9,
        "i_read_ua": read["i_read"] * 1e6,
        "c_bl_ff": capacitance[line] * 1e15,
        "tau_ns": read["tau"] * 1e9,
        "vos_mv": vos * 1e3,
        "t_q_ns": read["t_q"] * 1e9,
        "t_hold_ns": read["t_hold"] * 1e9,
    }


def write_parameters(path, values):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    path.write_text("".join(f"{name} = {values[name]:.6g}\n" for name in PARAMETERS))


# MODEL IN ICARUS
SUMMARY = re.compile(r"^model_tb: reads=(\d+) failures=(\d+) t_access_ns=(\S+) split_mv=(\S+)$", re.M)
TIMED_READS = 4


def kit_verilog():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    models = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    if not models.is_dir():
        raise ModelError(f"kit library not found: {models}")
    return [models / "primitives.v", models / "sky130_fd_sc_hd.v"]


def run_model(folder, parameters_file):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on PATH")
    image = folder / "model.vvp"
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image),
                                   *map(str, kit_verilog()), str(SEQUENCER), str(MODEL), str(TESTBENCH)],
                                  capture_output=True, text=True, timeout=ICARUS_WAIT_S)
        (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
        if compiled.returncode != 0:
            raise ModelError(f"iverilog failed: {compiled.stderr.strip()[-300:]}")
        result = subprocess.run(["vvp", "-n", str(image), f"+params={parameters_file}"], capture_output=True, text=True,
                                timeout=ICARUS_WAIT_S, cwd=folder)
    except subprocess.TimeoutExpired:
        raise ModelError(f"Icarus gave no result in {ICARUS_WAIT_S} s") from None
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    return model_summary(result.returncode, result.stdout + result.stderr)


def model_summary(status, text):
    if status != 0:
        raise ModelError(f"the model's run exited with status {status}: {text.strip()[-300:]}")
    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise ModelError("the model's testbench printed no summary")
    reads, failures, t_access, split = found[0]
    if int(failures):
        raise ModelError(f"the model's testbench failed {failures} checks")
    if int(reads) < TIMED_READS:
        raise ModelError(f"the model's testbench timed {reads} reads, not {TIMED_READS}")
    try:
        return float(t_access), float(split)
    except ValueError:
        raise ModelError(f"unreadable access time {t_access!r} or split {split!r}") from None


# BENCH
def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; the bench runs under signoff")
    return value


def bench():
    """The bench's figures: the model's, and its error against a whole-macro read."""
    header = Path(environment_value("SIGNOFF_HEADER"))
    netlist = Path(environment_value("SIGNOFF_NETLIST"))
    folder = Path(environment_value("SIGNOFF_DIR"))
    vdd = float(environment_value("SIGNOFF_VDD"))
    for path in (header, netlist, KIT_CELLS, *(ROOT / name for name in MACRO_INCLUDES)):
        if not path.exists():
            raise ModelError(f"{path} does not exist")
    stage_names = ("column", "capacitance", "offset", "model", "macro")
    stages = {name: folder / name for name in stage_names}
    for stage in stages.values():
        stage.mkdir(exist_ok=True)

    # One simulation at a time: a whole-macro run holds about 4.1 GB, and
    # sign-off runs five benches side by side on 23 GB.
    deck, stacks = column_deck(stages["column"], header, netlist)
    data = run_ngspice(deck, stages["column"] / "column.raw")
    names = [*COLUMN_VECTORS, *(f"i(vstack_{line}_{cell})" for cell, _ in stacks for line in ("rbl", "rblb"))]
    reads = read_column(vectors(data, names, deck), stacks, vdd)
    capacitance = capacitance_deck(stages["capacitance"], header, netlist)
    capacitance_waves = run_ngspice(capacitance, stages["capacitance"] / "capacitance.raw")
    lines = read_capacitance(vectors(capacitance_waves, ("v(rbl)", "v(rblb)"), capacitance))
    vos = nominal_offset(stages["offset"], header, netlist, vdd)

    read = slowest(reads)
    values = parameters(read, lines, vos, vdd)
    parameters_file = folder / "model.params"
    write_parameters(parameters_file, values)
    t_model, split = run_model(stages["model"], parameters_file)

    figures = {name: values[name] for name in PARAMETERS if name != "vdd"}
    figures.update({
        "c_rbl_ff": lines["rbl"] * 1e15,
        "c_rblb_ff": lines["rblb"] * 1e15,
        "split_column_mv": read["split"] * 1e3,
        "tau_growth_ns": read["tau_growth"] * 1e9,
        "t_sense_column_ns": read["t_sense"] * 1e9,
        "t_access_column_ns": read["t_access"] * 1e9,
        "split_mv": split,
        "t_access_ns": t_model,
    })
    cycles, preset = macro_program()
    deck = macro_deck(stages["macro"], header, netlist, cycles, preset)
    run_ngspice(deck, stages["macro"] / "macro.raw")
    t_transistor, t_idle = read_macro(stages["macro"] / "macro.raw", cycles, preset)
    figures.update({
        "t_access_transistor_ns": t_transistor,
        "t_access_idle_transistor_ns": t_idle,
        "access_err_pct": 100 * abs(t_model - t_transistor) / t_transistor,
        "access_model_less_transistor_pct": 100 * (t_model - t_transistor) / t_transistor,
    })
    return figures


def main(argv):
    if argv:
        print("python3 tools/model.py runs as the signoff command bench 'model' and takes no arguments", file=sys.stderr)
        return 2
    try:
        figures = bench()
    except (ModelError, offset.OffsetError, march.MarchError, rawfile.RawError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
