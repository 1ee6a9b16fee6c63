# Specification table of nakprim_opamp

namespace eval ::nakprim::spec {
    # The specification's rows, kept by hand
    # tests/spec.test compares them with the locked limits file, so a change there
    # must be copied here.
    variable rows {
        dc_gain        {figure ac.dc_gain_db min 80 unit dB stretch 0}
        ugbw           {figure ac.ugbw_khz min 150 unit kHz stretch 0}
        phase_margin   {figure ac.phase_margin_deg min 50 unit deg stretch 0}
        supply_current {figure ac.supply_current_ua max 1.5 unit uA stretch 0}
        offset_sigma   {figure offset.offset_mv max 3 unit mV stretch 0 statistic sigma samples 40}
        cmrr           {figure ac.cmrr_db min 70 unit dB stretch 0}
        psrr           {figure ac.psrr_db min 70 unit dB stretch 1}
        noise_1k       {figure ac.noise_1k_nv max 300 unit nV/rtHz stretch 1}
        slew_rise      {figure slew.slew_rise_v_per_ms min 40 unit V/ms stretch 1}
        slew_fall      {figure slew.slew_fall_v_per_ms min 40 unit V/ms stretch 1}
        area           {figure nakprim_opamp.area_um2 max 20000 unit um2 stretch 1}
    }

    # Design targets of the sizing
    # Each target must lie inside the specification's limit on the same figure.
    variable targets {
        dc_gain_typical {figure ac.dc_gain_db min 105 unit dB at {process tt temp 27 vdd 0.9}}
        dc_gain_worst   {figure ac.dc_gain_db min 85 unit dB at worst}
        ugbw_typical    {figure ac.ugbw_khz min 210 unit kHz at {temp 27}}
        offset_sigma    {figure offset.offset_mv max 2 unit mV statistic sigma}
    }

    # Stability targets at every locked point and every crossing
    # The floorplan work will move the wiring at N1 again, so the phase margin keeps
    # 5 degrees above the specification's row. The gain margin has no row of its own.
    variable stability {
        phase_margin {figure ac.phase_margin_deg min 55 unit deg}
        gain_margin  {figure ac.gain_margin_db min 10 unit dB}
    }

    variable compared {figure unit stretch statistic samples}
}

# Limits file reader
# Only what the limits files use is read. Inline tables and arrays are kept as raw
# text, and any other line is refused with its number.
proc ::nakprim::spec::read_limits {path} {
    set text [::nakprim::read_text $path "limits file"]

    set top [dict create]
    set blocks [dict create]
    set block ""
    set current [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }

        if {[regexp {^\[\[([A-Za-z0-9_]+)\]\]$} $line - name]} {
            if {$block eq ""} {
                set top $current
            } else {
                dict lappend blocks $block $current
            }
            set block $name
            set current [dict create]
            continue
        }

        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $line - key raw]} {
            error "spec: $path: line $number: unparsed line '$line'"
        }
        if {[catch {value $raw} value]} {
            error "spec: $path: line $number: $value"
        }
        if {[dict exists $current $key]} {
            error "spec: $path: line $number: key '$key' given twice"
        }
        dict set current $key $value
    }

    if {$block eq ""} {
        set top $current
    } else {
        dict lappend blocks $block $current
    }
    dict create top $top blocks $blocks
}

proc ::nakprim::spec::value {raw} {
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $raw - text]} {
        return [string map {\\\" \" \\\\ \\} $text]
    }
    if {[regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(#.*)?$} $raw - text]} {
        return $text
    }
    if {[regexp {^(true|false)\s*(#.*)?$} $raw - text]} {
        return [expr {$text eq "true"}]
    }
    if {[regexp {^\{[^{}]*\}$} $raw] || [regexp {^\[[^\[\]]*\]$} $raw]} {
        return $raw
    }
    error "unparsed value '$raw'"
}

# Spec blocks as table rows
proc ::nakprim::spec::limit_rows {limits} {
    set blocks [dict get $limits blocks]
    if {![dict exists $blocks spec]} {
        error "spec: the limits file has no \[\[spec\]\] row"
    }

    set rows [dict create]
    foreach block [dict get $blocks spec] {
        foreach key {name figure unit} {
            if {![dict exists $block $key]} {
                error "spec: a \[\[spec\]\] row has no '$key'"
            }
        }
        set name [dict get $block name]
        if {[dict exists $rows $name]} {
            error "spec: row '$name' is given twice"
        }
        set limit [limit $block]
        if {[llength $limit] != 2} {
            error "spec: row '$name' must have one of min and max"
        }

        set row [dict create figure [dict get $block figure] {*}$limit unit [dict get $block unit]]
        dict set row stretch [expr {[dict exists $block stretch] ? [dict get $block stretch] : 0}]
        foreach key {statistic samples} {
            if {[dict exists $block $key]} {
                dict set row $key [dict get $block $key]
            }
        }
        dict set rows $name $row
    }
    return $rows
}

proc ::nakprim::spec::limit {row} {
    set result {}
    foreach sense {min max} {
        if {[dict exists $row $sense]} {
            lappend result $sense [dict get $row $sense]
        }
    }
    return $result
}

proc ::nakprim::spec::same {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} {
        return [expr {$a == $b}]
    }
    expr {$a eq $b}
}

proc ::nakprim::spec::describe {limit} {
    expr {[llength $limit] ? [join $limit] : "no limit"}
}

# Differences between the table and the specification's rows
proc ::nakprim::spec::compare {rows limits_rows} {
    variable compared
    set differences {}
    foreach name [dict keys $limits_rows] {
        if {![dict exists $rows $name]} {
            lappend differences "$name: missing from the table"
        }
    }

    dict for {name row} $rows {
        if {![dict exists $limits_rows $name]} {
            lappend differences "$name: missing from the specification's rows"
            continue
        }
        set locked [dict get $limits_rows $name]

        set ours [limit $row]
        set theirs [limit $locked]
        if {[dict keys $ours] ne [dict keys $theirs]} {
            set prefix [expr {[llength $ours] == 2 && [llength $theirs] == 2 ? "swapped sense, " : ""}]
            lappend differences "$name: ${prefix}the table has [describe $ours] where the specification's is [describe $theirs]"
        } else {
            dict for {sense value} $ours {
                if {![same $value [dict get $theirs $sense]]} {
                    lappend differences "$name: the table has $sense $value where the specification's is $sense [dict get $theirs $sense]"
                }
            }
        }

        foreach key $compared {
            set value [expr {[dict exists $row $key] ? [dict get $row $key] : "none"}]
            set locked_value [expr {[dict exists $locked $key] ? [dict get $locked $key] : "none"}]
            if {![same $value $locked_value]} {
                lappend differences "$name: the table has $key $value where the specification's is $locked_value"
            }
        }
    }
    return $differences
}
