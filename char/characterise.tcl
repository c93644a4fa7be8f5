namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable slews {0.01 0.0230506 0.0531329 0.1224745 0.2823108 0.6507428 1.5}  ;# ns, 20 to 80%
    variable loads {0.0005 0.0012 0.0027 0.0063 0.0148 0.0345 0.08}            ;# pF at drive 1
    variable lead 0.2e-9                    ;# from the initial levels to the arc
    variable phase 3e-9                     ;# each preparation vector of the capacitance deck
    variable settle 2e-9                    ;# after the input ramp, at no load
    variable resistance 25e3                ;# ohm at drive 1, for the settling time of a load
    variable step 2e-12                     ;# largest time step at no load
    variable step_slope 250                 ;# more for each F of load at drive 1
    variable ramp_points 8                  ;# steps along the fastest input ramps
    variable charge_step 10e-12             ;# largest time step of the capacitance deck
    variable margin 0.1                     ;# of vdd, for levels before and after an arc
    variable thresholds {0.2 0.8}           ;# slew, of vdd
    variable capacitance_index 3            ;# slew of the capacitance figures
}
set char::alone [expr {![info exists ::procedures_only]}]
set ::procedures_only 1
source [file join $char::root bench leakage.tcl]
source [file join $char::root char models.tcl]
if {$char::alone} {
    unset ::procedures_only
}

proc char::number {value} {
    return [format %.9g $value]
}

# GRID
proc char::grid_value {values index what} {
    if {![string is integer -strict $index] || $index < 0 || $index >= [llength $values]} {
        error "$what index '$index' is outside the grid of [llength $values]"
    }
    return [lindex $values $index]
}

# 20 to 80% slew in s
proc char::slew {index} {
    variable slews
    return [expr {[grid_value $slews $index slew] * 1e-9}]
}

proc char::load {index drive} {
    variable loads
    return [expr {[grid_value $loads $index load] * 1e-12 * $drive}]
}

# A straight ramp whose 20 to 80% time is the slew
proc char::full_ramp {slew} {
    return [expr {$slew / 0.6}]
}

# The input ramp, then time for the slowest output to settle into its load
proc char::stop_time {start slew load drive} {
    variable settle
    variable resistance
    return [expr {$start + [full_ramp $slew] + $settle + 5 * $resistance / $drive * $load}]
}

# A fast input ramp takes at least ramp_points steps, and heavier loads
# give slower edges, which a longer step still resolves
proc char::largest_step {slew load drive} {
    variable step
    variable step_slope
    variable ramp_points
    return [expr {min($step, [full_ramp $slew] / $ramp_points) + $step_slope * $load / $drive}]
}

# INPUT WAVEFORMS
# The arc's input and its complement ramp at start; every other input is
# steady
proc char::waveform {before after vdd start ramp} {
    if {$before == $after} {
        return [number [expr {$before * $vdd}]]
    }
    return "pwl(0 [number [expr {$before * $vdd}]] [number $start] [number [expr {$before * $vdd}]]\
        [number [expr {$start + $ramp}]] [number [expr {$after * $vdd}]])"
}

# The sources of one copy's inputs, each pin and its complement
proc char::input_sources {instance inputs vector flipped vdd start ramp} {
    set lines {}
    foreach input $inputs before $vector after $flipped {
        foreach pin $input inverted {0 1} {
            if {$pin ne {}} {
                lappend lines "v${instance}_$pin ${instance}_$pin 0\
                    [waveform [expr {$inverted ? 1 - $before : $before}] [expr {$inverted ? 1 - $after : $after}] \
                        $vdd $start $ramp]"
            }
        }
    }
    return $lines
}

# NETLIST
# The balance bench's connections, with a supply of the copy's own
proc char::connections {model ports instance} {
    return [lmap node [balance::connections $model $ports $instance] {
        expr {$node eq "vpwr" ? "${instance}_vpwr" : $node}
    }]
}

proc char::outputs {model} {
    return [lmap {pin direction} [dict get $model pins] {expr {$direction eq "output" ? $pin : [continue]}}]
}

