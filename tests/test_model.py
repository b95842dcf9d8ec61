import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "tools"))
import model  # noqa: E402
import rawfile  # noqa: E402

VDD = 1.2
STEP = 2e-12
STOP = 64e-9
EDGES = (10e-9, 30e-9, 50e-9)


def step(time, at, width=0.1e-9):
    """0 to 1 with its midpoint at `at`."""
    return np.clip((time - at) / width + 0.5, 0, 1)


# SYNTHETIC COLUMN READS
# A 1, a 0 and a 1. Each read: clk at the edge, rd_en 0.5 ns later, the
# stack's current half up at 1.1 ns and full at 1.2 ns, sae at 1.65 ns, the
# outputs' difference growing from 10 mV with TAU after sae, q DELAY_Q after
# the decision. The first read is the priming read and yields no terms.
T_EN = 0.5e-9
T_START = 1.1e-9
T_SAE = 1.65e-9
I_PEAK = 30e-6
SPLIT = 0.2
TAU = 0.1e-9
START_DIFFERENCE = 0.01
T_HOLD = 1.5e-9
DELAY_Q = (0.35e-9, 0.4e-9, 0.3e-9)


def decision_delay():
    return TAU * math.log(VDD / 2 / START_DIFFERENCE)


def column_waves(delay_q=DELAY_Q, swing_wrong_way=True):
    time = np.arange(0, STOP, STEP)
    waves = {"time": time}
    waves["clk"] = VDD * sum(step(time, edge) - step(time, edge + 10e-9) for edge in EDGES)
    waves["rd_en"] = VDD * sum(step(time, edge + T_EN) - step(time, edge + 3e-9) for edge in EDGES)
    waves["sae"] = VDD * sum(step(time, edge + T_SAE) - step(time, edge + 4e-9) for edge in EDGES)
    waves["hold"] = VDD * sum(step(time, edge + 0.3e-9) - step(time, edge + 10e-9 + T_HOLD) for edge in EDGES)
    waves["rbl"] = np.full_like(time, VDD)
    waves["rblb"] = np.full_like(time, VDD)
    waves["rwl14"] = np.zeros_like(time)
    waves["rwl15"] = np.zeros_like(time)
    waves["q"] = np.zeros_like(time)
    difference = np.zeros_like(time)
    for name in ("i(vstack_rbl_xcell14)", "i(vstack_rblb_xcell14)", "i(vstack_rbl_xcell15)", "i(vstack_rblb_xcell15)"):
        waves[name] = np.zeros_like(time)
    reads = ((EDGES[0], "xcell15", "rwl15", "rblb", 1.0), (EDGES[1], "xcell14", "rwl14", "rbl", -1.0),
             (EDGES[2], "xcell15", "rwl15", "rblb", 1.0))
    for (edge, cell, wordline, low, sign), delay in zip(reads, delay_q):
        waves[wordline] += VDD * (step(time, edge + 1.0e-9) - step(time, edge + 3.5e-9))
        # current: a linear rise through half at T_START, then a slow decay until the wordline falls
        rise = np.clip((time - edge - 1.0e-9) / 0.2e-9, 0, 1)
        decay = 1 - 0.1 * np.clip((time - edge - 1.2e-9) / 1e-9, 0, None)
        waves[f"i(vstack_{low}_{cell})"] += I_PEAK * rise * decay * (time < edge + 3.5e-9)
        fall = SPLIT * np.clip((time - edge - T_START) / (T_SAE - T_START), 0, None)
        waves[low] = waves[low] - fall * ((time > edge) & (time < edge + 8e-9))
        sae = edge + T_SAE
        after = time > sae
        growth = np.where(after, np.minimum(START_DIFFERENCE * np.exp((time - sae) / TAU), VDD), 0)
        wrong = -0.03 * np.clip((time - sae) / 0.05e-9, 0, 1) * np.exp(-np.clip(time - sae, 0, None) / 30e-12)
        window = (time > edge) & (time < edge + 8e-9)
        difference += sign * np.where(window, growth + (wrong if swing_wrong_way else 0), 0)
        change = VDD * step(time, sae + decision_delay() + delay)
        waves["q"] = waves["q"] + (change if sign > 0 else -change)
    waves["xcolumn.outp"] = VDD / 2 + difference / 2
    waves["xcolumn.outn"] = VDD / 2 - difference / 2
    return waves


