source [file join [file dirname [info script]] .. scripts model.tcl]

penmix::setup
set p [model::measure_core]
foreach k {alpha1 alpha2 beta tp_b tz_b tp_a tz_a rx lx gx cx cy gyx gz1 cz1 gz2 cz2 gr1 cr1 ron1 ron2 ron3 zo out_gain out_tau} {
    puts [format "%s = %.6g" $k [dict get $p $k]]
}
dict for {n v} [dict get $p ops] { puts [format "op_%s_v = %.4f" $n $v] }
