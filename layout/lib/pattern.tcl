# Finger patterns: the letter of each gate finger in a row, D for a dummy, and the net of each diffusion region.

namespace eval pattern {}

# two rows of a common-centroid pair, ABBA... above BAAB..., a dummy at each end of each row
proc pattern::cc_rows {fingers} {
    if {![string is integer -strict $fingers]} {
        error "finger count '$fingers' is not a whole number"
    }
    if {$fingers <= 0} {
        error "a common-centroid pair needs at least 2 fingers a device, not $fingers"
    }
    if {$fingers % 2} {
        error "a common-centroid pair splits each device over two rows, so its finger count must be even, not $fingers"
    }
    set top ""
    for {set i 0} {$i < $fingers} {incr i} {
        # ABBA repeated
        append top [expr {($i % 4 == 0 || $i % 4 == 3) ? "A" : "B"}]
    }
    set bottom [string map {A B B A} $top]
    return [list "D${top}D" "D${bottom}D"]
}

# mean position of the fingers of one letter over rows given as a list, as {x y}
proc pattern::centroid {rows letter} {
    set count 0
    set sumx 0.0
    set sumy 0.0
    set y 0
    foreach row $rows {
        set x 0
        foreach char [split $row ""] {
            if {$char eq $letter} {
                incr count
                set sumx [expr {$sumx + $x}]
                set sumy [expr {$sumy + $y}]
            }
            incr x
        }
        incr y
    }
    if {$count == 0} {
        error "no finger of $letter in $rows"
    }
    return [list [expr {$sumx / $count}] [expr {$sumy / $count}]]
}

# the row as drawn and the net of each diffusion region; TERMINALS maps a letter to {drain source}.
# A dummy shares diffusion only where its neighbour's net is RAIL; elsewhere a break (|) gives it an island
# of its own, so that its gate, drain and source can all sit on the rail.
proc pattern::regions {row terminals rail} {
    if {![regexp {^(D*)([A-CE-Z]+)(D*)$} $row -> lead active trail]} {
        error "pattern '$row' must be letters with dummies (D) only at its ends"
    }
    foreach letter [lsort -unique [split $active ""]] {
        if {![dict exists $terminals $letter]} {
            error "pattern '$row' has device $letter with no nets"
        }
        lassign [dict get $terminals $letter] drain source
        if {$drain eq $source} {
            error "device $letter has its drain and source on one net ($drain)"
        }
    }

    # walk the shared diffusion from either terminal of the first finger; where both walks fit, the one that
    # puts the rail next to more dummies wins, since those dummies then need no island of their own
    set first [string index $active 0]
    set found {}
    set best -1
    foreach start [lreverse [dict get $terminals $first]] {
        set nets [list $start]
        set ok 1
        foreach letter [split $active ""] {
            lassign [dict get $terminals $letter] drain source
            set here [lindex $nets end]
            if {$here eq $drain} {
                lappend nets $source
            } elseif {$here eq $source} {
                lappend nets $drain
            } else {
                set ok 0
                break
            }
        }
        if {!$ok} {
            continue
        }
        set score [expr {($lead ne "" && [lindex $nets 0] eq $rail) + ($trail ne "" && [lindex $nets end] eq $rail)}]
        if {$score > $best} {
            set found $nets
            set best $score
        }
    }
    if {$found eq {}} {
        error "pattern '$row' cannot share diffusion: neighbouring fingers have no common net"
    }

    # dummies at each end
    set drawn $active
    set result $found
    if {$lead ne ""} {
        if {[lindex $found 0] eq $rail} {
            set drawn $lead$drawn
            set result [concat [lrepeat [string length $lead] $rail] $result]
        } else {
            set drawn $lead|$drawn
            set result [concat [lrepeat [expr {[string length $lead] + 1}] $rail] $result]
        }
    }
    if {$trail ne ""} {
        if {[lindex $found end] eq $rail} {
            append drawn $trail
            set result [concat $result [lrepeat [string length $trail] $rail]]
        } else {
            append drawn |$trail
            set result [concat $result [lrepeat [expr {[string length $trail] + 1}] $rail]]
        }
    }
    return [list $drawn $result]
}
