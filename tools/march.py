"""March programs for the whole-macro benches: stimulus writer and checker.

python3 tools/march.py stimulus   types out the stimuli of the march, rw, leakage and first_read benches
python3 tools/march.py check NAME reads $SIGNOFF_DIR/NAME.raw and prints the bench's figures
"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import rawfile  # noqa: E402

ROWS = 16
BITS = 16
PERIOD_NS = 20.0
FIRST_EDGE_NS = 10.0
SETUP_NS = 10.5         # inputs valid this long before the rising edge, the pins' setup
HOLD_NS = 0.0           # and change again at the edge itself
EDGE_NS = 0.1
ACCESS_WINDOW_NS = 10.0
RESET_CYCLES = 3
PRESET_OPEN_NS = 0.5    # preset switches open, well before the first edge
PRESET_CHECK_NS = 9.0   # cells must still hold the preset here, before the first edge
GUARD_STEP_NS = 0.1     # largest time step in each timed read window
GUARD_WINDOW_NS = (0.3, 6.5)
CHECKERBOARD = 0xAAAA
IDLE_CYCLES = 4         # the idle period ahead of the first_read bench's second read


class Cycle:
    def __init__(self, op, address=0, word=0, timed=False):
        self.op = op            # "idle", "write" or "read"
        self.address = address
        self.word = word        # data written, or word expected on q
        self.timed = timed


# PROGRAMS

def checkerboard(row):
    return CHECKERBOARD if row % 2 == 0 else CHECKERBOARD ^ 0xFFFF


def march_program(phase):
    """Phase 0 presets the checkerboard, writes its inverse and reads it back; phase 1 the reverse."""
    mask = 0xFFFF if phase == 0 else 0
    written = [checkerboard(r) ^ mask for r in range(ROWS)]
    cycles = [Cycle("idle") for _ in range(RESET_CYCLES)]
    cycles += [Cycle("write", r, written[r]) for r in range(ROWS)]
    # Priming read of row 1, so that the first timed read (row 0) complements it.
    cycles.append(Cycle("read", 1, written[1]))
    cycles += [Cycle("read", r, written[r], timed=True) for r in range(ROWS)]
    preset = [written[r] ^ 0xFFFF for r in range(ROWS)]
    return cycles, preset


def onehot_program():
    """Writes 1 << r to each row r over an all-ones preset, then reads every row."""
    cycles = [Cycle("idle") for _ in range(RESET_CYCLES)]
    cycles += [Cycle("write", r, 1 << r) for r in range(ROWS)]
    cycles += [Cycle("read", r, 1 << r, timed=True) for r in range(ROWS)]
    preset = [0xFFFF] * ROWS
    return cycles, preset


WAKE_CYCLES = 5         # idle cycles after reset, ten clocked cycles before the first write


def own_word(row):
    """Each row's preset word: its number in both nibbles of the high byte, the complement below.

    Rows r and 15 - r hold complementary words, and their addresses differ in
    every bit.
    """
    high = row * 0x11
    return high << 8 | (0xFF ^ high)


# Read-back order of the first_read bench: each step flips two to four
# address bits.
READBACK_ORDER = (0, 15, 1, 14, 2, 13, 3, 12, 11, 4, 10, 5, 9, 6, 8, 7)


def first_read_program():
    """Wake-up cycles and two priming reads, then reads and writes after each kind of cycle, then every row read back.

    The run starts from the standby operating point, where vbn has drifted
    on its capacitor, so the reset and wake-up cycles, with the clock running,
    are the wake-up that the macro needs after power-up or a stopped clock.

    Every row starts with its own word, so that a write that reaches another
    row shows in the read-back. Successive accesses flip several address bits
    and the inputs are inverted outside their setup-to-hold window, so a
    latched address that settles late selects a wrong row. The last timed read
    that follows a read gives the settled vbn at sae against which the reads
    after a write or idle cycles are measured.
    """
    words = [own_word(r) for r in range(ROWS)]
    preset = list(words)
    cycles = [Cycle("idle") for _ in range(RESET_CYCLES + WAKE_CYCLES)]
    cycles += [Cycle("read", 1, words[1]), Cycle("read", 1, words[1])]
    # A write after a read, then a write after a write with every address
    # bit flipped, then the first read after a write.
    words[5], words[10] = 0xC3A5, 0xEDCB
    cycles += [Cycle("write", 5, words[5]), Cycle("write", 10, words[10]), Cycle("read", 10, words[10], timed=True)]
    cycles += [Cycle("idle") for _ in range(IDLE_CYCLES)]
    cycles += [Cycle("read", 13, words[13], timed=True), Cycle("read", 11, words[11], timed=True)]
    # A write after a read, to the row that holds the complement of q, so that
    # a read run by mistake in the write cycle flips every bit of q.
    cycles += [Cycle("write", 4, words[4]), Cycle("idle"), Cycle("read", 4, words[4], timed=True), Cycle("idle")]
    cycles += [Cycle("read", r, words[r], timed=True) for r in READBACK_ORDER]
    return cycles, preset


def edge_ns(k):
    return FIRST_EDGE_NS + k * PERIOD_NS


# STIMULUS

def input_levels(cycle):
    """Pin levels while a cycle's inputs are valid: ce, we, a[3:0], d[15:0]."""
    levels = {"ce": cycle.op != "idle", "we": cycle.op == "write"}
    for i in range(4):
        levels[f"a{i}"] = bool(cycle.address >> i & 1)
    word = cycle.word if cycle.op == "write" else 0
    for i in range(BITS):
        levels[f"d{i}"] = bool(word >> i & 1)
    return levels


