namespace eval balance {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable passes 16                      ;# settling passes of the logic
    variable ramp [expr {0.1e-9 / 0.6}]     ;# 0 to 100% of a 0.1 ns ramp from 20 to 80%
    variable load 9e-15                     ;# on each output, per unit of drive
    variable phase 2e-9                     ;# each input vector ahead of the arc
    variable window 2e-9                    ;# from the arc's input edge to the end of the run
    variable step 1e-12
    variable margin 0.1                     ;# of vdd, for the levels before and after an arc
    variable supplies {VPWR vpwr VPB vpwr VGND 0 VNB 0}
}
source [file join $balance::root geral network.tcl]
source [file join $balance::root bench ngspice.tcl]

# DESCRIPTION
proc balance::load_description {cell path} {
    if {![file exists $path]} {
        error "no description $path"
    }
    set name [uplevel #0 [list source $path]]
    if {$name ne $cell} {
        error "$path describes $name, not $cell"
    }
    return [model $::geral::cells($name)]
}

# The description with what the logic needs: every net in order, the
# stages that drive each net, and the inputs that switch, each as
# {pin complement}
proc balance::model {description} {
    set nets [dict keys [dict get $description pins]]
    set drivers [dict create]
    foreach stage [dict get $description stages] {
        if {[dict get $stage kind] eq "static"} {
            dict set stage tree [geral::network::parse [dict get $stage options pulldown]]
        }
        set net [dict get $stage net]
        dict lappend drivers $net $stage
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    dict set description nets $nets
    dict set description drivers $drivers
    dict set description inputs [inputs $description]
    return $description
}

# LEGAL PAIRS
# A legal expression such as {WE ^ WEB RE ^ REB} or {(WE ^ WEB) & (RE ^ REB)}
# pairs each true input with its complement
proc balance::pairs {description} {
    set text [dict get $description legal]
    set pair {([A-Za-z_]\w*)\s*\^\s*([A-Za-z_]\w*)}
    regsub -all $pair $text {} rest
    if {![regexp {^[\s()&]*$} $rest]} {
        error "legal '$text' is not a set of complement pairs"
    }
    set pins [dict get $description pins]
    set pairs [dict create]
    set named {}
    foreach {match first second} [regexp -all -inline $pair $text] {
        foreach pin [list $first $second] {
            if {![dict exists $pins $pin] || [dict get $pins $pin] ne "input"} {
                error "$pin in legal '$text' is not an input pin"
            }
            if {$pin in $named} {
                error "$pin is in more than one pair of legal '$text'"
            }
            lappend named $pin
        }
        dict set pairs $first $second
    }
    return $pairs
}

proc balance::inputs {description} {
    set pairs [pairs $description]
    set complements [dict values $pairs]
    set inputs {}
    dict for {pin direction} [dict get $description pins] {
        if {$direction ne "input" || $pin in $complements} {
            continue
        }
        set complement {}
        if {[dict exists $pairs $pin]} {
            set complement [dict get $pairs $pin]
        }
        lappend inputs [list $pin $complement]
    }
    return $inputs
}

proc balance::input_name {input} {
    return [join [lsearch -all -inline -not $input {}] /]
}

# LOGIC
# Levels are 0, 1 and X. A stage drives its net to a level or leaves it
# (off), and a net that no stage drives keeps its level.
proc balance::level {values net} {
    switch -- $net {
        VPWR - VPB {return 1}
        VGND - VNB {return 0}
    }
    return [dict get $values $net]
}

proc balance::invert {value} {
    return [dict get {0 1 1 0 X X} $value]
}

proc balance::conducts {tree values} {
    if {[lindex $tree 0] eq "leaf"} {
        return [level $values [lindex $tree 1]]
    }
    set decisive [expr {[lindex $tree 0] eq "series" ? 0 : 1}]
    set result [expr {1 - $decisive}]
    foreach child [lindex $tree 1] {
        set value [conducts $child $values]
        if {$value eq $decisive} {
            return $decisive
        }
        if {$value eq "X"} {
            set result X
        }
    }
    return $result
}

proc balance::switched {on off value} {
    if {$on eq 1 && $off eq 0} {
        return $value
    }
    if {$on eq 0 || $off eq 1} {
        return off
    }
    return X
}

proc balance::drive {stage values} {
    set options [dict get $stage options]
    switch -- [dict get $stage kind] {
        static {
            return [invert [conducts [dict get $stage tree] $values]]
        }
        tristate {
            return [switched [level $values [dict get $options enable]] \
                [level $values [dict get $options enable_bar]] \
                [invert [level $values [dict get $options data]]]]
        }
        tgate {
            return [switched [level $values [dict get $options select]] \
                [level $values [dict get $options select_bar]] \
                [level $values [dict get $options input]]]
        }
        pair {
            set gates [level $values [dict get $options pullup]][level $values [dict get $options pulldown]]
            if {[dict exists {00 1 11 0 10 off} $gates]} {
                return [dict get {00 1 11 0 10 off} $gates]
            }
            return X
        }
        tie {
            return [expr {[dict get $options rail] eq "VPWR" ? 1 : 0}]
        }
    }
    error "unknown stage kind [dict get $stage kind]"
}

# Nets are visited in the order of their first stage, each with the levels
# that earlier nets already took in the same pass. Fixed nets keep their
# levels, so that a stored value can reach the rest of its loop first.
proc balance::settle {model values {fixed {}}} {
    variable passes
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set changed 0
        dict for {net stages} [dict get $model drivers] {
            if {$net in $fixed} {
                continue
            }
            set drives {}
            foreach stage $stages {
                set value [drive $stage $values]
                if {$value ne "off" && $value ni $drives} {
                    lappend drives $value
                }
            }
            if {$drives eq {}} {
                continue
            }
            set value [expr {[llength $drives] == 1 ? [lindex $drives 0] : "X"}]
            if {$value ne [dict get $values $net]} {
                dict set values $net $value
                set changed 1
            }
        }
        if {!$changed} {
            return $values
        }
    }
    error "the logic of [dict get $model name] does not settle within $passes passes"
}

proc balance::unknown {model} {
    set values [dict create]
    foreach net [dict get $model nets] {
        dict set values $net X
    }
    return $values
}

proc balance::apply {model vector values} {
    foreach input [dict get $model inputs] bit $vector {
        lassign $input pin complement
        dict set values $pin $bit
        if {$complement ne {}} {
            dict set values $complement [expr {1 - $bit}]
        }
    }
    return $values
}

# The settled state from an input vector, with the seeded nets set first
# and the stored ones held while the rest of their loops follows
proc balance::seeded_state {model vector nets bits stored} {
    set values [unknown $model]
    foreach net $nets bit $bits {
        dict set values $net $bit
    }
    set values [settle $model [apply $model $vector $values] $stored]
    return [settle $model $values]
}

proc balance::state_key {model values} {
    return [join [lmap net [dict get $model nets] {dict get $values $net}] {}]
}

proc balance::vectors {count} {
    set vectors {}
    for {set number 0} {$number < (1 << $count)} {incr number} {
        set vector {}
        for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
            lappend vector [expr {($number >> $bit) & 1}]
        }
        lappend vectors $vector
    }
    return $vectors
}

