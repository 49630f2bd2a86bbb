# sled-taps sign-off: the conductor check of a GDS (signoff/conductors.py, run in KLayout) and
# the parser of its report. Pure Tcl 8.6, no package beyond the core. Source this file, then:
#   ::sledtaps::conductors::run_report gds top report ?pos? ?neg?   (runs KLayout, returns the report path)
#   ::sledtaps::conductors::parse_report report                   (returns the report as a dict)
#
# The report (written by signoff/conductors.py), one record a line, fields separated by single
# spaces, numbers in um with 3 decimals, names joined by commas, '-' for none:
#   conductors-report 2
#   input <abs path of the gds>
#   top <top cell>
#   conductor_nets <count>
#   label <name> <layer/datatype> <x> <y> net <net id|none>
#   pin <name> nets <count of distinct conductor nets its top-level labels land on>
#   joined <group id> pieces <n> pins <names|-> at <x,y>;<x,y>;... [key value ...]
#   device <index> <nfet|pfet> <x> <y> inst <cell[k]|-> cell <device cell|-> well <nwell|substrate>
#          ring <closed|open|wrong|none> tie <tied|untied|-> net <ring net id|-> [key value ...]
#          (kind by the gate's implant, nsdm or psdm; well the gate's; ring closed: a closed tap
#          loop of its kind around it, wrong: only closed loops of another implant or well
#          around it; the extra field loop names the kind of the loop judged)
#   summary joined <n> split_pins <n> unlabelled <n> devices <n> bad_devices <n>
#   end
# Records come in that order (labels, pins, joined groups and devices each as a block, any
# block but the labels and devices may be empty). Extra fields are allowed at the end of a
# record as key value pairs.
#
# A report that cannot be trusted is an error, never a pass: a missing or empty file, a missing
# header or 'end' line, any line not of the form above, a summary that disagrees with the
# records it summarises (recounted here), no device, no label. A device is bad unless its ring
# is closed, its tie tied and its well its kind's (nwell for a pfet, substrate for an nfet).

namespace eval ::sledtaps::conductors {
    variable script [file join [file dirname [file normalize [info script]]] conductors.py]
    variable num {-?[0-9]+\.[0-9]{3}}
}

# Run the conductor check on a GDS in KLayout (batch mode).
# Arguments: gds (path of the layout), top (its top cell), report (path of the report to write),
#   pos (top-level label of the positive rail, default vdd), neg (of the negative rail, default vss).
# Result: the normalised report path. Error when klayout is not on PATH, when it exits non-zero,
#   or when it leaves no report; an old report is deleted before the run.
proc ::sledtaps::conductors::run_report {gds top report {pos vdd} {neg vss}} {
    variable script
    set klayout [auto_execok klayout]
    if {$klayout eq ""} { error "sign-off: klayout is not on PATH" }
    set report [file normalize $report]
    file delete -force $report
    set cmd [list {*}$klayout -b -r $script -rd input=[file normalize $gds] -rd top_cell=$top \
                 -rd report=$report -rd pos_rail=$pos -rd neg_rail=$neg]
    if {[catch {exec {*}$cmd < /dev/null 2>@1} out opts]} {
        regsub {\n?child process exited abnormally$} $out {} out
        file delete -force $report
        error "sign-off: conductor check of $gds failed: [string range [string trim $out] end-1500 end]"
    }
    if {![file isfile $report]} {
        error "sign-off: conductor check of $gds wrote no report $report: [string range [string trim $out] end-1500 end]"
    }
    return $report
}

