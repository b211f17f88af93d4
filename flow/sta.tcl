# sta.tcl -- timing of the routed logic at one Liberty corner (OpenROAD's OpenSTA), run by
# benches/flow.py once for each corner, one corner loaded at a time:
#   openroad -no_splash -exit flow/sta.tcl      with, in the environment,
#   SPL_CORNER (slow | fast), SPL_LIB (that corner's Liberty), SPL_ODB (the flow's 6_final.odb),
#   SPL_SPEF (the flow's 6_final.spef, OpenRCX), SPL_SDC (flow/spiloc_ctrl.sdc), SPL_OUT (a folder)
#   and, at one corner only, SPL_PWR_V (where to write the netlist with supplies, for LVS).
# It prints lines "spl NAME = VALUE" that the bench reads, and the reports behind them in
# SPL_OUT/sta_CORNER.rpt. Any error stops it with a non-zero exit (openroad -exit).

foreach v {SPL_CORNER SPL_LIB SPL_ODB SPL_SPEF SPL_SDC SPL_OUT} {
  if {![info exists ::env($v)] || $::env($v) eq ""} { error "sta.tcl: $v is not set" }
}
set corner $::env(SPL_CORNER)
read_db $::env(SPL_ODB)
# the database holds the flow's two corners; this session loads one Liberty alone
read_liberty $::env(SPL_LIB)
set ::clock_tree_built 1
source $::env(SPL_SDC)
read_spef $::env(SPL_SPEF)

set rpt $::env(SPL_OUT)/sta_$corner.rpt
set digits 4
# every net with a load must be annotated by the extraction
report_parasitic_annotation -report_unannotated > $rpt.annotation
check_setup -verbose > $rpt.check_setup
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits $digits > $rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits $digits >> $rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits $digits >> $rpt

puts "spl corner = $corner"
puts "spl setup_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "spl hold_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
puts "spl setup_violations = [sta::endpoint_violation_count max]"
puts "spl hold_violations = [sta::endpoint_violation_count min]"
puts "spl max_slew_violations = [sta::max_slew_violation_count]"
puts "spl max_cap_violations = [sta::max_capacitance_violation_count]"
puts "spl max_fanout_violations = [sta::max_fanout_violation_count]"
puts "spl clocks = [llength [all_clocks]]"
# instances that are logic (fill and tap cells aside)
set ninst 0
foreach i [[ord::get_db_block] getInsts] {
  if {![regexp {__(fill|tapvpwrvgnd)_[0-9]+$} [[$i getMaster] getName]]} { incr ninst }
}
puts "spl instances = $ninst"

if {[info exists ::env(SPL_PWR_V)] && $::env(SPL_PWR_V) ne ""} {
  # the flow's final netlist with supply pins; fill and tap cells left out, as the kit's Netgen
  # setup ignores them on the layout side (decaps and diodes stay on both sides)
  set phys {}
  foreach lib [[ord::get_db] getLibs] {
    foreach m [$lib getMasters] {
      if {[regexp {__(fill|tapvpwrvgnd)_[0-9]+$} [$m getName]]} { lappend phys [$m getName] }
    }
  }
  write_verilog -include_pwr_gnd -remove_cells $phys $::env(SPL_PWR_V)
  puts "spl pwr_netlist = $::env(SPL_PWR_V)"
}
