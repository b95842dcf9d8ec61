import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import march  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 1.2
STEP = 0.01e-9


def ramp(time, start, low, high, width=0.1e-9):
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def run(cycles, delays=None, dropped=(), vdd=VDD):
    """Ideal q waveforms: each read's word appears a fixed delay after its edge."""
    stop = march.edge_ns(len(cycles)) * 1e-9
    time = np.arange(0, stop, STEP)
    vectors = {"time": time}
    edges = [march.edge_ns(k) * 1e-9 for k in range(len(cycles))]
    clk = np.zeros_like(time)
    for edge in edges:
        clk += ramp(time, edge - 0.05e-9, 0, vdd) - ramp(time, edge + 10e-9, 0, vdd)
    vectors["clk"] = clk
    delays = delays or {}
    for bit in range(march.BITS):
        q = np.zeros_like(time)
        level = 0.0
        for k, cycle in enumerate(cycles):
            if cycle.op != "read" or k in dropped:
                continue
            target = vdd if cycle.word >> bit & 1 else 0.0
            delay = delays.get((k, bit), 3e-9)
            q = np.where(time >= edges[k] + delay, target, q)
            level = target
        del level
        vectors[f"q{bit}"] = q
    return vectors, np.array(edges)


def test_access_time_takes_the_latest_bit_in_either_order():
    cycles, _ = march.march_program(0)
    reads = [k for k, c in enumerate(cycles) if c.timed]
    for slow, fast in ((reads[2], reads[9]), (reads[9], reads[2])):
        vectors, edges = run(cycles, {(slow, 7): 5.5e-9, (fast, 3): 4.0e-9})
        errors, worst, timed = march.read_figures(vectors["time"], vectors, cycles, VDD, edges)
        assert errors == 0
        assert timed == 256
        assert worst == pytest.approx(5.5, abs=0.05)


def test_wrong_bit_counts_one_error():
    cycles, _ = march.march_program(1)
    vectors, edges = run(cycles)
    k = [k for k, c in enumerate(cycles) if c.timed][5]
    sample = vectors["time"] > edges[k] + 6e-9
    vectors["q4"] = np.where(sample & (vectors["time"] < edges[k] + 20e-9), VDD - vectors["q4"], vectors["q4"])
    errors, _, _ = march.read_figures(vectors["time"], vectors, cycles, VDD, edges)
    assert errors == 1


def test_dropped_read_is_caught():
    cycles, _ = march.march_program(0)
    k = [k for k, c in enumerate(cycles) if c.timed][0]
    vectors, edges = run(cycles, dropped={k})
    errors, _, timed = march.read_figures(vectors["time"], vectors, cycles, VDD, edges)
    # The next read shows no transition either, and a bit that does not
    # cross is an error, so both reads count.
    assert errors == 32
    assert timed == 256 - 32


def test_bit_later_than_window_is_an_error():
    cycles, _ = march.march_program(0)
    k = [k for k, c in enumerate(cycles) if c.timed][3]
    vectors, edges = run(cycles, {(k, 0): 11e-9})
    errors, worst, timed = march.read_figures(vectors["time"], vectors, cycles, VDD, edges)
    assert errors == 1
    assert timed == 255
    assert worst == pytest.approx(3.0, abs=0.05)


def test_crossings_keep_direction():
    time = np.linspace(0, 10e-9, 1001)
    wave = ramp(time, 2e-9, 0, VDD, 1e-9) - ramp(time, 6e-9, 0, VDD, 1e-9)
    assert march.crossings(time, wave, VDD / 2, True) == pytest.approx([2.5e-9], abs=1e-12)
    assert march.crossings(time, wave, VDD / 2, False) == pytest.approx([6.5e-9], abs=1e-12)
    assert len(march.crossings(time, wave, VDD / 2, None)) == 2


