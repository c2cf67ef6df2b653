# MIM unit array: capacitors of equal units on a grid of slots whose centroids all fall on its centre
# (pattern::mirror_slots), inside a ring of dummy units whose plates both sit on the dummy net. Each unit reaches a
# lane in the channel beside it, where its bottom plate's strap runs on the MIM's lower metal and its top plate's
# strap on the metal above, stacked. Top straps run up to one bus a net above the array, on the lower metal, and
# bottom straps run down to one bus a net below it, on the upper metal, so no strap crosses another on its own layer.
# The dummies of the top and bottom rows are tied through a via to a strap of the dummy net along that edge, and
# those of the side columns to the outer lanes.

proc mim_array {capacitors unit dummy {rows 0} {columns 0}} {
    if {[llength $capacitors] < 1} {
        error "a MIM array needs at least one capacitor"
    }
    foreach key {model w l} {
        if {![dict exists $unit $key]} {
            error "the MIM array's unit has no $key"
        }
    }
    set w [dict get $unit w]
    set l [dict get $unit l]
    mim_array::Size [dict get $unit model] $w $l

    # letters and nets
    set letters [dict create]
    set counts {}
    set tops {}
    set bottoms {}
    set index 0
    foreach capacitor $capacitors {
        foreach key {name top bottom units} {
            if {![dict exists $capacitor $key]} {
                error "capacitor [expr {$index + 1}] of the array has no $key"
            }
        }
        set name [dict get $capacitor name]
        set top [dict get $capacitor top]
        set bottom [dict get $capacitor bottom]
        set units [dict get $capacitor units]
        if {![string is integer -strict $units] || $units < 1} {
            error "capacitor $name has $units units, not a whole number of one or more"
        }
        if {$top eq $bottom} {
            error "capacitor $name has both plates on net $top"
        }
        if {$dummy in [list $top $bottom]} {
            error "capacitor $name has a plate on the dummy net $dummy"
        }
        if {$top in $tops || $top in $bottoms || $bottom in $tops || $bottom in $bottoms} {
            error "capacitor $name shares a plate's net with another capacitor of the array"
        }
        lappend tops $top
        lappend bottoms $bottom
        lappend counts $units
        dict set letters [pattern::letter $index] $capacitor
        incr index
    }
    if {$rows == 0 || $columns == 0} {
        lassign [mim_array::Shape $counts $w $l] rows columns
    }
    set core [pattern::mirror_slots $counts $rows $columns]

    # the whole grid, with its ring of dummies
    set ring [string repeat D [expr {$columns + 2}]]
    set grid [list $ring]
    foreach row $core {
        lappend grid D${row}D
    }
    lappend grid $ring
    set R [llength $grid]
    set C [string length $ring]

    # rules
    set e_b [kit::rule mim.bottom.enc]
    set inset [expr {max([kit::rule mim.cont.enc], [kit::rule mim.top.metal.space] - [mim_array::Clear])}]
    set lane [mim_array::Lane]
    set side [mim_array::Clear]
    set gx [mim_array::Channel]
    set gy [kit::ceil [expr {max([kit::rule mim.space], 2 * $e_b + [kit::rule mim.plate.space])}]]
    set via_w [kit::rule mim.via.width]
    set via_b [kit::rule mim.via.bottom.enc]
    set via_t [kit::rule mim.via.top.enc]
    set via_enc [expr {max($via_b, $via_t)}]
    set strip [kit::ceil [expr {max([kit::rule mim.top.width], [kit::rule mim.cont.width], $l / 8.0)}]]
    # the tie's via, from the edge of a dummy's MIM
    set gap [kit::ceil [expr {max([kit::rule mim.via.space], [kit::rule mim.cont.via.space] - $inset,
        [kit::rule mim.top.space] + $via_t)}]]
    set bottom_space [kit::rule mim.bottom.metal.space]
    set top_space [kit::rule mim.top.metal.space]
    set bus_bottom [kit::ceil [expr {max($lane, [kit::rule mim.bottom.width])}]]
    set bus_top [kit::ceil [expr {max($lane, [kit::rule mim.top.width])}]]

    # columns and rows of MIM, with the outer lanes at x = 0 and at the far edge
    set pitch_x [expr {$w + $gx}]
    set pitch_y [expr {$l + $gy}]
    set x0 [expr {$lane + $side}]
    set width [kit::snap [expr {2 * $x0 + ($C - 1) * $pitch_x + $w}]]

    # below the array: the bottom buses, then the dummies' strap on the upper metal, whose top edge encloses the
    # tie's via a gap under the bottom row's MIM
    set strap_bottom [kit::ceil [expr {max($via_w + 2 * $via_t, [kit::rule mim.top.width])}]]
    set y 0.0
    set buses [dict create]
    foreach net $bottoms {
        dict set buses $net [list mim.top $y [expr {$y + $bus_top}]]
        set y [expr {$y + $bus_top + $top_space}]
    }
    set strap_lo $y
    set y0 [kit::ceil [expr {$strap_lo + $strap_bottom - $via_t + $gap}]]
    set strap_hi [expr {$y0 - $gap + $via_t}]
    set rows_top [expr {$y0 + ($R - 1) * $pitch_y + $l}]

    # above the array: the dummies' strap on the lower metal, then the top buses
    set strap_top [kit::ceil [expr {max($gap + $via_w + $via_b, $e_b + [kit::rule mim.bottom.width])}]]
    set top_strap [list $rows_top [expr {$rows_top + $strap_top}]]
    # the buses on a track grid of their own pitch from the cell's origin, as the bottom buses below
    set pitch [expr {$bus_bottom + $bottom_space}]
    set y [expr {max($rows_top + $strap_top + $bottom_space, $rows_top + [kit::rule mim.bottom.space])}]
    set y [kit::snap [expr {ceil($y / $pitch - 1e-9) * $pitch}]]
    foreach net $tops {
        dict set buses $net [list mim.bottom $y [expr {$y + $bus_bottom}]]
        set y [expr {$y + $bus_bottom + $bottom_space}]
    }
    set height [kit::snap [expr {$y - $bottom_space}]]

    route::frame 0 0

    # lanes: each channel's left lane serves the column on its left, its right lane the column on its right
    set slot_lane [dict create]
    for {set c 0} {$c < $C} {incr c} {
        set column_nets {}
        for {set r 0} {$r < $R} {incr r} {
            set letter [string index [lindex $grid $r] $c]
            if {($r == 0 || $r == $R - 1) && $c > 0 && $c < $C - 1} {
                continue
            }
            if {$letter ni $column_nets} {
                lappend column_nets $letter
            }
        }
        # capacitors first, the dummy net last
        set column_nets [lsort -command mim_array::Order $column_nets]
        if {[llength $column_nets] > 2} {
            error "column $c of the array holds units of [llength $column_nets] nets ([join $column_nets {, }]),\
                but a column reaches only the lane on each side"
        }
        set xl [expr {$x0 + $c * $pitch_x}]
        set xr [expr {$xl + $w}]
        set places [list [list left [expr {$xl - $side - $lane}]] [list right [expr {$xr + $side}]]]
        if {$c == 0} {
            set places [lrange $places 0 0]
        } elseif {$c == $C - 1} {
            set places [lrange $places 1 1]
        }
        foreach letter $column_nets place $places {
            if {$letter eq ""} {
                break
            }
            lassign $place where lx
            dict set slot_lane $c $letter [list $where $lx]
        }
    }

    # units
    set centroids [dict create]
    set lane_reach [dict create]
    for {set r 0} {$r < $R} {incr r} {
        for {set c 0} {$c < $C} {incr c} {
            set letter [string index [lindex $grid $r] $c]
            set xl [expr {$x0 + $c * $pitch_x}]
            set yl [expr {$y0 + $r * $pitch_y}]
            set xr [expr {$xl + $w}]
            set yh [expr {$yl + $l}]
            if {$letter eq "D"} {
                set top $dummy
                set bottom $dummy
            } else {
                set capacitor [dict get $letters $letter]
                set top [dict get $capacitor top]
                set bottom [dict get $capacitor bottom]
                dict lappend centroids $letter [list [expr {($xl + $xr) / 2.0}] [expr {($yl + $yh) / 2.0}]]
            }

            # plates
            route::rect mim.bottom [expr {$xl - $e_b}] [expr {$yl - $e_b}] [expr {$xr + $e_b}] [expr {$yh + $e_b}]
            route::rect mim {*}[list $xl $yl $xr $yh]
            # the top plate's contact is a strip along the edge nearest its way out, because the kit's extraction
            # counts the upper metal over the lower one through the MIM as a capacitance of its own
            if {$r == 0} {
                set patch [list [expr {$xl + $inset}] [expr {$yl + $inset}] [expr {$xr - $inset}] \
                    [expr {$yl + $inset + $strip}]]
            } else {
                set patch [list [expr {$xl + $inset}] [expr {$yh - $inset - $strip}] [expr {$xr - $inset}] \
                    [expr {$yh - $inset}]]
            }
            route::rect mim.cont {*}$patch
            route::rect mim.top {*}$patch

            # top and bottom rows of the ring: a via from the top plate to the bottom plate, inside the dummy strap
            set ring_row [expr {$r == 0 || $r == $R - 1}]
            if {$ring_row} {
                lassign $patch px0 - px1 -
                if {$r == 0} {
                    set vy1 [expr {$yl - $gap}]
                    set vy0 [expr {$vy1 - $via_w}]
                    route::rect mim.bottom [expr {$px0 - $via_b}] [expr {$vy0 - $via_b}] [expr {$px1 + $via_b}] $yl
                    route::rect mim.top $px0 $strap_hi $px1 [expr {$yl + $inset + $strip}]
                } else {
                    set vy0 [expr {$yh + $gap}]
                    set vy1 [expr {$vy0 + $via_w}]
                    route::rect mim.top $px0 [expr {$yh - $inset}] $px1 [expr {$vy1 + $via_t}]
                }
                route::rect mim.via [expr {$px0 + $via_enc}] $vy0 [expr {$px1 - $via_enc}] $vy1
                continue
            }

            # tabs to the lane: the bottom plate's over the lower half, the top plate's along its contact strip
            lassign [dict get $slot_lane $c $letter] where lx
            lassign $patch - py0 - py1
            set half [expr {($yl + $yh) / 2.0}]
            if {$where eq "left"} {
                route::rect mim.bottom $lx $yl [expr {$xl - $e_b}] $half
                route::rect mim.top $lx $py0 [expr {$xl + $inset}] $py1
            } else {
                route::rect mim.bottom [expr {$xr + $e_b}] $yl [expr {$lx + $lane}] $half
                route::rect mim.top [expr {$xr - $inset}] $py0 [expr {$lx + $lane}] $py1
            }
            set key [list $lx $top $bottom]
            dict lappend lane_reach $key $yl $yh
        }
    }

    # dummy straps along the bottom (upper metal) and the top (lower metal), across the whole width
    route::rect mim.top 0 $strap_lo $width $strap_hi
    route::rect mim.bottom 0 [lindex $top_strap 0] $width [lindex $top_strap 1]

    # lanes: the bottom strap down to its net's bus, the top strap up to its net's bus; a dummy lane meets the
    # strap of the other layer through a via
    dict for {key reach} $lane_reach {
        lassign $key lx top bottom
        set lo [tcl::mathfunc::min {*}$reach]
        set hi [tcl::mathfunc::max {*}$reach]
        set lx1 [expr {$lx + $lane}]
        set cut [list [expr {$lx + $via_enc}] [expr {$lx1 - $via_enc}]]
        if {$top eq $dummy} {
            route::rect mim.bottom $lx $strap_lo $lx1 [lindex $top_strap 1]
            route::rect mim.top $lx $strap_lo $lx1 [lindex $top_strap 1]
            route::rect mim.via [lindex $cut 0] [expr {$strap_lo + $via_enc}] [lindex $cut 1] [expr {$strap_hi - $via_enc}]
            route::rect mim.via [lindex $cut 0] [expr {[lindex $top_strap 0] + $via_enc}] [lindex $cut 1] \
                [expr {[lindex $top_strap 1] - $via_enc}]
            continue
        }
        lassign [dict get $buses $bottom] - b0 b1
        route::rect mim.bottom $lx $b0 $lx1 $hi
        route::rect mim.via [lindex $cut 0] [expr {$b0 + $via_enc}] [lindex $cut 1] [expr {$b1 - $via_enc}]
        lassign [dict get $buses $top] - t0 t1
        route::rect mim.top $lx $lo $lx1 $t1
        route::rect mim.via [lindex $cut 0] [expr {$t0 + $via_enc}] [lindex $cut 1] [expr {$t1 - $via_enc}]
    }

    # buses, each labelled at its left end
    set labels [dict create]
    dict for {net bus} $buses {
        lassign $bus key b0 b1
        route::rect $key 0 $b0 $width $b1
        dict set labels $net [list $key [list 0 $b0 $lane $b1]]
    }
    dict set labels $dummy [list mim.bottom [list 0 [lindex $top_strap 0] $lane [lindex $top_strap 1]]]

    # each capacitor's centroid against the array's centre
    set centre [list [expr {$width / 2.0}] [expr {$y0 + (($R - 1) * $pitch_y + $l) / 2.0}]]
    set offsets [pattern::offsets $centroids $letters $centre]
    return [dict create box [list 0 0 $width $height] labels $labels slots $grid centre $centre offsets $offsets]
}

