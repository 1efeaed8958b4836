source [file join [file dirname [info script]] penmix.tcl]
source [file join [file dirname [info script]] blocks.tcl]
namespace eval model {
    variable pi 3.14159265358979
    variable mid {16 8}
}

# complex numbers as {re im}
proc model::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc model::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0} { penmix::fail "model: division by a zero measurement" }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc model::cneg {a} { lmap x $a {expr {-$x}} }
proc model::cabs {a} { lassign $a r i; expr {hypot($r, $i)} }
proc model::carg {a} { lassign $a r i; expr {atan2($i, $r)} }

# excess phase as tp, tz
proc model::delay {h} {
    variable pi
    set ph [carg $h]
    set t [expr {tan(abs($ph)) / (2 * $pi * $blocks::f_hi)}]
    if {$ph < 0} { return [list $t 0] }
    return [list 0 $t]
}

# value at f_lo or f_hi
proc model::at {m exc vec which} {
    set v [dict get $m $exc $vec]
    lindex $v [expr {$which eq "lo" ? 0 : [llength $v] - 1}]
}

# core at the mid codes
proc model::fit_core {m ops} {
    variable pi
    set w [expr {2 * $pi * $blocks::f_hi}]
    set p [dict create]
    foreach f {lo hi} {
        # copy ratios, y driven
        foreach k {1 2} { set alpha${k}($f) [cdiv [at $m y i(vpz$k) $f] [at $m y i(vpx) $f]] }
        # the follower's device current is seen through the z1 copy; x's own node admittance is the rest
        set idev [cdiv [at $m x i(vpz1) $f] $alpha1($f)]
        set zx($f) [cneg [cdiv {1 0} $idev]]
        set yd($f) [list [expr {[lindex $idev 0] - [lindex [at $m x i(vpx) $f] 0]}] \
                         [expr {[lindex $idev 1] - [lindex [at $m x i(vpx) $f] 1]}]]
        set beta($f) [cmul [at $m y i(vpx) $f] $zx($f)]
    }
    dict set p rx [lindex $zx(hi) 0]
    dict set p lx [expr {max(0.0, [lindex $zx(hi) 1] / $w)}]
    dict set p gx [expr {max(0.0, [lindex $yd(lo) 0])}]
    dict set p cx [expr {max(0.0, [lindex $yd(hi) 1] / $w)}]
    dict set p beta [cabs $beta(lo)]
    lassign [delay [cdiv $beta(hi) $beta(lo)]] tp tz
    dict set p tp_b $tp; dict set p tz_b $tz
    dict set p alpha1 [cabs $alpha1(lo)]
    dict set p alpha2 [cabs $alpha2(lo)]
    dict set p alpha3 [cabs $alpha2(lo)]
    lassign [delay [cdiv $alpha1(hi) $alpha1(lo)]] tp tz
    dict set p tp_a $tp; dict set p tz_a $tz
    # port parasitics
    set yy [cneg [at $m y i(vpy) hi]]
    set yyx [cmul [cneg [at $m x i(vpy) hi]] $beta(hi)]
    dict set p cy [expr {max(0.0, ([lindex $yy 1] + [lindex $yyx 1]) / $w)}]
    dict set p gyx [expr {[lindex [cmul [cneg [at $m x i(vpy) lo]] $beta(lo)] 0]}]
    foreach k {1 2} {
        set lo [cneg [at $m z$k i(vpz$k) lo]]
        set hi [cneg [at $m z$k i(vpz$k) hi]]
        dict set p gz$k [expr {max(0.0, [lindex $lo 0])}]
        dict set p cz$k [expr {max(0.0, [lindex $hi 1] / $w)}]
    }
    # router feet and vcm source
    dict set p ron1 [lindex [at $m rt v(u1) hi] 0]
    dict set p ron2 [lindex [at $m rt v(u2) hi] 0]
    dict set p ron3 [lindex [at $m rt v(u3) hi] 0]
    dict set p zo [lindex [at $m rt v(vcm) hi] 0]
    # ref1 source admittance
    set yr1 [cdiv {1 0} [at $m r1 v(ref1v) hi]]
    dict set p gr1 [lindex [cdiv {1 0} [at $m r1 v(ref1v) lo]] 0]
    dict set p cr1 [expr {[lindex $yr1 1] / $w}]
    # output path gain and pole
    set hlo [at $m out v(out) lo]
    set r [expr {[cabs [at $m out v(out) hi]] / [cabs $hlo]}]
    dict set p out_gain [cabs $hlo]
    dict set p out_tau [expr {$r < 1 ? sqrt(1.0 / ($r * $r) - 1) / $w : 0.0}]
    # calibration terms, set later
    dict set p d1 0.0
    dict set p d2 0.0
    dict set p ops $ops
    foreach {k v} $p {
        if {$k eq "ops"} continue
        if {![string is double -strict $v] || $v != $v} { penmix::fail "model fit: $k is '$v'" }
    }
    foreach k {beta alpha1 alpha2} {
        set v [dict get $p $k]
        if {$v < 0.5 || $v > 1.5} { penmix::fail "model fit failed: $k = $v lies outside 0.5..1.5" }
    }
    return $p
}

