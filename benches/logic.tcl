set root [pwd]
set work [file join $root build logic]
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set checks_per_run 896

proc fail {msg} { puts stderr "logic: $msg"; exit 1 }

proc run {tag sources defines} {
    global work checks_per_run
    set vvp [file join $work $tag.vvp]
    if {[catch {exec iverilog -g2012 {*}$defines -o $vvp tb/modedec_tb.sv {*}$sources 2>@1} msg]} {
        fail "$tag: compile failed: $msg"
    }
    if {[catch {exec vvp -n $vvp} out]} { fail "$tag: run failed: $out" }
    foreach line [split $out \n] { if {[string match FAIL* $line]} { puts "$tag: $line" } }
    if {![regexp -line {^checks = (\d+)$} $out -> checks] || ![regexp -line {^failures = (\d+)$} $out -> n]} {
        fail "$tag: no checks or failures line in the output:\n$out"
    }
    if {$checks != $checks_per_run} { fail "$tag: $checks checks run, $checks_per_run expected" }
    puts "${tag}_failures = $n"
    return $n
}

file mkdir $work
set total [run rtl [list rtl/modedec.sv] {}]
# gate netlist at unit delay
set gates [file join $root netlist modedec.v]
if {![file exists $gates]} { fail "no gate netlist $gates (make flow gates)" }
incr total [run gates [list $gates [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v]] \
    {-DFUNCTIONAL -DUNIT_DELAY=#1}]
puts "failures = $total"