def scrambled(levels):
    """Outside the setup-to-hold window every address and data pin is inverted."""
    return {name: (value if name in ("ce", "we") else not value) for name, value in levels.items()}


def pin_waveforms(cycles):
    names = list(input_levels(cycles[0]))
    points = {name: [] for name in names}
    for k, cycle in enumerate(cycles):
        valid = input_levels(cycle)
        start = edge_ns(k) - SETUP_NS
        stop = edge_ns(k) + HOLD_NS
        for name in names:
            points[name].append((start, valid[name]))
            points[name].append((stop, scrambled(valid)[name]))
    return points


def level_expression(value, follows_phase):
    if follows_phase:
        return "{vdd*abs(%d-phase)}" % int(value)
    return "{vdd}" if value else "0"


def pwl(points, follows_phase):
    text = [f"0 {level_expression(points[0][1], follows_phase)}"]
    previous = points[0][1]
    for time, value in points:
        if value == previous:
            continue
        text.append(f"{time:.3f}n {level_expression(previous, follows_phase)}")
        text.append(f"{time + EDGE_NS:.3f}n {level_expression(value, follows_phase)}")
        previous = value
    return " ".join(text)


def stimulus(cycles, preset, follows_phase, title, extra=(), step_guard=False):
    """SPICE lines: pin sources ahead of the bench's kit buffers, reset, and the array preset."""
    lines = [f"* Generated by tools/march.py ({title}); edit the script, not this file.", ""]
    lines.append("* PIN SOURCES")
    for name, points in pin_waveforms(cycles).items():
        data_pin = follows_phase and name.startswith("d")
        lines.append(f"v{name}_source {name}_source 0 pwl({pwl(points, data_pin)})")
    release = edge_ns(1) + PERIOD_NS / 4
    lines.append(f"vrstn_source rstn_source 0 pwl(0 0 {release:.3f}n 0 {release + EDGE_NS:.3f}n {{vdd}})")
    clock = [(edge_ns(k) + offset, level) for k in range(len(cycles))
             for offset, level in ((0.0, True), (PERIOD_NS / 2, False))]
    lines.append(f"vclk_source clk_source 0 pwl({pwl([(0.0, False)] + clock, False)})")
    guard = guard_times(cycles) if step_guard else []
    if guard:
        lines += ["", "* STEP GUARD",
                  "* The corners of this unconnected source are breakpoints, so they bound the",
                  f"* time step to {GUARD_STEP_NS} ns from {GUARD_WINDOW_NS[0]} to {GUARD_WINDOW_NS[1]} ns "
                  "after each timed edge, where q switches."]
        corners = ["0 0"] + [f"{time:.3f}n {i % 2}" for i, time in enumerate(guard)]
        lines.append("vstep_guard step_guard 0 pwl(")
        lines += ["+ " + " ".join(corners[i:i + 8]) for i in range(0, len(corners), 8)]
        lines.append("+ )")
    lines += ["", f"* SAVED NODES (the run stops at {edge_ns(len(cycles)):.0f} ns)"]
    lines += [f".save {saved_name(name)}" for name in (*required_vectors(), *extra)]
    lines.append(".save i(vvddl)")
    lines += ["", "* PRESET",
              "* Switches hold each cell at its preset through the operating point and",
              "* open at 0.5 ns. An .ic or .nodeset on the 512 cell nodes made each",
              "* iteration of the operating point about 40 times slower, 50 to 250 s a run."]
    if follows_phase:
        lines += ["vpreset_one preset_one 0 {vdd*abs(1-phase)}", "vpreset_zero preset_zero 0 {vdd*abs(0-phase)}"]
    else:
        lines += ["vpreset_one preset_one 0 {vdd}", "vpreset_zero preset_zero 0 0"]
    lines += [f"vpreset_on preset_on 0 pwl(0 1 {PRESET_OPEN_NS:.1f}n 1 {PRESET_OPEN_NS + EDGE_NS:.1f}n 0)",
              ".model preset_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12"]
    for r in range(ROWS):
        for c in range(BITS):
            bit = preset[r] >> c & 1
            high, low = ("preset_one", "preset_zero") if bit else ("preset_zero", "preset_one")
            q = f"xmacro.{cell_node(r, c)}"
            lines.append(f"spreset_q_{r}_{c} {q} {high} preset_on 0 preset_switch")
            lines.append(f"spreset_qb_{r}_{c} {q}b {low} preset_on 0 preset_switch")
    return "\n".join(lines) + "\n"