# STORED AND HELD NETS
# A net that reaches itself through the stages is in a storage loop, and
# the first of each loop carries the stored value. A net outside the loops
# whose every driver can turn off (a floating three-state output) is held.
proc balance::reach {reads net} {
    set reached {}
    set stack [list $net]
    while {$stack ne {}} {
        set stack [lassign $stack current]
        if {![dict exists $reads $current]} {
            continue
        }
        foreach next [dict get $reads $current] {
            if {$next ni $reached} {
                lappend reached $next
                lappend stack $next
            }
        }
    }
    return $reached
}

proc balance::storage {model} {
    set reads [dict create]
    dict for {net stages} [dict get $model drivers] {
        set inputs {}
        foreach stage $stages {
            lappend inputs {*}[geral::network::stage_inputs $stage]
        }
        dict set reads $net [lsort -unique $inputs]
    }

    set stored {}
    set looped {}
    foreach net [dict keys $reads] {
        if {$net in $looped || $net ni [reach $reads $net]} {
            continue
        }
        lappend stored $net
        foreach other [reach $reads $net] {
            if {$net in [reach $reads $other]} {
                lappend looped $other
            }
        }
    }

    set held {}
    dict for {net stages} [dict get $model drivers] {
        if {$net in $looped} {
            continue
        }
        set kinds [lsort -unique [lmap stage $stages {dict get $stage kind}]]
        if {[llength [lsearch -all -inline -not -regexp $kinds {^(tristate|tgate|pair)$}]] == 0} {
            lappend held $net
        }
    }
    return [list $stored $held]
}

