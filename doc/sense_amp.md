# Sense amplifier

The sense amplifier (`cells/sense_amp.sp`) is a StrongARM latch with a
current-source tail. An nfet_01v8 source-coupled pair takes the read bitlines
on its gates, a cross-coupled latch sits on its drains, and four pfets reset
the outputs and the pair drains to vdd while sae is low. The tail is an 8:1
mirror of the sa_bias diode, with its gate at vbn, and a series switch on sae
turns it on. One amplifier is placed in every column, and the output latch
holds its decision while it resets.

| device | size (um) | role |
|---|---|---|
| xin_p1, xin_p2, xin_n1, xin_n2 | nfet_01v8 2.0/0.5, two fingers a side | input pair, ABBA in layout |
| xtail | nfet_01v8 8.0/0.15 | tail, gate at vbn |
| xsw | nfet_01v8 5.0/0.15 | switch on sae, in triode |
| xln, xlp | nfet_01v8_lvt 2.0/0.5 | latch nfets |
| xpn, xpp | pfet_01v8 0.7/0.15 | latch pfets |
| xrs_on, xrs_op, xrs_xn, xrs_xp | pfet_01v8 0.42/0.15 | reset to vdd |

We chose this topology for three reasons:

- A StrongARM draws no static current and decides on the sae edge, and the
  10T cell gives it a true differential pair of read bitlines.
- The tail is a current source and not a switch. With its gate at vdd like
  the pair, the tail would need more voltage to saturate than the pair's
  source has at 1.2 V. With its gate at vbn its VDSsat is 143 mV at ss_cold
  (sa_op, below).
- The latch nfets are low-Vt. Both latch gates start at vdd, so a regular
  nfet would conduct only once the pair drains fall near the pair's own
  pinch-off voltage, after the pair has left saturation. The lvt device at
  L = 0.5 um (reverse short-channel effect) conducts while the pair is still
  saturated.

The early latch has a price. The pair gains only about 1.2 before the latch
conducts, so the latch nfets' threshold mismatch reaches the input almost
undivided, and it sets most of the offset (see the measured offset below).

## Bias

sa_bias (`cells/sa_bias.sp`, typed out by `cells/sa_bias.py`) feeds a
string of 14 high-resistance poly units into a 1.0/0.15 um diode, so the
tail carries about eight times the string's current. The bias is on while
bias_en is high (from the low phase before a read until the read's hold)
and in every high phase of the clock. While it is off, the diode's source
opens and vbn stays on a 25 x 25 um MIM capacitor, so the bias draws no
current with clk stopped low and ce low (standby), and the next enable finds
vbn in place. While clk is high the bias runs, so a clock stopped high
draws the string's current. When the bias turns on, a boost string of two
units, with seven more diodes switched in beside the steady one, moves vbn
toward the same level about eight times faster, for the length of a
six-stage delay. The extra diodes scale with
the boost current, so the boosted level is the steady level and vbn does
not overshoot.

The refresh in every high phase keeps vbn settled across write and idle
cycles. With the clock stopped, vbn drifts with leakage, up at the hot
corners and down at the cold ones, so the macro needs ten clock cycles after
restarting a stopped clock before its first read; the first_read bench
starts from the standby operating point and makes them. After a cold
power-up the capacitor starts empty, and ten cycles do not settle vbn at
fs_hot, so the first read there is slower; no bench of ours starts from 0 V.

The capacitor holds the step that the 16 switching tails put on vbn when
sae rises. Without it the step was about 100 mV at tt.

The string's current follows vdd and the poly corner, not the nfet's
specific current, so the pair's inversion level moves from 8 (sf_cold) to
25.1 (ff_hot) below, and misses its row of 6 to 25 at ff_hot, which stays
on the pending list. A reference that tracks the specific current is not
built.

sa_op measures the amplifier's own devices through the kit's instances, in
a column built from the schematic parts (precharge, sense_amp, out_latch),
beside 15 drawn columns on the same vbn and sae. It samples once the pair
carries 80 % of the tail current after sae's 50 % crossing. The pair's
inversion level is taken from its gm/ID with the slope factor
n = 1 + gmbs/gm of the same device, from both sides of the pair together:
at ff_hot the bitlines leak and kickback parts them by a few mV by that
instant, which moves one side's current by about 1.5 % either way (if of
25.46 on the rbl side and 24.75 on the rblb side). VD is the pair drains'
level when each latch nfet carries 0.8 uA, its specific current, in the
transient. Each row is from `signoff sim signoff/sram.toml sa_op --corner C`
at each corner on commit f018156 (shielded drawing), 2026-12-27:

