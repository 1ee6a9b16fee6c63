# Cell dicts: reading and validation

namespace eval ::nakprim {
    variable keys
    set keys(device) {w l fingers m nets}
    variable patterns {interdigitated common_centroid}
}

proc ::nakprim::refuse {where key message} {
    error "nakprim: $where: key '$key': $message"
}

# Dict file. Comment lines are dropped so that a dict file may begin with a label.
proc ::nakprim::read_dict {path what} {
    set text [read_text $path $what]
    set body {}
    foreach line [split $text \n] {
        if {![regexp {^\s*#} $line]} {
            append body $line \n
        }
    }
    if {[catch {dict size $body}]} {
        error "nakprim: $path: not a Tcl dict (unbalanced braces or an odd number of words)"
    }
    dict create {*}$body
}

proc ::nakprim::read_cell {path} {
    set cell [read_dict $path "cell file"]
    validate_cell $path $cell
    dict set cell name [file rootname [file tail $path]]
    return $cell
}

proc ::nakprim::number {where key value {minimum ""}} {
    if {![string is double -strict $value] || $value <= 0} {
        refuse $where $key "'$value' is not a positive number"
    }
    set grid [dict get $::nakprim::kit::rules grid]
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        refuse $where $key "$value um is off the $grid um grid"
    }
    if {$minimum ne "" && $value < $minimum - 1e-9} {
        refuse $where $key "$value um is under the minimum of $minimum um"
    }
}

proc ::nakprim::count {where key value} {
    if {![string is integer -strict $value] || $value < 1} {
        refuse $where $key "'$value' is not a positive whole number"
    }
}

proc ::nakprim::require_keys {where cell wanted} {
    foreach key $wanted {
        if {![dict exists $cell $key]} {
            refuse $where $key "missing"
        }
    }
    dict for {key value} $cell {
        if {$key ni $wanted} {
            refuse $where $key "unknown key"
        }
    }
}

# Validation common to every primitive; the primitive's own check follows
proc ::nakprim::validate_cell {where cell} {
    variable keys
    if {![dict exists $cell primitive]} {
        refuse $where primitive "missing"
    }
    set primitive [dict get $cell primitive]
    if {![info exists keys($primitive)] || $primitive eq "device"} {
        refuse $where primitive "unknown primitive '$primitive'"
    }
    require_keys $where $cell $keys($primitive)

    set kit [dict get $cell kit]
    if {$kit ne $::nakprim::kit_name} {
        refuse $where kit "unknown kit '$kit', the loaded kit is $::nakprim::kit_name"
    }
    set ring [dict get $cell ring]
    if {![dict exists $::nakprim::kit::taps $ring]} {
        refuse $where ring "unknown ring type '$ring'"
    }
    ${primitive}_check $where $cell
}

# The kit's entry for a cell's device, which must be of the kind given
proc ::nakprim::kit_device {where cell kind what} {
    set device [dict get $cell device]
    if {![dict exists $::nakprim::kit::devices $device]} {
        refuse $where device "unknown device '$device'"
    }
    set info [dict get $::nakprim::kit::devices $device]
    if {[dict get $info kind] ne $kind} {
        refuse $where device "$device is no $what"
    }
    return $info
}

# Device kind, ring, pattern and dummies of a matched group
proc ::nakprim::check_group {where cell} {
    variable patterns
    set info [kit_device $where $cell mos transistor]
    set device [dict get $cell device]
    set ring [dict get $cell ring]
    if {$ring ne [dict get $info tap]} {
        refuse $where ring "$device needs a [dict get $info tap] ring, not $ring"
    }
    set pattern [dict get $cell pattern]
    if {$pattern ni $patterns} {
        refuse $where pattern "unknown pattern '$pattern'"
    }
    set dummies [dict get $cell dummies]
    if {![string is integer -strict $dummies] || $dummies < 1} {
        refuse $where dummies "a matched group needs at least 1 dummy at each row end, not '$dummies'"
    }
    return $info
}

proc ::nakprim::check_device {where part device info} {
    variable keys
    if {[catch {dict size $device}]} {
        refuse $where $part "not a dict"
    }
    foreach key $keys(device) {
        if {![dict exists $device $key]} {
            refuse $where $part.$key "missing"
        }
    }
    dict for {key value} $device {
        if {$key ni $keys(device)} {
            refuse $where $part.$key "unknown key"
        }
    }
    number $where $part.w [dict get $device w] [dict get $info w_min]
    number $where $part.l [dict get $device l] [dict get $info l_min]
    count $where $part.fingers [dict get $device fingers]
    count $where $part.m [dict get $device m]
    if {([dict get $device fingers] * [dict get $device m]) % 2} {
        refuse $where $part.fingers "fingers times m must be even, so that both row ends are sources"
    }
    set nets [dict get $device nets]
    if {[catch {dict size $nets}] || [lsort [dict keys $nets]] ne {d g s}} {
        refuse $where $part.nets "must name the terminals d, g and s"
    }
}
