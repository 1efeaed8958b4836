namespace eval meas {}
set ::meas::dir [file dirname [file normalize [info script]]]
source [file join $::meas::dir raw.tcl]
source [file join $::meas::dir bp.tcl]
source [file join $::meas::dir thd.tcl]

# first plot holding the vector
proc meas::FindPlot {path plots vector kind} {
    set seen {}
    foreach p $plots {
        if {[catch {raw::vector $p $vector}]} continue
        set scale [lindex [dict get $p types] 0]
        if {$kind eq "ac" && [dict get $p complex]} { return $p }
        if {$kind eq "tran" && ![dict get $p complex] && $scale eq "time"} { return $p }
        lappend seen "'[dict get $p plotname]'"
    }
    set what [expr {$kind eq "ac" ? "complex (AC)" : "transient"}]
    if {[llength $seen]} {
        refuse "$path: no $what plot holds $vector (it is in [join $seen {, }], which is not\
            complex or not a transient as needed)"
    }
    refuse "$path: no plot holds $vector ([join [lmap p $plots {dict get $p plotname}] {, }]:\
        [join [lsort -unique [concat {*}[lmap p $plots {dict get $p names}]]] {, }])"
}

# response and its frequencies
proc meas::Response {path vector denom} {
    set plots [raw::read $path]
    set p [FindPlot $path $plots $vector ac]
    set h [raw::complex $p $vector]
    if {$denom ne ""} {
        set h [ratio $h [raw::complex $p $denom]]
    }
    return [list [raw::scale $p] $h]
}

proc meas::bp_file {path vector {denom ""}} {
    lassign [Response $path $vector $denom] f h
    set r [bandpass $f $h]
    dict create f0_mhz [expr {[dict get $r f0] / 1e6}] q [dict get $r q] \
        gain_db [dict get $r gain_db]
}

proc meas::gain_at_file {path vector denom f} {
    lassign [Response $path $vector $denom] fs h
    gain_db_at $fs $h $f
}

proc meas::notch_file {path vector {denom ""}} {
    lassign [Response $path $vector $denom] f h
    set r [notch $f $h]
    dict create f_notch_mhz [expr {[dict get $r f_notch] / 1e6}] depth_db [dict get $r depth_db] \
        q [dict get $r q]
}

proc meas::thd_file {path vector f0 settle nper} {
    set plots [raw::read $path]
    set p [FindPlot $path $plots $vector tran]
    set r [thd [raw::scale $p] [raw::vector $p $vector] $f0 $settle $nper]
    dict create thd_pct [dict get $r thd_pct]
}

proc meas::noise_file {path} {
    dict create vn_uvrms [expr {[noise_total [raw::read $path]] * 1e6}]
}

# command line
proc meas::main {argv} {
    set usage "usage: measure.tcl bp|notch FILE.raw VECTOR ?DENOM? | thd FILE.raw VECTOR F0_HZ\
        SETTLE_S NPER | noise FILE.raw"
    set args [lassign $argv cmd]
    switch -- $cmd {
        bp - notch {
            if {[llength $args] < 2 || [llength $args] > 3} { error $usage }
            set r [${cmd}_file {*}$args]
        }
        thd {
            if {[llength $args] != 5} { error $usage }
            set r [thd_file {*}$args]
        }
        noise {
            if {[llength $args] != 1} { error $usage }
            set r [noise_file {*}$args]
        }
        default { error $usage }
    }
    set out {}
    dict for {k v} $r { lappend out [format "%s = %.6g" $k $v] }
    return [join $out \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {meas::main $::argv} out]} {
        puts stderr "measure [lindex $::argv 0]: $out"
        exit 1
    }
    puts $out
    exit 0
}
