source [file join [file dirname [info script]] .. scripts penmix.tcl]

proc setting {name default pattern} {
    set v $default
    if {[info exists ::env($name)] && $::env($name) ne ""} { set v $::env($name) }
    if {![regexp $pattern $v]} { penmix::fail "$name=$v: choose [string map {^ {} $ {} ( {} ) {} | {, }} $pattern]" }
    return $v
}
set mode [setting PENMIX_MODE bp {^(lp|bp|hp|notch|ap)$}]
set c1 [setting PENMIX_IS1 16 {^([0-9]|[12][0-9]|3[01])$}]
set c2 [setting PENMIX_IS2 8 {^([0-9]|1[0-5])$}]
set m [dict get $penmix::modes $mode]

proc say {line} { puts $line; flush stdout }

penmix::setup
# notch tone below the notch
set fin [expr {$mode eq "notch" ? 1.2e6 : 12e6}]
set r [penmix::bp $c1 $c2]
set f0 [dict get $r f0]
say [format "f0_mhz = %.4f" [expr {$f0 / 1e6}]]
say [format "q = %.4f" [dict get $r q]]
set raw [penmix::ac $c1 $c2 $m]
say [format "gain_f0_db = %.3f" [meas::gain_at_file $raw v(out) v(in) $f0]]
if {$mode eq "ap"} {
    set a [penmix::ap $c1 $c2]
    say [format "ap_ripple_db = %.3f" [dict get $a ripple_db]]
    say [format "ap_phase_deg = %.2f" [dict get $a phase_deg]]
}
say [format "vn_uvrms = %.2f" [penmix::noise $c1 $c2 $m]]
say [format "thd_fin_mhz = %.2f" [expr {$fin / 1e6}]]
say [format "thd_pct = %.4f" [penmix::thd $c1 $c2 $m 0.1 $fin]]