def guard_times(cycles):
    """Breakpoints every GUARD_STEP_NS through the window of each timed read."""
    start, stop = GUARD_WINDOW_NS
    count = int(round((stop - start) / GUARD_STEP_NS)) + 1
    return [edge_ns(k) + start + i * GUARD_STEP_NS
            for k, cycle in enumerate(cycles) if cycle.timed for i in range(count)]


def idle_program():
    """Reset, a read of an all-zero row 0 and an idle cycle, then the clock stops low.

    Every output latch then holds a zero, its leakier state: at ff_hot a word
    of zeros drew about 35 nA a column more on vdd than a word of ones, which
    we put down to the wide output pull-up being off. The other rows hold the
    checkerboard.
    """
    cycles = [Cycle("idle") for _ in range(RESET_CYCLES)]
    cycles += [Cycle("read", 0, 0), Cycle("idle")]
    return cycles, [0] + [checkerboard(r) for r in range(1, ROWS)]


def write_stimuli(folder):
    # Only the model bench's short read carries the guard. The march and the
    # first reads hold their step to 0.2 ns in the deck. The address test and
    # the first reads count errors: a bit is wrong at the sample point, or its
    # q crosses outside the 10 ns window, and the few percent of timing that
    # the guard buys moves neither.
    cycles, preset = march_program(0)
    (folder / "march_stimulus.sp").write_text(stimulus(cycles, preset, True, "march, phase by the phase parameter"))
    cycles, preset = onehot_program()
    (folder / "rw_stimulus.sp").write_text(stimulus(cycles, preset, False, "one-hot address test"))
    cycles, preset = idle_program()
    (folder / "leakage_stimulus.sp").write_text(stimulus(cycles, preset, False, "standby"))
    cycles, preset = first_read_program()
    (folder / "first_read_stimulus.sp").write_text(stimulus(cycles, preset, False, "reads and writes after each kind of cycle, "
                                                            "and every row read back", FIRST_READ_VECTORS))


# CHECKER

