import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
CASE_CELL = CASES / "sense_amp_acm.sp"   # the first cut's sizes, which the worked answers use
sys.path.insert(0, str(ROOT / "tools"))
import acm  # noqa: E402
import gmid  # noqa: E402


def run(*arguments, env=None):
    done = subprocess.run([sys.executable, str(ROOT / "tools/acm.py"), *arguments], capture_output=True, text=True,
                          env=env)
    figures = {}
    for line in done.stdout.split("\n"):
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done, figures


# F(i)
def test_uccm_known_values():
    assert acm.uccm(3.0) == pytest.approx(0.0, abs=1e-12)
    assert acm.uccm(0.01) == pytest.approx(-6.2957, abs=1e-3)
    assert acm.uccm(100.0) == pytest.approx(10.2526, abs=1e-3)


@pytest.mark.parametrize("level", [1e-4, 0.01, 0.3, 1.0, 3.0, 15.5, 100.0, 1e4])
def test_uccm_round_trip(level):
    assert acm.uccm_inverse(acm.uccm(level)) == pytest.approx(level, rel=1e-9)


def test_uccm_rejects_zero_level():
    with pytest.raises(acm.ModelError):
        acm.uccm(0.0)


def test_saturation_voltage_and_gm_over_id():
    ut = 0.025
    assert acm.saturation_voltage(3.0, ut) == pytest.approx(5 * ut)
    assert acm.gm_over_id(3.0, 1.25, ut) == pytest.approx(2 / (1.25 * ut * 3))
    assert acm.gm_over_id(1e-9, 1.25, ut) == pytest.approx(1 / (1.25 * ut), rel=1e-6)
    assert acm.inversion_level(24e-6, 1e-6, 4.0, 0.5) == pytest.approx(3.0)


# COMMON-MODE RANGE, EXAMPLE 7.6
# IT = 140 nA, I_SQ = 70 nA, n = 1.2, Vth = 0.5 V, VSmin = 100 mV, VD = 3.3 V.
# The worked example uses UT = 26 mV and gives VDSsat = 104 mV and C1 = 0.253 V
# at W/L = 100. The expressions give 0.940 V for the lower bound at W/L = 0.01
# against the example's 0.93 V, so that bound has a 12 mV tolerance and the
# others 3 mV.
@pytest.mark.parametrize("ratio, low, high, tolerance", [(100, 0.423, 4.14, 0.003), (0.01, 0.93, 4.37, 0.012)])
def test_example_7_6(ratio, low, high, tolerance):
    level = acm.inversion_level(140e-9 / 2, 70e-9, ratio, 1.0)
    found = acm.common_mode_range(0.5, 1.2, level, 0.026, 0.1, 3.3)
    assert found[0] == pytest.approx(low, abs=tolerance)
    assert found[1] == pytest.approx(high, abs=tolerance)


def test_example_7_6_intermediate_figures():
    assert acm.saturation_voltage(0.01, 0.026) == pytest.approx(0.104, abs=0.001)
    assert acm.c1(0.5, 1.2, 0.01, 0.026) == pytest.approx(0.253, abs=0.001)


# OFFSET
# IS = 1 uA, dVth = 1 mV, dIS = 10 nA, n = 1.2, UT = 25 mV, worst case by
# magnitude. The worked figures are 0.3 + 1 mV and 4.8 + 1 mV; the expression
# gives 0.304 and 4.90 mV, so the tolerance is 2 %.
@pytest.mark.parametrize("tail, expected", [(100e-9, 1.3e-3), (2e-3, 5.8e-3)])
def test_offset_example(tail, expected):
    level = tail / 2 / 1e-6
    assert acm.offset_bound(1e-3, 0.01, level, 1.2, 0.025) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("dvth, dis", [(1e-3, 0.01), (-1e-3, 0.01), (1e-3, -0.01), (-1e-3, -0.01)])
def test_offset_bound_ignores_signs(dvth, dis):
    assert acm.offset_bound(dvth, dis, 1000.0, 1.2, 0.025) == pytest.approx(5.896e-3, rel=1e-3)


