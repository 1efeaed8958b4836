namespace eval raw {
    namespace export read write plot vector scale names complex
}

proc raw::Fail {kind path msg} {
    return -code error -errorcode [list RAW $kind] "raw file $path: $msg"
}

# token as a finite double
proc raw::Number {path tok what} {
    if {[regexp -nocase {^[-+]?(nan|inf)} $tok]} {
        Fail NAN $path "$what is $tok (NaN or Inf)"
    }
    if {![string is double -strict $tok]} {
        Fail MALFORMED $path "$what is '$tok', not a number"
    }
    return [expr {double($tok)}]
}

proc raw::Finite {x} {
    expr {$x == $x && $x <= 1.7976931348623157e308 && $x >= -1.7976931348623157e308}
}

# every plot, as a dict
proc raw::read {path} {
    if {![file readable $path]} {
        Fail MALFORMED $path "can't be read"
    }
    set fh [open $path rb]
    set data [::read $fh]
    close $fh
    set len [string length $data]
    set pos 0
    set plots {}
    while 1 {
        # skip blank space between plots
        while {$pos < $len && [string is space [string index $data $pos]]} { incr pos }
        if {$pos >= $len} break
        lassign [ReadPlot $path $data $pos] plot pos
        lappend plots $plot
    }
    if {[llength $plots] == 0} {
        Fail MALFORMED $path "holds no plot (empty file)"
    }
    return $plots
}

# next line from pos
proc raw::Line {data pos} {
    set nl [string first \n $data $pos]
    if {$nl < 0} {
        return [list [string range $data $pos end] [string length $data]]
    }
    return [list [string trimright [string range $data $pos [expr {$nl - 1}]] \r] [expr {$nl + 1}]]
}