# core fit and code tables
proc model::fit {m tab1 tab2 ops} {
    variable pi
    set w [expr {2 * $pi * $blocks::f_hi}]
    set p [fit_core $m $ops]
    set yr1 [cdiv {1 0} [at $m r1 v(ref1v) hi]]
    foreach {k tab exc vec} [list 1 $tab1 z1 i(vso1) 2 $tab2 z2 i(vso2)] {
        set t [dict create]
        dict for {c mc} $tab {
            # gm1 is taken against z1 - ref1, because ref1 follows z1 through gm1's own coupling
            foreach f {lo hi} {
                set g($f) [at $mc $exc $vec $f]
                if {$k == 1} {
                    set kf [at $mc z1 v(ref1v) $f]
                    set g($f) [cdiv $g($f) [list [expr {1 - [lindex $kf 0]}] [expr {-[lindex $kf 1]}]]]
                }
            }
            set glo $g(lo)
            set ga [cdiv $g(hi) $glo]
            lassign [delay $ga] tp tz
            set gy [lindex [cneg [at $mc y i(vpy) lo]] 0]
            set row [dict create gm [cabs $glo] gamma [cabs $ga] tp $tp tz $tz gy $gy]
            if {$k == 1} { dict set row cc1 [expr {[lindex [cmul [at $mc z1 v(ref1v) hi] $yr1] 1] / $w}] }
            dict for {q v} $row {
                if {![string is double -strict $v] || $v != $v} { penmix::fail "model fit: gm$k table at code $c: $q is '$v'" }
            }
            if {[dict get $row gm] <= 0 || [dict get $row gamma] < 0.5 || [dict get $row gamma] > 1.5} {
                penmix::fail "model fit failed: gm$k at code $c is [dict get $row gm] S, gamma [dict get $row gamma]"
            }
            dict set t $c $row
        }
        dict set p tab$k $t
    }
    return $p
}

# parameters at codes c1, c2
proc model::at_codes {p c1 c2} {
    variable mid
    lassign $mid m1 m2
    set r1 [dict get $p tab1 $c1]
    set r2 [dict get $p tab2 $c2]
    set gy [expr {[dict get $r1 gy] + [dict get $r2 gy] - [dict get $p tab1 $m1 gy] + [dict get $p gyx]}]
    set t1 [expr {[dict get $r1 tp] - [dict get $r1 tz] + [dict get $p d1]}]
    set t2 [expr {[dict get $r2 tp] - [dict get $r2 tz] + [dict get $p d2]}]
    dict create cc1 [dict get $r1 cc1] gm1 [dict get $r1 gm] gamma1 [dict get $r1 gamma] tp_g1 [expr {max($t1, 0.0)}] tz_g1 [expr {max(-$t1, 0.0)}] \
        gm2 [dict get $r2 gm] gamma2 [dict get $r2 gamma] tp_g2 [expr {max($t2, 0.0)}] tz_g2 [expr {max(-$t2, 0.0)}] \
        gy [expr {max(0.0, $gy)}]
}

