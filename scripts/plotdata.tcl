source [file join [file dirname [info script]] .. meas measure.tcl]

proc fail {msg} {
    puts stderr "plotdata: $msg"
    exit 1
}

proc need {path what} {
    if {![file isfile $path]} { fail "$path is missing ($what)" }
    if {[file size $path] == 0} { fail "$path is empty ($what)" }
    return $path
}

proc slurp {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc dat {name lines} {
    set fh [open [file join $::out $name] w]
    puts $fh [join $lines \n]
    close $fh
}

# a gnuplot string constant
proc gpstr {s} { return "'[string map {' ''} $s]'" }

# refusals end the run
proc measured {script} {
    if {[catch {uplevel 1 $script} r opts]} {
        if {[lindex [dict get $opts -errorcode] 0] in {RAW MEAS}} { fail $r }
        return -options $opts $r
    }
    return $r
}

proc db {h} { expr {20.0 * log10(hypot([lindex $h 0], [lindex $h 1]))} }

if {[llength $argv] != 4} {
    fail "usage: tclsh scripts/plotdata.tcl SRC CORNER TUNING_MAP OUTDIR"
}
lassign $argv src corner tuning out
file mkdir $out
set labels {}

# mode responses
set dir [file join $src modes $corner]
if {![file isdirectory $dir]} { fail "$dir is missing: SRC holds no modes run at $corner" }
if {![regexp -line {^\.param c1=(\d+) c2=(\d+)} [slurp [need $dir/run.sp "the modes deck"]] -> c1 c2]} {
    fail "$dir/run.sp sets no codes (.param c1= c2=)"
}
set cols {}
foreach m {0 1 2 3} {
    set p [measured {meas::FindPlot $dir/modes_$m.raw [raw::read [need $dir/modes_$m.raw "mode $m"]] v(out) ac}]
    set f [raw::scale $p]
    if {$m == 0} {
        set f_lp $f
    } elseif {$f ne $f_lp} {
        fail "$dir/modes_$m.raw is swept over other frequencies than modes_0.raw"
    }
    lappend cols [lmap h [meas::ratio [raw::complex $p v(out)] [raw::complex $p v(in)]] {db $h}]
}
if {[llength $f_lp] < 100 || [lindex $f_lp 0] > 1.01e6 || [lindex $f_lp end] < 1e9} {
    fail "$dir/modes_0.raw covers [llength $f_lp] points from [lindex $f_lp 0] to [lindex $f_lp end] Hz, short of 1 MHz to 1 GHz"
}
set lines {"# f_hz lp_db bp_db hp_db notch_db"}
for {set i 0} {$i < [llength $f_lp]} {incr i} {
    lappend lines [format "%.6e %.4f %.4f %.4f %.4f" [lindex $f_lp $i] {*}[lmap c $cols {lindex $c $i}]]
}
dat responses.dat $lines
lappend labels "modes_codes = [gpstr "IS1 $c1, IS2 $c2"]"

# tuned codes
set dir [file join $src tuned $corner]
if {![file isdirectory $dir]} { fail "$dir is missing: SRC holds no tuned run at $corner" }
set found {}
foreach kind {thd noise} {
    set files [glob -nocomplain -directory $dir ${kind}_1_*_*.raw]
    if {[llength $files] != 1} {
        fail "$dir holds [llength $files] band-pass $kind raw files (${kind}_1_IS1_IS2.raw), not one"
    }
    regexp {_1_(\d+)_(\d+)\.raw$} [lindex $files 0] -> a b
    dict set found $kind [list [lindex $files 0] $a $b]
}
lassign [dict get $found thd] thdraw t1 t2
lassign [dict get $found noise] noiseraw n1 n2
if {"$t1 $t2" ne "$n1 $n2"} { fail "$dir: the THD run is at codes $t1/$t2, the noise run at $n1/$n2" }
lappend labels "tuned_codes = [gpstr "IS1 $t1, IS2 $t2"]"

# thd spectrum, settled as in penmix::thd (18 periods, 1.5 us at 12 MHz), which it must match
set p [measured {meas::FindPlot $thdraw [raw::read [need $thdraw "band-pass transient"]] v(out) tran}]
if {![regexp {([0-9.e+-]+) v pk at ([0-9.e+-]+) hz} [dict get $p title] -> vpk fin]} {
    fail "$thdraw: its title '[dict get $p title]' names no amplitude and frequency"
}
set nper 12
set bins [expr {10 * $nper - 1}]
set r [measured {meas::thd [raw::scale $p] [raw::vector $p v(out)] $fin 1.5e-6 $nper -bins $bins}]
set h1 [dict get $r h1]
set lines {"# f_mhz dbc"}
set k 0
foreach a [dict get $r spectrum] {
    incr k
    lappend lines [format "%.4f %.3f" [expr {$k * $fin / $nper / 1e6}] [expr {20.0 * log10(max($a / $h1, 1e-9))}]]
}
dat thd_spectrum.dat $lines
set lines {"# h f_mhz dbc"}
set h 0
foreach a [dict get $r harmonics] {
    incr h
    lappend lines [format "%d %.4f %.3f" $h [expr {$h * $fin / 1e6}] [expr {20.0 * log10(max($a / $h1, 1e-9))}]]
}
dat thd_harmonics.dat $lines
lappend labels [format "thd_label = %s" [gpstr [format "%.3g V pk open-circuit from 50 ohm at %.4g MHz: %.3g V pk out, THD %.2f %%" \
    $vpk [expr {$fin / 1e6}] $h1 [dict get $r thd_pct]]]]
puts [format "plotdata: THD %.4f %% at codes %s/%s from %s" [dict get $r thd_pct] $t1 $t2 $thdraw]

# noise density
set plots [measured {raw::read [need $noiseraw "band-pass noise"]}]
set vn [measured {meas::noise_total $plots}]
if {[catch {raw::plot $plots "Noise Spectral Density*" onoise_spectrum} p]} {
    fail "$noiseraw holds no output noise density (onoise_spectrum): it was written before scripts/penmix.tcl kept the spectrum; rerun the tuned bench"
}
set f [raw::scale $p]
set d [raw::vector $p onoise_spectrum]
if {[lindex $f 0] > 1.0001e5 || [lindex $f end] < 0.9999e8 || [llength $f] < 100} {
    fail "$noiseraw: the density covers [llength $f] points from [lindex $f 0] to [lindex $f end] Hz, short of 100 kHz to 100 MHz"
}
set lines {"# f_hz v_per_rthz"}
set s 0.0
for {set i 0} {$i < [llength $f]} {incr i} {
    lappend lines [format "%.6e %.6e" [lindex $f $i] [lindex $d $i]]
    if {$i > 0} {
        set s [expr {$s + 0.5 * ([lindex $d $i] ** 2 + [lindex $d $i-1] ** 2) * ([lindex $f $i] - [lindex $f $i-1])}]
    }
}
dat noise_density.dat $lines
set vsum [expr {sqrt($s)}]
if {abs($vsum / $vn - 1) > 0.1} {
    fail [format "%s: the density integrates to %.1f uV rms, the run's total is %.1f uV rms" $noiseraw [expr {$vsum * 1e6}] [expr {$vn * 1e6}]]
}
lappend labels [format "noise_label = %s" [gpstr [format "%.1f uV rms from 100 kHz to 100 MHz" [expr {$vn * 1e6}]]]]
puts [format "plotdata: noise %.2f uV rms (run), %.2f uV rms (the density integrated)" [expr {$vn * 1e6}] [expr {$vsum * 1e6}]]

# tuning map
set text [slurp [need $tuning "the tuning map of make sweep-tuning"]]
set head [lindex [split $text \n] 0]
if {![string match "# Generated by*" $head]} { fail "$tuning: its first line does not say what generated it" }
set map [dict create]
set n 0
foreach line [split $text \n] {
    incr n
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    if {[llength $line] != 4} { fail "$tuning line $n: '$line' is not 'is1 is2 f0_mhz q'" }
    lassign $line a b f0 q
    if {![string is integer -strict $a] || $a < 0 || $a > 31 || ![string is integer -strict $b] || $b < 0 || $b > 15} {
        fail "$tuning line $n: codes '$a $b' are not 0..31 and 0..15"
    }
    foreach v [list $f0 $q] {
        if {$v ne "none" && !([string is double -strict $v] && $v > 0 && $v < 1e6)} {
            fail "$tuning line $n: '$v' is neither a positive number nor none"
        }
    }
    if {[dict exists $map $a,$b]} { fail "$tuning line $n: codes $a $b come twice" }
    dict set map $a,$b [list $f0 $q]
}
if {[dict size $map] != 512} { fail "$tuning holds [dict size $map] code pairs, not 512: short" }
set f0_curves {0 4 8 12 15}
set q_curves {0 8 16 24 31}
set lines {"# is1 f0_mhz, a block for each IS2 code"}
foreach b $f0_curves {
    if {$b ne [lindex $f0_curves 0]} { lappend lines "" "" }
    for {set a 0} {$a <= 31} {incr a} {
        set v [lindex [dict get $map $a,$b] 0]
        lappend lines "$a [string map {none NaN} $v]"
    }
}
dat tuning_f0.dat $lines
set lines {"# is2 q, a block for each IS1 code"}
foreach a $q_curves {
    if {$a ne [lindex $q_curves 0]} { lappend lines "" "" }
    for {set b 0} {$b <= 15} {incr b} {
        set v [lindex [dict get $map $a,$b] 1]
        lappend lines "$b [string map {none NaN} $v]"
    }
}
dat tuning_q.dat $lines
lappend labels "f0_curves = [gpstr $f0_curves]" "q_curves = [gpstr $q_curves]"

lappend labels "corner = [gpstr $corner]"
dat labels.gp $labels
