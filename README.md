# nakvel-sram

nakvel-sram is a 256-bit SRAM macro (16 words of 16 bits) in SKY130
(sky130A) for the always-on sensor hub of a wearable chip. Each bit is a 10T
cell: a 6T core written through its own write bitlines and a two-nfet read
stack on each side, so a read never disturbs the stored value and every
sense amplifier sees a true differential pair of read bitlines. One word
sits in each row, so there is no column mux and no half-selected cell. The
macro runs from 1.2 to 1.6 V (1.5 V nominal) and 0 to 70 C with a 50 MHz
clock, one access per cycle.

Every block is a hand-written SPICE subcircuit on the kit's devices, except
the sequencer, which is SystemVerilog synthesised to sky130_fd_sc_hd cells
and simulated as its transistor netlist. The kit's cells stay off the path
from clk to any wordline.

## Block diagram

    clk rstn ce we a[3:0] d[15:0]
     |
     |  [sequencer] input delays, latches, reset synchronizer, rd_q wr_q bias_en
     |     | rd_q wr_q       a_l d_l              ^ hold
     +--[control_driver] pre_n rd_en wr_en ------+
           |
           |   [row_decoder] -> 32 x [wl_driver] -> rwl[15:0] wwl[15:0]
           |         +-> dummy NAND3 -> [wl_driver] -> dummy read wordline
           |                                              |
           |   [array] 16 x 16 bitcell                [delay_line] -> sae
           |                                              |     [sa_bias] -> vbn
           +-> 16 x [colperiph]: precharge, sense_amp, out_latch, write_driver
                    |
                 q[15:0]

| block | file | function |
|---|---|---|
| bitcell | cells/bitcell.sp | 10T cell, read stacks at twice the minimum width |
| array | cells/array.sp | 16 x 16 cells with estimated wire loads, typed out by cells/array.py |
| row_decoder | cells/row_decoder.sp | two 2-to-4 predecoders, one NAND3 per wordline, dummy NAND3 |
| wl_driver | cells/wl_driver.sp | wordline driver, 33 instances |
| control_driver | cells/control_driver.sp | gates clk with the qualifiers into pre_n, rd_en, wr_en, and makes `hold` |
| delay_line | cells/delay_line.sp | started by the far end of the dummy read wordline, drives sae |
| sa_bias | cells/sa_bias.sp | resistor-string bias for the sense-amplifier tails, held on a capacitor and refreshed every high phase, typed out by cells/sa_bias.py |
| colperiph | cells/colperiph.sp | one column of precharge, sense_amp, out_latch and write_driver, drawn by layout/colperiph.py |
| sequencer | rtl/sequencer.sv | input delays, latches, reset synchronizer, qualifiers |
| nakvel_sram16x16 | cells/nakvel_sram16x16.sp | top level, typed out by cells/nakvel_sram16x16.py; its core keeps one supply rail for each group of blocks |
| model | model/nakvel_sram.sv | real-number model of the macro around the sequencer's RTL, its parameters measured at each corner by tools/model.py |
| flow | flow/ | the sequencer through the kit's stock OpenROAD flow, by flow/run.sh |

The datasheet is doc/datasheet.md. The sense amplifier and its bias are
described in doc/sense_amp.md, the drawn column in doc/colperiph_layout.md,
the crossings of supply and temperature in doc/corners.md, the sequencer,
its logic bench and the timing at the pins in doc/sequencer.md, the model
in doc/model.md, the sequencer's OpenROAD flow in doc/flow.md, the sizing
tables in doc/tables.md, the review of the plan in doc/design_review.rst,
and the failures met while designing in doc/design-notes.md.

## Pins

| pin | direction | function |
|---|---|---|
| clk | in | clock, one access per cycle, starting at the rising edge |
| rstn | in | reset, active low, released inside half a cycle after a falling edge |
| ce, we | in | access and write enable |
| a[3:0] | in | word address |
| d[15:0] | in | write data |
| q[15:0] | out | read data, held until the next read |
| vdd | supply | array and every analog block, 1.2 to 1.6 V |
| vddl | supply | sequencer, tied to vdd by the user |
| vss | ground | |