# block measurements and fit
proc model::measure_and_fit {} {
    variable mid
    set pairs [list $mid]
    for {set c 0} {$c < 32} {incr c} { if {$c != 16} { lappend pairs [list $c 8] } }
    for {set c 0} {$c < 16} {incr c} { if {$c != 8} { lappend pairs [list 16 $c] } }
    set ops [blocks::ops $pairs]
    set entries {}
    foreach pr $pairs {
        lassign $pr c1 c2
        if {$pr eq $mid} { set excs {y x z1 z2 rt out r1} } elseif {$c2 == 8} { set excs {y z1} } else { set excs {y z2} }
        lappend entries [list $c1 $c2 [dict get $ops [join $pr ,]] $excs]
    }
    set m [blocks::measure $entries]
    set tab1 [dict create]
    set tab2 [dict create]
    for {set c 0} {$c < 32} {incr c} { dict set tab1 $c [dict get $m $c,8] }
    for {set c 0} {$c < 16} {incr c} { dict set tab2 $c [dict get $m 16,$c] }
    return [fit [dict get $m [join $mid ,]] $tab1 $tab2 [dict get $ops [join $mid ,]]]
}

# core parameters alone
proc model::measure_core {} {
    variable mid
    set ops [blocks::ops [list $mid]]
    set op [dict get $ops [join $mid ,]]
    set m [blocks::measure [list [list {*}$mid $op {y x z1 z2 rt out r1}]]]
    return [fit_core [dict get $m [join $mid ,]] $op]
}

# verilog-a model card
proc model::card {p} {
    set out {}
    foreach k {beta tp_b tz_b rx lx gx cx alpha1 alpha2 alpha3 tp_a tz_a cy gz1 cz1 gz2 cz2} {
        lappend out "$k=[format %.6g [dict get $p $k]]"
    }
    return [join $out " "]
}

# kit passives and wire loads
proc model::passives {} {
    set out ""
    foreach {file re} [list spice/penmix.spice {^X(C1|C2|R1|R2) } spice/wires.spice {^Cw_(y|x|z1|z2|v1|v2|v3|vcm|ref1|in) }] {
        set fh [open [file join $penmix::root $file]]
        set n 0
        foreach line [split [read $fh] \n] {
            if {[regexp $re $line]} { append out [regsub -all {\mvss\M} $line 0] \n; incr n }
        }
        close $fh
        if {$n == 0} { penmix::fail "model: no passives found in $file" }
    }
    return $out
}

# compiled model, once a bench
proc model::osdi {} {
    set out [file join $penmix::workdir mccta.osdi]
    if {![file exists $out]} {
        if {[catch {exec openvaf [file join $penmix::root model mccta.va] -o $out 2>@1} err]} {
            penmix::fail "openvaf failed: $err"
        }
        if {![file exists $out]} { penmix::fail "openvaf wrote no $out" }
    }
    return $out
}

# model f0 and q
proc model::bp {p pairs {tag model}} {
    set d "PENMIX model: the MCCTA in Verilog-A on the kit's passives\n"
    append d ".include $::env(SIGNOFF_HEADER)\n"
    set vary {cc1 gm1 gamma1 tp_g1 tz_g1 gm2 gamma2 tp_g2 tz_g2 gy}
    set first [at_codes $p {*}[lindex $pairs 0]]
    append d ".param [join [lmap k $vary {format %s=%.6g $k [dict get $first $k]}]]\n"
    append d ".model mc mccta_va [card $p] [join [lmap k $vary {string cat $k = \{ $k \}}]]\n"
    append d "Vcm vcm0 0 {vcm}\nRzo vcm0 vcm [dict get $p zo]\n"
    append d "Vr1 r1s 0 [dict get $p ops ref1]\nRr1 r1s ref1 [format %.6g [expr {1.0 / [dict get $p gr1]}]]\n"
    append d "Cr1 ref1 vcm [format %.6g [dict get $p cr1]]\n"
    append d "Vsrc src 0 dc {vcm} ac 1\nRsrc src in 50\n"
    append d "Rin in v1 [dict get $p ron1]\nRv2 v2 vcm [dict get $p ron2]\nRv3 v3 vcm [dict get $p ron3]\n"
    append d "Vz3 z3 0 {vcm}\nN1 y x z1 z2 z3 ref1 vcm mc\n"
    set tau [dict get $p out_tau]
    append d "Eout eo 0 z2 vcm [dict get $p out_gain]\nRout eo out 1k\nCout out 0 [format %.6g [expr {$tau / 1e3}]]\n"
    append d [passives]
    append d ".control\npre_osdi [osdi]\nset filetype=binary\n"
    set i 0
    foreach pr $pairs {
        lassign $pr c1 c2
        dict for {k v} [at_codes $p $c1 $c2] { append d "alterparam $k = [format %.6g $v]\n" }
        append d "reset\n"
        append d "ac dec 200 1e6 200e6\nwrite ${tag}_$i.raw v(out) v(in)\n"
        incr i
    }
    append d ".endc\n.end\n"
    penmix::run $tag $d
    set out {}
    set i 0
    foreach pr $pairs {
        set f [file join $penmix::workdir ${tag}_$i.raw]
        if {[catch {meas::bp_file $f v(out) v(in)} r]} {
            # no f0 or q, marked
            if {[catch {meas::Response $f v(out) v(in)} resp]} { penmix::fail $resp }
            lappend out [dict create f0 none q none why [lindex [split $r \n] 0]]
        } else {
            lappend out [dict create f0 [expr {[dict get $r f0_mhz] * 1e6}] q [dict get $r q] why ""]
        }
        incr i
    }
    return $out
}

