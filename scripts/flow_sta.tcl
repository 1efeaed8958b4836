set res $::env(FLOW_RESULTS)
read_db $res/6_final.odb
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
read_spef $res/6_final.spef
# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every output must be timed: a port with no constrained path fails the report
foreach port [get_ports -filter "direction == output"] {
    foreach kind {max min} {
        if {[llength [find_timing_paths -to $port -path_delay $kind]] == 0} {
            puts stderr "flow_sta: no constrained $kind path to [get_full_name $port]"
            exit 1
        }
    }
}
set setup [worst_slack -max]
set hold [worst_slack -min]
if {abs($setup) > 1e6 || abs($hold) > 1e6} {
    puts stderr "flow_sta: no constrained path (worst slacks $setup, $hold)"
    exit 1
}
report_checks -path_delay min_max -digits 3
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "antenna_violations = [check_antennas]"

# gate netlist without fill cells
if {[info exists ::env(FLOW_GATES)]} {
    set fill {}
    foreach lib [[ord::get_db] getLibs] {
        foreach master [$lib getMasters] {
            if {[string match *__fill_* [$master getName]]} { lappend fill [$master getName] }
        }
    }
    write_verilog -remove_cells $fill $::env(FLOW_GATES)
}
