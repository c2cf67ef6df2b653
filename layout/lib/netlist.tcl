# SPICE netlist reader for the generators: one subcircuit's ports and instances, sizes in um, following .include.
# Device models are checked against the loaded kit, so a netlist for another kit fails before anything is drawn,
# and each instance's nodes are counted against the ports of its kit device or subcircuit.
# A transistor's fingers are read by the kit's convention (W a finger with m, or total W with ng).

namespace eval netlist {}

# SPICE number with an optional scale suffix
proc netlist::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $lower -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales $suffix]}]
    }
    return $value
}

# logical lines: continuations joined, comments dropped, each with its first line number
proc netlist::Lines {path} {
    if {![file exists $path]} {
        error "netlist $path does not exist"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    set lines {}
    set number 0
    foreach raw [split $text "\n"] {
        incr number
        set line [string trim [regsub {[;$].*$} $raw ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path:$number: continuation line with nothing to continue"
            }
            set last [lindex $lines end]
            lset lines end [list [lindex $last 0] "[lindex $last 1] [string range $line 1 end]"]
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

proc netlist::Instance {path number tokens} {
    set nodes {}
    set params [dict create]
    foreach token [lrange $tokens 1 end] {
        if {[string first = $token] >= 0} {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $token -> key value]} {
                error "$path:$number: garbled parameter '$token'"
            }
            if {[catch {netlist::number $value} parsed]} {
                error "$path:$number: parameter $key: $parsed"
            }
            dict set params [string tolower $key] $parsed
        } elseif {[dict size $params] > 0} {
            error "$path:$number: node '$token' after the parameters"
        } else {
            lappend nodes [string tolower $token]
        }
    }
    if {[llength $nodes] < 2} {
        error "$path:$number: instance [lindex $tokens 0] has no model"
    }
    return [dict create name [string tolower [lindex $tokens 0]] \
        nodes [lrange $nodes 0 end-1] model [lindex $nodes end] params $params path $path line $number]
}

# subcircuits of PATH and of the files it includes, added to SUBCKTS; STACK holds the files open above it
proc netlist::Parse {path stack subckts} {
    set current ""
    foreach entry [netlist::Lines $path] {
        lassign $entry number line
        set tokens [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $tokens 0]]
        switch -glob -- $head {
            .subckt {
                if {$current ne ""} {
                    error "$path:$number: .subckt inside subcircuit $current"
                }
                if {[llength $tokens] < 2} {
                    error "$path:$number: .subckt has no name"
                }
                set current [string tolower [lindex $tokens 1]]
                if {[dict exists $subckts $current]} {
                    set first [dict get $subckts $current]
                    error "$path:$number: subcircuit $current is defined twice, first at\
                        [dict get $first path]:[dict get $first line]"
                }
                set ports [lmap port [lrange $tokens 2 end] {string tolower $port}]
                foreach port $ports {
                    if {[string first = $port] >= 0} {
                        error "$path:$number: parameters on .subckt are not read: '$port'"
                    }
                }
                dict set subckts $current [dict create ports $ports instances [dict create] path $path line $number]
            }
            .ends {
                if {$current eq ""} {
                    error "$path:$number: .ends with no open .subckt"
                }
                set current ""
            }
            .include {
                if {$current ne ""} {
                    error "$path:$number: .include inside subcircuit $current"
                }
                if {[llength $tokens] != 2} {
                    error "$path:$number: .include must name one file"
                }
                set included [file normalize [file join [file dirname $path] [string trim [lindex $tokens 1] {"'}]]]
                if {$included in $stack} {
                    error "$path:$number: .include of $included closes a cycle"
                }
                if {![file isfile $included]} {
                    error "$path:$number: included file $included does not exist"
                }
                set subckts [netlist::Parse $included [concat $stack [list $included]] $subckts]
            }
            .lib {
                continue
            }
            x* {
                if {$current eq ""} {
                    error "$path:$number: instance outside a subcircuit"
                }
                set instance [netlist::Instance $path $number $tokens]
                set name [dict get $instance name]
                if {[dict exists $subckts $current instances $name]} {
                    error "$path:$number: instance $name appears twice"
                }
                dict set subckts $current instances $name $instance
            }
            default {
                error "$path:$number: garbled or unsupported line '$line'"
            }
        }
    }
    if {$current ne ""} {
        error "$path: subcircuit $current has no .ends"
    }
    return $subckts
}

# every instance of subcircuit CELL and of the subcircuits below it, against the ports of its own subcircuit or
# kit device
proc netlist::Check {subckts cell} {
    set pending [list $cell]
    set seen [list $cell]
    while {[llength $pending] > 0} {
        set pending [lassign $pending current]
        dict for {name instance} [dict get $subckts $current instances] {
            set model [dict get $instance model]
            set where "[dict get $instance path]:[dict get $instance line]"
            if {[dict exists $subckts $model]} {
                set definition [dict get $subckts $model]
                set ports [dict get $definition ports]
                set source "subcircuit $model of [dict get $definition path]:[dict get $definition line]"
                if {$model ni $seen} {
                    lappend seen $model
                    lappend pending $model
                }
            } else {
                if {[catch {kit::device $model} device]} {
                    error "$where: $name: $device"
                }
                set ports [dict get $device ports]
                set source "subcircuit $model of kit [kit::name]"
            }
            # a node too few or too many would shift every net after it onto the wrong port
            set count [llength [dict get $instance nodes]]
            if {$count != [llength $ports]} {
                error "$where: instance $name has $count nodes, but $source has [llength $ports] ports ($ports)"
            }
        }
    }
}

# read subcircuit CELL from PATH and the files it includes, relative to the including file's folder; every
# instance of CELL and of the subcircuits below it must be a device of the loaded kit or one of those subcircuits,
# with one node for each port
proc netlist::read {path cell} {
    set cell [string tolower $cell]
    set subckts [netlist::Parse $path [list [file normalize $path]] [dict create]]
    if {![dict exists $subckts $cell]} {
        error "$path: no subcircuit $cell"
    }
    netlist::Check $subckts $cell

    set result [dict get $subckts $cell]
    set unit [kit::get unit]
    dict for {name instance} [dict get $result instances] {
        set model [dict get $instance model]
        if {[dict exists $subckts $model]} {
            dict set instance class subckt
        } else {
            set device [kit::device $model]
            dict set instance class [dict get $device class]
            dict for {key value} $device {
                dict set instance device $key $value
            }
            # sizes to um
            set params [dict get $instance params]
            foreach key {w l} {
                if {[dict exists $params $key]} {
                    dict set params $key [expr {[dict get $params $key] * $unit}]
                }
            }
            dict set instance params $params
        }
        dict set result instances $name $instance
    }
    dict set result name $cell
    return $result
}

# a whole count of one or more from parameter KEY, 1 if it is not given
proc netlist::Count {where params key} {
    if {![dict exists $params $key]} {
        return 1
    }
    set value [dict get $params $key]
    if {$value != round($value) || $value < 1} {
        error "$where has $key=$value, not a whole number of 1 or more"
    }
    return [expr {int(round($value))}]
}

# a transistor of a read subcircuit: type, model, L and a finger's W in um, the finger count and terminal nets
proc netlist::mos {circuit name} {
    set name [string tolower $name]
    set cell [dict get $circuit name]
    if {![dict exists $circuit instances $name]} {
        error "subcircuit $cell has no instance $name"
    }
    set instance [dict get $circuit instances $name]
    set where "[dict get $instance path]:[dict get $instance line]: transistor $name"
    if {[dict get $instance class] ne "mos"} {
        error "[dict get $instance path]:[dict get $instance line]: $name is not a transistor"
    }
    set nodes [dict get $instance nodes]
    if {[llength $nodes] != 4} {
        error "$where has [llength $nodes] nodes, not 4 (d g s b)"
    }
    set params [dict get $instance params]
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "$where has no [string toupper $key]"
        }
        if {[dict get $params $key] <= 0} {
            error "$where has [string toupper $key] <= 0"
        }
    }
    set w [dict get $params w]
    set kitname [kit::name]
    set m [netlist::Count $where $params m]

    # fingers by the kit's convention
    if {[kit::get fingers] eq "m"} {
        if {[dict exists $params ng]} {
            error "$where has ng, but kit $kitname gives W a finger and the finger count as m"
        }
        if {[netlist::Count $where $params nf] != 1} {
            error "$where has nf > 1; give W a finger and the finger count as m"
        }
        if {[dict exists $params mult] && [netlist::Count $where $params mult] != $m} {
            error "$where has mult=[dict get $params mult] and m=$m, which must be equal"
        }
        set fingers $m
    } else {
        foreach key {nf mult} {
            if {[dict exists $params $key]} {
                error "$where has $key, but kit $kitname gives W the device's total width and the finger count as ng"
            }
        }
        # m devices of ng fingers each
        set ng [netlist::Count $where $params ng]
        set w [expr {$w / $ng}]
        set steps [expr {$w / [kit::get grid]}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "$where has W a finger of $w um (W over ng=$ng), off the kit's [kit::get grid] um grid"
        }
        # on the grid exactly, so that the same finger written as 80u or 80e-6 reads as one width
        set w [kit::snap $w]
        set fingers [expr {$ng * $m}]
    }

    lassign $nodes d g s b
    return [dict create name $name model [dict get $instance model] \
        type [dict get $instance device type] \
        w $w l [dict get $params l] fingers $fingers \
        d $d g $g s $s b $b]
}
