# sled-taps leaf cells, drawn in Magic: sledtaps_stage, sledtaps_buffer, sledtaps_bias,
# sledtaps_duty (the duty-cycle loop: its own floor plan, below at draw_duty).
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

# Device sizes of a leaf from its schematic: returns a dict instance -> {kind K model M w W l L}
# with kind nfet | pfet (w, l), res (l; the kit's poly resistors, width fixed by the model) or
# cap (the kit's MiM capacitor, w and l). Fails on a device line without its sizes, or a leaf
# without devices.
#   leaf  stage | buffer | bias | duty
proc ::sledtaps::cells::sizes {leaf} {
    variable dir
    set fh [open [file join $dir $leaf.spice] r]; set text [read $fh]; close $fh
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^(X\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__([np]fet)_01v8)\s+(.*)$} $line -> inst model kind rest]} {
            set need {w l}
        } elseif {[regexp -nocase {^(X\S+)\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__(res)_\S+)\s+(.*)$} $line -> inst model kind rest]} {
            set need {l}
        } elseif {[regexp -nocase {^(X\S+)\s+\S+\s+\S+\s+(sky130_fd_pr__(cap)_mim_m3_1)\s+(.*)$} $line -> inst model kind rest]} {
            set need {w l}
        } else continue
        set d [dict create kind [string tolower $kind] model $model]
        foreach k $need {
            if {![regexp -nocase "\\m$k=(\[0-9.\]+)" $rest -> v]} { error "$leaf.spice: no $k= on $inst" }
            dict set d $k $v
        }
        dict set out [string toupper $inst] $d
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

