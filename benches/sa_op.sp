Sense amplifier operating point at sae, inputs at vdd
.include build/kit/bench_cells.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvbench vbench 0 {vdd}

* SOURCES
* The bias is enabled from the operating point, so vbn is at its steady level;
* the first read after enable is the first_read bench's. Precharge is
* released 0.5 ns ahead of sae's source, as in the macro, because the
* bitlines of unselected cells leak tens of mV a nanosecond at ff_hot. The
* amplifier fires at about 12 ns, through the real sense-enable driver,
* after 12 ns of reset.
ven_source en_source 0 {vdd}
vpre_source pre_source 0 pwl(0 0 11n 0 11.1n {vdd})
vsae_source sae_source 0 pwl(0 0 11.5n 0 11.6n {vdd})
xen_buffer en_source 0 0 vbench vbench bias_en sky130_fd_sc_hd__buf_2
xpre_buffer pre_source 0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_2
xsae_buffer sae_source 0 0 vbench vbench sae_start sky130_fd_sc_hd__buf_2
xsae_line sae_start 0 sae vdd 0 delay_line

* BIAS
xbias 0 bias_en vbn vdd 0 sa_bias
* estimated vbn route across 16 column pitches
cw_vbn vbn 0 {10f*cwire}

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
* Built from the column's schematic parts, because the kit's device currents
* and gm that this bench reads are named only there; the other columns and
* every other bench use the drawn column. The write driver is left out, and
* every wordline is low, so both read bitlines stay at vdd.
.include cells/precharge.sp
.include cells/sense_amp.sp
.include cells/out_latch.sp
.subckt column_parts pre_n sae vbn q rbl rblb vdd vss
xpre pre_n rbl rblb vdd precharge
xsa sae vbn rbl rblb outp outn vdd vss sense_amp
xol outp outn q vdd vss out_latch
.ends column_parts
xcolumn pre_n sae vbn q rbl rblb vdd 0 column_parts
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
xcell14 0 0 wbl wblb rbl rblb vdd 0 bitcell
xcell15 0 0 wbl wblb rbl rblb vdd 0 bitcell
crbl rbl 0 {6.4f*cwire}
crblb rblb 0 {6.4f*cwire}
cwbl wbl 0 {6.4f*cwire}
cwblb wblb 0 {6.4f*cwire}

* thermal voltage at the run's temperature
but ut 0 v=8.617333e-5*(temper+273.15)

* PROBES
* The column's own devices are read through the kit's model instances.
.save v(vdd) v(ut) v(sae) v(vbn) v(rbl) v(xcolumn.xsa.cs) v(xcolumn.xsa.ntail) v(xcolumn.xsa.xn) v(xcolumn.xsa.xp)
.save @m.xcolumn.xsa.xtail.msky130_fd_pr__nfet_01v8[id] @m.xcolumn.xsa.xtail.msky130_fd_pr__nfet_01v8[gm]
.save @m.xcolumn.xsa.xtail.msky130_fd_pr__nfet_01v8[gmbs]
.save @m.xcolumn.xsa.xin_p1.msky130_fd_pr__nfet_01v8[id] @m.xcolumn.xsa.xin_p1.msky130_fd_pr__nfet_01v8[gm]
.save @m.xcolumn.xsa.xin_p1.msky130_fd_pr__nfet_01v8[gmbs] @m.xcolumn.xsa.xin_n1.msky130_fd_pr__nfet_01v8[id]
.save @m.xcolumn.xsa.xin_n1.msky130_fd_pr__nfet_01v8[gm] @m.xcolumn.xsa.xin_n1.msky130_fd_pr__nfet_01v8[gmbs]
.save @m.xcolumn.xsa.xln.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcolumn.xsa.xlp.msky130_fd_pr__nfet_01v8_lvt[id]

.control
tran 5p 14n
let sae_half = 0.5*v(vdd)[0]

