# Worst slack of the routed zc_cal at one corner, or its parasitics

set mode $::env(TIMING_MODE)
read_db $::env(TIMING_ODB)

if { $mode == "extract" } {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::env(TIMING_RULES)
  write_spef $::env(TIMING_SPEF)
  exit
}

set corner $::env(TIMING_CORNER)
foreach library $::env(TIMING_LIBERTY) {
  read_liberty $library
}
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

puts "check_setup:"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "check_setup done"

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3

# Figures, one a line, for run.py
puts [format "timing %s setup_ns %.4f" $corner [sta::worst_slack -max]]
puts [format "timing %s hold_ns %.4f" $corner [sta::worst_slack -min]]
puts [format "timing %s endpoints %d" $corner [llength [sta::endpoints]]]
exit
