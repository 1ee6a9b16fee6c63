# Parameters of the op-amp's macromodel, fitted to the extracted op-amp at tt, 27 C, 0.9 V

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] doc studies crossings.tcl]

namespace eval ::nakprim::macromodel {
    variable root $::nakprim::sizing::root
    variable config blocks/opamp/macromodel.toml
    variable point {tt 27 0.9}

    # Figures of each bench
    variable benches {
        ac {dc_gain_db ugbw_khz phase_margin_deg supply_current_ua}
        slew {slew_rise_v_per_ms slew_fall_v_per_ms}
        range {cm_low_v cm_high_v swing_low_v swing_high_v}
        bias {ibias_v ibias_slope_mv}
    }

    # Figures that the model is held against, and the others written beside them
    variable held {dc_gain_db ugbw_khz phase_margin_deg supply_current_ua slew_rise_v_per_ms slew_fall_v_per_ms}
    variable written {cm_low_v cm_high_v swing_low_v swing_high_v ibias_v ibias_slope_mv}

    # The range bench prints the supply as the upper common-mode edge, with these words,
    # when the gain holds up to it. The model then puts its edge 0.1 V above the supply.
    variable held_to_supply "cm_high: the gain holds at 80 dB up to the supply"
    variable beyond_supply 0.1

    # The crossing of the fine sweep has ten times the weight of a point of the coarse
    # sweep in each residual, so it counts as a hundred points. With equal weights the
    # fit put the crossing 8 % under the extracted one.
    variable crossing_weight 10

    # The model's edges must come within this share of the extracted ones
    variable edge_share 0.01

    # Fit and search
    variable fit_steps 200
    variable search_steps 16
}

proc ::nakprim::macromodel::usage {} {
    error "usage: tclsh blocks/opamp/macromodel.tcl ?-workers N? ?-from FOLDER? ?-params PATH? ?-build FOLDER?"
}

proc ::nakprim::macromodel::is_number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# A SPICE value such as 100n or 10p
proc ::nakprim::macromodel::spice_value {text where} {
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?$} $text - number suffix]} {
        error "macromodel: $where: '$text' is not a SPICE value"
    }
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    set scale [expr {$suffix eq "" ? 1 : [dict get $scales [string tolower $suffix]]}]
    expr {$number*$scale}
}

# A source or capacitor of a bench, by its line
proc ::nakprim::macromodel::bench_value {bench pattern what} {
    variable root
    set path [file join $root benches $bench.sp]
    set text [::nakprim::read_text $path bench]
    if {![regexp -line -nocase $pattern $text - value]} {
        error "macromodel: $path: no $what"
    }
    spice_value $value "$path, $what"
}

# Figures of a run log, name = value
# ngspice prints a measure and then the same figure again where the deck prints it,
# so a figure may appear twice with one value. Any ngspice error, a figure missing,
# garbled or printed twice with two values fails and names itself.
proc ::nakprim::macromodel::read_log {path names} {
    if {![file exists $path]} {
        error "macromodel: $path: no run log"
    }
    set text [::nakprim::read_text $path "run log"]
    set errors [regexp -all -inline -line {^.*(?:Error|failed!).*$} $text]
    if {[llength $errors]} {
        error "macromodel: $path: [string trim [lindex $errors 0]]"
    }
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=(.*)$} $line - name value] || $name ni $names} {
            continue
        }
        set value [string trim $value]
        if {![is_number $value]} {
            error "macromodel: $path: garbled figure: '[string trim $line]'"
        }
        if {[dict exists $found $name] && abs($value - [dict get $found $name]) > 1e-6*abs($value)} {
            error "macromodel: $path: $name is printed twice, as [dict get $found $name] and $value"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "macromodel: $path: no $name"
        }
    }
    return $found
}

