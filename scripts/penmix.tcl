namespace eval penmix {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable workdir
    variable modes {lp 0 bp 1 hp 2 notch 3 ap 4}
    variable railed 0
    # thd transient in tone periods
    variable thd_steps 100
    variable thd_settle 18
    variable thd_nper 12
}
source [file join $penmix::root meas measure.tcl]
source [file join $penmix::root benches oppoint.tcl]

proc penmix::fail {msg} {
    puts stderr "penmix: $msg"
    exit 1
}

proc penmix::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        penmix::fail "$name is not set: run this through signoff (signoff sim signoff/penmix.toml BENCH)"
    }
    return $::env($name)
}

proc penmix::setup {} {
    variable workdir
    set workdir [penmix::env SIGNOFF_DIR]
    file mkdir $workdir
    foreach f [list [penmix::env SIGNOFF_HEADER] [penmix::env SIGNOFF_NETLIST]] {
        if {![file readable $f]} { penmix::fail "can't read $f" }
    }
    # ngspice writes its raw files where it runs, so run in the bench's own folder.
    cd $workdir
}

# deck at given codes
proc penmix::deck {title c1 c2 mode control {vin_pk 0} {fin 0} {extra ""}} {
    variable root
    set d "PENMIX $title\n"
    append d ".include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
    append d ".include [file join $root spice penmix.spice]\n"
    append d ".param c1=$c1 c2=$c2 mode=$mode vin_pk=$vin_pk fin=$fin\n$extra"
    append d ".include [file join $root benches fixture.spice]\n.include [file join $root benches codes.spice]\n"
    append d ".control\nset filetype=binary\n$control\n.endc\n.end\n"
    return $d
}

# run a deck, check log
proc penmix::run {name deck} {
    variable workdir
    set sp [file join $workdir $name.sp]
    set fh [open $sp w]; puts -nonewline $fh $deck; close $fh
    set log [file join $workdir $name.log]
    if {[catch {exec ngspice -b $sp >& $log < /dev/null} err]} {
        penmix::fail "ngspice failed on $name ($err); see $log"
    }
    set fh [open $log]; set text [read $fh]; close $fh
    foreach bad {{Error} {error:} {singular matrix} {Timestep too small} {simulation(s) aborted} {gmin stepping failed} {source stepping failed}} {
        if {[string first $bad $text] >= 0} {
            penmix::fail "ngspice reported '$bad' on $name; see $log"
        }
    }
    return $text
}

# ac control with op
proc penmix::ac_control {raw} {
    return "op\nwrite [penmix::op_raw $raw] v(xdut.vcm) v(xdut.ref1) v(xdut.y) v(xdut.x) v(xdut.z1) v(xdut.z2) v(out)\nac dec 200 1e6 200e6\nwrite $raw v(out) v(in)"
}
proc penmix::op_raw {raw} { return "[file rootname $raw]_op.raw" }

# band-pass f0, q and gain
proc penmix::bp {c1 c2} {
    variable workdir
    variable bp_cache
    set key "$c1,$c2"
    if {[info exists bp_cache($key)]} { return $bp_cache($key) }
    set name "bp_${c1}_${c2}"
    penmix::run $name [penmix::deck "band-pass AC at IS1 $c1, IS2 $c2" $c1 $c2 1 [penmix::ac_control $name.raw]]
    if {[catch {oppoint::read [file join $workdir [penmix::op_raw $name.raw]]} op]} { penmix::fail $op }
    set m [meas::bp_file [file join $workdir $name.raw] v(out) v(in)]
    set bp_cache($key) [dict create f0 [expr {[dict get $m f0_mhz] * 1e6}] q [dict get $m q] \
        gain_db [dict get $m gain_db] op $op]
    return $bp_cache($key)
}

# ac response of one mode
proc penmix::ac {c1 c2 mode} {
    variable workdir
    set name "ac_${mode}_${c1}_${c2}"
    penmix::run $name [penmix::deck "AC, mode $mode, IS1 $c1, IS2 $c2" $c1 $c2 $mode [penmix::ac_control $name.raw]]
    return [file join $workdir $name.raw]
}

