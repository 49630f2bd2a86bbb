# sled-taps leaf cells, drawn in Magic: sledtaps_stage, sledtaps_buffer, sledtaps_bias.
#
# Every leaf shares one frame so that leaves abut into a line (all in internal units, 0.005 um):
#   - vss rail: metal1 along the bottom edge; vdd rail: metal1 along the top edge;
#   - nfet row above the vss rail, gate pads on a line y = Frame(vn) where the line's vn
#     (vctrl) metal2 strap runs; pfet row below the vdd rail, gate pads on y = Frame(vp) where
#     the vp metal2 strap runs (both straps are painted by the compiler across the whole line);
#   - between the rows a channel carrying the signal on metal2 at y = Frame(sig): a leaf's
#     input enters at its left edge, its output leaves at its right edge;
#   - an nwell band across the full width over the pfet row, so neighbouring wells merge.
# Each device is a kit device from Magic's generator with its own guard ring (p-tap ring
# tied to vss for an nfet, n-tap ring in the nwell tied to vdd for a pfet).
#
# Device sizes are read from the leaf's schematic in this folder (the LVS reference), so the
# layout and its reference cannot be edited apart.

namespace eval ::sledtaps::cells {
    variable dir [file dirname [file normalize [info script]]]
    variable Frame
    # Fixed parts of the frame; vn, sig, vp and height are set by frame_setup from the devices.
    array set Frame {
        vss_top 96
        channel 240
        wire 40
        jog 50
        strap 52
    }
    # Devices made so far: leaf,instance -> geometry (one generator call per device).
    variable Made
    array set Made {}
    namespace import ::sledtaps::draw::*
}

# Set the frame's heights from every leaf device, so that any sizes fit: the nfet row's gate
# pads on one line vn with the lowest device bottom at y = 0, the pfet row's gate pads on one
# line vp with the channel (Frame(channel) high) between the tallest nfet top and the lowest
# pfet bottom, the signal in the middle of the channel, and the top edge at the tallest pfet
# top. Returns the frame as a dict.
proc ::sledtaps::cells::frame_setup {} {
    variable Frame
    set below(nfet) 0; set above(nfet) 0; set below(pfet) 0; set above(pfet) 0
    foreach leaf {stage buffer bias} {
        foreach inst [dict keys [sizes $leaf]] {
            set geo [Device $leaf $inst]
            lassign [dict get $geo gate] - g2 - g4
            lassign [dict get $geo bbox] - b2 - b4
            set gy [expr {($g2 + $g4) / 2}]
            set k [dict get $geo kind]
            set below($k) [expr {max($below($k), $gy - $b2)}]
            set above($k) [expr {max($above($k), $b4 - $gy)}]
        }
    }
    set Frame(vn) $below(nfet)
    set bottom_p [expr {$Frame(vn) + $above(nfet) + $Frame(channel)}]
    set Frame(sig) [expr {$Frame(vn) + $above(nfet) + $Frame(channel) / 2}]
    set Frame(vp) [expr {$bottom_p + $below(pfet)}]
    set Frame(height) [expr {$Frame(vp) + $above(pfet)}]
    set Frame(nwell_bottom) $bottom_p
    return [array get Frame]
}

# Device sizes of a leaf from its schematic: returns a dict instance -> {w W l L}.
#   leaf  stage | buffer | bias
proc ::sledtaps::cells::sizes {leaf} {
    variable dir
    set fh [open [file join $dir $leaf.spice] r]; set text [read $fh]; close $fh
    set out [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^(X\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__[np]fet_01v8\s+(.*)$} $line -> inst rest]} continue
        if {![regexp -nocase {\mw=([0-9.]+)} $rest -> w] || ![regexp -nocase {\ml=([0-9.]+)} $rest -> l]} {
            error "$leaf.spice: no w= or l= on $inst"
        }
        dict set out [string toupper $inst] [list w $w l $l]
    }
    if {[dict size $out] == 0} { error "$leaf.spice: no devices found" }
    return $out
}

