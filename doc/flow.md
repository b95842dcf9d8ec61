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

- Floorplan: 32 % core utilization and aspect ratio 1, which gives a die
  69.0 um square. The platform's power grid, tap cells and a placement
  density of 0.6 are used as they are. At 30 % and at 31 % the router left
  met3 patches under the minimum area (m3.6) beside the pins of the die's
  right edge (five at 30 % with an earlier sequencer, one at 31 % with this
  one).
- Hand-placed cells: `flow/keep.tcl` (PRE_FLOORPLAN_TCL) marks the 92
  delay buffers, the latches of ce and we and the five qualifier gates
  dont_touch and fails unless it finds all 99. Without it the timing-driven global placement removed all
  88 delay buffers of an earlier sequencer, and hold repair then put 22
  dlygate4sd3_1 in their place, the cell that doc/sequencer.md explains the
  sequencer no longer uses.
- Ports: DONT_BUFFER_PORTS = 1. The stock port buffering put a
  clkdlybuf4s50_1 on each of the inputs and outputs, ahead of the delay
  chains and behind the qualifier drivers.
- Clock tree: CTS_ARGS builds a tree on clk only. In the macro, hold runs
  straight from control_driver to the 23 latch gates and the second
  synchronizer stage, and a tree on it delays the latches' closing edge.

Synthesis keeps every kit cell of the RTL: 92 clkdlybuf4s18_1, 21
dlrtn_1, 2 dlrtn_2, dfrtn_1, dfrtp_1, nor2b_2, 2 buf_2, nand2_4 and
clkinv_16, as `rtl/sequencer.tcl` gives, and a conb_1 that ties the first
synchronizer stage's D high.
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
| ss, 1.28 V, -40 C | `signoff sim signoff/sram.toml hold_edges --corner ss_cold --at vdd=1.28 --at temp=-40` | 0.813 | 3.414 | 0.510 | 0.173 |
| ff, 1.65 V, 100 C | `signoff sim signoff/sram.toml hold_edges --corner ff_hot --at vdd=1.65 --at temp=100` | 0.199 | 0.865 | 0.187 | 0.108 |

Both runs were made on 2026-12-27, with the named corner's wire loads and
the sequencer's kit cells extracted from the kit's layouts: 23 latch gates
and the second synchronizer stage's clock. The SDC rounds each edge and
transition to two decimals. One
SDC serves both corners in the flow, and OpenSTA's latencies cannot differ
by corner. The fall is therefore given as a range, which is pessimistic at
both corners. The rise is the fast corner's, because a range would time the
fast latches' hold check against the slow control_driver. The slow
corner's latch hold, timed with this early rise, keeps 4.31 ns. The path
from clk to hold is outside the block, so every tool warns that the
generated clock has no path from its master (STA-1062).

OpenSTA refuses `set_timing_derate -early 0.95 -late 1.05` in one command,
so the SDC gives the two halves separately.

## Results

Run of 2026-12-27, `sh flow/run.sh` (the flow bench's script, into
build/flow), every row met:

| corner | setup slack (ns) | hold slack (ns) |
|---|---|---|
| slow, ss_n40C_1v28 | 1.819 | 2.381 |
| fast, ff_100C_1v65 | 5.665 | 0.398 |

| figure | value |
|---|---|
| setup_slack_ns | 1.819 |
| hold_slack_ns | 0.398 |
| violations | 0 (router 0, antenna nets 0, flow's deck 0, kit's deck 0) |

The worst setup path is wr_q at the slow corner: hold falls 3.41 ns after
clk, the ce latch (dlrtn_2) takes 3.33 ns from GATE_N to Q, write_gate
0.40 ns and write_buffer 0.74 ns into 150 fF. rd_q keeps 2.18 ns. The worst
hold is the removal check of the latches' reset, which the second
synchronizer stage releases on hold's rise, at the fast corner. The
latches' own hold check, which the delay chains set, keeps 0.44 ns at the
fast corner, against the 0.66 ns that input_timing gives on transistors at
ff_hot (doc/sequencer.md).

With inputs arriving 10.5 ns ahead of the edge, the pins' published setup
(input delay 9.5 ns), the slow corner meets setup: the paths into the
latches borrow up to 4.14 ns, and every output still settles with 1.08 ns
to spare on the 0.3 ns margin (rd_q; OpenSTA with `flow/sta.tcl` on the
routed netlist above).

## What the flow changes

The delay chains and the latches come out of the flow as synthesized. The
flow adds cells that the macro's netlist does not have:

- a buf_4 on sync_rstn, which reaches 23 latch resets

clk now clocks only the first synchronizer stage, and the flow puts no
buffer on it.

## Open problems

- No kit Liberty lies at 1.2 V or 0 C, so the pins' setup is taken from
  the transistor benches (doc/sequencer.md), and the flow's slow corner is
  at 1.28 V and -40 C.
- The flow's SPEF comes from OpenRCX with the platform's one rule set,
  used for both corners.
