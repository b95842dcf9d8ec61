column read path: real control, decoder, dummy wordline, delay line and one column
.include build/kit/bench_cells.spice
* The macro's configuration supplies these cells itself; the drawn column's
* configuration lists only colperiph and reads them from here.
.include cells/bitcell.sp
.include cells/control_driver.sp
.include cells/row_decoder.sp
.include cells/wl_driver.sp
.include cells/delay_line.sp
.include cells/sa_bias.sp

* SUPPLIES
vvdd vdd 0 {vdd}
vvbench vbench 0 {vdd}

* SOURCES
* Two reads, row 15 (stored 1) in the first cycle and row 14 (stored 0) in
* the second; every other cell holds the opposite of the row being read.
vclk_source clk_source 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
* A read is latched from the start, so the operating point holds the bias
* on and vbn at its level; its wake-up is the first_read bench's.
vrd_source rd_source 0 {vdd}
va0_source a0_source 0 pwl(0 {vdd} 24n {vdd} 24.1n 0)
va1_source a1_source 0 {vdd}
va2_source a2_source 0 {vdd}
va3_source a3_source 0 {vdd}
xclk_buffer clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xrd_buffer rd_source 0 0 vbench vbench rd_q sky130_fd_sc_hd__buf_2
xa0_buffer a0_source 0 0 vbench vbench a_l0 sky130_fd_sc_hd__buf_2
xa1_buffer a1_source 0 0 vbench vbench a_l1 sky130_fd_sc_hd__buf_2
xa2_buffer a2_source 0 0 vbench vbench a_l2 sky130_fd_sc_hd__buf_2
xa3_buffer a3_source 0 0 vbench vbench a_l3 sky130_fd_sc_hd__buf_2

* CONTROL AND ROWS
xcontrol clk rd_q 0 sae pre_n rd_en wr_en hold sae_keep vdd 0 control_driver
xdecoder a_l0 a_l1 a_l2 a_l3 rd_en wr_en
+ rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11 rs12 rs13 rs14 rs15
+ ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9 ws10 ws11 ws12 ws13 ws14 ws15 dsel_n vdd 0 row_decoder
xdriver14 rs14 rwl14 vdd 0 wl_driver
xdriver15 rs15 rwl15 vdd 0 wl_driver
xdummy_driver dsel_n dwl vdd 0 wl_driver
xdelay dwl sae_keep sae vdd 0 delay_line
xbias clk rd_q vbn vdd 0 sa_bias
chold hold 0 40f

* WORDLINE LOADS
* The other 15 columns' read-device gates, and estimated wire scaled by cwire.
.subckt row_load wl vss
x1 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
x2 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends row_load
xl14_1 rwl14 0 row_load
xl14_2 rwl14 0 row_load
xl14_3 rwl14 0 row_load
xl14_4 rwl14 0 row_load
xl14_5 rwl14 0 row_load
xl14_6 rwl14 0 row_load
xl14_7 rwl14 0 row_load
xl14_8 rwl14 0 row_load
xl14_9 rwl14 0 row_load
xl14_10 rwl14 0 row_load
xl14_11 rwl14 0 row_load
xl14_12 rwl14 0 row_load
xl14_13 rwl14 0 row_load
xl14_14 rwl14 0 row_load
xl14_15 rwl14 0 row_load
xl15_1 rwl15 0 row_load
xl15_2 rwl15 0 row_load
xl15_3 rwl15 0 row_load
xl15_4 rwl15 0 row_load
xl15_5 rwl15 0 row_load
xl15_6 rwl15 0 row_load
xl15_7 rwl15 0 row_load
xl15_8 rwl15 0 row_load
xl15_9 rwl15 0 row_load
xl15_10 rwl15 0 row_load
xl15_11 rwl15 0 row_load
xl15_12 rwl15 0 row_load
xl15_13 rwl15 0 row_load
xl15_14 rwl15 0 row_load
xl15_15 rwl15 0 row_load
xld_0 dwl 0 row_load
xld_1 dwl 0 row_load
xld_2 dwl 0 row_load
xld_3 dwl 0 row_load
xld_4 dwl 0 row_load
xld_5 dwl 0 row_load
xld_6 dwl 0 row_load
xld_7 dwl 0 row_load
xld_8 dwl 0 row_load
xld_9 dwl 0 row_load
xld_10 dwl 0 row_load
xld_11 dwl 0 row_load
xld_12 dwl 0 row_load
xld_13 dwl 0 row_load
xld_14 dwl 0 row_load
xld_15 dwl 0 row_load
cw14 rwl14 0 {6.4f*cwire}
cw15 rwl15 0 {6.4f*cwire}
cwd dwl 0 {6.4f*cwire}
* OTHER COLUMNS
* They load pre_n, sae and vbn as in the macro; their bitlines have no cells.
xother1 pre_n sae vbn 0 0 q_other1 rbl_other1 rblb_other1 wbl_other1 wblb_other1 vdd vdd 0 colperiph
xother2 pre_n sae vbn 0 0 q_other2 rbl_other2 rblb_other2 wbl_other2 wblb_other2 vdd vdd 0 colperiph
xother3 pre_n sae vbn 0 0 q_other3 rbl_other3 rblb_other3 wbl_other3 wblb_other3 vdd vdd 0 colperiph
xother4 pre_n sae vbn 0 0 q_other4 rbl_other4 rblb_other4 wbl_other4 wblb_other4 vdd vdd 0 colperiph
xother5 pre_n sae vbn 0 0 q_other5 rbl_other5 rblb_other5 wbl_other5 wblb_other5 vdd vdd 0 colperiph
xother6 pre_n sae vbn 0 0 q_other6 rbl_other6 rblb_other6 wbl_other6 wblb_other6 vdd vdd 0 colperiph
xother7 pre_n sae vbn 0 0 q_other7 rbl_other7 rblb_other7 wbl_other7 wblb_other7 vdd vdd 0 colperiph
xother8 pre_n sae vbn 0 0 q_other8 rbl_other8 rblb_other8 wbl_other8 wblb_other8 vdd vdd 0 colperiph
xother9 pre_n sae vbn 0 0 q_other9 rbl_other9 rblb_other9 wbl_other9 wblb_other9 vdd vdd 0 colperiph
xother10 pre_n sae vbn 0 0 q_other10 rbl_other10 rblb_other10 wbl_other10 wblb_other10 vdd vdd 0 colperiph
xother11 pre_n sae vbn 0 0 q_other11 rbl_other11 rblb_other11 wbl_other11 wblb_other11 vdd vdd 0 colperiph
xother12 pre_n sae vbn 0 0 q_other12 rbl_other12 rblb_other12 wbl_other12 wblb_other12 vdd vdd 0 colperiph
xother13 pre_n sae vbn 0 0 q_other13 rbl_other13 rblb_other13 wbl_other13 wblb_other13 vdd vdd 0 colperiph
xother14 pre_n sae vbn 0 0 q_other14 rbl_other14 rblb_other14 wbl_other14 wblb_other14 vdd vdd 0 colperiph
xother15 pre_n sae vbn 0 0 q_other15 rbl_other15 rblb_other15 wbl_other15 wblb_other15 vdd vdd 0 colperiph

