# FINAL LAYOUT AT BOTH CORNERS
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
read_db $results/6_final.odb
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_sdc $::env(SDC_FILE)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CONSTRAINTS
check_setup -verbose > $reports/slack_check_setup.rpt

# WORST PATH OF EACH GROUP
# Setup includes recovery and hold includes removal, at the registers that rst_n clears.
set table [open $reports/slack.rpt w]
puts $table "corner check slack_ns endpoint"
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    foreach path [find_timing_paths -path_delay $side -scenes $corner -group_path_count 1] {
      set endpoint [get_full_name [get_property $path endpoint]]
      puts $table "$corner $check [get_property $path slack] $endpoint"
    }
  }
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded
}
close $table