namespace eval mim_array {}

# a unit's W and L against the MIM's least width and the kit's device limits
proc mim_array::Size {model w l} {
    set device [kit::device $model]
    if {[dict get $device class] ne "cap"} {
        error "'$model' is not a capacitor of kit [kit::name]"
    }
    foreach key {w l} {
        if {![dict exists $device $key]} {
            error "kit [kit::name] gives capacitor $model no limits of [string toupper $key]"
        }
    }
    foreach key {w l} {
        set value [set $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "a MIM unit's [string toupper $key] must be a positive number of um, not '$value'"
        }
        if {[kit::under $value [kit::rule mim.width]]} {
            error "a MIM unit's [string toupper $key] = $value um is under the least MIM width\
                [kit::rule mim.width] um of [kit::cite mim.width]"
        }
        lassign [dict get $device $key] least most
        if {[kit::under $value $least] || $value > $most + 1e-9} {
            error "a MIM unit's [string toupper $key] = $value um is outside the kit's device limits,\
                $least to $most um for $model"
        }
        if {abs($value / [kit::get grid] - round($value / [kit::get grid])) > 1e-6} {
            error "a MIM unit's [string toupper $key] = $value um is off the kit's [kit::get grid] um grid"
        }
    }
}

# capacitor letters in order, the dummy last
proc mim_array::Order {a b} {
    if {$a eq $b} { return 0 }
    if {$a eq "D"} { return 1 }
    if {$b eq "D"} { return -1 }
    return [string compare $a $b]
}

