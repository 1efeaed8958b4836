namespace eval meas {
    variable HALF_DB [expr {10.0 * log10(0.5)}]   ;# half power, -3.0103 dB
}

proc meas::refuse {msg} {
    return -level 2 -code error -errorcode {MEAS REFUSED} $msg
}

proc meas::Finite {x} {
    expr {$x == $x && $x <= 1.7976931348623157e308 && $x >= -1.7976931348623157e308}
}

# options over defaults
proc meas::Opts {defaults arglist} {
    set o $defaults
    foreach {k v} $arglist {
        set key [string trimleft $k -]
        if {![dict exists $defaults $key]} {
            return -level 2 -code error "unknown option $k (known: [dict keys $defaults])"
        }
        dict set o $key $v
    }
    return $o
}

# checks, log f and dB
proc meas::Prepare {what freqs H minpoints} {
    set n [llength $freqs]
    if {[llength $H] != $n} {
        refuse "$what: [llength $H] response values for $n frequencies"
    }
    if {$n < $minpoints} {
        refuse "$what: $n points, fewer than the $minpoints needed"
    }
    set i 0
    foreach f $freqs h $H {
        if {[llength $h] == 1} { set h [list $h 0.0] }
        if {[llength $h] != 2} {
            refuse "$what: response value $i is '$h', not an {re im} pair"
        }
        lassign $h re im
        if {![string is double -strict $f] || ![Finite $f]} {
            refuse "$what: frequency $i is $f (NaN, Inf or not a number)"
        }
        if {![string is double -strict $re] || ![string is double -strict $im] ||
                ![Finite $re] || ![Finite $im]} {
            refuse "$what: response at point $i ([format %.6g $f] Hz) is $re,$im (NaN or Inf)"
        }
        if {$f <= 0} {
            refuse "$what: frequency $i is $f, not positive"
        }
        incr i
    }
    # order low to high
    if {[lindex $freqs 0] > [lindex $freqs end]} {
        set freqs [lreverse $freqs]
        set H [lreverse $H]
    }
    set x {}
    set db {}
    set hh {}
    set prev -1
    set i 0
    foreach f $freqs h $H {
        if {$f <= $prev} {
            refuse "$what: frequencies not strictly monotonic at point $i ([format %.6g $f] Hz)"
        }
        set prev $f
        if {[llength $h] == 1} { set h [list $h 0.0] }
        lassign $h re im
        set m2 [expr {$re * $re + $im * $im}]
        lappend x [expr {log10($f)}]
        lappend db [expr {$m2 > 0 ? 10.0 * log10($m2) : -3000.0}]
        lappend hh [list $re $im]
        incr i
    }
    return [list $x $db $hh $n]
}

# parabola vertex through three points
proc meas::Vertex {x0 y0 x1 y1 x2 y2} {
    set d01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set d12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set a [expr {($d12 - $d01) / ($x2 - $x0)}]
    if {$a == 0} { return [list $x1 $y1 0.0] }
    # y = y0 + d01 (x - x0) + a (x - x0)(x - x1)
    set b [expr {$d01 - $a * ($x0 + $x1)}]
    set xv [expr {-$b / (2.0 * $a)}]
    set yv [expr {$y0 + $d01 * ($xv - $x0) + $a * ($xv - $x0) * ($xv - $x1)}]
    return [list $xv $yv $a]
}

proc meas::Lagrange {xs ys x} {
    set s 0.0
    set n [llength $xs]
    for {set i 0} {$i < $n} {incr i} {
        set t [lindex $ys $i]
        set xi [lindex $xs $i]
        for {set j 0} {$j < $n} {incr j} {
            if {$j == $i} continue
            set xj [lindex $xs $j]
            set t [expr {$t * ($x - $xj) / ($xi - $xj)}]
        }
        set s [expr {$s + $t}]
    }
    return $s
}

# level crossing on a cubic
proc meas::Crossing {x db i level} {
    set n [llength $x]
    set lo [expr {max(0, $i - 1)}]
    set hi [expr {min($n - 1, $i + 2)}]
    set xs [lrange $x $lo $hi]
    set ys {}
    foreach y [lrange $db $lo $hi] { lappend ys [expr {$y - $level}] }
    set a [lindex $x $i]
    set b [lindex $x [expr {$i + 1}]]
    set fa [expr {[lindex $db $i] - $level}]
    set fb [expr {[lindex $db [expr {$i + 1}]] - $level}]
    if {$fa == 0} { return $a }
    if {$fb == 0} { return $b }
    for {set k 0} {$k < 60} {incr k} {
        set m [expr {0.5 * ($a + $b)}]
        set fm [Lagrange $xs $ys $m]
        if {($fm < 0) == ($fa < 0)} {
            set a $m; set fa $fm
        } else {
            set b $m; set fb $fm
        }
    }
    return [expr {0.5 * ($a + $b)}]
}

