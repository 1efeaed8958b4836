# tuned.tcl: the `tuned` bench. Trims the band-pass on the netlist under test, IS1 first for f0 = 12 MHz,
# then IS2 for Q = 1, and measures at the codes found: f0 and Q (AC), THD at 12 MHz for 200 mV peak-to-peak
# from 50 ohm (transient) and the output noise from 100 kHz to 100 MHz (.noise).
# Prints: is1_code, is2_code, f0_mhz, q, thd_pct, vn_uvrms (and gain_db, the operating point op_NODE_v, and
# each block's noise share vn_BLOCK_uvrms). Rows f0_tuned, q_tuned, thd, noise.
# Exits non-zero when a simulation fails, a figure can't be measured, or a trim rails at an end of its range.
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
# DR7: the operating point these figures rely on.
dict for {node v} [dict get $r op] { puts [format "op_%s_v = %.4f" $node $v] }
puts [format "thd_pct = %.4f" $thd]
puts [format "vn_uvrms = %.2f" $vn]
# DR9: each block's share of that noise, summed in power.
dict for {b v} [penmix::noise_shares $c1 $c2 1] { puts [format "vn_%s_uvrms = %.2f" $b $v] }
