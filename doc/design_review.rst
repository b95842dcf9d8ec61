Design review
=============

The plan was reviewed before any circuit was drawn, against the
specification alone, and each finding came with a failing case. A second
reading of the plan and the specification added the cases P1 and P2. The
table keeps each case, its severity, the fix that the design carries, and the
test or run that covers it. The status column says what that run shows now;
where the covering part is not built yet, the case is on the pending list
(``signoff/pending``) under the key given.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - R1
     - serious
     - Enables made by the kit's standard cells take 3.3 to 7 ns at 1.2 V
       and 0 C against a 0.8 ns share, so the access time reaches 8.1 to
       12 ns.
     - No kit cell on the path from clk to any wordline. The sequencer
       makes levels that settle in the low phase, and the hand-written
       control_driver gates clk with one gate per enable. Budget of
       6.5 ns at the slow corners.
     - column prints t_clk_en_ns, held to 0.9 ns at every corner by the
       clock_to_enable row. march.t_access_ns is held to 6.5 ns at ss_cold
       and sf_cold by the access_budget row. Status: met at every corner in the sign-off run of
       2026-12-25. column gave t_clk_en_ns of 0.215 (tt), 0.744 (ss_cold),
       0.154 (ff_hot), 0.661 (sf_cold) and 0.392 ns (fs_hot). The march's
       worst access time was 1.36 ns at tt, 4.26 ns at ss_cold and 3.73 ns
       at sf_cold.
   * - R2
     - serious
     - With rising-edge capture, wr_en reaches the NAND3s before the old
       row's predecode line falls, so the previous row is written with the
       new data.
     - Latches transparent while hold is low, and hold is the falling clock
       stretched past wordline-off plus 0.3 ns. The write drivers keep the
       latched data until then.
     - march prints wl_glitch_mv (wordline_glitch row, under 100 mV) and
       release_margin_ns (release_margin row, at least 0.3 ns) in both
       phases at every corner. Status: met at every corner in the sign-off run.
       The worst peak was 10.2 mV and the smallest margin 0.65 ns, both at
       ff_hot. The march at ss_cold first showed a late wr_q raising a
       write wordline to 1.27 V, now fixed (design notes).
   * - R3
     - serious
     - A delay line started beside rd_en skews from the wordline by twice
       the sense window at ss, so sae fires before the wordline is up.
     - The delay line starts from a dummy read wordline at the far end with
       a full row's load, and the column bench uses the real
       control_driver, decoder and dummy wordline.
     - column.split_mv at every corner (bl_split row, at least 90 mV).
       The agreement of march.split_mv with column.split_mv within 10 % is
       not held by a row yet (pending key split_agreement). Status: column.split_mv was 1406 (tt), 1176 (ss_cold),
       1480 (ff_hot), 1204 (sf_cold) and 844 mV (fs_hot) in the sign-off
       run. march.split_mv lies within 4 % of the column's at every corner
       (1370 to 1404 mV at tt, 871 mV at fs_hot), but no row holds it
       yet.
   * - R4
     - serious
     - Reading the second pattern in the same order as the first leaves q
       without a transition on the first read, so a dropped read passes.
     - Reads are ordered so that every expected word complements the
       previous one, after one untimed priming read. A bit that does not
       cross within 10 ns of the edge is an error.
     - march prints timed_bits, held to 256 in each phase by the
       timed_bits row. The planted fault that drops the first read after
       a write is not built yet (pending key faults). Status: 256 timed bits in both phases at every
       corner in the sign-off run.
   * - R5
     - serious
     - 4,400 devices over 64 cycles at 600 to 1,000 time points a cycle
       would take 29 to 57 minutes a corner.
     - The march runs in two halves under KLU, with the array preset by
       switches, device bypass and the step held to 0.2 ns, saving only
       the nodes that its figures need. Its minutes are set from measured
       times.
     - Status: in the CI run of c442df3 the ten march runs took 959 to
       1,226 s, five side by side, and the whole run 6,216 s of CI's
       7,200 s (doc/design-notes.md, Sign-off run time). The bench's limit
       is 30 minutes a run.
   * - R6
     - serious
     - The kit's threshold mismatch carries a geometry factor of 1.3 to 4 at
       small sizes, so a pair sized from the bare constant fails the 30 mV
       row, and the old budget did not add up.
     - Root-sum-square budget from the kit's own expression: pair 6.5 mV
       and latch 3.4 mV sigma, 2 mV systematic, mean plus 3 sigma at most
       22 mV. Pair of two 2/0.5 um fingers a side, read devices at least
       twice minimum width.
     - tools/gmid.py prints the predicted sigma of each matched pair.
       offset.vos_mv over 40 samples at every corner (sa_offset row). The
       smallest split over a column run with mismatch is not built yet
       (pending key column_mismatch_split). Status: met at every corner, with
       the bitlines floating. The worst 3-sigma bound is 24.1 mV at ff_hot
       (CI run of d03604b, doc/sense_amp.md). The first latch nfets
       (1.0/0.5 um) gave 30.5 mV at tt and were widened to 2.0/0.5 um.
   * - R7
     - serious
     - One ngspice start per bisection step costs about 72 s a sample.
     - One ngspice process per sample, driven step by step by
       tools/offset.py, which reads a raw file per step.
     - tests/test_offset.py asserts one ngspice start per sample, and the
       offset bench prints seconds_per_sample. Status: 12.5 s and 6.2 reads
       a sample on average, three samples side by side (CI run of
       d03604b).
   * - R8
     - serious
     - In this kit sf moves the nfet fast and the pfet slow, and fs the
       reverse, so a core sized at sf_cold fails to write at fs_hot.
     - Locked corners sf_cold (1.2 V, 0 C) and fs_hot (1.2 V, 70 C). Wire
       loads scaled by cwire.
     - tools/gmid.py prints each corner's threshold shift. snm prints
       write_margin_mv at fs_hot (write_margin row, at least 10 % of vdd),
       and column.split_mv runs at fs_hot. Status: write_margin_mv is 309 mV at fs_hot, and the
       split at fs_hot is 844 mV.
   * - R9
     - serious
     - With the tail's gate at vdd the tail needs more headroom than the
       pair's source has at 1.2 V, and a load stacked on the drains turns
       on only after the pair has left saturation.
     - The tail is a current source at vbn from a switched ratio bias, with
       a series switch on sae. The latch nfets are low-Vt, so they conduct
       while the pair is still saturated.
     - sa_op prints vs_margin_mv and vd_margin_mv at every corner
       (sa_source_margin and sa_drain_margin rows, at least 50 mV).
       tools/acm.py prints the same margins, which do not agree within
       20 mV yet (pending key acm_margins). Status: both margins hold at tt, ss_cold, ff_hot and
       sf_cold (at least 66 mV). At fs_hot the source margin is -34 mV,
       because the pfet in sa_bias sets 1.75 times the ss_cold tail current
       while the slow hot nfets put VS lowest. The row is on the pending
       list with that figure.
   * - R10
     - moderate
     - Reset released inside a high phase with a write latched gives a runt
       write, and unreset address and data leave unknown outputs.
     - Reset clears the latched operation, address and data, and is
       released through a two-stage synchronizer: the falling edge of clk,
       then the rise of hold, while the latches are closed.
     - tests/test_sequencer.py releases rstn at 25, 50 and 75 % of the
       high phase on the RTL and on the synthesised netlist and counts
       runt enables and unknown outputs. The logic bench around the model
       (benches/logic_tb.sv) releases rstn at the same points in traffic
       and once in a low phase, and its rows logic_bench and logic_reset
       hold failures and unknown
       outputs after reset to 0. The planted fault reset_keeps_write
       fails logic_bench. Status: the tests pass on the RTL and on the
       synthesised netlist, and the logic bench gave 0 failures and 0
       unknown outputs in 565 checks (`signoff sim signoff/sram.toml
       logic`, 2026-12-27).
   * - P1
     - serious
     - A user's flop launches the next address from the same rising edge
       that starts a write. If the new address reaches the sequencer's
       latches before hold closes them, a second row is written. No hold
       time was defined at the pins, and a march that changes its inputs
       on falling edges would never show it.
     - Four delay buffers per input ahead of the latches, so that a change
       launched at the edge reaches the latches after hold has risen.
       Setup and hold are specified at the pins. The march changes every
       input at the rising edge and holds it valid only from the setup
       time before it.
     - input_timing prints hold_margin_ns for inputs launched at the edge
       (input_hold row, at least 0.3 ns) and the setup time at every
       corner. Status: fixed. The delay gates were first
       dlygate4sd3_1 cells, which slowed ten times at sf_cold and pushed
       the setup to 10.5 ns, and are now four clkdlybuf4s18_1 per input.
       The hold margin is at least 0.66 ns (ff_hot) at every corner. The
       pins' setup is 10.5 ns, set by wr_q at sf_cold in the whole macro,
       and the march and the address test drive every input valid from
       10.5 ns before the edge and change it at the edge
       (doc/sequencer.md).
   * - P2
     - serious
     - A checkerboard depends only on a[0], so a decoder that ignores a[3]
       passes both march phases with half of the rows never accessed.
     - A whole-macro address test writes the one-hot word 1 << r to each
       row r over an all-ones preset and then reads all 16 rows back.
     - rw prints errors at tt (address_tt row, no bit error). Status: fixed. The address test gave no bit error at
       tt in the sign-off run, nor at 1.1 V (the stretch row).

