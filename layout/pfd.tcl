# ------------------------------------------------------------------ pfd.tcl
# PFD layout from kit standard cells

gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load pfd -silent
snap internal

# ------------------------------------------------------------------ drawing helpers
proc um {value} { return "[format %.3f $value]um" }

proc paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# One cut with its landing, centred on x y
proc via {layer x y} {
    paint_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A wire reaches 0.15 um past each end, so both vias get their 0.05 um end
# enclosure, and a short one grows to 0.75 um for the metal minimum area.
proc extent {a b} {
    set low  [expr {min($a, $b) - 0.15}]
    set high [expr {max($a, $b) + 0.15}]
    set short [expr {0.75 - ($high - $low)}]
    if {$short > 0} {
        set low  [expr {$low - $short / 2}]
        set high [expr {$high + $short / 2}]
    }
    return [list $low $high]
}

# Metal2 runs vertically
proc riser {x y1 y2} {
    lassign [extent $y1 $y2] low high
    paint_box metal2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
}

# Metal3 runs horizontally
proc track {y x1 x2} {
    lassign [extent $x1 $x2] low high
    paint_box metal3 $low [expr {$y - 0.1}] $high [expr {$y + 0.1}]
}

proc jumper {y x1 x2} {
    paint_box metal2 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.1}]
}

# Pin of a placed cell: name -> {x y} in the top cell. Row 1 is flipped
# about its top rail, so its pins mirror about y = 2 * row height, and a
# mirrored cell's pins mirror about its middle.
proc pin {inst name} {
    global origin pins row_height
    lassign $origin($inst) cell x0 row width mirrored
    lassign $pins($cell,$name) x y
    if {$row == 1} { set y [expr {2 * $row_height - $y}] }
    if {$mirrored} { set x [expr {$width - $x}] }
    return [list [expr {$x0 + $x}] $y]
}

# Via from a pin to Metal2, a riser to height y and a via to the Metal3 track there
proc drop {inst name y} {
    lassign [pin $inst $name] x py
    via m2c $x $py
    riser $x $py $y
    via m3c $x $y
    return $x
}

proc net_on_track {y args} {
    set xs {}
    foreach {inst name} $args { lappend xs [drop $inst $name $y] }
    track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Jumper on Metal2 at the first pin's height, then a riser to the second pin
proc link {from fromname to toname} {
    lassign [pin $from $fromname] x1 y1
    lassign [pin $to $toname] x2 y2
    via m2c $x1 $y1
    via m2c $x2 $y2
    jumper $y1 $x1 $x2
    riser $x2 $y1 $y2
}

# Ylow of one inverter to A of the next. The jumper stops at the riser, so
# it keeps its spacing to the next cell's Ylow via.
proc chain_link {from to} {
    lassign [pin $from Ylow] x1 y1
    lassign [pin $to A] x2 y2
    via m2c $x1 $y1
    via m2c $x2 $y2
    paint_box metal2 [expr {$x1 - 0.15}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y1 + 0.1}]
    riser $x2 $y1 $y2
}

proc port_on_metal2 {name inst pinname} {
    lassign [pin $inst $pinname] x y
    via m2c $x $y
    riser $x $y $y
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c metal2
    port make
}

# ------------------------------------------------------------------ via points on the kit cells' Metal1 pins
# Each point leaves 0.05 um of Metal1 beyond the cut along one axis of the pin.
array set pins {
    sg13g2_dfrbp_1,D        {0.43   1.48}
    sg13g2_dfrbp_1,RESET_B  {2.45   1.74}
    sg13g2_dfrbp_1,CLK      {6.72   1.68}
    sg13g2_dfrbp_1,Q_N      {11.53  1.06}
    sg13g2_dfrbp_1,Q        {13.345 1.04}
    sg13g2_inv_1,A          {0.4675 1.685}
    sg13g2_inv_1,Y          {0.97   1.61}
    sg13g2_inv_1,Ylow       {0.97   0.90}
    sg13g2_inv_2,A          {0.445  1.685}
    sg13g2_inv_2,Y          {1.30   1.685}
    sg13g2_inv_8,A          {1.65   1.7175}
    sg13g2_inv_8,Y          {3.40   1.685}
    sg13g2_a21oi_1,B1       {0.46   1.61}
    sg13g2_a21oi_1,A1       {1.45   1.61}
    sg13g2_a21oi_1,A2       {1.94   1.69}
    sg13g2_a21oi_1,Y        {0.965  1.02}
    sg13g2_nor2_1,A         {0.515  1.685}
    sg13g2_nor2_1,B         {1.4125 1.685}
    sg13g2_nor2_1,Y         {1.41   2.70}
    sg13g2_nand2_1,A        {1.435  1.685}
    sg13g2_nand2_1,B        {0.475  1.685}
    sg13g2_nand2_1,Y        {0.96   2.55}
    sg13g2_nand2_1,Ylow     {0.96   1.21}
}

