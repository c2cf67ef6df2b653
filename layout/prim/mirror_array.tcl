# Ratioed mirror array: devices of one unit size on an array of unit slots whose centroids all fall on its centre
# (pattern::mirror_slots), each unit on a diffusion island of its own, with a dummy island at both ends of every
# row. Every row carries an m2 track for each drain and source net and for the bulk over it, and a track for each
# gate net above it; m1 risers at both sides join each net's tracks, and the bulk's risers run on to the ring. A tap
# strip between each two rows, tied to the bulk on m2, keeps every unit within a row's height of a tap.

proc mirror_array {devices {rows 0} {columns 0}} {
    if {[llength $devices] < 2} {
        error "a mirror array needs a reference device and at least one output, not [llength $devices] device"
    }
    set first [lindex $devices 0]
    foreach device $devices {
        foreach key {type model w l b} {
            if {[dict get $device $key] ne [dict get $first $key]} {
                error "mirror [dict get $first name]/[dict get $device name]: $key differs\
                    ([dict get $first $key], [dict get $device $key]), but every unit of a mirror has one size"
            }
        }
    }
    set type [dict get $first type]
    set w [dict get $first w]
    set l [dict get $first l]
    set bulk [dict get $first b]
    set via [kit::rule via1.width]
    set half [expr {$via / 2.0}]
    set wire [expr {[route::via1_wire m1] / 2.0}]
    set track [expr {[route::via1_wire m2] / 2.0}]
    set m1_end [kit::rule via1.m1.enc.end]
    set m1_space [kit::rule m1.space]

    # letters, slots and nets
    set units {}
    set letters [dict create]
    set index 0
    foreach device $devices {
        lappend units [dict get $device fingers]
        dict set letters [pattern::letter $index] $device
        incr index
    }
    if {$rows == 0 || $columns == 0} {
        lassign [mirror_array::Shape $units $w $l [llength [lsort -unique [lmap device $devices {dict get $device g}]]]] \
            rows columns
    }
    set slots [pattern::mirror_slots $units $rows $columns]
    set sd_nets {}
    set gate_nets {}
    foreach device $devices {
        foreach key {d s} {
            if {[dict get $device $key] ni $sd_nets} {
                lappend sd_nets [dict get $device $key]
            }
        }
        if {[dict get $device g] ni $gate_nets} {
            lappend gate_nets [dict get $device g]
        }
        if {[dict get $device d] eq [dict get $device s]} {
            error "mirror device [dict get $device name] has its drain and source on one net"
        }
    }
    if {$bulk ni $sd_nets} {
        lappend sd_nets $bulk
    }

    # rows: a unit is source on the left, drain on the right, and a dummy sits wholly on the bulk
    set drawn {}
    foreach row $slots {
        set segments [list D]
        set nets [list $bulk $bulk]
        foreach letter [split $row ""] {
            lappend segments $letter
            if {$letter eq "D"} {
                lappend nets $bulk $bulk
            } else {
                lappend nets [dict get $letters $letter s] [dict get $letters $letter d]
            }
        }
        lappend segments D
        lappend nets $bulk $bulk
        lappend drawn [list [join $segments |] $nets]
    }

    # the bottom row, then the row pitch from what it drew
    route::frame 0 0
    set geometry [mos_row $type {*}[lindex $drawn 0] $w $l]
    lassign [dict get [lindex [dict get $geometry regions] 0] column] - strap_y0 - strap_y1
    set tracks [route::row_tracks $geometry $sd_nets $w]
    set lo [lindex $tracks 1]
    set spacing [expr {[route::via1_wire m2] + [kit::rule m2.space]}]
    set pc_y0 [dict get $geometry pc_y0]
    set t0 [route::gate_track $geometry]
    set gate_tracks [dict create]
    set k 0
    foreach net $gate_nets {
        dict set gate_tracks $net [expr {$t0 + $k * $spacing}]
        incr k
    }
    set riser_length [kit::ceil [expr {[kit::rule m1.area] / (2 * $wire)}]]
    set pad_y0 [lindex [dict get [lindex [dict get $geometry fingers] 0] pad] 1]
    set top_track [tcl::mathfunc::max {*}[dict values $gate_tracks]]
    set m1_top 0.0
    foreach {net y} $gate_tracks {
        set y0 [expr {min($pad_y0, $y - $half - $m1_end)}]
        set m1_top [expr {max($m1_top, $y + $half + $m1_end, $y0 + $riser_length)}]
    }

    # a tap strip between each two rows, so that no unit lies further from a tap than a row's height
    set tap tap.[expr {$type eq "n" ? "p" : "n"}]
    set strip [expr {[kit::rule cont.width] + 2 * [kit::rule tap.cont.enc]}]
    set band_y0 [kit::ceil [expr {max([dict get $geometry head_y1] + [kit::rule poly.diff.space],
        $pc_y0 + [kit::rule cont.width] + [kit::rule polycont.tap.space], $m1_top + $m1_space,
        $top_track + 2 * $track + [kit::rule m2.space] - $strip / 2.0)}]]
    # every metal of the contact stack clear of the gate pads below and of the straps above
    set enc_end [kit::rule diff.cont.enc.end]
    set above 0.0
    foreach level [kit::stack contact] {
        set space [kit::rule [dict get $level metal].space]
        set band_y0 [kit::ceil [expr {max($band_y0, $pc_y0 + [kit::rule cont.width] + [dict get $level end] + $space)}]]
        set above [expr {max($above, $space - ($enc_end - [dict get $level end]))}]
    }
    set band_y1 [expr {$band_y0 + $strip}]
    set row_pitch [kit::ceil [expr {$band_y1 + max([kit::rule diff.tap.space],
        [kit::rule poly.endcap] + [kit::rule poly.diff.space], $m1_space - $strap_y0, $above,
        [kit::rule m2.space] + 2 * $track - $strip / 2.0 - $lo)}]]

    # the other rows, then the tracks, vias and gate risers of every row
    set geometries [list $geometry]
    for {set r 1} {$r < $rows} {incr r} {
        route::frame 0 [expr {$r * $row_pitch}]
        lappend geometries [mos_row $type {*}[lindex $drawn $r] $w $l]
    }
    set first_column [dict get [lindex [dict get $geometry regions] 0] column]
    set last_column [dict get [lindex [dict get $geometry regions] end] column]
    set x_min [lindex $first_column 0]
    set x_max [lindex $last_column 2]
    set step [expr {2 * $wire + $m1_space}]

    # risers: drains and sources alternate between the sides, gates go left, and the bulk is outermost on both
    set left [dict create]
    set right [dict create]
    set k 0
    foreach net [concat $sd_nets $gate_nets] {
        if {$net eq $bulk || [dict exists $left $net] || [dict exists $right $net]} {
            continue
        }
        set side [expr {$k % 2 ? "right" : "left"}]
        dict set $side $net {}
        incr k
    }
    if {$bulk in $gate_nets} {
        error "mirror [dict get $first name]: a gate on the bulk net $bulk"
    }
    foreach side {left right} {
        dict set $side $bulk {}
        set k 0
        foreach net [dict keys [set $side]] {
            if {$side eq "left"} {
                dict set left $net [expr {$x_min - $m1_space - $wire - $k * $step}]
            } else {
                dict set right $net [expr {$x_max + $m1_space + $wire + $k * $step}]
            }
            incr k
        }
    }

    set risers [dict create]
    set gate_risers {}
    set centroids [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        set geometry [lindex $geometries $r]
        set y_row [expr {$r * $row_pitch}]
        route::frame 0 $y_row
        foreach region [dict get $geometry regions] {
            route::via1 [dict get $region xc] [dict get $tracks [dict get $region net]] y x
        }
        foreach finger [dict get $geometry fingers] {
            set letter [dict get $finger letter]
            if {$letter eq "D"} {
                continue
            }
            set xc [dict get $finger xc]
            set y [dict get $gate_tracks [dict get $letters $letter g]]
            set pad [dict get $finger pad]
            set y0 [expr {min([lindex $pad 1], $y - $half - $m1_end)}]
            set y1 [expr {max($y + $half + $m1_end, $y0 + $riser_length)}]
            lappend gate_risers [route::rect m1 [expr {$xc - $wire}] $y0 [expr {$xc + $wire}] $y1]
            route::via1 $xc $y y x
            dict lappend centroids $letter [list $xc [expr {$y_row + $w / 2.0}]]
        }
        foreach {net y} [concat $tracks $gate_tracks] {
            route::track $net $y $x_min $x_max [list $left $right] risers
        }
    }

    # tap strips, each tied through an m2 track to the bulk's risers
    set bulk_y [expr {($band_y0 + $band_y1) / 2.0}]
    for {set r 0} {$r < $rows - 1} {incr r} {
        route::frame 0 [expr {$r * $row_pitch}]
        set band [list $x_min $band_y0 $x_max $band_y1]
        set enc [kit::rule tap.cont.enc]
        route::rect $tap {*}$band
        route::contact $tap [list [expr {$x_min + $enc}] [expr {$band_y0 + $enc}] [expr {$x_max - $enc}] \
            [expr {$band_y1 - $enc}]] x
        foreach level [kit::stack contact] {
            route::rect [dict get $level metal] {*}$band
        }
        foreach finger [dict get $geometry fingers] {
            route::via1 [dict get $finger xc] $bulk_y x x
        }
        route::track $bulk $bulk_y $x_min $x_max [list $left $right] risers
    }

    # risers on m1, each labelled where the net leaves the array
    set found [route::risers [list $left $right] $risers]
    set labels [dict get $found labels]
    set y_lo [expr {min(-[kit::rule poly.endcap], [dict get $found y_lo])}]
    set y_hi [dict get $found y_hi]
    foreach box $gate_risers {
        set y_hi [expr {max($y_hi, [lindex $box 3])}]
    }
    set y_hi [expr {max($y_hi, ($rows - 1) * $row_pitch + [dict get [lindex $geometries end] head_y1])}]

    # room for the ring, which the bulk's risers reach at the box's top and bottom edges
    set margin [expr {max([kit::rule diff.tap.space], $m1_space)}]
    set box [list [kit::snap [expr {[tcl::mathfunc::min {*}[dict values $left]] - $wire - $margin}]] \
        [kit::snap [expr {$y_lo - $margin}]] \
        [kit::snap [expr {[tcl::mathfunc::max {*}[dict values $right]] + $wire + $margin}]] \
        [kit::snap [expr {$y_hi + $margin}]]]
    foreach side {left right} {
        set x [dict get [set $side] $bulk]
        route::rect m1 [expr {$x - $wire}] [lindex $box 1] [expr {$x + $wire}] [lindex $box 3]
    }

    # each device's gate centroid, against the array's centre
    set centre [list [expr {([dict get [lindex [dict get $geometry fingers] 1] xc] + \
        [dict get [lindex [dict get $geometry fingers] end-1] xc]) / 2.0}] \
        [expr {(($rows - 1) * $row_pitch + $w) / 2.0}]]
    set offsets [pattern::offsets $centroids $letters $centre]

    return [dict create box $box labels $labels slots $slots centre $centre offsets $offsets row_pitch $row_pitch]
}

namespace eval mirror_array {}

# Rows and columns for an array about as wide as it is high, from a unit island's width and an estimate of a row's
# height; among shapes as square, the one with fewer dummies. The least columns for a count of rows are the first
# that pattern::mirror_slots fills.
proc mirror_array::Shape {units w l gates} {
    set end [expr {max([kit::rule diff.gate.ext], [kit::rule cont.gate.space] + [kit::rule cont.width] + [kit::rule diff.cont.enc])}]
    set unit_width [expr {$l + 2 * $end + [kit::rule diff.space]}]
    set spacing [expr {[route::via1_wire m2] + [kit::rule m2.space]}]
    set row_height [expr {$w + [kit::rule polycont.diff.space] + [kit::rule cont.width] + $gates * $spacing + [kit::rule poly.space]}]
    set best {}
    foreach shape [pattern::shapes $units] {
        lassign $shape rows columns
        set key [list [expr {abs(log(($columns + 2) * $unit_width / ($rows * $row_height)))}] [expr {$rows * $columns}]]
        if {$best eq "" || [pattern::before $key [lrange $best 0 1]]} {
            set best [list {*}$key $rows $columns]
        }
    }
    return [lrange $best 2 3]
}
