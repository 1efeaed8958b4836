source [file join [file dirname [info script]] model.tcl]

penmix::setup
set p [model::measure_and_fit]
set pv [model::passive_values]
foreach k {beta rx lx gx cx alpha1 alpha2 tp_b tz_b tp_a tz_a gyx cy gz1 cz1 gz2 cz2 ron1 ron2 ron3 zo out_gain out_tau} {
    puts [format "%s = %.6g" $k [dict get $p $k]]
}
dict for {c r} [dict get $p tab1] { dict for {q v} $r { puts [format "gm1_%s_c%d = %.6g" $q $c $v] } }
dict for {c r} [dict get $p tab2] { dict for {q v} $r { puts [format "gm2_%s_c%d = %.6g" $q $c $v] } }
dict for {k v} $pv { puts [format "kit_%s = %.6g" $k $v] }

# calibrated at the mid codes; then the transistors' trim, and the model against them at the tuned codes and
# the code ends
set ref [penmix::bp {*}$model::mid]
set p [model::calibrate $p [dict get $ref f0] [dict get $ref q]]
puts [format "d1 = %.4g" [dict get $p d1]]
puts [format "d2 = %.4g" [dict get $p d2]]
lassign [penmix::trim 12e6 1.0 16 8] t1 t2
set pairs [list [list $t1 $t2] {0 0} {0 15} {31 0} {31 15}]
set mod [model::bp $p $pairs]
set worst -1
foreach pr $pairs m $mod {
    lassign $pr c1 c2
    set r [penmix::bp $c1 $c2]
    if {[dict get $m f0] eq "none"} { penmix::fail "the model has no f0 at IS1 $c1, IS2 $c2: [dict get $m why]" }
    set e [expr {abs([dict get $m f0] / [dict get $r f0] - 1) * 100}]
    set eq [model::equations $p $pv $c1 $c2]
    puts stderr [format "model: IS1 %2d IS2 %2d  transistors f0 %.4f MHz Q %.3f | model f0 %.4f MHz Q %.3f (%.2f %%) | equations f0 %.4f Q %.3f" \
        $c1 $c2 [expr {[dict get $r f0]/1e6}] [dict get $r q] [expr {[dict get $m f0]/1e6}] [dict get $m q] $e \
        [expr {[dict get $eq f0]/1e6}] [dict get $eq q]]
    if {$e > $worst} { set worst $e; set where $pr }
    if {$pr eq [list $t1 $t2]} {
        set eqf [expr {abs([dict get $eq f0] / [dict get $r f0] - 1) * 100}]
        set eqq [expr {abs([dict get $eq q] / [dict get $r q] - 1) * 100}]
        set mq [expr {abs([dict get $m q] / [dict get $r q] - 1) * 100}]
    }
}
puts "is1_code = $t1"
puts "is2_code = $t2"
puts [format "f0_err_pct = %.3f" $worst]
puts "f0_err_is1 = [lindex $where 0]"
puts "f0_err_is2 = [lindex $where 1]"
puts [format "q_err_tuned_pct = %.3f" $mq]
# the non-ideal pole and Q equations at the tuned codes against the transistors
puts [format "eq_f0_err_pct = %.3f" $eqf]
puts [format "eq_q_err_pct = %.3f" $eqq]
