# Sequencer

The sequencer (`rtl/sequencer.sv`) latches the operation, address and data
of each access and turns them into the levels that control_driver gates with
clk. It is synthesised by `rtl/sequencer.tcl` into sky130_fd_sc_hd cells and
simulated in every transistor bench as the netlist that
`tools/netlist_sequencer.py` writes. It runs from its own supply pin vddl,
so that the read energy can leave it out.

No kit cell sits on the path from clk to a wordline. The sequencer only
makes levels that settle while clk is low, and control_driver gates clk with
them through one hand-written gate per enable.

## Operation

- A nor2b_2 decodes a read (ce and not we) at the pins. The read and each
  of the 22 inputs (ce, we, a, d), 23 bits in all, pass four delay buffers
  (clkdlybuf4s18_1) and then a latch (dlrtn_1). The latches are
  transparent while `hold` is low.
- `hold` comes from control_driver. It rises with clk and falls after clk
  falls, stretched past the slowest enable-to-wordline-off delay, so the
  latched word stays in place until every wordline is off.
- The delay buffers keep a change launched at the rising edge away from the
  latches until `hold` has closed them. A user's flop clocked by clk can
  therefore launch the next inputs from the same edge.
- rd_q and bias_en are the latched read, each through its own buf_2. rd_q
  drives control_driver and bias_en drives sa_bias. wr_q (ce and we) is
  decoded from the latched ce and we and drives the gates of 16 write
  drivers and control_driver, about 150 fF with its wire, through a nand2_4
  and an inv_16.
- The qualifiers only change after `hold` falls, which is about 4 ns after
  clk falls at the slow corners, and must settle before the next rising
  edge. This is why the read is decoded ahead of its latch, so that only a
  buffer follows it, and why wr_q has its own two-stage driver.

The delay buffers must track the path from clk to `hold`, which is made of
standard-Vth devices in control_driver. Every pfet in the kit's cells is
high-Vth, so a delay cell that relies on narrow or long pfets slows far more
than control_driver at 1.2 V and 0 C. We use clkdlybuf4s18_1 because its
wide, short pfets keep its slowdown from ff_hot to sf_cold at about five
times, close to that of the clk-to-hold path. The dlygate4sd3_1 used before
slowed ten times and put the setup at sf_cold past the low phase. Four
buffers are the fewest that leave the hold margin at ff_hot clearly above
0.3 ns, and every further buffer adds to the setup at sf_cold.

## Reset

rstn clears a two-stage synchronizer clocked on the falling edge of clk, and
the synchronizer output clears every latch, so the latched operation,
address and data are all zero and no enable can rise. The release passes the
synchronizer on falling edges, while `hold` is still high, so the latches
first open with the next fall of `hold` and the first access always gets a
full high phase. tests/test_sequencer.py releases rstn at 25, 50 and 75 % of
the high phase, on the RTL and on the synthesised netlist, and counts runt
enables and unknown outputs.

## Ports

| port | dir | function |
|---|---|---|
| clk | in | macro clock, falling edge clocks the reset synchronizer |
| rstn | in | reset, active low, asynchronous assertion |
| ce, we | in | access and write enable |
| a[3:0] | in | word address |
| d[15:0] | in | write data |
| hold | in | latch enable from control_driver, latches transparent while low |
| rd_q | out | read latched, to control_driver |
| wr_q | out | write latched, to control_driver and the 16 write drivers |
| bias_en | out | read latched, to sa_bias |
| a_l[3:0] | out | latched address, to row_decoder |
| d_l[15:0] | out | latched data, to the write drivers |
| vddl, vss | supply | sequencer supply and ground |

## Timing at the ports

The input_timing bench measures setup and hold at the macro's pins, with
the synthesised sequencer, control_driver, sa_bias, the row decoder with its
32 wordline drivers, and the write drivers and precharge devices of 16
columns. Every pin, clk included, is driven through a kit buf_2 from a source
with a 100 ps edge.

- Three edges launch a new word at the edge itself while the old one is
  written or read (write row 5 while row 6 is launched, write row 6 while
  row 9 is launched, read row 9 while an idle word is launched). No latched
  output may move by more than 10 % of vdd, and no other wordline may rise
  above 100 mV.
