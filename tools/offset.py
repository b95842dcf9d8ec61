#!/usr/bin/env python3
import argparse
import os
import re
import select
import subprocess
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402

# The offset is the input differential v(inp) - v(inn) (rbl - rblb in the
# column) at which the decision flips: below it outp falls and q = 0, above it
# outn falls and q = 1. A positive offset means inp must sit higher to win.
# In the column the bitlines float, as in a read, and the differential is the
# one read as sae starts to rise, so what sae and the tail couple into the
# bitlines after that counts as offset.

BRACKET_V = 0.040
RESOLUTION_V = 0.001
WIDENINGS = 3
LEAN_START = 0.3       # fall of the outputs' mean that starts the evaluation
LEAN_FRACTION = 0.6    # share of the time to resolve at which the lean is read
STEP_WAIT_S = 600      # hang guard on one reply of ngspice, not a loop limit

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"undefined parameter|unable to open|cannot open|is not a valid|too (few|many) parameters|"
                   r"no circuit loaded|circuit not parsed|no such file", re.I)

# COLUMN BENCH
BITCELLS = 16
CWIRE_PER_CELL_F = 0.25e-15   # estimated read-bitline wire per cell pitch and line
DRIVE_F = 25e-15              # charge per volt of the bitline pulses, under one bitline
PRESET_V = 0.2                # first read, one bitline low, sets the previous decision
SOURCE_OHMS = 5e3             # the other columns' bitline drive
SENSE_START = 0.1             # share of vdd on sae at which the differential is read
FIRST_PULSE_S = 2.5e-9        # bitline pulses start after pre_n has risen
SECOND_PULSE_S = 15.5e-9
PULSE_S = 0.9e-9              # flat top plus one edge, so charge = current x PULSE_S
EDGE_S = 50e-12
# The first read's pulse goes on 1.4 ns into sae, as a read stack would. At
# sf_cold a slow sample's amplifier, with the pulse ended before sae, had not
# set q before sae fell.
PRESET_PULSE_S = 3.0e-9
HALVINGS = 30                 # bound on the search's steps after its bracket
# q is read just before the second read. At sf_cold a slow mismatch sample's
# first decision reached q only after sae had fallen.
PREVIOUS_CHECK_S = 16.5e-9
LEAN_FROM_S = 16.5e-9         # outputs reset at every corner, sae not yet risen
AMPLIFIER_OUTPUTS = ("v(xcolumn.outp)", "v(xcolumn.outn)")
OTHER_COLUMNS = 15            # colperiph instances sharing vbn and sae, as in the macro
OTHER_SPLIT_V = 0.2           # their bitlines part by this in both reads, so they decide firmly
STEP_WINDOW_S = 2e-9          # vbn is watched this long after sae starts to rise
BIAS_PROBES = ("v(vbn)", "v(sae)")
BITLINE_PROBES = ("v(rbl)", "v(rblb)")
# Bounding the step to 50 ps instead of 10 ps moved six ff_hot samples by
# 0.4 mV at most, under the search's resolution, and ran 2.6 times faster.
COLUMN_TRAN = "10p 25n 0 50p"


class OffsetError(Exception):
    pass


