#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

# MATCHED PAIRS
# Each size is printed with its corner threshold shift and its predicted pair
# sigma, and is checked against a short Monte Carlo at tt.
PAIRS = [
    # role, device, w (um), l (um)
    ("bitcell read stack", "nfet_01v8", 0.84, 0.15),
    ("bitcell pull-down", "nfet_01v8", 0.42, 0.15),
    ("bitcell pull-up", "pfet_01v8", 0.42, 0.30),
    ("sense pair candidate", "nfet_01v8", 2.0, 0.5),
    ("latch pfet", "pfet_01v8", 1.0, 0.15),
]

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
DEVICES = ("nfet_01v8", "pfet_01v8")
LENGTHS = (0.15, 0.3, 0.5, 1.0)
TABLE_WIDTH = 1.0      # um, width of the per-length sweeps
VDS = 0.6              # V, every sweep at every corner, so shifts hold no DIBL
VGS_STEP = 0.005
INVERTERS = (0.42, 0.84, 1.68)   # nfet width, pfet twice, l = 0.15
LOADS_FF = (5, 20, 80)
MC_SAMPLES = 30
MC_SEED = 1
DIFFUSION = 0.29       # um, source and drain extension for ad, as, pd, ps
FIT_RANGE = (0.3, 30)  # inversion levels that the ACM fit spans
FIT_PASSES = 4
VTH_CURRENT = 100e-9   # A per square, threshold of the corner shifts
PINCHOFF_LEVEL = 3.0   # F(3) = 0, so the source sits at VP
PINCHOFF_SOURCE = (0.0, 1.0, 0.005)  # V, source sweep of the pinch-off run
PINCHOFF_GATE = (0.0, 1.8, 0.025)    # V, gate steps of the pinch-off run
PINCHOFF_RANGE = (0.0, 0.7)          # V, VP over which the slope is fitted
SLOPE_PASSES = 3
DIBL_LEVEL = 0.1                     # if at which the threshold's drain shift is read
SLOPE_FIT_RANGE = (3, 30)            # if over which I_S is fitted with n held

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
BOLTZMANN_OVER_Q = 8.617333e-5


class TableError(Exception):
    pass


# CORNERS
def read_corners(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"can't read corners from {path}: {error}") from None
    found = {entry.get("name"): entry for entry in table.get("corner", [])}
    corners = {}
    for name in CORNERS:
        if name not in found:
            raise TableError(f"corner {name} is missing from {path}")
        entry = found[name]
        for key in ("process", "vdd", "temp"):
            if key not in entry:
                raise TableError(f"corner {name} in {path} has no {key}")
        corners[name] = {"process": entry["process"], "vdd": float(entry["vdd"]), "temp": float(entry["temp"])}
    return corners


# ACM EXTRACTION
def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def gm_over_id(vgs, current):
    return np.gradient(np.log(current), vgs)


def _ratio_point(vgs, ratio, current, target, start):
    below = np.nonzero(ratio[start:] < target)[0]
    if len(below) == 0:
        raise TableError("gm/ID never falls far enough below its peak; sweep VGS further")
    upper = start + below[0]
    lower = upper - 1
    fraction = (ratio[lower] - target) / (ratio[lower] - ratio[upper])
    return vgs[lower] + fraction * (vgs[upper] - vgs[lower])


