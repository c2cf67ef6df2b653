# Common-centroid pair: two rows, ABBA... over BAAB..., a dummy at each end of each row, gates facing out.
# Drain and source tracks run on m2 over each row and gate tracks beside it; m1 risers at both sides join the
# two rows, A's on the left and B's on the right, so the two halves see mirror-image wiring.

proc pair_cc {a b} {
    foreach key {type model w l fingers s b} {
        if {[dict get $a $key] ne [dict get $b $key]} {
            error "pair [dict get $a name]/[dict get $b name]: $key differs ([dict get $a $key], [dict get $b $key])"
        }
    }
    if {[dict get $a d] eq [dict get $b d]} {
        error "pair [dict get $a name]/[dict get $b name]: both drains on net [dict get $a d]"
    }
    set type [dict get $a type]
    set w [dict get $a w]
    set l [dict get $a l]
    set via [kit::rule via1.width]
    set half [expr {$via / 2.0}]
    set wire [expr {[route::via1_wire m1] / 2.0}]
    set m1_end [kit::rule via1.m1.enc.end]
    set m1_space [kit::rule m1.space]
    set enc_end [kit::rule diff.cont.enc.end]
    set devices [dict create A $a B $b]

    # rows, the gap between them clear of poly ends and strap metals
    lassign [pattern::cc_rows [dict get $a fingers]] top bottom
    set terminals [dict create A [list [dict get $a d] [dict get $a s]] B [list [dict get $b d] [dict get $b s]]]
    set gap [expr {max([kit::rule diff.space], 2 * [kit::rule poly.endcap] + [kit::rule poly.space])}]
    foreach level [kit::stack contact] {
        set reach [expr {[dict get $level end] - $enc_end}]
        set gap [expr {max($gap, 2 * $reach + [kit::rule [dict get $level metal].space])}]
    }
    set gap [kit::snap $gap]
    set rows [list \
        [dict create row $top y [expr {$w + $gap}] mirror 0] \
        [dict create row $bottom y $w mirror 1]]

    set placed {}
    foreach spec $rows {
        set row [dict get $spec row]
        route::frame 0 [dict get $spec y] [dict get $spec mirror]
        lassign [pattern::regions $row $terminals [dict get $a b]] drawn nets
        set geometry [mos_row $type $drawn $nets $w $l]
        dict set spec geometry $geometry
        # tracks: the first active letter's drain, the source, the other drain; gates the same way out
        set first [string index [string trimleft $row D] 0]
        set other [expr {$first eq "A" ? "B" : "A"}]
        dict set spec sd [list [dict get $devices $first d] [dict get $a s] [dict get $devices $other d]]
        dict set spec gates [list [dict get $devices $first g] [dict get $devices $other g]]
        lappend placed $spec
    }

    # horizontal extents: the row's outer straps, then three risers a side; a diode's drain and gate share one
    # riser, in the gate's place
    set first_column [dict get [lindex [dict get [lindex $placed 0] geometry regions] 0] column]
    set last_column [dict get [lindex [dict get [lindex $placed 0] geometry regions] end] column]
    set x_min [lindex $first_column 0]
    set x_max [lindex $last_column 2]
    set step [expr {2 * $wire + $m1_space}]
    set left [dict create]
    set right [dict create]
    foreach k {0 1 2} net [list [dict get $a d] [dict get $a s] [dict get $a g]] {
        dict set left $net [expr {$x_min - $m1_space - $wire - $k * $step}]
    }
    foreach k {0 1 2} net [list [dict get $b d] [dict get $b s] [dict get $b g]] {
        dict set right $net [expr {$x_max + $m1_space + $wire + $k * $step}]
    }

    # tracks over each row and beside it, with vias to straps and gate pads
    set risers [dict create]
    set gate_risers {}
    set ties {}
    foreach spec $placed {
        set geometry [dict get $spec geometry]
        route::frame 0 [dict get $spec y] [dict get $spec mirror]
        set tracks [route::row_tracks $geometry [dict get $spec sd] $w]
        set t0 [route::gate_track $geometry]
        set t1 [expr {$t0 + [route::via1_wire m2] + [kit::rule m2.space]}]
        lassign [dict get $spec gates] first_gate other_gate
        set gate_tracks [list $first_gate $t0]
        if {$other_gate ne $first_gate} {
            lappend gate_tracks $other_gate $t1
        }

        # A region on the bulk's net goes onto its track where the bulk is a terminal of the pair, as a load's
        # source on vdd is. Where it is not, the region is a dummy island's, tied through the dummy's gate.
        foreach region [dict get $geometry regions] {
            set net [dict get $region net]
            if {$net eq [dict get $a b] && ![dict exists $tracks $net]} {
                continue
            }
            if {![dict exists $tracks $net]} {
                error "pair [dict get $a name]/[dict get $b name]: no track for region net $net"
            }
            route::via1 [dict get $region xc] [dict get $tracks $net] y x
        }
        foreach finger [dict get $geometry fingers] {
            set letter [dict get $finger letter]
            set xc [dict get $finger xc]
            if {$letter eq "D"} {
                lassign [dict get $finger head] hx0 hy0 hx1 hy1
                set side [expr {$xc < [dict get $geometry length] / 2.0 ? "left" : "right"}]
                set edge [expr {$side eq "left" ? $hx0 : $hx1}]
                lassign [route::place $edge $hy0 $edge $hy1] ex ey0 - ey1
                lappend ties [dict create side $side x $ex y0 $ey0 y1 $ey1]
                continue
            }
            # the riser from the gate pad runs past its track where the kit's least m1 area needs it
            set y [dict get $gate_tracks [dict get $devices $letter g]]
            set pad [dict get $finger pad]
            set y0 [expr {min([lindex $pad 1], $y - $half - $m1_end)}]
            set y1 [expr {max($y + $half + $m1_end, $y0 + [kit::ceil [expr {[kit::rule m1.area] / (2 * $wire)}]])}]
            lappend gate_risers [route::rect m1 [expr {$xc - $wire}] $y0 [expr {$xc + $wire}] $y1]
            route::via1 $xc $y y x
        }

        # each track spans the row and runs on to its own riser, or to both
        foreach {net y} [concat $tracks $gate_tracks] {
            route::track $net $y $x_min $x_max [list $left $right] risers
        }
    }

    # risers on m1, each labelled where the net leaves the pair
    set found [route::risers [list $left $right] $risers]
    set labels [dict get $found labels]
    set y_lo [dict get $found y_lo]
    set y_hi [dict get $found y_hi]
    set rail_risers {}
    foreach side [list $left $right] {
        if {[dict exists $side [dict get $a b]]} {
            lappend rail_risers [dict get $side [dict get $a b]]
        }
    }
    foreach box $gate_risers {
        set y_lo [expr {min($y_lo, [lindex $box 1])}]
        set y_hi [expr {max($y_hi, [lindex $box 3])}]
    }

    # room for the ring: a dummy's gate tie fits between the outer riser and the ring
    set tie_room 0.0
    foreach level [kit::stack contact] {
        set tie_room [expr {max($tie_room, [dict get $level end] + [kit::rule [dict get $level metal].space])}]
    }
    set side_margin [expr {max([kit::rule diff.tap.space], $tie_room + [kit::rule cont.width] + [kit::rule polycont.tap.space])}]
    set end_margin [expr {max([kit::rule diff.tap.space], $m1_space)}]
    set x_left [expr {[tcl::mathfunc::min {*}[dict values $left]] - $wire - $side_margin}]
    set x_right [expr {[tcl::mathfunc::max {*}[dict values $right]] + $wire + $side_margin}]
    set box [list [kit::snap $x_left] [kit::snap [expr {$y_lo - $end_margin}]] \
        [kit::snap $x_right] [kit::snap [expr {$y_hi + $end_margin}]]]

    # risers on the bulk's net run on to the box's top and bottom edges, where the ring's metal starts
    foreach x $rail_risers {
        route::rect m1 [expr {$x - $wire}] [lindex $box 1] [expr {$x + $wire}] [lindex $box 3]
    }

    return [dict create box $box labels $labels ties $ties rows [list $top $bottom]]
}
