# ------------------------------------------------------------------ cp.tcl
# Charge pump layout on kit devices and standard cells

gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
# start from an empty cell even if a saved cp.mag lies in the build folder
file delete -force cp.mag
load cp -silent
snap internal

# ------------------------------------------------------------------ drawing helpers
# 5 nm manufacturing grid
proc on_grid {v} { return [expr {round($v * 200.0) / 200.0}] }

# reading the cell library rescales the internal grid, so measure it once
units internal
box 0um 0um 1um 1um
set grid_per_um [lindex [box values] 2]

proc rect {layer x1 y1 x2 y2} {
    global grid_per_um
    units internal
    set s $grid_per_um
    box values [expr {round($x1 * $s)}] [expr {round($y1 * $s)}] [expr {round($x2 * $s)}] [expr {round($y2 * $s)}]
    paint $layer
}

# cut region of w by h, metal 0.05 um wider and at least 0.5 um tall (area)
proc via {n x y {w 0.2} {h 0.2}} {
    set below metal$n
    set above metal[expr {$n + 1}]
    set mw [expr {($w + 0.1) / 2.0}]
    set mh [expr {max($h + 0.1, 0.5) / 2.0}]
    rect $below [expr {$x - $mw}] [expr {$y - $mh}] [expr {$x + $mw}] [expr {$y + $mh}]
    rect $above [expr {$x - $mw}] [expr {$y - $mh}] [expr {$x + $mw}] [expr {$y + $mh}]
    rect via$n [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc cut {n x y {w 0.2} {h 0.2}} {
    rect via$n [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc stack {x y from to {w 0.2}} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y $w }
}

proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ------------------------------------------------------------------ routing bus
# One metal3 line a net below the PMOS rows. Every terminal drops a metal4
# line straight onto its net's line, so no two metal4 lines may share an x
# where their heights overlap. A line runs only as far as its own taps, so the
# switch quad's lines share heights with bias lines that end before it.
set power_nets {vdd vss}
set heavy_nets {nsu nsd ncu ncd out dump ptail ntail net10 net15 out2 dump2 ncd2}
set bus_nets {
    nsu ncu out2 dump2
    gupb upoffb gdn gup dnoffb gdnb
    net7 net8 net10 net11 spare1 spare4
    ncd2 vss2
    net12 ptail pbota spare2 spare3 spare5
    bupb2 bdn2 bup2 bdnb2 uponb upoff dnonb dnoff upon dnon
    vdd nd1 pd1 out dump
    pbias nbias vcp vcpr vcn vcnr
    up upb dn dnb en enb
    nbota gate0 gate1 gate2 gate3 trim0 trim1 trim2 trim3
    bup gain0 bupb gain1 bdn bdnb vss
    net13 net14 net15 ntail ncd nsd net9 net5 net6 ib
}
array set bus_y {}
array set bus_lo {}
array set bus_hi {}
array set bus_h {}
set y 0.0
foreach net [lreverse $bus_nets] {
    if {$net in $power_nets} {
        set h 2.0
    } elseif {$net in $heavy_nets} {
        set h 0.8
    } else {
        set h 0.4
    }
    set bus_y($net) [expr {$y + $h / 2.0}]
    set bus_h($net) $h
    set y [expr {$y + $h + 0.4}]
}
set bus_top $y

# The switch quad and its drivers sit right of every other tap, where only
# their own lines and the shared ones run. The DN switches and the NMOS of the
# discrete last stages form a row in the bus under the PMOS half, and the kit
# stages two rows below it. Each row lies over lines that end before it, and
# spare heights add room where those are too few.
proc fit_between {upper lower below above} {
    global bus_y bus_h
    set top [expr {$bus_y($upper) - $bus_h($upper) / 2.0 - 0.21}]
    set bottom [expr {$bus_y($lower) + $bus_h($lower) / 2.0 + 0.21}]
    set y [expr {($top + $bottom - $above + $below) / 2.0}]
    if {$y + $above > $top || $y - $below < $bottom} { error "no room between $upper and $lower" }
    return $y
}
set quad_y   [fit_between gdnb ncd2 2.35 2.2]
set drive_row_y  [fit_between vss2 bupb2 0.25 4.25]
set input_row_y [fit_between dump up 0.25 4.03]

proc tap_width {net} {
    global power_nets heavy_nets
    if {$net in $power_nets || $net in $heavy_nets} { return 0.6 }
    return 0.3
}

# ------------------------------------------------------------------ metal4 lines
set m4_lines {}

proc m4_free {x w y1 y2 {space 0.25}} {
    global m4_lines
    foreach line $m4_lines {
        lassign $line lx lw ly1 ly2
        if {$y2 + 0.4 < $ly1 || $y1 - 0.4 > $ly2} continue
        if {abs($x - $lx) < ($w + $lw) / 2.0 + $space} { return 0 }
    }
    return 1
}

# searched from the left, or from the right while pick_right is set
set pick_right 0

proc m4_pick {xlo xhi w y1 y2} {
    global pick_right
    set count [expr {int(floor(($xhi - $xlo - $w) / 0.05))}]
    for {set i 0} {$i <= $count} {incr i} {
        if {$pick_right} {
            set x [on_grid [expr {$xhi - $w / 2.0 - $i * 0.05}]]
        } else {
            set x [on_grid [expr {$xlo + $w / 2.0 + $i * 0.05}]]
        }
        if {[m4_free $x $w $y1 $y2]} { return $x }
    }
    error "no metal4 track between $xlo and $xhi at $y1"
}

# metal4 from a via3 landing at (x, y) to the net's bus line
proc drop {net x y w} {
    global m4_lines bus_y bus_lo bus_hi
    set yb $bus_y($net)
    set y1 [expr {min($y, $yb) - 0.2}]
    set y2 [expr {max($y, $yb) + 0.2}]
    lappend m4_lines [list $x $w $y1 $y2]
    if {![info exists bus_lo($net)]} {
        set bus_lo($net) $x
        set bus_hi($net) $x
    }
    set bus_lo($net) [expr {min($bus_lo($net), $x - $w / 2.0)}]
    set bus_hi($net) [expr {max($bus_hi($net), $x + $w / 2.0)}]
    rect metal4 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
    cut 3 $x $yb [expr {max($w - 0.1, 0.2)}]
}

# While ring_y is set, a vdd terminal on metal3 goes straight down to the
# n-well ring's metal1 at that height instead of to the bus.
set ring_y ""

proc ring_tap {x y} {
    global ring_y
    rect metal3 [expr {$x - 0.15}] [expr {$ring_y - 0.25}] [expr {$x + 0.15}] $y
    stack $x $ring_y 1 3
}

# a terminal on metalN, somewhere in xlo..xhi at height y, taken to the bus
proc tap {net layer xlo xhi y {count 1}} {
    global ring_y
    if {$net eq "vdd" && $layer == 3 && $ring_y ne ""} {
        ring_tap [expr {($xlo + $xhi) / 2.0}] $y
        return
    }
    set w [tap_width $net]
    set span [expr {($xhi - $xlo) / double($count)}]
    for {set i 0} {$i < $count} {incr i} {
        set lo [expr {$xlo + $i * $span}]
        if {[catch {m4_pick $lo [expr {$lo + $span}] $w {*}[drop_span $net $y]} x]} {
            set x [m4_pick $xlo $xhi $w {*}[drop_span $net $y]]
        }
        if {$layer == 5} {
            cut 4 $x $y [expr {$w - 0.1}]
        } else {
            if {$layer < 3} { stack $x $y $layer 3 [expr {$w - 0.1}] }
            cut 3 $x $y [expr {$w - 0.1}]
        }
        drop $net $x $y $w
    }
}

proc drop_span {net y} {
    global bus_y
    return [list [expr {min($y, $bus_y($net)) - 0.2}] [expr {max($y, $bus_y($net)) + 0.2}]]
}

# a standard-cell pin at (x, y), optionally moved to x1 on metal2 first
proc tap_pin {net x y {x1 ""}} {
    if {$x1 eq ""} { set x1 $x }
    if {![m4_free $x1 0.2 {*}[drop_span $net $y] 0.22]} { error "metal4 at $x1 taken for $net" }
    cut 1 $x $y
    rect metal2 [expr {min($x, $x1) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $x1) + 0.2}] [expr {$y + 0.2}]
    via 2 $x1 $y
    cut 3 $x1 $y
    drop $net $x1 $y 0.2
}

# ------------------------------------------------------------------ transistors
# Strips of a finger row alternate drain (even) and source (odd). Drains and
# sources are gathered by metal3 bars, inside the diffusion for fingers of
# 1.6 um and wider, below it on extended metal2 strips for narrower ones.
set devices 0

# devices listed in gate_below take their gate from below (wide fingers only)
set gate_below {}
set drain_apart 0

proc mos {name type x y wf l nf d g s {margin 1.0}} {
    global devices gate_below
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $wf l $l nf $nf \
        guard 0 viagate 0 topc 1 botc 1]
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify [string toupper $name]
    incr devices

    set pitch [expr {$l + 0.38}]
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set xn [expr {$x + $nf * $pitch / 2.0}]
    set half [expr {$wf / 2.0}]

    # gate straps over the poly contacts, one tapped and the other only to give its pads area
    set yg [expr {$y + $half + 0.22}]
    if {$name in $gate_below} {
        rect metal1 [expr {$x0 - 0.2}] [expr {$yg - 0.08}] [expr {$xn + 0.2}] [expr {$y + $half + 0.3}]
        rect metal1 [expr {$x0 - $margin}] [expr {$y - $half - 0.65}] [expr {$xn + $margin}] [expr {$y - $half - 0.14}]
        set ytap [expr {$y - $half - 0.45}]
    } else {
        rect metal1 [expr {$x0 - $margin}] [expr {$yg - 0.08}] [expr {$xn + $margin}] [expr {$y + $half + 0.65}]
        rect metal1 [expr {$x0 - 0.2}] [expr {$y - $half - 0.3}] [expr {$xn + 0.2}] [expr {$y - $half - 0.14}]
        set ytap [expr {$y + $half + 0.45}]
    }

    # contacts of very narrow fingers are too small alone (Metal1 area)
    if {$wf < 0.6} {
        rect metal1 [expr {$x0 - 0.45}] [expr {$y - 0.105}] [expr {$x0 + 0.15}] [expr {$y + 0.105}]
        rect metal1 [expr {$xn - 0.15}] [expr {$y - 0.105}] [expr {$xn + 0.45}] [expr {$y + 0.105}]
    }
    tap $g 1 [expr {$x0 - $margin}] [expr {$xn + $margin}] $ytap

    if {$wf >= 1.6} {
        set yd [expr {$y + $wf / 4.0}]
        set ys [expr {$y - $wf / 4.0}]
        set bh 0.5
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$x0 + $k * $pitch}]
            cut 2 $xk [expr {$k % 2 ? $ys : $yd}] 0.2 0.3
        }
    } else {
        set yd [expr {$y - $half - 0.7}]
        set ys [expr {$y - $half - 1.5}]
        set bh 0.4
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$x0 + $k * $pitch}]
            set yk [expr {$k % 2 ? $ys : $yd}]
            rect metal2 [expr {$xk - 0.1}] [expr {$yk - 0.2}] [expr {$xk + 0.1}] [expr {$y - $half + 0.2}]
            cut 2 $xk $yk
        }
    }
    rect metal3 [expr {$x0 - $margin}] [expr {$yd - $bh / 2.0}] [expr {$xn + $margin}] [expr {$yd + $bh / 2.0}]
    rect metal3 [expr {$x0 - $margin}] [expr {$ys - $bh / 2.0}] [expr {$xn + $margin}] [expr {$ys + $bh / 2.0}]
    set taps [expr {$nf >= 8 ? 2 : 1}]
    # drains drop at the far end from the gate in the switch quad, to keep them apart
    global drain_apart pick_right
    set pick_right $drain_apart
    tap $d 3 [expr {$x0 - $margin}] [expr {$xn + $margin}] $yd $taps
    set pick_right 0
    tap $s 3 [expr {$x0 - $margin}] [expr {$xn + $margin}] $ys $taps
    return [expr {$xn + $margin}]
}