# Generator parameters of a leaf device. kind nfet|pfet; w l in um. Gate contact on the side
# facing the channel (pfet: bottom, nfet: top), ring metal1 on the side facing the rail.
proc ::sledtaps::cells::Params {kind w l} {
    set common [list w $w l $l nf 1 m 1 guard 1 viasrc 100 viadrn 100 viagate 100 viagl 0 viagr 0]
    if {$kind eq "pfet"} {
        return [concat $common {topc 0 botc 1 viagt 100 viagb 0}]
    }
    return [concat $common {topc 1 botc 0 viagt 0 viagb 100}]
}

# Make the device of a leaf instance (e.g. stage XMPS); returns its geometry dict.
proc ::sledtaps::cells::Device {leaf inst} {
    variable Made
    if {[info exists Made($leaf,$inst)]} { return $Made($leaf,$inst) }
    set s [dict get [sizes $leaf] $inst]
    set kind [expr {[string match XMP* $inst] ? "pfet" : "nfet"}]
    set geo [device sky130_fd_pr__${kind}_01v8 [Params $kind [dict get $s w] [dict get $s l]]]
    dict set geo kind $kind
    set Made($leaf,$inst) $geo
    return $geo
}

# Place a device in its row, centred at x: a pfet with its gate pad on Frame(vp), an nfet with
# its gate pad on Frame(vn). Returns the placed geometry.
proc ::sledtaps::cells::Put {geo inst x} {
    variable Frame
    lassign [dict get $geo gate] g1 g2 g3 g4
    set gy [expr {($g2 + $g4) / 2}]
    set row [expr {[dict get $geo kind] eq "pfet" ? $Frame(vp) : $Frame(vn)}]
    set p [place $geo $inst $x [expr {$row - $gy}]]
    dict set p kind [dict get $geo kind]
    return $p
}

# Half width of a device's bounding box.
proc ::sledtaps::cells::HalfWidth {geo} {
    lassign [dict get $geo bbox] x1 y1 x2 y2
    return [expr {max(-$x1, $x2)}]
}

# Tie a placed device's guard-ring strip to its rail with metal1 (pfet: up to vdd, nfet: down
# to vss), and if side is left or right, also tie that source/drain strip to the ring.
proc ::sledtaps::cells::TieToRail {p {side ""}} {
    variable Frame
    if {![dict exists $p ring]} {
        # no guard ring: only the source strip goes to the rail
        if {$side eq ""} return
        lassign [dict get $p $side] sx1 sy1 sx2 sy2
        if {[dict get $p kind] eq "pfet"} {
            rect metal1 $sx1 $sy2 $sx2 [expr {$Frame(height) - 48}]
        } else {
            rect metal1 $sx1 48 $sx2 $sy1
        }
        return
    }
    lassign [dict get $p ring] rx1 ry1 rx2 ry2
    if {[dict get $p kind] eq "pfet"} {
        rect metal1 $rx1 $ry1 $rx2 [expr {$Frame(height) - 48}]
    } else {
        rect metal1 $rx1 48 $rx2 $ry2
    }
    if {$side ne ""} {
        lassign [dict get $p $side] sx1 sy1 sx2 sy2
        if {[dict get $p kind] eq "pfet"} {
            rect metal1 $sx1 $sy2 $sx2 $ry1
        } else {
            rect metal1 $sx1 $ry2 $sx2 $sy1
        }
    }
}

# y range shared by two source/drain strips, as the y of a metal1 jog between them
# (returns {ylo yhi}, Frame(jog) tall, placed low in the pfet row and high in the nfet row).
proc ::sledtaps::cells::JogY {a sideA b sideB} {
    variable Frame
    lassign [dict get $a $sideA] - a1 - a2
    lassign [dict get $b $sideB] - b1 - b2
    set lo [expr {max($a1, $b1)}]; set hi [expr {min($a2, $b2)}]
    if {$hi - $lo < $Frame(jog) + 40} { error "strips of [dict get $a inst] and [dict get $b inst] share too little height" }
    if {[dict get $a kind] eq "pfet"} {
        return [list [expr {$lo + 36}] [expr {$lo + 36 + $Frame(jog)}]]
    }
    return [list [expr {$hi - 36 - $Frame(jog)}] [expr {$hi - 36}]]
}

