proc figure {name value} {
  puts "figure $name $value"
}

# DESIGN
read_liberty $::env(UT_LIBERTY)
read_db $::env(UT_RESULTS)/6_final.odb

# PARASITICS
# The kit's rules for OpenRCX are nominal. The slow corner scales resistance and
# capacitance up by UT_RC_FACTOR and the fast corner down, to stand in for the max
# and min RC corners, which lie about 11% from nominal.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(UT_RCX_RULES)
adjust_rc -res_factor $::env(UT_RC_FACTOR) -cc_factor $::env(UT_RC_FACTOR) \
  -gndc_factor $::env(UT_RC_FACTOR)
write_spef $::env(UT_SPEF)
read_spef $::env(UT_SPEF)

# CONSTRAINTS
# The output loads set in the SDC are only timed once the SPEF is read again.
set ::clock_tree_built 1
read_sdc $::env(UT_SDC_FILE)
read_spef $::env(UT_SPEF)

# TIMING
# Max slack covers setup and recovery checks, min slack hold and removal checks.
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_clock_latency

foreach {name side} {setup_slack_ns max hold_slack_ns min} {
  set slack [sta::worst_slack_cmd $side]
  if {abs($slack) > 1e-3} {
    error "no constrained path for $name"
  }
  figure $name [format %.4f [expr {$slack * 1e9}]]
}

# ANTENNAS
set antenna_nets [check_antennas -report_file $::env(UT_REPORTS)/antenna.rpt]
if {![string is integer -strict $antenna_nets]} {
  error "check_antennas gave no count"
}
figure antenna_nets $antenna_nets

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    puts "unrouted: [$net getName]"
    incr unrouted
  }
}
figure unrouted_nets $unrouted