# Make the device of a leaf instance (e.g. stage XMPS); returns its geometry dict. extra:
# generator parameters that replace those of Params (e.g. the gate contact's side).
proc ::sledtaps::cells::Device {leaf inst {extra {}}} {
    variable Made
    if {[info exists Made($leaf,$inst)]} { return $Made($leaf,$inst) }
    set s [dict get [sizes $leaf] $inst]
    set kind [dict get $s kind]
    if {$kind ni {nfet pfet}} { error "$leaf $inst is a $kind, not a transistor" }
    set params [dict merge [Params $kind [dict get $s w] [dict get $s l]] $extra]
    set geo [device sky130_fd_pr__${kind}_01v8 $params]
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

# The snake of a duty-cell resistor (cached: one calibration per resistor). inst names the
# schematic's resistor; side (left | right) the side of its guard ring that carries metal1 (its
# tie to vss); nx the number of segments.
proc ::sledtaps::cells::Resistor {inst side nx} {
    variable Made
    if {[info exists Made(duty,$inst)]} { return $Made(duty,$inst) }
    set d [dict get [sizes duty] $inst]
    set ring [expr {$side eq "left" ? {viagl 100 viagr 0} : {viagl 0 viagr 100}}]
    set key res,[dict get $d model],[dict get $d l],$nx,$side
    if {![info exists Made($key)]} {
        set Made($key) [snake [dict get $d model] [dict get $d l] $nx [concat {guard 1 viagt 0 viagb 0} $ring]]
    }
    set Made(duty,$inst) $Made($key)
    return $Made(duty,$inst)
}

# sledtaps_duty: pins sense vctrl vp vdd vss (cells/duty.spice). It sits at the right end of
# the line, so the rails, the vn (vctrl) and vp straps and the signal 'sense' enter at its left
# edge and end in it. Two parts:
#   - left, in the common frame: the pfet mirror XMPQ (diode, q) and XMPI (drain on the vp
#     strap) in the pfet row, the tail XMNT (gate on the vn strap) in the nfet row, each tied to
#     its rail like every other leaf device;
#   - right, taller than the frame: a row of tall devices, their bottoms aligned: the snakes of
#     XR1A and XR1B, the differential pair XMN1 and XMN2 (single finger, gate contact at the
#     bottom), the snakes of XR3 and XR2. The vdd rail runs along the top of the whole cell; a
#     vss bus runs along the bottom of the right part, tied to the frame's vss rail. Every
#     guard ring has metal1 on one side only, tied down to the vss bus.
# Wiring in the right part: metal1 stubs, vertical, from each terminal to a metal2 track,
# horizontal: above the row, 'tail' and 'q' (both reaching into the left part); below it
# 'sense' (from the left part's signal), 'vlp' and 'vref'. r1m (XR1A to XR1B) and XR2's vdd end
# (to a wire up the right edge) are metal1 jogs under the rings; XR3's vss end drops to the bus.
# The MiM XC1 lies over the right part on metal3 and metal4: its bottom plate (metal3) drops by
# a tab to the vss bus, its top plate (metal4) by a strap to the vlp track. The vlp track
# carries the label 'vlp', so the loop's state keeps that name in extracted netlists.
# Returns the cell's width; the cell's lowest y is below 0 (the right part hangs below the
# frame).
proc ::sledtaps::cells::draw_duty {} {
    variable Frame
    set H $Frame(height)
    set hw [expr {$Frame(wire) / 2}]
    set h [expr {$Frame(strap) / 2}]
    set sp 28                   ;# metal1 and metal2 spacing, 0.14 um, in internal units
    # (a wire is Frame(wire) wide; a via pad reaches 32 units, 0.16 um, from its centre)
    set pitch 90                ;# track pitch: a via pad (0.32 um) and spacing
    # ---- devices
    set mnt [Device duty XMNT]
    set mpq [Device duty XMPQ]; set mpi [Device duty XMPI]
    set tall {topc 0 botc 1 viagt 0 viagb 0 viagl 100 viagr 0}
    set mn1 [Device duty XMN1 $tall]; set mn2 [Device duty XMN2 $tall]
    lassign [dict get $mn1 bbox] - nb1 - nb2
    set tall_h [expr {max($nb2 - $nb1, [lindex [dict get $mn2 bbox] 3] - [lindex [dict get $mn2 bbox] 1])}]
    # snakes as tall as the pair: segments of at most the pair's height less 4.5 um (a snake's
    # ends and guard ring beyond its segments take 4.3 um in the kit's generator)
    set L [dict get [sizes duty] XR1A l]
    set nx [expr {2 * int(ceil($L / (2.0 * ($tall_h * 0.005 - 4.5))))}]
    foreach {inst side} {XR1A left XR1B right XR3 left XR2 left} { set R($inst) [Resistor $inst $side $nx] }
    set c [dict get [sizes duty] XC1]
    set cap [mim [dict get $c model] [dict get $c w] [dict get $c l]]
    NewCell sledtaps_duty

    # ---- left part, in the frame
    set xs 80                                   ;# the sense riser
    set xt [expr {$xs + 85}]                    ;# the tail wire
    lassign [dict get $mnt left] l1
    set MNT [Put $mnt MNT [expr {$xt + $hw - $l1}]]
    TieToRail $MNT right
    GateToStrap $MNT vctrl 1
    lassign [dict get $MNT gate] g1 - g3 -
    rect metal2 0 [expr {$Frame(vn) - $h}] [expr {($g1 + $g3) / 2}] [expr {$Frame(vn) + $h}]
    # tail: XMNT's left strip (its drain) to the tail wire, up to the tail track
    lassign [dict get $MNT left] - - - s4
    set jy [list [expr {$s4 - 36 - $Frame(jog)}] [expr {$s4 - 36}]]
    Jog $MNT left [expr {$xt - $hw}] {*}$jy
    set y_q [expr {$H - $Frame(vss_top) - 64}]
    set y_tail [expr {$y_q - $pitch}]
    rect metal1 [expr {$xt - $hw}] [lindex $jy 0] [expr {$xt + $hw}] $y_tail
    via1 $xt $y_tail v
    # the pfet mirror: XMPQ (gate and drain on q), XMPI (gate on q, drain on vp)
    lassign [dict get $mpq ring] r1 - r2 -
    set xq [expr {$xt + 32 + $sp - $r1}]
    set MPQ [Put $mpq MPQ $xq]
    set x_qw [expr {$xq + $r2 + $sp + 32}]
    lassign [dict get $mpi ring] r1 - r2 -
    set MPI [Put $mpi MPI [expr {$x_qw + 32 + $sp - $r1}]]
    set x_vp [expr {[lindex [dict get $MPI ring] 2] + $sp + $hw}]
    TieToRail $MPQ left; TieToRail $MPI left
    lassign [dict get $MPQ gate] a1 a2 a3 a4
    lassign [dict get $MPI gate] b1 - b3 -
    rect metal1 [expr {($a1 + $a3) / 2}] $a2 [expr {($b1 + $b3) / 2}] $a4
    foreach {p x} [list $MPQ $x_qw $MPI $x_vp] {
        lassign [dict get $p right] - py1 - -
        Jog $p right [expr {$x + $hw}] [expr {$py1 + 36}] [expr {$py1 + 36 + $Frame(jog)}]
    }
    rect metal1 [expr {$x_qw - $hw}] $a2 [expr {$x_qw + $hw}] $y_q
    via1 $x_qw $y_q v
    lassign [dict get $MPI right] - py1 - -
    rect metal1 [expr {$x_vp - $hw}] [expr {$Frame(vp) - 32}] [expr {$x_vp + $hw}] [expr {$py1 + 36 + $Frame(jog)}]
    via1 $x_vp $Frame(vp) h
    pin vp metal2 0 [expr {$Frame(vp) - $h}] [expr {$x_vp + 32}] [expr {$Frame(vp) + $h}] 2 input signal
    # sense: from the signal height down (metal1 across the vn strap, metal2 across the vss
    # rail) to its track below the right part
    pin sense metal2 0 [expr {$Frame(sig) - $h}] [expr {$xs + 32}] [expr {$Frame(sig) + $h}] 0 input signal
    via1 $xs $Frame(sig) h
    set y_sv [expr {[lindex [dict get $MNT ring] 3] + $sp + 32}]
    rect metal1 [expr {$xs - $hw}] $y_sv [expr {$xs + $hw}] $Frame(sig)
    via1 $xs $y_sv v
    set x_nw [expr {$x_vp + $hw + 100}]
    rect nwell 0 $Frame(nwell_bottom) $x_nw $H

    # ---- right part: the row of tall devices, bottoms aligned
    set y_bot [expr {$y_tail - 32 - $sp - 20 - $tall_h}]
    set x [expr {$x_nw + 200}]
    set xB $x
    foreach inst {XR1A XR1B XMN1 XMN2 XR3 XR2} {
        set geo [expr {[string match XR* $inst] ? $R($inst) : ($inst eq "XMN1" ? $mn1 : $mn2)}]
        lassign [dict get $geo bbox] b1 b2 b3 b4
        set P($inst) [put_cell $geo [string range $inst 1 end] [expr {$x - $b1}] [expr {$y_bot - $b2}]]
        set x [expr {$x - $b1 + $b3 + 100}]
    }
    set xB_end [expr {$x - 100}]
    set y_b1 [expr {$y_bot - 70}]               ;# sense track
    set y_b2 [expr {$y_b1 - $pitch}]            ;# vlp track
    set y_b3 [expr {$y_b2 - $pitch}]            ;# vref track
    set bus_top [expr {$y_b3 - 32 - $sp}]
    set bus_bot [expr {$bus_top - 120}]
    # snake ends: contact and metal1 over each end; a stub from an end (index 0 left, 1 right)
    # down to y
    foreach inst {XR1A XR1B XR3 XR2} {
        foreach e [dict get $P($inst) ends] {
            lassign $e e1 e2 e3 e4
            rect metal1 $e1 $e2 $e3 $e4
            set ec [expr {($e1 + $e3) / 2}]
            rect viali [expr {$ec - 17}] [expr {$e2 + 30}] [expr {$ec + 17}] [expr {$e4 - 30}]
        }
    }
    set End [list apply {{p i y hw} {
        lassign [lindex [dict get $p ends] $i] e1 e2 e3 e4
        set ec [expr {($e1 + $e3) / 2}]
        ::sledtaps::draw::rect metal1 [expr {$ec - $hw}] $y [expr {$ec + $hw}] $e2
        return $ec
    }}]
    # rings: each ring's metal1 side down to the vss bus
    foreach inst {XR1A XR1B XMN1 XMN2 XR3 XR2} {
        lassign [dict get $P($inst) ring] q1 q2 q3 q4
        rect metal1 $q1 $bus_bot $q3 $q2
    }
    rect metal1 $xB $bus_bot $xB_end $bus_top
    # the frame's vss rail to the bus, down the gap between the two parts
    set x_vc [expr {$x_nw + 100}]
    pin vss metal1 0 0 [expr {$x_vc + $hw}] $Frame(vss_top) 4 inout ground
    rect metal1 [expr {$x_vc - $hw}] $bus_bot [expr {$x_vc + $hw}] $Frame(vss_top)
    rect metal1 [expr {$x_vc - $hw}] $bus_bot $xB $bus_top
    # sense: its riser (metal2) down to the track, the track to XR1A's left end
    set e [{*}$End $P(XR1A) 0 [expr {$y_b1 - 32}] $hw]
    via1 $e $y_b1 v
    rect metal2 [expr {$xs - 26}] [expr {$y_b1 - $h}] [expr {$xs + 26}] $y_sv
    rect metal2 [expr {$xs - 26}] [expr {$y_b1 - $h}] $e [expr {$y_b1 + $h}]
    # r1m: XR1A's right end to XR1B's left end, a metal1 jog under the rings
    set jog [list [expr {$y_bot + 40}] [expr {$y_bot + 80}]]
    set ea [{*}$End $P(XR1A) 1 [lindex $jog 0] $hw]
    set eb [{*}$End $P(XR1B) 0 [lindex $jog 0] $hw]
    rect metal1 [expr {$ea - $hw}] [lindex $jog 0] [expr {$eb + $hw}] [lindex $jog 1]
    # vlp: XR1B's right end, XMN1's gate, the capacitor's top plate
    set e1 [{*}$End $P(XR1B) 1 [expr {$y_b2 - 32}] $hw]
    via1 $e1 $y_b2 v
    lassign [dict get $P(XMN1) gate] g1 g2 g3 g4
    set gx1 [expr {($g1 + $g3) / 2}]
    rect metal1 [expr {$gx1 - $hw}] [expr {$y_b2 - 32}] [expr {$gx1 + $hw}] $g2
    via1 $gx1 $y_b2 v
    rect metal2 $e1 [expr {$y_b2 - $h}] $gx1 [expr {$y_b2 + $h}]
    net_label vlp metal2 [expr {($e1 + $gx1) / 2}] $y_b2
    # vref: XMN2's gate, XR3's left end, XR2's left end
    lassign [dict get $P(XMN2) gate] g1 g2 g3 g4
    set gx2 [expr {($g1 + $g3) / 2}]
    rect metal1 [expr {$gx2 - $hw}] [expr {$y_b3 - 32}] [expr {$gx2 + $hw}] $g2
    via1 $gx2 $y_b3 v
    set e3 [{*}$End $P(XR3) 0 [expr {$y_b3 - 32}] $hw]
    via1 $e3 $y_b3 v
    set e2 [{*}$End $P(XR2) 0 [expr {$y_b3 - 32}] $hw]
    via1 $e2 $y_b3 v
    rect metal2 $gx2 [expr {$y_b3 - $h}] $e2 [expr {$y_b3 + $h}]
    # XR3's right end to the vss bus
    {*}$End $P(XR3) 1 $bus_bot $hw
    # XR2's right end (vdd): a jog to a wire up the right edge to the vdd rail
    set x_rv [expr {[lindex [dict get $P(XR2) bbox] 2] + 60}]
    set e [{*}$End $P(XR2) 1 [lindex $jog 0] $hw]
    rect metal1 [expr {$e - $hw}] [lindex $jog 0] [expr {$x_rv + $hw}] [lindex $jog 1]
    rect metal1 [expr {$x_rv - $hw}] [lindex $jog 0] [expr {$x_rv + $hw}] [expr {$H - 48}]
    set w [expr {$x_rv + $hw + 60}]
    # the pair's top strips: XMN1 left (drain, vdd) to the rail, XMN1 right and XMN2 left
    # (sources, tail) and XMN2 right (drain, q) to their tracks
    lassign [dict get $P(XMN1) left] a1 - a3 a4
    rect metal1 $a1 $a4 $a3 [expr {$H - 48}]
    foreach {inst side y} [list XMN1 right $y_tail XMN2 left $y_tail XMN2 right $y_q] {
        lassign [dict get $P($inst) $side] a1 - a3 a4
        rect metal1 $a1 $a4 $a3 [expr {$y + 32}]
        via1 [expr {($a1 + $a3) / 2}] $y v
        set X($inst,$side) [expr {($a1 + $a3) / 2}]
    }
    rect metal2 [expr {$xt - 26}] [expr {$y_tail - $h}] $X(XMN2,left) [expr {$y_tail + $h}]
    rect metal2 [expr {$x_qw - 26}] [expr {$y_q - $h}] $X(XMN2,right) [expr {$y_q + $h}]
    pin vdd metal1 0 [expr {$H - $Frame(vss_top)}] $w $H 3 inout power

    # ---- the capacitor over the right part
    lassign [dict get $cap bbox] m1 m2 m3 m4
    set plate_bot [expr {$y_b2 + 50 + 268 - ([lindex [dict get $cap capm] 1] - $m2)}]
    set C [put_cell $cap C1 [expr {($xB + $xB_end) / 2 - ($m1 + $m3) / 2}] [expr {$plate_bot - $m2}]]
    lassign [dict get $C bbox] m1 m2 m3 m4
    lassign [dict get $C top] t1 t2 t3 t4
    # top plate: a metal4 strap down to a via stack on the vlp track
    set xi [expr {max($e1 + 100, $t1 + 100)}]
    if {$xi + 100 > $gx1} { error "duty cell: no room for the capacitor's via stack on the vlp track" }
    via2 $xi $y_b2
    via3 $xi $y_b2
    rect metal4 [expr {$xi - 50}] [expr {$y_b2 - 50}] [expr {$xi + 50}] [expr {$t2 + 100}]
    # bottom plate: a metal3 tab down to the vss bus
    set xb [expr {$X(XMN2,right) + 200}]
    set y_bus [expr {($bus_top + $bus_bot) / 2}]
    rect metal3 [expr {$xb - 50}] [expr {$y_bus - 50}] [expr {$xb + 50}] [expr {$m2 + 50}]
    via2 $xb $y_bus
    rect metal2 [expr {$xb - 37}] [expr {$y_bus - 28}] [expr {$xb + 132}] [expr {$y_bus + 28}]
    via1 [expr {$xb + 100}] $y_bus h
    return $w
}
