# ------------------------------------------------------------------ cp.tcl
# Charge pump drawn as a symmetric spine

gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
# start from an empty cell even if a saved cp.mag lies in the build folder
file delete -force cp.mag
load cp -silent
snap internal

# ------------------------------------------------------------------ schematic netlist
# Every device takes its nets, w, l and ng from the schematic netlist, so a change
# of size needs no edit here. The script runs in build/layout.
set netlist_path [file normalize [file join [pwd] .. netlist cp.spice]]
array set dev {}
set netlist_order {}
set handle [open $netlist_path]
foreach line [split [read $handle] \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 4 || ![string match -nocase x* [lindex $words 0]]} continue
    set name [string tolower [lindex $words 0]]
    set params [dict create m 1 ng 1]
    set plain {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([a-z]+)=(.*)$} $word -> key value]} {
            dict set params $key $value
        } else {
            lappend plain $word
        }
    }
    dict set params model [lindex $plain end]
    dict set params nets [lrange $plain 0 end-1]
    set dev($name) $params
    lappend netlist_order $name
}
close $handle
if {![llength $netlist_order]} { error "no devices in $netlist_path" }

# SPICE value in um
proc in_um {text} {
    if {![regexp {^([-+0-9.eE]+)([a-zA-Z]*)$} $text -> value unit]} { error "no value: $text" }
    switch -- [string tolower $unit] {
        u       { return [expr {$value * 1.0}] }
        n       { return [expr {$value * 1e-3}] }
        ""      { return [expr {$value * 1e6}] }
        default { error "unit of $text" }
    }
}

proc devnet {name pin} {
    global dev
    set nets [dict get $dev($name) nets]
    return [lindex $nets [dict get {d 0 g 1 s 2 b 3} $pin]]
}

set placed {}

# ------------------------------------------------------------------ drawing helpers
# 5 nm manufacturing grid
proc on_grid {v} { return [expr {round($v * 200.0) / 200.0}] }

# reading the cell library rescales the internal grid, so measure it once
units internal
box 0um 0um 1um 1um
set grid_per_um [lindex [box values] 2]

# nothing is drawn while dry is set, for the trial pass that measures the lines
set dry 0

proc rect {layer x1 y1 x2 y2} {
    global grid_per_um dry
    if {$dry} return
    units internal
    set s $grid_per_um
    box values [expr {round($x1 * $s)}] [expr {round($y1 * $s)}] [expr {round($x2 * $s)}] [expr {round($y2 * $s)}]
    paint $layer
}

