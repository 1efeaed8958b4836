drc off
snap internal
cd $::env(OUT)
load mccta -force

proc u {v} { return [expr {round($v / 0.005)}] }
proc bx {x0 y0 x1 y1} { box [u $x0] [u $y0] [u $x1] [u $y1] }
proc rect {layer x0 y0 x1 y1} { bx $x0 $y0 $x1 $y1; paint $layer }
proc via1 {x y} { bx [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]; sky130::via1_draw }
proc via2 {x y} { bx [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]; sky130::via2_draw }
proc mcon {x y} { bx [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]; sky130::mcon_draw }

# device rectangles from its file
proc shapes {def} {
    writeall force $def
    set fh [open $def.mag]; set text [read $fh]; close $fh
    set layer ""; set r [dict create]
    foreach l [split $text \n] {
        if {[regexp {^<< (\S+) >>} $l -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]} {
            dict lappend r $layer [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
        }
    }
    return $r
}

set ::n 0
set ::pins {}
# one device at x y
proc device {model params nets x y} {
    incr ::n
    bx $x $y $x $y
    magic::gencell sky130::$model d$::n {*}$params
    set rs [shapes [instance list celldef d$::n]]
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    dict for {l qs} $rs {
        if {$l eq "checkpaint"} continue
        foreach q $qs {
            lassign $q a b c d
            set x0 [expr {min($x0,$a)}]; set y0 [expr {min($y0,$b)}]; set x1 [expr {max($x1,$c)}]; set y1 [expr {max($y1,$d)}]
        }
    }
    set dx [expr {$x - $x0}]; set dy [expr {$y - $y0}]
    if {[string match *res_* $model]} {
        lassign $nets a b
        set ends [lsort -real -index 1 [dict get $rs xpolycontact]]
        lassign [lindex $ends 0] p0 q0 p1 q1
        lappend ::pins [list $a bot [expr {($p0+$p1)/2 + $dx}] [expr {$q0 + $dy}]]
        lassign [lindex $ends end] p0 q0 p1 q1
        lappend ::pins [list $b top [expr {($p0+$p1)/2 + $dx}] [expr {$q1 + $dy}]]
    } else {
        lassign $nets d g s
        set sd {}
        foreach l {ndiffc pdiffc} {
            if {![dict exists $rs $l]} continue
            foreach q [dict get $rs $l] { lappend sd [list [expr {([lindex $q 0]+[lindex $q 2])/2 + $dx}] [expr {[lindex $q 1] + $dy}]] }
        }
        set i 0
        foreach q [lsort -real -index 0 $sd] {
            lappend ::pins [list [expr {$i % 2 ? $d : $s}] bot {*}$q]
            incr i
        }
        foreach q [dict get $rs polycont] {
            lassign $q a b c e
            lappend ::pins [list $g top [expr {($a+$c)/2 + $dx}] [expr {$e + $dy}]]
        }
    }
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# metal3 spines, one a net
set ::spine_x0 0
set ::spine_next 0
set ::spines [dict create]
proc spine {net {w 0.4}} {
    if {![dict exists $::spines $net]} {
        if {$net in {vdd vss}} { set w 2.0 }
        set x [expr {$::spine_x0 + $::spine_next + $w / 2}]
        set ::spine_next [expr {$::spine_next + $w + 0.3}]
        dict set ::spines $net [list $x $w 1e9 -1e9]
    }
    return [lindex [dict get $::spines $net] 0]
}
proc spine_touch {net y} {
    lassign [dict get $::spines $net] x w lo hi
    dict set ::spines $net [list $x $w [expr {min($lo,$y)}] [expr {max($hi,$y)}]]
}

# band of parts in rings
proc band {y parts} {
    set low {}
    set deep 0.9
    foreach part $parts {
        lassign $part well body x0 units
        if {$body ni $low} { lappend low $body }
        if {$well eq "iso"} { set deep 2.6; if {"vdd" ni $low} { lappend low vdd } }
        foreach un $units {
            set nets [lindex $un 2]
            foreach net [expr {[llength $nets] == 3 ? [list [lindex $nets 0] [lindex $nets 2]] : [lrange $nets 0 0]}] {
                if {$net ni $low} { lappend low $net }
            }
        }
    }
    set ty [dict create]
    set k 0
    foreach net [lreverse $low] { dict set ty bot,$net [expr {$y + 0.6 * $k}]; incr k }
    set ry0 [expr {$y + 0.6 * ($k - 1) + $deep}]
    set yd [expr {$ry0 + 0.8}]
    set ::pins {}
    set top $yd
    set spans {}
    foreach part $parts {
        lassign $part well body x0 units
        # part given by its end
        set at [expr {[llength $x0] == 2 ? 0 : $x0}]
        set x $at
        set first [expr {$::n + 1}]
        set p0 [llength $::pins]
        foreach un $units {
            lassign $un model params nets
            lassign [device $model $params $nets $x $yd] w h
            set x [expr {$x + $w + 0.6}]
            set top [expr {max($top, $yd + $h)}]
        }
        set x1 [expr {$x - 0.6}]
        if {[llength $x0] == 2} {
            set dx [expr {[lindex $x0 1] - $x1}]
            for {set i $first} {$i <= $::n} {incr i} { select cell d$i; move e [u $dx]i }
            select clear
            for {set i $p0} {$i < [llength $::pins]} {incr i} {
                lset ::pins $i 2 [expr {[lindex $::pins $i 2] + $dx}]
            }
            set at [expr {$at + $dx}]; set x1 [expr {$x1 + $dx}]
        }
        lappend spans [list $at $x1]
    }
    set ry1 [expr {$top + 0.8}]
    foreach part $parts span $spans {
        lassign $part well body
        lassign $span x0 x1
        set rx0 [expr {$x0 - 0.8}]; set rx1 [expr {$x1 + 0.8}]
        bx $rx0 $ry0 $rx1 $ry1
        switch $well {
            n { sky130::subconn_guard_draw }
            p { sky130::nwell_draw }
            iso {
                sky130::subconn_guard_draw
                bx [expr {$rx0 - 1.6}] [expr {$ry0 - 1.6}] [expr {$rx1 + 1.6}] [expr {$ry1 + 1.6}]
                sky130::deep_nwell_draw
                foreach cx [list [expr {$rx0 - 1.2}] [expr {$rx1 + 1.2}]] {
                    mcon $cx [expr {$ry0 - 1.63}]
                    lappend ::pins [list vdd bot $cx [expr {$ry0 - 1.63}]]
                }
            }
        }
        foreach cx [list [expr {$rx0 + 0.3}] [expr {$rx1 - 0.3}]] {
            mcon $cx $ry0
            lappend ::pins [list $body bot $cx $ry0]
        }
    }
    set k 0
    foreach p $::pins {
        lassign $p net side
        if {$side eq "top" && ![dict exists $ty top,$net]} { dict set ty top,$net [expr {$ry1 + 0.9 + 0.6 * $k}]; incr k }
    }
    set xs [dict create]
    foreach p $::pins {
        lassign $p net side px py
        set t [dict get $ty $side,$net]
        if {$side eq "bot"} { rect metal1 [expr {$px-0.115}] [expr {$t-0.18}] [expr {$px+0.115}] [expr {$py+0.1}] } \
        else { rect metal1 [expr {$px-0.115}] [expr {$py-0.1}] [expr {$px+0.115}] [expr {$t+0.18}] }
        via1 $px $t
        dict lappend xs $side,$net $px
    }
    dict for {key pxs} $xs {
        set net [lindex [split $key ,] 1]
        set t [dict get $ty $key]
        set sx [spine $net]
        rect metal2 [expr {min($sx, [tcl::mathfunc::min {*}$pxs]) - 0.18}] [expr {$t - 0.18}] \
            [expr {max($sx, [tcl::mathfunc::max {*}$pxs]) + 0.18}] [expr {$t + 0.18}]
        via2 $sx $t
        spine_touch $net $t
    }
    return [expr {$ry1 + 0.9 + 0.6 * ($k - 1) + 1.5}]
}

# mim capacitor strapped to spines
proc mim {w l top bot x y} {
    incr ::n
    bx $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 d$::n w $w l $l m 1
    set rs [shapes [instance list celldef d$::n]]
    set x0 1e9; set y0 1e9; set y1 -1e9
    dict for {lay qs} $rs {
        if {$lay eq "checkpaint"} continue
        foreach q $qs { set x0 [expr {min($x0,[lindex $q 0])}]; set y0 [expr {min($y0,[lindex $q 1])}]; set y1 [expr {max($y1,[lindex $q 3])}] }
    }
    set dx [expr {$x - $x0}]; set dy [expr {$y - $y0}]
    lassign [lindex [dict get $rs mimcapcontact] 0] a b c d
    set ym [expr {($b + $d) / 2 + $dy}]
    set sx [spine $top]
    rect metal4 [expr {$sx - 0.2}] [expr {$ym - 0.2}] [expr {$a + $dx + 0.3}] [expr {$ym + 0.2}]
    bx [expr {$sx - 0.16}] [expr {$ym - 0.16}] [expr {$sx + 0.16}] [expr {$ym + 0.16}]; sky130::via3_draw
    spine_touch $top $ym
    lassign [lindex [dict get $rs via3] 0] a b c d
    set xb [expr {($a + $c) / 2 + $dx}]
    set yt [expr {$y1 + $dy + 1.2}]
    set sx [spine $bot]
    rect metal4 [expr {$xb - 0.2}] [expr {$b + $dy}] [expr {$xb + 0.2}] [expr {$yt + 0.2}]
    rect metal4 [expr {$sx - 0.2}] [expr {$yt - 0.2}] [expr {$xb + 0.2}] [expr {$yt + 0.2}]
    bx [expr {$sx - 0.16}] [expr {$yt - 0.16}] [expr {$sx + 0.16}] [expr {$yt + 0.16}]; sky130::via3_draw
    spine_touch $bot $yt
}

proc spines_draw {ports} {
    dict for {net s} $::spines {
        lassign $s x w lo hi
        if {$hi - $lo < 1.0} { set hi [expr {$lo + 1.0}] }
        rect metal3 [expr {$x - $w/2}] [expr {$lo - 0.3}] [expr {$x + $w/2}] [expr {$hi + 0.3}]
        if {$net in $ports} {
            bx [expr {$x - 0.2}] [expr {$hi - 0.1}] [expr {$x + 0.2}] [expr {$hi + 0.3}]
            label $net c metal3
        }
    }
}

# each device is split into these units, which the extraction merges again
proc mos {model w l nf nets} {
    list sky130_fd_pr__$model [list w [expr {$w / double($nf)}] l $l nf $nf m 1 guard 0 topc 1 botc 0 full_metal 1] $nets
}
proc n  {w l nf nets} { mos nfet_01v8     $w $l $nf $nets }
proc nl {w l nf nets} { mos nfet_01v8_lvt $w $l $nf $nets }
proc p  {w l nf nets} { mos pfet_01v8     $w $l $nf $nets }
proc pl {w l nf nets} { mos pfet_01v8_lvt $w $l $nf $nets }
proc r  {w l nets} { list sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] [list w $w l $l m 1 nx 1 guard 0] $nets }
proc times {k args} { set l {}; for {set i 0} {$i < $k} {incr i} { lappend l {*}$args }; return $l }

set ports {y x xf z1 z2 z3 o1 o2 ref1 ref2 is1a is1g4 is1g3 is1g2 is1g1 is1g0 is2 nb pb vdd vss}
set ::spine_x0 82
set left [list end [expr {$::spine_x0 - 3}]]
set right [expr {$::spine_x0 + 44}]

set dn [n 10 1 1 {vss vss vss}]
set t  [n 40 1 4 {tl nb vss}]
set dp [p 20 1 1 {vdd vdd vdd}]
set sx [p 40 1 2 {bx pbl spx}]; set s1 [p 40 1 2 {z1 pbl sp1}]; set s2 [p 40 1 2 {b2 pbl sp2}]; set s3 [p 40 1 2 {b3 pbl sp3}]
set da [nl 10 1 1 {vss vss vss}]
set ma [nl 10 1 1 {d1 xf tl}]; set mb [nl 10 1 1 {g y tl}]
set dq [pl 20 0.35 1 {vdd vdd vdd}]
set qx [pl 40 0.35 2 {x vcp2 bx}]; set q2 [pl 40 0.35 2 {z2 vcp2 b2}]; set q3 [pl 40 0.35 2 {z3 vcp2 b3}]
set la [pl 3 1 1 {d1 d1 vdd}]; set lb [pl 3 1 1 {g d1 vdd}]
set ds [n 15 1 1 {vss vss vss}]
set kx [n 15 1 1 {ax g snx}]; set k1 [n 15 1 1 {a1 g sn1}]; set k2 [n 15 1 1 {a2 g sn2}]; set k3 [n 15 1 1 {a3 g sn3}]
set dc [n 12 0.35 1 {vss vss vss}]
set cx [n 12 0.35 1 {x vcn ax}]; set c1 [n 12 0.35 1 {z1 vcn a1}]; set c2 [n 12 0.35 1 {z2 vcn a2}]; set c3 [n 12 0.35 1 {z3 vcn a3}]

# via3-wide spines for mim nets
foreach net {vss g snx sn1 sn2 sn3 gc} { spine $net 0.5 }

# ccii rows
set y 0
set y [band $y [list [list n vss $left [list $dn {*}[times 5 $t] [n 40 1 4 {vcp2 nb vss}] [n 40 1 4 {pbl nb vss}] {*}[times 5 $t] $dn]] \
    [list p vdd $right [list $dp {*}[times 5 $sx $s1 $s2 $s3] $dp]]]]
set y [band $y [list [list n vss $left [list $da $ma $mb $mb $ma $da]] \
    [list p vdd $right [list $dq $qx $q2 $q3 $q3 $q2 $qx $la $lb $lb $la [pl 8 0.35 1 {pbl vcp2 br}] [pl 8 1 1 {vcp2 vcp2 sq}] $dq]]]]
set y [band $y [list [list n vss $left [list $ds $kx $k1 $k2 $k3 $k3 $k2 $k1 $kx $ds]] \
    [list p vdd $right [list $dp {*}[times 5 $s3 $s2 $s1 $sx] $dp]]]]
set y [band $y [list [list n vss $left [list $dc $cx $c1 $c2 $c3 $c3 $c2 $c1 $cx $dc [n 1 4 1 {vcn vcn sbn}] [n 20 10 2 {vss vcn vss}]]] \
    [list p vdd $right [list $dp [p 40 1 4 {br pbl sr}] [p 20 1 2 {vcn pb vdd}] [p 20 10 2 {vdd vcp2 vdd}] $dp]]]]

# gm1 slices, mirrored rows
set gw 0.9; set gl 2
proc slice {tail side} {
    global gw gl
    set pu [nl $gw $gl 1 [list g1n ref1 $tail]]
    set nu [nl $gw $gl 1 [list o1 z1 $tail]]
    if {$side eq "l"} { return [list $pu $nu] } else { return [list $nu $pu] }
}
set dg [nl $gw $gl 1 {vss vss vss}]
set rows {}
foreach {half mid} {
    {is1g4 is1a is1g3 is1g4 is1g1} is1g0
    {is1g4 is1g2 is1g3 is1a is1g4} {}
    {is1g4 is1a is1g3 is1g2 is1g4} {}
    {is1g4 is1a is1g3 is1g4} {}
} {
    set units {}
    foreach t $half { lappend units {*}[slice $t l] }
    if {$mid ne ""} { lappend units [nl $gw $gl 1 [list g1n ref1 $mid]] [nl $gw $gl 1 [list o1 z1 $mid]] }
    foreach t [lreverse $half] { lappend units {*}[slice $t r] }
    set pad [expr {(22 - [llength $units]) / 2 + 1}]
    lappend rows [list {*}[times $pad $dg] {*}$units {*}[times $pad $dg]]
}
set y [band $y [list [list n vss $left [lindex $rows 1]] [list n vss $right [lindex $rows 0]]]]
set y [band $y [list [list n vss $left [lindex $rows 3]] [list n vss $right [lindex $rows 2]]]]

# resistors, ota loads, gm2
set rn {2.85 6.96}; set rp {2.85 16.3}
set dl [pl 6 1 1 {vdd vdd vdd}]
set ha [pl 7 0.5 1 {g1n g1n vdd}]; set hb [pl 7 0.5 1 {o1 g1n vdd}]
set ja [pl 6 1 1 {g2n g2n vdd}]; set jb [pl 6 1 1 {o2 g2n vdd}]
set y [band $y [list [list n vss $left [list [r {*}$rn {vss snx}] [r {*}$rn {vss sn1}] [r {*}$rn {vss sn2}] [r {*}$rn {vss sn3}] \
    [r {*}$rp {spx vdd}] [r {*}$rp {sp1 vdd}] [r {*}$rp {sp2 vdd}] [r {*}$rp {sp3 vdd}] \
    [r 0.69 11.205 {vss sbnm}] [r 0.69 11.205 {sbnm sbn}] [r 0.69 20.675 {sq sqm}] [r 0.69 20.675 {sqm vdd}] \
    [r 0.69 20.675 {sr srm}] [r 0.69 20.675 {srm vdd}] [r 0.69 5.25 {gc g}]]] \
    [list p vdd $right [list $dl $ha $hb $hb $ha $ja $jb $jb $ja $dl]]]]
set di [nl 9.5 2 1 {is2 is2 is2}]
set ia [nl 9.5 2 1 {g2n ref2 is2}]; set ib [nl 9.5 2 1 {o2 z2 is2}]
set y [band [expr {$y + 1}] [list [list iso is2 [expr {$right + 2}] [list $di $ia $ib $ib $ia $di]]]]

# mim capacitors over the sources
set yc 4
foreach {net w} {snx 12 sn1 12 sn2 12 sn3 12 g 4.2 gc 10} {
    mim $w $w $net vss [expr {$right + 50}] $yc
    set yc [expr {$yc + $w + 5}]
}

if {$::spine_next > 42} { error "the spines need [format %.1f $::spine_next] um, more than the 42 um left for them" }
spines_draw $ports
save mccta
quit -noprompt
