import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import column  # noqa: E402
import rawfile  # noqa: E402

VDD = 1.2
STEP = 0.01e-9
EDGES = (10e-9, 30e-9)
STOP = 44e-9


def ramp(time, start, width=0.1e-9):
    return np.clip((time - start) / width, 0, 1)


def pulse(time, start, stop):
    return VDD * (ramp(time, start) - ramp(time, stop))


def reads(sae=((1.0, 3.0), (1.0, 3.0)), capture=(2.0, 2.0), dip=(0.1, 0.1), extra=None, low_fall=0.6):
    """Two reads of a 1 then a 0. Times are in ns after each edge, dips in V."""
    time = np.arange(0, STOP, STEP)
    vectors = {"time": time, "clk": pulse(time, 10e-9, 20e-9) + pulse(time, 30e-9, 40e-9)}
    vectors["rd_en"] = pulse(time, 10.2e-9, 13e-9) + pulse(time, 30.2e-9, 33e-9)
    vectors["sae"] = sum(pulse(time, edge + rise * 1e-9, edge + fall * 1e-9)
                         for edge, (rise, fall) in zip(EDGES, sae))
    for name, value in (extra or {}).items():
        vectors[name] = vectors[name] + value(time)

    # qr falls then qs rises for the 1; qs falls then qr rises for the 0
    first, second = (EDGES[k] + capture[k] * 1e-9 for k in range(2))
    vectors["xcolumn.xol.qr"] = VDD * (1 - ramp(time, first - 0.3e-9) + ramp(time, second - 0.1e-9))
    vectors["xcolumn.xol.qs"] = VDD * (ramp(time, first - 0.1e-9) - ramp(time, second - 0.3e-9))

    # the low line falls by 200 mV before sae; the high line dips after it
    rbl = np.full_like(time, VDD)
    rblb = np.full_like(time, VDD)
    for k, edge in enumerate(EDGES):
        low, high = (rblb, rbl) if k == 0 else (rbl, rblb)
        low -= 0.2 * ramp(time - edge, 0.5e-9, 0.5e-9) - 0.2 * ramp(time - edge, 8e-9)
        start = edge + (sae[k][0] + 0.05) * 1e-9
        high -= dip[k] * (ramp(time, start, 0.5e-9) - ramp(time, start + 5e-9))
        low -= low_fall * (ramp(time, start, 0.5e-9) - ramp(time, start + 5e-9))
    vectors["rbl"], vectors["rblb"] = rbl, rblb
    return vectors


def test_one_rise_each_read():
    found = column.figures(reads())
    assert found["rd_en_rises"] == 1
    assert found["sae_rises"] == 1


@pytest.mark.parametrize("cycle", [0, 1])
def test_a_second_sae_pulse_is_counted_in_either_cycle(cycle):
    edge = EDGES[cycle]
    found = column.figures(reads(extra={"sae": lambda t: pulse(t, edge + 5e-9, edge + 6e-9)}))
    assert found["sae_rises"] == 2
    assert found["rd_en_rises"] == 1


def test_a_read_with_no_rd_en_rise_is_the_worst_count():
    vectors = reads()
    vectors["rd_en"] = pulse(vectors["time"], 10.2e-9, 13e-9)
    assert column.figures(vectors)["rd_en_rises"] == 0


def test_worst_count_prefers_the_larger_of_two_as_far():
    assert column.worst_count([0, 1, 2]) == 2
    assert column.worst_count([2, 1, 0]) == 2
    assert column.worst_count([1, 3, 0]) == 3
    assert column.worst_count([1, 1]) == 1


# sae crosses half of vdd 0.05 ns after the fall given, and the late latch node
# reaches 90 % 0.01 ns before the capture given (its falling partner 0.2 ns earlier).
@pytest.mark.parametrize("captures, expected", [((2.0, 2.5), 0.56), ((2.5, 2.0), 0.56), ((1.5, 1.5), 1.56)])
def test_margin_runs_from_the_late_latch_node_to_sae_fall(captures, expected):
    found = column.figures(reads(capture=captures))
    assert found["sae_fall_margin_ns"] == pytest.approx(expected, abs=0.01)


