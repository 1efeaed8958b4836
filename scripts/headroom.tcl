# devices found by walking the netlist under test; HEADROOM_IS1 and HEADROOM_IS2 run given codes untrimmed
source [file join [file dirname [info script]] penmix.tcl]

namespace eval headroom {}

# Subcircuits of a netlist text: dict name -> {ports {..} inst {{name nodes subckt} ...}}.
proc headroom::subckts {text} {
    regsub -all {\n\+} $text { } text
    set subs [dict create]; set cur ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        set toks [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $toks 0] {
            .subckt { set cur [lindex $toks 1]; dict set subs $cur [dict create ports [lrange $toks 2 end] inst {}] }
            .ends { set cur "" }
            x* {
                if {$cur eq ""} { continue }
                set nodes {}
                foreach t [lrange $toks 1 end] { if {[string first = $t] >= 0} break; lappend nodes $t }
                set inst [dict get $subs $cur inst]
                lappend inst [list [lindex $toks 0] [lrange $nodes 0 end-1] [lindex $nodes end]]
                dict set subs $cur inst $inst
            }
        }
    }
    return $subs
}

proc headroom::readfile {path} { set fh [open $path]; set t [read $fh]; close $fh; return $t }

# MOS devices under an instance of subckt `sub` at path `path`: list of {device-name block drain source}.
proc headroom::devices {subs sub path block} {
    set out {}
    foreach i [dict get $subs $sub inst] {
        lassign $i name nodes s
        if {[string match sky130_fd_pr__?fet_* $s]} {
            lassign $nodes d g src
            if {$d eq $src} { continue }
            lappend out [list "m.$path.$name.m$s" $block $d $src $g]
        } elseif {[dict exists $subs $s]} {
            lappend out {*}[headroom::devices $subs $s $path.$name $block]
        }
    }
    return $out
}

penmix::setup
set subs [headroom::subckts "[headroom::readfile [file join $penmix::root spice mccta.spice]]\n[headroom::readfile $::env(SIGNOFF_NETLIST)]"]
foreach need {mccta biasdac} {
    if {![dict exists $subs $need]} { penmix::fail "the netlist has no subcircuit $need" }
}
set devs {}
# the drawn core's extraction is flat: its devices are told apart by the nets they touch
proc headroom::block_of {nodes} {
    foreach n $nodes {
        if {[regexp {^xgm1_|^is1[ag]|^o1$} $n]} { return gm1 }
        if {[regexp {^xgm2_|^is2$|^o2$} $n]} { return gm2 }
    }
    return ccii
}
foreach i [dict get $subs mccta inst] {
    lassign $i name nodes s
    if {[string match sky130_fd_pr__?fet_* $s]} {
        lassign $nodes d g src
        if {$d ne $src} { lappend devs [list "m.xdut.xcore.$name.m$s" [headroom::block_of $nodes] $d $src] }
        continue
    }
    if {![dict exists {ccii 1 ota_gm1 1 ota_gm2 1} $s]} { continue }
    set block [dict get {ccii ccii ota_gm1 gm1 ota_gm2 gm2} $s]
    lappend devs {*}[headroom::devices $subs $s xdut.xcore.$name $block]
}
# the DAC's current sources: units on nb whose drains reach an output, directly or through a drain switch
# (the switches themselves run in triode)
foreach d [headroom::devices $subs biasdac xdut.xdac dac] {
    if {[lindex $d 4] eq "nb" && [regexp {^(is[12]([ag][0-9]*)?|d[12]_[0-9]+)$} [lindex $d 2]]} { lappend devs $d }
}

# HEADROOM_IS1 and HEADROOM_IS2 (both) run the transient at those codes without a trim, for a corner whose
# trim rails; the figures then print trimmed = 0.
if {[info exists ::env(HEADROOM_IS1)] && [info exists ::env(HEADROOM_IS2)]} {
    set c1 $::env(HEADROOM_IS1); set c2 $::env(HEADROOM_IS2); set trimmed 0
    if {![string is integer -strict $c1] || $c1 < 0 || $c1 > 31 || ![string is integer -strict $c2] || $c2 < 0 || $c2 > 15} {
        penmix::fail "HEADROOM_IS1=$c1, HEADROOM_IS2=$c2: codes 0..31 and 0..15"
    }
} else {
    lassign [penmix::trim 12e6 1.0 16 8] c1 c2; set trimmed 1
}
set fin 12e6
set tstop [expr {1.5e-6 + 12.0 / $fin}]
set saves {}
set ctl "tran 0.05n $tstop 1.5u 0.05n\n"
set k 0
foreach d $devs {
    set dev [lindex $d 0]
    append saves ".save @$dev\[vds\] @$dev\[vdsat\] @$dev\[id\]\n"
    append ctl "let hm = abs(@$dev\[vds\]) - abs(@$dev\[vdsat\])\nlet hmin_$k = vecmin(hm)\nlet iavg_$k = mean(abs(@$dev\[id\]))\n"
    append ctl "echo hr $k \$&hmin_$k \$&iavg_$k\n"
    incr k
}
foreach n {y x z1 z2} {
    append saves ".save v(xdut.$n)\n"
    append ctl "let lo = vecmin(v(xdut.$n))\nlet hi = vecmax(v(xdut.$n))\necho sw $n \$&lo \$&hi\n"
}
set log [penmix::run headroom [penmix::deck "headroom, band-pass at IS1 $c1, IS2 $c2, 0.1 V pk at 12 MHz" \
    $c1 $c2 1 $ctl 0.1 $fin $saves]]

set best ""; set bmin Inf
array set blk {}
set seen 0
foreach {- k h i} [regexp -all -inline -line {^hr (\d+) (\S+) (\S+)\s*$} $log] {
    incr seen
    if {![string is double -strict $h] || ![string is double -strict $i]} { penmix::fail "device [lindex $devs $k 0]: no margin read ($h, $i)" }
    # an off DAC unit carries no current and has no saturation to keep
    if {$i < 1e-6} { continue }
    set b [lindex $devs $k 1]
    if {![info exists blk($b)] || $h < $blk($b)} { set blk($b) $h }
    if {$h < $bmin} { set bmin $h; set best [lindex $devs $k 0] }
}
if {$seen != [llength $devs]} { penmix::fail "margins read for $seen of [llength $devs] devices" }
puts "is1_code = $c1"
puts "is2_code = $c2"
puts "trimmed = $trimmed"
puts [format "headroom_mv = %.1f" [expr {1e3 * $bmin}]]
regsub {^m\.xdut\.} $best {} where
regsub {\.msky130_fd_pr__.*$} $where {} where
puts "least margin at $where"
foreach b {ccii gm1 gm2 dac} {
    if {![info exists blk($b)]} { penmix::fail "no conducting device found in $b" }
    puts [format "headroom_%s_mv = %.1f" $b [expr {1e3 * $blk($b)}]]
}
foreach {- n lo hi} [regexp -all -inline -line {^sw (\S+) (\S+) (\S+)\s*$} $log] {
    puts [format "%s_min_v = %.4f" $n $lo]
    puts [format "%s_max_v = %.4f" $n $hi]
    puts [format "%s_swing_mv = %.1f" $n [expr {500.0 * ($hi - $lo)}]]
}
