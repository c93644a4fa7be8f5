namespace eval leakage {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable phase 10e-9                    ;# each input vector of a state's preparation
    variable from 50e-3                     ;# averaging window, long after every node settles
    variable to 100e-3
    variable step 1e-3                      ;# largest time step in the window
    variable margin 0.1                     ;# of vdd, for every level that a state holds

    # The kit cells that each cell replaces, with their pins on the cell's
    # nets. A net that the cell has only inside (q) joins the kit cells to
    # each other. ebufn is a buffer, not an inverter, so where it drives Z,
    # Z follows the stored q rather than the cell's !q.
    variable kits {
        geral_latbit_1 {
            cells {sky130_fd_sc_hd__dlxtp_1 {D D GATE WE Q Q}}
        }
        geral_latrd_1 {
            cells {
                sky130_fd_sc_hd__dlxtp_1 {D D GATE WE Q q}
                sky130_fd_sc_hd__ebufn_1 {A q TE_B REB Z Z}
            }
            follows {Z q}
        }
        geral_rdrv_4 {
            cells {sky130_fd_sc_hd__ebufn_4 {A A TE_B REB Z Z}}
            follows {Z A}
        }
        geral_camx_1 {
            cells {
                sky130_fd_sc_hd__dlxtp_1 {D D GATE WE Q q}
                sky130_fd_sc_hd__xnor2_1 {A q B SL Y MATCH}
            }
        }
    }
}
# The balance bench lends its description model; its main must not run
set leakage::alone [expr {![info exists ::procedures_only]}]
set ::procedures_only 1
source [file join $leakage::root bench balance.tcl]
if {$leakage::alone} {
    unset ::procedures_only
}

# HELD STATES
# Every legal input vector with every stored value. A three-state output
# that its drivers leave off is held at each rail by a source, as another
# driver on the bitline would hold it.
proc leakage::outputs {model} {
    return [lmap {pin direction} [dict get $model pins] {expr {$direction eq "output" ? $pin : [continue]}}]
}

proc leakage::off {model values net} {
    foreach stage [dict get $model drivers $net] {
        if {[balance::drive $stage $values] ne "off"} {
            return 0
        }
    }
    return 1
}

proc leakage::states {model} {
    lassign [balance::storage $model] stored held
    set outputs [outputs $model]
    set inputs [dict get $model inputs]
    set states {}
    set seen [dict create]
    foreach vector [balance::vectors [llength $inputs]] {
        foreach seed [balance::vectors [llength $stored]] {
            set values [balance::seeded_state $model $vector $stored $seed $stored]

            set floating [lmap net $held {expr {[off $model $values $net] ? $net : [continue]}}]
            foreach net $floating {
                if {$net ni $outputs} {
                    error "net $net of [dict get $model name] floats in a legal state:\
                        [text $model $vector $values $stored {}]"
                }
            }
            foreach levels [balance::vectors [llength $floating]] {
                set state $values
                set sources [dict create]
                foreach net $floating level $levels {
                    dict set state $net $level
                    dict set sources $net $level
                }
                foreach net [dict get $model nets] {
                    if {[dict get $state $net] eq "X"} {
                        error "net $net of [dict get $model name] is unknown in a legal state:\
                            [text $model $vector $state $stored $sources]"
                    }
                }
                set key [balance::state_key $model $state]
                if {[dict exists $seen $key]} {
                    continue
                }
                dict set seen $key 1
                lappend states [dict create vector $vector values $state sources $sources \
                    text [text $model $vector $state $stored $sources]]
            }
        }
    }
    return $states
}

proc leakage::text {model vector values stored sources} {
    set parts {}
    foreach input [dict get $model inputs] bit $vector {
        lappend parts "[lindex $input 0] $bit"
    }
    foreach net $stored {
        lappend parts "$net [dict get $values $net]"
    }
    dict for {net level} $sources {
        lappend parts "$net held [expr {$level ? "high" : "low"}]"
    }
    return [join $parts {, }]
}

# PREPARATION
# The shortest input sequence from power-up that settles in the state,
# with the held outputs left out of the match because their sources set
# them
proc leakage::masked {model key sources} {
    set nets [dict get $model nets]
    foreach net [dict keys $sources] {
        set position [lsearch -exact $nets $net]
        set key [string replace $key $position $position -]
    }
    return $key
}

proc leakage::preparation {model paths state} {
    set sources [dict get $state sources]
    set wanted [masked $model [balance::state_key $model [dict get $state values]] $sources]
    set best {}
    dict for {key path} $paths {
        if {[masked $model $key $sources] eq $wanted && ($best eq {} || [llength $path] < [llength $best])} {
            set best $path
        }
    }
    if {$best eq {}} {
        error "no input sequence from power-up reaches the state [dict get $state text]"
    }
    return $best
}

