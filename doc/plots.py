"""Datasheet plots and figure table from a sign-off run of signoff/sram.toml and signoff/column.toml.

python3 doc/plots.py [RUN_FOLDER [LABEL [COLUMN_FOLDER]]]
    RUN_FOLDER defaults to build/signoff/sram and COLUMN_FOLDER to the column run beside it; LABEL
    names the runs in the datasheet's figure table
"""

import collections
import csv
import pathlib
import re
import sys
import textwrap
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import rawfile  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)
ENERGY_SHARES = (("e_precharge_pj", "bitlines and precharge"), ("e_column_pj", "column periphery"),
                 ("e_row_pj", "decoder and wordlines"), ("e_control_pj", "control and delay line"),
                 ("e_bias_pj", "bias"))
SOURCES = {"march": "extracted column", "column": "extracted column", "offset": "extracted column",
           "first_read": "extracted column", "rw": "extracted column", "leakage": "extracted column",
           "input_timing": "schematic", "sa_op": "schematic", "snm": "schematic", "model": "model",
           "logic": "logic", "flow": "flow"}
TABLE_START = "<!-- figure table: written by doc/plots.py -->"
TABLE_END = "<!-- end of figure table -->"
SIZE = (5.0, 3.2)
DPI = 100


class PlotError(Exception):
    pass


def figures(path):
    """{name: value} of the "name = value" lines of one bench log."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = {name: float(value) for name, value in FIGURE.findall(path.read_text())}
    if not found:
        raise PlotError(f"{path} holds no figure")
    return found


def figure(path, name):
    found = figures(path)
    if name not in found:
        raise PlotError(f"{path} has no {name}")
    return found[name]


def row_values(run, row):
    """[(where, value)] of one row in the run's spec/values.csv."""
    path = run / "spec/values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open() as table:
        found = [(line["where"], float(line["value"])) for line in csv.DictReader(table) if line["row"] == row]
    if not found:
        raise PlotError(f"{path} has no row {row}")
    return found


# ACCESS TIME
def access_by_corner(run, output):
    transistor = []
    model = []
    for corner in CORNERS:
        times = [value for where, value in row_values(run, "access_time") if where.split()[0] == corner]
        if len(times) != 2:
            raise PlotError(f"access_time has {len(times)} phases at {corner}")
        transistor.append(max(times))
        model.append(figure(run / f"spec/model/{corner}/command.log", "t_access_ns"))
    position = np.arange(len(CORNERS))
    plt.figure(figsize=SIZE)
    plt.bar(position - 0.2, transistor, 0.4, label="transistors (march)")
    plt.bar(position + 0.2, model, 0.4, label="model")
    plt.axhline(8.0, color="k", linestyle="--", linewidth=1, label="limit")
    plt.xticks(position, CORNERS)
    plt.ylabel("read access time (ns)")
    plt.legend(loc="upper left", fontsize=8)
    plt.tight_layout()
    plt.savefig(output, dpi=DPI)
    plt.close()


# OFFSET
def offset_samples(run, corner):
    folders = sorted((run / "spec/offset").glob(f"{corner}_sample_*"))
    if len(folders) != 40:
        raise PlotError(f"{len(folders)} offset samples at {corner}, not 40")
    return np.array([figure(folder / "command.log", "vos_mv") for folder in folders])


def offset_bins(samples):
    """2 mV bins, symmetric, out to the 30 mV limits or the farthest sample."""
    reach = 2 * np.ceil(max(30, np.abs(samples).max()) / 2)
    return np.arange(-reach, reach + 1, 2)


def offset_distribution(run, output):
    spreads = {corner: offset_samples(run, corner) for corner in CORNERS}
    corner = max(CORNERS, key=lambda name: np.abs(spreads[name]).max())
    samples = spreads[corner]
    plt.figure(figsize=SIZE)
    bins = offset_bins(samples)
    plt.hist(samples, bins=bins, edgecolor="k")
    for limit in (-30, 30):
        plt.axvline(limit, color="k", linestyle="--", linewidth=1)
    plt.xlabel(f"offset at {corner}, extracted column (mV)")
    plt.ylabel("samples of 40")
    plt.xlim(bins[0] - 2, bins[-1] + 2)
    plt.tight_layout()
    plt.savefig(output, dpi=DPI)
    plt.close()
    return corner


# HOLD BUTTERFLY
def hold_butterfly(run, output):
    snm = {where.split()[0]: value for where, value in row_values(run, "hold_snm")}
    corner = min(snm, key=snm.get)
    data = rawfile.read_raw(run / f"spec/snm/{corner}_vdd_1.2/snm.raw")
    sweep = np.asarray(data["v(sweep)"])
    first = np.asarray(data["v(xfirst.q)"])
    second = np.asarray(data["v(xsecond.qb)"])
    plt.figure(figsize=(3.6, 3.6))
    plt.plot(sweep, first, label="q against qb")
    plt.plot(second, sweep, label="qb against q")
    plt.xlabel("qb (V)")
    plt.ylabel("q (V)")
    plt.title(f"hold at 1.2 V, {corner}, SNM {snm[corner]:.0f} mV", fontsize=9)
    plt.legend(fontsize=7)
    plt.gca().set_aspect("equal")
    plt.tight_layout()
    plt.savefig(output, dpi=DPI)
    plt.close()
    return corner