# EQUIVALENT SIDE STATES
# A side input that changes no other net of the logic, before the arc or
# after it, cannot change the arc, so side states that differ only in such
# inputs are measured once (D while the latch is closed, for example)
proc char::idle_inputs {model measurement} {
    set inputs [dict get $model inputs]
    set index [dict get $measurement input]
    set vector [dict get $measurement vector]
    set before [dict get $measurement state]
    set flipped [lreplace $vector $index $index [expr {1 - [lindex $vector $index]}]]
    set after [balance::settle $model [balance::apply $model $flipped $before]]
    set idle {}
    foreach input $inputs position [geral::network::indices [llength $inputs]] {
        if {$position == $index} {
            continue
        }
        set quiet 1
        foreach {state levels} [list $before $vector $after $flipped] {
            set changed [lreplace $levels $position $position [expr {1 - [lindex $levels $position]}]]
            set moved [balance::settle $model [balance::apply $model $changed $state]]
            foreach net [dict get $model nets] {
                if {$net ni $input && [dict get $moved $net] ne [dict get $state $net]} {
                    set quiet 0
                }
            }
        }
        if {$quiet} {
            lappend idle $position
        }
    }
    return $idle
}

# Two side states of one arc are equivalent where they differ in one such
# input, idle in both; each class of equivalent states keeps its first
proc char::equivalent {model first second first_idle second_idle} {
    if {[dict get $first input] != [dict get $second input] || [dict get $first start] != [dict get $second start]} {
        return 0
    }
    set differ {}
    foreach a [dict get $first vector] b [dict get $second vector] position [geral::network::indices [llength [dict get $first vector]]] {
        if {$a != $b} {
            lappend differ $position
        }
    }
    if {[llength $differ] != 1 || $differ ni $first_idle || $differ ni $second_idle} {
        return 0
    }
    set pins [lindex [dict get $model inputs] $differ]
    dict for {net level} [dict get $first state] {
        if {$net ni $pins && [dict get $second state $net] ne $level} {
            return 0
        }
    }
    return 1
}

proc char::distinct {model measurements} {
    set idle [lmap measurement $measurements {idle_inputs $model $measurement}]
    set count [llength $measurements]
    set class [geral::network::indices $count]
    foreach i [geral::network::indices $count] {
        foreach j [geral::network::indices $count] {
            if {$j <= $i || ![equivalent $model [lindex $measurements $i] [lindex $measurements $j] \
                    [lindex $idle $i] [lindex $idle $j]]} {
                continue
            }
            set from [lindex $class $j]
            set to [lindex $class $i]
            set class [lmap value $class {expr {$value == max($from, $to) ? min($from, $to) : $value}}]
        }
    }
    set kept {}
    foreach measurement $measurements index [geral::network::indices $count] {
        if {[lindex $class $index] == $index} {
            lappend kept $measurement
        }
    }
    return $kept
}

# DISABLE ARCS
# Each enable arc taken back: the enable falls from the state that the arc
# left, with the output driven to a rail
proc char::disables {model measurements} {
    set three_state [dict get $model three_state]
    if {$three_state eq {}} {
        return {}
    }
    set pin [dict get $three_state pin]
    set inputs [dict get $model inputs]
    lassign [balance::storage $model] stored held
    set disables {}
    foreach measurement $measurements {
        set index [dict get $measurement input]
        if {[lindex $inputs $index 0] ne [dict get $three_state enable] || [dict get $measurement start] != 0} {
            continue
        }
        set vector [lreplace [dict get $measurement vector] $index $index 1]
        set state [balance::settle $model [balance::apply $model $vector [dict get $measurement state]]]
        set level [dict get $state $pin]
        if {$level ni {0 1}} {
            error "the enable arc ([dict get $measurement side]) leaves $pin at $level"
        }
        lappend disables [dict create input $index start 1 vector $vector state $state output $pin \
            edge [expr {$level ? "fall" : "rise"}] side [balance::side_text $model $index $state [concat $stored $held]]]
    }
    if {$disables eq {}} {
        error "no enable arc of $pin was found to take back"
    }
    return $disables
}