# Metal1 jog from a strip of a placed device to x, at the height given by ylo yhi.
proc ::sledtaps::cells::Jog {p side x ylo yhi} {
    lassign [dict get $p $side] sx1 - sx2 -
    rect metal1 [expr {min($sx1, $x)}] $ylo [expr {max($sx2, $x)}] $yhi
}

# The common frame of a leaf of width w: rails with their pins, the nwell band.
proc ::sledtaps::cells::Frame {w} {
    variable Frame
    set top $Frame(height)
    # nwell band from the bottom of the pfet row to the top edge
    rect nwell 0 $Frame(nwell_bottom) $w $top
    pin vdd metal1 0 [expr {$top - $Frame(vss_top)}] $w $top 100 inout power
    pin vss metal1 0 0 $w $Frame(vss_top) 101 inout ground
}

# Metal2 signal segment at Frame(sig) from x1 to x2 (a pin when name is given).
proc ::sledtaps::cells::Signal {x1 x2 {name ""} {index 0} {class input}} {
    variable Frame
    set h [expr {$Frame(strap) / 2}]
    if {$name eq ""} {
        rect metal2 $x1 [expr {$Frame(sig) - $h}] $x2 [expr {$Frame(sig) + $h}]
    } else {
        pin $name metal2 $x1 [expr {$Frame(sig) - $h}] $x2 [expr {$Frame(sig) + $h}] $index $class signal
    }
}

# A gate pad of a placed device tied up to a metal2 pin pad of the strap at y (vp or vn).
proc ::sledtaps::cells::GateToStrap {p name index} {
    lassign [dict get $p gate] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]; set y [expr {($y1 + $y2) / 2}]
    via1 $x $y h
    pin $name metal2 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}] $index input signal
}

# Vertical metal1 gate wire between a pfet's and an nfet's gate pads (same x), with a via to
# the signal segment; returns the wire's x.
proc ::sledtaps::cells::GateWire {pp pn} {
    variable Frame
    lassign [dict get $pp gate] a1 a2 a3 a4
    lassign [dict get $pn gate] b1 b2 b3 b4
    set x [expr {($a1 + $a3) / 2}]
    set hw [expr {$Frame(wire) / 2}]
    rect metal1 [expr {$x - $hw}] [expr {($b2 + $b4) / 2}] [expr {$x + $hw}] [expr {($a2 + $a4) / 2}]
    via1 $x $Frame(sig) h
    return $x
}

# The output: right strips of a pfet and an nfet jogged to a vertical metal1 wire at x, with a
# via to metal2 at viay (default: the signal segment).
proc ::sledtaps::cells::OutputWire {pp pn x {viay ""}} {
    variable Frame
    if {$viay eq ""} { set viay $Frame(sig) }
    set hw [expr {$Frame(wire) / 2}]
    lassign [dict get $pp right] - py1 - -
    set pj [list [expr {$py1 + 36}] [expr {$py1 + 36 + $Frame(jog)}]]
    lassign [dict get $pn right] - - - ny2
    set nj [list [expr {$ny2 - 36 - $Frame(jog)}] [expr {$ny2 - 36}]]
    Jog $pp right [expr {$x + $hw}] {*}$pj
    Jog $pn right [expr {$x + $hw}] {*}$nj
    rect metal1 [expr {$x - $hw}] [lindex $nj 0] [expr {$x + $hw}] [lindex $pj 1]
    via1 $x $viay h
}

# Start a new leaf cell named name (replacing any cell of that name in memory).
proc ::sledtaps::cells::NewCell {name} {
    if {[lsearch [cellname list allcells] $name] >= 0} { cellname delete $name }
    cellname create $name
    load $name
}

