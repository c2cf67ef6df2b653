# Painting in um through a placement frame, contact stacks and vias, all by the kit's layer keys.
# A frame moves the origin and can mirror y, so a row drawn with its gates up can be placed with them down.

namespace eval route {
    variable ox 0.0
    variable oy 0.0
    variable sy 1
}

proc route::frame {x y {mirror 0}} {
    variable ox
    variable oy
    variable sy
    set ox $x
    set oy $y
    set sy [expr {$mirror ? -1 : 1}]
}

# a box in the current frame to the cell's coordinates, lower-left first
proc route::place {x0 y0 x1 y1} {
    variable ox
    variable oy
    variable sy
    set ya [expr {$oy + $sy * $y0}]
    set yb [expr {$oy + $sy * $y1}]
    set xa [expr {$ox + $x0}]
    set xb [expr {$ox + $x1}]
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] \
        [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

proc route::Box {x0 y0 x1 y1} {
    set coords {}
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend coords [format %.4fum [kit::snap $value]]
    }
    magic::box {*}$coords
}

# paint layer KEY over a box of the current frame; returns the box in cell coordinates
proc route::rect {key x0 y0 x1 y1} {
    set placed [route::place $x0 $y0 $x1 $y1]
    lassign $placed a b c d
    if {$c - $a <= 0 || $d - $b <= 0} {
        error "empty box for [kit::layer $key]: $x0 $y0 $x1 $y1"
    }
    route::Box {*}$placed
    magic::paint [kit::layer $key]
    return $placed
}

# a box grown by SIDE across and END along direction DIR (x or y)
proc route::grow {box dir side end} {
    lassign $box x0 y0 x1 y1
    if {$dir eq "x"} {
        return [list [expr {$x0 - $end}] [expr {$y0 - $side}] [expr {$x1 + $end}] [expr {$y1 + $side}]]
    }
    return [list [expr {$x0 - $side}] [expr {$y0 - $end}] [expr {$x1 + $side}] [expr {$y1 + $end}]]
}

# contact from BASE (diff.n, diff.p, tap.n, tap.p, poly) up the kit's stack to its top metal;
# the cut area is the box, metals are enclosed along DIR by their end rule. Returns the top metal's box.
proc route::contact {base box dir} {
    route::rect cont.$base {*}$box
    set metal $box
    foreach level [kit::stack contact] {
        if {[dict exists $level cut]} {
            route::rect [dict get $level cut] {*}$box
        }
        set metal [route::grow $box $dir [dict get $level side] [dict get $level end]]
        route::rect [dict get $level metal] {*}$metal
    }
    return $metal
}

# the top metal of the contact stack, where routing starts
proc route::contact_metal {} {
    return [dict get [lindex [kit::stack contact] end] metal]
}

