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

# letter of the Nth device of a mirror; D stays the dummy's
proc pattern::letter {index} {
    set letters ABCEFGHIJKLMNOPQRSTUVWXYZ
    if {$index >= [string length $letters]} {
        error "a mirror array takes at most [string length $letters] devices"
    }
    return [string index $letters $index]
}

# Unit slots of a mirror array: ROWS rows of COLUMNS slots, bottom row first, a device letter or D in each, so that
# every device's units have their centroid on the array's centre. Units come in pairs on slots that are each
# other's image through the centre. Of the devices with an odd count, the one with the fewest units takes the centre
# slot, a second one a triple of slots whose centroid is the centre, {(-2, 0) (1, 1) (1, -1)} in slots from the
# centre, and a third the triple's image; with only one triple taken, its image holds dummies. Pairs go out from the
# centre, each to the device furthest behind its share, so that every device spreads over the array and the dummies
# fill the outermost slots.
proc pattern::mirror_slots {counts rows columns} {
    foreach value [list $rows $columns] {
        if {![string is integer -strict $value] || $value < 1} {
            error "a mirror array needs a whole number of rows and columns, not $rows by $columns"
        }
    }
    set odd {}
    set total 0
    set index 0
    foreach count $counts {
        if {![string is integer -strict $count] || $count < 1} {
            error "device [pattern::letter $index] has $count units, not a whole number of one or more"
        }
        incr total $count
        if {$count % 2} {
            lappend odd $index
        }
        incr index
    }
    if {[llength $odd] > 3} {
        error "a mirror array holds at most three devices with an odd unit count, not [llength $odd]"
    }
    if {$total > $rows * $columns} {
        error "$total units do not fit $rows by $columns slots"
    }
    if {[llength $odd] > 0 && ($rows % 2 == 0 || $columns % 2 == 0)} {
        error "a device with an odd unit count needs the centre slot, so the rows and columns must be odd, not $rows by $columns"
    }
    if {[llength $odd] > 1 && ($rows < 3 || $columns < 5)} {
        error "two or more devices with an odd unit count need at least 3 rows of 5 slots, not $rows by $columns"
    }

    # slots by offset from the centre, in half slots so that every offset is a whole number
    set grid [dict create]
    set free [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            dict set free [list [expr {2 * $c - $columns + 1}] [expr {2 * $r - $rows + 1}]] 1
        }
    }
    set remaining {}
    foreach count $counts {
        lappend remaining $count
    }
    # the odd device with the fewest units takes the centre, since a triple needs three
    set odd [lmap pair [lsort -integer -index 0 [lmap index $odd {list [lindex $counts $index] $index}]] {lindex $pair 1}]
    if {[llength $odd] > 1 && [lindex $counts [lindex $odd 1]] < 3} {
        error "devices [pattern::letter [lindex $odd 0]] and [pattern::letter [lindex $odd 1]] each have one unit,\
            and only one unit can sit on the centre"
    }
    set triples [list {{-4 0} {2 2} {2 -2}} {{4 0} {-2 -2} {-2 2}}]
    foreach index $odd place [list {{0 0}} {*}$triples] {
        if {$index eq ""} {
            break
        }
        foreach slot $place {
            dict set grid $slot [pattern::letter $index]
            dict unset free $slot
            lset remaining $index [expr {[lindex $remaining $index] - 1}]
        }
    }
    # one triple taken leaves its image without partners
    if {[llength $odd] == 2} {
        foreach slot [lindex $triples 1] {
            dict set grid $slot D
            dict unset free $slot
        }
    }
    if {[dict exists $free {0 0}]} {
        dict set grid {0 0} D
        dict unset free {0 0}
    }

    # the pairs, innermost first; a tie in distance goes to the lower row, then the left slot
    set pairs {}
    dict for {slot -} $free {
        lassign $slot x y
        if {$y > 0 || ($y == 0 && $x > 0)} {
            lappend pairs [list [expr {$x * $x + $y * $y}] $y $x]
        }
    }
    set pairs [lsort -integer -index 2 $pairs]
    set pairs [lsort -integer -index 1 $pairs]
    set pairs [lsort -integer -index 0 $pairs]
    set shares {}
    foreach count $remaining {
        lappend shares [expr {$count / 2}]
    }
    set placed [lrepeat [llength $counts] 0]
    foreach pair $pairs {
        lassign $pair - y x
        set best -1
        set lag 0.0
        set index 0
        foreach share $shares done $placed {
            if {$done < $share} {
                set behind [expr {1.0 - double($done) / $share}]
                if {$best < 0 || $behind > $lag + 1e-12} {
                    set best $index
                    set lag $behind
                }
            }
            incr index
        }
        foreach slot [list [list $x $y] [list [expr {-$x}] [expr {-$y}]]] {
            if {$best < 0} {
                dict set grid $slot D
            } else {
                dict set grid $slot [pattern::letter $best]
            }
        }
        if {$best >= 0} {
            lset placed $best [expr {[lindex $placed $best] + 1}]
        }
    }
    foreach share $shares done $placed {
        if {$done < $share} {
            error "$total units with their dummies do not fit $rows by $columns slots"
        }
    }

    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        set row ""
        for {set c 0} {$c < $columns} {incr c} {
            append row [dict get $grid [list [expr {2 * $c - $columns + 1}] [expr {2 * $r - $rows + 1}]]]
        }
        lappend result $row
    }
    return $result
}

# each device's centroid less CENTRE, by the name of the device that LETTERS gives each letter; CENTROIDS holds
# every letter's points as {x y}
proc pattern::offsets {centroids letters centre} {
    set offsets [dict create]
    dict for {letter points} $centroids {
        set sx 0.0
        set sy 0.0
        foreach point $points {
            set sx [expr {$sx + [lindex $point 0]}]
            set sy [expr {$sy + [lindex $point 1]}]
        }
        set n [llength $points]
        dict set offsets [dict get $letters $letter name] \
            [list [expr {$sx / $n - [lindex $centre 0]}] [expr {$sy / $n - [lindex $centre 1]}]]
    }
    return $offsets
}

# the shapes that can hold COUNTS: for each count of rows, the fewest columns that pattern::mirror_slots fills, as
# {rows columns}
proc pattern::shapes {counts} {
    set total [tcl::mathop::+ {*}$counts]
    set found {}
    for {set rows 1} {$rows <= $total} {incr rows} {
        for {set columns [expr {($total + $rows - 1) / $rows}]} {$columns <= $total + 6} {incr columns} {
            if {![catch {pattern::mirror_slots $counts $rows $columns}]} {
                lappend found [list $rows $columns]
                break
            }
        }
    }
    if {$found eq {}} {
        error "no array of unit slots holds units $counts"
    }
    return $found
}

# KEY before OTHER, two lists of numbers compared in order, equal within 1e-9
proc pattern::before {key other} {
    foreach a $key b $other {
        if {$a < $b - 1e-9} { return 1 }
        if {$a > $b + 1e-9} { return 0 }
    }
    return 0
}