# Figures of each bench at the point, or of some benches
proc ::nakprim::macromodel::read_figures {out {only {}}} {
    variable benches
    variable point
    variable held_to_supply
    set key [::nakprim::crossings::point {*}$point]
    set result [dict create]
    dict for {bench names} $benches {
        if {[llength $only] && $bench ni $only} {
            continue
        }
        if {[catch {::nakprim::crossings::folders $out $bench} found]} {
            error "macromodel: $found"
        }
        if {![dict exists $found $key 0]} {
            error "macromodel: $bench: no run at [::nakprim::crossings::describe $key] under [file join $out spec $bench]"
        }
        set folder [dict get $found $key 0]
        set log [file join $folder run.log]
        set result [dict merge $result [read_log $log $names]]
        if {$bench eq "ac"} {
            dict set result loop [read_loop [file join $folder loop_gain.txt]]
        }
        if {$bench eq "range"} {
            set held [expr {[string first $held_to_supply [::nakprim::read_text $log "run log"]] >= 0}]
            dict set result cm_high_held $held
            if {$held && abs([dict get $result cm_high_v] - [lindex $point 2]) > 1e-9} {
                error "macromodel: $log: the gain holds to the supply, but cm_high_v is [dict get $result cm_high_v]"
            }
        }
    }
    return $result
}

# Loop gain of the ac bench: frequency, gain in dB, frequency, unwrapped phase in degrees
proc ::nakprim::macromodel::read_loop {path} {
    set text [::nakprim::read_text $path "loop gain file"]
    set rows {}
    set number 0
    set previous 0
    foreach line [split [string trim $text] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        set good [expr {[llength $fields] == 4}]
        foreach field $fields {
            set good [expr {$good && [is_number $field]}]
        }
        if {!$good || [lindex $fields 0] != [lindex $fields 2] || [lindex $fields 0] <= $previous} {
            error "macromodel: $path line $number: garbled loop gain '[string trim $line]'"
        }
        set previous [lindex $fields 0]
        lappend rows [list [lindex $fields 0] [lindex $fields 1] [lindex $fields 3]]
    }
    if {[llength $rows] < 20} {
        error "macromodel: $path: [llength $rows] points, where the ac bench writes 81"
    }
    return $rows
}

# Model of the loop
# The gain over (1 + s/w1)(1 + s/w2 + s^2/(w2 wz)), as ln|T| and the phase in radians
proc ::nakprim::macromodel::response {parameters frequency} {
    lassign $parameters gain pole1 pole2 zero
    set x [expr {$frequency/$pole1}]
    set real [expr {1 - $frequency*$frequency/($pole2*$zero)}]
    set imaginary [expr {$frequency/$pole2}]
    list [expr {log($gain) - 0.5*log(1 + $x*$x) - 0.5*log($real*$real + $imaginary*$imaginary)}] \
        [expr {-atan($x) - atan2($imaginary, $real)}]
}

proc ::nakprim::macromodel::residuals {logs points} {
    set parameters [lmap value $logs {expr {exp($value)}}]
    set result {}
    set pi [expr {acos(-1)}]
    foreach point $points {
        lassign $point frequency decibels degrees weight
        lassign [response $parameters $frequency] magnitude phase
        lappend result [expr {$weight*($magnitude - $decibels*log(10)/20)}] [expr {$weight*($phase - $degrees*$pi/180)}]
    }
    return $result
}

proc ::nakprim::macromodel::sum_of_squares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value*$value}]
    }
    return $sum
}

