namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
set char::writer_alone [expr {![info exists ::procedures_only]}]
set ::procedures_only 1
source [file join $char::root char characterise.tcl]
if {$char::writer_alone} {
    unset ::procedures_only
}

# RESULTS
proc char::read_result {path} {
    if {![file exists $path]} {
        error "no characterisation result $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {dict size $text}] || ![dict exists $text cell] || ![dict exists $text part]} {
        error "$path is not a characterisation result"
    }
    return $text
}

proc char::results {folder cell} {
    variable slews
    set arcs {}
    foreach index [geral::network::indices [llength $slews]] {
        set result [read_result [file join $folder $cell.$index.tcl]]
        if {[dict get $result part] ne $index || [dict get $result cell] ne $cell} {
            error "[file join $folder $cell.$index.tcl] holds [dict get $result cell] part [dict get $result part]"
        }
        if {![dict exists $result arcs]} {
            error "[file join $folder $cell.$index.tcl] holds no arcs"
        }
        lappend arcs {*}[dict get $result arcs]
    }
    set static [read_result [file join $folder $cell.static.tcl]]
    foreach key {leakage capacitance} {
        if {![dict exists $static $key]} {
            error "[file join $folder $cell.static.tcl] holds no $key"
        }
    }
    return [dict create arcs $arcs leakage [dict get $static leakage] capacitance [dict get $static capacitance]]
}

# FUNCTION
# The description's function, such as {Z = !Q while RE, Q = D while WE},
# in Liberty terms: the stored value is IQ, and the complement of a legal
# pair is the negated true pin
proc char::functions {model} {
    set pairs [balance::pairs $model]
    set latch [dict get $model latch]
    set stored {}
    set clauses {}
    foreach clause [split [dict get $model function] ,] {
        if {![regexp {^\s*(\w+)\s*=\s*(.+?)(?:\s+while\s+(\w+))?\s*$} $clause -> target expression enable]} {
            error "garbled function clause '$clause' of [dict get $model name]"
        }
        if {$latch ne {} && $enable eq [dict get $latch enable]} {
            if {[string trim $expression] ne [dict get $latch data]} {
                error "the latch clause '$clause' of [dict get $model name] does not store [dict get $latch data]"
            }
            set stored $target
            continue
        }
        lappend clauses $target $expression $enable
    }
    if {$latch ne {} && $stored eq {}} {
        error "the function of [dict get $model name] has no latch clause"
    }

    set pins [dict get $model pins]
    set functions [dict create]
    if {$stored ne {} && [dict exists $pins $stored]} {
        dict set functions $stored [dict create function IQ three_state {}]
    }
    foreach {target expression enable} $clauses {
        if {![dict exists $pins $target] || [dict get $pins $target] ne "output"} {
            error "the function of [dict get $model name] drives $target, which is not an output"
        }
        if {$stored ne {}} {
            set expression [regsub -all "\\m$stored\\M" $expression IQ]
        }
        dict for {true complement} $pairs {
            set expression [regsub -all "\\m$complement\\M" $expression "!$true"]
        }
        set three_state {}
        if {$enable ne {}} {
            set three_state [dict get $model three_state]
            if {$three_state eq {} || [dict get $three_state pin] ne $target || [dict get $three_state enable] ne $enable} {
                error "$target of [dict get $model name] is driven while $enable, which is not its three-state enable"
            }
            set three_state "!$enable"
        }
        dict set functions $target [dict create function [regsub -all {\s+} $expression {}] three_state $three_state]
    }
    return $functions
}

# The level of the stored net that D = 1 leaves, so that IQ can be read
# off a held state
proc char::stored_polarity {model} {
    set latch [dict get $model latch]
    lassign [balance::storage $model] stored
    if {[llength $stored] != 1} {
        error "[dict get $model name] has [llength $stored] storage loops, not one"
    }
    set vector [lmap input [dict get $model inputs] {
        expr {[lindex $input 0] in [list [dict get $latch enable] [dict get $latch data]] ? 1 : 0}
    }]
    set values [balance::settle $model [balance::apply $model $vector [balance::unknown $model]]]
    return [list [lindex $stored 0] [dict get $values [lindex $stored 0]]]
}

