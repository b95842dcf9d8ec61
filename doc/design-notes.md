# Design notes

Each note is a failure met while building the first cut, with its cause and
the fix that stands in the sources now.

## Hold stretch too long at the slow corners

The first hold stretch in control_driver used four inverters at L = 1 um. At
ff_hot it stretched the falling clock just past wordline-off plus 0.3 ns,
but at ss_cold and sf_cold the stretch grew to more than half the low phase,
which left too little time for the next address to pass the reopened
latches and settle in the predecoder. The stretch scales with the slow
devices' drive, so the ratio between corners cannot be tuned out with the
count of stages. We shortened the devices to L = 0.5 um. hold then fell
0.91 ns after clk at ff_hot, 3.96 ns at ss_cold and 4.46 ns at sf_cold, in
a control-path deck that has since been replaced by the input timing bench.

## Precharge released after the read wordline

pre_n was first made like rd_en, one NAND2 and an inverter sized for the
decoder load. pre_n drives the gates of 16 precharge cells and its wire,
about 100 fF, and at ss_cold it reached 90 % only after the selected read
wordline had started to rise, so the cell fought the precharge devices for
the first part of the sense window. We gave the precharge path a NAND2 of
2.4 um and an inverter of 4 and 10 um. At ss_cold pre_n now reaches 90 % at
0.735 ns after clk and the read wordline leaves 10 % at 1.07 ns.

## Sense-amplifier offset followed the previous decision

The first output latch was a NAND SR latch whose gates sat directly on the
amplifier outputs. The gate capacitance that each output saw depended on the
state the latch held, so without any mismatch the amplifier's offset at tt
was about +23 mV after a 0 and -10 to -30 mV after a 1. This systematic term
alone used most of the offset budget. The fix is described in the sense
amplifier note.

## Sense-amplifier operating point sampled after the decision

The first sa_op bench took the input stage's operating point at a fixed time
of 13.9 ns. By then the column's own amplifier had fired, and its kickback
had pulled the read bitlines to about 0.95 V at ss_cold and 1.09 V at tt.
The copy of the input stage followed the bitlines, so the bench reported a
negative tail margin for an operating point that never occurs at sae's rise.

## March cost with a global step limit

The first march deck ran `tran 0.1n 730n`, which forces a time point every
0.1 ns through 730 ns on 4,400 devices. We removed the maximum step (the
deck now gives a 10 ns print step) and let ngspice's own truncation-error
control pick the points, saving only the nodes that the checker reads.

## Device setup grew with the square of the device count

A deck run outside signoff without `set ngbehavior=hsa` spent over a minute
expanding the kit's device subcircuits for about 2,000 MOSFETs. Every
script that starts ngspice itself (the offset extractor and the sizing
sweeps) writes its own .spiceinit with that setting.

## Sizing run folder relative to the wrong directory

tools/gmid.py passed a relative run folder to ngspice's wrdata, which
resolved it against ngspice's own working directory, so the tables were
written where the script did not look and the run failed. The script now
resolves its output and run folders to absolute paths first.

## March slower than planned under the default solver

The first march runs with the whole macro did not finish a phase within
30 minutes at tt. At ss_cold a phase took 1,735 s of analysis for 2,989
time points, about 0.58 s a point, most of it spent factoring the matrix
under ngspice's default sparse solver. With `.option klu` the same phase
at ss_cold takes 574 s of analysis (457 s of it transient) for 3,613 time
points, so the whole-macro decks now run under KLU.

## March timed out on a slower machine

A sign-off run on another machine stopped the march at tt (phase 0) and
ss_cold (phase 1) at their limit of 20 minutes; here the same runs had
taken 551 and 626 s. The run logs showed two costs that did not depend on
the design:

- The array's preset was an `.ic` on all 512 cell nodes. With it, the
  operating point took about 50 s for 80 iterations at ff_hot, where the
  same circuit's operating point without it took 4.8 s for 182; it took up
  to about 250 s where it fell back to gmin stepping (sf_cold, and phase 1
  at ss_cold, fs_hot and ff_hot). A `.nodeset` on the same nodes cost as
  much. We did not trace the cause in ngspice's source. Switches now hold
  each cell at its preset through the operating point and open at 0.5 ns,
  and the operating point takes about 5 s. Unlike `.ic`, a switch on a
  misspelt node would make a new, dangling node and preset nothing, so a
  test checks the node names against the netlists, and the march checker
  fails a run in which any cell is not within 10 % of its preset rail at
  9 ns, after the switches have opened.
- The transient spent 80 % of its time loading devices, most of them idle
  cells. With `.option bypass=1` the load time falls from 365 to 198 s
  at tt, with the same time points. At tt, phase 0, without and with bypass: access
  1.353 and 1.353 ns, split 1,403.6 and 1,404.3 mV, read energy 7.166 and
  7.164 pJ, wordline glitch 6.4 and 7.3 mV. At the other corners the
  figures match the earlier sign-off without bypass to the digits it kept.
  Bypass does leave a trapezoidal ringing on a cell node just written: at
  ss_cold, phase 1, row 0's cells jump by up to 36 mV from one time point
  to the next between 75 and 90 ns, against 14 mV without bypass. No
  figure reads the cell nodes, so we keep bypass. Damping the ringing with
  `xmu = 0.4` cut it to 12 mV but moved the access time at tt from 1.353
  to 1.290 ns and at fs_hot from 2.614 to 2.536 ns, so we did not keep it.

A march phase at tt now takes 292 s in all (278 s of analysis), against
551 s before. In the sign-off run of 2026-12-25 the ten march runs took
278 to 313 s each, five side by side, and the whole of CI 1,479 s.

## Standby leakage depended on the word held at q

With the preset made by switches, the leakage bench at ff_hot gave 5.03 nA
a bit instead of 5.85 nA. The output latches start undecided after reset,
so the word they held in standby was whatever the operating point left:
`0111110101010101` with the `.ic` preset, all ones with the switches. Held
on purpose, a word of zeros drew 1,881 nA on vdd and a word of ones
1,317 nA (7.37 and 5.17 nA a bit), about 35 nA a column, which we put
down to the off output pull-up of out_latch (3.36 um at L = 0.15 um). The
leakage bench now reads an all-zero row before it stops the clock, so it
measures the leakier word, and fails if any output is high in its window. The row's limit is 10 nA; a longer pull-up
would recover most of the difference, as it did in wl_driver.

## March ended before its last sample

The checker samples each read 19.5 ns after the buffered clock edge. At
ss_cold the kit buffer delays the last edge enough that this sample fell
after the deck's stop time of 730 ns, and the checker failed the run as
truncated. The march and address decks now run 2 ns past their last cycle.