class MarchError(Exception):
    pass


def preset_misses(time, vectors, preset, vdd):
    """Cells (row, column) whose q is not within 10 % of its preset rail after the switches open."""
    misses = []
    for r in range(ROWS):
        for c in range(BITS):
            target = vdd * (preset[r] >> c & 1)
            if abs(value_at(time, vectors[cell_node(r, c)], PRESET_CHECK_NS * 1e-9) - target) > 0.1 * vdd:
                misses.append((r, c))
    return misses


def crossings(time, wave, level, rising):
    """Times at which wave crosses level in one direction, linearly interpolated."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, wave, when):
    return float(np.interp(when, time, wave))


def clock_edges(time, clk, vdd):
    edges = crossings(time, clk, vdd / 2, True)
    if len(edges) == 0:
        raise MarchError("the clock never rises")
    return edges


def read_figures(time, vectors, cycles, vdd, edges):
    """errors, t_access_ns, timed_bits over the program's reads."""
    errors = 0
    timed = 0
    worst = 0.0
    previous = None
    for k, cycle in enumerate(cycles):
        if cycle.op != "read":
            continue
        if k >= len(edges):
            raise MarchError(f"the run stops before read cycle {k}")
        edge = edges[k]
        sample = edge + PERIOD_NS * 1e-9 - 0.5e-9
        if sample > time[-1]:
            raise MarchError(f"the run stops before the end of read cycle {k}")
        for bit in range(BITS):
            wave = vectors[f"q{bit}"]
            expected = bool(cycle.word >> bit & 1)
            late = value_at(time, wave, sample) > vdd / 2
            bit_error = late != expected
            if cycle.timed and previous is not None and bool(previous >> bit & 1) != expected:
                found = crossings(time, wave, vdd / 2, expected)
                found = found[(found > edge) & (found < edge + ACCESS_WINDOW_NS * 1e-9)]
                if len(found) == 0:
                    bit_error = True
                else:
                    timed += 1
                    worst = max(worst, found[-1] - edge)
            errors += bit_error
        previous = cycle.word
    return errors, worst * 1e9, timed


def sae_rises(time, vectors, cycles, vdd, edges):
    """sae's single rise in the high phase of each timed read, by cycle."""
    rises = crossings(time, vectors["sae"], vdd / 2, True)
    found = {}
    for k, cycle in enumerate(cycles):
        if not cycle.timed:
            continue
        inside = rises[(rises > edges[k]) & (rises < edges[k] + PERIOD_NS * 0.5e-9)]
        if len(inside) != 1:
            raise MarchError(f"sae fires {len(inside)} times in read cycle {k}")
        found[k] = inside
    return found


def split_mv(time, vectors, cycles, vdd, edges):
    smallest = None
    for k, found in sae_rises(time, vectors, cycles, vdd, edges).items():
        cycle = cycles[k]
        for bit in range(BITS):
            difference = value_at(time, vectors[f"rbl{bit}"], found[0]) - value_at(time, vectors[f"rblb{bit}"], found[0])
            if not cycle.word >> bit & 1:
                difference = -difference
            smallest = difference if smallest is None else min(smallest, difference)
    if smallest is None:
        raise MarchError("no timed read to measure the split at")
    return smallest * 1e3


def selected_line(cycle, name):
    kind, row = name[:3], int(name[3:])
    return row == cycle.address and ((kind == "rwl" and cycle.op == "read") or (kind == "wwl" and cycle.op == "write"))


def wordline_glitch_mv(time, vectors, cycles, edges):
    peak = 0.0
    for k, cycle in enumerate(cycles):
        start = edges[k]
        stop = edges[k + 1] if k + 1 < len(edges) else time[-1]
        window = (time >= start) & (time < stop)
        for kind in ("rwl", "wwl"):
            for row in range(ROWS):
                name = f"{kind}{row}"
                if selected_line(cycle, name):
                    continue
                peak = max(peak, float(np.max(vectors[name][window])))
    return peak * 1e3


