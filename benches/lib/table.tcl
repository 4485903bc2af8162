# Model table from the block runs
namespace eval table {
    # Codes of the core's block runs
    # Each bit alone gives its own stage, because the stages' admittances add,
    # and code 63 gives the bend that the balance under the loop adds with m.
    variable codes {0 1 2 4 8 16 32 63}
    variable fields {coupling d2 c2 d3 c3}
    variable tank_fields {l_half r_half l_common r_common c_node r_cap}
}

proc table::bits {code} {
    return [lmap k {0 1 2 3 4 5} {expr {($code >> $k) & 1}}]
}

# Coefficients of one field at one temperature: base, one weight a bit, bend
# The field is base + sum of the set bits' weights + bend * code^2, solved
# exactly through the values at the table's codes.
proc table::coefficients {values} {
    variable codes
    foreach code $codes {
        if {![dict exists $values $code] || ![measure::finite [dict get $values $code]]} {
            error "no value at code $code"
        }
    }
    set base [dict get $values 0]
    set singles 0.0
    set squares 0.0
    foreach k {0 1 2 3 4 5} {
        set singles [expr {$singles + [dict get $values [expr {1 << $k}]] - $base}]
        set squares [expr {$squares + (1 << $k) ** 2}]
    }
    set bend [expr {([dict get $values 63] - $base - $singles) / (63.0 ** 2 - $squares)}]
    set weights [lmap k {0 1 2 3 4 5} {
        expr {[dict get $values [expr {1 << $k}]] - $base - $bend * (1 << $k) ** 2}
    }]
    return [list $base $weights $bend]
}

proc table::value {coefficients code} {
    lassign $coefficients base weights bend
    set sum $base
    foreach bit [bits $code] weight $weights {
        set sum [expr {$sum + $bit * $weight}]
    }
    return [expr {$sum + $bend * $code ** 2}]
}

proc table::lowest {params} {
    return [lindex [lsort -integer [dict keys [dict get $params core]]] 0]
}

proc table::temperatures {params} {
    return [lsort -real [dict keys [dict get $params core [lowest $params]]]]
}

# Whether the core holds every code of the table, or a single code
proc table::complete {params} {
    variable codes
    foreach code $codes {
        if {![dict exists $params core $code]} {
            return 0
        }
    }
    return 1
}

# Coefficients of a field at every temperature of the core's runs
# With own, the base moves so that the table gives that code's own block
# runs exactly. A core of one code gives that code's values at every code.
proc table::field {params field {own ""}} {
    variable codes
    set result {}
    set complete [complete $params]
    if {!$complete && [dict size [dict get $params core]] != 1} {
        error "the core's block runs hold neither every code of the table ($codes) nor a single code"
    }
    foreach t [temperatures $params] {
        if {!$complete} {
            dict set result $t [list [dict get $params core [lowest $params] $t $field] {0 0 0 0 0 0} 0]
            continue
        }
        set values {}
        foreach code $codes {
            dict set values $code [dict get $params core $code $t $field]
        }
        set coefficients [coefficients $values]
        if {$own ne ""} {
            set shift [expr {[dict get $params core $own $t $field] - [value $coefficients $own]}]
            lset coefficients 0 [expr {[lindex $coefficients 0] + $shift}]
        }
        dict set result $t $coefficients
    }
    return $result
}

# Tank constants at 27 C and the temperature coefficients of r and C
# Each coefficient pair is the quadratic through the runs at 0, 27 and 70 C
# (the MIM has a second-order term worth about 1 ppm of frequency at 0 C).
proc table::tank {params} {
    set tank [dict get $params tank]
    foreach t {0 27 70} {
        if {![dict exists $tank $t]} {
            error "no tank block run at $t C"
        }
    }
    set room [dict get $tank 27]
    set result $room
    foreach {field name} {r_half r c_node c} {
        set y0 [expr {[dict get $tank 0 $field] / [dict get $room $field] - 1.0}]
        set y1 [expr {[dict get $tank 70 $field] / [dict get $room $field] - 1.0}]
        set x0 -27.0
        set x1 43.0
        set tc2 [expr {($y1 / $x1 - $y0 / $x0) / ($x1 - $x0)}]
        dict set result tc1_$name [expr {$y0 / $x0 - $tc2 * $x0}]
        dict set result tc2_$name $tc2
    }
    return $result
}

