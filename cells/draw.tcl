# sled-taps leaf cells: the small drawing kit the leaf scripts use inside Magic.
# Every coordinate here is in Magic's internal units (0.005 um with the kit's 'magscale 1 2'),
# so nothing is rounded. Devices come from the kit's own Magic generators
# (magic::gencell_makecell sky130::<device>); wires, vias, wells and pins are painted here.
#
# A device's geometry is read back from the .mag file the generator's cell is saved to: the
# bounding box, the diffusion, and the metal1 of its gate pad, its left and right source/drain
# strips and its guard-ring strip. Placing a device moves that geometry to where it sits.

namespace eval ::sledtaps::draw {
    namespace export um device place rect via1 via2 via3 pin net_label snake mim put_cell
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
        # the ring strip lies beside the diffusion: above or below it (ring metal on the top or
        # bottom side) or left or right of it (ring metal on a side)
        if {$y1 >= $dy2 || $y2 <= $dy1 || $x2 <= $dx1 || $x1 >= $dx2} { dict set geo ring $c; continue }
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

# Instance a cell with its origin at x y (internal units) under instance name inst.
proc ::sledtaps::draw::Instance {cell inst x y} {
    set saved [units]; units internal
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    identify $inst
    units {*}$saved
}

# Place a device (a dict from 'device') with its origin at x y under instance name inst;
# returns the geometry moved to where it sits.
proc ::sledtaps::draw::place {geo inst x y} {
    Instance [dict get $geo cell] $inst $x $y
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

# A metal2-metal3 via centred at x y: via2 0.28 um square, a metal2 pad 0.37 um by 0.28 um and
# a metal3 pad 0.5 um square (metal3's minimum area at a via stack is 0.24 um2).
proc ::sledtaps::draw::via2 {x y} {
    set h [um 0.14]
    rect via2 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    set l [um 0.185]
    rect metal2 [expr {$x-$l}] [expr {$y-$h}] [expr {$x+$l}] [expr {$y+$h}]
    set m [um 0.25]
    rect metal3 [expr {$x-$m}] [expr {$y-$m}] [expr {$x+$m}] [expr {$y+$m}]
}

# A metal3-metal4 via centred at x y: via3 0.32 um square, metal3 and metal4 pads 0.5 um square.
proc ::sledtaps::draw::via3 {x y} {
    set h [um 0.16]
    rect via3 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    set m [um 0.25]
    rect metal3 [expr {$x-$m}] [expr {$y-$m}] [expr {$x+$m}] [expr {$y+$m}]
    rect metal4 [expr {$x-$m}] [expr {$y-$m}] [expr {$x+$m}] [expr {$y+$m}]
}

# A label that names a net without making it a pin: text name on layer over a 0.1 um square
# centred at x y (internal units), which must lie on paint of that layer.
proc ::sledtaps::draw::net_label {name layer x y} {
    set saved [units]; units internal
    box values [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]
    units microns
    magic::label $name FreeSans 0.1 0 0 0 c $layer
    units {*}$saved
}

# Length (um) that Magic's extraction gives the one resistor of a device cell: the cell is
# extracted alone in the current folder and the files this writes are deleted again.
proc ::sledtaps::draw::ExtractedLength {cell} {
    set here [cellname list self]
    load $cell
    extract do local
    extract all
    ext2spice lvs
    set tmp $cell.length.spice
    ext2spice -o $tmp
    set fh [open $tmp r]; set text [read $fh]; close $fh
    file delete -force $tmp $cell.ext
    if {$here ne "" && $here ne $cell} { load $here }
    if {![regexp -line {sky130_fd_pr__res_\S+\s.*\ml=([0-9.]+)} $text -> length]} {
        error "extraction of $cell gave no resistor with a length:\n$text"
    }
    return $length
}

# A kit poly resistor folded as a snake of nx segments (nx even: both ends at the bottom) that
# Magic's extraction sees as one device of length L (um). The bends count in the extracted
# length, so the segment length is found from a first cell with L/nx per segment: its extracted
# length gives the bends' share, the second cell takes it off; the second cell must extract
# within 0.1 % of L, or this fails. Saves the cell in the current folder and returns its
# geometry: cell, bbox (its pwell, the guard ring's outline), ends (the two end contacts, left
# first, each {x1 y1 x2 y2}), ring (the ring's metal1 side strip), l (segment length, um).
#   dev     kit resistor, e.g. sky130_fd_pr__res_xhigh_po_0p35
#   L nx    length wanted (um) and number of segments
#   params  further generator parameters (guard ring and its metal sides)
proc ::sledtaps::draw::snake {dev L nx params} {
    if {$nx % 2} { error "snake $dev: nx $nx is odd (the ends would not be on one side)" }
    set grid 0.005
    set seg [expr {round($L / $nx / $grid) * $grid}]
    set saved [units]
    foreach try {first second} {
        units internal
        set cell [magic::gencell_makecell sky130::$dev l $seg nx $nx snake 1 {*}$params]
        units {*}$saved
        set got [ExtractedLength $cell]
        if {$try eq "first"} {
            set seg [expr {round(($seg + ($L - $got) / $nx) / $grid) * $grid}]
            cellname delete $cell
        }
    }
    if {abs($got - $L) > 0.001 * $L} {
        error "snake $dev: segments of $seg um extract as $got um, not $L um"
    }
    set here [cellname list self]
    load $cell
    select top cell; expand
    save $cell
    if {$here ne "" && $here ne $cell} { load $here }
    set layers [ReadMag $cell.mag]
    set ends [lsort -integer -index 0 [Clusters [dict get $layers xpolycontact]]]
    if {[llength $ends] != 2} { error "snake $dev: [llength $ends] end contacts in $cell.mag" }
    set rings [Clusters [dict get $layers metal1]]
    if {[llength $rings] != 1} { error "snake $dev: [llength $rings] metal1 ring strips in $cell.mag" }
    return [dict create cell $cell bbox [Bbox [dict get $layers pwell]] ends $ends \
                ring [lindex $rings 0] l $seg]
}

# A kit MiM capacitor of w x l um. Saves the cell in the current folder and returns its
# geometry: cell, bbox (its metal3 bottom plate), capm (the capacitor's outline), top (the
# metal4 of its top plate).
proc ::sledtaps::draw::mim {dev w l} {
    set saved [units]; units internal
    set cell [magic::gencell_makecell sky130::$dev w $w l $l]
    units {*}$saved
    set here [cellname list self]
    load $cell
    select top cell; expand
    save $cell
    if {$here ne "" && $here ne $cell} { load $here }
    set layers [ReadMag $cell.mag]
    set capm [Bbox [dict get $layers mimcap]]
    set top ""
    foreach c [Clusters [dict get $layers metal4]] { if {[Touch $c $capm]} { set top $c } }
    if {$top eq ""} { error "mim $dev: no metal4 top plate in $cell.mag" }
    return [dict create cell $cell bbox [Bbox [dict get $layers metal3]] capm $capm top $top]
}

# Move the rectangles (and lists of rectangles) named by keys of a geometry dict by dx dy.
proc ::sledtaps::draw::Moved {geo keys dx dy} {
    foreach k $keys {
        if {![dict exists $geo $k]} continue
        set v [dict get $geo $k]
        if {[llength [lindex $v 0]] == 1} { set v [list $v]; set one 1 } else { set one 0 }
        set out {}
        foreach r $v {
            lassign $r a b c d
            lappend out [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
        }
        dict set geo $k [expr {$one ? [lindex $out 0] : $out}]
    }
    return $geo
}

# Place any generated cell (a dict from device, snake or mim) with its origin at x y under
# instance name inst; returns its geometry moved to where it sits.
proc ::sledtaps::draw::put_cell {geo inst x y} {
    Instance [dict get $geo cell] $inst $x $y
    dict set geo inst $inst
    return [Moved $geo {bbox diff gate left right ring ends capm top} $x $y]
}
