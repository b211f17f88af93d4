# spiloc_vco_core layout: the 4 GHz oscillator core, drawn from the kit's own device generators
# (Magic's sky130 PCells) and wired with straight wires written out below.
# Run (from the project root):  make layout
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/spiloc_vco_core.tcl
# Writes build/layout/spiloc_vco_core.gds. The schematic LVS compares with: cells/spiloc_vco_core.spice.
#
# Floorplan (x = 0 is the tank's axis; P side at x < 0 is mirrored to the N side at x > 0):
#   top edge      TP / TN on metal5, where the coil connects, over the tank capacitor rows
#   tank rows     fixed, coupling and band MIMs (bottom plate up to the tank bus), under them the
#                 varactor and band switch nfets, the cross pair in the middle
#   middle        the header array MH (one row) under the cross pair, VS between them
#   bottom        DAC, logic and band drivers: one nfet row, a track channel, one pfet row
#   outer edges   the 50 kohm res_high_po columns (varactor gate bias, bank drain bias, ladder, I_REF)
# Routing: device straps on metal2, gates on metal1, vertical risers on metal3 (metal2 from the
# pfet row), horizontal tracks on metal4, the tank on metal4/metal5.

# ------------------------------------------------------------------ size table
# Every size the schematic gives; a size change is made here only (placement follows the boxes).
# name     {w l nf}   (mos: w is a finger's width; nf = fingers = m x nf of the schematic)
# mos: {w l m nf} as the schematic gives them (w is the device's width over its nf fingers);
# drawn as m x nf fingers of w / nf in one generated device
array set SZ {
  MP    {4 0.15 20 1}
  MH    {4 1 56 1}     MHD  {4 1 1 1}    MPDH {1 0.15 1 1}
  MRS   {1 0.15 1 1}   MPDA {0.42 0.15 1 1}
  MA0   {1 0.5 15 1}   MA0F {1 0.5 15 1}  MA0S {1 0.5 1 1}   MA0W {1 0.15 1 1}
  MB1   {2 0.5 15 1}   MB1F {2 0.5 15 1}  MB1S {2 0.5 2 1}   MB1W {1 0.15 1 1}
  MA2   {1 0.5 14 1}   MA2F {1 0.5 14 1}  MA2S {1 0.5 4 1}   MA2W {1 0.15 1 1}
  MB3   {2 0.5 20 1}   MB3F {2 0.5 20 1}  MB3S {2 0.5 13 1}  MB3W {2 0.15 1 1}
  MA4   {1 0.5 22 1}   MA4F {1 0.5 22 1}  MA4S {1 0.5 38 1}  MA4W {2 0.15 1 1}
  MINVN {0.42 0.15 1 1} MINVP {0.84 0.15 1 1}
  MLS   {2 0.15 1 2}
  MV1   {2.46 0.5 2 1} MV2 {2.46 0.5 1 1}  MV3 {2.46 0.5 5 1}
  MS0   {8.4 0.15 1 2} MS1 {8.4 0.15 2 2}  MS2 {8.4 0.15 4 2}  MS3 {8.4 0.15 8 2}
  MD0N  {1 0.15 1 1}   MD0P {2 0.15 1 2}
  MDN   {2 0.15 1 2}   MDP  {4 0.15 1 2}
  MU    {0.42 0.15 1 1} ML  {0.42 0.15 1 1}
}
# the header array's rows (MH's fingers split evenly between them)
set NHR 2
# MIMs: {w l nx ny}; a bank bit of m units is an nx x ny array (1, 1x2, 2x2, 4x2)
array set CZ {
  CF  {10.4 10.4 1 1}  CV1 {7.45 7.45 1 1}  CV2 {7.45 7.45 1 1}  CV3 {12.44 12.44 1 1}
  CB0 {2.85 2.85 1 1}  CB1 {2.85 2.85 1 2}  CB2 {2.85 2.85 2 2}  CB3 {2.85 2.85 4 2}
  CLOC {11 11 1 1}
}
# resistors: {type l count}
array set RZ {
  RV   {0p35 50 3}   RB {0p35 50 4}   RL {0p35 50 2}   RR {0p35 30 1}   RLOC {1p41 3.2 2}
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
    # source strap also brought out past the ring on the first stripe's side
    set xw [expr {$sx > 0 ? $bx0 - 0.4 : $bx1 + 0.4}]
    HW m2 $yS [lindex $sxl 0] $xw $hs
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
proc seg {net layer x0 y0 x1 y1} { global SEG; lappend SEG [list $net $layer $x0 $y0 $x1 $y1] }
proc up {net dev t {idx 0} {rl m3}} {
  global TY
  foreach p [pts $dev $t $idx] {
    lassign $p x y lay
    set yt $TY($net)
    set n0 [regsub {(_(P|N|MH[0-9]+|bar)|\.p)$} $net {}]
    set e [expr {$rl eq "m3" ? 0.33 : 0.19}]
    seg $n0 $rl [expr {$x-0.19}] [expr {min($y,$yt)-$e}] [expr {$x+0.19}] [expr {max($y,$yt)+$e}]
    if {$rl eq "m2"} { seg $n0 m3 [expr {$x-0.19}] [expr {$yt-0.33}] [expr {$x+0.19}] [expr {$yt+0.33}] }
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
    set h [expr {$TW($net)/2.0}]
    seg [regsub {(_(P|N|MH[0-9]+|bar)|\.p)$} $net {}] m4 [expr {[tcl::mathfunc::min {*}$xs]-$h}] [expr {$TY($net)-$h}] [expr {[tcl::mathfunc::max {*}$xs]+$h}] [expr {$TY($net)+$h}]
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

# MIM: NAME KEY CX CY ORIENT (0, 180, h, v). The generator draws unit columns whose plates reach
# the array's north and south edges (ny > 1); a single unit gets its own metal4 leads. Here the top
# plates are brought to a bar on the own-frame north side, the bottom plates to one on the south.
proc mim {name key cx cy orient} {
  global CZ C TOP
  lassign $CZ($key) w l nx ny
  set g [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l nx $nx ny $ny]
  load $TOP
  box 0 0 0 0
  getcell $g $orient child 0 0 parent [sn $cx]um [sn $cy]um
  identify $name
  switch $orient { 0 {set sx 1; set sy 1} 180 {set sx -1; set sy -1} h {set sx -1; set sy 1} v {set sx 1; set sy -1} }
  set dx [expr {$w + 3.06}]; set dy [expr {$l + 1.6}]
  set llx [expr {(($nx-1)*$dx + 1.46)/2.0}]
  set lly [expr {($ny-1)*$dy/2.0}]
  set yN [expr {$lly + ($ny > 1 ? $dy/2.0 : $l/2.0 + 0.8)}]
  set tops {}; set bots {}
  for {set k 0} {$k < $nx} {incr k} {
    set xc [expr {-$llx + $k*$dx}]
    set xb [expr {$xc + $w/2.0 + 1.4}]
    if {$ny == 1} {
      # single unit: lead from the top plate north, from the bottom plate's via strip south
      R m4 [expr {$cx + $sx*($xc-0.3)}] [expr {$cy}] [expr {$cx + $sx*($xc+0.3)}] [expr {$cy + $sy*($yN+0.8)}]
      R m4 [expr {$cx + $sx*($xb-0.24)}] [expr {$cy}] [expr {$cx + $sx*($xb+0.24)}] [expr {$cy - $sy*($yN+0.8)}]
    } else {
      R m4 [expr {$cx + $sx*($xc-0.26)}] [expr {$cy + $sy*$yN}] [expr {$cx + $sx*($xc+0.26)}] [expr {$cy + $sy*($yN+0.8)}]
      R m4 [expr {$cx + $sx*($xb-0.26)}] [expr {$cy - $sy*$yN}] [expr {$cx + $sx*($xb+0.26)}] [expr {$cy - $sy*($yN+0.8)}]
    }
    lappend tops [expr {$cx + $sx*$xc}]; lappend bots [expr {$cx + $sx*$xb}]
  }
  # bars, 0.6 um of metal4 beyond the leads
  set x0 [expr {min([tcl::mathfunc::min {*}$tops],[tcl::mathfunc::min {*}$bots]) - 0.3}]
  set x1 [expr {max([tcl::mathfunc::max {*}$tops],[tcl::mathfunc::max {*}$bots]) + 0.3}]
  set yt [expr {$cy + $sy*($yN + 1.1)}]
  set yb [expr {$cy - $sy*($yN + 1.1)}]
  set hwm [expr {(($nx-1)*$dx + $w + 1.86)/2.0 - 0.3}]
  HW m4 $yt [expr {$cx - $hwm}] [expr {$cx + $hwm}] 0.6
  HW m4 $yb [expr {$cx - $hwm}] [expr {$cx + $hwm}] 0.6
  # top-plate bar, bottom-plate bar: {y xmin xmax}
  set C($name,T) [list $yt [expr {$cx - $hwm}] [expr {$cx + $hwm}]]
  set C($name,B) [list $yb [expr {$cx - $hwm}] [expr {$cx + $hwm}]]
  set C($name,w) [expr {($nx-1)*$dx + $w + 1.86}]
  set C($name,cx) $cx
  # the cap area's centre in the parent, and the half height to the bars
  set C($name,yN) [expr {$yN + 1.0}]
}
proc mimw {key} { global CZ; lassign $CZ($key) w l nx ny; return [expr {($nx-1)*($w+3.06) + $w + 1.86}] }
proc mimyn {key} { global CZ; lassign $CZ($key) w l nx ny
  set dy [expr {$l + 1.6}]; set lly [expr {($ny-1)*$dy/2.0}]
  return [expr {$lly + ($ny > 1 ? $dy/2.0 : $l/2.0 + 0.8) + 1.0}] }
# own-frame x offset of the cap area's centre from the cell origin (the via strip sits east)
proc mimxc {key} { global CZ; lassign $CZ($key) w l nx ny
  set dx [expr {$w + 3.06}]; return [expr {-(($nx-1)*$dx + 1.46)/2.0 + ($nx-1)*$dx/2.0}] }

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

# tank buses: metal4 plates over each device's drains, as wide as the side's MIM row; metal5 on top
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
# (each row: drains up to VS, gates up to VBH, sources down to VDD)
lassign $SZ(MH) w l m nf
set SZ(MHr) [list $w $l [expr {$m/$NHR}] 1]
set g [mkmos pfet_01v8 MHr up]
set ryh [ringy $g]
set yrow [expr {$yvs - 1.4}]
set hr {}
for {set i 1} {$i <= $NHR} {incr i} { lappend hr MH$i }
set MHL [lindex $hr end]
foreach r $hr {
  track VBH_$r $yrow 0.5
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
  up VBH_$r $r G
  set ytie [expr {$cyh - $ryh}]
  track VDD_$r [expr {$ytie - 0.9}] 1.0
  set si {}; for {set i 0} {$i < $nfh} {incr i} { lappend si $i }
  up VDD_$r $r S $si
  set yrow [expr {$ytie - 3.4}]
}
# the rows' VS, VBH and VDD lines joined at the array's ends (metal3 spines)
set xe [expr {[lindex $D(MH1,bb) 0] - 0.6}]
set xv [expr {[lindex $D(MH1,bb) 2] + 0.6}]
addx VS $xe
foreach r [lrange $hr 1 end] { addx VS_$r $xe; V3 $xe $TY(VS_$r) }
V3 $xe $TY(VS)
VW m3 $xe $yvs $TY(VS_$MHL) 0.6
foreach r $hr { addx VBH_$r $xv; addx VDD_$r [expr {$xv + 1.2}] }
VW m3 $xv $TY(VBH_MH1) $TY(VBH_$MHL) 0.38
foreach r $hr { V3 $xv $TY(VBH_$r) }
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

# ---- tank rows, P side (s = -1) and its mirror N side (s = +1)
# MIMs along the bus, top-aligned 1.7 um under it: the fixed cap by the pair, then the bank
# (largest next to the pair), then the coupling caps; under each its switch or varactor
set ybar [expr {$ybus - 1.0 - 0.7}]
set xin [expr {max([lindex $D(XMP2,bb) 2], [lindex $D(MH1,bb) 2]) + 2.6}]
set yc_side -28.6
set ysc {VCV -34.0 VSS -34.9 BD3 -35.8 BD2 -36.7 BD1 -37.6 BD0 -38.5}
set yrt -21.0
set xout 0
foreach side {P N} s {-1 1} {
  foreach {n y} $ysc { track ${n}_$side $y 0.5 }
  set x [expr {$s*$xin}]
  foreach key {CF CB3 CB2 CB1 CB0 CV3 CV2 CV1} {
    set wm [mimw $key]
    set yn [mimyn $key]
    set cx [expr {$x + $s*$wm/2.0}]
    if {$key eq "CF"} { set o [expr {$s < 0 ? "0" : "h"}] } else { set o [expr {$s < 0 ? "180" : "v"}] }
    set cy [expr {$ybar - ($yn - 0.3)}]
    mim X${key}$side $key $cx $cy $o
    # north bar up into the tank bus
    set nb [expr {$key eq "CF" ? "T" : "B"}]
    lassign $C(X${key}$side,$nb) yy xa xb
    R m4 $xa $yy $xb $ybus
    addx T$side $xa; addx T$side $xb
    set x [expr {$x + $s*($wm + 2.6)}]
  }
  set xout [expr {max($xout, abs($x))}]
  # band switches under the bank (drains up to the MIM's top plate, gate and source down),
  # varactors under the coupling caps (gate up to the MIM, source and drain down to VCV)
  foreach k {0 1 2 3} {
    set nm MS${side}$k
    set cxm $C(XCB${k}$side,cx)
    set g [mkmos nfet_01v8 MS$k down]
    mos $nm nfet_01v8 MS$k $cxm $yc_side [expr {$s < 0 ? "0" : "h"}] up down
    lassign $C(XCB${k}$side,T) yy xa xb
    track D${side}${k}_bar $yy 0.6
    up D${side}${k}_bar $nm D all
    set nsx [llength [lindex $D($nm,S) 0]]
    set si {}; for {set i 0} {$i < $nsx - 1} {incr i} { lappend si $i }
    if {$si ne ""} { up VSS_$side $nm S $si }
    up VSS_$side $nm Sx
    up BD${k}_$side $nm G
  }
  foreach k {1 2 3} {
    set nm MV${side}$k
    set cxm $C(XCV${k}$side,cx)
    mos $nm nfet_01v8 MV$k $cxm $yc_side [expr {$s < 0 ? "0" : "h"}] up up
    lassign $C(XCV${k}$side,T) yy xa xb
    track G${side}${k}_bar $yy 0.6
    up G${side}${k}_bar $nm G
    up VCV_$side $nm S all
    up VCV_$side $nm D all
  }
  # the fixed cap's bottom plate to VSS
  lassign $C(XCF$side,B) yy xa xb
  set xx $C(XCF$side,cx)
  V3 $xx $yy
  VW m3 $xx $yy $TY(VSS_$side) 0.38
  V3 $xx $TY(VSS_$side)
  addx VSS_$side $xx
}
# metal5 over each bus, with via4 every 6 um; the coil's ports on it at the top edge
foreach side {P N} s {-1 1} {
  set xs $TX(T$side)
  set xa [expr {$s < 0 ? [tcl::mathfunc::min {*}$xs] : 2.4}]
  set xb [expr {$s < 0 ? -2.4 : [tcl::mathfunc::max {*}$xs]}]
  R m5 $xa [expr {$ybus - 0.9}] $xb 0.0
  for {set xx [expr {$xa + 1.0}]} {$xx < $xb - 0.9} {set xx [expr {$xx + 6.0}]} { SQ via4 $xx $ybus 1.18 }
}

# ---- bottom: pfet row (ties up on the VDD rail), track channel, nfet row (ties down on VSS)
set ytieP -43.0
track VDD [expr {$ytieP + 1.2}] 1.2
# two channels: the pfet row's risers end in the upper one (tracks NET.p), the nfet row's in the
# lower one; a net in both is joined by its own metal3 column west of the rows
set chP {RT PD NB1 NA2 DB1 NB3 NA4 DB3 VBH PDB VLT BB0 BAND0 BD0 BB1 BAND1 BD1
         BB2 BAND2 BD2 BB3 BAND3 BD3}
set chN {VB_VAR VBV2 VDDC VCV VSSC BL0 BL1 BL2 BL3 RT VLT NA0 PD NB1 NA2 DB1 NB3 NA4 DB3 VBH
         AMP0 AMP1 AMP2 AMP3 AMP4 PDB BB0 BAND0 BD0 BB1 BAND1 BD1 BB2 BAND2 BD2 BB3 BAND3 BD3}
set tp 0.8
set y [expr {$ytieP - 7.4}]
foreach n $chP { track $n.p $y 0.46; set y [expr {$y - $tp}] }
set y [expr {$y - 0.6}]
foreach n $chN { track $n $y 0.46; set y [expr {$y - $tp}] }
set ytieN [expr {$y + $tp - 4.8}]
track VSS [expr {$ytieN - 1.2}] 1.2

# pfet row: the DAC's pfet stages | the header diode and pull-up, the logic, the band drivers
set prow {
  {MRS pfet_01v8 MRS} {MB1 pfet_01v8 MB1} {MB1F pfet_01v8 MB1F} {MB1S pfet_01v8 MB1S}
  {MB3 pfet_01v8 MB3} {MB3F pfet_01v8 MB3F} {MB3S pfet_01v8 MB3S}
  {MHD pfet_01v8 MHD} {MPDH pfet_01v8 MPDH} {MPD2 pfet_01v8 MINVP} {MLS pfet_01v8 MLS}
  {MB0P pfet_01v8 MINVP} {MD0P pfet_01v8 MD0P} {MB1P pfet_01v8 MINVP} {MD1P pfet_01v8 MDP}
  {MB2P pfet_01v8 MINVP} {MD2P pfet_01v8 MDP} {MB3P pfet_01v8 MINVP} {MD3P pfet_01v8 MDP}
}
set nprow1 6
# nfet row: the DAC's nfet stages and the pfet stages' drain switches, the logic, the band drivers
set nrow {
  {MPDA nfet_01v8 MPDA} {MA0 nfet_01v8 MA0} {MA0F nfet_01v8 MA0F} {MA0W nfet_01v8 MA0W} {MA0S nfet_01v8 MA0S}
  {MB1W nfet_01v8 MB1W}
  {MA2 nfet_01v8 MA2} {MA2F nfet_01v8 MA2F} {MA2W nfet_01v8 MA2W} {MA2S nfet_01v8 MA2S}
  {MB3W nfet_01v8 MB3W}
  {MA4 nfet_01v8 MA4} {MA4F nfet_01v8 MA4F} {MA4W nfet_01v8 MA4W} {MA4S nfet_01v8 MA4S}
  {MPD1 nfet_01v8 MINVN}
  {MB0N nfet_01v8 MINVN} {MD0N nfet_01v8 MD0N} {MU0 nfet_01v8 MU} {ML0 nfet_01v8 ML}
  {MB1N nfet_01v8 MINVN} {MD1N nfet_01v8 MDN} {MU1 nfet_01v8 MU} {ML1 nfet_01v8 ML}
  {MB2N nfet_01v8 MINVN} {MD2N nfet_01v8 MDN} {MU2 nfet_01v8 MU} {ML2 nfet_01v8 ML}
  {MB3N nfet_01v8 MINVN} {MD3N nfet_01v8 MDN} {MU3 nfet_01v8 MU} {ML3 nfet_01v8 ML}
}
# both rows start at the same west edge; the wider nfet row sets the channel's east end
set xr0 -72.0
# the pfet row in two parts, with room between them for the header's VBH lead
set xpe [row [lrange $prow 0 [expr {$nprow1-1}]] $xr0 1 $ytieP 0 down down 2.0]
# the header's VBH spine comes down through the gap; the second part starts past it
set xvbh $xv
if {$xpe > $xvbh - 1.0} { error "pfet row's first part ends at $xpe, past the header's VBH spine at $xvbh" }
set xpe [row [lrange $prow $nprow1 end] [expr {$xvbh + 1.2}] 1 $ytieP 0 down down 2.0]
set xne [row $nrow $xr0 1 $ytieN 0 up up 2.0]
# one nwell over the pfet row, tied by the ring rail on its top
R nwell [lindex $D(MRS,bb) 0] [expr {$ytieP - 7.0}] [lindex $D(MD3P,bb) 2] [expr {$ytieP + 0.45}]
HW m1 $ytieP [lindex $D(MRS,bb) 0] [lindex $D(MD3P,bb) 2] 0.23
HW m1 $ytieN [lindex $D(MPDA,bb) 0] [lindex $D(ML3,bb) 2] 0.23
# the ring rails reach their supply at the rows' ends, clear of the devices' risers
foreach {r t a b} [list $ytieP VDD MRS MD3P $ytieN VSS MPDA ML3] {
  set x0 [expr {[lindex $D($a,bb) 0] - 1.6}]; set x1 [expr {[lindex $D($b,bb) 2] + 1.6}]
  HW m1 $r $x0 $x1 0.23
  foreach xx [list $x0 $x1] { STK $xx $r m1 m3; VW m3 $xx $r $TY($t) 0.38; V3 $xx $TY($t); addx $t $xx }
}

# pfet row wiring (metal2 risers down into the channel, sources up to VDD)
proc pu {net dev t {idx 0}} { up [expr {$net eq "VDD" ? "VDD" : "$net.p"}] $dev $t $idx m2 }
proc allS {dev} { global D; set r {}; for {set i 0} {$i < [llength [lindex $D($dev,S) 0]]} {incr i} { lappend r $i }; return $r }
proc allD {dev} { global D; set r {}; for {set i 0} {$i < [llength [lindex $D($dev,D) 0]]} {incr i} { lappend r $i }; return $r }
foreach d {MB1 MB1F MB1S MB3 MB3F MB3S MLS MD0P MD1P MD2P MD3P} { pu VDD $d S [allS $d] }
foreach d {MRS MHD MPDH MPD2 MB0P MB1P MB2P MB3P} { pu VDD $d S }
pu RT MRS D;    pu PD MRS G
pu NB1 MB1 D;   pu NB1 MB1 G;  pu NA2 MB1F D; pu NB1 MB1F G; pu DB1 MB1S D; pu NB1 MB1S G
pu NB3 MB3 D;   pu NB3 MB3 G;  pu NA4 MB3F D; pu NB3 MB3F G; pu DB3 MB3S D; pu NB3 MB3S G
pu VBH MHD D;   pu VBH MHD G;  pu VBH MPDH D; pu PDB MPDH G
pu PDB MPD2 D;  pu PD MPD2 G;  pu VLT MLS D;  pu PD MLS G
foreach k {0 1 2 3} { pu BB$k MB${k}P D; pu BAND$k MB${k}P G; pu BD$k MD${k}P D; pu BB$k MD${k}P G }

# nfet row wiring (metal3 risers up into the channel, sources down to VSS)
foreach d {MA0 MA0F MA2 MA2F MA2S MA4 MA4F MA4S} { up VSS $d S [allS $d] }
foreach d {MD1N MD2N MD3N} { up VSS $d Sx }
foreach d {MPDA MA0S MPD1 MB0N MB1N MB2N MB3N MD0N ML0 ML1 ML2 ML3} {
  lassign [lindex [pts $d S] 0] xx yy l
  STK $xx $yy $l m3; VW m3 $xx $yy $TY(VSS) 0.38; V3 $xx $TY(VSS); addx VSS $xx
  seg VSS m3 [expr {$xx-0.19}] [expr {$TY(VSS)-0.33}] [expr {$xx+0.19}] [expr {$yy+0.33}]
}
up NA0 MPDA D;  up PD MPDA G
up NA0 MA0 D;   up NA0 MA0 G;  up NB1 MA0F D; up NA0 MA0F G
up NB1 MA0W D;  up AMP0 MA0W G; up NA0 MA0S G
up DB1 MB1W D;  up AMP1 MB1W G; up NA2 MB1W S
up NA2 MA2 D;   up NA2 MA2 G;  up NB3 MA2F D; up NA2 MA2F G
up NB3 MA2W D;  up AMP2 MA2W G; up NA2 MA2S G
up DB3 MB3W D;  up AMP3 MB3W G; up NA4 MB3W S
up NA4 MA4 D;   up NA4 MA4 G;  up VBH MA4F D; up NA4 MA4F G
up VBH MA4W D;  up AMP4 MA4W G; up NA4 MA4S G
up PDB MPD1 D;  up PD MPD1 G
foreach k {0 1 2 3} {
  up BB$k MB${k}N D; up BAND$k MB${k}N G; up BD$k MD${k}N D; up BB$k MD${k}N G
  up VB_VAR MU$k D; up BB$k MU$k G; up BL$k ML$k D; up BD$k ML$k G
}
# one-finger pairs whose source and drain leads meet on metal1 (BLk)
foreach {a b} {MU0 ML0 MU1 ML1 MU2 ML2 MU3 ML3} {
  lassign [lindex [pts $a S] 0] xa ya; lassign [lindex [pts $b D] 0] xb yb
  HW m1 $ya $xa $xb 0.23
}
# a drain switch's source (one finger, metal1 lead east) to its mirror output's drain strap
proc join4 {a b} {
  global D
  lassign [lindex [pts $a S] 0] xa ya la
  lassign [lindex [pts $b D 0] 0] xb yb lb
  STK $xa $ya m1 m2
  VW m2 $xa $ya $yb 0.3
  HW m2 $yb $xa $xb 0.3
}
foreach {a b} {MA0W MA0S MA2W MA2S MA4W MA4S} {
  if {$D($b,nf) == 1} {
    lassign [lindex [pts $a S] 0] xa ya; lassign [lindex [pts $b D] 0] xb yb
    HW m1 $ya $xa $xb 0.23
  } else { join4 $a $b }
}

# ---- links between the tank rows, the header and the channel (metal3 spines past the rows' ends)
set xsp [expr {max($xout, abs($xne)) + 2.0}]
# header: VBH and VDD spines down to the channel and the VDD rail
VW m3 $xvbh $TY(VBH_$MHL) $TY(VBH.p) 0.38; V3 $xvbh $TY(VBH.p); addx VBH.p $xvbh
seg VBH m3 [expr {$xvbh-0.19}] [expr {$TY(VBH.p)-0.33}] [expr {$xvbh+0.19}] [expr {$TY(VBH_$MHL)+0.33}]
# the nets of both channels, each joined by its column west of the rows
set xc [expr {$xr0 - 2.0}]
foreach n $chP {
  if {[lsearch $chN $n] < 0} continue
  addx $n.p $xc; addx $n $xc
  V3 $xc $TY($n.p); VW m3 $xc $TY($n.p) $TY($n) 0.38; V3 $xc $TY($n)
  seg $n m3 [expr {$xc-0.19}] [expr {$TY($n)-0.33}] [expr {$xc+0.19}] [expr {$TY($n.p)+0.33}]
  set xc [expr {$xc - 0.8}]
}
VW m3 $xvd $TY(VDD_$MHL) $TY(VDD) 0.6; V3 $xvd $TY(VDD); addx VDD $xvd
# side channels to the bottom channel, west (P) and east (N) of the rows
foreach side {P N} s {-1 1} {
  set i 0
  foreach {n y} $ysc {
    set xx [expr {$s*($xsp - 8.0 + 1.0*$i)}]
    set nt [expr {$n eq "VSS" ? "VSSC" : $n}]
    addx ${n}_$side $xx; addx $nt $xx
    V3 $xx $TY(${n}_$side); VW m3 $xx $TY(${n}_$side) $TY($nt) 0.38; V3 $xx $TY($nt)
    incr i
  }
}
# VSSC and VDDC (the channel's copies) to the rails, past the rows' ends
foreach {n r} {VSSC VSS VDDC VDD} s {-1 1} {
  set xx [expr {$s*($xsp - 9.5)}]
  addx $n $xx; addx $r $xx
  V3 $xx $TY($n); VW m3 $xx $TY($n) $TY($r) 0.38; V3 $xx $TY($r)
}

# ---- resistor columns at the outer edges: top ends at the tank rows' lead lines, bottom ends
# in the channel
set yrc [expr {$yrt + 0.8 - 26.0}]
set xP [expr {-($xsp + 1.5)}]
res RVP RV [expr {$xP - 1.3}] $yrc
res RBP RB [expr {$xP - 1.3 - 1.25 - 2.0 - 1.7}] $yrc
res RLP RL [expr {$xP - 1.3 - 1.25 - 4.0 - 3.4 - 0.9}] $yrc
set xN [expr {$xsp + 1.5}]
res RVN RV [expr {$xN + 1.3}] $yrc
res RBN RB [expr {$xN + 1.3 + 1.25 + 2.0 + 1.7}] $yrc
res RRN RR [expr {$xN + 1.3 + 1.25 + 4.0 + 3.4 + 0.5}] [expr {$yrc - 6.0}]
# lead lines on metal2 from each top end to its MIM's top-plate bar (or varactor gate)
proc rtop {rs k net bar side i xat} {
  global RS TY C yrt TX
  set x [lindex $RS($rs,x) $k]; set yt $RS($rs,yt)
  set yl [expr {$yrt - 0.6*$i}]
  STK $x $yt m1 m3
  VW m3 $x $yt $yl 0.38
  V2 $x $yl
  lassign $C($bar,T) yb xa xb
  set xe $xat
  HW m2 $yl $x $xe 0.3
  V2 $xe $yl; VW m3 $xe $yl $yb 0.38; V3 $xe $yb
}
proc rbot {rs k net} {
  global RS TY
  set x [lindex $RS($rs,x) $k]; set yb $RS($rs,yb)
  STK $x $yb m1 m3
  VW m3 $x $yb $TY($net) 0.38
  V3 $x $TY($net)
  addx $net $x
}
proc rto {rs k net dx} {
  # top end down to the channel on metal3 beside the column
  global RS TY
  set x [lindex $RS($rs,x) $k]; set yt $RS($rs,yt)
  STK $x $yt m1 m2
  set xo [expr {$x + $dx}]
  HW m2 $yt $x $xo 0.3
  V2 $xo $yt
  VW m3 $xo $yt $TY($net) 0.38
  V3 $xo $TY($net)
  addx $net $xo
}
foreach side {P N} {
  foreach k {1 2 3} { rtop RV$side [expr {$k-1}] G${side}$k XCV$k$side $side [expr {$k-1}] [lindex [lindex $D(MV$side$k,G) 0] 0] }
  foreach k {0 1 2 3} { rtop RB$side $k D${side}$k XCB$k$side $side [expr {3 + $k}] [lindex [lindex $D(MS$side$k,D) 0] 0] }
  rbot RV$side 0 VB_VAR; rbot RV$side 1 VBV2; rbot RV$side 2 VDDC
  foreach k {0 1 2 3} { rbot RB$side $k BL$k }
}
# ladder VDD - MLS - VLT - RL2 - VBV2 - RL1 - VB_VAR (P column), reference resistor (N column)
rto RLP 0 VLT -2.0;  rbot RLP 0 VBV2
rto RLP 1 VBV2 1.2;  rbot RLP 1 VB_VAR
rto RRN 0 RT 1.2;    rbot RRN 0 NA0

# ---- VCTRL filter east of the nfet row, under the channel: C_loc1 (VCF), RLOC1/RLOC2, C_loc2 (VCV)
set hc [mimyn CLOC]
set wc [mimw CLOC]
set xf [expr {$xne + 3.0}]
set yfc [expr {$TY(VSS) - 2.5 - $hc}]
mim XCLOC1 CLOC [expr {$xf + $wc/2.0}] $yfc 0
res RLOC RLOC [expr {$xf + $wc + 3.0}] $yfc
mim XCLOC2 CLOC [expr {$xf + 1.5*$wc + 6.0}] $yfc 0
# bottom plates (south bars) to VSS
lassign $C(XCLOC1,B) yy1 xa1 xb1
lassign $C(XCLOC2,B) yy2 xa2 xb2
HW m4 $yy1 $xa1 $xb2 0.6
set xx [expr {$xa1 + 0.6}]
V3 $xx $yy1; VW m3 $xx $yy1 $TY(VSS) 0.38; V3 $xx $TY(VSS); addx VSS $xx
# RLOC: bar 0 VCTRL (bottom) - VCF (top); bar 1 VCF (top) - VCV (bottom)
set xr0 [lindex $RS(RLOC,x) 0]; set xr1 [lindex $RS(RLOC,x) 1]
STK $xr0 $RS(RLOC,yt) m1 m2; STK $xr1 $RS(RLOC,yt) m1 m2
HW m2 $RS(RLOC,yt) $xr0 $xr1 0.5
STK $xr1 $RS(RLOC,yb) m1 m4
# VCF: C_loc1's top plate (north bar) to the joined top ends
lassign $C(XCLOC1,T) yt1 xa xb
STK $xr0 $RS(RLOC,yt) m2 m4
HW m4 $yt1 $xb $xr0 0.6
VW m4 $xr0 $RS(RLOC,yt) $yt1 0.6
# VCV: C_loc2's top plate down to RLOC2's bottom end, and up to the channel's VCV track
lassign $C(XCLOC2,T) yt2 xa xb
set xvc [expr {$xr1 + 1.2}]
HW m4 $yt2 $xa $xvc 0.6
VW m4 $xvc $yt2 $RS(RLOC,yb) 0.6
HW m4 $RS(RLOC,yb) $xr1 $xvc 0.6
V3 $xvc $yt2; VW m3 $xvc $yt2 $TY(VCV) 0.38; V3 $xvc $TY(VCV); addx VCV $xvc
set xvct $xr0; set yvct $RS(RLOC,yb)

# ---- tracks, labels, ports
# the inputs' tracks run out to the channels' west end, where the ports sit
foreach n {AMP4 AMP3 AMP2 AMP1 AMP0 BAND3 BAND2 BAND1 BAND0 PD VB_VAR} { addx $n [expr {$xc - 1.0}] }
drawtracks
foreach {n t} {VS VS VBH VBH} { }
# with LABEL_ALL set (set LABEL_ALL 1; source layout/spiloc_vco_core.tcl) every track is labelled
# with its net, so that an extraction names every net (a check while drawing, not for sign-off)
if {[info exists LABEL_ALL]} {
  foreach net [array names TX] {
    set n0 [regsub {(_(P|N|MH[0-9]+)|\.p)$} $net {}]
    set n0 [regsub {^([DG])(P|N)([0-9])_bar$} $n0 {\1\2\3}]
    if {[lsearch $PORTS $n0] >= 0} continue
    lab $n0 [tcl::mathfunc::min {*}$TX($net)] $TY($net) metal4 0.3
  }
}
# ports on metal: the coil's pair on metal5 at the top edge, the rest on their metal4 tracks
lab TP -3.5 -1.0 metal5 1.0
lab TN 3.5 -1.0 metal5 1.0
foreach n {VDD VSS VB_VAR AMP4 AMP3 AMP2 AMP1 AMP0 BAND3 BAND2 BAND1 BAND0 PD} {
  lab $n [expr {[tcl::mathfunc::min {*}$TX($n)] - 0.1}] $TY($n) metal4 0.4
}
lab VCTRL $xvct $yvct metal1 0.2
# inner nets the benches probe
lab VS [expr {[tcl::mathfunc::min {*}$TX(VS)]}] $TY(VS) metal4 0.4
lab VBH [expr {[tcl::mathfunc::min {*}$TX(VBH)]}] $TY(VBH) metal4 0.4
lab VCV [expr {[tcl::mathfunc::min {*}$TX(VCV)]}] $TY(VCV) metal4 0.4
foreach side {P N} {
  foreach k {1 2 3} { lassign $C(XCV$k$side,T) yy xa xb; lab G$side$k [expr {($xa+$xb)/2.0}] $yy metal4 0.4 }
  foreach k {0 1 2 3} { lassign $C(XCB$k$side,T) yy xa xb; lab D$side$k [expr {($xa+$xb)/2.0}] $yy metal4 0.4 }
}
foreach k {0 1 2 3} { lab BD$k [expr {[tcl::mathfunc::min {*}$TX(BD$k)]}] $TY(BD$k) metal4 0.4 }

select top cell
# design check of the written-out wires: metal of two nets closer than the layer's spacing
set fh [open build/layout/segments.txt w]
foreach q $SEG { puts $fh $q }
close $fh
select top cell
gds write build/layout/$TOP.gds
puts "BBOX [box values]"
quit -noprompt