# NETLIST
proc leakage::kit_cells {cell} {
    variable kits
    if {![dict exists $kits $cell cells]} {
        error "no kit cells are named for $cell"
    }
    return [dict get $kits $cell cells]
}

# The net whose level a kit net takes where no source holds it
proc leakage::kit_level {cell net} {
    variable kits
    if {[dict exists $kits $cell follows $net]} {
        return [dict get $kits $cell follows $net]
    }
    return $net
}

# Each port of a copy: supplies to its own source, inputs to the state's
# sources, and other nets to nodes of the copy
proc leakage::nodes {ports pins prefix supply source} {
    set nodes {}
    foreach port $ports {
        switch -- $port {
            VPWR - VPB {lappend nodes $supply}
            VGND - VNB {lappend nodes 0}
            default {
                if {![dict exists $pins $port]} {
                    error "port $port is neither a pin nor a supply"
                }
                set net [dict get $pins $port]
                lappend nodes [expr {[dict exists $source $net] ? [dict get $source $net] : "${prefix}_$net"}]
            }
        }
    }
    return $nodes
}

# DECK
# Two copies for each state, the cell and its kit cells, fed from the same
# input sources, each with a supply source of its own. A held output has a
# source on each copy.
proc leakage::deck {model states paths netlist header corner vdd} {
    variable phase
    variable from
    variable to
    variable step

    set cell [dict get $model name]
    set inputs [dict get $model inputs]
    set kit [kit_cells $cell]
    set sequences [lmap state $states {preparation $model $paths $state}]
    set longest [tcl::mathfunc::max {*}[lmap sequence $sequences {llength $sequence}]]
    if {$longest * $phase >= $from} {
        error "the preparation of [expr {$longest * $phase}] s reaches into the window from [balance::number $from] s"
    }

    set pins [dict create]
    foreach pin [dict keys [dict get $model pins]] {
        dict set pins $pin $pin
    }
    set ports [balance::ports $netlist $cell]
    foreach pin [dict keys $pins] {
        if {$pin ni $ports} {
            error "the .subckt of $cell has no port $pin"
        }
    }
    set kitPorts [dict create]
    dict for {name mapping} $kit {
        set known [balance::ports $netlist $name]
        dict for {port net} $mapping {
            if {$port ni $known} {
                error "the .subckt of $name has no port $port"
            }
        }
        dict set kitPorts $name $known
    }

    set lines [list "leakage_$cell: supply current of every held state at $corner, with [join [dict keys $kit] { and }]" \
        ".include $header" ".include $netlist" "" \
        "* Within 1 pA the default gmin and abstol would set the figures" \
        ".option gmin=1e-15 abstol=1e-15"]
    set measures {}
    foreach state $states sequence $sequences number [geral::network::indices [llength $states]] {
        incr number
        set sources [dict get $state sources]
        set steps [concat [lrepeat [expr {$longest - [llength $sequence]}] [lindex $sequence 0]] $sequence]
        lappend lines "" "* [dict get $state text]"

        set source [dict create]
        foreach input $inputs position [geral::network::indices [llength $inputs]] {
            set levels [lmap entry $steps {lindex $entry $position}]
            foreach pin $input inverted {0 1} {
                if {$pin eq {}} {
                    continue
                }
                lappend lines "vs${number}_$pin s${number}_$pin 0 pwl([balance::waveform $levels $vdd $inverted $phase])"
                dict set source $pin s${number}_$pin
            }
        }

        foreach {copy prefix} {geral g kit k} {
            lappend lines "v$prefix$number $prefix${number}_vpwr 0 [balance::number $vdd]"
            set current "i(v$prefix$number)"
            dict for {net level} $sources {
                lappend lines "v$prefix${number}_$net $prefix${number}_$net 0 [balance::number [expr {$level * $vdd}]]"
                if {$level} {
                    append current " + i(v$prefix${number}_$net)"
                }
            }
            if {$copy eq "geral"} {
                lappend lines "x$prefix$number [nodes $ports $pins $prefix$number $prefix${number}_vpwr $source] $cell"
            } else {
                set index 0
                dict for {name mapping} $kit {
                    lappend lines "x$prefix${number}_[incr index]\
                        [nodes [dict get $kitPorts $name] $mapping $prefix$number $prefix${number}_vpwr $source] $name"
                }
            }
            lappend measures ".meas tran ${copy}_$number avg par('-1e12*($current)')\
                from=[balance::number $from] to=[balance::number $to]"
        }

        set points [probes $model $kit $number]
        foreach probe $points index [geral::network::indices [llength $points]] {
            lappend measures ".meas tran level_${number}_$index find v([lindex $probe 2]) at=[balance::number $to]"
        }
    }
    lappend lines "" ".tran [balance::number $phase] [balance::number $to] 0 [balance::number $step]" {*}$measures ".end"
    return [join $lines \n]
}

