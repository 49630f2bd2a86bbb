# sled-taps benches: writing ngspice decks. Points and their model sections, the kit's model
# library, numbers in ns, the tran line, the meas lines with their sentinel, deck names, and the
# netlist readers (a subcircuit's pins, every subcircuit's lines). Generic: any bench of the
# project (the line's, a leaf's, the DLL's) writes its decks with these. Sourced by
# benches/bench.tcl (namespace ::sledtaps::bench).

namespace eval ::sledtaps::bench {
    # the sequence number of generated deck names
    variable seq 0
    # sentinel a failed meas leaves behind
    variable sentinel -999
    # digits after the point of every value a control script prints into its result file
    # (ngspice's numdgt for print): 13 significant digits, so that a time of microseconds is
    # written to far below 0.01 ps (echo writes 6, as %G: an edge near 400 ns to 1 ps)
    variable result_digits 12
}

# A point: a process corner of the kit's combined library and a temperature in C, written
# <corner>_<temp> (tt_27, sf_-40), or <corner>_mm_<temp> (sf_mm_-40) for the corner's
# mismatch section (the Monte Carlo). Returns {section temperature}, the section e.g. sf or
# sf_mm. Fails on anything else.
proc ::sledtaps::bench::point_parse {point} {
    if {![regexp {^(tt|ss|ff|sf|fs)(_mm)?_(-?[0-9]+)$} $point -> corner mm temp]} {
        error "bad point '$point' (want e.g. tt_27, sf_-40, sf_mm_-40)"
    }
    return [list $corner$mm $temp]
}

# The point without its mismatch part: sf_mm_-40 -> sf_-40 (the nominal point of a Monte
# Carlo point); a point without one is returned as it is.
proc ::sledtaps::bench::nominal_point {point} {
    point_parse $point
    return [regsub {_mm_} $point _]
}

