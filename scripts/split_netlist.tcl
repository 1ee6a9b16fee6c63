# Split a flat extracted netlist into parts that each fit in a file under a size limit
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require nakprim

# A node's net is the part of its name before the first "__", as signoff names the
# pieces of a net in an "rc" extraction.
proc node_net {node} {
    if {[regexp {^(.+?)__} $node - net]} {
        return [string toupper $net]
    }
    string toupper $node
}

# A piece NET__ROOTtK of a net keeps only NET__tK, which is unique within the net
# ngspice takes node names without regard to case, so two short names that differ
# only in case clash too.
proc short_node {node} {
    if {[regexp {^(.+?)__\S*?([tn]\d+)$} $node - net piece]} {
        return ${net}__$piece
    }
    return $node
}

# The subcircuit of a flat netlist: its name, its ports and its element lines,
# with the pieces of each net renamed short
proc read_flat {text} {
    set name ""
    set ports {}
    set elements {}
    set ended 0
    set number 0
    set names [dict create]
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(\*|$)} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\.subckt$} [lindex $words 0]]} {
            if {$name ne ""} {
                error "split_netlist: line $number: a second .subckt"
            }
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            continue
        }
        if {[regexp -nocase {^\.ends$} [lindex $words 0]]} {
            set ended 1
            continue
        }
        if {$name eq "" || $ended} {
            error "split_netlist: line $number: '$line' is outside the subcircuit"
        }
        lassign [nakprim::extracted_element $line $number split_netlist] kind nodes
        set count [llength $nodes]
        set short [lmap node $nodes {
            set renamed [short_node $node]
            set key [string tolower $renamed]
            if {[dict exists $names $key] && [dict get $names $key] ne $node} {
                error "split_netlist: line $number: $node and [dict get $names $key] would both be $renamed"
            }
            dict set names $key $node
            set renamed
        }]
        set line [join [concat [lindex $words 0] $short [lrange $words $count+1 end]] " "]
        lappend elements [dict create kind $kind line $line nodes $short]
    }
    if {$name eq "" || !$ended || ![llength $ports]} {
        error "split_netlist: no whole .subckt with ports"
    }
    list $name $ports $elements
}

# Lines in groups whose text stays under the budget, in their order
proc chunks {lines budget} {
    set groups {}
    set group {}
    set size 0
    foreach line $lines {
        set length [expr {[string length $line] + 1}]
        if {[llength $group] && $size + $length > $budget} {
            lappend groups $group
            set group {}
            set size 0
        }
        lappend group $line
        incr size $length
    }
    if {[llength $group]} {
        lappend groups $group
    }
    return $groups
}

# Nodes of an element line that read_flat has passed
proc line_nodes {line} {
    lindex [nakprim::extracted_element $line 0 split_netlist] 1
}

# Ports written five to a continuation line
proc port_lines {ports} {
    set lines {}
    for {set index 0} {$index < [llength $ports]} {incr index 5} {
        lappend lines "+ [join [lrange $ports $index $index+4] { }]"
    }
    return $lines
}

# The parts of a flat netlist and its top, as a dict of file name and text
#
# The devices keep their order in parts of their own, instanced first, so that the
# flattened deck meets them in the same order as the flat netlist and every
# mismatch sample draws the same values. Each net's resistors and the capacitors
# whose first node is on it make the wiring parts of that net.
proc split_netlist {text limit source} {
    lassign [read_flat $text] name ports elements

    # Header, .subckt line, ports and .ends of a part take under 15 KB of the limit,
    # even for the part with most ports, so the elements get the rest.
    set budget [expr {$limit - 15000}]
    if {$budget <= 0} {
        error "split_netlist: a limit of $limit bytes leaves no room for elements"
    }

    set devices {}
    set wiring [dict create]
    foreach element $elements {
        if {[dict get $element kind] eq "X"} {
            lappend devices [dict get $element line]
        } else {
            dict lappend wiring [node_net [lindex [dict get $element nodes] 0]] [dict get $element line]
        }
    }

    set parts {}
    set index 0
    foreach group [chunks $devices $budget] {
        lappend parts [list ${name}_devices_[incr index] $group]
    }
    foreach net [lsort [dict keys $wiring]] {
        set groups [chunks [dict get $wiring $net] $budget]
        set index 0
        foreach group $groups {
            set part ${name}_wiring_[string tolower $net]
            if {[llength $groups] > 1} {
                append part _[incr index]
            }
            lappend parts [list $part $group]
        }
    }

    # Nodes used by more than one part, or ports of the whole, are a part's ports
    set users [dict create]
    foreach port $ports {
        dict set users $port top 1
    }
    foreach part $parts {
        lassign $part part_name lines
        foreach line $lines {
            foreach node [line_nodes $line] {
                dict set users $node $part_name 1
            }
        }
    }

    set files [dict create]
    set instances {}
    foreach part $parts {
        lassign $part part_name lines
        set part_ports {}
        set seen [dict create]
        foreach line $lines {
            foreach node [line_nodes $line] {
                if {![dict exists $seen $node] && [dict size [dict get $users $node]] > 1} {
                    dict set seen $node 1
                    lappend part_ports $node
                }
            }
        }
        set body [list "* $part_name, part of $name, generated by scripts/split_netlist.tcl from $source" \
            ".subckt $part_name" {*}[port_lines $part_ports] {*}$lines ".ends $part_name"]
        dict set files $part_name.spice [join $body \n]\n
        lappend instances [list x$part_name $part_ports $part_name]
    }

    set top [list "* $name, generated by scripts/split_netlist.tcl from $source" \
        "* The parts below hold the devices and each net's wiring, every file under $limit bytes." ""]
    foreach part $parts {
        lappend top ".include [lindex $part 0].spice"
    }
    lappend top "" ".subckt $name [join $ports { }]"
    foreach instance $instances {
        lassign $instance instance_name part_ports part_name
        lappend top $instance_name {*}[port_lines $part_ports] "+ $part_name"
    }
    lappend top ".ends $name"
    dict set files $name.spice [join $top \n]\n

    dict for {file body} $files {
        if {[string length $body] >= $limit} {
            error "split_netlist: $file would be [string length $body] bytes, not under $limit"
        }
    }
    return $files
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh scripts/split_netlist.tcl INPUT FOLDER"
        exit 2
    }
    lassign $::argv input folder
    if {[catch {
        set files [split_netlist [nakprim::read_text $input netlist] $::nakprim::size_limit $input]
        file mkdir $folder
        dict for {file body} $files {
            set handle [open [file join $folder $file] w]
            puts -nonewline $handle $body
            close $handle
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
