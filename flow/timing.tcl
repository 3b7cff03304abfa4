# CORNER
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
# The kit's Calibre-derived rules replace the flow's nominal ones: max RC
# goes with the slow corner and min RC with the fast one.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RC_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# CONSTRAINTS
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# REPORTS
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# CLOCK CROSSINGS
# The worst setup path of each crossing between register domains, or none
# when the crossing has no constrained path.
set clocks {trig_top trig_min ready}
foreach launch $clocks {
  foreach capture $clocks {
    if {$launch eq $capture} continue
    set paths [find_timing_paths -path_delay max -sort_by_slack -from [all_registers -clock $launch] \
                   -to [all_registers -clock $capture]]
    if {[llength $paths] == 0} {
      puts "crossing $launch $capture none"
    } else {
      puts [format "crossing %s %s %.4f" $launch $capture [get_property [lindex $paths 0] slack]]
    }
  }
}