# Metal3 that belongs to a net is recorded, and any two nets that come too
# close are refused before the GDS is written.
set m3_shapes {}
proc m3 {net x1 y1 x2 y2} {
    global m3_shapes
    lappend m3_shapes [list $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    rect metal3 $x1 $y1 $x2 $y2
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

# ------------------------------------------------------------------ lines
# A line is a metal3 track of one net, drawn at the end from its leftmost to its
# rightmost tap. The shared bus between the PMOS and NMOS bands holds the lines
# of most nets, several to a track where they do not overlap. The spine keeps
# its own short lines beside its devices, and those of its nets that leave it
# join their bus line through a riser in the joint column.
array set line_y   {}
array set line_h   {}
array set line_net {}
array set line_lo  {}
array set line_hi  {}
set line_keys {}

proc line {key net y h} {
    global line_y line_h line_net line_keys
    set line_y($key) $y
    set line_h($key) $h
    set line_net($key) $net
    lappend line_keys $key
}

# taps go to the line that route names for a net, or else to the bus line
array set route {}
proc key_of {net} {
    global route
    if {[info exists route($net)]} { return $route($net) }
    return $net
}

set power_nets {vdd vss}
set heavy_nets {nsu nsd ncu ncd out dump ptail ntail}

proc tap_width {net} {
    global power_nets heavy_nets
    if {$net in $power_nets || $net in $heavy_nets} { return 0.6 }
    return 0.3
}

proc reach {key x w} {
    global line_lo line_hi
    if {![info exists line_lo($key)]} {
        set line_lo($key) $x
        set line_hi($key) $x
    }
    set line_lo($key) [expr {min($line_lo($key), $x - $w / 2.0)}]
    set line_hi($key) [expr {max($line_hi($key), $x + $w / 2.0)}]
}

# ------------------------------------------------------------------ metal4 risers
set m4_lines {}

proc m4_free {x w y1 y2 {space 0.25}} {
    global m4_lines
    foreach riser $m4_lines {
        lassign $riser lx lw ly1 ly2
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

# metal4 from a via3 landing at (x, y) to the line
proc drop {key x y w} {
    global m4_lines line_y
    if {![info exists line_y($key)]} { error "no line for $key" }
    set yb $line_y($key)
    set y1 [expr {min($y, $yb) - 0.2}]
    set y2 [expr {max($y, $yb) + 0.2}]
    lappend m4_lines [list $x $w $y1 $y2]
    reach $key $x $w
    rect metal4 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
    cut 3 $x $yb [expr {max($w - 0.1, 0.2)}]
}

proc drop_span {key y} {
    global line_y
    if {![info exists line_y($key)]} { error "no line for $key" }
    return [list [expr {min($y, $line_y($key)) - 0.2}] [expr {max($y, $line_y($key)) + 0.2}]]
}

# how far a tap may look beyond its terminal's ends
set jog_reach 4.0

proc m3_free {net x1 y1 x2 y2} {
    global m3_shapes
    foreach shape $m3_shapes {
        lassign $shape other a1 b1 a2 b2
        if {$other eq $net} continue
        if {$x2 + 0.22 <= $a1 || $x1 - 0.22 >= $a2 || $y2 + 0.22 <= $b1 || $y1 - 0.22 >= $b2} continue
        return 0
    }
    return 1
}

# A terminal of net on metalN, somewhere in xlo..xhi at height y, taken to its
# line. A crowded device takes a riser up to jog_reach beyond its ends, through
# a metal3 jog at the terminal's height.
proc tap {net layer xlo xhi y {count 1}} {
    set key [key_of $net]
    set w [tap_width $net]
    set span [expr {($xhi - $xlo) / double($count)}]
    set stacks {}
    for {set i 0} {$i < $count} {incr i} {
        set lo [expr {$xlo + $i * $span}]
        set anchor ""
        if {[catch {m4_pick $lo [expr {$lo + $span}] $w {*}[drop_span $key $y]} x]} {
            set x ""
            for {set more 0.0} {$more <= $::jog_reach + 1e-6} {set more [expr {$more + 0.5}]} {
                foreach side {left right} {
                    if {$side eq "left"} {
                        set a [expr {$xlo - $more}]
                        set b [expr {$xlo + ($xhi - $xlo) / 2.0}]
                    } else {
                        set a [expr {$xlo + ($xhi - $xlo) / 2.0}]
                        set b [expr {$xhi + $more}]
                    }
                    if {[catch {m4_pick $a $b $w {*}[drop_span $key $y]} found]} continue
                    set inside [on_grid [expr {min(max($found, $xlo + $w / 2.0 + 0.05), $xhi - $w / 2.0 - 0.05)}]]
                    set crowded 0
                    foreach other $stacks { if {abs($other - $inside) < $w + 0.3} { set crowded 1 } }
                    if {$crowded} continue
                    if {abs($found - $inside) < 0.01 || [m3_free $net [expr {min($found, $inside) - 0.25}] [expr {$y - 0.25}] \
                            [expr {max($found, $inside) + 0.25}] [expr {$y + 0.25}]]} {
                        set x $found
                        set anchor $inside
                        break
                    }
                }
                if {$x ne ""} break
            }
            if {$x eq ""} { error "no metal4 track near $xlo..$xhi at $y for $net" }
        }
        lappend stacks [expr {$anchor eq "" ? $x : $anchor}]
        if {$layer == 5} {
            if {$anchor ne "" && abs($anchor - $x) >= 0.01} {
                rect metal5 [expr {min($x, $anchor) - 0.5}] [expr {$y - 0.6}] [expr {max($x, $anchor) + 0.5}] [expr {$y + 0.6}]
            }
            cut 4 $x $y [expr {$w - 0.1}]
        } else {
            if {$layer < 3} {
                set at [expr {$anchor eq "" ? $x : $anchor}]
                stack $at $y $layer 3 [expr {$w - 0.1}]
                m3 $net [expr {$at - $w / 2.0}] [expr {$y - 0.25}] [expr {$at + $w / 2.0}] [expr {$y + 0.25}]
            }
            if {$anchor ne "" && abs($anchor - $x) >= 0.01} {
                m3 $net [expr {min($x, $anchor) - $w / 2.0}] [expr {$y - 0.25}] [expr {max($x, $anchor) + $w / 2.0}] [expr {$y + 0.25}]
            }
            cut 3 $x $y [expr {$w - 0.1}]
        }
        drop $key $x $y $w
    }
}

# a standard-cell pin at (x, y), optionally moved to x1 on metal2 first
proc tap_pin {net x y {x1 ""}} {
    set key [key_of $net]
    if {$x1 eq ""} { set x1 $x }
    set x [on_grid $x]
    set y [on_grid $y]
    set x1 [on_grid $x1]
    if {![m4_free $x1 0.2 {*}[drop_span $key $y] 0.22]} { error "metal4 at $x1 taken for $net" }
    cut 1 $x $y
    rect metal2 [expr {min($x, $x1) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $x1) + 0.2}] [expr {$y + 0.2}]
    via 2 $x1 $y
    m3 $net [expr {$x1 - 0.15}] [expr {$y - 0.25}] [expr {$x1 + 0.15}] [expr {$y + 0.25}]
    cut 3 $x1 $y
    drop $key $x1 $y 0.2
}

# a quad line joined to the line of its net by a riser somewhere in xlo..xhi
proc join_line {key xlo xhi} {
    global line_net line_y
    set net $line_net($key)
    set w [tap_width $net]
    set y $line_y($key)
    set x [m4_pick $xlo $xhi $w {*}[drop_span $net $y]]
    cut 3 $x $y [expr {max($w - 0.1, 0.2)}]
    reach $key $x $w
    drop $net $x $y $w
}

# ------------------------------------------------------------------ transistors
# Strips of a finger row alternate drain (even) and source (odd). Drains and
# sources are gathered by metal3 bars, inside the diffusion for fingers of
# 1.6 um and wider, beside it on extended metal2 strips for narrower ones. The
# gate strap lies on the side named by side, and the narrow fingers' bars on
# the other. Fold stays 1: folded fingers are other devices to the models,
# whose width dependence moved the extracted UP/DN mismatch.
set devices 0

proc finger_width {name {fold 1}} {
    global dev
    set params $dev($name)
    # a finger off the 5 nm grid is drawn on it, within LVS's 1 %
    set width [expr {[in_um [dict get $params w]] / [dict get $params ng] / $fold}]
    set drawn [expr {round($width * 200.0) / 200.0}]
    if {abs($drawn - $width) > 0.005 * $width} { error "$name: fingers of $width um cannot be drawn" }
    return $drawn
}

proc mos {name x y side margin fold} {
    global devices dev placed drain_apart pick_right
    if {![info exists dev($name)]} { error "$name is not in the schematic" }
    lassign [dict get $dev($name) nets] d g s b
    # a device in source_outer has sources on its outer strips, so an even
    # finger count gives its drain one strip fewer
    global source_outer
    if {$name in $source_outer} { lassign [list $s $d] d s }
    set model [dict get $dev($name) model]
    set type [expr {[string match *pmos $model] ? "pmos" : "nmos"}]
    set l  [in_um [dict get $dev($name) l]]
    set nf [expr {[dict get $dev($name) ng] * [dict get $dev($name) m] * $fold}]
    set wf [finger_width $name $fold]
    set x [on_grid $x]
    set y [on_grid $y]
    # A tight device, as in the spine, has poly contacts on its gate side only,
    # and its straps and bars stop at its ends, which keeps the driver nets small.
    global tight
    set contacts [expr {$tight ? ($side eq "above" ? "topc 1 botc 0" : "topc 0 botc 1") : "topc 1 botc 1"}]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $wf l $l nf $nf \
        guard 0 viagate 0 {*}$contacts]
    if {!$::dry} {
        getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
        identify [string toupper $name]
    }
    incr devices
    lappend placed $name

    set pitch [expr {$l + 0.38}]
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set xn [expr {$x + $nf * $pitch / 2.0}]
    set half [expr {$wf / 2.0}]
    set dir [expr {$side eq "above" ? 1 : -1}]
    set reach [expr {$tight ? 0.2 : $margin}]

    # gate strap over the poly contacts of one side, a short strap on the other for area
    set near [expr {$y + $dir * ($half + 0.14)}]
    set far  [expr {$y + $dir * ($half + 0.65)}]
    rect metal1 [expr {$x0 - $reach}] [expr {min($near, $far)}] [expr {$xn + $reach}] [expr {max($near, $far)}]
    if {!$tight} {
        set near [expr {$y - $dir * ($half + 0.14)}]
        set far  [expr {$y - $dir * ($half + 0.3)}]
        rect metal1 [expr {$x0 - 0.2}] [expr {min($near, $far)}] [expr {$xn + 0.2}] [expr {max($near, $far)}]
    }
    set ytap [expr {$y + $dir * ($half + 0.45)}]

    # contacts of very narrow fingers are too small alone (Metal1 area)
    if {$wf < 0.6} {
        rect metal1 [expr {$x0 - 0.45}] [expr {$y - 0.105}] [expr {$x0 + 0.15}] [expr {$y + 0.105}]
        rect metal1 [expr {$xn - 0.15}] [expr {$y - 0.105}] [expr {$xn + 0.45}] [expr {$y + 0.105}]
    }
    global gate_right
    set pick_right [expr {$name in $gate_right}]
    tap $g 1 [expr {$x0 - $reach}] [expr {$xn + $reach}] $ytap
    set pick_right 0
    set reach [expr {$tight ? 0.15 : $margin}]

    global bar_at
    if {[info exists bar_at($name)]} {
        lassign $bar_at($name) yd ys
        set bh 0.6
        for {set k 0} {$k <= $nf} {incr k} {
            cut 2 [expr {$x0 + $k * $pitch}] [expr {$k % 2 ? $ys : $yd}] 0.2 0.3
        }
    } elseif {$wf >= 1.6} {
        set yd [expr {$y + $wf / 4.0}]
        set ys [expr {$y - $wf / 4.0}]
        set bh 0.5
        for {set k 0} {$k <= $nf} {incr k} {
            cut 2 [expr {$x0 + $k * $pitch}] [expr {$k % 2 ? $ys : $yd}] 0.2 0.3
        }
    } else {
        set yd [expr {$y - $dir * ($half + 0.7)}]
        set ys [expr {$y - $dir * ($half + 1.5)}]
        set bh 0.4
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$x0 + $k * $pitch}]
            set yk [expr {$k % 2 ? $ys : $yd}]
            set edge [expr {$y - $dir * ($half - 0.2)}]
            rect metal2 [expr {$xk - 0.1}] [expr {min($yk, $edge) - ($dir > 0 ? 0.2 : 0)}] \
                [expr {$xk + 0.1}] [expr {max($yk, $edge) + ($dir > 0 ? 0 : 0.2)}]
            cut 2 $xk $yk
        }
    }
    m3 $d [expr {$x0 - $reach}] [expr {$yd - $bh / 2.0}] [expr {$xn + $reach}] [expr {$yd + $bh / 2.0}]
    m3 $s [expr {$x0 - $reach}] [expr {$ys - $bh / 2.0}] [expr {$xn + $reach}] [expr {$ys + $bh / 2.0}]
    if {[info exists bar_at($name)]} {
        # the bars lie on the lines themselves
        reach [key_of $d] [expr {($x0 + $xn) / 2.0}] [expr {$xn - $x0}]
        reach [key_of $s] [expr {($x0 + $xn) / 2.0}] [expr {$xn - $x0}]
        return [list $x0 $xn [expr {$y - $half}] [expr {$y + $half}]]
    }
    set taps [expr {$nf >= 8 ? 2 : 1}]
    set pick_right $drain_apart
    tap $d 3 [expr {$x0 - $reach}] [expr {$xn + $reach}] $yd $taps
    set pick_right 0
    tap $s 3 [expr {$x0 - $reach}] [expr {$xn + $reach}] $ys $taps
    return [list $x0 $xn [expr {$y - $half}] [expr {$y + $half}]]
}
set drain_apart 0
set tight 0
set gate_right {}
set source_outer {}
array set bar_at {}