def test_offset_terms_signs():
    threshold, current = acm.offset_terms(1e-3, 0.01, 0.05, 1.2, 0.025)
    assert threshold == 1e-3
    assert current == pytest.approx(-0.015 * (math.sqrt(1.05) + 1) * 0.01)
    assert acm.offset_sigma(3e-3, 0.0, 10.0, 1.2, 0.025) == pytest.approx(3e-3)
    assert acm.offset_sigma(3e-3, 4e-3 / (0.015 * 3), 3.0, 1.2, 0.025) == pytest.approx(5e-3)


# TRIODE SWITCH
def test_triode_source_passes_the_current():
    vs = acm.triode_source(48e-6, 1.2, 0.56, 0.5, 1.25, 0.6e-6, 4.0, 0.15, 0.025)
    specific = 0.6e-6 * 4.0 / 0.15
    forward = acm.uccm_inverse((0.56 - vs) / 0.025)
    reverse = acm.uccm_inverse((0.56 - 0.56) / 0.025)
    assert specific * (forward - reverse) == pytest.approx(48e-6, rel=1e-6)
    assert acm.triode_source(1.0, 1.2, 0.56, 0.5, 1.25, 0.6e-6, 4.0, 0.15, 0.025) == 0.0


# SENSE AMPLIFIER
def test_cell_sizes():
    sizes = acm.read_sizes(CASE_CELL)
    assert sizes["fingers"] == 2
    assert sizes["pair"] == ("nfet_01v8", 2.0, 0.5)
    assert sizes["tail"] == ("nfet_01v8", 4.0, 0.15)


def test_margins_known_answer():
    # Typed-in parameters put the pair and the tail at if = 3, where F = 0, so
    # VS = (1.2 - 0.5) / 1.25 = 560 mV and both VDSsat are 5 UT (117.69 mV at
    # 0 C). The switch (same parameters) passes 48 uA from if = 6 to ir = 3,
    # so the tail node is 560 mV - UT F(6) = 533.07 mV.
    done, figures = run("--corner", "ss_cold", "--tail-ua", "48", "--vd-mv", "800", "--tables", str(CASES),
                        "--cell", str(CASE_CELL))
    assert done.returncode == 0, done.stderr
    assert figures["if_pair"] == pytest.approx(3.0)
    assert figures["vs_mv"] == pytest.approx(560.0, abs=0.01)
    assert figures["vtail_mv"] == pytest.approx(533.07, abs=0.05)
    assert figures["vs_margin_mv"] == pytest.approx(415.38, abs=0.05)
    assert figures["vd_margin_mv"] == pytest.approx(122.31, abs=0.05)
    assert figures["vcm_max_mv"] - 1200 == pytest.approx(1.25 * 122.31, abs=0.1)


def test_margins_move_the_right_way():
    _, less = run("--corner", "ss_cold", "--tail-ua", "24", "--vd-mv", "800", "--tables", str(CASES))
    _, more = run("--corner", "ss_cold", "--tail-ua", "96", "--vd-mv", "800", "--tables", str(CASES))
    assert less["vs_mv"] > more["vs_mv"]
    assert less["vs_margin_mv"] > more["vs_margin_mv"]
    assert less["vcm_min_mv"] < more["vcm_min_mv"]


# BAD INPUTS
def failure(done):
    assert done.returncode != 0
    lines = done.stderr.strip().split("\n")
    assert len(lines) == 1 and lines[0].startswith("acm: ")
    return lines[0]


def test_missing_table_fails(tmp_path):
    done, _ = run("--corner", "ss_cold", "--tail-ua", "48", "--vd-mv", "800", "--tables", str(tmp_path))
    assert "gmid.py" in failure(done)


@pytest.mark.parametrize("text", ['{"nfet_01v8": {"0.5": {"isq_a": 1e-6, "n": 1.2', "[1, 2, 3]",
                                  '{"nfet_01v8": {"0.5": {"isq_a": "fast", "n": 1.2, "vth_v": 0.5}}}',
                                  '{"pfet_01v8": {}}'])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "acm_ss_cold.json").write_text(text)
    done, _ = run("--corner", "ss_cold", "--tail-ua", "48", "--vd-mv", "800", "--tables", str(tmp_path))
    assert str(tmp_path) in failure(done)


