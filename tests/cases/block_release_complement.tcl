# Deliberate test bug: dont_touch cleared on the inverter that drives WEB of word 4.
read_db $env(IN)
set net [[ord::get_db_block] findNet {word_web[4]}]
foreach iterm [$net getITerms] {
    if {[$iterm isOutputSignal]} {
        [$iterm getInst] setDoNotTouch 0
        puts "released [[$iterm getInst] getName]"
    }
}
write_db $env(OUT)
