# Sequencer

The sequencer (`rtl/sequencer.sv`) latches the operation, address and data
of each access and turns them into the levels that control_driver gates with
clk. It is synthesised by `rtl/sequencer.tcl` into sky130_fd_sc_hd cells and
simulated in every transistor bench as the netlist that
`tools/netlist_sequencer.py` writes. Every bench simulates its kit cells
from the kit's own layouts, extracted by `signoff extract` with their
junction areas and internal wiring (the SEQUENCER CELLS of
`signoff/sram.toml`); the kit's plain cell netlists have neither, and their
delay buffers ran about a third fast at ss_cold. It runs from its own supply
pin vddl, so that the read energy can leave it out.

No kit cell sits on the path from clk to a wordline. The sequencer only
makes levels that settle while clk is low, and control_driver gates clk with
them through one hand-written gate per enable.

## Operation

- A nor2b_2 decodes a read (ce and not we) at the pins. The read and each
  of the 22 inputs (ce, we, a, d), 23 bits in all, pass four delay buffers
  (clkdlybuf4s18_1) and then a latch: a dlrtn_2 for ce and for we, a
  dlrtn_1 for every other bit. The latches are transparent while `hold` is
  low.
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
  and a clkinv_16.
- The qualifiers only change after `hold` falls, which is 4.5 ns after clk
  falls at sf_cold, and must settle before the next rising edge, 5.4 ns
  later. A kit latch there takes 3.1 to 3.7 ns from GATE_N to a rising Q,
  whatever its drive or load. This is why the read is decoded ahead of its latch, so
  that only a buffer follows it, and why ce and we have the stronger latch
  and wr_q its own two-stage driver: from hold's fall to 90 % of wr_q they
  take 4.7 ns at sf_cold, where dlrtn_1 latches with a nand2_4 and an inv_16
  took 5.5 ns (two latches, the gates and 150 fF, extracted, in a deck of
  their own).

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

rstn clears a two-stage synchronizer, and the synchronizer output clears
every latch, so the latched operation, address and data are all zero and no
enable can rise. The first stage samples rstn on the falling edge of clk.
The second lets go on the rising edge of `hold`, while the latches are
closed, so they first open with the next fall of `hold`, half a cycle
later, and the first access always gets a full high phase and the same
settling as any other. A second stage on the falling edge of clk let go
5.2 ns after clk fell at sf_cold, 0.6 ns after `hold` had fallen, and the
first write after a reset raised wr_q to 90 % only 0.06 ns after its edge.
tests/test_sequencer.py releases rstn at 25, 50 and 75 % of the high phase,
on the RTL and on the synthesised netlist, and counts runt enables and
unknown outputs.

## Ports

| port | dir | function |
|---|---|---|
| clk | in | macro clock, falling edge clocks the reset synchronizer's first stage |
| rstn | in | reset, active low, asynchronous assertion |
| ce, we | in | access and write enable |
| a[3:0] | in | word address |
| d[15:0] | in | write data |
| hold | in | latch enable from control_driver, latches transparent while low; its rising edge clocks the reset synchronizer's second stage |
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
  the clock edge, from 10.4 ns down to -1.05 ns. The step is 200 ps above
  2.4 ns and 50 ps below it. Each change is judged on its latched output.
  Each input gets five leads, so the limits below are those of the 22
  inputs together, and one input's own limit can lie up to one cycle's span
  of leads (4.4 ns, 1.1 ns below 2.4 ns) from its nearest sample.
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
- The time step is held to 0.1 ns, and the launch check reads the old word
  0.5 ns before the source's edge, because at the slow corners a word
  latched when `hold` falls settles only about 1.5 ns ahead of the edge.