# via from m1 to m2 centred at X Y, each metal enclosed along its own direction by its end rule and across it by
# its side rule
proc route::via1 {x y m1dir m2dir} {
    set half [expr {[kit::rule via1.width] / 2.0}]
    set cut [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    route::rect via1 {*}$cut
    route::rect m1 {*}[route::grow $cut $m1dir [kit::rule via1.m1.enc] [kit::rule via1.m1.enc.end]]
    route::rect m2 {*}[route::grow $cut $m2dir [kit::rule via1.m2.enc] [kit::rule via1.m2.enc.end]]
    return $cut
}

# width of a wire of metal LEVEL (m1 or m2) that just covers a via1 across it
proc route::via1_wire {level} {
    return [expr {[kit::rule via1.width] + 2 * [kit::rule via1.$level.enc]}]
}

# label TEXT on layer KEY over a box in cell coordinates, made a port
proc route::label {text key box} {
    route::Box {*}$box
    magic::label $text c [kit::layer $key]
    magic::port make
}

# tie a dummy gate to a ring: poly from the gate head TIE out to a contact just inside the ring's INNER box,
# and each metal of the contact stack on into the ring
proc route::tie {tie inner} {
    route::frame 0 0
    set cont [kit::rule cont.width]
    set space [kit::rule polycont.tap.space]
    set enc [kit::rule poly.cont.enc.end]
    set y0 [expr {[dict get $tie y0] + $enc}]
    set y1 [expr {$y0 + $cont}]
    lassign $inner bx0 - bx1 -
    if {[dict get $tie side] eq "left"} {
        set px0 [expr {$bx0 + $space}]
        set ring [expr {$bx0 - [kit::rule tap.cont.enc]}]
    } else {
        set px0 [expr {$bx1 - $space - $cont}]
        set ring [expr {$bx1 + [kit::rule tap.cont.enc]}]
    }
    set px1 [expr {$px0 + $cont}]
    set x [dict get $tie x]
    route::rect poly [expr {min($x, $px0 - $enc)}] [dict get $tie y0] [expr {max($x, $px1 + $enc)}] [dict get $tie y1]
    set pc [list $px0 $y0 $px1 $y1]
    route::contact poly $pc x
    foreach level [kit::stack contact] {
        set metal [route::grow $pc x [dict get $level side] [dict get $level end]]
        lassign $metal mx0 my0 mx1 my1
        route::rect [dict get $level metal] [expr {min($mx0, $ring)}] $my0 [expr {max($mx1, $ring)}] $my1
    }
}

# m2 track heights over a row of straps for NETS, spread evenly from the straps' bottom to their top with each via's
# m1 inside the straps; a row too narrow for them fails with the least W
proc route::row_tracks {geometry nets w} {
    set half [expr {[kit::rule via1.width] / 2.0}]
    set m1_end [kit::rule via1.m1.enc.end]
    lassign [dict get [lindex [dict get $geometry regions] 0] column] - strap_y0 - strap_y1
    set lo [expr {$strap_y0 + $m1_end + $half}]
    set hi [expr {$strap_y1 - $m1_end - $half}]
    set spacing [expr {[route::via1_wire m2] + [kit::rule m2.space]}]
    set count [llength $nets]
    set pitch [expr {($hi - $lo) / ($count - 1)}]
    if {[kit::under $pitch $spacing]} {
        set least [expr {$w - ($hi - $lo) + ($count - 1) * $spacing}]
        error "W = $w um is too narrow for $count m2 tracks over the row, which need at least [format %.3f $least]\
            um by [kit::cite via1.width], [kit::cite via1.m1.enc.end] and [kit::cite m2.space]"
    }
    set tracks {}
    set k 0
    foreach net $nets {
        lappend tracks $net [kit::snap [expr {$lo + $k * $pitch}]]
        incr k
    }
    return $tracks
}

# the first gate track of a row: on the gate pads, or higher where its vias' m1 would come closer than the m1
# spacing to the straps below
proc route::gate_track {geometry} {
    set half [expr {[kit::rule via1.width] / 2.0}]
    lassign [dict get [lindex [dict get $geometry regions] 0] column] - - - strap_y1
    return [expr {max([kit::snap [expr {[dict get $geometry pc_y0] + [kit::rule cont.width] / 2.0}]],
        [kit::ceil [expr {$strap_y1 + [kit::rule m1.space] + $half + [kit::rule via1.m1.enc.end]}]])}]
}

# an m2 track for NET at Y of the current frame, spanning X_MIN to X_MAX and running on to the net's riser on each
# side that has one (SIDES holds two dicts of net to riser x), with a via there whose height in cell coordinates is
# added to the net's list in the dict variable RISERS
proc route::track {net y x_min x_max sides risers_name} {
    upvar 1 $risers_name risers
    set half [expr {[kit::rule via1.width] / 2.0}]
    set m2_end [kit::rule via1.m2.enc.end]
    set track [expr {[route::via1_wire m2] / 2.0}]
    set x0 [expr {$x_min - $m2_end}]
    set x1 [expr {$x_max + $m2_end}]
    foreach side $sides {
        if {[dict exists $side $net]} {
            set x [dict get $side $net]
            route::via1 $x $y y x
            dict lappend risers $net [lindex [route::place $x $y $x $y] 1]
            set x0 [expr {min($x0, $x - $half - $m2_end)}]
            set x1 [expr {max($x1, $x + $half + $m2_end)}]
        }
    }
    route::rect m2 $x0 [expr {$y - $track}] $x1 [expr {$y + $track}]
}

# m1 risers in cell coordinates for the nets of the dicts SIDES (net to x), each from its lowest via in RISERS to its
# highest; returns each net's first riser box as labels, and the lowest and highest y of all risers
proc route::risers {sides risers} {
    route::frame 0 0
    set wire [expr {[route::via1_wire m1] / 2.0}]
    set reach [expr {[kit::rule via1.width] / 2.0 + [kit::rule via1.m1.enc.end]}]
    set labels [dict create]
    set y_lo Inf
    set y_hi -Inf
    foreach side $sides {
        dict for {net x} $side {
            set ys [dict get $risers $net]
            set box [route::rect m1 [expr {$x - $wire}] [expr {[tcl::mathfunc::min {*}$ys] - $reach}] \
                [expr {$x + $wire}] [expr {[tcl::mathfunc::max {*}$ys] + $reach}]]
            if {![dict exists $labels $net]} {
                dict set labels $net $box
            }
            set y_lo [expr {min($y_lo, [lindex $box 1])}]
            set y_hi [expr {max($y_hi, [lindex $box 3])}]
        }
    }
    return [dict create labels $labels y_lo $y_lo y_hi $y_hi]
}
