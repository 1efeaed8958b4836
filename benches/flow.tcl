set root [pwd]
set work [file join $root build flow]
set res [file join $work results sky130hd modedec base]
set rep [file join $work reports sky130hd modedec base]
set log [file join $work logs sky130hd modedec base]

proc fail {msg} { puts stderr "flow: $msg"; exit 1 }
proc slurp {path} {
    if {![file readable $path]} { fail "missing $path" }
    set fh [open $path]; set t [read $fh]; close $fh; return $t
}

foreach v {FLOW_HOME PDK_ROOT} { if {![info exists env($v)]} { fail "$v is not set" } }
file delete -force $work
file mkdir $work
set env(TMPDIR) /tmp
set env(NUM_CORES) 2
set t0 [clock seconds]
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
        >& [file join $work make.log]}]} {
    puts stderr [exec tail -20 [file join $work make.log]]
    fail "the ORFS flow failed; see build/flow/make.log"
}
puts "flow_minutes = [format %.2f [expr {([clock seconds] - $t0) / 60.0}]]"

# slack at each corner alone
set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set setup {}; set hold {}; set antenna {}
foreach {corner lib} [list slow sky130_fd_sc_hd__ss_n40C_1v60.lib fast sky130_fd_sc_hd__ff_100C_1v95.lib] {
    set env(FLOW_RESULTS) $res
    set env(FLOW_SDC) [file join $root flow modedec.sdc]
    set env(FLOW_LIB) [file join $kit $lib]
    if {$corner eq "slow"} { set env(FLOW_GATES) [file join $work modedec_gates.v] } else { unset -nocomplain env(FLOW_GATES) }
    set out [file join $work sta_$corner.log]
    if {[catch {exec openroad -exit -no_init [file join $root scripts flow_sta.tcl] >& $out}]} {
        puts stderr [exec tail -20 $out]
        fail "the $corner report failed; see build/flow/sta_$corner.log"
    }
    set text [slurp $out]
    foreach name {setup_slack_ns hold_slack_ns antenna_violations} var {setup hold antenna} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> v] || ![string is double -strict $v]} {
            fail "no $name in the $corner report (build/flow/sta_$corner.log)"
        }
        lappend $var $v
    }
    foreach name {setup_slack_ns hold_slack_ns} v [list [lindex $setup end] [lindex $hold end]] {
        puts "${name}_$corner = $v"
    }
}

# routing DRC: the detailed router's last count, and its report's markers (an empty report is clean)
set route [slurp [file join $log 5_2_route.log]]
set counts [regexp -all -inline -line {Number of violations = (\d+)} $route]
if {[llength $counts] == 0} { fail "no violation count in the router's log" }
set drc [lindex $counts end]
set markers [regexp -all -line {^\s*violation type:} [slurp [file join $rep 5_route_drc.rpt]]]
if {$markers > $drc} { set drc $markers }
set ant [tcl::mathfunc::max {*}$antenna]

puts "route_drc = $drc"
puts "antenna_nets = $ant"
puts "setup_slack_ns = [tcl::mathfunc::min {*}$setup]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}$hold]"
puts "violations = [expr {$drc + $ant}]"