## Input setup at sf_cold past the low phase

Each input first passed two dlygate4sd3_1 cells ahead of its latch, which
keep a change launched at the rising edge off the latch until hold has
risen. Every pfet in the kit's cells is high-Vth, and this cell's pfets are
narrow with L = 0.5 um, so it slowed about ten times from ff_hot to sf_cold,
while the standard-Vth clk-to-hold path in control_driver slows about four
times. The delay that hold needs at ff_hot became 8 ns at sf_cold and the
setup at the pins reached 10.5 ns. We replaced the two gates with four
clkdlybuf4s18_1 per input, whose wide, short pfets slow about five times.
The input timing bench now gives 0.40 ns of hold margin at ff_hot and a pin
setup of 5.2 ns, set at ss_cold.

## Late wr_q wrote a row during a read

The march at ss_cold (phase 0) read every word correctly but raised the
deselected write wordline of row 1 to 1.27 V during the first read after
the last write, and its release margin was -10.6 ns. The latches reopen only
when hold falls, about 4.5 ns after clk falls at the slow corners, and the
and2_2 that made wr_q needed about 7 ns more to charge the gates of 16 write
drivers. wr_q was still high at the next rising edge, so control_driver
raised wr_en with the new address. wr_q is now driven by a nand2_4 and an
inv_16, and settles 1.38 ns before the edge at sf_cold and 1.56 ns at
ss_cold in the input timing bench, which now fails any qualifier that
settles less than 0.3 ns ahead of the edge.

## Offset set by the latch nfets

The first 40-sample Monte Carlo of the offset gave 3-sigma bounds of -30.5
and +28.8 mV at tt and -30.7 and +29.8 mV at ff_hot, just outside the
30 mV row. Runs with the mismatch of one group of devices kept at a time
showed the low-Vt latch nfets (1.0/0.5 um) giving 9.3 mV sigma at the
input against 3.8 mV for the pair. The latch conducts so early that the
pair gains only about 1.2 before it, not the 3.2 that the budget assumed.
We first widened the latch nfets to 4.0/0.5 um. That met the row at tt
(-21.6 and +20.9 mV) and ff_hot (-23.9 and +24.7 mV), but at ss_cold the
wider latch regenerated so slowly against the unchanged pfets that the
sigma rose to 29 mV and at sf_cold the search lost the flip altogether.
The latch nfets are now 2.0/0.5 um, which halves their variance and gives
-22.7 and +20.6 mV at ss_cold.

## Offset bench read too early at the slow corners

The first read of each sample held sae for 1.5 ns. At sf_cold the output
latch had not taken the decision by then, and one sample failed its first
read. The first read now holds sae for 3 ns.

## Standby leakage in the wordline drivers

The first standby run at ff_hot gave 13.95 nA per bit against the 10 nA
row. A breakdown of the standby current showed that a bitcell leaks only
0.04 nA, while each of the 33 wordline drivers leaked 64 nA through its off
pfets. At L = 0.15 um pfet_01v8 loses about 0.26 V of threshold at 1.6 V of
drain bias and leaks about 14 nA/um at ff_hot, against 0.7 nA/um at
0.18 um. We drew those pfets at L = 0.18 um, widened them 1.8 times to keep
their drive at sf_cold, and resized the devices that drive their gates. A
driver now leaks 1.8 nA and the macro 6.13 nA per bit. The column
periphery (up to 4.1 nA per bit with q low) and the shared control blocks
(2 nA per bit) still leak more than their budget shares, mostly through
off pfets at the minimum length.

## Offset bench reset the amplifier for too short a time

The offset bench gave the amplifier 3 ns of reset between its two reads,
while the macro gives it most of the 10 ns low phase. With the 2.0/0.5 um
latch nfets, the slow pfets at sf_cold left the amplifier part-reset in
that time, so its nominal offset was +11.5 mV after a 0 and -11.4 mV after
a 1, and the 40-sample sigma rose to 24 mV. The bench now resets for 8 ns
before the second read, and the nominal offset at sf_cold is -0.002 mV
after either state (`signoff sim signoff/sram.toml offset --corner sf_cold
--samples 0`, 2026-12-25).

## Read energy over the limit at tt

The march at tt gave 6.80 pJ a read against the 6 pJ row, and 7.18 pJ once
the wordline drivers had been widened against leakage. A breakdown deck
that fed every block from its own source (run at tt on 2026-12-25, before
the wordline drivers were widened, 6.58 pJ in all) put 1.61 pJ in sa_bias
against 0.2 pJ budgeted. bias_en is a level that stays high across
back-to-back reads, so the bias branch draws about 54 uA for the whole
20 ns cycle. A smaller branch at the same tail current lets vbn settle too
slowly for the first read after a write, because vbn slews from 0 V (vbn
at 754 mV 9 ns after enable at ss_cold, against 872 mV). The fix that
remains is to enable the bias only from the low phase before a read until
the amplifiers have decided, which needs sae or clk at sa_bias. The row
stays on the pending list until then.

The march waveforms at ss_cold and fs_hot show two more costs. The read
wordline stays up until clk falls, so the low read bitline swings to 0 V at
every corner, far past the 90 mV that sensing needs. The amplifier's
kickback also pulls the high read bitline about 230 mV below vdd at
ss_cold, and precharge must restore it. A wordline turned off by sae would
save most of the first.

## March figures depended on the integration

The march ran with ngspice's default trapezoidal integration and no
maximum step, so its steps were up to 0.4 ns long on q's edges at ss_cold.
q overshot vdd with a step-to-step ringing, and both the access time and
the supply current were read from it. We ran phase 0 of the march at tt and
at ss_cold with the first cut's circuits, in a scratch copy of the project
whose deck differed only in its integration and step, with `signoff sim
signoff/sram.toml BENCH --corner C --at phase=0` on 2026-12-25. The
reference is the same deck with a 50 ps maximum step (`tran 10n 732n 0
50p`; the ss_cold reference is the run recorded in review case C9).

| corner | deck | t_access_ns | split_mv | e_read_pj | time points |
|---|---|---|---|---|---|
| tt | trapezoidal, no step bound | 1.353 | 1404.3 | 7.164 | 4,199 |
| tt | gear | 1.359 | 1401.5 | 7.074 | 6,334 |
| tt | trapezoidal, step guard | 1.318 | 1412.7 | 7.107 | 8,257 |
| tt | gear and step guard | 1.321 | 1417.2 | 7.083 | 10,358 |
| tt | 50 ps maximum step | 1.331 | 1413.0 | 7.144 | 15,365 |
| ss_cold | trapezoidal, no step bound | 4.254 | | 3.76 | |
| ss_cold | gear | 4.093 | 1178.0 | 3.534 | 5,906 |
| ss_cold | trapezoidal, step guard | 3.936 | 1170.8 | 3.763 | 7,692 |
| ss_cold | gear and step guard | 3.942 | 1172.3 | 3.552 | 9,565 |
| ss_cold | 50 ps maximum step | 3.936 | | 3.55 | |