STACKS = [("xcell14", "rwl14"), ("xcell15", "rwl15")]


@pytest.mark.parametrize("swing_wrong_way", [False, True])
def test_column_terms(swing_wrong_way):
    reads = model.read_column(column_waves(swing_wrong_way=swing_wrong_way), STACKS, VDD)
    assert [read["bit"] for read in reads] == [0, 1]
    for read, delay_q in zip(reads, DELAY_Q[1:]):
        assert read["t_clk_en"] == pytest.approx(T_EN, abs=5e-12)
        assert read["t_wl"] == pytest.approx(T_START - T_EN, abs=5e-12)
        assert read["t_window"] == pytest.approx(T_SAE - T_START, abs=5e-12)
        assert read["i_read"] == pytest.approx(I_PEAK * (1 - 0.1 * (T_SAE - 1.2e-9) / 1e-9), rel=1e-3)
        assert read["split"] == pytest.approx(SPLIT, rel=1e-3)
        assert read["t_hold"] == pytest.approx(T_HOLD, abs=5e-12)
        assert read["t_sense"] == pytest.approx(decision_delay(), abs=5e-12)
        assert read["t_q"] == pytest.approx(delay_q, abs=5e-12)
        assert read["tau_growth"] == pytest.approx(TAU, rel=0.02)
        assert read["tau"] == pytest.approx(decision_delay() / math.log(VDD / SPLIT), rel=1e-3)
        assert read["t_access"] == pytest.approx(T_SAE + decision_delay() + delay_q, abs=5e-12)


def test_column_needs_every_vector():
    waves = column_waves()
    data = {("time" if name == "time" else name if name.startswith("i(") else f"v({name})"): wave
            for name, wave in waves.items()}
    names = [*model.COLUMN_VECTORS, *(f"i(vstack_{line}_{cell})" for cell, _ in STACKS for line in ("rbl", "rblb"))]
    assert set(model.vectors(data, names, "case")) == set(names) | {"time"}
    del data["v(sae)"]
    with pytest.raises(model.ModelError, match="sae"):
        model.vectors(data, names, "case")


def test_column_without_a_decision_fails():
    waves = column_waves()
    waves["xcolumn.outp"] = waves["xcolumn.outn"].copy()
    with pytest.raises(model.ModelError):
        model.read_column(waves, STACKS, VDD)


def test_column_without_its_third_read_fails():
    waves = column_waves()
    waves["clk"] = np.where(waves["time"] > 45e-9, 0, waves["clk"])
    with pytest.raises(model.ModelError, match="clock"):
        model.read_column(waves, STACKS, VDD)


# FITTING FUNCTIONS
@pytest.mark.parametrize("tau", [50e-12, 0.1e-9, 0.4e-9])
def test_growth_constant(tau):
    time = np.arange(0, 5e-9, 1e-12)
    difference = np.minimum(1e-3 * np.exp(time / tau), VDD) - 0.05 * np.exp(-time / 30e-12)
    found = model.growth_constant(time, difference, 0, time[-1], 0.05 * VDD, 0.3 * VDD)
    assert found == pytest.approx(tau, rel=0.01)


def test_growth_constant_needs_growth():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(model.ModelError):
        model.growth_constant(time, 0.01 * np.exp(-time / 1e-9), 0, time[-1], 0.05, 0.3)