# The kit's combined model library (kit defaults to the specification's).
proc ::sledtaps::bench::lib_file {{kit ""}} {
    if {$kit eq ""} { set kit $::spec::kit }
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set f [file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    if {![file readable $f]} { error "model library of kit '$kit' not found: $f" }
    return $f
}

# ngspice number in seconds from a value in ns ('n' suffix)
proc ::sledtaps::bench::ns {v} { return "[format %.9g $v]n" }

# The tran line for a nominal maximum step (ps): the step used is the nominal one times
# 0.9731, so that source breakpoints do not fall on a whole number of steps (a pulse-train
# run with a 4 ps step and an input edge at 33 ns aborted with 'Timestep too small'; with
# 3.9 ps it ran).
proc ::sledtaps::bench::tran_line {maxstep_ps tstop_ns} {
    set ms [format %.5gp [expr {0.9731 * $maxstep_ps}]]
    return "tran $ms [ns $tstop_ns] 0 $ms"
}

# The control lines that start a result file: print's digits (result_digits) and the file's
# first line 'run 1' (a file without it is not this run's).
proc ::sledtaps::bench::result_start_lines {resfile} {
    variable result_digits
    return [list "set numdgt=$result_digits" "echo \"run 1\" > $resfile"]
}

# Lines that set a sentinel, measure and append 'key = value' to the result file (print,
# with result_start_lines' digits).
proc ::sledtaps::bench::meas_lines {key meas resfile} {
    variable sentinel
    return [list "let $key = $sentinel" "meas tran $key $meas" "print $key >> $resfile"]
}

# Lines that measure the time (s) of the j-th crossing of v(signal) at level V in direction
# dir (rise or fall) and append 'key = value' to the result file, the sentinel when there is
# no such crossing. ngspice's meas keeps 7 significant digits of what it finds (ngspice-45,
# run here: a crossing near 2.4 us printed with 13 digits ended in six zeros, that is whole
# ps), so a crossing found after from_ns (at least 1 ns) is measured a second time from a
# whole ns at least half a ns before it (trig at=, targ the same crossing: a time below
# 1.5 ns, kept to 1e-15 s) and the two added; one found before from_ns keeps meas's 7 digits
# (a bench gives from_ns where the crossings it takes times from begin: each meas scans the
# run's time points, and the second doubles that cost). When the second measure fails or lands
# more than a millionth of the time from the first (whose rounding is at most half of that),
# the control script says so and quits with status 3 (a required measurement failed): never
# the coarse time in its place.
proc ::sledtaps::bench::edge_meas_lines {key signal level dir j resfile {from_ns 1.0}} {
    variable sentinel
    if {$dir ni {rise fall}} { error "edge_meas_lines: dir must be rise or fall, not '$dir'" }
    if {![string is double -strict $from_ns]} { error "edge_meas_lines: from_ns must be a number, got '$from_ns'" }
    set from [format %.9ge-9 [expr {max(1.0, $from_ns)}]]
    return [list "let $key = $sentinel" "meas tran $key when v($signal)=$level $dir=$j" \
                "if $key > $from" \
                "  let ${key}_at = floor($key * 1e9 - 0.5) * 1e-9" \
                "  let ${key}_from = $sentinel" \
                "  meas tran ${key}_from trig at=\$&${key}_at targ v($signal) val=$level $dir=$j" \
                "  if abs(${key}_at + ${key}_from - $key) > 1e-6 * $key" \
                "    echo \"edge $key: its measure from \$&${key}_at s failed or lies off the first\"" \
                "    quit 3" \
                "  end" \
                "  let $key = ${key}_at + ${key}_from" \
                "end" \
                "print $key >> $resfile"]
}

proc ::sledtaps::bench::next_name {tag} {
    variable seq
    return [format %s_%03d $tag [incr seq]]
}

# Pin names (as written) of subcircuit 'cell' in a SPICE netlist file; continuation lines
# ('+') are joined, parameters (name=value) dropped. Fails if the file or the subcircuit is
# missing, or the subcircuit is defined twice.
proc ::sledtaps::bench::subckt_pins {netlist cell} {
    if {![file readable $netlist]} { error "netlist not readable: $netlist" }
    set fh [open $netlist r]; set text [read $fh]; close $fh
    set joined {}
    foreach line [split $text \n] {
        set t [string trim $line]
        if {[string index $t 0] eq "+" && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string range $t 1 end]"
        } else {
            lappend joined $t
        }
    }
    set found {}
    foreach line $joined {
        if {[catch {set toks [regexp -all -inline {\S+} $line]}]} { continue }
        if {[llength $toks] >= 2 && [string equal -nocase [lindex $toks 0] .subckt] &&
            [string equal -nocase [lindex $toks 1] $cell]} {
            set pins {}
            foreach t [lrange $toks 2 end] {
                if {[string match -nocase params:* $t] || [string first = $t] >= 0} { break }
                lappend pins $t
            }
            lappend found $pins
        }
    }
    if {[llength $found] == 0} { error "netlist $netlist has no .subckt $cell" }
    if {[llength $found] > 1} { error "netlist $netlist defines .subckt $cell [llength $found] times" }
    return [lindex $found 0]
}

# Subcircuits of a SPICE netlist: a dict, lower-case name -> {pins {..} lines {{token ..} ..}};
# continuation lines joined, comment lines and inline comments ('$', ';') dropped. Fails when
# the file is not readable.
proc ::sledtaps::bench::read_subckts {netlist} {
    if {![file readable $netlist]} { error "netlist not readable: $netlist" }
    set fh [open $netlist r]; set text [read $fh]; close $fh
    set joined {}
    foreach line [split $text \n] {
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*"} { continue }
        regsub {\s[$;].*$} $t "" t
        if {[string index $t 0] eq "+" && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $t 1 end]"
        } else {
            lappend joined $t
        }
    }
    set subs [dict create]; set cur ""
    foreach line $joined {
        set toks [regexp -all -inline {\S+} $line]
        switch -- [string tolower [lindex $toks 0]] {
            .subckt {
                set cur [string tolower [lindex $toks 1]]
                set pins {}
                foreach t [lrange $toks 2 end] {
                    if {[string match -nocase params:* $t] || [string first = $t] >= 0} { break }
                    lappend pins [string tolower $t]
                }
                dict set subs $cur [dict create pins $pins lines {}]
            }
            .ends { set cur "" }
            default {
                if {$cur ne ""} { dict with subs $cur { lappend lines $toks } }
            }
        }
    }
    return $subs
}