# loaded excess phases at w
proc model::loaded_at {lt fs w} {
    variable pi
    set f [expr {$w / (2 * $pi)}]
    set k 1
    while {$k < [llength $fs] - 1 && [lindex $fs $k] < $f} { incr k }
    set t [expr {($f - [lindex $fs [expr {$k - 1}]]) / ([lindex $fs $k] - [lindex $fs [expr {$k - 1}]])}]
    if {$t < 0 || $t > 1} { penmix::fail [format "model: %.3f MHz lies outside the loaded blocks' sweep" [expr {$f / 1e6}]] }
    set out [dict create]
    foreach {name num den exc} {
        yx v(xdut.x) v(y) y  yz1 v(z1) v(y) y  yz2 v(z2) v(y) y  g1 i(vso1) v(z1) z1  g2 i(vso2) v(z2) z2
    } {
        # linear between grid points
        set ph {}; set mag {}
        foreach j [list [expr {$k - 1}] $k] {
            set h [cdiv [lindex [dict get $lt $exc $num] $j] [lindex [dict get $lt $exc $den] $j]]
            lappend ph [carg $h]; lappend mag [cabs $h]
        }
        lassign $ph a b
        if {$b - $a > $pi} { set b [expr {$b - 2 * $pi}] } elseif {$a - $b > $pi} { set b [expr {$b + 2 * $pi}] }
        dict set out $name [expr {$a + $t * ($b - $a)}]
        dict set out |$name| [expr {[lindex $mag 0] + $t * ([lindex $mag 1] - [lindex $mag 0])}]
    }
    # against the ideal phases
    set wrap {{x} { expr {atan2(sin($x), cos($x))} }}
    dict set out yx [expr {-[dict get $out yx]}]
    dict set out yz1 [expr {-[apply $wrap [expr {[dict get $out yz1] + $pi / 2}]]}]
    dict set out yz2 [expr {-[dict get $out yz2]}]
    dict set out g1 [expr {-[apply $wrap [dict get $out g1]]}]
    dict set out g2 [expr {-[apply $wrap [dict get $out g2]]}]
    dict set out phi1 [expr {[dict get $out yz1] + [dict get $out g1]}]
    dict set out phi2 [expr {[dict get $out yz2] + [dict get $out g2]}]
    foreach q {yx yz1 yz2 g1 g2 phi1 phi2} {
        set v [dict get $out $q]
        if {abs($v) > $pi / 4} { penmix::fail [format "model: the loaded %s phase is %.1f deg, beyond 45" $q [expr {$v * 180 / $pi}]] }
    }
    dict set out n [expr {[dict get $out |yz2|] * [dict get $out |g1|]}]
    return $out
}

