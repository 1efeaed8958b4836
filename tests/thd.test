source [file join [file dirname [file normalize [info script]]] common.tcl]

# known thd, 1.1180 %
set thd_true [expr {hypot(0.5, 1.0)}]
set wave "sum of sines\nV1 a 0 dc 0.9 sin(0 1 1meg)\nV2 b a sin(0 5m 2meg 0 0 30)\nV3 c b sin(0 10m 3meg 0 0 60)\nR1 c 0 1k\n"
set tr [spice wave "$wave[control {tran 2n 20u 0 2n} {v(c)} binary]"]
set tr_a [spice wave_a "$wave[control {tran 2n 20u 0 2n} {v(c)} ascii]"]

proc tv {raw vec} {
    set p [raw::plot [raw::read $raw] * $vec]
    list [raw::scale $p] [raw::vector $p $vec]
}

test thd-1.1 {ngspice waveform of known THD 1.118 %, within 2 %} -body {
    set r [meas::thd {*}[tv $tr v(c)] 1e6 5e-6 10]
    list [expr {[rel [dict get $r thd_pct] $thd_true] < 0.02}] [expr {[rel [dict get $r h1] 1] < 0.01}]
} -result {1 1}

test thd-1.2 {command line prints thd_pct (ascii raw)} -body {
    lassign [cli thd $tr_a v(c) 1e6 5e-6 10] rc out err
    list $rc [regexp {^thd_pct = ([-0-9.e+]+)$} $out -> v] [expr {[rel $v $thd_true] < 0.02}] $err
} -result {0 1 1 {}}

test thd-1.3 {synthetic waveform built in Tcl on an uneven time grid, with a decaying start} -body {
    set t {}; set v {}
    set x 0.0
    expr {srand(7)}
    while {$x < 30e-6} {
        lappend t $x
        set w [expr {2 * $::pi * 2e6 * $x}]
        lappend v [expr {0.2 * sin($w) + 0.002 * sin(3 * $w + 1) + 0.001 * sin(2 * $w)
            + 0.5 * exp(-$x / 1e-6) + 0.01 * sin(5 * $w)}]
        set x [expr {$x + 2e-9 * (0.5 + rand())}]
    }
    set r [meas::thd $t $v 2e6 10e-6 20]
    set true [expr {100 * sqrt(0.002 ** 2 + 0.001 ** 2 + 0.01 ** 2) / 0.2}]
    expr {[rel [dict get $r thd_pct] $true] < 0.02}
} -result 1

test thd-1.4 {a pure sine gives THD near zero} -body {
    set t {}; set v {}
    for {set k 0} {$k <= 20000} {incr k} {
        set x [expr {$k * 1e-9}]
        lappend t $x; lappend v [expr {sin(2 * $::pi * 1e6 * $x)}]
    }
    expr {[dict get [meas::thd $t $v 1e6 5e-6 10] thd_pct] < 0.01}
} -result 1

test thd-1.5 {-bins gives the window's spectrum: the harmonics at bins 10, 20, 30, little between} -body {
    set r [meas::thd {*}[tv $tr v(c)] 1e6 5e-6 10 -bins 35]
    set s [dict get $r spectrum]
    list [llength $s] [expr {[lindex $s 9] == [lindex [dict get $r harmonics] 0]}] \
        [expr {[rel [lindex $s 19] 5e-3] < 0.02}] [expr {[rel [lindex $s 29] 10e-3] < 0.02}] \
        [expr {[lindex $s 14] < 1e-4}]
} -result {35 1 1 1 1}

test thd-1.6 {-bins at or beyond half the samples is refused} -body {
    refusal {meas::thd {*}[tv $tr v(c)] 1e6 5e-6 10 -spp 64 -bins 320}
} -match glob -result {{MEAS REFUSED} {*-bins 320 is not a whole number from 0 to 319*}}

# thd refusals

