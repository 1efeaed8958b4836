source [file join [file dirname [info script]] penmix.tcl]

penmix::setup
lassign [penmix::trim 12e6 1.0 16 8] c1 c2
set r [penmix::bp $c1 $c2]
set thd [penmix::thd $c1 $c2 1 0.1 12e6]
set vn [penmix::noise $c1 $c2 1]
puts "is1_code = $c1"
puts "is2_code = $c2"
puts [format "f0_mhz = %.4f" [expr {[dict get $r f0] / 1e6}]]
puts [format "q = %.4f" [dict get $r q]]
puts [format "gain_db = %.3f" [dict get $r gain_db]]
# the operating point these figures rely on
dict for {node v} [dict get $r op] { puts [format "op_%s_v = %.4f" $node $v] }
puts [format "thd_pct = %.4f" $thd]
puts [format "vn_uvrms = %.2f" $vn]
# each block's share of that noise, summed in power
dict for {b v} [penmix::noise_shares $c1 $c2 1] { puts [format "vn_%s_uvrms = %.2f" $b $v] }
