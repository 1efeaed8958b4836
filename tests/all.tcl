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
    # a known miss runs only with -constraints knownMiss, and then its failure counts as a miss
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
