set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv run src
if {$run eq ""} { puts stderr "usage: tclsh scripts/datasheet.tcl RUN-NAME \[build/signoff/penmix/spec\]"; exit 2 }
if {$src eq ""} { set src [file join $root build signoff penmix spec] }
set corners {tt ss ff ss_hot ff_cold}

proc fail {msg} { puts stderr "datasheet: $msg"; exit 1 }
proc slurp {f} {
    if {![file readable $f]} { fail "can't read $f" }
    set fh [open $f]; set t [read $fh]; close $fh; return $t
}

# rows in file order
set order {}
foreach f {signoff/penmix.limits.toml signoff/penmix.toml} {
    foreach block [lrange [split [regsub -all {\n\[\[spec\]\]\n} "\n[slurp [file join $root $f]]" "\x01"] "\x01"] 1 end] {
        set r [dict create min "" max "" unit "" stretch 0 corners $corners]
        foreach line [split $block \n] {
            if {[regexp {^\[} $line]} break
            if {[regexp {^(\w+)\s*=\s*(.*)$} $line -> k v]} {
                set v [string trim $v]
                switch $k {
                    name - unit - figure { dict set r $k [string trim $v {"}] }
                    min - max { dict set r $k $v }
                    stretch { dict set r stretch [expr {$v eq "true"}] }
                    corners { dict set r corners [regsub -all {[\[\]",]} $v " "] }
                    samples { dict set r corners tt }
                }
            }
        }
        if {![dict exists $r name]} { fail "a \[\[spec\]\] in $f has no name" }
        lappend order [dict get $r name]
        dict set r locked [string match *limits* $f]
        set rows([dict get $r name]) $r
    }
}

# figures of the run
set vals [dict create]
package require csv
set notes [dict create]
foreach line [lrange [split [string trim [slurp [file join $src values.csv]]] \n] 1 end] {
    lassign [csv::split $line] row where value unit netlist
    # statistic over samples
    if {[regexp {^(\w+), (.*)$} $where -> c what]} { set where $c; dict set notes $row $what }
    # worst sample for the row
    if {[regexp {^(\w+) sample (\d+)$} $where -> c k]} { dict lappend samples $row,$c [list $k $value]; continue }
    dict set vals $row $where $value
}
if {[info exists samples]} {
    dict for {key list} $samples {
        lassign [split $key ,] row c
        if {![info exists rows($row)]} { fail "values.csv has samples of $row, no row of the configuration" }
        set down [expr {[dict get $rows($row) min] ne ""}]
        set worst [lindex [lsort -real -index 1 [expr {$down ? "-increasing" : "-decreasing"}] $list] 0]
        dict set vals $row $c [lindex $worst 1]
        dict set notes $row "worst of [llength $list] samples, sample [lindex $worst 0]"
    }
}
if {![dict size $vals]} { fail "$src/values.csv holds no figure" }

# origin of a figure
proc origin {figure} {
    # transistors at the codes the model sets
    if {$figure eq "model.thd_tune_pct"} { return "extraction at the model's codes" }
    set bench [lindex [split $figure .] 0]
    switch -glob $bench {
        model { return "model against extraction" }
        logic { return "RTL and gate netlist (Icarus)" }
        flow { return "routed decoder (OpenROAD)" }
        blk_* - dac_mm { return "block schematic" }
        default { return "extraction" }
    }
}
proc limit {r} {
    set u [dict get $r unit]
    set lo [dict get $r min]; set hi [dict get $r max]
    if {$lo ne "" && $hi ne ""} { return [string trim "$lo to $hi $u"] }
    if {$lo ne ""} { return [string trim "at least $lo $u"] }
    if {$hi ne ""} { return [string trim "at most $hi $u"] }
    return "reported"
}
proc fmt {v} {
    if {![string is double -strict $v]} { return $v }
    if {$v == 0} { return 0 }
    if {$v == round($v) && abs($v) < 1e6} { return [format %d [expr {round($v)}]] }
    set a [expr {abs($v)}]
    if {$a >= 100} { return [format %.1f $v] }
    if {$a >= 10} { return [format %.2f $v] }
    if {$a >= 0.01} { return [format %.3f $v] }
    return [format %.3g $v]
}
proc table {names} {
    global rows vals corners notes
    set t "| row | limit | [join $corners { | }] | from |\n|---|---|[string repeat ---| [llength $corners]]---|\n"
    foreach n $names {
        set r $rows($n)
        set cells {}
        set miss 0
        foreach c $corners {
            if {[dict exists $vals $n $c]} {
                set v [dict get $vals $n $c]
                set bad 0
                if {[string is double -strict $v]} {
                    if {[dict get $r min] ne "" && $v < [dict get $r min]} { set bad 1 }
                    if {[dict get $r max] ne "" && $v > [dict get $r max]} { set bad 1 }
                }
                set shown [fmt $v]
                # a met figure never printed on its limit
                set lo [dict get $r min]; set hi [dict get $r max]
                if {!$bad && [string is double -strict $v] && (($lo ne "" && $v != $lo && $shown <= $lo) || ($hi ne "" && $v != $hi && $shown >= $hi))} {
                    set shown $v
                }
                if {$bad && ![dict get $r stretch]} { lappend cells "**$shown**" } else { lappend cells $shown }
            } elseif {$c in [dict get $r corners]} {
                lappend cells "no figure"
            } else {
                lappend cells ""
            }
        }
        set name $n
        if {[dict get $r stretch]} { append name " (stretch)" }
        if {[dict exists $notes $n]} { append name " ([dict get $notes $n])" }
        append t "| $name | [limit $r] | [join $cells { | }] | [origin [dict get $r figure]] |\n"
    }
    return $t
}

set locked [lmap n $order {expr {[dict get $rows($n) locked] ? $n : [continue]}}]
set own [lmap n $order {expr {[dict get $rows($n) locked] ? [continue] : $n}}]

set block "<!-- Generated by `tclsh scripts/datasheet.tcl $run` from run $run's values.csv ($src); do not edit between these markers. -->\n"
append block "\n### The specification's rows (run $run)\n\n[table $locked]\n"
append block "### The project's own rows (run $run)\n\n[table $own]\n"
append block "Bold: a figure outside its limit (each on `signoff/pending` with its attempts). Empty: the row is judged at\nthe typical corner only. \"extraction\": the filter with the drawn MCCTA core's C-only extraction, the other cells'\nschematics and the wiring estimates; \"block schematic\": a bench of one cell.\n<!-- end of generated tables -->"

set ds [file join $root doc datasheet.md]
set text [slurp $ds]
set a [string first "<!-- Generated by `tclsh scripts/datasheet.tcl" $text]
set b [string first "<!-- end of generated tables -->" $text]
if {$a < 0 || $b < 0} { fail "doc/datasheet.md has no markers for the generated tables" }
set text "[string range $text 0 [expr {$a - 1}]]$block[string range $text [expr {$b + 32}] end]"
set fh [open $ds w]; puts -nonewline $fh $text; close $fh
puts "doc/datasheet.md: [llength $locked] rows of the specification and [llength $own] own rows from run $run"