# phase step, radians
proc meas::Dphase {h i j} {
    lassign [lindex $h $i] ar ai
    lassign [lindex $h $j] br bi
    # arg(b * conj(a))
    expr {atan2($bi * $ar - $br * $ai, $br * $ar + $bi * $ai)}
}

# band-pass f0, q and gain
proc meas::bandpass {freqs H args} {
    variable HALF_DB
    set o [Opts {inband 5 minpoints 7} $args]
    lassign [Prepare bandpass $freqs $H [dict get $o minpoints]] x db h n
    # largest sample
    set im 0
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $db $i] > [lindex $db $im]} { set im $i }
    }
    if {$im == 0 || $im == $n - 1} {
        refuse [format "bandpass: maximum |H| at the sweep's %s edge (%.6g Hz): no interior peak" \
            [expr {$im == 0 ? "lower" : "upper"}] [expr {10 ** [lindex $x $im]}]]
    }
    lassign [Vertex [lindex $x [expr {$im - 1}]] [lindex $db [expr {$im - 1}]] \
        [lindex $x $im] [lindex $db $im] [lindex $x [expr {$im + 1}]] [lindex $db [expr {$im + 1}]]] xv gain
    set level [expr {$gain + $HALF_DB}]
    # lower crossing
    set il -1
    for {set i [expr {$im - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $db $i] < $level} { set il $i; break }
    }
    if {$il < 0} {
        refuse [format "bandpass: lower -3 dB crossing below the sweep's start (%.6g Hz): |H| there\
            is %.3f dB under the peak" [expr {10 ** [lindex $x 0]}] [expr {$gain - [lindex $db 0]}]]
    }
    set iu -1
    for {set i [expr {$im + 1}]} {$i < $n} {incr i} {
        if {[lindex $db $i] < $level} { set iu $i; break }
    }
    if {$iu < 0} {
        refuse [format "bandpass: upper -3 dB crossing above the sweep's end (%.6g Hz): |H| there\
            is %.3f dB under the peak" [expr {10 ** [lindex $x end]}] [expr {$gain - [lindex $db end]}]]
    }
    set inband [expr {$iu - $il - 1}]
    if {$inband < [dict get $o inband]} {
        refuse "bandpass: $inband points inside the -3 dB band, fewer than the\
            [dict get $o inband] needed: the sweep is too coarse"
    }
    # the phase must fall at the peak and at both crossings, as an unstable pair has the same magnitude
    set checks [list peak [Dphase $h [expr {$im - 1}] [expr {$im + 1}]] \
        lower [Dphase $h $il [expr {$il + 1}]] upper [Dphase $h [expr {$iu - 1}] $iu]]
    foreach {where dph} $checks {
        if {$dph >= 0} {
            refuse [format "bandpass: phase rises by %.3g deg with frequency at the %s: a\
                right-half-plane pole pair (unstable response)" [expr {$dph * 180 / acos(-1)}] $where]
        }
    }
    set xl [Crossing $x $db $il $level]
    set xu [Crossing $x $db [expr {$iu - 1}] $level]
    set f0 [expr {10 ** $xv}]
    set fl [expr {10 ** $xl}]
    set fu [expr {10 ** $xu}]
    return [dict create f0 $f0 gain_db $gain q [expr {$f0 / ($fu - $fl)}] \
        f_lower $fl f_upper $fu npoints $n]
}

