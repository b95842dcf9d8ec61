import pathlib
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import flow  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"


def read_case(name):
    return (CASES / name).read_text()


def work_tree(tmp_path):
    """A flow work folder holding the known-answer reports where the flow writes them."""
    shutil.copy(CASES / "sta_slow.log", tmp_path / "sta_slow.log")
    shutil.copy(CASES / "sta_fast.log", tmp_path / "sta_fast.log")
    (tmp_path / flow.LOGS).mkdir(parents=True)
    shutil.copy(CASES / "5_2_route.json", tmp_path / flow.LOGS / "5_2_route.json")
    (tmp_path / flow.REPORTS).mkdir(parents=True)
    shutil.copy(CASES / "6_drc.lyrdb", tmp_path / flow.REPORTS / "6_drc.lyrdb")
    shutil.copy(CASES / "kit_drc.lyrdb", tmp_path / "kit_drc.lyrdb")
    return tmp_path


def printed(lines):
    figures = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


# KNOWN ANSWERS

def test_slacks_of_each_corner():
    assert flow.read_slacks(read_case("sta_slow.log")) == (0.708, 1.652)
    assert flow.read_slacks(read_case("sta_fast.log")) == (5.631, 0.231)


def test_route_and_drc_counts():
    assert flow.read_route_metrics(read_case("5_2_route.json")) == (3, 1, 2)
    assert flow.read_klayout_drc(read_case("6_drc.lyrdb")) == 2
    assert flow.read_klayout_drc(read_case("kit_drc.lyrdb")) == 1


def test_clean_klayout_report_counts_nothing():
    text = read_case("6_drc.lyrdb")
    start = text.index("<items>")
    end = text.index("</items>")
    assert flow.read_klayout_drc(text[:start] + "<items>\n " + text[end:]) == 0


def test_figures_of_a_work_folder(tmp_path):
    figures = printed(flow.figures(work_tree(tmp_path)))
    assert figures == {"setup_slack_ns": 0.708, "hold_slack_ns": 0.231, "violations": 7}


def test_negative_slack_is_kept():
    text = read_case("sta_slow.log").replace("worst slack max 0.708", "worst slack max -0.125")
    assert flow.read_slacks(text) == (-0.125, 1.652)


# WORST OF TWO CORNERS

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_both_orders(order):
    slacks = {"slow": (0.708, 1.652), "fast": (5.631, 0.231)}
    corners = {corner: slacks[corner] for corner in order}
    assert flow.worst_slacks(corners) == ((0.708, "slow"), (0.231, "fast"))


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_one_corner_sets_both(order):
    slacks = {"slow": (-0.4, 0.05), "fast": (2.0, 0.6)}
    corners = {corner: slacks[corner] for corner in order}
    assert flow.worst_slacks(corners) == ((-0.4, "slow"), (0.05, "slow"))


def test_swapped_corner_logs_move_the_figures(tmp_path):
    work = work_tree(tmp_path)
    slow = (work / "sta_slow.log").read_text().replace("worst slack min 1.652", "worst slack min 0.100")
    (work / "sta_slow.log").write_text(slow)
    figures = printed(flow.figures(work))
    assert figures["hold_slack_ns"] == 0.1
    assert figures["setup_slack_ns"] == 0.708


# MISSING AND GARBLED REPORTS

@pytest.mark.parametrize("name", ["sta_slow.log", "sta_fast.log",
                                  f"{flow.LOGS}/5_2_route.json", f"{flow.REPORTS}/6_drc.lyrdb",
                                  "kit_drc.lyrdb"])
def test_missing_report_fails(tmp_path, name):
    work = work_tree(tmp_path)
    (work / name).unlink()
    with pytest.raises(flow.ReportError, match="missing"):
        flow.figures(work)


def test_empty_report_fails(tmp_path):
    work = work_tree(tmp_path)
    (work / "sta_fast.log").write_text("")
    with pytest.raises(flow.ReportError, match="empty"):
        flow.figures(work)


@pytest.mark.parametrize("old, new", [
    ("worst slack max 0.708", "worst slack max 0.7O8"),
    ("worst slack max 0.708", "worst slack max INF"),
    ("worst slack min 1.652", ""),
    ("worst slack min 1.652", "worst slack min 1.652\nworst slack min 1.652"),
    ("Warning 1062", "Error 1062"),
    ("  rstn\n", "  rstn\nWarning: There are 22 unclocked register/latch pins.\n"),
    ("  rstn\n", "  rstn\nWarning: There is 1 unconstrained endpoint.\n"),
])
def test_garbled_timing_report_fails(old, new):
    text = read_case("sta_slow.log")
    assert old in text
    with pytest.raises(flow.ReportError):
        flow.read_slacks(text.replace(old, new))


@pytest.mark.parametrize("old, new", [
    ('"detailedroute__route__drc_errors": 3,', ""),
    ('"detailedroute__route__drc_errors": 3,', '"detailedroute__route__drc_errors": "3",'),
    ('"detailedroute__antenna__violating__nets": 1,', '"detailedroute__antenna__violating__nets": -1,'),
    ("}", ""),
])
def test_garbled_route_metrics_fail(old, new):
    text = read_case("5_2_route.json")
    assert old in text
    with pytest.raises(flow.ReportError):
        flow.read_route_metrics(text.replace(old, new, 1))


@pytest.mark.parametrize("cut", ["</report-database>", "<items>"])
def test_garbled_klayout_report_fails(cut):
    text = read_case("6_drc.lyrdb")
    with pytest.raises(flow.ReportError):
        flow.read_klayout_drc(text[:text.index(cut)])


# COMMAND

def test_command_prints_figures_and_fails_on_a_missing_report(tmp_path):
    work = work_tree(tmp_path)
    script = ROOT / "tools" / "flow.py"
    good = subprocess.run([sys.executable, script, work], capture_output=True, text=True)
    assert good.returncode == 0
    assert "setup_slack_ns = 0.708" in good.stdout
    (work / "sta_slow.log").unlink()
    bad = subprocess.run([sys.executable, script, work], capture_output=True, text=True)
    assert bad.returncode == 1
    assert "setup_slack_ns" not in bad.stdout
