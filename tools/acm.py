#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

# The equations are those of the ACM model in Schneider and Galup-Montoro,
# "CMOS Analog Design Using All-Region MOSFET Modeling": F(i), VDSsat and gm/ID
# of the all-region model, and the common-mode input range (example 7.6) and
# input offset of the source-coupled pair, as worked in "Differential
# amplifier: source-coupled pair (lecture notes)", sections Common-mode input
# range and Input offset voltage. Voltages are referred to the bulk.

ROOT = Path(__file__).resolve().parent.parent
SOLVER_STEPS = 80
ROLES = ("pair", "tail", "switch")
SWITCH_VDS = 0.1   # V, the switch's drop at sae, where DIBL at L = 0.15 sets its threshold
BIAS_WINDOW = 2.0  # I_S is fitted over currents within this factor of the device's own at sae
BIAS_SPAN = 0.15   # V, the narrowest VP span of a slope, about seven gate steps of the pinch-off sweep
BIAS_PASSES = 3
SA_OP_FIGURES = "sa_op_figures.txt"   # written by benches/sa_op.sp in its run folder
SA_OP_NAMES = ("i_tail_ua", "side_op_ua", "side_onset_ua", "vd_mv", "rbl_sae_mv", "rbl_onset_mv", "sae_op_mv",
               "vs_margin_mv", "vd_margin_mv")


class ModelError(Exception):
    pass


# ACM EQUATIONS
def uccm(level):
    """F(i) = (VP - V) / UT for the inversion level i at a channel end."""
    if level <= 0:
        raise ModelError(f"inversion level {level} is not positive")
    root = math.sqrt(1.0 + level)
    return root - 2.0 + math.log(root - 1.0)


def uccm_inverse(potential):
    """The inversion level i at which F(i) equals potential."""
    # With s = sqrt(1 + i) - 1 the relation is ln s + s = F + 1, which Newton
    # solves on u = ln s from either side, because the left side is convex in u.
    target = potential + 1.0
    u = target if target < 1.0 else math.log(target)
    for _ in range(SOLVER_STEPS):
        step = (u + math.exp(u) - target) / (1.0 + math.exp(u))
        u -= step
        if abs(step) < 1e-13:
            break
    s = math.exp(u)
    return s * s + 2.0 * s


def inversion_level(current, isq, w, l):
    return current / (isq * w / l)


def saturation_voltage(level, ut):
    return ut * (math.sqrt(1.0 + level) + 3.0)


def gm_over_id(level, n, ut):
    return 2.0 / (n * ut * (1.0 + math.sqrt(1.0 + level)))


def c1(vth, n, level, ut):
    return vth / n + ut * uccm(level)


def common_mode_range(vth, n, level, ut, vs_min, vd, vdsat=None):
    """Lowest and highest gate voltage that keep the tail and the pair saturated."""
    if vdsat is None:
        vdsat = saturation_voltage(level, ut)
    constant = c1(vth, n, level, ut)
    return n * (vs_min + constant), n * (vd - vdsat + constant)


def source_voltage(vg, vth, n, level, ut):
    """Source of a saturated device at level i with its gate at vg."""
    return vg / n - c1(vth, n, level, ut)


def triode_source(current, vg, vd, vth, n, isq, w, l, ut):
    """Source voltage of a device passing current with its drain at vd, from
    ID = IS (if - ir). Returns 0 when it can't pass the current with its source
    at the bulk."""
    specific = isq * w / l
    pinchoff = (vg - vth) / n
    reverse = uccm_inverse((pinchoff - vd) / ut)

    def passed(vs):
        return specific * (uccm_inverse((pinchoff - vs) / ut) - reverse)

    if passed(0.0) < current:
        return 0.0
    low, high = 0.0, vd
    for _ in range(SOLVER_STEPS):
        middle = 0.5 * (low + high)
        if passed(middle) > current:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def offset_terms(dvth, dis_over_is, level, n, ut):
    """Threshold and specific-current terms of Vos = dVth - (n UT / 2) (sqrt(1 + if) + 1) dIS / IS."""
    return dvth, -(n * ut / 2.0) * (math.sqrt(1.0 + level) + 1.0) * dis_over_is


def offset_bound(dvth, dis_over_is, level, n, ut):
    """Both terms added by magnitude, the worst case of the two mismatches."""
    threshold, current = offset_terms(dvth, dis_over_is, level, n, ut)
    return abs(threshold) + abs(current)


def offset_sigma(sigma_dvth, sigma_dis_over_is, level, n, ut):
    """Independent mismatches add by root sum of squares."""
    threshold, current = offset_terms(sigma_dvth, sigma_dis_over_is, level, n, ut)
    return math.hypot(threshold, current)