def split_run(cycles, splits):
    vectors, edges = run(cycles)
    time = vectors["time"]
    sae = np.zeros_like(time)
    for bit in range(march.BITS):
        vectors[f"rbl{bit}"] = np.full_like(time, VDD)
        vectors[f"rblb{bit}"] = np.full_like(time, VDD)
    for k, cycle in enumerate(cycles):
        if not cycle.timed:
            continue
        fire = edges[k] + 1.5e-9
        sae += ramp(time, fire, 0, VDD) - ramp(time, edges[k] + 11e-9, 0, VDD)
        for bit in range(march.BITS):
            split = splits.get((k, bit), 0.3)
            low = "rblb" if cycle.word >> bit & 1 else "rbl"
            # The low line falls linearly, reaching VDD - split at sae's midpoint.
            slope = split / 1.0e-9
            window = (time > fire + 0.05e-9 - 1.0e-9) & (time < edges[k] + 10e-9)
            vectors[f"{low}{bit}"] = np.where(
                window, VDD - slope * (time - (fire + 0.05e-9 - 1.0e-9)), vectors[f"{low}{bit}"])
    vectors["sae"] = sae
    return vectors, edges


def test_split_is_the_smallest_and_keeps_its_sign():
    cycles, _ = march.march_program(0)
    reads = [k for k, c in enumerate(cycles) if c.timed]
    vectors, edges = split_run(cycles, {(reads[4], 2): 0.12, (reads[11], 9): 0.2})
    assert march.split_mv(vectors["time"], vectors, cycles, VDD, edges) == pytest.approx(120, abs=2)
    # A column that reads backwards gives a negative split.
    vectors["rbl2"], vectors["rblb2"] = vectors["rblb2"], vectors["rbl2"]
    assert march.split_mv(vectors["time"], vectors, cycles, VDD, edges) < -100


def test_glitch_ignores_the_selected_line():
    cycles, _ = march.march_program(0)
    vectors, edges = run(cycles)
    time = vectors["time"]
    for kind in ("rwl", "wwl"):
        for row in range(march.ROWS):
            vectors[f"{kind}{row}"] = np.zeros_like(time)
    k = next(k for k, c in enumerate(cycles) if c.op == "write" and c.address == 5)
    vectors["wwl5"] = ramp(time, edges[k] + 1e-9, 0, VDD) - ramp(time, edges[k] + 11e-9, 0, VDD)
    vectors["wwl6"] = ramp(time, edges[k] + 1e-9, 0, 0.08) - ramp(time, edges[k] + 2e-9, 0, 0.08)
    assert march.wordline_glitch_mv(time, vectors, cycles, edges) == pytest.approx(80, abs=0.5)
    vectors["rwl9"] = ramp(time, edges[k] + 3e-9, 0, 0.05) - ramp(time, edges[k] + 4e-9, 0, 0.05)
    assert march.wordline_glitch_mv(time, vectors, cycles, edges) == pytest.approx(80, abs=0.5)


def test_release_margin_is_wordline_off_to_next_change():
    cycles, _ = march.march_program(0)
    vectors, edges = run(cycles)
    time = vectors["time"]
    names = [f"a_l{i}" for i in range(4)] + [f"d_l{i}" for i in range(march.BITS)] + ["wr_q"]
    for name in names:
        vectors[name] = np.zeros_like(time)
    for kind in ("rwl", "wwl"):
        for row in range(march.ROWS):
            vectors[f"{kind}{row}"] = np.zeros_like(time)
    margins = {}
    for k, cycle in enumerate(cycles):
        if cycle.op == "idle":
            continue
        line = ("rwl" if cycle.op == "read" else "wwl") + str(cycle.address)
        off = edges[k] + 11e-9
        vectors[line] += ramp(time, edges[k] + 1e-9, 0, VDD) - ramp(time, off, 0, VDD)
        margins[k] = 2.0e-9 if k % 3 else 0.7e-9
        toggle = ramp(time, off + margins[k], 0, VDD) - ramp(time, off + margins[k] + 3e-9, 0, VDD)
        vectors["a_l2"] += toggle
    # wl reaches 10 % 10 ps into its 100 ps fall; a_l2 crosses half 50 ps into its rise.
    expected = min(margins.values()) + 0.05e-9 - 0.09e-9
    assert march.release_margin_ns(time, vectors, cycles, VDD, edges) == pytest.approx(expected * 1e9, abs=0.02)