# NGSPICE IN PIPE MODE
class Sampler:
    """One ngspice process for one sample, stepped through alterparam, reset and tran."""

    starts = 0

    def __init__(self, deck, folder, tran, probes, decide, settings=()):
        self.folder = Path(folder).resolve()
        self.tran, self.probes, self.decide_vectors = tran, probes, decide
        self.steps = 0
        self.log = open(self.folder / "ngspice.log", "w")
        environment = dict(os.environ)
        if "SPICE_USERINIT_DIR" not in environment:
            (self.folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
            environment["SPICE_USERINIT_DIR"] = str(self.folder)
        try:
            self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", str(Path(deck).resolve())], cwd=self.folder, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError as missing:
            raise OffsetError(f"can't start ngspice: {missing.filename} not found") from None
        Sampler.starts += 1
        self.buffer = b""
        self.command([f"alterparam {name}={value}" for name, value in settings])

    def command(self, lines):
        self.steps += 1
        marker = f"offset-step-{self.steps}-done"
        text = "\n".join([*lines, f"echo {marker}", ""])
        self.log.write(text)
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            raise OffsetError("ngspice exited early; see " + str(self.folder / "ngspice.log")) from None
        reply = self._read_until(marker)
        self.log.write(reply)
        self.log.flush()
        for line in reply.split("\n"):
            if ERROR.search(line):
                raise OffsetError(f"ngspice: {line.strip()[:160]}")
        return reply

    def _read_until(self, marker):
        handle = self.process.stdout.fileno()
        while True:
            lines = self.buffer.decode(errors="replace").split("\n")
            if marker in (line.strip() for line in lines[:-1]):
                self.buffer = b""
                return "\n".join(lines)
            ready, _, _ = select.select([handle], [], [], STEP_WAIT_S)
            if not ready:
                raise OffsetError(f"ngspice gave no reply in {STEP_WAIT_S} s")
            chunk = os.read(handle, 65536)
            if not chunk:
                raise OffsetError("ngspice exited early: " + self.buffer.decode(errors="replace").strip()[-160:].replace("\n", " | "))
            self.buffer += chunk

    def decide(self, differential):
        raw = self.folder / "step.raw"
        raw.unlink(missing_ok=True)
        self.command([f"alterparam vdiff={differential:.7g}", "reset", f"tran {self.tran}",
                      f"write {raw} {' '.join(self.probes)}"])
        return self.decide_vectors(rawfile.read_raw(raw))

    def close(self):
        try:
            self.process.stdin.write(b"quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=60)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.process.kill()
            self.process.wait()
        self.log.close()


# SEARCH
class Decision(NamedTuple):
    high: bool
    trace: tuple = None      # (time, outp, outn) of the deciding read, for the lean
    measured: float = None   # rbl - rblb as sae starts to rise, where the bench reads it


def _evaluation(decision):
    """(start, time to resolve) of a read's outputs, or None when they don't part."""
    if decision.trace is None:
        return None
    time, outp, outn = decision.trace
    mean = 0.5 * (outp + outn)
    started = np.flatnonzero(mean < (1 - LEAN_START) * mean[0])
    resolved = np.flatnonzero(np.abs(outp - outn) > 0.5 * mean[0])
    if len(started) == 0 or len(resolved) == 0 or resolved[0] <= started[0]:
        return None
    return time[started[0]], time[resolved[0]] - time[started[0]]


def lean_delay(*decisions):
    """LEAN_FRACTION of the reads' mean time to resolve, counted from the start of evaluation."""
    spans = [_evaluation(decision) for decision in decisions]
    if any(span is None for span in spans):
        return None
    return LEAN_FRACTION * float(np.mean([span for _, span in spans]))


def lean(decision, delay):
    """outp - outn at delay after the start of evaluation, or None."""
    evaluation = _evaluation(decision)
    if evaluation is None or delay is None:
        return None
    time, outp, outn = decision.trace
    return float(np.interp(evaluation[0] + delay, time, outp - outn))


def lean_guess(low, low_lean, high, high_lean):
    """Where the lean interpolates to zero between the bracket's ends, or None if they don't straddle it."""
    if low_lean is None or high_lean is None or not low_lean < 0 < high_lean:
        return None
    return low + (high - low) * low_lean / (low_lean - high_lean)


def search(decide, center=0.0, report=lambda *args: None):
    """The differential at which decide(v).high turns from False to True, within RESOLUTION_V.

    After the bracket's ends, the probes sit at the lean guess g plus or minus
    (2^k - 1) half resolutions, starting at g - 1/2 and moving away from g on
    the side the decisions point to. Once the flip is enclosed, or without a
    guess, the bracket is halved, so a misleading lean costs steps but never
    the answer.

    Where the decisions carry the measured differential, the search goes on
    until the measured values at the bracket's ends are also within
    RESOLUTION_V, and returns their midpoint.
    """
    def probe(differential):
        decision = decide(differential)
        if not isinstance(decision, Decision):
            decision = Decision(bool(decision))
        report(differential, decision)
        return decision

    low, high = center - BRACKET_V / 2, center + BRACKET_V / 2
    at_low, at_high = probe(low), probe(high)
    widenings = 0
    while at_low.high == at_high.high:
        if widenings == WIDENINGS:
            raise OffsetError(f"decision is {'high' if at_low.high else 'low'} from {low * 1e3:+.1f} to {high * 1e3:+.1f} mV "
                              f"after {WIDENINGS} widenings")
        widenings += 1
        width = high - low
        if at_low.high:
            high, at_high = low, at_low
            low = low - 2 * width
            at_low = probe(low)
        else:
            low, at_low = high, at_high
            high = high + 2 * width
            at_high = probe(high)
    if at_low.high and not at_high.high:
        raise OffsetError("decision falls as the differential rises: inputs or outputs swapped")

    measured = at_low.measured is not None and at_high.measured is not None
    if measured and not at_low.measured < at_high.measured:
        raise OffsetError(f"measured differential {at_low.measured * 1e3:+.2f} mV at the drive {low * 1e3:+.1f} mV "
                          f"is not below {at_high.measured * 1e3:+.2f} mV at {high * 1e3:+.1f} mV")

    def wide():
        if high - low > RESOLUTION_V * (1 + 1e-9):
            return True
        return measured and abs(at_high.measured - at_low.measured) > RESOLUTION_V * (1 + 1e-9)

    delay = lean_delay(at_low, at_high)
    guess = lean_guess(low, lean(at_low, delay), high, lean(at_high, delay))
    reach, direction = (1, -1) if guess is not None else (None, 0)
    margin = 1e-3 * RESOLUTION_V
    halvings = 0
    while wide():
        if halvings == HALVINGS:
            width = abs(at_high.measured - at_low.measured) if measured else high - low
            raise OffsetError(f"bracket still {width * 1e3:.2f} mV wide after {HALVINGS} steps")
        halvings += 1
        position = None if reach is None else guess + direction * reach * RESOLUTION_V / 2
        if position is None or not low + margin < position < high - margin:
            reach, position = None, 0.5 * (low + high)
        decision = probe(position)
        high_side = decision.high
        if high_side:
            high, at_high = position, decision
        else:
            low, at_low = position, decision
        if reach is None:
            continue
        side = -1 if high_side else 1
        if side == direction:
            reach = 2 * reach + 1
        elif reach == 1 and direction == -1:
            direction = 1
        else:
            reach = None
    if measured:
        return 0.5 * (at_low.measured + at_high.measured)
    return 0.5 * (low + high)


def measure(sampler, start, histories=((None, None),)):
    """The offset after each (previous, decide) history in turn, all in the sampler's one process."""
    steps = []

    def report(differential, decision):
        steps.append(differential)
        read = "" if decision.measured is None else f", {decision.measured * 1e3:+8.3f} mV at sae,"
        print(f"step {len(steps)}: {differential * 1e3:+8.3f} mV{read} decides {'high' if decision.high else 'low'}",
              file=sys.stderr)

    offsets = []
    try:
        for previous, decide in histories:
            if previous is not None:
                print(f"previous decision before every step: q = {previous}", file=sys.stderr)
                sampler.command([f"alterparam previous={previous}"])
                sampler.decide_vectors = decide
            offsets.append(search(sampler.decide, report=report))
    finally:
        sampler.close()
    return offsets, time.monotonic() - start


def worst(offsets):
    """The offset of largest magnitude, the first of equals."""
    return max(offsets, key=abs)


# DECISIONS
def latch_decision(vdd):
    def decide(vectors):
        outp, outn = vectors["v(outp)"], vectors["v(outn)"]
        difference = outp[-1] - outn[-1]
        if abs(difference) < 0.5 * vdd:
            raise OffsetError(f"latch unresolved at the end of the step (outp - outn = {difference:.3f} V)")
        return Decision(bool(difference > 0), (vectors["time"], outp, outn))
    return decide


def differential_at_sense(time, rbl, rblb, sae, vdd, after=LEAN_FROM_S):
    """rbl - rblb, in V, where sae first rises through SENSE_START of vdd after `after`."""
    time, rbl, rblb, sae = (np.asarray(vector, dtype=float) for vector in (time, rbl, rblb, sae))
    if not len(time) == len(rbl) == len(rblb) == len(sae) or len(time) < 2:
        raise OffsetError("rbl, rblb and sae do not share the time axis")
    low = sae < SENSE_START * vdd
    rising = np.flatnonzero(low[:-1] & ~low[1:] & (time[1:] > after))
    if len(rising) == 0:
        raise OffsetError(f"sae does not rise through {SENSE_START:g} vdd after {after * 1e9:.1f} ns")
    index = rising[0]
    start = np.interp(SENSE_START * vdd, sae[index:index + 2], time[index:index + 2])
    return float(np.interp(start, time, rbl - rblb))


def column_probes(with_lean=True):
    """The vectors that column_decision reads."""
    return ["v(q)", *BIAS_PROBES, *BITLINE_PROBES, *(AMPLIFIER_OUTPUTS if with_lean else ())]


def column_decision(vdd, previous, with_lean=True):
    def decide(vectors):
        time = vectors["time"]
        held = float(np.interp(PREVIOUS_CHECK_S, time, vectors["v(q)"]))
        if abs(held - previous * vdd) > 0.1 * vdd:
            raise OffsetError(f"first read left q at {held:.3f} V, not the previous decision q = {previous}")
        # Next to the threshold the amplifier can still be resolving at the
        # end of the window. Such a step lies within the resolution of the
        # flip, so q is taken by its side of vdd/2 and the step is logged.
        q = vectors["v(q)"][-1]
        if abs(q - 0.5 * vdd) < 0.4 * vdd:
            print(f"note: q at {q:.3f} V at the end of the read, taken by its side of vdd/2", file=sys.stderr)
        trace = None
        if with_lean:
            second = time > LEAN_FROM_S
            trace = tuple(vector[second] for vector in (time, *(vectors[name] for name in AMPLIFIER_OUTPUTS)))
        measured = differential_at_sense(time, vectors["v(rbl)"], vectors["v(rblb)"], vectors["v(sae)"], vdd)
        return Decision(bool(q > 0.5 * vdd), trace, measured)
    return decide


# BIAS STEP
def vbn_step(time, vbn, sae, vdd, after=LEAN_FROM_S):
    """Largest excursion of vbn, in V, within STEP_WINDOW_S of sae leaving 10 % of vdd after `after`."""
    time, vbn, sae = (np.asarray(vector, dtype=float) for vector in (time, vbn, sae))
    if not len(time) == len(vbn) == len(sae) or len(time) < 2:
        raise OffsetError("vbn and sae do not share the time axis")
    low = sae < 0.1 * vdd
    rising = np.flatnonzero(low[:-1] & ~low[1:] & (time[1:] > after))
    if len(rising) == 0:
        raise OffsetError(f"sae does not rise after {after * 1e9:.1f} ns")
    index = rising[0]
    start = np.interp(0.1 * vdd, sae[index:index + 2], time[index:index + 2])
    stop = start + STEP_WINDOW_S
    if time[-1] < stop:
        raise OffsetError(f"the read ends {(stop - time[-1]) * 1e9:.2f} ns before the vbn window does")
    before = float(np.interp(start, time, vbn))
    window = (time >= start) & (time <= stop)
    return float(np.max(np.abs(vbn[window] - before)))


def recording_steps(decide, vdd, steps):
    """decide, which also appends each read's vbn step to steps."""
    def wrapped(vectors):
        steps.append(vbn_step(vectors["time"], vectors["v(vbn)"], vectors["v(sae)"], vdd))
        return decide(vectors)
    return wrapped


# DECKS
def latch_deck(path, folder, process, temp, vdd):
    deck = folder / "offset.sp"
    deck.write_text(f"* offset of {path.name}, generated by tools/offset.py\n"
                    f".lib {KIT}/sky130.lib.spice {process}\n.temp {temp}\n.param vdd={vdd}\n"
                    f".include {path.resolve()}\n.end\n")
    return deck


def defined(netlist, cell):
    return re.search(rf"(?im)^\.subckt\s+{cell}\s", netlist) is not None


def has_amplifier_outputs(netlist):
    """Whether colperiph's own nets include outp and outn, which an extracted column may have lost."""
    body = re.search(r"(?ims)^\.subckt\s+colperiph\s(.*?)^\.ends", netlist)
    nets = set(re.findall(r"[^\s=]+(?=\s|$)", body.group(1).lower())) if body else set()
    return {"outp", "outn"} <= nets


def stage(width):
    """Size and junctions of a driver stage's device, with end contacts of 0.29 um."""
    return f"w={width:.4g} l=0.15 ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}"


def pulse_points(first, second):
    """PWL points of a bitline's two current pulses, in amps per volt of first and second."""
    points = []
    for start, length, volts in ((FIRST_PULSE_S, PRESET_PULSE_S, first), (SECOND_PULSE_S, PULSE_S, second)):
        level = f"{{amps_per_volt*{volts}}}"
        points += [f"{start * 1e9:g}n 0", f"{(start + EDGE_S) * 1e9:g}n {level}",
                   f"{(start + length) * 1e9:g}n {level}", f"{(start + length + EDGE_S) * 1e9:g}n 0"]
    return " ".join(points)


def column_deck(folder, header, netlist, previous, root=ROOT, others=OTHER_COLUMNS):
    """One colperiph with the array's read-bitline loads, a first read that leaves q = previous, then a read at vdiff.

    others more colperiph instances share vbn and sae, as in the macro.
    """
    text = netlist.read_text()
    if not defined(text, "colperiph"):
        raise OffsetError(f"{netlist} defines no colperiph")
    includes = [f".include {header}", f".include {netlist}"]
    for cell in ("sa_bias", "bitcell"):
        if not defined(text, cell):
            path = root / f"cells/{cell}.sp"
            if not path.exists():
                raise OffsetError(f"{cell} is neither in {netlist} nor at {path}")
            includes.append(f".include {path}")

    lines = ["* sense-amplifier offset in one column, generated by tools/offset.py", *includes,
             ".param vdiff=0",
             f".param preset={PRESET_V}",
             f".param previous={previous}",
             "vsupply vdd 0 {vdd}",
             "vground vss 0 0",
             "ven en 0 {vdd}",
             "vwrite wr_q 0 0",
             "vdata d 0 0",
             "vwordline wl 0 0"]

    # CONTROLS
    # Both enables come through kit inverter pairs, so their edges are real.
    # pre_n rises at 2 and 15 ns and falls at 9 ns, and sae fires at 4 and 17 ns.
    # The first read holds sae for 5 ns. At sf_cold a 1.5 ns pulse ended
    # before the output latch had taken the amplifier's decision, and with the
    # string bias's 19 to 28 uA tail at the 1.2 V corners 3 ns was too short
    # for some mismatch samples.
    # The second read runs to 25 ns, 8 ns of sae, because a slow mismatch
    # sample at sf_cold still left its outputs part-regenerated after 5 ns.
    # The amplifier resets for 8 ns between the reads, about as long as the
    # macro's low phase gives it. With 3 ns the slow pfets at sf_cold left it
    # part-reset, and the previous decision moved the flip by 11 mV.
    # The last stage is sized to the columns it drives, 6.72/13.44 um for 16,
    # so that a lone column sees the same edges as one of 16. The kick that sae
    # couples into the floating bitlines lands with that edge.
    lines += ["vpre pre_src 0 pwl(0 0 2n 0 2.05n {vdd} 9n {vdd} 9.05n 0 15n 0 15.05n {vdd})",
              "vsae sae_src 0 pwl(0 0 4n 0 4.05n {vdd} 9n {vdd} 9.05n 0 17n 0 17.05n {vdd})"]
    share = (1 + others) / (1 + OTHER_COLUMNS)
    for name in ("pre", "sae"):
        node_in, node_mid, node_out = f"{name}_src", f"{name}_mid", "pre_n" if name == "pre" else "sae"
        lines += [f"x{name}1n {node_mid} {node_in} vss vss sky130_fd_pr__nfet_01v8 {stage(1.68)}",
                  f"x{name}1p {node_mid} {node_in} vdd vdd sky130_fd_pr__pfet_01v8 {stage(3.36)}",
                  f"x{name}2n {node_out} {node_mid} vss vss sky130_fd_pr__nfet_01v8 {stage(6.72 * share)}",
                  f"x{name}2p {node_out} {node_mid} vdd vdd sky130_fd_pr__pfet_01v8 {stage(13.44 * share)}"]

    # BITLINE DRIVE
    # The bitlines float after precharge, as in a read. A current pulse on
    # one line sets the differential: rbl for q = 0 and rblb for q = 1 in the
    # first read, and in the second, ended before sae rises, rbl or rblb as
    # vdiff is negative or positive. DRIVE_F only scales the pulse, since the
    # differential is read off the bitlines.
    lines += [f".param amps_per_volt={DRIVE_F / PULSE_S:.6g}",
              "irbl rbl 0 pwl(0 0 " + pulse_points("preset*(1-previous)", "max(0,-vdiff)") + ")",
              "irblb rblb 0 pwl(0 0 " + pulse_points("preset*previous", "max(0,vdiff)") + ")"]

    # COLUMN AND ARRAY LOAD
    lines += ["xbias vss en vbn vdd vss sa_bias",
              "xcolumn pre_n sae vbn wr_q d q rbl rblb wbl wblb vdd vdd vss colperiph",
              "cload_q q 0 5f"]
    for index in range(BITCELLS):
        lines += [f"xcell{index} wl wl wbl wblb rbl rblb vdd vss bitcell",
                  f"cwire_rbl{index} rbl 0 {{{CWIRE_PER_CELL_F:g}*cwire}}",   # estimated wire, per cell pitch
                  f"cwire_rblb{index} rblb 0 {{{CWIRE_PER_CELL_F:g}*cwire}}"]

    # OTHER COLUMNS
    # They switch their tails on the same vbn and sae. Their bitlines have the
    # wire load alone and are held through SOURCE_OHMS, so that sae's
    # coupling into so small a load can't flip them; they part by
    # OTHER_SPLIT_V in both reads.
    lines += ["vdrive_other drive_other 0 pwl(0 {vdd} 2n {vdd} 2.1n {vdd-%g} 9n {vdd-%g} 9.1n {vdd} "
              "15n {vdd} 15.1n {vdd-%g})" % (OTHER_SPLIT_V, OTHER_SPLIT_V, OTHER_SPLIT_V)]
    for index in range(1, others + 1):
        other = f"other{index}"
        lines += [f"x{other} pre_n sae vbn wr_q d q_{other} rbl_{other} rblb_{other} wbl_{other} wblb_{other} vdd vdd vss colperiph",
                  f"rdrive_rbl_{other} rbl_{other} drive_other {SOURCE_OHMS:g}",
                  f"rdrive_rblb_{other} rblb_{other} vdd {SOURCE_OHMS:g}",
                  f"cwire_rbl_{other} rbl_{other} 0 {{{BITCELLS * CWIRE_PER_CELL_F:g}*cwire}}",
                  f"cwire_rblb_{other} rblb_{other} 0 {{{BITCELLS * CWIRE_PER_CELL_F:g}*cwire}}",
                  f"cwire_wbl_{other} wbl_{other} 0 {{{BITCELLS * CWIRE_PER_CELL_F:g}*cwire}}",
                  f"cwire_wblb_{other} wblb_{other} 0 {{{BITCELLS * CWIRE_PER_CELL_F:g}*cwire}}",
                  f"cload_q_{other} q_{other} 0 5f"]
    saved = column_probes(has_amplifier_outputs(text))
    lines += [".save " + " ".join(saved), ".end"]
    deck = folder / "offset.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def mismatch_only(text, keep):
    """The netlist with mult=1e9 on every kit device but those named CELL.INSTANCE in keep.

    The kit divides each device's threshold draw by sqrt(l w mult) and passes
    mult nowhere else, so the other devices keep their currents and the draws
    keep their order. Top-level devices are named .INSTANCE.
    """
    found, lines, cell = set(), [], ""
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
        elif words and words[0].lower() == ".ends":
            cell = ""
        elif words and words[0][0].lower() == "x" and re.search(r"\ssky130_fd_pr__\w+", line):
            name = f"{cell}.{words[0].lower()}"
            if name in keep:
                found.add(name)
            else:
                line += " mult=1e9"
        lines.append(line)
    missing = sorted(set(keep) - found)
    if missing:
        raise OffsetError(f"no kit device {', '.join(missing)} in the column netlist")
    return "\n".join(lines)


# MODES
def environment_value(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise OffsetError(f"{name} is not set; bench mode runs under signoff")
    return value


def previous_decisions(choice):
    """q before each step: 0 or 1 as given, or by the sample's seed, odd seeds after a 1.

    A nominal run has no seed and measures after both, since without mismatch
    the two must agree.
    """
    if choice in ("0", "1"):
        return (int(choice),)
    seed = os.environ.get("SIGNOFF_SEED", "")
    if seed == "":
        return (0, 1)
    try:
        return (int(seed) % 2,)
    except ValueError:
        raise OffsetError(f"SIGNOFF_SEED is {seed!r}, not an integer") from None


def bench(choice, keep=None):
    header = Path(environment_value("SIGNOFF_HEADER"))
    netlist = Path(environment_value("SIGNOFF_NETLIST"))
    folder = Path(environment_value("SIGNOFF_DIR"))
    vdd = float(environment_value("SIGNOFF_VDD"))
    environment_value("SIGNOFF_CWIRE")
    for path in (header, netlist):
        if not path.exists():
            raise OffsetError(f"{path} does not exist")
    if keep is not None:
        text = netlist.read_text()
        for cell in ("sa_bias", "bitcell"):
            if not defined(text, cell) and (ROOT / f"cells/{cell}.sp").exists():
                text += "\n" + (ROOT / f"cells/{cell}.sp").read_text()
        netlist = folder / "mismatch_only.spice"
        netlist.write_text(mismatch_only(text, {name.lower() for name in keep.split(",") if name}))
    lean = has_amplifier_outputs(netlist.read_text())
    if not lean:
        print(f"note: colperiph in {netlist} has no nets outp and outn, so the search halves without a lean guess", file=sys.stderr)
    steps = []
    histories = [(previous, recording_steps(column_decision(vdd, previous, with_lean=lean), vdd, steps))
                 for previous in previous_decisions(choice)]
    start = time.monotonic()
    # The other 15 columns make a run about ten times slower, too slow for 40
    # samples at five corners, so they load vbn in the nominal run, which
    # prints the step, and each mismatch sample runs one column on the bias.
    nominal = os.environ.get("SIGNOFF_SEED", "") == ""
    deck = column_deck(folder, header, netlist, histories[0][0], others=OTHER_COLUMNS if nominal else 0)
    if keep is not None:
        deck.write_text(mismatch_only(deck.read_text(), set()))
    probes = column_probes(lean)
    sampler = Sampler(deck, folder, COLUMN_TRAN, probes, histories[0][1])
    offsets, seconds = measure(sampler, start, histories)
    figures = {}
    if len(offsets) > 1:
        figures = {f"vos_q{previous}_mv": offset for (previous, _), offset in zip(histories, offsets)}
    if nominal:
        figures["vbn_step_mv"] = max(steps)
    return figures, worst(offsets), seconds


def deck_mode(args):
    start = time.monotonic()
    folder = Path(args.run)
    folder.mkdir(parents=True, exist_ok=True)
    path = Path(args.deck)
    if not path.exists():
        raise OffsetError(f"{path} does not exist")
    deck = latch_deck(path, folder, args.process, args.temp, args.vdd)
    settings = []
    for item in args.set:
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z]\w*", name):
            raise OffsetError(f"--set takes NAME=VALUE, not {item!r}")
        settings.append((name, value))
    sampler = Sampler(deck, folder, args.tran, ["v(outp)", "v(outn)"], latch_decision(args.vdd), settings)
    offsets, seconds = measure(sampler, start)
    return {}, offsets[0], seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description="sense-amplifier offset by bisection in one ngspice process")
    parser.add_argument("--bench", action="store_true", help="signoff command bench on colperiph")
    parser.add_argument("--previous", choices=("0", "1", "seed"), default="seed",
                        help="bench: q left by the first read, or alternated by the sample's seed (both in a nominal run)")
    parser.add_argument("--mismatch-only", metavar="CELL.DEVICE,...",
                        help="bench: keep the mismatch of these devices alone, to find the ones that set the offset")
    parser.add_argument("--deck", help="a latch deck with .param vdiff and nodes outp, outn")
    parser.add_argument("--set", action="append", default=[], help="NAME=VALUE, applied before the first step")
    parser.add_argument("--run", default=str(ROOT / "build/offset"))
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=1.5)
    parser.add_argument("--tran", default="5p 3n")
    args = parser.parse_args(argv)
    if args.bench == bool(args.deck):
        parser.error("give exactly one of --bench and --deck")
    try:
        histories, offset, seconds = bench(args.previous, args.mismatch_only) if args.bench else deck_mode(args)
    except (OffsetError, rawfile.RawError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    for name, value in histories.items():
        print(f"{name} = {value * 1e3:.3f}")
    print(f"vos_mv = {offset * 1e3:.3f}")
    print(f"seconds_per_sample = {seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
