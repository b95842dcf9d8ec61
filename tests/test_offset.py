import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
LATCH = ROOT / "tests/cases/latch.sp"
sys.path.insert(0, str(ROOT / "tools"))
import offset  # noqa: E402
import rawfile  # noqa: E402


@pytest.fixture
def starts(monkeypatch):
    """Counts the ngspice processes started through subprocess.Popen."""
    counted = []
    original = subprocess.Popen

    def popen(argv, *args, **kwargs):
        if any("ngspice" in str(word) for word in argv):
            counted.append(argv)
        return original(argv, *args, **kwargs)

    monkeypatch.setattr(offset.subprocess, "Popen", popen)
    return counted


def vos_mv(output):
    lines = [line for line in output.split("\n") if line.startswith("vos_mv = ")]
    assert len(lines) == 1, output
    return float(lines[0].split("=")[1])


# SEARCH
@pytest.mark.parametrize("threshold", [0.0123, -0.0071, 0.055, -0.14])
def test_search_without_lean_halves_to_the_flip(threshold):
    steps = []

    def decide(differential):
        steps.append(differential)
        return differential > threshold

    assert offset.search(decide) == pytest.approx(threshold, abs=0.5 * offset.RESOLUTION_V)
    assert len(steps) <= 2 + offset.WIDENINGS + 8


def test_search_gives_up_after_its_widenings():
    calls = []

    def decide(differential):
        calls.append(differential)
        return True

    with pytest.raises(offset.OffsetError, match="widenings"):
        offset.search(decide)
    assert len(calls) == 2 + offset.WIDENINGS


def test_swapped_decision_fails():
    with pytest.raises(offset.OffsetError, match="swapped"):
        offset.search(lambda differential: differential < 0.003)


def regenerating(differential, zero, vdd=1.5, onset=0.2e-9, tau=50e-12):
    """Outputs that fall together from onset and part as exp(t/tau), leaning with differential - zero."""
    time = np.linspace(0, 2e-9, 2001)
    since = np.clip(time - onset, 0, None)
    mean = vdd - 0.5 * vdd * np.clip(since / 0.2e-9, 0, 1)
    difference = np.clip(0.4 * (differential - zero) * np.exp(since / tau), -vdd, vdd)
    return offset.Decision(differential > zero, (time, mean + difference / 2, mean - difference / 2))


def guess_between(low, at_low, high, at_high):
    delay = offset.lean_delay(at_low, at_high)
    return offset.lean_guess(low, offset.lean(at_low, delay), high, offset.lean(at_high, delay))


@pytest.mark.parametrize("zero", [0.0031, -0.0127])
def test_lean_guess_recovers_a_linear_zero(zero):
    low, high = -0.02, 0.02
    assert guess_between(low, regenerating(low, zero), high, regenerating(high, zero)) == pytest.approx(zero, abs=1e-5)


def test_lean_is_read_after_the_start_of_evaluation():
    early, late = regenerating(0.001, 0.0, onset=0.2e-9), regenerating(0.001, 0.0, onset=0.5e-9)
    delay = offset.lean_delay(early)
    assert offset.lean(late, delay) == pytest.approx(offset.lean(early, delay), rel=1e-3)
    assert 0 < offset.lean(early, delay) < offset.lean(regenerating(0.002, 0.0), delay)


def test_lean_guess_declines_what_it_cannot_read():
    low, high = -0.02, 0.02
    time, outp, outn = regenerating(low, 0.0).trace
    assert guess_between(low, offset.Decision(False), high, regenerating(high, 0.0)) is None
    # both ends lean the same way
    assert guess_between(low, regenerating(low, -0.03), high, regenerating(high, 0.0)) is None
    # outputs that never part
    flat = offset.Decision(False, (time, outp * 0 + 1.5, outn * 0 + 1.5))
    assert guess_between(low, flat, high, regenerating(high, 0.0)) is None
    assert offset.lean_guess(low, -0.1, high, None) is None