* SAMPLE AT SAE
* As sae rises the tail first discharges the common source from its reset
* level, and the pair carries almost nothing. The operating point is taken
* once the four pair fingers carry 80 % of the tail current, 0.1 to 0.5 ns
* after sae's 50 % crossing, with the pair drains still well above the
* latch onset.
meas tran t_sae when v(sae)=$&sae_half rise=1
let itail = @m.xcolumn.xsa.xtail.msky130_fd_pr__nfet_01v8[id]
let gmtail = @m.xcolumn.xsa.xtail.msky130_fd_pr__nfet_01v8[gm]
let gmbtail = @m.xcolumn.xsa.xtail.msky130_fd_pr__nfet_01v8[gmbs]
let ipair = @m.xcolumn.xsa.xin_p1.msky130_fd_pr__nfet_01v8[id]
let gmpair = @m.xcolumn.xsa.xin_p1.msky130_fd_pr__nfet_01v8[gm]
let gmbpair = @m.xcolumn.xsa.xin_p1.msky130_fd_pr__nfet_01v8[gmbs]
* Both sides count, because leakage and kickback part the bitlines a little.
let ipair_n = @m.xcolumn.xsa.xin_n1.msky130_fd_pr__nfet_01v8[id]
let gmpair_n = @m.xcolumn.xsa.xin_n1.msky130_fd_pr__nfet_01v8[gm]
let gmbpair_n = @m.xcolumn.xsa.xin_n1.msky130_fd_pr__nfet_01v8[gmbs]
let share = 2*(ipair+ipair_n)-0.8*itail
meas tran t_op when share=0 rise=1 td=t_sae
meas tran i_tail find itail at=t_op
meas tran gm_tail find gmtail at=t_op
meas tran gmb_tail find gmbtail at=t_op
meas tran i_pair find ipair at=t_op
meas tran gm_pair find gmpair at=t_op
meas tran gmb_pair find gmbpair at=t_op
meas tran i_pair_n find ipair_n at=t_op
meas tran gm_pair_n find gmpair_n at=t_op
meas tran gmb_pair_n find gmbpair_n at=t_op
meas tran vs find v(xcolumn.xsa.cs) at=t_op
meas tran vtail find v(xcolumn.xsa.ntail) at=t_op
meas tran vdrain find v(xcolumn.xsa.xn) at=t_op
meas tran vbn_sae find v(vbn) at=t_op
meas tran rbl_sae find v(rbl) at=t_op

* LATCH ONSET
* VD is the pair drains' mean when each latch nfet carries 0.8 uA, its
* specific current (inversion level 1 at 200 nA a square, the lvt nfet at
* 2.0/0.5 between ss_cold and tt). The pair is read at the same instant.
let latch = @m.xcolumn.xsa.xln.msky130_fd_pr__nfet_01v8_lvt[id]+@m.xcolumn.xsa.xlp.msky130_fd_pr__nfet_01v8_lvt[id]
let onset = latch-1.6e-6
meas tran t_onset when onset=0 rise=1 td=t_op
meas tran vd find v(xcolumn.xsa.xn) at=t_onset
meas tran vdp find v(xcolumn.xsa.xp) at=t_onset
meas tran vs_onset find v(xcolumn.xsa.cs) at=t_onset
meas tran gm_onset find gmpair at=t_onset
meas tran gmb_onset find gmbpair at=t_onset
meas tran i_onset find ipair at=t_onset
meas tran sae_op find v(sae) at=t_op
meas tran rbl_onset find v(rbl) at=t_onset