def test_unknown_corner_fails():
    done, _ = run("--corner", "nokit", "--tail-ua", "48", "--vd-mv", "800", "--tables", str(CASES))
    assert "nokit" in failure(done)


def test_cell_without_tail_fails(tmp_path):
    cell = tmp_path / "sense_amp.sp"
    cell.write_text((ROOT / "cells/sense_amp.sp").read_text().replace("xtail ", "xsource "))
    done, _ = run("--corner", "ss_cold", "--tail-ua", "48", "--vd-mv", "800", "--tables", str(CASES), "--cell", str(cell))
    assert "xtail" in failure(done)


# SLOPE FACTOR FROM THE PINCH-OFF VOLTAGE
def pinchoff_grid(n, vt0, isq, ut=0.025, w=1.0, l=0.5):
    """Saturation current of an ACM device over a grid of gate and source voltages."""
    gates = np.arange(0.0, 1.8001, 0.025)
    source = np.arange(0.0, 1.0001, 0.005)
    currents = np.empty((len(gates), len(source)))
    for row, vg in enumerate(gates):
        pinchoff = (vg - vt0) / n
        currents[row] = [isq * w / l * acm.uccm_inverse((pinchoff - vs) / ut) for vs in source]
    return gates, source, currents


@pytest.mark.parametrize("n, vt0", [(1.19, 0.68), (1.62, 0.45), (2.38, 0.5)])
def test_pinchoff_slope_known_answer(n, vt0):
    isq = 100e-9
    gates, source, currents = pinchoff_grid(n, vt0, isq)
    pinchoff = gmid.pinchoff_voltages(source, currents, gmid.PINCHOFF_LEVEL * isq / 0.5)
    found, intercept = gmid.pinchoff_slope(gates, pinchoff)
    assert found == pytest.approx(n, rel=2e-3)
    assert intercept == pytest.approx(vt0, abs=2e-3)


def test_pinchoff_voltage_is_the_source_at_level_3():
    gates, source, currents = pinchoff_grid(1.25, 0.5, 1e-7)
    pinchoff = gmid.pinchoff_voltages(source, currents, 3 * 1e-7 / 0.5)
    row = int(np.argmin(abs(gates - 1.0)))
    assert pinchoff[row] == pytest.approx((gates[row] - 0.5) / 1.25, abs=1e-4)


def test_slope_ignores_steps_outside_the_range():
    gates = np.linspace(0.5, 1.8, 53)
    pinchoff = (gates - 0.5) / 1.3
    pinchoff[pinchoff > gmid.PINCHOFF_RANGE[1]] = np.nan
    assert gmid.pinchoff_slope(gates, pinchoff)[0] == pytest.approx(1.3, rel=1e-9)


def test_grid_is_split_by_gate_step():
    gates, source, currents = pinchoff_grid(1.4, 0.6, 1e-7)
    rows = [(vs, vg, currents[g, k], 2 * currents[g, k]) for g, vg in enumerate(gates) for k, vs in enumerate(source)]
    found_source, found_gates, found = gmid.split_pinchoff(np.array(rows))
    assert np.array_equal(found_source, source)
    assert np.array_equal(found_gates, gates)
    assert found.shape == (2, len(gates), len(source))
    assert np.allclose(found[1], 2 * currents)


def test_pair_parameters_from_synthetic_sweeps():
    # n = 1.3 in both the gm/ID curve and the pinch-off grid, so the fit with
    # n held must return I_SQ and Vth as well.
    n, vt0, isq, temp_c = 1.3, 0.6, 150e-9, 27.0
    ut = gmid.thermal_voltage(temp_c)
    vgs = np.arange(0.0, 1.5001, 0.005)
    current = np.array([isq * 4.0 * acm.uccm_inverse((v - vt0) / (n * ut)) for v in vgs])
    gates, source, currents = pinchoff_grid(n, vt0, isq, ut=ut, w=2.0, l=0.5)
    found = gmid.device_parameters(vgs, current[:, None], (source, gates, currents[None]), [("nfet_01v8", 2.0, 0.5)],
                                   temp_c)[0]
    assert found["n"] == pytest.approx(n, rel=2e-3)
    assert found["isq_a"] == pytest.approx(isq, rel=0.03)
    assert found["vth_v"] == pytest.approx(vt0, abs=3e-3)