The step guard is a source connected to nothing whose corners, every
0.1 ns from 0.3 to 6.5 ns after each timed edge, are breakpoints that bound
the step where q switches. It fixes the access time, and gear fixes the
supply current, whose ringing outside the read windows the guard does not
reach. Together they agree with the fine-step run within 1 % at tt and
0.2 % at ss_cold, at about twice the time points of the first deck. The
march and address decks now integrate with gear and carry the guard, which
tools/march.py writes into their stimulus.

## Read current barely followed the read stack's length

To bring the split at sae near its 140 mV target we first lengthened only
the storage-side read device. At L = 1.0 um the split at fs_hot fell from
844 only to 369 mV, because the short wordline-side device in series and
velocity saturation hold the current up. The storage-side device is now
0.84/1.5 um, and the delay line's two leading inverters are gone, which
shortens the sense window from 0.58 to 0.39 ns. The column bench on the
schematic gave 200 mV at fs_hot, and every one of 20 mismatch samples at
least 170 mV. The wordline-side device keeps its size, so the wordline
load and the dummy row still match.

## Ending sae with the wordline kept the bitline swing

The first done latch ended the read wordline, and sae with it, through a
copy of sae long enough for a slow decision at ff_hot. At tt that copy kept
the wordline up 2.3 ns after sae, and the low bitline still reached 0 V.
The wordline now ends on done, and sae is held separately on sae_keep until
a slow copy of done, so the bitlines stop discharging at the decision while
a slow amplifier still finishes. The march at tt then spent 6.02 pJ a read
with the first cut's bias, against 7.16 pJ.

## A short done copy cut a slow decision

Four slow inverters (about 0.8 ns at ff_hot) ended sae before a tail of
15 uA had decided, and the read returned the old word. The copy is seven
inverters at L = 0.5 um, which covers a tail of 20 uA at ff_hot, where the
bias now gives about 80 uA.

## Self-biased specific-current reference did not start

A specific-current cell with a weak-inversion pair and a pfet mirror was
tried for sa_bias. With mirror devices of 0.5 and 3.0 um the copy ratio was
1.3 instead of 6 in weak inversion, a narrow-width effect, so the loop gain
stayed below one. With unit devices the ratio was right, but the loop
collapsed or crept up over tens of nanoseconds after a start-up pulse. We
use a switched poly-resistor string into a diode instead, which keeps the
pair between if = 8 and 24 over the corners but is not a specific-current
reference.

## Self-cascode specific-current reference settled too slowly

A second attempt used the self-cascode (SCM) reference of Camacho-Galeano,
Galup-Montoro and Schneider, built from the pair's own 2.0/0.5 unit, with
self-cascode pfet mirror units at L = 0.15 and a start-up kick. In DC it
held the pair near if = 10 to 15 at the five corners and 12 to 14 at the
crossings, against 8 to 23 with the string. It was not adopted, and
cells/sa_bias.py is unchanged:

- With its branches near 1 uA the loop settled from zero in 19 to 47 ns
  (to 5 %, from en), against a 10 ns high phase, and no sizing within about
  7 uA of supply current was found that settles inside one.
- Holding the core's state through the low phase failed both ways. Switches
  in the supply paths let charge move between the nodes, so each enable
  restarted with a 16 uA peak. Switches on the gate nodes let the pfet gate
  fall below ground while off, and reconnecting shared its charge.
- Started from a floating standby state at ss_cold, the core crept up at
  about 4 % of its current for 150 ns, as in the first attempt.
- pfet mirrors at L = 0.5 needed 0.87 to 1.11 V of gate drive at 1 uA and
  left the PTAT device in triode at sf_cold; plain 2.0/0.15 copies moved
  their ratio from 0.82 to 1.16 between 1.2 and 1.6 V.

These were schematic runs of scratch decks made directly with ngspice on
2026-12-26, not sign-off benches. They also showed that the 1.0/0.15 diode's
narrow-width error is a large share of the string bias's spread: the tail
runs at 7.2 (sf_cold) to 16.8 (fs_hot) times the diode's current. A diode of
eight 8.0/0.15 devices in series held that ratio to 9.5 to 10.9 in DC, but
its inner nodes would share charge with the held vbn, and it was not tried
in the benches.

## Always-on specific-current reference missed the margins

A third attempt kept a self-cascode specific-current reference on at all
times, at about 0.24 uA, so that its settling no longer mattered within a
cycle. Pfet mirror legs of the pair's 2.0/0.5 unit, switched as the string
is, fed the diode and the boost diodes in place of the poly strings. It
held the pair between if = 9.5 and 21.3 with 19 legs, and standby leakage
rose to 8.46 nA a bit at ff_hot. It was not adopted, and cells/sa_bias.py
is unchanged:

- The sense amplifier's margins want a current that tilts with the corner,
  not a constant if. ss_cold needs about 26 uA of tail current for its
  drain margin, while sf_cold, fs_hot and the ff crossing at 1.2 V need
  less for their 50 mV source margin, and ff_hot needs if of 25 or less.
  The reference puts sf_cold and ss_cold at the same level (10.2 and
  10.4). With 19 legs the drain margin at ss_cold fell to 18.9 mV, and with
  22 legs if reached 25.36 at ff_hot and the source margin fell to 48.6 mV
  at sf_cold, 48.4 mV at fs_hot and 42.5 mV at the ff crossing at 1.2 V.
  The string meets that window only because its narrow diode puts sf_cold
  well below ss_cold (if of 8.2 against 11.2).
- Most of the spread of if between 1.2 and 1.6 V comes from the 0.15 um
  tail itself. Its drain sits at 0.21 to 0.24 V at 1.2 V and about 0.5 V at
  1.6 V, while vbn moved only 12 mV.
- The switched legs put charge on the held vbn and left it 6 to 39 mV high,
  so the first reads saw vbn 20.2 mV off at tt and 25.9 mV at ss_cold.
  Keeping the legs on while the clock runs fixed tt (0.39 mV), but with the
  boost firing only once vbn then missed the first read at ss_cold by
  -21.7 mV.
- A pfet start-up with its source well below its n-well carried only about
  20 nA and did not start the core at four corners. A capacitor kick started
  it everywhere, but the core then crept to its level over microseconds,
  against the 200 ns that the macro allows after power-up.