# ARC DECK
# One copy of the cell for each arc and side state, each with a supply of
# its own. Every net that the inputs do not drive starts at its level in
# the side state by .ic, so no copy needs a preparation sequence, and all
# copies toggle at start. The control block runs one transient a load and
# alters the load capacitors in between, which is far quicker than a reset.
proc char::arc_deck {model measurements disables ports header netlist corner slew_index load_indices} {
    variable lead
    variable thresholds

    set cell [dict get $model name]
    set drive [dict get $model drive]
    set vdd [dict get $corner vdd]
    set inputs [dict get $model inputs]
    set driven [concat {*}$inputs]
    set pins [dict get $model pins]
    set slew [slew $slew_index]
    set start $lead
    set half [number [expr {$vdd / 2.0}]]
    lassign [lmap share $thresholds {number [expr {$share * $vdd}]}] low high

    set lines [list "char_$cell: arcs at [dict get $corner name], slew [number [expr {$slew * 1e9}]] ns" \
        {*}$header ".include $netlist" "" ".option method=gear"]
    set first_load [number [load [lindex $load_indices 0] $drive]]
    set capacitors {}
    foreach measurement $measurements number [geral::network::indices [llength $measurements]] {
        incr number
        set instance k$number
        set index [dict get $measurement input]
        set vector [dict get $measurement vector]
        set flipped [lreplace $vector $index $index [expr {1 - [lindex $vector $index]}]]

        lappend lines "" "* [balance::input_name [lindex $inputs $index]] [expr {[lindex $vector $index] ? "falling" : "rising"}]\
            ([dict get $measurement side])" "v${instance}_vpwr ${instance}_vpwr 0 [number $vdd]"
        lappend lines {*}[input_sources $instance $inputs $vector $flipped $vdd $start [full_ramp $slew]]
        lappend lines "x$instance [connections $model $ports $instance] $cell"
        foreach output [outputs $model] {
            lappend lines "c${instance}_$output ${instance}_$output 0 $first_load"
            lappend capacitors c${instance}_$output
        }
        set levels {}
        foreach net [dict get $model nets] {
            if {$net ni $driven} {
                set node [expr {[dict exists $pins $net] ? "${instance}_$net" : "x$instance.$net"}]
                lappend levels "v($node)=[number [expr {[dict get $measurement state $net] * $vdd}]]"
            }
        }
        lappend lines ".ic [join $levels]"
    }

    # The disable copies hold the output at half vdd, so that the driver
    # sources or sinks a large current until it turns off. The enable's edge
    # couples into the output, so the delay runs to the last time that the
    # current crosses a tenth of its value before the edge. The load does
    # not reach a held output, so the disable is measured in the first
    # transient alone and serves every load.
    foreach disable $disables number [geral::network::indices [llength $disables]] {
        incr number
        set instance z$number
        set output [dict get $disable output]
        set vector [dict get $disable vector]
        set index [dict get $disable input]
        set flipped [lreplace $vector $index $index 0]
        lappend lines "" "* [balance::input_name [lindex $inputs $index]] falling, $output off ([dict get $disable side])" \
            "v${instance}_vpwr ${instance}_vpwr 0 [number $vdd]" "v${instance}_$output ${instance}_$output 0 $half"
        lappend lines {*}[input_sources $instance $inputs $vector $flipped $vdd $start [full_ramp $slew]]
        lappend lines "x$instance [connections $model $ports $instance] $cell"
        set levels {}
        foreach net [dict get $model nets] {
            if {$net ni $driven && ![dict exists $pins $net]} {
                lappend levels "v(x$instance.$net)=[number [expr {[dict get $disable state $net] * $vdd}]]"
            }
        }
        if {$levels ne {}} {
            lappend lines ".ic [join $levels]"
        }
    }

    lappend lines "" ".control"
    foreach load_index $load_indices {
        set stop [stop_time $start $slew [load $load_index $drive] $drive]
        set end [number [expr {$stop - 1e-12}]]
        set largest [largest_step $slew [load $load_index $drive] $drive]
        foreach capacitor $capacitors {
            lappend lines "alter $capacitor = [number [load $load_index $drive]]"
        }
        lappend lines "tran [number $largest] [number $stop] 0 [number $largest]"
        foreach measurement $measurements number [geral::network::indices [llength $measurements]] {
            incr number
            set instance k$number
            set name ${load_index}_$number
            set input [lindex $inputs [dict get $measurement input]]
            set edge [expr {[dict get $measurement start] ? "fall" : "rise"}]
            set count 0
            foreach entry [dict get $measurement edges] {
                lassign $entry output output_edge
                set edge_name ${name}_[incr count]
                set node v(${instance}_$output)
                set first [expr {$output_edge eq "rise" ? $low : $high}]
                set second [expr {$output_edge eq "rise" ? $high : $low}]
                lappend lines \
                    "meas tran d_$edge_name trig v(${instance}_[lindex $input 0]) val=$half td=[number $start] $edge=1\
                        targ $node val=$half td=[number $start] $output_edge=1" \
                    "meas tran t_$edge_name trig $node val=$first td=[number $start] $output_edge=1\
                        targ $node val=$second td=[number $start] $output_edge=1" \
                    "meas tran b_$edge_name find $node at=[number $start]" \
                    "meas tran a_$edge_name find $node at=$end"
            }
            lappend lines \
                "meas tran e_$name integ i(v${instance}_vpwr) from=[number $start] to=$end" \
                "meas tran r_$name avg i(v${instance}_vpwr) from=[number [expr {$start / 2}]] to=[number $start]"
        }
        foreach disable [expr {$load_index == [lindex $load_indices 0] ? $disables : {}}] \
                number [geral::network::indices [llength $disables]] {
            if {$disable eq {}} {
                break
            }
            incr number
            set instance z$number
            set name ${load_index}_$number
            set input [lindex $inputs [dict get $disable input] 0]
            set source i(v${instance}_[dict get $disable output])
            lappend lines "meas tran zi_$name find $source at=[number $start]" \
                "let zt_$name = 0.1 * zi_$name" \
                "meas tran z_$name trig v(${instance}_$input) val=$half td=[number $start] fall=1\
                    targ $source val=\$&zt_$name td=[number $start] cross=LAST"
        }
        lappend lines "echo \"done $load_index\""
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n] $start]
}

