sequencer input setup and hold at the pins, hold from control_driver, real loads
.include build/sequencer/sequencer.spice
.include build/kit/bench_cells.spice
.include cells/write_driver.sp
.include cells/precharge.sp
.option klu

* SUPPLIES
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}
vvbench vbench 0 {vdd}

* CLOCK AND RESET
* Rising edges at 10 + 20 c ns. rstn is released in the high phase at 15 ns,
* so the first latched word is the one in place at the edge at 50 ns.
vclk_source clk_source 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
vrstn_source rstn_source 0 pwl(0 0 14.95n 0 15.05n {vdd})
xclk_buffer clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xrstn_buffer rstn_source 0 0 vbench vbench rstn sky130_fd_sc_hd__buf_2

* INPUT DRIVER
* w0 to w3 are the words launched with the clock edges at 50, 70 and 90 ns,
* like a flop clocked by clk, and w3 is latched at 110 ns. In each of the
* five sweep cycles from 130 ns every input then toggles once, with a lead
* ahead of the clock source that falls by one step from one input to the
* next and from the last input to the first of the next cycle. The step is
* coarse from lead_top down to lead_fine and fine below it, where the hold
* limit of the fast corners lies. lead_top is 2 ns beyond the slowest settle
* lead, about 8.3 ns at ss_cold, and the leads reach -1.05 ns at the end of
* the fifth cycle. w3 alternates between neighbours, so rising and falling
* changes interleave at every lead.
.param lead_top = 10.4n
.param lead_fine = 2.4n
.param coarse = 200p
.param fine = 50p
.func lead(n) {n * coarse < lead_top - lead_fine ? lead_top - n * coarse
+ : lead_fine - (n - floor((lead_top - lead_fine) / coarse + 0.5)) * fine}
.func toggle(s, k) {130n + 20n * s - lead(22 * s + k)}
.subckt input_driver pin vbench vss w0=0 w1=0 w2=0 w3=0 k=0
.param swing = {(1 - 2 * w3) * vdd}
vword word vss pwl(0 {w0 * vdd} 49.95n {w0 * vdd} 50.05n {w1 * vdd}
+ 69.95n {w1 * vdd} 70.05n {w2 * vdd} 89.95n {w2 * vdd} 90.05n {w3 * vdd})
vsweep source word pwl(0 0 {toggle(0, k) - 50p} 0 {toggle(0, k) + 50p} {swing}
+ {toggle(1, k) - 50p} {swing} {toggle(1, k) + 50p} 0
+ {toggle(2, k) - 50p} 0 {toggle(2, k) + 50p} {swing}
+ {toggle(3, k) - 50p} {swing} {toggle(3, k) + 50p} 0
+ {toggle(4, k) - 50p} 0 {toggle(4, k) + 50p} {swing})
xbuffer source vss vss vbench vbench pin sky130_fd_sc_hd__buf_2
.ends input_driver