# notch depth, frequency and q
proc meas::notch {freqs H args} {
    variable HALF_DB
    set o [Opts {inband 5 minpoints 7 flat 1.0} $args]
    lassign [Prepare notch $freqs $H [dict get $o minpoints]] x db h n
    set d0 [lindex $db 0]
    set d1 [lindex $db end]
    if {abs($d0 - $d1) > [dict get $o flat]} {
        refuse [format "notch: pass-band levels at the sweep's ends differ by %.3f dB (more than %g):\
            the sweep doesn't reach both pass bands" [expr {abs($d0 - $d1)}] [dict get $o flat]]
    }
    set ref [expr {0.5 * ($d0 + $d1)}]
    set im 0
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $db $i] < [lindex $db $im]} { set im $i }
    }
    if {$im == 0 || $im == $n - 1} {
        refuse [format "notch: minimum |H| at the sweep's %s edge (%.6g Hz): no interior notch" \
            [expr {$im == 0 ? "lower" : "upper"}] [expr {10 ** [lindex $x $im]}]]
    }
    set level [expr {$ref + $HALF_DB}]
    if {[lindex $db $im] >= $level} {
        refuse [format "notch: the deepest point is %.3f dB under the pass band, not a notch" \
            [expr {$ref - [lindex $db $im]}]]
    }
    # lower crossing
    set il -1
    for {set i [expr {$im - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $db $i] > $level} { set il $i; break }
    }
    if {$il < 0} {
        refuse [format "notch: lower -3 dB crossing below the sweep's start (%.6g Hz)" \
            [expr {10 ** [lindex $x 0]}]]
    }
    set iu -1
    for {set i [expr {$im + 1}]} {$i < $n} {incr i} {
        if {[lindex $db $i] > $level} { set iu $i; break }
    }
    if {$iu < 0} {
        refuse [format "notch: upper -3 dB crossing above the sweep's end (%.6g Hz)" \
            [expr {10 ** [lindex $x end]}]]
    }
    set inband [expr {$iu - $il - 1}]
    if {$inband < [dict get $o inband]} {
        refuse "notch: $inband points inside the -3 dB band, fewer than the\
            [dict get $o inband] needed: the sweep is too coarse"
    }
    foreach {where dph} [list lower [Dphase $h $il [expr {$il + 1}]] \
            upper [Dphase $h [expr {$iu - 1}] $iu]] {
        if {$dph >= 0} {
            refuse [format "notch: phase rises by %.3g deg with frequency at the %s -3 dB crossing:\
                a right-half-plane pole pair (unstable response)" [expr {$dph * 180 / acos(-1)}] $where]
        }
    }
    # notch frequency from |H|^2
    set p2 {}
    foreach i [list [expr {$im - 1}] $im [expr {$im + 1}]] {
        lappend p2 [lindex $x $i] [expr {10 ** (([lindex $db $i] - $ref) / 10.0)}]
    }
    lassign [Vertex {*}$p2] xv
    set xl [Crossing $x $db $il $level]
    set xu [Crossing $x $db [expr {$iu - 1}] $level]
    set fn [expr {10 ** $xv}]
    set fl [expr {10 ** $xl}]
    set fu [expr {10 ** $xu}]
    return [dict create f_notch $fn depth_db [expr {$ref - [lindex $db $im]}] ref_db $ref \
        q [expr {$fn / ($fu - $fl)}] f_lower $fl f_upper $fu npoints $n]
}

# complex ratio, point by point
proc meas::ratio {num den} {
    if {[llength $num] != [llength $den]} {
        refuse "ratio: [llength $num] values over [llength $den]"
    }
    set out {}
    set i 0
    foreach a $num b $den {
        if {[llength $a] == 1} { lappend a 0.0 }
        if {[llength $b] == 1} { lappend b 0.0 }
        lassign $a ar ai
        lassign $b br bi
        set d [expr {$br * $br + $bi * $bi}]
        if {$d == 0} {
            refuse "ratio: the denominator is zero at point $i"
        }
        lappend out [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
        incr i
    }
    return $out
}

# gain at f, log interpolated
proc meas::gain_db_at {freqs H f} {
    if {[lindex $freqs 0] > [lindex $freqs end]} { set freqs [lreverse $freqs]; set H [lreverse $H] }
    if {!($f >= [lindex $freqs 0] && $f <= [lindex $freqs end])} {
        refuse "gain at $f Hz: outside the sweep [lindex $freqs 0] .. [lindex $freqs end] Hz"
    }
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set fb [lindex $freqs $i]
        if {$f <= $fb} {
            set fa [lindex $freqs $i-1]
            lassign [lindex $H $i-1] ra ia; lassign [lindex $H $i] rb ib
            set ga [expr {10 * log10($ra * $ra + $ia * $ia)}]; set gb [expr {10 * log10($rb * $rb + $ib * $ib)}]
            if {$fb == $fa} { return $gb }
            return [expr {$ga + ($gb - $ga) * log($f / $fa) / log($fb / $fa)}]
        }
    }
}