- In the weak-inversion pair, drain-induced barrier lowering made the
  core's current rise 47 % from 1.2 to 1.6 V at ss_cold. An nfet cascode
  brought that to 13 %. A single 26 um pfet leg copied half as much as 13
  units of 2.0 um, because it falls in another width bin.

These were sa_op, first_read, leakage and offset runs on scratch copies of
the bias (`signoff sim signoff/sram.toml BENCH --corner CORNER`, 2026-12-26),
and scratch start-up decks with vdd ramps of 1 and 10 us.

## Narrow-width error in the tail mirror

A 0.42 um diode against the 4.0 um tail gave mirror ratios from 5.5 (sf) to
28 (fs), because the narrow diode's threshold moves with the corner. A
1.0 um diode against an 8.0/0.15 um tail gives 7.4 to 15.

## Sixteen tails kicked vbn

When sae rises, each tail steps from triode into saturation and the sae edge
couples through the switch. On vbn's own 110 fF the 16 tails kicked it by
about 100 mV at tt. A narrower switch helped a little (1.0 um gave 70 mV).
A 25 x 25 um MIM capacitor on vbn brings the step to 12 to 15 mV. On the
drawn column the sae and vbn buses first ran side by side at minimum
spacing and coupled 0.85 fF a column, which stepped vbn by 24.2 mV at tt. A
vss track between the buses brings the coupling to 0.04 fF and the step to
13.4 mV, at 0.4 um of cell height.

## Clamped vbn needed too large a boost

With vbn clamped to ground while the bias is off, every enable had to put
about 0.4 pC on the decoupling capacitor. A boost that large could not be
ended within 10 mV of the steady level, because its current and its extra
diodes switch one gate apart. The diode's source is now opened while the
bias is off, so vbn stays on the capacitor, and the boost only corrects it.

## Held vbn drifted with the clock stopped

With vbn held on its capacitor whenever the bias was off, the first read
after a long standby found vbn where leakage had taken it. A bench that
started from the standby operating point (sa_bias with 16 amplifiers, in a
scratch copy of the project) put vbn at the first sae between 119 mV low
(sf_cold) and 179 mV high (ff_hot) of its settled level. The bias is now
also on in every high phase of the clock, so an idle or write cycle
refreshes vbn, and the macro needs ten clock cycles after power-up or a
stopped clock before its first read. In the same bench the first read after
six clocked cycles found vbn within 7 mV at every corner. The first_read
bench starts from the standby operating point, with three reset and five
idle cycles before its priming reads.

## sa_op sampled a drooping bitline at ff_hot

The amplifier's operating-point bench released precharge 4 ns before sae.
At ff_hot the unselected cells leaked the floating read bitlines down, and
with the amplifier's kickback rbl stood at 0.98 V with vdd at 1.6 V when the
bench sampled. The pair never carried 80 % of the tail current before the
decision, and the bench found no operating point. Precharge is now released
0.5 ns ahead of sae's source, as in the macro, and the sample counts both
sides of the pair, because leakage and kickback part the bitlines a little.

## sa_op could not probe the drawn column

The extracted column is flat and its devices are renumbered, so the kit
device currents and gm that sa_op reads do not exist there. sa_op now
builds its own column from the schematic parts it probes (precharge,
sense_amp, out_latch), while the other 15 columns and every other bench use
the drawn column. Its figures are schematic figures in a drawn
neighbourhood.

## Slow sae on the drawn column cost tail headroom

On the drawn column the sae driver carried about 230 fF instead of the
190 fF it was sized for. At ss_cold the tail switch was still 50 mV short of
its full drop when the pair took the tail current, and the tail's headroom
fell from 51 to 4 mV. The driver's pfet is now 12 um instead of 8 um, with
its NOR's nfets at 1.8 um; the headroom is 54 mV at ss_cold.

## Offset bench ten times slower with sixteen columns

Loading vbn with the other 15 columns made a mismatch sample take about
160 s instead of about 20 s, too slow for 40 samples at five corners in CI.
The nominal run keeps the 16 columns and prints the step on vbn; each
mismatch sample runs the column under test alone on the bias. With the
step held to 20 mV the tail current moves by under about 30 % during the
decision, which changes the pair's own offset only through its
current-factor term.

## Slope factor taken from gm/ID

tools/acm.py used n fitted to gm/ID (1.55 to 1.66, raised by mobility
reduction) as the body-effect slope, and put the pair's source about
100 mV below sa_op at ss_cold. n is now the slope of gate voltage against
pinch-off voltage from a sweep of each device at its own size, 1.19 for the
pair at every corner, where sa_op's 1 + gmbs/gm gives 1.17 to 1.19.

## Floating amplifier outputs set the drain margin

The pair's saturation margin at latch onset missed its 50 mV row at the
1.2 V corners (25 to 30 mV on the extracted column). The latch nfets invert
their channels with charge drawn from outp and outn, which float at vdd
after reset, so the outputs fall about 160 mV before the latch takes its
specific current, and the pair's drains are only about 0.44 to 0.49 V at
onset. The tail, the switch and the bias current hardly move the margin,
because the pair's source plus its VDSsat stays near VP plus 4 to 5 UT at
any current, so they only trade the tail's headroom. Three attempts are
recorded, none adopted:

| attempt | drain margin, mV | what else it did |
|---|---|---|
| string bias retuned (2026-12-25) | 25.2 fs_hot, 29.2 ss_cold, 30.0 sf_cold | kept |
| latch nfets 4.0/1.0 instead of 2.0/0.5, for a lower threshold | -21.2 fs_hot, -14.7 ss_cold (schematic) | the larger gates drag the floating outputs down further |
| 0.7/0.5 nfet gate capacitors on outp and outn, sae driver 16/5.4 um, string units 13.5 um | 74.8 to 171.8 at the five corners, 66 to 86 at the crossings | at sf_cold 4 of 40 offset samples had not decided the offset bench's first read 5 ns after sae |

The third attempt met every sa_op row at every corner and crossing, DRC and
LVS, the column rows at the five corners and the offset at tt, ss_cold,
ff_hot and fs_hot. At sf_cold the capacitors slow the regeneration at the
lowest tail current, and in one failing sample vbn was 36 mV below the
nominal sample's. A slower decision there would also eat into the access
budget, so the circuit stays as it was. The runs were `signoff sim
signoff/sram.toml sa_op --corner C` with and without `--schematic`, and
`signoff sim signoff/sram.toml offset --corner tt,ss_cold,sf_cold --samples
40`, on 2026-12-26.

## Tail headroom model 30 mV off at sf_cold