# ------------------------------------------------------------------ placement
# Two rows on a shared vdd rail: the ref flop with the reset path, the UP
# chain and the UP gates below, the div flop with the DN chain and gates
# above, flipped. Both flops are mirrored, so RESET_B and Q_N face the cells
# they feed. The kit cells carry their own well and substrate ties under the
# rails, and fill cells keep the rails and the well whole where row 1 is
# short. f0 moves the DN chain clear of the qdn and clear risers that cross
# row 1 from below.
set row_height 3.78
set placement {
    0 x1    sg13g2_dfrbp_1  13.92 1
    0 x11   sg13g2_inv_1    1.44  0
    0 x3    sg13g2_a21oi_1  2.40  0
    0 x4    sg13g2_inv_2    1.92  0
    0 x14   sg13g2_inv_8    4.80  0
    0 x12   sg13g2_inv_1    1.44  0
    0 xcup1 sg13g2_inv_1    1.44  0
    0 xcup2 sg13g2_inv_1    1.44  0
    0 xcup3 sg13g2_inv_1    1.44  0
    0 xcup4 sg13g2_inv_1    1.44  0
    0 xcup5 sg13g2_inv_1    1.44  0
    0 xcup6 sg13g2_inv_1    1.44  0
    0 xcup7 sg13g2_inv_1    1.44  0
    0 x6    sg13g2_nor2_1   1.92  0
    0 x5    sg13g2_nand2_1  1.92  0
    1 x2    sg13g2_dfrbp_1  13.92 1
    1 x8    sg13g2_nand2_1  1.92  0
    1 x10   sg13g2_inv_1    1.44  0
    1 f0    sg13g2_fill_2   0.96  0
    1 xcdn1 sg13g2_inv_1    1.44  0
    1 xcdn2 sg13g2_inv_1    1.44  0
    1 xcdn3 sg13g2_inv_1    1.44  0
    1 xcdn4 sg13g2_inv_1    1.44  0
    1 xcdn5 sg13g2_inv_1    1.44  0
    1 xcdn6 sg13g2_inv_1    1.44  0
    1 xcdn7 sg13g2_inv_1    1.44  0
    1 x9    sg13g2_nor2_1   1.92  0
    1 x13   sg13g2_inv_1    1.44  0
    1 f1    sg13g2_fill_8   3.84  0
    1 f2    sg13g2_fill_8   3.84  0
    1 f3    sg13g2_fill_1   0.48  0
}
set next(0) 0.0
set next(1) 0.0
foreach {row inst cell width mirrored} $placement {
    set x $next($row)
    set xref [expr {$mirrored ? $x + $width : $x}]
    set yref [expr {$row * 2 * $row_height}]
    set orientation [lindex {{0 h} {v 180}} $row $mirrored]
    box [um $xref] [um $yref] [um $xref] [um $yref]
    getcell $cell $orientation child 0 0
    identify $inst
    set origin($inst) [list $cell $x $row $width $mirrored]
    set next($row) [expr {$x + $width}]
}
set row_width $next(0)

