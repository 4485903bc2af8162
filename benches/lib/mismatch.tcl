# Mismatch groups of the cells
namespace eval mismatch {
    variable groups {mims core_rhigh core_tails core_pairs arrays rest}
    variable cells {tnull_tank tnull_core tnull_aac tnull_bias}
}

# Lines of a netlist with its continuation lines joined
proc mismatch::join_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Group of one kit device from its cell, model and nets
# Nets inside the core are flat (xcorei_sp, xcellb_x5_sn), as the extracted
# core names them and as netlist_for names the schematic's.
proc mismatch::group {cell model nets} {
    set card "$model [join $nets] in $cell"
    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos {
            set terminals 4
        }
        rppd - rhigh {
            set terminals 3
        }
        cap_cmim {
            set terminals 2
        }
        default {
            error "cannot classify $card: $model is not a kit device with mismatch"
        }
    }
    if {[llength $nets] != $terminals} {
        error "cannot classify $card: $model takes $terminals nodes"
    }
    if {$cell eq "tnull_tank" && $model eq "cap_cmim"} {
        return mims
    }
    if {$cell ne "tnull_core"} {
        return rest
    }

    # find the channel ends and the gate
    set gate ""
    if {$terminals == 4} {
        lassign $nets drain gate source
        set ends [list $drain $source]
    } else {
        set ends [lrange $nets 0 1]
    }
    set splits [lmap net $ends {
        if {![regexp {^xcore[iq]_s[pn]$} $net]} continue
        set net
    }]
    set array 0
    foreach net [concat $ends $gate] {
        if {[string match {xcell[bd]_*} $net] || $net in {gbp gbn gdp gdn}} {
            set array 1
        }
    }

    # sort by what the channel ends touch
    if {[llength $splits] && $array} {
        error "cannot classify $card: it joins a core split source to a coupling array"
    }
    if {$array} {
        return arrays
    }
    if {![llength $splits]} {
        return rest
    }
    if {$model eq "rhigh" && [llength $splits] == 2
            && [string range [lindex $splits 0] 0 5] eq [string range [lindex $splits 1] 0 5]
            && [lindex $splits 0] ne [lindex $splits 1]} {
        return core_rhigh
    }
    if {$terminals == 4 && $gate eq "vtail"} {
        return core_tails
    }
    if {$terminals == 4 && $gate in {ip in qp qn}} {
        return core_pairs
    }
    error "cannot classify $card: it sits on a core split source as no core device does"
}

# Netlist with mismatch switched off outside one group
# Each subcircuit placed inside a cell is copied for its own place, so that a
# stage shared by the core and the arrays can belong to both groups, and its
# nets take the flat names of the extracted core. The copies keep the order
# of the devices. A device with mm_ok=0 draws no number, though, so at one
# seed the group's devices take other numbers than with mismatch on all.
# Returns the text, the number of cards in each group, and the group's first
# device (cell, path below the cell's instance, model).
proc mismatch::netlist_for {text group} {
    variable groups
    variable cells
    if {$group ni $groups} {
        error "unknown mismatch group \"$group\": the groups are [join $groups {, }]"
    }

    set lines [join_lines $text]

    # read the subcircuits, the first definition of each as ngspice does
    variable source $lines
    variable definitions {}
    set inside ""
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$inside ne ""} {
                error "line [expr {$index + 1}]: a subcircuit inside $inside"
            }
            set inside [lindex $words 1]
            set ports [lmap word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || $word eq "params:"} break
                set word
            }]
            set keep [expr {![dict exists $definitions $inside]}]
            if {$keep} {
                dict set definitions $inside [dict create ports $ports head $index tail "" cards {}]
            }
        } elseif {$first eq ".ends"} {
            if {$inside ne "" && $keep} {
                dict set definitions $inside tail $index
            }
            set inside ""
        } elseif {$inside ne "" && $keep} {
            dict set definitions $inside cards [concat [dict get $definitions $inside cards] $index]
        }
        incr index
    }
    if {$inside ne ""} {
        error "subcircuit $inside has no .ends"
    }
    foreach cell $cells {
        if {![dict exists $definitions $cell]} {
            error "the netlist has no subcircuit $cell"
        }
    }

    # sort every device of the cells
    variable copies {}
    variable copied {}
    variable counts {}
    variable first_device {}
    foreach name $groups {
        dict set counts $name 0
    }
    foreach cell $cells {
        set ports {}
        foreach port [dict get $definitions $cell ports] {
            dict set ports $port $port
        }
        foreach card [dict get $definitions $cell cards] {
            lset lines $card [place_card $card $cell {} $ports $group]
        }
    }
    if {[dict get $counts $group] == 0} {
        error "no device of the netlist belongs to mismatch group $group"
    }

    # replace each placed subcircuit by its copies
    set spans [lmap name [dict keys $copied] {
        list [dict get $definitions $name head] [dict get $definitions $name tail]
    }]
    foreach span [lsort -decreasing -integer -index 0 $spans] {
        set lines [lreplace $lines {*}$span]
    }
    lappend lines {*}$copies
    return [dict create text [join $lines \n] counts $counts first $first_device]
}