# thd at out
proc penmix::thd {c1 c2 mode vin_pk fin {saves ""} {control ""} {logvar ""}} {
    variable workdir
    variable thd_steps
    variable thd_settle
    variable thd_nper
    if {$logvar ne ""} { upvar 1 $logvar log }
    set n $thd_steps
    if {[info exists ::env(PENMIX_THD_STEPS)] && $::env(PENMIX_THD_STEPS) ne ""} {
        set n $::env(PENMIX_THD_STEPS)
        if {![string is integer -strict $n] || $n < 90} { penmix::fail "PENMIX_THD_STEPS=$n: a whole number from 90" }
    }
    set name "thd_${mode}_${c1}_${c2}"
    set step [expr {1.0 / ($fin * $n)}]
    set settle [expr {$thd_settle / double($fin)}]
    set tstop [expr {$settle + $thd_nper / double($fin)}]
    set ctl "tran $step $tstop 0 $step\nwrite $name.raw v(out)\n$control"
    if {$saves ne ""} { set saves ".save v(out)\n$saves" }
    set log [penmix::run $name [penmix::deck "THD, mode $mode, IS1 $c1, IS2 $c2, $vin_pk V pk at $fin Hz" \
        $c1 $c2 $mode $ctl $vin_pk $fin $saves]]
    return [dict get [meas::thd_file [file join $workdir $name.raw] v(out) $fin $settle $thd_nper] thd_pct]
}

# integrated output noise
# use sparse, as klu breaks .noise.
proc penmix::noise {c1 c2 mode} {
    variable workdir
    set name "noise_${mode}_${c1}_${c2}"
    set control "noise v(out) vsrc dec 50 1e5 1e8 1\nsetplot noise2\nwrite $name.raw all"
    append control "\nset appendwrite\nsetplot noise1\nwrite $name.raw onoise_spectrum"
    penmix::run $name [penmix::deck "noise, mode $mode, IS1 $c1, IS2 $c2" $c1 $c2 $mode $control 0 0 ".options sparse\n"]
    return [dict get [meas::noise_file [file join $workdir $name.raw]] vn_uvrms]
}

# noise share per block
proc penmix::noise_shares {c1 c2 mode} {
    variable workdir
    set p [raw::plot [raw::read [file join $workdir noise_${mode}_${c1}_${c2}.raw]] * onoise_total]
    set entries {}
    foreach n [raw::names $p] {
        if {[regexp {^v\(onoise_total[._](.+)\)$} $n -> dev] || [regexp {^onoise_total[._](.+)$} $n -> dev]} {
            dict set entries $dev [lindex [raw::vector $p $n] 0]
        }
    }
    if {![dict size $entries]} { penmix::fail "the noise run has no device summary" }
    set blocks {xcore.xcc ccii xcore.xgm1 gm1 xcore.xgm2 gm2 xcore mccta xr1 r1 xr2 r2 xvcm vcmbuf xbuf outbuf
        xroute inroute xsel outsel xdac biasdac xdec modedec}
    set shares [dict create]
    dict for {dev v} $entries {
        # skip parts of device totals
        if {[regexp {^(.*)[._][^._]+$} $dev -> parent] && [dict exists $entries $parent]} { continue }
        set block bench
        if {[regexp {xdut\.(.*)$} $dev -> path]} {
            set block other
            foreach {prefix b} $blocks {
                if {[string match $prefix.* $path]} { set block $b; break }
            }
        }
        if {![dict exists $shares $block]} { dict set shares $block 0.0 }
        dict set shares $block [expr {[dict get $shares $block] + $v * $v}]
    }
    dict for {b v2} $shares { dict set shares $b [expr {sqrt($v2) * 1e6}] }
    return $shares
}