# pole and q equations
#   Y(jw) = jw C1' + gy + K2 exp(-j phi2) + K1 exp(-j phi1) / (jw)
#   K1 = alpha1 beta gamma1 gm1 |1 - k| / (C2' R2'),  K2 = alpha2 beta gamma2 gm2 R1' / R2',  k = s cc1 / (gr1 + s cr1)
#   B(w) = w C1' - K2 sin phi2 - K1 cos phi1 / w = 0 at the pole,  G(w) = gy + K2 cos phi2 - K1 sin phi1 / w
#   Q = w B'(w) / (2 G(w)),  f0 = w exp((sN - sG) / (4 Q^2)) with sN, sG the slopes of ln N and ln G in ln w
#   phi1 on y -> z1 -> gm1 -> y, phi2 on y -> z2 -> gm2 -> y, N = |y -> z2| |gm1|
proc model::equations {p pv lt fs c1 c2} {
    variable pi
    set v [at_codes [dict replace $p d1 0.0 d2 0.0] $c1 $c2]
    set gm1 [expr {[dict get $v gm1] * [dict get $v gamma1]}]
    set gm2 [expr {[dict get $v gm2] * [dict get $v gamma2]}]
    set ab1 [expr {[dict get $p alpha1] * [dict get $p beta]}]
    set ab2 [expr {[dict get $p alpha2] * [dict get $p beta]}]
    set c1p [expr {[dict get $pv c1] + [dict get $p cy] + [dict get $pv cw_y]}]
    set c2p [expr {[dict get $pv c2] + [dict get $p cz1] + [dict get $pv cw_z1]}]
    set r2p [expr {[dict get $pv r2] + [dict get $p rx] + [dict get $p ron3] + [dict get $p zo]}]
    set r1p [expr {[dict get $pv r1] + [dict get $p ron2] + [dict get $p zo]}]
    set gy [dict get $v gy]
    set k2 [expr {$ab2 * $gm2 * $r1p / $r2p}]
    set parts {{w} {
        upvar 1 p p v v lt lt fs fs ab1 ab1 gm1 gm1 c1p c1p c2p c2p r2p r2p gy gy k2 k2
        set k [model::cdiv [list 0 [expr {$w * [dict get $v cc1]}]] [list [dict get $p gr1] [expr {$w * [dict get $p cr1]}]]]
        set k1 [expr {$ab1 * $gm1 * [model::cabs [list [expr {1 - [lindex $k 0]}] [expr {-[lindex $k 1]}]]] / ($c2p * $r2p)}]
        set l [model::loaded_at $lt $fs $w]
        set p1 [dict get $l phi1]; set p2 [dict get $l phi2]
        list [expr {$w * $c1p - $k2 * sin($p2) - $k1 * cos($p1) / $w}] \
             [expr {$gy + $k2 * cos($p2) - $k1 * sin($p1) / $w}] \
             [expr {log([dict get $l n]) - 0.5 * log(1 + pow($w * [dict get $p out_tau], 2))}] $l
    }}
    # pole by the secant method
    set w [expr {sqrt($ab1 * $gm1 / ($c1p * $c2p * $r2p))}]
    set wa [expr {$w * 0.98}]
    set ba [lindex [apply $parts $wa] 0]
    for {set i 0} {$i < 20} {incr i} {
        set b [lindex [apply $parts $w] 0]
        if {$b == $ba} break
        set wn [expr {$w - $b * ($w - $wa) / ($b - $ba)}]
        set wa $w; set ba $b; set w $wn
        if {abs($w / $wa - 1) < 1e-7} break
    }
    # slopes about the pole
    set h 0.01
    lassign [apply $parts [expr {$w * (1 - $h)}]] blo glo nlo
    lassign [apply $parts [expr {$w * (1 + $h)}]] bhi ghi nhi
    lassign [apply $parts $w] b g n l
    set dl [expr {log(1 + $h) - log(1 - $h)}]
    set q [expr {$w * ($bhi - $blo) / (2 * $h * $w) / (2 * $g)}]
    if {$q <= 0} { penmix::fail "model: the pole equations give Q $q at IS1 $c1, IS2 $c2" }
    set sn [expr {($nhi - $nlo) / $dl}]
    set sg [expr {(log($ghi) - log($glo)) / $dl}]
    return [dict merge $l [dict create f0 [expr {$w * exp(($sn - $sg) / (4 * $q * $q)) / (2 * $pi)}] q $q fp [expr {$w / (2 * $pi)}]]]
}

