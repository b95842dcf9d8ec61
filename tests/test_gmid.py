import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import acm  # noqa: E402
import gmid  # noqa: E402

LIMITS = Path(__file__).resolve().parent.parent / "signoff/sram.limits.toml"


def acm_curve(n, isq, w, l, vth, temp_c=27.0):
    """ID against VGS from the ACM charge relation in saturation."""
    ut = gmid.thermal_voltage(temp_c)
    vgs = np.arange(0.0, 1.5, 0.005)
    target = (vgs - vth) / (n * ut)
    low, high = np.full_like(vgs, -80.0), np.full_like(vgs, 8.0)
    for _ in range(200):
        middle = 0.5 * (low + high)
        u = np.exp(middle)
        above = u - 1.0 + np.log(u) > target
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    u = np.exp(0.5 * (low + high))
    level = (1.0 + u) ** 2 - 1.0
    return vgs, isq * w / l * level


@pytest.mark.parametrize("n, isq, w, l, vth", [(1.35, 250e-9, 2.0, 0.5, 0.55), (1.6, 60e-9, 0.42, 0.3, 0.8)])
def test_extraction_recovers_known_parameters(n, isq, w, l, vth):
    vgs, current = acm_curve(n, isq, w, l, vth)
    found = gmid.extract_acm(vgs, current, w, l, 27.0)
    assert found["n"] == pytest.approx(n, rel=0.05)
    assert found["isq_a"] == pytest.approx(isq, rel=0.05)
    assert found["vth_v"] == pytest.approx(vth, abs=0.005)


def test_extraction_uses_the_temperature():
    vgs, current = acm_curve(1.4, 100e-9, 1.0, 1.0, 0.6, temp_c=70.0)
    hot = gmid.extract_acm(vgs, current, 1.0, 1.0, 70.0)
    assert hot["n"] == pytest.approx(1.4, rel=0.05)
    cold = gmid.extract_acm(vgs, current, 1.0, 1.0, 0.0)
    assert cold["n"] > 1.1 * 1.4


def test_flat_curve_fails():
    vgs = np.linspace(0, 1.5, 301)
    with pytest.raises(gmid.TableError):
        gmid.extract_acm(vgs, np.exp(20 * vgs) * 1e-12, 1.0, 1.0, 27.0)


def test_kit_mismatch_expression():
    # nfet_01v8 2.0/0.5: 3.356 mV um / sqrt(WL) times the kit's geometry factor, times sqrt 2 for a pair
    factor = (0.008 * 8 / 0.5 + 0.992) * (0.035 * 7 / 2.0 + 0.965) * (0.001 * 56 / 1.0 + 0.999)
    expected = math.sqrt(2) * 3.356e-3 * factor
    assert gmid.predicted_pair_sigma("nfet_01v8", 2.0, 0.5) == pytest.approx(expected, rel=1e-6)
    # pfet_01v8 mismatch carries no geometry factor
    assert gmid.predicted_pair_sigma("pfet_01v8", 1.0, 0.15) == pytest.approx(math.sqrt(2) * 5.856e-3 / math.sqrt(0.15), rel=1e-6)
    assert gmid.evaluate_delvto("nfet_01v8", 2.0, 0.5, "sf") == pytest.approx(-0.027 * factor, rel=1e-6)


def test_missing_corner_fails(tmp_path, capsys):
    text = LIMITS.read_text()
    start = text.index('name = "fs_hot"')
    trimmed = text[:start] + 'name = "fs_cold"' + text[start + len('name = "fs_hot"'):]
    limits = tmp_path / "limits.toml"
    limits.write_text(trimmed)
    with pytest.raises(gmid.TableError, match="fs_hot"):
        gmid.read_corners(limits)
    assert gmid.main(["--limits", str(limits), "--out", str(tmp_path / "out"), "--run", str(tmp_path / "run")]) == 1
    error = capsys.readouterr().err.strip()
    assert "fs_hot" in error and len(error.split("\n")) == 1


def test_unreadable_limits_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]\nname = ")
    assert gmid.main(["--limits", str(limits), "--out", str(tmp_path), "--run", str(tmp_path)]) == 1