def extract_acm(vgs, current, w, l, temp_c):
    """Fit gm/ID = 2 / (n UT (1 + sqrt(1 + ID / I_S))) over moderate inversion
    (FIT_RANGE in if), and take Vth at ID = 3 I_S (VP = VS in saturation)."""
    vgs = np.asarray(vgs, float)
    current = np.asarray(current, float)
    if len(vgs) < 5 or np.any(current <= 0) or np.any(np.diff(vgs) <= 0):
        raise TableError("a gm/ID curve needs rising VGS and positive current")
    ut = thermal_voltage(temp_c)
    ratio = gm_over_id(vgs, current)
    peak = int(np.argmax(ratio))

    # A first guess from the point where gm/ID is 2/3 of its peak (if = 3).
    vth = _ratio_point(vgs, ratio, current, ratio[peak] * 2.0 / 3.0, peak)
    specific = math.exp(np.interp(vth, vgs, np.log(current))) / 3.0
    with np.errstate(divide="ignore"):
        scaled = np.where(ratio > 0, 2.0 / (ut * np.maximum(ratio, 1e-30)), np.inf)
    n = 1.0 / (ut * ratio[peak])
    for _ in range(FIT_PASSES):
        inside = (current > FIT_RANGE[0] * specific) & (current < FIT_RANGE[1] * specific) & (ratio > 0)
        if inside.sum() < 5:
            raise TableError("fewer than 5 points of the sweep lie in moderate inversion")
        best = None
        for candidate in specific * np.logspace(-1, 1, 401):
            shape = 1.0 + np.sqrt(1.0 + current[inside] / candidate)
            slope = np.sum(scaled[inside] * shape) / np.sum(shape * shape)
            error = np.sum(((scaled[inside] - slope * shape) / scaled[inside]) ** 2)
            if best is None or error < best[0]:
                best = (error, candidate, slope)
        _, specific, n = best
    vth = float(np.interp(math.log(3.0 * specific), np.log(current), vgs))
    inside = (current > FIT_RANGE[0] * specific) & (current < FIT_RANGE[1] * specific)
    model = 2.0 / (n * ut * (1.0 + np.sqrt(1.0 + current[inside] / specific)))
    error = float(np.max(np.abs(model / ratio[inside] - 1.0))) * 100
    return {"isq_a": specific / (w / l), "n": float(n), "vth_v": vth, "fit_error_pct": error}


# SLOPE FACTOR
# n is the slope dVG/dVP of the all-region model (Schneider and Galup-Montoro,
# CMOS Analog Design Using All-Region MOSFET Modeling, the chapter that
# defines the pinch-off voltage and the slope factor). The device is held at
# if = 3, where VS = VP in saturation, and VS is read at each gate step of a
# sweep of the source with the bulk at ground. The gm/ID fit alone gives 1.5
# to 2.4 here, because this kit's subthreshold slope is well above its body
# effect, and mobility reduction raises it further.
def pinchoff_voltages(source, currents, target):
    """VS at which each gate step's current crosses target, NaN where it doesn't."""
    source = np.asarray(source, float)
    currents = np.asarray(currents, float)
    if source.ndim != 1 or currents.ndim != 2 or currents.shape[1] != len(source) or len(source) < 3:
        raise TableError("a pinch-off sweep needs one row of current for each gate step")
    if not np.all(np.isfinite(source)) or not np.all(np.isfinite(currents)) or np.any(np.diff(source) <= 0):
        raise TableError("a pinch-off sweep needs a rising source voltage and finite currents")
    if not target > 0:
        raise TableError(f"pinch-off current {target} is not positive")
    found = np.full(len(currents), np.nan)
    for row, current in enumerate(currents):
        level = np.log(np.maximum(current, 1e-30) / target)
        falling = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
        if len(falling) != 1:
            continue
        k = falling[0]
        found[row] = source[k] + level[k] / (level[k] - level[k + 1]) * (source[k + 1] - source[k])
    return found


def pinchoff_slope(gate, pinchoff, span=PINCHOFF_RANGE):
    """n = dVG/dVP as the least-squares slope of VG on VP over span, and VG at VP = 0."""
    gate = np.asarray(gate, float)
    pinchoff = np.asarray(pinchoff, float)
    if gate.shape != pinchoff.shape or gate.ndim != 1:
        raise TableError("gate and pinch-off voltages differ in length")
    inside = np.isfinite(pinchoff) & np.isfinite(gate) & (pinchoff >= span[0]) & (pinchoff <= span[1])
    if inside.sum() < 5:
        raise TableError(f"fewer than 5 pinch-off points between {span[0]} and {span[1]} V")
    if np.any(np.diff(pinchoff[inside]) <= 0) or np.any(np.diff(gate[inside]) <= 0):
        raise TableError("VP does not rise with the gate voltage")
    slope, intercept = np.polyfit(pinchoff[inside], gate[inside], 1)
    if not 1.0 <= slope < 5.0:
        raise TableError(f"slope factor {slope:.3g} from the pinch-off sweep is implausible")
    return float(slope), float(intercept)


