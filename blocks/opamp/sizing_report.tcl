# Hand figures, studies and the generated report of the sizing

namespace eval ::nakprim::sizing {
    variable points {
        {-40 0.81} {-40 0.9} {-40 0.99} {27 0.81} {27 0.9} {27 0.99} {85 0.81} {85 0.9} {85 0.99}
    }
    variable headroom_points {{fs -40 0.81} {sf 85 0.81} {sf -40 0.81}}
    variable diodes {MB0 MB2 MB4 M7}
}

proc ::nakprim::sizing::format_value {value {digits 3}} {
    if {$value == 0} {
        return 0
    }
    set magnitude [expr {int(floor(log10(abs($value))))}]
    set decimals [expr {max(0, $digits - 1 - $magnitude)}]
    format "%.${decimals}f" $value
}

proc ::nakprim::sizing::table {header rows} {
    set text "| [join $header { | }] |\n|[string repeat ---| [llength $header]]\n"
    foreach row $rows {
        append text "| [join $row { | }] |\n"
    }
    return $text
}

proc ::nakprim::sizing::usage {} {
    error "usage: tclsh blocks/opamp/sizing.tcl ?-workers N? ?-report PATH? ?-build FOLDER?"
}

# Jobs of one sizing run
proc ::nakprim::sizing::jobs {netlist faulted} {
    variable groups
    variable corners
    variable points
    variable headroom_points
    variable temperature
    variable supply

    set jobs [dict create]
    dict set jobs reference_n [reference_deck n]
    dict set jobs reference_p [reference_deck p]
    dict set jobs capacitor [capacitor_deck]
    set seed 1
    dict for {group spec} $groups {
        set kinds [expr {[dict exists $spec single] ? {single} : {composite lower upper}}]
        foreach kind $kinds {
            dict set jobs part_${group}_$kind [part_deck $group $kind]
        }
        dict set jobs mismatch_$group [mismatch_deck $group $seed]
        incr seed
    }
    dict set jobs operating_tt [operating_deck $netlist tt $temperature $supply]
    foreach point $headroom_points {
        lassign $point corner celsius volts
        dict set jobs headroom_${corner}_${celsius} [operating_deck $netlist $corner $celsius $volts]
    }
    dict for {corner section} $corners {
        foreach celsius {-40 27 85} {
            dict set jobs window_${corner}_$celsius [window_deck $netlist $section $celsius 0.81]
        }
        foreach point $points {
            lassign $point celsius volts
            dict set jobs gain_design_${corner}_${celsius}_$volts [gain_deck $netlist $section $celsius $volts]
            dict set jobs gain_fault_${corner}_${celsius}_$volts [gain_deck $faulted $section $celsius $volts]
        }
    }
    return $jobs
}

# signoff's own benches on the schematic
proc ::nakprim::sizing::signoff_figures {} {
    variable root
    variable samples
    set config [file join $root signoff opamp.toml]
    set ac [exec signoff sim $config ac --schematic --corner tt --at temp=27 --at vdd=0.9 2>@1]
    set figures [dict create]
    if {![regexp -line {^ac tt temp=27\S* vdd=0.9\S*: (.*)$} $ac - line]} {
        error "sizing: signoff sim ac printed no figures at tt, 27 C, 0.9 V"
    }
    foreach pair [split $line ,] {
        if {[regexp {(\w+)=([-+\d.eE]+)} [string trim $pair] - name value]} {
            dict set figures $name $value
        }
    }
    set offset [exec signoff sim $config offset --schematic 2>@1]
    if {![regexp {row offset_sigma[^:]*: ([\d.]+) mV} $offset - offset_sigma]} {
        error "sizing: signoff sim offset printed no sigma"
    }
    dict set figures offset_sigma_mv $offset_sigma
    set values {}
    foreach log [glob -nocomplain [file join $root build signoff opamp.sim.offset spec offset tt_sample_* run.log]] {
        if {[regexp -line {^offset_mv = (\S+)$} [::nakprim::read_text $log file] - value]} {
            lappend values $value
        }
    }
    if {[llength $values] != $samples} {
        error "sizing: found [llength $values] offset samples, not $samples"
    }
    dict set figures offset_mean_mv [expr {[tcl::mathop::+ {*}$values]/double($samples)}]
    need $figures signoff {dc_gain_db ugbw_khz phase_margin_deg supply_current_ua}
    return $figures
}