# FITS AT A DEVICE'S OWN BIAS
def drifting_curve(n, specific, current_at, exponent, temp_c=27.0):
    """ID against VGS whose I_S, read from gm/ID with n, is specific (A) at
    current_at and moves as the current to the given power, as the kit's
    0.15 um nfet does. VGS is the integral of dln(ID) / (gm/ID)."""
    ut = gmid.thermal_voltage(temp_c)
    current = np.logspace(-10, -3, 4001)
    level = current / (specific * (current / current_at) ** exponent)
    ratio = 2.0 / (n * ut * (1.0 + np.sqrt(1.0 + level)))
    steps = np.diff(np.log(current)) / (0.5 * (ratio[1:] + ratio[:-1]))
    vgs = 0.2 + np.concatenate(([0.0], np.cumsum(steps)))
    uniform = np.arange(0.2, vgs[-1], 0.005)
    return uniform, np.exp(np.interp(uniform, vgs, np.log(current)))


def test_held_fit_takes_the_specific_current_of_its_window():
    # I_S is 1 uA at 20 uA and 1.58 uA at 200 uA, so a window around 20 uA
    # must return the first and one around 200 uA the second.
    vgs, current = drifting_curve(1.2, 1e-6, 20e-6, 0.2)
    low = gmid.held_slope_fit(vgs, current, 4.0, 0.5, 27.0, 1.2, (10e-6, 40e-6))
    high = gmid.held_slope_fit(vgs, current, 4.0, 0.5, 27.0, 1.2, (100e-6, 400e-6))
    assert low["isq_a"] * 8.0 == pytest.approx(1e-6, rel=0.03)
    assert high["isq_a"] * 8.0 == pytest.approx(10 ** 0.2 * 1e-6, rel=0.03)


@pytest.mark.parametrize("window", [(40e-6, 10e-6), (0.0, 10e-6), (20e-6, 20.01e-6)])
def test_held_fit_rejects_an_empty_window(window):
    vgs, current = drifting_curve(1.2, 1e-6, 20e-6, 0.2)
    with pytest.raises(gmid.TableError):
        gmid.held_slope_fit(vgs, current, 4.0, 0.5, 27.0, 1.2, window)


def curved_pinchoff_grid(n0, bend, vt0, isq, temp_c=27.0, w=2.0, l=0.5):
    """Pinch-off grid of a device whose gate follows VG = vt0 + n0 VP + bend VP^2,
    so the chord slope from VP = 0 to s is about n0 + bend s."""
    ut = gmid.thermal_voltage(temp_c)
    gates = np.arange(0.0, 1.8001, 0.025)
    source = np.arange(0.0, 1.0001, 0.005)
    pinch = (-n0 + np.sqrt(n0 * n0 + 4 * bend * (gates - vt0))) / (2 * bend)
    currents = np.array([[isq * w / l * acm.uccm_inverse((vp - vs) / ut) for vs in source] for vp in pinch])
    return source, gates, currents


def test_device_parameters_use_their_own_span_and_window():
    temp_c, isq = 27.0, 1e-6 / 8.0
    vgs, current = drifting_curve(1.2, 1e-6, 20e-6, 0.2, temp_c)
    source, gates, currents = curved_pinchoff_grid(1.10, 0.2, 0.5, isq, temp_c)
    devices = [("nfet_01v8", 4.0, 0.5)]
    pinchoff = (source, gates, currents[None])
    near = gmid.device_parameters(vgs, current[:, None], pinchoff, devices, temp_c,
                                  windows=[(10e-6, 40e-6)], spans=[(0.0, 0.15)])[0]
    wide = gmid.device_parameters(vgs, current[:, None], pinchoff, devices, temp_c)[0]
    # The grid is read at 3 I_S of the gm/ID fit, not of the grid, which moves
    # the span up by some 20 mV of VP; the two slopes still differ by 0.1.
    assert near["n"] == pytest.approx(1.10 + 0.2 * 0.15, abs=0.012)
    assert wide["n"] == pytest.approx(1.10 + 0.2 * 0.7, abs=0.02)
    assert near["span_v"] == [0.0, 0.15] and wide["span_v"] == list(gmid.PINCHOFF_RANGE)
    assert near["window_a"] == [10e-6, 40e-6]
    # The I_S of the window is read with the slope near VP = 0 held, so it is
    # compared with the level that gm/ID gives at 20 uA with that slope.
    ut = gmid.thermal_voltage(temp_c)
    ratio = np.interp(math.log(20e-6), np.log(current), gmid.gm_over_id(vgs, current))
    level = (2.0 / (near["n"] * ut * ratio) - 1.0) ** 2 - 1.0
    assert near["isq_a"] * 8.0 == pytest.approx(20e-6 / level, rel=0.03)


