# The floorplan step removes what it takes for dead logic, and the resizer
# may swap a cell for a kit cell of the same function, so every geral
# instance and every bitline is dont_touch from here to the finish.
set block [ord::get_db_block]
set geral 0
set complements {}
foreach inst [$block getInsts] {
    if {![string match geral_* [[$inst getMaster] getName]]} {
        continue
    }
    $inst setDoNotTouch 1
    incr geral

    # COMPLEMENT DRIVERS
    # repair_clock_inverters clones every inverter in a clock's cone
    # that is not dont_touch, WEB's among them, and would rewire WEB
    # (ODB-0370).
    set iterm [$inst findITerm WEB]
    if {$iterm eq "NULL" || [$iterm getNet] eq "NULL"} {
        continue
    }
    foreach driver [[$iterm getNet] getITerms] {
        if {[$driver isOutputSignal]} {
            dict set complements [[$driver getInst] getName] [$driver getInst]
        }
    }
}
dict for {name inst} $complements {
    $inst setDoNotTouch 1
}

set nets 0
foreach net [$block getNets] {
    if {[string match *bitline* [$net getName]]} {
        $net setDoNotTouch 1
        incr nets
    }
}
puts "dont_touch: $geral geral instances, [dict size $complements] complement drivers, $nets bitlines"
