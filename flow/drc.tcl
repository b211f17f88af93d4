# drc.tcl -- Magic's DRC with the kit's deck (sky130A.tech, style drc(full)) on the flow's final
# GDS, flattened, run by benches/flow.py:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/drc.tcl
# with SPL_GDS (6_final.gds), SPL_TOP (spiloc_ctrl) and SPL_OUT (a folder) in the environment.
# Prints "spl drc_errors = N" and writes each rule's count to SPL_OUT/drc.rpt; exits 1 on error.
# The layout is checked flat: checked as a hierarchy, Magic also counts each standard cell alone
# (its wells without taps, latch-up distance), which the placed tap cells answer in the layout.
if {[catch {
  gds read $::env(SPL_GDS)
  load $::env(SPL_TOP)
  flatten -nolabels spl_flat
  load spl_flat
  select top cell
  drc euclidean on
  drc style drc(full)
  drc check
  drc catchup
  set why [drc listall why]
  set n [drc listall count total]
  set f [open $::env(SPL_OUT)/drc.rpt w]
  puts $f "style drc(full), top $::env(SPL_TOP): $n errors"
  foreach {rule boxes} $why { puts $f "[llength $boxes]\t$rule" }
  close $f
  puts "spl drc_errors = $n"
} msg]} {
  puts "spl error: $msg"
  exit 1
}
quit -noprompt