def held_slope_fit(vgs, current, w, l, temp_c, n, window):
    """I_S of gm/ID = 2 / (n UT (1 + sqrt(1 + ID / I_S))) with n held, over
    the currents in window (A), and Vth at ID = 3 I_S."""
    vgs = np.asarray(vgs, float)
    current = np.asarray(current, float)
    if not 0 < window[0] < window[1]:
        raise TableError(f"current window {window[0]:.3g} to {window[1]:.3g} A is empty or not positive")
    ut = thermal_voltage(temp_c)
    ratio = gm_over_id(vgs, current)
    inside = (current > window[0]) & (current < window[1]) & (ratio > 0)
    if inside.sum() < 5:
        raise TableError("fewer than 5 points of the sweep lie in the window of the I_S fit")
    scaled = 2.0 / (n * ut * ratio[inside])
    best = None
    for candidate in math.sqrt(window[0] * window[1]) * np.logspace(-3, 3, 1201):
        error = np.sum(((scaled - 1.0 - np.sqrt(1.0 + current[inside] / candidate)) / scaled) ** 2)
        if best is None or error < best[0]:
            best = (error, candidate)
    specific = best[1]
    model = 2.0 / (n * ut * (1.0 + np.sqrt(1.0 + current[inside] / specific)))
    error = float(np.max(np.abs(model / ratio[inside] - 1.0))) * 100
    vth = float(np.interp(math.log(3.0 * specific), np.log(current), vgs))
    return {"isq_a": specific / (w / l), "n": n, "vth_v": vth, "fit_error_pct": error}


def constant_current_vth(vgs, current, w, l):
    target = VTH_CURRENT * w / l
    if not current[0] < target < current[-1]:
        raise TableError(f"the sweep never crosses {target:.3g} A")
    return float(np.interp(math.log(target), np.log(current), vgs))


def inversion_level(current, isq, w, l):
    return np.asarray(current) / (isq * w / l)


# KIT EXPRESSIONS
def _joined(lines):
    text = []
    for line in lines:
        if line.startswith("+") and text:
            text[-1] += " " + line[1:]
        elif not line.startswith("*"):
            text.append(line)
    return text


def kit_parameters(path):
    values = {}
    lines = [line.split(";")[0] for line in Path(path).read_text().lower().split("\n")]
    for line in _joined(lines):
        for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[-+.\deE]+)", line):
            values[name] = value.strip("{}")
    return values


def kit_delvto(device):
    """The delvto expression of the kit's subcircuit, with swx_vth written in."""
    text = (KIT / "continuous/models_fet.spice").read_text().lower()
    start = re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s", text, re.M)
    if not start:
        raise TableError(f"sky130_fd_pr__{device} not found in the kit's models_fet.spice")
    body = text[start.start():text.index(".ends", start.start())]
    lines = "\n".join(_joined(body.split("\n")))
    delvto = re.search(r"delvto\s*=\s*\{([^}]*)\}", lines)
    if not delvto:
        raise TableError(f"no delvto in sky130_fd_pr__{device}")
    expression = delvto[1]
    swx = re.search(r"swx_vth\s*=\s*\{([^}]*)\}", lines)
    if swx:
        expression = expression.replace("swx_vth", f"({swx[1]})")
    return expression.replace("agauss(0,1.0,1)", "agauss")


class _Names(dict):
    def __missing__(self, name):
        raise TableError(f"the kit's delvto uses {name}, which the script can't evaluate")


def evaluate_delvto(device, w, l, process="tt", agauss=0.0):
    """delvto (V) of one device: the corner's shift, plus agauss sigmas of mismatch."""
    glob = kit_parameters(KIT / "continuous/models_global.spice")
    corner = kit_parameters(KIT / f"continuous/parameters_fet_{process}.spice")
    names = _Names(w=w, l=l, mult=1.0, agauss=agauss, mismatch_factor=1.0, mc_mm_switch=1.0,
                   corner_factor=1.0, sqrt=math.sqrt)
    expression = kit_delvto(device)
    for name in set(re.findall(r"[a-z_]\w*", expression)) - set(names):
        source = corner.get(name, glob.get(name))
        if source is None:
            raise TableError(f"the kit's delvto uses {name}, found in no parameter file")
        names[name] = eval(source, {"__builtins__": {}}, _Names(corner_factor=1.0))
    return eval(expression, {"__builtins__": {}}, names)