def test_effective_tau():
    assert model.effective_tau(1e-9, 0.12, 1.2) == pytest.approx(1e-9 / math.log(10))
    for split in (0.0, -0.01, 1.2):
        with pytest.raises(model.ModelError):
            model.effective_tau(1e-9, split, 1.2)
    with pytest.raises(model.ModelError):
        model.effective_tau(-1e-12, 0.1, 1.2)


def test_read_current_at_sae_and_half_point():
    time = np.arange(0, 3e-9, 1e-12)
    current = 40e-6 * np.clip((time - 1e-9) / 0.2e-9, 0, 1) * (1 - 0.2 * np.clip(time - 1.2e-9, 0, None) / 1e-9)
    at_sae, half = model.read_current(time, current, 0.5e-9, 2.2e-9)
    assert at_sae == pytest.approx(40e-6 * 0.8, rel=1e-3)
    assert half == pytest.approx(1.1e-9, abs=2e-12)
    with pytest.raises(model.ModelError):
        model.read_current(time, -current, 0.5e-9, 2.5e-9)


def test_pwl_charge():
    points = model.pulse_points(1e-9)
    assert model.pwl_charge(points) == pytest.approx(model.INJECT_A * (model.INJECT_FLAT_S + model.INJECT_RAMP_S))
    with pytest.raises(model.ModelError):
        model.pwl_charge([(0, 0), (2e-9, 1e-6), (1e-9, 0)])


@pytest.mark.parametrize("capacitance", [12e-15, 30e-15])
def test_line_capacitance(capacitance):
    time = np.arange(0, 12e-9, 1e-12)
    charge = np.array([model.pwl_charge([point for point in model.pulse_points(4e-9) if point[0] <= when]
                                        + [(when, float(np.interp(when, *zip(*model.pulse_points(4e-9)))))])
                       for when in time[::50]])
    wave = np.interp(time, time[::50], VDD + 0.05 - charge / capacitance)
    assert model.line_capacitance(time, wave, 4e-9) == pytest.approx(capacitance, rel=0.01)
    with pytest.raises(model.ModelError, match="does not fall"):
        model.line_capacitance(time, 2 * VDD - wave, 4e-9)


def test_capacitance_of_a_known_capacitor(tmp_path):
    """The injected pulse through ngspice into a plain 20 fF capacitor."""
    points = " ".join(f"{when:.6g} {value:.6g}" for when, value in model.pulse_points(4e-9))
    deck = tmp_path / "known.sp"
    deck.write_text("* known capacitor\nvs top 0 1.2\nr1 top rbl 1e9\nc1 rbl 0 20f ic=1.2\n"
                    f"iinject rbl 0 pwl({points})\n.control\ntran 10p 7n 0 20p uic\nwrite known.raw v(rbl)\n.endc\n.end\n")
    data = model.run_ngspice(deck, tmp_path / "known.raw")
    found = model.line_capacitance(np.asarray(data["time"]), np.asarray(data["v(rbl)"]), 4e-9)
    assert found == pytest.approx(20e-15, rel=0.01)


# WORST PICKING
def test_slowest_read_in_either_order():
    fast = {"t_access": 1.0e-9, "name": "fast"}
    slow = {"t_access": 1.3e-9, "name": "slow"}
    assert model.slowest([fast, slow])["name"] == "slow"
    assert model.slowest([slow, fast])["name"] == "slow"
    with pytest.raises(model.ModelError):
        model.slowest([])


def test_column_parameters_come_from_the_slowest_read():
    capacitance = {"rbl": 25e-15, "rblb": 27e-15}
    reads = model.read_column(column_waves(delay_q=(0.9e-9, 0.3e-9, 0.5e-9)), STACKS, VDD)
    values = model.parameters(model.slowest(reads), capacitance, 1e-3, VDD)
    assert values["t_q_ns"] == pytest.approx(0.5, abs=5e-3)     # not the priming read's 0.9
    assert values["c_bl_ff"] == pytest.approx(27)                # the 1 read discharges rblb
    reads = model.read_column(column_waves(delay_q=(0.3e-9, 0.5e-9, 0.3e-9)), STACKS, VDD)
    values = model.parameters(model.slowest(reads), capacitance, 1e-3, VDD)
    assert values["t_q_ns"] == pytest.approx(0.5, abs=5e-3)
    assert values["c_bl_ff"] == pytest.approx(25)
    assert values["vos_mv"] == pytest.approx(1.0)