* FIGURES
* The slope factor is taken from the device itself as 1 + gmbs/gm, the
* all-region model's n at that bias.
meas tran ut_k find v(ut) at=t_op
let n_tail = 1+gmb_tail/gm_tail
* The pair's level is that of its two sides together: at ff_hot kickback
* parts the leaking bitlines by a few mV by this instant, which moves one
* side's current by about 1.5 % either way, while the row asks for the pair
* at equal inputs.
let n_pair = 1+(gmb_pair+gmb_pair_n)/(gm_pair+gm_pair_n)
let n_onset = 1+gmb_onset/gm_onset
let gmid_tail = gm_tail/i_tail
let gmid_pair = (gm_pair+gm_pair_n)/(i_pair+i_pair_n)
let gmid_onset = gm_onset/i_onset
let if_tail = (2/(n_tail*ut_k*gmid_tail)-1)^2-1
let if_pair = (2/(n_pair*ut_k*gmid_pair)-1)^2-1
let n_rbl = 1+gmb_pair/gm_pair
let n_rblb = 1+gmb_pair_n/gm_pair_n
let if_rbl = (2/(n_rbl*ut_k*gm_pair/i_pair)-1)^2-1
let if_rblb = (2/(n_rblb*ut_k*gm_pair_n/i_pair_n)-1)^2-1
let if_onset = (2/(n_onset*ut_k*gmid_onset)-1)^2-1
let vdsat_tail_mv = 1000*ut_k*(sqrt(1+if_tail)+3)
let vdsat_pair_mv = 1000*ut_k*(sqrt(1+if_onset)+3)
let i_tail_ua = 1e6*i_tail
let vs_mv = 1000*vs
let vtail_mv = 1000*vtail
let vsw_mv = 1000*(vs-vtail)
let vdrain_op_mv = 1000*vdrain
let vd_mv = 500*(vd+vdp)
let vs_onset_mv = 1000*vs_onset
let vbn_mv = 1000*vbn_sae
let rbl_sae_mv = 1000*rbl_sae
let rbl_onset_mv = 1000*rbl_onset
let side_op_ua = 2e6*i_pair
let side_onset_ua = 2e6*i_onset
let sae_op_mv = 1000*sae_op
let t_op_ps = 1e12*(t_op-t_sae)
let t_onset_ps = 1e12*(t_onset-t_sae)
let vs_margin_mv = vtail_mv-vdsat_tail_mv
let vd_margin_mv = vd_mv-vs_onset_mv-vdsat_pair_mv
echo "i_tail_ua = $&i_tail_ua"
echo "if_pair = $&if_pair"
echo "if_rbl = $&if_rbl"
echo "if_rblb = $&if_rblb"
echo "if_tail = $&if_tail"
echo "n_pair = $&n_pair"
echo "gmid_pair = $&gmid_pair"
echo "vs_mv = $&vs_mv"
echo "vtail_mv = $&vtail_mv"
echo "vsw_mv = $&vsw_mv"
echo "vdrain_op_mv = $&vdrain_op_mv"
echo "vbn_mv = $&vbn_mv"
echo "rbl_sae_mv = $&rbl_sae_mv"
echo "rbl_onset_mv = $&rbl_onset_mv"
echo "sae_op_mv = $&sae_op_mv"
echo "vdsat_tail_mv = $&vdsat_tail_mv"
echo "vd_mv = $&vd_mv"
echo "vs_onset_mv = $&vs_onset_mv"
echo "vdsat_pair_mv = $&vdsat_pair_mv"
echo "t_op_ps = $&t_op_ps"
echo "t_onset_ps = $&t_onset_ps"
echo "vs_margin_mv = $&vs_margin_mv"
echo "vd_margin_mv = $&vd_margin_mv"

* FOR TOOLS/ACM.PY
* The post script reads these from the run folder.
echo "i_tail_ua $&i_tail_ua" > sa_op_figures.txt
echo "side_op_ua $&side_op_ua" >> sa_op_figures.txt
echo "side_onset_ua $&side_onset_ua" >> sa_op_figures.txt
echo "vd_mv $&vd_mv" >> sa_op_figures.txt
echo "rbl_sae_mv $&rbl_sae_mv" >> sa_op_figures.txt
echo "rbl_onset_mv $&rbl_onset_mv" >> sa_op_figures.txt
echo "sae_op_mv $&sae_op_mv" >> sa_op_figures.txt
echo "vs_margin_mv $&vs_margin_mv" >> sa_op_figures.txt
echo "vd_margin_mv $&vd_margin_mv" >> sa_op_figures.txt
.endc
.end
