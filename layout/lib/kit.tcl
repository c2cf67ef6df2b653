# Kit loading and lookup of layers, rules and devices for the generators.
# A generator names only the kit-neutral keys below, so the kit file is the one place that knows the process.

namespace eval kit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable name ""
    variable data [dict create]
}

proc kit::load {kitname} {
    variable root
    variable name
    variable data
    set path [file join $root kit $kitname.tcl]
    if {![file exists $path]} {
        error "unknown kit '$kitname': there is no kit file layout/kit/$kitname.tcl"
    }
    set name ""
    set data [dict create]
    uplevel #0 [list source $path]
    if {$name ne $kitname} {
        error "kit file layout/kit/$kitname.tcl defines kit '$name', not '$kitname'"
    }
    return $name
}

# called by a kit file
proc kit::define {kitname body} {
    variable name
    variable data
    foreach section {tech unit grid fingers layers rules devices stacks} {
        if {![dict exists $body $section]} {
            error "kit file for $kitname has no section '$section'"
        }
    }
    # m: W is a finger's width and m the finger count; ng: W is the device's total width and ng the finger count
    set fingers [dict get $body fingers]
    if {$fingers ni {m ng}} {
        error "kit file for $kitname gives fingers '$fingers', not m or ng"
    }

    # a device's ports are those of the kit's own .subckt line, in its order, so the reader can count an instance's
    # nodes against them
    dict for {model device} [dict get $body devices] {
        foreach key {class ports} {
            if {![dict exists $device $key]} {
                error "kit file for $kitname gives device $model no $key"
            }
        }
        if {[llength [dict get $device ports]] == 0} {
            error "kit file for $kitname gives device $model no ports"
        }
    }
    set name $kitname
    set data $body
}

proc kit::name {} {
    variable name
    if {$name eq ""} { error "no kit is loaded" }
    return $name
}

proc kit::Section {section key what} {
    variable data
    set kitname [kit::name]
    set table [dict get $data $section]
    if {![dict exists $table $key]} {
        error "kit $kitname has no $what '$key'"
    }
    return [dict get $table $key]
}

# a rule's value; a kit file may give a rule as {value name}, with the name of the same rule in the kit's own deck
proc kit::rule {key} {
    set entry [kit::Section rules $key rule]
    set value [lindex $entry 0]
    if {[llength $entry] > 2 || ![string is double -strict $value]} {
        error "kit [kit::name] gives rule '$key' as '$entry', not a number with an optional name"
    }
    return $value
}

# a rule's key for messages, with the kit's own name for it where the kit file gives one
proc kit::cite {key} {
    set entry [kit::Section rules $key rule]
    if {[llength $entry] == 2} {
        return "$key ([lindex $entry 1])"
    }
    return $key
}

proc kit::layer {key} { return [kit::Section layers $key layer] }
proc kit::stack {key} { return [kit::Section stacks $key "contact stack"] }

proc kit::get {key} {
    variable data
    kit::name
    return [dict get $data $key]
}

# device of the kit by model name, or an error naming the kit
proc kit::device {model} {
    variable data
    set kitname [kit::name]
    set key [string tolower $model]
    if {![dict exists $data devices $key]} {
        error "'$model' is not a device of kit $kitname"
    }
    return [dict get $data devices $key]
}

proc kit::is_device {model} {
    variable data
    kit::name
    return [dict exists $data devices [string tolower $model]]
}

# round to the kit's manufacturing grid, away from a half step in one fixed sense
proc kit::snap {value} {
    set grid [kit::get grid]
    return [expr {round($value / $grid) * $grid}]
}

# round up to the kit's grid, for a length that a rule sets as a least value
proc kit::ceil {value} {
    set grid [kit::get grid]
    return [expr {ceil($value / $grid - 1e-6) * $grid}]
}

# VALUE under LEAST by more than rounding, for a size checked against a rule
proc kit::under {value least} {
    return [expr {$value < $least - 1e-9}]
}