# ARCS
# Records of one related pin and output grouped into Liberty arcs. A
# combinational arc that is not unate is split by the level of one side
# input where that makes both halves unate.
proc char::sense {records} {
    set pairs [lsort -unique [lmap record $records {list [dict get $record start] [dict get $record edge]}]]
    if {[llength [lsearch -all -inline -not -regexp $pairs {^(0 rise|1 fall)$}]] == 0} {
        return positive_unate
    }
    if {[llength [lsearch -all -inline -not -regexp $pairs {^(0 fall|1 rise)$}]] == 0} {
        return negative_unate
    }
    return non_unate
}

proc char::arcs {model records} {
    set latch [dict get $model latch]
    set three_state [dict get $model three_state]
    set inputs [dict get $model inputs]
    set groups [dict create]
    foreach record $records {
        dict lappend groups [list [dict get $record input] [dict get $record output] [dict get $record disable]] $record
    }

    set arcs {}
    dict for {key members} $groups {
        lassign $key input output disable
        if {$disable} {
            if {$three_state eq {} || $input ne [dict get $three_state enable] || $output ne [dict get $three_state pin]} {
                error "$input -> $output is measured as a disable arc, but $input is not the enable of $output"
            }
            lappend arcs [dict create input $input output $output type three_state_disable sense negative_unate \
                when {} records $members]
            continue
        }
        if {$latch ne {} && $input eq [dict get $latch enable]} {
            lappend arcs [dict create input $input output $output type rising_edge sense non_unate when {} records $members]
            continue
        }
        if {$three_state ne {} && $input eq [dict get $three_state enable] && $output eq [dict get $three_state pin]} {
            lappend arcs [dict create input $input output $output type three_state_enable sense positive_unate \
                when {} records $members]
            continue
        }
        set sense [sense $members]
        if {$sense ne "non_unate"} {
            lappend arcs [dict create input $input output $output type combinational sense $sense when {} records $members]
            continue
        }
        set split {}
        foreach side $inputs position [geral::network::indices [llength $inputs]] {
            set pin [lindex $side 0]
            if {$pin eq $input} {
                continue
            }
            set halves [dict create]
            foreach record $members {
                dict lappend halves [lindex [dict get $record vector] $position] $record
            }
            if {[dict size $halves] == 2 && [sense [dict get $halves 0]] ne "non_unate" \
                    && [sense [dict get $halves 1]] ne "non_unate"} {
                set split [list $pin $halves]
                break
            }
        }
        if {$split eq {} && $latch ne {}} {
            lassign [stored_polarity $model] net level_for_one
            set halves [dict create]
            foreach record $members {
                dict lappend halves [expr {[dict get $record state $net] == $level_for_one}] $record
            }
            if {[dict size $halves] == 2 && [sense [dict get $halves 0]] ne "non_unate" \
                    && [sense [dict get $halves 1]] ne "non_unate"} {
                set split [list IQ $halves]
            }
        }
        if {$split eq {}} {
            lappend arcs [dict create input $input output $output type combinational sense non_unate when {} records $members]
            continue
        }
        lassign $split pin halves
        foreach level {1 0} {
            set half [dict get $halves $level]
            lappend arcs [dict create input $input output $output type combinational sense [sense $half] \
                when [expr {$level ? $pin : "!$pin"}] records $half]
        }
    }
    return $arcs
}

# TABLES
# The slowest side state at each point, for delay and slew alike; energy is
# the mean over the side states
proc char::table {records edge quantity how} {
    variable slews
    variable loads
    set points [dict create]
    foreach record $records {
        if {[dict get $record edge] ne $edge} {
            continue
        }
        dict lappend points [list [dict get $record slew] [dict get $record load]] [dict get $record $quantity]
    }
    set rows {}
    foreach slew_index [geral::network::indices [llength $slews]] {
        set row {}
        foreach load_index [geral::network::indices [llength $loads]] {
            set key [list $slew_index $load_index]
            if {![dict exists $points $key]} {
                error "no $edge $quantity at slew $slew_index and load $load_index"
            }
            set values [dict get $points $key]
            foreach value $values {
                if {![string is double -strict $value]} {
                    error "the $edge $quantity at slew $slew_index and load $load_index is '$value', not a number"
                }
            }
            switch -- $how {
                slowest {lappend row [slowest $values]}
                mean {lappend row [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]}
                default {error "unknown table rule $how"}
            }
        }
        lappend rows $row
    }
    return $rows
}