# a row of transistors left to right, centres on one line
proc mos_row {x y specs} {
    foreach spec $specs {
        lassign $spec name type wf l nf d g s margin
        if {$margin eq ""} { set margin 1.5 }
        set pitch [expr {$l + 0.38}]
        set cx [expr {$x + $margin + $nf * $pitch / 2.0}]
        set x [expr {[mos $name $type $cx $y $wf $l $nf $d $g $s $margin] + 0.8}]
    }
    return $x
}

# ------------------------------------------------------------------ matched arrays
# One finger row with its own gate per finger: each gate rises on metal2 to a
# metal3 line of its net above the row. strips and gates are lists of nets.
proc finger_array {name type x y wf l strips gates} {
    set nf [llength $gates]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $wf l $l nf $nf \
        guard 0 viagate 0 topc 1 botc 1]
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify [string toupper $name]

    set pitch [expr {$l + 0.38}]
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set xn [expr {$x + $nf * $pitch / 2.0}]
    set half [expr {$wf / 2.0}]

    # gate lines
    set gate_nets [lsort -unique $gates]
    array set line_y {}
    set yl [expr {$y + $half + 1.0}]
    foreach net $gate_nets {
        set line_y($net) $yl
        rect metal3 [expr {$x0 - 1.0}] [expr {$yl - 0.2}] [expr {$xn + 1.0}] [expr {$yl + 0.2}]
        set yl [expr {$yl + 0.8}]
    }
    set yg [expr {$y + $half + 0.22}]
    for {set j 0} {$j < $nf} {incr j} {
        set xf [expr {$x0 + ($j + 0.5) * $pitch}]
        set yt $line_y([lindex $gates $j])
        rect metal1 [expr {$xf - 0.25}] [expr {$yg - 0.08}] [expr {$xf + 0.25}] [expr {$yg + 0.25}]
        cut 1 $xf [expr {$yg + 0.06}]
        rect metal2 [expr {$xf - 0.15}] [expr {$yg - 0.1}] [expr {$xf + 0.15}] [expr {$yt + 0.2}]
        via 2 $xf $yt
    }

    # drain and source bars inside the diffusion
    set strip_nets [lsort -unique $strips]
    set n [llength $strip_nets]
    set step [expr {($wf - 1.0) / $n}]
    array set bar {}
    set i 0
    foreach net $strip_nets {
        set bar($net) [expr {$y - $half + 0.5 + ($i + 0.5) * $step}]
        rect metal3 [expr {$x0 - 1.0}] [expr {$bar($net) - 0.3}] [expr {$xn + 1.0}] [expr {$bar($net) + 0.3}]
        incr i
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x0 + $k * $pitch}]
        cut 2 $xk $bar([lindex $strips $k]) 0.2 0.4
    }

    foreach net $strip_nets {
        tap $net 3 [expr {$x0 - 1.0}] [expr {$xn + 1.0}] $bar($net) 4
    }
    foreach net $gate_nets {
        tap $net 3 [expr {$x0 - 1.0}] [expr {$xn + 1.0}] $line_y($net)
    }
    return [list $x0 $xn [expr {$y - $half}] $yl]
}

