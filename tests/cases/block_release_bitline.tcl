# Deliberate test bug: dont_touch cleared on the bitline global_bitline[6].
read_db $env(IN)
[[ord::get_db_block] findNet {global_bitline[6]}] setDoNotTouch 0
write_db $env(OUT)