proc mos_width {name margin fold} {
    global dev
    set l  [in_um [dict get $dev($name) l]]
    set nf [expr {[dict get $dev($name) ng] * [dict get $dev($name) m] * $fold}]
    return [expr {$nf * ($l + 0.38) + 2 * $margin}]
}

# a row of transistors left to right, centres on one line; each spec is
# {name ?margin? ?fold?}; names missing from the schematic are passed over
proc mos_row {x y specs {gap 0.8}} {
    global dev jog_reach
    set jog_reach [expr {$gap / 2.0 - 0.25}]
    foreach spec $specs {
        lassign $spec name margin fold
        if {![info exists dev($name)]} continue
        if {$margin eq ""} { set margin 1.0 }
        if {$fold eq ""} { set fold 1 }
        set width [mos_width $name $margin $fold]
        mos $name [expr {$x + $width / 2.0}] $y above $margin $fold
        set x [expr {$x + $width + $gap}]
    }
    set jog_reach 4.0
    return $x
}

# tallest finger of a row, for its height
proc row_height {specs} {
    global dev
    set tallest 0.5
    foreach spec $specs {
        lassign $spec name margin fold
        if {![info exists dev($name)]} continue
        if {$fold eq ""} { set fold 1 }
        set tallest [expr {max($tallest, [finger_width $name $fold])}]
    }
    return $tallest
}

# ------------------------------------------------------------------ matched arrays
# One finger row with its own gate per finger: each gate rises on metal2 to a
# metal3 line of its net above the row. strips and gates are lists of nets.
# Taps go to their lines within tap_lo..tap_hi, where that is given.
proc finger_array {name type x y wf l strips gates {tap_lo ""} {tap_hi ""}} {
    global devices
    set x [on_grid $x]
    set y [on_grid $y]
    set nf [llength $gates]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $wf l $l nf $nf \
        guard 0 viagate 0 topc 1 botc 1]
    if {!$::dry} {
        getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
        identify [string toupper $name]
    }
    incr devices

    set pitch [expr {$l + 0.38}]
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set xn [expr {$x + $nf * $pitch / 2.0}]
    set half [expr {$wf / 2.0}]
    if {$tap_lo eq ""} {
        set tap_lo [expr {$x0 - 1.0}]
        set tap_hi [expr {$xn + 1.0}]
    }

    # Gate lines run only over their own fingers and to a tap inside the tap
    # span, so a trim gate with few fingers carries a short line.
    set gate_nets [lsort -unique $gates]
    array set line_at {}
    array set line_span {}
    set yl [expr {$y + $half + 1.0}]
    foreach net $gate_nets {
        set line_at($net) $yl
        set first [lsearch $gates $net]
        set last [lsearch -all $gates $net]
        set last [lindex $last end]
        set lo [expr {$x0 + ($first + 0.5) * $pitch - 0.5}]
        set hi [expr {$x0 + ($last + 0.5) * $pitch + 0.5}]
        set a [expr {max($lo, $tap_lo)}]
        set b [expr {min($hi, $tap_hi)}]
        if {$b - $a < 2.0} {
            if {$lo > $tap_hi - 2.0} {
                set a [expr {$tap_hi - 2.0}]
                set b $tap_hi
            } else {
                set a [expr {max($tap_lo, min($a, $b - 2.0))}]
                set b [expr {$a + 2.0}]
            }
        }
        set line_span($net) [list $a $b]
        m3 $net [expr {min($lo, $a)}] [expr {$yl - 0.2}] [expr {max($hi, $b)}] [expr {$yl + 0.2}]
        set yl [expr {$yl + 0.8}]
    }
    set yg [expr {$y + $half + 0.22}]
    for {set j 0} {$j < $nf} {incr j} {
        set xf [expr {$x0 + ($j + 0.5) * $pitch}]
        set yt $line_at([lindex $gates $j])
        rect metal1 [expr {$xf - 0.25}] [expr {$yg - 0.08}] [expr {$xf + 0.25}] [expr {$yg + 0.25}]
        rect metal1 [expr {$xf - 0.25}] [expr {$y - $half - 0.38}] [expr {$xf + 0.25}] [expr {$y - $half - 0.14}]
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
        m3 $net [expr {min($x0 - 1.0, $tap_lo)}] [expr {$bar($net) - 0.3}] [expr {max($xn + 1.0, $tap_hi)}] [expr {$bar($net) + 0.3}]
        incr i
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x0 + $k * $pitch}]
        cut 2 $xk $bar([lindex $strips $k]) 0.2 0.4
    }

    foreach net $strip_nets {
        tap $net 3 $tap_lo $tap_hi $bar($net) [expr {$net in {vdd vss} ? 4 : 2}]
    }
    foreach net $gate_nets {
        tap $net 3 {*}$line_span($net) $line_at($net)
    }
    return [list $x0 $xn [expr {$y - $half}] $yl]
}

# Two devices of one size that share their source, interdigitated ABBA
# about the centre so that each sees the same gradient. Both must have an even
# finger count.
proc pair_array {a b type x y} {
    global dev placed
    foreach name [list $a $b] {
        if {![info exists dev($name)]} { error "$name is not in the schematic" }
        lappend placed $name
    }
    lassign [dict get $dev($a) nets] da ga sa
    lassign [dict get $dev($b) nets] db gb sb
    if {$sa ne $sb} { error "$a and $b share no source" }
    set nf [dict get $dev($a) ng]
    if {$nf != [dict get $dev($b) ng] || $nf % 2} { error "$a and $b need equal, even finger counts" }
    set wf [finger_width $a]
    set l [in_um [dict get $dev($a) l]]

    # A B B A A B B A ..., each finger's drain strip its own device's
    set gates {}
    set strips [list $da]
    for {set i 0} {$i < 2 * $nf} {incr i} {
        set mine [expr {$i % 4 == 0 || $i % 4 == 3 ? "a" : "b"}]
        lappend gates [set g$mine]
        if {[lindex $strips end] eq $sa} {
            lappend strips [set d$mine]
        } else {
            lappend strips $sa
        }
    }
    return [finger_array [string toupper $a$b] $type $x $y $wf $l $strips $gates]
}

proc pair_width {a} {
    global dev
    set l [in_um [dict get $dev($a) l]]
    return [expr {2 * [dict get $dev($a) ng] * ($l + 0.38) + 2.0}]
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

# substrate or well tie strip along y, tapped at its ends
proc tie {kind x1 x2 y net} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y - 0.08}] [expr {$x2 - 0.12}] [expr {$y + 0.08}]
    tap $net 1 [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] $y
}

# ------------------------------------------------------------------ MIM capacitors and resistors
# The bottom plate leaves on a Metal5 strip under the capacitor, the top plate
# on a TopMetal1 tab at the lower right that comes down through TopVia1 to a
# second Metal5 strip under the first. Either strip is tapped where a riser
# finds room.
proc mim {name cx cy} {
    global dev placed
    lassign [dict get $dev($name) nets] top bottom
    set width  [in_um [dict get $dev($name) w]]
    set length [in_um [dict get $dev($name) l]]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $width l $length]
    if {!$::dry} {
        getcell $cell child 0 0 parent [on_grid $cx]um [on_grid $cy]um
        identify [string toupper $name]
    }
    lappend placed $name
    set left  [expr {$cx - $width / 2.0}]
    set right [expr {$cx + $width / 2.0}]
    set low   [expr {$cy - $length / 2.0}]

    rect metal5 [expr {$left + 1.0}] [expr {$low - 2.6}] [expr {$cx - 1.0}] [expr {$low - 0.3}]
    rect metal5 [expr {$left + 0.5}] [expr {$low - 2.6}] [expr {$right - 0.5}] [expr {$low - 1.4}]
    tap $bottom 5 [expr {$left + 0.5}] [expr {$right - 0.5}] [expr {$low - 2.0}]

    rect metal6 [expr {$right - 4.0}] [expr {$low - 5.0}] [expr {$right - 1.0}] [expr {$low + 1.0}]
    rect metal5 [expr {$left + 0.5}] [expr {$low - 4.6}] [expr {$right - 0.5}] [expr {$low - 3.2}]
    rect via5 [expr {$right - 3.0}] [expr {$low - 4.4}] [expr {$right - 2.0}] [expr {$low - 3.4}]
    tap $top 5 [expr {$left + 0.5}] [expr {$right - 0.5}] [expr {$low - 3.9}]
}