@pytest.mark.parametrize("windows, spans", [([None, None], None), (None, [(0.0, 0.15)] * 2)])
def test_device_parameters_reject_misfitted_lists(windows, spans):
    vgs, current = drifting_curve(1.2, 1e-6, 20e-6, 0.2)
    source, gates, currents = curved_pinchoff_grid(1.10, 0.2, 0.5, 1e-6 / 8.0)
    with pytest.raises(gmid.TableError):
        gmid.device_parameters(vgs, current[:, None], (source, gates, currents[None]), [("nfet_01v8", 4.0, 0.5)],
                               27.0, windows, spans)


def test_swept_parameters_move_vth_by_the_drain_shift():
    # The second column is the same device 30 mV higher in VGS, as at a lower VDS.
    vgs, current = drifting_curve(1.2, 1e-6, 20e-6, 0.0)
    shifted = np.exp(np.interp(vgs - 0.030, vgs, np.log(current)))
    source, gates, currents = curved_pinchoff_grid(1.2, 1e-6, 0.5, 1e-6 / 8.0)
    pinchoff = (source, gates, currents[None])
    devices = [("nfet_01v8", 4.0, 0.5)]
    plain = gmid.swept_parameters(vgs, current[:, None], pinchoff, devices, None, 27.0)[0]
    moved = gmid.swept_parameters(vgs, np.column_stack([current, shifted]), pinchoff, devices, [0.1], 27.0)[0]
    assert moved["vth_shift_v"] == pytest.approx(0.030, abs=5e-4)
    assert moved["vth_v"] - plain["vth_v"] == pytest.approx(0.030, abs=5e-4)
    assert moved["vds_v"] == 0.1 and "vth_shift_v" not in plain
    with pytest.raises(gmid.TableError):
        gmid.swept_parameters(vgs, current[:, None], pinchoff, devices, [0.1], 27.0)


# THE KIT'S SHORT NFET
SF_COLD = {"process": "sf", "vdd": 1.2, "temp": 0.0}
TAIL = ("nfet_01v8", 8.0, 0.15)


def acm_gm_over_id(entry, current, w, l, temp_c):
    level = current / (entry["isq_a"] * w / l)
    return 2.0 / (entry["n"] * gmid.thermal_voltage(temp_c) * (1.0 + math.sqrt(1.0 + level)))


def test_short_tail_fitted_at_its_own_current(tmp_path):
    # The 8.0/0.15 tail carries 19 uA at sae at sf_cold. Fitted there, with
    # the slope near VP = 0, the model gives the sweep's own gm/ID at that
    # current; the default window, at 2 to 20 times the current, misses it
    # by more than 20 %.
    vgs, currents, pinchoff = gmid.device_sweeps(SF_COLD, tmp_path, [TAIL])
    measured = np.interp(math.log(19e-6), np.log(currents[:, 0]), gmid.gm_over_id(vgs, currents[:, 0]))
    own = gmid.swept_parameters(vgs, currents, pinchoff, [TAIL], None, 0.0, [(9.5e-6, 38e-6)], [(0.0, 0.15)])[0]
    default = gmid.swept_parameters(vgs, currents, pinchoff, [TAIL], None, 0.0)[0]
    assert acm_gm_over_id(own, 19e-6, 8.0, 0.15, 0.0) == pytest.approx(measured, rel=0.03)
    assert acm_gm_over_id(default, 19e-6, 8.0, 0.15, 0.0) > 1.2 * measured
    assert own["n"] > default["n"] + 0.02


def test_sweep_of_an_unknown_corner_fails(tmp_path):
    with pytest.raises(gmid.TableError):
        gmid.device_sweeps({"process": "nokit", "vdd": 1.2, "temp": 0.0}, tmp_path, [TAIL])