# ------------------------------------------------------------------ supply straps
# Metal2 over both vss rails, joined by a Metal3 bar beyond the left edge
foreach yrail [list 0.0 [expr {2 * $row_height}]] {
    paint_box metal2 -0.8 [expr {$yrail - 0.2}] $row_width [expr {$yrail + 0.2}]
    paint_box m2c 0.1 [expr {$yrail - 0.15}] [expr {$row_width - 0.1}] [expr {$yrail + 0.15}]
    paint_box m3c -0.75 [expr {$yrail - 0.15}] -0.45 [expr {$yrail + 0.15}]
}
paint_box metal3 -0.8 -0.2 -0.4 [expr {2 * $row_height + 0.2}]
box [um 1.0] -0.2um [um 2.0] 0.2um
label vss c metal2
port make

# Metal3 over the shared vdd rail, with via stacks clear of the risers that cross it
paint_box metal3 0.0 [expr {$row_height - 0.2}] $row_width [expr {$row_height + 0.2}]
foreach xstack {1.45 4.5 9.0 12.5 15.5 22.2 27.5 30.0 33.0 35.5 38.5} {
    set x1 [expr {$xstack - 0.4}]
    set x2 [expr {$xstack + 0.4}]
    paint_box metal2 [expr {$x1 - 0.05}] [expr {$row_height - 0.15}] [expr {$x2 + 0.05}] [expr {$row_height + 0.15}]
    paint_box m2c $x1 [expr {$row_height - 0.15}] $x2 [expr {$row_height + 0.15}]
    paint_box m3c $x1 [expr {$row_height - 0.15}] $x2 [expr {$row_height + 0.15}]
}
box [um 4.1] [um [expr {$row_height - 0.2}]] [um 4.9] [um [expr {$row_height + 0.2}]]
label vdd c metal3
port make

# D of both flops is tied high by one riser through the vdd rail
lassign [pin x1 D] dx dy1
lassign [pin x2 D] dx dy2
via m2c $dx $dy1
via m2c $dx $dy2
via m2c $dx $row_height
riser $dx $dy1 $dy2

# ------------------------------------------------------------------ tracks
# Metal3 tracks run over the rows and Metal2 risers cross them. Inputs in
# the column of a nor2 output meet their track from the side away from it.

net_on_track 1.30 x1 RESET_B x14 Y x12 A x5 B
riser [lindex [pin x1 RESET_B] 0] [lindex [pin x1 RESET_B] 1] [lindex [pin x2 RESET_B] 1]
via m2c {*}[pin x2 RESET_B]

net_on_track 2.05 x1 Q   x3 A1
net_on_track 2.80 x1 Q_N xcup1 A
net_on_track 2.80 xcup6 Y x6 A
net_on_track 2.05 xcup7 Y x5 A

net_on_track 6.52 x2 Q   x3 A2
net_on_track 6.95 x2 Q_N xcdn1 A
net_on_track 6.95 xcdn6 Y x9 B
net_on_track 5.35 xcdn7 Y x8 B

net_on_track 4.90 x14 Y  x8 A

net_on_track 0.70 x12 Ylow x6 B
net_on_track 6.10 x12 Ylow x9 A

# ------------------------------------------------------------------ short nets on Metal2
link x11 Y x3 B1
link x3 Y x4 A
link x8 Ylow x10 A
foreach side {up dn} {
    foreach stage {1 2 3 4 5 6} {
        chain_link xc$side$stage xc$side[expr {$stage + 1}]
    }
}
link x9 Y x13 A

# ------------------------------------------------------------------ reset delay
# R1 to R3 stand upright past the row ends, joined head to head in turn,
# with the MIM beside them. resetm and rc reach them on their own Metal3
# tracks, clear of the row tracks.
set resistor_pitch 1.4
set resistor_y $row_height
set resistor_length 4.0
set head [expr {$resistor_length / 2.0 + 0.24}]
set top_head    [expr {$resistor_y + $head}]
set bottom_head [expr {$resistor_y - $head}]
foreach name {R1 R2 R3} offset {0 1 2} {
    set resistor($name) [expr {$row_width + 1.45 + $offset * $resistor_pitch}]
    set cell [magic::gencell_makecell sg13g2::rppd w 0.5 l $resistor_length bar 0 guard 0]
    getcell $cell child 0 0 parent [um $resistor($name)] [um $resistor_y]
    identify $name
}
jumper $bottom_head $resistor(R1) $resistor(R2)
jumper $top_head    $resistor(R2) $resistor(R3)