# LOG
# Every measure line as name -> {value targ trig}. Each name must come once,
# and every load must reach its done line.
proc char::figures {text load_indices} {
    set figures [dict create]
    set done {}
    foreach line [split $text \n] {
        if {[regexp {^done (\d+)$} [string trim $line] -> index]} {
            lappend done $index
            continue
        }
        if {![regexp {^([a-z]+_[0-9_]+\w*)\s+=\s+(\S+)(.*)$} $line -> name value rest]} {
            continue
        }
        balance::add_measure figures $name $value $rest $line [regexp {^[dtz]_} $name]
    }
    if {$done ne $load_indices} {
        error "ngspice finished the loads {$done}, not {$load_indices}"
    }
    return $figures
}

# ARC RECORDS
# Delays, slews and internal energy of every copy at every load. Internal
# energy leaves out the copy's standing current and, where the output
# rises, the C V^2 that the supply puts into the load.
proc char::arc_records {model measurements disables figures corner start slew_index load_indices} {
    variable margin
    set vdd [dict get $corner vdd]
    set drive [dict get $model drive]
    set inputs [dict get $model inputs]
    set slew [slew $slew_index]
    set records {}
    foreach load_index $load_indices {
        set load [load $load_index $drive]
        set stop [stop_time $start $slew $load $drive]
        foreach measurement $measurements number [geral::network::indices [llength $measurements]] {
            incr number
            set name ${load_index}_$number
            set input [lindex $inputs [dict get $measurement input]]
            set where "[balance::input_name $input] ([dict get $measurement side]) at load $load_index"
            if {[llength [dict get $measurement edges]] != 1} {
                error "[balance::input_name $input] ([dict get $measurement side]) switches more than one output,\
                    so its energy cannot be shared out"
            }

            set supplied [expr {-$vdd * [lindex [balance::figure $figures e_$name] 0]}]
            set standing [expr {-$vdd * [lindex [balance::figure $figures r_$name] 0] * ($stop - 1e-12 - $start)}]

            lassign [lindex [dict get $measurement edges] 0] output edge
            set edge_name ${name}_1
            lassign [balance::figure $figures d_$edge_name] delay targ trig
            if {$trig < $start || $trig > $start + [full_ramp $slew]} {
                error "the input of $where crosses half vdd at $trig s, off its ramp"
            }
            if {abs($delay - ($targ - $trig)) > 2e-14} {
                error "the delay of $where is $delay s, which its trig and targ times do not give"
            }
            set transition [lindex [balance::figure $figures t_$edge_name] 0]
            if {$transition <= 0} {
                error "the slew of $where is $transition s"
            }
            set levels [dict create b [expr {$edge eq "rise" ? 0 : $vdd}] a [expr {$edge eq "rise" ? $vdd : 0}]]
            dict for {moment level} $levels {
                set value [lindex [balance::figure $figures ${moment}_$edge_name] 0]
                if {abs($value - $level) > $margin * $vdd} {
                    error "the output of $where is at $value V [dict get {b before a after} $moment] the arc,\
                        not at [number $level] V"
                }
            }
            set swing [expr {[lindex [balance::figure $figures a_$edge_name] 0] - [lindex [balance::figure $figures b_$edge_name] 0]}]
            set internal [expr {$supplied - $standing - ($edge eq "rise" ? $load * $vdd * $swing : 0)}]
            lappend records [dict create slew $slew_index load $load_index input [lindex $input 0] \
                complement [lindex $input 1] start [dict get $measurement start] vector [dict get $measurement vector] \
                side [dict get $measurement side] state [dict get $measurement state] output $output edge $edge \
                delay $delay transition $transition energy $internal disable 0]
        }
    }
    set first [lindex $load_indices 0]
    foreach load_index $load_indices {
        foreach disable $disables number [geral::network::indices [llength $disables]] {
            incr number
            set name ${first}_$number
            set input [lindex $inputs [dict get $disable input]]
            set where "[balance::input_name $input] falling ([dict get $disable side]) at load $load_index"
            set current [lindex [balance::figure $figures zi_$name] 0]
            if {abs($current) < 1e-6} {
                error "the output of $where drives only $current A into half vdd before the disable"
            }
            lassign [balance::figure $figures z_$name] delay targ trig
            if {$trig < $start || $trig > $start + [full_ramp $slew]} {
                error "the enable of $where crosses half vdd at $trig s, off its ramp"
            }
            lappend records [dict create slew $slew_index load $load_index input [lindex $input 0] \
                complement [lindex $input 1] start 1 vector [dict get $disable vector] side [dict get $disable side] \
                state [dict get $disable state] output [dict get $disable output] edge [dict get $disable edge] \
                delay $delay transition 0 energy {} disable 1]
        }
    }
    return $records
}

