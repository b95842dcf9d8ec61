import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

CASES = ROOT / "tests/cases/plots"


def run_folder(tmp_path, values="values.csv"):
    (tmp_path / "spec").mkdir(parents=True)
    shutil.copy(CASES / values, tmp_path / "spec/values.csv")
    return tmp_path


def test_figures_are_read_by_name():
    found = plots.figures(CASES / "march_post.log")
    assert found["e_column_pj"] == pytest.approx(2.31759)
    assert found["t_access_ns"] == pytest.approx(1.90615)


def test_a_missing_log_or_figure_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.figures(tmp_path / "post.log")
    with pytest.raises(plots.PlotError, match="no e_bias_pj"):
        plots.figure(CASES / "march_post.log", "e_bias_pj")


def test_a_log_with_no_figure_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("ngspice stopped\n")
    with pytest.raises(plots.PlotError, match="no figure"):
        plots.figures(log)


def test_missing_energy_shares_fail(tmp_path):
    (tmp_path / "spec/march/tt_phase_0").mkdir(parents=True)
    shutil.copy(CASES / "march_post.log", tmp_path / "spec/march/tt_phase_0/post.log")
    with pytest.raises(plots.PlotError, match="e_row_pj"):
        plots.read_energy(tmp_path, tmp_path / "energy.png")


def test_table_gives_each_corner_its_spread(tmp_path):
    column = run_folder(tmp_path / "column", "column_values.csv")
    table = plots.figure_table(run_folder(tmp_path / "sram"), "a test run", column)
    rows = {line.split(" | ")[0].lstrip("| "): line for line in table.splitlines() if line.startswith("| ")}
    assert "| 1.9 to 1.95 |" in rows["access_time"]
    assert "| -13.3 to 10.8 |" in rows["sa_offset"]
    cells = rows["hold_snm"].split(" | ")
    assert (cells[3], cells[4], cells[6]) == ("505", "", "400")
    assert "| not run |" in rows["model_access"]


def test_column_rows_come_from_the_column_run(tmp_path):
    column = run_folder(tmp_path / "column", "column_values.csv")
    table = plots.figure_table(run_folder(tmp_path / "sram"), "a test run", column)
    rows = {line.split(" | ")[0].lstrip("| "): line for line in table.splitlines() if line.startswith("| ")}
    cells = rows["bl_split_mismatch"].split(" | ")
    assert (cells[3], cells[4], cells[7]) == ("", "127 to 132", "142")
    assert "| not run |" in rows["sae_fall_margin_mismatch"]


def test_a_run_with_no_values_fails(tmp_path):
    column = run_folder(tmp_path / "column", "column_values.csv")
    with pytest.raises(plots.PlotError, match="values.csv"):
        plots.figure_table(tmp_path / "sram", "a test run", column)
    with pytest.raises(plots.PlotError, match="values.csv"):
        plots.figure_table(run_folder(tmp_path / "sram"), "a test run", tmp_path / "nothing")


def test_spread_of_equal_rounded_values_is_one_figure():
    assert plots.spread([1.9061, 1.9064]) == "1.91"
    assert plots.spread([2.0, 1.0]) == "1 to 2"
    assert plots.spread([1.0, 2.0]) == "1 to 2"


@pytest.mark.parametrize("order", [("tt", "sf_cold"), ("sf_cold", "tt")])
def test_butterfly_takes_the_smallest_margin_in_either_order(tmp_path, order):
    lines = ["row,where,value,unit,netlist"]
    values = {"tt": 504.8, "sf_cold": 399.5}
    lines += [f"hold_snm,{corner} vdd=1.2,{values[corner]},mV,schematic" for corner in order]
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/values.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.rawfile.RawError, match="sf_cold_vdd_1.2"):
        plots.hold_butterfly(tmp_path, tmp_path / "hold.png")


@pytest.mark.parametrize("samples", [[-13.2, 24.1, 3.0], [24.1, -13.2], [-41.3, 5.0], [31.0, -2.0]])
def test_offset_bins_hold_every_sample(samples):
    bins = plots.offset_bins(np.array(samples))
    counts, _ = np.histogram(samples, bins=bins)
    assert counts.sum() == len(samples)
    assert bins[0] <= -30 and bins[-1] >= 30 and bins[0] == -bins[-1]
    assert np.allclose(np.diff(bins), 2)