test thd-2.1 {a transient that stopped early (ngspice run shorter than asked) is refused} -body {
    set raw [spice short "$wave[control {tran 2n 12u 0 2n} {v(c)} binary]"]
    refusal {meas::thd {*}[tv $raw v(c)] 1e6 5e-6 10}
} -match glob -result {{MEAS REFUSED} {*ends at 1.2e-05 s; it needs 1.5e-05 s*stopped early*}}

test thd-2.2 {a well-formed raw file cut short (the header rewritten) is refused on the command line} -body {
    set p [lindex [raw::read $tr] 0]
    set n [expr {[dict get $p npoints] / 2}]
    foreach k [raw::names $p] { dict set p vectors $k [lrange [dict get $p vectors $k] 0 $n-1] }
    dict set p npoints $n
    raw::write $::tmp/half.raw [list $p] -binary
    lassign [cli thd $::tmp/half.raw v(c) 1e6 5e-6 10] rc out err
    list $rc $out [string match {*stopped early*} $err]
} -result {1 {} 1}

test thd-2.3 {too few samples a period of the 9th harmonic is refused} -body {
    set raw [spice sparse "$wave[control {tran 50n 20u 0 50n} {v(c)} binary]"]
    refusal {meas::thd {*}[tv $raw v(c)] 1e6 5e-6 10}
} -match glob -result {{MEAS REFUSED} {*samples a period of the 9th harmonic, fewer than 10*}}

test thd-2.4 {a NaN in the waveform is refused} -body {
    lassign [tv $tr v(c)] t v
    lset v 9000 NaN
    refusal {meas::thd $t $v 1e6 5e-6 10}
} -match glob -result {{MEAS REFUSED} {*sample 9000*NaN or Inf*}}

test thd-2.5 {a NaN in a raw file stops the command line} -body {
    set p [lindex [raw::read $tr] 0]
    set v [dict get $p vectors v(c)]
    lset v 10 NaN
    dict set p vectors v(c) $v
    raw::write $::tmp/nan.raw [list $p] -binary
    lassign [cli thd $::tmp/nan.raw v(c) 1e6 5e-6 10] rc out err
    list $rc $out [string match {*NaN*} $err]
} -result {1 {} 1}

test thd-2.6 {a period count that is not whole is refused} -body {
    refusal {meas::thd {*}[tv $tr v(c)] 1e6 5e-6 2.5}
} -match glob -result {{MEAS REFUSED} {*not a positive whole number*}}

test thd-2.7 {an AC plot is not a transient: refused} -body {
    set raw [spice acp "[series_rlc 12e6 1][control {ac dec 10 1meg 100meg} {v(b)} binary]"]
    lassign [cli thd $raw v(b) 1e6 0 1] rc out err
    list $rc $out [string match {*no transient plot holds v(b)*} $err]
} -result {1 {} 1}

# integrated noise of an rc
set ktc [expr {sqrt(1.380649e-23 * 300.15 / 1e-12) * 1e6}]
set rc_deck "RC kT/C\nV1 in 0 dc 0 ac 1\nR1 in out 1k\nC1 out 0 1p\n.options sparse\n.control\nset num_threads=1\nset filetype=FT\nnoise v(out) V1 dec 50 1k 100g\nsetplot\nwrite RAW noise1.all noise2.all\n.endc\n.end"
set nz [spice nz [string map {FT binary} $rc_deck]]

test noise-1.1 {integrated noise of an RC is sqrt(kT/C), in uV rms} -body {
    set v [expr {[meas::noise_total [raw::read $nz]] * 1e6}]
    expr {[rel $v $ktc] < 0.005}
} -result 1

test noise-1.2 {command line prints vn_uvrms (ascii file of two plots)} -body {
    set raw [spice nza [string map {FT ascii} $rc_deck]]
    lassign [cli noise $raw] rc out err
    list $rc [regexp {^vn_uvrms = ([-0-9.e+]+)$} $out -> v] [expr {[rel $v $ktc] < 0.005}] $err
} -result {0 1 1 {}}

test noise-1.3 {a file without the integrated plot is refused} -body {
    lassign [cli noise $tr] rc out err
    list $rc $out [string match {*no plot matching 'Integrated Noise'*} $err]
} -result {1 {} 1}

done