Every input must be valid 10.5 ns before the rising edge of clk and may
change at the edge itself (hold 0 ns), so a flop clocked by the same edge
can launch the next access. The input_timing bench measures the hold
margin at every corner, and the first_read bench how far ahead of the edge
the latched word and qualifiers settle in the whole macro, which sets the
setup (doc/sequencer.md).

When the clock restarts after a stop, the macro needs ten clock cycles
(reset or idle) before its first read, because the sense-amplifier bias is
held on a capacitor while the clock is stopped and drifts with leakage. In
normal operation every high phase refreshes it. After a cold power-up the
capacitor starts empty, and ten cycles do not settle the bias at fs_hot, so
the first read there is slower than the access time given below. No bench
of ours starts from 0 V, so we give no figure for it.

In standby clk is stopped low and ce is low. The bias runs in every high
phase of clk, so a clock stopped high draws its current as well.

## Results

Every figure below comes from the CI run of `.ci/run` on a clean clone of
commit c442df3 (2026-12-28, 104 minutes on 8 cores). It ran `signoff run
-j 2 signoff/column.toml`, which ended SIGNOFF PASS, beside `signoff run -j
5 signoff/sram.toml`, which ended SIGNOFF OPEN with its two failures
(sa_drain_margin and sa_inversion) on the pending list and its three planted
faults caught. The column periphery is simulated as its extraction
everywhere except in sa_op, whose own column is built from the schematic
parts it probes, and every other block is judged on its schematic, with the
sequencer's kit cells extracted. "Worst"
is the worst of the five corners, or of the corners that the row names.
doc/datasheet.md has every row at every corner.

| figure | limit | tt | worst | met |
|---|---|---|---|---|
| bit errors, checkerboard and inverse | 0 | 0 | 0, every corner | yes |
| read access time (march) | 8 ns | 1.94 ns | 5.31 ns, sf_cold | yes |
| read-bitline split at sae (column) | at least 90 mV | 354 mV | 163 mV, fs_hot | yes |
| split at sae, 20 mismatch samples (column) | at least 90 mV | | 135 mV, fs_hot | yes |
| split at sae in the march | at least 90 mV | 377 mV | 167 mV, fs_hot | yes |
| sense-amplifier offset, 3 sigma of 40 samples, extracted, floating bitlines | 30 mV | -13.2, +22.4 mV | +24.1 mV, ff_hot | yes |
| hold SNM at 1.2 V | at least 200 mV | 505 mV | 400 mV, sf_cold | yes |
| standby leakage per bit, clk stopped low, ce low, zeros held at q | 10 nA at ff_hot | | 7.68 nA, ff_hot | yes |
| read energy per word | 6 pJ at tt | 5.15 and 5.16 pJ | tt only | yes |
| write margin at fs_hot | at least 120 mV | | 295 mV | yes |
| clock to read enable | 0.9 ns | 0.228 ns | 0.82 ns, ss_cold | yes |
| sae fall margin after the output latch has captured | at least 0.2 ns | 1.28 ns | 0.97 ns, ff_hot | yes |
| sense-amplifier tail margin (sa_op) | at least 50 mV | 245 mV | 53 mV, ss_cold | yes |
| sense-amplifier drain margin (sa_op) | at least 50 mV | 80 mV | 25 mV, fs_hot | no |
| pair inversion level at sae (sa_op) | 6 to 25 | 20.4 | 8.1 to 25.1, ff_hot | no |
| all-region margins less sa_op's | within 20 mV | +7.3, -4.9 mV | +7.7 mV, sf_cold | yes |
| step on vbn when sae rises | at most 20 mV | 13.4 mV | 17.0 mV, ff_hot | yes |
| input hold margin at the pins | at least 0.3 ns | 0.97 ns | 0.66 ns, ff_hot | yes |
| bit errors of reads after writes, idle cycles and reads, and of every row read back | 0 | 0 | 0, every corner | yes |
| vbn at the first reads against settled, clock restarted after a stop | within 10 mV | -3.1 mV | -3.5 mV, sf_cold | yes |
| read access time after an idle cycle (first_read) | 8 ns | 1.98 ns | 5.42 ns, sf_cold | yes |
| read access time after a read of another row (first_read) | 8 ns | 1.97 ns | 5.28 ns, sf_cold | yes |
| bits of q moved in a write or idle cycle, a write after a read among them | 0 | 0 | 0, every corner | yes |
| qualifiers settled ahead of the rising edge, whole macro, inputs 10.5 ns ahead | at least 0.3 ns | 7.42 ns | 0.39 ns, sf_cold | yes |
| latched address and data settled ahead of the rising edge, whole macro | at least 0.3 ns | 7.69 ns | 1.21 ns, sf_cold | yes |
| bit errors, one-hot address test | 0 | 0 | tt only | yes |
| offset, 3 sigma (stretch) | 20 mV | 22.4 mV | 24.1 mV, ff_hot | no, met at ss_cold and sf_cold only |
| bit errors at 1.1 V (stretch) | 0 | 0 | tt only | yes |
| bitline differential left by kickback during the decision | at least 90 mV | 361 mV | 167 mV, fs_hot; 138 mV under mismatch | yes |
| model access time against a whole-macro transistor read, a read after an idle cycle among them | within 10 % | 1.9 % | 5.8 %, sf_cold | yes |
| model's split at sae | at least 90 mV | 366 mV | 174 mV, fs_hot | yes |
| logic bench around the model, failures | 0 | 0 in 565 checks | | yes |
| unknown outputs after reset, logic bench | 0 | 0 | | yes |
| sequencer flow, worst setup and hold slack, slow and fast Liberty, 5 % derate | at least 0 | | 1.819 ns setup, 0.398 ns hold | yes |
| sequencer flow, routing and DRC violations | 0 | | 0 | yes |