def predicted_pair_sigma(device, w, l):
    single = evaluate_delvto(device, w, l, agauss=1.0) - evaluate_delvto(device, w, l, agauss=0.0)
    return math.sqrt(2.0) * abs(single)


# DECKS
def device_line(name, device, drain, gate, source, body, w, l):
    area = w * DIFFUSION
    perimeter = 2 * (w + DIFFUSION)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{device} w={w} l={l} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def sweep_devices():
    return table_devices() + [(device, w, l) for _, device, w, l in PAIRS]


def inverter(name, node_in, node_out, wn, l=0.15):
    return [device_line(f"x{name}n", "nfet_01v8", node_out, node_in, "0", "0", wn, l),
            device_line(f"x{name}p", "pfet_01v8", node_out, node_in, "vdd", "vdd", 2 * wn, l)]


def table_devices():
    return [(device, TABLE_WIDTH, length) for device in DEVICES for length in LENGTHS]


def sweep_lines(devices, pinched, folder, vdd, drains=None):
    """Netlist and control lines of the gm/ID sweep of devices, at VDS or at
    drains, and the pinch-off sweep of pinched. pfets are mirrored below ground."""
    lines = ["vg g 0 0", "egp gp 0 g 0 -1", "vps ps 0 0", "vpg pg 0 0", "eps psn 0 ps 0 -1", "epg pgn 0 pg 0 -1"]

    # GM/ID SWEEP, SOURCE AT THE BULK
    saved = []
    for index, (device, w, l) in enumerate(devices):
        drain = VDS if drains is None else drains[index]
        if device == "nfet_01v8":
            lines += [f"vd{index} d{index} 0 {drain}", device_line(f"xs{index}", device, f"d{index}", "g", "0", "0", w, l)]
        else:
            lines += [f"vd{index} d{index} 0 {-drain}", device_line(f"xs{index}", device, f"d{index}", "gp", "0", "0", w, l)]
        saved.append(f"i(vd{index})")

    # PINCH-OFF SWEEP, SOURCE ABOVE THE BULK
    pinch_saved = ["v(pg)"]
    for index, (device, w, l) in enumerate(pinched):
        if device == "nfet_01v8":
            lines += [f"vpd{index} pd{index} ps {VDS}", device_line(f"xp{index}", device, f"pd{index}", "pg", "ps", "0", w, l)]
        else:
            lines += [f"vpd{index} pd{index} psn {-VDS}", device_line(f"xp{index}", device, f"pd{index}", "pgn", "psn", "0", w, l)]
        pinch_saved.append(f"i(vpd{index})")

    source, gate = PINCHOFF_SOURCE, PINCHOFF_GATE
    control = ["set wr_singlescale", "set wr_vecnames",
               f"dc vg 0 {vdd + 1e-9} {VGS_STEP}",
               f"wrdata {folder}/sweep.dat {' '.join(saved)}",
               f"dc vps {source[0]} {source[1] + 1e-9} {source[2]} vpg {gate[0]} {gate[1] + 1e-9} {gate[2]}",
               f"wrdata {folder}/pinchoff.dat {' '.join(pinch_saved)}"]
    return lines, control