# One card of a cell or of a copy, rewritten
# Nets are those of the cell, through the ports of each place above.
proc mismatch::place_card {card cell path ports group} {
    variable cells
    variable source
    variable definitions
    variable copies
    variable copied
    variable counts
    variable first_device
    set line [lindex $source $card]
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {![string match x* $first]} {
        return $line
    }
    set nodes {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} break
        lappend nodes [string tolower $word]
    }
    set model [lindex $nodes end]
    set nodes [lrange $nodes 0 end-1]
    set nets [lmap node $nodes {
        if {[dict exists $ports $node]} {
            dict get $ports $node
        } elseif {$node in {0 gnd} || ![llength $path]} {
            set node
        } else {
            string cat [join $path _] _ $node
        }
    }]

    # place a subcircuit of the netlist as a copy of its own
    if {[dict exists $definitions $model]} {
        if {$model in $cells} {
            error "cannot classify [lindex $words 0] in $cell: it places the cell $model"
        }
        set inner [concat $path $first]
        set definition [dict get $definitions $model]
        if {[llength [dict get $definition ports]] != [llength $nets]} {
            error "cannot classify [lindex $words 0] in $cell: $model takes [llength [dict get $definition ports]] nodes"
        }
        set copy "${model}__[join $inner _]"
        dict set copied $model 1
        set head [regexp -all -inline {\S+} [lindex $source [dict get $definition head]]]
        set body [list [join [lreplace $head 1 1 $copy]]]
        set inner_ports {}
        foreach port [dict get $definition ports] net $nets {
            dict set inner_ports $port $net
        }
        foreach inner_card [dict get $definition cards] {
            lappend body [place_card $inner_card $cell $inner $inner_ports $group]
        }
        lappend body ".ends $copy"
        lappend copies {*}$body
        set model_at [expr {[llength $nodes] + 1}]
        return [join [lreplace $words $model_at $model_at $copy]]
    }

    # switch off a kit device outside the group
    set found [group $cell $model $nets]
    dict incr counts $found
    if {$found eq $group} {
        if {![llength $first_device]} {
            set first_device [list $cell [join [concat $path $first] .] $model]
        }
        return $line
    }
    set at [lsearch -regexp [string tolower $words] {^mm_ok=}]
    if {$at >= 0} {
        return [join [lreplace $words $at $at mm_ok=0]]
    }
    return "$line mm_ok=0"
}

# Vector of a device's mismatch draw and its value without mismatch
# Returns the type letter, the kit's element below the instance, the
# parameter and the nominal value.
proc mismatch::probe {model} {
    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos {
            return [list n .n$model delvto 0]
        }
        rppd - rhigh {
            return [list n .nr1 nsmm_rsh 1]
        }
        cap_cmim {
            return [list c .c1 scale 1]
        }
    }
    error "no mismatch probe for model $model"
}
