source [file join [file dirname [info script]] .. scripts model.tcl]

penmix::setup
set task [expr {[info exists ::env(PENMIX_TASK)] ? $::env(PENMIX_TASK) : "bench"}]
if {$task ni {bench tune sweep}} { penmix::fail "PENMIX_TASK is '$task': bench, tune or sweep" }
if {$task eq "tune"} {
    foreach v {PENMIX_F0 PENMIX_Q} {
        set x [penmix::env $v]
        if {![string is double -strict $x] || $x <= 0} { penmix::fail "$v = '$x': a number above 0 is needed" }
    }
    set f0t [expr {double($::env(PENMIX_F0))}]
    set qt [expr {double($::env(PENMIX_Q))}]
}

# fit and calibration
set p [model::measure_and_fit]
set pv [model::passive_values]
set ref [penmix::bp {*}$model::mid]
set p [model::calibrate $p [dict get $ref f0] [dict get $ref q]]
foreach k {beta rx lx gx cx alpha1 alpha2 tp_b tz_b tp_a tz_a gyx cy gz1 cz1 gz2 cz2 gr1 cr1 ron1 ron2 ron3 zo out_gain out_tau d1 d2} {
    puts [format "%s = %.6g" $k [dict get $p $k]]
}
# gm tables in uS
dict for {c r} [dict get $p tab1] { puts [format "gm1_us_c%d = %.2f" $c [expr {[dict get $r gm] * 1e6}]] }
dict for {c r} [dict get $p tab2] { puts [format "gm2_us_c%d = %.2f" $c [expr {[dict get $r gm] * 1e6}]] }
dict for {k v} $pv { puts [format "kit_%s = %.6g" $k $v] }
set fh [open [file join $penmix::workdir model.params] w]; puts $fh [list $p $pv]; close $fh

# nearest code by ratio
proc nearest {vals target} {
    set best ""; set err Inf
    set c 0
    foreach v $vals {
        if {$v ne "none"} {
            set e [expr {abs(log($v / $target))}]
            if {$e < $err} { set err $e; set best $c }
        }
        incr c
    }
    return $best
}
proc column {p pairs key tag} { lmap m [model::bp $p $pairs $tag] {dict get $m $key} }

# make tune: f0 first, then q
proc predict {p f0t qt} {
    set c2 8
    for {set pass 1} {$pass <= 2} {incr pass} {
        set f0s [column $p [lmap c [lsearch -all [lrepeat 32 x] x] {list $c $c2}] f0 tune_f0_$pass]
        set known [lsearch -all -inline -not $f0s none]
        set lo [tcl::mathfunc::min {*}$known]; set hi [tcl::mathfunc::max {*}$known]
        # reach plus 2 %
        if {$f0t < $lo * 0.98 || $f0t > $hi * 1.02} {
            penmix::fail [format "F0 = %.4g MHz lies outside the range this corner reaches on the model (IS2 %d): %.3f to %.3f MHz" \
                [expr {$f0t / 1e6}] $c2 [expr {$lo / 1e6}] [expr {$hi / 1e6}]]
        }
        set c1 [nearest $f0s $f0t]
        set qs [column $p [lmap c [lsearch -all [lrepeat 16 x] x] {list $c1 $c}] q tune_q_$pass]
        set known [lsearch -all -inline -not $qs none]
        set qlo [tcl::mathfunc::min {*}$known]; set qhi [tcl::mathfunc::max {*}$known]
        if {$qt < $qlo * 0.95 || $qt > $qhi * 1.05} {
            penmix::fail [format "Q = %.4g lies outside the range IS2 reaches on the model at IS1 %d: %.3f to %.3f" $qt $c1 $qlo $qhi]
        }
        set n2 [nearest $qs $qt]
        puts stderr "tune: pass $pass: IS1 $c1 (model f0 [format %.4f [expr {[lindex $f0s $c1] / 1e6}]] MHz at IS2 $c2), IS2 $n2 (model Q [format %.4f [lindex $qs $n2]])"
        if {$n2 == $c2} break
        set c2 $n2
    }
    return [list $c1 $n2]
}