# width of a lane, which carries one net's strap on each of the two metals and the vias to its buses
proc mim_array::Lane {} {
    set via [expr {[kit::rule mim.via.width] + 2 * max([kit::rule mim.via.bottom.enc], [kit::rule mim.via.top.enc])}]
    return [kit::ceil [expr {max($via, [kit::rule mim.top.width], [kit::rule mim.bottom.width])}]]
}

# from a MIM's edge to the nearest lane
proc mim_array::Clear {} {
    return [kit::ceil [expr {max([kit::rule mim.bottom.space], [kit::rule mim.top.space],
        [kit::rule mim.bottom.enc] + [kit::rule mim.bottom.metal.space])}]]
}

# a channel between two columns: two lanes, each its clearance from its column's MIM
proc mim_array::Channel {} {
    set space [expr {max([kit::rule mim.bottom.metal.space], [kit::rule mim.top.metal.space])}]
    return [kit::ceil [expr {2 * [mim_array::Clear] + 2 * [mim_array::Lane] + $space}]]
}

# rows and columns of the inner slots: the fewest slots of the shapes whose array, ring included, is at most 1.5 times
# as wide as it is high or as high as it is wide, and of those the squarest
proc mim_array::Shape {counts w l} {
    set pitch_x [expr {$w + [mim_array::Channel]}]
    set pitch_y [expr {$l + 2 * [kit::rule mim.bottom.enc] + [kit::rule mim.plate.space]}]
    set best {}
    foreach shape [pattern::shapes $counts] {
        lassign $shape rows columns
        set skew [expr {abs(log(($columns + 2) * $pitch_x / (($rows + 2) * $pitch_y)))}]
        set key [list [expr {$skew > log(1.5) + 1e-9}] [expr {$rows * $columns}] $skew]
        if {$best eq "" || [pattern::before $key [lrange $best 0 2]]} {
            set best [list {*}$key $rows $columns]
        }
    }
    return [lrange $best 3 4]
}
