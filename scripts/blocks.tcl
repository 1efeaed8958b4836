namespace eval blocks {
    variable f_lo 1e6
    variable f_hi 12e6
    variable nodes {y x z1 z2 ref1 vcm}
}

# operating points in one run
proc blocks::ops {pairs} {
    variable nodes
    set control ""
    set i 0
    foreach pr $pairs {
        lassign $pr c1 c2
        append control "alterparam c1 = $c1\nalterparam c2 = $c2\nreset\nop\n"
        append control "write op_$i.raw [join [lmap n $nodes {string cat v(xdut. $n )}]]\n"
        incr i
    }
    lassign [lindex $pairs 0] c1 c2
    penmix::run ops [penmix::deck "operating points at [llength $pairs] code pairs" $c1 $c2 1 $control]
    set out [dict create]
    set i 0
    foreach pr $pairs {
        set f [file join $penmix::workdir op_$i.raw]
        if {[catch {oppoint::read $f} op]} { penmix::fail $op }
        dict set out [join $pr ,] $op
        incr i
    }
    return $out
}

# core fixture with held ports
proc blocks::fixture {control} {
    variable f_lo
    variable f_hi
    set d "PENMIX model fixture: the mccta's ports held at the filter's operating point\n"
    append d ".include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
    append d ".param c1=16 c2=8 vy=0.9 vx=0.9 vz1=1.1 vz2=0.9 vr1=1.1 vr2=0.9\n"
    append d ".include [file join $penmix::root benches codes.spice]\n"
    append d [string map [list @FLO@ $f_lo @FHI@ $f_hi] {Vdd vdd 0 {vdd}
Iref vdd iref 10u
Xdac iref is1b4 is1b3 is1b2 is1b1 is1b0 is2b3 is2b2 is2b1 is2b0 0 vdd 0 vdd ia i4 i3 i2 i1 i0 i2t nb pb vdd 0 biasdac
Vpy y 0 dc {vy} ac 0
Vso1 y o1 0
Vso2 y o2 0
Vpx x 0 dc {vx} ac 0
Vpz1 z1 0 dc {vz1} ac 0
Vpz2 z2 0 dc {vz2} ac 0
Vpz3 z3 0 {vr2}
Xcore y x x z1 z2 z3 o1 o2 ref1v vcm ia i4 i3 i2 i1 i0 i2t nb pb vdd 0 mccta
* vcm with its router, band-pass
Vrefsys vrefsys 0 {vcm}
Rrefsys vrefsys vref 10k
Xvcm vref vcm ref1v nb vdd vdd 0 vcmbuf
Xr0 in0 vcm w1 w2 w3 vdd 0 0 vdd 0 vdd vdd 0 inroute
Vin0 in0 0 {vcm}
Izo 0 vcm dc 0 ac 0
Ir1v 0 ref1v dc 0 ac 0
Vcmi vcmi 0 {vr2}
Vini ini 0 {vr2}
Xr1 ini vcmi u1 u2 u3 vdd 0 0 vdd 0 vdd vdd 0 inroute
Ir1 0 u1 dc 0 ac 0
Ir2 0 u2 dc 0 ac 0
Ir3 0 u3 dc 0 ac 0
* output path in band-pass
Vzo zo 0 dc {vz2} ac 0
Xsel zo zo ybuf 0 vdd 0 vdd vdd 0 outsel
Xbuf ybuf out nb 0 vdd 0 outbuf
Cload out 0 2p
}]
    append d ".control\nset filetype=binary\n$control\n.endc\n.end\n"
    return $d
}

# small-signal fixture runs
proc blocks::measure {entries} {
    set src {y vpy x vpx z1 vpz1 z2 vpz2}
    set control ""
    set i 0
    foreach e $entries {
        lassign $e c1 c2 op excs
        append control "alterparam c1 = $c1\nalterparam c2 = $c2\n"
        foreach {n p} {y vy x vx z1 vz1 z2 vz2 ref1 vr1 vcm vr2} {
            append control "alterparam $p = [dict get $op $n]\n"
        }
        append control "reset\n"
        foreach exc $excs {
            foreach {n s} $src { append control "alter @$s\[acmag\] = [expr {$n eq $exc}]\n" }
            foreach s {izo ir1 ir2 ir3} { append control "alter @$s\[acmag\] = [expr {$exc eq "rt"}]\n" }
            append control "alter @vzo\[acmag\] = [expr {$exc eq "out"}]\n"
            append control "alter @ir1v\[acmag\] = [expr {$exc eq "r1"}]\n"
            append control "ac lin 12 $blocks::f_lo $blocks::f_hi\n"
            append control "write fx_${i}_$exc.raw i(vpy) i(vpx) i(vpz1) i(vpz2) i(vso1) i(vso2) v(vcm) v(u1) v(u2) v(u3) v(out) v(ref1v)\n"
        }
        incr i
    }
    penmix::run fixture [blocks::fixture $control]
    set out [dict create]
    set i 0
    foreach e $entries {
        lassign $e c1 c2 op excs
        foreach exc $excs {
            set f [file join $penmix::workdir fx_${i}_$exc.raw]
            if {[catch {raw::read $f} plots]} { penmix::fail $plots }
            set p [lindex $plots 0]
            set fs [raw::scale $p]
            if {[llength $fs] != 12} { penmix::fail "$f holds [llength $fs] frequencies, not 12" }
            set r [dict create]
            foreach v [raw::names $p] {
                if {$v eq "frequency"} continue
                dict set r [string tolower $v] [raw::complex $p $v]
            }
            dict set out "$c1,$c2" $exc $r
        }
        incr i
    }
    return $out
}