# ARCS
# Every side state (the other inputs, the stored values and the levels
# left on held nets) is settled with the input at each level, and the
# input is toggled. Each output that changes between known levels makes
# an edge of that input's arc. Side states that settle alike are measured
# once.
proc balance::measurements {model} {
    lassign [storage $model] stored held
    set seeded [concat $stored $held]
    set inputs [dict get $model inputs]
    set outputs {}
    dict for {pin direction} [dict get $model pins] {
        if {$direction eq "output"} {
            lappend outputs $pin
        }
    }

    set found {}
    set seen [dict create]
    foreach index [geral::network::indices [llength $inputs]] {
        foreach vector [vectors [llength $inputs]] {
            foreach seed [vectors [llength $seeded]] {
                set before [seeded_state $model $vector $seeded $seed $stored]
                set flipped [lreplace $vector $index $index [expr {1 - [lindex $vector $index]}]]
                set after [settle $model [apply $model $flipped $before]]

                set key $index/[state_key $model $before]
                if {[dict exists $seen $key]} {
                    continue
                }
                dict set seen $key 1
                foreach state [list $before $after] {
                    foreach net [dict get $model nets] {
                        if {[dict get $state $net] eq "X"} {
                            error "net $net of [dict get $model name] is unknown in a legal state:\
                                [side_text $model $index $state $seeded]"
                        }
                    }
                }

                set edges {}
                foreach output $outputs {
                    if {[dict get $before $output] ne [dict get $after $output]} {
                        lappend edges [list $output [expr {[dict get $after $output] ? "rise" : "fall"}]]
                    }
                }
                if {$edges ne {}} {
                    lappend found [dict create input $index start [lindex $vector $index] \
                        vector $vector state $before edges $edges side [side_text $model $index $before $seeded]]
                }
            }
        }
    }
    return $found
}

proc balance::side_text {model index values seeded} {
    set parts {}
    foreach input [dict get $model inputs] position [geral::network::indices [llength [dict get $model inputs]]] {
        if {$position != $index} {
            lappend parts "[lindex $input 0] [dict get $values [lindex $input 0]]"
        }
    }
    foreach net $seeded {
        lappend parts "$net [dict get $values $net]"
    }
    if {$parts eq {}} {
        return "no side inputs"
    }
    return [join $parts {, }]
}

# PREPARATION
# The shortest series of input vectors from power-up that leaves the cell
# in each settled state. The first vector is the operating point, when
# every net is unknown, and each later vector changes one input only, so
# that no data input moves as a latch closes.
proc balance::paths {model} {
    set count [llength [dict get $model inputs]]
    set paths [dict create]
    set queue {}
    foreach vector [vectors $count] {
        set state [settle $model [apply $model $vector [unknown $model]]]
        set key [state_key $model $state]
        if {![dict exists $paths $key]} {
            dict set paths $key [list $vector]
            lappend queue [list $state $vector [list $vector]]
        }
    }
    while {$queue ne {}} {
        set queue [lassign $queue entry]
        lassign $entry state vector path
        foreach index [geral::network::indices $count] {
            set next [lreplace $vector $index $index [expr {1 - [lindex $vector $index]}]]
            set reached [settle $model [apply $model $next $state]]
            set key [state_key $model $reached]
            if {![dict exists $paths $key]} {
                dict set paths $key [concat $path [list $next]]
                lappend queue [list $reached $next [concat $path [list $next]]]
            }
        }
    }
    return $paths
}

# NETLIST
proc balance::ports {path cell} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            return [lsearch -all -inline -not -regexp [lrange $words 2 end] =]
        }
    }
    error "$path has no .subckt $cell"
}

proc balance::connections {model ports instance} {
    variable supplies
    set pins [dict get $model pins]
    foreach pin [dict keys $pins] {
        if {$pin ni $ports} {
            error "the .subckt of [dict get $model name] has no port $pin"
        }
    }
    set nodes {}
    foreach port $ports {
        if {[dict exists $supplies $port]} {
            lappend nodes [dict get $supplies $port]
        } elseif {[dict exists $pins $port]} {
            lappend nodes ${instance}_$port
        } else {
            error "port $port of [dict get $model name] is neither a pin nor a supply"
        }
    }
    return $nodes
}

