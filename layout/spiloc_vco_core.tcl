# spiloc_vco_core layout: the 4 GHz oscillator core, drawn from the kit's own device generators
# (Magic's sky130 PCells) and wired with straight wires written out below.
# Run (from the project root):  make layout
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/spiloc_vco_core.tcl
# Writes build/layout/spiloc_vco_core.gds. The schematic LVS compares with: cells/spiloc_vco_core.spice.
#
# Floorplan (x = 0 is the tank's axis; the P side at x < 0 is the mirror of the N side at x > 0;
# y = 0 is the top edge, where the coil connects; the coil itself is not drawn):
#   tank bus    TP / TN on metal4 along the top edge, metal5 over its inner 14 um (the coil's ports)
#   centre      the cross pair under the bus, the header array MH in four rows under it (VS between
#               them), its gate GH and its VDD on metal3 spines at its east end
#   bank        beside the pair: four rows of unit cells (one unit MIM, its side set by its bit, with its
#               own 8.4 um switch under it), 8 / 4 / 2 / 1 units for BAND3..0, aligned at the outer end; each
#               column's bottom plates reach the bus on one metal4 tooth; each row's drain line
#               DPk / DNk ends at its own 50 kohm bar just outside the row
#   staircase   under the shorter bank rows: the fixed MIM, its top plate on column 1's tooth
#   varactors   under the bank: the coupling MIMs CV3, CV2, CV1 with a varactor under each, their
#               bottom plates on a lower tank line fed by the fixed MIM's top plate lead; C_loc2 on
#               the axis between the two varactor rows
#   outer edge  the bank's bars, the VSS spine and band gate risers, the varactor gate bars
#   link        metal4 tracks across the cell: the nets between the tank half and the DAC
#   bottom      the DAC, logic and band drivers in eight rows facing four track channels; west of
#               them the nets' joining columns and the input ports; east the reference, filter
#               and ladder resistors and the VCTRL filter's first section
# Routing: device straps on metal2, gates on metal1, vertical risers on metal3 (metal2 from the
# upper row of a channel), horizontal tracks on metal4, the tank on metal4/metal5.

# ------------------------------------------------------------------ size table
# Every size the schematic gives; a size change is made here only (placement follows the boxes).
# mos: {w l m nf} as the schematic gives them (w is the device's width over its nf fingers);
# drawn as m x nf fingers of w / nf in one generated device
array set SZ {
  MP    {4 0.15 20 1}
  MH    {4 1 56 1}     MHD  {4 1 1 1}    MPDH {1 0.15 1 1}   MCF  {5 5 3 1}
  MRS   {1 0.15 1 1}   MPDA {0.42 0.15 1 1}
  MA0   {1 2 15 1}     MA0F {1 2 15 1}    MA0S {1 2 1 1}     MA0W {1 0.15 1 1}
  MB1   {4 1 15 1}     MB1F {4 1 15 1}    MB1S {4 1 2 1}     MB1W {1 0.15 1 1}
  MA2   {1 2 14 1}     MA2F {1 2 14 1}    MA2S {1 2 4 1}     MA2W {1 0.15 1 1}
  MB3   {4 1 20 1}     MB3F {4 1 20 1}    MB3S {4 1 13 1}    MB3W {2 0.15 1 1}
  MA4   {1 2 11 1}     MA4F {1 2 11 1}    MA4S {1 2 19 1}    MA4W {2 0.15 1 1}
  MINVN {0.42 0.15 1 1} MINVP {0.84 0.15 1 1}
  MLS   {2 0.15 1 2}
  MV1   {2.46 0.5 2 1} MV2 {2.46 0.5 1 1}  MV3 {2.46 0.5 5 1}
  MSU   {8.4 0.15 1 2}
  MD0N  {1 0.15 1 1}   MD0P {2 0.15 1 2}
  MDN   {2 0.15 1 2}   MDP  {4 0.15 1 2}
  MU    {0.42 0.15 1 1} ML  {0.42 0.15 1 1}
}
# drawn in parts (LVS adds parallel devices): XCF's 9 fingers as three devices MCF of 3; the
# 38 fingers of XMA4S as two devices MA4S of 19; XMA4 and XMA4F (22 each) as two devices of 11;
# the bank switch XMSPk / XMSNk as 2^k unit switches MSU, one under each unit MIM
# the header array's rows (MH's fingers split evenly between them)
set NHR 4
# MIMs: {w l}, all square. CF, the fixed MIM, keeps its centre and its top edge: a change of its
# size moves nothing else.
array set CZ {
  CF  {7.26 7.26 1 1}    CV1 {7.45 7.45 1 1}  CV2 {7.45 7.45 1 1}  CV3 {12.44 12.44 1 1}
  CLOC {11 11 1 1}
}
# the bank's unit MIM, its side by bit (BAND0..BAND3), drawn once for each of the bit's units
# (1 / 2 / 4 / 8 a side); each unit's bottom-plate strip stays on its column's tooth
array set CBW {0 3.09 1 3.06 2 3.04 3 3.01}
# resistors: {type l count}, count bars side by side (RLOC: the two 1 kohm sections); the other
# bars are drawn one at a time (RV three a side, RB four a side, RL the ladder's two halves)
array set RZ {
  RV   {0p35 50 1}   RB {0p35 50 1}   RL {0p35 50 1}   RR {0p35 30 1}   RLOC {1p41 3.2 2}
  RF   {0p35 40 1}
}
# ------------------------------------------------------------------ drawing primitives
set TOP spiloc_vco_core
drc off
snap internal
cellname create $TOP
load $TOP

proc sn {v} { return [expr {round($v * 200.0) / 200.0}] }
proc R {layer x1 y1 x2 y2} {
  set a [sn [expr {min($x1,$x2)}]]; set b [sn [expr {min($y1,$y2)}]]
  set c [sn [expr {max($x1,$x2)}]]; set d [sn [expr {max($y1,$y2)}]]
  box ${a}um ${b}um ${c}um ${d}um
  paint $layer
}
# horizontal / vertical wire of width w, ends squared out by w/2
proc HW {layer y x1 x2 w} { set h [expr {$w/2.0}]
  R $layer [expr {min($x1,$x2)-$h}] [expr {$y-$h}] [expr {max($x1,$x2)+$h}] [expr {$y+$h}] }
proc VW {layer x y1 y2 w} { set h [expr {$w/2.0}]
  R $layer [expr {$x-$h}] [expr {min($y1,$y2)-$h}] [expr {$x+$h}] [expr {max($y1,$y2)+$h}] }
