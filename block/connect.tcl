# global_connect skips dont_touch instances (ODB-0383), so they are
# released, connected to the supplies and set again.
set block [ord::get_db_block]
set held {}
foreach inst [$block getInsts] {
    if {[$inst isDoNotTouch]} {
        lappend held $inst
    }
}

foreach inst $held {
    $inst setDoNotTouch 0
}
global_connect
foreach inst $held {
    $inst setDoNotTouch 1
}
puts "supplies: [llength $held] dont_touch instances connected"
