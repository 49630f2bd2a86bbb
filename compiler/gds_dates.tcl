# sled-taps compiler: one fixed date in the delivered GDS, so that one source gives one file.
# Magic writes two dates into the library header (BGNLIB) and into every structure (BGNSTR):
# the creation date, which 'gds datestamp 0' (compiler/magic_build.tcl) fixes at
# 1970-01-01 00:00:00, and the modification date, which it always takes from the clock. This
# file copies each record's creation date over its modification date. Pure Tcl.

namespace eval ::sledtaps::gds {
    # GDSII record types (record type byte and data type byte, as integers) that carry two
    # dates: 0x0102 BGNLIB, 0x0502 BGNSTR
    variable dated_records [dict create [expr {0x0102}] BGNLIB [expr {0x0502}] BGNSTR]
}

# Walk the records of a GDSII stream. Argument: the file's bytes. Result: a list of
# {offset length type} for every record up to and including ENDLIB (0x0400). Fails on a
# record shorter than its header, one that runs past the end, or a stream with no ENDLIB.
proc ::sledtaps::gds::records {bytes} {
    set out {}
    set at 0
    set size [string length $bytes]
    while {$at + 4 <= $size} {
        binary scan $bytes @${at}SuSu len type
        if {$len < 4 || $at + $len > $size} {
            error "gds: record at byte $at has length $len in a stream of $size bytes"
        }
        lappend out [list $at $len $type]
        if {$type == 0x0400} { return $out }
        incr at $len
    }
    error "gds: no ENDLIB record in a stream of $size bytes"
}

# Rewrite a GDS file in place so that every BGNLIB and BGNSTR record's modification date
# equals its creation date. Argument: path of the GDS. Result: the number of records
# rewritten. Fails when the file is not a GDSII stream (see records) or a dated record does
# not hold two dates of six 2-byte fields.
proc ::sledtaps::gds::fix_dates {path} {
    variable dated_records
    set fh [open $path rb]; set bytes [read $fh]; close $fh
    set fixed 0
    foreach rec [records $bytes] {
        lassign $rec at len type
        if {![dict exists $dated_records $type]} { continue }
        if {$len != 28} {
            error "gds: [dict get $dated_records $type] at byte $at has length $len, not 28 (two dates)"
        }
        set created [string range $bytes $at+4 $at+15]
        set bytes [string replace $bytes $at+16 $at+27 $created]
        incr fixed
    }
    set fh [open $path wb]; puts -nonewline $fh $bytes; close $fh
    return $fixed
}