def release_margin_ns(time, vectors, cycles, vdd, edges):
    """Selected wordline below 10 % to the next change of a_l, d_l or wr_q, smallest over cycles."""
    watched = [f"a_l{i}" for i in range(4)] + [f"d_l{i}" for i in range(BITS)] + ["wr_q"]
    smallest = None
    for k, cycle in enumerate(cycles):
        if cycle.op == "idle":
            continue
        line = ("rwl" if cycle.op == "read" else "wwl") + str(cycle.address)
        stop = edges[k + 1] if k + 1 < len(edges) else time[-1]
        off = crossings(time, vectors[line], 0.1 * vdd, False)
        off = off[(off > edges[k]) & (off < stop)]
        if len(off) == 0:
            raise MarchError(f"{line} never falls in cycle {k}")
        changes = []
        for name in watched:
            found = crossings(time, vectors[name], vdd / 2, None)
            found = found[(found > edges[k]) & (found < stop)]
            changes += list(found)
        if not changes:
            continue
        margin = min(changes) - off[-1]
        smallest = margin if smallest is None else min(smallest, margin)
    if smallest is None:
        raise MarchError("no latched input changes after any access")
    return smallest * 1e9


def clock_to_enable_ns(time, vectors, cycles, vdd, edges):
    rises = crossings(time, vectors["rd_en"], vdd / 2, True)
    worst = None
    for k, cycle in enumerate(cycles):
        if cycle.op != "read":
            continue
        found = rises[(rises > edges[k]) & (rises < edges[k] + PERIOD_NS * 0.5e-9)]
        if len(found) != 1:
            raise MarchError(f"rd_en rises {len(found)} times in read cycle {k}")
        delay = found[0] - edges[k]
        worst = delay if worst is None else max(worst, delay)
    return worst * 1e9


def first_read_figures(time, vectors, cycles, vdd, edges):
    """vbn at sae of each timed read that follows a write or idle cycle, against the last timed read after a read."""
    levels = []
    for k, found in sae_rises(time, vectors, cycles, vdd, edges).items():
        levels.append((cycles[k - 1].op != "read", value_at(time, vectors["vbn"], found[0])))
    settled = [level for first, level in levels if not first]
    if not settled or not any(first for first, _ in levels):
        raise MarchError("the program needs a first read and a timed read that follows a read")
    errors = [level - settled[-1] for first, level in levels if first]
    return {"vbn_error_mv": max(errors, key=abs) * 1e3, "vbn_settled_mv": settled[-1] * 1e3}


def access_after_ns(time, vectors, cycles, vdd, edges, follows, kind):
    """Access time of the timed reads k for which follows(k) holds, the slowest; kind names them."""
    chosen = [Cycle(c.op, c.address, c.word, c.timed and k > 0 and follows(k)) for k, c in enumerate(cycles)]
    if not any(cycle.timed for cycle in chosen):
        raise MarchError(f"the program has no timed read after {kind}")
    errors, worst, timed = read_figures(time, vectors, chosen, vdd, edges)
    if errors or timed == 0:
        raise MarchError(f"the reads after {kind} had {errors} wrong bits and {timed} timed bits")
    return worst


def idle_read_access_ns(time, vectors, cycles, vdd, edges):
    """Access time of the timed reads that follow an idle cycle, the slowest."""
    return access_after_ns(time, vectors, cycles, vdd, edges, lambda k: cycles[k - 1].op == "idle", "an idle cycle")


def q_moves(time, vectors, cycles, vdd, edges):
    """Bits of q that move by more than 10 % of vdd in a write or idle cycle after the first read."""
    first = next((k for k, cycle in enumerate(cycles) if cycle.op == "read"), None)
    if first is None:
        raise MarchError("the program has no read")
    moved = 0
    for k in range(first + 1, len(cycles)):
        if cycles[k].op == "read":
            continue
        stop = edges[k + 1] if k + 1 < len(edges) else edges[k] + PERIOD_NS * 1e-9
        if stop > time[-1]:
            raise MarchError(f"the run stops before the end of cycle {k}")
        window = (time >= edges[k]) & (time <= stop)
        for bit in range(BITS):
            wave = vectors[f"q{bit}"]
            moved += bool(np.max(np.abs(wave[window] - value_at(time, wave, edges[k]))) > 0.1 * vdd)
    return moved