def test_read_energy_integrates_the_supply():
    cycles, _ = march.march_program(0)
    vectors, edges = run(cycles)
    vectors["i(vvdd)"] = np.full_like(vectors["time"], -1e-3)
    # 1 mA for a 20 ns cycle at 1.2 V is 24 pJ.
    assert march.read_energy_pj(vectors["time"], vectors, cycles, VDD, edges) == pytest.approx(24, rel=0.01)


def test_read_energy_reads_each_rail_apart():
    cycles, _ = march.march_program(0)
    vectors, edges = run(cycles)
    for k, source in enumerate(march.RAILS.values()):
        vectors[source] = np.full_like(vectors["time"], -(k + 1) * 1e-4)
    # 0.1 mA for a 20 ns cycle at 1.2 V is 2.4 pJ.
    shares = [march.read_energy_pj(vectors["time"], vectors, cycles, VDD, edges, source)
              for source in march.RAILS.values()]
    assert shares == pytest.approx([2.4 * (k + 1) for k in range(len(march.RAILS))], rel=0.01)
    with pytest.raises(KeyError):
        march.read_energy_pj(vectors["time"], vectors, cycles, VDD, edges, "i(vvdd_missing)")


def test_stimulus_inverts_pins_outside_the_window():
    cycles, _ = march.march_program(0)
    points = march.pin_waveforms(cycles)
    k = 3 + 5
    start = march.edge_ns(k) - march.SETUP_NS
    valid = dict(points["a0"])[start]
    assert valid == bool(cycles[k].address & 1)
    assert dict(points["a0"])[march.edge_ns(k) + march.HOLD_NS] == (not valid)


def test_programs_touch_every_row_with_distinct_words():
    cycles, preset = march.onehot_program()
    writes = {c.address: c.word for c in cycles if c.op == "write"}
    assert sorted(writes) == list(range(16))
    assert len(set(writes.values())) == 16
    assert all(word == 0xFFFF for word in preset)
    cycles, preset = march.march_program(0)
    words = [c.word for c in cycles if c.timed]
    assert all(a ^ b == 0xFFFF for a, b in zip(words, words[1:]))


def test_preset_switches_hold_each_cell_and_its_complement():
    preset = [0] * march.ROWS
    preset[3] = 1 << 5
    lines = march.stimulus([march.Cycle("idle")], preset, False, "preset").splitlines()
    switches = {line.split()[0]: line.split()[1:3] for line in lines if line.startswith("spreset_")}
    assert len(switches) == 2 * march.ROWS * march.BITS
    assert switches["spreset_q_3_5"] == ["xmacro.xarray.xcell_3_5.q", "preset_one"]
    assert switches["spreset_qb_3_5"] == ["xmacro.xarray.xcell_3_5.qb", "preset_zero"]
    assert switches["spreset_q_5_3"] == ["xmacro.xarray.xcell_5_3.q", "preset_zero"]
    assert switches["spreset_qb_5_3"] == ["xmacro.xarray.xcell_5_3.qb", "preset_one"]
    assert not any(line.startswith(".ic") for line in lines)
    sources = [line for line in march.stimulus([march.Cycle("idle")], preset, True, "preset").splitlines()
               if line.startswith("vpreset_one")]
    assert sources == ["vpreset_one preset_one 0 {vdd*abs(1-phase)}"]


def test_standby_program_leaves_zeros_at_q_with_the_clock_stopped():
    cycles, preset = march.idle_program()
    reads = [c for c in cycles if c.op == "read"]
    assert len(reads) == 1 and preset[reads[0].address] == 0 and reads[0].word == 0
    assert cycles[-1].op == "idle" and cycles.index(reads[0]) == len(cycles) - 2
    assert all(word == march.checkerboard(r) for r, word in enumerate(preset) if r != reads[0].address)


