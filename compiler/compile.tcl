# sled-taps compiler, command line:
#   tclsh compiler/compile.tcl -size N [-kit sky130A] [-out DIR (default build/lineN)]
# Builds the line of N stages (N = 4, 8 or 16) and writes into the output folder: the layout
# (mag/*.mag and sledtaps_lineN.gds), the schematic netlist sledtaps_lineN.spice assembled from
# the leaf schematics, and the LEF. The Verilog model and the datasheet are written after
# sign-off from the measured figures (compiler/views.tcl). Everything is built in a fresh
# temporary folder beside the output and moved into place only when all views exist, so a
# failed or refused run leaves no partial output. The GDS carries one fixed date
# (compiler/gds_dates.tcl): two builds of one source give the same bytes. Exits 1 with a
# message on any failure.

source [file join [file dirname [file normalize [info script]]] sledtaps.tcl]
source [file join $::sledtaps::root compiler gds_dates.tcl]

# Run the whole build; returns the output folder.
proc ::sledtaps::compile {opts} {
    set n [validate_size [dict get $opts size]]
    set rc [validate_kit [dict get $opts kit]]
    set out [dict get $opts out]
    if {$out eq ""} { set out [file join $::sledtaps::root build line$n] }
    set out [file normalize $out]
    file mkdir [file dirname $out]
    set tmp $out.partial[pid]
    file delete -force $tmp
    file mkdir $tmp
    try {
        set top [top_cell $n]
        ::sledtaps::netlist::write_line $n [file join $tmp $top.spice]
        set ::env(SLEDTAPS_SIZE) $n
        set ::env(SLEDTAPS_OUT) $tmp
        set magic [auto_execok magic]
        if {$magic eq ""} { error "sled-taps: magic is not on PATH" }
        set log [file join $tmp magic_build.txt]
        if {[catch {exec {*}$magic -dnull -noconsole -rcfile $rc \
                [file join $::sledtaps::root compiler magic_build.tcl] < /dev/null > $log 2>@1} msg]} {
            error "sled-taps: magic failed: $msg (see $log)"
        }
        foreach f [list magic_build.done $top.gds $top.lef $top.spice mag/$top.mag] {
            if {![file exists [file join $tmp $f]] || [file size [file join $tmp $f]] == 0} {
                set fh [open $log]; set text [read $fh]; close $fh
                error "sled-taps: build did not write $f\n[string range $text end-2000 end]"
            }
        }
        # the same source gives the same bytes: no clock time left in the GDS
        if {[::sledtaps::gds::fix_dates [file join $tmp $top.gds]] == 0} {
            error "sled-taps: the GDS of $top holds no library or structure header"
        }
    } on error {msg} {
        file delete -force $tmp
        error $msg
    }
    file delete -force $out
    file rename $tmp $out
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set opts [::sledtaps::parse_args $argv [dict create size "" kit $::spec::kit out ""]]
        set out [::sledtaps::compile $opts]
        puts "sled-taps: wrote [::sledtaps::top_cell [dict get $opts size]] into $out"
    } msg]} {
        puts stderr $msg
        exit 1
    }
}