* COLUMN
xcolumn pre_n sae vbn 0 0 q rbl rblb wbl wblb vdd vdd 0 colperiph
xq_load q 0 0 vbench vbench q_next sky130_fd_sc_hd__inv_1
xcell0 0 0 wbl wblb rbl rblb vdd 0 bitcell
xcell1 0 0 wbl wblb rbl rblb vdd 0 bitcell
xcell2 0 0 wbl wblb rbl rblb vdd 0 bitcell
xcell3 0 0 wbl wblb rbl rblb vdd 0 bitcell
xcell4 0 0 wbl wblb rbl rblb vdd 0 bitcell
xcell5 0 0 wbl wblb rbl rblb vdd 0 bitcell
xcell6 0 0 wbl wblb rbl rblb vdd 0 bitcell
xcell7 0 0 wbl wblb rbl rblb vdd 0 bitcell
xcell8 0 0 wbl wblb rbl rblb vdd 0 bitcell
xcell9 0 0 wbl wblb rbl rblb vdd 0 bitcell
xcell10 0 0 wbl wblb rbl rblb vdd 0 bitcell
xcell11 0 0 wbl wblb rbl rblb vdd 0 bitcell
xcell12 0 0 wbl wblb rbl rblb vdd 0 bitcell
xcell13 0 0 wbl wblb rbl rblb vdd 0 bitcell
xcell14 0 rwl14 wbl wblb rbl rblb vdd 0 bitcell
xcell15 0 rwl15 wbl wblb rbl rblb vdd 0 bitcell
crbl rbl 0 {6.4f*cwire}
crblb rblb 0 {6.4f*cwire}
cwbl wbl 0 {6.4f*cwire}
cwblb wblb 0 {6.4f*cwire}
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0 v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)=0 v(xcell1.qb)={vdd} v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)=0 v(xcell3.qb)={vdd} v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)=0 v(xcell5.qb)={vdd}
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd} v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell8.q)={vdd} v(xcell8.qb)=0 v(xcell9.q)={vdd} v(xcell9.qb)=0 v(xcell10.q)={vdd} v(xcell10.qb)=0
.ic v(xcell11.q)={vdd} v(xcell11.qb)=0 v(xcell12.q)={vdd} v(xcell12.qb)=0 v(xcell13.q)={vdd} v(xcell13.qb)=0
* The output latch starts at 0, so that both reads change it and each has a
* capture to time sae's fall from.
.ic v(xcolumn.xol.qr)={vdd} v(xcolumn.xol.qs)=0

.control
* The run goes 4 ns past the second fall of clk, so that a read ended by clk
* alone still shows sae falling.
tran 0.02n 44n
write column.raw v(clk) v(rd_en) v(sae) v(rbl) v(rblb) v(xcolumn.xol.qr) v(xcolumn.xol.qs)
let half = v(vdd)[0]/2
meas tran t_en1 trig v(clk) val=$&half rise=1 targ v(rd_en) val=$&half rise=1
meas tran t_en2 trig v(clk) val=$&half rise=2 targ v(rd_en) val=$&half rise=2
meas tran t_sae1 when v(sae)=$&half rise=1
meas tran t_sae2 when v(sae)=$&half rise=2
meas tran rbl1 find v(rbl) at=t_sae1
meas tran rblb1 find v(rblb) at=t_sae1
meas tran rbl2 find v(rbl) at=t_sae2
meas tran rblb2 find v(rblb) at=t_sae2
meas tran q1 find v(q) at=19.9n
meas tran q2 find v(q) at=39.9n
let split1 = rbl1 - rblb1
let split2 = rblb2 - rbl2
let split_mv = 1000*min(split1, split2)
let t_clk_en_ns = 1e9*max(t_en1, t_en2)
meas tran t_cs2 trig v(clk) val=$&half rise=2 targ v(sae) val=$&half rise=2
let t_clk_sae_ns = 1e9*t_cs2
let read_errors = (q1 lt half) + (q2 gt half)
echo "split_mv = $&split_mv"
echo "t_clk_en_ns = $&t_clk_en_ns"
echo "t_clk_sae_ns = $&t_clk_sae_ns"
echo "read_errors = $&read_errors"
.endc
.end