def after_read_access_ns(time, vectors, cycles, vdd, edges):
    """Access time of the timed reads that follow a read of another row, the slowest."""
    return access_after_ns(time, vectors, cycles, vdd, edges,
                           lambda k: cycles[k - 1].op == "read" and cycles[k - 1].address != cycles[k].address,
                           "a read of another row")


def settle_lead_ns(time, vectors, cycles, vdd, edges, expected):
    """Smallest lead of a latched output's 90 % settling ahead of the clock edge that uses it.

    expected(cycle) gives the outputs that cycle uses, each with the level it
    must hold from this lead until the next fall of clk. Negative when one
    settles after the edge.
    """
    smallest = None
    for k in range(RESET_CYCLES, len(cycles)):
        stop = edges[k] + PERIOD_NS * 0.5e-9
        for name, high in expected(cycles[k]):
            wave = vectors[name] - (0.9 * vdd if high else 0.1 * vdd)
            wrong = (wave < 0) if high else (wave > 0)
            index = np.nonzero((time > edges[k - 1]) & (time <= stop))[0]
            if len(index) < 2 or wrong[index[-1]]:
                raise MarchError(f"{name} is not settled at the end of the high phase of cycle {k}")
            late = index[wrong[index]]
            if len(late):
                i = late[-1]
                settled = time[i] - wave[i] * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])
            else:
                settled = edges[k - 1]
            lead = edges[k] - settled
            smallest = lead if smallest is None else min(smallest, lead)
    if smallest is None:
        raise MarchError("no cycle to time the latched outputs in")
    return smallest * 1e9


QUALIFIERS = {"rd_q": "read", "bias_en": "read", "wr_q": "write"}


def qualifier_lead_ns(time, vectors, cycles, vdd, edges):
    """Lead of rd_q, bias_en and wr_q, in every cycle."""
    return settle_lead_ns(time, vectors, cycles, vdd, edges,
                          lambda cycle: [(name, cycle.op == op) for name, op in QUALIFIERS.items()])


def word_lead_ns(time, vectors, cycles, vdd, edges):
    """Lead of the latched address in reads and writes, and of the latched data in writes."""
    def expected(cycle):
        if cycle.op == "idle":
            return []
        found = [(f"a_l{i}", bool(cycle.address >> i & 1)) for i in range(4)]
        if cycle.op == "write":
            found += [(f"d_l{i}", bool(cycle.word >> i & 1)) for i in range(BITS)]
        return found
    return settle_lead_ns(time, vectors, cycles, vdd, edges, expected)


# Supply sources of the core's rails in the harness, by energy group
RAILS = {"array": "i(vvdd)", "precharge": "i(vvdd_precharge)", "column": "i(vvdd_column)",
         "row": "i(vvdd_row)", "control": "i(vvdd_control)", "bias": "i(vvdd_bias)"}


def read_energy_pj(time, vectors, cycles, vdd, edges, source="i(vvdd)"):
    """Energy drawn from one supply source per timed read, one cycle each."""
    current = -vectors[source]
    energies = []
    for k, cycle in enumerate(cycles):
        if not cycle.timed:
            continue
        stop = edges[k] + PERIOD_NS * 1e-9
        window = (time >= edges[k]) & (time <= stop)
        energies.append(vdd * np.trapezoid(current[window], time[window]))
    return float(np.mean(energies)) * 1e12


def required_vectors():
    names = ["clk", "sae", "rd_en", "wr_q", "phase"] + list(RAILS.values())
    names += [f"q{i}" for i in range(BITS)]
    names += [f"rbl{i}" for i in range(BITS)] + [f"rblb{i}" for i in range(BITS)]
    names += [f"rwl{i}" for i in range(ROWS)] + [f"wwl{i}" for i in range(ROWS)]
    names += [f"a_l{i}" for i in range(4)] + [f"d_l{i}" for i in range(BITS)]
    names += [cell_node(r, c) for r in range(ROWS) for c in range(BITS)]
    return names