| corner | tail current (uA) | if_pair | VS (mV) | tail drain (mV) | tail VDSsat (mV) | VD (mV) | VS at onset (mV) | pair VDSsat (mV) | vs_margin_mv | vd_margin_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 60.7 | 20.4 | 513 | 416 | 171 | 749 | 461 | 208 | 245 | 80.1 |
| ss_cold | 27.7 | 11.2 | 298 | 193 | 140 | 442 | 251 | 162 | 53.0 | 29.2 |
| ff_hot | 85.9 | **25.1** | 554 | 485 | 200 | 883 | 521 | 248 | 285 | 114.1 |
| sf_cold | 19.0 | 8.1 | 363 | 261 | 140 | 493 | 315 | 148 | 121.0 | 29.9 |
| fs_hot | 39.1 | 11.2 | 282 | 236 | 175 | 471 | 245 | 201 | 60.8 | 25.0 |

Both margins must be at least 50 mV. The source margin holds at every
corner, at least 53 mV (ss_cold). The drain margin misses at the three
1.2 V corners (25 to 30 mV) and stays on the pending list: the pair is
still saturated when the latch takes its 0.8 uA, but by less than the row
asks. It barely moves with the tail current, because a smaller current
raises the pair's source and lowers its saturation voltage by about the
same amount. What sets it is VD. outp and outn float at vdd after reset,
and the latch nfets draw their channel charge from them, so the outputs
fall about 160 mV before the latch conducts and VD is only 0.44 to 0.49 V.
Gate capacitors on the outputs raised the margin to 75 mV or more at every
corner, but slowed the decision at sf_cold too much; doc/design-notes.md
records that and the other two attempts. The first cut's bench, which took
VD from a static replica of the latch nfet, gave 91 mV at ss_cold for the
same kind of margin.

## Pair sizing

The pair is sized from the offset expression of the all-region model
(Schneider and Galup-Montoro, CMOS Analog Design Using All-Region MOSFET
Modeling, input offset of the source-coupled pair):

    Vos = dVth - (n UT / 2) (sqrt(1 + if) + 1) (dIS / IS)

The second term shrinks as the inversion level falls, so the pair is biased
toward moderate inversion. The kit models threshold mismatch only, so
simulation shows the first term alone. `tools/acm.py` gives the coefficient of
the second term per percent of dIS/IS, and adds an assumed current-factor
sigma when `--current-mismatch-pct` is given.

| figure | value | run |
|---|---|---|
| pair sigma of dVth, one 2.0/0.5 device a side, kit expression | 6.10 mV | `tools/gmid.py` |
| the same, 30-pair Monte Carlo at tt (seed 1) | 6.96 mV | `tools/gmid.py` |
| pair sigma of dVth, two fingers a side | 4.31 mV | `tools/acm.py`, sigma_dvth_mv |
| pair inversion level at sae, ss_cold / tt | 15.5 / 50.2 | `tools/acm.py`, if_pair |
| pair gm/ID, ss_cold / tt | 10.1 / 5.9 1/V | `tools/acm.py`, gmid_pair |
| current-factor term, ss_cold / tt | 0.99 / 1.69 mV per 1 % of dIS/IS | `tools/acm.py`, current_term_mv_per_pct |
| 3 sigma of the pair alone | 12.9 mV | `tools/acm.py`, vos_3sigma_mv |

The `tools/acm.py` figures come from
`tools/acm.py --corner ss_cold --tail-ua 60.97 --vd-mv 555.52` and
`tools/acm.py --corner tt --tail-ua 213.47 --vd-mv 866.81`, with the ACM
parameters that `tools/gmid.py` wrote to `build/tables/`. The tail currents
and VD are those that sa_op measures (below).