proc raw::ReadPlot {path data pos} {
    set len [string length $data]
    set hdr [dict create]
    set first 1
    # header up to Variables
    while 1 {
        if {$pos >= $len} {
            Fail MALFORMED $path "header ends before its 'Variables:' line"
        }
        lassign [Line $data $pos] line pos
        if {[string trim $line] eq ""} continue
        if {![regexp {^([A-Za-z][A-Za-z. ]*):\s*(.*)$} $line -> key value]} {
            Fail MALFORMED $path "header line '[string range $line 0 60]' is not 'Key: value'"
        }
        if {$first && $key ne "Title"} {
            Fail MALFORMED $path "a plot must start with 'Title:', found '[string range $line 0 60]'"
        }
        set first 0
        if {$key eq "Variables"} break
        dict set hdr $key [string trim $value]
    }
    foreach key {Plotname Flags {No. Variables} {No. Points}} {
        if {![dict exists $hdr $key]} {
            Fail MALFORMED $path "header has no '$key:' line"
        }
    }
    set nvars [dict get $hdr {No. Variables}]
    set npoints [dict get $hdr {No. Points}]
    if {![string is integer -strict $nvars] || $nvars < 1} {
        Fail MALFORMED $path "'No. Variables: $nvars' is not a positive count"
    }
    if {![string is integer -strict $npoints] || $npoints < 0} {
        Fail MALFORMED $path "'No. Points: $npoints' is not a count"
    }
    set flags [string tolower [dict get $hdr Flags]]
    if {"complex" in $flags} {
        set cplx 1
    } elseif {"real" in $flags} {
        set cplx 0
    } else {
        Fail MALFORMED $path "'Flags: $flags' is neither real nor complex"
    }
    # variable lines
    set names {}
    set types {}
    for {set i 0} {$i < $nvars} {incr i} {
        if {$pos >= $len} {
            Fail MALFORMED $path "header lists [llength $names] of $nvars variables"
        }
        lassign [Line $data $pos] line pos
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] < 3 || [lindex $f 0] ne $i} {
            Fail MALFORMED $path "variable line [expr {$i}] reads '[string trim $line]'"
        }
        lappend names [string tolower [lindex $f 1]]
        lappend types [lindex $f 2]
    }
    if {[llength [lsort -unique $names]] != $nvars} {
        Fail MALFORMED $path "variable names repeat: $names"
    }
    lassign [Line $data $pos] line pos
    set line [string trim $line]
    set vals [lrepeat $nvars {}]
    if {$line eq "Binary:"} {
        set size [expr {$cplx ? 16 : 8}]
        set need [expr {$npoints * $nvars * $size}]
        set have [expr {$len - $pos}]
        if {$have < $need} {
            set got [expr {$have / ($nvars * $size)}]
            Fail SHORT $path "plot '[dict get $hdr Plotname]' holds $got of $npoints points\
                ($have of $need data bytes): truncated or short"
        }
        binary scan [string range $data $pos [expr {$pos + $need - 1}]] q* nums
        set pos [expr {$pos + $need}]
        set k 0
        set cols {}
        for {set v 0} {$v < $nvars} {incr v} { lappend cols {} }
        for {set p 0} {$p < $npoints} {incr p} {
            for {set v 0} {$v < $nvars} {incr v} {
                if {$cplx} {
                    set re [lindex $nums $k]; set im [lindex $nums [expr {$k + 1}]]
                    incr k 2
                    if {![Finite $re] || ![Finite $im]} {
                        Fail NAN $path "[lindex $names $v] at point $p is $re,$im (NaN or Inf)"
                    }
                    lset cols $v end+1 [list $re $im]
                } else {
                    set x [lindex $nums $k]
                    incr k
                    if {![Finite $x]} {
                        Fail NAN $path "[lindex $names $v] at point $p is $x (NaN or Inf)"
                    }
                    lset cols $v end+1 $x
                }
            }
        }
    } elseif {$line eq "Values:"} {
        # data up to next Title
        set end $len
        if {[regexp -indices -start $pos -lineanchor {^Title:} $data m]} {
            set end [lindex $m 0]
        }
        set toks [regexp -all -inline {\S+} [string range $data $pos [expr {$end - 1}]]]
        set pos $end
        set per [expr {$nvars + 1}]
        set ntok [llength $toks]
        if {$ntok < $npoints * $per} {
            Fail SHORT $path "plot '[dict get $hdr Plotname]' holds [expr {$ntok / $per}] of\
                $npoints points: truncated or short"
        }
        if {$ntok > $npoints * $per} {
            Fail MALFORMED $path "plot '[dict get $hdr Plotname]' holds more values than its\
                $npoints points"
        }
        set cols {}
        for {set v 0} {$v < $nvars} {incr v} { lappend cols {} }
        set k 0
        for {set p 0} {$p < $npoints} {incr p} {
            if {[lindex $toks $k] ne $p} {
                Fail MALFORMED $path "point $p is numbered '[lindex $toks $k]'"
            }
            incr k
            for {set v 0} {$v < $nvars} {incr v} {
                set tok [lindex $toks $k]
                incr k
                set what "[lindex $names $v] at point $p"
                if {$cplx} {
                    set parts [split $tok ,]
                    if {[llength $parts] != 2} {
                        Fail MALFORMED $path "$what is '$tok', not a re,im pair"
                    }
                    lset cols $v end+1 [list [Number $path [lindex $parts 0] $what] \
                        [Number $path [lindex $parts 1] $what]]
                } else {
                    lset cols $v end+1 [Number $path $tok $what]
                }
            }
        }
    } else {
        Fail MALFORMED $path "expected 'Values:' or 'Binary:' after the variables, found '$line'"
    }
    set vectors [dict create]
    foreach n $names c $cols { dict set vectors $n $c }
    set plot [dict create \
        title [expr {[dict exists $hdr Title] ? [dict get $hdr Title] : ""}] \
        date [expr {[dict exists $hdr Date] ? [dict get $hdr Date] : ""}] \
        plotname [dict get $hdr Plotname] flags $flags complex $cplx \
        npoints $npoints nvars $nvars names $names types $types vectors $vectors]
    return [list $plot $pos]
}