# STATIC DECKS
# Leakage of every held state, from 50 to 100 ms as in the leakage bench,
# and the three-state output's capacitance with its driver off
proc char::leakage_deck {model states paths ports header netlist corner} {
    set cell [dict get $model name]
    set vdd [dict get $corner vdd]
    set inputs [dict get $model inputs]
    set sequences [lmap state $states {leakage::preparation $model $paths $state}]
    set longest [tcl::mathfunc::max {*}[lmap sequence $sequences {llength $sequence}]]
    if {$longest * $leakage::phase >= $leakage::from} {
        error "the preparation of [expr {$longest * $leakage::phase}] s reaches into the window"
    }

    set lines [list "char_$cell: leakage of every held state at [dict get $corner name]" {*}$header \
        ".include $netlist" "" ".option gmin=1e-15 abstol=1e-15"]
    set measures {}
    foreach state $states sequence $sequences number [geral::network::indices [llength $states]] {
        incr number
        set instance s$number
        set steps [concat [lrepeat [expr {$longest - [llength $sequence]}] [lindex $sequence 0]] $sequence]
        lappend lines "" "* [dict get $state text]" "v${instance}_vpwr ${instance}_vpwr 0 [number $vdd]"
        set current "i(v${instance}_vpwr)"
        foreach input $inputs position [geral::network::indices [llength $inputs]] {
            set levels [lmap entry $steps {lindex $entry $position}]
            foreach pin $input inverted {0 1} {
                if {$pin ne {}} {
                    lappend lines "v${instance}_$pin ${instance}_$pin 0\
                        pwl([balance::waveform $levels $vdd $inverted $leakage::phase])"
                }
            }
        }
        dict for {net level} [dict get $state sources] {
            lappend lines "v${instance}_$net ${instance}_$net 0 [number [expr {$level * $vdd}]]"
            if {$level} {
                append current " + i(v${instance}_$net)"
            }
        }
        lappend lines "x$instance [connections $model $ports $instance] $cell"
        lappend measures ".meas tran leak_$number avg par('-($current)')\
            from=[number $leakage::from] to=[number $leakage::to]"
        foreach net [dict get $model nets] {
            if {$net in [concat {*}$inputs]} {
                continue
            }
            set node [expr {[dict exists [dict get $model pins] $net] ? "${instance}_$net" : "x$instance.$net"}]
            lappend measures ".meas tran level_${number}_$net find v($node) at=[number $leakage::to]"
        }
    }
    lappend lines "" ".tran [number $leakage::phase] [number $leakage::to] 0 [number $leakage::step]" \
        {*}$measures ".end"
    return [join $lines \n]
}