@pytest.mark.parametrize("damage", ["nan", "short", "falling"])
def test_garbled_pinchoff_sweep_fails(damage):
    gates, source, currents = pinchoff_grid(1.25, 0.5, 1e-7)
    if damage == "nan":
        currents[3, 40] = np.nan
    elif damage == "short":
        currents = currents[:, :2]
        source = source[:2]
    else:
        source = source[::-1].copy()
    with pytest.raises(gmid.TableError):
        gmid.pinchoff_voltages(source, currents, 6e-7)


def test_pinchoff_never_reached_fails():
    gates, source, currents = pinchoff_grid(1.25, 0.5, 1e-7)
    pinchoff = gmid.pinchoff_voltages(source, currents, 1.0)
    assert np.all(np.isnan(pinchoff))
    with pytest.raises(gmid.TableError):
        gmid.pinchoff_slope(gates, pinchoff)


def test_ragged_grid_fails():
    gates, source, currents = pinchoff_grid(1.4, 0.6, 1e-7)
    rows = [(vs, vg, currents[g, k]) for g, vg in enumerate(gates) for k, vs in enumerate(source)]
    with pytest.raises(gmid.TableError):
        gmid.split_pinchoff(np.array(rows[:-1]))


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(gmid.TableError):
        gmid.read_sweep(tmp_path / "pinchoff.dat", 4)
    (tmp_path / "pinchoff.dat").write_text("v-sweep i(vpd0)\n0 1\n0.1 nan\n")
    with pytest.raises(gmid.TableError):
        gmid.read_sweep(tmp_path / "pinchoff.dat", 2)


# AGAINST SA_OP
def post(folder, *arguments, **changes):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="ss_cold", SIGNOFF_PROCESS="ss",
               SIGNOFF_VDD="1.2", SIGNOFF_TEMP="0")
    for name, value in changes.items():
        if value is None:
            env.pop(name)
        else:
            env[name] = value
    return run("--against-sa-op", "--tables", str(CASES), "--cell", str(CASE_CELL), *arguments, env=env)


def test_against_sa_op_known_answer(tmp_path):
    # The typed-in parameters put the pair and the tail at if = 3, as in
    # test_margins_known_answer. The pair's gates are at 1200 mV when the pair
    # takes the current and 1075 mV at latch onset, so VS is 560 and 460 mV:
    # 415.38 mV of tail headroom and 800 - 460 - 117.69 = 222.31 mV of drain
    # margin, against 400 and 230 mV typed in for sa_op.
    (tmp_path / acm.SA_OP_FIGURES).write_text((CASES / "sa_op_figures.txt").read_text())
    done, figures = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["acm_vs_mv"] == pytest.approx(560.0, abs=0.01)
    assert figures["acm_vs_onset_mv"] == pytest.approx(460.0, abs=0.01)
    assert figures["acm_vs_margin_mv"] == pytest.approx(415.38, abs=0.05)
    assert figures["acm_vd_margin_mv"] == pytest.approx(222.31, abs=0.05)
    assert figures["acm_vs_error_mv"] == pytest.approx(15.38, abs=0.05)
    assert figures["acm_vd_error_mv"] == pytest.approx(-7.69, abs=0.05)
    assert figures["acm_n_pair"] == 1.25


def test_against_sa_op_uses_the_pair_current(tmp_path):
    text = (CASES / "sa_op_figures.txt").read_text().replace("side_op_ua 24", "side_op_ua 12")
    (tmp_path / acm.SA_OP_FIGURES).write_text(text)
    done, figures = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["acm_if_pair"] == pytest.approx(1.5)
    assert figures["acm_vs_mv"] == pytest.approx(560.0 - 23.538 * acm.uccm(1.5), abs=0.05)


def test_against_sa_op_missing_figures_fail(tmp_path):
    done, _ = post(tmp_path)
    assert acm.SA_OP_FIGURES in failure(done)


@pytest.mark.parametrize("old, new", [("vd_mv 800", "vd_mv fast"), ("vd_mv 800", ""), ("vd_mv 800", "vd_mv 800 mV"),
                                      ("vd_mv 800", "vd_mv 800\nvd_mv 810"), ("vd_mv 800", "vd_mv nan"),
                                      ("vd_mv 800", "vd_mv 800\nvdd_mv 1200"), ("i_tail_ua 48", "i_tail_ua -48")])
