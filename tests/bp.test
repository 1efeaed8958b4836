source [file join [file dirname [file normalize [info script]]] common.tcl]

set sweep {ac dec 100 1meg 100meg}
set f0 12e6

# series and parallel rlc runs
set s1 [spice s1 "[series_rlc $f0 1][control $sweep {v(b) v(in)} ascii]"]
set s5 [spice s5 "[series_rlc $f0 5][control $sweep {v(b) v(in)} binary]"]
set s07 [spice s07 "[series_rlc $f0 0.7][control $sweep {v(b) v(in)} ascii]"]
set p5 [spice p5 "[parallel_rlc $f0 5][control $sweep {v(out)} binary]"]
set p1 [spice p1 "[parallel_rlc $f0 1][control $sweep {v(out)} ascii]"]

proc bp_of {raw vec {denom ""}} {
    set p [raw::plot [raw::read $raw] * $vec]
    set h [raw::complex $p $vec]
    if {$denom ne ""} { set h [meas::ratio $h [raw::complex $p $denom]] }
    list [raw::scale $p] $h
}

# agreement with f0, q, gain
proc agrees {r f0 q gain} {
    list [expr {[rel [dict get $r f0] $f0] < 0.005}] [expr {[rel [dict get $r q] $q] < 0.005}] \
        [expr {abs([dict get $r gain_db] - $gain) < 0.05}]
}

test bp-1.1 {series RLC f0 12 MHz Q 1, ascii} -body {
    agrees [meas::bandpass {*}[bp_of $s1 v(b)]] $f0 1 0
} -result {1 1 1}

test bp-1.2 {series RLC f0 12 MHz Q 5, binary} -body {
    agrees [meas::bandpass {*}[bp_of $s5 v(b)]] $f0 5 0
} -result {1 1 1}

test bp-1.3 {series RLC f0 12 MHz Q 0.7, ascii} -body {
    agrees [meas::bandpass {*}[bp_of $s07 v(b)]] $f0 0.7 0
} -result {1 1 1}

test bp-1.4 {parallel RLC f0 12 MHz Q 5, binary: gain 20 log10 R} -body {
    set r [expr {5 * sqrt(1.0 / ((2 * $::pi * $f0) ** 2 * 100e-12) / 100e-12)}]
    agrees [meas::bandpass {*}[bp_of $p5 v(out)]] $f0 5 [expr {20 * log10($r)}]
} -result {1 1 1}

test bp-1.5 {a ratio of two vectors (v(b)/v(in))} -body {
    agrees [meas::bandpass {*}[bp_of $s5 v(b) v(in)]] $f0 5 0
} -result {1 1 1}

test bp-1.6 {the same response stored high to low} -body {
    lassign [bp_of $s5 v(b)] f h
    set a [meas::bandpass $f $h]
    set b [meas::bandpass [lreverse $f] [lreverse $h]]
    list {*}[agrees $b $f0 5 0] [expr {[rel [dict get $a f0] [dict get $b f0]] < 1e-12 &&
        [rel [dict get $a q] [dict get $b q]] < 1e-12}]
} -result {1 1 1 1}

test bp-1.7 {the response stored high to low in a raw file, through the command line} -body {
    set p [lindex [raw::read $s1] 0]
    foreach n [raw::names $p] { dict set p vectors $n [lreverse [dict get $p vectors $n]] }
    raw::write $::tmp/rev.raw [list $p] -binary
    lassign [cli bp $::tmp/rev.raw v(b)] rc out err
    set d [dict create {*}[string map {= {}} $out]]
    list $rc [expr {[rel [dict get $d f0_mhz] 12] < 0.005}] [expr {[rel [dict get $d q] 1] < 0.005}] \
        [expr {abs([dict get $d gain_db]) < 0.05}] $err
} -result {0 1 1 1 {}}

test bp-1.8 {command line prints f0_mhz, q, gain_db} -body {
    lassign [cli bp $s5 v(b) v(in)] rc out err
    list $rc [regexp -all -line {^(f0_mhz|q|gain_db) = [-0-9.e+]+$} $out] $err
} -result {0 3 {}}