# ------------------------------------------------------------------ guard rings
proc ring {kind x1 y1 x2 y2 net {edge bottom}} {
    if {$kind eq "n"} {
        set diff nsd
        set cont nsc
    } else {
        set diff psd
        set cont psc
    }
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.4}]  $x1 [expr {$y2 - 0.4}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.4}] $y2  [expr {$x2 - 0.4}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect metal1 $a $b $c $d
    }
    rect $cont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y1 + 0.28}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y2 - 0.28}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x1 + 0.28}] [expr {$y2 - 0.12}]
    rect $cont [expr {$x2 - 0.28}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    set ye [expr {$edge eq "bottom" ? $y1 + 0.2 : $y2 - 0.2}]
    tap $net 1 [expr {$x1 + 1.0}] [expr {$x2 - 1.0}] $ye 2
}

# ------------------------------------------------------------------ MIM capacitors and resistors
# The bottom plate leaves on a Metal5 tab at the lower left, the top plate on
# a TopMetal1 tab at the lower right that comes down to Metal5 through TopVia1.
proc mim {name top bottom cx cy size} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    getcell $cell child 0 0 parent [on_grid $cx]um [on_grid $cy]um
    identify [string toupper $name]
    set left  [expr {$cx - $size / 2.0}]
    set right [expr {$cx + $size / 2.0}]
    set low   [expr {$cy - $size / 2.0}]

    rect metal5 [expr {$left + 1.0}] [expr {$low - 2.6}] [expr {$cx - 1.0}] [expr {$low - 0.3}]
    tap $bottom 5 [expr {$left + 1.0}] [expr {$cx - 1.0}] [expr {$low - 2.0}]

    rect metal6 [expr {$right - 4.0}] [expr {$low - 5.0}] [expr {$right - 1.0}] [expr {$low + 1.0}]
    rect metal5 [expr {$cx + 1.0}] [expr {$low - 4.6}] [expr {$right - 1.5}] [expr {$low - 3.2}]
    rect via5 [expr {$right - 3.0}] [expr {$low - 4.4}] [expr {$right - 2.0}] [expr {$low - 3.4}]
    tap $top 5 [expr {$cx + 1.0}] [expr {$right - 1.5}] [expr {$low - 3.9}]
}