Review of the first cut
-----------------------

The first cut was reviewed again once its sign-off run had been read, by
hand arithmetic against the plan's changes and by reading the runs (cases C1
to C12). The figures below come from the benches named, on the drawn column
unless they say otherwise, run with ``signoff sim signoff/sram.toml BENCH
--corner CORNERS`` on 2026-12-25; the sign-off run's figures are in the
README.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - C1
     - serious
     - A delayed copy of sae that gates rd_en directly is a ring
       oscillator, so several wordline and sae pulses fall in one high
       phase.
     - A done latch, set by sae while clk is high and cleared only by a low
       clk; rd_en is clk and rd_q and not done.
     - column prints rd_en_rises and sae_rises, held to one a cycle by the
       read_enable_once and sense_enable_once rows at every corner. Status:
       one rise each at every corner.
   * - C2
     - serious
     - A copy of sae sized at ss_cold ends sae before a slow amplifier has
       decided at ff_hot.
     - The wordline ends on done, and sae is held on sae_keep until a copy
       of done seven slow inverters long, sized for a 20 uA tail at ff_hot.
       The fall of clk stays the backstop.
     - column prints sae_fall_margin_ns from the output latch having
       captured to sae falling, held to 0.2 ns at every corner
       (sae_fall_margin) and over 20 mismatch samples at the 1.2 V corners
       (sae_fall_margin_mismatch). Status: at least 0.98 ns (ff_hot).
   * - C3
     - serious
     - A few-microampere bias cannot raise vbn from 0 V in time for the
       first read after a write or an idle period.
     - vbn is held on a capacitor while the bias is off and refreshed in
       every high phase, with a boost that keeps the steady ratio. The
       macro needs ten clock cycles after power-up or a stopped clock.
     - first_read makes timed reads after a write and after four idle
       cycles from the standby operating point, at every corner
       (first_read_errors, none; first_read_bias, vbn within 10 mV).
       Status: no bit error, vbn within 3.1 mV (ss_cold), and within
       3.5 mV at the crossings.
   * - C4
     - serious
     - A tracked bias at if = 1 to 2 at ss_cold makes the amplifier's
       share of the access time 2.5 to 5 ns.
     - Pair held at if of about 6 to 20.
     - sa_op prints if_pair and i_tail_ua; the sa_inversion row holds
       if_pair between 6 and 25. Status: 8.1 (sf_cold) to 25.1 (ff_hot),
       missed at ff_hot and pending.
       The bias is a resistor string, not a specific-current reference;
       two self-biased attempts did not settle within a high phase
       (pending key specific_current_bias, doc/design-notes.md).
   * - C5
     - moderate
     - The split at sae was 1.4 V, so ending the wordline after sae saved
       almost nothing, and the bias ran for the whole cycle.
     - Storage-side read device at 0.84/1.5 um and a shorter sense window,
       the wordline ended on done, and the string bias.
     - The march prints each group's energy from its own rail
       (e_precharge_pj, e_column_pj, e_row_pj, e_control_pj, e_bias_pj);
       read_energy at tt. Status: met, see the README.
   * - C6
     - moderate
     - The 16 tail drains kick the soft vbn node by about 90 mV when sae
       rises.
     - A 25 x 25 um MIM capacitor on vbn, and a vss track between the sae
       and vbn buses of the drawn column.
     - The offset bench's nominal run loads vbn with 16 switching columns
       and prints vbn_step_mv, held to 20 mV by the bias_step row. Status:
       17.0 mV at ff_hot.
   * - C7
     - serious
     - The first cut's bias ran the tail into triode at fs_hot (source
       margin -34 mV).
     - The string bias, and a wider sae driver for the drawn column.
     - sa_source_margin at every corner, and at the crossings
       (doc/corners.md). Status: at least 54 mV (ss_cold). The pair's
       drain margin in the same bench misses at the 1.2 V corners (25 mV at
       fs_hot); three attempts are recorded and it is pending.
   * - C8
     - moderate
     - The amplifier's kickback pulls the high read bitline far below vdd,
       which a split near 140 mV cannot afford.
     - None needed. The kickback is mostly common to both lines, because
       the low line goes on discharging through the cell, so the
       differential grows during the decision instead of shrinking.
     - column prints bl_high_drop_mv (280 to 530 mV) and bl_decision_mv,
       the smallest differential from sae's rise to the output latch's
       capture, held to the split's 90 mV by the bl_decision row at every
       corner and by bl_decision_mismatch under 20 mismatch samples at the
       1.2 V corners. Status: 167 mV at fs_hot on the shielded column
       (`signoff sim signoff/sram.toml column --samples 0`, commit d03604b),
       and 131 mV under mismatch on the previous drawing
       (`signoff sim signoff/sram.toml column --corner fs_hot`,
       2026-12-26).
   * - C9
     - moderate
     - The march's 10 ns steps and trapezoidal ringing put its access time
       7.5 % high at ss_cold.
     - Gear integration and a step held to 0.2 ns.
     - One phase at tt and at ss_cold against a 50 ps step, and the 0.2 ns
       bound against breakpoints every 0.1 ns in each read window, in
       doc/design-notes.md. Status: access 0.6 % (tt) and 2.2 % (ss_cold)
       longer than with the breakpoints.
   * - C10
     - moderate
     - Benches share no results, so the agreement of the march's split with
       the column's cannot be a row.
     - The march's split held to the same 90 mV.
     - march_split row, both phases, every corner. Status: at least 157 mV
       (fs_hot).
   * - C11
     - moderate
     - The smallest split under mismatch was never run.
     - A column run with mismatch.
     - bl_split_mismatch row, 20 samples at ss_cold, sf_cold and fs_hot,
       every sample at least 90 mV.
   * - C12
     - moderate
     - tools/acm.py used n fitted to gm/ID as the body-effect slope and put
       the pair's source about 100 mV low at ss_cold.
     - n from the slope of gate voltage against pinch-off voltage, taken
       with I_S at each device's own current and pinch-off voltage at sae.
     - sa_op's post script computes the all-region margins at its own
       instants (acm_source_agreement, acm_drain_agreement, within 20 mV).
       Status: within 7.6 mV at every corner (sign-off run of commit
       7fb2d37) and within 16.2 mV at the crossings.
   * - C13
     - serious
     - Offset bench held bitlines through 5 kOhm, hiding uneven sae and cs
       coupling into floating bitlines (32.9 mV, ff_hot).
     - Vss tracks shield the input tracks; mirrored cs columns.
     - sa_offset, floating bitlines: 24.1 mV (ff_hot), CI run of d03604b.
   * - C14
     - minor
     - Standby and wake-up statements named no clock level and no start.
     - Documents name clk stopped low, ce low; ten cycles cover restarting a
       stopped clock, not a cold power-up.
     - standby_leakage row, with clk stopped low. No bench starts from 0 V.
   * - C15
     - moderate
     - A read after an idle cycle raised rd_q through ce_l and a nor2b_1,
       90 % only 0.22 ns before the edge at ss_cold.
     - Read decoded at the pins, latched as one bit, buffered.
     - macro_qualifier_settle row (first_read): rd_q after an idle cycle
       1.03 ns, sf_cold.
   * - C16
     - serious
     - Extracted cells: the sequencer's wr_q and latched word settled after
       the edge at 7.5 ns setup; idle cycles ran reads.
     - Stronger ce, we latches; clkinv_16; reset released on hold's rise;
       10.5 ns setup.
     - first_read rows: 0.39 ns, sf_cold.