# LEVELS
# Every net of the cell that no input source drives is read at the end of
# the window, inside the cell copy, and so are the kit cells' nets. Each
# probe is {copy net node}.
proc leakage::probes {model kit number} {
    set driven [concat {*}[dict get $model inputs]]
    set probes {}
    foreach net [dict get $model nets] {
        if {$net in $driven} {
            continue
        }
        if {[dict exists [dict get $model pins] $net]} {
            lappend probes [list cell $net g${number}_$net]
        } else {
            lappend probes [list cell $net xg$number.$net]
        }
    }
    set nets {}
    dict for {name mapping} $kit {
        dict for {port net} $mapping {
            if {$net ni $driven && $net ni $nets} {
                lappend nets $net
                lappend probes [list "kit cells" $net k${number}_$net]
            }
        }
    }
    return $probes
}

# Each probe must sit within the margin of the level that the logic gives
# its net
proc leakage::check_levels {model states figures vdd} {
    variable margin
    set kit [kit_cells [dict get $model name]]
    foreach state $states number [geral::network::indices [llength $states]] {
        incr number
        set points [probes $model $kit $number]
        foreach probe $points index [geral::network::indices [llength $points]] {
            lassign $probe copy net
            if {$copy ne "cell" && ![dict exists $state sources $net]} {
                set net [kit_level [dict get $model name] $net]
            }
            set expected [expr {[dict get $state values $net] * $vdd}]
            set value [lindex [balance::figure $figures level_${number}_$index] 0]
            if {abs($value - $expected) > $margin * $vdd} {
                error "the $copy left $net at [balance::number $value] V, not [balance::number $expected] V,\
                    in the state [dict get $state text]"
            }
        }
    }
}

# CURRENTS
proc leakage::currents {states figures} {
    set records {}
    foreach state $states number [geral::network::indices [llength $states]] {
        incr number
        set record [dict create text [dict get $state text]]
        foreach copy {geral kit} {
            set value [lindex [balance::figure $figures ${copy}_$number] 0]
            if {$value <= 0} {
                error "the $copy copy draws $value pA in the state [dict get $state text]"
            }
            dict set record $copy $value
        }
        lappend records $record
    }
    if {$records eq {}} {
        error "no held state was measured"
    }
    return $records
}

proc leakage::worst {records copy} {
    set worst [lindex $records 0]
    foreach record $records {
        if {[dict get $record $copy] > [dict get $worst $copy]} {
            set worst $record
        }
    }
    return $worst
}

# MAIN
proc leakage::main {arguments} {
    variable root
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: tclsh bench/leakage.tcl CELL ?DESCRIPTION?"
    }
    lassign $arguments cell path
    if {$path eq {}} {
        set path [file join $root cells $cell.tcl]
    }
    lassign [balance::run_settings] header netlist folder corner vdd temp

    set model [balance::load_description $cell $path]
    set states [states $model]
    set text [deck $model $states [balance::paths $model] [file normalize $netlist] [file normalize $header] $corner $vdd]
    set figures [balance::figures [ngspice_run $folder $text]]
    check_levels $model $states $figures $vdd
    set records [currents $states $figures]

    puts "$cell at $corner ($vdd V, $temp C): [llength $states] held states, with\
        [join [dict keys [kit_cells $cell]] { and }] in the same states, in pA"
    foreach record $records {
        puts [format "%s: %.4g, kit %.4g" [dict get $record text] [dict get $record geral] [dict get $record kit]]
    }
    set worst [worst $records geral]
    set kitWorst [worst $records kit]
    puts "worst state: [dict get $worst text]"
    puts "kit worst state: [dict get $kitWorst text]"
    puts [format "worst = %.6g" [dict get $worst geral]]
    puts [format "kit_worst = %.6g" [dict get $kitWorst kit]]
    puts [format "ratio = %.6g" [expr {[dict get $worst geral] / [dict get $kitWorst kit]}]]
}

# A test sets ::procedures_only before it sources this file
if {![info exists ::procedures_only]} {
    if {[catch {leakage::main $::argv} message]} {
        puts stderr "leakage: $message"
        exit 1
    }
    exit 0
}