# first plot matching a pattern
proc raw::plot {plots pattern {need ""}} {
    foreach p $plots {
        if {[string match -nocase $pattern [dict get $p plotname]]} {
            if {$need eq "" || ![catch {Resolve $p $need}]} {
                return $p
            }
        }
    }
    set have {}
    foreach p $plots { lappend have "'[dict get $p plotname]' ([join [dict get $p names] {, }])" }
    return -code error -errorcode {RAW NOVECTOR} \
        "no plot matching '$pattern'[expr {$need ne {} ? " with vector $need" : {}}]; the file holds [join $have {; }]"
}

# stored name of a vector
proc raw::Resolve {plot name} {
    set n [string tolower $name]
    set names [dict get $plot names]
    if {$n in $names} { return $n }
    if {"v($n)" in $names} { return "v($n)" }
    return -code error -errorcode {RAW NOVECTOR} \
        "plot '[dict get $plot plotname]' has no vector '$name' (it has [join $names {, }])"
}

proc raw::names {plot} { dict get $plot names }

proc raw::vector {plot name} {
    dict get $plot vectors [Resolve $plot $name]
}

# always as {re im} pairs
proc raw::complex {plot name} {
    set v [vector $plot $name]
    if {[dict get $plot complex]} { return $v }
    set out {}
    foreach x $v { lappend out [list $x 0.0] }
    return $out
}

# scale as reals
proc raw::scale {plot} {
    set v [dict get $plot vectors [lindex [dict get $plot names] 0]]
    if {![dict get $plot complex]} { return $v }
    set out {}
    foreach x $v { lappend out [lindex $x 0] }
    return $out
}

# values are written as given, NaN included, so that tests can build files to refuse
proc raw::write {path plots {form -ascii}} {
    set fh [open $path wb]
    foreach p $plots {
        set cplx [dict get $p complex]
        set names [dict get $p names]
        set npoints [llength [dict get $p vectors [lindex $names 0]]]
        if {[dict exists $p npoints]} { set npoints [dict get $p npoints] }
        set types [expr {[dict exists $p types] ? [dict get $p types] : {}}]
        puts -nonewline $fh "Title: [dict get $p title]\n"
        puts -nonewline $fh "Date: [expr {[dict exists $p date] ? [dict get $p date] : {}}]\n"
        puts -nonewline $fh "Plotname: [dict get $p plotname]\n"
        puts -nonewline $fh "Flags: [expr {$cplx ? {complex} : {real}}]\n"
        puts -nonewline $fh "No. Variables: [llength $names]\n"
        puts -nonewline $fh "No. Points: $npoints\n"
        puts -nonewline $fh "Variables:\n"
        set i 0
        foreach n $names {
            set t [lindex $types $i]
            if {$t eq ""} { set t [expr {$i == 0 ? "frequency" : "voltage"}] }
            puts -nonewline $fh "\t$i\t$n\t$t\n"
            incr i
        }
        set cols {}
        foreach n $names { lappend cols [dict get $p vectors $n] }
        set np [llength [lindex $cols 0]]
        if {$form eq "-binary"} {
            puts -nonewline $fh "Binary:\n"
            set buf {}
            for {set k 0} {$k < $np} {incr k} {
                foreach c $cols {
                    set x [lindex $c $k]
                    if {$cplx} {
                        if {[llength $x] == 1} { lappend x 0.0 }
                        append buf [binary format qq {*}$x]
                    } else {
                        append buf [binary format q $x]
                    }
                }
            }
            puts -nonewline $fh $buf
        } else {
            puts -nonewline $fh "Values:\n"
            for {set k 0} {$k < $np} {incr k} {
                set line " $k"
                foreach c $cols {
                    set x [lindex $c $k]
                    if {$cplx} {
                        if {[llength $x] == 1} { lappend x 0.0 }
                        append line "\t[Fmt [lindex $x 0]],[Fmt [lindex $x 1]]\n"
                    } else {
                        append line "\t[Fmt $x]\n"
                    }
                }
                puts -nonewline $fh "$line\n"
            }
        }
    }
    close $fh
}

proc raw::Fmt {x} {
    if {[catch {format %.17e $x} s]} { return $x }
    return $s
}
