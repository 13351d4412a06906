# tansy_logic routed figures

# Read the routed block at three corners
define_corners slow fast typ
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_liberty -corner typ $::env(TYP_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [get_clocks clk]
read_spef $::env(RESULTS_DIR)/6_final.spef
report_parasitic_annotation
check_setup -verbose

# Report the worst slack of each corner, derated, in ns
foreach {corner check} {slow max slow min fast max fast min} {
  set slack [sta::worst_slack_scene [sta::find_scene $corner] $check]
  puts [format "report: slack %s %s %.4f" $corner $check [expr {$slack * 1e9}]]
}

# Count antenna nets and signal nets left without wires
puts "report: antenna_nets [ant::antenna_violation_count]"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ni {SIGNAL CLOCK}} {
    continue
  }
  set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$terms > 1 && [$net getWire] eq "NULL"} {
    puts "report: unrouted net [$net getName]"
    incr unrouted
  }
}
puts "report: unrouted_nets $unrouted"

# Write the line paths of each corner without derates, for the bridge delays
unset_timing_derate
foreach corner {slow typ fast} {
  foreach edge {rise fall} {
    report_checks -path_delay max -scenes $corner -${edge}_to [get_ports {out_vec[*]}] \
      -group_path_count 30 -endpoint_path_count 1 -format json \
      > $::env(WORK_DIR)/lines_${corner}_${edge}.json
  }
}

# Report the power of the tone's activity at the typical corner
read_vcd -scope activity_tb/dut $::env(VCD_FILE)
report_activity_annotation
report_power -scene typ -format json > $::env(WORK_DIR)/power_typ.json

# Report the power in standby: EN low, CLK running, the tone on D
read_vcd -scope activity_tb/dut $::env(STANDBY_VCD_FILE)
report_activity_annotation
report_power -scene typ -format json > $::env(WORK_DIR)/power_standby_typ.json
puts "report: done"
