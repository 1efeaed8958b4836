source [file join [file dirname [file normalize [info script]]] common.tcl]

set deck "[series_rlc 12e6 1]"
set ac_a [spice ac_a "$deck[control {ac dec 20 1meg 100meg} {v(b) v(in)} ascii]"]
set ac_b [spice ac_b "$deck[control {ac dec 20 1meg 100meg} {v(b) v(in)} binary]"]
set tr_a [spice tr_a "$deck[control {tran 1n 200n} {v(b)} ascii]"]
set tr_b [spice tr_b "$deck[control {tran 1n 200n} {v(b)} binary]"]
set multi_deck "$deck.control\nset num_threads=1\nnoise v(b) V1 dec 10 1meg 100meg\nset filetype=FT\nwrite RAW noise1.all noise2.all\n.endc\n.end"
set mu_a [spice mu_a [string map {FT ascii} $multi_deck]]
set mu_b [spice mu_b [string map {FT binary} $multi_deck]]

test raw-1.1 {ascii complex AC plot: header and vectors} -body {
    set p [lindex [raw::read $ac_a] 0]
    list [dict get $p plotname] [dict get $p complex] [dict get $p npoints] [raw::names $p] \
        [llength [raw::vector $p v(b)]] [llength [lindex [raw::vector $p b] 0]] \
        [lindex [raw::scale $p] 0]
} -result {{AC Analysis} 1 41 {frequency v(b) v(in)} 41 2 1000000.0}

test raw-1.2 {binary complex AC plot reads the same values as the ascii one} -body {
    set pa [lindex [raw::read $ac_a] 0]
    set pb [lindex [raw::read $ac_b] 0]
    set worst 0.0
    foreach a [raw::vector $pa v(b)] b [raw::vector $pb v(b)] {
        foreach x $a y $b { set worst [expr {max($worst, abs($x - $y))}] }
    }
    list [dict get $pb complex] [dict get $pb npoints] [expr {$worst < 1e-14}]
} -result {1 41 1}

test raw-1.3 {ascii and binary real transient plots agree} -body {
    set pa [lindex [raw::read $tr_a] 0]
    set pb [lindex [raw::read $tr_b] 0]
    set worst 0.0
    foreach a [raw::vector $pa v(b)] b [raw::vector $pb v(b)] { set worst [expr {max($worst, abs($a - $b))}] }
    list [dict get $pa complex] [dict get $pb complex] \
        [expr {[dict get $pa npoints] == [dict get $pb npoints]}] [expr {$worst < 1e-14}] \
        [expr {[rel [lindex [raw::scale $pb] end] 2e-7] < 1e-9}]
} -result {0 0 1 1 1}

test raw-1.4 {ascii file of two plots (ngspice write of two plots)} -body {
    set ps [raw::read $mu_a]
    list [llength $ps] [dict get [lindex $ps 0] plotname] [dict get [lindex $ps 1] plotname] \
        [dict get [lindex $ps 0] npoints] [raw::names [lindex $ps 1]]
} -result {2 {Noise Spectral Density Curves} {Integrated Noise} 21 {v(onoise_total) v(inoise_total)}}

test raw-1.5 {binary file of two plots} -body {
    set ps [raw::read $mu_b]
    set pa [lindex [raw::read $mu_a] 1]
    list [llength $ps] [dict get [lindex $ps 1] plotname] \
        [expr {[rel [lindex [raw::vector [lindex $ps 1] onoise_total] 0] \
                    [lindex [raw::vector $pa onoise_total] 0]] < 1e-12}]
} -result {2 {Integrated Noise} 1}

test raw-1.6 {writer round trip, ascii and binary} -body {
    set p [lindex [raw::read $ac_b] 0]
    raw::write $::tmp/rt_a.raw [list $p]
    raw::write $::tmp/rt_b.raw [list $p $p] -binary
    set qa [lindex [raw::read $::tmp/rt_a.raw] 0]
    set qb [raw::read $::tmp/rt_b.raw]
    list [expr {[dict get $qa vectors] eq [dict get $p vectors]}] [llength $qb] \
        [expr {[dict get [lindex $qb 1] vectors] eq [dict get $p vectors]}]
} -result {1 2 1}

test raw-1.7 {a missing vector is an error naming what the plot holds} -body {
    refusal {raw::vector [lindex [raw::read $ac_a] 0] v(nothere)}
} -match glob -result {{RAW NOVECTOR} {*no vector 'v(nothere)'*frequency, v(b), v(in)*}}

# reader refusals

test raw-2.1 {truncated binary file (a real one cut short) is refused} -body {
    set size [file size $ac_b]
    rewrite $ac_b $::tmp/cut_b.raw [list apply {{n d} {string range $d 0 [expr {[string length $d] - $n}]}} 100]
    refusal {raw::read $::tmp/cut_b.raw}
} -match glob -result {{RAW SHORT} {*holds 38 of 41 points*truncated*}}

