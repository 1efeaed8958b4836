source [file join [file dirname [info script]] .. scripts penmix.tcl]

# headroom devices from the netlist
namespace eval headroom {}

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

# mos devices under an instance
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

# the core's extraction is flat, so its devices are told apart by their nets.
proc headroom::block_of {nodes} {
    foreach n $nodes {
        if {[regexp {^xgm1_|^is1[ag]|^o1$} $n]} { return gm1 }
        if {[regexp {^xgm2_|^is2$|^o2$} $n]} { return gm2 }
    }
    return ccii
}

# devices held in saturation
proc headroom::all {} {
    set subs [headroom::subckts "[headroom::readfile [file join $penmix::root spice mccta.spice]]\n[headroom::readfile $::env(SIGNOFF_NETLIST)]"]
    foreach need {mccta biasdac} {
        if {![dict exists $subs $need]} { penmix::fail "the netlist has no subcircuit $need" }
    }
    set devs {}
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
    # only the dac's units on nb count, as its switches run in triode.
    foreach d [headroom::devices $subs biasdac xdut.xdac dac] {
        if {[lindex $d 4] eq "nb" && [regexp {^(is[12]([ag][0-9]*)?|d[12]_[0-9]+)$} [lindex $d 2]]} { lappend devs $d }
    }
    return $devs
}

penmix::setup
set devs [headroom::all]
lassign [penmix::trim 12e6 1.0 16 8] c1 c2
set r [penmix::bp $c1 $c2]
puts "is1_code = $c1"
puts "is2_code = $c2"
puts [format "f0_mhz = %.4f" [expr {[dict get $r f0] / 1e6}]]
puts [format "q = %.4f" [dict get $r q]]
puts [format "gain_db = %.3f" [dict get $r gain_db]]
# operating point at the trim
dict for {node v} [dict get $r op] { puts [format "op_%s_v = %.4f" $node $v] }

# headroom and mean current
set fin 12e6
set from [expr {$penmix::thd_settle / $fin}]
set to [expr {($penmix::thd_settle + $penmix::thd_nper) / $fin}]
set saves ""; set ctl ""
set k 0
foreach d $devs {
    set dev [lindex $d 0]
    append saves ".save @$dev\[vds\] @$dev\[vdsat\] @$dev\[id\]\n"
    append ctl "let hm_$k = abs(@$dev\[vds\]) - abs(@$dev\[vdsat\])\nlet ia_$k = abs(@$dev\[id\])\n"
    append ctl "meas tran hmin_$k min hm_$k from=$from to=$to\nmeas tran iavg_$k avg ia_$k from=$from to=$to\n"
    append ctl "echo hr $k \$&hmin_$k \$&iavg_$k\n"
    incr k
}
foreach n {y x z1 z2} {
    append saves ".save v(xdut.$n)\n"
    append ctl "meas tran lo_$n min v(xdut.$n) from=$from to=$to\nmeas tran hi_$n max v(xdut.$n) from=$from to=$to\n"
    append ctl "echo sw $n \$&lo_$n \$&hi_$n\n"
}
set thd [penmix::thd $c1 $c2 1 0.1 $fin $saves $ctl log]
puts [format "thd_pct = %.4f" $thd]

set best ""; set bmin Inf
array set blk {}
set seen 0
foreach {- k h i} [regexp -all -inline -line {^hr (\d+) (\S+) (\S+)\s*$} $log] {
    incr seen
    if {![string is double -strict $h] || ![string is double -strict $i]} { penmix::fail "device [lindex $devs $k 0]: no margin read ($h, $i)" }
    # skip off dac units
    if {$i < 1e-6} { continue }
    set b [lindex $devs $k 1]
    if {![info exists blk($b)] || $h < $blk($b)} { set blk($b) $h }
    if {$h < $bmin} { set bmin $h; set best [lindex $devs $k 0] }
}
if {$seen != [llength $devs]} { penmix::fail "margins read for $seen of [llength $devs] devices" }
puts [format "headroom_mv = %.1f" [expr {1e3 * $bmin}]]
regsub {^m\.xdut\.} $best {} where
regsub {\.msky130_fd_pr__.*$} $where {} where
puts "least margin at $where"
foreach b {ccii gm1 gm2 dac} {
    if {![info exists blk($b)]} { penmix::fail "no conducting device found in $b" }
    puts [format "headroom_%s_mv = %.1f" $b [expr {1e3 * $blk($b)}]]
}
set seen 0
foreach {- n lo hi} [regexp -all -inline -line {^sw (\S+) (\S+) (\S+)\s*$} $log] {
    incr seen
    if {![string is double -strict $lo] || ![string is double -strict $hi]} { penmix::fail "$n: no swing read ($lo, $hi)" }
    puts [format "%s_min_v = %.4f" $n $lo]
    puts [format "%s_max_v = %.4f" $n $hi]
    puts [format "%s_swing_mv = %.1f" $n [expr {500.0 * ($hi - $lo)}]]
}
if {$seen != 4} { penmix::fail "swings read for $seen of 4 nodes" }

set vn [penmix::noise $c1 $c2 1]
puts [format "vn_uvrms = %.2f" $vn]
# noise share per block
dict for {b v} [penmix::noise_shares $c1 $c2 1] { puts [format "vn_%s_uvrms = %.2f" $b $v] }