# rhigh bar standing upright, its ends taken sideways on metal2
proc rhigh {name a b cx cy l} {
    set cell [magic::gencell_makecell sg13g2::rhigh w 0.5 l $l bar 0 guard 0]
    getcell $cell child 0 0 parent [on_grid $cx]um [on_grid $cy]um
    identify [string toupper $name]
    set end [expr {$l / 2.0 + 0.24}]
    set yt [expr {$cy + $end}]
    set yb [expr {$cy - $end}]
    rect metal2 [expr {$cx - 0.2}] [expr {$yt - 0.2}] [expr {$cx + 4.0}] [expr {$yt + 0.2}]
    tap $a 2 [expr {$cx + 0.8}] [expr {$cx + 4.0}] $yt
    rect metal2 [expr {$cx - 4.0}] [expr {$yb - 0.2}] [expr {$cx + 0.2}] [expr {$yb + 0.2}]
    tap $b 2 [expr {$cx - 4.0}] [expr {$cx - 0.8}] $yb
}

# ------------------------------------------------------------------ standard cells
# pin, x, y and, where two pins share an x, the x that the pin moves to on metal2
array set pins {
    sg13g2_inv_1   {{Y 0.97 2.6} {A 0.4675 1.685}}
    sg13g2_inv_2   {{Y 1.23 1.685} {A 0.445 1.685}}
    sg13g2_inv_4   {{Y 2.39 2.1} {A 1.0 1.71}}
    sg13g2_inv_8   {{Y 3.4 1.685} {A 1.65 1.7175}}
    sg13g2_nand2_1 {{Y 0.96 2.6} {A 1.435 1.685} {B 0.475 1.685}}
    sg13g2_nor2_1  {{Y 1.41 2.9 2.3} {A 0.515 1.685} {B 1.4125 1.685}}
    sg13g2_nor2_2  {{Y 1.935 2.55} {A 0.94 1.685} {B 1.96 1.685}}
}
array set cell_width {
    sg13g2_inv_1 1.44 sg13g2_inv_2 1.92 sg13g2_inv_4 2.88 sg13g2_inv_8 4.8
    sg13g2_nand2_1 1.92 sg13g2_nor2_1 1.92 sg13g2_nor2_2 2.88
}

