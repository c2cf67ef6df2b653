# Test cell of the common-centroid pair: devices xa and xb of the cell's schematic, in a guard ring.
# Sourced by layout/build.tcl with CELL set; the schematic netlist/KIT/CELL.spice holds every size.

set circuit [netlist::read [file join $root netlist [kit::name] $cell.spice] $cell]
set a [netlist::mos $circuit xa]
set b [netlist::mos $circuit xb]

set core [pair_cc $a $b]
set ring [guard_ring [dict get $a type] [dict get $core box]]
foreach tie [dict get $core ties] {
    route::tie $tie [dict get $ring inner]
}

# ports
set labels [dict get $core labels]
dict set labels [dict get $a b] [dict get $ring metal left]
foreach port [dict get $circuit ports] {
    if {![dict exists $labels $port]} {
        error "$cell: port $port of the schematic has no net in the layout"
    }
    route::label $port m1 [dict get $labels $port]
}
