# common.tcl - shared set-up of the measurement tests: loads the measurement code and
# tcltest, makes a private temporary folder, runs ngspice decks there (batch, one thread)
# and builds the small RLC netlists of known f0 and Q.

package require tcltest 2.5
namespace import ::tcltest::*
tcltest::configure {*}$argv

set ::tdir [file dirname [file normalize [info script]]]
source [file join $::tdir .. meas measure.tcl]

# Known misses carry this constraint: skipped (and listed by all.tcl) unless the run
# asks for them with `-constraints knownMiss`.
tcltest::testConstraint knownMiss [expr {"knownMiss" in [tcltest::configure -constraints]}]

# A private temporary folder for this test file, removed by done.
set ::tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    meas-test-[pid]-[clock clicks]]
file mkdir $::tmp

proc done {} {
    file delete -force $::tmp
    tcltest::cleanupTests
}

set ::pi [expr {acos(-1)}]

# Run an ngspice deck (text) in the temporary folder; raises an error if ngspice fails
# or leaves no raw file behind.  Returns the path of the raw file the deck names RAW.
proc spice {name deck} {
    set cir [file join $::tmp $name.cir]
    set raw [file join $::tmp $name.raw]
    file delete $raw
    set fh [open $cir w]
    puts $fh [string map [list RAW $raw] $deck]
    close $fh
    if {[catch {exec ngspice -b $cir 2>@1} log]} {
        # ngspice writes warnings on stderr; only a missing raw file is a failure
        if {![file exists $raw]} { error "ngspice failed on $name:\n$log" }
    }
    if {![file exists $raw]} { error "ngspice wrote no raw file for $name:\n$log" }
    return $raw
}

# The .control block that runs an analysis and writes the named vectors.
proc control {analysis vectors {filetype ascii}} {
    return ".control\nset num_threads=1\nset filetype=$filetype\n$analysis\nwrite RAW $vectors\n.endc\n.end"
}

# Series RLC driven by a 1 V source, output across R: a band-pass of gain 1 (0 dB),
# f0 = 1/(2 pi sqrt(LC)), Q = sqrt(L/C)/R.  C = 100 pF.
proc series_rlc {f0 q} {
    set c 100e-12
    set l [expr {1.0 / ((2 * $::pi * $f0) ** 2 * $c)}]
    set r [expr {sqrt($l / $c) / $q}]
    return "series RLC band-pass f0 $f0 Q $q\nV1 in 0 dc 0 ac 1\nL1 in a $l\nC1 a b $c\nR1 b 0 $r\n"
}

# Parallel RLC driven by a 1 A source: |Z| peaks at R (gain 20 log10 R dB) at
# f0 = 1/(2 pi sqrt(LC)), Q = R sqrt(C/L).  A negative R puts the pole pair in the right
# half plane with the same magnitude.  C = 100 pF.
proc parallel_rlc {f0 q {sign 1}} {
    set c 100e-12
    set l [expr {1.0 / ((2 * $::pi * $f0) ** 2 * $c)}]
    set r [expr {$sign * $q * sqrt($l / $c)}]
    return "parallel RLC band-pass f0 $f0 Q $q\nI1 0 out dc 0 ac 1\nR1 out 0 $r\nL1 out 0 $l\nC1 out 0 $c\n"
}

# Series R into a series LC to ground, output across the LC: a notch at f0 = 1/(2 pi
# sqrt(LC)) with Q = sqrt(L/C)/R (the same -3 dB band as the band-pass), gain 1 outside.
proc notch_rlc {f0 q} {
    set c 100e-12
    set l [expr {1.0 / ((2 * $::pi * $f0) ** 2 * $c)}]
    set r [expr {sqrt($l / $c) / $q}]
    return "RLC notch f0 $f0 Q $q\nV1 in 0 dc 0 ac 1\nR1 in b $r\nL1 b a $l\nC1 a 0 $c\n"
}

# Relative error |a/b - 1|.
proc rel {a b} { expr {abs(double($a) / $b - 1.0)} }

# Run measure.tcl as the benches do; returns {exit-code stdout stderr}.
proc cli {args} {
    set out [file join $::tmp cli.out]
    set err [file join $::tmp cli.err]
    set rc [catch {exec [info nameofexecutable] [file join $::tdir .. meas measure.tcl] \
        {*}$args >$out 2>$err}]
    set o [string trim [read [set f [open $out]]]][close $f]
    set e [string trim [read [set f [open $err]]]][close $f]
    return [list $rc $o $e]
}

# The error code and message of a script that must fail: {code message}, or "no error".
proc refusal {script} {
    if {[catch {uplevel 1 $script} msg opts]} {
        return [list [lrange [dict get $opts -errorcode] 0 1] $msg]
    }
    return "no error: $msg"
}

# Copy of a raw file's bytes with a change applied by a command prefix to the contents.
proc rewrite {src dst cmd} {
    set f [open $src rb]; set d [read $f]; close $f
    set d [{*}$cmd $d]
    set f [open $dst wb]; puts -nonewline $f $d; close $f
    return $dst
}