proc std_row {x y cells} {
    global pins cell_width
    set x0 $x
    set gaps {}
    foreach spec $cells {
        lassign $spec name cell nets
        getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
        identify $name
        foreach pin $pins($cell) {
            lassign $pin port px py jog
            set x1 [expr {$jog eq "" ? "" : $x + $jog}]
            tap_pin [dict get $nets $port] [expr {$x + $px}] [expr {$y + $py}] $x1
        }
        set x [expr {$x + $cell_width($cell) + 1.0}]
        lappend gaps [expr {$x - 0.5}]
    }

    # rails and well run on through the gaps
    rect metal1 $x0 [expr {$y - 0.22}] [expr {$x - 1.0}] [expr {$y + 0.22}]
    rect metal1 $x0 [expr {$y + 3.56}] [expr {$x - 1.0}] [expr {$y + 4.0}]
    rect nwell [expr {$x0 - 0.24}] [expr {$y + 1.75}] [expr {$x - 0.76}] [expr {$y + 4.17}]
    set rail vss
    foreach gx [lrange $gaps 0 end-1] {
        set yr [expr {$rail eq "vss" ? $y : $y + 3.78}]
        if {[m4_free $gx 0.2 {*}[drop_span $rail $yr] 0.22]} {
            tap_pin $rail $gx $yr
            set rail [expr {$rail eq "vss" ? "vdd" : "vss"}]
        }
    }
    return $x
}

# ------------------------------------------------------------------ PMOS rows
set p0  [expr {$bus_top + 3.0}]
set yp1 [expr {$p0 + 8.5}]
set yp2 [expr {$yp1 + 24.9}]