proc char::leakage_records {model states figures corner} {
    variable margin
    set vdd [dict get $corner vdd]
    set inputs [concat {*}[dict get $model inputs]]
    lassign [balance::storage $model] stored
    set records {}
    foreach state $states number [geral::network::indices [llength $states]] {
        incr number
        foreach net [dict get $model nets] {
            if {$net in $inputs} {
                continue
            }
            set expected [expr {[dict get $state values $net] * $vdd}]
            set value [lindex [balance::figure $figures level_${number}_[string tolower $net]] 0]
            if {abs($value - $expected) > $margin * $vdd} {
                error "$net is at [number $value] V, not [number $expected] V, in the held state [dict get $state text]"
            }
        }
        set current [lindex [balance::figure $figures leak_$number] 0]
        if {$current <= 0} {
            error "the cell draws $current A in the held state [dict get $state text]"
        }
        set levels [dict create]
        foreach net [concat [lmap input [dict get $model inputs] {lindex $input 0}] $stored] {
            dict set levels $net [dict get $state values $net]
        }
        lappend records [dict create levels $levels sources [dict get $state sources] \
            text [dict get $state text] power [expr {$current * $vdd}]]
    }
    return $records
}

# PIN CAPACITANCE
# Each input, with its complement, rises and then falls in every settled
# side state, and the three-state output is driven by a source in each
# state that holds it off. Nets start at their levels by .ic.
proc char::side_states {model position} {
    lassign [balance::storage $model] stored held
    set seeded [concat $stored $held]
    set count [llength [dict get $model inputs]]
    set states {}
    set seen [dict create]
    foreach vector [balance::vectors $count] {
        if {[lindex $vector $position] != 0} {
            continue
        }
        foreach seed [balance::vectors [llength $seeded]] {
            set values [balance::seeded_state $model $vector $seeded $seed $stored]
            set key [balance::state_key $model $values]
            if {![dict exists $seen $key]} {
                dict set seen $key 1
                lappend states [list $vector $values]
            }
        }
    }
    return $states
}

