# The identity of a build, carried by every figures file so that the checker and the unmet list
# refuse figures that were not measured on the layout being signed off (issue "Sign-off holes":
# no stale figures). Pure Tcl; needs sha256sum (GNU coreutils) on PATH.
#
# A build is named by the SHA-256 of the GDS the compiler delivers. Every figures file holds one
# line
#     # build: gds sha256 <64 hex digits> <file name of the GDS>
# written by the step that made the figures (signoff/signoff.tcl from the GDS it judged; the
# bench runner copies the line that the PEX step wrote into the post-layout netlist's header,
# '* build: ...'). A figures file is of a build when that line names the build's GDS hash and
# the file is no older than the GDS.
#
# Source this file from tclsh or Magic; it defines namespace ::spec::build and nothing else.

namespace eval ::spec::build {}

# The SHA-256 of a file. Argument: path. Result: 64 lower-case hex digits. Fails on a missing
# or empty file, or when sha256sum is missing or prints something else.
proc ::spec::build::sha256 {path} {
    if {![file isfile $path]} { error "build identity: no file $path" }
    if {[file size $path] == 0} { error "build identity: empty file $path" }
    set tool [auto_execok sha256sum]
    if {$tool eq ""} { error "build identity: sha256sum is not on PATH" }
    set out [exec {*}$tool -b $path]
    if {![regexp {^([0-9a-f]{64}) } $out -> hex]} { error "build identity: sha256sum printed '$out'" }
    return $hex
}

# The commit a run was made from, for '# run:' lines. Argument: the repository root. Result:
# the short hash, followed by ' (work tree differs from it)' when tracked files are changed,
# or 'unknown' outside a git checkout.
proc ::spec::build::commit_text {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} { return unknown }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} st] && $st ne ""} {
        append commit " (work tree differs from it)"
    }
    return $commit
}

# The build line of a GDS, without the comment mark. Argument: path of the GDS.
# Result: 'gds sha256 <hex> <file name>'.
proc ::spec::build::of_gds {path} {
    return "gds sha256 [sha256 $path] [file tail $path]"
}

# The hash named by a build text ('gds sha256 <hex> <name>'). Argument: the text after
# 'build:'. Result: the hex digits; fails on any other form.
proc ::spec::build::hash_of {text} {
    if {![regexp {^gds sha256 ([0-9a-f]{64}) \S+$} [string trim $text] -> hex]} {
        error "build line '[string trim $text]' is not 'gds sha256 <64 hex digits> <file>'"
    }
    return $hex
}

# The build text of a file that holds one line '<mark> build: <text>' (mark '#' in a figures
# file, '*' in a SPICE netlist). Arguments: path, mark. Result: the text; fails when the file
# has no such line or more than one.
proc ::spec::build::read_line {path mark} {
    if {![file isfile $path]} { error "build identity: no file $path" }
    set fh [open $path r]; set text [read $fh]; close $fh
    set found {}
    foreach line [split $text \n] {
        set t [string trim $line]
        if {[string index $t 0] ne $mark} continue
        if {[regexp {^\s*build:(.*)$} [string range $t 1 end] -> b]} { lappend found [string trim $b] }
    }
    if {[llength $found] == 0} { error "$path: no '$mark build:' line naming the build it was made from" }
    if {[llength $found] > 1} { error "$path: [llength $found] '$mark build:' lines" }
    return [lindex $found 0]
}

# Check that a figures file is of the build of a GDS. Arguments: path of the figures file, the
# build text it carries, path of the GDS, the GDS's hash (so it is computed once for many
# files). Result: nothing; fails with a message naming the file when the hashes differ or the
# file is older than the GDS.
proc ::spec::build::check_file {path text gds gdshash} {
    set hex [hash_of $text]
    if {$hex ne $gdshash} {
        error "$path: made from another build (gds sha256 [string range $hex 0 11]...), not from $gds (sha256 [string range $gdshash 0 11]...)"
    }
    if {[file mtime $path] < [file mtime $gds]} {
        error "$path: older than $gds (the GDS was written after these figures)"
    }
}