def test_preset_misses_name_each_cell_that_moved():
    preset = [march.checkerboard(r) for r in range(march.ROWS)]
    time = np.array([0.0, 20e-9])
    vectors = {march.cell_node(r, c): np.full(2, VDD * (preset[r] >> c & 1))
               for r in range(march.ROWS) for c in range(march.BITS)}
    assert march.preset_misses(time, vectors, preset, VDD) == []
    for first, second in (((2, 7), (11, 0)), ((11, 0), (2, 7))):
        moved = dict(vectors)
        for r, c in (first, second):
            moved[march.cell_node(r, c)] = VDD - vectors[march.cell_node(r, c)]
        assert march.preset_misses(time, moved, preset, VDD) == [(2, 7), (11, 0)]
    half = dict(vectors)
    half[march.cell_node(5, 5)] = np.full(2, VDD / 2)
    assert march.preset_misses(time, half, preset, VDD) == [(5, 5)]


def test_preset_nodes_exist_in_the_netlists():
    """A misspelt node would make a new, dangling node, and the preset would do nothing."""
    cells = ROOT / "cells"
    harness = (ROOT / "benches/macro_harness.sp").read_text()
    assert any(line.startswith("xmacro ") for line in harness.splitlines())
    top = [line.split() for line in (cells / "nakvel_sram16x16.sp").read_text().splitlines()]
    assert any(words[0] == "xarray" and words[-1] == "array" for words in top if words)
    array = {words[0]: words[-1] for words in map(str.split, (cells / "array.sp").read_text().splitlines())
             if words and words[0].startswith("xcell_")}
    assert all(array.get(f"xcell_{r}_{c}") == "bitcell" for r in range(march.ROWS) for c in range(march.BITS))
    devices = [line.split() for line in (cells / "bitcell.sp").read_text().splitlines() if line.startswith("x")]
    assert {"q", "qb"} <= {node for words in devices for node in words[1:5]}
    assert march.cell_node(3, 12) == "xarray.xcell_3_12.q"


def test_missing_or_garbled_raw_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert march.main(["check", "march"]) == 1
    (tmp_path / "march.raw").write_bytes(b"Title: x\nDate: y\nPlotname: z\nFlags: real\nNo. Variables: 2\n")
    assert march.main(["check", "march"]) == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert march.main(["check", "march"]) == 1


def test_step_guard_covers_each_timed_read():
    cycles, _ = march.march_program(0)
    times = np.array(march.guard_times(cycles))
    timed = [k for k, cycle in enumerate(cycles) if cycle.timed]
    assert len(times) == 63 * len(timed)
    for k in timed:
        inside = times[(times >= march.edge_ns(k)) & (times < march.edge_ns(k) + march.PERIOD_NS)]
        assert inside[0] == pytest.approx(march.edge_ns(k) + 0.3)
        assert inside[-1] == pytest.approx(march.edge_ns(k) + 6.5)
        assert np.diff(inside) == pytest.approx(0.1)
    idle, _ = march.idle_program()
    assert march.guard_times(idle) == []
    text = march.stimulus(cycles, [0] * march.ROWS, True, "test", step_guard=True)
    assert "vstep_guard step_guard 0 pwl(" in text
    assert f"{march.edge_ns(timed[0]) + 0.3:.3f}n 0" in text


def test_bench_stimuli_carry_no_step_guard():
    cycles, preset = march.onehot_program()
    assert any(cycle.timed for cycle in cycles)
    assert "step_guard" not in march.stimulus(cycles, preset, False, "test")
    assert "vstep_guard step_guard 0 pwl(" in march.stimulus(cycles, preset, False, "test", step_guard=True)
    benches = ROOT / "benches"
    for name in ("march_stimulus.sp", "rw_stimulus.sp", "first_read_stimulus.sp"):
        assert "step_guard" not in (benches / name).read_text()
    for name in ("march.sp", "first_read.sp"):
        assert re.search(r"^tran 0\.2n ", (benches / name).read_text(), re.M)


# FIRST READS

def level_waves(cycles, edges, time, names, high, settle=None):
    """Ideal latched outputs: each takes its cycle's level, high(name, cycle), a lead ahead of the edge, 1.5 ns by default."""
    settle = settle or {}
    waves = {}
    for name in names:
        wave = np.zeros_like(time)
        level = 0.0
        for k, cycle in enumerate(cycles):
            target = VDD if high(name, cycle) else 0.0
            if target != level:
                # A 100 ps ramp whose 90 % (or 10 %) point is the given lead ahead of the edge
                lead = settle.get((k, name), 1.5e-9)
                wave += ramp(time, edges[k] - lead - 0.09e-9, 0, target - level)
                level = target
        waves[name] = wave
    return waves


