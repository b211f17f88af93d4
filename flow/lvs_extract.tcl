# lvs_extract.tcl -- Magic's extraction of the flow's final GDS for LVS (the kit's sky130A.tech),
# run by benches/flow.py:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/lvs_extract.tcl
# with SPL_GDS, SPL_TOP and SPL_OUT in the environment. Writes SPL_OUT/SPL_TOP.spice (standard
# cells as subcircuits of their extracted transistors) for Netgen; exits 1 on error.
if {[catch {
  gds read $::env(SPL_GDS)
  load $::env(SPL_TOP)
  select top cell
  cd $::env(SPL_OUT)
  # connectivity only (no capacitance or resistance): LVS needs none, and the coupling
  # capacitance of the routed block took 11 minutes
  extract no all
  extract do local
  extract all
  ext2spice lvs
  ext2spice -o $::env(SPL_OUT)/$::env(SPL_TOP).spice $::env(SPL_TOP)
  puts "spl extracted = $::env(SPL_OUT)/$::env(SPL_TOP).spice"
} msg]} {
  puts "spl error: $msg"
  exit 1
}
quit -noprompt