The runs below were made on 2026-12-27 with
`signoff sim signoff/sram.toml input_timing --corner C`, beside other runs
(five to eight on the machine's eight cores). No check of any run failed
(reset_errors, hold_errors and failures are 0).

| corner | hold_margin_ns | setup_ns | settle_ns | qualifier_lead_ns | arrival_ns | hold_glitch_mv | wordline_mv | wall time (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.968 | 1.144 | 1.913 | 7.50 | 0.886 | 0.5 | 0.01 | 269 |
| ss_cold | 4.690 | 5.277 | 7.894 | 0.96 | 3.562 | 0.9 | 0.004 | 275 |
| ff_hot | 0.659 | 0.741 | 1.305 | 8.23 | 0.556 | 0.8 | 0.02 | 263 |
| sf_cold | 4.304 | 5.277 | 7.475 | 0.67 | 3.089 | 2.5 | 0.002 | 281 |
| fs_hot | 1.762 | 1.957 | 3.167 | 5.74 | 1.488 | 0.3 | 0.01 | 254 |

The least qualifier_lead_ns here, at ss_cold and sf_cold, is that of wr_q
in the first write after the reset, for a word in place a full cycle
ahead: it is set by the fall of `hold`, the latches and the wr_q driver, not
by the pins.

From these runs and the whole-macro runs below, the timing at the ports,
relative to the 50 % rise of clk, is:

| parameter | value | set by |
|---|---|---|
| hold | 0 ns, inputs may change at the rising edge | ff_hot, 0.66 ns of margin |
| setup | 10.5 ns | wr_q in a write after a read at sf_cold, from the whole macro |

The input_hold row holds hold_margin_ns to at least 0.3 ns at every corner.
The bench prints hold_margin_ns only when every other check of the run has
passed, so a reset error, a moved latch, a wordline glitch, a sweep that
does not reach both limits or a missing qualifier change also fails that
row. The qualifier_settle row holds qualifier_lead_ns to at least 0.3 ns, and the
launch_failures row holds failures to 0, at every corner.

settle_ns covers the latched address and data only. The qualifiers follow
their latches through one or two more gates, so they settle later, and
input_timing's six qualifier changes leave out a read that follows an idle
cycle. The first_read bench therefore times the latched word and the
qualifiers in the whole macro, with every input valid from the pins' setup
before the rising edge and changed at the edge itself (tools/march.py),
through idle, read and write cycles in turn, and then reads back every row.
Its accesses flip two to four address bits from one to the next, and every
row starts with its own word, so a late address shows as a wrong row.
qualifier_lead_ns there is the smallest lead of the 90 % settling of rd_q,
bias_en or wr_q ahead of the edge that uses it, and word_lead_ns that of
the latched address in reads and writes and of the latched data in writes.
The macro_qualifier_settle and macro_word_settle rows hold them to at least
0.3 ns at every corner. `signoff sim signoff/sram.toml first_read --corner C`
on 2026-12-27, with inputs valid 10.5 ns ahead, gave:

| corner | rd_q | bias_en | wr_q | qualifier_lead_ns | word_lead_ns |
|---|---|---|---|---|---|
| ss_cold | 0.82 | 1.06 | 0.72 | 0.72 | 1.66 |
| sf_cold | 1.03 | 1.33 | 0.39 | 0.39 | 1.21 |

The least lead of each qualifier is in ns. wr_q's is that of a write after
a read. At sf_cold the fall of `hold` sets it (see Open problems): with
inputs valid 11 ns ahead it was 0.37 ns, no better. The setup at the pins
is therefore 10.5 ns. The march and the address test drive
every input at the same limits, and the release_margin row fails any
latched input or wr_q that still moves after the wordline of its access
has fallen.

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
- 420 random accesses (40 % reads, 35 % writes, 25 % idle),
- a reset asserted 5 ns after a falling edge with a write in the open
  latches, and a reset asserted 7.5 ns into the high phase of a read, each
  held for three cycles of random traffic,
- releases of rstn at 25, 50 and 75 % of the high phase, and 5 ns into a
  low phase, where the first synchronizer stage waits a whole cycle. The
  write launched in each release cycle must be dropped, and every release
  after the first is followed by a read of every row.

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
| checks | checks made, 565 in every complete run |
| failures | checks that failed |
| x_after_reset | unknown bits among the sequencer's outputs at the two points after each release, and in q on the first read of each written word after each reset |

q is unknown from power-up until the first read by design, so it is not
counted before then. `tools/logic.py` runs the bench as the command bench
`logic`, which has no analog corner. It fails when Icarus fails, when the
summary line is missing or garbled, or when fewer than 565 checks ran.
tests/test_logic.py shows that the bench catches a read of the wrong row,
a q that moves in an idle cycle and a reset synchronizer of one stage on
the rise of `hold`, which only the release in the low phase shows.

The run below was made on 2026-12-27 with
`signoff sim signoff/sram.toml logic` and took about 1 s.

| checks | failures | x_after_reset | reads | writes | idle cycles | dropped accesses | read-read | write-write | write-read | read-write | same-row read after write |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 565 | 0 | 0 | 246 | 154 | 142 | 16 | 138 | 68 | 58 | 52 | 6 |

The planted fault tests/faults/reset_keeps_write.patch leaves the latches of
ce and we out of the reset. On a patched copy the same command gave
failures = 16 and x_after_reset = 0. The failures are writes to row 0
while rstn was low, found by four reads of row 0, qualifiers high in reset
(wr_q unknown through the power-up reset, then high) and latches not cleared
after three releases. The power-up reset leaves wr_q unknown, but the bench
counts unknown outputs only after a release, when wr_q is known.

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
- The slow corners spend most of the setup in kit cells. At sf_cold the
  four delay buffers and the latch's own D-to-Q delay, both limited by
  high-Vth pfets, make up the 7.5 ns settle_ns, and wr_q settles only
  0.39 ns ahead of the edge because `hold` falls 4.5 ns after clk and a kit
  latch then takes over 3 ns to raise its output. Its 0.09 ns above the
  macro_qualifier_settle row is the sequencer's smallest margin, and
  mismatch in its kit cells is not simulated. More margin there needs a
  shorter stretch of `hold` at the slow corners, which the release margin at
  ff_hot bounds, or a faster latch than the kit has.
