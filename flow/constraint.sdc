# firmlock_logic: REF, the divided DCO clock and the TDC's done, with the ports as the
# transistor blocks drive and load them. Sourced again after the clock tree (post_cts.tcl).
source /opt/signoff/sdc.tcl

set ref_period 10.0
create_clock -name clk -period $ref_period [get_ports clk]
# in band search div reaches the DCO's highest frequency over 24 (about 228 MHz)
create_clock -name div -period 4.0 [get_ports div]
# done rises at most 8 ns after START (the REF edge): a 10 ns clock whose edge lies 8 ns after clk's
create_clock -name done -period $ref_period -waveform {8.0 13.0} [get_ports done]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load: estimates. Gate capacitance 1.5 fF per um of width at l = 0.13 um (sg13g2_inv_4's
# liberty input capacitance, 11.2 fF, over its 7.44 um of gate); wires at 0.2 fF/um, about 60 um to
# the dco and 40 um to the divider and the tdc, as in spice/pll.sp
set tdc_in [get_ports {arb[*] lap[*] sat_hi sat_lo cnt_s[*] cnt_f[*]}]
set apb_in [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_out [get_ports {prdata[*] pready pslverr}]
set status_out [get_ports {lock lol cal_fail}]
# the tdc's output inverters are 0.6/1.2 um and div678's 0.3/0.6 um: buf_1's last stage is 0.74/1.12 um
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {arb[*] lap[*] sat_hi sat_lo done cnt_s[*] cnt_f[*] div}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {rst_n clk}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $apb_in
# dco_u: 128 switch gates of 0.15 um each (dco.sch), 29 fF, and 12 fF of wire
set_load 0.041 [get_ports {dco_u[*]}]
# dco_s[k]: 2^k switch gates of 0.15 um, 0.23 fF each, and 12 fF of wire
foreach bit {0 1 2 3 4 5 6} {
  set_load [expr {0.012 + 0.00023 * (1 << $bit)}] [get_ports "dco_s\[$bit\]"]
}
# div_m: div678's mode inverter, 0.3 um of gate, and 8 fF of wire
set_load 0.0085 [get_ports {div_m[*]}]
# tdc_lim and tdc_cal: one tdc_inv each (0.9 um); tdc_win: one tdc_nand2 input (0.8 um); 8 fF of wire
set_load 0.0094 [get_ports {tdc_lim[*] tdc_cal}]
set_load 0.0092 [get_ports tdc_win]
set_load 0.010 $apb_out
set_load 0.010 $status_out

# apb and status ports: 35% of the REF period each side, counted from the tree's mean arrival
set apb_delay [expr {0.35 * $ref_period}]
set at_clk [at_mean_arrival clk]
set_input_delay {*}$at_clk -max $apb_delay $apb_in
set_input_delay {*}$at_clk -min 0.0 $apb_in
set_output_delay {*}$at_clk -max $apb_delay [concat $apb_out $status_out]
set_output_delay {*}$at_clk -min 0.0 [concat $apb_out $status_out]
# codes to the dco, divider and tdc settle within the REF period that follows their edge
set analog_out [get_ports {dco_u[*] dco_s[*] div_m[*] tdc_lim[*] tdc_cal tdc_win}]
set_output_delay {*}$at_clk -max 0.0 $analog_out
set_output_delay {*}$at_clk -min 0.0 $analog_out

# the tdc result is latched before done rises and held until the self-reset, at least 0.3 ns
# after done (spice/tdc.sp): valid from 0.3 ns before done's edge at the port to 0.3 ns after it
set_input_delay -clock done -max [expr {$ref_period - 0.3}] [get_ports {arb[*] lap[*] sat_hi sat_lo}]
set_input_delay -clock done -min 0.3 [get_ports {arb[*] lap[*] sat_hi sat_lo}]

# the calibration counts freeze within a REF period of tdc_win falling, and the READ state samples
# them two REF periods (COUNT_SETTLE) after it, so they are timed over two periods
set_input_delay {*}$at_clk -max $ref_period [get_ports {cnt_s[*] cnt_f[*]}]
set_input_delay {*}$at_clk -min 0.0 [get_ports {cnt_s[*] cnt_f[*]}]
set_multicycle_path -setup 2 -from [get_ports {cnt_s[*] cnt_f[*]}]
set_multicycle_path -hold 1 -from [get_ports {cnt_s[*] cnt_f[*]}]

# rst_n is asynchronous: reset_sync releases it in each domain
set_false_path -from [get_ports rst_n]

# div to clk is a gray count into a two-flop synchroniser: bound its skew to one div period
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks div] -to [get_clocks clk]
set_false_path -hold -from [get_clocks div] -to [get_clocks clk]