proc char::capacitance_deck {model ports header netlist corner} {
    variable charge_step
    variable lead
    variable phase
    variable capacitance_index
    set cell [dict get $model name]
    set vdd [dict get $corner vdd]
    set pins [dict get $model pins]
    set inputs [dict get $model inputs]
    set driven [concat {*}$inputs]
    set ramp [full_ramp [slew $capacitance_index]]
    set rise $lead
    set fall [expr {$rise + $phase}]
    set stop [expr {$fall + $phase}]
    set three_state [dict get $model three_state]

    set copies {}
    foreach input $inputs position [geral::network::indices [llength $inputs]] {
        foreach state [side_states $model $position] {
            lappend copies [list $input {*}$state]
        }
    }
    if {$three_state ne {}} {
        set pin [dict get $three_state pin]
        foreach state [leakage::states $model] {
            if {[dict exists $state sources $pin] && [dict get $state sources $pin] == 0} {
                lappend copies [list $pin [dict get $state vector] [dict get $state values]]
            }
        }
    }

    set lines [list "char_$cell: pin capacitance at [dict get $corner name]" {*}$header ".include $netlist" ""]
    set measures {}
    foreach copy $copies number [geral::network::indices [llength $copies]] {
        incr number
        lassign $copy toggled vector values
        set instance c$number
        lappend lines "" "* [join $toggled /] ([join [lmap {net level} $values {string cat "$net $level"}] {, }])" \
            "v${instance}_vpwr ${instance}_vpwr 0 [number $vdd]"
        foreach input $inputs level $vector {
            foreach name $input inverted {0 1} {
                if {$name eq {}} {
                    continue
                }
                set low [expr {$inverted ? 1 - $level : $level}]
                if {$input eq $toggled} {
                    set high [expr {1 - $low}]
                    lappend lines "v${instance}_$name ${instance}_$name 0 pwl(0 [number [expr {$low * $vdd}]]\
                        [number $rise] [number [expr {$low * $vdd}]] [number [expr {$rise + $ramp}]] [number [expr {$high * $vdd}]]\
                        [number $fall] [number [expr {$high * $vdd}]] [number [expr {$fall + $ramp}]] [number [expr {$low * $vdd}]])"
                } else {
                    lappend lines "v${instance}_$name ${instance}_$name 0 [number [expr {$low * $vdd}]]"
                }
            }
        }
        set names [expr {$toggled in $inputs ? [lsearch -all -inline -not $toggled {}] : [list $toggled]}]
        if {$toggled ni $inputs} {
            lappend lines "v${instance}_$toggled ${instance}_$toggled 0 pwl(0 0 [number $rise] 0\
                [number [expr {$rise + $ramp}]] [number $vdd] [number $fall] [number $vdd] [number [expr {$fall + $ramp}]] 0)"
        }
        lappend lines "x$instance [connections $model $ports $instance] $cell"
        set levels {}
        foreach net [dict get $model nets] {
            if {$net ni $driven && $net ne $toggled} {
                set node [expr {[dict exists $pins $net] ? "${instance}_$net" : "x$instance.$net"}]
                lappend levels "v($node)=[number [expr {[dict get $values $net] * $vdd}]]"
            }
        }
        lappend lines ".ic [join $levels]"
        foreach name $names {
            set lower [string tolower $name]
            lappend measures \
                ".meas tran rise_${number}_$lower integ i(v${instance}_$name) from=[number $rise] to=[number $fall]" \
                ".meas tran fall_${number}_$lower integ i(v${instance}_$name) from=[number $fall] to=[number $stop]"
        }
    }
    lappend lines "" ".tran [number $charge_step] [number $stop]" {*}$measures ".end"
    return [list [join $lines \n] $copies]
}

