namespace eval meas {}

# amplitude of dft bin k
proc meas::Dft {xs k} {
    set w [expr {2.0 * acos(-1) * $k / [llength $xs]}]
    set re 0.0
    set im 0.0
    set i 0
    foreach x $xs {
        set re [expr {$re + $x * cos($w * $i)}]
        set im [expr {$im - $x * sin($w * $i)}]
        incr i
    }
    return [expr {2.0 * hypot($re, $im) / [llength $xs]}]
}

# thd over whole periods
proc meas::thd {t v f0 settle nper args} {
    set o [Opts {spp 256 minstep 10 bins 0} $args]
    set n [llength $t]
    if {[llength $v] != $n} {
        refuse "thd: [llength $v] values for $n time points"
    }
    foreach {name val} [list f0 $f0 settle $settle nper $nper] {
        if {![string is double -strict $val] || ![Finite $val]} {
            refuse "thd: $name is '$val', not a number"
        }
    }
    if {$f0 <= 0} { refuse "thd: fundamental $f0 Hz is not positive" }
    if {![string is integer -strict $nper] || $nper < 1} {
        refuse "thd: the number of periods '$nper' is not a positive whole number"
    }
    if {$n < 2} { refuse "thd: $n time points" }
    set i 0
    foreach a $t b $v {
        if {![string is double -strict $a] || ![Finite $a] || ![string is double -strict $b] ||
                ![Finite $b]} {
            refuse "thd: sample $i is t = $a, v = $b (NaN or Inf)"
        }
        incr i
    }
    set period [expr {1.0 / $f0}]
    set tend [lindex $t end]
    set tstart [expr {$tend - $nper * $period}]
    set need [expr {$settle + $nper * $period}]
    # end time rounding allowed
    if {$tstart < $settle - 1e-9 * $need || $tstart < [lindex $t 0] - 1e-9 * $need} {
        refuse [format "thd: the transient ends at %.6g s; it needs %.6g s (settling %.6g s plus\
            %d periods of %.6g Hz): the run stopped early or is too short" $tend $need $settle \
            $nper $f0]
    }
    # monotonic time, largest step
    set maxstep 0.0
    set prev [lindex $t 0]
    for {set i 1} {$i < $n} {incr i} {
        set ti [lindex $t $i]
        if {$ti < $prev} {
            refuse [format "thd: time falls at sample %d (%.6g s after %.6g s)" $i $ti $prev]
        }
        if {$ti > $tstart && $ti - $prev > $maxstep} { set maxstep [expr {$ti - $prev}] }
        set prev $ti
    }
    set per9 [expr {$period / 9.0}]
    if {$maxstep <= 0 || $per9 / $maxstep < [dict get $o minstep]} {
        refuse [format "thd: largest time step %.4g s in the window gives %.3g samples a period of\
            the 9th harmonic, fewer than %d" $maxstep [expr {$maxstep > 0 ? $per9 / $maxstep : 0}] \
            [dict get $o minstep]]
    }
    # uniform linear resampling
    set spp [dict get $o spp]
    set N [expr {$nper * $spp}]
    set dt [expr {$period / $spp}]
    set j 0
    set xs {}
    for {set k 0} {$k < $N} {incr k} {
        set tk [expr {$tstart + $k * $dt}]
        while {$j < $n - 2 && [lindex $t [expr {$j + 1}]] < $tk} { incr j }
        set ta [lindex $t $j]
        set tb [lindex $t [expr {$j + 1}]]
        set va [lindex $v $j]
        set vb [lindex $v [expr {$j + 1}]]
        if {$tb > $ta} {
            lappend xs [expr {$va + ($vb - $va) * ($tk - $ta) / ($tb - $ta)}]
        } else {
            lappend xs $vb
        }
    }
    # coherent dft at harmonics 1..9
    set amps {}
    for {set h 1} {$h <= 9} {incr h} {
        lappend amps [Dft $xs [expr {$h * $nper}]]
    }
    set h1 [lindex $amps 0]
    if {$h1 <= 0} { refuse "thd: no fundamental at $f0 Hz" }
    set s 0.0
    foreach a [lrange $amps 1 end] { set s [expr {$s + $a * $a}] }
    set r [dict create thd_pct [expr {100.0 * sqrt($s) / $h1}] h1 $h1 harmonics $amps \
        tstart $tstart tend $tend]
    set bins [dict get $o bins]
    if {![string is integer -strict $bins] || $bins < 0 || $bins >= $N / 2} {
        refuse "thd: -bins $bins is not a whole number from 0 to [expr {$N / 2 - 1}]"
    }
    if {$bins > 0} {
        set spec {}
        for {set k 1} {$k <= $bins} {incr k} { lappend spec [Dft $xs $k] }
        dict set r spectrum $spec
    }
    return $r
}

# integrated output noise, V rms
proc meas::noise_total {plots {vector onoise_total}} {
    set p [raw::plot $plots "Integrated Noise" $vector]
    set v [raw::vector $p $vector]
    if {[llength $v] != 1} {
        refuse "noise: $vector holds [llength $v] values, not one"
    }
    set x [lindex $v 0]
    if {[llength $x] == 2} { set x [expr {hypot([lindex $x 0], [lindex $x 1])}] }
    if {!($x > 0)} { refuse "noise: $vector is $x, not a positive rms voltage" }
    return $x
}