def qualifier_waves(cycles, edges, time, settle=None):
    return level_waves(cycles, edges, time, march.QUALIFIERS, lambda name, cycle: cycle.op == march.QUALIFIERS[name],
                       settle)


def test_idle_read_access_takes_only_reads_after_an_idle_cycle():
    cycles, _ = march.first_read_program()
    after_idle = [k for k, c in enumerate(cycles) if c.timed and cycles[k - 1].op == "idle"]
    after_other = [k for k, c in enumerate(cycles) if c.timed and cycles[k - 1].op != "idle"]
    assert len(after_idle) == 3 and len(after_other) == 17
    for idle, other in ((after_idle[0], after_other[1]), (after_idle[1], after_other[0])):
        vectors, edges = run(cycles, {(idle, 5): 6.5e-9, (other, 2): 7.5e-9})
        time = vectors["time"]
        assert march.idle_read_access_ns(time, vectors, cycles, VDD, edges) == pytest.approx(6.5, abs=0.05)
        _, worst, _ = march.read_figures(time, vectors, cycles, VDD, edges)
        assert worst == pytest.approx(7.5, abs=0.05)


def test_idle_read_access_needs_a_read_after_an_idle_cycle():
    cycles, _ = march.march_program(0)
    vectors, edges = run(cycles)
    with pytest.raises(march.MarchError, match="no timed read after an idle cycle"):
        march.idle_read_access_ns(vectors["time"], vectors, cycles, VDD, edges)


def test_q_moves_counts_bits_that_move_outside_reads():
    cycles, _ = march.first_read_program()
    vectors, edges = run(cycles)
    time = vectors["time"]
    assert march.q_moves(time, vectors, cycles, VDD, edges) == 0
    write = next(k for k, c in enumerate(cycles) if c.op == "write" and cycles[k - 1].op == "read")
    # A pulse of 0.2 vdd on one bit in the write cycle, and of 0.05 vdd on another
    vectors["q3"] = vectors["q3"] + ramp(time, edges[write] + 2e-9, 0, 0.2 * VDD) - ramp(time, edges[write] + 4e-9, 0, 0.2 * VDD)
    vectors["q9"] = vectors["q9"] + ramp(time, edges[write] + 2e-9, 0, 0.05 * VDD)
    assert march.q_moves(time, vectors, cycles, VDD, edges) == 1
    # A read's own change of q does not count.
    read = next(k for k, c in enumerate(cycles) if c.timed)
    vectors["q11"] = vectors["q11"] + ramp(time, edges[read] + 2e-9, 0, 0.5 * VDD) - ramp(time, edges[read] + 4e-9, 0, 0.5 * VDD)
    assert march.q_moves(time, vectors, cycles, VDD, edges) == 1


def check_smallest_lead(cycles, vectors, edges, waves, measure, one, other, late):
    """Leads of 0.4 and 0.8 ns on two outputs in both orders give 0.4 ns; one settling 0.6 ns after its edge gives -0.6 ns."""
    time = vectors["time"]
    for first, second in ((one, other), (other, one)):
        vectors.update(waves(cycles, edges, time, {first: 0.4e-9, second: 0.8e-9}))
        assert measure(time, vectors, cycles, VDD, edges) == pytest.approx(0.4, abs=0.01)
    vectors.update(waves(cycles, edges, time, {late: -0.6e-9}))
    assert measure(time, vectors, cycles, VDD, edges) == pytest.approx(-0.6, abs=0.01)


def test_qualifier_lead_is_the_smallest_and_goes_negative_when_late():
    cycles, _ = march.first_read_program()
    vectors, edges = run(cycles)
    read = next(k for k, c in enumerate(cycles) if c.timed and cycles[k - 1].op == "idle")
    write = next(k for k, c in enumerate(cycles) if c.op == "write" and cycles[k - 1].op == "read")
    # rd_q falling 0.6 ns after the edge of the write that follows a read
    check_smallest_lead(cycles, vectors, edges, qualifier_waves, march.qualifier_lead_ns,
                        (read, "rd_q"), (write, "wr_q"), (write, "rd_q"))


