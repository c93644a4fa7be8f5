package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root geral]
package require geral

# The tree written back as an expression
proc expression {tree} {
    switch -- [lindex $tree 0] {
        leaf {return [lindex $tree 1]}
        series {
            set parts {}
            foreach child [lindex $tree 1] {
                set text [expression $child]
                if {[lindex $child 0] eq "parallel"} {
                    set text "($text)"
                }
                lappend parts $text
            }
            return [join $parts *]
        }
        parallel {
            set parts {}
            foreach child [lindex $tree 1] {
                lappend parts [expression $child]
            }
            return [join $parts +]
        }
    }
}

# PARSING
test network-1.1 {a sum of products parses into a tree} -body {
    geral::network::parse {A*B + C*(D+E)}
} -result {parallel {{series {{leaf A} {leaf B}}} {series {{leaf C} {parallel {{leaf D} {leaf E}}}}}}}

test network-1.2 {the tree prints back as the expression} -body {
    expression [geral::network::parse {A*B + C*(D+E)}]
} -result {A*B+C*(D+E)}

test network-1.3 {the leaves are the gate inputs in order} -body {
    geral::network::leaves [geral::network::parse {A*B + C*(D+E)}]
} -result {A B C D E}

# GARBLED EXPRESSIONS
set index 0
foreach {text message} {
    A*     {garbled expression 'A*': ends early}
    A+*B   {garbled expression 'A+*B' at token '*'}
    (A+B   {garbled expression '(A+B': missing ')'}
    {A B}  {garbled expression 'A B' at token 'B'}
    A$B    {garbled expression 'A$B' at '$B'}
    {}     {empty expression}
} {
    test network-2.[incr index] "'$text' is refused" -body {
        geral::network::parse $text
    } -returnCodes error -result $message
}

# DUAL NETWORKS
test network-3.1 {the dual of a NAND3 pull-down is three devices in parallel} -body {
    geral::network::dual [geral::network::parse A*B*C]
} -result {parallel {{leaf A} {leaf B} {leaf C}}}

test network-3.2 {the dual of AB + C(D+E) is (A+B) in series with (C + DE)} -body {
    set pullup [geral::network::dual [geral::network::parse {A*B + C*(D+E)}]]
    list [expr {$pullup eq [geral::network::parse {(A+B)*(C+D*E)}]}] [expression $pullup]
} -result {1 (A+B)*(C+D*E)}

test network-3.3 {the dual of the dual is the pull-down again} -body {
    set pulldown [geral::network::parse {A*B + C*(D+E)}]
    expr {[geral::network::dual [geral::network::dual $pulldown]] eq $pulldown}
} -result 1

# DESCRIPTION ERRORS
# The message names the cell, and the stage wherever the error is in one

# Options of a kind, as a refusal lists them
proc takes {kind} {
    return [join [dict get $::geral::network::options $kind] {, }]
}

set index 0
foreach {what name body message} {
    {a pin direction other than input or output} geral_bad_direction {
        pins {A input Y ouput}
        stage Y static {pulldown A}
    } {geral_bad_direction: pin Y has direction 'ouput', not input or output}

    {a misspelt option} geral_bad_option {
        pins {A input Y output}
        stage Y static {pulldown A sise min}
    } {geral_bad_option stage 1 (Y): unknown option 'sise' for a static stage (takes [takes static])}

    {an option of another kind} geral_bad_option {
        pins {A input E input EB input S input Y output}
        stage Y tristate {data A enable E enable_bar EB select S}
    } {geral_bad_option stage 1 (Y): unknown option 'select' for a tristate stage (takes [takes tristate])}

    {a size on a tie} geral_bad_option {
        pins {A input Y output}
        stage t tie {rail VPWR size min}
        stage Y static {pulldown A*t}
    } {geral_bad_option stage 1 (t): unknown option 'size' for a tie stage (takes [takes tie])}

    {a size that is a word} geral_bad_size {
        pins {A input Y output}
        stage Y static {pulldown A size big}
    } {geral_bad_size stage 1 (Y): size 'big' is neither a drive nor min}

    {a size of zero} geral_bad_size {
        pins {A input Y output}
        stage Y static {pulldown A size 0}
    } {geral_bad_size stage 1 (Y): size '0' is neither a drive nor min}

    {a negative size} geral_bad_size {
        pins {A input Y output}
        stage n static {pulldown A}
        stage Y static {pulldown n size -2}
    } {geral_bad_size stage 2 (Y): size '-2' is neither a drive nor min}

    {two static stages on one net} geral_bad_drivers {
        pins {A input B input Y output}
        stage Y static {pulldown A}
        stage Y static {pulldown B}
    } {geral_bad_drivers stage 1 (Y): a static stage shares net Y with 1 other stage(s)}

    {a static stage beside a three-state on one net} geral_bad_drivers {
        pins {D input WE input WEB input Q output}
        stage m tristate {data D enable WE enable_bar WEB}
        stage m static {pulldown D}
        stage Q static {pulldown m}
    } {geral_bad_drivers stage 2 (m): a static stage shares net m with 1 other stage(s)}

    {a tie beside a transmission gate on one net} geral_bad_drivers {
        pins {A input S input SB input Y output}
        stage Y tgate {input A select S select_bar SB}
        stage Y tie {rail VGND}
    } {geral_bad_drivers stage 2 (Y): a tie stage shares net Y with 1 other stage(s)}

    {a stage driving an input pin} geral_bad_drives_input {
        pins {A input B input Y output}
        stage Y static {pulldown A*B}
        stage B static {pulldown A}
    } {geral_bad_drives_input stage 2 (B): drives input pin B}

    {a stage driving VGND} geral_bad_rail {
        pins {A input Y output}
        stage Y static {pulldown A}
        stage VGND static {pulldown A}
    } {geral_bad_rail stage 2 (VGND): drives the supply VGND}

    {a tie driving VPWR} geral_bad_rail {
        pins {A input Y output}
        stage Y static {pulldown A}
        stage VPWR tie {rail VPWR}
    } {geral_bad_rail stage 2 (VPWR): drives the supply VPWR}

    {a tie to VDD} geral_bad_tie {
        pins {A input Y output}
        stage t tie {rail VDD}
        stage Y static {pulldown A*t}
    } {geral_bad_tie stage 1 (t): tie rail must be VGND or VPWR, not 'VDD'}

    {a tie to the n-well} geral_bad_tie {
        pins {A input Y output}
        stage Y static {pulldown A*t}
        stage t tie {rail VPB}
    } {geral_bad_tie stage 2 (t): tie rail must be VGND or VPWR, not 'VPB'}

    {a legal pair naming no pin} geral_bad_legal {
        pins {D input WE input WEB input Q output}
        legal {WE ^ WEN}
        stage m tristate {data D enable WE enable_bar WEB}
        stage Q static {pulldown m}
    } {geral_bad_legal: 'WEN' in legal, latch or three_state is not a pin}

    {a latch naming no pin} geral_bad_legal {
        pins {D input WE input WEB input Q output}
        latch {enable WE enable_bar WEB data DD}
        stage m tristate {data D enable WE enable_bar WEB}
        stage Q static {pulldown m}
    } {geral_bad_legal: 'DD' in legal, latch or three_state is not a pin}

    {a three-state output naming no pin} geral_bad_legal {
        pins {A input E input EB input Z output}
        three_state {pin Y enable E enable_bar EB}
        stage Z tristate {data A enable E enable_bar EB}
    } {geral_bad_legal: 'Y' in legal, latch or three_state is not a pin}
} {
    test network-4.[incr index] "$what is refused" -body {
        geral::cell $name $body
    } -returnCodes error -result [subst $message]
}

# SHARED NETS
test network-5.1 {geral_latbit_1 drives m from two three-state stages} -body {
    set description [geral::load_cell geral_latbit_1]
    lmap stage [dict get $description stages] {
        if {[dict get $stage net] ne "m"} {
            continue
        }
        dict get $stage kind
    }
} -result {tristate tristate}

test network-5.2 {a pair of transmission gates may drive one net} -body {
    geral::cell geral_tgate_pair {
        pins {A input B input S input SB input Y output}
        legal {S ^ SB}
        stage Y tgate {input A select S select_bar SB}
        stage Y tgate {input B select SB select_bar S}
    }
} -result geral_tgate_pair

test network-5.3 {a pair stage is one pfet on its pull-up gate and one nfet on its pull-down gate} -body {
    geral::cell geral_pair_driver {
        drive 2
        pins {A input EN input ENB input Z output}
        stage up static {pulldown A*EN size min}
        stage down static {pulldown A+ENB size min}
        stage Z pair {pullup up pulldown down}
    }
    lmap device [geral::network::devices $::geral::cells(geral_pair_driver)] {
        if {[dict get $device stage] ne "s3"} continue
        list [dict get $device strip] [dict get $device gate] [lsort [list [dict get $device a] [dict get $device b]]] [dict get $device w]
    }
} -result {{n down {VGND Z} 0.42} {n down {VGND Z} 0.42} {p up {VPWR Z} 0.86} {p up {VPWR Z} 0.86}}

test network-5.4 {a pair stage may not share its net} -body {
    geral::cell geral_pair_shared {
        pins {A input EN input ENB input Z output}
        stage up static {pulldown A*EN size min}
        stage down static {pulldown A+ENB size min}
        stage Z pair {pullup up pulldown down}
        stage Z tristate {data A enable EN enable_bar ENB}
    }
} -returnCodes error -result {geral_pair_shared stage 3 (Z): a pair stage shares net Z with 1 other stage(s)}

test network-5.5 {a stage with order written keeps its series order against a permuted variant} -body {
    geral::cell geral_nor_written {
        pins {A input B input Y output}
        stage Y static {pulldown B+A size min order written}
    }
    geral::cell geral_nor_search {
        pins {A input B input Y output}
        stage Y static {pulldown B+A size min}
    }
    set swapped {1 {p {series {{leaf A} {leaf B}}}}}
    lmap name {geral_nor_written geral_nor_search} {
        lmap device [geral::network::devices $::geral::cells($name) $swapped] {
            if {[dict get $device strip] ne "p"} continue
            list [dict get $device gate] [dict get $device a] [dict get $device b]
        }
    }
} -result {{{B Y s1px1} {A s1px1 VPWR}} {{A Y s1px1} {B s1px1 VPWR}}}

test network-5.6 {an order other than search or written is refused} -body {
    geral::cell geral_order_garbled {
        pins {A input B input Y output}
        stage Y static {pulldown A*B order fixed}
    }
} -returnCodes error -result {geral_order_garbled stage 1 (Y): order 'fixed' is neither search nor written}

# MORE REFUSALS
set index 0
foreach {what name body pattern} {
    {a pin named twice} geral_bad_twice {
        pins {A input B input A input Y output}
        stage Y static {pulldown A*B}
    } {geral_bad_twice: pin A is named twice}

    {an option given twice} geral_bad_twice {
        pins {A input Y output}
        stage Y static {pulldown A size min size 2}
    } {geral_bad_twice stage 1 (Y): option 'size' is given twice}

    {a stage driving VPB} geral_bad_well {
        pins {A input Y output}
        stage Y static {pulldown A}
        stage VPB static {pulldown A}
    } {geral_bad_well stage 2 (VPB): drives the supply VPB}

    {a stage driving VNB} geral_bad_well {
        pins {A input Y output}
        stage Y static {pulldown A}
        stage VNB tie {rail VGND}
    } {geral_bad_well stage 2 (VNB): drives the supply VNB}

    {a pin named after a rail} geral_bad_rail_pin {
        pins {A input VPWR input Y output}
        stage Y static {pulldown A*VPWR}
    } {geral_bad_rail_pin: pin VPWR is a supply, which every cell has already}

    {a stage that nothing reads} geral_bad_unread {
        pins {A input Y output}
        stage Y static {pulldown A}
        stage n static {pulldown A}
    } {geral_bad_unread stage 2 (n): drives net n, which no stage reads and no pin carries}

    {a width that is not a number} geral_bad_width_text {
        pins {A input Y output}
        stage Y static {pulldown A wn abc}
    } {geral_bad_width_text stage 1 (Y): wn 'abc' is not a number}

    {an unknown stack form} geral_bad_stacks {
        pins {A input EN input ENB input Z output}
        stage Z tristate {data A enable EN enable_bar ENB stacks apart}
    } {geral_bad_stacks stage 1 (Z): stacks 'apart' is neither shared nor separate}

    {a misspelt latch field} geral_bad_latch {
        pins {D input WE input WEB input Q output}
        latch {enabel WE enable_bar WEB data D}
        stage m tristate {data D enable WE enable_bar WEB}
        stage Q static {pulldown m}
    } {geral_bad_latch: latch has an unknown field 'enabel' (takes enable, enable_bar, data)}
} {
    test network-6.[incr index] "$what is refused" -body {
        geral::cell $name $body
    } -returnCodes error -match glob -result $pattern
}

# TIES
# A tie stage draws no device; the gates that read its net take the rail
test network-7.1 {geral_rom0_1's data gates are tied to VGND and its tie has no device} -body {
    source [file join $root doc planned geral_rom0_1.tcl]
    set devices [geral::network::devices $::geral::cells(geral_rom0_1)]
    list [llength $devices] [lsort -unique [lmap device $devices {dict get $device gate}]] \
        [lsort -unique [lmap device $devices {dict get $device stage}]]
} -result {8 {RE REB VGND} s2}

test network-7.2 {geral_rom1_1's data gates are tied to VPWR} -body {
    source [file join $root doc planned geral_rom1_1.tcl]
    lsort -unique [lmap device [geral::network::devices $::geral::cells(geral_rom1_1)] {dict get $device gate}]
} -result {RE REB VPWR}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
