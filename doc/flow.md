# OpenROAD flow

The sequencer (`rtl/sequencer.sv`) also goes through the stock OpenROAD flow
(OpenROAD-flow-scripts in `$FLOW_HOME`, platform sky130hd), by
`flow/run.sh`. The flow's layout is not part of the macro: every transistor
bench simulates the netlist that `rtl/sequencer.tcl` writes. The flow shows
that the same cells place, route and time at the kit's slow and fast
Liberty corners with a 5 % derate, and its figures are held by the
flow_setup, flow_hold and flow_drc rows.

`make flow` runs it into build/flow, and the flow bench
(`signoff sim signoff/sram.toml flow`) runs it into its own `$SIGNOFF_DIR`.
Nothing from `$FLOW_HOME` is copied into the repository.

## Running the flow

`flow/run.sh` empties the flow's folders, runs the flow through `finish`
and its own `drc` target, checks the final GDS with the kit's whole KLayout
deck, times the routed netlist with OpenSTA one corner at a time
(`flow/sta.tcl`, the final netlist and SPEF with `flow/constraint.sdc`) and
prints the figures through `tools/flow.py`. The script fails when the flow
fails, and the reader fails on a missing, empty or unreadable report, and
when OpenSTA's check_setup finds unclocked or unconstrained pins, which the
worst slack alone would not show.

| figure | source |
|---|---|
| setup_slack_ns | the smaller worst setup slack of the two corners, recovery checks included |
| hold_slack_ns | the smaller worst hold slack of the two corners, removal checks included |
| violations | detailed router DRC + antenna nets after routing + flow's KLayout DRC + kit's KLayout DRC |

The flow's KLayout deck (`sky130hd.lydrc`) runs the back-end and off-grid
rules only, as installed. The kit's deck (`sky130A_mr.drc` with feol, beol
and offgrid) adds the front-end rules, among them npc.2. An antenna
violation is listed once for the net and again for each gate pin, so only
the nets are counted. The flow's `make lvs` fails as installed, so the
flow's layout has no LVS.

## Configuration

`flow/config.mk` sets CORNERS = slow fast, with SLOW_LIB_FILES the kit's
sky130_fd_sc_hd ss_n40C_1v28 Liberty and FAST_LIB_FILES ff_100C_1v65, and a
HOLD_SLACK_MARGIN of 0.1 ns. Synthesis keeps the platform's typical Liberty.

- Floorplan: 31 % core utilization and aspect ratio 1, which gives a die
  69.9 um square with 4384 um2 of core. The platform's power grid, tap
  cells and a placement density of 0.6 are used as they are. At 30 % the
  die came out 71.0 um square, and the router left five met3 patches under
  the minimum area (m3.6) beside the pins of its right edge.
- Hand-placed cells: `flow/keep.tcl` (PRE_FLOORPLAN_TCL) marks the 92
  delay buffers and the five qualifier gates dont_touch and fails unless it
  finds all 97. Without it the timing-driven global placement removed all
  88 delay buffers of an earlier sequencer, and hold repair then put 22
  dlygate4sd3_1 in their place, the cell that doc/sequencer.md explains the
  sequencer no longer uses.
- Ports: DONT_BUFFER_PORTS = 1. The stock port buffering put a
  clkdlybuf4s50_1 on each of the inputs and outputs, ahead of the delay
  chains and behind the qualifier drivers.
- Clock tree: CTS_ARGS builds a tree on clk only. In the macro, hold runs
  straight from control_driver to the 23 latch gates, and a tree on it
  delays the latches' closing edge.

Synthesis keeps every kit cell of the RTL: 92 clkdlybuf4s18_1, 23
dlrtn_1, 2 dfrtn_1, nor2b_2, 2 buf_2, nand2_4 and inv_16, as
`rtl/sequencer.tcl` gives, and a conb_1 that ties the first synchronizer
stage's D high.
`flow/keep.tcl` counts these cells and stops the flow on any difference.

## Constraints

`flow/constraint.sdc` describes the sequencer as it is used in the macro.

| item | constraint | reason |
|---|---|---|
| clk | 20 ns period | 50 MHz |
| hold | generated from clk (edges 1, 2, 3), rising 0.18 ns after clk and falling 0.84 to 3.37 ns after it, with 20 to 80 % transitions of 0.13 to 0.37 ns (rise) and 0.08 to 0.14 ns (fall) | hold_edges at each Liberty's supply and temperature, below |
| ce, we, a, d | 0 to 2.1 ns after the rising edge, driven by buf_2 | a user's flop on clk, whose clock-to-output is 2.1 ns for a kit dfxtp_1 at ss_n40C_1v28 |
| rstn | false path | asserted asynchronously, released through the synchronizer |
| outputs | settled 0.3 ns before the rising edge, changed no earlier than the fall of clk | control_driver gates clk with the qualifiers, and 0.3 ns is the qualifier_settle row's margin. The march's release_margin shows the wordline off first |
| loads | wr_q 150 fF, every other output 15 fF | 16 write drivers and wire, or a few gates and wire |
| derate | 0.95 early, 1.05 late | the locked rows |