def test_qualifier_that_never_settles_fails():
    cycles, _ = march.first_read_program()
    vectors, edges = run(cycles)
    time = vectors["time"]
    vectors.update(qualifier_waves(cycles, edges, time))
    read = next(k for k, c in enumerate(cycles) if c.timed)
    vectors["bias_en"] = np.where(time > edges[read] - 5e-9, 0.85 * VDD, vectors["bias_en"])
    with pytest.raises(march.MarchError, match="bias_en is not settled"):
        march.qualifier_lead_ns(time, vectors, cycles, VDD, edges)


def test_first_read_bias_is_against_the_last_read_after_a_read():
    cycles, _ = march.first_read_program()
    vectors, edges = run(cycles)
    time = vectors["time"]
    sae = np.zeros_like(time)
    vbn = np.full_like(time, 0.70)
    levels = {}
    for k, cycle in enumerate(cycles):
        if cycle.timed:
            sae += ramp(time, edges[k] + 2e-9, 0, VDD) - ramp(time, edges[k] + 8e-9, 0, VDD)
            levels[k] = 0.70 if cycles[k - 1].op == "read" else 0.70 - 0.002 * len(levels)
            vbn = np.where((time > edges[k]) & (time < edges[k] + 10e-9), levels[k], vbn)
    vectors["sae"], vectors["vbn"] = sae, vbn
    figures = march.first_read_figures(time, vectors, cycles, VDD, edges)
    assert figures["vbn_settled_mv"] == pytest.approx(700, abs=0.1)
    # The largest error is that of the last read after a write or idle cycle.
    last_first = max(i for i, k in enumerate(levels) if cycles[k - 1].op != "read")
    assert figures["vbn_error_mv"] == pytest.approx(-2 * last_first, abs=0.1)


def test_q_moves_needs_a_read():
    cycles = [march.Cycle("idle") for _ in range(4)]
    vectors, edges = run(cycles)
    with pytest.raises(march.MarchError, match="no read"):
        march.q_moves(vectors["time"], vectors, cycles, VDD, edges)


def test_rows_start_with_their_own_words():
    words = [march.own_word(r) for r in range(march.ROWS)]
    assert words[0] == 0x00FF and words[9] == 0x9966 and words[13] == 0xDD22
    assert len(set(words)) == march.ROWS
    assert all(words[r] ^ words[15 - r] == 0xFFFF for r in range(march.ROWS))


def test_first_read_reads_back_every_row_with_address_bits_flipped():
    cycles, preset = march.first_read_program()
    assert preset == [march.own_word(r) for r in range(march.ROWS)]
    readback = cycles[-march.ROWS:]
    assert sorted(c.address for c in readback) == list(range(march.ROWS))
    assert all(c.op == "read" and c.timed for c in readback)
    steps = [bin(a.address ^ b.address).count("1") for a, b in zip(readback, readback[1:])]
    assert min(steps) >= 2
    # Each read expects the last word written to its row, or the preset.
    words = list(preset)
    for cycle in cycles:
        if cycle.op == "write":
            words[cycle.address] = cycle.word
        elif cycle.op == "read":
            assert cycle.word == words[cycle.address]
    assert words != preset
    # A write after a write with every address bit flipped
    assert any(c.op == "write" and p.op == "write" and c.address ^ p.address == 0xF
               for p, c in zip(cycles, cycles[1:]))