set resetm_y 4.40
set x [drop x4 Y $resetm_y]
track $resetm_y $x $resistor(R1)
via m3c $resistor(R1) $resetm_y
riser $resistor(R1) $resetm_y $top_head

set rc_y 3.21
set mim_x [expr {$resistor(R3) + 2.6}]
set mim_y 5.90
set x [drop x14 A $rc_y]
track $rc_y $x $mim_x
via m3c $resistor(R3) $rc_y
riser $resistor(R3) $rc_y $bottom_head

# MIM top plate on rc through a TopMetal1 tab, bottom plate on vss
set mim_size 2.0
set cell [magic::gencell_makecell sg13g2::cap_cmim w $mim_size l $mim_size]
getcell $cell child 0 0 parent [um $mim_x] [um $mim_y]
identify C1
set tab_y 2.9
paint_box metal6 [expr {$mim_x - 1.5}] [expr {$tab_y - 1.0}] [expr {$mim_x + 1.5}] [expr {$tab_y + 1.0}]
paint_box metal6 [expr {$mim_x - 0.82}] $tab_y [expr {$mim_x + 0.82}] [expr {$mim_y - 0.82}]
paint_box via5   [expr {$mim_x - 0.5}] [expr {$tab_y - 0.5}] [expr {$mim_x + 0.5}] [expr {$tab_y + 0.5}]
paint_box metal5 [expr {$mim_x - 0.7}] [expr {$tab_y - 0.7}] [expr {$mim_x + 0.7}] [expr {$tab_y + 0.7}]
foreach n {3 4} {
    paint_box metal$n [expr {$mim_x - 0.15}] [expr {$rc_y - 0.25}] [expr {$mim_x + 0.15}] [expr {$rc_y + 0.25}]
    paint_box via$n [expr {$mim_x - 0.1}] [expr {$rc_y - 0.1}] [expr {$mim_x + 0.1}] [expr {$rc_y + 0.1}]
}
paint_box metal5 [expr {$mim_x - 0.15}] [expr {$rc_y - 0.25}] [expr {$mim_x + 0.15}] [expr {$rc_y + 0.25}]

# bottom plate down to the upper vss strap
set vss_y [expr {2 * $row_height}]
set vss_x [expr {$mim_x + 2.2}]
paint_box metal2 $row_width [expr {$vss_y - 0.2}] [expr {$vss_x + 0.3}] [expr {$vss_y + 0.2}]
paint_box metal5 $mim_x [expr {$mim_y + 0.5}] [expr {$vss_x + 0.3}] [expr {$mim_y + 1.1}]
paint_box metal5 [expr {$vss_x - 0.3}] [expr {$mim_y + 0.5}] [expr {$vss_x + 0.3}] [expr {$vss_y + 0.25}]
via m3c $vss_x $vss_y
foreach n {3 4} {
    paint_box metal$n [expr {$vss_x - 0.15}] [expr {$vss_y - 0.25}] [expr {$vss_x + 0.15}] [expr {$vss_y + 0.25}]
    paint_box via$n [expr {$vss_x - 0.1}] [expr {$vss_y - 0.1}] [expr {$vss_x + 0.1}] [expr {$vss_y + 0.1}]
}

# ------------------------------------------------------------------ ports
port_on_metal2 ref  x1  CLK
port_on_metal2 div  x2  CLK
port_on_metal2 rstb x11 A
port_on_metal2 up   x6  Y
port_on_metal2 upb  x5  Y
port_on_metal2 dn   x10 Y
port_on_metal2 dnb  x13 Y

# ------------------------------------------------------------------ checks and output
select top cell
drc catchup
set errors [drc list count total]
puts "pfd: $errors Magic DRC errors"
foreach {why boxes} [drc listall why] { puts "drc: $why: [llength $boxes] at [lrange $boxes 0 2]" }
gds write pfd.gds
if {$errors > 0} { exit 1 }
quit -noprompt