def corner_deck(corner, folder):
    vdd = corner["vdd"]
    lines = [f"* gm/ID, pinch-off and inverter delays, process {corner['process']}, generated by tools/gmid.py",
             f".lib {KIT}/sky130.lib.spice {corner['process']}",
             f".temp {corner['temp']}"]
    sweeps, control = sweep_lines(sweep_devices(), table_devices(), folder, vdd)
    lines += sweeps

    # INVERTERS
    high = 0.5 * vdd
    lines += [f"vdd vdd 0 {vdd}", f"vin in 0 pulse(0 {vdd} 0.5n 50p 50p 2.5n 6n)"]
    measures = []
    for stage, size in enumerate((1, 4, 16, 64)):
        lines += inverter(f"fo{stage}", "in" if stage == 0 else f"fo{stage - 1}", f"fo{stage}", INVERTERS[0] * size)
    measures.append(f"meas tran fo4_tplh trig v(fo0) val={high} fall=1 targ v(fo1) val={high} rise=1")
    measures.append(f"meas tran fo4_tphl trig v(fo0) val={high} rise=1 targ v(fo1) val={high} fall=1")
    for size_index, wn in enumerate(INVERTERS):
        for load_index, load in enumerate(LOADS_FF):
            tag = f"{size_index}{load_index}"
            lines += inverter(f"dr{tag}", "in", f"a{tag}", wn) + inverter(f"ut{tag}", f"a{tag}", f"y{tag}", wn)
            lines.append(f"cl{tag} y{tag} 0 {load}f")
            measures.append(f"meas tran tplh{tag} trig v(a{tag}) val={high} fall=1 targ v(y{tag}) val={high} rise=1")
            measures.append(f"meas tran tphl{tag} trig v(a{tag}) val={high} rise=1 targ v(y{tag}) val={high} fall=1")

    lines += [".control",
              *control,
              "tran 1p 6n",
              *measures,
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def monte_carlo_deck():
    lines = [f"* threshold mismatch of the matched pairs, {MC_SAMPLES} samples, generated by tools/gmid.py",
             f".lib {KIT}/sky130.lib.spice tt_mm",
             f".option seed={MC_SEED}",
             ".temp 27"]
    printed = []
    for pair_index, (_, device, w, l) in enumerate(PAIRS):
        # Each device is diode-connected at the same current, so the gate
        # difference of a pair is its threshold difference.
        current = w / l * (1e-6 if device == "nfet_01v8" else 0.3e-6)
        for sample in range(MC_SAMPLES):
            for side in "ab":
                node = f"g{pair_index}_{sample}{side}"
                if device == "nfet_01v8":
                    lines += [f"i{node} 0 {node} {current:.4g}", device_line(f"x{node}", device, node, node, "0", "0", w, l)]
                else:
                    lines += [f"i{node} {node} 0 {current:.4g}", device_line(f"x{node}", device, node, node, "0", "0", w, l)]
                printed.append(f"v({node})")
    lines += [".control", "op"]
    lines += [f"print {' '.join(printed[start:start + 20])}" for start in range(0, len(printed), 20)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS
def write_init(folder):
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")


def run_ngspice(deck_path, folder):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=170)
    except FileNotFoundError:
        raise TableError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise TableError(f"ngspice timed out on {deck_path}") from None
    log = done.stdout + done.stderr
    deck_path.with_suffix(".log").write_text(log)
    bad = [line for line in log.split("\n") if re.match(r"\s*(error|fatal)\b", line, re.I) or "failed" in line.lower()]
    if done.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit code {done.returncode}"
        raise TableError(f"ngspice failed on {deck_path.name}: {reason}")
    return log


def printed_values(log):
    return {name.lower(): float(value) for name, value in
            re.findall(r"^\s*([\w().]+)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)", log, re.M | re.I)}


def read_sweep(path, columns):
    if not path.exists():
        raise TableError(f"ngspice wrote no {path.name}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise TableError(f"can't read {path}: {error}") from None
    if data.shape[1] != columns or len(data) < 5 or not np.all(np.isfinite(data)):
        raise TableError(f"{path} has {data.shape} values, expected {columns} finite columns")
    return data


def split_pinchoff(data):
    """Source voltages, gate steps and currents [device, gate, source] of the nested sweep."""
    source = data[:, 0]
    starts = np.concatenate(([0], np.nonzero(np.diff(source) < 0)[0] + 1))
    points = len(data) // len(starts)
    if points < 3 or points * len(starts) != len(data) or np.any(np.diff(starts) != points):
        raise TableError("the pinch-off sweep is not a whole grid")
    grid = data.reshape(len(starts), points, data.shape[1])
    if np.any(grid[:, :, 0] != grid[0, :, 0]):
        raise TableError("the pinch-off sweep steps the source differently at each gate voltage")
    gates = grid[:, 0, 1]
    currents = np.abs(np.moveaxis(grid[:, :, 2:], 2, 0))
    return grid[0, :, 0], gates, currents


def device_parameters(vgs, currents, pinchoff, devices, temp_c, windows=None, spans=None):
    """ACM parameters of each device in order: I_SQ and Vth from gm/ID, n from
    the pinch-off sweep. windows gives a device's I_S fit its own currents (A)
    and spans its slope its own VP range (V); None keeps the defaults."""
    source, gates, pinched = pinchoff
    windows = [None] * len(devices) if windows is None else list(windows)
    spans = [None] * len(devices) if spans is None else list(spans)
    if len(windows) != len(devices) or len(spans) != len(devices):
        raise TableError(f"{len(devices)} devices but {len(windows)} current windows and {len(spans)} VP spans")
    found = []
    for index, (device, w, l) in enumerate(devices):
        current = np.maximum(currents[:, index], 1e-15)
        keep = vgs > 0.05
        free = fitted = extract_acm(vgs[keep], current[keep], w, l, temp_c)
        window = windows[index] or [level * free["isq_a"] * w / l for level in SLOPE_FIT_RANGE]
        span = spans[index] or PINCHOFF_RANGE

        # I_S is fitted again with n held at the pinch-off slope, over the
        # currents where the free fit puts moderate inversion, and the slope
        # is taken again at the new 3 I_S. The slope moves little with the
        # current, so a few passes settle both.
        for _ in range(SLOPE_PASSES):
            target = PINCHOFF_LEVEL * fitted["isq_a"] * w / l
            slope, vt0 = pinchoff_slope(gates, pinchoff_voltages(source, pinched[index], target), span)
            fitted = held_slope_fit(vgs[keep], current[keep], w, l, temp_c, slope, window)
        found.append({"isq_a": fitted["isq_a"], "n": slope, "vth_v": fitted["vth_v"], "w_um": w,
                      "n_gmid": round(free["n"], 4), "isq_gmid_a": free["isq_a"], "vt0_pinchoff_v": round(vt0, 4),
                      "fit_error_pct": round(fitted["fit_error_pct"], 1), "window_a": [float(x) for x in window],
                      "span_v": [float(x) for x in span]})
    return found


def device_table(vgs, currents, pinchoff, devices, temp_c):
    table = {}
    for (device, w, l), entry in zip(devices, device_parameters(vgs, currents, pinchoff, devices, temp_c)):
        table.setdefault(device, {})[f"{l:g}"] = entry
    return table


def simulate_corner(name, corner, run_folder):
    folder = run_folder / name
    folder.mkdir(parents=True, exist_ok=True)
    write_init(folder)
    deck = folder / "corner.sp"
    deck.write_text(corner_deck(corner, folder))
    log = run_ngspice(deck, folder)
    data = read_sweep(folder / "sweep.dat", 1 + len(sweep_devices()))
    pinchoff = split_pinchoff(read_sweep(folder / "pinchoff.dat", 2 + len(table_devices())))
    return data, pinchoff, printed_values(log)


def device_sweeps(corner, folder, devices, drains=None):
    """gm/ID and pinch-off sweeps of a few devices at their own sizes at one
    corner, from a deck of their own: VGS, the currents (a column for each
    device at VDS, then one for each device that drains moves off VDS) and the
    pinch-off grid."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    write_init(folder)
    drains = drains or [VDS] * len(devices)
    moved = [index for index, drain in enumerate(drains) if drain != VDS]
    swept = devices + [devices[index] for index in moved]
    lines = [f"* gm/ID and pinch-off sweeps, process {corner['process']}, generated by tools/gmid.py",
             f".lib {KIT}/sky130.lib.spice {corner['process']}",
             f".temp {corner['temp']}"]
    sweeps, control = sweep_lines(swept, devices, folder, corner["vdd"],
                                  [VDS] * len(devices) + [drains[index] for index in moved])
    deck = folder / "acm.sp"
    deck.write_text("\n".join(lines + sweeps + [".control", *control, ".endc", ".end"]) + "\n")
    run_ngspice(deck, folder)
    data = read_sweep(folder / "sweep.dat", 1 + len(swept))
    pinchoff = split_pinchoff(read_sweep(folder / "pinchoff.dat", 2 + len(devices)))
    return data[:, 0], np.maximum(np.abs(data[:, 1:]), 1e-15), pinchoff


def swept_parameters(vgs, currents, pinchoff, devices, drains, temp_c, windows=None, spans=None):
    """ACM parameters of the devices of device_sweeps, in order. Where drains
    gives a device a VDS other than VDS, its Vth is moved by the shift of its
    weak-inversion gate voltage between the two (DIBL); I_S and n stay those
    of saturation."""
    drains = drains or [VDS] * len(devices)
    moved = [index for index, drain in enumerate(drains) if drain != VDS]
    if len(drains) != len(devices) or currents.ndim != 2 or currents.shape[1] != len(devices) + len(moved):
        raise TableError(f"{len(devices)} devices, {len(drains)} drains and {currents.shape} currents do not match")
    found = device_parameters(vgs, currents[:, :len(devices)], pinchoff, devices, temp_c, windows, spans)
    for column, index in enumerate(moved, len(devices)):
        _, w, l = devices[index]
        target = DIBL_LEVEL * found[index]["isq_gmid_a"] * w / l
        shift = weak_inversion_gate(vgs, currents[:, column], target) - weak_inversion_gate(vgs, currents[:, index], target)
        found[index]["vth_v"] += shift
        found[index]["vth_shift_v"] = shift
        found[index]["vds_v"] = drains[index]
    return found


def weak_inversion_gate(vgs, current, target):
    if not current[0] < target < current[-1]:
        raise TableError(f"the gm/ID sweep never crosses {target:.3g} A")
    return float(np.interp(math.log(target), np.log(current), vgs))


def simulate_monte_carlo(run_folder):
    folder = run_folder / "mc"
    folder.mkdir(parents=True, exist_ok=True)
    write_init(folder)
    deck = folder / "mismatch.sp"
    deck.write_text(monte_carlo_deck())
    values = printed_values(run_ngspice(deck, folder))
    sigmas = []
    for pair_index, (_, device, _, _) in enumerate(PAIRS):
        differences = []
        for sample in range(MC_SAMPLES):
            try:
                a = values[f"v(g{pair_index}_{sample}a)"]
                b = values[f"v(g{pair_index}_{sample}b)"]
            except KeyError as missing:
                raise TableError(f"mismatch run printed no {missing}") from None
            differences.append(a - b)
        sigmas.append(float(np.std(differences, ddof=1)))
    return sigmas


# TABLES
def corner_tables(name, corner, data, pinchoff, measures, out):
    vgs = data[:, 0]
    currents = np.abs(data[:, 1:])
    tabled = table_devices()
    acm = {device: {} for device in DEVICES}
    acm.update(device_table(vgs, currents, pinchoff, tabled, corner["temp"]))
    rows = []
    for index, (device, w, l) in enumerate(tabled):
        parameters = acm[device][f"{l:g}"]
        keep = vgs > 0.05
        current = np.maximum(currents[keep, index], 1e-15)
        ratio = gm_over_id(vgs[keep], current)
        level = inversion_level(current, parameters["isq_a"], w, l)
        for v, i, g, f in zip(vgs[keep], current, ratio, level):
            rows.append((device, f"{l:g}", f"{v:.3f}", f"{i:.5e}", f"{i / w:.5e}", f"{g:.4f}", f"{f:.4e}"))
    pair_vth = [constant_current_vth(vgs, np.maximum(currents[:, index], 1e-15), w, l)
                for index, (device, w, l) in enumerate(sweep_devices()) if index >= len(tabled)]

    with open(out / f"gmid_{name}.csv", "w", newline="") as handle:
        handle.write(f"# generated by tools/gmid.py: process {corner['process']}, {corner['temp']:g} C, "
                     f"VDS {VDS} V (pfet values are magnitudes), W {TABLE_WIDTH} um\n")
        writer = csv.writer(handle)
        writer.writerow(["device", "l_um", "vgs_v", "id_a", "id_per_w_a_um", "gm_id_per_v", "inversion_level"])
        writer.writerows(rows)
    acm["generated_by"] = (f"tools/gmid.py, process {corner['process']}, {corner['temp']:g} C, VDS {VDS} V, "
                          f"n = dVG/dVP at if = {PINCHOFF_LEVEL:g} over VP {PINCHOFF_RANGE[0]:g} to {PINCHOFF_RANGE[1]:g} V")
    (out / f"acm_{name}.json").write_text(json.dumps(acm, indent=1) + "\n")

    def picoseconds(key):
        if key not in measures:
            raise TableError(f"delay measure {key} missing at {name}")
        return measures[key] * 1e12

    delay = {"generated_by": f"tools/gmid.py, process {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C",
             "vdd_v": corner["vdd"], "temp_c": corner["temp"],
             "fo4_tphl_ps": picoseconds("fo4_tphl"), "fo4_tplh_ps": picoseconds("fo4_tplh")}
    delay["fo4_ps"] = 0.5 * (delay["fo4_tphl_ps"] + delay["fo4_tplh_ps"])
    delay["inverters"] = []
    for size_index, wn in enumerate(INVERTERS):
        for load_index, load in enumerate(LOADS_FF):
            tag = f"{size_index}{load_index}"
            fall, rise = picoseconds(f"tphl{tag}"), picoseconds(f"tplh{tag}")
            delay["inverters"].append({"wn_um": wn, "wp_um": 2 * wn, "l_um": 0.15, "load_ff": load,
                                       "tphl_ps": fall, "tplh_ps": rise, "delay_ps": 0.5 * (fall + rise)})
    (out / f"delay_{name}.json").write_text(json.dumps(delay, indent=1) + "\n")
    return acm, delay, pair_vth


# REPORT
def report(corners, results, sigmas):
    print(f"ACM parameters, W = {TABLE_WIDTH} um, VDS = {VDS} V, n from dVG/dVP (gm/ID fit beside it)")
    for name in corners:
        acm = results[name][0]
        for device in DEVICES:
            cells = "  ".join(f"L{length}: {acm[device][key]['isq_a'] * 1e9:.1f} nA n {acm[device][key]['n']:.3f} "
                              f"(gm/ID {acm[device][key]['n_gmid']:.3f}) "
                              f"Vth {acm[device][key]['vth_v'] * 1e3:.0f} mV"
                              for length in LENGTHS for key in [f"{length:g}"])
            print(f"  {name:8s} {device}  {cells}")
    print("FO4 delay")
    for name in corners:
        delay = results[name][1]
        print(f"  {name:8s} {delay['fo4_ps']:.1f} ps (fall {delay['fo4_tphl_ps']:.1f}, rise {delay['fo4_tplh_ps']:.1f})")

    print(f"Threshold shift against tt, mV: simulated at the corner's temperature (VGS at "
          f"{VTH_CURRENT * 1e9:.0f} nA x W/L) / the kit's process term alone")
    others = [name for name in corners if name != "tt"]
    print("  " + " " * 41 + "".join(f"{name:>16s}" for name in others))
    for index, (role, device, w, l) in enumerate(PAIRS):
        reference = results["tt"][2][index]
        cells = ""
        for name in others:
            shift = (results[name][2][index] - reference) * 1e3
            process = corners[name]["process"]
            kit = evaluate_delvto(device, w, l, process) * 1e3
            if device == "pfet_01v8":
                kit = -kit  # delvto moves the pfet's negative vth0, so a positive one lowers |Vth|
            cells += f"{shift:+9.1f} /{kit:+5.1f}"
        print(f"  {device} {w}/{l} {role:<22s}" + cells)

    print(f"Pair threshold sigma, mV (kit expression x sqrt 2 / tt Monte Carlo, {MC_SAMPLES} pairs, seed {MC_SEED})")
    for (role, device, w, l), measured in zip(PAIRS, sigmas):
        predicted = predicted_pair_sigma(device, w, l)
        print(f"  {device} {w}/{l} {role:22s} {predicted * 1e3:6.2f} / {measured * 1e3:6.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID, ACM and delay tables of the kit's 1.8 V devices")
    parser.add_argument("--limits", default=str(ROOT / "signoff/sram.limits.toml"))
    parser.add_argument("--out", default=str(ROOT / "build/tables"))
    parser.add_argument("--run", default=str(ROOT / "build/gmid"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        corners = read_corners(args.limits)
        out, run_folder = Path(args.out).resolve(), Path(args.run).resolve()
        out.mkdir(parents=True, exist_ok=True)
        run_folder.mkdir(parents=True, exist_ok=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
            jobs = {name: pool.submit(simulate_corner, name, corner, run_folder) for name, corner in corners.items()}
            carlo = pool.submit(simulate_monte_carlo, run_folder)
            results = {}
            for name, job in jobs.items():
                data, pinchoff, measures = job.result()
                results[name] = corner_tables(name, corners[name], data, pinchoff, measures, out)
            sigmas = carlo.result()
        report(corners, results, sigmas)
    except TableError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
