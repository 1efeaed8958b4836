source [file join [file dirname [info script]] .. scripts penmix.tcl]

proc notch_at {c1 c2} {
    set f0 [dict get [penmix::bp $c1 $c2] f0]
    set name "notch_${c1}_${c2}"
    # the upper pass band is read at 60 MHz or 5 f0, the higher, because ff_cold's mid codes put f0 high
    set top [expr {max(60e6, 5 * $f0)}]
    # decade and fine sweeps
    set ctl "ac dec 200 1e6 $top\nwrite ${name}_dec.raw v(out) v(in)\n"
    append ctl "ac lin 1201 [expr {0.85 * $f0}] [expr {1.15 * $f0}]\nwrite ${name}_fine.raw v(out) v(in)"
    penmix::run $name [penmix::deck "notch AC at IS1 $c1, IS2 $c2" $c1 $c2 3 $ctl]
    set pts [dict create]
    foreach part {dec fine} {
        lassign [meas::Response [file join $penmix::workdir ${name}_$part.raw] v(out) v(in)] fs hs
        foreach f $fs h $hs { dict set pts $f $h }
    }
    set fs {}; set hs {}
    foreach f [lsort -real [dict keys $pts]] { lappend fs $f; lappend hs [dict get $pts $f] }
    if {[catch {meas::notch $fs $hs} n]} { penmix::fail "notch at $c1/$c2: $n" }
    return $n
}

penmix::setup
lassign [penmix::trim 12e6 1.0 16 8] c1 c2
set t [notch_at $c1 $c2]
set m [notch_at 16 8]
puts "is1_code = $c1"
puts "is2_code = $c2"
puts [format "notch_depth_db = %.2f" [dict get $t depth_db]]
puts [format "notch_f_mhz = %.4f" [expr {[dict get $t f_notch] / 1e6}]]
puts [format "notch_depth_mid_db = %.2f" [dict get $m depth_db]]
puts [format "notch_f_mid_mhz = %.4f" [expr {[dict get $m f_notch] / 1e6}]]