The budget adds the pair, the latch's share at the input and 2 mV of
systematic offset. The latch share is the allocation of the architecture.
The measured shares, given beside it for the first latch (1.0/0.5 um
nfets), are far from it (see the measured offset below).

| budget | allocation | measured at tt, first latch |
|---|---|---|
| pair, sigma | 4.31 mV | 3.81 mV |
| latch nfets at the input, sigma | 3.4 mV | 9.27 mV |
| root sum of squares | 5.49 mV | 9.90 mV (whole column) |
| 3 sigma plus 2 mV systematic | 18.5 mV | |
| target | 22 mV | |
| specification limit, 3 sigma | 30 mV | |

The inversion levels, gm/ID and current-factor terms in the first table are
for the first cut's bias (61 uA at ss_cold, 213 uA at tt, if = 15.5 and 50).
The string bias puts the pair at if = 11.2 at ss_cold and 20.4 at tt
(sa_op, above), inside the range of 6 to 20 that the architecture asks
for, so the current-factor term is smaller than in the table. The threshold
term does not depend on the inversion level, so the predicted sigma holds.

## Common-mode check

The pair must stay saturated, and its tail must keep its saturation voltage,
with both bitlines precharged to vdd at the instant sae rises. With
C1 = Vth/n + UT F(if) the gate voltage must satisfy

    n (VSmin + C1) <= VCM <= n (VD - VDSsat + C1)

where VSmin is the tail's VDSsat plus the switch drop, and VD is the drain
voltage at which the latch nfets first conduct.

The ACM places the source at VS = (VCM - Vth)/n - UT F(if), so n sets the
body effect as well as gm/ID. `tools/gmid.py` therefore takes n as the slope
of the gate voltage against the pinch-off voltage, dVG/dVP, as the
all-region model defines it. Each device is swept with its source above the
bulk, and at every gate step the source voltage at which it carries 3 I_S
(if = 3, so VS = VP) is read. The slope of VG against VP between 0 and 0.7 V
is n, and I_S is then fitted to gm/ID with that n held. The pair (2.0/0.5)
gets n = 1.19 at every corner, where sa_op's 1 + gmbs/gm gives 1.17 to 1.19.
The gm/ID fit alone gave 1.55 to 1.66, because this kit's subthreshold slope
is well above its body effect, and with it the pair's source came out about
100 mV low at ss_cold.

sa_op checks the model at every run. It writes its tail current, the pair's
current, VD and the levels of rbl and sae to `sa_op_figures.txt`, and its
post script, `tools/acm.py --against-sa-op`, sweeps the pair, tail and switch
at their own sizes at the run's corner (the kit's models are binned by
width) and computes both margins at sa_op's own instants. By then the
bitlines are 84 to 110 mV below vdd when the pair takes the current and 123
to 151 mV below at latch onset, from kickback, and sae is still rising, so
the measured levels are used and not vdd. The switch runs in triode at about
0.1 V, so its threshold is raised by its DIBL shift from the 0.6 V sweep (29
to 43 mV, acm_switch_shift_mv). The rows acm_source_agreement and
acm_drain_agreement hold the differences within 20 mV.

The 0.15 um tail and switch do not follow one long-channel gm/ID curve. At
sf_cold the I_S that gm/ID gives for the 8.0/0.15 tail rises from 12 to
102 nA a square between 2 and 160 uA, and the pinch-off slope falls from
about 1.17 near VP = 0 to 1.13 over 0 to 0.7 V. The post script therefore
fits each device at its own bias at sae: I_S over currents within a factor
of 2 of the device's own (the pair at its finger current, the tail and the
switch at the tail current), and n from VP = 0 up to the device's own
pinch-off voltage, never over less than 0.15 V. The fit is repeated three
times on the one sweep, because the tail's pinch-off voltage depends on its
inversion level.