# BLOCK RESULTS
@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_step.sp", folder)
    data = model.run_ngspice(folder / "rc_step.sp", folder / "rc_step.raw")
    return folder, data


def test_good_run_is_read(rc_run):
    _, data = rc_run
    assert {"time", "v(in)", "v(out)"} <= set(data)


@pytest.mark.parametrize("keep", [200, 3000])
def test_truncated_raw_file_fails(rc_run, tmp_path, keep):
    folder, _ = rc_run
    short = tmp_path / "short.raw"
    short.write_bytes((folder / "rc_step.raw").read_bytes()[:keep])
    with pytest.raises(rawfile.RawError):
        rawfile.read_raw(short)


def test_missing_raw_file_fails(tmp_path):
    deck = tmp_path / "quiet.sp"
    deck.write_text("* writes nothing\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(model.ModelError, match="wrote no"):
        model.run_ngspice(deck, tmp_path / "quiet.raw")


def test_error_in_the_log_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* unknown model\nv1 a 0 1\nm1 a a 0 0 nokit_nfet w=1 l=1\n.control\ntran 1n 10n\n"
                    "write broken.raw v(a)\n.endc\n.end\n")
    with pytest.raises(model.ModelError):
        model.run_ngspice(deck, tmp_path / "broken.raw")
    with pytest.raises(model.ModelError, match="ngspice"):
        model.check_log("Error: unknown subckt: x1\n", "case")


def test_missing_parameter_is_not_written(tmp_path):
    values = {name: 1.0 for name in model.PARAMETERS if name != "tau_ns"}
    with pytest.raises(model.ModelError, match="tau_ns"):
        model.write_parameters(tmp_path / "model.params", values)


def test_testbench_summary():
    text = "model_tb: reads=4 failures=0 t_access_ns=1.8690 split_mv=398.081\n"
    assert model.model_summary(0, text) == (1.869, 398.081)
    for status, garbled in ((0, "model_tb: reads=4 failures=2 t_access_ns=1.8 split_mv=3\n"),
                            (0, "model_tb: reads=2 failures=0 t_access_ns=1.8 split_mv=3\n"),
                            (0, "model_tb: reads=4 failures=0 t_access_ns=fast split_mv=3\n"),
                            (0, "model_tb: the program did not finish\n"),
                            (1, text)):
        with pytest.raises(model.ModelError):
            model.model_summary(status, garbled)


# MODEL IN ICARUS
NOMINAL = {"vdd": 1.2, "t_clk_en_ns": 0.8, "t_wl_ns": 0.9, "t_window_ns": 0.6, "i_read_ua": 16.0, "c_bl_ff": 27.0,
           "tau_ns": 1.4, "vos_mv": 0.0, "t_q_ns": 0.9, "t_hold_ns": 4.0}


def expected_access(values, margin_mv):
    return (values["t_clk_en_ns"] + values["t_wl_ns"] + values["t_window_ns"]
            + values["tau_ns"] * math.log(1e3 * values["vdd"] / margin_mv) + values["t_q_ns"])


def split_mv(values):
    return 1e3 * values["i_read_ua"] * values["t_window_ns"] / values["c_bl_ff"]


def simulate(folder, values, extra=""):
    path = folder / "model.params"
    model.write_parameters(path, values)
    path.write_text(path.read_text() + extra)
    image = folder / "model.vvp"
    if not image.exists():
        compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image),
                                   *map(str, model.kit_verilog()), str(model.SEQUENCER), str(model.MODEL),
                                   str(model.TESTBENCH)], capture_output=True, text=True, timeout=120)
        assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", str(image), f"+params={path}"], capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("vos_mv", [0.0, 40.0, -40.0])
