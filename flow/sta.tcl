# ============================================================================
# sta.tcl  Slack of the routed generator at the slow and fast corners
# ============================================================================

# ----------------------------------------------------------------------------
# Libraries and layout
# ----------------------------------------------------------------------------
define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb

set sta_dir $::env(REPORTS_DIR)/sta
file mkdir $sta_dir

# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------
# The platform's rules are nominal, so resistance and capacitance are scaled
# 11 % up at the slow corner and 11 % down at the fast one.
define_process_corner -ext_model_index 0 X
foreach {corner factor} {slow 1.11 fast 0.89} {
  extract_parasitics -ext_model_file $::env(RCX_RULES)
  adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
  write_spef $sta_dir/$corner.spef
}
foreach corner {slow fast} {
  read_spef -corner $corner $sta_dir/$corner.spef
}

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------
# The SPEF is read first because the port delays are placed at the mean
# clock arrival of the built tree.
set ::clock_tree_built 1
source $::env(SDC_FILE)

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
check_setup -verbose > $sta_dir/check_setup.rpt
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width \
  -min_period -violators > $sta_dir/electrical.rpt

set figures [open $sta_dir/slack.txt w]
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -group_path_count 3 \
    -format full_clock_expanded -fields {slew cap fanout} > $sta_dir/$corner.setup.rpt
  report_checks -corner $corner -path_delay min -group_path_count 3 \
    -format full_clock_expanded -fields {slew cap fanout} > $sta_dir/$corner.hold.rpt
  puts $figures "$corner setup [sta::worst_slack -corner $corner -max]"
  puts $figures "$corner hold [sta::worst_slack -corner $corner -min]"
}
close $figures