Each row below is from sa_op on the extracted column (`signoff sim
signoff/sram.toml sa_op --corner C`, one run a corner, 2026-12-26). The
first error column is the earlier fit, with I_S taken from 3 to 30 times a
free fit's I_S and n over 0 to 0.7 V for every device; the second is the
fit at each device's own bias.

| corner | vs error, earlier fit (mV) | vs error (mV) | vd error, earlier fit (mV) | vd error (mV) |
|---|---|---|---|---|
| tt | +9.2 | +6.7 | -7.8 | -4.8 |
| ss_cold | +19.7 | +5.9 | -11.3 | -6.0 |
| ff_hot | -9.5 | -1.8 | -3.0 | -2.5 |
| sf_cold | +30.5 | +7.6 | -9.1 | -6.1 |
| fs_hot | +5.4 | -3.8 | -9.9 | -3.2 |

Both margins now agree within 8 mV at every corner. At sf_cold the earlier
fit took the tail's I_S from 43 to 430 uA while the tail carries 19 uA, so
its inversion level came out at about half of sa_op's and its VDSsat 16 mV
low. What remains there is on the switch. sae is still rising at sa_op's
instant, so the switch drops 4.7 mV more than a DC operating point at the
same voltages gives, and a DC model cannot follow that.

The first cut's bias, a pfet switched fully on into the diode, ran the tail
from 40 uA (sf_cold) to 303 uA (ff_hot), the pair from if = 15 to 65, and
left the tail in triode at fs_hot (source margin -34 mV). The string bias
replaced it.

## Measured offset

The offset bench (`tools/offset.py --bench`) simulates one colperiph with
the array's read-bitline loads (16 bitcells with their wordlines low, and
the estimated wire) and its own sa_bias. The real precharge releases the
bitlines, which then float as in a read. A current pulse on one line sets
the differential, and the offset is rbl - rblb, read where sae crosses 10 %
of vdd, at which the decision flips. Whatever sae, the tail and the
amplifier's own nodes couple into the bitlines after that instant therefore
counts as offset.

A sample makes two reads. The first, with 5 ns of sae, leaves q at 0 or 1,
and its pulse runs on 1.4 ns into sae, as a read stack would. The amplifier
then resets for 8 ns, about as long as the macro's low phase gives it. In
the second read, with 8 ns of sae, the pulse ends before sae rises. In the
nominal run 15 more columns share vbn and sae and switch their tails, and
the bench prints the step on vbn. Each mismatch sample runs the column
under test alone, because the 15 columns make a sample about ten times
slower, and the last stage of the pre_n and sae drivers is sized to the
columns it drives, so that the lone column sees the edges of one of 16.
Each mismatch sample measures after one stored state, chosen by the parity
of its seed, and the nominal run measures after both.

The search runs in one ngspice process a sample, stepped by alterparam,
reset and tran. It brackets the flip in the size of the pulse, from plus
and minus 20 mV, and goes on until the differentials read at the bracket's
two ends are within 1 mV of each other; the offset is their midpoint. After
the two end reads, the amplifier outputs' difference (outp - outn), taken
at the same point of both evaluations, is interpolated to a guess. The next
reads sit half a resolution either side of the guess and step away from it
on the side the decisions point to. Once the flip is enclosed the bracket is
halved, so a poor guess costs reads but never the answer. In the CI run
below a sample took 6.2 reads and 12.5 s on average, and 12 reads at most.

