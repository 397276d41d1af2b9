# Sign-off timing of the routed sar_ctrl at one corner

set corner $::env(SAR_CTRL_CORNER)
set results $::env(SAR_CTRL_RESULTS)
set sta_recovery_removal_checks_enabled 1

# Load one corner with the routed parasitics
read_liberty $::env(SAR_CTRL_LIBERTY)
read_verilog $results/6_final.v
link_design sar_ctrl
read_spef $results/6_final.spef
set ::sar_ctrl_corner $corner
read_sdc $::env(SAR_CTRL_SDC)
set_propagated_clock [all_clocks]

# Count loaded nets without parasitics
# Half-adder sums that synthesis left open and the tree's dummy loads drive nothing, so they are skipped.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set unannotated 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} {
    continue
  }
  set pin [get_pins -quiet $name]
  if {$pin eq ""} {
    puts "timing: unannotated driver $name is not a pin"
    incr unannotated
    continue
  }
  set net [get_nets -quiet -of_objects $pin]
  if {$net eq "" || $net eq "NULL"} {
    continue
  }
  set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
  set ports [get_ports -quiet [get_full_name $net]]
  if {[llength $loads] + [llength $ports] > 0} {
    puts "timing: no parasitics on [get_full_name $net]"
    incr unannotated
  }
}

# Report the worst paths and the comparator's nets
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -from [get_ports dec] -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_net -digits 4 dec
report_net -digits 4 valid

# Count unconstrained endpoints, unclocked registers and loops
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
set setup_report [sta::redirect_string_end]
puts $setup_report
set setup_problems [regexp -all -line {^Warning} $setup_report]

# Print the figures
proc path_slack {args} {
  set paths [find_timing_paths {*}$args -group_path_count 1]
  if {[llength $paths] == 0} {
    error "no path for $args"
  }
  set worst ""
  foreach path $paths {
    set slack [$path slack]
    if {$worst eq "" || $slack < $worst} {
      set worst $slack
    }
  }
  return [sta::format_time $worst 4]
}

proc net_ff {name kind} {
  sta::redirect_string_begin
  report_net -digits 5 $name
  set text [sta::redirect_string_end]
  if {![regexp "$kind capacitance: (\[0-9.\]+)(-(\[0-9.\]+))?" $text -> low - high]} {
    error "no $kind capacitance for $name"
  }
  if {$high eq ""} {
    set high $low
  }
  return [format %.2f [expr {1000 * $high}]]
}

puts "unannotated_nets = $unannotated"
puts "setup_problems = $setup_problems"
puts "setup_slack_ns = [path_slack -path_delay max]"
puts "hold_slack_ns = [path_slack -path_delay min]"
puts "dec_slack_ns = [path_slack -from [get_ports dec] -path_delay max]"
puts "dec_hold_slack_ns = [path_slack -from [get_ports dec] -path_delay min]"
puts "dec_pin_ff = [net_ff dec Pin]"
puts "dec_wire_ff = [net_ff dec Wire]"
puts "valid_pin_ff = [net_ff valid Pin]"
puts "valid_wire_ff = [net_ff valid Wire]"