@pytest.mark.parametrize("miss", [-0.0012, -0.0003, 0.0003, 0.0012, 0.009])
def test_search_with_a_leaning_guess(miss):
    threshold, steps = 0.0047, []

    def decide(differential):
        steps.append(differential)
        decision = regenerating(differential, threshold + miss)
        return offset.Decision(differential > threshold, decision.trace)

    assert offset.search(decide) == pytest.approx(threshold, abs=0.5 * offset.RESOLUTION_V)
    # a guess within 1.5 half resolutions costs at most three probes, and a poor one stays bounded
    assert len(steps) <= (5 if abs(miss) < 0.0015 else 2 + 11)


# TEST LATCH
@pytest.mark.parametrize("injected", [0.012, -0.007])
def test_latch_offset_recovered(tmp_path, capsys, starts, injected):
    code = offset.main(["--deck", str(LATCH), "--set", f"voffset={injected}", "--run", str(tmp_path)])
    output = capsys.readouterr()
    assert code == 0, output.err
    assert vos_mv(output.out) == pytest.approx(injected * 1e3, abs=1.0)
    assert len(starts) == 1
    assert 3 <= output.err.count("decides") <= 2 + offset.WIDENINGS + 6
    assert "seconds_per_sample = " in output.out


def test_truncated_raw_file_fails(tmp_path, capsys, starts, monkeypatch):
    original = rawfile.read_raw

    def truncated(path):
        data = Path(path).read_bytes()
        Path(path).write_bytes(data[:len(data) // 2])
        return original(path)

    monkeypatch.setattr(offset.rawfile, "read_raw", truncated)
    code = offset.main(["--deck", str(LATCH), "--run", str(tmp_path)])
    output = capsys.readouterr()
    assert code == 1
    assert "vos_mv" not in output.out
    assert "truncated" in output.err.strip().split("\n")[-1]
    assert len(starts) == 1


def test_bad_deck_fails(tmp_path, capsys):
    broken = tmp_path / "broken.sp"
    broken.write_text(LATCH.read_text().replace("sky130_fd_pr__nfet_01v8 w=2", "nokit_nfet w=2"))
    assert offset.main(["--deck", str(broken), "--run", str(tmp_path / "run")]) == 1
    assert capsys.readouterr().err.strip()


# BENCH MODE
def test_bench_needs_its_environment(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CWIRE"):
        monkeypatch.delenv(name, raising=False)
    assert offset.main(["--bench"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_column_deck_needs_colperiph(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(offset.OffsetError, match="colperiph"):
        offset.column_deck(tmp_path, tmp_path / "header.spice", netlist, 0)


def test_column_deck_loads_and_signs(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt colperiph pre_n sae vbn wr_q d q rbl rblb wbl wblb vdd_precharge vdd vss\n.ends\n")
    deck = offset.column_deck(tmp_path, tmp_path / "header.spice", netlist, 1).read_text()
    assert deck.count(" bitcell\n") == offset.BITCELLS
    assert deck.count("*cwire}") == 2 * offset.BITCELLS + 4 * offset.OTHER_COLUMNS
    assert ".param previous=1" in deck
    # a positive differential pulls rblb, so v(rbl) - v(rblb) follows vdiff
    rbl = deck.split("\nirbl ")[1].split("\n")[0]
    rblb = deck.split("\nirblb ")[1].split("\n")[0]
    assert rbl.startswith("rbl 0 pwl(") and rblb.startswith("rblb 0 pwl(")
    assert "16.4n {amps_per_volt*max(0,vdiff)} 16.45n 0)" in rblb
    assert "16.4n {amps_per_volt*max(0,-vdiff)} 16.45n 0)" in rbl
    # the first read pulls rblb for q = 1 and rbl for q = 0
    assert "2.55n {amps_per_volt*preset*previous}" in rblb
    assert "2.55n {amps_per_volt*preset*(1-previous)}" in rbl
    # no source holds the measured column's bitlines
    assert not any({"rbl", "rblb"} & set(line.split()[1:3]) for line in deck.split("\n") if line[:1] in ("r", "v"))


def test_pulses_end_before_the_lean_and_the_first_sae():
    points = offset.pulse_points("a", "b").split()
    times = [float(word[:-1]) * 1e-9 for word in points[0::2]]
    assert times == sorted(times)
    # the first pulse starts after pre_n has risen and goes on into sae, but ends before sae falls
    assert times[0] > 2.1e-9 and 4.1e-9 < times[3] < 9e-9
    # the second starts after pre_n and ends before sae rises
    assert 15.1e-9 < times[4] and times[7] < offset.LEAN_FROM_S
    # the second pulse's charge is the current times PULSE_S
    ramp = times[5] - times[4]
    assert (times[6] - times[5]) + ramp == pytest.approx(offset.PULSE_S)


def test_lean_needs_the_amplifier_outputs(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt colperiph pre_n sae vbn wr_q d q rbl rblb wbl wblb vdd_precharge vdd vss\n"
                       "xsa sae vbn rbl rblb outp outn vdd vss sense_amp\n.ends\n")
    assert offset.has_amplifier_outputs(netlist.read_text())
    assert ".save v(q) v(vbn) v(sae) v(rbl) v(rblb) v(xcolumn.outp) v(xcolumn.outn)" in offset.column_deck(tmp_path, tmp_path / "h", netlist, 0).read_text()
    netlist.write_text(".subckt colperiph pre_n sae vbn wr_q d q rbl rblb wbl wblb vdd_precharge vdd vss\n"
                       "xsa sae vbn rbl rblb a_12# a_13# vdd vss sense_amp\n.ends\n.subckt other outp outn\n.ends\n")
    assert not offset.has_amplifier_outputs(netlist.read_text())
    assert ".save v(q) v(vbn) v(sae) v(rbl) v(rblb)\n" in offset.column_deck(tmp_path, tmp_path / "h", netlist, 0).read_text()


def sae_and_vbn(excursion, rise_at=17e-9, end=22e-9):
    time = np.linspace(0, end, 4001)
    sae = np.where(time < rise_at, 0.0, 1.5)
    vbn = np.full_like(time, 0.8)
    after = (time > rise_at + 0.1e-9) & (time < rise_at + 0.5e-9)
    vbn[after] += excursion
    return time, vbn, sae


@pytest.mark.parametrize("excursion", [0.015, -0.030, 0.004])
def test_vbn_step_is_the_largest_excursion_either_way(excursion):
    time, vbn, sae = sae_and_vbn(excursion)
    assert offset.vbn_step(time, vbn, sae, 1.5) == pytest.approx(abs(excursion), rel=1e-6)


def test_vbn_step_ignores_the_first_read():
    time, vbn, sae = sae_and_vbn(0.010)
    vbn[(time > 4.1e-9) & (time < 4.5e-9)] += 0.050
    sae[(time > 4e-9) & (time < 9e-9)] = 1.5
    assert offset.vbn_step(time, vbn, sae, 1.5) == pytest.approx(0.010, rel=1e-6)


def test_vbn_step_needs_sae_and_its_window():
    time, vbn, sae = sae_and_vbn(0.010)
    with pytest.raises(offset.OffsetError, match="does not rise"):
        offset.vbn_step(time, vbn, 0 * sae, 1.5)
    time, vbn, sae = sae_and_vbn(0.010, rise_at=21e-9)
    with pytest.raises(offset.OffsetError, match="window"):
        offset.vbn_step(time, vbn, sae, 1.5)
    with pytest.raises(offset.OffsetError, match="time axis"):
        offset.vbn_step(time, vbn[:-1], sae, 1.5)


def test_column_deck_switches_sixteen_tails_on_one_vbn(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt colperiph pre_n sae vbn wr_q d q rbl rblb wbl wblb vdd_precharge vdd vss\n.ends\n")
    deck = offset.column_deck(tmp_path, tmp_path / "header.spice", netlist, 0).read_text()
    columns = [line for line in deck.split("\n") if line.endswith(" colperiph")]
    assert len(columns) == 16
    assert all(line.split()[1:4] == ["pre_n", "sae", "vbn"] for line in columns)
    assert len({line.split()[6] for line in columns}) == 16   # each its own rbl
    assert "v(vbn) v(sae)" in deck.split(".save ")[1]


def test_column_decision_reads_q_and_the_second_read():
    time = np.linspace(0, 20e-9, 2001)
    q = np.where(time < 18e-9, 0.0, 1.5)
    outp = np.full_like(time, 1.5)
    outn = np.where(time < 17.5e-9, 1.5, 0.0)
    sae = np.where(time < 17e-9, 0.0, 1.5)
    rbl, rblb = np.full_like(time, 1.5), np.full_like(time, 1.5)
    rblb[time > 16e-9] -= 0.006
    vectors = {"time": time, "v(q)": q, "v(xcolumn.outp)": outp, "v(xcolumn.outn)": outn,
               "v(sae)": sae, "v(rbl)": rbl, "v(rblb)": rblb}
    decision = offset.column_decision(1.5, 0)(vectors)
    assert decision.high
    assert decision.trace[0][0] > offset.LEAN_FROM_S
    assert decision.measured == pytest.approx(0.006, abs=1e-9)
    assert not offset.column_decision(1.5, 0, with_lean=False)(dict(vectors, **{"v(q)": 0 * q})).high
    with pytest.raises(offset.OffsetError, match="previous decision q = 1"):
        offset.column_decision(1.5, 1)(vectors)


MISMATCH_NETLIST = """.subckt sense_amp a b vss
xln a b vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_p1 a b vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsub a b vss inner
.ends
xtop a b 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
"""


def test_mismatch_only_keeps_the_named_devices():
    text = offset.mismatch_only(MISMATCH_NETLIST, {"sense_amp.xln"}).split("\n")
    assert text[1].endswith("ps=8.58")
    assert text[2].endswith(" mult=1e9")
    assert not text[3].endswith(" mult=1e9")   # a subcircuit of our own, not a kit device
    assert text[5].endswith(" mult=1e9")
    kept_top = offset.mismatch_only(MISMATCH_NETLIST, {".xtop", "sense_amp.xin_p1"}).split("\n")
    assert kept_top[1].endswith(" mult=1e9") and kept_top[5].endswith("ps=2.58")


def test_mismatch_only_rejects_an_unknown_device():
    with pytest.raises(offset.OffsetError, match="no kit device sense_amp.xnone"):
        offset.mismatch_only(MISMATCH_NETLIST, {"sense_amp.xln", "sense_amp.xnone"})


def test_previous_decision_follows_the_seed(monkeypatch):
    assert offset.previous_decisions("0") == (0,)
    assert offset.previous_decisions("1") == (1,)
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert offset.previous_decisions("seed") == (1,)
    monkeypatch.setenv("SIGNOFF_SEED", "8")
    assert offset.previous_decisions("seed") == (0,)
    monkeypatch.setenv("SIGNOFF_SEED", "x")
    with pytest.raises(offset.OffsetError, match="SIGNOFF_SEED"):
        offset.previous_decisions("seed")


def test_nominal_run_measures_both_histories(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert offset.previous_decisions("seed") == (0, 1)
    assert offset.previous_decisions("1") == (1,)


@pytest.mark.parametrize("offsets, expected", [((0.003, -0.007), -0.007), ((-0.007, 0.003), -0.007),
                                               ((0.009, -0.002), 0.009), ((-0.002, 0.009), 0.009)])
def test_worst_history_is_the_larger_magnitude(offsets, expected):
    assert offset.worst(offsets) == expected


class ScriptedSampler:
    """Stands in for ngspice: the flip follows the last alterparam of previous."""

    def __init__(self, thresholds):
        self.thresholds, self.previous, self.commands, self.closed = thresholds, None, [], False
        self.decide_vectors = None

    def command(self, lines):
        self.commands += lines
        self.previous = int(lines[-1].rpartition("=")[2])

    def decide(self, differential):
        return self.decide_vectors(differential > self.thresholds[self.previous])

    def close(self):
        self.closed = True


def test_histories_share_one_process_in_order():
    sampler = ScriptedSampler({0: 0.0231, 1: -0.0104})
    histories = [(0, lambda decision: decision), (1, lambda decision: decision)]
    offsets, _ = offset.measure(sampler, 0.0, histories)
    assert offsets[0] == pytest.approx(0.0231, abs=0.5 * offset.RESOLUTION_V)
    assert offsets[1] == pytest.approx(-0.0104, abs=0.5 * offset.RESOLUTION_V)
    assert sampler.commands == ["alterparam previous=0", "alterparam previous=1"]
    assert sampler.closed


def test_column_deck_leaves_the_other_columns_out_on_request(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt colperiph pre_n sae vbn wr_q d q rbl rblb wbl wblb vdd_precharge vdd vss\n.ends\n")
    deck = offset.column_deck(tmp_path, tmp_path / "header.spice", netlist, 0, others=0).read_text()
    columns = [line for line in deck.split("\n") if line.endswith(" colperiph")]
    assert [line.split()[0] for line in columns] == ["xcolumn"]
    assert deck.count("*cwire}") == 2 * offset.BITCELLS


# DIFFERENTIAL AT SENSE-ENABLE
def bitlines(rise_at=17e-9, fall_at=21e-9, end=25e-9):
    """rbl falling 10 mV/ns and rblb 4 mV/ns from 1.5 V, and sae high from rise_at to fall_at in 100 ps edges."""
    time = np.linspace(0, end, 25001)
    rbl = 1.5 - 0.010 * time * 1e9
    rblb = 1.5 - 0.004 * time * 1e9
    sae = 1.5 * np.clip((time - rise_at) / 100e-12, 0, 1) * np.clip((fall_at + 100e-12 - time) / 100e-12, 0, 1)
    return time, rbl, rblb, sae


def test_differential_is_read_as_sae_starts_to_rise():
    time, rbl, rblb, sae = bitlines()
    # sae crosses 10 % of vdd 10 ps into its edge
    expected = -0.006 * (17e-9 + 10e-12) * 1e9
    assert offset.differential_at_sense(time, rbl, rblb, sae, 1.5) == pytest.approx(expected, abs=1e-6)
    # the sign follows rbl - rblb
    assert offset.differential_at_sense(time, rblb, rbl, sae, 1.5) == pytest.approx(-expected, abs=1e-6)


def test_differential_ignores_the_falling_edge_and_the_first_read():
    time, rbl, rblb, sae = bitlines(rise_at=10e-9, fall_at=18e-9)
    # sae is high from before `after`, so only a later rise counts
    with pytest.raises(offset.OffsetError, match="does not rise"):
        offset.differential_at_sense(time, rbl, rblb, sae, 1.5)
    time, rbl, rblb, sae = bitlines()
    sae[(time > 4e-9) & (time < 9e-9)] = 1.5
    assert offset.differential_at_sense(time, rbl, rblb, sae, 1.5) == pytest.approx(-0.006 * 17.01, abs=1e-6)


def test_differential_needs_one_time_axis():
    time, rbl, rblb, sae = bitlines()
    with pytest.raises(offset.OffsetError, match="time axis"):
        offset.differential_at_sense(time, rbl[:-1], rblb, sae, 1.5)


def test_column_decision_fails_without_the_bitlines():
    time, rbl, rblb, sae = bitlines()
    q = np.where(time < 18e-9, 0.0, 1.5)
    with pytest.raises(KeyError):
        offset.column_decision(1.5, 0, with_lean=False)({"time": time, "v(q)": q, "v(sae)": sae, "v(rbl)": rbl})


# SEARCH ON THE MEASURED DIFFERENTIAL
def measured_decider(gain, shift, threshold, steps):
    """The bench's differential is gain * drive + shift, and the flip is at measured = threshold."""
    def decide(drive):
        measured = gain * drive + shift
        steps.append(drive)
        return offset.Decision(measured > threshold, None, measured)
    return decide


@pytest.mark.parametrize("gain, shift, threshold", [(0.8, 0.0115, -0.0123), (1.7, -0.004, 0.0071), (1.12, 0.0, 0.0)])
def test_search_returns_the_measured_flip(gain, shift, threshold):
    steps = []
    found = offset.search(measured_decider(gain, shift, threshold, steps))
    assert found == pytest.approx(threshold, abs=0.5 * offset.RESOLUTION_V)
    # a drive's flip alone would be off by a factor of gain or the shift
    assert len(steps) <= 2 + offset.WIDENINGS + 12


def test_search_fails_when_the_measured_differential_falls_with_the_drive():
    with pytest.raises(offset.OffsetError, match="is not below"):
        offset.search(lambda drive: offset.Decision(drive > 0.001, None, -drive))


def test_search_is_bounded_when_the_measured_bracket_will_not_close():
    def decide(drive):
        return offset.Decision(drive > 0.003, None, drive + (0.002 if drive > 0.003 else -0.002))
    with pytest.raises(offset.OffsetError, match="steps"):
        offset.search(decide)


@pytest.mark.parametrize("others, nfet, pfet", [(15, "w=6.72 ", "w=13.44 "), (0, "w=0.42 ", "w=0.84 ")])
def test_enable_drivers_follow_the_columns_they_drive(tmp_path, others, nfet, pfet):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt colperiph pre_n sae vbn wr_q d q rbl rblb wbl wblb vdd_precharge vdd vss\n.ends\n")
    deck = offset.column_deck(tmp_path, tmp_path / "header.spice", netlist, 0, others=others).read_text()
    for name, node in (("pre", "pre_n"), ("sae", "sae")):
        last_n = deck.split(f"\nx{name}2n ")[1].split("\n")[0]
        last_p = deck.split(f"\nx{name}2p ")[1].split("\n")[0]
        assert last_n.startswith(f"{node} {name}_mid vss") and nfet in last_n
        assert last_p.startswith(f"{node} {name}_mid vdd") and pfet in last_p
        assert "w=1.68 " in deck.split(f"\nx{name}1n ")[1].split("\n")[0]


@pytest.mark.parametrize("with_lean", [True, False])
def test_column_decision_reads_only_the_saved_probes(with_lean):
    time, rbl, rblb, sae = bitlines()
    q = np.where(time < 18e-9, 0.0, 1.5)
    values = {"v(q)": q, "v(sae)": sae, "v(rbl)": rbl, "v(rblb)": rblb, "v(vbn)": 0 * q + 0.7,
              "v(xcolumn.outp)": 0 * q + 1.5, "v(xcolumn.outn)": np.where(time < 17.5e-9, 1.5, 0.0)}
    vectors = {"time": time, **{name: values[name] for name in offset.column_probes(with_lean)}}
    assert offset.column_decision(1.5, 0, with_lean=with_lean)(vectors).high


def test_search_without_measurement_is_bounded_too(monkeypatch):
    monkeypatch.setattr(offset, "HALVINGS", 2)
    with pytest.raises(offset.OffsetError, match="after 2 steps"):
        offset.search(lambda drive: drive > 0.0123)