def cell_node(row, column):
    return f"xarray.xcell_{row}_{column}.q"


TOP_LEVEL = {"clk", "phase"} | {f"q{i}" for i in range(BITS)}


def saved_name(name):
    if name.startswith("i("):
        return name
    return f"v({name})" if name in TOP_LEVEL else f"v(xmacro.{name})"


FIRST_READ_VECTORS = ("vbn", "rd_q", "bias_en")


def load(path, extra=()):
    data = rawfile.read_raw(path)
    vectors = {"time": data["time"]}
    for name in (*required_vectors(), *extra):
        spelled = saved_name(name)
        for key in (spelled, spelled[2:-1], f"{spelled[2:-1]}#branch"):
            if key in data:
                vectors[name] = np.asarray(data[key], dtype=float)
                break
        else:
            raise MarchError(f"{path}: vector {spelled} is missing")
    return vectors


def check(name, path):
    vectors = load(path, FIRST_READ_VECTORS if name == "first_read" else ())
    time = vectors["time"]
    vdd = float(np.max(vectors["clk"]))
    if name == "march":
        phase = int(round(float(vectors["phase"][0])))
        if phase not in (0, 1):
            raise MarchError(f"phase {phase} is neither 0 nor 1")
        cycles, preset = march_program(phase)
    elif name == "rw":
        cycles, preset = onehot_program()
    elif name == "first_read":
        cycles, preset = first_read_program()
    else:
        raise MarchError(f"no program named {name}")
    misses = preset_misses(time, vectors, preset, vdd)
    if misses:
        raise MarchError(f"{len(misses)} cells did not hold their preset, the first at row {misses[0][0]}, "
                         f"column {misses[0][1]}")
    edges = clock_edges(time, vectors["clk"], vdd)
    if len(edges) < len(cycles):
        raise MarchError(f"{len(edges)} clock edges for {len(cycles)} cycles")
    figures = {}
    figures["errors"], figures["t_access_ns"], figures["timed_bits"] = read_figures(time, vectors, cycles, vdd, edges)
    if name == "march":
        figures["split_mv"] = split_mv(time, vectors, cycles, vdd, edges)
        figures["wl_glitch_mv"] = wordline_glitch_mv(time, vectors, cycles, edges)
        figures["release_margin_ns"] = release_margin_ns(time, vectors, cycles, vdd, edges)
        figures["t_clk_en_ns"] = clock_to_enable_ns(time, vectors, cycles, vdd, edges)
        shares = {group: read_energy_pj(time, vectors, cycles, vdd, edges, source)
                  for group, source in RAILS.items()}
        figures["e_read_pj"] = sum(shares.values())
        figures.update({f"e_{group}_pj": share for group, share in shares.items()})
    if name == "first_read":
        figures.update(first_read_figures(time, vectors, cycles, vdd, edges))
        figures["t_access_idle_ns"] = idle_read_access_ns(time, vectors, cycles, vdd, edges)
        figures["q_moves"] = q_moves(time, vectors, cycles, vdd, edges)
        figures["t_access_after_read_ns"] = after_read_access_ns(time, vectors, cycles, vdd, edges)
        figures["qualifier_lead_ns"] = qualifier_lead_ns(time, vectors, cycles, vdd, edges)
        figures["word_lead_ns"] = word_lead_ns(time, vectors, cycles, vdd, edges)
    return figures


def main(argv):
    if len(argv) >= 1 and argv[0] == "stimulus":
        write_stimuli(pathlib.Path(__file__).resolve().parent.parent / "benches")
        return 0
    if len(argv) == 2 and argv[0] == "check":
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("march: SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        try:
            figures = check(argv[1], pathlib.Path(folder) / f"{argv[1]}.raw")
        except (MarchError, rawfile.RawError, OSError) as error:
            print(f"march: {error}", file=sys.stderr)
            return 1
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")
        return 0
    print(__doc__.strip(), file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
