source [file join [file dirname [info script]] .. meas measure.tcl]
source [file join [file dirname [info script]] oppoint.tcl]

proc fail {msg} { puts stderr "post: $msg"; exit 1 }
proc path {name} {
    if {![info exists ::env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set: run through signoff" }
    set p [file join $::env(SIGNOFF_DIR) $name]
    if {![file exists $p]} { fail "$p is missing: its simulation did not run to the end" }
    return $p
}
proc bp {name} {
    if {[catch {meas::bp_file [path $name] v(out) v(in)} r]} { fail "$name: $r" }
    return $r
}
# operating point, printed and checked
proc oppoint {name} {
    if {[catch {oppoint::read [path $name]} op]} { fail $op }
    dict for {node v} $op { puts [format "op_%s_v = %.4f" $node $v] }
}
# least-squares line
proc fit {xs ys} {
    set k [llength $xs]
    set mx [expr {[tcl::mathop::+ {*}$xs] / $k}]; set my [expr {[tcl::mathop::+ {*}$ys] / $k}]
    set sxy 0.0; set sxx 0.0
    foreach x $xs y $ys { set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]; set sxx [expr {$sxx + ($x - $mx) ** 2}] }
    set n [expr {$sxy / $sxx}]
    return [list $n [expr {$my - $n * $mx}]]
}
proc ideal_db {kind f f0 q} {
    set x [expr {double($f) / $f0}]
    set d [expr {sqrt((1 - $x * $x) ** 2 + ($x / $q) ** 2)}]
    switch $kind {
        lp { set n 1.0 }
        hp { set n [expr {$x * $x}] }
    }
    return [expr {20 * log10($n / $d)}]
}

switch -- [lindex $argv 0] {
    ac_mid {
        oppoint op.raw
        set r [bp ac_mid.raw]
        foreach k {f0_mhz q gain_db} { puts [format "%s = %.5g" $k [dict get $r $k]] }
    }
    qsweep {
        oppoint op.raw
        set f0s {}
        for {set c 1} {$c <= 15} {incr c} {
            set f [dict get [bp qsweep_$c.raw] f0_mhz]
            lappend f0s $f
            puts [format "f0_is2_%02d_mhz = %.5g" $c $f]
        }
        set mid [lindex $f0s 7]
        set span [expr {[tcl::mathfunc::max {*}$f0s] - [tcl::mathfunc::min {*}$f0s]}]
        puts [format "f0_shift_pct = %.4g" [expr {100.0 * $span / $mid}]]
    }
    range {
        puts [format "f0_min_mhz = %.5g" [dict get [bp range_0.raw] f0_mhz]]
        puts [format "f0_max_mhz = %.5g" [dict get [bp range_31.raw] f0_mhz]]
    }
    modes {
        set r [bp modes_1.raw]
        set f0 [expr {[dict get $r f0_mhz] * 1e6}]; set q [dict get $r q]
        puts [format "bp_f0_mhz = %.5g" [dict get $r f0_mhz]]
        set lp [path modes_0.raw]
        set g0 [meas::gain_at_file $lp v(out) v(in) 1e6]
        foreach f {48e6 120e6} tag {48m 120m} {
            set att [expr {$g0 - [meas::gain_at_file $lp v(out) v(in) $f]}]
            puts [format "lp_att_%s_db = %.4g" $tag $att]
            puts [format "lp_att_%s_ideal_db = %.4g" $tag [expr {[ideal_db lp 1e6 $f0 $q] - [ideal_db lp $f $f0 $q]}]]
        }
        # a second-order low-pass gives only ~24 dB at 48 MHz, so the mask is 30 dB or the ideal less 3 dB
        lassign [meas::Response $lp v(out) v(in)] fs hs
        set amin 1e9; set fmin 0; set margin 1e9; set fmar 0
        foreach f $fs h $hs {
            if {$f < 48e6} continue
            lassign $h re im
            set att [expr {$g0 - 10 * log10($re * $re + $im * $im)}]
            set ideal [expr {[ideal_db lp 1e6 $f0 $q] - [ideal_db lp $f $f0 $q]}]
            set m [expr {$att - min(30.0, $ideal - 3.0)}]
            if {$att < $amin} { set amin $att; set fmin $f }
            if {$m < $margin} { set margin $m; set fmar $f }
        }
        if {$fmin == 0 || [lindex $fs end] < 1.99e9} { fail "modes_0.raw: the low-pass sweep does not reach 2 GHz" }
        puts [format "lp_stop_min_db = %.4g" $amin]
        puts [format "lp_stop_min_f_mhz = %.5g" [expr {$fmin / 1e6}]]
        puts [format "lp_stop_margin_db = %.4g" $margin]
        puts [format "lp_stop_margin_f_mhz = %.5g" [expr {$fmar / 1e6}]]
        # vcm peak above 100 MHz
        set vpk -1e9; set fpk 0; set mpk ""
        foreach m {0 1 2 3} {
            lassign [meas::Response [path modes_$m.raw] v(xdut.vcm) v(in)] fs hs
            foreach f $fs h $hs {
                if {$f < 100e6} continue
                lassign $h re im
                set g [expr {10 * log10($re * $re + $im * $im)}]
                if {$g > $vpk} { set vpk $g; set fpk $f; set mpk $m }
            }
        }
        puts [format "vcm_peak_db = %.4g" $vpk]
        puts [format "vcm_below_in_db = %.4g" [expr {-$vpk}]]
        puts [format "vcm_peak_f_mhz = %.5g" [expr {$fpk / 1e6}]]
        puts [format "vcm_peak_mode = %d" $mpk]
        set hp [path modes_2.raw]
        set att [expr {[meas::gain_at_file $hp v(out) v(in) 200e6] - [meas::gain_at_file $hp v(out) v(in) 1e6]}]
        puts [format "hp_att_1m_db = %.4g" $att]
        puts [format "hp_att_1m_ideal_db = %.4g" [expr {[ideal_db hp 200e6 $f0 $q] - [ideal_db hp 1e6 $f0 $q]}]]
        # the notch is read up to 60 MHz or 5 f0, the higher, because the buffer and mirror poles roll off above
        lassign [meas::Response [path modes_3.raw] v(out) v(in)] fs hs
        set nf {}; set nh {}
        foreach f $fs h $hs { if {$f <= max(60e6, 5 * $f0)} { lappend nf $f; lappend nh $h } }
        if {[catch {meas::notch $nf $nh} n]} { fail "notch: $n" }
        puts [format "notch_f_mhz = %.5g" [expr {[dict get $n f_notch] / 1e6}]]
        puts [format "notch_depth_db = %.4g" [dict get $n depth_db]]
    }
    f0law {
        # the tuned step is the largest over code pairs within 3 % of 12 MHz, since IS2 moves f0 by up to 3 %
        set xs {}; set ys {}; set f0s {}; set step 0
        for {set c 0} {$c <= 31} {incr c} {
            set f [dict get [bp f0law_$c.raw] f0_mhz]
            puts [format "f0_c%02d_mhz = %.5g" $c $f]
            lappend xs [expr {log(8 + $c)}]; lappend ys [expr {log($f)}]; lappend f0s $f
            if {$c > 0} { set step [expr {max($step, 100.0 * abs($f / [lindex $f0s end-1] - 1))}] }
        }
        set land 0; set near 0
        for {set c 1} {$c <= 31} {incr c} {
            set a [lindex $f0s [expr {$c - 1}]]; set b [lindex $f0s $c]
            set lo [expr {min($a, $b)}]; set hi [expr {max($a, $b)}]
            if {($lo <= 12.0 * 1.03 && $hi >= 12.0 / 1.03)} {
                set land [expr {max($land, 100.0 * abs($b / $a - 1))}]; incr near
            }
        }
        if {!$near} { fail "no IS1 code pair comes within 3 % of 12 MHz" }
        puts [format "f0_law_exp = %.4g" [lindex [fit $xs $ys] 0]]
        puts [format "f0_step_max_pct = %.4g" $step]
        puts [format "f0_step_tuned_pct = %.4g" $land]
    }
    otadac {
        # gm laws over every code
        set fh [open [path run.log]]; set log [read $fh]; close $fh
        foreach g {1 2} top {31 15} base {8 4} unit {1.0 12e-6} {
            set xs {}; set ys {}; set gms {}
            for {set c 0} {$c <= $top} {incr c} {
                if {![regexp -line "^gm${g}_c$c = (\\S+)\\s*$" $log -> v] || ![string is double -strict $v] || $v <= 0} {
                    fail "gm$g at code $c is missing from the deck's log"
                }
                lappend gms $v
                lappend xs [expr {log(($c + $base) * $unit)}]; lappend ys [expr {log($v)}]
            }
            lassign [fit $xs $ys] n b
            set gam {}
            for {set c 0} {$c <= $top} {incr c} {
                lappend gam [expr {[lindex $gms $c] / exp($b + $n * log(($c + $base) * $unit))}]
            }
            puts [format "gm%d_law_exp = %.4g" $g $n]
            puts [format "gamma%d_min = %.4g" $g [tcl::mathfunc::min {*}$gam]]
            puts [format "gamma%d_max = %.4g" $g [tcl::mathfunc::max {*}$gam]]
            if {$g == 1} { puts [format "gm1_unit_us = %.4g" [expr {[lindex $gms 16] / 24.0}]] }
        }
    }
    default { fail "usage: tclsh benches/post.tcl ac_mid|qsweep|range|modes|f0law|otadac" }
}
