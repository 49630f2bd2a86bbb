# sled-taps leaf cells: the small drawing kit the leaf scripts use inside Magic.
# Every coordinate here is in Magic's internal units (0.005 um with the kit's 'magscale 1 2'),
# so nothing is rounded. Devices come from the kit's own Magic generators
# (magic::gencell_makecell sky130::<device>); wires, vias, wells and pins are painted here.
#
# A device's geometry is read back from the .mag file the generator's cell is saved to: the
# bounding box, the diffusion, and the metal1 of its gate pad, its left and right source/drain
# strips and its guard-ring strip. Placing a device moves that geometry to where it sits.

namespace eval ::sledtaps::draw {
    namespace export um device place rect via1 pin
}

# Internal units from micrometres (0.005 um each), rounded to the grid.
proc ::sledtaps::draw::um {x} { return [expr {int(round($x / 0.005))}] }

# Rectangles of a saved .mag file as a dict: layer -> list of {x1 y1 x2 y2}.
proc ::sledtaps::draw::ReadMag {path} {
    set fh [open $path r]; set text [read $fh]; close $fh
    set layers [dict create]; set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend layers $layer [list $a $b $c $d]
        }
    }
    return $layers
}

# Bounding box of a list of rectangles.
proc ::sledtaps::draw::Bbox {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# True when two rectangles overlap or touch.
proc ::sledtaps::draw::Touch {r s} {
    lassign $r a b c d; lassign $s e f g h
    return [expr {$a <= $g && $e <= $c && $b <= $h && $f <= $d}]
}

# Groups touching rectangles; returns one bounding box per connected group.
proc ::sledtaps::draw::Clusters {rects} {
    set groups {}
    foreach r $rects {
        set merged [list $r]; set rest {}
        foreach g $groups {
            set hit 0
            foreach s $g { if {[Touch $r $s]} { set hit 1; break } }
            if {$hit} { lappend merged {*}$g } else { lappend rest $g }
        }
        set groups [concat $rest [list $merged]]
    }
    set out {}
    foreach g $groups { lappend out [Bbox $g] }
    return $out
}

# Make one kit device with its Magic generator, save its cell in the current folder and return
# its geometry as a dict: cell, bbox, diff, gate, left, right, ring (each {x1 y1 x2 y2},
# relative to the device origin; 'ring' is the guard-ring strip that carries metal1).
#   dev    kit device name, e.g. sky130_fd_pr__nfet_01v8
#   params generator parameters, e.g. {w 1 l 0.15 nf 1 topc 1 botc 0 ...}
proc ::sledtaps::draw::device {dev params} {
    set saved [units]; units internal
    set cell [magic::gencell_makecell sky130::$dev {*}$params]
    units {*}$saved
    set here [cellname list self]
    load $cell
    select top cell; expand
    save $cell
    if {$here ne "" && $here ne $cell} { load $here }
    set layers [ReadMag $cell.mag]
    set diffs {}
    foreach l {ndiff pdiff} { if {[dict exists $layers $l]} { lappend diffs {*}[dict get $layers $l] } }
    set diff [Bbox $diffs]
    set pc [Bbox [dict get $layers polycont]]
    lassign $diff dx1 dy1 dx2 dy2
    set geo [dict create cell $cell diff $diff]
    foreach c [Clusters [dict get $layers metal1]] {
        lassign $c x1 y1 x2 y2
        if {[Touch $c $pc]} { dict set geo gate $c; continue }
        if {$y1 >= $dy2 || $y2 <= $dy1} { dict set geo ring $c; continue }
        if {$x2 <= 0} { dict set geo left $c } else { dict set geo right $c }
    }
    foreach k {gate left right} {
        if {![dict exists $geo $k]} { error "device $dev: no metal1 $k found in $cell.mag" }
    }
    # A device drawn without a guard ring (guard 0) has no ring strip; any other must have one.
    if {![dict exists $geo ring] && [dict get [dict merge {guard 1} $params] guard]} {
        error "device $dev: no metal1 ring found in $cell.mag"
    }
    # The generator's bounding box is its well (nwell or pwell) rectangle; a device without a
    # ring has no pwell, and then its bounding box is that of all its paint.
    set all {}
    dict for {l rs} $layers { if {$l ne "checkpaint"} { lappend all {*}$rs } }
    foreach well {nwell pwell} {
        if {[dict exists $layers $well]} { set all [dict get $layers $well]; break }
    }
    dict set geo bbox [Bbox $all]
    return $geo
}

# Place a device (a dict from 'device') with its origin at x y under instance name inst;
# returns the geometry moved to where it sits.
proc ::sledtaps::draw::place {geo inst x y} {
    set saved [units]; units internal
    box values $x $y $x $y
    getcell [dict get $geo cell] child 0 0 parent $x $y
    identify $inst
    units {*}$saved
    set out [dict create cell [dict get $geo cell] inst $inst]
    foreach k {bbox diff gate left right ring} {
        if {![dict exists $geo $k]} continue
        lassign [dict get $geo $k] a b c d
        dict set out $k [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
    }
    return $out
}

# Paint one rectangle of a layer (internal units, any corner order).
proc ::sledtaps::draw::rect {layer x1 y1 x2 y2} {
    set saved [units]; units internal
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
    units {*}$saved
}

# A metal1-metal2 via centred at x y, with metal1 and metal2 pads that pass the kit's full DRC
# (via1 0.26 um square, pads 0.32 um by 0.26 um: horizontal when dir is h, vertical when v).
proc ::sledtaps::draw::via1 {x y {dir h}} {
    set h [um 0.13]; set l [um 0.16]
    rect via1 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    if {$dir eq "h"} {
        rect metal1 [expr {$x-$l}] [expr {$y-$h}] [expr {$x+$l}] [expr {$y+$h}]
        rect metal2 [expr {$x-$l}] [expr {$y-$h}] [expr {$x+$l}] [expr {$y+$h}]
    } else {
        rect metal1 [expr {$x-$h}] [expr {$y-$l}] [expr {$x+$h}] [expr {$y+$l}]
        rect metal2 [expr {$x-$h}] [expr {$y-$l}] [expr {$x+$h}] [expr {$y+$l}]
    }
}

# A pin: paint the shape on its layer in the current cell, label it and make it a port.
#   name   pin name; layer metal1|metal2; rect in internal units; index port order
#   class  input|output|inout; use signal|power|ground
proc ::sledtaps::draw::pin {name layer x1 y1 x2 y2 index class use} {
    rect $layer $x1 $y1 $x2 $y2
    set saved [units]; units internal
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    units microns
    label $name FreeSans 0.1 0 0 0 c $layer
    select area label
    port make $index
    port $name class $class
    port $name use $use
    select clear
    units {*}$saved
}