# DECK
# One copy of the cell for each measurement, all in one transient. Each
# copy steps through its own input vectors, one a phase, and every copy
# toggles its input at the same time, after the longest preparation.
proc balance::number {value} {
    return [format %.9g $value]
}

proc balance::deck {model measurements paths ports header netlist corner vdd} {
    variable ramp
    variable load
    variable phase
    variable window
    variable step

    set cell [dict get $model name]
    set inputs [dict get $model inputs]
    set sequences {}
    set longest 0
    foreach measurement $measurements {
        set key [state_key $model [dict get $measurement state]]
        if {![dict exists $paths $key]} {
            error "no input sequence from power-up reaches the state of [input_name [lindex $inputs [dict get $measurement input]]]\
                ([dict get $measurement side])"
        }
        set sequence [dict get $paths $key]
        lappend sequences $sequence
        set longest [expr {max($longest, [llength $sequence])}]
    }
    set start [expr {$longest * $phase}]
    set stop [expr {$start + $window}]
    set half [expr {$vdd / 2.0}]

    set lines [list "balance_$cell: rise and fall delay of every arc at $corner" \
        ".include $header" ".include $netlist" "" "vpwr vpwr 0 [number $vdd]"]
    set measures {}
    foreach measurement $measurements sequence $sequences number [geral::network::indices [llength $measurements]] {
        incr number
        set instance k$number
        set index [dict get $measurement input]
        set input [lindex $inputs $index]
        set vector [dict get $measurement vector]
        set flipped [lreplace $vector $index $index [expr {1 - [lindex $vector $index]}]]
        set steps [concat [lrepeat [expr {$longest - [llength $sequence]}] [lindex $sequence 0]] $sequence [list $flipped]]

        lappend lines "" "* [input_name $input] [expr {[lindex $vector $index] ? "falling" : "rising"}] ([dict get $measurement side])"
        foreach other $inputs position [geral::network::indices [llength $inputs]] {
            lassign $other pin complement
            set levels [lmap entry $steps {lindex $entry $position}]
            lappend lines "v${instance}_$pin ${instance}_$pin 0 pwl([waveform $levels $vdd 0])"
            if {$complement ne {}} {
                lappend lines "v${instance}_$complement ${instance}_$complement 0 pwl([waveform $levels $vdd 1])"
            }
        }
        lappend lines "x$instance [connections $model $ports $instance] $cell"

        set edge [expr {[lindex $vector $index] ? "fall" : "rise"}]
        set count 0
        dict for {pin direction} [dict get $model pins] {
            if {$direction eq "output"} {
                lappend lines "c${instance}_$pin ${instance}_$pin 0 [number [expr {$load * [dict get $model drive]}]]"
            }
        }
        foreach entry [dict get $measurement edges] {
            lassign $entry output outputEdge
            set name ${number}_[incr count]
            lappend measures \
                ".meas tran delay_$name trig v(${instance}_[lindex $input 0]) val=[number $half] td=[number $start] $edge=1\
                    targ v(${instance}_$output) val=[number $half] td=[number $start] $outputEdge=1" \
                ".meas tran before_$name find v(${instance}_$output) at=[number $start]" \
                ".meas tran after_$name find v(${instance}_$output) at=[number $stop]"
        }
    }
    lappend lines "" ".tran [number $step] [number $stop] 0 [number $step]" {*}$measures ".end"
    return [list [join $lines \n] $start $stop]
}

proc balance::waveform {levels vdd inverted {length {}}} {
    variable phase
    variable ramp
    if {$length eq {}} {
        set length $phase
    }
    set levels [lmap level $levels {expr {$inverted ? 1 - $level : $level}}]
    set points [list 0 [number [expr {[lindex $levels 0] * $vdd}]]]
    foreach previous [lrange $levels 0 end-1] level [lrange $levels 1 end] index [geral::network::indices [llength $levels]] {
        if {$level == $previous} {
            continue
        }
        set time [expr {($index + 1) * $length}]
        lappend points [number $time] [number [expr {$previous * $vdd}]] \
            [number [expr {$time + $ramp}]] [number [expr {$level * $vdd}]]
    }
    return [join $points]
}

