"""Timing figures of the column bench, read from $SIGNOFF_DIR/column.raw.

python3 tools/column.py [RAWFILE]
"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import rawfile  # noqa: E402
from march import crossings  # noqa: E402

VECTORS = ("clk", "rd_en", "sae", "rbl", "rblb", "xcolumn.xol.qr", "xcolumn.xol.qs")
SETTLED = 0.1           # a latch node has captured once within this fraction of vdd of its rail


class ColumnError(Exception):
    pass


def load(path):
    data = rawfile.read_raw(path)
    vectors = {"time": np.asarray(data["time"], dtype=float)}
    for name in VECTORS:
        # An extracted column is flat, so its inner net xol.qr is named xol_qr.
        instance, _, inner = name.partition(".")
        flat = f"{instance}.{inner.replace('.', '_')}" if inner else name
        for key in (f"v({name})", name, f"v({flat})", flat):
            if key in data:
                vectors[name] = np.asarray(data[key], dtype=float)
                break
        else:
            raise ColumnError(f"{path}: vector v({name}) is missing")
    return vectors


def cycle_windows(time, clk, vdd):
    """(start, stop) of each cycle, from one rising clock edge to the next or the end of the run."""
    edges = crossings(time, clk, vdd / 2, True)
    if len(edges) == 0:
        raise ColumnError("the clock never rises")
    stops = list(edges[1:]) + [time[-1]]
    return list(zip(edges, stops))


def rises_per_cycle(time, wave, vdd, windows):
    rises = crossings(time, wave, vdd / 2, True)
    return [int(np.count_nonzero((rises >= start) & (rises < stop))) for start, stop in windows]


def worst_count(counts):
    """The count farthest from one; of two as far, the larger."""
    if not counts:
        raise ColumnError("no cycle to count rises in")
    return max(counts, key=lambda count: (abs(count - 1), count))


def sense_window(time, sae, vdd, start, stop):
    """sae's rise and the fall that follows it, within one cycle."""
    rises = crossings(time, sae, vdd / 2, True)
    rises = rises[(rises >= start) & (rises < stop)]
    if len(rises) == 0:
        raise ColumnError(f"sae does not rise in the cycle at {start * 1e9:.2f} ns")
    falls = crossings(time, sae, vdd / 2, False)
    falls = falls[(falls > rises[0]) & (falls < stop)]
    if len(falls) == 0:
        raise ColumnError(f"sae does not fall in the cycle at {start * 1e9:.2f} ns")
    return rises[0], falls[0]


def captured(time, nodes, vdd, rise, stop):
    """Time at which the last latch node that changed in the window reached its new rail."""
    latest = None
    for wave in nodes:
        before = float(np.interp(rise, time, wave))
        after = float(np.interp(stop, time, wave))
        if (before > vdd / 2) == (after > vdd / 2):
            continue
        level = (1 - SETTLED) * vdd if after > vdd / 2 else SETTLED * vdd
        entries = crossings(time, wave, level, after > vdd / 2)
        entries = entries[(entries > rise) & (entries <= stop)]
        if len(entries) == 0:
            raise ColumnError(f"a latch node does not settle in the cycle ending at {stop * 1e9:.2f} ns")
        latest = entries[-1] if latest is None else max(latest, entries[-1])
    if latest is None:
        raise ColumnError(f"the output latch does not change in the read at {rise * 1e9:.2f} ns")
    return latest


def high_line_drop(time, rbl, rblb, rise, done):
    """Fall of the read bitline that is higher at sae, from sae's rise to the latch's capture."""
    high = rbl if np.interp(rise, time, rbl) >= np.interp(rise, time, rblb) else rblb
    window = (time > rise) & (time < done)
    lowest = min(float(np.interp(rise, time, high)), float(np.interp(done, time, high)))
    if np.any(window):
        lowest = min(lowest, float(np.min(high[window])))
    return float(np.interp(rise, time, high)) - lowest


def decision_differential(time, rbl, rblb, rise, done):
    """Smallest read-bitline differential, signed as at sae's rise, from sae's rise to the latch's capture.

    Kickback pulls both lines down while the latch resolves; this is what it
    leaves of the split before the decision is held.
    """
    sign = 1.0 if np.interp(rise, time, rbl) >= np.interp(rise, time, rblb) else -1.0
    difference = sign * (rbl - rblb)
    smallest = min(float(np.interp(rise, time, difference)), float(np.interp(done, time, difference)))
    window = (time > rise) & (time < done)
    if np.any(window):
        smallest = min(smallest, float(np.min(difference[window])))
    return smallest


def figures(vectors):
    time = vectors["time"]
    vdd = float(np.max(vectors["clk"]))
    if vdd <= 0:
        raise ColumnError("the clock never leaves 0 V")
    windows = cycle_windows(time, vectors["clk"], vdd)
    results = {
        "rd_en_rises": worst_count(rises_per_cycle(time, vectors["rd_en"], vdd, windows)),
        "sae_rises": worst_count(rises_per_cycle(time, vectors["sae"], vdd, windows)),
    }
    margins, drops, differentials = [], [], []
    nodes = (vectors["xcolumn.xol.qr"], vectors["xcolumn.xol.qs"])
    for start, stop in windows:
        rise, fall = sense_window(time, vectors["sae"], vdd, start, stop)
        done = captured(time, nodes, vdd, rise, stop)
        margins.append(fall - done)
        drops.append(high_line_drop(time, vectors["rbl"], vectors["rblb"], rise, done))
        differentials.append(decision_differential(time, vectors["rbl"], vectors["rblb"], rise, done))
    results["sae_fall_margin_ns"] = min(margins) * 1e9
    results["bl_high_drop_mv"] = max(drops) * 1e3
    results["bl_decision_mv"] = min(differentials) * 1e3
    return results


def main(argv):
    if len(argv) > 1:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    if argv:
        path = pathlib.Path(argv[0])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("column: SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        path = pathlib.Path(folder) / "column.raw"
    try:
        results = figures(load(path))
    except (ColumnError, rawfile.RawError, OSError) as error:
        print(f"column: {error}", file=sys.stderr)
        return 1
    for key, value in results.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