# sledtaps_stage: pins in out vp vn vdd vss. Left column: starving devices MPS (top) and MNS
# (bottom); right column: switching pair MPW and MNW; the output wire right of them.
proc ::sledtaps::cells::draw_stage {} {
    variable Frame
    set mps [Device stage XMPS]; set mpw [Device stage XMPW]
    set mnw [Device stage XMNW]; set mns [Device stage XMNS]
    NewCell sledtaps_stage
    set xl [expr {max([HalfWidth $mps], [HalfWidth $mns])}]
    set xr [expr {$xl + max([HalfWidth $mps], [HalfWidth $mns]) + max([HalfWidth $mpw], [HalfWidth $mnw])}]
    set xo [expr {$xr + max([HalfWidth $mpw], [HalfWidth $mnw]) + 70}]
    set w [expr {$xo + 100}]
    set MPS [Put $mps MPS $xl]; set MNS [Put $mns MNS $xl]
    set MPW [Put $mpw MPW $xr]; set MNW [Put $mnw MNW $xr]
    Frame $w
    # supplies: starving sources and every guard ring to the rails
    TieToRail $MPS left; TieToRail $MNS left; TieToRail $MPW; TieToRail $MNW
    # starved nodes sp and sn: starving drain to switch source
    lassign [dict get $MPW left] x1 - - -
    Jog $MPS right $x1 {*}[JogY $MPS right $MPW left]
    lassign [dict get $MNW left] x1 - - -
    Jog $MNS right $x1 {*}[JogY $MNS right $MNW left]
    # bias gates to the straps
    GateToStrap $MPS vp 2
    GateToStrap $MNS vn 3
    # input: signal from the left edge to the switching pair's gate wire
    set xg [GateWire $MPW $MNW]
    Signal 0 $xg in 0 input
    # output: switching drains to the output wire, signal to the right edge
    OutputWire $MPW $MNW $xo
    Signal $xo $w out 1 output
    return $w
}

# A one-column leaf: its pfet MP over its nfet MN, both sources tied to the rails, a vertical
# wire to the right of them; the frame of the cell drawn. leaf names the schematic; cell the
# new cell. Returns a dict: MP, MN (placed geometry), x (the wire's x) and w (cell width).
proc ::sledtaps::cells::Column {leaf cell} {
    set mp [Device $leaf XMP]; set mn [Device $leaf XMN]
    NewCell $cell
    set xc [expr {max([HalfWidth $mp], [HalfWidth $mn])}]
    set x [expr {2 * $xc + 70}]
    set w [expr {$x + 100}]
    set MP [Put $mp MP $xc]; set MN [Put $mn MN $xc]
    Frame $w
    TieToRail $MP left; TieToRail $MN left
    return [dict create MP $MP MN $MN x $x w $w]
}

# sledtaps_buffer: pins in out vdd vss. One column: MP over MN, output wire to the right.
proc ::sledtaps::cells::draw_buffer {} {
    set c [Column buffer sledtaps_buffer]
    dict with c {
        set xg [GateWire $MP $MN]
        Signal 0 $xg in 0 input
        OutputWire $MP $MN $x
        Signal $x $w out 1 output
    }
    return [dict get $c w]
}

# sledtaps_bias: pins vctrl vp vdd vss. MP is a diode (gate and drain on vp), MN takes vctrl on
# its gate and sinks the current that MP mirrors into every stage's pfet starving device.
proc ::sledtaps::cells::draw_bias {} {
    variable Frame
    set c [Column bias sledtaps_bias]
    dict with c {
        GateToStrap $MP vp 1
        GateToStrap $MN vctrl 0
        # drains of MP and MN on one wire, tied to the vp strap
        OutputWire $MP $MN $x $Frame(vp)
        set h [expr {$Frame(strap) / 2}]
        lassign [dict get $MP gate] g1 - g3 -
        rect metal2 [expr {($g1 + $g3) / 2}] [expr {$Frame(vp) - $h}] $x [expr {$Frame(vp) + $h}]
    }
    return [dict get $c w]
}