* INPUTS
* w0 writes row 5, w1 writes row 6 while row 5 is written, w2 reads row 9
* while row 6 is written, and w3 is idle, launched while row 9 is read.
xce  ce  vbench 0 input_driver w0=1 w1=1 w2=1 w3=0 k=0
xwe  we  vbench 0 input_driver w0=1 w1=1 w2=0 w3=1 k=1
xa0  a0  vbench 0 input_driver w0=1 w1=0 w2=1 w3=0 k=2
xa1  a1  vbench 0 input_driver w0=0 w1=1 w2=0 w3=1 k=3
xa2  a2  vbench 0 input_driver w0=1 w1=1 w2=0 w3=0 k=4
xa3  a3  vbench 0 input_driver w0=0 w1=0 w2=1 w3=1 k=5
xd0  d0  vbench 0 input_driver w0=1 w1=0 w2=1 w3=0 k=6
xd1  d1  vbench 0 input_driver w0=0 w1=1 w2=0 w3=1 k=7
xd2  d2  vbench 0 input_driver w0=1 w1=0 w2=1 w3=0 k=8
xd3  d3  vbench 0 input_driver w0=0 w1=1 w2=0 w3=1 k=9
xd4  d4  vbench 0 input_driver w0=0 w1=1 w2=0 w3=0 k=10
xd5  d5  vbench 0 input_driver w0=1 w1=0 w2=1 w3=1 k=11
xd6  d6  vbench 0 input_driver w0=0 w1=1 w2=0 w3=0 k=12
xd7  d7  vbench 0 input_driver w0=1 w1=0 w2=1 w3=1 k=13
xd8  d8  vbench 0 input_driver w0=1 w1=0 w2=1 w3=0 k=14
xd9  d9  vbench 0 input_driver w0=0 w1=1 w2=0 w3=1 k=15
xd10 d10 vbench 0 input_driver w0=1 w1=0 w2=1 w3=0 k=16
xd11 d11 vbench 0 input_driver w0=0 w1=1 w2=0 w3=1 k=17
xd12 d12 vbench 0 input_driver w0=0 w1=1 w2=0 w3=0 k=18
xd13 d13 vbench 0 input_driver w0=1 w1=0 w2=1 w3=1 k=19
xd14 d14 vbench 0 input_driver w0=0 w1=1 w2=0 w3=0 k=20
xd15 d15 vbench 0 input_driver w0=1 w1=0 w2=1 w3=1 k=21

* SEQUENCER AND CONTROL
xseq clk rstn ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 hold
+ rd_q wr_q bias_en a_l0 a_l1 a_l2 a_l3 d_l0 d_l1 d_l2 d_l3 d_l4 d_l5 d_l6 d_l7 d_l8 d_l9
+ d_l10 d_l11 d_l12 d_l13 d_l14 d_l15 vddl 0 sequencer
* sae is held low, so no read ends early: each read wordline stays up until
* clk falls, the latest wordline-off that the hold stretch must cover.
xcontrol clk rd_q wr_q 0 pre_n rd_en wr_en hold sae_keep vdd 0 control_driver
xbias clk bias_en vbn vdd 0 sa_bias

