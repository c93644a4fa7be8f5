# Deliberate test bug: VPWR of word_3_bit_5 left on no net.
read_db $env(IN)
set inst [[ord::get_db_block] findInst word_3_bit_5]

$inst setDoNotTouch 0
[$inst findITerm VPWR] disconnect
$inst setDoNotTouch 1

write_db $env(OUT)
