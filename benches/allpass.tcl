source [file join [file dirname [info script]] .. scripts penmix.tcl]

set f0 12e6
if {[info exists ::env(PENMIX_F0)] && $::env(PENMIX_F0) ne ""} { set f0 $::env(PENMIX_F0) }
if {![string is double -strict $f0] || $f0 <= 0} { penmix::fail "PENMIX_F0=$f0 is not a frequency in Hz" }

penmix::setup
lassign [penmix::trim $f0 1.0 16 8] c1 c2bp
puts "is1_code = $c1"
puts "bp_is2_code = $c2bp"

# start from the band-pass code
set c2 [penmix::ap_trim $c1 [expr {min(13, max(2, $c2bp))}] $f0]
set r [penmix::ap $c1 $c2 $f0]
puts "ap_is2_code = $c2"
puts [format "ap_ripple_db = %.3f" [dict get $r ripple_db]]
puts [format "ap_phase_deg = %.2f" [dict get $r phase_deg]]

# pole q and f0
set b [penmix::bp $c1 $c2]
puts [format "ap_q = %.4f" [dict get $b q]]
puts [format "ap_pole_mhz = %.4f" [expr {[dict get $b f0] / 1e6}]]
