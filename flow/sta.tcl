# Routed logic at one corner, with its own extraction: timing, or power from a gate-level trace in lock
set mode $::env(QF_MODE)
set out $::env(QF_OUT)

read_db $::env(QF_ODB)
read_liberty $::env(QF_LIB)
read_sdc $::env(QF_SDC)

# In lock div runs at the reference rate and the serial port is idle; the trace has sclk and le still.
if { $mode == "power" } {
  create_clock -name div -period 10.0 [get_ports div]
  delete_clock [get_clocks {sclk le}]
}

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(QF_RCX)
set_propagated_clock [all_clocks]

# delay of a path segment, from the Q pin of its launching register to its endpoint
proc segment_delay { min_max from to } {
  set path_end [lindex [find_timing_paths -path_delay $min_max -through [get_pins $from] -to [get_pins $to]] 0]
  set path [$path_end path]
  return [expr { [$path arrival] - [[$path start_path] arrival] }]
}

if { $mode == "timing" } {
  puts "quefrac check_setup begin"
  check_setup -verbose
  puts "quefrac check_setup end"

  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
  report_checks -path_delay max -group_path_count 2 -format full_clock_expanded -digits 3 > $out.setup.rpt
  report_checks -path_delay min -group_path_count 2 -format full_clock_expanded -digits 3 > $out.hold.rpt
  report_check_types -max_slew -max_capacitance -max_fanout -violators > $out.electrical.rpt

  # worst setup slack apart from the enable latch, whose slack is zero while it borrows
  set others 1e9
  foreach path_end [find_timing_paths -path_delay max -group_path_count 4 -endpoint_path_count 1] {
    if { ![$path_end is_latch_check] } {
      set others [expr { min($others, [$path_end slack]) }]
    }
  }
  puts [format "setup slack apart from the latch %.4f ns" [expr { $others * 1e9 }]]

  # The enable latches' borrow, from OpenSTA's report of the latest paths to their D, rising and falling, since a
  # latch's slack is zero while it borrows.
  puts "quefrac latch begin"
  foreach to { -rise_to -fall_to } {
    report_checks -path_delay max $to [get_pins sequencer.*_gate.enable_latched*/D] -group_path_count 4 \
      -endpoint_path_count 4 -format full -digits 4
  }
  puts "quefrac latch end"

  # derate as applied: the worst register path's data segment with the SDC's factors, then with none
  set path_end [lindex [find_timing_paths -path_delay max \
    -from [all_registers -edge_triggered -clock_pins] -to [all_registers -edge_triggered -data_pins]] 0]
  set from [get_full_name [[[$path_end path] start_path] pin]]
  set to [get_full_name [[$path_end path] pin]]
  set late [segment_delay max $from $to]
  set early [segment_delay min $from $to]
  unset_timing_derate
  puts [format "quefrac derate late %.6e %.6e" $late [segment_delay max $from $to]]
  puts [format "quefrac derate early %.6e %.6e" $early [segment_delay min $from $to]]
  puts "derate measured from $from to $to"
} elseif { $mode == "power" } {
  read_vcd -scope lock_tb/dut $::env(QF_VCD)
  report_activity_annotation -report_unannotated
  report_power -digits 6
  report_power -instances [get_cells *] -digits 6 > $out.instances.rpt

  # standard cells, without taps and fill
  set cells 0
  set area 0.0
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { [$master getType] == "CORE" } {
      incr cells
      set area [expr { $area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
    }
  }
  puts [format "quefrac cells %d area %.2f" $cells $area]

  check_antennas -report_file $out.antennas.rpt
} else {
  error "unknown mode $mode"
}