tools/acm.py put the tail's headroom 30.5 mV above sa_op's at sf_cold. The
8.0/0.15 tail's I_S had been fitted over 43 to 430 uA while the tail carries
19 uA at sae, and a short device's I_S from gm/ID moves several-fold with
current (12 to 102 nA a square from 2 to 160 uA in a DC sweep at sa_op's
bias). Its n had been averaged over VP up to 0.7 V while the tail works with
its source at the bulk. Each device is now fitted within a factor of 2 of its
own current and with n up to its own pinch-off voltage, and the error is
7.6 mV at sf_cold (doc/sense_amp.md has the table).

## Amplifier outputs first swing the wrong way

The model's regeneration term tau ln(vdd / split) assumes that the
amplifier's outputs part as one exponential from the split. They do not.
Every decision on the extracted column starts with the outputs moving 118
to 161 mV the wrong way (238 mV on the schematic at fs_hot), and they then
slew on the tail current. The growth constant fitted after the swing (0.08
to 0.23 ns, printed by the model bench as tau_growth_ns) leaves most of the
time from sae to the decision outside the sum. The likely cause is the low
read bitline, still falling during the decision, coupling through the pair
into the wrong side; no run has separated it. The model bench therefore
takes tau_ns as the column read's time from sae to the decision over
ln(vdd / split), an effective constant, and the model then lies within
about 2.5 % of the column read it was built from.

## Model read current taken at its peak

The model's split is I_read t_window / C_bl. With I_read taken at the read
stack's peak, the model's split was 15 to 60 % above the column's at
fs_hot, and a read stack at half width still gave 111 mV. The stack's
current has fallen with its drain by the time sae rises, so the model bench
takes I_read at sae and splits t_wl from t_window where the stack's current
reaches half its peak. The model's split is now -9 % (fs_hot) to +6 % of the
column's on the same read. It leaves out the coupling of the wordline and
sae onto the bitlines.

## sae couples unevenly onto the drawn bitlines

In the first drawing of the column the sae bus ran 0.4 um below the inp
track, so sae coupled 0.572 fF into rbl against 0.196 fF into rblb. The
lower cs track over the pair faced the inn track, and the single cs column
crossed the two input tracks over unequal lengths, so cs coupled 0.326 fF
into rbl against 0.436 fF into rblb. In a read both bitlines float, and
when sae rises these lifted rbl against rblb by about 17 mV before the pair
decided, so the amplifier favoured rbl. The same coupling cost a read of a
0 some 30 to 60 mV of split against a read of a 1.

We drew a full-width vss guard track between the sae bus and the inp track
and a vss track between the inn track and the lower cs track. The inn track
is now the mirror image of the inp track, and cs reaches the pair on two
met2 columns mirrored about the centre line. The extraction gives sae
0.090 fF into rbl and 0.108 fF into rblb, and cs 0.301 and 0.302 fF. The
cell grew by 0.4 um to 31.29 um, and no device or junction changed.

## Offset bench held the bitlines

The offset bench hung each bitline from an ideal source through 5 kOhm.
That drained whatever sae and the tail coupled into the bitlines within
about 0.2 ns, so the bench could not see the uneven coupling above, and the
extracted column's nominal offset came out near 0.2 mV. The bench now
releases the bitlines with the real precharge and sets the differential
with a current pulse on one line that ends before sae rises. Both lines
then float on the array's load as in a read, and the offset is the
differential read where sae crosses 10 % of vdd.