# nearest code by bisection
proc penmix::search {what figure lo hi target dir {onrail fail}} {
    set vals [dict create]
    set get {{c} {
        upvar 1 vals vals figure figure
        if {![dict exists $vals $c]} { dict set vals $c [{*}$figure $c] }
        return [dict get $vals $c]
    }}
    # first code past the target
    set a $lo; set b [expr {$hi + 1}]
    while {$a < $b} {
        set m [expr {($a + $b) / 2}]
        if {$dir * ([apply $get $m] - $target) >= 0} { set b $m } else { set a [expr {$m + 1}] }
    }
    set cands {}
    foreach c [list [expr {$a - 1}] $a] {
        if {$c >= $lo && $c <= $hi} { lappend cands $c }
    }
    set best ""; set err Inf
    foreach c $cands {
        set e [expr {abs(log([apply $get $c] / double($target)))}]
        if {$e < $err} { set err $e; set best $c }
    }
    puts stderr "penmix: $what search: [dict get $vals] -> code $best"
    if {$best == $lo || $best == $hi} {
        if {$onrail ne "keep"} {
            penmix::fail "railed: the $what trim's nearest code is $best, an end of its range $lo..$hi"
        }
        puts stderr "penmix: railed: the $what trim's nearest code is $best, an end of its range $lo..$hi (kept)"
        incr penmix::railed
    }
    return $best
}

proc penmix::f0_at {c2 c1} { return [dict get [penmix::bp $c1 $c2] f0] }
proc penmix::q_at {c1 c2} { return [dict get [penmix::bp $c1 $c2] q] }

# trim f0, then q
proc penmix::trim {f0_target q_target c1 c2 {onrail fail}} {
    for {set pass 1} {$pass <= 2} {incr pass} {
        set n1 [penmix::search "IS1 (f0)" [list penmix::f0_at $c2] 0 31 $f0_target 1 $onrail]
        set n2 [penmix::search "IS2 (Q)" [list penmix::q_at $n1] 0 15 $q_target -1 $onrail]
        if {$pass > 1 && $n1 == $c1 && $n2 == $c2} { break }
        set c1 $n1; set c2 $n2
    }
    return [list $c1 $c2]
}

# all-pass ripple and phase
proc penmix::ap {c1 c2 {f0 12e6}} {
    variable ap_cache
    set key "$c1,$c2,$f0"
    if {[info exists ap_cache($key)]} { return $ap_cache($key) }
    set name "ap_${c1}_${c2}"
    set lo [expr {$f0 / 12.0}]; set hi [expr {$f0 * 4.0}]
    set ctl "ac dec 100 $lo $hi\nlet g = db(v(out) / v(in))\nmeas ac gmax max g\nmeas ac gmin min g\n"
    append ctl "let ph = 180 / pi * cph(v(out) / v(in))\nmeas ac phf find ph at=$f0\necho \"ap_fig \$&gmax \$&gmin \$&phf\""
    set log [penmix::run $name [penmix::deck "all-pass AC at IS1 $c1, IS2 $c2" $c1 $c2 4 $ctl]]
    if {![regexp -line {^ap_fig (\S+) (\S+) (\S+)\s*$} $log -> gmax gmin ph]} { penmix::fail "$name: no all-pass figures in its log" }
    foreach v [list $gmax $gmin $ph] {
        if {![string is double -strict $v]} { penmix::fail "$name: all-pass figure '$v' is not a number" }
    }
    set ap_cache($key) [dict create ripple_db [expr {$gmax - $gmin}] phase_deg $ph]
    return $ap_cache($key)
}

# flattest all-pass by descent
proc penmix::ap_trim {c1 {from 7} {f0 12e6}} {
    set r {}
    set c $from
    set best [dict get [penmix::ap $c1 $c $f0] ripple_db]
    while 1 {
        set moved 0
        foreach n [list [expr {$c - 1}] [expr {$c + 1}]] {
            if {$n < 0 || $n > 15} { continue }
            set v [dict get [penmix::ap $c1 $n $f0] ripple_db]
            if {$v < $best} { set best $v; set c $n; set moved 1; break }
        }
        if {!$moved} { break }
    }
    puts stderr "penmix: all-pass IS2 search at IS1 $c1: code $c, ripple [format %.3f $best] dB"
    if {$c == 0 || $c == 15} {
        puts stderr "penmix: railed: the all-pass IS2 trim's flattest code is $c, an end of its range 0..15"
    }
    return $c
}