# Parse a conductor-check report.
# Arguments: path of the report.
# Result: a dict with keys
#   input, top (strings), nets (conductor net count),
#   labels (list of dicts name layer x y net; net is 'none' for a label on no conductor),
#   pins (dict name -> count of nets), joined (list of dicts id pieces pins at nets extra; pins a
#   list of names, at a list of {x y}), devices (list of dicts index kind x y inst cell well
#   ring tie net extra), summary (dict joined split_pins unlabelled devices bad_devices).
# Error (naming the file and line) on a missing or empty file, a missing header or end line,
#   an unparsed line, a summary that disagrees with the records, no device or no label.
proc ::sledtaps::conductors::parse_report {path} {
    variable num
    if {![file isfile $path]} { error "conductors report $path: missing file" }
    set fh [open $path r]; set text [read $fh]; close $fh
    if {[string trim $text] eq ""} { error "conductors report $path: empty file" }
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "conductors-report 2"} {
        Fail $path 1 "no header 'conductors-report 2' (found '[lindex $lines 0]')"
    }
    if {[lindex $lines end] ne "end"} {
        Fail $path [llength $lines] "no 'end' line: the report is incomplete"
    }
    set out [dict create input "" top "" nets -1 labels {} pins [dict create] joined {} devices {} summary {}]
    # sections in order; a record may only follow its own kind or an earlier one
    set rank {input 1 top 2 conductor_nets 3 label 4 pin 5 joined 6 device 7 summary 8}
    set last 0
    set sumline 0
    set n 1
    foreach line [lrange $lines 1 end-1] {
        incr n
        if {$line eq "" || [regexp {^ | $|  |[\t\n\r\f\v]} $line]} {
            Fail $path $n "not one record of single-space separated fields: '$line'"
        }
        set f [split $line " "]
        set kind [lindex $f 0]
        if {![dict exists $rank $kind]} { Fail $path $n "unknown record '$line'" }
        set r [dict get $rank $kind]
        if {$r < $last || ($r == $last && $r in {1 2 3 8})} {
            Fail $path $n "record '$kind' out of order or repeated"
        }
        set last $r
        switch -- $kind {
            input - top {
                if {[llength $f] != 2} { Fail $path $n "expected '$kind <value>': '$line'" }
                dict set out $kind [lindex $f 1]
            }
            conductor_nets {
                if {[llength $f] != 2 || ![string is digit -strict [lindex $f 1]]} {
                    Fail $path $n "expected 'conductor_nets <count>': '$line'"
                }
                dict set out nets [Int [lindex $f 1]]
            }
            label {
                if {[llength $f] < 7 || [lindex $f 5] ne "net"
                    || ![regexp {^[0-9]+/[0-9]+$} [lindex $f 2]]
                    || ![regexp "^$num\$" [lindex $f 3]] || ![regexp "^$num\$" [lindex $f 4]]} {
                    Fail $path $n "expected 'label <name> <l/d> <x> <y> net <id|none>': '$line'"
                }
                Extra $path $n $f 7
                dict lappend out labels [dict create name [lindex $f 1] layer [lindex $f 2] \
                    x [lindex $f 3] y [lindex $f 4] net [lindex $f 6]]
            }
            pin {
                if {[llength $f] < 4 || [lindex $f 2] ne "nets" || ![string is digit -strict [lindex $f 3]]} {
                    Fail $path $n "expected 'pin <name> nets <count>': '$line'"
                }
                Extra $path $n $f 4
                if {[dict exists $out pins [lindex $f 1]]} { Fail $path $n "pin [lindex $f 1] listed twice" }
                dict set out pins [lindex $f 1] [Int [lindex $f 3]]
            }
            joined {
                if {[llength $f] < 7 || [lindex $f 2] ne "pieces" || [lindex $f 4] ne "pins"
                    || [lindex $f 6] ne "at" || ![string is digit -strict [lindex $f 3]]} {
                    Fail $path $n "expected 'joined <id> pieces <n> pins <names> at <x,y;...>': '$line'"
                }
                set at {}
                foreach p [split [lindex $f 7] ";"] {
                    if {![regexp "^($num),($num)\$" $p -> x y]} { Fail $path $n "bad location '$p'" }
                    lappend at [list $x $y]
                }
                set pieces [Int [lindex $f 3]]
                if {$pieces < 2 || [llength $at] != $pieces} {
                    Fail $path $n "a joined group of $pieces pieces with [llength $at] locations"
                }
                set extra [Extra $path $n $f 8]
                set pins [expr {[lindex $f 5] eq "-" ? {} : [split [lindex $f 5] ,]}]
                set nets [expr {[dict exists $extra nets] ? [split [dict get $extra nets] ,] : {}}]
                dict lappend out joined [dict create id [lindex $f 1] pieces $pieces pins $pins \
                    at $at nets $nets extra $extra]
            }
            device {
                if {[llength $f] < 17
                    || [lindex $f 5] ne "inst" || [lindex $f 7] ne "cell" || [lindex $f 9] ne "well"
                    || [lindex $f 11] ne "ring" || [lindex $f 13] ne "tie" || [lindex $f 15] ne "net"
                    || ![string is digit -strict [lindex $f 1]]
                    || [lindex $f 2] ni {nfet pfet}
                    || ![regexp "^$num\$" [lindex $f 3]] || ![regexp "^$num\$" [lindex $f 4]]
                    || [lindex $f 10] ni {nwell substrate}
                    || [lindex $f 12] ni {closed open wrong none} || [lindex $f 14] ni {tied untied -}} {
                    Fail $path $n "expected 'device <i> <nfet|pfet> <x> <y> inst <..> cell <..> well <nwell|substrate> ring <closed|open|wrong|none> tie <tied|untied|-> net <..>': '$line'"
                }
                set d [dict create index [Int [lindex $f 1]] kind [lindex $f 2] x [lindex $f 3] \
                    y [lindex $f 4] inst [lindex $f 6] cell [lindex $f 8] well [lindex $f 10] \
                    ring [lindex $f 12] tie [lindex $f 14] net [lindex $f 16] extra [Extra $path $n $f 17]]
                if {[dict get $d index] != [llength [dict get $out devices]] + 1} {
                    Fail $path $n "device index [dict get $d index] out of sequence"
                }
                if {([dict get $d ring] eq "none") != ([dict get $d tie] eq "-")
                    || ([dict get $d tie] eq "-") != ([dict get $d net] eq "-")} {
                    Fail $path $n "ring, tie and net disagree: '$line'"
                }
                dict lappend out devices $d
            }
            summary {
                if {[llength $f] != 11} { Fail $path $n "expected the summary's 5 counts: '$line'" }
                set s [dict create]
                foreach {k v} [lrange $f 1 end] want {joined split_pins unlabelled devices bad_devices} {
                    if {$k ne $want || ![string is digit -strict $v]} {
                        Fail $path $n "expected 'summary joined <n> split_pins <n> unlabelled <n> devices <n> bad_devices <n>': '$line'"
                    }
                    dict set s $k [Int $v]
                }
                dict set out summary $s
                set sumline $n
            }
        }
    }
    foreach {k r} {input 1 top 2 conductor_nets 3 summary 8} {
        if {$last < $r || ($k eq "summary" && $sumline == 0)} {
            Fail $path [llength $lines] "no '$k' record"
        }
    }
    Recount $path $sumline $out
    return $out
}