# READ ENERGY
def read_energy(run, output):
    found = figures(run / "spec/march/tt_phase_0/post.log")
    missing = [name for name, _ in ENERGY_SHARES if name not in found]
    if missing:
        raise PlotError(f"march at tt has no {', '.join(missing)}")
    values = [found[name] for name, _ in ENERGY_SHARES]
    plt.figure(figsize=SIZE)
    plt.barh([label for _, label in ENERGY_SHARES], values)
    for k, value in enumerate(values):
        plt.text(value + 0.03, k, f"{value:.2f}", va="center", fontsize=8)
    plt.xlabel(f"read energy at tt, {found['e_read_pj']:.2f} pJ in all (pJ)")
    plt.gca().invert_yaxis()
    plt.xlim(0, max(values) * 1.25)
    plt.tight_layout()
    plt.savefig(output, dpi=DPI)
    plt.close()


# FIGURE TABLE
CONFIGURATIONS = (("signoff/sram.limits.toml", "sram"), ("signoff/sram.toml", "sram"), ("signoff/column.toml", "column"))


def rows():
    """[(name, figure, limit text, unit, stretch, run)] of every row, the locked ones first."""
    found = []
    for path, run in CONFIGURATIONS:
        with (ROOT / path).open("rb") as config:
            for spec in tomllib.load(config).get("spec", []):
                bounds = []
                if "min" in spec:
                    bounds.append(f"at least {spec['min']:g}")
                if "max" in spec:
                    bounds.append(f"at most {spec['max']:g}")
                found.append((spec["name"], spec["figure"], " and ".join(bounds), spec.get("unit", ""),
                              spec.get("stretch", False), run))
    return found


def spread(values):
    low, high = f"{min(values):.3g}", f"{max(values):.3g}"
    return low if low == high else f"{low} to {high}"


def measured_values(run):
    """{row: {corner: [values]}} of one run's spec/values.csv."""
    path = run / "spec/values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    measured = collections.defaultdict(lambda: collections.defaultdict(list))
    with path.open() as table:
        for line in csv.DictReader(table):
            measured[line["row"]][line["where"].replace(",", " ").split()[0]].append(float(line["value"]))
    return measured


def figure_table(run, label, column_run):
    measured = {"sram": measured_values(run), "column": measured_values(column_run)}
    intro = (f"Every row of signoff/sram.toml and signoff/column.toml as measured by {label}. Each cell gives "
             "the value at that corner, "
             "or the least and greatest where the row has several (phases, supplies, mismatch samples, or the "
             "two ends of a 3-sigma spread). A stretch row gates nothing.")
    lines = [TABLE_START, "", *textwrap.wrap(intro, 75), "",
             "| row | limit | unit | " + " | ".join(CORNERS) + " | from |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, figure_name, limit, unit, stretch, source in rows():
        bench = figure_name.split(".")[0]
        values = measured[source][name]
        cells = [spread(values[corner]) if values[corner] else "" for corner in CORNERS]
        if not any(cells):
            cells = ["not run"] + [""] * (len(CORNERS) - 1)
        title = f"{name} (stretch)" if stretch else name
        lines.append(f"| {title} | {limit} | {unit} | " + " | ".join(cells) + f" | {SOURCES.get(bench, bench)} |")
    lines += ["", TABLE_END]
    return "\n".join(lines)


def write_table(run, label, column_run, datasheet):
    text = datasheet.read_text()
    if TABLE_START not in text or TABLE_END not in text:
        raise PlotError(f"{datasheet} has no figure table markers")
    head, rest = text.split(TABLE_START, 1)
    _, tail = rest.split(TABLE_END, 1)
    datasheet.write_text(head + figure_table(run, label, column_run) + tail)


def main(argv):
    run = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/sram"
    label = argv[2] if len(argv) > 2 else f"the sign-off runs in {run} and beside it"
    column_run = pathlib.Path(argv[3]) if len(argv) > 3 else run.parent / "column"
    try:
        write_table(run, label, column_run, ROOT / "doc/datasheet.md")
        access_by_corner(run, ROOT / "doc/access_by_corner.png")
        offset_corner = offset_distribution(run, ROOT / "doc/offset_distribution.png")
        hold_corner = hold_butterfly(run, ROOT / "doc/hold_butterfly.png")
        read_energy(run, ROOT / "doc/read_energy.png")
    except (PlotError, rawfile.RawError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"offset plotted at {offset_corner}, hold butterfly at {hold_corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