test bp-1.9 {a second-order response built in Tcl, Q 0.7 to 5, 100 points a decade} -body {
    set bad {}
    foreach q {0.7 1 2 5} {
        set f {}; set h {}
        for {set k 0} {$k <= 200} {incr k} {
            set fk [expr {1e6 * 10 ** ($k / 100.0)}]
            set x [expr {$fk / $f0}]
            # H = (x/Q j) / (1 - x^2 + j x/Q)
            set dr [expr {1 - $x * $x}]; set di [expr {$x / $q}]
            set d2 [expr {$dr * $dr + $di * $di}]
            lappend f $fk
            lappend h [list [expr {$di * $di / $d2}] [expr {$di * $dr / $d2}]]
        }
        set r [meas::bandpass $f $h]
        if {[agrees $r $f0 $q 0] ne {1 1 1}} { lappend bad "Q $q: $r" }
    }
    set bad
} -result {}

test bp-1.10 {a file of three plots (op, tran, ac): bp takes the AC plot, thd the transient} -body {
    set deck "[string map {{ac 1} {ac 1 sin(0 0.1 12meg)}} [series_rlc $f0 1]].control\nset num_threads=1\nset filetype=binary\nop\ntran 0.5n 2u 0 0.5n\n$sweep\nwrite RAW op1.all tran1.all ac1.all\n.endc\n.end"
    set raw [spice three $deck]
    set r [meas::bp_file $raw v(b)]
    set t [meas::thd_file $raw v(b) 12e6 1e-6 5]
    list [llength [raw::read $raw]] [expr {[rel [dict get $r f0_mhz] 12] < 0.005}] \
        [expr {[rel [dict get $r q] 1] < 0.005}] [expr {[dict get $t thd_pct] < 0.1}]
} -result {3 1 1 1}

# notch tests

set notch_sweep {ac dec 100 100k 1g}
set n1 [spice n1 "[notch_rlc $f0 1][control $notch_sweep {v(b) v(in)} ascii]"]
set n5 [spice n5 "[notch_rlc $f0 5][control $notch_sweep {v(b)} binary]"]

test notch-1.1 {RLC notch f0 12 MHz Q 1: the crossings run the other way round} -body {
    set r [meas::notch {*}[bp_of $n1 v(b)]]
    list [expr {[rel [dict get $r f_notch] $f0] < 0.005}] [expr {[rel [dict get $r q] 1] < 0.005}] \
        [expr {[dict get $r depth_db] > 30}] [expr {[dict get $r f_lower] < $f0 && [dict get $r f_upper] > $f0}]
} -result {1 1 1 1}

test notch-1.2 {RLC notch Q 5, binary, stored high to low} -body {
    lassign [bp_of $n5 v(b)] f h
    set r [meas::notch [lreverse $f] [lreverse $h]]
    list [expr {[rel [dict get $r f_notch] $f0] < 0.005}] [expr {[rel [dict get $r q] 5] < 0.005}]
} -result {1 1}

test notch-1.3 {command line prints f_notch_mhz, depth_db} -body {
    lassign [cli notch $n1 v(b) v(in)] rc out err
    list $rc [regexp -all -line {^(f_notch_mhz|depth_db|q) = [-0-9.e+]+$} $out] $err
} -result {0 3 {}}

test notch-1.4 {a band-pass is not a notch: refused} -body {
    refusal {meas::notch {*}[bp_of $s1 v(b)]}
} -match glob -result {{MEAS REFUSED} *}

