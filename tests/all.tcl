# all.tcl - runs every tests/*.test file, each in its own tclsh, and sums the results.
#
#   tclsh tests/all.tcl ?tcltest options?    (e.g. -match bp-2.*, -constraints knownMiss)
#
# Known misses carry the tcltest constraint `knownMiss`: they are skipped, and listed as
# misses, unless asked for with `-constraints knownMiss`; then they run, and a listed miss
# that fails is reported as a miss, not a failure.  A test file that stops before its
# summary counts as one failure (a check that can't run fails).  The last line is exactly
# `N passed, N failed`; the exit code is 1 when a test failed, else 0.

set dir [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set misses {}
set failures {}
set files [lsort [glob -nocomplain -directory $dir *.test]]
if {[llength $files] == 0} {
    incr failed
    lappend failures "no *.test file in $dir"
}
foreach file $files {
    set name [file tail $file]
    # names of the tests marked as known misses in this file
    set f [open $file]; set src [read $f]; close $f
    set marked [regexp -all -inline -line {^\s*test\s+(\S+)\s.*?-constraints\s+[^\n]*knownMiss} $src]
    set missnames {}
    foreach {- n} $marked { lappend missnames $n }
    set rc [catch {exec [info nameofexecutable] $file -verbose {body error skip} {*}$argv 2>@1} out]
    puts $out
    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
            $out -> nt np ns nf]} {
        incr failed
        lappend failures "$name (stopped before its summary)"
        continue
    }
    incr passed $np
    foreach {- t} [regexp -all -inline -line {^==== (\S+) FAILED$} $out] {
        if {$t in $missnames} {
            lappend misses "$t (failed)"
        } else {
            incr failed
            lappend failures $t
        }
    }
    foreach {- t why} [regexp -all -inline -line {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $out] {
        if {"knownMiss" in $why} { lappend misses "$t (skipped)" }
    }
}
if {[llength $misses]} { puts "listed misses: [join $misses {, }]" } else { puts "listed misses: none" }
if {[llength $failures]} { puts "failed: [join $failures {, }]" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