# INPUTS
def read_parameters(path):
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing; run tools/gmid.py to make it")
    try:
        table = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"can't read {path}: {error}") from None
    if not isinstance(table, dict):
        raise ModelError(f"{path} holds no table of devices")
    return table


def device_parameters(table, device, length, source):
    try:
        entry = table[device][f"{length:g}"]
    except (KeyError, TypeError):
        raise ModelError(f"{source} has no entry for {device} at L = {length:g} um") from None
    return checked_parameters(entry, f"{source}, {device} at L = {length:g} um")


def checked_parameters(entry, where):
    try:
        values = {key: float(entry[key]) for key in ("isq_a", "n", "vth_v")}
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"{where} has no usable isq_a, n and vth_v") from None
    if not (values["isq_a"] > 0 and 1.0 <= values["n"] < 5.0 and 0 < values["vth_v"] < 2.0):
        raise ModelError(f"{where} has implausible parameters: {values}")
    return values


def read_sizes(path):
    """Pair, tail and switch sizes from the sense amplifier's own subcircuit."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"can't read {path}: {error.strerror}") from None
    devices = {}
    pattern = r"^(x\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__(\w+)\s+w=([\d.]+)\s+l=([\d.]+)"
    for name, model, w, l in re.findall(pattern, text, re.M | re.I):
        devices[name.lower()] = (model, float(w), float(l))
    fingers = sorted(name for name in devices if name.startswith("xin_p"))
    for name in ("xtail", "xsw"):
        if name not in devices:
            raise ModelError(f"{path} has no device {name}")
    if not fingers:
        raise ModelError(f"{path} has no input pair fingers xin_p*")
    if len({devices[name] for name in fingers}) != 1:
        raise ModelError(f"the input pair fingers in {path} differ in size")
    return {"pair": devices[fingers[0]], "fingers": len(fingers), "tail": devices["xtail"], "switch": devices["xsw"]}


# SENSE AMPLIFIER AT SAE
def role_parameters(table, sizes, source):
    return {role: device_parameters(table, sizes[role][0], sizes[role][2], source) for role in ROLES}


def sense_amplifier(roles, sizes, corner, tail_current, vd, current_mismatch, gate=None, switch_gate=None,
                    side_current=None):
    """The pair's gates and sae are at vdd, and each side of the pair carries
    half the tail current, unless gate, switch_gate and side_current are given."""
    vdd, ut = corner["vdd"], gmid.thermal_voltage(corner["temp"])
    vcm = vdd if gate is None else gate
    vsae = vdd if switch_gate is None else switch_gate
    pair_model, pair_w, pair_l = sizes["pair"]
    tail_model, tail_w, tail_l = sizes["tail"]
    switch_model, switch_w, switch_l = sizes["switch"]
    pair, tail, switch = (roles[role] for role in ROLES)
    side_w = pair_w * sizes["fingers"]

    # operating point
    side = tail_current / 2.0 if side_current is None else side_current
    pair_level = inversion_level(side, pair["isq_a"], side_w, pair_l)
    tail_level = inversion_level(tail_current, tail["isq_a"], tail_w, tail_l)
    pair_vdsat = saturation_voltage(pair_level, ut)
    tail_vdsat = saturation_voltage(tail_level, ut)
    vs = source_voltage(vcm, pair["vth_v"], pair["n"], pair_level, ut)
    vtail = triode_source(tail_current, vsae, vs, switch["vth_v"], switch["n"], switch["isq_a"],
                          switch_w, switch_l, ut)
    vs_min = tail_vdsat + (vs - vtail)
    low, high = common_mode_range(pair["vth_v"], pair["n"], pair_level, ut, vs_min, vd, pair_vdsat)

    # offset, kit threshold term with one draw per finger
    sigma_dvth = gmid.predicted_pair_sigma(pair_model, pair_w, pair_l) / math.sqrt(sizes["fingers"])
    per_percent = abs(offset_terms(0.0, 0.01, pair_level, pair["n"], ut)[1])
    sigma = offset_sigma(sigma_dvth, current_mismatch, pair_level, pair["n"], ut)

    return {
        "ut_mv": ut * 1e3,
        "if_pair": pair_level,
        "gmid_pair": gm_over_id(pair_level, pair["n"], ut),
        "vdsat_pair_mv": pair_vdsat * 1e3,
        "if_tail": tail_level,
        "gmid_tail": gm_over_id(tail_level, tail["n"], ut),
        "vdsat_tail_mv": tail_vdsat * 1e3,
        "c1_mv": c1(pair["vth_v"], pair["n"], pair_level, ut) * 1e3,
        "vs_mv": vs * 1e3,
        "vtail_mv": vtail * 1e3,
        "switch_drop_mv": (vs - vtail) * 1e3,
        "vcm_min_mv": low * 1e3,
        "vcm_max_mv": high * 1e3,
        "vs_margin_mv": (vtail - tail_vdsat) * 1e3,
        "vd_margin_mv": (vd - vs - pair_vdsat) * 1e3,
        "sigma_dvth_mv": sigma_dvth * 1e3,
        "current_term_mv_per_pct": per_percent * 1e3,
        "sigma_vos_mv": sigma * 1e3,
        "vos_3sigma_mv": 3 * sigma * 1e3,
    }


# AGAINST SA_OP
def own_bias(roles, sizes, corner, measured):
    """Current window (A) of each role's I_S fit and VP span (V) of its
    slope, in the order of ROLES, at sa_op's instant: the pair at its own
    finger current and gate, the switch at the tail current and sae, and the
    tail at its current with its source at the bulk."""
    ut = gmid.thermal_voltage(corner["temp"])
    tail_current = measured["i_tail_ua"] * 1e-6
    finger_current = measured["side_op_ua"] * 1e-6 / sizes["fingers"]
    if not (tail_current > 0 and finger_current > 0):
        raise ModelError("the tail and pair currents at sae must be positive")
    _, tail_w, tail_l = sizes["tail"]
    tail_level = inversion_level(tail_current, roles["tail"]["isq_a"], tail_w, tail_l)
    pinchoff = {"pair": (measured["rbl_sae_mv"] * 1e-3 - roles["pair"]["vth_v"]) / roles["pair"]["n"],
                "tail": ut * uccm(tail_level),
                "switch": (measured["sae_op_mv"] * 1e-3 - roles["switch"]["vth_v"]) / roles["switch"]["n"]}
    currents = {"pair": finger_current, "tail": tail_current, "switch": tail_current}
    windows = [(currents[role] / BIAS_WINDOW, currents[role] * BIAS_WINDOW) for role in ROLES]
    spans = [(0.0, max(pinchoff[role], BIAS_SPAN)) for role in ROLES]
    return windows, spans


def read_sa_op(path):
    """The figures that sa_op writes for this check, one 'name value' a line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"can't read {path}: {error.strerror}") from None
    figures = {}
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        try:
            if len(words) != 2 or words[0] not in SA_OP_NAMES or words[0] in figures:
                raise ValueError
            figures[words[0]] = float(words[1])
            if not math.isfinite(figures[words[0]]):
                raise ValueError
        except ValueError:
            raise ModelError(f"{path} line {number} is not one new figure: {line.strip()!r}") from None
    missing = [name for name in SA_OP_NAMES if name not in figures]
    if missing:
        raise ModelError(f"{path} has no {', '.join(missing)}")
    if min(figures[name] for name in SA_OP_NAMES[:7]) <= 0:
        raise ModelError(f"{path} has a current or level that is not positive")
    return figures


