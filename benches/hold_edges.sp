hold edges from control_driver after those of clk, with the sequencer's latch gates as load
.include build/sequencer/sequencer.spice
.include build/kit/bench_cells.spice
.option klu

* SUPPLIES
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}
vvbench vbench 0 {vdd}

* CLOCK
vclk_source clk_source 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
xclk_buffer clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2

* SEQUENCER AND CONTROL
* Idle inputs: hold's load is the 23 latch gates whatever is latched.
xseq clk vddl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hold
+ rd_q wr_q bias_en a_l0 a_l1 a_l2 a_l3 d_l0 d_l1 d_l2 d_l3 d_l4 d_l5 d_l6 d_l7 d_l8 d_l9
+ d_l10 d_l11 d_l12 d_l13 d_l14 d_l15 vddl 0 sequencer
xcontrol clk rd_q wr_q 0 pre_n rd_en wr_en hold sae_keep vdd 0 control_driver

.control
set num_threads=1
save v(vdd) v(clk) v(hold)
tran 10p 26n
let half = v(vdd)[0] / 2
meas tran clk_rise when v(clk)=half rise=1
meas tran hold_rise when v(hold)=half rise=1
meas tran clk_fall when v(clk)=half fall=1
meas tran hold_fall when v(hold)=half fall=1
let low = v(vdd)[0] * 0.2
let high = v(vdd)[0] * 0.8
meas tran rise_low when v(hold)=low rise=1
meas tran rise_high when v(hold)=high rise=1
meas tran fall_high when v(hold)=high fall=1
meas tran fall_low when v(hold)=low fall=1
let hold_rise_ns = 1e9 * (hold_rise - clk_rise)
let hold_fall_ns = 1e9 * (hold_fall - clk_fall)
let hold_rise_slew_ns = 1e9 * (rise_high - rise_low)
let hold_fall_slew_ns = 1e9 * (fall_low - fall_high)
echo "hold_rise_ns = $&hold_rise_ns"
echo "hold_fall_ns = $&hold_fall_ns"
echo "hold_rise_slew_ns = $&hold_rise_slew_ns"
echo "hold_fall_slew_ns = $&hold_fall_slew_ns"
.endc
.end