* LATCHED OUTPUT LOADS
* The decoder with its wordline drivers, and the parts of sixteen columns
* that the sequencer and control_driver drive. The idle amplifiers and output
* latches load nothing here and would double the run time, so they are left
* out. The wordlines carry no array, which makes a glitch larger, not smaller.
* wr_q runs along the sixteen columns like pre_n, estimated the same.
cwr_q wr_q 0 {20f*cwire}
xdecoder a_l0 a_l1 a_l2 a_l3 rd_en wr_en
+ rsel_n0 rsel_n1 rsel_n2 rsel_n3 rsel_n4 rsel_n5 rsel_n6 rsel_n7
+ rsel_n8 rsel_n9 rsel_n10 rsel_n11 rsel_n12 rsel_n13 rsel_n14 rsel_n15
+ wsel_n0 wsel_n1 wsel_n2 wsel_n3 wsel_n4 wsel_n5 wsel_n6 wsel_n7
+ wsel_n8 wsel_n9 wsel_n10 wsel_n11 wsel_n12 wsel_n13 wsel_n14 wsel_n15 dsel_n vdd 0 row_decoder
xread_driver0 rsel_n0 rwl0 vdd 0 wl_driver
xread_driver1 rsel_n1 rwl1 vdd 0 wl_driver
xread_driver2 rsel_n2 rwl2 vdd 0 wl_driver
xread_driver3 rsel_n3 rwl3 vdd 0 wl_driver
xread_driver4 rsel_n4 rwl4 vdd 0 wl_driver
xread_driver5 rsel_n5 rwl5 vdd 0 wl_driver
xread_driver6 rsel_n6 rwl6 vdd 0 wl_driver
xread_driver7 rsel_n7 rwl7 vdd 0 wl_driver
xread_driver8 rsel_n8 rwl8 vdd 0 wl_driver
xread_driver9 rsel_n9 rwl9 vdd 0 wl_driver
xread_driver10 rsel_n10 rwl10 vdd 0 wl_driver
xread_driver11 rsel_n11 rwl11 vdd 0 wl_driver
xread_driver12 rsel_n12 rwl12 vdd 0 wl_driver
xread_driver13 rsel_n13 rwl13 vdd 0 wl_driver
xread_driver14 rsel_n14 rwl14 vdd 0 wl_driver
xread_driver15 rsel_n15 rwl15 vdd 0 wl_driver
xwrite_driver0 wsel_n0 wwl0 vdd 0 wl_driver
xwrite_driver1 wsel_n1 wwl1 vdd 0 wl_driver
xwrite_driver2 wsel_n2 wwl2 vdd 0 wl_driver
xwrite_driver3 wsel_n3 wwl3 vdd 0 wl_driver
xwrite_driver4 wsel_n4 wwl4 vdd 0 wl_driver
xwrite_driver5 wsel_n5 wwl5 vdd 0 wl_driver
xwrite_driver6 wsel_n6 wwl6 vdd 0 wl_driver
xwrite_driver7 wsel_n7 wwl7 vdd 0 wl_driver
xwrite_driver8 wsel_n8 wwl8 vdd 0 wl_driver
xwrite_driver9 wsel_n9 wwl9 vdd 0 wl_driver
xwrite_driver10 wsel_n10 wwl10 vdd 0 wl_driver
xwrite_driver11 wsel_n11 wwl11 vdd 0 wl_driver
xwrite_driver12 wsel_n12 wwl12 vdd 0 wl_driver
xwrite_driver13 wsel_n13 wwl13 vdd 0 wl_driver
xwrite_driver14 wsel_n14 wwl14 vdd 0 wl_driver
xwrite_driver15 wsel_n15 wwl15 vdd 0 wl_driver
xwrite0 d_l0 wr_q wbl0 wblb0 vdd 0 write_driver
xwrite1 d_l1 wr_q wbl1 wblb1 vdd 0 write_driver
xwrite2 d_l2 wr_q wbl2 wblb2 vdd 0 write_driver
xwrite3 d_l3 wr_q wbl3 wblb3 vdd 0 write_driver
xwrite4 d_l4 wr_q wbl4 wblb4 vdd 0 write_driver
xwrite5 d_l5 wr_q wbl5 wblb5 vdd 0 write_driver
xwrite6 d_l6 wr_q wbl6 wblb6 vdd 0 write_driver
xwrite7 d_l7 wr_q wbl7 wblb7 vdd 0 write_driver
xwrite8 d_l8 wr_q wbl8 wblb8 vdd 0 write_driver
xwrite9 d_l9 wr_q wbl9 wblb9 vdd 0 write_driver
xwrite10 d_l10 wr_q wbl10 wblb10 vdd 0 write_driver
xwrite11 d_l11 wr_q wbl11 wblb11 vdd 0 write_driver
xwrite12 d_l12 wr_q wbl12 wblb12 vdd 0 write_driver
xwrite13 d_l13 wr_q wbl13 wblb13 vdd 0 write_driver
xwrite14 d_l14 wr_q wbl14 wblb14 vdd 0 write_driver
xwrite15 d_l15 wr_q wbl15 wblb15 vdd 0 write_driver
xprecharge0 pre_n rbl0 rblb0 vdd precharge
xprecharge1 pre_n rbl1 rblb1 vdd precharge
xprecharge2 pre_n rbl2 rblb2 vdd precharge
xprecharge3 pre_n rbl3 rblb3 vdd precharge
xprecharge4 pre_n rbl4 rblb4 vdd precharge
xprecharge5 pre_n rbl5 rblb5 vdd precharge
xprecharge6 pre_n rbl6 rblb6 vdd precharge
xprecharge7 pre_n rbl7 rblb7 vdd precharge
xprecharge8 pre_n rbl8 rblb8 vdd precharge
xprecharge9 pre_n rbl9 rblb9 vdd precharge
xprecharge10 pre_n rbl10 rblb10 vdd precharge
xprecharge11 pre_n rbl11 rblb11 vdd precharge
xprecharge12 pre_n rbl12 rblb12 vdd precharge
xprecharge13 pre_n rbl13 rblb13 vdd precharge
xprecharge14 pre_n rbl14 rblb14 vdd precharge
xprecharge15 pre_n rbl15 rblb15 vdd precharge