# rhigh bar standing upright, its ends taken sideways on metal2
proc rhigh {name cx cy} {
    global dev placed
    lassign [dict get $dev($name) nets] a b
    set l [in_um [dict get $dev($name) l]]
    set w [in_um [dict get $dev($name) w]]
    set cell [magic::gencell_makecell sg13g2::rhigh w $w l $l bar 0 guard 0]
    if {!$::dry} {
        getcell $cell child 0 0 parent [on_grid $cx]um [on_grid $cy]um
        identify [string toupper $name]
    }
    lappend placed $name
    set end [expr {$l / 2.0 + 0.24}]
    set yt [expr {$cy + $end}]
    set yb [expr {$cy - $end}]
    rect metal2 [expr {$cx - 0.2}] [expr {$yt - 0.2}] [expr {$cx + 3.0}] [expr {$yt + 0.2}]
    tap $a 2 [expr {$cx + 0.8}] [expr {$cx + 3.0}] $yt
    rect metal2 [expr {$cx - 3.0}] [expr {$yb - 0.2}] [expr {$cx + 0.2}] [expr {$yb + 0.2}]
    tap $b 2 [expr {$cx - 3.0}] [expr {$cx - 0.8}] $yb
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
    sg13g2_nor2_2  {{Y 1.935 2.55 2.75} {A 0.94 1.685} {B 1.96 1.685}}
    sg13g2_and2_1  {{X 2.025 2.65} {A 0.44 0.68} {B 0.975 1.65}}
    sg13g2_nand2_2 {{Y 0.98 2.85 0.45} {A 1.92 2.1} {B 0.96 1.67}}
    sg13g2_buf_2   {{X 1.105 1.0} {A 1.95 1.68}}
    sg13g2_inv_16  {{Y 0.965 2.6} {A 8.4 1.68}}
}
array set cell_width {
    sg13g2_inv_1 1.44 sg13g2_inv_2 1.92 sg13g2_inv_4 2.88 sg13g2_inv_8 4.8
    sg13g2_nand2_1 1.92 sg13g2_nor2_1 1.92 sg13g2_nor2_2 2.88
    sg13g2_and2_1 2.4 sg13g2_nand2_2 2.88 sg13g2_buf_2 2.4 sg13g2_inv_16 9.12
}
array set pin_order {
    sg13g2_inv_1 {Y A} sg13g2_inv_2 {Y A} sg13g2_inv_4 {Y A} sg13g2_inv_8 {Y A}
    sg13g2_nand2_1 {Y A B} sg13g2_nor2_1 {Y A B} sg13g2_nor2_2 {Y A B}
    sg13g2_and2_1 {X A B} sg13g2_nand2_2 {Y A B} sg13g2_buf_2 {X A} sg13g2_inv_16 {Y A}
}

# pins of a kit cell instance and their nets, from the schematic
proc cell_nets {name} {
    global dev pin_order
    set cell [dict get $dev($name) model]
    if {![info exists pin_order($cell)]} { error "$name: no pin table for $cell" }
    set nets {}
    foreach port $pin_order($cell) net [dict get $dev($name) nets] { dict set nets $port $net }
    return $nets
}

proc std_width {names} {
    global dev cell_width
    set x 0.0
    foreach name $names {
        if {![info exists dev($name)]} continue
        set x [expr {$x + $cell_width([dict get $dev($name) model]) + 1.0}]
    }
    return $x
}

