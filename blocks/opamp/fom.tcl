# Figures of merit of eqs. 20 and 21, "Gain and Bandwidth Enhancement in CMOS Low-Voltage Low-Power Operational Amplifiers", section 6.6

namespace eval ::nakprim::fom {
    # Row labels of Table 2 after the markup is stripped
    variable labels {
        supply_mv     {Power supply (mV)}
        power_uw      {Power consumption (\mu\text{W})}
        gain_db       {Gain (dB)}
        ugbw_khz      {Unity gain-bandwidth (kHz)}
        slew_v_per_us {Slew Rate (V/\mu\text{s})}
        load_pf       {C_{Load} (pF)}
        printed       {FOM_1 &amp; FOM_2}
    }
    variable words {
        supply_mv supply power_uw power gain_db gain ugbw_khz UGBW
        slew_v_per_us {slew rate} load_pf load
    }
    variable inputs {
        fom1 {gain_db ugbw_khz supply_mv power_uw}
        fom2 {slew_v_per_us load_pf power_uw}
    }
}

proc ::nakprim::fom::number {what value} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
        error "fom: $what '$value' is not a number"
    }
}

proc ::nakprim::fom::positive {what value} {
    number $what $value
    if {$value <= 0} {
        error "fom: $what $value must be above zero"
    }
}

# Equations 20 and 21
proc ::nakprim::fom::fom1 {gain_db ugbw_khz supply_mv power_uw} {
    number "gain (dB)" $gain_db
    number "UGBW (kHz)" $ugbw_khz
    positive "supply (mV)" $supply_mv
    positive "power (uW)" $power_uw
    expr {double($gain_db) * $ugbw_khz / ($supply_mv * $power_uw)}
}

proc ::nakprim::fom::fom2 {slew_v_per_us load_pf power_uw} {
    number "slew rate (V/us)" $slew_v_per_us
    number "load (pF)" $load_pf
    positive "power (uW)" $power_uw
    expr {double($slew_v_per_us) * $load_pf / $power_uw}
}

# Table text
# Cells are split on tabs. The header begins with an empty cell above the row labels.
proc ::nakprim::fom::parse_table {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne "" && ![string match #* $line]} {
            lappend lines $line
        }
    }
    if {![llength $lines]} {
        error "fom: empty table"
    }

    set header [split [lindex $lines 0] \t]
    set names [lrange $header 1 end]
    if {[string trim [lindex $header 0]] ne "" || ![llength $names]} {
        error "fom: no header, the first line must be an empty cell and the column names"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "fom: a column name appears twice in the header"
    }
    if {[llength $lines] < 2} {
        error "fom: empty table, a header and no rows"
    }

    set columns [dict create]
    foreach name $names {
        dict set columns $name [dict create]
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set cells [split $line \t]
        if {[llength $cells] != [llength $header]} {
            error "fom: table row $number has [llength $cells] cells, the header has [llength $header]"
        }
        set label [string trim [regsub -all {<[^>]*>} [lindex $cells 0] ""]]
        if {$label eq ""} {
            error "fom: table row $number has no label"
        }
        foreach name $names cell [lrange $cells 1 end] {
            dict set columns $name $label [string trim $cell]
        }
    }
    return $columns
}

proc ::nakprim::fom::read_table {path} {
    parse_table [::nakprim::read_text $path "table file"]
}

proc ::nakprim::fom::missing {cell} {
    regexp {^-*$} $cell
}

proc ::nakprim::fom::cell {table column field} {
    variable labels
    if {![dict exists $table $column]} {
        error "fom: no column '$column' in the table"
    }
    set label [dict get $labels $field]
    if {![dict exists $table $column $label]} {
        error "fom: no row '$label' in the table"
    }
    dict get $table $column $label
}

# Recomputed figure or the word missing
proc ::nakprim::fom::recompute {table column which} {
    variable inputs
    set values {}
    foreach field [dict get $inputs $which] {
        set value [cell $table $column $field]
        if {[missing $value]} {
            return missing
        }
        lappend values $value
    }
    $which {*}$values
}

proc ::nakprim::fom::missing_inputs {table column which} {
    variable inputs
    variable words
    set result {}
    foreach field [dict get $inputs $which] {
        if {[missing [cell $table $column $field]]} {
            lappend result [dict get $words $field]
        }
    }
    return $result
}

# Printed figure, or missing
# The paper prints both figures in one cell as "FOM1 & FOM2".
proc ::nakprim::fom::printed {table column which} {
    set text [cell $table $column printed]
    if {[missing $text]} {
        return missing
    }
    set parts [split $text &]
    if {[llength $parts] != 2} {
        error "fom: printed cell '$text' of column $column is not two figures joined by &"
    }
    set value [string trim [lindex $parts [expr {$which eq "fom1" ? 0 : 1}]]]
    if {[missing $value]} {
        return missing
    }
    number "printed $which" $value
    return $value
}

# Rounding tolerance
# A computed figure passes when it rounds to the printed one, that is when it lies
# within half a unit of the printed last decimal. The 1e-9 absorbs binary error.
proc ::nakprim::fom::decimals {printed} {
    if {[regexp {\.(\d+)} $printed - digits]} {
        return [string length $digits]
    }
    return 0
}

proc ::nakprim::fom::tolerance {printed} {
    expr {0.5 * 10.0 ** -[decimals $printed] + 1e-9}
}

proc ::nakprim::fom::rounds_to {computed printed} {
    number "computed figure" $computed
    number "printed figure" $printed
    expr {abs($computed - $printed) <= [tolerance $printed]}
}

# Verdict on one printed figure
# The computed figure is shown with one decimal more than the printed one.
proc ::nakprim::fom::verdict {table column which} {
    set printed [printed $table $column $which]
    set computed [recompute $table $column $which]
    if {$computed eq "missing"} {
        set absent [join [missing_inputs $table $column $which] " and no "]
        return "can't be recomputed, column $column prints no $absent (printed $printed)"
    }
    if {$printed eq "missing"} {
        return "column $column prints no $which to compare"
    }
    set shown [format %.*f [expr {[decimals $printed] + 1}] $computed]
    if {![rounds_to $computed $printed]} {
        return "computed $shown against printed $printed"
    }
    return "rounds to $printed"
}
