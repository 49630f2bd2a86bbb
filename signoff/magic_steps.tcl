# sled-taps sign-off, the steps run inside Magic (started by signoff/signoff.tcl, not meant to be
# run on its own).
# Every step judges the GDS the compiler delivered: it reads that file into this fresh Magic
# (gds read) in a folder of its own, so no .mag file of the build takes part.
# Environment: SLEDTAPS_TOP (top cell), SLEDTAPS_GDS (the GDS), SLEDTAPS_HERE (an empty folder
# for Magic's own files), SLEDTAPS_WORK (a folder for this step's output), SLEDTAPS_STEP:
#   drc  flatten a copy of the top cell, run drc(full), write drc_magic.txt: the line
#        'error_tiles N', then 'bbox_um x1 y1 x2 y2', then every rule with its boxes;
#   lvs  extract the hierarchy as the GDS holds it and write the LVS netlist <top>_lvs.spice;
#   pex  flatten a copy, extract with capacitance (C only, coupling included, no resistance)
#        and write the post-layout netlist <top>_pex.spice.
# Each step writes <step>.done in SLEDTAPS_WORK only when it got to its end.

if {[catch {
    set top $::env(SLEDTAPS_TOP)
    set gds $::env(SLEDTAPS_GDS)
    set work [file normalize $::env(SLEDTAPS_WORK)]
    set step $::env(SLEDTAPS_STEP)
    cd $::env(SLEDTAPS_HERE)
    if {![file isfile $gds]} { error "no GDS $gds" }
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $top] < 0} { error "the GDS $gds holds no cell $top" }
    load $top
    select top cell
    expand
    switch -- $step {
        drc {
            flatten ${top}_flat
            load ${top}_flat
            drc style drc(full)
            select top cell
            drc check
            drc catchup
            set count [drc list count total]
            if {![string is integer -strict $count]} { error "drc list count total gave '$count'" }
            units microns
            set fh [open [file join $work drc_magic.txt] w]
            puts $fh "error_tiles $count"
            puts $fh "bbox_um [box values]"
            foreach {why boxes} [drc listall why] { puts $fh "rule {$why} boxes {$boxes}" }
            close $fh
        }
        lvs {
            extract do local
            extract all
            ext2spice lvs
            ext2spice -o [file join $work ${top}_lvs.spice]
        }
        pex {
            flatten ${top}_pexflat
            load ${top}_pexflat
            select top cell
            extract do local
            extract do capacitance
            extract do coupling
            extract all
            ext2spice lvs
            ext2spice cthresh 0
            ext2spice rthresh 0
            ext2spice -o [file join $work ${top}_pex.spice]
        }
        default { error "unknown step '$step'" }
    }
    close [open [file join $work $step.done] w]
} err]} {
    puts stderr "sled-taps sign-off ($::env(SLEDTAPS_STEP)) failed in Magic: $err"
}
quit -noprompt