.save v(vdd) v(clk) v(hold) v(rd_q) v(wr_q) v(bias_en)
+ v(ce) v(we) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(xseq.ce_l) v(xseq.we_l) v(a_l0) v(a_l1) v(a_l2) v(a_l3) v(d_l0) v(d_l1) v(d_l2) v(d_l3)
+ v(d_l4) v(d_l5) v(d_l6) v(d_l7) v(d_l8) v(d_l9) v(d_l10) v(d_l11) v(d_l12) v(d_l13) v(d_l14) v(d_l15)
+ v(xseq.late_21) v(xseq.late_20) v(xseq.late_16) v(xseq.late_17) v(xseq.late_18) v(xseq.late_19)
+ v(xseq.late_0) v(xseq.late_1) v(xseq.late_2) v(xseq.late_3) v(xseq.late_4) v(xseq.late_5)
+ v(xseq.late_6) v(xseq.late_7) v(xseq.late_8) v(xseq.late_9) v(xseq.late_10) v(xseq.late_11)
+ v(xseq.late_12) v(xseq.late_13) v(xseq.late_14) v(xseq.late_15)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
+ v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)

.control
set num_threads=1

* The step is held to 0.1 ns. With a 2 ns print step alone, the
* truncation-error control took steps of up to 1.2 ns around hold's fall at
* sf_cold, which put wr_q's 90 % crossing 0.8 ns later than a run with 20 ps
* steps did and made the latched word seem to move after the edge. The run
* takes about twice as long.
tran 0.1n 232n
rusage trantime tranpoints

* Pins, latched outputs and latch inputs in the same order
set pins = ( ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 )
set outputs = ( xseq.ce_l xseq.we_l a_l0 a_l1 a_l2 a_l3 d_l0 d_l1 d_l2 d_l3 d_l4 d_l5 d_l6 d_l7 d_l8 d_l9 d_l10 d_l11 d_l12 d_l13 d_l14 d_l15 )
set inputs = ( xseq.late_21 xseq.late_20 xseq.late_16 xseq.late_17 xseq.late_18 xseq.late_19 xseq.late_0 xseq.late_1 xseq.late_2 xseq.late_3 xseq.late_4 xseq.late_5 xseq.late_6 xseq.late_7 xseq.late_8 xseq.late_9 xseq.late_10 xseq.late_11 xseq.late_12 xseq.late_13 xseq.late_14 xseq.late_15 )
let vs = v(vdd)[0]
let half = vs / 2
let band = 0.1 * vs
let failures = 0

* RESET
* Inputs hold a write to row 5 from the start, and hold is low from about
* 22 to 30 ns, so only the reset keeps the outputs low.
let reset_errors = 0
foreach node rd_q wr_q bias_en $outputs
  meas tran peak max v($node) from=22n to=40n
  if peak gt band
    let reset_errors = reset_errors + 1
  end
end
echo "reset_errors = $&reset_errors"
let failures = failures + reset_errors