# Gaussian elimination with partial pivoting
proc ::nakprim::macromodel::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "macromodel: the fit's equations are singular"
        }
        foreach name {matrix vector} {
            set first [lindex [set $name] $column]
            lset $name $column [lindex [set $name] $pivot]
            lset $name $pivot $first
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column]/[lindex $matrix $column $column]}]
            for {set index $column} {$index < $size} {incr index} {
                lset matrix $row $index [expr {[lindex $matrix $row $index] - $factor*[lindex $matrix $column $index]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor*[lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
            set sum [expr {$sum - [lindex $matrix $row $index]*[lindex $result $index]}]
        }
        lset result $row [expr {$sum/[lindex $matrix $row $row]}]
    }
    return $result
}

# Fit of the gain, both poles and the zero
# Levenberg-Marquardt on the logarithms of the four, over ln|T| and the phase of the coarse
# sweep from its first point to the first past -180 degrees, and the crossing of the fine sweep.
proc ::nakprim::macromodel::fit {figures} {
    variable crossing_weight
    variable fit_steps
    set loop [dict get $figures loop]
    set points {}
    foreach row $loop {
        lappend points [concat $row 1.0]
        if {[lindex $row 2] < -180} {
            break
        }
    }
    set crossing [expr {[dict get $figures ugbw_khz]*1e3}]
    lappend points [list $crossing 0.0 [expr {[dict get $figures phase_margin_deg] - 180}] $crossing_weight]

    # Start from the phase at the first point and the gain-bandwidth product a
    # decade and a half under the crossing
    lassign [lindex $loop 0] first - first_phase
    set lag [expr {min(max(-$first_phase, 1.0), 89.0)*acos(-1)/180}]
    set pole1 [expr {$first/tan($lag)}]
    set middle [lindex $loop 0]
    foreach row $loop {
        if {[lindex $row 0] <= $crossing/30} {
            set middle $row
        }
    }
    set product [expr {[lindex $middle 0]*pow(10, [lindex $middle 1]/20)}]
    set logs [lmap value [list [expr {$product/$pole1}] $pole1 [expr {10*$crossing}] [expr {2*$crossing}]] {expr {log($value)}}]

    set damping 1e-3
    set current [residuals $logs $points]
    set cost [sum_of_squares $current]
    for {set step 1} {$step <= $fit_steps} {incr step} {
        set jacobian {}
        for {set index 0} {$index < 4} {incr index} {
            set moved $logs
            lset moved $index [expr {[lindex $logs $index] + 1e-6}]
            lappend jacobian [lmap a [residuals $moved $points] b $current {expr {($a - $b)/1e-6}}]
        }
        set matrix {}
        set gradient {}
        for {set row 0} {$row < 4} {incr row} {
            set line {}
            for {set column 0} {$column < 4} {incr column} {
                set sum 0.0
                foreach a [lindex $jacobian $row] b [lindex $jacobian $column] {
                    set sum [expr {$sum + $a*$b}]
                }
                lappend line $sum
            }
            lappend matrix $line
            set sum 0.0
            foreach a [lindex $jacobian $row] b $current {
                set sum [expr {$sum - $a*$b}]
            }
            lappend gradient $sum
        }
        while 1 {
            set damped $matrix
            for {set index 0} {$index < 4} {incr index} {
                lset damped $index $index [expr {[lindex $matrix $index $index]*(1 + $damping)}]
            }
            set change [solve $damped $gradient]
            set trial [lmap a $logs b $change {expr {$a + $b}}]
            set trial_residuals [residuals $trial $points]
            set trial_cost [sum_of_squares $trial_residuals]
            if {$trial_cost <= $cost} {
                break
            }
            set damping [expr {$damping*10}]
            if {$damping > 1e12} {
                error "macromodel: the fit of the loop gain found no step that lowers its error"
            }
        }
        set logs $trial
        set current $trial_residuals
        set done [expr {$cost - $trial_cost <= 1e-12*$cost}]
        set cost $trial_cost
        set damping [expr {max($damping/10, 1e-9)}]
        if {$done && [::tcl::mathfunc::max {*}[lmap value $change {expr {abs($value)}}]] < 1e-6} {
            lassign [lmap value $logs {expr {exp($value)}}] gain pole1 pole2 zero
            return [dict create gain $gain pole1 $pole1 pole2 $pole2 zero $zero points [llength $points] \
                rms [expr {sqrt($cost/(2*[llength $points]))}]]
        }
    }
    error "macromodel: the fit of the loop gain did not settle in $fit_steps steps"
}

# Model runs
# The model is compiled with the parameters so far and run in the bench's deck at the
# point's supply, with the parameters under search set on its model card.
proc ::nakprim::macromodel::compile {folder text} {
    variable root
    file mkdir $folder
    file copy -force [file join $root veriloga nakprim_opamp.va] [file join $folder nakprim_opamp.va]
    set handle [open [file join $folder nakprim_opamp_params.va] w]
    puts -nonewline $handle $text
    close $handle
    set osdi [file join $folder nakprim_opamp.osdi]
    file delete $osdi
    if {[catch {exec openvaf [file join $folder nakprim_opamp.va] -o $osdi 2>@1} message]} {
        error "macromodel: openvaf failed: $message"
    }
    if {![file exists $osdi] || [file size $osdi] == 0} {
        error "macromodel: openvaf left no model in $osdi"
    }
    return $osdi
}

proc ::nakprim::macromodel::model_deck {bench osdi card} {
    variable root
    variable point
    set text [::nakprim::read_text [file join $root benches $bench.sp] bench]
    set text [string map [list "{vdd}" [lindex $point 2]] $text]
    regsub -all {\{([-+0-9.eE]+) \+ 0\}} $text {\1} text
    set model [join [list \
        ".control" "pre_osdi [file normalize $osdi]" ".endc" \
        ".subckt nakprim_opamp VDD VSS INP INN OUT IBIAS" \
        "nopamp VDD VSS INP INN OUT IBIAS nakprim_opamp_model" \
        ".model nakprim_opamp_model nakprim_opamp $card" \
        ".ends nakprim_opamp"] \n]
    set lines [split $text \n]
    join [concat [lrange $lines 0 0] [list $model] [lrange $lines 1 end]] \n
}

proc ::nakprim::macromodel::run_model {folder bench osdi card figures} {
    file mkdir $folder
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle [model_deck $bench $osdi $card]
    close $handle
    catch {exec sh -c {cd "$1" && exec ngspice -b deck.sp > run.log 2>&1} sh $folder}
    read_log [file join $folder run.log] $figures
}

# The pair's slew, searched on the model's falling edge
# The model's edge is rounded by the tanh of the pair and lifted by the peaking of the
# non-dominant pair, so no closed form gives it. The search halves a span of a factor
# of 40 in ratio sixteen times.
proc ::nakprim::macromodel::search_pair_slew {folder osdi target} {
    variable search_steps
    set low [expr {0.5*$target*1e3}]
    set high [expr {20*$target*1e3}]
    set run 0
    foreach {bound sense} [list $low below $high above] {
        set edge [dict get [run_model [file join $folder search_[incr run]] slew $osdi "pair_slew=$bound" slew_fall_v_per_ms] slew_fall_v_per_ms]
        if {($sense eq "below" && $edge >= $target) || ($sense eq "above" && $edge <= $target)} {
            error "macromodel: no pair slew from [format %.3g $low] to [format %.3g $high] V/s gives the extracted falling edge of $target V/ms"
        }
    }
    for {set step 0} {$step < $search_steps} {incr step} {
        set middle [expr {sqrt($low*$high)}]
        set edge [dict get [run_model [file join $folder search_[incr run]] slew $osdi "pair_slew=$middle" slew_fall_v_per_ms] slew_fall_v_per_ms]
        if {$edge < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {sqrt($low*$high)}
}

# Parameter file
proc ::nakprim::macromodel::parameter_text {parameters figures run} {
    variable held
    variable written
    set text "// Generated by blocks/opamp/macromodel.tcl from the extracted op-amp at tt, 27 C, 0.9 V. Do not edit it by hand.\n"
    append text "// Run: $run\n"
    append text "// The model is held against the first six extracted figures below.\n"
    foreach name [concat $held $written] {
        append text "// extracted $name [dict get $figures $name]\n"
    }
    set lines {
        "" "DC gain, and the poles and zero of the loop in Hz" {}
        gain "V/V" {1:inf}
        pole1 "Hz" {0:inf}
        pole2 "Hz" {0:inf}
        zero "Hz" {0:inf}
        "" "Edges: the pair's full slew and the output's largest source current" {}
        pair_slew "V/s" {0:inf}
        source_current "A" {0:inf}
        "" "Bias input and supply, at the bias current" {}
        bias_current "A" {0:inf}
        bias_voltage "V" {0:inf}
        bias_slope "V" {0:inf}
        supply_current "A" {0:inf}
        "" "Edges of the common mode and the swing, where the DC gain falls under 80 dB" {}
        common_mode_low "V above VSS" {-inf:inf}
        common_mode_headroom "V below VDD" {-inf:inf}
        swing_low "V above VSS" {0:inf}
        swing_headroom "V below VDD" {0:inf}
    }
    foreach {name unit range} $lines {
        if {$name eq ""} {
            append text "\n// $unit\n"
            continue
        }
        append text [format "parameter real %s = %.6e from (%s); // %s\n" $name [dict get $parameters $name] $range $unit]
    }
    return $text
}

proc ::nakprim::macromodel::check_edges {check figures} {
    variable edge_share
    dict for {name value} $check {
        set reference [dict get $figures $name]
        if {abs($value - $reference) > $edge_share*$reference} {
            error "macromodel: the fitted model's $name is $value against the extracted $reference"
        }
    }
}

# Parameters from the figures
proc ::nakprim::macromodel::parameters {figures folder} {
    variable beyond_supply
    variable point
    set loop [fit $figures]
    set load [bench_value slew {^cload\s+out\s+0\s+(\S+)} "load capacitor"]
    set supply [lindex $point 2]
    set parameters [dict create \
        gain [dict get $loop gain] pole1 [dict get $loop pole1] pole2 [dict get $loop pole2] zero [dict get $loop zero] \
        pair_slew [expr {[dict get $figures slew_fall_v_per_ms]*1e3}] \
        source_current [expr {[dict get $figures slew_rise_v_per_ms]*1e3*$load}] \
        bias_current [bench_value ac {^ibias\s+vdd\s+ibias\s+dc\s+(\S+)} "bias source"] \
        bias_voltage [dict get $figures ibias_v] \
        bias_slope [expr {[dict get $figures ibias_slope_mv]*1e-3}] \
        supply_current [expr {[dict get $figures supply_current_ua]*1e-6}] \
        common_mode_low [dict get $figures cm_low_v] \
        common_mode_headroom [expr {[dict get $figures cm_high_held] ? -$beyond_supply : $supply - [dict get $figures cm_high_v]}] \
        swing_low [dict get $figures swing_low_v] \
        swing_headroom [expr {$supply - [dict get $figures swing_high_v]}]]

    # The rising edge is the source current into the load as long as the pair outruns
    # it, which the check run confirms.
    set osdi [compile [file join $folder model] [parameter_text $parameters $figures "search"]]
    dict set parameters pair_slew [search_pair_slew [file join $folder search] $osdi [dict get $figures slew_fall_v_per_ms]]
    set osdi [compile [file join $folder model] [parameter_text $parameters $figures "check"]]
    set check [run_model [file join $folder check] slew $osdi "" {slew_rise_v_per_ms slew_fall_v_per_ms}]
    check_edges $check $figures
    dict create parameters $parameters loop $loop check $check
}

proc ::nakprim::macromodel::main {args} {
    variable root
    variable config
    variable point
    if {[llength $args] % 2} {
        usage
    }
    set options [dict create -workers 2 -from "" -params veriloga/nakprim_opamp_params.va -build build/macromodel]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            usage
        }
        dict set options $key $value
    }
    set workers [dict get $options -workers]
    if {![string is integer -strict $workers] || $workers < 1 || $workers > 3} {
        error "macromodel: -workers must be a whole number from 1 to 3, not '$workers'"
    }

    cd $root
    set build [dict get $options -build]
    set commit [::nakprim::crossings::commit]
    if {[dict get $options -from] eq ""} {
        set pex [file join build pex nakprim_opamp.spice]
        if {![file exists $pex]} {
            error "macromodel: $pex: no extracted op-amp, run make pex first"
        }
        set out [file join $build run]
        lassign $point corner temp vdd
        set command [list signoff sim $config ac slew range bias --corner $corner --at temp=$temp --at vdd=$vdd -j $workers --out $out]
        set run "$commit, `[::nakprim::crossings::run_sim macromodel $command $out]`"
    } else {
        set out [dict get $options -from]
        set run "$commit, the run folders under $out"
    }

    set figures [read_figures $out]
    set result [parameters $figures $build]
    set path [dict get $options -params]
    set handle [open $path w]
    puts -nonewline $handle [parameter_text [dict get $result parameters] $figures $run]
    close $handle

    set loop [dict get $result loop]
    puts "macromodel: $path from $run"
    puts [format "  fit of the loop gain over %d points, rms error %.4f" [dict get $loop points] [dict get $loop rms]]
    dict for {name value} [dict get $result parameters] {
        puts [format "  %-22s %.6g" $name $value]
    }
    dict for {name value} [dict get $result check] {
        puts [format "  model %-18s %.4g, extracted %.4g" $name $value [dict get $figures $name]]
    }
    return $result
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::nakprim::macromodel::main {*}$::argv} message]} {
        puts stderr $message
        exit 1
    }
}