# passive values at this corner
proc model::passive_values {} {
    variable pi
    set d "PENMIX model: the filter's passives at this corner\n.include $::env(SIGNOFF_HEADER)\n"
    append d "Vy y 0 dc {vcm} ac 1\nVz1 z1 0 dc {vcm} ac 1\nVv1 v1 0 {vcm}\nVz2 z2 0 dc {vcm} ac 1\nVv2 v2 0 {vcm}\nVx x 0 dc {vcm} ac 1\nVv3 v3 0 {vcm}\n"
    append d [regsub -all {\mCw_\S+\s+\S+\s+0\s+\S+\n} [passives] ""]
    append d ".control\nset filetype=binary\nac lin 1 $blocks::f_hi $blocks::f_hi\nwrite passives.raw i(vy) i(vz1) i(vz2) i(vx)\n.endc\n.end\n"
    penmix::run passives $d
    set pl [lindex [raw::read [file join $penmix::workdir passives.raw]] 0]
    set w [expr {2 * $pi * $blocks::f_hi}]
    set pv [dict create]
    dict set pv c1 [expr {-[lindex [raw::complex $pl i(vy)] 0 1] / $w}]
    dict set pv c2 [expr {-[lindex [raw::complex $pl i(vz1)] 0 1] / $w}]
    dict set pv r1 [expr {-1.0 / [lindex [raw::complex $pl i(vz2)] 0 0]}]
    dict set pv r2 [expr {-1.0 / [lindex [raw::complex $pl i(vx)] 0 0]}]
    foreach {k n} {cw_y y cw_z1 z1 cw_z2 z2} {
        set fh [open [file join $penmix::root spice wires.spice]]; set t [read $fh]; close $fh
        if {![regexp -line "^Cw_$n\\s+$n\\s+vss\\s+(\\S+)" $t -> v]} { penmix::fail "model: no wire estimate on $n" }
        dict set pv $k [expr {[string map {f e-15 p e-12} $v]}]
    }
    return $pv
}

# the excess phases that the block benches can't see in place (d1, d2) are fitted to the transistors' f0 and Q
proc model::calibrate {p f0t qt} {
    variable mid
    set h 50e-12
    for {set it 0} {$it < 6} {incr it} {
        set runs [list $p [dict replace $p d1 [expr {[dict get $p d1] + $h}]] [dict replace $p d2 [expr {[dict get $p d2] + $h}]]]
        set r {}
        foreach q $runs k {0 1 2} {
            set m [lindex [bp $q [list $mid] cal${it}_$k] 0]
            if {[dict get $m f0] eq "none"} { penmix::fail "model calibration: no f0 or Q at the mid codes: [dict get $m why]" }
            lappend r [list [expr {log([dict get $m f0] / $f0t)}] [expr {log([dict get $m q] / $qt)}]]
        }
        lassign [lindex $r 0] e0 e1
        puts stderr [format "model: calibration step %d: d1 %.3g s, d2 %.3g s, f0 off by %.3f %%, Q by %.3f %%" \
            $it [dict get $p d1] [dict get $p d2] [expr {$e0 * 100}] [expr {$e1 * 100}]]
        if {abs($e0) < 1e-3 && abs($e1) < 1e-3} { return $p }
        set a [expr {([lindex $r 1 0] - $e0) / $h}]; set b [expr {([lindex $r 2 0] - $e0) / $h}]
        set c [expr {([lindex $r 1 1] - $e1) / $h}]; set d [expr {([lindex $r 2 1] - $e1) / $h}]
        set det [expr {$a * $d - $b * $c}]
        if {$det == 0} { penmix::fail "model calibration failed: f0 and Q do not move with the excess phases" }
        dict set p d1 [expr {[dict get $p d1] - ($d * $e0 - $b * $e1) / $det}]
        dict set p d2 [expr {[dict get $p d2] - (-$c * $e0 + $a * $e1) / $det}]
    }
    penmix::fail "model calibration failed: f0 and Q at the mid codes not within 0.1 % after six steps"
}