* LAUNCH AT THE EDGE
* Every input changes with the clock edges at 50, 70 and 90 ns, and each
* latched output must keep the old word until clk falls. The old word is
* read 0.5 ns before the source's edge, 1.3 ns before clk's 50 % at sf_cold,
* because at the slow corners a word latched when hold falls settles only
* about 1.5 ns ahead of the edge. The qualifiers are not among the 22
* outputs: rd_q and bias_en follow the latched read, which a nor2b_2 decodes
* from ce and we ahead of its own delay buffers, and wr_q the ce and we
* latches. They are judged by their settling and by the wordlines, where a
* read or write run by a moved qualifier shows. arrival_ns is the new
* value's 50 % crossing at the latch input after hold's 50 % rise, the
* smallest over every input that changes.
let hold_errors = 0
let hold_glitch = 0
let arrival = 1
let edge = 50n
while edge lt 91n
  let before = edge - 0.5n
  let after = edge + 3n
  let stop = edge + 10n
  meas tran hold_rise when v(hold)=$&half rise=1 td=$&before
  let index = 1
  while index le 22
    set pin = $pins[$&index]
    set output = $outputs[$&index]
    set input = $inputs[$&index]
    meas tran old_level find v($pin) at=$&before
    meas tran new_level find v($pin) at=$&after
    let old = old_level gt half
    meas tran high max v($output) from=$&edge to=$&stop
    meas tran low min v($output) from=$&edge to=$&stop
    let excursion = (1 - old) * high + old * (vs - low)
    if excursion gt hold_glitch
      let hold_glitch = excursion
    end
    if excursion gt band
      let hold_errors = hold_errors + 1
    end
    if (new_level gt half) ne old
      meas tran input_cross when v($input)=$&half cross=1 td=$&edge
      let lag = input_cross - hold_rise
      if lag lt arrival
        let arrival = lag
      end
    end
    let index = index + 1
  end
  let edge = edge + 20n
end
let hold_glitch_mv = 1000 * hold_glitch
let arrival_ns = 1e9 * arrival
echo "hold_errors = $&hold_errors"
echo "hold_glitch_mv = $&hold_glitch_mv"
echo "arrival_ns = $&arrival_ns"
let failures = failures + hold_errors

* DESELECTED WORDLINES
* Row 5 is written at 50 ns while row 6 is launched, row 6 is written at
* 70 ns while row 9 is launched, and row 9 is read at 90 ns while an idle
* word is launched. Every other wordline must stay below 100 mV through each
* high phase.
compose selected values 21 22 9
let wordline = 0
let cycle = 0
while cycle lt 3
  let edge = 50n + 20n * cycle
  let stop = edge + 10n
  let line = 0
  while line lt 32
    if line ne selected[cycle]
      if line lt 16
        set wordline_node = rwl$&line
      else
        let row = line - 16
        set wordline_node = wwl$&row
      end
      meas tran peak max v($wordline_node) from=$&edge to=$&stop
      if peak gt wordline
        let wordline = peak
      end
    end
    let line = line + 1
  end
  let cycle = cycle + 1
end
let wordline_mv = 1000 * wordline
echo "wordline_mv = $&wordline_mv"
if wordline gt 0.1
  let failures = failures + 1
end

* QUALIFIERS AFTER THE LATCHES REOPEN
* wr_q rises for the edge at 50 ns, falls with rd_q and bias_en rising for
* the one at 90 ns, and rd_q and bias_en fall for the one at 110 ns.
* qualifier_lead_ns is the smallest lead of a changed qualifier's 90 %
* settling ahead of clk's 50 % rise at its edge, negative when it settles late.
* A failed measure keeps its old value, so settled is reset to 1 s before
* each one, and a missing or extra change withholds the figure.
let qualifier = -1
let changes = 0
foreach moment 50n 90n 110n
  let before = $moment - 9.5n
  let after = $moment + 5n
  meas tran clock_cross when v(clk)=$&half rise=1 td=$&before
  foreach node rd_q wr_q bias_en
    meas tran old_level find v($node) at=$&before
    meas tran new_level find v($node) at=$&after
    if abs(new_level - old_level) gt half
      let changes = changes + 1
      if new_level gt old_level
        let level = 0.9 * vs
      else
        let level = 0.1 * vs
      end
      let settled = 1
      meas tran settled when v($node)=$&level cross=last from=$&before to=$&after
      if settled - clock_cross gt qualifier
        let qualifier = settled - clock_cross
      end
    end
  end
