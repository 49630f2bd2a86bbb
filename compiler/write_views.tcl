# sled-taps compiler: write the views that come from measured figures, after sign-off:
#   tclsh compiler/write_views.tcl -size N -design DIR -figs FILES ?-form full|short?
# Runs the specification check on FILES (a list: the figures files the Makefile's check step
# judges, its FIGS: sign-off steps, bench, independent check), each tied to
# DIR/sledtaps_lineN.gds, in the form of the figures (-form, default the form named by the
# '# form:' line of DIR/bench/figures.txt; a -form that differs from that line is an error),
# for the datasheet (its output kept in DIR/check.txt), and writes
# DIR/sledtaps_lineN_datasheet.md and DIR/sledtaps_lineN.v (compiler/views.tcl) from
# DIR/bench/figures.txt and DIR/bench/extra.txt. Exits 1 when a view cannot be written (a
# missing file or figure, no -figs); a failing check is written into the datasheet as it is.

set here [file dirname [file normalize [info script]]]
source [file join $here sledtaps.tcl]
source [file join $here views.tcl]

if {[catch {
    set opts [::sledtaps::parse_args $argv [dict create size $::spec::default_size design "" form "" figs ""]]
    set n [::sledtaps::validate_size [dict get $opts size]]
    set design [dict get $opts design]
    if {$design eq ""} { set design [file join $::sledtaps::root build line$n] }
    set top [::sledtaps::top_cell $n]
    set figs [file join $design bench figures.txt]
    set extra [file join $design bench extra.txt]
    set file_form [dict get [::sledtaps::views::read_figures $figs] form]
    if {$file_form eq ""} { error "$figs has no '# form:' line" }
    set form [dict get $opts form]
    if {$form eq ""} { set form $file_form }
    if {$form ne $file_form} { error "-form $form, but $figs holds figures of the $file_form form" }
    set judged [dict get $opts figs]
    if {[llength $judged] == 0} { error "-figs names no figures file (the Makefile passes its FIGS)" }
    catch {exec [info nameofexecutable] [file join $::sledtaps::root spec check.tcl] -size $n -form $form \
               -gds [file join $design $top.gds] {*}$judged 2>@1} check_output
    set check_file [file join $design check.txt]
    set fh [open $check_file w]; puts $fh $check_output; close $fh
    ::sledtaps::views::datasheet $n $figs $extra $check_file [file join $design ${top}_datasheet.md]
    ::sledtaps::views::verilog $n $extra [file join $design $top.v]
    puts "sled-taps: wrote [file join $design ${top}_datasheet.md] and [file join $design $top.v]"
} msg]} {
    puts stderr "sled-taps views: $msg"
    exit 1
}