proc ::nakprim::sizing::main {args} {
    variable root
    variable groups
    variable temperature
    variable corners
    variable points
    variable headroom_points
    variable diodes
    variable load
    variable pole_ratio
    variable common_mode
    variable ugbw_target
    variable window_devices
    variable samples
    variable capacitor_unit

    set options [dict create -workers 2 -report [file join $root blocks opamp sizing.md] -build [file join $root build sizing]]
    if {[llength $args] % 2} {
        usage
    }
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            usage
        }
        dict set options $key $value
    }
    set build [file normalize [dict get $options -build]]
    set netlist [file join $root blocks opamp nakprim_opamp.spice]
    file delete -force $build
    file mkdir $build
    set faulted [faulted_netlist $netlist [file join $build input_upper_as_lower.spice]]

    # Simulation
    set results [run_decks $build [jobs $netlist $faulted] [dict get $options -workers]]
    set bench [signoff_figures]
    set thermal [thermal_voltage $temperature]

    # Device constants
    foreach type {n p} {
        set figures [dict get $results reference_$type]
        need $figures reference_$type {weak_slope specific_current}
        dict set slope $type [expr {1.0/($thermal*[dict get $figures weak_slope])}]
        dict set per_square $type [expr {[dict get $figures specific_current]/4.0}]
    }
    set unit_capacitance [expr {[dict get $results capacitor unit_ff]*1e-15}]

    # Parts alone
    set sizes [sizes]
    set part_rows {}
    set composite_rows {}
    set early_rows {}
    dict for {group spec} $groups {
        set current [dict get $spec current]
        set type [dict get $spec type]
        set first [lindex [dict get $spec devices] 0]
        if {[dict exists $spec single]} {
            set figures [dict get $results part_${group}_single]
            need $figures $group {single_gds single_gm drain_na}
            dict set part $group single $figures
            set size [dict get $sizes $first]
            lappend early_rows [list $group $type [dict get $size l] [format_value [expr {$current/[dict get $figures single_gds]}]]]
            continue
        }
        set figures [dict get $results part_${group}_composite]
        need $figures $group {vx_v lower_gm lower_gds upper_gm upper_gds upper_gmbs whole_gm_value whole_gout}
        dict set part $group composite $figures
        set ro1 [expr {1.0/[dict get $figures lower_gds]}]
        set ro2 [expr {1.0/[dict get $figures upper_gds]}]
        set hand_r [composite_resistance $ro1 $ro2 [dict get $figures upper_gm] [dict get $figures upper_gmbs]]
        set sim_r [expr {1.0/[dict get $figures whole_gout]}]
        set hand_gain [composite_gain [dict get $figures lower_gm] $ro1 [dict get $figures upper_gm] [dict get $figures upper_gmbs] $ro2]
        set sim_gain [expr {[dict get $figures whole_gm_value]/[dict get $figures whole_gout]}]
        set lower [dict get $sizes ${first}L]
        set upper [dict get $sizes ${first}U]
        set ratio [expr {(double([dict get $upper w])*[dict get $upper fingers]/[dict get $upper l])/(double([dict get $lower w])*[dict get $lower fingers]/[dict get $lower l])}]
        set vx_hand [expr {[dict get $slope $type]*$thermal*log(1 + $ratio)}]
        dict set resistance $group $hand_r
        lappend composite_rows [list $group [format_value $ratio] [format_value $vx_hand] [format_value [dict get $figures vx_v]] \
            [format_value [expr {$hand_r/1e6}]] [format_value [expr {$sim_r/1e6}]] \
            [format %.1f [expr {20*log10($hand_gain)}]] [format %.1f [expr {20*log10($sim_gain)}]]]
        foreach kind {lower upper} {
            set alone [dict get $results part_${group}_$kind]
            need $alone $group {single_gds}
            set size [dict get $sizes ${first}[string toupper [string index $kind 0]]]
            lappend early_rows [list "$group $kind" $type [dict get $size l] [format_value [expr {$current/[dict get $alone single_gds]}]]]
        }
    }

    # Operating point at tt
    set operating [dict get $results operating_tt]
    need $operating operating_tt {loop_1hz_db first_stage_db second_stage_db dc_db dominant_hz}
    dict for {name size} $sizes {
        set group [group_of $name]
        set current [dict get $groups $group current]
        set type [dict get $size type]
        set key [string tolower $name]
        need $operating operating_tt [list ${key}_gm ${key}_id]
        set w_over_l [expr {double([dict get $size w])*[dict get $size fingers]/[dict get $size l]}]
        set inversion [expr {$current/($w_over_l*[dict get $per_square $type])}]
        set hand_gm [transconductance $current [dict get $slope $type] $temperature]
        lappend part_rows [list $name $type [dict get $size w] [dict get $size l] [dict get $size fingers] \
            [format_value $inversion 2] [format_value [expr {$hand_gm*1e6}]] [format_value [expr {[dict get $operating ${key}_gm]*1e6}]] \
            [format_value [expr {$current*1e9}]] [format_value [expr {[dict get $operating ${key}_id]*1e9}]]]
    }

    # Compensation from eq. 2 and the share of CC2's current that reaches N1
    set pair_current [dict get $groups input_pair current]
    set cascode_current [dict get $groups cascodes current]
    set output_current [dict get $groups driver current]
    set gm1 [transconductance $pair_current [dict get $slope n] $temperature]
    set mirror [dict get $part mirror composite]
    set source_conductance [expr {[dict get $mirror upper_gm] + [dict get $mirror upper_gmbs] + [dict get $mirror upper_gds]}]
    set xm_share [expr {$source_conductance/($source_conductance + [dict get $mirror lower_gds])}]
    set units [capacitor_units $gm1 $unit_capacitance $xm_share [expr {$cascode_current/$thermal}]]
    set found [read_netlist $netlist]
    set chosen $sizes
    foreach capacitor {CC1 CC2} {
        dict set chosen $capacitor [list type mim w [dict get $capacitor_unit w] l [dict get $capacitor_unit l] fingers [dict get $units $capacitor]]
    }
    set differences [compare_sizes $chosen $found]
    if {[llength $differences]} {
        error "sizing: the netlist differs from the sizing: [join $differences {; }]"
    }
    set cc1 [expr {[dict get $units CC1]*$unit_capacitance}]
    set cc2 [expr {[dict get $units CC2]*$unit_capacitance}]
    set effective [dict get $units effective]

    # Gain, eqs. 10 to 15 in the folded form
    set cascode [dict get $part cascodes single]
    set fold_side [parallel [dict get $resistance fold_sources] [dict get $resistance input_pair]]
    set up [expr {(1.0/[dict get $cascode single_gds])*(1 + ([dict get $cascode single_gm] + [dict get $cascode single_gmbs])*$fold_side)}]
    set first_stage_r [parallel $up [dict get $resistance mirror]]
    set first_stage [expr {$gm1*$first_stage_r}]
    set gm9 [transconductance $output_current [dict get $slope n] $temperature]
    set output_r [parallel [dict get $resistance driver] [dict get $resistance output_load]]
    set second_stage [expr {$gm9*$output_r}]
    set hand_gain_db [expr {20*log10($first_stage*$second_stage)}]

    # Bandwidth, zeros and poles
    set ugbw_hand [dict get $units crossing]
    set zero_cc1 [zero_frequency $cascode_current $temperature $cc1 0]
    set zero_cc2 [zero_frequency $cascode_current $temperature $cc2 0]
    set mirror_c [expr {([dict get $operating m7l_cgg] + [dict get $operating m7u_cgg] + [dict get $operating m8l_cgg] + [dict get $operating m8u_cgg])}]
    set mirror_pole [pole_frequency [expr {1.0/[dict get $mirror whole_gm_value]}] $mirror_c]
    set n1_c [expr {[dict get $operating m9l_cgg] + [dict get $operating m9u_cgg]}]
    set dominant [pole_frequency $first_stage_r [expr {$n1_c + $effective*(1 + $second_stage)}]]
    set output_pole [pole_frequency $output_r [expr {$load + $cc1 + $cc2}]]
    set cascode_gm [expr {$cascode_current/$thermal}]
    set pair_frequency [expr {sqrt($gm9*$cascode_gm/($n1_c*$load))/(2*acos(-1))}]
    set n1_bound [expr {$gm9*$cascode_gm/($load*(2*acos(-1)*$pole_ratio*$ugbw_target)**2)}]
    set driver_area 0.0
    foreach name {M9L M9U} {
        set size [dict get $sizes $name]
        set driver_area [expr {$driver_area + [dict get $size w]*[dict get $size l]*[dict get $size fingers]}]
    }
    set area_bound [expr {$driver_area*$n1_bound/$n1_c}]
    set degrees [expr {180/acos(-1)}]
    set margin_hand [expr {90 - $degrees*atan($ugbw_hand/$pair_frequency) + $degrees*atan($ugbw_hand/$zero_cc1) \
        - $degrees*atan($ugbw_hand/$mirror_pole) + $degrees*atan($ugbw_hand/(2*$mirror_pole))}]

    # Offset from the parts under mismatch
    set spread [dict create]
    foreach group {input_pair fold_sources mirror} {
        set values {}
        set figures [dict get $results mismatch_$group]
        for {set copy 1} {$copy <= $samples} {incr copy} {
            need $figures mismatch_$group [list gate_$copy]
            lappend values [dict get $figures gate_$copy]
        }
        dict set spread $group [sigma $values]
    }
    set pair_gm [expr {[dict get $operating m2l_gm]}]
    set offset_terms [dict create \
        input_pair [expr {sqrt(2)*[dict get $spread input_pair]}] \
        fold_sources [expr {sqrt(2)*[dict get $spread fold_sources]*[dict get $operating m4l_gm]/$pair_gm}] \
        mirror [expr {sqrt(2)*[dict get $spread mirror]*[dict get $operating m8l_gm]/$pair_gm}]]
    set offset_sum 0.0
    dict for {group term} $offset_terms {
        set offset_sum [expr {$offset_sum + $term**2}]
    }
    set offset_hand [expr {sqrt($offset_sum)}]

    # Common-mode window at 0.81 V
    set window_rows {}
    set window_pairs {}
    dict for {corner section} $corners {
        foreach celsius {-40 27 85} {
            set name window_${corner}_$celsius
            set figures [dict get $results $name]
            set sweep {}
            set reasons [dict create]
            foreach millivolts [window_points] {
                set drains [dict create]
                foreach device [dict keys $window_devices] {
                    set key [string tolower $device]_$millivolts
                    need $figures $name [list $key]
                    dict set drains $device [dict get $figures $key]
                }
                need $figures $name [list gain_$millivolts]
                set why [window_reasons [dict get $figures gain_$millivolts] $drains $celsius]
                set volts [expr {$millivolts/1000.0}]
                dict set reasons [format %.2f $volts] [join $why ", "]
                lappend sweep [list $volts [expr {[llength $why] == 0}]]
            }
            lassign [window $sweep 1 $common_mode] low high
            set below [format %.2f [expr {$low - 0.01}]]
            set above [format %.2f [expr {$high + 0.01}]]
            set low_reason [expr {[dict exists $reasons $below] ? "[dict get $reasons $below] at $below V" : "end of the sweep"}]
            set high_reason [expr {[dict exists $reasons $above] ? "[dict get $reasons $above] at $above V" : "end of the sweep"}]
            set inside [expr {round(min($common_mode - $low, $high - $common_mode)*1000)}]
            lappend window_pairs [list $inside "$corner, $celsius C"]
            lappend window_rows [list $corner $celsius [format %.2f $low] [format %.2f $high] $inside \
                [expr {$inside >= 25 ? "yes" : "no"}] $low_reason $high_reason]
        }
    }
    set narrowest [worst $window_pairs min]

    # Headroom
    set headroom_rows {}
    set headroom_pairs {}
    foreach point $headroom_points {
        lassign $point corner celsius volts
        set figures [dict get $results headroom_${corner}_$celsius]
        set four [expr {4*[thermal_voltage $celsius]}]
        dict for {group spec} $groups {
            foreach device [dict get $spec devices] {
                if {[dict exists $spec single]} {
                    set across [expr {abs([dict get $figures [string tolower $device]_vds])}]
                    set vx 0.0
                } else {
                    set vx [expr {abs([dict get $figures [string tolower $device]l_vds])}]
                    set across [expr {$vx + abs([dict get $figures [string tolower $device]u_vds])}]
                }
                set needed [expr {$vx + $four}]
                if {$device in $diodes} {
                    set verdict diode
                } else {
                    set verdict [expr {$across >= $needed ? "holds" : "short"}]
                    lappend headroom_pairs [list [expr {$across - $needed}] "$device at $corner, $celsius C, $volts V"]
                }
                lappend headroom_rows [list "$corner, $celsius C, $volts V" $device [format %.3f $across] [format %.3f $needed] $verdict]
            }
        }
        foreach node {vbp vbpc} {
            set value [dict get $figures node_$node]
            lappend headroom_rows [list "$corner, $celsius C, $volts V" [string toupper $node] "[format %.3f $value] (node)" "" ""]
        }
    }
    set tightest [worst $headroom_pairs min]

    # Planted fault input_upper_as_lower
    set fault_rows {}
    set fault_pairs {}
    set design_pairs {}
    dict for {corner section} $corners {
        set row [list $corner]
        set corner_design {}
        set corner_fault {}
        foreach point $points {
            lassign $point celsius volts
            foreach kind {design fault} {
                need [dict get $results gain_${kind}_${corner}_${celsius}_$volts] gain_$kind {gain_db dc_db}
            }
            set design [dict get $results gain_design_${corner}_${celsius}_$volts gain_db]
            set fault [dict get $results gain_fault_${corner}_${celsius}_$volts gain_db]
            lappend corner_design [list $design "$celsius C, $volts V"]
            lappend corner_fault [list $fault "$celsius C, $volts V"]
            lappend fault_pairs [list $fault "$corner, $celsius C, $volts V"]
            lappend design_pairs [list $design "$corner, $celsius C, $volts V"]
            if {$celsius == 27 && $volts == 0.9} {
                set design_dc [dict get $results gain_design_${corner}_${celsius}_$volts dc_db]
                set fault_dc [dict get $results gain_fault_${corner}_${celsius}_$volts dc_db]
                lappend row [format %.1f $design] [format %.1f $fault] [format %.1f $design_dc] [format %.1f $fault_dc]
            }
        }
        set low_design [worst $corner_design min]
        set low_fault [worst $corner_fault min]
        lappend row "[format %.1f [lindex $low_design 0]] ([lindex $low_design 1])" "[format %.1f [lindex $low_fault 0]] ([lindex $low_fault 1])"
        lappend fault_rows $row
    }
    set fault_worst [worst $fault_pairs min]
    set design_worst [worst $design_pairs min]

    # Report
    set report [report_text $results $bench $slope $per_square $unit_capacitance $units $xm_share $effective \
        $part_rows $composite_rows $early_rows \
        [list gm1 $gm1 first_stage $first_stage second_stage $second_stage hand_gain_db $hand_gain_db \
            ugbw_hand $ugbw_hand zero_cc1 $zero_cc1 zero_cc2 $zero_cc2 mirror_pole $mirror_pole dominant $dominant \
            output_pole $output_pole pair_frequency $pair_frequency n1_c $n1_c n1_bound $n1_bound \
            driver_area $driver_area area_bound $area_bound margin_hand $margin_hand \
            up $up mirror_r [dict get $resistance mirror] pair_r [dict get $resistance input_pair] fold_r [dict get $resistance fold_sources]] \
        $offset_terms $offset_hand $window_rows $narrowest $headroom_rows $tightest $fault_rows $fault_worst $design_worst]
    set handle [open [dict get $options -report] w]
    puts -nonewline $handle $report
    close $handle
    puts "sizing: wrote [dict get $options -report]"
}