On the first drawing this bench gave a nominal offset at tt of -11.7 mV
after a 0 and -21.0 mV after a 1, and it missed the 30 mV row at tt and
ff_hot. The first drawing's figures are from `signoff sim -j 8
signoff/sram.toml offset --samples 40` on commit 531edb2 with the first
drawing's script (2026-12-26), whose first bitline pulse still ended before
sae, so one sample at sf_cold gave no value. The mended drawing's are from
the CI run of commit d03604b (signoff/column.toml).

| corner | first drawing, mean (mV) | sigma (mV) | mean magnitude + 3 sigma (mV) | mended, mean (mV) | sigma (mV) | mean magnitude + 3 sigma (mV) |
|---|---|---|---|---|---|---|
| tt | -17.35 | 4.51 | 30.89 | 4.61 | 5.94 | 22.44 |
| ss_cold | -13.40 | 3.96 | 25.29 | 3.40 | 5.26 | 19.19 |
| ff_hot | -19.21 | 4.57 | 32.91 | 5.50 | 6.19 | 24.06 |
| sf_cold | -14.58 | 3.85 | 26.13 | 3.29 | 5.26 | 19.07 |
| fs_hot | -12.75 | 4.14 | 25.17 | 4.22 | 5.55 | 20.88 |

Two details of the bench changed with it:

- A mismatch sample runs one column, so the last stage of the pre_n and sae
  drivers is now sized to the columns it drives. On the first drawing at
  tt, one column with the 16 columns' drivers gave a nominal offset of
  -16.6 and -21.1 mV after a 0 and a 1, and with the scaled drivers -14.1
  and -21.7 mV, against -11.7 and -21.0 mV with 16 columns.
- With floating bitlines the common mode of the pair's gates falls as cs
  falls, which slows the decision. At sf_cold two samples brought their
  first decision to q only after sae had fallen, and one other set no q
  at all. The bench now checks q just before the second read, and the
  first read's pulse runs on 1.4 ns into sae, as a read stack would.

## Decision remembers the previous one at tt

With floating bitlines the offset depends on the previous decision, which
the held bench did not show (0.25 mV apart at tt). At tt the nominal
offset is +9.2 mV after a 0 and -0.3 mV after a 1 on the extraction, and
+3.9 and -3.7 mV on the schematic, so the wiring does not cause it. It is
not mended. We suspect the output latch, which loads outp and outn
unevenly by a state that follows q, but have not shown it with a run. The
figures are in doc/sense_amp.md.

## The model's latches opened in the high phase

The model raised `hold` t_clk_en_ns after the rising edge, as
control_driver does. The kit's functional cell models give the sequencer's
input delay buffers no delay, so in Icarus an input launched at the edge
passed the still-open latches, and the latched word moved 368 times in one
run of the logic bench. The model now closes the latches at the edge
itself, and the logic bench fails any move of the latched word while clk
is high.

## The stock flow removed the delay buffers

With the stock settings the timing-driven placement removed all 88 delay
buffers, hold repair put 22 dlygate4sd3_1 in their place (the cell that the
sequencer no longer uses, see doc/sequencer.md), and port buffering added
46 clkdlybuf4s50_1. flow/keep.tcl now marks the hand-placed cells
dont_touch and stops the flow unless synthesis gives exactly the cells of
rtl/sequencer.tcl, and port buffering is off.

## hold's edges in one SDC for two corners

OpenSTA takes one latency for both Liberty corners. With hold's fall taken
from sf_cold at 1.2 V (4.46 ns) against the slow Liberty, setup missed by
0.38 ns, and a range on the rise timed the fast latches' hold against the
slow control_driver and gave a false -0.11 ns. The hold_edges bench now
measures hold's edges at each Liberty's own supply and temperature, the
fall is given as their range and the rise as the fast corner's
(doc/flow.md).

## Pair inversion level read from one side

The sa_inversion row read the pair's inversion level from the rbl side
alone. At ff_hot the bitlines leak, and by the time the pair carries 80 % of
the tail current kickback has parted them by a few mV, which moves one
side's current by about 1.5 % either way. Which side gains depends on small
imbalances: on the shielded drawing the rbl side gave 25.46 against the
row's 25, and on the first drawing 24.46, both with a tail current of
85.9 uA. The CI run of d03604b failed the row at ff_hot for that reason.

sa_op now reads the pair from both sides together and prints each side as
well. At ff_hot that gives 25.11 on the shielded drawing (sides 25.46 and
24.75) and 25.13 on the first drawing (24.46 and 25.80), with `signoff sim
signoff/sram.toml sa_op --corner ff_hot` on 2026-12-27. At the other four
corners both sides read the same and the figure did not move. So the pair
sits just above 25 at ff_hot on either drawing; the earlier reading had hidden
it. The cause is the string bias, whose current follows vdd, and the row is
on the pending list beside crossing_inversion.

The planted narrow bias diode was caught by sa_inversion. With that row
pending it is now caught by sa_source_margin, which it fails at ss_cold
and fs_hot (-118 mV against 50 mV, in a patched copy with `signoff sim
signoff/sram.toml sa_op --corner C` at each corner).

## Read qualifier settled at the edge after an idle cycle

rd_q and bias_en were decoded from the latched ce and we, each by a
nor2b_1. In a read that follows an idle cycle rd_q can only rise once ce_l
does. At ss_cold, with every input valid 7.5 ns ahead of the edge, the
delay buffers passed ce 3.2 ns after its pin, the latch, which drove the
nand2_4 and both nor2b_1, took another 2.1 ns, and the nor2b_1, which pulls
up through two series high-Vth pfets, 1.4 ns more. rd_q reached 90 % only
0.22 ns ahead of the edge in the whole macro, and 0.02 ns after it with clk
through a kit clkbuf_4 and each q loaded by 10 fF and a buf_2 input. The
access time did not show it (5.22 and 5.24 ns after idle cycles against
5.13 ns after a read, first_read at ss_cold), because rd_q was already above
control_driver's inverter threshold at the edge, and no row timed the
qualifiers in the whole macro. input_timing's six qualifier changes leave
out a read after an idle cycle.

The read is now decoded at the pins by a nor2b_2 and latched as a 23rd bit
behind its own four delay buffers, and rd_q and bias_en are that latch's
output, each through a buf_2. In the whole macro rd_q now leads by 1.54 ns
after an idle cycle at ss_cold and 1.61 ns at sf_cold (0.22 and 0.36 ns
before), and by at least 1.31 and 1.38 ns in any cycle. The least lead of all is
wr_q's in a write after a read: 0.68 and 0.69 ns (first_read, 2026-12-27,
the macro_qualifier_settle row). Decoding the write at the pins as well,
with an and2_2, and driving wr_q from a buf_16 cost wr_q 0.38 ns at ss_cold
in a deck of the sequencer and control_driver with input_timing's loads, so
we kept the nand2_4 and inv_16 behind the latched ce and we.

## Sequencer too slow once its kit cells were extracted

Every bench simulated the sequencer's kit cells from the kit's plain cell
netlists, which carry no junction areas and no internal wiring. With the
cells extracted from the kit's layouts (the SEQUENCER CELLS of
`signoff/sram.toml`) and every input valid 7.5 ns ahead of the edge, the
first_read bench, which now writes with several address bits flipped and
reads back every row, failed at ss_cold and sf_cold. rd_q fell late
enough that both idle cycles after a read ran a read of row 0, which moved
13 bits of q, and 6 bits of the reads after them were already at their
value, so the bench could not time them and counted them as errors. wr_q
reached 90 % 2.60 ns after the edge of a write after a read at ss_cold
(1.93 ns at sf_cold), and the latched address and data settled up to 0.56 ns
after the edge. Every row still read back right (`signoff sim
signoff/sram.toml first_read --corner C`, 2026-12-27; the bench's post stops
at the errors, so these figures come from the same functions of
tools/march.py run over its waves). On the plain netlists the same bench
gave no error and a least qualifier lead of 0.68 ns. We found four causes.

- **Setup.** From a pin through the delay buffers and a latch to wr_q took
  10.1 ns at ss_cold. With inputs 10.5 ns ahead the reads were right and q
  still, and the latched address and data led by 1.71 ns (ss_cold).
- **hold's fall to wr_q.** The qualifiers were then set by the fall of
  `hold`: wr_q led by -0.01 ns at ss_cold and -0.37 ns at sf_cold. `hold`
  falls 4.5 ns after clk at sf_cold, 5.4 ns before the next edge. In a deck
  of two extracted latches, the write gates and 150 fF, a kit latch took 3.1
  to 3.7 ns from GATE_N to a rising Q at sf_cold whatever its drive, and
  dlrtn_1 latches with the nand2_4 and inv_16 took 5.5 ns to 90 % of wr_q.
  dlrtn_2 latches for ce and we with a clkinv_16 take 4.7 ns; dlrtn_4 with a
  clkbuf_16 took 4.9 ns and dlrtn_2 with a buf_16 5.1 ns. With the dlrtn_2
  and clkinv_16, wr_q led by 0.73 ns at ss_cold and 0.42 ns at sf_cold.
- **Reset release.** The synchronizer's second stage, a dfrtn_1 on clk's
  fall with 23 latch resets on its output, let go 5.2 ns after clk fell at
  sf_cold, 0.6 ns after `hold` had fallen, so after a reset the latches
  opened late, and the first write raised wr_q to 90 % 0.06 ns after its
  edge (input_timing's deck with 20 ps steps, with the earlier gates). A
  buf_4 behind it let go only 0.8 ns before `hold` fell. The second stage
  now lets go on the rise of `hold`, half a cycle earlier, while the latches
  are closed, and the first write after a reset settles like any other
  (wr_q 0.67 ns ahead at sf_cold, input_timing). The logic bench gained a
  release in the low phase, where a single stage on `hold`'s rise would let
  go a cycle early, and catches that stage.
- **input_timing's own step.** Its 2 ns print step left ngspice steps of up
  to 1.2 ns around `hold`'s fall at sf_cold, which put wr_q's 90 % crossing
  0.8 ns later than a run with 20 ps steps and made the latched word seem to
  move after the edge. The step is now held to 0.1 ns, which about doubles
  its run time, and its launch check reads the old word 0.5 ns before the
  source's edge instead of 2 ns, where a word latched at `hold`'s fall is
  still moving at the slow corners. Its sweep now starts at 10.4 ns, above
  the slowest settle lead of 7.9 ns (ss_cold).

With these, inputs 10.5 ns ahead leave wr_q a lead of 0.39 ns at sf_cold in
a write after a read and 0.72 ns at ss_cold, and the latched word leads by
1.21 and 1.66 ns (first_read, 2026-12-27). Inputs 11 ns ahead gave 0.37 and
0.70 ns: from about 10.5 ns on, the fall of `hold` sets that path, not the
pins, so we publish 10.5 ns. Its 0.09 ns above the row at sf_cold is the
sequencer's smallest margin; mismatch in its kit cells is not simulated.
With inputs arriving 10.5 ns ahead, the flow's slow Liberty corner meets
setup with 1.08 ns to spare, where it missed by 2.08 ns at 7.5 ns with the
earlier sequencer (doc/flow.md).

In the CI run of commit 33b4b8e the march's read energy at tt fell from
5.53 to 5.18 pJ: decoder and wordlines from 0.69 to 0.47 pJ and the column
periphery from 2.34 to 2.14 pJ. With inputs valid 10.5 ns ahead, they mostly
reach the latches by the time hold falls, so the latched address and data
change about once a cycle, where at 7.5 ns they first took the march's
inverted word and then the valid one. We have not traced it further.

## Sign-off run time

The clean-clone CI run of 2026-12-26 took 75 minutes. A whole-macro run
holds about 4.1 GB, because the kit's continuous models copy their model
cards into every device instance (1 MB each, measured on 500 bare nfets), so
at most five run side by side on this machine, and the march alone is two
waves of ten runs of about 12 minutes. We cut the work around it:

- The offset reads are bounded to 50 ps instead of 10 ps. Six samples at
  ff_hot moved by 0.07 to 0.43 mV, under the search's 1 mV resolution, and
  a sample took 5.6 to 9.7 s instead of 15 to 28 s (`signoff sim
  signoff/sram.toml offset --corner ff_hot --samples 6`, both bounds).
- The address test and the first reads count errors at the sample point,
  so their stimuli carry no step guard. The address test at tt went from
  10,217 to 6,705 time points and the first reads from 3,463 to 2,776, with
  the same errors and a vbn error of -1.7 mV at tt.
- The drawn column's sign-off runs on three cores beside the macro's five.

A 0.2 ns guard in the march saved 18 to 20 % of its time points but moved
the split at tt by 1.6 %, and a 50 ps bound in the column bench saved a
third of its time but moved the clock-to-enable delay by 1.5 %. We kept
both benches as they were.

The next clean-clone CI run, of commit 7fb2d37, took 55 minutes (3,291 s),
with the same figures apart from the offset samples (within 0.2 mV of 3
sigma). It is still above 40 minutes. The march's two waves take about 24
minutes, the macro's configuration keeps five slots for its light runs too,
and the drawn column's configuration finished after about 10 minutes, so
three cores sat idle for the rest of the run.

The CI run of commit d19af91, with the model, the logic bench and the flow,
took 78 minutes (4,675 s). The macro's rows took 58 minutes and its planted
faults 19. The half-width read-stack fault reruns the model bench at the
five corners, two at a time, and each run holds a whole-macro read, so that
fault alone took about 18 minutes. In the run before it the model bench ran
its macro read beside its block runs, and five of them beside a leakage run
ran the machine out of memory. The bench now runs its simulations one at a
time.

Meanwhile the drawn column's configuration finished after about 9 minutes
and left three cores idle. The column bench's 60 mismatch samples (about
11 minutes of the macro's five slots) could run there instead, but that
configuration is of kind analog, and every cell it lists must be drawn, so
they would need a configuration of their own. That has not been tried.

The clean-clone CI run of commit d03604b (2026-12-27) finished the drawn
column's configuration (SIGNOFF PASS, its offset rows 14 minutes on three
cores), but the macro's first wave of five march runs passed the bench's
20-minute limit, against about 12 minutes a run in the run of d19af91. The
drawing was not the cause. The first 520 ns of the march at tt, phase 0,
took 682 s alone on the mended drawing and 658 s on the first one, with
the same number of time points, and an offset sample of the previous bench
took 8 to 16 s at ff_hot where the 2026-12-26 note above gives 5.6 to
9.7 s. That machine ran these simulations about 1.5 to 1.7 times slower,
and at that speed the whole CI run would take about two hours.

The landing CI run of d03604b stopped at its 120-minute limit. The macro's
rows took 6,836 s, every march run was stopped at the 20-minute limit, and
the planted faults did not finish. On the machine of 2026-12-27 a march
phase took 23 to 25 minutes alone (tt, phase 0: 1,403 s; ss_cold, phase 0:
1,491 s beside two other march runs), and by our estimate from single runs
the macro's configuration held about 590 core-minutes on five slots. We cut it where no figure
moves:

- The column bench's 60 mismatch samples (about 2.4 minutes each) run in
  the drawn column's configuration, whose three slots had sat idle. Its
  deck includes the schematic cells, which signoff drops in the macro's
  configuration. At ss_cold the two configurations give the same split for
  samples 1 and 2 (358.3 and 360.1 mV, within 0.02 mV) and the same nominal
  split (325.7 mV). The drawn column's configuration simulates the kit's
  cells from their extraction, so clock to read enable is 0.819 ns there
  against 0.800 ns, and the sae fall margin of sample 2 is 5.886 against
  5.865 ns.
- The drawn column's configuration no longer repeats the macro's offset
  rows, 200 extracted samples (about 58 core-minutes).
- The march may run for 30 minutes, signoff's longest, the first reads for
  15 and the model bench for 20.

By the same estimate that leaves about 450 core-minutes on the macro's five
slots and about 150 on the drawn column's, so about 100 minutes on such a
machine with eight cores. A column-bench run holds about 1.2 GB, and in the
first CI run with this split three of them beside five march runs (3.9 GB
each) ran the machine out of memory: three march runs were killed. The
drawn column's configuration now runs on two slots, so its 60 samples take
about 72 minutes by the same estimate, within the macro's run. On two cores
CI cannot finish: the march alone is ten runs of over 20 minutes.

The clean-clone CI run of 073ed92 (2026-12-27, this machine, 8 cores) took
6,806 s, against the 7,200 s limit. The macro's rows took 5,865 s, with
march phases of 28 to 30 minutes side by side, and its three planted faults
844 s; the drawn column's rows took 4,659 s on two slots. A machine that is
slower still would pass the limit again. What would bring the run well
under it is fewer whole-macro runs or a cheaper one: each holds about 3.9 GB
of device models, which caps the macro's configuration at five slots, and
its device evaluations, not its time points, set its length (a coarser
guard and a looser reltol each cut the Newton iterations of a march phase
at ss_cold by 12 to 13 % but its analysis time by only 1 to 3 %).

The clean-clone CI run of 63fd8f7 (2026-12-27, the same machine), with
three more cycles in first_read and one more in the model's macro read,
took 6,304 s: the macro's rows 5,425 s, its planted faults 797 s. The
march's deck did not change, and we have not measured why the run was
shorter than that of 073ed92.

We tried two ways to make the march itself cheaper, at ss_cold, phase 0,
with ngspice alone on the signoff deck:

- A step bound of 0.1 ns in place of the guard's breakpoints: the runs at tt
  and ss_cold did not finish within the 20-minute limit, beside other runs,
  so they gave no figure.
- Three capacitors on their own driven with a 1.2 GHz sine through each read
  window, so that their truncation error, not breakpoints, bounds the step.
  The breakpoints restart the integration at first order from a 10 ps step,
  and at tt 4,745 of the 9,171 time points fell in the read windows. The sine
  cut the time points from 8,314 to 5,318 but the Newton iterations only from
  43,199 to 37,011, and the run from 24.8 to 20.7 minutes. It moved the
  access time from 5.057 to 5.120 ns, the split from 347.5 to 350.7 mV and
  the read energy from 3.556 to 3.569 pJ. The guard agrees with a 50 ps step
  within 0.2 % at ss_cold, so we kept it.

The clean-clone CI run of commit 33b4b8e (2026-12-27), with the sequencer's
cells extracted, took 6,908 s against the 7,200 s limit: the macro's rows
6,005 s and its planted faults 807 s. first_read now runs 39 cycles, 905 to
957 s a corner against 443 to 483 s for 21, and input_timing holds its step
to 0.1 ns, 254 to 281 s a corner. On this machine the run is within five
minutes of the limit; the landing CI run of the previous head, cdf6515,
took 3,597 s.

The landing CI run of 33b4b8e stopped at its 7,200 s limit. Its macro rows
took 6,164 s, about as long as ours, and its planted faults did not
finish. We cut the macro's configuration where no row loses a corner or a
sample:

- The march holds its step to 0.2 ns, as first_read does, in place of the
  step guard. Phase 0 (`signoff sim signoff/sram.toml march --corner C
  --at phase=0`, 2026-12-28) against the CI run of 33b4b8e:

  | corner | Newton iterations | t_access_ns | split_mv | e_read_pj | release_margin_ns |
  |---|---|---|---|---|---|
  | tt | 34,216 against 39,682 | 1.937 against 1.925 | 376.6 against 378.4 | 5.150 against 5.179 | 1.138 against 1.138 |
  | ss_cold | 28,964 against 39,132 | 5.166 against 5.056 | 351.2 against 348.2 | 3.484 against 3.474 | 4.590 against 4.568 |
  | ff_hot | 33,076 against 38,103 | 1.361 against 1.353 | 395.4 against 393.0 | 5.937 against 5.945 | 0.791 against 0.791 |
  | sf_cold | 31,350 against 41,626 | 5.294 against 5.219 | 534.4 against 541.6 | 3.401 against 3.387 | 4.635 against 4.660 |

  Access times read 0.6 to 2.2 % longer, on the safe side of their rows;
  splits, read energy and release margins moved by 1.3 % or less. The model
  bench's short read keeps the guard, because its access time is the
  reference of model_access.
- model_blocks is gone. It repeated the model bench's column, capacitance
  and offset runs at every corner (941 s of run time in the CI run of
  33b4b8e) so that the
  half-width read-stack fault could run without a whole-macro read, and
  that fault ran its five corners two at a time after the rows (807 s with
  the others). model_split reads the model bench again, and the fault is
  aimed at bl_split, the column bench's split, which fell to 77.8 mV at
  fs_hot on a patched copy (`signoff sim signoff/sram.toml column --corner
  fs_hot`).
- The first reads' rows come first among the project's rows: in the CI
  run of 33b4b8e signoff started the runs in the order of the rows, and
  the first reads, the project's longest runs, started among the last.

We tried and dropped:

- A 0.1 ns bound in the march: 10,289 time points at tt against the
  guard's 9,592, and the access time at ss_cold 1.2 % long.
- trtol = 2 in the march without the guard: 11,124 and 10,600 time points
  at tt and ss_cold, more than the guard.
- Trapezoidal integration with the 0.2 ns bound: 23,067 Newton iterations
  at ss_cold, but the split read 3.5 % high.
- Breakpoints every 0.1 ns through each clock edge's events in the column
  bench, with a 0.1 ns bound elsewhere: half the time points, but the split
  at tt read 1.5 % low, and the model bench's copy of the deck stopped at
  20.5 ns with a time step too small.
- KLU in the column bench: the same figures on samples 1 and 2 of the
  drawn column's configuration at ss_cold, in 82 and 84 s against 88 and
  89 s, but the model bench's copy of the deck, with its ammeters on the
  read stacks, stopped at its first time point at tt with a time step too
  small. With device bypass as well the samples took 60 and 63 s, and the
  same copy stopped the same way at ss_cold.

The clean-clone CI run of c442df3 (2026-12-28, this machine) took 6,216 s:
the macro's rows 5,549 s, its planted faults 577 s and the drawn column's
rows 3,969 s. The ten march runs took 959 to 1,226 s, against 1,216 to
1,451 s in the run of 33b4b8e. The half-width read-stack fault ran the
column bench at its five corners two at a time, 190 to 200 s each. The
address test at tt, whose row came after the march's, started 4,665 s into
the macro's rows and ended last, at 5,531 s, about 320 s after every other
run. Its row now follows the first reads' (commit e3de79d); no full CI run
has been made with that order. The run is 984 s inside the limit, so it
would pass on a machine up to about 16 % slower than this one. What is left
is what this section says above: each whole-macro run holds about 4.1 GB,
which caps the macro's configuration at five slots, and the ten march runs
alone took 10,755 s of them.
