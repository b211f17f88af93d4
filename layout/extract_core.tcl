# spiloc_vco_core: the project's own extraction of the drawn core, with parallel devices merged.
# Run (from the project root):  make extract   (after make layout)
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract_core.tcl
# Reads build/layout/spiloc_vco_core.gds and writes build/layout/spiloc_vco_core_merged.spice (never
# committed): the flattened cell, capacitance only (as signoff's parasitics "c"), every finger of a
# device merged into one instance with M (ext2spice merge conservative: same terminals, same size),
# ports in the schematic's order. Every transient evaluates each MOS instance, so the 455 fingers of
# the drawing cost about six times the schematic's 69 devices (a 10 ns transient of the core at ss:
# 14.9 s against 2.3 s); merged, the netlist has the schematic's 69 MOS and all of Magic's
# capacitance (layout/cap_total.py compares it with signoff's own extraction).
# Flattened first: a hierarchical extraction lost about 3 % of the coupling capacitance.
# The inner nets the benches probe (VS, VCV, VBH, GP/GN, DP/DN, BD) are labelled by the layout
# script, so that this netlist names them as the schematic does.

set TOP spiloc_vco_core
set OUT build/layout
file mkdir $OUT/ext
gds read $OUT/$TOP.gds
# the flat copy takes the cell's own name, so that the netlist's subcircuit is spiloc_vco_core
cellname rename $TOP ${TOP}_hier
load ${TOP}_hier
select top cell
flatten $TOP
load $TOP
# the port labels become ports again (GDS keeps the labels, not their port order); findlabel
# prints a box warning under the null display, and the port is made all the same
set i 0
foreach p {VDD VSS TP TN VCTRL VB_VAR AMP4 AMP3 AMP2 AMP1 AMP0 BAND3 BAND2 BAND1 BAND0 PD} {
  incr i
  select clear
  findlabel $p
  port make $i
}
select top cell
extract path $OUT/ext
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge conservative
ext2spice subcircuit top on
ext2spice -p $OUT/ext -o $OUT/${TOP}_merged.spice
puts "EXTRACTED $OUT/${TOP}_merged.spice"
quit -noprompt