switch $task {
    bench {
        # the trim keeps a railed code pair, so that the model is still judged there
        lassign [penmix::trim 12e6 1.0 16 8 keep] t1 t2
        puts "trim_railed = [expr {$penmix::railed > 0}]"
        set pairs [list [list $t1 $t2] {0 0} {0 15} {31 0} {31 15}]
        set mod [model::bp $p $pairs]
        set lt [blocks::loaded $pairs]
        set worst -1
        foreach pr $pairs m $mod {
            lassign $pr c1 c2
            set r [penmix::bp $c1 $c2]
            if {[dict get $m f0] eq "none"} { penmix::fail "the model has no f0 at IS1 $c1, IS2 $c2: [dict get $m why]" }
            set e [expr {abs([dict get $m f0] / [dict get $r f0] - 1) * 100}]
            set eq [model::equations $p $pv [dict get $lt $c1,$c2] [dict get $lt f] $c1 $c2]
            puts stderr [format "model: IS1 %2d IS2 %2d  transistors f0 %.4f MHz Q %.3f | model f0 %.4f MHz Q %.3f (%.2f %%) | equations f0 %.4f Q %.3f" \
                $c1 $c2 [expr {[dict get $r f0]/1e6}] [dict get $r q] [expr {[dict get $m f0]/1e6}] [dict get $m q] $e \
                [expr {[dict get $eq f0]/1e6}] [dict get $eq q]]
            if {$e > $worst} { set worst $e; set where $pr }
            if {$pr eq [list $t1 $t2]} {
                set eqf [expr {abs([dict get $eq f0] / [dict get $r f0] - 1) * 100}]
                set eqq [expr {abs([dict get $eq q] / [dict get $r q] - 1) * 100}]
                set mq [expr {abs([dict get $m q] / [dict get $r q] - 1) * 100}]
                set eqt $eq
            }
        }
        puts "is1_code = $t1"
        puts "is2_code = $t2"
        puts [format "f0_err_pct = %.3f" $worst]
        puts "f0_err_is1 = [lindex $where 0]"
        puts "f0_err_is2 = [lindex $where 1]"
        puts [format "q_err_tuned_pct = %.3f" $mq]
        # equations at the tuned codes
        foreach k {yx yz1 g1 phi1 yz2 g2 phi2} {
            puts [format "%s_deg = %.3f" $k [expr {[dict get $eqt $k] * 180 / $model::pi}]]
        }
        puts [format "eq_f0_err_pct = %.3f" $eqf]
        puts [format "eq_q_err_pct = %.3f" $eqq]

        # thd at make tune's codes
        lassign [predict $p 12e6 1.0] k1 k2
        set r [penmix::bp $k1 $k2]
        puts "tune_is1_code = $k1"
        puts "tune_is2_code = $k2"
        puts [format "tune_f0_mhz = %.4f" [expr {[dict get $r f0] / 1e6}]]
        puts [format "tune_q = %.4f" [dict get $r q]]
        puts [format "thd_tune_pct = %.4f" [penmix::thd $k1 $k2 1 0.1 12e6]]
    }
    tune {
        lassign [predict $p $f0t $qt] c1 c2
        set m [lindex [model::bp $p [list [list $c1 $c2]] tune_final] 0]
        set r [penmix::bp $c1 $c2]
        set ef [expr {([dict get $r f0] / $f0t - 1) * 100}]
        set eq [expr {([dict get $r q] / $qt - 1) * 100}]
        puts "is1_code = $c1"
        puts "is2_code = $c2"
        puts [format "model_f0_mhz = %.4f" [expr {[dict get $m f0] / 1e6}]]
        puts [format "model_q = %.4f" [dict get $m q]]
        puts [format "f0_mhz = %.4f" [expr {[dict get $r f0] / 1e6}]]
        puts [format "q = %.4f" [dict get $r q]]
        puts [format "tune_f0_err_pct = %.3f" $ef]
        puts [format "tune_q_err_pct = %.3f" $eq]
        set ok [expr {abs($ef) <= 3 && abs($eq) <= 10}]
        puts stderr [format "tune: the model predicts IS1 %d, IS2 %d (f0 %.4f MHz, Q %.4f); the transistors give f0 %.4f MHz (%+.2f %% from %.4f, at most 3) and Q %.4f (%+.2f %% from %.4g, at most 10): %s" \
            $c1 $c2 [expr {[dict get $m f0] / 1e6}] [dict get $m q] [expr {[dict get $r f0] / 1e6}] $ef [expr {$f0t / 1e6}] \
            [dict get $r q] $eq $qt [expr {$ok ? "met" : "MISSED"}]]
        if {!$ok} { exit 1 }
    }
    sweep {
        set out [penmix::env PENMIX_SWEEP_OUT]
        set pairs {}
        for {set c1 0} {$c1 < 32} {incr c1} { for {set c2 0} {$c2 < 16} {incr c2} { lappend pairs [list $c1 $c2] } }
        set mod [model::bp $p $pairs sweep]
        set commit [exec git -C $penmix::root rev-parse --short HEAD]
        if {[exec git -C $penmix::root status --porcelain --untracked-files=no -- . :!doc/tuning] ne ""} { append commit " (with uncommitted changes)" }
        set fh [open $out w]
        puts $fh "# Generated by `make sweep-tuning CORNER=$::env(SIGNOFF_CORNER)` (benches/modelbench.tcl, the model bench's sweep) at commit $commit, [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC; do not edit."
        puts $fh "# The band-pass f0 and Q of the Verilog-A model (model/mccta.va), fitted and calibrated on the extracted core at $::env(SIGNOFF_CORNER): calibration d1 [format %.3g [dict get $p d1]] s, d2 [format %.3g [dict get $p d2]] s."
        puts $fh "# 'none' marks a pair whose response has no f0 or no Q (the reason follows it)."
        puts $fh "# is1 is2 f0_mhz q"
        set bad 0
        foreach pr $pairs m $mod {
            if {[dict get $m f0] eq "none"} {
                puts $fh "$pr none none # [dict get $m why]"; incr bad
            } else {
                puts $fh [format "%d %d %.4f %.4f" {*}$pr [expr {[dict get $m f0] / 1e6}] [dict get $m q]]
            }
        }
        close $fh
        puts "sweep_pairs = [llength $pairs]"
        puts "sweep_none = $bad"
    }
}