# Whether a parsed device record fails the guard check: its ring not closed, its tie not tied,
# or its well not its kind's (nwell for a pfet, substrate for an nfet).
# Arguments: a device dict of parse_report. Result: 1 (bad) or 0.
proc ::sledtaps::conductors::bad_device {d} {
    set well [dict get {pfet nwell nfet substrate} [dict get $d kind]]
    expr {[dict get $d ring] ne "closed" || [dict get $d tie] ne "tied" || [dict get $d well] ne $well}
}

# Raise the parser's error.
# Arguments: path of the report, line number, message.
# Result: none; always raises an error naming the file and line.
proc ::sledtaps::conductors::Fail {path n msg} {
    error "conductors report $path line $n: $msg"
}

# A decimal count, read without leading-zero octal surprises.
# Arguments: a string of digits.
# Result: its integer value.
proc ::sledtaps::conductors::Int {s} {
    scan $s %d v
    return $v
}

# The key value pairs after a record's fixed fields.
# Arguments: path of the report, line number, the record's field list, index of its first extra field.
# Result: a dict of the extra fields; an error unless they come in pairs.
proc ::sledtaps::conductors::Extra {path n f from} {
    set rest [lrange $f $from end]
    if {[llength $rest] % 2} { Fail $path $n "extra fields do not come in key value pairs: '[join $f]'" }
    return $rest
}

# Recount what the summary and the pin records summarise, and refuse a report with no label or
# no device.
# Arguments: path of the report, the summary's line number, the parsed dict.
# Result: none; an error naming the summary line on any mismatch.
proc ::sledtaps::conductors::Recount {path n out} {
    set s [dict get $out summary]
    set labels [dict get $out labels]
    set devices [dict get $out devices]
    if {[llength $labels] == 0} { Fail $path $n "no label record: no pin was judged" }
    if {[llength $devices] == 0} { Fail $path $n "no device record: no transistor was judged" }
    # pins: one record per label name, its count the distinct nets of that name's labels
    set nets [dict create]
    set unlabelled 0
    foreach l $labels {
        dict lappend nets [dict get $l name]
        if {[dict get $l net] eq "none"} { incr unlabelled; continue }
        dict lappend nets [dict get $l name] [dict get $l net]
    }
    set pins [dict get $out pins]
    if {[lsort [dict keys $pins]] ne [lsort [dict keys $nets]]} {
        Fail $path $n "pin records ([lsort [dict keys $pins]]) differ from the label names ([lsort [dict keys $nets]])"
    }
    set split 0
    dict for {name count} $pins {
        set want [llength [lsort -unique [dict get $nets $name]]]
        if {$count != $want} { Fail $path $n "pin $name says $count nets, its labels land on $want" }
        if {$count != 1} { incr split }
    }
    set bad 0
    foreach d $devices { if {[bad_device $d]} { incr bad } }
    foreach {k v} [list joined [llength [dict get $out joined]] split_pins $split \
                       unlabelled $unlabelled devices [llength $devices] bad_devices $bad] {
        if {[dict get $s $k] != $v} {
            Fail $path $n "summary says $k [dict get $s $k], the records give $v"
        }
    }
}
