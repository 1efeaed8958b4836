package require tcltest 2.5
namespace import ::tcltest::*
tcltest::configure {*}$argv

set ::tdir [file dirname [file normalize [info script]]]
source [file join $::tdir .. meas measure.tcl]

# known misses, run on request
tcltest::testConstraint knownMiss [expr {"knownMiss" in [tcltest::configure -constraints]}]

# private temporary folder
set ::tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    meas-test-[pid]-[clock clicks]]
file mkdir $::tmp

proc done {} {
    file delete -force $::tmp
    tcltest::cleanupTests
}

set ::pi [expr {acos(-1)}]

# ngspice deck to raw file
proc spice {name deck} {
    set cir [file join $::tmp $name.cir]
    set raw [file join $::tmp $name.raw]
    file delete $raw
    set fh [open $cir w]
    puts $fh [string map [list RAW $raw] $deck]
    close $fh
    if {[catch {exec ngspice -b $cir 2>@1} log]} {
        # ngspice writes warnings on stderr, so only a missing raw file fails
        if {![file exists $raw]} { error "ngspice failed on $name:\n$log" }
    }
    if {![file exists $raw]} { error "ngspice wrote no raw file for $name:\n$log" }
    return $raw
}

# control block
proc control {analysis vectors {filetype ascii}} {
    return ".control\nset num_threads=1\nset filetype=$filetype\n$analysis\nwrite RAW $vectors\n.endc\n.end"
}

# series rlc band-pass, 0 dB
proc series_rlc {f0 q} {
    set c 100e-12
    set l [expr {1.0 / ((2 * $::pi * $f0) ** 2 * $c)}]
    set r [expr {sqrt($l / $c) / $q}]
    return "series RLC band-pass f0 $f0 Q $q\nV1 in 0 dc 0 ac 1\nL1 in a $l\nC1 a b $c\nR1 b 0 $r\n"
}

# a negative R gives the same magnitude with the poles in the right half plane
proc parallel_rlc {f0 q {sign 1}} {
    set c 100e-12
    set l [expr {1.0 / ((2 * $::pi * $f0) ** 2 * $c)}]
    set r [expr {$sign * $q * sqrt($l / $c)}]
    return "parallel RLC band-pass f0 $f0 Q $q\nI1 0 out dc 0 ac 1\nR1 out 0 $r\nL1 out 0 $l\nC1 out 0 $c\n"
}

# rlc notch, 0 dB outside
proc notch_rlc {f0 q} {
    set c 100e-12
    set l [expr {1.0 / ((2 * $::pi * $f0) ** 2 * $c)}]
    set r [expr {sqrt($l / $c) / $q}]
    return "RLC notch f0 $f0 Q $q\nV1 in 0 dc 0 ac 1\nR1 in b $r\nL1 b a $l\nC1 a 0 $c\n"
}

# relative error
proc rel {a b} { expr {abs(double($a) / $b - 1.0)} }

# command line run
proc cli {args} {
    set out [file join $::tmp cli.out]
    set err [file join $::tmp cli.err]
    set rc [catch {exec [info nameofexecutable] [file join $::tdir .. meas measure.tcl] \
        {*}$args >$out 2>$err}]
    set o [string trim [read [set f [open $out]]]][close $f]
    set e [string trim [read [set f [open $err]]]][close $f]
    return [list $rc $o $e]
}

# error code and message
proc refusal {script} {
    if {[catch {uplevel 1 $script} msg opts]} {
        return [list [lrange [dict get $opts -errorcode] 0 1] $msg]
    }
    return "no error: $msg"
}

# copy with a change
proc rewrite {src dst cmd} {
    set f [open $src rb]; set d [read $f]; close $f
    set d [{*}$cmd $d]
    set f [open $dst wb]; puts -nonewline $f $d; close $f
    return $dst
}