def test_after_read_access_takes_only_reads_after_a_read_of_another_row():
    cycles = [march.Cycle("idle")] * 3 + [march.Cycle("read", 1, 0x00FF), march.Cycle("read", 1, 0xFF00, timed=True),
                                          march.Cycle("write", 2, 0x00FF), march.Cycle("read", 2, 0x00FF, timed=True),
                                          march.Cycle("read", 14, 0xFF00, timed=True)]
    for moved, other in ((7, 4), (7, 6)):
        vectors, edges = run(cycles, {(moved, 9): 6.5e-9, (other, 9): 7.5e-9})
        time = vectors["time"]
        assert march.after_read_access_ns(time, vectors, cycles, VDD, edges) == pytest.approx(6.5, abs=0.05)
        _, worst, _ = march.read_figures(time, vectors, cycles, VDD, edges)
        assert worst == pytest.approx(7.5, abs=0.05)
    vectors, edges = run(cycles, {(4, 9): 7.5e-9, (7, 9): 6.5e-9})
    assert march.after_read_access_ns(vectors["time"], vectors, cycles, VDD, edges) == pytest.approx(6.5, abs=0.05)


def test_after_read_access_needs_a_read_of_another_row():
    cycles = [march.Cycle("idle")] * 3 + [march.Cycle("read", 1, 0x00FF), march.Cycle("read", 1, 0xFF00, timed=True)]
    vectors, edges = run(cycles)
    with pytest.raises(march.MarchError, match="no timed read after a read of another row"):
        march.after_read_access_ns(vectors["time"], vectors, cycles, VDD, edges)


def test_after_read_access_fails_on_a_wrong_bit():
    cycles = [march.Cycle("idle")] * 3 + [march.Cycle("read", 1, 0x00FF), march.Cycle("read", 14, 0xFF00, timed=True)]
    vectors, edges = run(cycles)
    vectors["q3"] = np.zeros_like(vectors["time"])
    with pytest.raises(march.MarchError, match="2 wrong bits"):
        march.after_read_access_ns(vectors["time"], vectors, cycles, VDD, edges)


def word_waves(cycles, edges, time, settle=None):
    """Ideal latched address and data, the data of writes only."""
    def high(name, cycle):
        value = cycle.address if name.startswith("a") else (cycle.word if cycle.op == "write" else 0)
        return bool(value >> int(name[3:]) & 1)
    names = [f"a_l{i}" for i in range(4)] + [f"d_l{i}" for i in range(march.BITS)]
    return level_waves(cycles, edges, time, names, high, settle)


def test_word_lead_is_the_smallest_and_goes_negative_when_late():
    cycles, _ = march.first_read_program()
    vectors, edges = run(cycles)
    write = next(k for k, c in enumerate(cycles) if c.op == "write" and cycles[k - 1].op == "write")
    read = next(k for k, c in enumerate(cycles) if c.timed and cycles[k - 1].op == "read" and c.address != cycles[k - 1].address)
    changed_address = next(f"a_l{i}" for i in range(4) if (cycles[read].address ^ cycles[read - 1].address) >> i & 1)
    changed_data = next(f"d_l{i}" for i in range(march.BITS) if (cycles[write].word ^ cycles[write - 1].word) >> i & 1)
    check_smallest_lead(cycles, vectors, edges, word_waves, march.word_lead_ns,
                        (read, changed_address), (write, changed_data), (read, changed_address))


def test_word_lead_leaves_out_data_of_reads_and_idle_cycles():
    cycles, _ = march.first_read_program()
    vectors, edges = run(cycles)
    time = vectors["time"]
    vectors.update(word_waves(cycles, edges, time))
    read = next(k for k, c in enumerate(cycles) if c.timed)
    vectors["d_l0"] = np.where((time > edges[read] - 1e-9) & (time < edges[read] + 1e-9), 0.5 * VDD, vectors["d_l0"])
    assert march.word_lead_ns(time, vectors, cycles, VDD, edges) == pytest.approx(1.5, abs=0.01)


def test_word_that_never_settles_fails():
    cycles, _ = march.first_read_program()
    vectors, edges = run(cycles)
    time = vectors["time"]
    vectors.update(word_waves(cycles, edges, time))
    write = next(k for k, c in enumerate(cycles) if c.op == "write")
    name = next(f"a_l{i}" for i in range(4) if cycles[write].address >> i & 1)
    vectors[name] = np.where(time > edges[write] - 5e-9, 0.85 * VDD, vectors[name])
    with pytest.raises(march.MarchError, match=f"{name} is not settled"):
        march.word_lead_ns(time, vectors, cycles, VDD, edges)