# bias mirrors, trim switches, dump amplifier, boost tail
set x [mos_row 0.0 $yp1 {
    {xm8   pmos 1    0.5  1  vcp   vcp    vdd}
    {xm53  pmos 1    0.5  1  vcpr  vcpr   vdd}
    {xm18  pmos 12   1    1  vcn   pbias  vdd}
    {xm54  pmos 12   1    1  vcnr  pbias  vdd}
    {xm9   pmos 12   1    5  net7  pbias  vdd}
    {xm12  pmos 12   1    5  net8  pbias  vdd}
    {xm25  pmos 0.3  0.13 1  gate0 trim0  vdd}
    {xm26  pmos 0.3  0.13 1  gate1 trim1  vdd}
    {xm27  pmos 0.3  0.13 1  gate2 trim2  vdd}
    {xm28  pmos 0.3  0.13 1  gate3 trim3  vdd}
    {xm47  pmos 12   1    2  ptail pbota  vdd}
    {xm48a pmos 8    0.5  2  pd1   out    ptail}
    {xm49a pmos 8    0.5  2  dump  dump   ptail}
    {xm49b pmos 8    0.5  2  dump  dump   ptail}
    {xm48b pmos 8    0.5  2  pd1   out    ptail}
    {xm48c pmos 8    0.5  2  pd1   out    ptail}
    {xm49c pmos 8    0.5  2  dump  dump   ptail}
    {xm49d pmos 8    0.5  2  dump  dump   ptail}
    {xm48d pmos 8    0.5  2  pd1   out    ptail}
    {xm45  pmos 8    0.5  4  nd1   nd1    vdd}
    {xm46  pmos 8    0.5  4  dump  nd1    vdd}
    {xm61  pmos 2    0.13 4  net11 bdn    net10}
    {xm62  pmos 2    0.13 4  ptail bupb   net11}
    {xm63  pmos 2    0.13 4  net12 bup    net10}
    {xm64  pmos 2    0.13 4  ptail bdnb   net12}
}]
set p_right $x

# UP source and trim bits: 43 + 1 + 2 + 4 + 8 fingers of 12 um, mirrored
# about the centre, with a dummy at each end
set half_up {}
for {set d 1} {$d <= 28} {incr d} {
    if {$d in {3 10 17 24}} {
        lappend half_up gate3
    } elseif {$d in {6 20}} {
        lappend half_up gate2
    } elseif {$d == 13} {
        lappend half_up gate1
    } else {
        lappend half_up pbias
    }
}
set up_gates [concat vdd [lreverse $half_up] gate0 pbias $half_up vdd]
set up_strips {vdd}
for {set k 1} {$k < [llength $up_gates]} {incr k} {
    lappend up_strips [expr {$k % 2 ? "vdd" : "nsu"}]
}
lappend up_strips vdd

set x [mos_row 0.0 $yp2 {
    {xm11 pmos 20 0.25 1 pbias vcpr net7 4.0}
    {xm14 pmos 20 0.25 1 nbias vcpr net8 4.0}
}]
set up_x [expr {$x + 3.5 + [llength $up_gates] * 1.38 / 2.0}]
lassign [finger_array xm20 pmos $up_x $yp2 12 1 $up_strips $up_gates] ax0 axn ay0 ay1
ring n [expr {$ax0 - 2.5}] [expr {$ay0 - 2.0}] [expr {$axn + 2.5}] [expr {$ay1 + 1.0}] vdd
set x [mos_row [expr {$axn + 4.5}] $yp2 {
    {xm35 pmos 20 0.25 10 ncu   vcp   nsu   6.0}
    {xm60 pmos 32 0.5  8  net10 pbota vdd   6.0}
}]
ring n [expr {$axn + 3.0}] [expr {$yp2 - 17.2}] $x [expr {$yp2 + 17.5}] vdd
set p_right [expr {max($p_right, $x)}]

# ------------------------------------------------------------------ switch quad and drivers
# The kit stages go first, as their pins cannot move. The first stages sit in
# the lower row and the stages that drive the quad in the upper one.
set xq [expr {$p_right + 4.0}]
# The upper row is offset so that no two pins of the rows share a metal4 column.
set drive_shift 2.1
set row_right [std_row $xq $input_row_y {
    {x1  sg13g2_inv_1   {A en Y enb}}
    {x3  sg13g2_nand2_1 {A up B en Y upon}}
    {x5  sg13g2_inv_4   {A upon Y uponb}}
    {x2  sg13g2_nor2_2  {A upb B enb Y upoff}}
    {x8  sg13g2_nor2_2  {A dnb B enb Y dnon}}
    {x10 sg13g2_inv_2   {A dnon Y dnonb}}
    {x9  sg13g2_nand2_1 {A dn B en Y dnoff}}
}]
set row_right [expr {max($row_right, [std_row [expr {$xq + $drive_shift}] $drive_row_y {
    {x7  sg13g2_inv_8   {A uponb Y gupb}}
    {x12 sg13g2_inv_4   {A dnonb Y gdn}}
    {x15 sg13g2_inv_1   {A gup Y bupb2}}
    {x16 sg13g2_inv_1   {A gdnb Y bdn2}}
    {x4  sg13g2_inv_2   {A upoff Y upoffb}}
    {x11 sg13g2_inv_2   {A dnoff Y dnoffb}}
    {x14 sg13g2_inv_1   {A bupb2 Y bup2}}
    {x17 sg13g2_inv_1   {A bdn2 Y bdnb2}}
}])}]