# One field of the core at a code and temperature
# A code with its own block runs gives them; any other takes the table's
# coefficients, linear between the temperatures of the runs.
proc table::core_value {params code temperature field} {
    set temps [temperatures $params]
    if {[dict exists $params core $code]} {
        set ys [lmap t $temps {dict get $params core $code $t $field}]
    } else {
        set rows [field $params $field]
        set ys [lmap t $temps {value [dict get $rows $t] $code}]
    }
    return [measure::linear $temps $ys $temperature]
}

# One analog function, piecewise linear between the temperatures' values
proc table::function {name inputs rows} {
    set temperatures [lsort -real [dict keys $rows]]
    set locals [lmap t $temperatures {format at_%s [string map {. p - m} $t]}]
    set lines [list "analog function real $name;" "    input $inputs;" "    real $inputs, [join $locals {, }];" "    begin"]
    foreach t $temperatures local $locals {
        lappend lines "        $local = [dict get $rows $t];"
    }
    if {[llength $temperatures] == 1} {
        lappend lines "        $name = [lindex $locals 0];"
    } else {
        set last [expr {[llength $temperatures] - 2}]
        for {set i 0} {$i <= $last} {incr i} {
            set t0 [lindex $temperatures $i]
            set t1 [lindex $temperatures [expr {$i + 1}]]
            set a [lindex $locals $i]
            set b [lindex $locals [expr {$i + 1}]]
            set keyword [expr {$i == 0 ? "if" : "else if"}]
            set expression "$a + ($b - $a) * (t - $t0) / [expr {double($t1 - $t0)}]"
            if {$i < $last} {
                lappend lines "        $keyword (t < $t1)" "            $name = $expression;"
            } elseif {$i == 0} {
                lappend lines "        $name = $expression;"
            } else {
                lappend lines "        else" "            $name = $expression;"
            }
        }
    }
    lappend lines "    end" "endfunction" ""
    return $lines
}

# Write the table include of the model
proc table::write {params path {own ""} {title ""}} {
    variable fields
    set tank [tank $params]
    set lines [list "// Model table of corner [blocks::setting corner][expr {$own eq "" ? "" : ", code $own from its own block runs"}]" \
        "// Written by benches/lib/table.tcl from the block runs in this folder." ""]
    foreach {macro key} {L_HALF l_half L_COMMON l_common R_HALF r_half R_COMMON r_common C_NODE c_node R_CAP r_cap \
        TC1_R tc1_r TC2_R tc2_r TC1_C tc1_c TC2_C tc2_c} {
        lappend lines "`define $macro [format %.12e [dict get $tank $key]]"
    }
    lappend lines ""

    # core capacitance from the lowest code
    set rows {}
    foreach t [temperatures $params] {
        dict set rows $t [format %.12e [dict get $params core [lowest $params] $t capacitance]]
    }
    lappend lines {*}[function core_capacitance t $rows]

    # fields by code
    foreach field $fields {
        set rows {}
        dict for {t coefficients} [field $params $field $own] {
            lassign $coefficients base weights bend
            set terms [list [format %.12e $base]]
            foreach k {0 1 2 3 4 5} weight $weights {
                lappend terms "[format %.12e $weight] * (floor(code / [expr {1 << $k}]) - 2 * floor(code / [expr {2 << $k}]))"
            }
            lappend terms "[format %.12e $bend] * code * code"
            dict set rows $t [join $terms "\n            + "]
        }
        lappend lines {*}[function core_$field "t, code" $rows]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}