The latches are transparent while hold is low, so hold must be a clock with
its own edges. A copy of clk would open them up to 3.4 ns early and hide
the late launch of every latched output, which sets the setup slack. The
edges are measured by the hold_edges bench at the latch gates, with
control_driver at the supply and temperature of each Liberty:

| point | command | hold_rise_ns | hold_fall_ns | hold_rise_slew_ns | hold_fall_slew_ns |
|---|---|---|---|---|---|
| ss, 1.28 V, -40 C | `signoff sim signoff/sram.toml hold_edges --corner ss_cold --at vdd=1.28 --at temp=-40` | 0.724 | 3.365 | 0.373 | 0.139 |
| ff, 1.65 V, 100 C | `signoff sim signoff/sram.toml hold_edges --corner ff_hot --at vdd=1.65 --at temp=100` | 0.177 | 0.845 | 0.133 | 0.085 |

Both runs were made on 2026-12-27, with the named corner's wire loads and
the 23 latch gates of the sequencer that decodes the read at its pins. The
SDC keeps the early fall of 0.84 ns measured with 22 latch gates, 5 ps
earlier than this run's, which opens the latches earlier and so is the
pessimistic side; every other edge rounds to the SDC's figure. One
SDC serves both corners in the flow, and OpenSTA's latencies cannot differ
by corner. The fall is therefore given as a range, which is pessimistic at
both corners. The rise is the fast corner's, because a range would time the
fast latches' hold check against the slow control_driver. The slow
corner's latch hold, timed with this early rise, keeps 4.38 ns. The path
from clk to hold is outside the block, so every tool warns that the
generated clock has no path from its master (STA-1062).

OpenSTA refuses `set_timing_derate -early 0.95 -late 1.05` in one command,
so the SDC gives the two halves separately.

## Results

Run of 2026-12-27, `signoff sim signoff/sram.toml flow`, every row met:

| corner | setup slack (ns) | hold slack (ns) |
|---|---|---|
| slow, ss_n40C_1v28 | 1.370 | 1.609 |
| fast, ff_100C_1v65 | 5.667 | 0.224 |

| figure | value |
|---|---|
| setup_slack_ns | 1.370 |
| hold_slack_ns | 0.224 |
| violations | 0 (router 0, antenna nets 0, flow's deck 0, kit's deck 0) |

The worst setup path is wr_q at the slow corner: hold falls 3.37 ns after
clk, the we latch takes 3.45 ns from GATE_N to Q, write_gate 0.56 ns and
write_buffer 0.94 ns into 150 fF. rd_q keeps 2.36 ns, with the read latch
(3.17 ns) and read_buffer (0.80 ns). The worst hold is the second
synchronizer stage at the fast corner. The latches' own hold check, which
the delay chains set, keeps 0.48 ns at the fast corner, close to the
0.39 ns that input_timing gives on transistors at ff_hot
(doc/sequencer.md).

With hold's fall taken from sf_cold at 1.2 V (4.46 ns, the slowest of the
locked corners, `signoff sim signoff/sram.toml hold_edges --corner sf_cold`
on 2026-12-26) instead of at the slow Liberty's own supply and temperature,
the slow corner still meets setup, by 0.28 ns (OpenSTA with
`flow/sta.tcl` on the routed netlist above, with that latency).

The whole bench took 97 s of wall time, with the flow on two cores, beside
three whole-macro runs.

## What the flow changes

The delay chains and the latches come out of the flow as synthesized. The
flow adds cells that the macro's netlist does not have:

- a buf_4 on sync_rstn, which reaches 23 latch resets
- three clkbuf_16 in the clk tree, for the two synchronizer stages

## Open problems

- The pins' published setup of 7.5 ns (doc/sequencer.md) comes from the
  transistor benches at 1.2 V and 0 C. With the inputs changed to arrive
  7.5 ns before the edge, the slow Liberty corner misses setup by 2.08 ns
  on wr_q (OpenSTA with `flow/sta.tcl` on the routed netlist above, input
  delay 12.5 ns). The four delay buffers take 4.8 ns and the latch 3.0 ns
  there.
  That corner is at -40 C, below the specification's range, and no kit
  Liberty lies at 1.2 V or 0 C.
- The flow's SPEF comes from OpenRCX with the platform's one rule set,
  used for both corners.