- A sweep then moves every input once a cycle, each at its own lead ahead of
  the clock edge, from 7.4 ns down to -0.55 ns. The step is 100 ps above
  2.4 ns and 50 ps below it. Each change is judged on its latched output.
  Each input gets five leads, so the limits below are those of the 22
  inputs together, and one input's own limit can lie up to one cycle's span
  of leads (2.2 ns, 1.1 ns below 2.4 ns) from its nearest sample.
- hold_margin_ns is the largest lead at which every change still left the
  old word in place, so an input that changes at the edge or after it keeps
  that much margin. setup_ns is the smallest lead above every change that was
  not captured. settle_ns is the smallest lead above every change whose
  latched output crossed 50 % after clk did, which is the lead at which the
  decoder and the write drivers see the new word at the edge.
- qualifier_lead_ns is the smallest lead of the 90 % settling of rd_q, wr_q
  or bias_en ahead of the clock edge, for words that were in place a full
  cycle ahead. The six
  expected changes must all be seen, or the figure is withheld.
- failures counts the checks above that failed (reset, latched word at the
  edge, wordlines, sweep limits, qualifier changes).
- wr_q carries an estimated 20 fF wire, scaled by cwire.

The runs below were made on 2026-12-27 with
`signoff sim -j 2 signoff/sram.toml input_timing`, two corners side by
side beside two whole-macro runs. No check of any run failed
(reset_errors, hold_errors and failures are 0).