def run_corner():
    """The corner of the sa_op run, from the variables that signoff sets for its post script."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        name = os.environ["SIGNOFF_CORNER"]
        corner = {"process": os.environ["SIGNOFF_PROCESS"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                  "temp": float(os.environ["SIGNOFF_TEMP"])}
    except KeyError as missing:
        raise ModelError(f"{missing.args[0]} is not set; run this as the post script of the sa_op bench") from None
    except ValueError:
        raise ModelError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    if not corner["process"].isalnum() or not 0.5 < corner["vdd"] < 2.0:
        raise ModelError(f"corner {name} has process {corner['process']!r} and vdd {corner['vdd']}")
    return folder, name, corner


def against_sa_op(tables, cell):
    folder, name, corner = run_corner()
    measured = read_sa_op(folder / SA_OP_FIGURES)
    sizes = read_sizes(cell)

    # ACM PARAMETERS AT THE RUN'S CORNER
    # The kit's models are binned by width, so each role is swept at its own
    # size rather than read from the 1 um tables. The switch works in triode,
    # so its gm/ID sweep is taken at its own small VDS.
    if tables is None:
        devices = [sizes[role] for role in ROLES]
        drains = [gmid.VDS, gmid.VDS, SWITCH_VDS]
        source = f"the sweeps in {folder / 'acm'}"
        sweeps = gmid.device_sweeps(corner, folder / "acm", devices, drains)
        found = gmid.swept_parameters(*sweeps, devices, drains, corner["temp"])

        # The short tail and switch do not follow one long-channel gm/ID curve
        # (I_S read from gm/ID rises four- to fivefold from 5 to 100 uA), and n
        # falls as VP rises. Each role is therefore fitted again at its own
        # current and pinch-off voltage at sae.
        for _ in range(BIAS_PASSES):
            roles = {role: checked_parameters(entry, f"{source}, {role}") for role, entry in zip(ROLES, found)}
            windows, spans = own_bias(roles, sizes, corner, measured)
            found = gmid.swept_parameters(*sweeps, devices, drains, corner["temp"], windows, spans)
        roles = {role: checked_parameters(entry, f"{source}, {role}") for role, entry in zip(ROLES, found)}
        extra = {"acm_switch_shift_mv": found[ROLES.index("switch")]["vth_shift_v"] * 1e3,
                 "acm_n_tail": roles["tail"]["n"], "acm_isq_tail_na": roles["tail"]["isq_a"] * 1e9}
    else:
        source = Path(tables) / f"acm_{name}.json"
        roles = role_parameters(read_parameters(source), sizes, source)
        extra = {}

    # Each margin is taken at sa_op's own instant and levels: the tail's when
    # the pair carries 80 % of the tail current, the pair's at latch onset.
    # The bitlines are below vdd by then, from kickback, and sae is still
    # rising.
    tail_current, vd = measured["i_tail_ua"] * 1e-6, measured["vd_mv"] * 1e-3
    at_op = sense_amplifier(roles, sizes, corner, tail_current, vd, 0.0,
                            gate=measured["rbl_sae_mv"] * 1e-3, switch_gate=measured["sae_op_mv"] * 1e-3,
                            side_current=measured["side_op_ua"] * 1e-6)
    at_onset = sense_amplifier(roles, sizes, corner, tail_current, vd, 0.0,
                               gate=measured["rbl_onset_mv"] * 1e-3, switch_gate=measured["sae_op_mv"] * 1e-3,
                               side_current=measured["side_onset_ua"] * 1e-6)
    return {
        "acm_n_pair": roles["pair"]["n"],
        "acm_if_pair": at_op["if_pair"],
        "acm_vs_mv": at_op["vs_mv"],
        "acm_vtail_mv": at_op["vtail_mv"],
        "acm_vs_onset_mv": at_onset["vs_mv"],
        "acm_vs_margin_mv": at_op["vs_margin_mv"],
        "acm_vd_margin_mv": at_onset["vd_margin_mv"],
        "acm_vs_error_mv": at_op["vs_margin_mv"] - measured["vs_margin_mv"],
        "acm_vd_error_mv": at_onset["vd_margin_mv"] - measured["vd_margin_mv"],
        **extra,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="ACM operating point, common-mode range and offset of the sense amplifier")
    parser.add_argument("--corner")
    parser.add_argument("--tail-ua", type=float, help="tail current at sae (sa_op's i_tail_ua)")
    parser.add_argument("--vd-mv", type=float, help="pair drain voltage at latch onset (sa_op's vd_mv)")
    parser.add_argument("--current-mismatch-pct", type=float, default=0.0,
                        help="sigma of dIS/IS of the pair; the kit models none")
    parser.add_argument("--against-sa-op", action="store_true",
                        help="post script of sa_op: the margins at the run's own corner and tail current, "
                             "less the margins that sa_op measured")
    parser.add_argument("--tables", help="folder of acm_CORNER.json; default build/tables, and with "
                                         "--against-sa-op a sweep at the run's corner")
    parser.add_argument("--limits", default=str(ROOT / "signoff/sram.limits.toml"))
    parser.add_argument("--cell", default=str(ROOT / "cells/sense_amp.sp"))
    args = parser.parse_args(argv)

    if not args.against_sa_op and (args.corner is None or args.tail_ua is None or args.vd_mv is None):
        parser.error("--corner, --tail-ua and --vd-mv are required without --against-sa-op")
    try:
        if args.against_sa_op:
            figures = against_sa_op(args.tables, args.cell)
        else:
            corner, sizes, figures = corner_figures(args)
    except (ModelError, gmid.TableError) as error:
        print(f"acm: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"acm: can't read the kit's mismatch expression: {error}", file=sys.stderr)
        return 1

    if not args.against_sa_op:
        model, w, l = sizes["pair"]
        print(f"acm {args.corner}: {corner['vdd']:g} V, {corner['temp']:g} C, tail {args.tail_ua:g} uA, "
              f"VD {args.vd_mv:g} mV, pair {model} {sizes['fingers']} x {w:g}/{l:g} a side, gates at vdd")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def corner_figures(args):
    """The corner, the amplifier's sizes and its figures at the given tail current and VD."""
    if not (args.tail_ua > 0 and args.vd_mv > 0 and args.current_mismatch_pct >= 0):
        raise ModelError("tail current and VD must be positive and the current mismatch not negative")
    corners = gmid.read_corners(args.limits)
    if args.corner not in corners:
        raise ModelError(f"no corner {args.corner} in {args.limits}")
    path = Path(args.tables or ROOT / "build/tables") / f"acm_{args.corner}.json"
    table = read_parameters(path)
    sizes = read_sizes(args.cell)
    figures = sense_amplifier(role_parameters(table, sizes, path), sizes, corners[args.corner],
                              args.tail_ua * 1e-6, args.vd_mv * 1e-3, args.current_mismatch_pct / 100.0)
    return corners[args.corner], sizes, figures


if __name__ == "__main__":
    sys.exit(main())