# switch quad, PMOS half in the well and NMOS half in the bus below it
lappend gate_below xm33 xm34 xm56 xm58
set drain_apart 1
set ring_y [expr {$bus_top + 2.2}]
set x [mos_row $xq [expr {$bus_top + 5.5}] {
    {xm33 pmos 4    0.13 10 out2 gupb   ncu}
    {xm34 pmos 4    0.13 10 dump2 gup   ncu}
    {xm56 pmos 1.8  0.13 3  gup  upoffb vdd}
    {xm58 pmos 2.24 0.13 2  gdnb dnoffb vdd}
}]
set ring_y ""
set quad_right $x
set quad_right [expr {max($quad_right, [mos_row $xq $quad_y {
    {xm38 nmos 1.6  0.13 10 out2 gdn    ncd2}
    {xm39 nmos 1.6  0.13 10 dump2 gdnb  ncd2}
    {xm57 nmos 2.96 0.13 2  gup  upoffb vss2}
    {xm59 nmos 1.8  0.13 1  gdnb dnoffb vss2}
}])}]
set drain_apart 0

# substrate tie under vss2 for the NMOS half of the quad (latch-up spacing)
set tie_y $bus_y(vss2)
rect psd $xq [expr {$tie_y - 0.2}] $quad_right [expr {$tie_y + 0.2}]
rect metal1 $xq [expr {$tie_y - 0.2}] $quad_right [expr {$tie_y + 0.2}]
rect psc [expr {$xq + 0.12}] [expr {$tie_y - 0.08}] [expr {$quad_right - 0.12}] [expr {$tie_y + 0.08}]
for {set xt [expr {$xq + 1.0}]} {$xt < $quad_right - 0.5} {set xt [expr {$xt + 4.0}]} {
    stack $xt $tie_y 1 3
}
set bus_lo(vss2) [expr {min($bus_lo(vss2), $xq + 0.5)}]

# the quad's own lines join the shared ones right of the rows
set xj [expr {max($quad_right, $row_right) + 0.5}]
foreach net {out dump ncd vss bupb bdn bup bdnb} {
    tap $net 3 $xj [expr {$xj + 6.0}] $bus_y(${net}2)
    set bus_hi(${net}2) [expr {max($bus_hi(${net}2), $xj + 6.0)}]
}
set p_right [expr {max($p_right, $x)}]
set p_top [expr {$yp2 + 18.5}]
ring n -3.0 [expr {$bus_top + 2.0}] [expr {$p_right + 2.0}] [expr {$p_top + 1.0}] vdd
rect nwell -4.0 [expr {$bus_top + 1.0}] [expr {$p_right + 3.0}] [expr {$p_top + 2.0}]

# ------------------------------------------------------------------ capacitors and resistors
# bias decoupling laid over the PMOS rows, which use no metal above Metal4
set cy [expr {$yp2 + 2.0}]
mim xc10 vdd   vcp   0.0   $cy 26
mim xc16 vdd   vcpr  28.0  $cy 26
mim xc8  vdd   pbias 56.0  $cy 26
mim xc9  nbias vss   84.0  $cy 26
mim xc11 vcn   vss   112.0 $cy 26
mim xc17 vcnr  vss   140.0 $cy 26

# bias filter resistors left of the PMOS well
set cy [expr {$bus_top + 27.5}]
rhigh xr1 pbias pbota -14.0 $cy 31
rhigh xr2 nbias nbota -9.0  $cy 31
ring p -16.5 [expr {$cy - 17.5}] -6.5 [expr {$cy + 17.5}] vss

# ------------------------------------------------------------------ NMOS rows
# bias mirrors, gain branches, trim gates
set x [mos_row 17.8 -15.4 {
    {xm1  nmos 1    2    2  ib     ib     vss}
    {xm2  nmos 1    2    3  pbias  ib     vss}
    {xm3  nmos 1    2    1  net5   ib     vss}
    {xm4  nmos 1    0.13 1  pbias  gain0  net5}
    {xm5  nmos 1    2    2  net6   ib     vss}
    {xm6  nmos 1    0.13 1  pbias  gain1  net6}
    {xm7  nmos 1    2    1  vcp    ib     vss}
    {xm52 nmos 1    2    1  vcpr   ib     vss}
    {xm19 nmos 1    2    1  vcn    vcn    vss}
    {xm55 nmos 1    2    1  vcnr   vcnr   vss}
    {xm29 nmos 2    0.13 1  pbias  trim0  gate0}
    {xm30 nmos 2    0.13 1  pbias  trim1  gate1}
    {xm31 nmos 2    0.13 1  pbias  trim2  gate2}
    {xm32 nmos 2    0.13 1  pbias  trim3  gate3}
}]
set n_right $x