def test_against_sa_op_garbled_figures_fail(tmp_path, old, new):
    text = (CASES / "sa_op_figures.txt").read_text()
    assert old in text
    (tmp_path / acm.SA_OP_FIGURES).write_text(text.replace(old, new))
    done, _ = post(tmp_path)
    failure(done)


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_TEMP"])
def test_against_sa_op_outside_signoff_fails(tmp_path, name):
    (tmp_path / acm.SA_OP_FIGURES).write_text((CASES / "sa_op_figures.txt").read_text())
    done, _ = post(tmp_path, **{name: None})
    assert name in failure(done)


def test_against_sa_op_missing_table_fails(tmp_path):
    (tmp_path / acm.SA_OP_FIGURES).write_text((CASES / "sa_op_figures.txt").read_text())
    done, _ = post(tmp_path, SIGNOFF_CORNER="tt")
    assert "acm_tt.json" in failure(done)


def test_weak_inversion_gate():
    vgs = np.linspace(0.0, 1.2, 241)
    current = 1e-12 * np.exp(vgs / 0.04)
    assert gmid.weak_inversion_gate(vgs, current, 1e-12 * math.exp(12.5)) == pytest.approx(0.5, abs=1e-4)
    with pytest.raises(gmid.TableError):
        gmid.weak_inversion_gate(vgs, current, 1e3)


# OWN BIAS OF EACH ROLE
TYPED_ROLES = {"pair": {"isq_a": 1e-6, "n": 1.25, "vth_v": 0.5}, "tail": {"isq_a": 6e-7, "n": 1.25, "vth_v": 0.5},
               "switch": {"isq_a": 6e-7, "n": 1.25, "vth_v": 0.45}}
SS_COLD = {"process": "ss", "vdd": 1.2, "temp": 0.0}


@pytest.mark.parametrize("tail_ua, tail_top", [(48, acm.BIAS_SPAN), (1600, 0.023538 * 10.2526)])
def test_own_bias_known_answer(tail_ua, tail_top):
    # The pair's gate is 1200 mV, so its VP is (1.2 - 0.5) / 1.25 = 560 mV,
    # and the switch's is (1.2 - 0.45) / 1.25 = 600 mV. The 4.0/0.15 tail is
    # at if = 3 with 48 uA (VP = 0, so the narrowest span) and at if = 100
    # with 1600 uA (VP = UT F(100) = 241 mV at 0 C). Each side of 24 uA is two
    # fingers of 12 uA.
    measured = acm.read_sa_op(CASES / "sa_op_figures.txt")
    measured["i_tail_ua"] = tail_ua
    windows, spans = acm.own_bias(TYPED_ROLES, acm.read_sizes(CASE_CELL), SS_COLD, measured)
    assert acm.ROLES == ("pair", "tail", "switch")
    assert windows[0] == pytest.approx((6e-6, 24e-6))
    assert windows[1] == pytest.approx((tail_ua * 0.5e-6, tail_ua * 2e-6))
    assert windows[2] == pytest.approx(windows[1])
    assert spans[0] == pytest.approx((0.0, 0.56))
    assert spans[1] == pytest.approx((0.0, tail_top), abs=2e-4)
    assert spans[2] == pytest.approx((0.0, 0.60))


def test_own_bias_keeps_the_narrowest_span_below_the_bulk():
    measured = acm.read_sa_op(CASES / "sa_op_figures.txt")
    measured["rbl_sae_mv"] = 400
    windows, spans = acm.own_bias(TYPED_ROLES, acm.read_sizes(CASE_CELL), SS_COLD, measured)
    assert spans[0] == (0.0, acm.BIAS_SPAN)


@pytest.mark.parametrize("name", ["i_tail_ua", "side_op_ua"])
def test_own_bias_rejects_a_current_that_is_not_positive(name):
    measured = acm.read_sa_op(CASES / "sa_op_figures.txt")
    measured[name] = 0.0
    with pytest.raises(acm.ModelError):
        acm.own_bias(TYPED_ROLES, acm.read_sizes(CASE_CELL), SS_COLD, measured)
