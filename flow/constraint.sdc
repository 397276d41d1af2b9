# Himmel-SAR conversion control constraints

set period 166.667

# Comparator edges at the latch outputs from make strongarm-margin (see the note 'Timing of dec against
# valid in the logic's flow')
# Each corner takes the least lead and delays and the slowest edges of its process's runs at its own
# supply, which the latch shares with the logic. The leads and delays come from reruns with valid's
# routed wire alone (25.3 fF) in place of the 30 fF estimate, which leaves out the route from the
# comparator and so gives valid its earliest edge. The longest lead of any run bounds the hold side.
set edges(slow) {lead 1.541 dec_slew 0.829 valid_slew 0.387 latch_delay 2.824 reset_delay 2.871}
set edges(fast) {lead 0.755 dec_slew 0.479 valid_slew 0.241 latch_delay 1.443 reset_delay 1.485}
set dec_lead_longest 1.743

# Pick the corner's edges
# The flow repairs both corners in one session, where an input delay has one value, and takes the slow
# corner's there. The timing bench loads one corner at a time and names it in sar_ctrl_corner.
set corner slow
if {[info exists ::sar_ctrl_corner]} {
  set corner $::sar_ctrl_corner
}
dict with edges($corner) {}

# Clocks
# valid rises when the latch fires on clk's falling edge and falls when clk's rising edge resets it.
# Its delays count from the latch clock at the comparator and leave out the logic's gate ahead of
# latclk, which only moves paths that have half a period.
create_clock -name clk -period $period [get_ports clk]
create_clock -name valid -period $period \
  -waveform [list [expr {$period / 2 + $latch_delay}] [expr {$period + $reset_delay}]] [get_ports valid]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_input_transition $valid_slew [get_ports valid]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Time dec against the valid edge that captures it
# dec settles its lead ahead of that edge, so its delay counts from the edge before. It next moves with
# the following decision, a lead ahead of the next edge, which sets the hold side.
set_input_delay -clock valid -max [expr {$period - $lead}] [get_ports dec]
set_input_delay -clock valid -min [expr {$period - $dec_lead_longest}] [get_ports dec]
set_input_transition $dec_slew [get_ports dec]

# Reset from the SoC, released on clk
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]

# Result to the SoC, sampled on clk
set soc_outputs [get_ports {data[*] data_valid chop_state}]
set_output_delay -clock clk -max [expr {0.2 * $period}] $soc_outputs
set_output_delay -clock clk -min 0 $soc_outputs
set_load 0.01 $soc_outputs

# Analog controls
# Each must settle within the budget after the clock edge that moves it. latclk, win and prst carry clk
# or valid itself, so a max delay serves where an output delay on one edge would pair the wrong edges.
set control_budget 5.0
set clk_controls [get_ports {smp smpb zero zerob chop chopb prst prstb win winb latclk}]
set dac_controls [get_ports {up[*] dn[*]}]
set_output_delay -clock clk 0 $clk_controls
set_output_delay -clock valid 0 $dac_controls
set_max_delay $control_budget -to [concat $clk_controls $dac_controls]

# Estimated loads
# Gate area of the switches driven at 8.4 fF/um2 plus overlap, and the converter netlist's wire
# estimates; up and dn add 30 fF of route across the CDAC.
set_load 0.30 [get_ports smp]
set_load 0.37 [get_ports smpb]
set_load 0.10 [get_ports {chop chopb}]
set_load 0.03 [get_ports {zero zerob prst prstb win winb latclk}]
set_load 0.05 $dac_controls