test raw-2.2 {truncated ascii file (cut in the middle of its values) is refused} -body {
    rewrite $ac_a $::tmp/cut_a.raw [list apply {{d} {string range $d 0 [expr {[string length $d] / 2}]}}]
    refusal {raw::read $::tmp/cut_a.raw}
} -match glob -result {{RAW SHORT} {*of 41 points*truncated or short*}}

test raw-2.3 {fewer points than the header says (ascii) is refused} -body {
    rewrite $tr_a $::tmp/few_a.raw [list apply {{d} {
        regexp {No. Points: (\d+)} $d -> n
        regsub {No. Points: \d+} $d "No. Points: [expr {$n + 5}]" d
        return $d}}]
    refusal {raw::read $::tmp/few_a.raw}
} -match glob -result {{RAW SHORT} {*truncated or short*}}

test raw-2.4 {fewer points than the header says (binary) is refused} -body {
    rewrite $ac_b $::tmp/few_b.raw [list string map {{No. Points: 41} {No. Points: 42}}]
    refusal {raw::read $::tmp/few_b.raw}
} -match glob -result {{RAW SHORT} {*holds 41 of 42 points*}}

test raw-2.5 {a cut in the first plot of a two-plot binary file is refused} -body {
    rewrite $mu_b $::tmp/few_mb.raw [list string map {{No. Points: 21} {No. Points: 22}}]
    refusal {raw::read $::tmp/few_mb.raw}
} -match glob -result {{RAW *} *}

test raw-2.6 {NaN inside an ascii file is refused} -body {
    rewrite $ac_a $::tmp/nan_a.raw [list apply {{d} {
        # v(b) at point 7
        regsub {(\n 7\t[^\n]*\n\t)[^\n]*} $d {\1nan,0.000000000000000e+00} d
        return $d}}]
    refusal {raw::read $::tmp/nan_a.raw}
} -match glob -result {{RAW NAN} {*v(b) at point 7 is nan*}}

test raw-2.7 {NaN inside a binary file is refused} -body {
    set p [lindex [raw::read $ac_b] 0]
    set v [dict get $p vectors v(b)]
    lset v 12 [list NaN 0.0]
    dict set p vectors v(b) $v
    raw::write $::tmp/nan_b.raw [list $p] -binary
    refusal {raw::read $::tmp/nan_b.raw}
} -match glob -result {{RAW NAN} {*v(b) at point 12 is NaN*}}

test raw-2.8 {Inf inside a binary real file is refused} -body {
    set p [lindex [raw::read $tr_b] 0]
    set v [dict get $p vectors v(b)]
    lset v 3 Inf
    dict set p vectors v(b) $v
    raw::write $::tmp/inf_b.raw [list $p] -binary
    refusal {raw::read $::tmp/inf_b.raw}
} -match glob -result {{RAW NAN} {*v(b) at point 3 is Inf*}}

test raw-2.9 {malformed header: no 'No. Points' line} -body {
    rewrite $ac_a $::tmp/hdr1.raw [list apply {{d} {regsub {No. Points: \d+\n} $d {} d; return $d}}]
    refusal {raw::read $::tmp/hdr1.raw}
} -match glob -result {{RAW MALFORMED} {*no 'No. Points:' line*}}

test raw-2.10 {malformed header: a count that is not a number} -body {
    rewrite $ac_b $::tmp/hdr2.raw [list string map {{No. Variables: 3} {No. Variables: x3}}]
    refusal {raw::read $::tmp/hdr2.raw}
} -match glob -result {{RAW MALFORMED} {*not a positive count*}}

test raw-2.11 {malformed header: not a raw file at all} -body {
    set f [open $::tmp/junk.raw w]; puts $f "hello world\n1 2 3"; close $f
    refusal {raw::read $::tmp/junk.raw}
} -match glob -result {{RAW MALFORMED} *}

test raw-2.12 {an empty file is refused} -body {
    close [open $::tmp/empty.raw w]
    refusal {raw::read $::tmp/empty.raw}
} -match glob -result {{RAW MALFORMED} {*no plot*}}

test raw-2.13 {a value that is not a number is refused} -body {
    rewrite $tr_a $::tmp/word.raw [list apply {{d} {
        regsub {(\n 4\t[^\n]*\n\t)[^\n]*} $d {\1banana} d
        return $d}}]
    refusal {raw::read $::tmp/word.raw}
} -match glob -result {{RAW MALFORMED} {*banana*not a number*}}

test raw-2.14 {a missing file is refused} -body {
    refusal {raw::read $::tmp/none.raw}
} -match glob -result {{RAW MALFORMED} {*can't be read*}}

done
