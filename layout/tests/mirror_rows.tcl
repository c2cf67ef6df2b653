# The devices of a mirror test cell drawn as plain rows, for its area only: each device's fingers on shared diffusion
# in rows as long as the array's, a dummy at each end, stacked at the least spacing of their poly in a guard ring,
# with no routing.
# Sourced by layout/build.tcl with CELL set to the mirror cell's name and _rows.

set mirror [regsub {_rows$} $cell ""]
set circuit [netlist::read [file join $root netlist [kit::name] $mirror.spice] $mirror]
set devices {}
dict for {name instance} [dict get $circuit instances] {
    if {[dict get $instance class] eq "mos"} {
        lappend devices [netlist::mos $circuit $name]
    }
}

# rows of at most as many fingers as the array has columns
set first [lindex $devices 0]
set units [lmap device $devices {dict get $device fingers}]
set gates [llength [lsort -unique [lmap device $devices {dict get $device g}]]]
set columns [lindex [mirror_array::Shape $units [dict get $first w] [dict get $first l] $gates] 1]

set y 0.0
set x_max 0.0
set endcap [kit::rule poly.endcap]
foreach device $devices {
    for {set left [dict get $device fingers]} {$left > 0} {incr left -$columns} {
        route::frame 0 $y
        set row D[string repeat A [expr {min($left, $columns)}]]D
        lassign [pattern::regions $row [dict create A [list [dict get $device d] [dict get $device s]]] \
            [dict get $device b]] drawn nets
        set geometry [mos_row [dict get $device type] $drawn $nets [dict get $device w] [dict get $device l]]
        set x_max [expr {max($x_max, [dict get $geometry length])}]
        set top [expr {$y + [dict get $geometry head_y1]}]
        set y [kit::snap [expr {$top + [kit::rule poly.space] + $endcap}]]
    }
}
set margin [kit::rule diff.tap.space]
guard_ring [dict get [lindex $devices 0] type] \
    [list [kit::snap [expr {-$margin}]] [kit::snap [expr {-$endcap - $margin}]] \
        [kit::snap [expr {$x_max + $margin}]] [kit::snap [expr {$top + $margin}]]]