# filter, y held for ac
proc blocks::loaded_deck {pairs control} {
    # y's branches apart
    set fh [open [file join $penmix::root spice penmix.spice]]; set sub [read $fh]; close $fh
    set n 0
    set out {}
    foreach line [split $sub \n] {
        if {[regexp {^\.subckt penmix } $line]} {
            set line "[string map {{.subckt penmix } {.subckt penmix_y }} $line] y yc o1 o2 z1 z2"; incr n
        } elseif {[regexp {^(Xcore\s+)y(\s.*\s)y\s+y(\s+ref1\s.*)$} $line -> a b c]} {
            set line "${a}yc${b}o1 o2$c"; incr n
        } elseif {[regexp {^\.include\s+wires\.spice} $line]} {
            set line ".include [file join $penmix::root spice wires.spice]"; incr n
        } elseif {[regexp {^\.ends penmix} $line]} {
            set line ".ends penmix_y"; incr n
        }
        lappend out $line
    }
    if {$n != 4} { penmix::fail "blocks: spice/penmix.spice's subckt, core instance, wires or end not found once each" }
    set fh [open [file join $penmix::root benches fixture.spice]]; set fx [read $fh]; close $fh
    if {[regsub -all -line {^(Xdut\s.*\s)penmix\s*$} $fx {\1y yc o1 o2 z1 z2 penmix_y} fx] != 1} {
        penmix::fail "blocks: benches/fixture.spice's Xdut line not found once"
    }
    lassign [lindex $pairs 0] c1 c2
    set d "PENMIX loaded blocks: the filter in band-pass with y held for AC\n"
    append d ".include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n[join $out \n]\n"
    append d ".param c1=$c1 c2=$c2 mode=1 vin_pk=0 fin=0\n$fx\n"
    append d ".include [file join $penmix::root benches codes.spice]\n"
    # y sensors, hold, z currents
    append d "Vsy y yc 0\nVso1 y o1 0\nVso2 y o2 0\nVhy hy 0 dc 0 ac 0\nChy y hy 1m\nIjz1 0 z1 dc 0 ac 0\nIjz2 0 z2 dc 0 ac 0\n"
    append d ".control\nset filetype=binary\n$control\n.endc\n.end\n"
    return $d
}

# loaded blocks, three excitations
proc blocks::loaded {pairs} {
    set control ""
    set i 0
    foreach pr $pairs {
        lassign $pr c1 c2
        append control "alterparam c1 = $c1\nalterparam c2 = $c2\nreset\nalter @vsrc\[acmag\] = 0\n"
        foreach exc {y z1 z2} {
            append control "alter @vhy\[acmag\] = [expr {$exc eq "y"}]\n"
            append control "alter @ijz1\[acmag\] = [expr {$exc eq "z1"}]\n"
            append control "alter @ijz2\[acmag\] = [expr {$exc eq "z2"}]\n"
            append control "ac lin 47 1e6 24e6\n"
            append control "write ld_${i}_$exc.raw v(y) v(xdut.x) v(z1) v(z2) v(xdut.ref1) v(xdut.vcm) i(vsy) i(vso1) i(vso2)\n"
        }
        incr i
    }
    penmix::run loaded [blocks::loaded_deck $pairs $control]
    set out [dict create]
    set i 0
    foreach pr $pairs {
        foreach exc {y z1 z2} {
            set f [file join $penmix::workdir ld_${i}_$exc.raw]
            if {[catch {raw::read $f} plots]} { penmix::fail $plots }
            set p [lindex $plots 0]
            set fs [raw::scale $p]
            if {[llength $fs] != 47} { penmix::fail "$f holds [llength $fs] frequencies, not 47" }
            dict set out f $fs
            foreach v [raw::names $p] {
                if {$v eq "frequency"} continue
                dict set out [join $pr ,] $exc [string tolower $v] [raw::complex $p $v]
            }
        }
        incr i
    }
    return $out
}