proc char::slowest {values} {
    if {$values eq {}} {
        error "no value to pick the slowest of"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {$value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# LEF
proc char::area {path cell} {
    if {![file exists $path]} {
        error "no LEF $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp "MACRO $cell\\M.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $text -> width height]} {
        error "$path gives no SIZE of $cell"
    }
    return [expr {$width * $height}]
}

# WRITING
proc char::value {number} {
    return [format %.10f $number]
}

proc char::values_text {rows indent} {
    set lines [lmap row $rows {
        format {"%s"} [join [lmap value $row {value $value}] {, }]
    }]
    return [join $lines ", \\\n$indent"]
}

proc char::table_text {name template rows scale indent} {
    variable slews
    variable loads
    upvar 1 drive drive
    set scaled [lmap row $rows {lmap value $row {expr {$value * $scale}}}]
    set index_2 [lmap load $loads {expr {$load * $drive}}]
    return [list "$indent$name (\"$template\") \{" \
        "$indent    index_1(\"[join [lmap slew $slews {value $slew}] {, }]\");" \
        "$indent    index_2(\"[join [lmap load $index_2 {value $load}] {, }]\");" \
        "$indent    values([values_text $scaled "$indent           "]);" \
        "$indent\}"]
}

proc char::when_text {levels polarity} {
    lassign $polarity net level_for_one
    set terms {}
    dict for {name level} $levels {
        if {$name eq $net} {
            set name IQ
            set level [expr {$level == $level_for_one}]
        }
        lappend terms [expr {$level ? $name : "!$name"}]
    }
    return [join $terms &]
}

proc char::scalar_text {name indent} {
    return [list "$indent$name (\"scalar\") \{" "$indent    values(\"[value 0]\");" "$indent\}"]
}

proc char::cell_text {model results lef} {
    set cell [dict get $model name]
    set drive [dict get $model drive]
    set pins [dict get $model pins]
    set latch [dict get $model latch]
    set three_state [dict get $model three_state]
    set functions [functions $model]
    set records [dict get $results arcs]
    set arcs [arcs $model $records]

    set lines [list "    cell (\"$cell\") \{"]

    # LEAKAGE
    set states [dict create]
    set polarity {}
    if {$latch ne {}} {
        set polarity [stored_polarity $model]
    }
    foreach record [dict get $results leakage] {
        dict lappend states [when_text [dict get $record levels] $polarity] [dict get $record power]
    }
    set total 0.0
    dict for {when powers} $states {
        set power [expr {[tcl::mathop::+ {*}$powers] / [llength $powers]}]
        set total [expr {$total + $power}]
        lappend lines "        leakage_power () \{" "            value : [value [expr {$power * 1e9}]];" \
            "            when : \"$when\";" "        \}"
    }
    lappend lines "        area : [value [area $lef $cell]];" \
        "        cell_leakage_power : [value [expr {$total / [dict size $states] * 1e9}]];"

    if {$latch ne {}} {
        lappend lines "        latch (\"IQ\",\"IQ_N\") \{" "            data_in : \"[dict get $latch data]\";" \
            "            enable : \"[dict get $latch enable]\";" "        \}"
    }
    lappend lines {*}[pg_pins]

    # INPUTS
    set capacitances [dict get $results capacitance]
    dict for {pin direction} $pins {
        if {$direction ne "input"} {
            continue
        }
        if {![dict exists $capacitances $pin]} {
            error "no capacitance of $pin of $cell was measured"
        }
        set rise [dict get $capacitances $pin rise]
        set fall [dict get $capacitances $pin fall]
        set clock [expr {$latch ne {} && $pin eq [dict get $latch enable] ? "true" : "false"}]
        lappend lines "        pin (\"$pin\") \{" \
            "            capacitance : [value [expr {($rise + $fall) / 2 * 1e12}]];" \
            "            clock : \"$clock\";" \
            "            direction : \"input\";" \
            "            fall_capacitance : [value [expr {$fall * 1e12}]];" \
            "            max_transition : [value [lindex $char::slews end]];" \
            "            related_ground_pin : \"VGND\";" \
            "            related_power_pin : \"VPWR\";" \
            "            rise_capacitance : [value [expr {$rise * 1e12}]];" \
            "        \}"
    }

    # OUTPUTS
    dict for {pin direction} $pins {
        if {$direction ne "output"} {
            continue
        }
        if {![dict exists $functions $pin]} {
            error "the function of $cell does not name its output $pin"
        }
        lappend lines "        pin (\"$pin\") \{"
        if {$three_state ne {} && [dict get $three_state pin] eq $pin} {
            set measured [dict get $results capacitance $pin]
            lappend lines "            capacitance : [value [expr {([dict get $measured rise] + [dict get $measured fall]) / 2 * 1e12}]];"
        }
        lappend lines "            direction : \"output\";" \
            "            function : \"[dict get $functions $pin function]\";"

        set transitions {}
        foreach arc $arcs {
            if {[dict get $arc output] ne $pin || [dict get $arc type] eq "three_state_disable"} {
                continue
            }
            lappend lines "            internal_power () \{"
            foreach edge {fall rise} {
                lappend lines {*}[table_text ${edge}_power power_outputs_1 \
                    [table [dict get $arc records] $edge energy mean] 1e12 "                "]
            }
            lappend lines "                related_pin : \"[dict get $arc input]\";"
            if {[dict get $arc when] ne {}} {
                lappend lines "                when : \"[dict get $arc when]\";"
            }
            lappend lines "            \}"
        }
        lappend lines "            max_capacitance : [value [expr {[lindex $char::loads end] * $drive}]];"
        set slowest_transition 0
        foreach arc $arcs {
            if {[dict get $arc output] ne $pin || [dict get $arc type] eq "three_state_disable"} {
                continue
            }
            foreach edge {rise fall} {
                foreach row [table [dict get $arc records] $edge transition slowest] {
                    set slowest_transition [expr {max($slowest_transition, [slowest $row])}]
                }
            }
        }
        lappend lines "            max_transition : [value [expr {max([lindex $char::slews end], $slowest_transition * 1e9)}]];" \
            "            power_down_function : \"(!VPWR + VGND)\";" \
            "            related_ground_pin : \"VGND\";" \
            "            related_power_pin : \"VPWR\";"
        if {[dict get $functions $pin three_state] ne {}} {
            lappend lines "            three_state : \"[dict get $functions $pin three_state]\";"
        }
        foreach arc $arcs {
            if {[dict get $arc output] ne $pin} {
                continue
            }
            set arc_records [dict get $arc records]
            lappend lines "            timing () \{"
            lappend lines {*}[table_text cell_fall del_1_7_7 [table $arc_records fall delay slowest] 1e9 "                "]
            lappend lines {*}[table_text cell_rise del_1_7_7 [table $arc_records rise delay slowest] 1e9 "                "]
            if {[dict get $arc type] eq "three_state_disable"} {
                lappend lines {*}[scalar_text fall_transition "                "]
                lappend lines "                related_pin : \"[dict get $arc input]\";"
                lappend lines {*}[scalar_text rise_transition "                "]
            } else {
                lappend lines {*}[table_text fall_transition del_1_7_7 [table $arc_records fall transition slowest] 1e9 "                "]
                lappend lines "                related_pin : \"[dict get $arc input]\";"
                lappend lines {*}[table_text rise_transition del_1_7_7 [table $arc_records rise transition slowest] 1e9 "                "]
            }
            if {[dict get $arc when] ne {}} {
                lappend lines "                sdf_cond : \"[dict get $arc when]\";"
            }
            lappend lines "                timing_sense : \"[dict get $arc sense]\";" \
                "                timing_type : \"[dict get $arc type]\";"
            if {[dict get $arc when] ne {}} {
                lappend lines "                when : \"[dict get $arc when]\";"
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return $lines
}

proc char::pg_pins {} {
    set lines {}
    foreach {name type bias} {VGND primary_ground VNB VNB pwell {} VPB nwell {} VPWR primary_power VPB} {
        lappend lines "        pg_pin (\"$name\") \{" "            pg_type : \"$type\";"
        if {$bias ne {}} {
            lappend lines "            related_bias_pin : \"$bias\";"
        } else {
            lappend lines "            physical_connection : \"device_layer\";"
        }
        lappend lines "            voltage_name : \"$name\";" "        \}"
    }
    return $lines
}

proc char::library_text {name corner cells} {
    variable slews
    variable loads
    set vdd [value [dict get $corner vdd]]
    set temp [value [dict get $corner temp]]
    set corner_name [dict get $corner name]
    set indices [join [geral::network::indices 7] {, }]
    set lines [list "library (\"$name\") \{" \
        "    technology(\"cmos\");" \
        "    delay_model : \"table_lookup\";" \
        "    bus_naming_style : \"%s\[%d\]\";" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    current_unit : \"1mA\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    capacitive_load_unit(1.0000000000, \"pf\");" \
        "    revision : 1.0000000000;" \
        "    default_cell_leakage_power : 0.0000000000;" \
        "    default_fanout_load : 1.0000000000;" \
        "    default_inout_pin_cap : 0.0000000000;" \
        "    default_input_pin_cap : 0.0000000000;" \
        "    default_max_transition : [value [lindex $slews end]];" \
        "    default_output_pin_cap : 0.0000000000;" \
        "    default_leakage_power_density : 0.0000000000;" \
        "    default_operating_conditions : \"$corner_name\";" \
        "    operating_conditions (\"$corner_name\") \{" \
        "        voltage : $vdd;" \
        "        process : 1.0000000000;" \
        "        temperature : $temp;" \
        "        tree_type : \"balanced_tree\";" \
        "    \}" \
        "    power_lut_template (\"power_outputs_1\") \{" \
        "        variable_1 : \"input_transition_time\";" \
        "        variable_2 : \"total_output_net_capacitance\";" \
        "        index_1(\"1, 2, 3, 4, 5, 6, 7\");" \
        "        index_2(\"1, 2, 3, 4, 5, 6, 7\");" \
        "    \}" \
        "    lu_table_template (\"del_1_7_7\") \{" \
        "        variable_1 : \"input_net_transition\";" \
        "        variable_2 : \"total_output_net_capacitance\";" \
        "        index_1(\"1, 2, 3, 4, 5, 6, 7\");" \
        "        index_2(\"1, 2, 3, 4, 5, 6, 7\");" \
        "    \}" \
        "    voltage_map(\"VGND\", 0.0000000000);" \
        "    voltage_map(\"VNB\", 0.0000000000);" \
        "    voltage_map(\"VPB\", $vdd);" \
        "    voltage_map(\"VPWR\", $vdd);" \
        "    driver_model : \"ramp\";" \
        "    input_threshold_pct_fall : 50.000000000;" \
        "    input_threshold_pct_rise : 50.000000000;" \
        "    nom_process : 1.0000000000;" \
        "    nom_temperature : $temp;" \
        "    nom_voltage : $vdd;" \
        "    output_threshold_pct_fall : 50.000000000;" \
        "    output_threshold_pct_rise : 50.000000000;" \
        "    slew_derate_from_library : 1.0000000000;" \
        "    slew_lower_threshold_pct_fall : 20.000000000;" \
        "    slew_lower_threshold_pct_rise : 20.000000000;" \
        "    slew_upper_threshold_pct_fall : 80.000000000;" \
        "    slew_upper_threshold_pct_rise : 80.000000000;" \
        ""]
    foreach cell $cells {
        lappend lines {*}$cell ""
    }
    lappend lines "\}"
    return [join $lines \n]
}

# MAIN
proc char::write_library {arguments} {
    variable root
    if {[llength $arguments] < 4} {
        error "usage: tclsh char/liberty.tcl CORNER RESULTS LEF_FOLDER OUTPUT CELL..."
    }
    set cells [lassign $arguments corner_name folder lef_folder output]
    set corner [corner $corner_name]
    set texts {}
    foreach cell $cells {
        set model [balance::load_description $cell [file join $root cells $cell.tcl]]
        lappend texts [cell_text $model [results $folder $cell] [file join $lef_folder $cell.lef]]
    }
    set text "/* Written by char/liberty.tcl from the geral characterisation runs. */\n"
    append text [library_text geral__$corner_name $corner $texts]
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts $channel $text
    close $channel
}

if {![info exists ::procedures_only]} {
    if {[catch {char::write_library $::argv} message]} {
        puts stderr "liberty: $message"
        exit 1
    }
    exit 0
}
