# The range bench on behavioural op-amps whose ranges are known by hand
source [file join [file dirname [info script]] common.tcl]
source [file join $root doc studies crossings.tcl]

# Op-amp model with a windowed gain
# A transconductance gm into a conductance g gives a DC gain of gm/g, 100 dB. The
# transconductance is divided by 1 + exp((cl - cm)/s) + exp((cm - ch)/s) of the common
# mode cm, and the output's conductance is multiplied by 1 + exp((out - vh)/s) +
# exp((vl - out)/s), its derivative. The gain therefore falls to 80 dB where one
# exponential reaches 9, which is s ln 9 = 21.97 mV outside cl, ch, vl and vh for
# s = 10 mV. Each exponent is capped at 40 so that no Newton step overflows.
proc range_model {cl ch vl vh {gm 1e-4}} {
    string map [list @cl $cl @ch $ch @vl $vl @vh $vh @gm $gm] {
.subckt nakprim_opamp VDD VSS INP INN OUT IBIAS
rbias IBIAS VSS 9meg
.param s=0.01 g=1e-9
bgm VSS OUT i = @gm*(v(INP) - v(INN))/(1 + exp(min((@cl - 0.5*(v(INP) + v(INN)))/s, 40)) + exp(min((0.5*(v(INP) + v(INN)) - @ch)/s, 40)))
bload OUT VSS i = g*(v(OUT) - 0.55 + s*(exp(min((v(OUT) - @vh)/s, 40)) - exp(min((@vl - v(OUT))/s, 40))))
.ends
}
}

# A figure may appear more than once in a log, but must agree with itself.
proc range_figures {path} {
    set text [read_file $path]
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(cm_low_v|cm_high_v|swing_low_v|swing_high_v)\s*=\s*(\S+)\s*$} $line - name value]} {
            continue
        }
        if {![regexp $::nakprim::crossings::number $value]} {
            error "range: $path: garbled figure: '[string trim $line]'"
        }
        if {[dict exists $found $name] && abs([dict get $found $name] - $value) > 1e-6*abs($value)} {
            error "range: $path: $name is printed as [dict get $found $name] and as $value"
        }
        dict set found $name $value
    }
    foreach name {cm_low_v cm_high_v swing_low_v swing_high_v} {
        if {![dict exists $found $name]} {
            error "range: $path: no $name"
        }
    }
    return $found
}

# The range deck with the model in place of the kit, at 0.9 V
proc run_range {name model} {
    nakprim::sizing::run_decks [file join $::scratch $name] [dict create range [model_deck range $model]] 1
    range_figures [file join $::scratch $name range run.log]
}

proc edges {figures} {
    set result {}
    foreach name {cm_low_v cm_high_v swing_low_v swing_high_v} {
        lappend result [format %.3f [dict get $figures $name]]
    }
    return $result
}

proc near {figures expected tolerance} {
    set result {}
    foreach name {cm_low_v cm_high_v swing_low_v swing_high_v} value $expected {
        lappend result [expr {abs([dict get $figures $name] - $value) <= $tolerance}]
    }
    return $result
}

# Both low edges lie farther from 0.55 V than the high ones.
# cm: 0.30 - 0.022 = 0.278 and 0.72 + 0.022 = 0.742, out: 0.12 - 0.022 = 0.098 and 0.70 + 0.022 = 0.722
test range-low-wide "the edges of a range wider below 0.55 V than above are 0.278, 0.742, 0.098 and 0.722 V" -body {
    set figures [run_range low_wide [range_model 0.30 0.72 0.12 0.70]]
    list [near $figures {0.278 0.742 0.098 0.722} 0.003] [edges $figures]
} -match glob -result {{1 1 1 1} *}

# The other order, both high edges farther from 0.55 V than the low ones.
# cm: 0.42 - 0.022 = 0.398 and 0.84 + 0.022 = 0.862, out: 0.36 - 0.022 = 0.338 and 0.84 + 0.022 = 0.862
test range-high-wide "the edges of a range wider above 0.55 V than below are 0.398, 0.862, 0.338 and 0.862 V" -body {
    set figures [run_range high_wide [range_model 0.42 0.84 0.36 0.84]]
    list [near $figures {0.398 0.862 0.338 0.862} 0.003] [edges $figures]
} -match glob -result {{1 1 1 1} *}

# The upper common-mode window at 5 V never bites inside the 0.9 V supply.
test range-to-supply "a common-mode range that holds up to the supply gives the supply, 0.9 V, as its upper edge" -body {
    set figures [run_range to_supply [range_model 0.30 5 0.12 0.70]]
    list [dict get $figures cm_high_v] [near $figures {0.278 0.9 0.098 0.722} 0.003]
} -match glob -result {9.0*e-01 {1 1 1 1}}

# gm = g gives a gain of 1, which never reaches 80 dB. The bench then leaves its edges
# unset, and ngspice fails on the first of them.
test range-no-gain "an op-amp without gain fails the run" -body {
    run_range no_gain [range_model 0.30 0.72 0.12 0.70 1e-9]
} -returnCodes error -match glob -result "*deck range*Error*"

# Run logs as ngspice prints them
proc range_log {cm_high} {
    set text "Circuit: range bench\n"
    append text "cm_low_v            =  2.004907e-01\ncm_low_v = 2.004907e-01\n"
    if {$cm_high ne ""} {
        append text "cm_high_v = $cm_high\n"
    }
    append text "swing_low_v = 8.445943e-02\nswing_high_v = 8.149325e-01\n"
}

test range-log-garbled "a garbled figure in the run log is refused" -body {
    range_figures [write_file [file join $::scratch range_garbled.log] [range_log 9.0e-0l]]
} -returnCodes error -match glob -result "*garbled figure*"

test range-log-missing "a run log without the upper common-mode edge is refused" -body {
    range_figures [write_file [file join $::scratch range_missing.log] [range_log ""]]
} -returnCodes error -match glob -result "*no cm_high_v*"

file delete -force $scratch
cleanupTests