def test_model_access_time(tmp_path, vos_mv):
    values = dict(NOMINAL, vos_mv=vos_mv)
    status, text = simulate(tmp_path, values)
    t_access, split = model.model_summary(status, text)
    assert split == pytest.approx(split_mv(values), rel=1e-4)
    assert t_access == pytest.approx(expected_access(values, split - abs(vos_mv)), abs=2e-3)


def test_model_through_the_bench_function(tmp_path):
    path = tmp_path / "model.params"
    model.write_parameters(path, NOMINAL)
    t_access, split = model.run_model(tmp_path, path)
    assert t_access == pytest.approx(expected_access(NOMINAL, split_mv(NOMINAL)), abs=2e-3)


def test_model_missing_parameter_fails(tmp_path):
    status, _ = simulate(tmp_path, NOMINAL)     # compiles the image
    assert status == 0
    values = {name: value for name, value in NOMINAL.items() if name != "c_bl_ff"}
    path = tmp_path / "missing.params"
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    result = subprocess.run(["vvp", "-n", str(tmp_path / "model.vvp"), f"+params={path}"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "missing" in result.stdout + result.stderr
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path, path)


@pytest.mark.parametrize("line", ["tau_ns = fast\n", "tau_ns 1.4\n", "t_read_ns = 1.0\n"])
def test_model_garbled_parameter_fails(tmp_path, line):
    status, _ = simulate(tmp_path, NOMINAL, extra=line)
    assert status != 0


def test_offset_above_the_split_reads_x(tmp_path):
    # Bit 2 of ~A5C3 (5A3C) holds a 1, and of A5C3 a 0.
    above = split_mv(NOMINAL) + 10
    status, text = simulate(tmp_path, NOMINAL, extra=f"column_vos_mv_2 = {above}\n")
    assert status == 0
    failed = [line for line in text.splitlines() if " read " in line]
    assert failed, text
    for line in failed:
        word = line.split(" read ")[1].split(",")[0]
        row = int(line.split("row ")[1].split()[0])
        assert word[-1].lower() == ("x" if row % 2 else "c"), line
        assert word[:-1] == ("5a3" if row % 2 else "a5c"), line
    assert "failures=0" not in text


# DECKS
SCHEMATIC_COLUMN = ".subckt colperiph pre_n sae vbn wr_q d q rbl rblb wbl wblb vdd_precharge vdd vss\n" \
                   "xol outp outn q vdd vss out_latch\n.ends colperiph\n"
FLAT_COLUMN = ".subckt colperiph pre_n sae vbn wr_q d q rbl rblb wbl wblb vdd_precharge vdd vss\n" \
              "X4 xol_qr xol_qs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends colperiph\n"


@pytest.mark.parametrize("netlist, node", [(SCHEMATIC_COLUMN, "xcolumn.xol.qr"), (FLAT_COLUMN, "xcolumn.xol_qr")])
def test_column_deck_follows_the_column_bench(tmp_path, netlist, node):
    path = tmp_path / "cells.spice"
    path.write_text(netlist)
    deck, stacks = model.column_deck(tmp_path, tmp_path / "header.spice", path)
    text = deck.read_text()
    assert sorted(stacks) == [("xcell14", "rwl14"), ("xcell15", "rwl15")]
    assert "xcell15 0 rwl15 wbl wblb rbl_xcell15 rblb_xcell15 vdd 0 bitcell" in text
    assert "vstack_rblb_xcell15 rblb rblb_xcell15 0" in text
    assert "xcell3 0 0 wbl wblb rbl rblb vdd 0 bitcell" in text
    assert f"v({node})" in text
    assert text.count("{vdd}", text.index("vclk_source"), text.index("\n", text.index("vclk_source"))) == 6
    assert f"tran 0.02n {model.COLUMN_STOP}" in text
    assert f".include {tmp_path / 'bench_cells.spice'}" in text


def test_column_deck_needs_its_sources(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC_COLUMN)
    bench = tmp_path / "column.sp"
    bench.write_text("\n".join(line for line in model.COLUMN_DECK.read_text().splitlines()
                               if not line.startswith("va0_source")) + "\n")
    with pytest.raises(model.ModelError, match="va0_source"):
        model.column_deck(tmp_path, tmp_path / "header.spice", netlist, bench)
    netlist.write_text("* no column here\n")
    with pytest.raises(model.ModelError, match="colperiph"):
        model.column_deck(tmp_path, tmp_path / "header.spice", netlist)


def test_macro_program_complements_every_timed_read():
    cycles, preset = model.macro_program()
    reads = [cycle for cycle in cycles if cycle.op == "read"]
    assert not reads[0].timed and all(cycle.timed for cycle in reads[1:])
    assert len(reads) == 4
    for before, after in zip(reads, reads[1:]):
        assert before.word ^ after.word == 0xFFFF
    for cycle in reads:
        assert preset[cycle.address] == cycle.word
    after_idle = [k for k, cycle in enumerate(cycles) if cycle.timed and cycles[k - 1].op == "idle"]
    assert len(after_idle) == 1


def test_macro_deck_bounds_the_step_in_the_read_windows(tmp_path):
    cycles, preset = model.macro_program()
    (tmp_path / "cells.spice").write_text(".subckt sky130_fd_sc_hd__dlrtn_1 D GATE_N RESET_B VGND VNB VPB VPWR Q\n.ends\n")
    deck = model.macro_deck(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", cycles, preset)
    text = deck.read_text()
    stimulus = (tmp_path / "stimulus.sp").read_text()
    assert "vstep_guard" in stimulus
    assert "vclk_source clk_source 0 pwl(0 {vdd} 5.000n {vdd} 5.100n 0 10.000n 0 10.100n {vdd}" in stimulus
    assert stimulus.count("spreset_q_") == 256
    assert f"tran 10n {march_stop(cycles)}n 0 10n" in text
    for option in ("klu", "bypass=1", "method=gear"):
        assert f".option {option}" in text
    assert f".include {tmp_path / 'array.sp'}" in text and ".include benches" not in text
    # The latch comes from signoff's netlist only.
    assert ".subckt sky130_fd_sc_hd__dlrtn_1" not in (tmp_path / "sequencer.spice").read_text()
    assert ".subckt sky130_fd_sc_hd__clkdlybuf4s18_1" in (tmp_path / "sequencer.spice").read_text()


def test_own_copy_drops_only_what_the_netlist_defines(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* signoff's\n.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX0 a b c d e f\n.ends\n")
    source = tmp_path / "source" / "bench_cells.spice"
    source.parent.mkdir()
    source.write_text("* kit\n.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX1 p q r s t u\n.ends\n"
                      ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX2 p q r s t u\n.ends\n")
    copy = model.own_copy(source, netlist, tmp_path)
    text = copy.read_text()
    assert copy == tmp_path / "bench_cells.spice"
    assert "sky130_fd_sc_hd__buf_2" not in text and "X1 " not in text
    assert ".subckt sky130_fd_sc_hd__inv_1" in text and "X2 " in text
    source.write_text(".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX1 p q r s t u\n")
    with pytest.raises(model.ModelError, match="no .ends"):
        model.own_copy(source, netlist, tmp_path)
    with pytest.raises(OSError):
        model.own_copy(tmp_path / "missing.spice", netlist, tmp_path)


def march_stop(cycles):
    return f"{model.march.edge_ns(len(cycles)) + 2:g}"


def test_main_prints_the_figures_and_refuses_arguments(monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(model, "bench", lambda: calls.append(True) or {"split_mv": 100.0})
    assert model.main([]) == 0
    assert "split_mv = 100" in capsys.readouterr().out
    assert model.main(["--blocks"]) == 2
    assert calls == [True]
