# =====================================================================================================
# constraint.sdc: controller timing constraints
# =====================================================================================================
# clk = ref/2: at most 246.875 MHz / 2 = 123.4 MHz (8.10 ns)
# fb2 = fb/2: at most 133 MHz (7.52 ns: fvco 8.5 GHz / 64); both timed a little faster
# clocks ideal before the clock tree, propagated once ::clock_tree_built is set
set clk_period 8.1
set fb2_period 7.5

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name fb2 -period $fb2_period [get_ports fb2]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5% derate, early and late, on cells and nets, at every corner.
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# Ports: driven by a 4x buffer, loaded by 10 fF.
set inputs [get_ports {rst_n stby vlo vhi wlate reg_we reg_addr[*] reg_wdata[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk fb2}]
set_load 0.010 [all_outputs]

# The register port and the lock flag are synchronous to clk, which the IP also gives the register
# host: 30% of the period outside on each side, nothing at least.
set regs_in [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock clk -max [expr {0.3 * $clk_period}] $regs_in
set_input_delay -clock clk -min 0.0 $regs_in
set_output_delay -clock clk -max [expr {0.3 * $clk_period}] [get_ports {reg_rdata[*] locked}]
set_output_delay -clock clk -min 0.0 [get_ports {reg_rdata[*] locked}]

# The analog top's controls: no register takes them; they reach the bank, trim, pump, PFD, bias and
# dividers over on-die wires, and must have settled by the next rising edge of clk. The tightest are
# cp_en and pfd_rstb, which move on the falling edge of clk (one ref period before the rising edge
# that moves div_rstb): 1 ns outside covers the wire and the PFD's reset and the pump's switch.
set analog_out [get_ports {band[*] trim[*] icp[*] cp_en pre pfd_rstb bias_en vco_en div_en div_rstb wk[*] wpol fast}]
set_output_delay -clock clk -max 1.0 $analog_out
set_output_delay -clock clk -min 0.0 $analog_out

# Asynchronous inputs: rst_n (asserted asynchronously, released through rt_rstsync), stby, vlo, vhi
# and the wake sampler's wlate (each through a two-flop synchroniser). They keep a bound: timed from
# clk with nothing outside, so the wire to the first stage stays short; a hold or removal check has no meaning on
# them (the synchroniser takes either value).
set async_in [get_ports {rst_n stby vlo vhi wlate}]
set_input_delay -clock clk -max 0.0 $async_in
set_input_delay -clock clk -min 0.0 $async_in
# Asynchronous inputs: no hold or removal check (see above).
set_false_path -hold -from $async_in

# Crossings between clk and fb2 (rt_fbcount): the gate into fb2 (two-flop synchroniser), the
# acknowledge back into clk (two-flop synchroniser), the 12-bit count read in clk only after the
# acknowledge has fallen (the counter has stopped), and the fb2 domain's reset (rt_rstsync on fb2).
# Each keeps a bound of the faster period without the clock latencies; hold has no meaning on them.
# Crossings clk -> fb2: bounded, no hold check.
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fb2] $fb2_period
set_false_path -hold -from [get_clocks clk] -to [get_clocks fb2]
# Crossings fb2 -> clk: bounded, no hold check.
set_max_delay -ignore_clock_latency -from [get_clocks fb2] -to [get_clocks clk] $fb2_period
set_false_path -hold -from [get_clocks fb2] -to [get_clocks clk]
