# ngspice silently turns a failed operating point into a transient one, so each node has a window.
namespace eval oppoint {
    variable windows {vcm {0.88 0.92} ref1 {1.0 1.3} y {0.7 1.1} x {0.7 1.1} z1 {0.8 1.4} z2 {0.7 1.1}}
}
proc oppoint::read {path} {
    variable windows
    set p [lindex [raw::read $path] 0]
    set op [dict create]
    dict for {node win} $windows {
        set v [lindex [raw::vector $p v(xdut.$node)] 0]
        dict set op $node $v
        lassign $win lo hi
        if {$v < $lo || $v > $hi} {
            return -code error -errorcode OPPOINT "$path: operating point: $node at $v V lies outside $lo..$hi V"
        }
    }
    return $op
}
