namespace eval geral::network {
    variable kinds {static tristate tgate pair tie}
    variable directions {input output}
    variable rails {VGND VPWR VNB VPB}
    variable fields {
        latch {enable enable_bar data}
        three_state {pin enable enable_bar}
    }
    # Options each kind takes
    variable options {
        static {pulldown size wn wp ln lp stacks series order}
        tristate {data enable enable_bar size wn wp ln lp stacks series}
        tgate {input select select_bar size wn wp ln lp}
        pair {pullup pulldown size wn wp ln lp}
        tie {rail}
    }
}

# EXPRESSIONS
# Pull-down expressions: '*' puts devices in series, '+' in parallel.
# A tree is {leaf NAME}, {series CHILDREN} or {parallel CHILDREN}.

proc geral::network::tokens {text} {
    set tokens {}
    set rest [string trim $text]
    while {$rest ne ""} {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $rest -> name rest]} {
            lappend tokens $name
        } elseif {[regexp {^([*+()])(.*)$} $rest -> symbol rest]} {
            lappend tokens $symbol
        } else {
            error "garbled expression '$text' at '$rest'"
        }
        set rest [string trimleft $rest]
    }
    if {$tokens eq {}} {
        error "empty expression"
    }
    return $tokens
}

proc geral::network::parse {text} {
    set tokens [tokens $text]
    set position 0
    set tree [ParseSum $text $tokens position]
    if {$position != [llength $tokens]} {
        error "garbled expression '$text' at token '[lindex $tokens $position]'"
    }
    return $tree
}

proc geral::network::ParseSum {text tokens positionVar} {
    upvar 1 $positionVar position
    set children [list [ParseProduct $text $tokens position]]
    while {[lindex $tokens $position] eq "+"} {
        incr position
        lappend children [ParseProduct $text $tokens position]
    }
    return [Group parallel $children]
}

proc geral::network::ParseProduct {text tokens positionVar} {
    upvar 1 $positionVar position
    set children [list [ParseFactor $text $tokens position]]
    while {[lindex $tokens $position] eq "*"} {
        incr position
        lappend children [ParseFactor $text $tokens position]
    }
    return [Group series $children]
}

proc geral::network::ParseFactor {text tokens positionVar} {
    upvar 1 $positionVar position
    set token [lindex $tokens $position]
    if {$token eq "("} {
        incr position
        set tree [ParseSum $text $tokens position]
        if {[lindex $tokens $position] ne ")"} {
            error "garbled expression '$text': missing ')'"
        }
        incr position
        return $tree
    }
    if {[regexp {^[A-Za-z_]} $token]} {
        incr position
        return [list leaf $token]
    }
    if {$token eq ""} {
        error "garbled expression '$text': ends early"
    }
    error "garbled expression '$text' at token '$token'"
}

proc geral::network::Group {kind children} {
    if {[llength $children] == 1} {
        return [lindex $children 0]
    }
    set flat {}
    foreach child $children {
        if {[lindex $child 0] eq $kind} {
            lappend flat {*}[lindex $child 1]
        } else {
            lappend flat $child
        }
    }
    return [list $kind $flat]
}

proc geral::network::leaves {tree} {
    if {[lindex $tree 0] eq "leaf"} {
        return [list [lindex $tree 1]]
    }
    set names {}
    foreach child [lindex $tree 1] {
        lappend names {*}[leaves $child]
    }
    return $names
}

# DUAL GRAPH
# Each enclosed region of the planar pull-down graph becomes a node and
# each device an edge across its own. For a series-parallel network this
# turns every series group into a parallel one and the reverse, with the
# inputs unchanged.

proc geral::network::dual {tree} {
    switch -- [lindex $tree 0] {
        leaf {return $tree}
        series {set kind parallel}
        parallel {set kind series}
    }
    set children {}
    foreach child [lindex $tree 1] {
        lappend children [dual $child]
    }
    return [list $kind $children]
}

# GRAPHS
# An edge is a dict: id, gate, a, b and the device fields that sizing adds.
# Series children are laid from the top node (the stage output) down.

proc geral::network::graph {tree top bottom prefix} {
    set counter 0
    return [Edges $tree $top $bottom $prefix counter]
}