end
if changes eq 6
  let qualifier_lead_ns = -1e9 * qualifier
  echo "qualifier_lead_ns = $&qualifier_lead_ns"
else
  echo "input_timing: $&changes qualifier changes instead of 6, qualifier_lead_ns withheld"
  let failures = failures + 1
end

* LEAD SWEEP
* Leads are measured at the pins from the input's 50 % crossing to clk's. A
* change that moves its latched output by more than 10 % of vdd between the
* clock edge and 9 ns after it has lost the old value. One whose output is
* not within 10 % of the new value 9 ns after the edge has missed it, and
* one whose output crosses 50 % after clk, or misses, is late. setup_ns is
* the smallest lead above every miss and settle_ns the smallest above every
* late change, the lead at which the decoder and the write drivers have the
* new word at the edge. hold_margin_ns is the largest lead below every loss,
* so a flop that launches at the edge (lead 0) keeps the old word by that
* much.
let cycles = 5
let events = cycles * 22
let leads = vector(events) * 0
let missed = vector(events) * 0
let lost = vector(events) * 0
let late = vector(events) * 0
let event = 0
let cycle = 0
while cycle lt cycles
  let edge = 130n + 20n * cycle
  let start = edge - 13n
  let sample = edge + 9n
  meas tran clock_cross when v(clk)=$&half rise=1 td=$&start
  let index = 1
  while index le 22
    set pin = $pins[$&index]
    set output = $outputs[$&index]
    meas tran pin_cross when v($pin)=$&half cross=1 td=$&start
    meas tran new_level find v($pin) at=$&sample
    meas tran level find v($output) at=$&sample
    meas tran high max v($output) from=$&clock_cross to=$&sample
    meas tran low min v($output) from=$&clock_cross to=$&sample
    meas tran output_cross when v($output)=$&half cross=1 td=$&pin_cross
    let new = new_level gt half
    let excursion = new * high + (1 - new) * (vs - low)
    let leads[event] = clock_cross - pin_cross
    let missed[event] = abs(level - new * vs) gt band
    let lost[event] = excursion gt band
    let late[event] = (output_cross gt clock_cross) or missed[event]
    let event = event + 1
    let index = index + 1
  end
  let cycle = cycle + 1
end
let worst_miss = vecmax(missed * leads - (1 - missed))
let first_loss = vecmin(lost * leads + (1 - lost))
let setup = vecmin(leads + (leads le worst_miss))
let hold_margin = vecmax(leads - (leads ge first_loss))
let worst_late = vecmax(late * leads - (1 - late))
let settle = vecmin(leads + (leads le worst_late))

if vecmax(missed) eq 0 or vecmin(missed) eq 1 or settle gt 0.5
  echo "input_timing: the sweep does not bracket the setup time"
  let failures = failures + 1
else
  let setup_ns = 1e9 * setup
  let settle_ns = 1e9 * settle
  echo "setup_ns = $&setup_ns"
  echo "settle_ns = $&settle_ns"
end
if vecmax(lost) eq 0 or vecmin(lost) eq 1
  echo "input_timing: the sweep does not bracket the hold time"
  let failures = failures + 1
end

* The hold margin is printed only when every other check passed, so that its
* row fails on any of them as a missing figure.
if failures eq 0
  let hold_margin_ns = 1e9 * hold_margin
  echo "hold_margin_ns = $&hold_margin_ns"
else
  echo "input_timing: hold_margin_ns withheld after $&failures failed checks"
end
echo "failures = $&failures"
.endc
.end