# dump amplifier and its boost tail, input pairs interdigitated
set x [mos_row 0.0 -22.0 {
    {xm50  nmos 4 0.5  4 pd1   pd1   vss 3.0}
    {xm51  nmos 4 0.5  4 dump  pd1   vss 3.0}
    {xm43a nmos 4 0.5  2 nd1   out   ntail 3.0}
    {xm44a nmos 4 0.5  2 dump  dump  ntail 3.0}
    {xm44b nmos 4 0.5  2 dump  dump  ntail 3.0}
    {xm43b nmos 4 0.5  2 nd1   out   ntail 3.0}
    {xm43c nmos 4 0.5  2 nd1   out   ntail 3.0}
    {xm44c nmos 4 0.5  2 dump  dump  ntail 3.0}
    {xm44d nmos 4 0.5  2 dump  dump  ntail 3.0}
    {xm43d nmos 4 0.5  2 nd1   out   ntail 3.0}
    {xm42  nmos 4 1    2 ntail nbota vss 3.0}
    {xm66  nmos 1 0.13 4 ntail bup   net13 3.0}
    {xm67  nmos 1 0.13 4 net13 bdnb  net15 3.0}
    {xm68  nmos 1 0.13 4 ntail bdn   net14 3.0}
    {xm69  nmos 1 0.13 4 net14 bupb  net15 3.0}
    {xm15  nmos 4 1    5 net9  nbias vss 3.0}
}]
set n_right [expr {max($n_right, $x)}]

# DN sink: 49 fingers of 4 um and a dummy at each end, the right one shorted
# to nsd because the odd finger count leaves nsd on the last strip
set dn_gates [concat vss [lrepeat 49 nbias] nsd]
set dn_strips {vss}
for {set k 1} {$k <= 50} {incr k} {
    lappend dn_strips [expr {$k % 2 ? "vss" : "nsd"}]
}
lappend dn_strips nsd

set yn3 -33.3
set x [mos_row 0.0 $yn3 {
    {xm17 nmos 12.8 0.5 1  nbias vcnr net9 5.0}
    {xm40 nmos 12.8 0.5 10 ncd   vcn  nsd  5.0}
}]
set dn_x [expr {$x + 3.5 + [llength $dn_gates] * 1.38 / 2.0}]
lassign [finger_array xm37 nmos $dn_x $yn3 4 1 $dn_strips $dn_gates] bx0 bxn by0 by1
ring p [expr {$bx0 - 2.5}] [expr {$by0 - 2.0}] [expr {$bxn + 2.5}] [expr {$by1 + 1.0}] vss top
set x [mos_row [expr {$bxn + 3.5}] $yn3 {
    {xm65 nmos 16 0.5 8 net15 nbota vss 5.0}
}]
set n_right [expr {max($n_right, $x)}]
ring p -3.0 [expr {$yn3 - 9.0}] [expr {$n_right + 2.0}] -11.5 vss top

# dump capacitor over the NMOS rows
mim xc1 dump vss 20.0 -17.0 37

# ------------------------------------------------------------------ bus lines and ports
# each line runs only as far as its own taps
foreach net $bus_nets {
    if {![info exists bus_lo($net)]} continue
    set h2 [expr {$bus_h($net) / 2.0}]
    rect metal3 [expr {$bus_lo($net) - 0.5}] [expr {$bus_y($net) - $h2}] \
        [expr {max($bus_hi($net), $bus_lo($net) + 2.0) + 0.5}] [expr {$bus_y($net) + $h2}]
}
foreach port {vdd vss ib up upb dn dnb en trim3 trim2 trim1 trim0 gain1 gain0 out} {
    set h2 [expr {$bus_h($port) / 2.0}]
    set x0 [expr {$bus_lo($port) - 0.5}]
    label_port $port metal3 $x0 [expr {$bus_y($port) - $h2}] [expr {$x0 + 2.0}] [expr {$bus_y($port) + $h2}]
}

puts "devices placed: $devices, metal4 lines: [llength $m4_lines]"
select top cell
gds write cp.gds
quit -noprompt