# RUN
# numdgt keeps the measured times to the 0.02 ps that the checks allow
proc balance::simulate {folder deck} {
    return [ngspice_run $folder $deck {{set numdgt=10}}]
}

# One measure into the figures, as name -> {value targ trig}; a timed
# measure must carry its targ and trig times
proc balance::add_measure {figuresVar name value rest line timed} {
    upvar 1 $figuresVar figures
    if {![string is double -strict $value]} {
        error "the measure $name is not a number: $line"
    }
    set targ {}
    set trig {}
    if {$timed} {
        if {![regexp {^\s+targ=\s*(\S+)\s+trig=\s*(\S+)\s*$} $rest -> targ trig] \
                || ![string is double -strict $targ] || ![string is double -strict $trig]} {
            error "the measure $name has no targ and trig times: $line"
        }
    }
    if {[dict exists $figures $name]} {
        error "the measure $name is printed twice"
    }
    dict set figures $name [list $value $targ $trig]
}

# Every measure under the heading, as name -> {value targ trig}
proc balance::figures {text} {
    set figures [dict create]
    set inside 0
    set heading 0
    foreach line [split $text \n] {
        if {[regexp {^\s*Measurements for Transient Analysis} $line]} {
            set inside 1
            set heading 1
            continue
        }
        if {[regexp {^\s*Total analysis time} $line]} {
            set inside 0
        }
        if {!$inside || [string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s+=\s+(\S+)(.*)$} $line -> name value rest]} {
            error "garbled line among the measures: $line"
        }
        set name [string tolower $name]
        add_measure figures $name $value $rest $line [string match delay_* $name]
    }
    if {!$heading} {
        error "ngspice printed no measurements"
    }
    return $figures
}

proc balance::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "ngspice printed no $name"
    }
    return [dict get $figures $name]
}

# DELAYS
# Each delay must start on the input ramp and end inside the window, and
# the output must sit at its rail before the arc and after it.
proc balance::delays {model measurements figures start vdd} {
    variable ramp
    variable window
    variable margin
    set inputs [dict get $model inputs]
    set records {}
    foreach measurement $measurements number [geral::network::indices [llength $measurements]] {
        incr number
        set count 0
        foreach entry [dict get $measurement edges] {
            lassign $entry output edge
            set name ${number}_[incr count]
            set input [input_name [lindex $inputs [dict get $measurement input]]]
            set where "$input -> $output $edge ([dict get $measurement side])"
            lassign [figure $figures delay_$name] delay targ trig
            if {$trig < $start || $trig > $start + $ramp} {
                error "the input of $where crosses half vdd at $trig s, off its ramp"
            }
            if {$targ - $start > $window} {
                error "the output of $where crosses half vdd at $targ s, past the window of [number $window] s"
            }
            # ngspice prints seven digits, which past 10 ns is 0.01 ps
            if {$delay <= 0 || abs($delay - ($targ - $trig)) > 2e-14} {
                error "the delay of $where is $delay s, which its trig and targ times do not give"
            }
            set levels [dict create before [expr {$edge eq "rise" ? 0 : $vdd}] after [expr {$edge eq "rise" ? $vdd : 0}]]
            dict for {moment level} $levels {
                set value [lindex [figure $figures ${moment}_$name] 0]
                if {abs($value - $level) > $margin * $vdd} {
                    error "the output of $where is at $value V $moment the arc, not at [number $level] V"
                }
            }
            lappend records [dict create input $input output $output edge $edge delay $delay side [dict get $measurement side]]
        }
    }
    return $records
}

# The slowest side state of each edge, and each arc's ratio, the larger of
# rise over fall and fall over rise
proc balance::ratios {records} {
    set arcs [dict create]
    foreach record $records {
        set key [list [dict get $record input] [dict get $record output]]
        set edge [dict get $record edge]
        if {![dict exists $arcs $key $edge] || [dict get $record delay] > [dict get $arcs $key $edge delay]} {
            dict set arcs $key $edge $record
        }
    }
    set ratios {}
    dict for {key edges} $arcs {
        lassign $key input output
        foreach edge {rise fall} {
            if {![dict exists $edges $edge]} {
                error "arc $input -> $output has no $edge, so it has no ratio"
            }
        }
        set rise [dict get $edges rise delay]
        set fall [dict get $edges fall delay]
        if {$rise >= $fall} {
            set ratio [expr {$rise / $fall}]
            set heavier "rise over fall"
        } else {
            set ratio [expr {$fall / $rise}]
            set heavier "fall over rise"
        }
        lappend ratios [dict create input $input output $output ratio $ratio heavier $heavier \
            rise $rise rise_side [dict get $edges rise side] fall $fall fall_side [dict get $edges fall side]]
    }
    if {$ratios eq {}} {
        error "no arc was measured"
    }
    return $ratios
}