The read energy at tt is spent as 0.91 pJ on the read bitlines and
precharge, 2.12 pJ in the column periphery, 0.47 pJ in the decoder and
wordline drivers, 1.53 pJ in control_driver and the delay line and 0.13 pJ
in the bias (march, phase 0). The march integrates with gear and holds
its step to 0.2 ns; against a run with breakpoints every 0.1 ns through
each read window it reads access times 0.6 % (tt) and 2.2 % (ss_cold)
longer (doc/design-notes.md).

The rows that are not met and the crossings' misses (doc/corners.md) are
listed with their reasons in `signoff/pending`. Three items stay open. The
pair's drain margin misses 50 mV at the three 1.2 V corners (25.0 mV at
fs_hot); the pair's inversion level is 25.1 at ff_hot against the row's
25; and the bias is a resistor string rather than a reference that follows
the nfet's specific current, which is the cause of the second. The first
and third have three attempts each recorded in doc/design-notes.md.

## Use

The project needs ngspice, Yosys with read_slang, Icarus Verilog, make, the
sky130A kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with
OpenROAD, OpenSTA and KLayout, and the sign-off command `signoff`. Only a
`signoff run` that ends with SIGNOFF PASS is signed off. A run that ends
with SIGNOFF OPEN has every failure on the list in `signoff/pending`.

Set up once:

    python3 -m venv .venv && .venv/bin/pip install -r requirements.txt
    export PATH=$PWD/.venv/bin:$PATH

Run the march at the typical corner, both phases (about 5 minutes and
4 GB a phase):

    make march

Run the tests:

    make test

`make signoff` runs the macro's sign-off, and `.ci/run` does what CI does
from a clean clone: the tests, then `signoff run` on signoff/column.toml
(the drawn column: DRC, LVS, extraction, the column read under mismatch and
the planted layout fault) and on signoff/sram.toml (the macro, which
simulates the extracted column). `make layout` writes the column's GDS under build/layout/, `make
tables` writes the sizing tables under build/, `make model CORNER=...` runs
the model bench at one corner, `make flow` runs the sequencer's flow into
build/flow, `make datasheet` remakes the datasheet's plots and figure table
from the last sign-off run under build/signoff/sram, and `make crossings`
runs the short benches at the crossings of supply and temperature
(doc/corners.md).
