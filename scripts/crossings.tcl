set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config signoff/crossings.toml
set corners {slow_cold slow_hot fast_cold fast_hot tt_rc_high tt_rc_low ss_rc_low ff_rc_high}
set benches {blk_ccii blk_ota blk_biasdac blk_inroute blk_outbuf blk_outsel blk_vcmbuf blk_modedec ac_mid modes}
if {[llength $argv]} { set benches $argv }

set commit [string trim [exec git rev-parse --short HEAD]]
if {[string trim [exec git status --porcelain -- spice netlist benches scripts signoff/crossings.toml]] ne ""} {
    append commit " with changes in the working tree"
}
set stamp [clock format [clock seconds] -format "%Y-%m-%d %H:%M" -gmt 1]

# each bench at each crossing
foreach b $benches {
    foreach c $corners {
        puts stderr "crossings: $b at $c"
        set rc [catch {exec signoff sim $config $b --corner $c --samples 0 2>@1} out]
        set status($b,$c) stopped
        foreach line [split $out \n] {
            if {[regexp "^$b $c: (.*)$" $line -> figs]} {
                set status($b,$c) ran
                foreach kv [split $figs ,] {
                    if {[regexp {^\s*(\S+)=(\S+)\s*$} $kv -> k v]} {
                        regsub {^(\S+)\.\.\1$} $v {\1} v
                        set fig($b,$k,$c) $v
                        if {![info exists names($b)] || $k ni $names($b)} { lappend names($b) $k }
                    }
                }
            } elseif {[regexp {^row (\S+), ([^:]+): (\S+)( [^ (]+)?} $line -> row verdict val unit]} {
                set rowv($row,$c) [list $verdict "$val$unit"]
                if {![info exists rowbench($row)]} { set rowbench($row) $b }
            }
        }
        # no figures means stopped
        if {$status($b,$c) eq "stopped"} { set err($b,$c) [lindex [split [string trim $out] \n] end] }
    }
}

# markdown report
set md "# PENMIX at the crossings\n\n"
append md "Each block's shortest bench and the filter's ac_mid and modes (mid codes 16/8), once at each crossing of\n"
append md "`signoff/crossings.toml`: `tclsh scripts/crossings.tcl`, which runs `signoff sim signoff/crossings.toml BENCH\n"
append md "--corner C --samples 0` for each: the drawn core's extraction, the other cells' schematics and the wire loads\nbetween them. Run: commit $commit, $stamp UTC.\n"
append md "Not part of the sign-off; the rows are copies of the project's own rows on these benches. Figures are those of\n"
append md "signoff's summary line, which cuts long lists (biasdac's codes, modedec's levels) short.\n\n"
append md "Crossings: slow_cold (ss, -20 C, 1.71 V), slow_hot (ss, 85 C, 1.71 V), fast_cold (ff, -20 C, 1.71 V), fast_hot\n"
append md "(ff, 85 C, 1.71 V), tt_rc_high and tt_rc_low (tt, 27 C, 1.8 V, passives high or low), ss_rc_low (ss, -20 C,\n"
append md "1.71 V, passives low), ff_rc_high (ff, 85 C, 1.89 V, passives high); passives typical where not named.\n\n"
append md "## Rows\n\n| row | bench | [join $corners { | }] |\n|---|---|[string repeat ---| [llength $corners]]\n"
foreach row [lsort [array names rowbench]] {
    append md "| $row | $rowbench($row) |"
    foreach c $corners {
        if {[info exists rowv($row,$c)]} {
            lassign $rowv($row,$c) verdict val
            set mark [expr {[string match met* $verdict] ? $val : "**$val missed**"}]
            append md " $mark |"
        } else { append md " - |" }
    }
    append md "\n"
}
foreach b $benches {
    append md "\n## $b\n\n| figure | [join $corners { | }] |\n|---|[string repeat ---| [llength $corners]]\n"
    append md "| run |"
    foreach c $corners { append md " $status($b,$c) |" }
    append md "\n"
    if {[info exists names($b)]} {
        foreach k $names($b) {
            append md "| $k |"
            foreach c $corners { append md " [expr {[info exists fig($b,$k,$c)] ? $fig($b,$k,$c) : "-"}] |" }
            append md "\n"
        }
    }
    foreach c $corners {
        if {[info exists err($b,$c)]} { append md "\n$c stopped: `[string map {| /} $err($b,$c)]`\n" }
    }
}
set fh [open doc/crossings.md w]; puts -nonewline $fh $md; close $fh
puts stderr "crossings: wrote doc/crossings.md"