proc SQ {layer x y s} { set h [expr {$s/2.0}]; R $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# vias with their landing pads (sizes from Magic's sky130 rules)
proc V1 {x y} { SQ m1 $x $y 0.32; SQ m2 $x $y 0.32; SQ via1 $x $y 0.26 }
proc V2 {x y} { SQ m2 $x $y 0.38; SQ m3 $x $y 0.38; SQ via2 $x $y 0.28 }
proc V3 {x y} { SQ m3 $x $y 0.38; SQ m4 $x $y 0.38; SQ via3 $x $y 0.32 }
proc V4 {x y} { SQ m4 $x $y 1.6;  SQ m5 $x $y 1.6;  SQ via4 $x $y 1.18 }
proc STK {x y from to} {
  set L {m1 m2 m3 m4 m5}
  set i0 [lsearch $L $from]; set i1 [lsearch $L $to]
  for {set i $i0} {$i < $i1} {incr i} { V[expr {$i+1}] $x $y }
  # a metal passed through gets a landing of the minimum area (0.24 um2 on metal3 and metal4)
  for {set i [expr {$i0+1}]} {$i < $i1} {incr i} {
    if {$i >= 2} { R [lindex $L $i] [expr {$x-0.19}] [expr {$y-0.33}] [expr {$x+0.19}] [expr {$y+0.33}] } }
}

# ------------------------------------------------------------------ devices
# mos NAME TYPE SZKEY CX CY ORIENT DDIR GDIR : one generated device centred at (CX, CY).
#   ORIENT 0 or h (mirrored about its vertical axis); DDIR up: drain strap in the upper half;
#   GDIR up: gate brought out through the top of the guard ring, which is tied on the other side.
# The generator's own geometry (Magic sky130.tcl): diffusion stripes at a pitch of
# 2 (max(l, 0.185 for nf > 1)/2 + 0.145), drain first; gate contacts 0.275 beyond the diffusion.
proc fsz {key} { global SZ; lassign $SZ($key) w l m nf; return [list [expr {$w/double($nf)}] $l [expr {$m*$nf}]] }
proc mkmos {type key gdir} {
  lassign [fsz $key] w l nf
  set tie [expr {$gdir eq "up" ? "viagb" : "viagt"}]
  return [magic::gencell_makecell sky130::sky130_fd_pr__${type} w $w l $l nf $nf $tie 100]
}
proc ringy {g} { lassign [cellname list property $g FIXED_BBOX] a b c d; return [expr {$d/200.0}] }
proc mos {name type key cx cy orient ddir gdir} {
  global D TOP
  lassign [fsz $key] w l nf
  set g [mkmos $type $key $gdir]
  load $TOP
  box 0 0 0 0
  getcell $g $orient child 0 0 parent [sn $cx]um [sn $cy]um
  identify $name
  select cell $name
  lassign [box values] a b c d
  select clear
  set D($name,bb) [list [expr {$a/200.0}] [expr {$b/200.0}] [expr {$c/200.0}] [expr {$d/200.0}]]
  set sx [expr {$orient eq "h" ? -1 : 1}]
  set he [expr {($nf > 1 && $l < 0.185) ? 0.095 : $l/2.0}]
  set p [expr {2.0*($he + 0.145)}]
  set xs {}
  for {set j 0} {$j <= $nf} {incr j} { lappend xs [expr {$cx + $sx*($j - $nf/2.0)*$p}] }
  set D($name,xs) $xs
  set D($name,fx) {}
  for {set k 0} {$k < $nf} {incr k} { lappend D($name,fx) [expr {$cx + $sx*($k + 0.5 - $nf/2.0)*$p}] }
  set ds [expr {$ddir eq "up" ? 1 : -1}]
  set gs [expr {$gdir eq "up" ? 1 : -1}]
  set D($name,ring) [ringy $g]
  set D($name,cy) $cy
  set D($name,cx) $cx
  set D($name,w) $w
  set D($name,nf) $nf
  set D($name,gs) $gs
  lassign $D($name,bb) bx0 by0 bx1 by1
  # straps
  if {$nf > 1} {
    set off [expr {$w/4.0}]
    set hs [expr {$w >= 2 ? min(1.0, $w/2.0 - 0.3) : 0.3}]
    set yD [expr {$cy + $ds*$off}]
    set yS [expr {$cy - $ds*$off}]
    set dx {}; set sxl {}
    for {set j 0} {$j <= $nf} {incr j} {
      set x [lindex $xs $j]
      if {$j % 2 == 0} { V1 $x $yD; lappend dx $x } else { V1 $x $yS; lappend sxl $x }
    }
    HW m2 $yD [tcl::mathfunc::min {*}$dx] [tcl::mathfunc::max {*}$dx] $hs
    HW m2 $yS [tcl::mathfunc::min {*}$sxl] [tcl::mathfunc::max {*}$sxl] $hs
    set D($name,D) [list $dx $yD m2]
    set D($name,S) [list $sxl $yS m2]
    # source strap also brought out past the ring on the first stripe's side (not for the bank's
    # unit switch, whose inner stripe is its drain)
    set xw [expr {$sx > 0 ? $bx0 - 0.4 : $bx1 + 0.4}]
    if {![info exists ::NOSX] || !$::NOSX} { HW m2 $yS [lindex $sxl 0] $xw $hs }
    set D($name,Sx) [list [list $xw] $yS m2]
  } else {
    # one finger: drain out on metal1 to the left (own frame), source to the right
    set x0 [lindex $xs 0]; set x1 [lindex $xs 1]
    set xl [expr {$sx > 0 ? $bx0 - 0.6 : $bx1 + 0.6}]
    set xr [expr {$sx > 0 ? $bx1 + 0.6 : $bx0 - 0.6}]
    HW m1 $cy $x0 $xl 0.23
    HW m1 $cy $x1 $xr 0.23
    set D($name,D) [list [list $xl] $cy m1]
    set D($name,S) [list [list $xr] $cy m1]
  }
  # gate bars over the contact rows, joined outside the ring when the contacts alternate
  set fx $D($name,fx)
  set f0 [tcl::mathfunc::min {*}$fx]; set f1 [tcl::mathfunc::max {*}$fx]
  set gc [expr {$type eq "pfet_01v8" ? 0.32 : 0.275}]
  set yg [expr {$cy + $gs*($w/2.0 + $gc)}]
  set yo [expr {$cy - $gs*($w/2.0 + $gc)}]
  HW m1 $yg [expr {$f0 - 0.1}] [expr {$f1 + 0.1}] 0.23
  if {$nf == 1} { HW m1 $yo [expr {$f0 - 0.1}] [expr {$f1 + 0.1}] 0.23 }
  if {$nf > 1 && $l < 0.26} {
    set xk [expr {$sx > 0 ? $bx1 + 0.3 : $bx0 - 0.3}]
    HW m1 $yo [expr {min($f0 - 0.05, $xk)}] [expr {max($f1 + 0.05, $xk)}] 0.23
    HW m1 $yg [expr {min($f0 - 0.05, $xk)}] [expr {max($f1 + 0.05, $xk)}] 0.23
    VW m1 $xk $yg $yo 0.23
  }
  # gate brought out through the ring on the gate side, at the last finger
  set xg [lindex $fx end]
  set ye [expr {$gs > 0 ? $by1 + 0.3 : $by0 - 0.3}]
  VW m1 $xg $yg $ye 0.23
  V1 $xg $ye
  set D($name,G) [list [list $xg] $ye m1]
  # tie side (metal1 of the ring, opposite the gate): y of its centre line
  set D($name,tie) [expr {$cy - $gs*$D($name,ring)}]
}
# place a row of devices left to right (in the row's own sense) with their tie rings on one line
#   spec: list of {name type key}; x0 start (outer edge), dir +1/-1, ytie, gap
proc row {spec x0 dir ytie orient ddir gdir {gap 1.0}} {
  global D TOP
  set x $x0
  foreach s $spec {
    lassign $s name type key
    set g [mkmos $type $key $gdir]
    lassign [cellname list property $g FIXED_BBOX] a b c d
    set hw [expr {$c/200.0 + 0.45}]
    set ry [expr {$d/200.0}]
    set gs [expr {$gdir eq "up" ? 1 : -1}]
    set cy [expr {$ytie + $gs*$ry}]
    set cx [expr {$x + $dir*$hw}]
    mos $name $type $key $cx $cy $orient $ddir $gdir
    set x [expr {$cx + $dir*($hw + $gap)}]
  }
  return $x
}

# terminals: pick one or more access points of DEV's T (D, S, G); idx into its list (or "all")
proc pts {dev t {idx 0}} {
  global D
  lassign $D($dev,$t) xl y lay
  if {$idx eq "all"} { set sel $xl } else { set sel {}; foreach i $idx { lappend sel [lindex $xl $i] } }
  set r {}
  foreach x $sel { lappend r [list $x $y $lay] }
  return $r
}
# tracks: a net's horizontal metal4 line at a y; drawn once all its risers are known
proc track {net y {w 0.5}} { global TY TW; set TY($net) $y; set TW($net) $w }
proc addx {net x} { global TX; lappend TX($net) $x }
# riser: metal3 (or metal2 with rl m2) from an access point to the net's track, via to metal4
proc up {net dev t {idx 0} {rl m3}} {
  global TY
  foreach p [pts $dev $t $idx] {
    lassign $p x y lay
    set yt $TY($net)
    if {$rl eq "m3"} {
      STK $x $y $lay m3
      VW m3 $x $y $yt 0.38
      V3 $x $yt
    } else {
      STK $x $y $lay m2
      VW m2 $x $y $yt 0.32
      V2 $x $yt; V3 $x $yt
      R m3 [expr {$x-0.19}] [expr {$yt-0.33}] [expr {$x+0.19}] [expr {$yt+0.33}]
    }
    addx $net $x
  }
}
proc drawtracks {} {
  global TY TX TW
  foreach net [array names TX] {
    set xs $TX($net)
    HW m4 $TY($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $TW($net)
  }
}
# a port label on metal at (x, y) on a layer, with its place in the schematic's port order
set PORTS {VDD VSS TP TN VCTRL VB_VAR AMP4 AMP3 AMP2 AMP1 AMP0 BAND3 BAND2 BAND1 BAND0 PD}
proc lab {net x y layer {s 0.3}} {
  global PORTS
  set h [expr {$s/2.0}]
  box [sn [expr {$x-$h}]]um [sn [expr {$y-$h}]]um [sn [expr {$x+$h}]]um [sn [expr {$y+$h}]]um
  label $net c $layer
  set i [lsearch $PORTS $net]
  if {$i >= 0} {
    port make [expr {$i + 1}]
    port use [expr {$net eq "VDD" ? "power" : ($net eq "VSS" ? "ground" : "signal")}]
    port class inout
  }
}

# resistors: NAME KEY CX CY; nx bars side by side, 0.83 um (0p35) or 1.89 um (1p41) apart;
# each bar's end contacts 1.0 um beyond its body; ends listed west to east
proc res {name key cx cy} {
  global RZ RS TOP
  lassign $RZ($key) t l n
  set g [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$t l $l nx $n guard 0]
  load $TOP
  box 0 0 0 0
  getcell $g child 0 0 parent [sn $cx]um [sn $cy]um
  identify $name
  set p [expr {$t eq "0p35" ? 0.83 : 1.89}]
  set RS($name,x) {}
  for {set k 0} {$k < $n} {incr k} { lappend RS($name,x) [expr {$cx + ($k - ($n-1)/2.0)*$p}] }
  set RS($name,yt) [expr {$cy + $l/2.0 + 1.0}]
  set RS($name,yb) [expr {$cy - $l/2.0 - 1.0}]
  set RS($name,hw) [expr {$n*$p/2.0}]
}

# ================================================================== floorplan
# y = 0 is the top edge (the coil's side); everything lies below it.

# ---- cross pair: XMP1 (TP side) left of the axis, XMP2 mirrored right, at the top edge so that
# the drains reach the tank bus in a few um
set g [mkmos pfet_01v8 MP up]
lassign [cellname list property $g FIXED_BBOX] a b c d
set hwx [expr {$c/200.0}]
set cyc -6.5
set cxc [expr {$hwx + 1.4}]
mos XMP1 pfet_01v8 MP [expr {-$cxc}] $cyc 0 up up
mos XMP2 pfet_01v8 MP $cxc $cyc h up up
set ytie_cp [expr {$cyc - $D(XMP1,ring)}]

# the tank bus (metal4, drawn with the bank) along the top edge, over the pair's drains
set ybus [expr {$cyc + 5.3}]
# drain risers of the cross pair (all drain stripes but the one next to the gate lead)
set nd [llength [lindex $D(XMP1,D) 0]]
set didx {}; for {set i 0} {$i < $nd - 1} {incr i} { lappend didx $i }
track TP $ybus 2.0
track TN $ybus 2.0
up TP XMP1 D $didx
up TN XMP2 D $didx
# cross-coupling: XMP1's gate (TN) on metal4 under the buses, XMP2's gate (TP) on metal3 above it
lassign [lindex [pts XMP1 G] 0] xg1 yge
lassign [lindex [pts XMP2 G] 0] xg2 yge
set xd1 [lindex [lindex $D(XMP1,D) 0] end-1]
set xd2 [lindex [lindex $D(XMP2,D) 0] end-1]
STK $xg1 $yge m1 m4
HW m4 $yge $xg1 $xd2 0.5
V3 $xd2 $yge
set ylb [expr {$yge + 0.9}]
VW m1 $xg2 $yge $ylb 0.23
STK $xg2 $ylb m1 m3
HW m3 $ylb $xg2 $xd1 0.38
# sources: VS, down to its track under the pair
set yvs [expr {$ytie_cp - 1.3}]
track VS $yvs 1.6
set ns [llength [lindex $D(XMP1,S) 0]]
set sidx {}; for {set i 0} {$i < $ns} {incr i 2} { lappend sidx $i }
up VS XMP1 S $sidx
up VS XMP2 S $sidx

# ---- header: MH's fingers in NHR rows of one array under the pair, centred on the axis
# (each row: drains up to VS, gates up to GH, sources down to VDD)
lassign $SZ(MH) w l m nf
set SZ(MHr) [list $w $l [expr {$m/$NHR}] 1]
set g [mkmos pfet_01v8 MHr up]
set ryh [ringy $g]
set yrow [expr {$yvs - 1.4}]
set hr {}
for {set i 1} {$i <= $NHR} {incr i} { lappend hr MH$i }
set MHL [lindex $hr end]
foreach r $hr {
  track GH_$r $yrow 0.5
  set cyh [expr {$yrow - 0.6 - 0.57 - $ryh}]
  mos $r pfet_01v8 MHr 0 $cyh 0 up up
  set nfh [llength [lindex $D($r,S) 0]]
  if {$r ne "MH1"} { track VS_$r [expr {$yrow + 1.1}] 1.0 }
  set vsn [expr {$r eq "MH1" ? "VS" : "VS_$r"}]
  set di {}
  for {set i 0} {$i < [llength [lindex $D($r,D) 0]] - 1} {incr i} {
    set xd [lindex [lindex $D($r,D) 0] $i]; set ok 1
    if {$r eq "MH1"} { foreach p [concat [pts XMP1 S $sidx] [pts XMP2 S $sidx]] { if {abs([lindex $p 0] - $xd) < 0.9} { set ok 0 } } }
    if {$ok} { lappend di $i }
  }
  up $vsn $r D $di
  up GH_$r $r G
  set ytie [expr {$cyh - $ryh}]
  track VDD_$r [expr {$ytie - 0.9}] 1.0
  set si {}; for {set i 0} {$i < $nfh} {incr i} { lappend si $i }
  up VDD_$r $r S $si
  set yrow [expr {$ytie - 3.4}]
}
# the rows' VS, GH and VDD lines joined at the array's ends (metal3 spines)
# the VS spine continues the pair's outermost VS riser down past the header rows
set xe [lindex [lindex $D(XMP1,S) 0] 0]
set xv [expr {[lindex $D(MH1,bb) 2] + 0.6}]
addx VS $xe
foreach r [lrange $hr 1 end] { addx VS_$r $xe; V3 $xe $TY(VS_$r) }
V3 $xe $TY(VS)
VW m3 $xe $yvs $TY(VS_$MHL) 0.6
foreach r $hr { addx GH_$r $xv; addx VDD_$r [expr {$xv + 1.2}] }
VW m3 $xv $TY(GH_MH1) $TY(GH_$MHL) 0.38
foreach r $hr { V3 $xv $TY(GH_$r) }
set xvd [expr {$xv + 1.2}]
foreach r $hr { V3 $xvd $TY(VDD_$r) }
VW m3 $xvd $TY(VDD_MH1) $TY(VDD_$MHL) 0.6
# the header's and the pair's nwell joined into one, tied by each row's ring to VDD
R nwell [lindex $D($MHL,bb) 0] [lindex $D($MHL,bb) 1] [lindex $D($MHL,bb) 2] [lindex $D(XMP1,bb) 3]
R nwell [lindex $D(XMP1,bb) 0] [lindex $D(XMP1,bb) 1] [lindex $D(XMP2,bb) 2] [lindex $D(XMP1,bb) 3]
foreach r $hr {
  HW m1 $D($r,tie) [lindex $D($r,bb) 0] [lindex $D($r,bb) 2] 0.23
  foreach xx [list [expr {[lindex $D($r,bb) 0]+0.6}] [expr {[lindex $D($r,bb) 2]-0.6}]] {
    STK $xx $D($r,tie) m1 m3
    VW m3 $xx $D($r,tie) $TY(VDD_$r) 0.38
    V3 $xx $TY(VDD_$r); addx VDD_$r $xx
  }
}
set yhb $TY(VDD_$MHL)

# ---- bank: unit cells in rows; P side (s = -1, generators mirrored "h") and N side (s = +1).
# A unit cell in its own frame (x outward, origin the MIM's): MIM at (0, 0), its top plate (DPk)
# down a metal4 lead to a via stack at (-0.73, -3.2), the unit switch under it (inner stripe = drain
# = DPk strap at that y, outer stripes = VSS strap 2.1 lower, gate out at the bottom onto the row's
# BDk line); the bottom plate's metal4 strip (x UTX, 2.095 at 2.85 um) is the column's tooth up to the bus.
# UPX: the column pitch keeps a unit's MIM 1.34 um from the next unit's bottom plate (capm.11) for
# units up to 3.10 um; the stack 3.2 um under the MIM's centre keeps its metal3 1.2 um from the
# bottom plate (capm.2b_a) up to 3.22 um
set UPX 6.1
set UPY 8.6
set UXB 16.0
set UY0 -4.0
set bits {3 2 1 0}
# the teeth sit on the widest unit's strip (UTX); a narrower unit's cell moves out by half the
# difference, so that its strip lies on the same tooth (its top plate still covers the lead)
set CBMAX 0
foreach k {0 1 2 3} {
  set UG($k) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $CBW($k) l $CBW($k) nx 1 ny 1]
  if {$CBW($k) > $CBMAX} { set CBMAX $CBW($k) }
}
set UTX [expr {$CBMAX/2.0 + 0.67}]
proc unit {name s ux uy k} {
  global UG TOP D CBW CBMAX
  set o [expr {$s < 0 ? "h" : "0"}]
  load $TOP
  box 0 0 0 0
  set uo [expr {$ux + $s*($CBMAX - $CBW($k))/2.0}]
  getcell $UG($k) $o child 0 0 parent [sn $uo]um [sn $uy]um
  identify $name
  set xa [expr {$ux - $s*0.73}]
  set yd [expr {$uy - 3.2}]
  R m4 [expr {$xa-0.3}] [expr {$yd-0.19}] [expr {$xa+0.3}] [expr {$uy-0.5}]
  V3 $xa $yd; V2 $xa $yd
  R m3 [expr {$xa-0.19}] [expr {$yd-0.5}] [expr {$xa+0.19}] [expr {$yd+0.19}]
  set ::NOSX 1
  mos ${name}s nfet_01v8 MSU $xa [expr {$yd-1.05}] $o down down
  set ::NOSX 0
  # the ring's tie (metal1 on its top side) down the inner side to the VSS strap
  set yv [expr {$yd - 2.1}]
  set xt [expr {$xa - $s*1.05}]
  VW m1 $xt [expr {$D(${name}s,tie)}] $yv 0.23
  V1 $xt $yv
  V2 $xa $yv
  return [list $xa $yd $yv [lindex [lindex $D(${name}s,G) 0] 0] [lindex $D(${name}s,G) 1]]
}
set RBX {}
foreach side {P N} s {-1 1} {
  foreach r {0 1 2 3} k $bits {
    set n [expr {1 << $k}]
    set uy [expr {$UY0 - $r*$UPY}]
    set xas {}
    for {set c [expr {8 - $n}]} {$c < 8} {incr c} {
      set ux [expr {$s*($UXB + $c*$UPX)}]
      lassign [unit U${side}${k}_$c $s $ux $uy $k] xa yd yv xg yg
      lappend xas $xa
      set UT($side,$c) [list [expr {$ux + $s*$UTX}] $uy]
    }
    set U($side,$k) [list $xas $yd $yv $yg]
  }
  # the columns' teeth: from each column's lowest unit strip up into the bus
  for {set c 0} {$c < 8} {incr c} {
    lassign $UT($side,$c) xt yt
    R m4 [expr {$xt-0.24}] [expr {$yt-1.565}] [expr {$xt+0.24}] [expr {$ybus}]
  }
}
# the outer end of the bank: one 50 kohm bar a row (top contact on the row's drain line), the
# VSS spine (metal3) joining the rows' VSS lines, the BDk risers (metal3, down to the link
# channel) from the rows' gate lines
set xbo [expr {$UXB + 7*$UPX + 2.355}]
foreach side {P N} s {-1 1} {
  foreach r {0 1 2 3} k $bits {
    lassign $U($side,$k) xas yd yv yg
    # the smallest bit's bar innermost: no drain line crosses another row's bar, and the short
    # rows' lines end soonest
    set xr [expr {$s*($xbo + 1.6 + (3 - $r)*1.0)}]
    set cyr [expr {$yd - [lindex $RZ(RB) 1]/2.0 - 1.0}]
    res RB${side}$k RB $xr $cyr
    STK $xr $yd m1 m2
    set xin [lindex $xas 0]
    HW m2 $yd $xin $xr 0.3
    set xs [expr {$s*($xbo + 6.0)}]
    HW m3 $yv $xin $xs 0.4
    set xb [expr {$s*($xbo + 7.2 + $r*0.8)}]
    HW m2 $yg $xin $xb 0.3
    V2 $xb $yg
    set BDX($side,$k) $xb
  }
  set xs [expr {$s*($xbo + 6.0)}]
  set BVSS($side) $xs
}

# ---- tank bus: metal4 from the pair out over the bank's teeth; metal5 over its inner 14 um only,
# where the coil's ports TP and TN sit (a full-length metal5 added 4 fF a side and nothing the
# bank's Q needs: the bus's metal4 alone is 28 squares, about 1.3 ohm, against the bank's 160 ohm
# reactance at 4 GHz)
set XM5 14.0
foreach side {P N} s {-1 1} {
  R m4 [expr {$s*2.4}] [expr {$ybus-1.0}] [expr {$s*$xbo}] [expr {$ybus+1.0}]
  R m5 [expr {$s*2.4}] [expr {$ybus-1.0}] [expr {$s*$XM5}] [expr {$ybus+1.0}]
  for {set xx 3.4} {$xx < $XM5 - 1.0} {set xx [expr {$xx + 3.0}]} { SQ via4 [expr {$s*$xx}] $ybus 1.18 }
}

# ---- MIM helper: a generated single MIM with its capacitor's centre at (X, Y) in the parent;
# s = -1 mirrors it (P side), so that its bottom-plate via strip lies on the outer side.
# The generator's own geometry: capacitor centre 0.73 um west of the cell origin; bottom-plate
# metal3 0.2 um beyond the capacitor, 1.66 um on the strip's side; the strip (metal4, 0.48 um)
# 1.16 .. 1.64 um beyond the capacitor's edge.
proc mim1 {name w x y s} {
  global TOP M
  set g [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w nx 1 ny 1]
  load $TOP
  box 0 0 0 0
  getcell $g [expr {$s < 0 ? "h" : "0"}] child 0 0 parent [sn [expr {$x + $s*0.73}]]um [sn $y]um
  identify $name
  set h [expr {$w/2.0}]
  set M($name,strip) [expr {$x + $s*($h + 1.4)}]
  set M($name,top) [expr {$y + $h + 0.2}]
  set M($name,bot) [expr {$y - $h - 0.2}]
}

# ---- the fixed MIM in the staircase under bank row 0: capacitor centred on column 1's tooth,
# top edge fixed, so that a change of its size (CZ(CF)) moves nothing else. Its top plate (TP) on
# one metal4 lead up into the tooth and down to the lower tank line; its bottom plate (VSS) east to
# bank row 1's VSS line
set CFX [expr {$UXB + $UPX + $UTX}]
set CFT -13.5
set YLT -38.3
foreach side {P N} s {-1 1} {
  set w [lindex $CZ(CF) 0]
  set x [expr {$s*$CFX}]
  set y [expr {$CFT - $w/2.0 - 0.2}]
  mim1 XCF$side $w $x $y $s
  R m4 [expr {$x-0.3}] [expr {$YLT}] [expr {$x+0.3}] [expr {$UY0 - 1.0}]
  set xs $M(XCF$side,strip)
  set xq [expr {$s*($CFX + 8.4)}]
  HW m4 $y $xs $xq 0.48
  V3 $xq $y
  VW m3 $xq $y [lindex $U($side,2) 2] 0.4
  HW m3 [lindex $U($side,2) 2] $xq [lindex [lindex $U($side,2) 0] 0] 0.4
}

# ---- the varactor row under the bank: coupling MIMs CV3, CV2, CV1 outward from the header, their
# bottom plates (TP) up on their strips to the lower tank line, their top plates (GPk) down to the
# varactor under each; the varactors' channels on VCV, their bodies on VSS; each GPk also goes
# outward on its own metal4 track to its 50 kohm bar at the outer edge
set CVT -39.3
set yvr -56.6
foreach side {P N} s {-1 1} {
  track VCV_$side -60.4 0.5
  track VSS_$side -61.2 0.5
  track GP3_$side -62.2 0.5
  track GP2_$side -63.0 0.5
  track GP1_$side -63.8 0.5
  set xl 14.0
  set xs {}
  foreach k {3 2 1} {
    set w [lindex $CZ(CV$k) 0]
    set xc [expr {$xl + $w/2.0}]
    set y [expr {$CVT - $w/2.0 - 0.2}]
    mim1 XCV$k$side $w [expr {$s*$xc}] $y $s
    set xst $M(XCV$k$side,strip)
    R m4 [expr {$xst-0.24}] $y [expr {$xst+0.24}] $YLT
    lappend xs $xst
    # the varactor under it, gate up into the top plate
    set nm MV$side$k
    mos $nm nfet_01v8 MV$k [expr {$s*$xc}] $yvr [expr {$s < 0 ? "h" : "0"}] up up
    lassign [lindex [pts $nm G] 0] xg ye
    STK $xg $ye m1 m4
    R m4 [expr {$xg-0.3}] [expr {$ye-0.19}] [expr {$xg+0.3}] $y
    up VCV_$side $nm S all
    up VCV_$side $nm D all
    # body tie: the ring's bottom side out past the ring to a VSS riser
    lassign $D($nm,bb) bx0 by0 bx1 by1
    set xo [expr {$s < 0 ? $bx0 - 1.5 : $bx1 + 1.5}]
    HW m1 $D($nm,tie) [expr {$s < 0 ? $bx0 : $bx1}] $xo 0.23
    STK $xo $D($nm,tie) m1 m3
    VW m3 $xo $D($nm,tie) $TY(VSS_$side) 0.38
    V3 $xo $TY(VSS_$side); addx VSS_$side $xo
    # GPk: metal4 jog from the gate stack inward past the ring, metal3 down to its track
    set xi [expr {$s < 0 ? $bx1 + 1.5 : $bx0 - 1.5}]
    HW m4 $ye $xg $xi 0.6
    V3 $xi $ye
    R m3 [expr {$xi-0.19}] [expr {$ye-0.33}] [expr {$xi+0.19}] [expr {$ye+0.33}]
    VW m3 $xi $ye $TY(GP${k}_$side) 0.38
    V3 $xi $TY(GP${k}_$side); addx GP${k}_$side $xi
    set xl [expr {$xl + $w + 1.66 + 0.2 + 1.4}]
  }
  HW m4 $YLT [expr {$s*$CFX}] [lindex $xs end] 0.6
}

# ---- the varactor gate bars at the outer edge (RV3, RV2, RV1 outward), top ends on the GPk tracks
set yrvt -64.6
foreach side {P N} s {-1 1} {
  foreach k {3 2 1} i {0 1 2} {
    set x [expr {$s*($xbo + 11.4 + $i*1.0)}]
    res RV$side$k RV $x [expr {$yrvt - [lindex $RZ(RV) 1]/2.0 - 1.0}]
    STK $x $yrvt m1 m3
    VW m3 $x $yrvt $TY(GP${k}_$side) 0.38
    V3 $x $TY(GP${k}_$side); addx GP${k}_$side $x
    set RVB($side,$k) [list $x $RS(RV$side$k,yb)]
  }
}

# ---- link channel: horizontal metal4 tracks across the whole width between the tank half and
# the DAC; metal3 drops from above land on them, the DAC's nets join them at its west end
set LINK {VSS VDD GH VB_VAR VBV2 BD3 BD2 BD1 BD0 BL3 BL2 BL1 BL0}
set y -65.6
foreach n $LINK { track $n $y 0.5; set y [expr {$y - 0.8}] }
set ylb [expr {$y + 0.8}]
proc drop {net x y {from m3}} {
  # a metal3 drop from (x, y) to the net's link track
  global TY
  if {$from ne "m3"} { STK $x $y $from m3 }
  VW m3 $x $y $TY($net) 0.38
  V3 $x $TY($net); addx $net $x
}
foreach side {P N} s {-1 1} {
  foreach r {0 1 2 3} k $bits {
    drop BL$k [lindex $RS(RB$side$k,x) 0] $RS(RB$side$k,yb) m1
    drop BD$k $BDX($side,$k) [lindex $U($side,$k) 3]
  }
  # the bank's VSS spine, joined by the varactors' VSS track
  drop VSS $BVSS($side) [lindex $U($side,3) 2]
  V3 $BVSS($side) $TY(VSS_$side); addx VSS_$side $BVSS($side)
  foreach k {1 2 3} n {VB_VAR VBV2 VDD} { lassign $RVB($side,$k) x y; drop $n $x $y m1 }
}
# the header's gate and supply spines down to the link
drop GH $xv $TY(GH_$MHL)
drop VDD $xvd $TY(VDD_$MHL)

# ---- C_loc2 on the axis under the header, between the two varactor rows, so that the varactors'
# 2f0 current at VCV closes within a few um: turned a quarter (strip south), its top plate (VCV)
# takes both sides' VCV tracks, its bottom plate (VSS) goes down to the link's VSS track
set w [lindex $CZ(CLOC) 0]
set yc2 [expr {-52.3 - $w/2.0}]
set g [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w nx 1 ny 1]
load $TOP
box 0 0 0 0
getcell $g 90 child 0 0 parent 0um [sn [expr {$yc2 - 0.73}]]um
identify XCLOC2
foreach side {P N} { addx VCV_$side 0.0 }
VW m3 0.0 [expr {$yc2 - $w/2.0 - 1.4}] $TY(VSS) 0.38
V3 0.0 $TY(VSS); addx VSS 0.0

# ---- DAC, logic and band drivers: eight device rows facing four track channels under the link.
# Rows facing a channel: the upper row's gates and drains come down on metal2, the lower row's go
# up on metal3, both to metal4 tracks; back-to-back rows share a supply track. A net on more than
# one track is joined by its own metal3 column west of the rows.
#   rows: {name type tie-side} and devices {inst type key}
set DROWS {
  P1 pfet up   {{MRS pfet_01v8 MRS} {MB1 pfet_01v8 MB1} {MB1F pfet_01v8 MB1F} {MB1S pfet_01v8 MB1S}
                {MB3 pfet_01v8 MB3}}
  N1 nfet down {{MPDA nfet_01v8 MPDA} {MA0 nfet_01v8 MA0} {MA0F nfet_01v8 MA0F} {MA0W nfet_01v8 MA0W}
                {MA0S nfet_01v8 MA0S} {MB1W nfet_01v8 MB1W}}
  N2 nfet up   {{MA2 nfet_01v8 MA2} {MA2F nfet_01v8 MA2F} {MA2W nfet_01v8 MA2W} {MA2S nfet_01v8 MA2S}
                {MB3W nfet_01v8 MB3W}}
  N3 nfet down {{MA4a nfet_01v8 MA4} {MA4b nfet_01v8 MA4} {MA4Fa nfet_01v8 MA4F}
                {MB2N nfet_01v8 MINVN} {MD2N nfet_01v8 MDN} {MU2 nfet_01v8 MU} {ML2 nfet_01v8 ML}}
  N4 nfet up   {{MA4Fb nfet_01v8 MA4F} {MA4W nfet_01v8 MA4W} {MA4S nfet_01v8 MA4S}
                {MB3N nfet_01v8 MINVN} {MD3N nfet_01v8 MDN} {MU3 nfet_01v8 MU} {ML3 nfet_01v8 ML}}
  P2 pfet down {{MB3F pfet_01v8 MB3F} {MB3S pfet_01v8 MB3S} {MHD pfet_01v8 MHD} {MPDH pfet_01v8 MPDH}
                {MCF1 pfet_01v8 MCF} {MPD2 pfet_01v8 MINVP} {MLS pfet_01v8 MLS}}
  P3 pfet up   {{MCF2 pfet_01v8 MCF} {MCF3 pfet_01v8 MCF}
                {MB0P pfet_01v8 MINVP} {MD0P pfet_01v8 MD0P} {MB1P pfet_01v8 MINVP} {MD1P pfet_01v8 MDP}
                {MB2P pfet_01v8 MINVP} {MD2P pfet_01v8 MDP} {MB3P pfet_01v8 MINVP} {MD3P pfet_01v8 MDP}}
  N5 nfet down {{MA4T nfet_01v8 MA4S} {MPD1 nfet_01v8 MINVN}
                {MB0N nfet_01v8 MINVN} {MD0N nfet_01v8 MD0N} {MU0 nfet_01v8 MU} {ML0 nfet_01v8 ML}
                {MB1N nfet_01v8 MINVN} {MD1N nfet_01v8 MDN} {MU1 nfet_01v8 MU} {ML1 nfet_01v8 ML}}
}
# channels: {upper row, lower row}; rows back to back share their supply track
set DCH {c1 {P1 N1} c2 {N2 N3} c3 {N4 P2} c4 {P3 N5}}
# connections: device terminal (D, S, G; index into its stripes) to a net; VDD / VSS go to the
# row's own supply track, every other net to its track in the row's channel
set DCON {
  MRS D 0 RT  MRS G 0 PD  MRS S 0 VDD
  MB1 D 0 NB1  MB1 G 0 NB1  MB1F D 0 NA2  MB1F G 0 NB1  MB1S D 0 DB1  MB1S G 0 NB1
  MB3 D 0 NB3  MB3 G 0 NB3  MB3F D 0 NA4  MB3F G 0 NB3
  MPDA D 0 NA0  MPDA G 0 PD  MPDA S 0 VSS
  MA0 D 0 NA0  MA0 G 0 NA0  MA0F D 0 NB1  MA0F G 0 NA0
  MA0W D 0 NB1  MA0W G 0 AMP0  MA0S G 0 NA0  MA0S S 0 VSS
  MB1W D 0 DB1  MB1W G 0 AMP1  MB1W S 0 NA2
  MA2 D 0 NA2  MA2 G 0 NA2
  MA2F D 0 NB3  MA2F G 0 NA2  MA2W D 0 NB3  MA2W G 0 AMP2  MA2S G 0 NA2
  MB3W D 0 DB3  MB3W G 0 AMP3  MB3W S 0 NA4
  MA4a D 0 NA4  MA4a G 0 NA4  MA4b D 0 NA4  MA4b G 0 NA4
  MA4Fa D 0 VBH  MA4Fa G 0 NA4  MA4Fb D 0 VBH  MA4Fb G 0 NA4  MA4W D 0 VBH  MA4W G 0 AMP4  MA4S D 0 DA4  MA4S G 0 NA4
  MA4T D 0 DA4  MA4T G 0 NA4
  MPD1 D 0 PDB  MPD1 G 0 PD  MPD1 S 0 VSS
  MB3S D 0 DB3  MB3S G 0 NB3
  MHD D 0 VBH  MHD G 0 VBH  MHD S 0 VDD  MPDH D 0 GH  MPDH G 0 PDB  MPDH S 0 VDD
  MCF1 G 0 GH  MCF2 G 0 GH  MCF3 G 0 GH
  MPD2 D 0 PDB  MPD2 G 0 PD  MPD2 S 0 VDD  MLS D 0 VLT  MLS G 0 PD
}
foreach k {0 1 2 3} {
  lappend DCON MB${k}N D 0 BB$k  MB${k}N G 0 BAND$k  MB${k}N S 0 VSS  MD${k}N D 0 BD$k  MD${k}N G 0 BB$k
  lappend DCON MU$k D 0 VB_VAR  MU$k G 0 BB$k  ML$k D 0 BL$k  ML$k G 0 BD$k  ML$k S 0 VSS
  lappend DCON MB${k}P D 0 BB$k  MB${k}P G 0 BAND$k  MB${k}P S 0 VDD  MD${k}P D 0 BD$k  MD${k}P G 0 BB$k
}
# the big devices' sources go to the rail on every stripe
foreach d {MA0 MA0F MA2 MA2F MA2S MA4a MA4b MA4Fa MA4Fb MA4S MA4T} { lappend DCON $d S all VSS }
foreach d {MB1 MB1F MB1S MB3 MB3F MB3S} { lappend DCON $d S all VDD }
# the two-finger drivers' sources (the middle stripe, 0.48 um from the drains) through the
# source strap's end outside the ring
foreach d {MD1N MD2N MD3N} { lappend DCON $d Sx 0 VSS }
foreach d {MLS MD0P MD1P MD2P MD3P} { lappend DCON $d Sx 0 VDD }
foreach d {MCF1 MCF2 MCF3} { lappend DCON $d S all VDD $d D all VDD }
lappend DCON MD0N S 0 VSS

# row of each device, and the nets of each channel (upper row's nets first, shared in the middle)
foreach {rn ty ts devs} $DROWS { set ROWDEV($rn) $devs; set ROWT($rn) [list $ty $ts]
  foreach dv $devs { set ROWOF([lindex $dv 0]) $rn } }
foreach {ch rr} $DCH { lassign $rr ru rl; set CHOF($ru) $ch; set CHOF($rl) $ch
  set nu {}; set nl {}
  foreach {dv t i n} $DCON {
    if {$n eq "VDD" || $n eq "VSS"} continue
    if {$ROWOF($dv) eq $ru && [lsearch $nu $n] < 0} { lappend nu $n }
    if {$ROWOF($dv) eq $rl && [lsearch $nl $n] < 0} { lappend nl $n }
  }
  set l1 {}; set l2 {}; set l3 {}
  foreach n $nu { if {[lsearch $nl $n] < 0} { lappend l1 $n } else { lappend l2 $n } }
  foreach n $nl { if {[lsearch $nu $n] < 0} { lappend l3 $n } }
  set CHN($ch) [concat $l1 $l2 $l3]
}
# a row's height from its tie line to its gate contacts
proc rowh {rn} {
  global ROWDEV ROWT
  set h 0
  foreach dv $ROWDEV($rn) {
    lassign $dv nm ty key
    set g [mkmos $ty $key [expr {[lindex $ROWT($rn) 1] eq "up" ? "down" : "up"}]]
    lassign [cellname list property $g FIXED_BBOX] a b c d
    set h [expr {max($h, 2.0*$d/200.0 + 0.46)}]
  }
  return $h
}
# vertical stack, top down: each channel's upper row ties up to a supply track (shared with the
# row above when of the same type), its lower row ties down to the next
set tp 1.0
set y [expr {$ylb - 1.6}]
set RAILS {}
set rail 0
set prev ""
foreach {ch rr} $DCH {
  lassign $rr ru rl
  set rn [expr {[lindex $ROWT($ru) 0] eq "pfet" ? "VDD" : "VSS"}]
  if {$prev ne $rn} {
    if {$prev ne ""} { set y [expr {$y - 1.2}] }
    track $rn@r$rail $y 0.8; lappend RAILS $rn@r$rail; incr rail
  }
  set RAILOF($ru) [lindex $RAILS end]
  set TIE($ru) [expr {$y - 1.0}]
  set y [expr {$TIE($ru) - [rowh $ru] - 0.6}]
  set CHY($ch) $y
  set y [expr {$y - $tp*[llength $CHN($ch)]}]
  set TIE($rl) [expr {$y + $tp - 0.6 - [rowh $rl]}]
  set y [expr {$TIE($rl) - 1.0}]
  set prev [expr {[lindex $ROWT($rl) 0] eq "pfet" ? "VDD" : "VSS"}]
  track $prev@r$rail $y 0.8; lappend RAILS $prev@r$rail; set RAILOF($rl) $prev@r$rail; incr rail
}
set ydb [expr {$y - 0.4}]
# the rows, all from one west edge
set xD0 -42.0
foreach rn {P1 N1 N2 N3 N4 P2 P3 N5} {
  lassign $ROWT($rn) ty ts
  if {$ts eq "up"} { set dd down } else { set dd up }
  set xend($rn) [row $ROWDEV($rn) $xD0 1 $TIE($rn) 0 $dd $dd 2.0]
}
# each channel's tracks, top down, written out: where a riser of the upper row (metal2, its
# metal3 landing at its track) and one of the lower row (metal3) come within 0.75 um, the upper
# row's net has the higher track (orders worked out by hand from the rows above and checked by drc)
array set CHORD {
  c1 {RT NB3 PD NB1 NA2 DB1 NA0 AMP0 AMP1}
  c2 {NA2 NB3 AMP2 DB3 AMP3 NA4 VBH BB2 BAND2 BD2 VB_VAR BL2}
  c3 {AMP4 DA4 BB3 BAND3 BD3 VB_VAR BL3 VBH NA4 NB3 DB3 GH PDB PD VLT}
  c4 {GH BB2 BAND2 BD2 BB3 BAND3 BD3 BB0 BAND0 BB1 BD0 BAND1 BD1 DA4 NA4 PDB PD VB_VAR BL0 BL1}
}
foreach {ch rr} $DCH {
  if {[lsort $CHORD($ch)] ne [lsort $CHN($ch)]} { error "channel $ch: track order {$CHORD($ch)} is not its nets {$CHN($ch)}" }
  set y $CHY($ch)
  foreach n $CHORD($ch) { track $n@$ch $y 0.46; set y [expr {$y - $tp}] }
}
# one nwell over each pfet row, from its tie line across the row
foreach rn {P1 P2 P3} {
  set devs $ROWDEV($rn)
  set a [lindex [lindex $devs 0] 0]; set b [lindex [lindex $devs end] 0]
  set up [expr {[lindex $ROWT($rn) 1] eq "up"}]
  set yo [expr {$up ? $TIE($rn) - [rowh $rn] + 0.3 : $TIE($rn) + [rowh $rn] - 0.3}]
  # out to the supply track's centre, so that two pfet rows back to back share one well
  R nwell [expr {[lindex $D($a,bb) 0] - 0.2}] [expr {$TIE($rn) + ($up ? 1.0 : -1.0)}] [expr {[lindex $D($b,bb) 2] + 0.2}] $yo
}
# the rows' tie lines, and their ends down (or up) to the row's supply track
foreach rn {P1 N1 N2 N3 N4 P2 P3 N5} {
  set devs $ROWDEV($rn)
  set a [lindex [lindex $devs 0] 0]; set b [lindex [lindex $devs end] 0]
  set x0 [expr {[lindex $D($a,bb) 0] - 1.6}]; set x1 [expr {[lindex $D($b,bb) 2] + 1.6}]
  HW m1 $TIE($rn) $x0 $x1 0.23
  foreach xx [list $x0 $x1] {
    STK $xx $TIE($rn) m1 m3; VW m3 $xx $TIE($rn) $TY($RAILOF($rn)) 0.38
    V3 $xx $TY($RAILOF($rn)); addx $RAILOF($rn) $xx
  }
}
# each supply track also on metal3 over its rows' span, so that the risers of both rows merge
foreach rn {P1 N1 N2 N3 N4 P2 P3 N5} {
  set devs $ROWDEV($rn)
  set a [lindex [lindex $devs 0] 0]; set b [lindex [lindex $devs end] 0]
  lappend RSPAN($RAILOF($rn)) [expr {[lindex $D($a,bb) 0] - 1.8}] [expr {[lindex $D($b,bb) 2] + 1.8}]
}
foreach r [array names RSPAN] { R m3 [tcl::mathfunc::min {*}$RSPAN($r)] [expr {$TY($r) - 0.4}] [tcl::mathfunc::max {*}$RSPAN($r)] [expr {$TY($r) + 0.4}] }
# the connections: the upper row of a channel on metal2, the lower on metal3
foreach {dv t i n} $DCON {
  set rn $ROWOF($dv)
  set ch $CHOF($rn)
  set rl [expr {[lindex [dict get $DCH $ch] 0] eq $rn ? "m2" : "m3"}]
  if {$n eq "VDD" || $n eq "VSS"} { set tr $RAILOF($rn) } else { set tr $n@$ch }
  if {$i eq "all"} { set i {}; for {set j 0} {$j < [llength [lindex $D($dv,$t) 0]]} {incr j} { lappend i $j } }
  up $tr $dv $t $i $rl
}
# short joins inside a row: a drain switch's source to its switched mirror's drain (DA0, DA2,
# DA4), the bias line's pass and ground devices (BLk) on metal1 or metal2
proc join2 {a b} {
  global D
  lassign [lindex [pts $a S] 0] xa ya la
  lassign [lindex [pts $b D 0] 0] xb yb lb
  if {$la eq "m1" && $lb eq "m1" && abs($ya - $yb) < 0.01} { HW m1 $ya $xa $xb 0.23; return }
  STK $xa $ya $la m2
  if {$lb eq "m1"} { STK $xb $yb m1 m2 }
  VW m2 $xa $ya $yb 0.3
  HW m2 $yb $xa $xb 0.3
}
foreach {a b} {MA0W MA0S MA2W MA2S MA4W MA4S MU0 ML0 MU1 ML1 MU2 ML2 MU3 ML3} { join2 $a $b }

# ---- east of the rows: the reference, filter and ladder resistors (top end on its column, the
# bottom end jogged 1 um east on metal2 to its own column), each column to its net's track
set xE0 76.0
set yEt -78.0
foreach {nm key top bot} {RRE RR RT@c1 NA0@c1  RFE RF GH VBH@c3  RL2E RL VLT@c3 VBV2  RL1E RL VBV2 VB_VAR} {
  set l [lindex $RZ($key) 1]
  res $nm $key $xE0 [expr {$yEt - $l/2.0 - 1.0}]
  set x $xE0; set yt $RS($nm,yt); set yb $RS($nm,yb)
  STK $x $yt m1 m3; VW m3 $x $yt $TY($top) 0.38; V3 $x $TY($top); addx $top $x
  STK $x $yb m1 m2; HW m2 $yb $x [expr {$x + 1.0}] 0.3
  V2 [expr {$x + 1.0}] $yb; VW m3 [expr {$x + 1.0}] $yb $TY($bot) 0.38
  V3 [expr {$x + 1.0}] $TY($bot); addx $bot [expr {$x + 1.0}]
  set xE0 [expr {$xE0 + 2.0}]
}

# ---- the VCTRL filter's first section under the east resistors: C_loc1 (top plate VCF, strip
# west) and the two 1 kohm bars (VCTRL - VCF - VCV), the second bar's end up a metal3 column
# past the east bank's risers to the N side's VCV track
set yf -150.0
set w [lindex $CZ(CLOC) 0]
set xc1 57.0
set xrl [expr {$xc1 + $w/2.0 + 4.5}]
mim1 XCLOC1 $w $xc1 $yf -1
res RLOC RLOC $xrl $yf
lassign $RS(RLOC,x) xr0 xr1
STK $xr0 $RS(RLOC,yt) m1 m4; STK $xr1 $RS(RLOC,yt) m1 m2
HW m2 $RS(RLOC,yt) $xr0 $xr1 0.5
HW m4 $RS(RLOC,yt) $xc1 $xr0 0.6
STK $xr1 $RS(RLOC,yb) m1 m4
set xvc [expr {$xbo + 10.375}]   ;# between the BDk risers and the varactor gate bars, both set from xbo
HW m4 $RS(RLOC,yb) $xr1 $xvc 0.6
V3 $xvc $RS(RLOC,yb)
VW m3 $xvc $RS(RLOC,yb) $TY(VCV_N) 0.38
V3 $xvc $TY(VCV_N); addx VCV_N $xvc
STK $xr0 $RS(RLOC,yb) m1 m3
R m3 [expr {$xr0-0.19}] [expr {$RS(RLOC,yb)-0.33}] [expr {$xr0+0.19}] [expr {$RS(RLOC,yb)+0.33}]
set xvct $xr0; set yvct $RS(RLOC,yb)
set yr4 $TY([lindex $RAILS end])
foreach nm {XCLOC1} {
  set xs $M($nm,strip)
  VW m4 $xs $M($nm,top) $yr4 0.48
  addx [lindex $RAILS end] $xs
}

# ---- join columns west of the rows: every net on more than one track
set xJ [expr {$xD0 - 2.2}]
set JN {}
foreach tr [lsort [array names TY]] {
  if {![regexp {^([A-Z0-9_]+)@(c|r)[0-9]+$} $tr -> n]} continue
  if {[lsearch $JN $n] < 0} { lappend JN $n }
}
set PORTIN {AMP4 AMP3 AMP2 AMP1 AMP0 BAND3 BAND2 BAND1 BAND0 PD}
foreach n $JN {
  set trs {}
  foreach tr [array names TY] { if {[regexp "^${n}@" $tr]} { lappend trs $tr } }
  if {[lsearch $LINK $n] >= 0} { lappend trs $n }
  if {[llength $trs] < 2} continue
  set ys {}
  foreach tr $trs { lappend ys $TY($tr); V3 $xJ $TY($tr); addx $tr $xJ }
  VW m3 $xJ [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.38
  set JX($n) $xJ
  set xJ [expr {$xJ - 0.7}]
}
set xPort [expr {$xJ - 0.6}]

# ---- tracks, labels, ports
foreach n $PORTIN {
  set trs [lsort [lmap tr [array names TY] { expr {[regexp "^${n}@" $tr] ? $tr : [continue]} }]]
  set PT($n) [lindex $trs 0]
  addx $PT($n) $xPort
}
foreach n {VB_VAR VDD VSS} { addx $n $xPort }
drawtracks
if {[info exists LABEL_ALL]} {
  foreach net [array names TX] {
    set n0 [regsub {(@.*|_(P|N|MH[0-9]+|bar)|\.p)$} $net {}]
    if {[lsearch $PORTS $n0] >= 0} continue
    lab $n0 [tcl::mathfunc::min {*}$TX($net)] $TY($net) metal4 0.3
  }
}
lab TP -3.5 -1.0 metal5 1.0
lab TN 3.5 -1.0 metal5 1.0
foreach n $PORTIN { lab $n [expr {$xPort + 0.1}] $TY($PT($n)) metal4 0.3 }
foreach n {VB_VAR VDD VSS} { lab $n [expr {$xPort + 0.1}] $TY($n) metal4 0.3 }
lab VCTRL $xvct $yvct metal3 0.3
# inner nets the benches probe (named in the project's own merged extraction too)
lab VS [tcl::mathfunc::min {*}$TX(VS)] $TY(VS) metal4 0.4
lab VCV 0.0 $TY(VCV_N) metal4 0.3
lab VBH [tcl::mathfunc::min {*}$TX(VBH@c3)] $TY(VBH@c3) metal4 0.3
foreach k {0 1 2 3} { lab BD$k [tcl::mathfunc::min {*}$TX(BD$k)] $TY(BD$k) metal4 0.3 }
foreach side {P N} {
  foreach k {1 2 3} { lab G$side$k [tcl::mathfunc::max {*}$TX(GP${k}_$side)] $TY(GP${k}_$side) metal4 0.3 }
  foreach k {0 1 2 3} { lassign $U($side,$k) xas yd; lab D$side$k [lindex $xas 0] $yd metal2 0.2 }
}

select top cell
gds write build/layout/$TOP.gds
puts "BBOX [box values]"
quit -noprompt