def test_capture_after_sae_falls_gives_a_negative_margin():
    found = column.figures(reads(sae=((1.0, 3.0), (1.0, 2.0)), capture=(2.0, 2.6)))
    assert found["sae_fall_margin_ns"] == pytest.approx(-0.54, abs=0.01)


@pytest.mark.parametrize("dips, expected", [((0.1, 0.3), 300), ((0.3, 0.1), 300)])
def test_drop_is_the_high_lines_largest(dips, expected):
    # the low line falls by 600 mV in the same window and must not be counted
    found = column.figures(reads(dip=dips))
    assert found["bl_high_drop_mv"] == pytest.approx(expected, abs=5)


def test_decision_differential_is_the_split_when_the_low_line_falls_faster():
    assert column.figures(reads())["bl_decision_mv"] == pytest.approx(200, abs=5)


@pytest.mark.parametrize("dips", [(0.1, 0.15), (0.15, 0.1)])
def test_decision_differential_is_what_kickback_leaves(dips):
    # both reads, a 1 and a 0, so each sign of the split is taken once
    found = column.figures(reads(dip=dips, low_fall=0.0))
    assert found["bl_decision_mv"] == pytest.approx(50, abs=5)


def test_a_reversed_differential_is_negative():
    found = column.figures(reads(dip=(0.3, 0.1), low_fall=0.0))
    assert found["bl_decision_mv"] == pytest.approx(-100, abs=5)


def test_a_latch_that_does_not_change_fails():
    vectors = reads()
    vectors["xcolumn.xol.qr"] = np.full_like(vectors["time"], VDD)
    vectors["xcolumn.xol.qs"] = np.zeros_like(vectors["time"])
    with pytest.raises(column.ColumnError, match="does not change"):
        column.figures(vectors)


def test_sae_that_never_falls_fails():
    vectors = reads(sae=((1.0, 3.0), (1.0, 20.0)))
    with pytest.raises(column.ColumnError, match="does not fall"):
        column.figures(vectors)


def test_missing_and_truncated_raw_files_fail(tmp_path, capsys):
    assert column.main([str(tmp_path / "column.raw")]) == 1
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: column\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
                       "No. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(clk)\tvoltage\n"
                       "Values:\n 0\t0\n\t0\n 1\t1e-9\n")
    assert column.main([str(garbled)]) == 1
    assert "truncated" in capsys.readouterr().err


def test_a_missing_vector_fails(tmp_path):
    path = tmp_path / "short.raw"
    path.write_text("Title: column\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
                    "No. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(clk)\tvoltage\n"
                    "Values:\n 0\t0\n\t0\n 1\t1e-9\n\t1.2\n")
    with pytest.raises(column.ColumnError, match="rd_en"):
        column.figures(column.load(path))
    assert isinstance(rawfile.read_raw(path)["v(clk)"], np.ndarray)


def test_no_folder_and_no_file_fail(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert column.main([]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert column.main([]) == 1


def test_flat_names_of_an_extracted_column_are_read(tmp_path):
    names = ["time", "v(clk)", "v(rd_en)", "v(sae)", "v(rbl)", "v(rblb)", "v(xcolumn.xol_qr)", "v(xcolumn.xol_qs)"]
    lines = ["Title: column", "Date: x", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 2", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for point in range(2):
        lines.append(f" {point}\t{point * 1e-9}")
        lines += [f"\t{0.1 * k + point}" for k in range(1, len(names))]
    path = tmp_path / "flat.raw"
    path.write_text("\n".join(lines) + "\n")
    vectors = column.load(path)
    assert vectors["xcolumn.xol.qr"] == pytest.approx([0.6, 1.6])
    assert vectors["xcolumn.xol.qs"] == pytest.approx([0.7, 1.7])