| corner | hold_margin_ns | setup_ns | settle_ns | qualifier_lead_ns | arrival_ns | hold_glitch_mv | wordline_mv | wall time (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.674 | 0.678 | 1.077 | 7.75 | 0.448 | 0.8 | 0.5 | 130 |
| ss_cold | 2.717 | 3.326 | 5.219 | 1.91 | 1.880 | 0.5 | 0.8 | 117 |
| ff_hot | 0.393 | 0.418 | 0.769 | 8.42 | 0.308 | 0.8 | 1.0 | 140 |
| sf_cold | 2.640 | 3.817 | 5.217 | 1.86 | 1.686 | 1.4 | 0.8 | 144 |
| fs_hot | 1.022 | 1.106 | 2.282 | 6.07 | 0.994 | 0.6 | 1.1 | 121 |

From these runs the timing at the ports, relative to the 50 % rise of clk,
is:

| parameter | value | set by |
|---|---|---|
| hold | 0 ns, inputs may change at the rising edge | ff_hot, 0.39 ns of margin |
| setup | 7.5 ns | qualifiers at ss_cold and sf_cold, from the whole macro |

The input_hold row holds hold_margin_ns to at least 0.3 ns at every corner.
The bench prints hold_margin_ns only when every other check of the run has
passed, so a reset error, a moved latch, a wordline glitch, a sweep that
does not reach both limits or a missing qualifier change also fails that
row. The qualifier_settle row holds qualifier_lead_ns to at least 0.3 ns, and the
launch_failures row holds failures to 0, at every corner.

settle_ns covers the latched address and data only. The qualifiers follow
their latches through one or two more gates, so they settle later, and
input_timing's six qualifier changes leave out a read that follows an idle
cycle. The first_read bench therefore times the qualifiers in the whole
macro, with every input valid from 7.5 ns before the rising edge and
changed at the edge itself (tools/march.py), through idle, read and write
cycles in turn. qualifier_lead_ns there is the smallest lead of the 90 %
settling of rd_q, bias_en or wr_q ahead of the edge that uses it, and the
macro_qualifier_settle row holds it to at least 0.3 ns at every corner.
`signoff sim signoff/sram.toml first_read --corner C` on 2026-12-27 gave:

| corner | rd_q | bias_en | wr_q | qualifier_lead_ns |
|---|---|---|---|---|
| ss_cold | 1.31 | 1.57 | 0.68 | 0.68 |
| sf_cold | 1.38 | 1.65 | 0.69 | 0.69 |

The least lead of each qualifier is in ns. rd_q's is that of a read after
a write; after an idle cycle rd_q leads by 1.54 ns at ss_cold and 1.61 ns at
sf_cold. wr_q's is that of a write after a read. The setup at the pins is
therefore 7.5 ns. The march and the address test drive every input
at the same limits, and the release_margin row fails any latched input or
wr_q that still moves after the wordline of its access has fallen.

## Logic bench

benches/logic_tb.sv checks the sequencer's RTL inside the macro's model
(`model/nakvel_sram.sv`) in Icarus, with the kit's functional cell models.
The model runs with the typical parameters in `model/typical.params`. The
bench drives the pins at 50 MHz from a fixed seed. Each access is launched
either at the falling edge or, as a user's flop clocked by clk would, with a
nonblocking assignment at the rising edge that takes the access before it.

The stimulus contains:

- a power-up reset with every input unknown,
- a write to every row and then a read of every row,
- directed pairs (read after write to the same row in the next cycle,
  read-write, write-read to another row) and six idle cycles with ce low
  and the other inputs random,
- 400 random accesses (40 % reads, 35 % writes, 25 % idle),
- a reset asserted 5 ns after a falling edge with a write in the open
  latches, and a reset asserted 7.5 ns into the high phase of a read, each
  held for three cycles of random traffic,
- releases of rstn at 25, 50 and 75 % of the high phase. The write launched
  in each release cycle must be dropped, and the two later releases are
  followed by a read of every row.

A scoreboard keeps its own copy of the array and takes an access at a
rising edge only once two falling edges have passed with rstn high. It
checks every read's q at the end of its cycle, and that q is unchanged at
the end of every other cycle and does not move at all within it. After
each release it reads rd_q, wr_q, bias_en, a_l and d_l hierarchically 1 ns
after the synchronizer lets go (they must still be cleared) and 2 ns after
`hold` next falls (they must equal the inputs), and at every rising edge
in reset it checks that the qualifiers are low.

| figure | meaning |
|---|---|
| checks | checks made, 517 in every complete run |
| failures | checks that failed |
| x_after_reset | unknown bits among the sequencer's outputs at the two points after each release, and in q on the first read of each written word after each reset |

q is unknown from power-up until the first read by design, so it is not
counted before then. `tools/logic.py` runs the bench as the command bench
`logic`, which has no analog corner. It fails when Icarus fails, when the
summary line is missing or garbled, or when fewer than 517 checks ran.
tests/test_logic.py shows that the bench catches a read of the wrong row,
a q that moves in an idle cycle and a reset synchronizer of one stage.

The run below was made on 2026-12-26 with
`signoff sim signoff/sram.toml logic` and took about 1 s.

| checks | failures | x_after_reset | reads | writes | idle cycles | dropped accesses | read-read | write-write | write-read | read-write | same-row read after write |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 517 | 0 | 0 | 219 | 149 | 132 | 11 | 117 | 67 | 54 | 50 | 6 |

The planted fault tests/faults/reset_keeps_write.patch leaves the latched
ce and we out of the reset. On a patched copy the same command gave
failures = 18 and x_after_reset = 3. The failures are a write to row 0
and a read that moved q while rstn was low, and qualifiers still high in
reset and after the release. The unknown outputs are rd_q, wr_q and
bias_en, which the power-up reset leaves unknown.

The kit's functional models give the delay buffers no delay, so the model
closes the latches at the rising edge itself rather than when control_driver
raises `hold` (see the model's CONTROL DRIVER section). A monitor in the
bench fails any change of the latched word or the qualifiers while clk is
high outside a reset. With `hold` raised t_clk_en_ns after the edge
instead, the latched word moved 368 times in one run.

## Open problems

- Each input is sampled at five leads only, so setup_ns and settle_ns are
  those of the inputs together and can miss one input's own limit by up to
  the spacing of its samples. A denser sweep per input needs many more
  cycles and several times the run time.
- The slow corners still spend most of the setup in kit cells. At sf_cold
  the four delay buffers and the latch's own D-to-Q delay, both limited by
  high-Vth pfets, make up the 5.2 ns settle_ns.
