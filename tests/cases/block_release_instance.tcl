# Deliberate test bug: dont_touch cleared on entry_5_valid (geral_latbit_1).
read_db $env(IN)
[[ord::get_db_block] findInst entry_5_valid] setDoNotTouch 0
write_db $env(OUT)