# A row of kit cells with a 1 um gap after each, where a rail may be tapped.
# vss rail at y, vdd rail at y + 3.78.
proc std_row {x y names {rail_taps 1}} {
    global pins cell_width dev placed
    set x [on_grid $x]
    set y [on_grid $y]
    set x0 $x
    set gaps {}
    foreach name $names {
        if {![info exists dev($name)]} continue
        set cell [dict get $dev($name) model]
        set nets [cell_nets $name]
        if {!$::dry} {
            getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
            identify $name
        }
        lappend placed $name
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
    set done {}
    foreach gx [lrange $gaps 0 end-1] {
        foreach rail {vss vdd} {
            if {[llength [lsearch -all $done $rail]] >= $rail_taps} continue
            set yr [expr {$rail eq "vss" ? $y : $y + 3.78}]
            if {[m4_free $gx 0.2 {*}[drop_span [key_of $rail] $yr] 0.22]} {
                tap_pin $rail $gx $yr
                lappend done $rail
                break
            }
        }
    }
    return $x
}

# ------------------------------------------------------------------ common centroid
# Fingers of the devices that share an array, mirrored about the centre with
# a dummy at each end. A net with an odd count puts one finger at the centre.
# Every device must have the array's finger size.
proc centroid {names} {
    global dev placed
    set counts {}
    set wf ""
    foreach name $names {
        set fingers [expr {[dict get $dev($name) ng] * [dict get $dev($name) m]}]
        set width [finger_width $name]
        if {$wf eq ""} { set wf $width } elseif {abs($wf - $width) > 1e-6} { error "$name: fingers of $width um in an array of $wf um" }
        dict incr counts [devnet $name g] $fingers
        lappend placed $name
    }
    # the largest count fills what the others leave
    set main [lindex [lsort -stride 2 -index 1 -integer -decreasing $counts] 0]
    set centre {}
    set half_count 0
    dict for {net count} $counts {
        if {$count % 2} { lappend centre $net }
        set half_count [expr {$half_count + $count / 2}]
    }
    set half [lrepeat $half_count $main]
    dict for {net count} $counts {
        if {$net eq $main} continue
        set k [expr {$count / 2}]
        for {set j 0} {$j < $k} {incr j} {
            set slot [expr {int(($j + 0.5) * $half_count / double($k))}]
            while {[lindex $half $slot] ne $main} { set slot [expr {($slot + 1) % $half_count}] }
            lset half $slot $net
        }
    }
    return [list [concat [lreverse $half] [lsort $centre] $half] $wf]
}

proc source_array {names type x y dummy_gate drain source tap_lo tap_hi} {
    global dev
    lassign [centroid $names] inner wf
    set l [in_um [dict get $dev([lindex $names 0]) l]]
    set strips [list $source $source]
    for {set k 1} {$k <= [llength $inner]} {incr k} {
        lappend strips [expr {$k % 2 ? $drain : $source}]
    }
    set last [lindex $strips end]
    set gates [concat [list $dummy_gate] $inner [list [expr {$last eq $source ? $dummy_gate : $drain}]]]
    lappend strips $last
    return [finger_array [string toupper [lindex $names 0]] $type $x $y $wf $l $strips $gates $tap_lo $tap_hi]
}

proc array_width {names} {
    global dev
    set fingers 2
    foreach name $names { incr fingers [expr {[dict get $dev($name) ng] * [dict get $dev($name) m]}] }
    return [expr {$fingers * ([in_um [dict get $dev([lindex $names 0]) l]] + 0.38)}]
}

# ------------------------------------------------------------------ floorplan
# The spine runs up the right side: the DN kit cells, the DN switch pair with
# its cascode and last stages, the UP switch pair directly above it with out
# and dump as short straps between them, then the UP last stages and kit
# cells. Bias, trim gates and the dump amplifier lie left of the spine in a
# PMOS and an NMOS band on either side of the shared bus, under the UP array
# and over the DN array.

# bias mirrors, trim switches and boost branches next to the bus; the dump
# amplifier and the tall mirrors in the second rows
set prow1 {xm8 xm53 xm18 xm54 xm25 xm26 xm27 xm28 xm9 xm12 xm47 xm61 xm62 xm63 xm64}
set prow2 {xm11 xm14}
set ppairs {{xm48 xm49} {xm45 xm46}}
set nrow1 {xm1 xm2 xm3 xm4 xm5 xm6 xm7 xm52 xm19 xm55 {xm29 2.0} {xm30 2.0} {xm31 2.0} {xm32 2.0} xm15}
set nrow2 {xm17 xm42 xm66 xm67 xm68 xm69 xm65}
set npairs {{xm50 xm51} {xm43 xm44}}
# a pair whose sizes no longer match, or whose finger count is odd, is drawn
# as two plain devices of its second row
proc pairable {a b} {
    global dev
    if {![info exists dev($a)] || ![info exists dev($b)]} { return 0 }
    set na [dict get $dev($a) ng]
    return [expr {$na == [dict get $dev($b) ng] && $na % 2 == 0 && [dict get $dev($a) m] == 1
        && [dict get $dev($a) w] eq [dict get $dev($b) w] && [dict get $dev($a) l] eq [dict get $dev($b) l]
        && [devnet $a s] eq [devnet $b s]}]
}
foreach band {p n} {
    set kept {}
    foreach pair [set ${band}pairs] {
        if {[pairable {*}$pair]} { lappend kept $pair } else { lappend ${band}row2 {*}$pair }
    }
    set ${band}pairs $kept
}

# The spine's columns, left to right, each an UP device over a DN one: the DN cascode, the
# UP cascode, the out switches, the dump switches and the two halves of the
# discrete last stages. The dump switches take their gates at the end nearer
# their last stages.
set spine_columns {{"" xm40} {xm35 ""} {xm33 xm38} {xm34 xm39} {xm56 xm59} {xm57 xm58}}
set cascodes {xm35 xm40}
set gate_right {xm34 xm39}
set source_outer {xm33 xm34 xm38 xm39 xm57 xm58}
set up_cells {x7 x5 x3 x4 x15 x2 x14 x1}
set dn_cells {x12 x10 x8 x11 x16 x9 x17}

# UP source and its trim fingers share the drain nsu and finger size
set up_array {}
set dn_array {}
foreach name $netlist_order {
    set params $dev($name)
    if {![string match sg13_lv_* [dict get $params model]]} continue
    lassign [dict get $params nets] d g s b
    if {$d eq "nsu" && $s eq "vdd"} { lappend up_array $name }
    if {$d eq "nsd" && $s eq "vss"} { lappend dn_array $name }
}
# A member of another finger size than the array's largest device is drawn
# as a plain device of the band instead, except in the UP array, where such
# members (the trim fingers) form a second array of their own beside it.
set up_array2 {}
foreach list {up_array dn_array} {
    set largest [lindex [lsort -command {apply {{a b} {
        expr {[dict get $::dev($b) ng] - [dict get $::dev($a) ng]}}}} [set $list]] 0]
    set kept {}
    foreach name [set $list] {
        if {abs([finger_width $name] - [finger_width $largest]) < 1e-6 && [dict get $dev($name) l] eq [dict get $dev($largest) l]} {
            lappend kept $name
        } elseif {$list eq "up_array"} {
            lappend up_array2 $name
        } else {
            lappend nrow2 $name
        }
    }
    set $list $kept
}

set listed {}
foreach spec [concat $prow1 $prow2 $nrow1 $nrow2] { lappend listed [lindex $spec 0] }
foreach pair [concat $ppairs $npairs] { lappend listed {*}$pair }

# Devices that no list names (the standby cut and its timing) join the band
# rows: NMOS the first NMOS row, and PMOS whose body is vdd the second PMOS
# row. A PMOS with another body and the extra kit cells stand right of the
# resistors.
set spine_names [concat $up_cells $dn_cells {*}$spine_columns]
# the tall boost tail source stands in a well of its own beside the resistors
set p_extra {xm60}
set cell_extra {}
set n_others {}
foreach name $netlist_order {
    if {$name in $spine_names || $name in $listed || $name in $up_array || $name in $up_array2 || $name in $dn_array || $name in $p_extra} continue
    set model [dict get $dev($name) model]
    if {[string match *nmos $model]} { lappend n_others $name }
    if {[string match *pmos $model]} {
        if {[devnet $name b] eq "vdd"} { lappend prow2 $name } else { lappend p_extra $name }
    }
    if {[string match sg13g2_* $model]} { lappend cell_extra $name }
}

# the other NMOS join the first NMOS row, next to the bus, so that no riser
# of the second row has to pass them
lappend nrow1 {*}$n_others

# ------------------------------------------------------------------ spine nets
# Lines of the quad and its drivers, from the bus up. Keys with a prefix are a
# net's own short line in the spine, joined to its bus line or another line.
set spine_dn_cell_lines {
    dn.bdnb bdnb light
    dn.bdn bdn light
    enb.dn enb light
    dn.en en light
    dn dn light
    dnb dnb light
    dnon dnon light
    dnoff dnoff light
    dnonb dnonb light
}
set spine_dn_lines {
    dn.vcn vcn light
    dn.vdd vdd heavy
    dn.vss vss heavy
    dnoffb dnoffb light
    gdn gdn light
    gdnb gdnb light
}
# the cascodes' nodes come from the schematic, their sources leave the spine
set spine_mid_lines [list \
    mid.[devnet xm40 s] [devnet xm40 s] heavy \
    [devnet xm40 d] [devnet xm40 d] heavy \
    mid.out out heavy \
    mid.dump dump heavy \
    [devnet xm35 d] [devnet xm35 d] heavy \
    mid.[devnet xm35 s] [devnet xm35 s] heavy]
set spine_up_lines {
    gup gup light
    gupb gupb light
    upoffb upoffb light
    up.vss vss heavy
    up.vdd vdd heavy
    up.vcp vcp light
}
set spine_up_cell_lines {
    uponb uponb light
    upon upon light
    upoff upoff light
    enb enb light
    en en light
    up up light
    upb upb light
    up.bupb bupb light
    up.bup bup light
}
set spine_lines [concat $spine_dn_cell_lines $spine_dn_lines $spine_mid_lines $spine_up_lines $spine_up_cell_lines]

# ------------------------------------------------------------------ placement
# The placement runs twice. The dry pass measures how far each bus line
# reaches; nets whose lines lie at least share_gap apart then share a track,
# and the drawn pass uses the shorter bus. Should a shared track clash after
# all, the build stops at the metal3 check.
set share_gap 6.0
array set extent {}

proc share_tracks {nets} {
    global extent power_nets share_gap
    set tracks {}
    set spans {}
    foreach net $nets {
        if {![info exists extent($net)]} {
            lappend tracks [list $net]
            lappend spans [list {}]
            continue
        }
        lassign $extent($net) lo hi
        set placed_in -1
        if {$net ni $power_nets} {
            for {set i 0} {$i < [llength $tracks]} {incr i} {
                set members [lindex $tracks $i]
                if {[lindex $members 0] in $power_nets} continue
                set free 1
                foreach span [lindex $spans $i] {
                    if {$span eq ""} { set free 0; break }
                    lassign $span a b
                    if {$hi + $share_gap > $a && $lo - $share_gap < $b} { set free 0; break }
                }
                if {$free} { set placed_in $i; break }
            }
        }
        if {$placed_in < 0} {
            lappend tracks [list $net]
            lappend spans [list [list $lo $hi]]
        } else {
            lset tracks $placed_in [concat [lindex $tracks $placed_in] [list $net]]
            lset spans $placed_in [concat [lindex $spans $placed_in] [list [list $lo $hi]]]
        }
    }
    return $tracks
}

proc reset_placement {} {
    foreach name {devices placed m3_shapes m4_lines line_keys} { set ::$name {} }
    set ::devices 0
    foreach name {line_y line_h line_net line_lo line_hi route bar_at} { array unset ::$name }
    set ::pick_right 0
    set ::jog_reach 4.0
    set ::tight 0
    set ::drain_apart 0
}

set placement {
# ------------------------------------------------------------------ bus
# nets of every device outside the spine, with the nets that the spine joins
set spine_devices [concat $up_cells $dn_cells]
foreach column $spine_columns { lappend spine_devices {*}$column }
set bus_nets {}
foreach name $netlist_order {
    if {$name in $spine_devices} continue
    foreach net [dict get $dev($name) nets] {
        if {$net ni $bus_nets} { lappend bus_nets $net }
    }
}
foreach {key net weight} $spine_lines {
    if {$key ne $net && $net ni $bus_nets && $net ni {en enb}} { lappend bus_nets $net }
}

# A spine net that devices outside the spine use as well gets a spine line of
# its own, joined to its bus line.
foreach list {spine_dn_cell_lines spine_dn_lines spine_mid_lines spine_up_lines spine_up_cell_lines} {
    set renamed {}
    foreach {key net weight} [set $list] {
        if {$key eq $net && $net in $bus_nets} { set key s.$net }
        lappend renamed $key $net $weight
    }
    set $list $renamed
}
set spine_lines [concat $spine_dn_cell_lines $spine_dn_lines $spine_mid_lines $spine_up_lines $spine_up_cell_lines]

# Lines that PMOS use sit near the top of the bus and those of NMOS near the
# bottom, so most risers stay short.
array set pull {}
foreach name $netlist_order {
    set model [dict get $dev($name) model]
    set sign [expr {[string match *pmos $model] ? 1 : ([string match *nmos $model] ? -1 : 0)}]
    foreach net [dict get $dev($name) nets] {
        if {![info exists pull($net)]} { set pull($net) 0 }
        set pull($net) [expr {$pull($net) + $sign}]
    }
}
proc by_pull {a b} {
    global pull
    set pa [expr {[info exists pull($a)] ? $pull($a) : 0}]
    set pb [expr {[info exists pull($b)] ? $pull($b) : 0}]
    return [expr {$pa < $pb ? -1 : ($pa > $pb ? 1 : [string compare $a $b])}]
}
set bus_order [lsort -command by_pull $bus_nets]


proc line_height {net} {
    global power_nets heavy_nets
    if {$net in $power_nets} { return 1.0 }
    if {$net in $heavy_nets} { return 0.7 }
    return 0.3
}
set tracks [share_tracks $bus_order]
set y 0.0
foreach track $tracks {
    set h 0.3
    foreach net $track { set h [expr {max($h, [line_height $net])}] }
    foreach net $track { line $net $net [expr {$y + $h / 2.0}] [line_height $net] }
    set y [expr {$y + $h + 0.3}]
}
set bus_top $y

# ------------------------------------------------------------------ PMOS band
set yp1 [expr {$bus_top + 2.5 + [row_height $prow1] / 2.0}]
set x [mos_row 1.0 $yp1 $prow1 [expr {1.3 * $spread}]]
set p_right $x
set yp2 [expr {$yp1 + [row_height $prow1] / 2.0 + 3.5 + [row_height [concat $prow2 $ppairs]] / 2.0}]
# The second row and the UP array take vdd from a line of their own above the
# row, so their risers need not pass the first row.
set p_top [expr {$yp2 + [row_height [concat $prow2 $ppairs]] / 2.0 + 3.0}]
line top.vdd vdd [expr {$p_top - 0.5}] 1.2
set route(vdd) top.vdd
set x [mos_row 1.0 $yp2 $prow2 [expr {3.0 * $spread}]]
foreach pair $ppairs {
    lassign $pair a b
    if {![info exists dev($a)]} continue
    set width [pair_width $a]
    pair_array $a $b pmos [expr {$x + $width / 2.0}] $yp2
    set x [expr {$x + $width + 0.8}]
}
unset route(vdd)
set p_right [expr {max($p_right, $x)}]
set p_top [expr {$p_top + 1.0}]

puts "bus top $bus_top, lines [llength $bus_order]; PMOS band right $p_right top $p_top"

# ------------------------------------------------------------------ NMOS band
set yn1 [expr {-2.5 - [row_height $nrow1] / 2.0 - 1.7}]
set x [mos_row 1.0 $yn1 $nrow1 [expr {1.3 * $spread}]]
set n_right $x
set nrow2_height [row_height [concat $nrow2 $npairs]]
set yn2 [expr {$yn1 - [row_height $nrow1] / 2.0 - 4.5 - $nrow2_height / 2.0 - 1.7}]
set n_bottom [expr {$yn2 - $nrow2_height / 2.0 - 3.0}]
line bottom.vss vss [expr {$n_bottom + 0.5}] 1.2
set route(vss) bottom.vss
set x 1.0
foreach pair $npairs {
    lassign $pair a b
    if {![info exists dev($a)]} continue
    set width [pair_width $a]
    pair_array $a $b nmos [expr {$x + $width / 2.0}] [expr {$yn2 - $nrow2_height / 2.0 + [finger_width $a] / 2.0}]
    set x [expr {$x + $width + 0.8}]
}
set x [mos_row $x $yn2 $nrow2 [expr {3.0 * $spread}]]
unset route(vss)
set n_right [expr {max($n_right, $x)}]
set n_bottom [expr {$n_bottom - 1.0}]

puts "NMOS band right $n_right bottom $n_bottom"

# ------------------------------------------------------------------ spine
# The joint column lies between the PMOS band and the spine. Each spine line
# that leaves the spine drops there to the line of its net.
set joined {}
foreach {key net weight} $spine_lines {
    if {$key ne $net} { lappend joined $key }
}
set up_array_width [expr {[array_width $up_array] + 5.0}]
if {[llength $up_array2]} { set up_array_width [expr {$up_array_width + [array_width $up_array2] + 3.0}] }
set joint_lo [expr {max($p_right, $up_array_width) + 1.5}]
set joint_hi [expr {$joint_lo + 1.5}]
foreach {key net weight} $spine_lines {
    if {$key ne $net} { set joint_hi [expr {$joint_hi + [tap_width $net] + 0.3}] }
}
set spine_x [expr {$joint_hi + 1.0}]

proc spine_lines {specs y} {
    foreach {key net weight} $specs {
        set h [expr {$weight eq "heavy" ? 0.6 : 0.3}]
        line $key $net [expr {$y + $h / 2.0}] $h
        set y [expr {$y + $h + 0.3}]
    }
    return [expr {$y - 0.3}]
}

proc widest {names} {
    global dev
    set widest 0.5
    foreach name $names {
        if {$name ne "" && [info exists dev($name)]} { set widest [expr {max($widest, [finger_width $name])}] }
    }
    return $widest
}

# any finger narrower than 1.6 um puts its bars beside the row
proc narrow {names} {
    global dev
    foreach name $names {
        if {$name ne "" && [info exists dev($name)] && [finger_width $name] < 1.6} { return 1.9 }
    }
    return 0.0
}

# column widths
set margin 0.5
set column_x {}
set columns {}
set x $spine_x
foreach column $spine_columns {
    set width 0.0
    foreach name $column {
        if {$name ne "" && [info exists dev($name)]} { set width [expr {max($width, [mos_width $name $margin 1])}] }
    }
    set width [expr {$width + ("xm35" in $column ? 1.8 : 1.0)}]
    # the last column holds a device of the other type in each half, in a well or ring of its own
    if {$column eq [lindex $spine_columns end]} { set x [expr {$x + 0.4}] }
    lappend columns $width
    lappend column_x [expr {$x + $width / 2.0}]
    set x [expr {$x + $width}]
}
set spine_right [expr {$x + 1.0}]
proc column_left {i} {
    global column_x columns
    return [expr {[lindex $column_x $i] - [lindex $columns $i] / 2.0}]
}
proc column_right {i} {
    global column_x columns
    return [expr {[lindex $column_x $i] + [lindex $columns $i] / 2.0}]
}

set up_names {}
set dn_names {}
foreach column $spine_columns {
    lassign $column up dn
    if {$up ni $cascodes} { lappend up_names $up }
    if {$dn ni $cascodes} { lappend dn_names $dn }
}

proc use_lines {specs} {
    global route
    foreach {key net weight} $specs { set route($net) $key }
}

# heights, from the bus up: the DN kit cells between their own lines and the
# DN gate lines, the DN row standing on its gate side, out and dump with the
# cascode nodes, the UP row hanging from its gate side, the UP gate lines and
# the UP kit cells under their own lines. The cascodes are taller than the
# switches and reach past the rows in columns of their own.
set y [spine_lines $spine_dn_cell_lines [expr {$bus_top + 2.0}]]
set y_dn_cells [expr {$y + 0.6}]
set y [spine_lines $spine_dn_lines [expr {$y_dn_cells + 4.3}]]
set dn_base [expr {$y + 2.1}]
set y [spine_lines $spine_mid_lines [expr {$dn_base + [widest $dn_names] + [narrow $dn_names] + 0.6}]]
set up_base [expr {$y + 0.6 + [widest $up_names] + [narrow $up_names]}]
set y [spine_lines $spine_up_lines [expr {$up_base + 2.0}]]
set y_up_cells [expr {$y + 0.6}]
set y [spine_lines $spine_up_cell_lines [expr {$y_up_cells + 4.3}]]
set spine_top [expr {$y + 0.5}]

# the cascodes' drain and source bars are the lines of their nodes
proc mid_key {net} {
    global spine_mid_lines
    foreach {key knet weight} $spine_mid_lines { if {$knet eq $net} { return $key } }
    error "no spine line for $net"
}
set bar_at(xm35) [list $line_y([mid_key [devnet xm35 d]]) $line_y([mid_key [devnet xm35 s]])]
set bar_at(xm40) [list $line_y([mid_key [devnet xm40 d]]) $line_y([mid_key [devnet xm40 s]])]

# ------------------------------------------------------------------ DN half of the spine
# kit cells, with the gdn stage x12 under the DN out switch
use_lines $spine_dn_cell_lines
use_lines $spine_dn_lines
std_row [expr {[column_left 2] + 0.2}] $y_dn_cells $dn_cells
array unset route

# switches, cascode and last stages; out and dump rise to the straps between the pairs
use_lines $spine_dn_lines
use_lines $spine_mid_lines
unset route([devnet xm35 d]) route([devnet xm35 s])
set drain_apart 1
set tight 1
set i 0
foreach column $spine_columns {
    set name [lindex $column 1]
    if {$name ne "" && [info exists dev($name)]} {
        mos $name [lindex $column_x $i] [expr {$dn_base + [finger_width $name] / 2.0}] below $margin 1
    }
    incr i
}
set tight 0
set drain_apart 0
array unset route

# ------------------------------------------------------------------ UP half of the spine
# kit cells first, as their pins cannot move, with the gupb stage x7 over the
# UP out switch
use_lines $spine_up_lines
use_lines $spine_up_cell_lines
std_row [expr {[column_left 2] + 0.2}] $y_up_cells $up_cells
array unset route

# switches, cascode and last stages
use_lines $spine_up_lines
use_lines $spine_mid_lines
unset route([devnet xm40 d]) route([devnet xm40 s])
set drain_apart 1
set tight 1
set i 0
foreach column $spine_columns {
    set name [lindex $column 0]
    if {$name ne "" && [info exists dev($name)]} {
        mos $name [lindex $column_x $i] [expr {$up_base - [finger_width $name] / 2.0}] above $margin 1
    }
    incr i
}
set tight 0
set drain_apart 0
array unset route


puts "spine from $spine_x to $spine_right, top $spine_top"

# ------------------------------------------------------------------ source arrays
# UP array over the PMOS band, its taps in the band's span
set up_wf [finger_width [lindex $up_array 0]]
set y_up_array [expr {$p_top + 3.0 + $up_wf / 2.0}]
set up_left 1.0
set width [array_width $up_array]
set route(vdd) top.vdd
lassign [source_array $up_array pmos [expr {$up_left + 2.5 + $width / 2.0}] $y_up_array vdd nsu vdd \
    [expr {$up_left + 1.0}] [expr {min($joint_lo - 1.0, $up_left + 2.5 + $width)}]] ax0 axn ay0 ay1
if {[llength $up_array2]} {
    set width2 [array_width $up_array2]
    lassign [source_array $up_array2 pmos [expr {$axn + 3.0 + $width2 / 2.0}] $y_up_array vdd nsu vdd \
        [expr {$up_left + 1.0}] [expr {$joint_lo - 1.0}]] bx0 axn by0 by1
    set ay0 [expr {min($ay0, $by0)}]
    set ay1 [expr {max($ay1, $by1)}]
}
unset route(vdd)
ring n [expr {$ax0 - 2.5}] [expr {$ay0 - 2.0}] [expr {$axn + 2.5}] [expr {$ay1 + 1.0}] vdd
rect nwell [expr {$ax0 - 3.5}] [expr {$ay0 - 3.0}] [expr {$axn + 3.5}] [expr {$ay1 + 2.0}]
set up_array_top [expr {$ay1 + 2.0}]

# DN array under the NMOS band
set dn_wf [finger_width [lindex $dn_array 0]]
set width [array_width $dn_array]
set y_dn_array [expr {$n_bottom - 6.0 - $dn_wf / 2.0 - 0.8 * [llength [lsort -unique [lmap name $dn_array {devnet $name g}]]]}]
set route(vss) bottom.vss
lassign [source_array $dn_array nmos [expr {3.5 + $width / 2.0}] $y_dn_array vss nsd vss \
    2.0 [expr {min($n_right, 3.5 + $width)}]] bx0 bxn by0 by1
unset route(vss)
ring p [expr {$bx0 - 2.5}] [expr {$by0 - 2.0}] [expr {$bxn + 2.5}] [expr {$by1 + 1.0}] vss top
set dn_array_bottom [expr {$by0 - 2.0}]

puts "UP array $ax0..$axn top $up_array_top, DN array $bx0..$bxn bottom $dn_array_bottom"

# ------------------------------------------------------------------ wells and ties
# PMOS band and UP array, with a well tie between the band's rows
tie n 0.0 [expr {$p_right - 0.5}] [expr {($yp1 + [row_height $prow1] / 2.0 + $yp2 - [row_height [concat $prow2 $ppairs]] / 2.0) / 2.0}] vdd
ring n -1.5 [expr {$bus_top + 0.8}] [expr {$p_right + 0.5}] [expr {$p_top + 0.2}] vdd
set route(vdd) top.vdd
tap vdd 1 0.0 [expr {$p_right - 1.0}] $p_top 2
unset route(vdd)
rect nwell -2.5 [expr {$bus_top + 0.2}] [expr {max($p_right, $axn + 2.5) + 1.5}] [expr {$up_array_top}]

# NMOS band
ring p -1.5 [expr {$n_bottom - 0.2}] [expr {$n_right + 0.5}] -0.8 vss top
set route(vss) bottom.vss
tap vss 1 0.0 [expr {$n_right - 1.0}] $n_bottom 2
unset route(vss)

# UP half of the spine: a well tie over the PMOS and a substrate tie over the
# NMOS. The UP cascode's well reaches down past the DN row in its own column.
set last [expr {[llength $spine_columns] - 1}]
set route(vdd) up.vdd
set route(vss) up.vss
set tie_y [expr {$up_base + 1.3}]
tie n [expr {[column_left 1] + 0.7}] [expr {[column_right [expr {$last - 1}]] - 0.5}] $tie_y vdd
tie p [expr {[column_left $last] + 0.3}] [expr {[column_right $last] - 0.3}] $tie_y vss
set cascode_bottom [expr {$up_base - [finger_width xm35]}]
rect nwell [expr {[column_left 1] + 0.2}] [expr {$cascode_bottom - 1.7}] [expr {[column_right 1] - 0.9}] [expr {$tie_y + 0.6}]
# a second well tie under the tall UP cascode (latch-up distance)
set route(vdd) dn.vdd
tie n [expr {[column_left 1] + 0.7}] [expr {[column_right 1] - 1.4}] [expr {$cascode_bottom - 1.0}] vdd
set route(vdd) up.vdd
rect nwell [expr {[column_left 1] + 0.2}] [expr {$up_base - [widest $up_names] - 0.5}] \
    [expr {[column_right [expr {$last - 1}]] - 0.2}] [expr {$tie_y + 0.6}]

# DN half of the spine: the same under its devices, the substrate tie broken
# where the UP cascode's well comes down
set route(vdd) dn.vdd
set route(vss) dn.vss
set tie_y [expr {$dn_base - 1.3}]
tie p [expr {[column_left 0] + 0.3}] [expr {[column_right 0] - 0.3}] $tie_y vss
tie p [expr {[column_left 2] + 0.5}] [expr {[column_right [expr {$last - 1}]] - 0.5}] $tie_y vss
tie n [expr {[column_left $last] + 0.3}] [expr {[column_right $last] - 0.3}] $tie_y vdd
rect nwell [expr {[column_left $last] - 0.2}] [expr {$tie_y - 0.6}] [expr {[column_right $last] + 0.2}] \
    [expr {$dn_base + [finger_width xm58] + 0.5}]
array unset route

# ------------------------------------------------------------------ resistors and other devices
# The bias filter resistors stand beside the NMOS band, each PMOS whose body
# is not vdd in a well of its own tied to its body, and the kit cells that no
# list names in a row of their own, placed first as their pins cannot move.
# They go right of the NMOS band under the spine while that has room, and
# otherwise left of both bands, the resistors and kit cells level with the
# NMOS band and the PMOS level with the PMOS band. The bus runs on to meet them.
set resistors {}
set r_long 0.0
foreach name $netlist_order {
    if {[dict get $dev($name) model] eq "rhigh"} {
        lappend resistors $name
        set r_long [expr {max($r_long, [in_um [dict get $dev($name) l]])}]
    }
}
set others_width 0.0
foreach name $p_extra { set others_width [expr {$others_width + [mos_width $name 1.0 1] + 5.5}] }
set cells_width [std_width $cell_extra]
set r_width [expr {8.0 * [llength $resistors]}]
set right_side [expr {max($spine_x, $n_right) + 4.0 + $r_width + $others_width + $cells_width <= $spine_right + 2.0}]

if {$right_side} {
    set r_x0 [expr {max($spine_x, $n_right) + 4.0}]
} else {
    set r_x0 [expr {-3.0 - $r_width + 0.5}]
}
set r_x $r_x0
set r_y [expr {-2.5 - $r_long / 2.0 - 1.5}]
foreach name $resistors {
    rhigh $name $r_x $r_y
    set r_x [expr {$r_x + 8.0}]
}
set r_half [expr {$r_long / 2.0 + 1.5}]
ring p [expr {$r_x0 - 3.5}] [expr {$r_y - $r_half}] [expr {$r_x - 4.5}] [expr {$r_y + $r_half}] vss

if {[llength [concat $p_extra $cell_extra]]} {
    set h3 [row_height $p_extra]
    if {$right_side} {
        set x0 [expr {$r_x + 1.0}]
        set yn3 [expr {-2.5 - $h3 / 2.0 - 1.7}]
        set cells_y [expr {-2.5 - 4.2}]
        set cells_x [expr {$x0 + $others_width + 1.0}]
    } else {
        set x0 [expr {-6.0 - $others_width}]
        set yn3 [expr {$bus_top + 2.5 + 2.4 + $h3 / 2.0 + 1.7}]
        set cells_y [expr {-2.5 - 4.2}]
        set cells_x [expr {$r_x0 - 4.5 - $cells_width}]
    }
    if {[llength $cell_extra]} {
        std_row $cells_x $cells_y $cell_extra 2
    }
    set x $x0
    foreach name $p_extra {
        set width [mos_width $name 1.0 1]
        set x [expr {$x + 1.0}]
        set x [expr {$x + 1.5}]
        lassign [mos $name [expr {$x + $width / 2.0}] $yn3 above 1.0 1] px0 pxn py0 py1
        # the ties reach past the device, so their risers find room beside its own
        set well_tie [expr {$py0 - 2.4}]
        tie n [expr {$px0 - 1.5}] [expr {$pxn + 1.5}] $well_tie [devnet $name b]
        set well_top [expr {$py1 + 1.0}]
        # a tall device gets a second tie over its gate strap (latch-up distance)
        if {$py1 - $py0 > 14.0} {
            tie n [expr {$px0 - 1.5}] [expr {$pxn + 1.5}] [expr {$py1 + 1.3}] [devnet $name b]
            set well_top [expr {$py1 + 1.9}]
        }
        rect nwell [expr {$px0 - 2.0}] [expr {$well_tie - 0.7}] [expr {$pxn + 2.0}] $well_top
        set x [expr {$x + $width + 4.0}]
    }
}

# ------------------------------------------------------------------ MIM capacitors
# Those on vdd lie over the PMOS band and the UP array, the others over the
# bus and the resistors, each group in shelves, largest first. None lies over
# the spine's switching lines.
proc shelves {caps top right} {
    set rows {}
    set row {}
    set x 0.0
    foreach cap [lsort -real -decreasing -index 2 $caps] {
        lassign $cap name width length
        if {$x + $width > $right && [llength $row]} {
            lappend rows $row
            set row {}
            set x 0.0
        }
        lappend row [list $name $x $width $length]
        # each bottom plate's Metal5 reaches 0.6 um past its MIM, and two plates
        # wider than 10 um keep 0.6 um apart (M5.f): 1.8 um from MIM to MIM
        set x [expr {$x + $width + 1.8}]
    }
    if {[llength $row]} { lappend rows $row }

    # each shelf's capacitors stand on its floor, so their tabs share a height
    foreach row $rows {
        set height 0.0
        foreach cap $row { set height [expr {max($height, [lindex $cap 3])}] }
        set floor [expr {$top - $height}]
        foreach cap $row {
            lassign $cap name x width length
            mim $name [expr {$x + $width / 2.0}] [expr {$floor + $length / 2.0}]
        }
        set top [expr {$floor - 6.0}]
    }
    return $top
}
set upper {}
set lower {}
foreach name $netlist_order {
    if {[dict get $dev($name) model] ne "cap_cmim"} continue
    set cap [list $name [in_um [dict get $dev($name) w]] [in_um [dict get $dev($name) l]]]
    if {"vdd" in [dict get $dev($name) nets]} { lappend upper $cap } else { lappend lower $cap }
}
set route(vdd) top.vdd
set upper_bottom [shelves $upper [expr {$up_array_top - 0.5}] [expr {$spine_x - 0.5}]]
unset route(vdd)
set lower_bottom [shelves $lower [expr {$bus_top - 0.5}] $spine_right]
puts "capacitors down to $upper_bottom and $lower_bottom"

# ------------------------------------------------------------------ joints
foreach key $joined {
    join_line $key $joint_lo $joint_hi
}

# every device of the schematic is drawn once
foreach name $netlist_order {
    if {$name ni $placed} { error "$name of the schematic is not drawn" }
}

}

# A band row too crowded for its risers is spread wider and the dry pass tried
# again. Where the shared tracks crowd the risers, each line keeps a track of
# its own. The drawn pass repeats the last dry pass exactly.
set dry 1
set found 0
foreach spread {1.0 1.6 2.3 3.0} {
    array unset extent
    reset_placement
    if {[catch {uplevel #0 $placement} failure]} {
        puts "dry pass with rows spread $spread: $failure"
        continue
    }
    foreach net $bus_order {
        if {[info exists line_lo($net)]} { set extent($net) [list $line_lo($net) $line_hi($net)] }
    }
    reset_placement
    if {[catch {uplevel #0 $placement} failure]} {
        # the shared tracks crowd the risers, so this spread keeps a track a line
        puts "dry pass on shared tracks with rows spread $spread: $failure"
        array unset extent
    }
    set found 1
    break
}
if {!$found} { error "no placement found" }
set dry 0
reset_placement
uplevel #0 $placement

# ------------------------------------------------------------------ lines and ports
foreach key $line_keys {
    if {![info exists line_lo($key)]} continue
    set h2 [expr {$line_h($key) / 2.0}]
    m3 $line_net($key) [expr {$line_lo($key) - 0.5}] [expr {$line_y($key) - $h2}] \
        [expr {max($line_hi($key), $line_lo($key) + 2.0) + 0.5}] [expr {$line_y($key) + $h2}]
}
foreach port {vdd vss ib up upb dn dnb en trim3 trim2 trim1 trim0 gain1 gain0 out} {
    if {![info exists line_lo($port)]} { error "port $port has no line" }
    set h2 [expr {$line_h($port) / 2.0}]
    set x0 [expr {$line_lo($port) - 0.5}]
    rect metal3 $x0 [expr {$line_y($port) - $h2}] [expr {$x0 + 2.0}] [expr {$line_y($port) + $h2}]
    label $port c metal3
    port make
}

# ------------------------------------------------------------------ metal3 check
# shapes binned by 5 um of x, each pair of nets compared once per bin
array set bins {}
set i 0
foreach shape $m3_shapes {
    lassign $shape net x1 y1 x2 y2
    for {set b [expr {int(floor(($x1 - 0.3) / 5.0))}]} {$b <= int(floor(($x2 + 0.3) / 5.0))} {incr b} {
        lappend bins($b) $i
    }
    incr i
}
set clashes {}
foreach b [array names bins] {
    set members $bins($b)
    set n [llength $members]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $m3_shapes [lindex $members $i]] na a1 b1 a2 b2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $m3_shapes [lindex $members $j]] nb c1 d1 c2 d2
            if {$na eq $nb} continue
            if {$a2 + 0.21 <= $c1 || $c2 + 0.21 <= $a1 || $b2 + 0.21 <= $d1 || $d2 + 0.21 <= $b1} continue
            lappend clashes "$na/$nb at [format %.2f,%.2f [expr {max($a1, $c1)}] [expr {max($b1, $d1)}]] ([format %.2f,%.2f,%.2f,%.2f $a1 $b1 $a2 $b2] [format %.2f,%.2f,%.2f,%.2f $c1 $d1 $c2 $d2])"
        }
    }
}
set clashes [lsort -unique $clashes]
if {[llength $clashes]} {
    puts "metal3 clashes: [join [lrange $clashes 0 30] {; }]"
    error "[llength $clashes] metal3 clashes"
}

puts "devices placed: $devices, metal4 risers: [llength $m4_lines]"
select top cell
gds write cp.gds
quit -noprompt