proc balance::worst {ratios} {
    set worst [lindex $ratios 0]
    foreach arc $ratios {
        if {[dict get $arc ratio] > [dict get $worst ratio]} {
            set worst $arc
        }
    }
    return $worst
}

proc balance::arc_text {arc} {
    return [format "%s -> %s: rise %.2f ps (%s), fall %.2f ps (%s), ratio %.4f %s" \
        [dict get $arc input] [dict get $arc output] \
        [expr {[dict get $arc rise] * 1e12}] [dict get $arc rise_side] \
        [expr {[dict get $arc fall] * 1e12}] [dict get $arc fall_side] \
        [dict get $arc ratio] [dict get $arc heavier]]
}

# Three-state outputs: the enable arc must be among the measured ones, and
# the disable arc is named as left out
proc balance::three_state_notes {model measurements} {
    set three_state [dict get $model three_state]
    if {$three_state eq {}} {
        return {}
    }
    set pin [dict get $three_state pin]
    set enables [list [dict get $three_state enable] [dict get $three_state enable_bar]]
    set found 0
    foreach measurement $measurements {
        set input [lindex [dict get $model inputs] [dict get $measurement input]]
        if {[lindex $input 0] in $enables && $pin in [lmap edge [dict get $measurement edges] {lindex $edge 0}]} {
            set name [input_name $input]
            set found 1
        }
    }
    if {!$found} {
        error "no enable arc to the three-state output $pin was found"
    }
    return [list "$name -> $pin disable: left out, because $pin floats and has no rise or fall"]
}

# MAIN
proc balance::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# What signoff gives a command bench: header, netlist, run folder, corner,
# vdd and temperature
proc balance::run_settings {} {
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set folder [setting SIGNOFF_DIR]
    set corner [setting SIGNOFF_CORNER]
    set vdd [setting SIGNOFF_VDD]
    set temp [setting SIGNOFF_TEMP]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD '$vdd' is not a supply"
    }
    foreach file [list $header $netlist] {
        if {![file exists $file]} {
            error "no file $file"
        }
    }
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    return [list $header $netlist $folder $corner $vdd $temp]
}

proc balance::main {arguments} {
    variable root
    variable load
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: tclsh bench/balance.tcl CELL ?DESCRIPTION?"
    }
    lassign $arguments cell path
    if {$path eq {}} {
        set path [file join $root cells $cell.tcl]
    }
    lassign [run_settings] header netlist folder corner vdd temp

    set model [load_description $cell $path]
    set measurements [measurements $model]
    set notes [three_state_notes $model $measurements]
    set ports [ports $netlist $cell]
    lassign [deck $model $measurements [paths $model] $ports [file normalize $header] [file normalize $netlist] \
        $corner $vdd] text start

    set figures [figures [simulate $folder $text]]
    set ratios [ratios [delays $model $measurements $figures $start $vdd]]

    set outputs [lmap {pin direction} [dict get $model pins] {expr {$direction eq "output" ? $pin : [continue]}}]
    puts "$cell at $corner ($vdd V, $temp C): 0.1 ns input ramps from 20 to 80%,\
        [number [expr {$load * [dict get $model drive] * 1e15}]] fF on [join $outputs {, }],\
        [llength $measurements] copies in one transient"
    foreach arc $ratios {
        puts [arc_text $arc]
    }
    foreach note $notes {
        puts $note
    }
    puts [format "imbalance = %.4f" [dict get [worst $ratios] ratio]]
}

# A test sets ::procedures_only before it sources this file
if {![info exists ::procedures_only]} {
    if {[catch {balance::main $::argv} message]} {
        puts stderr "balance: $message"
        exit 1
    }
    exit 0
}