proc geral::network::Edges {tree top bottom prefix counterVar} {
    upvar 1 $counterVar counter
    switch -- [lindex $tree 0] {
        leaf {
            incr counter
            return [list [dict create id $prefix$counter gate [lindex $tree 1] a $top b $bottom]]
        }
        parallel {
            set edges {}
            foreach child [lindex $tree 1] {
                lappend edges {*}[Edges $child $top $bottom $prefix counter]
            }
            return $edges
        }
        series {
            set edges {}
            set children [lindex $tree 1]
            set upper $top
            set last [expr {[llength $children] - 1}]
            foreach child $children index [indices [llength $children]] {
                if {$index == $last} {
                    set lower $bottom
                } else {
                    incr counter
                    set lower ${prefix}x$counter
                }
                lappend edges {*}[Edges $child $upper $lower $prefix counter]
                set upper $lower
            }
            return $edges
        }
    }
}

# 0 to count - 1, for walking a list beside its positions
proc geral::network::indices {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

# CELL DESCRIPTIONS

proc geral::cell {name body} {
    set description [dict create name $name drive 1 pins {} legal {} function {} latch {} \
        three_state {} stages {}]
    namespace eval ::geral::describe {}
    set ::geral::describe::current $description
    if {[catch {namespace eval ::geral::describe $body} message]} {
        error "$name: $message"
    }
    set description $::geral::describe::current
    geral::network::check $description
    set ::geral::cells($name) $description
    return $name
}

namespace eval geral::describe {
    variable current {}
    foreach key {drive pins legal function latch three_state} {
        proc $key {value} "variable current; dict set current $key \$value"
    }
    proc stage {net kind {options {}}} {
        variable current
        set stages [dict get $current stages]
        lappend stages [dict create net $net kind $kind options $options index [expr {[llength $stages] + 1}]]
        dict set current stages $stages
    }
}

proc geral::network::check {description} {
    variable kinds
    variable directions
    variable rails
    set cell [dict get $description name]
    set pins [dict get $description pins]
    if {[catch {dict size $pins}]} {
        error "$cell: pins '$pins' are not name and direction pairs"
    }
    foreach name [Twice $pins] {
        error "$cell: pin $name is named twice"
    }
    dict for {pin direction} $pins {
        if {$direction ni $directions} {
            error "$cell: pin $pin has direction '$direction', not input or output"
        }
        if {$pin in $rails} {
            error "$cell: pin $pin is a supply, which every cell has already"
        }
    }
    set drive [dict get $description drive]
    if {![string is double -strict $drive] || $drive <= 0} {
        error "$cell: drive '$drive' is not a positive number"
    }

    # stages
    set drivers [dict create]
    set used {}
    foreach stage [dict get $description stages] {
        set where "$cell stage [dict get $stage index] ([dict get $stage net])"
        set kind [dict get $stage kind]
        if {$kind ni $kinds} {
            error "$where: unknown stage kind '$kind'"
        }
        if {[catch {StageOptions $stage} message]} {
            error "$where: $message"
        }
        if {[catch {stage_inputs $stage} inputs]} {
            error "$where: $inputs"
        }
        set net [dict get $stage net]
        if {[dict exists $pins $net] && [dict get $pins $net] eq "input"} {
            error "$where: drives input pin $net"
        }
        if {$net in $rails} {
            error "$where: drives the supply $net"
        }
        dict lappend drivers $net $stage
        lappend used {*}$inputs
    }

    # a static, pair or tie stage must be the only driver of its net
    dict for {net stages} $drivers {
        if {[llength $stages] < 2} {
            continue
        }
        foreach stage $stages {
            if {[dict get $stage kind] in {static pair tie}} {
                error "$cell stage [dict get $stage index] ($net): a [dict get $stage kind] stage\
                    shares net $net with [expr {[llength $stages] - 1}] other stage(s)"
            }
        }
    }

    dict for {pin direction} $pins {
        if {$direction eq "input" && $pin ni $used} {
            error "$cell: pin $pin is never connected"
        }
        if {$direction eq "output" && ![dict exists $drivers $pin]} {
            error "$cell: pin $pin is never connected"
        }
    }
    foreach net $used {
        if {![dict exists $drivers $net] && ![dict exists $pins $net]} {
            error "$cell: net $net is read but never driven"
        }
    }
    dict for {net stages} $drivers {
        if {$net ni $used && ![dict exists $pins $net]} {
            set stage [lindex $stages 0]
            error "$cell stage [dict get $stage index] ($net): drives net $net, which no stage reads and no pin carries"
        }
    }

    # pins named by the other keys
    foreach name [concat [Names [dict get $description legal]] [PinValues $description latch] \
            [PinValues $description three_state]] {
        if {![dict exists $pins $name]} {
            error "$cell: '$name' in legal, latch or three_state is not a pin"
        }
    }
}

proc geral::network::StageOptions {stage} {
    variable options
    set given [dict get $stage options]
    if {[catch {dict size $given}]} {
        error "options '$given' are not key and value pairs"
    }
    set allowed [dict get $options [dict get $stage kind]]
    foreach key [dict keys $given] {
        if {$key ni $allowed} {
            error "unknown option '$key' for a [dict get $stage kind] stage (takes [join $allowed {, }])"
        }
    }
    foreach key [Twice $given] {
        error "option '$key' is given twice"
    }
    foreach key {wn wp ln lp} {
        if {[dict exists $given $key] && ![string is double -strict [dict get $given $key]]} {
            error "$key '[dict get $given $key]' is not a number"
        }
    }
    if {[dict exists $given stacks] && [dict get $given stacks] ni {shared separate}} {
        error "stacks '[dict get $given stacks]' is neither shared nor separate"
    }
    if {[dict exists $given order] && [dict get $given order] ni {search written}} {
        error "order '[dict get $given order]' is neither search nor written"
    }
    if {[dict exists $given series] && [dict get $given series] ni {lecture measured}} {
        error "series '[dict get $given series]' is neither lecture nor measured"
    }
    if {[dict exists $given size]} {
        set size [dict get $given size]
        if {$size ne "min" && !([string is double -strict $size] && $size > 0)} {
            error "size '$size' is neither a drive nor min"
        }
    }
}

# Keys that a key and value list gives more than once
proc geral::network::Twice {pairs} {
    set seen {}
    set twice {}
    foreach {key value} $pairs {
        if {$key in $seen && $key ni $twice} {
            lappend twice $key
        }
        lappend seen $key
    }
    return $twice
}

# Names in a legal expression such as {WE ^ WEB (RE ^ REB)}
proc geral::network::Names {text} {
    return [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $text]
}

proc geral::network::PinValues {description key} {
    variable fields
    set value [dict get $description $key]
    if {[catch {dict size $value}]} {
        error "[dict get $description name]: $key '$value' is not key and value pairs"
    }
    foreach field [dict keys $value] {
        if {$field ni [dict get $fields $key]} {
            error "[dict get $description name]: $key has an unknown field '$field' (takes [join [dict get $fields $key] {, }])"
        }
    }
    foreach field [Twice $value] {
        error "[dict get $description name]: $key names $field twice"
    }
    set names {}
    dict for {field name} $value {
        lappend names $name
    }
    return $names
}

proc geral::network::stage_inputs {stage} {
    set options [dict get $stage options]
    switch -- [dict get $stage kind] {
        static {
            return [leaves [parse [Option $options pulldown]]]
        }
        tristate {
            return [list [Option $options data] [Option $options enable] [Option $options enable_bar]]
        }
        tgate {
            return [list [Option $options input] [Option $options select] [Option $options select_bar]]
        }
        pair {
            return [list [Option $options pullup] [Option $options pulldown]]
        }
        tie {
            set rail [Option $options rail]
            if {$rail ni {VGND VPWR}} {
                error "tie rail must be VGND or VPWR, not '$rail'"
            }
            return {}
        }
    }
}

proc geral::network::Option {options key} {
    if {![dict exists $options $key]} {
        error "option '$key' missing"
    }
    return [dict get $options $key]
}

# NETWORKS
# The n and p trees of a stage, each {tree top bottom}. A three-state is a
# stack with the enable at the output, mirrored on the two strips; a
# transmission gate is one device each, and so is a pair, whose two gates
# are driven apart. A tie has none.

proc geral::network::networks {stage} {
    set out [dict get $stage net]
    set options [dict get $stage options]
    switch -- [dict get $stage kind] {
        static {
            set tree [parse [dict get $options pulldown]]
            return [dict create n [list $tree $out VGND] p [list [dual $tree] $out VPWR]]
        }
        tristate {
            set data [list leaf [dict get $options data]]
            return [dict create \
                n [list [list series [list [list leaf [dict get $options enable]] $data]] $out VGND] \
                p [list [list series [list [list leaf [dict get $options enable_bar]] $data]] $out VPWR]]
        }
        tgate {
            set input [dict get $options input]
            return [dict create \
                n [list [list leaf [dict get $options select]] $out $input] \
                p [list [list leaf [dict get $options select_bar]] $out $input]]
        }
        pair {
            return [dict create \
                n [list [list leaf [dict get $options pulldown]] $out VGND] \
                p [list [list leaf [dict get $options pullup]] $out VPWR]]
        }
        tie {
            return {}
        }
    }
}

# Gate nets that a tie stage joins to a rail, as a dict net -> rail
proc geral::network::ties {description} {
    set ties [dict create]
    foreach stage [dict get $description stages] {
        if {[dict get $stage kind] eq "tie"} {
            dict set ties [dict get $stage net] [dict get $stage options rail]
        }
    }
    return $ties
}

# DEVICES
# One dict per finger: id, strip (n or p), gate, a, b, w, l, stage. The
# fingers of one device are parallel edges between the same two nodes, so
# a folded stack shares its middle node unless its stage asks for separate
# stacks. A tied gate net takes its rail's
# name. The trees of static stages may be replaced by permuted ones, given
# as a dict {index {n TREE p TREE}}, except where a stage has order written,
# which keeps each series group as written, the first next to the output.

proc geral::network::devices {description {variants {}}} {
    set cell [dict get $description name]
    set devices {}
    foreach stage [dict get $description stages] {
        set where "$cell stage [dict get $stage index] ([dict get $stage net])"
        if {[catch {StageDevices $description $stage $variants} stageDevices]} {
            error "$where: $stageDevices"
        }
        lappend devices {*}$stageDevices
    }
    set ties [ties $description]
    return [lmap device $devices {
        if {[dict exists $ties [dict get $device gate]]} {
            dict set device gate [dict get $ties [dict get $device gate]]
        }
        set device
    }]
}

proc geral::network::StageDevices {description stage variants} {
    set options [dict get $stage options]
    set index [dict get $stage index]
    set tag s$index
    set size [dict get $description drive]
    if {[dict exists $options size]} {
        set size [dict get $options size]
    }
    set devices {}
    dict for {strip network} [networks $stage] {
        lassign $network tree top bottom
        set written [expr {[dict exists $options order] && [dict get $options order] eq "written"}]
        if {[dict exists $variants $index $strip] && !$written} {
            set tree [dict get $variants $index $strip]
        }
        set widths [geral::sizing::widths $tree $strip $size $options]
        set length [geral::sizing::length $strip $options]

        # Separate stacks repeat the whole network once for each finger,
        # each copy with inner nodes of its own, so every device of the
        # strip must split into the same number of fingers
        if {[dict exists $options stacks] && [dict get $options stacks] eq "separate"} {
            set splits [lmap width $widths {geral::sizing::fingers $width $strip}]
            set count [lindex $splits 0 0]
            foreach split $splits {
                if {[lindex $split 0] != $count} {
                    error "separate stacks need one finger count on the $strip strip,\
                        not [join [lsort -unique [lmap split $splits {lindex $split 0}]] { and }]"
                }
            }
            for {set copy 1} {$copy <= $count} {incr copy} {
                foreach edge [graph $tree $top $bottom $tag$strip${copy}_] split $splits {
                    lappend devices [dict merge $edge [dict create strip $strip w [lindex $split 1] l $length stage $tag]]
                }
            }
            continue
        }
        foreach edge [graph $tree $top $bottom $tag$strip] width $widths {
            lappend devices {*}[Fingers $edge $strip $width $length $tag]
        }
    }
    return $devices
}

proc geral::network::Fingers {edge strip width length tag} {
    lassign [geral::sizing::fingers $width $strip] count fingerWidth
    set fingers {}
    for {set finger 1} {$finger <= $count} {incr finger} {
        set id [dict get $edge id]
        if {$count > 1} {
            append id f$finger
        }
        lappend fingers [dict merge $edge [dict create id $id strip $strip w $fingerWidth l $length stage $tag]]
    }
    return $fingers
}
