set results $::env(RESULTS)
set lib $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
foreach corner {slow fast} {
  read_spef -corner $corner $results/6_final.spef
}
set_propagated_clock [all_clocks]

# cell count, fillers left out
set cells [get_cells -filter "ref_name !~ sg13g2_fill*" *]
puts [format "# %d cells placed, %d of them flip-flops" [llength $cells] [llength [all_registers -cells]]]

# registers with no clock, unconstrained endpoints, loops: listed in the log
check_setup -verbose

# detailed routing's violations, as the flow's route step counted them
set fh [open $::env(LOGS)/5_2_route.json]
set json [read $fh]
close $fh
if {![regexp {"detailedroute__route__drc_errors":\s*([0-9]+)} $json -> violations]} {
  error "no detailedroute__route__drc_errors in 5_2_route.json"
}

set setup {}
set hold {}
foreach corner {slow fast} {
  set s [worst_slack -max -corner $corner]
  set h [worst_slack -min -corner $corner]
  puts [format "# %s: worst setup slack %.4f ns, worst hold slack %.4f ns" $corner $s $h]
  lappend setup $s
  lappend hold $h
}
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3
puts "route_violations = $violations"
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