test notch-1.5 {a notch's minimum at the sweep's edge is refused} -body {
    lassign [bp_of $n1 v(b)] f h
    # sweep cut at the notch
    set n [expr {[lsearch -real -bisect $f 11.5e6] + 1}]
    refusal {meas::notch [lrange $f 0 $n-1] [lrange $h 0 $n-1] -flat 100}
} -match glob -result {{MEAS REFUSED} {*minimum |H| at the sweep's upper edge*}}

# band-pass refusals

test bp-2.1 {a peak at the sweep's edge is refused} -body {
    set raw [spice edge "[series_rlc $f0 5][control {ac dec 100 1meg 10meg} {v(b)} binary]"]
    refusal {meas::bandpass {*}[bp_of $raw v(b)]}
} -match glob -result {{MEAS REFUSED} {*maximum |H| at the sweep's upper edge*}}

test bp-2.2 {a -3 dB crossing outside the sweep is refused} -body {
    set raw [spice cross "[series_rlc $f0 1][control {ac dec 100 10meg 100meg} {v(b)} ascii]"]
    refusal {meas::bandpass {*}[bp_of $raw v(b)]}
} -match glob -result {{MEAS REFUSED} {*lower -3 dB crossing below the sweep's start*}}

test bp-2.3 {an upper -3 dB crossing outside the sweep is refused} -body {
    set raw [spice cross2 "[series_rlc $f0 1][control {ac dec 100 1meg 15meg} {v(b)} ascii]"]
    refusal {meas::bandpass {*}[bp_of $raw v(b)]}
} -match glob -result {{MEAS REFUSED} {*upper -3 dB crossing above the sweep's end*}}

test bp-2.4 {unstable: a right-half-plane pole pair written by ngspice (negative R) is refused} -body {
    set raw [spice rhp "[parallel_rlc $f0 5 -1][control $sweep {v(out)} binary]"]
    refusal {meas::bandpass {*}[bp_of $raw v(out)]}
} -match glob -result {{MEAS REFUSED} {*phase rises*right-half-plane*unstable*}}

test bp-2.5 {unstable: its magnitude alone passes (same |H| as the stable one)} -body {
    set raw [spice rhp2 "[parallel_rlc $f0 5 -1][control $sweep {v(out)} binary]"]
    lassign [bp_of $raw v(out)] f hu
    lassign [bp_of $p5 v(out)] f hs
    set worst 0.0
    foreach a $hu b $hs {
        set ma [expr {hypot([lindex $a 0], [lindex $a 1])}]
        set mb [expr {hypot([lindex $b 0], [lindex $b 1])}]
        set worst [expr {max($worst, abs($ma / $mb - 1))}]
    }
    expr {$worst < 1e-9}
} -result 1

test bp-2.6 {unstable: a synthetic right-half-plane pair built in Tcl, both signs of the band-pass} -body {
    set out {}
    foreach sign {1 -1} {
        set f {}; set h {}
        for {set k 0} {$k <= 200} {incr k} {
            set fk [expr {1e6 * 10 ** ($k / 100.0)}]
            set x [expr {$fk / $f0}]
            # H = sign (j x/Q) / (1 - x^2 - j x/Q), Q = 1
            set dr [expr {1 - $x * $x}]; set di [expr {-$x}]
            set d2 [expr {$dr * $dr + $di * $di}]
            lappend f $fk
            lappend h [list [expr {$sign * $x * $di / $d2}] [expr {$sign * $x * $dr / $d2}]]
        }
        lappend out [lindex [refusal {meas::bandpass $f $h}] 0]
    }
    set out
} -result {{MEAS REFUSED} {MEAS REFUSED}}

test bp-2.7 {unstable notch (right-half-plane poles) is refused} -body {
    set f {}; set h {}
    for {set k 0} {$k <= 300} {incr k} {
        set fk [expr {1e5 * 10 ** ($k / 75.0)}]
        set x [expr {$fk / $f0}]
        # H = (1 - x^2) / (1 - x^2 - j x)
        set dr [expr {1 - $x * $x}]; set di [expr {-$x}]
        set d2 [expr {$dr * $dr + $di * $di}]
        lappend f $fk
        lappend h [list [expr {$dr * $dr / $d2}] [expr {-$dr * $di / $d2}]]
    }
    refusal {meas::notch $f $h}
} -match glob -result {{MEAS REFUSED} {*phase rises*unstable*}}

test bp-2.8 {an inverting stable band-pass (the filter's sign) is accepted} -body {
    lassign [bp_of $s1 v(b)] f h
    set neg {}
    foreach x $h { lappend neg [list [expr {-[lindex $x 0]}] [expr {-[lindex $x 1]}]] }
    agrees [meas::bandpass $f $neg] $f0 1 0
} -result {1 1 1}

test bp-2.9 {a NaN inside the response is refused} -body {
    lassign [bp_of $s1 v(b)] f h
    lset h 50 {NaN 0.0}
    refusal {meas::bandpass $f $h}
} -match glob -result {{MEAS REFUSED} {*point 50*NaN or Inf*}}

test bp-2.10 {a NaN in a raw file stops the command line: exit 1, nothing on stdout} -body {
    set p [lindex [raw::read $s5] 0]
    set v [dict get $p vectors v(b)]
    lset v 100 {NaN NaN}
    dict set p vectors v(b) $v
    raw::write $::tmp/nan.raw [list $p] -binary
    lassign [cli bp $::tmp/nan.raw v(b)] rc out err
    list $rc $out [string match *NaN* $err]
} -result {1 {} 1}

test bp-2.11 {fewer points than needed is refused} -body {
    lassign [bp_of $s1 v(b)] f h
    refusal {meas::bandpass [lrange $f 95 99] [lrange $h 95 99]}
} -match glob -result {{MEAS REFUSED} {*5 points, fewer than the 7 needed*}}

test bp-2.12 {a sweep too coarse for the band (10 points a decade, Q 5) is refused} -body {
    set raw [spice coarse "[series_rlc $f0 5][control {ac dec 10 1meg 100meg} {v(b)} ascii]"]
    refusal {meas::bandpass {*}[bp_of $raw v(b)]}
} -match glob -result {{MEAS REFUSED} {*inside the -3 dB band*too coarse*}}

test bp-2.13 {frequencies out of order are refused} -body {
    lassign [bp_of $s1 v(b)] f h
    set t [lindex $f 40]; lset f 40 [lindex $f 41]; lset f 41 $t
    refusal {meas::bandpass $f $h}
} -match glob -result {{MEAS REFUSED} {*not strictly monotonic*}}

test bp-2.14 {a truncated raw file stops the command line: exit 1, nothing on stdout} -body {
    rewrite $s5 $::tmp/cut.raw [list apply {{d} {string range $d 0 end-500}}]
    lassign [cli bp $::tmp/cut.raw v(b)] rc out err
    list $rc $out [string match *truncated* $err]
} -result {1 {} 1}

test bp-2.15 {a transient plot is not a frequency response: refused} -body {
    set raw [spice trn "[series_rlc $f0 1][control {tran 1n 100n} {v(b)} ascii]"]
    lassign [cli bp $raw v(b)] rc out err
    list $rc $out [string match {*no complex (AC) plot holds v(b)*} $err]
} -result {1 {} 1}

test bp-2.16 {command line with a missing vector: exit 1} -body {
    lassign [cli bp $s1 v(zz)] rc out err
    list $rc $out [string match {*no plot holds v(zz)*} $err]
} -result {1 {} 1}


# gain at a frequency
test bp-9.1 {gain at f0 and at a -3 dB frequency, either sweep order} -body {
    set r [meas::bandpass {*}[bp_of $s1 v(b) v(in)]]
    lassign [bp_of $s1 v(b) v(in)] fs hs
    list [expr {abs([meas::gain_db_at $fs $hs $f0]) < 0.01}] \
        [expr {abs([meas::gain_db_at $fs $hs [dict get $r f_upper]] + 3.0103) < 0.02}] \
        [expr {abs([meas::gain_db_at [lreverse $fs] [lreverse $hs] [dict get $r f_lower]] + 3.0103) < 0.02}]
} -result {1 1 1}
test bp-9.2 {gain at a frequency outside the sweep is refused} -body {
    lassign [bp_of $s1 v(b) v(in)] fs hs
    meas::gain_db_at $fs $hs 150e6
} -returnCodes error -match glob -result {*outside the sweep*}
test bp-9.3 {gain_at_file from a raw file} -body {
    expr {abs([meas::gain_at_file $s1 v(b) v(in) $f0]) < 0.01}
} -result 1

done