Every read keeps a 50 ps maximum step, because the flip moves with the
time step. In trial runs at tt a 100 ps maximum step moved one sample's flip
by 1.4 mV, and still by 0.16 to 0.31 mV with reltol = 1e-4. Against a 10 ps
step, 50 ps moved six samples at ff_hot by 0.07 to 0.43 mV, under the
search's 1 mV resolution, at 2.6 times the speed (`signoff sim
signoff/sram.toml offset --corner ff_hot --samples 6`, 2026-12-26, with the
bitlines then held through 5 kOhm).

With 40 fixed-seed samples at each corner on the extracted column, the CI
run of `.ci/run` on a clean clone of commit d03604b (2026-12-27, `signoff
run signoff/column.toml`) gave:

| corner | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) | row sa_offset (30 mV) | stretch (20 mV) |
|---|---|---|---|---|---|---|
| tt | 4.61 | 5.94 | -13.23 | 22.44 | met | missed |
| ss_cold | 3.40 | 5.26 | -12.38 | 19.19 | met | met |
| ff_hot | 5.50 | 6.19 | -13.07 | 24.06 | met | missed |
| sf_cold | 3.29 | 5.26 | -12.50 | 19.07 | met | met |
| fs_hot | 4.22 | 5.55 | -12.45 | 20.88 | met | missed |

Every corner meets the 30 mV row, the worst being ff_hot at 24.1 mV. The
20 mV stretch row is missed at tt, ff_hot and fs_hot.

Without mismatch (the nominal run, 16 columns, `signoff sim
signoff/sram.toml offset --samples 0` on commit d03604b, 2026-12-27) the
extracted column's offset is +9.2 mV after a 0 and -0.3 mV after a 1 at tt,
and the two agree within 0.9 mV at the other corners, from +2.7 mV
(sf_cold) to +4.2 mV (ff_hot). On the schematic they are +3.9 and -3.7 mV
at tt, +2.1 and -1.6 mV at ff_hot, and within 0.6 mV of zero at the 1.2 V
corners. The decision therefore depends on the previous one, most at tt.
Over the 40 samples at tt, the 20 measured after a 0 have a mean of +6.9 mV
and those after a 1 +2.3 mV. The output latch loads outp and outn unevenly,
and by a state that follows q, since rst drives four gates and set two; we
have not shown by a run that this is the cause. The samples alternate the
previous decision by their seed, so the row's spread includes it.

The schematic of the same circuit gives means of -1.05 to -0.44 mV and a
sigma of 4.57 to 5.61 mV, inside the 20 mV stretch row at every corner
(doc/colperiph_layout.md). The extraction's mean sits 3.7 to 6.6 mV higher,
about what the wiring's remaining uneven coupling of xn, outn and sae into
the bitlines would give.

### Where the offset comes from

To find the devices that set it, we kept the mismatch of one group at a time
with the first latch (nfets of 1.0/0.5 um), with every other kit device at
mult = 1e9, over samples 1 to 20 at tt. These runs, and those on the latch
width below, held the bitlines through 5 kOhm, as the bench then did:

| mismatch kept on | sigma (mV) |
|---|---|
| whole column | 10.21 |
| latch nfets xln, xlp | 9.27 |
| input pair | 3.81 |
| reset pfets | 0.88 |
| latch pfets xpn, xpp | 0.74 |

The groups add in quadrature to within 0.7 mV of the whole. The latch nfets'
dVth sigma at 1.0/0.5 um is 10.9 mV, so the pair gains only about 1.2 before
the latch conducts, where the budget assumed 3.2. With those nfets the 3-sigma
bounds were -30.5 and +28.8 mV at tt and -30.7 and +29.8 mV at ff_hot, just
outside the row.

The kit divides a device's threshold draw by sqrt(l w mult) and uses mult
nowhere else, so the remaining devices keep their currents and the draws
their order. These runs were made on netlist copies outside signoff.
`tools/offset.py --bench --mismatch-only CELL.DEVICE,...` now makes the same
copy in the run folder, and it repeats the pair group's samples 1 to 3
within 0.01 mV.

### Latch width

Widening the latch nfets shrinks their share, but it loads the outputs and
slows regeneration against the unchanged latch pfets. At 4.0/0.5 um the
3-sigma bound fell to 21.6 mV at tt and 24.7 mV at ff_hot, but at ss_cold the
sigma rose to 29 mV and at sf_cold the search lost the flip, because the
latch had not resolved in the bench's read. We use 2.0/0.5 um, which halves
the latch's variance. With a 90 mV split and no mismatch, sae to q was
1.27 ns at ss_cold and 0.49 ns at tt with the 1.0/0.5 um nfets and 1.63 and
0.57 ns with 4.0/0.5 um (offset deck with the delay measured, single runs).
The march at ss_cold with the 4.0/0.5 um nfets gave an access time of
4.42 ns against 4.15 ns before, within the 6.5 ns budget.