proc ::nakprim::sizing::report_text {results bench slope per_square unit_capacitance units xm_share effective
    part_rows composite_rows early_rows hand offset_terms offset_hand window_rows narrowest headroom_rows tightest
    fault_rows fault_worst design_worst} {
    variable ugbw_target
    variable common_mode
    variable pole_ratio
    variable samples
    variable capacitor_unit
    variable groups
    set operating [dict get $results operating_tt]
    set pi [expr {acos(-1)}]

    set text "# Sizing of nakprim_opamp\n\n"
    append text "Generated by `tclsh blocks/opamp/sizing.tcl` from the hand-written netlist and the kit's models. "
    append text "Do not edit it by hand. Every figure below comes from that run, at tt, 27 C and 0.9 V unless a table says otherwise, "
    append text "and the equations are those of \"Gain and Bandwidth Enhancement in CMOS Low-Voltage Low-Power Operational Amplifiers\", sections 2 to 5.\n\n"

    append text "## Device constants\n\n"
    append text [table {constant nfet_01v8_lvt pfet_01v8_lvt} [list \
        [list "slope factor n, from the slope at 1 nA per square (W/L 4/1, V_DS 0.45 V)" [format %.3f [dict get $slope n]] [format %.3f [dict get $slope p]]] \
        [list "current per square at an inversion coefficient of one (nA)" [format_value [expr {[dict get $per_square n]*1e9}]] [format_value [expr {[dict get $per_square p]*1e9}]]]]]
    append text "\nA [dict get $capacitor_unit w] x [dict get $capacitor_unit l] um cap_mim_m3_1 unit gives [format_value [expr {$unit_capacitance*1e15}]] fF.\n\n"

    append text "## Sizes\n\n"
    append text "Each device is written as fingers of the size shown. IC is the inversion coefficient. "
    append text "The hand g_m is eq. 2 at the design current. The simulated g_m and current are those of the device in the op-amp.\n\n"
    append text [table {device type "w (um)" "l (um)" fingers IC "g_m hand (uS)" "g_m sim (uS)" "I design (nA)" "I sim (nA)"} $part_rows]
    append text "\nThe compensation takes [dict get $units CC1] units for CC1 and [dict get $units CC2] for CC2. "
    append text "Of the current through CC2, a share of [format %.2f $xm_share] reaches N1, the rest flowing into the drain of M8L, "
    append text "so the effective capacitance is [format_value [expr {$effective*1e12}]] pF for a hand g_m1 of [format_value [expr {[dict get $hand gm1]*1e6}]] uS. "
    append text "The zero of CC2 lifts the loop gain near the crossing, and the units are the most whose crossing, by the hand form, still meets the least target of [format_value [expr {$ugbw_target/1e3}]] kHz.\n\n"

    append text "## Composites alone\n\n"
    append text "Each composite runs alone at its design current with [format_value 0.3] V across it. The hand V_X is n kT/q ln(1 + m). "
    append text "The hand output resistance is eq. 4 and the hand gain is eq. 6, both from the small-signal figures of the lower and upper device in that run. "
    append text "The simulated figures are 1/g_out and g_m/g_out of the same run.\n\n"
    append text [table {group m "V_X hand (V)" "V_X sim (V)" "r_out eq. 4 (MOhm)" "r_out sim (MOhm)" "gain eq. 6 (dB)" "gain sim (dB)"} $composite_rows]
    append text "\nEarly voltages I_D/g_ds of each device alone, saturated at 0.3 V:\n\n"
    append text [table {device type "l (um)" "V_A (V)"} $early_rows]

    append text "\n## Op-amp at tt, 27 C, 0.9 V\n\n"
    append text "The simulated column comes from the op-amp schematic. DC gain, unity-gain frequency, phase margin and supply current are those of signoff's ac bench "
    append text "(`signoff sim signoff/opamp.toml ac --schematic`), the stage gains are read at 10 mHz, below the dominant pole, and the dominant pole from the loop gain of the sizing's own follower deck, "
    append text "and the offset sigma is signoff's $samples-sample run of the offset bench.\n\n"
    set rows {}
    lappend rows [list "first-stage gain (dB)" "g_m1 (R_up \\|\\| R_mirror), eqs. 10 to 12" [format %.1f [expr {20*log10([dict get $hand first_stage])}]] [format %.1f [dict get $operating first_stage_db]]]
    lappend rows [list "second-stage gain (dB)" "g_m9 (R_9 \\|\\| R_10), eqs. 13 and 14" [format %.1f [expr {20*log10([dict get $hand second_stage])}]] [format %.1f [dict get $operating second_stage_db]]]
    lappend rows [list "DC gain at 10 mHz (dB)" "eq. 15" [format %.1f [dict get $hand hand_gain_db]] [format %.1f [dict get $operating dc_db]]]
    lappend rows [list "DC gain as the bench reads it, at 1 Hz (dB)" "eq. 15 and the dominant pole" \
        [format %.1f [expr {[dict get $hand hand_gain_db] - 10*log10(1 + (1.0/[dict get $hand dominant])**2)}]] [format %.1f [dict get $bench dc_gain_db]]]
    lappend rows [list "unity-gain frequency (kHz)" "g_m1 / 2 pi C_eff, lifted by the zero of CC2" [format_value [expr {[dict get $hand ugbw_hand]/1e3}]] [format_value [dict get $bench ugbw_khz]]]
    lappend rows [list "dominant pole (Hz)" "eq. 17 with C_C (1 + A_2) at N1" [format_value [dict get $hand dominant]] [format_value [dict get $operating dominant_hz]]]
    lappend rows [list "mirror pole (kHz)" "eq. 16, g_m7 / 2 pi C_MD" [format_value [expr {[dict get $hand mirror_pole]/1e3}]] "not simulated alone"]
    lappend rows [list "output pole, uncompensated (kHz)" "eq. 18" [format_value [expr {[dict get $hand output_pole]/1e3}]] "not simulated alone"]
    lappend rows [list "non-dominant pair (kHz)" "sqrt(g_m9 g_mc / C_N1 C_L) / 2 pi" [format_value [expr {[dict get $hand pair_frequency]/1e3}]] "not simulated alone"]
    lappend rows [list "zero of CC1 (kHz)" "eq. 9 with g_mc = I/(kT/q), C_vx taken as zero" [format_value [expr {[dict get $hand zero_cc1]/1e3}]] "not simulated alone"]
    lappend rows [list "zero of CC2 (kHz)" "eq. 9 with g_mc = I/(kT/q), C_vx taken as zero" [format_value [expr {[dict get $hand zero_cc2]/1e3}]] "not simulated alone"]
    lappend rows [list "phase margin (deg)" "90 - pair + zero of CC1 - mirror doublet" [format_value [dict get $hand margin_hand]] [format_value [dict get $bench phase_margin_deg]]]
    set branches [expr {[dict get $groups reference current] + [dict get $groups pmos_bias current] + [dict get $groups cascode_bias current]
        + 2*[dict get $groups fold_sources current] + [dict get $groups output_load current]}]
    lappend rows [list "supply current (uA)" "sum of the branches, [format_value [expr {$branches*1e6}]]" [format_value [expr {$branches*1e6}]] [format_value [dict get $bench supply_current_ua]]]
    lappend rows [list "offset sigma (mV)" "parts under mismatch, below" [format_value [expr {$offset_hand*1e3}]] [format_value [dict get $bench offset_sigma_mv]]]
    append text [table {figure "hand form" hand simulated} $rows]
    append text "\nIn the first stage, the resistance looking up into N1 is [format_value [expr {[dict get $hand up]/1e9}]] GOhm by eq. 12, "
    append text "with the fold sources ([format_value [expr {[dict get $hand fold_r]/1e6}]] MOhm) and the input pair ([format_value [expr {[dict get $hand pair_r]/1e6}]] MOhm) at the source of M6, "
    append text "against [format_value [expr {[dict get $hand mirror_r]/1e6}]] MOhm of the mirror below N1.\n"
    append text "\nThe zeros and the non-dominant poles are not taken out of the simulation one by one. The phase margin is the simulated figure that holds them all. "
    append text "The capacitance at N1 is [format_value [expr {[dict get $hand n1_c]*1e15}]] fF of M9 gate, with the drains of M6 and M8U left out, against a bound of [format_value [expr {[dict get $hand n1_bound]*1e15}]] fF "
    append text "that keeps the non-dominant pair [format_value $pole_ratio] times above the target unity-gain frequency. "
    append text "M9 has [format_value [dict get $hand driver_area]] um2 of gate, and the bound allows [format_value [dict get $hand area_bound]] um2 at the same capacitance per area.\n\n"
    append text "The $samples offset samples have a mean of [format_value [dict get $bench offset_mean_mv]] mV.\n\n"

    append text "## Offset budget\n\n"
    append text "Each matched group ran as $samples diode-connected copies alone at tt_mm. A pair's difference has sqrt(2) times the spread of one copy, "
    append text "and the fold sources and the mirror are referred to the input by their g_m over that of the input pair.\n\n"
    set rows {}
    dict for {group term} $offset_terms {
        lappend rows [list $group [format_value [expr {$term*1e3}]]]
    }
    lappend rows [list total [format_value [expr {$offset_hand*1e3}]]]
    append text [table {group "input-referred sigma (mV)"} $rows]

    append text "\n## Common-mode window of the follower at 0.81 V\n\n"
    append text "The window is the run of common-mode voltages around [format_value $common_mode] V, in 10 mV steps from 0.30 to 0.80 V, where the loop gain at 1 Hz is at least 80 dB "
    append text "and the devices whose drain voltage moves with the common mode keep 4 kT/q across them: the tail MT and the replica tail MR, the upper devices of the input pair and of the output stage. "
    append text "The replica halves MR1 and MR2 are left out, since the op-amp keeps its gain when they lose their headroom and only the replica's tracking of the tail is lost. The headroom table below gives them. "
    append text "The common mode must sit at least 25 mV inside it. The last two columns give what ends the window at the first point outside each edge.\n\n"
    append text [table {corner "temperature (C)" "low edge (V)" "high edge (V)" "inside (mV)" "25 mV held" "below the low edge" "above the high edge"} $window_rows]
    append text "\nThe narrowest margin is [format %.0f [lindex $narrowest 0]] mV, at [lindex $narrowest 1].\n\n"

    append text "## Headroom\n\n"
    append text "A composite must have V_X + 4 kT/q across it and a single device 4 kT/q. Diode-connected devices are saturated by their connection. "
    append text "A device that is short of it is marked so and stays in the table.\n\n"
    append text [table {point device "across (V)" "needed (V)" verdict} $headroom_rows]
    append text "\nThe least margin is [format %.0f [expr {[lindex $tightest 0]*1000}]] mV, for [lindex $tightest 1].\n\n"

    append text "## Planted fault input_upper_as_lower\n\n"
    append text "The fault gives M1U and M2U the fingers of M1L and M2L. The loop gain at 1 Hz, which the ac bench reports as the DC gain, was run with and without it at every corner and at the nine supply and temperature points. "
    append text "The gain at 1 mHz, below the dominant pole, is given at 27 C and 0.9 V. Note that the dominant pole lies near 1 Hz, so the 1 Hz reading is held near the gain-bandwidth product over 1 Hz and shows less of the fault than the gain at 1 mHz does.\n\n"
    append text [table {corner "design, 1 Hz (dB)" "fault, 1 Hz (dB)" "design, 1 mHz (dB)" "fault, 1 mHz (dB)" "least design, 1 Hz (dB)" "least fault, 1 Hz (dB)"} $fault_rows]
    append text "\nWithout the fault the least gain is [format %.1f [lindex $design_worst 0]] dB ([lindex $design_worst 1]). "
    append text "With it the least gain is [format %.1f [lindex $fault_worst 0]] dB ([lindex $fault_worst 1]), "
    append text [expr {[lindex $fault_worst 0] >= 80 ? "so the fault passes the specification's 80 dB row and stays a listed miss.\n" : "so the fault fails the specification's 80 dB row.\n"}]
    return $text
}