# Charge over swing for each pin and edge, the mean over its side states
proc char::capacitance_records {model copies figures corner} {
    set vdd [dict get $corner vdd]
    set inputs [dict get $model inputs]
    set samples [dict create]
    foreach copy $copies number [geral::network::indices [llength $copies]] {
        incr number
        set toggled [lindex $copy 0]
        set names [expr {$toggled in $inputs ? [lsearch -all -inline -not $toggled {}] : [list $toggled]}]
        foreach name $names {
            foreach moment {rise fall} {
                set charge [expr {-[lindex [balance::figure $figures ${moment}_${number}_[string tolower $name]] 0]}]
                set edge [expr {($charge >= 0) ? "rise" : "fall"}]
                if {($name eq [lindex $toggled 1]) == ($edge eq $moment)} {
                    error "the charge into $name of copy $number has the wrong sign for its $moment"
                }
                dict lappend samples $name $edge [expr {abs($charge) / $vdd}]
            }
        }
    }
    set capacitances [dict create]
    dict for {name list} $samples {
        set sums [dict create rise {} fall {}]
        foreach {edge value} $list {
            dict lappend sums $edge $value
        }
        dict for {edge values} $sums {
            if {$values eq {}} {
                error "no $edge of $name was measured"
            }
            dict set capacitances $name $edge [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        }
    }
    return $capacitances
}

# JOBS
proc char::run_arcs {model netlist corner slew_index folder {load_indices {}} {whole 0}} {
    variable loads
    if {$load_indices eq {}} {
        set load_indices [geral::network::indices [llength $loads]]
    }
    set measurements [distinct $model [balance::measurements $model]]
    set disables [disables $model $measurements]
    set ports [balance::ports $netlist [dict get $model name]]
    lassign [arc_deck $model $measurements $disables $ports [header $corner $whole] \
        [file normalize $netlist] $corner $slew_index $load_indices] text start
    set log [ngspice_run $folder $text]
    set figures [figures $log $load_indices]
    return [arc_records $model $measurements $disables $figures $corner $start $slew_index $load_indices]
}

proc char::run_static {model netlist corner folder} {
    set states [leakage::states $model]
    set paths [balance::paths $model]
    set ports [balance::ports $netlist [dict get $model name]]
    set header [header $corner]
    set netlist [file normalize $netlist]

    file mkdir [file join $folder leakage]
    set text [leakage_deck $model $states $paths $ports $header $netlist $corner]
    set leakage [leakage_records $model $states [balance::figures [ngspice_run [file join $folder leakage] $text]] $corner]

    file mkdir [file join $folder capacitance]
    lassign [capacitance_deck $model $ports $header $netlist $corner] text copies
    set figures [balance::figures [ngspice_run [file join $folder capacitance] $text {{set numdgt=10}}]]
    set capacitance [capacitance_records $model $copies $figures $corner]
    return [dict create leakage $leakage capacitance $capacitance]
}

# MAIN
# One job: a cell at a corner, either one slew of every arc or the static
# figures, in a run folder of its own. The result is a Tcl dict.
proc char::main {arguments} {
    variable root
    if {[llength $arguments] != 4} {
        error "usage: tclsh char/characterise.tcl CELL CORNER SLEW_INDEX|static OUTPUT"
    }
    lassign $arguments cell corner_name part output
    set corner [corner $corner_name]
    set model [balance::load_description $cell [file join $root cells $cell.tcl]]
    set netlist [file join $root build extracted $cell.spice]
    if {![file exists $netlist]} {
        error "no extracted netlist $netlist"
    }
    if {$part ne "static"} {
        slew $part
    }
    set folder [file join $root build char run $corner_name $cell.$part]
    file delete -force $folder
    file mkdir $folder

    set started [clock milliseconds]
    if {$part eq "static"} {
        set result [run_static $model $netlist $corner $folder]
    } else {
        set result [dict create arcs [run_arcs $model $netlist $corner $part $folder]]
    }
    dict set result cell $cell
    dict set result corner $corner_name
    dict set result part $part
    dict set result seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    file mkdir [file dirname $output]
    set channel [open $output.part w]
    puts $channel $result
    close $channel
    file rename -force $output.part $output
}

if {![info exists ::procedures_only]} {
    if {[catch {char::main $::argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
    exit 0
}
